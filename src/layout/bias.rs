// Tail reference floorplan

use super::canvas::Canvas;
use super::geometry::{snap_down, snap_up, Nm, Rect, Transform};
use super::mos;
use super::parts::{heads, kind, other_end, view};
use super::pcells::Views;
use super::rules;
use crate::circuit::{Cell, Instance};
use crate::devices::{Device, MosKind};
use anyhow::{anyhow, bail, Result};
use std::collections::BTreeMap;

// Spacings and widths
const RAIL: Nm = 1_000;
const TIE: Nm = 700;
const TIE_INSET: Nm = 300;
const GAP: Nm = 600;
const STRAP: Nm = 300;
const WIRE: Nm = rules::VIA_PAD;

/// The devices of the reference by the part they play.
#[derive(Debug)]
pub struct Roles<'a> {
    pub diode: &'a Instance,
    pub load: &'a Instance,
    pub degeneration: &'a Instance,
}

/// Find the diode, its load from the supply and its degeneration to ground from the nets alone.
pub fn roles(cell: &Cell) -> Result<Roles<'_>> {
    let resistors: Vec<&Instance> = cell.instances.iter().filter(|instance| matches!(instance.device, Device::Res(_))).collect();
    let nmos: Vec<&Instance> = cell.instances.iter().filter(|instance| kind(instance) == Some(MosKind::HvNmos)).collect();
    let ([diode], 2, 3) = (&nmos[..], resistors.len(), cell.instances.len()) else { bail!("a tail reference holds one hv NMOS and two resistors") };
    if diode.nets[0] != diode.nets[1] {
        bail!("{} must have its gate on its drain", diode.name);
    }
    let (output, source, ground) = (&diode.nets[0], &diode.nets[2], &diode.nets[3]);
    if source == ground {
        bail!("{} needs a degeneration resistor between {source} and {ground}", diode.name);
    }
    let load = resistors.iter().copied().find(|resistor| other_end(resistor, output).is_some()).ok_or_else(|| anyhow!("no load on {output}"))?;
    let degeneration = resistors
        .iter()
        .copied()
        .find(|resistor| other_end(resistor, source) == Some(ground.as_str()))
        .ok_or_else(|| anyhow!("no resistor from {source} to {ground}"))?;
    Ok(Roles { diode, load, degeneration })
}

/// Draw the degeneration over the ground rail, the diode over it and the load upright on the right, up to the supply rail.
pub fn draw(cell: &Cell, views: &Views) -> Result<Canvas> {
    let roles = roles(cell)?;
    let diode = view(views, roles.diode)?;
    let load = view(views, roles.load)?;
    let degeneration = view(views, roles.degeneration)?;
    let mut canvas = Canvas::new(&cell.name);
    let mut spots: BTreeMap<String, (u8, Rect)> = BTreeMap::new();

    // Place the degeneration with its foot on the ground rail
    let drain = diode.shapes("d").first().map(|shape| shape.rect).ok_or_else(|| anyhow!("{}: no drain strip", diode.name))?;
    let sources = diode.span("s")?;
    let (foot, head) = heads(degeneration)?;
    let resistor_at = Transform::new(snap_down(sources.centre_x() - head.centre_x()), snap_up(RAIL + GAP - degeneration.bbox.y0), false)?;
    canvas.place(&degeneration.name, resistor_at);
    let foot = foot.transformed(&resistor_at);
    let head = head.transformed(&resistor_at);
    canvas.metal(1, Rect::new(foot.x0, RAIL / 2, foot.x1, foot.y1)?)?;

    // Place the diode over it and join its sources to the head
    let bus_y = degeneration.bbox.transformed(&resistor_at).y1 + GAP;
    let lift = bus_y + STRAP + rules::METAL1_SPACE + mos::BAR - diode.span("g")?.y0;
    let placed = mos::place(&mut canvas, diode, Transform::new(0, snap_up(lift), false)?, "s", drain.centre_x())?;
    let source_bus = mos::bus(&mut canvas, &placed.sources, bus_y, STRAP)?;
    canvas.metal(1, Rect::new(head.x0.min(source_bus.x0), head.y0, head.x1.max(source_bus.x1), source_bus.y1)?)?;

    // Join the drains above and tie the gate to them in Metal2
    let drain_top = placed.drains.iter().map(|strip| strip.y1).max().unwrap_or(placed.activ.y1);
    let drain_bus = mos::bus(&mut canvas, &placed.drains, drain_top + GAP, STRAP)?;
    let tap_x = placed.pad.centre_x();
    canvas.via_stack(1, 2, tap_x, placed.pad.centre_y())?;
    canvas.via_stack(1, 2, tap_x, drain_bus.centre_y())?;
    canvas.metal(2, Rect::new(tap_x - WIRE / 2, placed.pad.centre_y(), tap_x + WIRE / 2, drain_bus.centre_y())?)?;

    // Stand the load on the right, its lower head on the drains in Metal2
    let (low, high) = heads(load)?;
    let core = canvas.bbox(views)?;
    let load_at = Transform::new(snap_up(core.x1 + GAP - load.bbox.x0), snap_up(RAIL + GAP - load.bbox.y0), false)?;
    canvas.place(&load.name, load_at);
    let (low, high) = (low.transformed(&load_at), high.transformed(&load_at));
    let (low_x, low_y) = (snap_down(low.centre_x()), snap_down(low.centre_y()));
    canvas.via_stack(1, 2, low_x, low_y)?;
    canvas.metal(2, Rect::new(low_x - WIRE / 2, low_y, low_x + WIRE / 2, drain_bus.centre_y() + WIRE / 2)?)?;
    canvas.metal(2, Rect::new(tap_x - WIRE / 2, drain_bus.centre_y() - WIRE / 2, low_x + WIRE / 2, drain_bus.centre_y() + WIRE / 2)?)?;

    // Find the edges and draw the rails, the substrate tie under the ground rail
    let outline = canvas.bbox(views)?;
    let (left_edge, right_edge) = (outline.x0 - TIE_INSET, outline.x1 + TIE_INSET);
    let ground = Rect::new(left_edge, 0, right_edge, RAIL)?;
    canvas.metal(1, ground)?;
    mos::tie(&mut canvas, Rect::new(left_edge + TIE_INSET, RAIL / 2 - TIE / 2, right_edge - TIE_INSET, RAIL / 2 + TIE / 2)?, true)?;
    let supply_y = snap_up(outline.y1 + GAP);
    let supply = Rect::new(left_edge, supply_y, right_edge, supply_y + RAIL)?;
    canvas.metal(1, supply)?;
    canvas.metal(1, Rect::new(high.x0, high.y0, high.x1, supply.centre_y())?)?;

    // Label every port
    spots.insert(roles.diode.nets[3].clone(), (1, ground));
    spots.insert(other_end(roles.load, &roles.diode.nets[0]).unwrap_or_default().to_string(), (1, supply));
    spots.insert(roles.diode.nets[0].clone(), (1, drain_bus));
    for port in &cell.ports {
        let (level, rect) = spots.get(port).ok_or_else(|| anyhow!("port {port} has no place for a label"))?;
        canvas.label(port, *level, *rect)?;
    }
    Ok(canvas)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::devices::{Mos, Rppd};
    use crate::layout::mock;

    fn reference() -> Cell {
        let mut cell = Cell::new("bias", &["vbn", "vcc", "vss"]);
        cell.add("XR1", Device::Res(Rppd::new(1_000, 43_715).unwrap()), &["vcc", "vbn", "vss"]).unwrap();
        cell.add("XM1", Device::Mos(Mos::hv_nmos(20_000, 1_000, 4).unwrap()), &["vbn", "vbn", "source", "vss"]).unwrap();
        cell.add("XR2", Device::Res(Rppd::new(1_000, 1_480).unwrap()), &["source", "vss", "vss"]).unwrap();
        cell
    }

    #[test]
    fn roles_come_from_the_nets() {
        let cell = reference();
        let roles = roles(&cell).unwrap();
        assert_eq!([roles.diode, roles.load, roles.degeneration].map(|role| role.name.as_str()), ["XM1", "XR1", "XR2"]);
        let mut open = reference();
        open.instances[1].nets[1] = "vcc".into();
        let error = super::roles(&open).unwrap_err().to_string();
        println!("gate off the drain: {error}");
        assert!(error.contains("gate on its drain"), "{error}");
    }

    #[test]
    fn load_stands_beside_the_diode_between_the_rails() {
        let cell = reference();
        let views = mock::views(&[&cell]);
        let canvas = draw(&cell, &views).unwrap();
        let mut labelled: Vec<&str> = canvas.labels.iter().map(|label| label.text.as_str()).collect();
        labelled.sort();
        assert_eq!(labelled, ["vbn", "vcc", "vss"]);

        // Check that the load clears the diode and that both rails span the cell
        let outline_of = |pcell: &str| {
            let placed = canvas.placed.iter().find(|placed| views[&placed.device].pcell == pcell).unwrap();
            views[&placed.device].bbox.transformed(&placed.transform)
        };
        let diode = outline_of("nmosHV");
        let resistors: Vec<Rect> =
            canvas.placed.iter().filter(|placed| views[&placed.device].pcell == "rppd").map(|placed| views[&placed.device].bbox.transformed(&placed.transform)).collect();
        println!("diode at {diode:?}, resistors at {resistors:?}");
        let load = resistors.iter().max_by_key(|rect| rect.height()).unwrap();
        assert!(load.x0 - diode.x1 >= GAP, "{load:?}");
        let outline = canvas.bbox(&views).unwrap();
        let rails: Vec<&Rect> = canvas.labels.iter().filter(|label| label.text != "vbn").map(|label| &label.rect).collect();
        assert!(rails.iter().all(|rail| rail.x0 == outline.x0 && rail.x1 == outline.x1));
    }
}
