// Code shifter floorplan

use super::canvas::Canvas;
use super::geometry::{snap_down, snap_up, Nm, Rect, Transform};
use super::mos;
use super::parts::view;
use super::pcells::Views;
use super::rules;
use super::Drawn;
use crate::circuit::{Cell, Instance};
use crate::devices::{Device, MosKind};
use anyhow::{anyhow, bail, Result};
use std::collections::BTreeMap;

/// Space between neighbouring shifters, enough for their wells of different nets.
const SPACE: Nm = rules::NWELL_SPACE;
const STRAP: Nm = 400;
const RAIL: Nm = 1_000;
const TIE: Nm = 700;
const TIE_INSET: Nm = 300;
const GAP: Nm = 600;
const DEVICE_GAP: Nm = 2_000;
const WIRE: Nm = rules::VIA_PAD;
const RING_METAL: Nm = 300;
const PIN: Nm = 1_000;
const DROPS: usize = 4;

/// The devices that hold the rail beside the shifters.
#[derive(Debug)]
pub struct Roles<'a> {
    pub diode: &'a Instance,
    pub bleed: &'a Instance,
    pub decap: &'a Instance,
    pub supply: String,
    pub rail: String,
    pub ground: String,
}

/// Find the rail's diode, bleed and decap from the nets alone.
pub fn roles(cell: &Cell) -> Result<Roles<'_>> {
    let of = |test: fn(&Device) -> bool| cell.instances.iter().filter(|instance| test(&instance.device)).collect::<Vec<_>>();
    let [diode] = of(|device| matches!(device, Device::Npn(_)))[..] else { bail!("a code shifter needs one npn13G2 rail diode") };
    let [bleed] = of(|device| matches!(device, Device::Mos(mos) if mos.kind() == MosKind::HvNmos))[..] else { bail!("a code shifter needs one hv NMOS bleed") };
    let [decap] = of(|device| matches!(device, Device::Cap(_)))[..] else { bail!("a code shifter needs one cap_cmim decap") };
    if cell.instances.len() != 3 {
        bail!("a code shifter holds the rail's three devices and its shifters, not {} devices", cell.instances.len());
    }
    let (supply, rail, ground) = (diode.nets[0].clone(), diode.nets[2].clone(), diode.nets[3].clone());
    if diode.nets[1] != supply {
        bail!("{} must be a diode, its base on {supply}", diode.name);
    }
    if bleed.nets[0] != rail || bleed.nets[1] != rail || bleed.nets[2] != ground {
        bail!("{} must bleed {rail} to {ground} as a diode", bleed.name);
    }
    if decap.nets[..] != [rail.clone(), ground.clone()] {
        bail!("{} must sit from {rail} to {ground}", decap.name);
    }
    Ok(Roles { diode, bleed, decap, supply, rail, ground })
}

/// Place the shifters side by side in bit order with the decap and the rail's diode and bleed to their right,
/// join their rails and label each bit on its own shifter's pins.
pub fn draw(cell: &Cell, views: &Views, drawn: &Drawn) -> Result<Canvas> {
    let roles = roles(cell)?;
    let mut canvas = Canvas::new(&cell.name);
    if cell.subcells.is_empty() {
        bail!("a code shifter needs level shifters");
    }

    // Place the shifters in a row
    let mut x = 0;
    for subcell in &cell.subcells {
        let shifter = drawn.get(&subcell.cell).ok_or_else(|| anyhow!("subcell {} places {}, which has no layout", subcell.name, subcell.cell))?;
        let outline = shifter.bbox(views)?;
        canvas.place_cell(&subcell.name, shifter, Transform::new(x - outline.x0, -outline.y0, false)?)?;
        x += outline.width() + SPACE;
    }
    let shifters_right = x - SPACE;

    // Collect each net's pins across the shifters
    let mut pins: BTreeMap<&str, Vec<Pin>> = BTreeMap::new();
    for subcell in &cell.subcells {
        let ports = &drawn[&subcell.cell].labels;
        if ports.len() != subcell.nets.len() {
            bail!("{}: {} has {} labelled ports for {} nets", cell.name, subcell.name, ports.len(), subcell.nets.len());
        }
        let inner = cell_ports(drawn, &subcell.cell)?;
        let outline = canvas.outline_of(&subcell.name, views)?;
        for (port, net) in inner.iter().zip(&subcell.nets) {
            let (level, rect) = canvas.pin(&subcell.name, port)?;
            let rail = rect.x0 <= outline.x0 && rect.x1 >= outline.x1;
            pins.entry(net.as_str()).or_default().push(Pin { level, rect, rail });
        }
    }

    // Join the shifters' rails, which must lie in bands of their own
    let mut joined: BTreeMap<String, (u8, Rect)> = BTreeMap::new();
    for (net, found) in &pins {
        joined.insert(net.to_string(), join(&mut canvas, found).map_err(|error| anyhow!("net {net}: {error}"))?);
    }
    let (_, ground_band) = *joined.get(&roles.ground).ok_or_else(|| anyhow!("{} reaches no shifter", roles.ground))?;
    let (_, rail_band) = *joined.get(&roles.rail).ok_or_else(|| anyhow!("{} reaches no shifter", roles.rail))?;
    if ground_band.y0 != 0 || ground_band.height() != RAIL {
        bail!("the shifters' {} rail must lie at the bottom, {RAIL} nm high", roles.ground);
    }

    // Put the decap right of the shifters with its bottom plate over the vss rail, clear of a landing for its top plate
    let decap = view(views, roles.decap)?;
    let (plate, top) = (decap.span("minus")?, decap.span("plus")?);
    let landing = rules::TOP_VIA1_SIZE + 2 * rules::TOP_METAL1_OVER_TOP_VIA1;
    let landing_x = snap_up(shifters_right + DEVICE_GAP + landing / 2);
    let plate_x = snap_up(landing_x + landing / 2 + GAP);
    let decap_at = Transform::new(plate_x - plate.x0, RAIL + GAP - plate.y0, false)?;
    canvas.place(&decap.name, decap_at);
    let (plate, top) = (plate.transformed(&decap_at), top.transformed(&decap_at));
    if rail_band.y1 > top.y1 || rail_band.y0 < top.y0 {
        bail!("the {} rail at y = {} nm misses the decap's top plate", roles.rail, rail_band.centre_y());
    }

    // Drop the bottom plate to the vss rail in Metal5 legs
    for index in 0..DROPS {
        let x = snap_down(plate.x0 + (index as Nm * 2 + 1) * plate.width() / (2 * DROPS as Nm));
        canvas.metal(5, Rect::new(x - WIRE / 2, RAIL / 2 - WIRE / 2, x + WIRE / 2, plate.y0 + WIRE)?)?;
        canvas.via_stack(1, 5, x, RAIL / 2)?;
    }

    // Take the top plate left in TopMetal1 to a landing on the rail
    let tab = Rect::new(landing_x - landing / 2, rail_band.centre_y() - rules::TOP_METAL1_WIDTH / 2, top.x0 + rules::TOP_METAL1_WIDTH, rail_band.centre_y() + rules::TOP_METAL1_WIDTH / 2)?;
    canvas.rect(rules::TOP_METAL1, tab);
    canvas.rect(rules::TOP_VIA1, Rect::centred(landing_x, rail_band.centre_y(), rules::TOP_VIA1_SIZE, rules::TOP_VIA1_SIZE)?);
    canvas.metal(5, Rect::centred(landing_x, rail_band.centre_y(), landing, landing)?)?;
    canvas.via_stack(1, 5, landing_x, rail_band.centre_y())?;

    // Stand the diode on end right of the decap, its collector to the right and its emitter across the rail
    let diode = view(views, roles.diode)?;
    let turn = Transform::new(0, 0, false)?.turned(3);
    let emitter = diode.span("e")?.transformed(&turn);
    let ring = diode.span("ring")?.transformed(&turn);
    let hole = diode.span("ring_hole")?.transformed(&turn);
    let body = diode.bbox.transformed(&turn);
    let diode_x = snap_up(plate.x1 + DEVICE_GAP - body.x0);
    let diode_y = snap_down(rail_band.centre_y() - emitter.y1 + rules::VIA_PAD);
    let diode_at = Transform::new(diode_x, diode_y, false)?.turned(3);
    canvas.place(&diode.name, diode_at);
    let shift = |rect: Rect| Rect::new(rect.x0 + diode_x, rect.y0 + diode_y, rect.x1 + diode_x, rect.y1 + diode_y);
    let (emitter, ring, hole, body) = (shift(emitter)?, shift(ring)?, shift(hole)?, shift(body)?);
    let collector = diode.span("c")?.transformed(&diode_at);
    let base = diode.span("b")?.transformed(&diode_at);
    if emitter.y0 > rail_band.centre_y() - WIRE / 2 || emitter.y1 < rail_band.centre_y() + WIRE / 2 || ring.y0 < RAIL + GAP {
        bail!("{}: the emitter can't reach the {} rail from above the vss rail", diode.name, roles.rail);
    }

    // Join base and collector at their ends beyond the emitter, and take them to the vcc pin at the right edge in Metal2
    let end = collector.y0.max(base.y0);
    canvas.metal(1, Rect::new(base.x0, end, collector.x1, end + WIRE)?)?;
    let right_edge = body.x1 + GAP + PIN;
    let supply_y = snap_down(collector.centre_y());
    canvas.via_stack(1, 2, collector.centre_x(), supply_y)?;
    canvas.metal(2, Rect::new(collector.centre_x(), supply_y - WIRE / 2, right_edge - WIRE / 2, supply_y + WIRE / 2)?)?;
    canvas.via_stack(1, 2, right_edge - WIRE / 2, supply_y)?;
    let supply_pin = Rect::new(right_edge - PIN, supply_y - RAIL / 2, right_edge, supply_y + RAIL / 2)?;
    canvas.metal(1, supply_pin)?;

    // Run the rail from the shifters under the decap to the diode's emitter, changing to Metal2 outside the ring
    let rail_end = ring.x0 - GAP;
    canvas.metal(1, Rect::new(rail_band.x1 - WIRE, rail_band.y0, rail_end, rail_band.y1)?)?;
    canvas.via_stack(1, 2, rail_end - WIRE / 2, rail_band.centre_y())?;
    canvas.metal(2, Rect::new(rail_end - WIRE, rail_band.centre_y() - WIRE / 2, emitter.centre_x(), rail_band.centre_y() + WIRE / 2)?)?;

    // Tie the diode's substrate ring to vss
    let (bottom, east) = tie_ring(&mut canvas, ring, hole)?;
    let ring_drop = Rect::new(east.x0, RAIL / 2, east.x1, bottom.y1)?;
    canvas.metal(1, ring_drop)?;

    // Hang the bleed under the diode, its drain and gate on the emitter through Metal2 and its source on the vss rail
    let bleed = view(views, roles.bleed)?;
    let drain = bleed.shapes("d").first().map(|shape| shape.rect).ok_or_else(|| anyhow!("{}: no drain", bleed.name))?;
    let activ = bleed.span("s")?.union(&bleed.span("d")?);
    let bleed_at = Transform::new(snap_down(emitter.centre_x() - drain.centre_x()), snap_up(RAIL + GAP + mos::BAR_DEPTH - activ.y0), false)?;
    let placed = mos::place(&mut canvas, bleed, bleed_at, "s", drain.centre_x())?;
    if placed.outline.y1 + GAP > ring.y0 || placed.outline.x1 + rules::METAL1_SPACE > ring_drop.x0 {
        bail!("{}: the bleed runs into the diode's ring", bleed.name);
    }
    let drain = placed.drains[0];
    canvas.metal(1, Rect::new(drain.x0, placed.pad.y0, drain.x1, drain.y1)?)?;
    canvas.via_stack(1, 2, drain.centre_x(), drain.y1 - WIRE / 2)?;
    canvas.metal(2, Rect::new(drain.centre_x() - WIRE / 2, drain.y1 - WIRE, drain.centre_x() + WIRE / 2, emitter.y0 + WIRE)?)?;
    for source in &placed.sources {
        canvas.metal(1, Rect::new(source.x0, RAIL / 2, source.x1, source.y1)?)?;
    }

    // Carry the vss rail and its tie on to the right edge
    let ground_rail = Rect::new(ground_band.x0, 0, right_edge, RAIL)?;
    canvas.metal(1, ground_rail)?;
    mos::tie(&mut canvas, Rect::new(ground_band.x1 + TIE_INSET, RAIL / 2 - TIE / 2, right_edge - TIE_INSET, RAIL / 2 + TIE / 2)?, true)?;
    joined.insert(roles.ground.clone(), (1, ground_rail));
    joined.insert(roles.supply.clone(), (1, supply_pin));

    // Label every port
    for port in &cell.ports {
        let (level, rect) = joined.get(port).ok_or_else(|| anyhow!("port {port} reaches no shifter"))?;
        canvas.label(port, *level, *rect)?;
    }
    Ok(canvas)
}

/// Metal1 and contacts over a closed substrate ring; gives its bottom and right sides.
fn tie_ring(canvas: &mut Canvas, ring: Rect, hole: Rect) -> Result<(Rect, Rect)> {
    let width = (hole.x0 - ring.x0).min(ring.x1 - hole.x1).min(hole.y0 - ring.y0).min(ring.y1 - hole.y1);
    if width < RING_METAL.max(rules::CONT_SIZE + 2 * rules::ACTIV_OVER_CONT) {
        bail!("the ring is {width} nm wide, too narrow for contacts");
    }
    let half = RING_METAL / 2;
    let (left, right) = (snap_down((ring.x0 + hole.x0) / 2), snap_down((hole.x1 + ring.x1) / 2));
    let (low, high) = (snap_down((ring.y0 + hole.y0) / 2), snap_down((hole.y1 + ring.y1) / 2));
    let bottom = Rect::new(left - half, low - half, right + half, low + half)?;
    let top = Rect::new(left - half, high - half, right + half, high + half)?;
    let west = Rect::new(left - half, low - half, left + half, high + half)?;
    let east = Rect::new(right - half, low - half, right + half, high + half)?;
    for side in [bottom, top, west, east] {
        canvas.metal(1, side)?;
    }

    // Contact each side, clear of the contacts at the corners
    let end = rules::METAL1_END_OVER_CONT;
    let clear = rules::CONT_SIZE + rules::CONT_SPACE;
    canvas.contact_row(bottom, bottom.x0 + end, bottom.x1 - end)?;
    canvas.contact_row(top, top.x0 + end, top.x1 - end)?;
    canvas.contact_column(west, low + clear, high - clear)?;
    canvas.contact_column(east, low + clear, high - clear)?;
    Ok((bottom, east))
}

/// Port order of a drawn cell, as its labels give it.
fn cell_ports(drawn: &Drawn, cell: &str) -> Result<Vec<String>> {
    let canvas = drawn.get(cell).ok_or_else(|| anyhow!("{cell} has no layout"))?;
    Ok(canvas.labels.iter().map(|label| label.text.clone()).collect())
}

/// A subcell's pin in the top cell; a rail runs across its whole subcell.
#[derive(Debug, Clone, Copy)]
pub struct Pin {
    pub level: u8,
    pub rect: Rect,
    pub rail: bool,
}

/// Copy a lone pin into the top cell, bridge rails that share one band, or strap pins at one height in Metal3.
pub fn join(canvas: &mut Canvas, pins: &[Pin]) -> Result<(u8, Rect)> {
    let Pin { level, rect: first, .. } = *pins.first().ok_or_else(|| anyhow!("no pins to join"))?;
    if pins.len() == 1 {
        canvas.metal(level, first)?;
        return Ok((level, first));
    }
    if pins.iter().all(|pin| pin.rail && pin.level == level && pin.rect.y0 == first.y0 && pin.rect.y1 == first.y1) {
        let span = pins.iter().map(|pin| pin.rect).fold(first, |a, b| a.union(&b));
        canvas.metal(level, span)?;
        return Ok((level, span));
    }
    if pins.iter().all(|pin| pin.rect.centre_y() == first.centre_y()) {
        let y = first.centre_y();
        for Pin { level, rect, .. } in pins {
            if rect.height() < rules::VIA_PAD || rect.width() < rules::VIA_PAD {
                bail!("a pin of {} x {} nm is too small for a via stack", rect.width(), rect.height());
            }
            canvas.via_stack(*level, 3, rect.centre_x(), y)?;
        }
        let centres = pins.iter().map(|pin| pin.rect.centre_x());
        let (low, high) = (centres.clone().min().unwrap_or(0), centres.max().unwrap_or(0));
        let strap = Rect::new(low - rules::VIA_PAD / 2, y - STRAP / 2, high + rules::VIA_PAD / 2, y + STRAP / 2)?;
        canvas.metal(3, strap)?;
        return Ok((3, strap));
    }
    bail!("the pins lie neither in one band nor at one height")
}

#[cfg(test)]
pub(super) mod tests {
    use super::*;
    use crate::devices::{Cmim, Mos, Npn13G2};
    use crate::layout::mock;

    fn rect(x0: Nm, y0: Nm, x1: Nm, y1: Nm) -> Rect {
        Rect::new(x0, y0, x1, y1).unwrap()
    }

    fn pin(level: u8, rect: Rect, rail: bool) -> Pin {
        Pin { level, rect, rail }
    }

    #[test]
    fn shared_pins_are_joined() {
        let mut canvas = Canvas::new("probe");
        println!("bridging two rails");
        let (level, rail) = join(&mut canvas, &[pin(1, rect(0, 0, 1_000, 1_000), true), pin(1, rect(3_000, 0, 4_000, 1_000), true)]).unwrap();
        assert_eq!((level, rail), (1, rect(0, 0, 4_000, 1_000)));

        // Pins that are no rails are strapped above, even in one band
        let (level, strap) = join(&mut canvas, &[pin(1, rect(0, 5_000, 1_000, 6_000), false), pin(1, rect(3_000, 5_000, 4_000, 6_000), true)]).unwrap();
        assert_eq!(level, 3);
        assert_eq!((strap.x0, strap.x1), (350, 3_650));
        let (level, strap) = join(&mut canvas, &[pin(1, rect(0, 7_000, 1_000, 8_000), false), pin(2, rect(3_000, 7_200, 4_000, 7_800), false)]).unwrap();
        println!("strap on Metal{level} at {strap:?}");
        assert_eq!(level, 3);
        let error = join(&mut canvas, &[pin(1, rect(0, 0, 1_000, 1_000), true), pin(1, rect(3_000, 400, 4_000, 2_000), true)]).unwrap_err();
        assert!(error.to_string().contains("neither"), "{error}");
    }

    /// A code shifter of some bits on a shifter, with the rail's devices as sized.
    pub fn code(inner: &Cell, bits: usize) -> Cell {
        let codes = (0..bits).map(|bit| format!("code{bit}"));
        let outputs = (0..bits).map(|bit| format!("hv{bit}"));
        let ports: Vec<String> = codes.chain(outputs).chain(["vdd", "vcc", "vss"].map(String::from)).collect();
        let mut cell = Cell::new("code_shift", &ports.iter().map(String::as_str).collect::<Vec<_>>());
        cell.add("XQ1", Device::Npn(Npn13G2::new(10).unwrap()), &["vcc", "vcc", "vrail", "vss"]).unwrap();
        cell.add("XM1", Device::Mos(Mos::hv_nmos(1_000, 4_000, 1).unwrap()), &["vrail", "vrail", "vss", "vss"]).unwrap();
        cell.add("XC1", Device::Cap(Cmim::new(40_000, 40_000).unwrap()), &["vrail", "vss"]).unwrap();
        for bit in 0..bits {
            cell.place(&format!("XB{bit}"), inner, &[&format!("code{bit}"), &format!("hv{bit}"), "vdd", "vrail", "vss"]).unwrap();
        }
        cell
    }

    #[test]
    fn shifters_sit_apart_and_bits_are_labelled() {
        let mut shifter = Canvas::new("level_shift");
        for (port, level, at) in [
            ("in", 2, Rect::new(-4_000, 1_500, -3_700, 1_800)),
            ("out", 2, Rect::new(200, 4_500, 500, 4_800)),
            ("vdd", 1, Rect::new(-4_300, 7_500, -3_500, 8_500)),
            ("vrail", 1, Rect::new(-5_000, 30_000, 4_000, 31_000)),
            ("vss", 1, Rect::new(-5_000, 0, 4_000, 1_000)),
        ] {
            canvas_pin(&mut shifter, port, level, at.unwrap());
        }
        let inner = Cell::new("level_shift", &["in", "out", "vdd", "vrail", "vss"]);
        let cell = code(&inner, 2);
        let views = mock::views(&[&cell]);
        let drawn = Drawn::from([("level_shift".to_string(), shifter)]);
        let canvas = draw(&cell, &views, &drawn).unwrap();

        // Check the spacing and the labels
        let left = canvas.outline_of("XB0", &views).unwrap();
        let right = canvas.outline_of("XB1", &views).unwrap();
        println!("shifters at {left:?} and {right:?}");
        assert_eq!(right.x0 - left.x1, SPACE);
        let found: Vec<(&str, u8)> = canvas.labels.iter().map(|label| (label.text.as_str(), label.level)).collect();
        assert_eq!(found, [("code0", 2), ("code1", 2), ("hv0", 2), ("hv1", 2), ("vdd", 3), ("vcc", 1), ("vss", 1)]);

        // Check that vss reaches the left edge and vcc the right edge, where the line takes them out
        let outline = canvas.bbox(&views).unwrap();
        let at = |port: &str| canvas.labels.iter().find(|label| label.text == port).unwrap().rect;
        println!("code_shift is {outline:?}, vss at {:?}, vcc at {:?}", at("vss"), at("vcc"));
        assert_eq!((at("vss").x0, at("vss").x1), (left.x0, outline.x1));
        assert_eq!(at("vcc").x1, outline.x1);

        // Check that the rail devices sit right of the shifters
        for placed in &canvas.placed {
            let body = views[&placed.device].bbox.transformed(&placed.transform);
            assert!(body.x0 > right.x1, "{} overlaps the shifters", placed.device);
        }
    }

    #[test]
    fn rail_devices_are_found_and_checked() {
        let inner = Cell::new("level_shift", &["in", "out", "vdd", "vrail", "vss"]);
        let cell = code(&inner, 2);
        let found = roles(&cell).unwrap();
        assert_eq!((found.supply.as_str(), found.rail.as_str(), found.ground.as_str()), ("vcc", "vrail", "vss"));

        // Refuse a bleed that is no diode and a decap on the wrong nets
        let mut bad = code(&inner, 2);
        bad.instances[1].nets[1] = "vss".into();
        assert!(roles(&bad).unwrap_err().to_string().contains("bleed"));
        let mut bad = code(&inner, 2);
        bad.instances[2].nets = vec!["vcc".into(), "vss".into()];
        assert!(roles(&bad).unwrap_err().to_string().contains("XC1"));
        let mut bad = code(&inner, 2);
        bad.instances.remove(0);
        assert!(roles(&bad).unwrap_err().to_string().contains("npn13G2"));
    }

    fn canvas_pin(canvas: &mut Canvas, port: &str, level: u8, at: Rect) {
        canvas.metal(level, at).unwrap();
        canvas.label(port, level, at).unwrap();
    }
}
