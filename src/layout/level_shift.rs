// Level shifter floorplan

use super::canvas::Canvas;
use super::geometry::{middle, snap_down, snap_up, Nm, Rect, Transform};
use super::mos::{self, BAR_DEPTH};
use super::pcells::{DeviceView, Views};
use super::rules;
use crate::circuit::{Cell, Instance};
use crate::devices::MosKind;
use anyhow::{anyhow, bail, Result};
use std::collections::BTreeMap;
use super::parts::{view, matched, kind};

// Spacings and widths
const RAIL: Nm = 1_000;
const TIE: Nm = 700;
const TIE_INSET: Nm = 300;
const GAP: Nm = 300;
const AXIS_GAP: Nm = 600;
const WIRE: Nm = 200;
const PAD: Nm = rules::VIA_PAD;
const TIE_TO_PSD: Nm = 400;
const CHANNEL: Nm = 1_000;
const PIN: Nm = 300;
const BUS: Nm = 300;
const BUS_GAP: Nm = 300;

/// The devices of a level shifter by the part they play.
#[derive(Debug)]
pub struct Roles<'a> {
    pub inverter_p: &'a Instance,
    pub inverter_n: &'a Instance,
    pub left_n: &'a Instance,
    pub right_n: &'a Instance,
    pub left_p: &'a Instance,
    pub right_p: &'a Instance,
}

/// Find the inverter, the pull-downs and the latch from the nets alone.
pub fn roles(cell: &Cell) -> Result<Roles<'_>> {
    let of_kind = |wanted: MosKind| cell.instances.iter().filter(|instance| kind(instance) == Some(wanted)).collect::<Vec<_>>();
    let [inverter_p] = of_kind(MosKind::LvPmos)[..] else { bail!("a level shifter needs one lv PMOS") };
    let [inverter_n] = of_kind(MosKind::LvNmos)[..] else { bail!("a level shifter needs one lv NMOS") };
    let pull_downs = of_kind(MosKind::HvNmos);
    let latch = of_kind(MosKind::HvPmos);
    if pull_downs.len() != 2 || latch.len() != 2 {
        bail!("a level shifter needs two hv NMOS and two hv PMOS, not {} and {}", pull_downs.len(), latch.len());
    }
    if cell.instances.len() != 6 {
        bail!("a level shifter holds six devices, not {}", cell.instances.len());
    }

    // Find the input side by the inverter's gate
    let input = &inverter_n.nets[1];
    if &inverter_p.nets[1] != input || inverter_p.nets[0] != inverter_n.nets[0] {
        bail!("{} and {} do not form an inverter", inverter_p.name, inverter_n.name);
    }
    let (left_n, right_n) = match (&pull_downs[0].nets[1], &pull_downs[1].nets[1]) {
        (a, b) if a == input && *b == inverter_n.nets[0] => (pull_downs[0], pull_downs[1]),
        (a, b) if b == input && *a == inverter_n.nets[0] => (pull_downs[1], pull_downs[0]),
        _ => bail!("the pull-downs must take {input} and the inverter's output {}", inverter_n.nets[0]),
    };
    let on_drain = |drain: &str| latch.iter().copied().find(|pmos| pmos.nets[0] == drain).ok_or_else(|| anyhow!("no hv PMOS drives {drain}"));
    let (left_p, right_p) = (on_drain(&left_n.nets[0])?, on_drain(&right_n.nets[0])?);
    if left_p.nets[1] != right_n.nets[0] || right_p.nets[1] != left_n.nets[0] {
        bail!("{} and {} are not cross-coupled", left_p.name, right_p.name);
    }
    Ok(Roles { inverter_p, inverter_n, left_n, right_n, left_p, right_p })
}

fn first_gate(view: &DeviceView) -> Result<Rect> {
    view.shapes("g").first().map(|shape| shape.rect).ok_or_else(|| anyhow!("{}: no gate", view.name))
}

/// The rightmost strip.
fn last(strips: &[Rect]) -> Result<Rect> {
    strips.iter().copied().max_by_key(|strip| strip.x0).ok_or_else(|| anyhow!("no drain strip"))
}

/// The strip nearest the axis.
fn innermost(strips: &[Rect]) -> Result<Rect> {
    strips.iter().copied().min_by_key(|strip| strip.centre_x().abs()).ok_or_else(|| anyhow!("no drain strip"))
}

/// Draw the latch mirrored about x = 0 and the inverter to its left, the vss rail below and the vcc rail on top.
pub fn draw(cell: &Cell, views: &Views) -> Result<Canvas> {
    let roles = roles(cell)?;
    let pull_down = matched(views, roles.left_n, roles.right_n)?;
    let latch = matched(views, roles.left_p, roles.right_p)?;
    let inverter_n = view(views, roles.inverter_n)?;
    let inverter_p = view(views, roles.inverter_p)?;
    let mut canvas = Canvas::new(&cell.name);
    let mut spots: BTreeMap<String, (u8, Rect)> = BTreeMap::new();
    let metal1 = rules::metal(1)?;

    // Place the pull-downs with their sources outside and drains inside, and join the drains of several fingers above
    let row_n = RAIL + GAP + BAR_DEPTH + 400;
    let activ_n = pull_down.span("s")?.union(&pull_down.span("d")?);
    let left_n = Transform::new(snap_down(-AXIS_GAP / 2 - pull_down.bbox.x1), row_n - activ_n.y0, false)?;
    let gate_n = first_gate(pull_down)?;
    let placed_ln = mos::place(&mut canvas, pull_down, left_n, "s", gate_n.centre_x())?;
    let placed_rn = mos::place(&mut canvas, pull_down, left_n.mirrored(), "s", gate_n.centre_x())?;
    let mut lower_top = placed_ln.activ.y1;
    for placed in [&placed_ln, &placed_rn] {
        if placed.drains.len() > 1 {
            lower_top = mos::bus(&mut canvas, &placed.drains, placed.activ.y1 + BUS_GAP, BUS)?.y1;
        }
    }
    let drain_n = last(&placed_ln.drains)?;

    // Place the latch over them, innermost drains on the same columns, and join the drains of several fingers below the gate bar
    let activ_p = latch.span("s")?.union(&latch.span("d")?);
    let drain_p = last(&latch.shapes("d").iter().map(|shape| shape.rect).collect::<Vec<_>>())?;
    let channel_low = lower_top + 450;
    let channel_high = channel_low + CHANNEL;
    let latch_bus = if latch.shapes("d").len() > 1 { BUS + rules::METAL1_SPACE } else { 0 };
    let row_p = channel_high + PAD / 2 + rules::METAL1_SPACE + latch_bus + BAR_DEPTH;
    let left_p = Transform::new(drain_n.centre_x() - drain_p.centre_x(), row_p - activ_p.y0, false)?;
    let gate_p = first_gate(latch)?;
    let placed_lp = mos::place(&mut canvas, latch, left_p, "d", gate_p.x0)?;
    let placed_rp = mos::place(&mut canvas, latch, left_p.mirrored(), "d", gate_p.x0)?;
    for placed in [&placed_lp, &placed_rp] {
        if placed.drains.len() > 1 {
            mos::bus(&mut canvas, &placed.drains, placed.pad.y0 - rules::METAL1_SPACE - BUS, BUS)?;
        }
    }

    // Join each drain pair on a Metal1 column
    for (lower, upper) in [(&placed_ln, &placed_lp), (&placed_rn, &placed_rp)] {
        let (low, high) = (innermost(&lower.drains)?, innermost(&upper.drains)?);
        canvas.metal(1, Rect::new(low.x0.max(high.x0), low.y0, low.x1.min(high.x1), high.y1)?)?;
    }
    let column = drain_n.centre_x();

    // Cross-couple the latch through the channel, one wire low and its twin high
    // Each rising wire passes the end of the other side's crossing, so the gate pads must sit well outside the drain columns.
    if placed_lp.pad.centre_x().abs() - column.abs() < PAD + rules::METAL_SPACE {
        bail!("{}: the gate pad sits too close to the drain column for the crossing", latch.name);
    }
    let crossings = [(&placed_lp, -column, channel_low), (&placed_rp, column, channel_high)];
    for (placed, target, height) in crossings {
        let gate_x = placed.pad.centre_x();
        canvas.via_stack(1, 2, gate_x, placed.pad.centre_y())?;
        canvas.metal(2, Rect::new(gate_x - PAD / 2, height - PAD / 2, gate_x + PAD / 2, placed.pad.centre_y())?)?;
        let reach = target + if target > gate_x { PAD / 2 } else { -PAD / 2 };
        canvas.metal(2, Rect::new(gate_x + gate_x.signum() * PAD / 2, height - PAD / 2, reach, height + PAD / 2)?)?;
        canvas.via_stack(1, 2, target, height)?;
    }
    spots.insert(roles.right_n.nets[0].clone(), (2, Rect::centred(snap_down(-column / 2 - PIN / 2) + PIN / 2, channel_low, PIN, PAD)?));

    // Place the inverter left of the latch, its drains on one column
    let well_p = latch.bbox.transformed(&left_p);
    let core_left = well_p.x0.min(placed_ln.outline.x0);
    let inverter_well = inverter_p.bbox;
    let drains_ip: Vec<Rect> = inverter_p.shapes("d").iter().map(|shape| shape.rect).collect();
    let drain_ip = last(&drains_ip)?;
    let drain_in = last(&inverter_n.shapes("d").iter().map(|shape| shape.rect).collect::<Vec<_>>())?;
    let inverter_right = core_left - rules::NWELL_SPACE - rules::NWELL_OVER_TIE;
    let x_p = snap_down(inverter_right - inverter_well.x1);
    let x_n = x_p + drain_ip.centre_x() - drain_in.centre_x();
    let activ_in = inverter_n.span("s")?.union(&inverter_n.span("d")?);
    let inverter_n_at = Transform::new(x_n, row_n - activ_in.y0, false)?;
    let source_in = inverter_n.shapes("s").first().map(|shape| shape.rect).ok_or_else(|| anyhow!("{}: no source", inverter_n.name))?;
    let pad_in = snap_up(source_in.x1 + rules::METAL1_SPACE + PAD / 2);
    let placed_in = mos::place(&mut canvas, inverter_n, inverter_n_at, "s", pad_in)?;
    if placed_in.drains.len() > 1 {
        mos::bus(&mut canvas, &placed_in.drains, placed_in.activ.y1 + BUS_GAP, BUS)?;
    }
    let activ_ip = inverter_p.span("s")?.union(&inverter_p.span("d")?);
    let jog = channel_low + CHANNEL / 2;
    let inverter_bus = if drains_ip.len() > 1 { BUS + rules::METAL1_SPACE } else { 0 };
    let row_ip = jog + PAD / 2 + rules::METAL1_SPACE + inverter_bus + BAR_DEPTH;
    let inverter_p_at = Transform::new(x_p, row_ip - activ_ip.y0, false)?;
    let pad_ip = snap_down(inverter_p.span("d")?.x0 - rules::METAL1_SPACE - PAD / 2);
    let placed_ip = mos::place(&mut canvas, inverter_p, inverter_p_at, "d", pad_ip)?;
    if placed_ip.drains.len() > 1 {
        mos::bus(&mut canvas, &placed_ip.drains, placed_ip.pad.y0 - rules::METAL1_SPACE - BUS, BUS)?;
    }
    let inverter_drain = last(&placed_in.drains)?;
    let upper_drain = last(&placed_ip.drains)?;
    canvas.metal(1, Rect::new(inverter_drain.x0.max(upper_drain.x0), inverter_drain.y0, inverter_drain.x1.min(upper_drain.x1), upper_drain.y1)?)?;
    if placed_in.pad.y0 != placed_ln.pad.y0 {
        bail!("{} and {} put their gate pads at different heights", inverter_n.name, pull_down.name);
    }

    // Tie the inverter gates together and run the input to the left pull-down
    let (gate_low, gate_high) = (placed_in.pad, placed_ip.pad);
    canvas.via_stack(1, 2, gate_low.centre_x(), gate_low.centre_y())?;
    canvas.via_stack(1, 2, gate_high.centre_x(), gate_high.centre_y())?;
    canvas.metal(2, Rect::new(gate_high.centre_x() - WIRE / 2, gate_low.y0, gate_high.centre_x() + WIRE / 2, gate_high.centre_y())?)?;
    canvas.metal(2, Rect::new(gate_high.x0, gate_low.y0, placed_ln.pad.centre_x(), gate_low.y1)?)?;
    canvas.via_stack(1, 2, placed_ln.pad.centre_x(), placed_ln.pad.centre_y())?;
    spots.insert(roles.inverter_n.nets[1].clone(), (2, Rect::new(gate_high.x0, gate_low.y0, gate_high.x1, gate_low.y1)?));

    // Run the inverter output over the latch to the right pull-down in Metal3
    let turn = snap_down(middle(inverter_well.transformed(&inverter_p_at).x1, core_left));
    canvas.metal(1, Rect::new(inverter_drain.x0, jog - PAD / 2, turn + PAD / 2, jog + PAD / 2)?)?;
    canvas.via_stack(1, 3, turn, jog)?;
    let target = placed_rn.pad;
    canvas.metal(3, Rect::new(turn - PAD / 2, jog - WIRE / 2, target.centre_x() + WIRE / 2, jog + WIRE / 2)?)?;
    canvas.metal(3, Rect::new(target.centre_x() - WIRE / 2, target.centre_y(), target.centre_x() + WIRE / 2, jog + WIRE / 2)?)?;
    canvas.via_stack(1, 3, target.centre_x(), target.centre_y())?;

    // Find the edges, symmetric about the axis around the latch
    let outline = canvas.bbox(views)?;
    let left_edge = outline.x0 - TIE_INSET;
    let right_edge = outline.x1.max(-core_left) + TIE_INSET;

    // Draw the vss rail with its substrate tie, and drop the sources to it
    let ground = Rect::new(left_edge, 0, right_edge, RAIL)?;
    canvas.metal(1, ground)?;
    let tie = Rect::new(left_edge + TIE_INSET, RAIL / 2 - TIE / 2, right_edge - TIE_INSET, RAIL / 2 + TIE / 2)?;
    mos::tie(&mut canvas, tie, true)?;
    for placed in [&placed_ln, &placed_rn, &placed_in] {
        for source in &placed.sources {
            canvas.rect(metal1, Rect::new(source.x0, RAIL / 2, source.x1, source.y1)?);
        }
    }
    spots.insert(roles.inverter_n.nets[2].clone(), (1, ground));

    // Tie the inverter's well to vdd above its PMOS
    let psd_top = placed_ip.activ.y1 + 400;
    let well_left = inverter_well.transformed(&inverter_p_at);
    let low_tie = Rect::new(well_left.x0 + rules::NWELL_OVER_TIE, psd_top + TIE_TO_PSD, well_left.x1 - rules::NWELL_OVER_TIE, psd_top + TIE_TO_PSD + TIE)?;
    mos::tie(&mut canvas, low_tie, false)?;
    let supply_low = Rect::new(low_tie.x0, low_tie.centre_y() - RAIL / 2, low_tie.x1, low_tie.centre_y() + RAIL / 2)?;
    canvas.metal(1, supply_low)?;
    canvas.rect(rules::NWELL, well_left.union(&low_tie.grown(rules::NWELL_OVER_TIE)?));
    for source in &placed_ip.sources {
        canvas.rect(metal1, Rect::new(source.x0, source.y0, source.x1, supply_low.centre_y())?);
    }
    spots.insert(roles.inverter_p.nets[2].clone(), (1, supply_low));

    // Tie the latch's well to vcc under the top rail
    let high_tie_y = (placed_lp.activ.y1 + 400 + TIE_TO_PSD).max(supply_low.y1 + GAP + (RAIL - TIE) / 2);
    let high_tie = Rect::new(well_p.x0 + rules::NWELL_OVER_THICK_TIE, high_tie_y, -well_p.x0 - rules::NWELL_OVER_THICK_TIE, high_tie_y + TIE)?;
    mos::tie(&mut canvas, high_tie, false)?;
    let supply = Rect::new(left_edge, high_tie.centre_y() - RAIL / 2, right_edge, high_tie.centre_y() + RAIL / 2)?;
    canvas.metal(1, supply)?;
    let latch_well = well_p.union(&well_p.mirrored()).union(&high_tie.grown(rules::NWELL_OVER_THICK_TIE)?);
    canvas.rect(rules::NWELL, latch_well);
    for placed in [&placed_lp, &placed_rp] {
        for source in &placed.sources {
            canvas.rect(metal1, Rect::new(source.x0, source.y0, source.x1, supply.centre_y())?);
        }
    }
    spots.insert(roles.left_p.nets[2].clone(), (1, supply));

    // Cover the hv devices, and only them, with thick oxide
    let bottom = placed_ln.outline.y0.min(placed_ln.pad.y0 - rules::THICK_OX_OVER_ACTIV);
    let thick = Rect::new(latch_well.x0.min(placed_ln.outline.x0), bottom, latch_well.x1.max(placed_rn.outline.x1), latch_well.y1)?;
    if thick.x0 - rules::NWELL_SPACE < well_left.x1 {
        bail!("the inverter's well lies within {} nm of the latch", rules::NWELL_SPACE);
    }
    canvas.rect(rules::THICK_GATE_OX, thick);

    // Label every port
    for port in &cell.ports {
        let (level, rect) = spots.get(port).ok_or_else(|| anyhow!("port {port} has no place for a label"))?;
        canvas.label(port, *level, *rect)?;
    }
    Ok(canvas)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::devices::{Device, Mos};
    use crate::layout::pcells::{device_name, Terminal};
    use std::path::PathBuf;

    fn shifter() -> Cell {
        fingered(1)
    }

    fn fingered(fingers: u32) -> Cell {
        let mos = |make: fn(i64, i64, u32) -> Result<Mos, crate::devices::IllegalSize>, width: i64, length: i64| {
            Device::Mos(make(width * fingers as i64, length, fingers).unwrap())
        };
        let mut cell = Cell::new("level_shift", &["in", "out", "vdd", "vcc", "vss"]);
        cell.add("XMP1", mos(Mos::lv_pmos, 1_000, 130), &["inb", "in", "vdd", "vdd"]).unwrap();
        cell.add("XMN1", mos(Mos::lv_nmos, 500, 130), &["inb", "in", "vss", "vss"]).unwrap();
        cell.add("XM1", mos(Mos::hv_nmos, 2_000, 450), &["nb", "in", "vss", "vss"]).unwrap();
        cell.add("XM2", mos(Mos::hv_nmos, 2_000, 450), &["out", "inb", "vss", "vss"]).unwrap();
        cell.add("XM3", mos(Mos::hv_pmos, 500, 400), &["nb", "out", "vcc", "vcc"]).unwrap();
        cell.add("XM4", mos(Mos::hv_pmos, 500, 400), &["out", "nb", "vcc", "vcc"]).unwrap();
        cell
    }

    // Outlines and terminals as the kit's PCells draw these sizes, finger by finger
    fn views(cell: &Cell) -> Views {
        let metal1 = rules::metal(1).unwrap();
        let mut views = Views::new();
        for instance in &cell.instances {
            let Device::Mos(mos) = instance.device else { unreachable!() };
            let (bbox, pitch, gate, margin) = match mos.kind() {
                MosKind::LvPmos => ([-310, -310, 1_120], 510, [340, 470], 310),
                MosKind::LvNmos => ([0, -180, 810], 510, [340, 470], 180),
                MosKind::HvNmos => ([-270, -520, 1_400], 830, [340, 790], 520),
                MosKind::HvPmos => ([-620, -620, 1_700], 780, [340, 740], 620),
            };
            let height = mos.width_nm() / mos.fingers() as Nm;
            let terminal = |name: &str, layer, rect: [Nm; 4]| Terminal { name: name.into(), layer, rect: Rect::from_corners(rect).unwrap() };
            let fingers = mos.fingers() as Nm;
            let mut terminals = Vec::new();
            for strip in 0..=fingers {
                let x = 70 + strip * pitch;
                terminals.push(terminal(["s", "d"][strip as usize % 2], metal1, [x, 0, x + 160, height]));
            }
            for finger in 0..fingers {
                let x = finger * pitch;
                terminals.push(terminal("g", rules::GATPOLY, [gate[0] + x, -180, gate[1] + x, height + 180]));
            }
            let name = device_name(&instance.device);
            let view = DeviceView {
                name: name.clone(),
                pcell: mos.kind().pcell().into(),
                gds: PathBuf::new(),
                bbox: Rect::from_corners([bbox[0], bbox[1], bbox[2] + (fingers - 1) * pitch, height + margin]).unwrap(),
                terminals,
            };
            views.insert(name, view);
        }
        views
    }

    #[test]
    fn roles_come_from_the_nets() {
        let cell = shifter();
        let roles = roles(&cell).unwrap();
        let names = [roles.inverter_p, roles.inverter_n, roles.left_n, roles.right_n, roles.left_p, roles.right_p].map(|role| role.name.as_str());
        assert_eq!(names, ["XMP1", "XMN1", "XM1", "XM2", "XM3", "XM4"]);
        let mut crossed = shifter();
        crossed.instances[5].nets[1] = "out".into();
        assert!(super::roles(&crossed).unwrap_err().to_string().contains("cross-coupled"));
    }

    #[test]
    fn latch_is_mirrored_and_wells_are_apart() {
        for fingers in [1, 3] {
            println!("drawing with {fingers} fingers a device");
            check_latch(&fingered(fingers));
        }
    }

    fn check_latch(cell: &Cell) {
        let views = views(cell);
        let canvas = draw(cell, &views).unwrap();
        let mut labelled: Vec<&str> = canvas.labels.iter().map(|label| label.text.as_str()).collect();
        labelled.sort();
        assert_eq!(labelled, ["in", "out", "vcc", "vdd", "vss"]);

        // Check that every hv device has its twin across the axis
        for placed in &canvas.placed {
            let hv = views[&placed.device].pcell.ends_with("HV");
            let twin = canvas.placed.iter().any(|other| other.device == placed.device && other.transform == placed.transform.mirrored());
            assert!(!hv || twin, "{} at {:?} has no twin", placed.device, placed.transform);
        }

        // Check the wells and the thick oxide
        let wells: Vec<Rect> = canvas.shapes.iter().filter(|(layer, _)| *layer == rules::NWELL).map(|(_, rect)| *rect).collect();
        assert_eq!(wells.len(), 2);
        let gap = wells[1].x0.max(wells[0].x0) - wells[0].x1.min(wells[1].x1);
        println!("wells {:?} are {gap} nm apart", wells);
        assert!(gap >= rules::NWELL_SPACE);
        let thick = canvas.shapes.iter().find(|(layer, _)| *layer == rules::THICK_GATE_OX).unwrap().1;
        for placed in &canvas.placed {
            let outline = views[&placed.device].bbox.transformed(&placed.transform);
            let hv = views[&placed.device].pcell.ends_with("HV");
            assert_eq!(thick.contains(&outline), hv, "{} and the thick oxide", placed.device);
            assert!(hv || !thick.overlaps(&outline));
        }
    }
}
