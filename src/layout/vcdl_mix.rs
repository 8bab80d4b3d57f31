// Phase interpolator floorplan

use super::canvas::Canvas;
use super::cml_stage::tie_ring;
use super::geometry::{snap_down, snap_up, Nm, Rect, Transform};
use super::mos;
use super::pcells::{DeviceView, Views};
use super::rules;
use super::vcdl_stage::{apart, bank_beside, code_lines, collector_to_bank, ground_banks};
use super::Drawn;
use crate::circuit::{Cell, Instance, Subcell};
use crate::devices::Device;
use anyhow::{anyhow, bail, Context, Result};
use std::collections::BTreeMap;
use super::parts::{other_end, view, matched, heads};

// Spacings and widths
const RAIL: Nm = 1_000;
const TIE: Nm = 700;
const TIE_INSET: Nm = 300;
const GAP: Nm = 600;
const AXIS_GAP: Nm = 1_000;
const BUS: Nm = 400;
const STRAP: Nm = 600;
const TAIL_WIRE: Nm = 400;
const WIRE: Nm = rules::VIA_PAD;
const RISE: Nm = 1_000;
const BANK_GAP: Nm = 2_700;
const INPUT_INNER: Nm = 1_000;
const INPUT_OUTER: Nm = 2_000;
const LINE_PITCH: Nm = 800;
const LINE_GAP: Nm = 1_000;

/// One differential pair of the interpolator and the device that steers current into it.
#[derive(Debug)]
pub struct Pair<'a> {
    pub left: &'a Instance,
    pub right: &'a Instance,
    pub steer: &'a Instance,
    pub degeneration: &'a Instance,
}

/// The devices and banks of the interpolator by the part they play.
#[derive(Debug)]
pub struct Roles<'a> {
    pub pairs: [Pair<'a>; 2],
    pub left_load: &'a Instance,
    pub right_load: &'a Instance,
    pub tail: &'a Instance,
    pub tail_degeneration: &'a Instance,
    pub banks: [&'a Subcell; 2],
    pub supply: String,
    pub ground: String,
}

/// Find the pairs, loads, steering devices, tail and banks from the nets alone; the pair of the first npn13G2 sits lower.
pub fn roles(cell: &Cell) -> Result<Roles<'_>> {
    let of_kind = |test: fn(&Device) -> bool| cell.instances.iter().filter(|instance| test(&instance.device)).collect::<Vec<_>>();
    let npns = of_kind(|device| matches!(device, Device::Npn(_)));
    let resistors = of_kind(|device| matches!(device, Device::Res(_)));
    let transistors = of_kind(|device| matches!(device, Device::Mos(_)));
    if npns.len() != 4 || transistors.len() != 3 || resistors.len() != 5 || cell.instances.len() != 12 {
        bail!("an interpolator holds four npn13G2, three MOSFETs and five resistors");
    }
    let ground = npns[0].nets[3].clone();
    let left_net = npns[0].nets[0].clone();

    // Pair the transistors by emitter, and find the device that feeds each emitter
    let mut pairs = Vec::new();
    for emitter in [npns[0].nets[2].as_str(), npns.iter().map(|npn| npn.nets[2].as_str()).find(|net| *net != npns[0].nets[2]).unwrap_or("")] {
        let members: Vec<&Instance> = npns.iter().copied().filter(|npn| npn.nets[2] == emitter).collect();
        let [a, b] = members[..] else { bail!("emitter {emitter} needs two npn13G2, not {}", members.len()) };
        let (left, right) = match (a.nets[0] == left_net, b.nets[0] == left_net) {
            (true, false) => (a, b),
            (false, true) => (b, a),
            _ => bail!("{} and {} share a collector", a.name, b.name),
        };
        let steer = transistors.iter().copied().find(|mos| mos.nets[0] == emitter).ok_or_else(|| anyhow!("no MOSFET feeds emitter {emitter}"))?;
        let found: Vec<&Instance> = resistors.iter().copied().filter(|resistor| other_end(resistor, &steer.nets[2]).is_some()).collect();
        let [degeneration] = found[..] else { bail!("source {} of {} needs one resistor, not {}", steer.nets[2], steer.name, found.len()) };
        pairs.push(Pair { left, right, steer, degeneration });
    }
    let [low, high]: [Pair; 2] = pairs.try_into().map_err(|_| anyhow!("an interpolator needs two pairs"))?;

    // Find the shared node of the degeneration and the tail below it
    let common = other_end(low.degeneration, &low.steer.nets[2]).unwrap_or_default().to_string();
    if other_end(high.degeneration, &high.steer.nets[2]) != Some(common.as_str()) {
        bail!("{} and {} do not meet", low.degeneration.name, high.degeneration.name);
    }
    let tail = transistors.iter().copied().find(|mos| mos.nets[0] == common).ok_or_else(|| anyhow!("no tail drains {common}"))?;
    let found: Vec<&Instance> = resistors.iter().copied().filter(|resistor| other_end(resistor, &tail.nets[2]) == Some(ground.as_str())).collect();
    let [tail_degeneration] = found[..] else { bail!("{} needs one resistor to {ground}", tail.nets[2]) };

    // Find a load from each side's collectors to the supply
    let load_of = |collector: &str| -> Result<(&Instance, String)> {
        let found: Vec<&Instance> = resistors.iter().copied().filter(|resistor| other_end(resistor, collector).is_some()).collect();
        let [load] = found[..] else { bail!("collector {collector} needs one load, not {}", found.len()) };
        Ok((load, other_end(load, collector).unwrap_or_default().to_string()))
    };
    let (left_load, supply) = load_of(&left_net)?;
    let (right_load, right_supply) = load_of(&low.right.nets[0])?;
    if supply != right_supply {
        bail!("the loads go to {supply} and {right_supply}");
    }

    // Find the bank on each output
    let on = |net: &str| cell.subcells.iter().find(|subcell| subcell.nets.first().map(String::as_str) == Some(net));
    let left_bank = on(&left_net).ok_or_else(|| anyhow!("no bank loads {left_net}"))?;
    let right_bank = on(&low.right.nets[0]).ok_or_else(|| anyhow!("no bank loads {}", low.right.nets[0]))?;
    if cell.subcells.len() != 2 {
        bail!("an interpolator holds two banks, not {}", cell.subcells.len());
    }
    Ok(Roles { pairs: [low, high], left_load, right_load, tail, tail_degeneration, banks: [left_bank, right_bank], supply, ground })
}

/// Place a MOSFET at `x` with its gate bar below the fingers, contacted under the last drain, and its sources joined on a bus a gap above `floor`.
fn mos_over(canvas: &mut Canvas, view: &DeviceView, x: Nm, floor: Nm, mirror: bool) -> Result<(mos::Placed, Rect)> {
    let gates = view.span("g")?;
    let drain = view.shapes("d").last().map(|shape| shape.rect).ok_or_else(|| anyhow!("{}: no drain", view.name))?;
    let bus_y0 = floor + GAP;
    let lift = bus_y0 + BUS + rules::METAL1_SPACE + mos::BAR - gates.y0;
    let placement = Transform::new(x, snap_up(lift), mirror)?;
    let placed = mos::place(canvas, view, placement, "s", drain.centre_x())?;
    let bus = mos::bus(canvas, &placed.sources, bus_y0, BUS)?;
    Ok((placed, bus))
}

/// Draw the interpolator on one axis: tail and its resistor at the bottom, the steering pair and its degeneration over them,
/// the early pair and the late pair above, loads on top, and a bank upright on each side.
pub fn draw(cell: &Cell, views: &Views, drawn: &Drawn) -> Result<Canvas> {
    let roles = roles(cell)?;
    let [low, high] = &roles.pairs;
    let npn = matched(views, low.left, low.right)?;
    matched(views, high.left, high.right)?;
    matched(views, low.left, high.left)?;
    let steer = matched(views, low.steer, high.steer)?;
    let degeneration = matched(views, low.degeneration, high.degeneration)?;
    let load = matched(views, roles.left_load, roles.right_load)?;
    if steer.shapes("d").len() != 1 {
        bail!("{}: this floorplan takes one drain strip, not {}; change the finger count", steer.name, steer.shapes("d").len());
    }
    let tail = view(views, roles.tail)?;
    let tail_resistor = view(views, roles.tail_degeneration)?;
    let mut canvas = Canvas::new(&cell.name);
    let mut spots: BTreeMap<String, (u8, Rect)> = BTreeMap::new();
    let metal1 = rules::metal(1)?;

    // Place the tail resistor over the ground rail
    let (foot, head) = heads(tail_resistor)?;
    let placement = Transform::new(-head.centre_x(), snap_up(RAIL + GAP - tail_resistor.bbox.y0), false)?;
    canvas.place(&tail_resistor.name, placement);
    let foot = foot.transformed(&placement);
    let head = head.transformed(&placement);
    canvas.metal(1, Rect::new(foot.x0, RAIL / 2, foot.x1, foot.y1)?)?;
    let top = tail_resistor.bbox.transformed(&placement).y1;

    // Place the tail centred over it, its sources down to the resistor and its drains joined above
    let strips = tail.span("s")?.union(&tail.span("d")?);
    let (tail_placed, source_bus) = mos_over(&mut canvas, tail, -snap_down((strips.x0 + strips.x1) / 2), top, false)?;
    canvas.metal(1, Rect::new(head.x0, head.y0, head.x1, source_bus.y1)?)?;
    let common = mos::bus(&mut canvas, &tail_placed.drains, tail_placed.activ.y1 + GAP, BUS)?;
    let bias_pad = tail_placed.pad;
    let top = tail_placed.outline.y1.max(common.y1);

    // Place the steering pair mirrored about the axis, each over its degeneration resistor
    let steer_x = snap_down(-AXIS_GAP / 2 - steer.bbox.x1);
    let steer_centre = steer_x + (steer.bbox.x0 + steer.bbox.x1) / 2;
    let (foot, head) = heads(degeneration)?;
    let resistor_at = Transform::new(snap_down(steer_centre - foot.centre_x()), snap_up(top + GAP - degeneration.bbox.y0), false)?;
    for placement in [resistor_at, resistor_at.mirrored()] {
        canvas.place(&degeneration.name, placement);
        let foot = foot.transformed(&placement);
        canvas.metal(1, Rect::new(foot.x0, common.y0, foot.x1, foot.y1)?)?;
    }
    let feet = foot.transformed(&resistor_at);
    canvas.metal(1, Rect::new(feet.x0.min(common.x0), common.y0, (-feet.x0).max(common.x1), common.y1)?)?;
    let top = degeneration.bbox.transformed(&resistor_at).y1;
    let mut steered = Vec::new();
    for (mirror, x) in [(false, steer_x), (true, -steer_x)] {
        let (placed, bus) = mos_over(&mut canvas, steer, x, top, mirror)?;
        let head = head.transformed(&if mirror { resistor_at.mirrored() } else { resistor_at });
        let reach = Rect::new(head.x0.min(bus.x0), bus.y0, head.x1.max(bus.x1), bus.y1)?;
        canvas.metal(1, reach)?;
        canvas.metal(1, Rect::new(head.x0, head.y0, head.x1, bus.y1)?)?;
        steered.push(placed);
    }
    let top = steered.iter().map(|placed| placed.outline.y1).max().unwrap_or(top);

    // Place the two pairs in rows, the lower one fed in Metal2 and the upper one in Metal3
    let mut rows = Vec::new();
    let mut row_top = top;
    for (pair, placed) in roles.pairs.iter().zip(&steered) {
        let left = Transform::new(snap_down(-GAP / 2 - npn.bbox.x1), snap_up(row_top + GAP - npn.bbox.y0), false)?;
        canvas.place(&npn.name, left);
        canvas.place(&npn.name, left.mirrored());
        let emitter = npn.span("e")?.transformed(&left);
        let base = npn.span("b")?.transformed(&left);
        let collector = npn.span("c")?.transformed(&left);
        let emitter_y = emitter.centre_y();
        canvas.metal(2, Rect::new(emitter.centre_x(), emitter_y - TAIL_WIRE / 2, -emitter.centre_x(), emitter_y + TAIL_WIRE / 2)?)?;

        // Feed the emitters from the steering device's drain
        let drain = placed.drains.iter().copied().max_by_key(|drain| drain.y1).ok_or_else(|| anyhow!("{}: no drain", steer.name))?;
        let level = if rows.is_empty() { 2 } else { 3 };
        let drain_x = drain.centre_x();
        let rise = drain.y1 + RISE;
        canvas.metal(1, Rect::new(drain.x0, drain.y0, drain.x1, rise + WIRE / 2)?)?;
        canvas.via_stack(1, level, drain_x, rise)?;
        canvas.metal(level, Rect::new(drain_x - WIRE / 2, rise, drain_x + WIRE / 2, emitter_y)?)?;
        if level == 3 {
            canvas.via_stack(2, 3, drain_x, emitter_y)?;
        }
        if drain_x.abs() + WIRE / 2 > emitter.centre_x().abs() {
            bail!("{}: its drain lies outside the emitters it feeds", pair.steer.name);
        }

        let ring = if npn.shapes("ring").is_empty() { None } else { Some((npn.span("ring")?.transformed(&left), npn.span("ring_hole")?.transformed(&left))) };
        rows.push((pair, base, collector, ring));
        row_top = npn.bbox.transformed(&left).y1;
    }

    // Place the loads with their lower heads over the upper collectors, and strap both rows' collectors to them
    let (_, upper_base, upper_collector, _) = rows[1];
    let (_, _, lower_collector, _) = rows[0];
    let (head_low, head_high) = heads(load)?;
    let load_at = Transform::new(upper_collector.centre_x() - head_low.centre_x(), snap_up(row_top + GAP - load.bbox.y0), false)?;
    canvas.place(&load.name, load_at);
    canvas.place(&load.name, load_at.mirrored());
    let head_low = head_low.transformed(&load_at);
    let head_high = head_high.transformed(&load_at);
    let strap = STRAP.min(head_low.width()) / 10 * 10;
    let x = upper_collector.centre_x();
    canvas.rect_pair(metal1, Rect::new(x - strap / 2, upper_collector.y0, x + strap / 2, head_low.y1)?);
    let output = Rect::new(x - strap / 2, upper_collector.y1, x + strap / 2, head_low.y0)?;
    let lower_spot = Rect::new(x - strap / 2, lower_collector.y0, x + strap / 2, lower_collector.y1 + RISE)?;
    canvas.rect_pair(metal1, lower_spot);
    for side in [-1, 1] {
        canvas.via_stack(1, 4, side * x, lower_spot.centre_y())?;
        canvas.via_stack(1, 4, side * x, output.centre_y())?;
        canvas.metal(4, Rect::new(side * x - WIRE / 2, lower_spot.centre_y(), side * x + WIRE / 2, output.centre_y())?)?;
    }
    if upper_base.y0 - rules::METAL_SPACE < lower_spot.y1 && upper_base.y1 > lower_spot.y0 {
        bail!("the lower collector strap reaches the upper base wire");
    }
    let top = load.bbox.transformed(&load_at).y1;

    // Find the edges of the core and draw its rails
    let outline = canvas.bbox(views)?;
    let right_edge = outline.x1.max(-outline.x0);
    let ground_rail = Rect::new(-right_edge, 0, right_edge, RAIL)?;
    let supply_rail = Rect::new(-right_edge, top + GAP, right_edge, top + GAP + RAIL)?;
    canvas.metal(1, ground_rail)?;
    mos::tie(&mut canvas, Rect::new(-right_edge + TIE_INSET, RAIL / 2 - TIE / 2, right_edge - TIE_INSET, RAIL / 2 + TIE / 2)?, true)?;
    let high_x = head_high.centre_x();
    canvas.rect_pair(metal1, Rect::new(high_x - strap / 2, head_high.y0, high_x + strap / 2, supply_rail.centre_y())?);
    let core = Rect::new(-right_edge, 0, right_edge, supply_rail.y1)?;

    // Run the bases out to the sides
    for (_, base, _, _) in &rows {
        canvas.rect_pair(metal1, Rect::new(-right_edge, base.y0, base.centre_x(), base.y1)?);
    }

    // Contact the substrate rings of both rows and drop them to the ground rail
    let straps = [lower_spot, Rect::new(x - strap / 2, upper_collector.y0, x + strap / 2, head_low.y1)?];
    for ((_, base, _, ring), strap) in rows.iter().zip(&straps) {
        if let Some((ring, hole)) = ring {
            let mut tie = Canvas::new("ring");
            tie_ring(&mut tie, *ring, *hole, base, strap, &ground_rail).with_context(|| format!("{}: substrate ring", npn.name))?;
            for (layer, rect) in tie.shapes {
                canvas.rect_pair(layer, rect);
            }
        }
    }

    // Bring each base out to a Metal4 pad, the upper row on the inner track and the lower row on the outer one
    for ((pair, base, _, _), track) in rows.iter().zip([INPUT_OUTER, INPUT_INNER]) {
        for (instance, side) in [(pair.left, -1), (pair.right, 1)] {
            let x = side * (right_edge + track);
            let y = base.centre_y();
            canvas.metal(1, Rect::new(side * right_edge, base.y0, x + side * WIRE / 2, base.y1)?)?;
            canvas.via_stack(1, 4, x, y)?;
            let pad = Rect::centred(x, y, rules::LONE_PAD, rules::LONE_PAD)?;
            canvas.metal(4, pad)?;
            spots.insert(instance.nets[1].clone(), (4, pad));
        }
    }

    // Turn a bank upright beside each output
    let names: Vec<&str> = roles.banks.iter().map(|bank| bank.name.as_str()).collect();
    for (bank, spot) in roles.banks.iter().zip([output, output.mirrored()]) {
        let body = drawn.get(&bank.cell).ok_or_else(|| anyhow!("{} places {}, which has no layout", bank.name, bank.cell))?;
        let landing = bank_beside(&mut canvas, views, &bank.name, body, spot, core.x0 - BANK_GAP)?;
        collector_to_bank(&mut canvas, spot, landing)?;
    }
    let banks = apart(&canvas, views, &names)?;
    if banks.iter().any(|bank| bank.y1 + GAP > supply_rail.y0) {
        bail!("a bank reaches the vcc rail");
    }

    // Find the band of lines below everything
    let codes: Vec<(&str, &str)> = ["g0", "g1", "g2", "g3"]
        .into_iter()
        .map(|code| {
            let ports = &drawn[&roles.banks[0].cell].labels;
            let index = ports.iter().position(|label| label.text == code).ok_or_else(|| anyhow!("{} has no pin {code}", roles.banks[0].cell))?;
            Ok((code, roles.banks[0].nets[index].as_str()))
        })
        .collect::<Result<Vec<_>>>()?;
    let drops = [(roles.tail.nets[1].as_str(), bias_pad), (low.steer.nets[1].as_str(), steered[0].pad), (high.steer.nets[1].as_str(), steered[1].pad)];
    let lowest = banks.iter().map(|bank| bank.y0).min().unwrap_or(0).min(0);
    let band_top = lowest - LINE_GAP;
    let line_y = |index: usize| band_top - WIRE / 2 - index as Nm * LINE_PITCH;
    let band_bottom = line_y(codes.len() + drops.len() - 1) - WIRE / 2;

    // Take the code bits out beyond the banks and down to their lines
    let outer = banks.iter().map(|bank| bank.x0).min().unwrap_or(core.x0);
    let edge = code_lines(&mut canvas, &names, &codes, outer, &line_y)?;
    for (index, (_, on)) in codes.iter().enumerate() {
        spots.insert(on.to_string(), (3, Rect::new(edge, line_y(index) - WIRE / 2, edge + WIRE, line_y(index) + WIRE / 2)?));
    }

    // Drop the tail's gate on the axis and the steering pair's gates straight down, each to a line of its own
    for (index, (on, pad)) in drops.iter().enumerate() {
        let y = line_y(codes.len() + index);
        let x = if index == 0 { 0 } else { pad.centre_x() };
        if x != pad.centre_x() {
            canvas.via_stack(1, 2, pad.centre_x(), pad.centre_y())?;
            canvas.metal(2, Rect::new(x.min(pad.centre_x()) - WIRE / 2, pad.y0, x.max(pad.centre_x()) + WIRE / 2, pad.y1)?)?;
        }
        canvas.via_stack(if x == pad.centre_x() { 1 } else { 2 }, 4, x, pad.centre_y())?;
        canvas.via_stack(3, 4, x, y)?;
        canvas.metal(4, Rect::new(x - WIRE / 2, y, x + WIRE / 2, pad.centre_y())?)?;
        canvas.metal(3, Rect::new(edge, y - WIRE / 2, -edge, y + WIRE / 2)?)?;
        spots.insert(on.to_string(), (3, Rect::new(edge, y - WIRE / 2, edge + WIRE, y + WIRE / 2)?));
    }

    // Join the ground rails to a Metal1 rail under the band, and run the supply across
    let ground = Rect::new(edge, band_bottom, -edge, band_top)?;
    canvas.metal(1, ground)?;
    canvas.metal(1, Rect::new(-RAIL / 2, band_top - WIRE, RAIL / 2, ground_rail.y1)?)?;
    ground_banks(&mut canvas, &names, band_top - WIRE)?;
    spots.insert(roles.ground.clone(), (1, ground));
    let supply = Rect::new(edge, supply_rail.y0, -edge, supply_rail.y1)?;
    canvas.metal(1, supply)?;
    spots.insert(roles.supply.clone(), (1, supply));
    spots.insert(low.left.nets[0].clone(), (4, Rect::centred(-right_edge - INPUT_INNER, output.centre_y(), WIRE, WIRE)?));
    spots.insert(low.right.nets[0].clone(), (4, Rect::centred(right_edge + INPUT_INNER, output.centre_y(), WIRE, WIRE)?));

    // Label every port
    for port in &cell.ports {
        let (level, rect) = spots.get(port).ok_or_else(|| anyhow!("port {port} has no place for a label"))?;
        canvas.label(port, *level, *rect)?;
    }
    Ok(canvas)
}

#[cfg(test)]
pub(crate) mod tests {
    use super::*;
    use crate::devices::{Cmim, Mos, Npn13G2, Rppd};
    use crate::layout::{cap_bank, mock};

    pub(crate) fn bank() -> Cell {
        let mut cell = Cell::new("cap_bank", &["out", "g0", "g1", "g2", "g3", "vss"]);
        cell.add("XCF", Device::Cap(Cmim::new(4_135, 4_135).unwrap()), &["out", "vss"]).unwrap();
        for (bit, side) in [1_620, 2_315, 3_290, 4_675].into_iter().enumerate() {
            cell.add(&format!("XC{bit}"), Device::Cap(Cmim::new(side, side).unwrap()), &["out", &format!("s{bit}")]).unwrap();
            let (switch, clamp) = (Device::Mos(Mos::hv_nmos(1_000 << bit, 600, 1).unwrap()), Device::Mos(Mos::hv_nmos(300, 450, 1).unwrap()));
            let drain = format!("s{bit}");
            cell.add(&format!("XM{bit}"), switch, &[&drain, &format!("g{bit}"), "vss", "vss"]).unwrap();
            cell.add(&format!("XD{bit}"), clamp, &[&drain, &drain, "vss", "vss"]).unwrap();
        }
        cell
    }

    pub(crate) fn mixer(bank: &Cell) -> Cell {
        let ports = ["earlyp", "earlyn", "latep", "laten", "outp", "outn", "sctrl", "sref", "g0", "g1", "g2", "g3", "vbn", "vcc", "vss"];
        let mut cell = Cell::new("vcdl_mix", &ports);
        let npn = Device::Npn(Npn13G2::new(1).unwrap());
        let resistor = |length| Device::Res(Rppd::new(1_000, length).unwrap());
        cell.add("XR1", resistor(7_130), &["vcc", "outn", "vss"]).unwrap();
        cell.add("XR2", resistor(7_130), &["vcc", "outp", "vss"]).unwrap();
        cell.add("XQ1", npn, &["outn", "earlyp", "ee", "vss"]).unwrap();
        cell.add("XQ2", npn, &["outp", "earlyn", "ee", "vss"]).unwrap();
        cell.add("XQ3", npn, &["outn", "latep", "el", "vss"]).unwrap();
        cell.add("XQ4", npn, &["outp", "laten", "el", "vss"]).unwrap();
        cell.add("XM1", Device::Mos(Mos::hv_nmos(20_000, 500, 2).unwrap()), &["ee", "sctrl", "se", "vss"]).unwrap();
        cell.add("XM2", Device::Mos(Mos::hv_nmos(20_000, 500, 2).unwrap()), &["el", "sref", "sl", "vss"]).unwrap();
        cell.add("XR3", resistor(3_000), &["se", "cs", "vss"]).unwrap();
        cell.add("XR4", resistor(3_000), &["sl", "cs", "vss"]).unwrap();
        cell.add("XM3", Device::Mos(Mos::hv_nmos(20_000, 1_000, 4).unwrap()), &["cs", "vbn", "dt", "vss"]).unwrap();
        cell.add("XR5", resistor(1_480), &["dt", "vss", "vss"]).unwrap();
        cell.place("XKP", bank, &["outp", "g0", "g1", "g2", "g3", "vss"]).unwrap();
        cell.place("XKN", bank, &["outn", "g0", "g1", "g2", "g3", "vss"]).unwrap();
        cell
    }

    #[test]
    fn roles_come_from_the_nets() {
        let bank = bank();
        let cell = mixer(&bank);
        let roles = roles(&cell).unwrap();
        let [low, high] = &roles.pairs;
        let names = [low.left, low.right, low.steer, low.degeneration, high.left, high.right, high.steer, high.degeneration].map(|role| role.name.as_str());
        assert_eq!(names, ["XQ1", "XQ2", "XM1", "XR3", "XQ3", "XQ4", "XM2", "XR4"]);
        assert_eq!((roles.tail.name.as_str(), roles.tail_degeneration.name.as_str()), ("XM3", "XR5"));
        assert_eq!((roles.left_load.name.as_str(), roles.banks[0].name.as_str()), ("XR1", "XKN"));
        let mut broken = mixer(&bank);
        broken.instances[9].nets[1] = "other".into();
        let error = super::roles(&broken).unwrap_err().to_string();
        println!("split degeneration: {error}");
        assert!(error.contains("do not meet"), "{error}");
    }

    #[test]
    fn interpolator_is_mirrored_and_its_inputs_sit_on_two_tracks() {
        let bank = bank();
        let cell = mixer(&bank);
        let views = mock::views(&[&bank, &cell]);
        let drawn = Drawn::from([("cap_bank".to_string(), cap_bank::draw(&bank, &views).unwrap())]);
        let canvas = draw(&cell, &views, &drawn).unwrap();

        // Every port is labelled once
        let mut labelled: Vec<&str> = canvas.labels.iter().map(|label| label.text.as_str()).collect();
        labelled.sort();
        let mut ports: Vec<&str> = cell.ports.iter().map(String::as_str).collect();
        ports.sort();
        assert_eq!(labelled, ports);

        // Devices and banks are mirrored in pairs or sit on the axis
        for placed in &canvas.placed {
            let outline = views[&placed.device].bbox.transformed(&placed.transform);
            let twin = canvas.placed.iter().any(|other| other.device == placed.device && other.transform == placed.transform.mirrored());
            assert!(twin || (outline.x0 + outline.x1).abs() <= 100, "{} at {:?}", placed.device, placed.transform);
        }
        assert_eq!(canvas.references[0].transform, canvas.references[1].transform.mirrored());

        // The inputs of each pair face each other across the axis, the late pair inside the early one
        let at = |port: &str| canvas.labels.iter().find(|label| label.text == port).unwrap().rect;
        for (left, right) in [("earlyp", "earlyn"), ("latep", "laten"), ("outn", "outp")] {
            println!("{left} at {:?}, {right} at {:?}", at(left), at(right));
            assert_eq!(at(left), at(right).mirrored());
        }
        assert!(at("earlyp").centre_x() < at("latep").centre_x() && at("earlyp").centre_y() < at("latep").centre_y());
    }
}
