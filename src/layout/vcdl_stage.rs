// Delay stage floorplan

use super::canvas::Canvas;
use super::geometry::{snap_down, snap_up, Nm, Rect, Transform};
use super::pcells::Views;
use super::rules;
use super::Drawn;
use crate::circuit::{Cell, Subcell};
use anyhow::{anyhow, bail, Result};

// Spacings and widths
const STACK_GAP: Nm = 2_000;
const BANK_GAP: Nm = 2_700;
const BANK_SPACE: Nm = 600;
const TRACK: Nm = 1_000;
const BIAS_TRACK: Nm = 2_000;
const WIRE: Nm = rules::VIA_PAD;
const RAIL: Nm = 1_000;
const LINE_PITCH: Nm = 800;
const LINE_GAP: Nm = 1_000;

/// The subcells of a delay stage by the part they play.
#[derive(Debug)]
pub struct Roles<'a> {
    pub first: &'a Subcell,
    pub second: &'a Subcell,
    pub banks: Vec<&'a Subcell>,
}

/// Port names of a drawn cell in port order, as its labels give them.
pub(super) fn ports_of<'a>(drawn: &'a Drawn, subcell: &Subcell) -> Result<Vec<&'a str>> {
    let canvas = drawn.get(&subcell.cell).ok_or_else(|| anyhow!("subcell {} places {}, which has no layout", subcell.name, subcell.cell))?;
    Ok(canvas.labels.iter().map(|label| label.text.as_str()).collect())
}

/// The net on one port of a subcell.
pub(super) fn net<'a>(drawn: &Drawn, subcell: &'a Subcell, port: &str) -> Result<&'a str> {
    let index = ports_of(drawn, subcell)?
        .iter()
        .position(|name| *name == port)
        .ok_or_else(|| anyhow!("{} ({}) has no port {port}", subcell.name, subcell.cell))?;
    subcell.nets.get(index).map(String::as_str).ok_or_else(|| anyhow!("{} has no net on {port}", subcell.name))
}

/// Find the two stages in cascade and a bank on each of their outputs.
pub fn roles<'a>(cell: &'a Cell, drawn: &Drawn) -> Result<Roles<'a>> {
    let mut stages = Vec::new();
    let mut banks = Vec::new();
    for subcell in &cell.subcells {
        let ports = ports_of(drawn, subcell)?;
        match (ports.contains(&"inp"), ports.contains(&"out")) {
            (true, false) => stages.push(subcell),
            (false, true) => banks.push(subcell),
            _ => bail!("{} ({}) is neither a stage nor a bank", subcell.name, subcell.cell),
        }
    }
    let [a, b] = stages[..] else { bail!("a delay stage needs two stages, not {}", stages.len()) };
    let feeds = |from: &Subcell, to: &Subcell| -> Result<bool> {
        Ok(net(drawn, from, "outp")? == net(drawn, to, "inp")? && net(drawn, from, "outn")? == net(drawn, to, "inn")?)
    };
    let (first, second) = if feeds(a, b)? {
        (a, b)
    } else if feeds(b, a)? {
        (b, a)
    } else {
        bail!("{} and {} are not in cascade", a.name, b.name)
    };
    for port in ["outp", "outn"] {
        for stage in [first, second] {
            let on = net(drawn, stage, port)?;
            let count = banks.iter().filter(|bank| net(drawn, bank, "out").ok() == Some(on)).count();
            if count != 1 {
                bail!("{on} needs one bank, not {count}");
            }
        }
    }
    if banks.len() != 4 {
        bail!("a delay stage holds four banks, not {}", banks.len());
    }
    Ok(Roles { first, second, banks })
}

/// Stack the second stage, mirrored, over the first, with each bank turned upright beside the collector it loads,
/// the code lines outside the banks and the vbn, code and vss lines in a band below.
pub fn draw(cell: &Cell, views: &Views, drawn: &Drawn) -> Result<Canvas> {
    let roles = roles(cell, drawn)?;
    let mut canvas = Canvas::new(&cell.name);
    let stage = &drawn[&roles.first.cell];
    if roles.second.cell != roles.first.cell {
        bail!("{} and {} place different cells, so one can't mirror the other", roles.first.name, roles.second.name);
    }
    let stage_outline = stage.bbox(views)?;

    // Stack the stages on the axis, the second mirrored so that its inputs meet the first one's outputs on the same side
    // The banks stand upright one above the other, so a bank longer than a stage pushes the stages apart.
    let bank_length = drawn.get(&roles.banks[0].cell).ok_or_else(|| anyhow!("{} has no layout", roles.banks[0].cell))?.bbox(views)?.width();
    let gap = snap_up(STACK_GAP.max(bank_length + BANK_SPACE - stage_outline.height()));
    let first_at = Transform::new(-stage_outline.centre_x(), -stage_outline.y0, false)?;
    canvas.place_cell(&roles.first.name, stage, first_at)?;
    let second_at = Transform::new(stage_outline.centre_x(), stage_outline.height() + gap - stage_outline.y0, true)?;
    canvas.place_cell(&roles.second.name, stage, second_at)?;
    let first = canvas.outline_of(&roles.first.name, views)?;
    let second = canvas.outline_of(&roles.second.name, views)?;
    let inner = first.x1 + TRACK;
    let bias_x = first.x1 + BIAS_TRACK;

    // Turn each bank upright beside its collector
    let mut risers = Vec::new();
    for bank in &roles.banks {
        let on = net(drawn, bank, "out")?;
        let (stage_name, port) = [(roles.first, "outp"), (roles.first, "outn"), (roles.second, "outp"), (roles.second, "outn")]
            .into_iter()
            .find(|(stage, port)| net(drawn, stage, port).ok() == Some(on))
            .ok_or_else(|| anyhow!("{} loads no stage output", bank.name))?;
        let (_, spot) = canvas.pin(&stage_name.name, port)?;
        let landing = bank_beside(&mut canvas, views, &bank.name, &drawn[&bank.cell], spot, first.x0 - BANK_GAP)?;
        risers.push((on.to_string(), stage_name.name.clone(), spot, landing));
    }
    let names: Vec<&str> = roles.banks.iter().map(|bank| bank.name.as_str()).collect();
    let banks = apart(&canvas, views, &names)?;

    // Run each collector across to its bank in Metal4
    let mut spots = Vec::new();
    for (on, stage_name, spot, landing) in &risers {
        collector_to_bank(&mut canvas, *spot, *landing)?;
        let (x, y) = (spot.centre_x(), spot.centre_y());

        // Carry an inner net up to the second stage's input on the same side
        if *stage_name == roles.first.name {
            let port = if net(drawn, roles.second, "inp")? == on { "inp" } else { "inn" };
            let (_, input) = canvas.pin(&roles.second.name, port)?;
            let outside = if x > 0 { inner } else { -inner };
            let input_y = input.centre_y();
            canvas.metal(1, Rect::new(input.x0.min(outside - WIRE / 2), input.y0, input.x1.max(outside + WIRE / 2), input.y1)?)?;
            canvas.via_stack(1, 4, outside, input_y)?;
            canvas.metal(4, Rect::new(x - WIRE / 2, y, x + WIRE / 2, input_y + WIRE / 2)?)?;
            canvas.metal(4, Rect::new(x.min(outside) - WIRE / 2, input_y - WIRE / 2, x.max(outside) + WIRE / 2, input_y + WIRE / 2)?)?;
        } else {
            let outside = if x > 0 { inner } else { -inner };
            spots.push((on.clone(), 4, Rect::centred(outside, y, WIRE, WIRE)?));
        }
    }

    // Bring the first stage's inputs out to a Metal4 pad on the inner track
    for port in ["inp", "inn"] {
        let (_, input) = canvas.pin(&roles.first.name, port)?;
        let outside = if input.centre_x() > 0 { inner } else { -inner };
        let y = input.centre_y();
        canvas.metal(1, Rect::new(input.x0.min(outside - WIRE / 2), input.y0, input.x1.max(outside + WIRE / 2), input.y1)?)?;
        canvas.via_stack(1, 4, outside, y)?;
        let pad = Rect::centred(outside, y, rules::LONE_PAD, rules::LONE_PAD)?;
        canvas.metal(4, pad)?;
        spots.push((net(drawn, roles.first, port)?.to_string(), 4, pad));
    }

    // Find the band of lines below everything
    let lowest = banks.iter().map(|bank| bank.y0).min().unwrap_or(first.y0).min(first.y0);
    let codes: Vec<&str> = ports_of(drawn, roles.banks[0])?.into_iter().filter(|port| *port != "out" && *port != "vss").collect();
    let band_top = lowest - LINE_GAP;
    let line_y = |index: usize| band_top - WIRE / 2 - index as Nm * LINE_PITCH;
    let band_bottom = line_y(codes.len()) - WIRE / 2;

    // Join the bias of both stages on a bias track at each side and drop it to the lowest line
    // Both sides are drawn, although one would do, so that the two halves of each signal see the same wiring.
    let bias_line = line_y(codes.len());
    for side in [-1, 1] {
        let x = side * bias_x;
        let mut bias_ys = Vec::new();
        for stage_name in [&roles.first.name, &roles.second.name] {
            let (_, pin) = canvas.pin(stage_name, "vbn")?;
            let outline = canvas.outline_of(stage_name, views)?;
            let edge = if side < 0 { outline.x0 + WIRE } else { outline.x1 - WIRE };
            canvas.metal(2, Rect::new(edge, pin.y0, x + side * WIRE / 2, pin.y1)?)?;
            canvas.via_stack(2, 3, x, pin.centre_y())?;
            bias_ys.push(pin.centre_y());
        }
        canvas.metal(3, Rect::new(x - WIRE / 2, bias_ys[0], x + WIRE / 2, bias_ys[1])?)?;
        canvas.via_stack(3, 4, x, bias_ys[0])?;
        canvas.via_stack(3, 4, x, bias_line)?;
        canvas.metal(4, Rect::new(x - WIRE / 2, bias_line, x + WIRE / 2, bias_ys[0])?)?;
    }

    // Take the code bits out beyond the banks and down to their lines
    let codes: Vec<(&str, &str)> = codes.iter().map(|code| Ok((*code, net(drawn, roles.banks[0], code)?))).collect::<Result<Vec<_>>>()?;
    let outer = banks.iter().map(|bank| bank.x0).min().unwrap_or(first.x0);
    let edge = code_lines(&mut canvas, &names, &codes, outer, &line_y)?;
    for (index, (_, on)) in codes.iter().enumerate() {
        spots.push((on.to_string(), 3, Rect::new(edge, line_y(index) - WIRE / 2, edge + WIRE, line_y(index) + WIRE / 2)?));
    }

    // Run the bias line across the whole cell
    let y = line_y(codes.len());
    canvas.metal(3, Rect::new(edge, y - WIRE / 2, -edge, y + WIRE / 2)?)?;
    spots.push((net(drawn, roles.first, "vbn")?.to_string(), 3, Rect::new(edge, y - WIRE / 2, edge + WIRE, y + WIRE / 2)?));

    // Join every vss rail to a Metal1 rail under the band
    let ground = Rect::new(edge, band_bottom, -edge, band_top)?;
    canvas.metal(1, ground)?;
    spots.push((net(drawn, roles.first, "vss")?.to_string(), 1, ground));
    let (_, low_ground) = canvas.pin(&roles.first.name, "vss")?;
    let (_, high_ground) = canvas.pin(&roles.second.name, "vss")?;
    canvas.metal(1, Rect::new(-RAIL / 2, band_top - WIRE, RAIL / 2, low_ground.y1)?)?;
    ground_banks(&mut canvas, &names, band_top - WIRE)?;
    let collector = risers.iter().map(|(_, _, spot, _)| spot.centre_x().abs()).max().unwrap_or(0);
    let ground_x = snap_down((collector + first.x1) / 2);
    for side in [-ground_x, ground_x] {
        for rail in [low_ground, high_ground] {
            canvas.via_stack(1, 3, side, rail.centre_y())?;
        }
        canvas.metal(3, Rect::new(side - WIRE / 2, low_ground.centre_y(), side + WIRE / 2, high_ground.centre_y())?)?;
    }

    // Join the supplies on the axis and run the upper one across the whole cell
    let (_, low_supply) = canvas.pin(&roles.first.name, "vcc")?;
    let (_, high_supply) = canvas.pin(&roles.second.name, "vcc")?;
    canvas.via_stack(1, 3, 0, low_supply.centre_y())?;
    canvas.via_stack(1, 3, 0, high_supply.centre_y())?;
    canvas.metal(3, Rect::new(-WIRE / 2, low_supply.centre_y(), WIRE / 2, high_supply.centre_y())?)?;
    if banks.iter().any(|bank| bank.y1 + BANK_SPACE > high_supply.y0) {
        bail!("a bank reaches the upper vcc rail at y = {} nm", high_supply.y0);
    }
    let supply = Rect::new(edge, high_supply.y0, -edge, high_supply.y1)?;
    canvas.metal(1, supply)?;
    spots.push((net(drawn, roles.second, "vcc")?.to_string(), 1, supply));
    if second.y1 > supply.y1 {
        bail!("the second stage reaches above its own vcc rail");
    }

    // Label every port
    for port in &cell.ports {
        let (_, level, rect) = spots.iter().find(|(on, _, _)| on == port).ok_or_else(|| anyhow!("port {port} has no place for a label"))?;
        canvas.label(port, *level, *rect)?;
    }
    Ok(canvas)
}

/// Turn a bank upright with its top plates towards a column whose side is at `inner`, the out landing level with `spot`.
/// A bank right of the axis is the mirror image of the one it would be on the left.
pub(super) fn bank_beside(canvas: &mut Canvas, views: &Views, name: &str, body: &Canvas, spot: Rect, inner: Nm) -> Result<Rect> {
    let outline = body.bbox(views)?;
    let pad = body.labels.iter().find(|label| label.text == "out").ok_or_else(|| anyhow!("{} has no out pin", body.name))?.rect;
    let inner = if spot.centre_x() < 0 { inner } else { -inner };
    let left = Transform::new(-inner.abs() - outline.y1, spot.centre_y() - pad.centre_x(), true)?.turned(3);
    let placement = if spot.centre_x() < 0 { left } else { left.mirrored() };
    canvas.place_cell(name, body, placement)?;
    let (_, landing) = canvas.pin(name, "out")?;
    if landing.centre_y() != spot.centre_y() {
        bail!("{name}: the out pad lands at y = {} nm, not beside the collector at {} nm", landing.centre_y(), spot.centre_y());
    }
    Ok(landing)
}

/// Outlines of the placed banks, which must keep BANK_SPACE apart.
pub(super) fn apart(canvas: &Canvas, views: &Views, names: &[&str]) -> Result<Vec<Rect>> {
    let banks = names.iter().map(|name| canvas.outline_of(name, views)).collect::<Result<Vec<_>>>()?;
    for (index, a) in banks.iter().enumerate() {
        if let Some(b) = banks[index + 1..].iter().find(|b| a.grown(BANK_SPACE / 2).map(|grown| grown.overlaps(b)).unwrap_or(true)) {
            bail!("banks at {a:?} and {b:?} lie closer than {BANK_SPACE} nm");
        }
    }
    Ok(banks)
}

/// Run a collector across to its bank's out landing in Metal4.
pub(super) fn collector_to_bank(canvas: &mut Canvas, spot: Rect, landing: Rect) -> Result<()> {
    let (x, y) = (spot.centre_x(), spot.centre_y());
    canvas.via_stack(1, 4, x, y)?;
    canvas.via_stack(4, 5, landing.centre_x(), y)?;
    canvas.metal(4, Rect::new(x.min(landing.centre_x()) - WIRE / 2, y - WIRE / 2, x.max(landing.centre_x()) + WIRE / 2, y + WIRE / 2)?)
}

/// Take each code bit from the banks' gate stubs out to its own Metal4 column beyond the banks on both sides,
/// down to its Metal3 line at `line_y(index)`, and run that line across; returns the left edge of the lines.
pub(super) fn code_lines(canvas: &mut Canvas, banks: &[&str], codes: &[(&str, &str)], outer: Nm, line_y: &dyn Fn(usize) -> Nm) -> Result<Nm> {
    let mut ends = Vec::new();
    for (index, (code, _)) in codes.iter().enumerate() {
        let column = outer - LINE_GAP - index as Nm * LINE_PITCH;
        let mut top = line_y(index);
        for bank in banks {
            let (_, stub) = canvas.pin(bank, code)?;
            let (x, y) = (stub.centre_x(), stub.centre_y());
            let side = if x < 0 { column } else { -column };
            canvas.via_stack(2, 3, x, y)?;
            canvas.metal(3, Rect::new(x.min(side) - WIRE / 2, y - WIRE / 2, x.max(side) + WIRE / 2, y + WIRE / 2)?)?;
            canvas.via_stack(3, 4, side, y)?;
            top = top.max(y);
        }
        for side in [column, -column] {
            canvas.via_stack(3, 4, side, line_y(index))?;
            canvas.metal(4, Rect::new(side - WIRE / 2, line_y(index), side + WIRE / 2, top)?)?;
        }
        ends.push(column);
    }
    let edge = ends.iter().copied().min().unwrap_or(outer) - rules::LONE_PAD;
    for index in 0..codes.len() {
        let y = line_y(index);
        canvas.metal(3, Rect::new(edge, y - WIRE / 2, -edge, y + WIRE / 2)?)?;
    }
    Ok(edge)
}

/// Run the vss rails of the banks on each side down to `low` in Metal1.
pub(super) fn ground_banks(canvas: &mut Canvas, banks: &[&str], low: Nm) -> Result<()> {
    let rails = banks.iter().map(|bank| canvas.pin(bank, "vss").map(|(_, rail)| rail)).collect::<Result<Vec<_>>>()?;
    for side in [-1, 1] {
        let rails: Vec<&Rect> = rails.iter().filter(|rail| rail.centre_x().signum() == side).collect();
        if rails.is_empty() {
            continue;
        }
        let (x0, x1) = (rails.iter().map(|rail| rail.x0).min().unwrap_or(0), rails.iter().map(|rail| rail.x1).max().unwrap_or(0));
        let high = rails.iter().map(|rail| rail.y1).max().unwrap_or(low);
        canvas.metal(1, Rect::new(x0, low, x1, high)?)?;
    }
    Ok(())
}


#[cfg(test)]
mod tests {
    use super::*;

    fn rect(x0: Nm, y0: Nm, x1: Nm, y1: Nm) -> Rect {
        Rect::new(x0, y0, x1, y1).unwrap()
    }

    fn labelled(canvas: &mut Canvas, port: &str, level: u8, at: Rect) {
        canvas.metal(level, at).unwrap();
        canvas.label(port, level, at).unwrap();
    }

    // Pins where the drawn stage and bank put them
    fn drawn() -> Drawn {
        let mut stage = Canvas::new("cml_stage");
        labelled(&mut stage, "inp", 1, rect(-7_000, 10_000, -6_500, 10_240));
        labelled(&mut stage, "inn", 1, rect(6_500, 10_000, 7_000, 10_240));
        labelled(&mut stage, "outp", 1, rect(3_350, 14_000, 3_950, 17_000));
        labelled(&mut stage, "outn", 1, rect(-3_950, 14_000, -3_350, 17_000));
        labelled(&mut stage, "vbn", 2, rect(-7_000, 5_000, -6_500, 5_300));
        labelled(&mut stage, "vcc", 1, rect(-7_000, 29_000, 7_000, 30_000));
        labelled(&mut stage, "vss", 1, rect(-7_000, 0, 7_000, 1_000));
        let mut bank = Canvas::new("cap_bank");
        labelled(&mut bank, "out", 5, rect(22_040, 6_030, 23_300, 7_290));
        for (bit, x) in [1_000, 3_700, 7_000, 12_000].into_iter().enumerate() {
            labelled(&mut bank, &format!("g{bit}"), 2, rect(x, 1_400, x + 300, 2_300));
        }
        labelled(&mut bank, "vss", 1, rect(-300, 0, 30_700, 1_000));
        bank.metal(5, rect(0, 3_000, 30_000, 11_500)).unwrap();
        Drawn::from([("cml_stage".to_string(), stage), ("cap_bank".to_string(), bank)])
    }

    fn delay_stage() -> Cell {
        let drawn = drawn();
        let stage_ports: Vec<&str> = drawn["cml_stage"].labels.iter().map(|label| label.text.as_str()).collect();
        let bank_ports: Vec<&str> = drawn["cap_bank"].labels.iter().map(|label| label.text.as_str()).collect();
        let stage = Cell::new("cml_stage", &stage_ports);
        let bank = Cell::new("cap_bank", &bank_ports);
        let mut cell = Cell::new("vcdl_stage", &["inp", "inn", "outp", "outn", "g0", "g1", "g2", "g3", "vbn", "vcc", "vss"]);
        cell.place("XB", &stage, &["midp", "midn", "outp", "outn", "vbn", "vcc", "vss"]).unwrap();
        cell.place("XA", &stage, &["inp", "inn", "midp", "midn", "vbn", "vcc", "vss"]).unwrap();
        for (name, on) in [("XCMP", "midp"), ("XCMN", "midn"), ("XCOP", "outp"), ("XCON", "outn")] {
            cell.place(name, &bank, &[on, "g0", "g1", "g2", "g3", "vss"]).unwrap();
        }
        cell
    }

    #[test]
    fn cascade_is_found_from_the_nets() {
        let (cell, drawn) = (delay_stage(), drawn());
        let roles = roles(&cell, &drawn).unwrap();
        assert_eq!((roles.first.name.as_str(), roles.second.name.as_str()), ("XA", "XB"));
        let mut short = delay_stage();
        short.subcells.retain(|subcell| subcell.name != "XCON");
        let error = super::roles(&short, &drawn).unwrap_err().to_string();
        println!("missing bank: {error}");
        assert!(error.contains("outn needs one bank"), "{error}");
    }

    #[test]
    fn long_banks_push_the_stages_apart() {
        let cell = delay_stage();
        let mut drawn = drawn();
        let bank = drawn.get_mut("cap_bank").unwrap();
        bank.metal(5, rect(-14_000, 3_000, 30_000, 11_500)).unwrap();
        let canvas = draw(&cell, &Views::new(), &drawn).unwrap();
        let banks: Vec<Rect> = ["XCMP", "XCOP"].iter().map(|name| canvas.outline_of(name, &Views::new()).unwrap()).collect();
        println!("banks on the right at {banks:?}");
        assert!(banks[1].y0 - banks[0].y1 >= BANK_SPACE || banks[0].y0 - banks[1].y1 >= BANK_SPACE);
    }

    #[test]
    fn halves_are_mirrored_and_ports_labelled() {
        let (cell, drawn) = (delay_stage(), drawn());
        let canvas = draw(&cell, &Views::new(), &drawn).unwrap();
        let mut labelled: Vec<&str> = canvas.labels.iter().map(|label| label.text.as_str()).collect();
        labelled.sort();
        let mut ports: Vec<&str> = cell.ports.iter().map(String::as_str).collect();
        ports.sort();
        assert_eq!(labelled, ports);

        // Check that the stages share the axis and every bank has a twin across it
        for reference in &canvas.references {
            let twin = canvas.references.iter().any(|other| other.cell == reference.cell && other.transform == reference.transform.mirrored());
            let outline = canvas.outline_of(&reference.name, &Views::new()).unwrap();
            println!("{} at {:?}", reference.name, outline);
            assert!(twin || outline.x0 == -outline.x1, "{} has no twin", reference.name);
        }

        // Check that each bank's out pad sits level with its collector and close beside it
        for (bank, stage, port) in [("XCMP", "XA", "outp"), ("XCMN", "XA", "outn"), ("XCOP", "XB", "outp"), ("XCON", "XB", "outn")] {
            let (_, pad) = canvas.pin(bank, "out").unwrap();
            let (_, collector) = canvas.pin(stage, port).unwrap();
            println!("{bank}: pad at {:?}, collector at {:?}", (pad.centre_x(), pad.centre_y()), (collector.centre_x(), collector.centre_y()));
            assert_eq!(pad.centre_y(), collector.centre_y(), "{bank}");
            assert!((pad.centre_x() - collector.centre_x()).abs() < 12_000, "{bank}");
        }

        // Check that the code and bias lines cross the whole cell in the band under it
        let outline = canvas.bbox(&Views::new()).unwrap();
        for code in ["g0", "g1", "g2", "g3", "vbn"] {
            let label = canvas.labels.iter().find(|label| label.text == code).unwrap();
            assert_eq!(label.level, 3);
            let line = canvas.shapes.iter().find(|(layer, rect)| *layer == rules::metal(3).unwrap() && rect.contains(&label.rect)).unwrap().1;
            assert!(line.x1 - line.x0 >= outline.width() - 2 * rules::LONE_PAD, "{code} line {line:?} in {outline:?}");
        }
    }
}
