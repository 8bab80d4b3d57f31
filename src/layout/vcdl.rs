// Delay line floorplan

use super::canvas::Canvas;
use super::geometry::{snap_down, Nm, Rect, Transform};
use super::pcells::Views;
use super::rules;
use super::vcdl_stage::net;
use super::Drawn;
use crate::circuit::{Cell, Subcell};
use anyhow::{anyhow, bail, Result};
use std::collections::BTreeMap;

// Spacings and widths
const ROW_GAP: Nm = 1_000;
const LINE_GAP: Nm = 1_000;
const LINE_PITCH: Nm = 800;
const BUNDLE_GAP: Nm = 1_000;
const SUPPLY: Nm = 2_000;
const WIRE: Nm = rules::VIA_PAD;
const CONTROL_STEP: Nm = 2_000;

/// The subcells of the line by the part they play, the stages in cascade order.
#[derive(Debug)]
pub struct Roles<'a> {
    pub stages: Vec<&'a Subcell>,
    pub shifter: &'a Subcell,
    pub mixer: &'a Subcell,
    pub buffer: &'a Subcell,
}

/// Find the stages in cascade from the line's inputs, the control shifter, the interpolator and the buffer.
pub fn roles<'a>(cell: &'a Cell, drawn: &Drawn) -> Result<Roles<'a>> {
    let of = |name: &str| cell.subcells.iter().filter(|subcell| subcell.cell == name).collect::<Vec<_>>();
    let [shifter] = of("vctrl_shift")[..] else { bail!("a delay line needs one vctrl_shift") };
    let [mixer] = of("vcdl_mix")[..] else { bail!("a delay line needs one vcdl_mix") };
    let [buffer] = of("cml_stage")[..] else { bail!("a delay line needs one cml_stage buffer") };
    let mut left = of("vcdl_stage");
    let (mut p, mut n) = (cell.ports.first().cloned().unwrap_or_default(), cell.ports.get(1).cloned().unwrap_or_default());
    let mut stages = Vec::new();
    while !left.is_empty() {
        let index = left
            .iter()
            .position(|stage| net(drawn, stage, "inp").ok() == Some(p.as_str()) && net(drawn, stage, "inn").ok() == Some(n.as_str()))
            .ok_or_else(|| anyhow!("no stage takes {p} and {n}"))?;
        let stage = left.remove(index);
        (p, n) = (net(drawn, stage, "outp")?.to_string(), net(drawn, stage, "outn")?.to_string());
        stages.push(stage);
    }
    if stages.len() < 2 {
        bail!("a delay line needs at least two stages, not {}", stages.len());
    }
    Ok(Roles { stages, shifter, mixer, buffer })
}

/// One vertical line of the bundle left of the column.
struct Line {
    x: Nm,
    low: Nm,
    high: Nm,
}

impl Line {
    fn reach(&mut self, y: Nm) {
        self.low = self.low.min(y);
        self.high = self.high.max(y);
    }
}

/// Stack the stages, the interpolator, the buffer and the control shifter in one column on the axis, with the switch gate,
/// bias, vdd and control lines in a bundle left of the column, vss beyond it and vcc on the right.
pub fn draw(cell: &Cell, views: &Views, drawn: &Drawn) -> Result<Canvas> {
    let roles = roles(cell, drawn)?;
    let mut canvas = Canvas::new(&cell.name);
    let body = |subcell: &Subcell| drawn.get(&subcell.cell).ok_or_else(|| anyhow!("{} places {}, which has no layout", subcell.name, subcell.cell));
    let mut spots: BTreeMap<String, (u8, Rect)> = BTreeMap::new();

    // Stack the stages, the interpolator and the mirrored buffer up from the bottom edge
    let mut y = 0;
    let mut column = Vec::new();
    for subcell in roles.stages.iter().chain([&roles.mixer, &roles.buffer]) {
        let placed = body(subcell)?;
        let outline = placed.bbox(views)?;
        let mirror = std::ptr::eq(*subcell, roles.buffer);
        let x = if mirror { (outline.x0 + outline.x1) / 2 } else { -(outline.x0 + outline.x1) / 2 };
        canvas.place_cell(&subcell.name, placed, Transform::new(snap_down(x), y - outline.y0, mirror)?)?;
        column.push(subcell.name.as_str());
        y += outline.height() + ROW_GAP;
    }
    let widest = column.iter().map(|name| canvas.outline_of(name, views)).collect::<Result<Vec<_>>>()?;
    let column_left = widest.iter().map(|outline| outline.x0).min().unwrap_or(0);
    let column_right = widest.iter().map(|outline| outline.x1).max().unwrap_or(0);

    // Lay out the bundle: switch gate lines nearest the column, then vbn, vdd and the control lines, then vss in Metal1
    let gates: Vec<String> = (0..4).map(|bit| net(drawn, roles.stages[0], &format!("g{bit}")).map(str::to_string)).collect::<Result<Vec<_>>>()?;
    let bias = net(drawn, roles.mixer, "vbn")?.to_string();
    let supply_low = net(drawn, roles.shifter, "vdd")?.to_string();
    let ground = net(drawn, roles.mixer, "vss")?.to_string();
    let supply = net(drawn, roles.mixer, "vcc")?.to_string();
    let controls = [net(drawn, roles.mixer, "sctrl")?.to_string(), net(drawn, roles.mixer, "sref")?.to_string()];
    let mut lines: BTreeMap<String, Line> = BTreeMap::new();
    let order: Vec<&String> = gates.iter().chain([&bias, &supply_low]).chain(&controls).collect();
    for (index, on) in order.iter().enumerate() {
        let x = column_left - BUNDLE_GAP - index as Nm * LINE_PITCH;
        lines.insert(on.to_string(), Line { x, low: Nm::MAX, high: Nm::MIN });
    }
    let bundle_left = column_left - BUNDLE_GAP - (order.len() as Nm - 1) * LINE_PITCH - rules::LONE_PAD;
    let ground_line = Rect::new(bundle_left - SUPPLY, 0, bundle_left, 5)?;
    let supply_line = Rect::new(column_right + BUNDLE_GAP, 0, column_right + BUNDLE_GAP + SUPPLY, 5)?;
    let mut ground_span = (Nm::MAX, Nm::MIN);
    let mut supply_span = (Nm::MAX, Nm::MIN);
    let mut rails: Vec<(&str, &str, &str)> = Vec::new();

    // Join each band line of the stages and the interpolator to its line in the bundle
    for name in column.iter().take(roles.stages.len() + 1) {
        let subcell = cell.subcells.iter().find(|subcell| subcell.name == *name).ok_or_else(|| anyhow!("no subcell {name}"))?;
        let ports: &[&str] = if subcell.name == roles.mixer.name { &["g0", "g1", "g2", "g3", "vbn", "sctrl", "sref"] } else { &["g0", "g1", "g2", "g3", "vbn"] };
        for port in ports {
            let on = net(drawn, subcell, port)?;
            let (level, pin) = canvas.pin(name, port)?;
            if level != 3 {
                bail!("{name}: {port} is on Metal{level}, not on a band line");
            }
            let line = lines.get_mut(on).ok_or_else(|| anyhow!("{name}: {port} is on {on}, which has no line"))?;
            canvas.metal(3, Rect::new(line.x - WIRE / 2, pin.y0, pin.x0 + WIRE, pin.y1)?)?;
            canvas.via_stack(3, 4, line.x, pin.centre_y())?;
            line.reach(pin.centre_y());
        }
        rails.push((name, "vss", "vcc"));
    }

    // Run each stage's outputs up to the next stage's inputs, and the last two stages' outputs on to the interpolator
    let stages: Vec<&str> = roles.stages.iter().map(|stage| stage.name.as_str()).collect();
    for pair in stages.windows(2) {
        for (from, to) in [("outp", "inp"), ("outn", "inn")] {
            let (_, start) = canvas.pin(pair[0], from)?;
            let (_, end) = canvas.pin(pair[1], to)?;
            column_wire(&mut canvas, start, end)?;
        }
    }
    let (early, late) = (stages[stages.len() - 2], stages[stages.len() - 1]);
    for (port, to) in [("outp", "latep"), ("outn", "laten")] {
        let (_, start) = canvas.pin(late, port)?;
        let (_, end) = canvas.pin(&roles.mixer.name, to)?;
        column_wire(&mut canvas, start, end)?;
    }

    // Carry the early outputs over the last stage in Metal5, from that stage's input pads to the interpolator's outer pads
    for (port, to) in [("inp", "earlyp"), ("inn", "earlyn")] {
        if net(drawn, roles.stages[stages.len() - 1], port)? != net(drawn, roles.stages[stages.len() - 2], if port == "inp" { "outp" } else { "outn" })? {
            bail!("{early} does not feed {late}");
        }
        let (_, start) = canvas.pin(late, port)?;
        let (_, end) = canvas.pin(&roles.mixer.name, to)?;
        let (x0, x1, y0, y1) = (start.centre_x(), end.centre_x(), start.centre_y(), end.centre_y());
        canvas.via_stack(4, 5, x0, y0)?;
        canvas.via_stack(4, 5, x1, y1)?;
        canvas.metal(5, Rect::new(x0.min(x1) - WIRE / 2, y0 - WIRE / 2, x0.max(x1) + WIRE / 2, y0 + WIRE / 2)?)?;
        canvas.metal(5, Rect::new(x1 - WIRE / 2, y0, x1 + WIRE / 2, y1)?)?;
    }

    // Feed the buffer from the interpolator's outputs on the inner tracks
    for (port, to) in [("outp", "inp"), ("outn", "inn")] {
        let (_, start) = canvas.pin(&roles.mixer.name, port)?;
        let (_, input) = canvas.pin(&roles.buffer.name, to)?;
        let x = start.centre_x();
        let y = input.centre_y();
        canvas.metal(1, Rect::new(input.x0.min(x - WIRE / 2), input.y0, input.x1.max(x + WIRE / 2), input.y1)?)?;
        canvas.via_stack(1, 4, x, y)?;
        canvas.metal(4, Rect::new(x - WIRE / 2, start.centre_y(), x + WIRE / 2, y)?)?;
    }

    // Bring the buffer's bias out to the bundle in Metal2
    let (_, gate) = canvas.pin(&roles.buffer.name, "vbn")?;
    let buffer_outline = canvas.outline_of(&roles.buffer.name, views)?;
    let bias_line = lines.get_mut(&bias).ok_or_else(|| anyhow!("{bias} has no line"))?;
    canvas.metal(2, Rect::new(bias_line.x - WIRE / 2, gate.y0, buffer_outline.x0 + WIRE, gate.y1)?)?;
    canvas.via_stack(2, 4, bias_line.x, gate.centre_y())?;
    bias_line.reach(gate.centre_y());
    rails.push((roles.buffer.name.as_str(), "vss", "vcc"));

    // Place the control shifter on the axis above the buffer
    let shifter = body(roles.shifter)?;
    let shifter_outline = shifter.bbox(views)?;
    let at = Transform::new(-snap_down((shifter_outline.x0 + shifter_outline.x1) / 2), y + LINE_GAP - shifter_outline.y0, false)?;
    canvas.place_cell(&roles.shifter.name, shifter, at)?;
    let shifter_box = canvas.outline_of(&roles.shifter.name, views)?;
    if shifter_box.x0 < column_left || shifter_box.x1 > column_right {
        bail!("{} is wider than the column", roles.shifter.name);
    }

    // Feed vdd to the divider's foot from below, in Metal3 under the shifter
    let (_, foot) = canvas.pin(&roles.shifter.name, "vdd")?;
    let vdd_line = lines.get_mut(&supply_low).ok_or_else(|| anyhow!("{supply_low} has no line"))?;
    let under = shifter_box.y0 - LINE_GAP / 2;
    canvas.via_stack(1, 3, foot.centre_x(), foot.centre_y())?;
    canvas.via_stack(3, 4, vdd_line.x, under)?;
    canvas.metal(3, Rect::new(vdd_line.x - WIRE / 2, under - WIRE / 2, foot.centre_x() + WIRE / 2, under + WIRE / 2)?)?;
    canvas.metal(3, Rect::new(foot.centre_x() - WIRE / 2, under - WIRE / 2, foot.centre_x() + WIRE / 2, foot.centre_y())?)?;
    vdd_line.reach(under);

    // Bring its bias in from the left in Metal2
    let (_, gate) = canvas.pin(&roles.shifter.name, "vbn")?;
    let bias_line = lines.get_mut(&bias).ok_or_else(|| anyhow!("{bias} has no line"))?;
    canvas.metal(2, Rect::new(bias_line.x - WIRE / 2, gate.y0, gate.x1, gate.y1)?)?;
    canvas.via_stack(2, 4, bias_line.x, gate.centre_y())?;
    bias_line.reach(gate.centre_y());

    // Take the shifted outputs left to their lines in Metal3, sref higher up its strap so that the two do not cross
    for (port, on, rise) in [("sctrl", &controls[0], 0), ("sref", &controls[1], CONTROL_STEP)] {
        let (_, strap) = canvas.pin(&roles.shifter.name, port)?;
        let x = strap.centre_x();
        let y = strap.centre_y() + rise;
        let line = lines.get_mut(on).ok_or_else(|| anyhow!("{on} has no line"))?;
        canvas.via_stack(1, 3, x, y)?;
        canvas.via_stack(3, 4, line.x, y)?;
        canvas.metal(3, Rect::new(line.x - WIRE / 2, y - WIRE / 2, x + WIRE / 2, y + WIRE / 2)?)?;
        line.reach(y);
    }
    rails.push((roles.shifter.name.as_str(), "vss", "vcc"));

    // Run the port lines down to the bottom edge, where their pins are labelled
    for on in gates.iter().chain([&bias, &supply_low]) {
        let line = lines.get_mut(on).ok_or_else(|| anyhow!("{on} has no line"))?;
        line.reach(0);
        spots.insert(on.clone(), (4, Rect::new(line.x - WIRE / 2, 0, line.x + WIRE / 2, WIRE)?));
    }

    // Draw the bundle
    for line in lines.values() {
        if line.low < line.high {
            canvas.metal(4, Rect::new(line.x - WIRE / 2, line.low, line.x + WIRE / 2, line.high)?)?;
        }
    }

    // Run every vss rail left to the vss line and every vcc rail right to the vcc line
    for (name, low, high) in &rails {
        let (_, rail) = canvas.pin(name, low)?;
        canvas.metal(1, Rect::new(ground_line.x0, rail.y0, rail.x0 + WIRE, rail.y1)?)?;
        ground_span = (ground_span.0.min(rail.y0), ground_span.1.max(rail.y1));
        if !high.is_empty() {
            let (_, rail) = canvas.pin(name, high)?;
            canvas.metal(1, Rect::new(rail.x1 - WIRE, rail.y0, supply_line.x1, rail.y1)?)?;
            supply_span = (supply_span.0.min(rail.y0), supply_span.1.max(rail.y1));
        }
    }
    let ground_line = Rect::new(ground_line.x0, ground_span.0, ground_line.x1, ground_span.1)?;
    let supply_line = Rect::new(supply_line.x0, supply_span.0, supply_line.x1, supply_span.1)?;
    canvas.metal(1, ground_line)?;
    canvas.metal(1, supply_line)?;
    spots.insert(ground, (1, ground_line));
    spots.insert(supply, (1, supply_line));

    // Label the remaining ports on copies of their subcells' pins
    for port in &cell.ports {
        if spots.contains_key(port) {
            continue;
        }
        let found = cell
            .subcells
            .iter()
            .find_map(|subcell| {
                let index = subcell.nets.iter().position(|on| on == port)?;
                let inner = super::vcdl_stage::ports_of(drawn, subcell).ok()?;
                Some((subcell.name.as_str(), inner.get(index).copied()?))
            })
            .ok_or_else(|| anyhow!("port {port} reaches no subcell"))?;
        let (level, rect) = canvas.pin(found.0, found.1)?;
        canvas.metal(level, rect)?;
        spots.insert(port.clone(), (level, rect));
    }
    for port in &cell.ports {
        let (level, rect) = spots.get(port).ok_or_else(|| anyhow!("port {port} has no place for a label"))?;
        canvas.label(port, *level, *rect)?;
    }
    Ok(canvas)
}

/// A Metal4 wire straight up from one pad to another on the same track.
fn column_wire(canvas: &mut Canvas, start: Rect, end: Rect) -> Result<()> {
    let x = start.centre_x();
    if end.centre_x() != x {
        bail!("pads at x = {x} and {} nm are not on one track", end.centre_x());
    }
    canvas.metal(4, Rect::new(x - WIRE / 2, start.centre_y().min(end.centre_y()), x + WIRE / 2, start.centre_y().max(end.centre_y()))?)
}
