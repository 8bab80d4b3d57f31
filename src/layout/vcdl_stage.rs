// Delay stage floorplan

use super::canvas::Canvas;
use super::geometry::{snap_down, Nm, Rect, Transform};
use super::pcells::Views;
use super::rules;
use super::Drawn;
use crate::circuit::{Cell, Subcell};
use anyhow::{anyhow, bail, Result};

// Spacings and widths
const STACK_GAP: Nm = 2_000;
const BANK_GAP: Nm = 2_000;
const STUB: Nm = 1_000;
const RISER: Nm = 1_500;
const WIRE: Nm = rules::VIA_PAD;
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
fn ports_of<'a>(drawn: &'a Drawn, subcell: &Subcell) -> Result<Vec<&'a str>> {
    let canvas = drawn.get(&subcell.cell).ok_or_else(|| anyhow!("subcell {} places {}, which has no layout", subcell.name, subcell.cell))?;
    Ok(canvas.labels.iter().map(|label| label.text.as_str()).collect())
}

/// The net on one port of a subcell.
fn net<'a>(drawn: &Drawn, subcell: &'a Subcell, port: &str) -> Result<&'a str> {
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

/// Stack the second stage, mirrored, over the first, with the banks of the inner nets below and of the outputs above.
pub fn draw(cell: &Cell, views: &Views, drawn: &Drawn) -> Result<Canvas> {
    let roles = roles(cell, drawn)?;
    let mut canvas = Canvas::new(&cell.name);
    let stage = &drawn[&roles.first.cell];
    if roles.second.cell != roles.first.cell {
        bail!("{} and {} place different cells, so one can't mirror the other", roles.first.name, roles.second.name);
    }
    let stage_outline = stage.bbox(views)?;

    // Stack the stages on the axis, the second mirrored so that its inputs meet the first one's outputs on the same side
    let first_at = Transform::new(-stage_outline.centre_x(), -stage_outline.y0, false)?;
    canvas.place_cell(&roles.first.name, stage, first_at)?;
    let second_at = Transform::new(stage_outline.centre_x(), stage_outline.height() + STACK_GAP - stage_outline.y0, true)?;
    canvas.place_cell(&roles.second.name, stage, second_at)?;
    let first = canvas.outline_of(&roles.first.name, views)?;
    let second = canvas.outline_of(&roles.second.name, views)?;

    // Place each bank with its out pad under or over the collector it loads
    // A bank's out pad is at its right end, so the banks right of the axis are mirrored to keep every pad at the inner end.
    let mut risers = Vec::new();
    for bank in &roles.banks {
        let on = net(drawn, bank, "out")?;
        let (stage_name, port) = [(roles.first, "outp"), (roles.first, "outn"), (roles.second, "outp"), (roles.second, "outn")]
            .into_iter()
            .find(|(stage, port)| net(drawn, stage, port).ok() == Some(on))
            .ok_or_else(|| anyhow!("{} loads no stage output", bank.name))?;
        let (_, spot) = canvas.pin(&stage_name.name, port)?;
        let body = &drawn[&bank.cell];
        let outline = body.bbox(views)?;
        let pad = body.labels.iter().find(|label| label.text == "out").ok_or_else(|| anyhow!("{} has no out pin", bank.cell))?.rect;
        let x = spot.centre_x();
        let mirror = x > 0;
        let dx = if mirror { x + pad.centre_x() } else { x - pad.centre_x() };
        let below = std::ptr::eq(stage_name, roles.first);
        let dy = if below { first.y0 - BANK_GAP - outline.y1 } else { second.y1 + BANK_GAP - outline.y0 };
        canvas.place_cell(&bank.name, body, Transform::new(dx, dy, mirror)?)?;
        let (_, landing) = canvas.pin(&bank.name, "out")?;
        if landing.centre_x() != x {
            bail!("{}: the out pad lands at x = {} nm, not under the collector at {x} nm", bank.name, landing.centre_x());
        }
        risers.push((on.to_string(), stage_name.name.clone(), spot, landing));
    }

    // Rise from each collector to its bank in Metal4
    let mut spots = Vec::new();
    for (on, stage_name, spot, landing) in &risers {
        let x = spot.centre_x();
        let y = spot.centre_y();
        canvas.via_stack(1, 4, x, y)?;
        canvas.via_stack(4, 5, x, landing.centre_y())?;
        canvas.metal(4, Rect::new(x - WIRE / 2, y.min(landing.centre_y()), x + WIRE / 2, y.max(landing.centre_y()))?)?;

        // Carry an inner net on to the second stage's input at the same side
        if *stage_name == roles.first.name {
            let port = if net(drawn, roles.second, "inp")? == on { "inp" } else { "inn" };
            let (_, input) = canvas.pin(&roles.second.name, port)?;
            let outside = if x > 0 { second.x1 + STUB } else { second.x0 - STUB };
            let input_y = input.centre_y();
            let stub = Rect::new(input.x0.min(outside - WIRE / 2), input.y0, input.x1.max(outside + WIRE / 2), input.y1)?;
            canvas.metal(1, stub)?;
            canvas.via_stack(1, 4, outside, input_y)?;
            canvas.metal(4, Rect::new(x - WIRE / 2, y, x + WIRE / 2, input_y + WIRE / 2)?)?;
            canvas.metal(4, Rect::new(x.min(outside) - WIRE / 2, input_y - WIRE / 2, x.max(outside) + WIRE / 2, input_y + WIRE / 2)?)?;
        } else {
            spots.push((on.clone(), 4, Rect::centred(x, (y + landing.centre_y()) / 2 / 10 * 10, WIRE, WIRE)?));
        }
    }

    // Join the bias lines at the left ends of both stages
    let riser_x = first.x0 - RISER;
    let mut bias_ys = Vec::new();
    for stage_name in [&roles.first.name, &roles.second.name] {
        let (_, pin) = canvas.pin(stage_name, "vbn")?;
        let outline = canvas.outline_of(stage_name, views)?;
        canvas.metal(2, Rect::new(riser_x - WIRE / 2, pin.y0, outline.x0 + WIRE, pin.y1)?)?;
        canvas.via_stack(2, 4, riser_x, pin.centre_y())?;
        bias_ys.push(pin.centre_y());
    }
    canvas.metal(4, Rect::new(riser_x - WIRE / 2, bias_ys[0], riser_x + WIRE / 2, bias_ys[1])?)?;

    // Join the supplies: vcc on the axis, vss beside each riser
    let (_, low_supply) = canvas.pin(&roles.first.name, "vcc")?;
    let (_, high_supply) = canvas.pin(&roles.second.name, "vcc")?;
    canvas.via_stack(1, 3, 0, low_supply.centre_y())?;
    canvas.via_stack(1, 3, 0, high_supply.centre_y())?;
    canvas.metal(3, Rect::new(-WIRE / 2, low_supply.centre_y(), WIRE / 2, high_supply.centre_y())?)?;
    let mut grounds = vec![canvas.pin(&roles.first.name, "vss")?.1, canvas.pin(&roles.second.name, "vss")?.1];
    for bank in &roles.banks {
        grounds.push(canvas.pin(&bank.name, "vss")?.1);
    }
    let collector = risers.iter().map(|(_, _, spot, _)| spot.centre_x().abs()).max().unwrap_or(0);
    let ground_x = snap_down((collector + first.x1) / 2);
    for side in [-ground_x, ground_x] {
        let crossed: Vec<&Rect> = grounds.iter().filter(|rail| rail.x0 < side - WIRE && side + WIRE < rail.x1).collect();
        if crossed.len() < 4 {
            bail!("only {} vss rails reach x = {side} nm", crossed.len());
        }
        for rail in &crossed {
            canvas.via_stack(1, 3, side, rail.centre_y())?;
        }
        let low = crossed.iter().map(|rail| rail.centre_y()).min().unwrap_or(0);
        let high = crossed.iter().map(|rail| rail.centre_y()).max().unwrap_or(0);
        canvas.metal(3, Rect::new(side - WIRE / 2, low, side + WIRE / 2, high)?)?;
    }

    // Run each code bit in Metal3 lines below and above the banks, joined at the right
    let banks_low = roles.banks.iter().map(|bank| canvas.outline_of(&bank.name, views).map(|outline| outline.y0)).collect::<Result<Vec<_>>>()?;
    let banks_high = roles.banks.iter().map(|bank| canvas.outline_of(&bank.name, views).map(|outline| outline.y1)).collect::<Result<Vec<_>>>()?;
    let bottom = banks_low.iter().copied().min().unwrap_or(0);
    let top = banks_high.iter().copied().max().unwrap_or(0);
    let outline = canvas.bbox(views)?;
    let codes: Vec<&str> = ports_of(drawn, roles.banks[0])?.into_iter().filter(|port| *port != "out" && *port != "vss").collect();
    for (index, code) in codes.iter().enumerate() {
        let step = index as Nm * LINE_PITCH;
        let (low_y, high_y) = (bottom - LINE_GAP - step, top + LINE_GAP + step);
        let side_x = outline.x1 + LINE_GAP + step;
        let mut stubs = Vec::new();
        for bank in &roles.banks {
            let (_, stub) = canvas.pin(&bank.name, code)?;
            let line_y = if stub.centre_y() < first.y0 { low_y } else { high_y };
            canvas.via_stack(2, 4, stub.centre_x(), stub.centre_y())?;
            canvas.via_stack(3, 4, stub.centre_x(), line_y)?;
            canvas.metal(4, Rect::new(stub.centre_x() - WIRE / 2, stub.centre_y().min(line_y), stub.centre_x() + WIRE / 2, stub.centre_y().max(line_y))?)?;
            stubs.push(stub.centre_x());
        }
        let left = stubs.iter().copied().min().unwrap_or(0) - WIRE / 2;
        for line_y in [low_y, high_y] {
            canvas.metal(3, Rect::new(left, line_y - WIRE / 2, side_x + WIRE / 2, line_y + WIRE / 2)?)?;
            canvas.via_stack(3, 4, side_x, line_y)?;
        }
        canvas.metal(4, Rect::new(side_x - WIRE / 2, low_y, side_x + WIRE / 2, high_y)?)?;
        let on = net(drawn, roles.banks[0], code)?;
        spots.push((on.to_string(), 3, Rect::new(left, low_y - WIRE / 2, left + WIRE, low_y + WIRE / 2)?));
    }

    // Label every port, copying the first stage's pins where a port ends there
    for port in &cell.ports {
        if let Some((_, level, rect)) = spots.iter().find(|(on, _, _)| on == port) {
            canvas.label(port, *level, *rect)?;
            continue;
        }
        let inner = ports_of(drawn, roles.first)?;
        let index = roles.first.nets.iter().position(|on| on == port).ok_or_else(|| anyhow!("port {port} has no place for a label"))?;
        let (level, rect) = canvas.pin(&roles.first.name, inner[index])?;
        canvas.metal(level, rect)?;
        canvas.label(port, level, rect)?;
    }
    Ok(canvas)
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
        labelled(&mut bank, "out", 5, rect(51_000, 4_000, 52_260, 5_260));
        for (bit, x) in [1_000, 7_000, 16_000, 35_000].into_iter().enumerate() {
            labelled(&mut bank, &format!("g{bit}"), 2, rect(x, 1_400, x + 300, 2_300));
        }
        labelled(&mut bank, "vss", 1, rect(-300, 0, 53_000, 1_000));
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

        // Check that each bank's out pad sits on its collector's riser
        for bank in ["XCMP", "XCMN", "XCOP", "XCON"] {
            let (_, pad) = canvas.pin(bank, "out").unwrap();
            assert_eq!(pad.centre_x().abs(), 3_650, "{bank}");
        }
    }
}
