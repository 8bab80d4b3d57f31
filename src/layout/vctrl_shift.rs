// Control shifter floorplan

use super::canvas::Canvas;
use super::geometry::{snap_down, snap_up, Nm, Rect, Transform};
use super::mos::{self, BAR_DEPTH};
use super::pcells::{device_name, DeviceView, Views};
use super::rules;
use crate::circuit::{Cell, Instance};
use crate::devices::{Device, MosKind};
use anyhow::{anyhow, bail, Result};
use std::collections::BTreeMap;
use super::parts::{other_end, view, matched, heads, kind};

// Spacings and widths
const RAIL: Nm = 1_000;
const TIE: Nm = 700;
const TIE_INSET: Nm = 300;
const TIE_TO_ACTIV: Nm = 800;
const GAP: Nm = 600;
const WELL_GAP: Nm = 1_000;
const STRAP: Nm = 300;
const PIN: Nm = 500;
const WIRE: Nm = rules::VIA_PAD;
const DIODE_DROP: Nm = 500;

/// The devices of the control shifter by the part they play.
#[derive(Debug)]
pub struct Roles<'a> {
    pub upper: &'a Instance,
    pub lower: &'a Instance,
    pub sink: &'a Instance,
    pub sink_degeneration: &'a Instance,
    pub diode: &'a Instance,
    pub sources: [&'a Instance; 2],
    pub shifts: [&'a Instance; 2],
    pub followers: [&'a Instance; 2],
}

/// Find the divider, the bias mirror, the current sources, the shift resistors and the followers from the nets alone.
pub fn roles(cell: &Cell) -> Result<Roles<'_>> {
    let resistors: Vec<&Instance> = cell.instances.iter().filter(|instance| matches!(instance.device, Device::Res(_))).collect();
    let pmos: Vec<&Instance> = cell.instances.iter().filter(|instance| kind(instance) == Some(MosKind::HvPmos)).collect();
    let [sink] = cell.instances.iter().filter(|instance| kind(instance) == Some(MosKind::HvNmos)).collect::<Vec<_>>()[..] else {
        bail!("a control shifter needs one hv NMOS")
    };
    if pmos.len() != 5 || resistors.len() != 5 || cell.instances.len() != 11 {
        bail!("a control shifter holds five hv PMOS, one hv NMOS and five resistors");
    }
    let ground = sink.nets[3].clone();

    // Find the mirror: the diode drains the sink, the sources share its gate
    let bias = &sink.nets[0];
    let diode = pmos.iter().copied().find(|device| device.nets[0] == *bias && device.nets[1] == *bias).ok_or_else(|| anyhow!("no hv PMOS diode on {bias}"))?;
    let found: Vec<&Instance> = resistors.iter().copied().filter(|resistor| other_end(resistor, &sink.nets[2]) == Some(ground.as_str())).collect();
    let [sink_degeneration] = found[..] else { bail!("{} needs one resistor to {ground}", sink.nets[2]) };
    let sources: Vec<&Instance> = pmos.iter().copied().filter(|device| device.nets[1] == *bias && !std::ptr::eq(*device, diode)).collect();
    let [left_source, right_source] = sources[..] else { bail!("{bias} needs two current sources, not {}", sources.len()) };

    // Follow each source through its shift resistor to its follower
    let mut shifts = Vec::new();
    let mut followers = Vec::new();
    for source in [left_source, right_source] {
        let found: Vec<&Instance> = resistors.iter().copied().filter(|resistor| other_end(resistor, &source.nets[0]).is_some()).collect();
        let [shift] = found[..] else { bail!("{} needs one shift resistor, not {}", source.nets[0], found.len()) };
        let far = other_end(shift, &source.nets[0]).unwrap_or_default();
        let follower = pmos.iter().copied().find(|device| device.nets[2] == far).ok_or_else(|| anyhow!("no follower sources {far}"))?;
        if follower.nets[3] != follower.nets[2] {
            bail!("{} must have its bulk on its own source", follower.name);
        }
        shifts.push(shift);
        followers.push(follower);
    }

    // Find the divider from the right follower's gate
    let middle = &followers[1].nets[1];
    let divider: Vec<&Instance> = resistors.iter().copied().filter(|resistor| other_end(resistor, middle).is_some()).collect();
    let [a, b] = divider[..] else { bail!("{middle} needs a divider of two resistors") };
    let (upper, lower) = if other_end(b, middle) == Some(ground.as_str()) { (a, b) } else { (b, a) };
    if other_end(lower, middle) != Some(ground.as_str()) {
        bail!("the divider of {middle} does not reach {ground}");
    }
    Ok(Roles {
        upper,
        lower,
        sink,
        sink_degeneration,
        diode,
        sources: [left_source, right_source],
        shifts: [shifts[0], shifts[1]],
        followers: [followers[0], followers[1]],
    })
}

fn strip(view: &DeviceView, terminal: &str) -> Result<Rect> {
    view.shapes(terminal).first().map(|shape| shape.rect).ok_or_else(|| anyhow!("{}: no {terminal} strip", view.name))
}

/// An n-well around `devices` and a tie at `tie`, covered by thick oxide of the same outline.
fn well(canvas: &mut Canvas, devices: &[Rect], tie: Rect) -> Result<Rect> {
    mos::tie(canvas, tie, false)?;
    let outline = devices.iter().fold(tie.grown(rules::NWELL_OVER_THICK_TIE)?, |a, b| a.union(b));
    canvas.rect(rules::NWELL, outline);
    canvas.rect(rules::THICK_GATE_OX, outline);
    Ok(outline)
}

/// Draw the followers at the bottom in wells of their own, the shift resistors over them, the mirror's PMOS under the vcc rail
/// in one well with the diode on the axis and the sink below it, and the divider on the right.
pub fn draw(cell: &Cell, views: &Views) -> Result<Canvas> {
    let roles = roles(cell)?;
    let follower = matched(views, roles.followers[0], roles.followers[1])?;
    let shift = matched(views, roles.shifts[0], roles.shifts[1])?;
    let source = matched(views, roles.sources[0], roles.sources[1])?;
    let diode = view(views, roles.diode)?;
    let sink = view(views, roles.sink)?;
    let sink_resistor = view(views, roles.sink_degeneration)?;
    let upper = view(views, roles.upper)?;
    let lower = view(views, roles.lower)?;
    if device_name(&roles.diode.device) != device_name(&roles.sources[0].device) {
        bail!("{} and {} differ in size", roles.diode.name, roles.sources[0].name);
    }
    for (view, terminal) in [(follower, "s"), (follower, "d"), (source, "d"), (sink, "s"), (sink, "d")] {
        if view.shapes(terminal).len() != 1 {
            bail!("{}: this floorplan takes one {terminal} strip, not {}; change the finger count", view.name, view.shapes(terminal).len());
        }
    }
    let mut canvas = Canvas::new(&cell.name);
    let mut spots: BTreeMap<String, (u8, Rect)> = BTreeMap::new();
    let metal1 = rules::metal(1)?;

    // Put the mirror's PMOS upside down with their gate bars on top, the diode on the axis and the sources' drains outside
    let activ = diode.span("s")?.union(&diode.span("d")?);
    let diode_x = -snap_down((diode.bbox.x0 + diode.bbox.x1) / 2);
    let source_x = diode_x + diode.bbox.x0 - GAP + source.bbox.x0;

    // A flip keeps x and turns y over; with `mirror` x is turned over too
    let flip = |x: Nm, y: Nm, mirror: bool| -> Result<Transform> {
        Ok(if mirror { Transform::new(x, y, false)?.turned(2) } else { Transform::new(x, y, true)?.turned(2) })
    };

    // Stack the lower part first: followers, their wells and the shift resistors
    let follower_activ = follower.span("s")?.union(&follower.span("d")?);
    let follower_source = strip(follower, "s")?;
    let (shift_low, shift_high) = heads(shift)?;
    let source_drain = strip(source, "d")?;
    let left_source = flip(source_x, 0, true)?;
    let drain_at = source_drain.transformed(&left_source).centre_x();
    let follower_at = Transform::new(snap_down(drain_at - follower_source.centre_x()), RAIL + GAP + BAR_DEPTH - follower_activ.y0, false)?;
    let gate_x = follower_source.centre_x();
    let placed_left = mos::place(&mut canvas, follower, follower_at, "d", gate_x)?;
    let placed_right = mos::place(&mut canvas, follower, follower_at.mirrored(), "d", gate_x)?;
    let mut wells = Vec::new();
    for placed in [&placed_left, &placed_right] {
        let tie = Rect::new(placed.activ.x0, placed.activ.y1 + TIE_TO_ACTIV, placed.activ.x1, placed.activ.y1 + TIE_TO_ACTIV + TIE)?;
        wells.push(well(&mut canvas, &[placed.outline], tie)?);
        for drain in &placed.drains {
            canvas.rect(metal1, Rect::new(drain.x0, RAIL / 2, drain.x1, drain.y1)?);
        }
    }
    if wells[1].x0 - wells[0].x1 < rules::NWELL_SPACE {
        bail!("the followers' wells lie {} nm apart", wells[1].x0 - wells[0].x1);
    }

    // Place the shift resistors over the wells, feet on the followers' sources
    let shift_y = snap_up(wells[0].y1 + GAP - shift.bbox.y0);
    let shift_at = Transform::new(drain_at - shift_low.centre_x(), shift_y, false)?;
    let mut tops = Vec::new();
    for (placement, placed) in [(shift_at, &placed_left), (shift_at.mirrored(), &placed_right)] {
        canvas.place(&shift.name, placement);
        let foot = shift_low.transformed(&placement);
        let head = shift_high.transformed(&placement);
        let source_strip = placed.sources[0];
        let x = source_strip.centre_x();
        canvas.metal(1, Rect::new(x - STRAP / 2, source_strip.y0, x + STRAP / 2, foot.y1)?)?;
        tops.push(head);
    }
    let shift_top = shift.bbox.transformed(&shift_at).y1;

    // Place the mirror's PMOS over the shift resistors, high enough that the vcc rail clears the divider
    let divider_top = RAIL + GAP + upper.bbox.height().max(lower.bbox.height());
    let over_activ = activ.height() + (activ.y0 - diode.span("g")?.y0) + mos::BAR + rules::METAL1_SPACE;
    let activ_bottom = (shift_top + GAP + rules::NWELL_OVER_THICK_TIE).max(snap_up(divider_top + GAP - over_activ));
    let row_y = activ_bottom + activ.y1;
    let left_source = flip(source_x, row_y, true)?;
    let diode_at = flip(diode_x, row_y, false)?;
    let pad_of = |view: &DeviceView| strip(view, "d").map(|drain| drain.centre_x());
    let placed_diode = mos::place(&mut canvas, diode, diode_at, "s", pad_of(diode)?)?;
    let placed_sources =
        [mos::place(&mut canvas, source, left_source, "s", pad_of(source)?)?, mos::place(&mut canvas, source, left_source.mirrored(), "s", pad_of(source)?)?];

    // Join the gates on a Metal2 line over the bars and tie the diode's drain to it
    let pads = [placed_sources[0].pad, placed_diode.pad, placed_sources[1].pad];
    for pad in &pads {
        canvas.via_stack(1, 2, pad.centre_x(), pad.centre_y())?;
    }
    let line = Rect::new(pads[0].centre_x() - WIRE / 2, pads[1].y0, pads[2].centre_x() + WIRE / 2, pads[1].y1)?;
    canvas.metal(2, line)?;
    let diode_drain = placed_diode.drains[0];
    let drop_y = diode_drain.y0 - DIODE_DROP;
    let drop_x = diode_drain.centre_x();
    canvas.via_stack(1, 2, drop_x, drop_y)?;
    canvas.metal(2, Rect::new(drop_x - WIRE / 2, drop_y, drop_x + WIRE / 2, line.y1)?)?;

    // Tie the well under the vcc rail and run the sources up to it
    let top_pad = pads.iter().map(|pad| pad.y1).max().unwrap_or(row_y);
    let outlines: Vec<Rect> = placed_sources.iter().chain([&placed_diode]).map(|placed| placed.outline).collect();
    let span = outlines.iter().copied().reduce(|a, b| a.union(&b)).ok_or_else(|| anyhow!("no mirror devices"))?;
    let tie = Rect::new(
        span.x0 + rules::NWELL_OVER_THICK_TIE,
        top_pad + rules::METAL1_SPACE + RAIL / 2 - TIE / 2,
        span.x1 - rules::NWELL_OVER_THICK_TIE,
        top_pad + rules::METAL1_SPACE + RAIL / 2 + TIE / 2,
    )?;
    let mirror_well = well(&mut canvas, &outlines, tie)?;
    let rail_y = tie.centre_y();
    for placed in placed_sources.iter().chain([&placed_diode]) {
        for source_strip in &placed.sources {
            canvas.rect(metal1, Rect::new(source_strip.x0, source_strip.y0, source_strip.x1, rail_y)?);
        }
    }

    // Run each source's drain down to its shift resistor's head
    for (placed, head) in placed_sources.iter().zip(&tops) {
        let drain = placed.drains[0];
        let x = drain.centre_x();
        canvas.metal(1, Rect::new(x - STRAP / 2, head.y0, x + STRAP / 2, drain.y1)?)?;
        if (x - head.centre_x()).abs() > head.width() / 2 {
            bail!("{}: the drain misses the shift resistor's head", source.name);
        }
    }

    // Place the sink under the diode's drain and its resistor under the sink
    let sink_drain = strip(sink, "d")?;
    let sink_source = strip(sink, "s")?;
    let (foot, head) = heads(sink_resistor)?;
    let resistor_x = snap_down(drop_x - sink_drain.centre_x() + sink_source.centre_x() - head.centre_x());
    let resistor_at = Transform::new(resistor_x, snap_up(RAIL + GAP - sink_resistor.bbox.y0), false)?;
    canvas.place(&sink_resistor.name, resistor_at);
    let foot = foot.transformed(&resistor_at);
    let head = head.transformed(&resistor_at);
    canvas.metal(1, Rect::new(foot.x0, RAIL / 2, foot.x1, foot.y1)?)?;
    let bus_y = sink_resistor.bbox.transformed(&resistor_at).y1 + GAP;
    let lift = bus_y + STRAP + rules::METAL1_SPACE + mos::BAR - sink.span("g")?.y0;
    let sink_at = Transform::new(drop_x - sink_drain.centre_x(), snap_up(lift), false)?;
    let placed_sink = mos::place(&mut canvas, sink, sink_at, "s", sink_drain.centre_x())?;
    let sink_bus = mos::bus(&mut canvas, &placed_sink.sources, bus_y, STRAP)?;
    canvas.metal(1, Rect::new(head.x0.min(sink_bus.x0), head.y0, head.x1.max(sink_bus.x1), sink_bus.y1)?)?;
    let drain = placed_sink.drains[0];
    canvas.metal(1, Rect::new(drain.x0, drain.y0, drain.x1, drop_y)?)?;
    canvas.metal(1, Rect::new(drop_x - WIRE / 2, drop_y - WIRE / 2, drop_x + WIRE / 2, diode_drain.y0)?)?;
    if placed_sink.outline.y1 + WELL_GAP > mirror_well.y0 {
        bail!("the sink reaches the mirror's well");
    }
    if wells.iter().any(|well| well.overlaps(&placed_sink.outline.grown(WELL_GAP).unwrap_or(placed_sink.outline))) {
        bail!("the sink lies too close to a follower's well");
    }

    // Place the divider right of everything, its middle at the top
    let core_right = canvas.bbox(views)?.x1;
    let (upper_foot, upper_head) = heads(upper)?;
    let (lower_foot, lower_head) = heads(lower)?;
    let upper_at = Transform::new(snap_up(core_right + WELL_GAP - upper.bbox.x0), snap_up(RAIL + GAP - upper.bbox.y0), false)?;
    let upper_right = upper.bbox.transformed(&upper_at).x1;
    let lower_at = Transform::new(snap_up(upper_right + GAP - lower.bbox.x0), snap_up(RAIL + GAP - lower.bbox.y0), false)?;
    canvas.place(&upper.name, upper_at);
    canvas.place(&lower.name, lower_at);
    let (upper_foot, upper_head) = (upper_foot.transformed(&upper_at), upper_head.transformed(&upper_at));
    let (lower_foot, lower_head) = (lower_foot.transformed(&lower_at), lower_head.transformed(&lower_at));
    canvas.metal(1, Rect::new(lower_foot.x0, RAIL / 2, lower_foot.x1, lower_foot.y1)?)?;
    let join_y = upper_head.y1.max(lower_head.y1);
    canvas.metal(1, Rect::new(lower_head.x0, lower_head.y0, lower_head.x1, join_y)?)?;
    canvas.metal(1, Rect::new(upper_head.x0, join_y - STRAP, lower_head.x1, join_y)?)?;
    canvas.metal(1, Rect::new(upper_head.x0, upper_head.y0, upper_head.x1, join_y)?)?;

    // Take the divider's middle down to the right follower's gate in Metal3, beside the divider so that its foot stays free
    let gate = placed_right.pad;
    let (head_x, head_y) = (upper_head.centre_x(), upper_head.centre_y());
    let middle_x = snap_down(upper.bbox.transformed(&upper_at).x0 - GAP);
    canvas.via_stack(1, 3, head_x, head_y)?;
    canvas.via_stack(1, 3, gate.centre_x(), gate.centre_y())?;
    canvas.metal(3, Rect::new(middle_x - WIRE / 2, head_y - WIRE / 2, head_x + WIRE / 2, head_y + WIRE / 2)?)?;
    canvas.metal(3, Rect::new(middle_x - WIRE / 2, gate.centre_y(), middle_x + WIRE / 2, head_y)?)?;
    canvas.metal(3, Rect::new(gate.centre_x() - WIRE / 2, gate.centre_y() - WIRE / 2, middle_x + WIRE / 2, gate.centre_y() + WIRE / 2)?)?;

    // Find the edges and draw the rails
    let outline = canvas.bbox(views)?;
    let (left_edge, right_edge) = (outline.x0 - TIE_INSET, outline.x1 + TIE_INSET);
    let ground = Rect::new(left_edge, 0, right_edge, RAIL)?;
    canvas.metal(1, ground)?;
    mos::tie(&mut canvas, Rect::new(left_edge + TIE_INSET, RAIL / 2 - TIE / 2, right_edge - TIE_INSET, RAIL / 2 + TIE / 2)?, true)?;
    let supply = Rect::new(left_edge, rail_y - RAIL / 2, right_edge, rail_y + RAIL / 2)?;
    canvas.metal(1, supply)?;
    if supply.y0 < mirror_well.y0 || upper.bbox.transformed(&upper_at).y1 + GAP > supply.y0 {
        bail!("the divider reaches the vcc rail");
    }
    spots.insert(roles.sink.nets[3].clone(), (1, ground));
    spots.insert(roles.diode.nets[2].clone(), (1, supply));
    spots.insert(roles.upper.nets.iter().find(|net| **net != roles.followers[1].nets[1]).cloned().unwrap_or_default(), (1, upper_foot));

    // Take the sink's and the left follower's gates out to the left side in Metal2
    for (instance, pad) in [(roles.sink, placed_sink.pad), (roles.followers[0], placed_left.pad)] {
        canvas.via_stack(1, 2, pad.centre_x(), pad.centre_y())?;
        canvas.metal(2, Rect::new(left_edge, pad.y0, pad.centre_x(), pad.y1)?)?;
        spots.insert(instance.nets[1].clone(), (2, Rect::new(left_edge, pad.y0, left_edge + PIN, pad.y1)?));
    }

    // Label the shifted outputs on the straps above the shift resistors
    for (placed, instance) in placed_sources.iter().zip(roles.sources) {
        let x = placed.drains[0].centre_x();
        let y0 = tops.iter().map(|head| head.y1).max().unwrap_or(0);
        spots.insert(instance.nets[0].clone(), (1, Rect::new(x - STRAP / 2, y0, x + STRAP / 2, y0 + PIN)?));
    }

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
    use crate::devices::{Mos, Rppd};
    use crate::layout::mock;

    pub(crate) fn shifter() -> Cell {
        let mut cell = Cell::new("vctrl_shift", &["vctrl", "sctrl", "sref", "vbn", "vdd", "vcc", "vss"]);
        let resistor = |length| Device::Res(Rppd::new(1_000, length).unwrap());
        let source = Device::Mos(Mos::hv_pmos(20_000, 2_000, 2).unwrap());
        let follower = Device::Mos(Mos::hv_pmos(4_000, 1_000, 1).unwrap());
        cell.add("XR1", resistor(52_100), &["vdd", "vref", "vss"]).unwrap();
        cell.add("XR2", resistor(47_900), &["vref", "vss", "vss"]).unwrap();
        cell.add("XM1", Device::Mos(Mos::hv_nmos(2_500, 1_000, 1).unwrap()), &["pbias", "vbn", "pdeg", "vss"]).unwrap();
        cell.add("XR3", resistor(11_840), &["pdeg", "vss", "vss"]).unwrap();
        cell.add("XP1", source, &["pbias", "pbias", "vcc", "vcc"]).unwrap();
        cell.add("XP2", source, &["sctrl", "pbias", "vcc", "vcc"]).unwrap();
        cell.add("XP3", source, &["sref", "pbias", "vcc", "vcc"]).unwrap();
        cell.add("XR4", resistor(30_000), &["sctrl", "fctrl", "vss"]).unwrap();
        cell.add("XR5", resistor(30_000), &["sref", "fref", "vss"]).unwrap();
        cell.add("XP4", follower, &["vss", "vctrl", "fctrl", "fctrl"]).unwrap();
        cell.add("XP5", follower, &["vss", "vref", "fref", "fref"]).unwrap();
        cell
    }

    #[test]
    fn roles_come_from_the_nets() {
        let cell = shifter();
        let roles = roles(&cell).unwrap();
        let names = [roles.upper, roles.lower, roles.sink, roles.sink_degeneration, roles.diode].map(|role| role.name.as_str());
        assert_eq!(names, ["XR1", "XR2", "XM1", "XR3", "XP1"]);
        assert_eq!(roles.sources.map(|role| role.name.as_str()), ["XP2", "XP3"]);
        assert_eq!(roles.shifts.map(|role| role.name.as_str()), ["XR4", "XR5"]);
        assert_eq!(roles.followers.map(|role| role.name.as_str()), ["XP4", "XP5"]);
        let mut shared = shifter();
        shared.instances[9].nets[3] = "vcc".into();
        let error = super::roles(&shared).unwrap_err().to_string();
        println!("follower on the common well: {error}");
        assert!(error.contains("its own source"), "{error}");
    }

    #[test]
    fn fingered_sources_are_refused() {
        let mut cell = shifter();
        for index in 4..7 {
            cell.instances[index].device = Device::Mos(Mos::hv_pmos(20_000, 2_000, 4).unwrap());
        }
        let error = draw(&cell, &mock::views(&[&cell])).unwrap_err().to_string();
        println!("four fingers: {error}");
        assert!(error.contains("finger count"), "{error}");
    }

    #[test]
    fn followers_have_wells_of_their_own_under_thick_oxide() {
        let cell = shifter();
        let views = mock::views(&[&cell]);
        let canvas = draw(&cell, &views).unwrap();
        let mut labelled: Vec<&str> = canvas.labels.iter().map(|label| label.text.as_str()).collect();
        labelled.sort();
        assert_eq!(labelled, ["sctrl", "sref", "vbn", "vcc", "vctrl", "vdd", "vss"]);

        // Check that the three wells keep the space between wells of different nets, each under thick oxide
        let of = |layer| canvas.shapes.iter().filter(|(on, _)| *on == layer).map(|(_, rect)| *rect).collect::<Vec<_>>();
        let wells = of(rules::NWELL);
        let thick = of(rules::THICK_GATE_OX);
        println!("wells: {wells:?}");
        assert_eq!(wells.len(), 3);
        assert_eq!(wells, thick);
        for (index, a) in wells.iter().enumerate() {
            for b in &wells[index + 1..] {
                assert!(!a.grown(rules::NWELL_SPACE - 5).unwrap().overlaps(b), "{a:?} and {b:?}");
            }
        }

        // Check that every PMOS lies wholly in one well, two followers apart from the mirror's three, and the NMOS in none
        let mut counts = vec![0; wells.len()];
        for placed in &canvas.placed {
            let view = &views[&placed.device];
            let outline = view.bbox.transformed(&placed.transform);
            let inside: Vec<usize> = (0..wells.len()).filter(|index| wells[*index].contains(&outline)).collect();
            match view.pcell.as_str() {
                "pmosHV" => {
                    assert_eq!(inside.len(), 1, "{} at {outline:?}", view.name);
                    counts[inside[0]] += 1;
                }
                _ => assert!(wells.iter().all(|well| !well.overlaps(&outline)), "{} at {outline:?}", view.name),
            }
        }
        counts.sort();
        assert_eq!(counts, [1, 1, 3]);
    }
}
