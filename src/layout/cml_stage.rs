// CML stage floorplan

use super::canvas::Canvas;
use super::geometry::{free_spans, middle, snap_down, snap_up, Nm, Rect, Transform};
use super::pcells::{DeviceView, Views};
use super::rules;
use crate::circuit::{Cell, Instance};
use crate::devices::Device;
use anyhow::{anyhow, bail, Context, Result};
use std::collections::BTreeMap;
use super::parts::{other_end, view, matched, heads};

// Spacings and widths
const GAP: Nm = 600;
const RAIL: Nm = 1_000;
const BUS: Nm = 400;
const BUS_SPACE: Nm = 250;
const BUS_TO_ACTIV: Nm = 300;
const STRAP: Nm = 600;
const TAIL_WIRE: Nm = 400;
const TIE: Nm = 700;
const TIE_INSET: Nm = 300;
const PIN: Nm = 500;
const RING_METAL: Nm = 300;
const DROP: Nm = 400;
const LONE_PAD: Nm = 400;
const BAR: Nm = rules::CONT_SIZE + 2 * rules::GATPOLY_OVER_CONT;

/// The devices of a CML stage by the part they play.
#[derive(Debug)]
pub struct Roles<'a> {
    pub left: &'a Instance,
    pub right: &'a Instance,
    pub left_load: &'a Instance,
    pub right_load: &'a Instance,
    pub tail: &'a Instance,
    pub degeneration: Option<&'a Instance>,
    pub supply: String,
    pub ground: String,
    pub emitter: String,
}

fn bulk(instance: &Instance) -> &str {
    instance.nets.last().map(String::as_str).unwrap_or("")
}

/// Find the pair, loads, tail and degeneration from the nets alone.
pub fn roles(cell: &Cell) -> Result<Roles<'_>> {
    let of_kind = |test: fn(&Device) -> bool| cell.instances.iter().filter(|instance| test(&instance.device)).collect::<Vec<_>>();
    let pair = of_kind(|device| matches!(device, Device::Npn(_)));
    let resistors = of_kind(|device| matches!(device, Device::Res(_)));
    let transistors = of_kind(|device| matches!(device, Device::Mos(_)));
    let [left, right] = pair[..] else { bail!("a CML stage needs two npn13G2, not {}", pair.len()) };
    let [tail] = transistors[..] else { bail!("a CML stage needs one tail MOSFET, not {}", transistors.len()) };

    // Find the pair, the ground and the tail
    let emitter = left.nets[2].clone();
    if right.nets[2] != emitter {
        bail!("{} and {} do not share an emitter", left.name, right.name);
    }
    let ground = bulk(left).to_string();
    if let Some(other) = cell.instances.iter().find(|instance| bulk(instance) != ground) {
        bail!("{} has bulk {}, but the substrate is tied to {ground}", other.name, bulk(other));
    }
    let tail_source = match (tail.nets[0].as_str(), tail.nets[2].as_str()) {
        (drain, source) if drain == emitter => source.to_string(),
        (drain, source) if source == emitter => drain.to_string(),
        _ => bail!("{} does not reach the emitters ({emitter})", tail.name),
    };

    // Find a load from each collector to one supply
    let load_of = |transistor: &Instance| -> Result<(&Instance, String)> {
        let collector = transistor.nets[0].as_str();
        let found = resistors.iter().filter(|resistor| other_end(resistor, collector).is_some()).collect::<Vec<_>>();
        let [load] = found[..] else { bail!("collector {collector} of {} needs one load, not {}", transistor.name, found.len()) };
        Ok((load, other_end(load, collector).unwrap_or_default().to_string()))
    };
    let (left_load, supply) = load_of(left)?;
    let (right_load, right_supply) = load_of(right)?;
    if supply != right_supply {
        bail!("the loads go to {supply} and {right_supply}");
    }

    // Find the degeneration from the tail's source to ground, unless the source is ground
    let degeneration = if tail_source == ground {
        None
    } else {
        let found = resistors.iter().filter(|resistor| other_end(resistor, &tail_source) == Some(ground.as_str())).collect::<Vec<_>>();
        let [resistor] = found[..] else { bail!("{tail_source} needs one resistor to {ground}, not {}", found.len()) };
        Some(*resistor)
    };

    let roles = Roles { left, right, left_load, right_load, tail, degeneration, supply, ground, emitter };
    let known = [Some(left), Some(right), Some(left_load), Some(right_load), Some(tail), degeneration];
    if let Some(stray) = cell.instances.iter().find(|instance| !known.iter().flatten().any(|role| std::ptr::eq(*role, *instance))) {
        bail!("{} has no place in the CML stage floorplan", stray.name);
    }
    Ok(roles)
}

fn shapes(view: &DeviceView, terminal: &str, transform: &Transform) -> Vec<Rect> {
    view.shapes(terminal).iter().map(|shape| shape.rect.transformed(transform)).collect()
}

fn span(rects: &[Rect]) -> Result<Rect> {
    rects.iter().copied().reduce(|a, b| a.union(&b)).ok_or_else(|| anyhow!("no shapes to span"))
}

/// Draw the stage with the pair mirrored about x = 0, the tail below it and the loads above.
pub fn draw(cell: &Cell, views: &Views) -> Result<Canvas> {
    let roles = roles(cell)?;
    if cell.ports.contains(&roles.emitter) {
        bail!("the emitter net {} can't be a port of this floorplan", roles.emitter);
    }
    let npn = matched(views, roles.left, roles.right)?;
    let load = matched(views, roles.left_load, roles.right_load)?;
    let mos = view(views, roles.tail)?;
    let mut canvas = Canvas::new(&cell.name);
    let mut spots: BTreeMap<String, (u8, Rect)> = BTreeMap::new();
    let metal1 = rules::metal(1)?;

    // Place the degeneration resistor over the ground rail
    let mut top = RAIL;
    let mut degeneration_head = None;
    if let Some(instance) = roles.degeneration {
        let resistor = view(views, instance)?;
        let (low, high) = heads(resistor)?;
        let placement = Transform::new(-high.centre_x(), snap_up(RAIL + GAP - resistor.bbox.y0), false)?;
        canvas.place(&resistor.name, placement);
        let low = low.transformed(&placement);
        canvas.metal(1, Rect::new(low.x0, RAIL / 2, low.x1, low.y1)?)?;
        degeneration_head = Some(high.transformed(&placement));
        top = resistor.bbox.transformed(&placement).y1;
    }

    // Place the tail device centred, with its gate bar and source bus below
    let strips = mos.span("s")?.union(&mos.span("d")?);
    let finger_bottom = mos.span("g")?.y0;
    let source_bus_y0 = top + GAP;
    let source_bus_y1 = source_bus_y0 + BUS;
    let lift = (source_bus_y1 + BUS_SPACE + BAR - finger_bottom).max(top + GAP - mos.bbox.y0);
    let placement = Transform::new(-middle(strips.x0, strips.x1), snap_up(lift), false)?;
    canvas.place(&mos.name, placement);
    let sources = shapes(mos, "s", &placement);
    let drains = shapes(mos, "d", &placement);
    let gates = span(&shapes(mos, "g", &placement))?;
    let activ_bottom = span(&sources)?.y0.min(span(&drains)?.y0);
    let bar = Rect::new(gates.x0, gates.y0 - BAR, gates.x1, gates.y0)?;
    if activ_bottom - (bar.y1 - rules::GATPOLY_OVER_CONT) < rules::CONT_ON_GATPOLY_TO_ACTIV {
        bail!("{}: gate ends too close to Activ for contacts on the gate bar", mos.name);
    }
    canvas.rect(rules::GATPOLY, bar);

    // Join the sources below and take them to the resistor or the rail
    let mut source_span = span(&sources)?;
    if let Some(head) = degeneration_head {
        source_span = source_span.union(&head);
    }
    let source_bus = Rect::new(source_span.x0, source_bus_y0, source_span.x1, source_bus_y1)?;
    canvas.rect(metal1, source_bus);
    for source in &sources {
        canvas.rect(metal1, Rect::new(source.x0, source_bus.y0, source.x1, source.y1)?);
    }
    match degeneration_head {
        Some(head) => canvas.rect(metal1, Rect::new(head.x0, head.y0, head.x1, source_bus.centre_y())?),
        None => canvas.rect(metal1, Rect::new(-STRAP / 2, RAIL / 2, STRAP / 2, source_bus.centre_y())?),
    }

    // Contact the gate bar between the source strips and lift it to Metal2
    let blocked: Vec<(Nm, Nm)> = sources.iter().map(|source| (source.x0 - rules::METAL1_SPACE, source.x1 + rules::METAL1_SPACE)).collect();
    let mut pads = 0;
    for (low, high) in free_spans(bar.x0, bar.x1, &blocked) {
        if high - low < rules::VIA_PAD {
            continue;
        }
        let pad = Rect::new(low, bar.y0, high, bar.y1)?;
        canvas.rect(metal1, pad);
        let contacts = canvas.contact_row(bar, low.max(bar.x0 + rules::GATPOLY_OVER_CONT), high.min(bar.x1 - rules::GATPOLY_OVER_CONT))?;
        let vias = canvas.via_row(1, pad)?;
        if contacts > 0 && vias > 0 {
            pads += 1;
        }
    }
    if pads == 0 {
        bail!("{}: no room for a gate contact between the source strips", mos.name);
    }

    // Join the drains above and drop into Metal2 at the axis
    let drain_bus_y0 = span(&drains)?.y1 + BUS_TO_ACTIV;
    let drain_span = span(&drains)?;
    let drain_bus = Rect::new(drain_span.x0.min(-TAIL_WIRE / 2), drain_bus_y0, drain_span.x1.max(TAIL_WIRE / 2), drain_bus_y0 + BUS)?;
    canvas.rect(metal1, drain_bus);
    for drain in &drains {
        canvas.rect(metal1, Rect::new(drain.x0, drain.y0, drain.x1, drain_bus.y1)?);
    }
    canvas.via_stack(1, 2, 0, drain_bus.centre_y())?;
    top = mos.bbox.transformed(&placement).y1.max(drain_bus.y1);

    // Place the pair mirrored about the axis
    let left = Transform::new(snap_down(-GAP / 2 - npn.bbox.x1), snap_up(top + GAP - npn.bbox.y0), false)?;
    canvas.place(&npn.name, left);
    canvas.place(&npn.name, left.mirrored());
    let collector = npn.span("c")?.transformed(&left);
    let base = npn.span("b")?.transformed(&left);
    let emitter = npn.span("e")?.transformed(&left);
    if emitter.height() < TAIL_WIRE {
        bail!("{}: emitter pin is lower than the {TAIL_WIRE} nm tail wire", npn.name);
    }

    // Tie the emitters together and down to the tail in Metal2
    let metal2 = rules::metal(2)?;
    let emitter_y = emitter.centre_y();
    canvas.rect(metal2, Rect::new(emitter.centre_x(), emitter_y - TAIL_WIRE / 2, -emitter.centre_x(), emitter_y + TAIL_WIRE / 2)?);
    canvas.rect(metal2, Rect::new(-TAIL_WIRE / 2, drain_bus.centre_y() - rules::VIA_PAD / 2, TAIL_WIRE / 2, emitter_y + TAIL_WIRE / 2)?);
    top = npn.bbox.transformed(&left).y1;

    // Place the loads with their lower heads over the collectors
    let (head_low, head_high) = heads(load)?;
    let load_placement = Transform::new(collector.centre_x() - head_low.centre_x(), snap_up(top + GAP - load.bbox.y0), false)?;
    canvas.place(&load.name, load_placement);
    canvas.place(&load.name, load_placement.mirrored());
    let head_low = head_low.transformed(&load_placement);
    let head_high = head_high.transformed(&load_placement);
    let strap = STRAP.min(head_low.width()) / 10 * 10;
    let strap_x0 = collector.centre_x() - strap / 2;
    let strap_x1 = collector.centre_x() + strap / 2;
    canvas.rect_pair(metal1, Rect::new(strap_x0, collector.y0, strap_x1, head_low.y1)?);
    let output = Rect::new(strap_x0, collector.y1, strap_x1, head_low.y0)?;
    spots.insert(roles.left.nets[0].clone(), (1, output));
    spots.insert(roles.right.nets[0].clone(), (1, output.mirrored()));
    top = load.bbox.transformed(&load_placement).y1;

    // Check that no two devices collide
    let outlines: Vec<(&str, Rect)> =
        canvas.placed.iter().map(|placed| (placed.device.as_str(), views[&placed.device].bbox.transformed(&placed.transform))).collect();
    for (index, (name, outline)) in outlines.iter().enumerate() {
        if let Some((other, _)) = outlines[index + 1..].iter().find(|(_, other)| other.overlaps(outline)) {
            bail!("{name} overlaps {other}; this floorplan can't hold these sizes");
        }
    }

    // Find the edges from everything placed so far, symmetric about the axis
    let outline = canvas.bbox(views)?;
    let left_edge = outline.x0.min(-outline.x1);
    let right_edge = -left_edge;

    // Draw the supply rails and strap the loads up to the upper one
    let ground_rail = Rect::new(left_edge, 0, right_edge, RAIL)?;
    let supply_rail = Rect::new(left_edge, top + GAP, right_edge, top + GAP + RAIL)?;
    canvas.rect(metal1, ground_rail);
    canvas.rect(metal1, supply_rail);
    let high_x = head_high.centre_x();
    canvas.rect_pair(metal1, Rect::new(high_x - strap / 2, head_high.y0, high_x + strap / 2, supply_rail.centre_y())?);
    spots.insert(roles.ground.clone(), (1, ground_rail));
    spots.insert(roles.supply.clone(), (1, supply_rail));

    // Tie the substrate under the ground rail
    let activ = Rect::new(left_edge + TIE_INSET, RAIL / 2 - TIE / 2, right_edge - TIE_INSET, RAIL / 2 + TIE / 2)?;
    canvas.rect(rules::ACTIV, activ);
    canvas.rect(rules::PSD, activ.grown(rules::PSD_OVER_ACTIV)?);
    canvas.contact_row(activ, activ.x0 + rules::ACTIV_OVER_CONT, activ.x1 - rules::ACTIV_OVER_CONT)?;

    // Run the bases out to the sides
    canvas.rect_pair(metal1, Rect::new(left_edge, base.y0, base.centre_x(), base.y1)?);
    let input = Rect::new(left_edge, base.y0, left_edge + PIN, base.y1)?;
    spots.insert(roles.left.nets[1].clone(), (1, input));
    spots.insert(roles.right.nets[1].clone(), (1, input.mirrored()));

    // Contact the substrate rings of the pair and drop them to the ground rail
    if !npn.shapes("ring").is_empty() {
        let ring = npn.span("ring")?.transformed(&left);
        let hole = npn.span("ring_hole")?.transformed(&left);
        let strap = Rect::new(strap_x0, collector.y0, strap_x1, head_low.y1)?;
        let mut tie = Canvas::new("ring");
        tie_ring(&mut tie, ring, hole, &base, &strap, &ground_rail).with_context(|| format!("{}: substrate ring", npn.name))?;
        for (layer, rect) in tie.shapes {
            canvas.rect_pair(layer, rect);
        }
    }

    // Run the gate bus across in Metal2
    canvas.rect(metal2, Rect::new(left_edge, bar.y0, right_edge, bar.y1)?);
    spots.insert(roles.tail.nets[1].clone(), (2, Rect::new(left_edge, bar.y0, left_edge + PIN, bar.y1)?));

    // Label every port
    for port in &cell.ports {
        let (level, rect) = spots.get(port).ok_or_else(|| anyhow!("port {port} has no place for a label"))?;
        canvas.label(port, *level, *rect)?;
    }
    Ok(canvas)
}

/// Metal1 and contacts over the substrate ring of the left transistor, open where its base wire and collector strap cross,
/// with a Metal3 drop from both outer corners to the ground rail.
pub(super) fn tie_ring(canvas: &mut Canvas, ring: Rect, hole: Rect, base: &Rect, strap: &Rect, ground_rail: &Rect) -> Result<()> {
    let narrowest = (hole.x0 - ring.x0).min(ring.x1 - hole.x1).min(hole.y0 - ring.y0).min(ring.y1 - hole.y1);
    if narrowest < RING_METAL.max(rules::CONT_SIZE + 2 * rules::ACTIV_OVER_CONT) {
        bail!("the ring is {narrowest} nm wide, too narrow for contacts");
    }
    let metal1 = rules::metal(1)?;
    let half = RING_METAL / 2;
    let space = rules::METAL1_WIDE_SPACE;
    let (outer_x, inner_x) = (middle(ring.x0, hole.x0), middle(hole.x1, ring.x1));
    let (low_y, high_y) = (middle(ring.y0, hole.y0), middle(hole.y1, ring.y1));

    // Cover the ring in two pieces, split by the base wire and the collector strap
    let bottom = Rect::new(outer_x - half, low_y - half, inner_x + half, low_y + half)?;
    let outer_low = Rect::new(outer_x - half, low_y - half, outer_x + half, base.y0 - space)?;
    let inner = Rect::new(inner_x - half, low_y - half, inner_x + half, high_y + half)?;
    let top_inner = Rect::new(strap.x1 + space, high_y - half, inner_x + half, high_y + half)?;
    let outer_high = Rect::new(outer_x - half, base.y1 + space, outer_x + half, high_y + half)?;
    let top_outer = Rect::new(outer_x - half, high_y - half, strap.x0 - space, high_y + half)?;
    for side in [bottom, outer_low, inner, top_inner, outer_high, top_outer] {
        canvas.rect(metal1, side);
    }

    // Contact each side, clear of the contacts at the corners
    let end = rules::METAL1_END_OVER_CONT;
    let clear = rules::CONT_SIZE / 2 + rules::CONT_SPACE;
    canvas.contact_row(bottom, bottom.x0 + end, bottom.x1 - end)?;
    canvas.contact_column(outer_low, low_y + clear, outer_low.y1 - end)?;
    canvas.contact_column(inner, low_y + clear, inner.y1 - end)?;
    canvas.contact_row(top_inner, top_inner.x0 + end, inner_x - clear)?;
    canvas.contact_column(outer_high, outer_high.y0 + end, outer_high.y1 - end)?;
    canvas.contact_row(top_outer, outer_x + clear, top_outer.x1 - end)?;

    // Join both outer corners to the rail in Metal3
    // Each Metal2 pad stands alone and must meet the Metal2 minimum area (Mn.d), which a VIA_PAD square misses.
    for y in [low_y, high_y, ground_rail.centre_y()] {
        canvas.rect(rules::via_above(1)?, Rect::centred(outer_x, y, rules::VIA_SIZE, rules::VIA_SIZE)?);
        canvas.metal(2, Rect::centred(outer_x, y, LONE_PAD, LONE_PAD)?)?;
        canvas.rect(rules::via_above(2)?, Rect::centred(outer_x, y, rules::VIA_SIZE, rules::VIA_SIZE)?);
    }
    canvas.metal(3, Rect::new(outer_x - DROP / 2, ground_rail.centre_y() - DROP / 2, outer_x + DROP / 2, high_y + DROP / 2)?)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::devices::{Mos, Npn13G2, Rppd};
    use crate::layout::pcells::{device_name, DeviceView, Terminal};
    use std::path::PathBuf;

    fn stage(degenerated: bool) -> Cell {
        let mut cell = Cell::new("cml_stage", &["inp", "inn", "outp", "outn", "vbn", "vcc", "vss"]);
        let npn = Device::Npn(Npn13G2::new(1).unwrap());
        let load = Device::Res(Rppd::new(1_000, 7_425).unwrap());
        cell.add("XQ1", npn, &["outn", "inp", "tail", "vss"]).unwrap();
        cell.add("XQ2", npn, &["outp", "inn", "tail", "vss"]).unwrap();
        cell.add("XR1", load, &["vcc", "outn", "vss"]).unwrap();
        cell.add("XR2", load, &["vcc", "outp", "vss"]).unwrap();
        let source = if degenerated { "deg" } else { "vss" };
        cell.add("XM1", Device::Mos(Mos::hv_nmos(4_000, 1_000, 2).unwrap()), &["tail", "vbn", source, "vss"]).unwrap();
        if degenerated {
            cell.add("XR3", Device::Res(Rppd::new(1_000, 3_600).unwrap()), &["deg", "vss", "vss"]).unwrap();
        }
        cell
    }

    fn device_view(device: &Device, pcell: &str, bbox: [i64; 4], terminals: &[(&str, [i16; 2], [i64; 4])]) -> (String, DeviceView) {
        let name = device_name(device);
        let terminals = terminals
            .iter()
            .map(|(terminal, layer, rect)| Terminal {
                name: terminal.to_string(),
                layer: rules::Layer { number: layer[0], datatype: layer[1] },
                rect: Rect::from_corners(*rect).unwrap(),
            })
            .collect();
        let view =
            DeviceView { name: name.clone(), pcell: pcell.into(), gds: PathBuf::new(), bbox: Rect::from_corners(bbox).unwrap(), terminals };
        (name, view)
    }

    // Outlines and terminals as the kit's PCells draw these sizes
    fn views(cell: &Cell) -> Views {
        let mut views = Views::new();
        for instance in &cell.instances {
            let (name, view) = match instance.device {
                Device::Npn(_) => device_view(
                    &instance.device,
                    "npn13G2",
                    [-3_350, -3_330, 3_350, 3_780],
                    &[
                        ("c", [8, 0], [-925, 1_010, 925, 1_250]),
                        ("b", [8, 0], [-975, -1_260, 975, -1_020]),
                        ("e", [10, 0], [-745, -785, 745, 770]),
                        ("ring", [1, 0], [-3_150, -3_130, 3_150, 3_580]),
                        ("ring_hole", [1, 0], [-2_650, -2_630, 2_650, 3_080]),
                    ],
                ),
                Device::Res(resistor) => {
                    let length = resistor.length_nm();
                    device_view(
                        &instance.device,
                        "rppd",
                        [-200, -610, 1_200, length + 610],
                        &[("a", [8, 0], [20, -430, 980, -130]), ("b", [8, 0], [20, length + 130, 980, length + 430])],
                    )
                }
                Device::Mos(_) => device_view(
                    &instance.device,
                    "nmosHV",
                    [-270, -520, 3_330, 2_520],
                    &[
                        ("s", [8, 0], [70, 0, 230, 2_000]),
                        ("d", [8, 0], [1_450, 0, 1_610, 2_000]),
                        ("s", [8, 0], [2_830, 0, 2_990, 2_000]),
                        ("g", [5, 0], [340, -180, 1_340, 2_180]),
                        ("g", [5, 0], [1_720, -180, 2_720, 2_180]),
                    ],
                ),
                Device::Cap(_) => unreachable!(),
            };
            views.insert(name, view);
        }
        views
    }

    #[test]
    fn roles_come_from_the_nets() {
        let cell = stage(true);
        let roles = roles(&cell).unwrap();
        assert_eq!((roles.left.name.as_str(), roles.right.name.as_str()), ("XQ1", "XQ2"));
        assert_eq!((roles.left_load.name.as_str(), roles.right_load.name.as_str()), ("XR1", "XR2"));
        assert_eq!(roles.degeneration.unwrap().name, "XR3");
        assert_eq!((roles.supply.as_str(), roles.ground.as_str(), roles.emitter.as_str()), ("vcc", "vss", "tail"));
        assert!(super::roles(&stage(false)).unwrap().degeneration.is_none());
    }

    #[test]
    fn missing_load_fails() {
        let mut cell = stage(true);
        cell.instances.retain(|instance| instance.name != "XR2");
        let error = roles(&cell).unwrap_err().to_string();
        assert!(error.contains("collector outp"), "{error}");
    }

    #[test]
    fn unmatched_pair_fails() {
        let mut cell = stage(true);
        cell.instances[1].device = Device::Npn(Npn13G2::new(2).unwrap());
        let views = views(&cell);
        let error = draw(&cell, &views).unwrap_err().to_string();
        assert!(error.contains("mirror"), "{error}");
    }

    #[test]
    fn stage_is_symmetric_on_grid_and_labelled() {
        for degenerated in [true, false] {
            let cell = stage(degenerated);
            let views = views(&cell);
            let canvas = draw(&cell, &views).unwrap();

            // Every port is labelled exactly once
            let mut labelled: Vec<&str> = canvas.labels.iter().map(|label| label.text.as_str()).collect();
            labelled.sort();
            let mut ports: Vec<&str> = cell.ports.iter().map(String::as_str).collect();
            ports.sort();
            assert_eq!(labelled, ports);

            // Devices are mirrored in pairs or sit on the axis
            for placed in &canvas.placed {
                let outline = views[&placed.device].bbox.transformed(&placed.transform);
                let twin =
                    canvas.placed.iter().any(|other| other.device == placed.device && other.transform == placed.transform.mirrored());
                assert!(twin || (outline.x0 + outline.x1).abs() <= 10, "{} at {:?}", placed.device, placed.transform);
            }

            // Every drawn shape has its mirror image
            let mut shapes: Vec<(rules::Layer, Rect)> = canvas.shapes.clone();
            let mut mirrored: Vec<(rules::Layer, Rect)> = shapes.iter().map(|(layer, rect)| (*layer, rect.mirrored())).collect();
            shapes.sort();
            mirrored.sort();
            let unmatched = shapes.iter().filter(|shape| mirrored.binary_search(shape).is_err()).count();
            assert_eq!(unmatched, 0, "{unmatched} shapes have no mirror image");

            // Nothing is off the grid, and devices don't overlap
            let outline = canvas.bbox(&views).unwrap();
            assert!(outline.x0 % 5 == 0 && outline.y1 % 5 == 0);
            let outlines: Vec<Rect> =
                canvas.placed.iter().map(|placed| views[&placed.device].bbox.transformed(&placed.transform)).collect();
            for (index, a) in outlines.iter().enumerate() {
                for b in &outlines[index + 1..] {
                    assert!(!a.grown(GAP / 2 - 5).unwrap().overlaps(b), "{a:?} and {b:?} are closer than the gap");
                }
            }
        }
    }

    #[test]
    fn substrate_rings_are_contacted_and_grounded() {
        let cell = stage(true);
        let views = views(&cell);
        let canvas = draw(&cell, &views).unwrap();

        // Find the rings as placed
        let npn = views.values().find(|view| view.pcell == "npn13G2").unwrap();
        let rings: Vec<(Rect, Rect)> = canvas
            .placed
            .iter()
            .filter(|placed| placed.device == npn.name)
            .map(|placed| {
                (npn.span("ring").unwrap().transformed(&placed.transform), npn.span("ring_hole").unwrap().transformed(&placed.transform))
            })
            .collect();
        assert_eq!(rings.len(), 2);

        // Check that every contact inside a ring sits on the ring, clear of its hole
        let contacts: Vec<Rect> = canvas.shapes.iter().filter(|(layer, _)| *layer == rules::CONT).map(|(_, rect)| *rect).collect();
        for (ring, hole) in &rings {
            let on_ring: Vec<&Rect> = contacts.iter().filter(|contact| ring.contains(contact)).collect();
            println!("ring at x = {}: {} contacts", ring.centre_x(), on_ring.len());
            assert!(on_ring.len() > 40, "only {} contacts on the ring", on_ring.len());
            assert!(on_ring.iter().all(|contact| !contact.overlaps(hole)));
        }

        // Check that the ring metal is on the ground net
        let (pins, _) = crate::layout::lef::sort_metal(&canvas.shapes, &canvas.labels, &cell.ports).unwrap();
        let ground = &pins.iter().find(|(port, _)| port == "vss").unwrap().1;
        for (ring, hole) in &rings {
            assert!(ground.iter().any(|piece| piece.level == 0 && ring.contains(&piece.rect) && !piece.rect.overlaps(hole)));
        }
    }

    #[test]
    fn narrow_ring_fails() {
        let ring = Rect::new(-3_150, -3_130, 3_150, 3_580).unwrap();
        let hole = Rect::new(-2_900, -2_880, 2_900, 3_330).unwrap();
        let wire = Rect::new(-975, -1_260, 975, -1_020).unwrap();
        let strap = Rect::new(-300, 1_010, 300, 5_000).unwrap();
        let rail = Rect::new(-7_000, -9_000, 7_000, -8_000).unwrap();
        let error = tie_ring(&mut Canvas::new("ring"), ring, hole, &wire, &strap, &rail).unwrap_err();
        assert!(error.to_string().contains("too narrow"), "{error}");
    }
}
