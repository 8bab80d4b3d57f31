// Capacitor bank floorplan

use super::canvas::Canvas;
use super::geometry::{snap_down, snap_up, Nm, Rect, Transform};
use super::mos;
use super::pcells::{device_name, DeviceView, Views};
use super::rules;
use crate::circuit::{Cell, Instance};
use crate::devices::Device;
use anyhow::{anyhow, bail, Result};
use std::collections::BTreeMap;

// Spacings and widths
const RAIL: Nm = 1_000;
const TIE: Nm = 700;
const TIE_INSET: Nm = 300;
const GAP: Nm = 400;
const TAB: Nm = 400;
const GATE_STUB: Nm = 600;
const PLATE_GAP: Nm = 600;
const ROW_GAP: Nm = 600;
const OUT_SPACE: Nm = 400;
const LEG: Nm = 1_000;
const LEG_CLEARANCE: Nm = 1_000;

/// One bit of the bank: its switch, the cap on the switch's drain and the clamp from that drain to ground.
#[derive(Debug)]
pub struct Bit<'a> {
    pub switch: &'a Instance,
    pub cap: &'a Instance,
    pub clamp: &'a Instance,
}

/// The bits, smallest cap first, the shared top-plate net and the cap fixed to ground, if any.
#[derive(Debug)]
pub struct Bank<'a> {
    pub bits: Vec<Bit<'a>>,
    pub top: String,
    pub fixed: Option<&'a Instance>,
}

fn cap_area(instance: &Instance) -> i64 {
    match instance.device {
        Device::Cap(cap) => cap.width_nm() * cap.length_nm(),
        _ => 0,
    }
}

/// Find the bits and the fixed cap from the nets.
pub fn bank(cell: &Cell) -> Result<Bank<'_>> {
    let transistors: Vec<&Instance> = cell.instances.iter().filter(|instance| matches!(instance.device, Device::Mos(_))).collect();
    let caps: Vec<&Instance> = cell.instances.iter().filter(|instance| matches!(instance.device, Device::Cap(_))).collect();
    if transistors.len() + caps.len() != cell.instances.len() {
        bail!("a cap bank holds cap_cmim, MOS switches and clamps only");
    }

    // Tell the clamps, gated by their own drain, from the switches, gated from a port
    let (clamps, switches): (Vec<&Instance>, Vec<&Instance>) = transistors.into_iter().partition(|mos| mos.nets[1] == mos.nets[0]);
    if let Some(stray) = switches.iter().find(|switch| !cell.ports.contains(&switch.nets[1])) {
        bail!("{} has its gate on {}, which is neither its drain nor a port", stray.name, stray.nets[1]);
    }
    let ground = switches.first().map(|switch| switch.nets[2].clone()).ok_or_else(|| anyhow!("a cap bank needs switches"))?;
    if let Some(stray) = switches.iter().chain(&clamps).find(|mos| mos.nets[2] != ground) {
        bail!("{} has its source on {}, not on {ground}", stray.name, stray.nets[2]);
    }

    // Split the fixed cap from the switched ones
    let (fixed, switched): (Vec<&Instance>, Vec<&Instance>) = caps.into_iter().partition(|cap| cap.nets[1] == ground);
    if fixed.len() > 1 {
        bail!("a cap bank holds one fixed cap, not {}", fixed.len());
    }
    let top = switched.first().map(|cap| cap.nets[0].clone()).ok_or_else(|| anyhow!("a cap bank needs switched caps"))?;
    if let Some(stray) = switched.iter().chain(&fixed).find(|cap| cap.nets[0] != top) {
        bail!("{} is not on {top}", stray.name);
    }

    // Pair each switch with the one cap and the one clamp on its drain
    let mut found = Vec::new();
    for switch in switches {
        let on_drain: Vec<&Instance> = switched.iter().copied().filter(|cap| cap.nets[1] == switch.nets[0]).collect();
        let cap = match on_drain[..] {
            [cap] => cap,
            [] => bail!("{} switches no cap", switch.name),
            _ => bail!("{} switches {} caps, not one", switch.name, on_drain.len()),
        };
        let clamped: Vec<&Instance> = clamps.iter().copied().filter(|clamp| clamp.nets[0] == switch.nets[0]).collect();
        let clamp = match clamped[..] {
            [clamp] => clamp,
            [] => bail!("{} has no clamp on its drain {}", switch.name, switch.nets[0]),
            _ => bail!("{} has {} clamps on its drain {}, not one", switch.name, clamped.len(), switch.nets[0]),
        };
        found.push(Bit { switch, cap, clamp });
    }
    if found.len() != switched.len() {
        bail!("some caps of {} sit on no switch", cell.name);
    }
    if let Some(stray) = clamps.iter().find(|clamp| !found.iter().any(|bit| bit.clamp.name == clamp.name)) {
        bail!("{} clamps {}, which is the drain of no switch", stray.name, stray.nets[0]);
    }
    found.sort_by_key(|bit| cap_area(bit.cap));
    Ok(Bank { bits: found, top, fixed: fixed.first().copied() })
}

fn view<'a>(views: &'a Views, instance: &Instance) -> Result<&'a DeviceView> {
    let name = device_name(&instance.device);
    views.get(&name).ok_or_else(|| anyhow!("{}: no PCell view {name}", instance.name))
}

/// Turn a MOSFET a quarter with its outline's left edge at `left`, so that its width runs along the row,
/// source down, drain up and gate pad at the right end.
fn lay(canvas: &mut Canvas, body: &DeviceView, left: Nm, y: Nm) -> Result<mos::Placed> {
    let gate = body.span("g")?;
    let at = Transform::new(snap_down(left + body.bbox.y1), y, false)?.turned(1);
    let placed = mos::place(canvas, body, at, "s", gate.centre_x())?;
    if placed.sources.iter().chain(&placed.drains).any(|strip| strip.width() < strip.height()) || placed.drains[0].y0 < placed.sources[0].y1 {
        bail!("{}: the turned device does not lie with its source below its drain", body.name);
    }
    Ok(placed)
}

/// Lay the switches on their side in a row over the vss rail, each with its clamp abutting it on the left, each bit's cap
/// above its switch and the fixed cap at the end of the same row, all centred on one TopMetal1 band that runs to the out landing.
pub fn draw(cell: &Cell, views: &Views) -> Result<Canvas> {
    let Bank { bits, top, fixed } = bank(cell)?;
    let mut canvas = Canvas::new(&cell.name);
    let mut spots: BTreeMap<String, (u8, Rect)> = BTreeMap::new();
    let metal1 = rules::metal(1)?;

    // Lay each clamp and its switch in the row, drains in line
    // The devices abut without a gap, because their ThickGateOx then merges into one region and needs no TGO.e space.
    let mut x = 0;
    let mut switches = Vec::new();
    let mut clamps = Vec::new();
    for bit in &bits {
        let (switch, clamp) = (view(views, bit.switch)?, view(views, bit.clamp)?);
        let row_y = snap_up(RAIL + GAP - switch.bbox.x0);
        let clamp_y = row_y + switch.span("d")?.x0 - clamp.span("d")?.x0;
        if clamp_y + clamp.bbox.x0 < RAIL + GAP {
            bail!("{}: the clamp reaches within {GAP} nm of the vss rail", bit.clamp.name);
        }
        let placed_clamp = lay(&mut canvas, clamp, x, clamp_y)?;
        let placed_switch = lay(&mut canvas, switch, placed_clamp.outline.x1, row_y)?;
        x = placed_switch.outline.x1;

        // Tie the clamp's gate pad and drain to the switch's drain
        let [clamp_drain] = placed_clamp.drains[..] else { bail!("{}: a clamp must have exactly one drain strip", bit.clamp.name) };
        let switch_drain = placed_switch.drains.iter().copied().min_by_key(|strip| strip.y0).ok_or_else(|| anyhow!("{}: the switch has no drain", bit.switch.name))?;
        if (switch_drain.y0, switch_drain.y1) != (clamp_drain.y0, clamp_drain.y1) {
            bail!("{}: the clamp's drain is not in line with the drain of {}", bit.clamp.name, bit.switch.name);
        }
        canvas.metal(1, Rect::new(clamp_drain.x0, clamp_drain.y0, switch_drain.x0 + rules::METAL1_WIDTH, clamp_drain.y1)?)?;
        let pad = placed_clamp.pad;
        canvas.metal(1, Rect::new(pad.x0, pad.y0, pad.x1, clamp_drain.y1)?)?;
        switches.push(placed_switch);
        clamps.push(placed_clamp);
    }
    let switch_top = switches.iter().chain(&clamps).map(|placed| placed.outline.y1).max().unwrap_or(RAIL);

    // Centre every cap on one line above the switches
    let fixed_view = fixed.map(|instance| view(views, instance)).transpose()?;
    let cap_views = bits.iter().map(|bit| view(views, bit.cap)).collect::<Result<Vec<_>>>()?;
    let tallest = cap_views.iter().chain(&fixed_view).map(|body| body.span("minus").map(|plate| plate.height())).collect::<Result<Vec<_>>>()?.into_iter().max().unwrap_or(0);
    let centre = snap_up(switch_top + ROW_GAP + tallest / 2);
    let at_centre = |body: &DeviceView, left: Nm| -> Result<(Transform, Rect)> {
        let plate = body.span("minus")?;
        let at = Transform::new(snap_up(left - plate.x0), snap_down(centre - plate.centre_y()), false)?;
        Ok((at, plate.transformed(&at)))
    };

    // Place each bit's cap over its switch's drain and drop the drain to it in Metal5, as far from the gate pad as the plate allows
    let mut left = 0;
    let mut plates = Vec::new();
    for ((bit, body), placed) in bits.iter().zip(&cap_views).zip(&switches) {
        let drain = placed.drains.iter().copied().reduce(|a, b| a.union(&b)).ok_or_else(|| anyhow!("{}: the switch has no drain", bit.switch.name))?;
        let width = body.span("minus")?.width();
        left = left.max(drain.x0 + rules::VIA_PAD / 2 + TAB / 2 - width);
        let (at, plate) = at_centre(body, left)?;
        let drop_x = snap_up((drain.x0 + rules::VIA_PAD / 2).max(plate.x0 + TAB / 2));
        if drop_x + rules::VIA_PAD / 2 > drain.x1 || drop_x + TAB / 2 > plate.x1 {
            bail!("{}: the cap's plate at x = {} nm does not reach over the drain", bit.switch.name, plate.x0);
        }
        canvas.place(&body.name, at);
        canvas.via_stack(1, 5, drop_x, drain.centre_y())?;
        canvas.metal(5, Rect::new(drop_x - TAB / 2, drain.centre_y() - rules::VIA_PAD / 2, drop_x + TAB / 2, plate.y0 + TAB)?)?;
        plates.push(plate);
        left = plate.x1 + PLATE_GAP;
    }

    // Put the fixed cap at the end of the row and drop its plate to the rail clear of every gate
    let pads: Vec<Nm> = switches.iter().map(|placed| placed.pad.centre_x()).collect();
    if let (Some(instance), Some(body)) = (fixed, fixed_view) {
        let (at, plate) = at_centre(body, left)?;
        canvas.place(&body.name, at);
        let clear = |x: Nm| pads.iter().all(|pad| (pad - x).abs() >= LEG_CLEARANCE);
        let leg_x = [plate.x0 + LEG / 2, plate.x1 - LEG / 2]
            .into_iter()
            .map(|x| x / 10 * 10)
            .find(|x| clear(*x))
            .ok_or_else(|| anyhow!("{}: a gate pad lies under both ends of the fixed cap", instance.name))?;
        canvas.metal(5, Rect::new(leg_x - LEG / 2, RAIL / 2 - rules::VIA_PAD / 2, leg_x + LEG / 2, plate.y0 + LEG)?)?;
        canvas.via_stack(1, 5, leg_x, RAIL / 2)?;
        plates.push(plate);
    }
    let row_right = plates.iter().map(|plate| plate.x1).max().ok_or_else(|| anyhow!("a cap bank needs caps"))?;

    // Run a TopMetal1 band along the row's centre line into the out landing right of the row
    let via_pad = rules::TOP_VIA1_SIZE + 2 * rules::TOP_METAL1_OVER_TOP_VIA1;
    let out_x = snap_up(row_right + OUT_SPACE + via_pad / 2);
    let band = Rect::new(plates[0].x0 + rules::MIM_ENCLOSURE, centre - rules::TOP_METAL1_WIDTH / 2, out_x + via_pad / 2, centre + rules::TOP_METAL1_WIDTH / 2)?;
    canvas.rect(rules::TOP_METAL1, band);
    canvas.rect(rules::TOP_VIA1, Rect::centred(out_x, centre, rules::TOP_VIA1_SIZE, rules::TOP_VIA1_SIZE)?);
    let landing = Rect::centred(out_x, centre, via_pad, via_pad)?;
    canvas.metal(5, landing)?;
    spots.insert(top, (5, landing));

    // Draw the vss rail with its substrate tie and drop the sources to it
    let outline = canvas.bbox(views)?;
    let (left_edge, right_edge) = (outline.x0 - TIE_INSET, outline.x1 + TIE_INSET);
    let ground = Rect::new(left_edge, 0, right_edge, RAIL)?;
    canvas.metal(1, ground)?;
    mos::tie(&mut canvas, Rect::new(left_edge + TIE_INSET, RAIL / 2 - TIE / 2, right_edge - TIE_INSET, RAIL / 2 + TIE / 2)?, true)?;
    for placed in switches.iter().chain(&clamps) {
        for source in &placed.sources {
            canvas.rect(metal1, Rect::new(source.x0, RAIL / 2, source.x1, source.y1)?);
        }
    }
    spots.insert(bits[0].switch.nets[2].clone(), (1, ground));

    // Lift each gate to a Metal2 stub
    for (bit, placed) in bits.iter().zip(&switches) {
        let pad = placed.pad;
        canvas.via_stack(1, 2, pad.centre_x(), pad.centre_y())?;
        let stub = Rect::new(pad.x0, pad.y0 - GATE_STUB, pad.x1, pad.y1)?;
        canvas.metal(2, stub)?;
        spots.insert(bit.switch.nets[1].clone(), (2, stub));
    }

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
    use crate::devices::{Cmim, Mos};
    use crate::layout::mock;

    const SIDES: [i64; 4] = [1_620, 2_315, 3_290, 4_675];

    fn bank_cell(fixed: bool) -> Cell {
        let mut cell = Cell::new("cap_bank", &["out", "g0", "g1", "g2", "g3", "vss"]);
        if fixed {
            cell.add("XCF", Device::Cap(Cmim::new(4_135, 4_135).unwrap()), &["out", "vss"]).unwrap();
        }
        for bit in (0..4).rev() {
            let node = format!("s{bit}");
            cell.add(&format!("XC{bit}"), Device::Cap(Cmim::new(SIDES[bit], SIDES[bit]).unwrap()), &["out", &node]).unwrap();
            let switch = Device::Mos(Mos::hv_nmos(1_000 << bit, 600, 1).unwrap());
            cell.add(&format!("XM{bit}"), switch, &[&node, &format!("g{bit}"), "vss", "vss"]).unwrap();
        }
        for bit in 0..4 {
            add_clamp(&mut cell, &format!("XD{bit}"), &format!("s{bit}"));
        }
        cell
    }

    fn add_clamp(cell: &mut Cell, name: &str, drain: &str) {
        cell.add(name, Device::Mos(Mos::hv_nmos(300, 450, 1).unwrap()), &[drain, drain, "vss", "vss"]).unwrap();
    }

    fn mims(canvas: &Canvas, views: &Views) -> Vec<Rect> {
        canvas
            .placed
            .iter()
            .filter(|placed| views[&placed.device].pcell == "cmim")
            .map(|placed| views[&placed.device].span("minus").unwrap().transformed(&placed.transform).grown(-rules::MIM_ENCLOSURE).unwrap())
            .collect()
    }

    #[test]
    fn bits_are_found_smallest_first() {
        let cell = bank_cell(true);
        let found = bank(&cell).unwrap();
        assert_eq!(found.top, "out");
        assert_eq!(found.fixed.unwrap().name, "XCF");
        let bits: Vec<(&str, &str, &str)> = found.bits.iter().map(|bit| (bit.switch.name.as_str(), bit.cap.name.as_str(), bit.clamp.name.as_str())).collect();
        println!("bits: {bits:?}");
        assert_eq!(bits, [("XM0", "XC0", "XD0"), ("XM1", "XC1", "XD1"), ("XM2", "XC2", "XD2"), ("XM3", "XC3", "XD3")]);
        assert!(bank(&bank_cell(false)).unwrap().fixed.is_none());
    }

    #[test]
    fn stray_caps_fail() {
        let mut cell = bank_cell(false);
        cell.add("XC9", Device::Cap(Cmim::new(1_620, 1_620).unwrap()), &["out", "s9"]).unwrap();
        assert!(bank(&cell).unwrap_err().to_string().contains("sit on no switch"));
        let mut cell = bank_cell(false);
        cell.add("XC9", Device::Cap(Cmim::new(1_620, 1_620).unwrap()), &["out", "s2"]).unwrap();
        assert!(bank(&cell).unwrap_err().to_string().contains("XM2 switches 2 caps"));
        let mut cell = bank_cell(false);
        cell.instances.retain(|instance| instance.name != "XC1");
        assert!(bank(&cell).unwrap_err().to_string().contains("XM1 switches no cap"));
        let mut cell = bank_cell(false);
        cell.instances[0].nets[0] = "other".into();
        assert!(bank(&cell).unwrap_err().to_string().contains("is not on"));
        let mut cell = bank_cell(true);
        cell.add("XCG", Device::Cap(Cmim::new(5_500, 5_500).unwrap()), &["out", "vss"]).unwrap();
        assert!(bank(&cell).unwrap_err().to_string().contains("one fixed cap"));
    }

    #[test]
    fn stray_clamps_fail() {
        let failure = |cell: &Cell| {
            let error = bank(cell).unwrap_err().to_string();
            println!("{error}");
            error
        };

        // Check a clamp on no bit, two on one bit and a bit or a bank without one
        let mut cell = bank_cell(false);
        add_clamp(&mut cell, "XD9", "s9");
        assert!(failure(&cell).contains("XD9 clamps s9, which is the drain of no switch"));
        let mut cell = bank_cell(false);
        add_clamp(&mut cell, "XD9", "s2");
        assert!(failure(&cell).contains("XM2 has 2 clamps on its drain s2"));
        let mut cell = bank_cell(true);
        cell.instances.retain(|instance| instance.name != "XD1");
        assert!(failure(&cell).contains("XM1 has no clamp on its drain s1"));
        let mut cell = bank_cell(true);
        cell.instances.retain(|instance| !instance.name.starts_with("XD"));
        assert!(failure(&cell).contains("has no clamp"));

        // Check a clamp off the ground and a switch gated from inside the cell
        let mut cell = bank_cell(false);
        cell.instances.iter_mut().find(|instance| instance.name == "XD3").unwrap().nets[2] = "s0".into();
        assert!(failure(&cell).contains("XD3 has its source on s0"));
        let mut cell = bank_cell(false);
        cell.instances.iter_mut().find(|instance| instance.name == "XM0").unwrap().nets[1] = "s1".into();
        assert!(failure(&cell).contains("XM0 has its gate on s1, which is neither its drain nor a port"));
    }

    #[test]
    fn row_is_compact_and_plates_apart() {
        let cell = bank_cell(true);
        let views = mock::views(&[&cell]);
        let canvas = draw(&cell, &views).unwrap();
        let outline = canvas.bbox(&views).unwrap();
        println!("bank of {} x {} nm", outline.width(), outline.height());
        assert!(outline.width() < 30_000 && outline.height() < 12_000);

        // Check that the caps share one centre line and no two MIM areas touch
        let mims = mims(&canvas, &views);
        assert_eq!(mims.len(), 5);
        assert!(mims.iter().all(|mim| mim.centre_y() == mims[0].centre_y()));
        for (index, a) in mims.iter().enumerate() {
            for b in &mims[index + 1..] {
                assert!(!a.grown(295).unwrap().overlaps(b), "{a:?} and {b:?} are under the MIM space");
            }
        }

        // Check that the TopMetal1 band reaches every top plate and the out landing
        let bands: Vec<Rect> = canvas.shapes.iter().filter(|(layer, _)| *layer == rules::TOP_METAL1).map(|(_, rect)| *rect).collect();
        assert_eq!(bands.len(), 1);
        let out = canvas.labels.iter().find(|label| label.text == "out").unwrap();
        assert_eq!(out.level, 5);
        assert!(bands[0].contains(&out.rect));
        for mim in &mims {
            assert!(bands[0].overlaps(mim));
        }
        let mut labelled: Vec<&str> = canvas.labels.iter().map(|label| label.text.as_str()).collect();
        labelled.sort();
        assert_eq!(labelled, ["g0", "g1", "g2", "g3", "out", "vss"]);
    }

    #[test]
    fn each_cap_stands_over_its_own_switch() {
        let cell = bank_cell(true);
        let views = mock::views(&[&cell]);
        let canvas = draw(&cell, &views).unwrap();
        let outline = |name: &str| {
            let instance = cell.instance(name).unwrap();
            let device = device_name(&instance.device);
            let placed = canvas.placed.iter().find(|placed| placed.device == device).unwrap();
            views[&device].bbox.transformed(&placed.transform)
        };

        // Check that the switches lie on their side, left to right, and each cap overlaps its switch in x
        let mut last = i64::MIN;
        for bit in 0..4 {
            let (switch, cap) = (outline(&format!("XM{bit}")), outline(&format!("XC{bit}")));
            println!("bit {bit}: switch {switch:?}, cap {cap:?}");
            assert!(switch.width() > switch.height() || bit == 0, "XM{bit} stands upright");
            assert!(switch.x0 > last && cap.y0 > switch.y1);
            assert!(cap.x0 < switch.x1 && switch.x0 < cap.x1, "XC{bit} is not over XM{bit}");
            last = switch.x1;
        }

        // Check that each gate stub stands clear of the fixed cap's leg down to the rail
        let rail = canvas.labels.iter().find(|label| label.text == "vss").unwrap().rect;
        let legs: Vec<&Rect> = canvas.shapes.iter().filter(|(layer, rect)| *layer == rules::metal(5).unwrap() && rect.y0 < rail.y1 && rect.width() == LEG).map(|(_, rect)| rect).collect();
        assert_eq!(legs.len(), 1);
        for bit in 0..4 {
            let stub = canvas.labels.iter().find(|label| label.text == format!("g{bit}")).unwrap().rect;
            assert!((stub.centre_x() - legs[0].centre_x()).abs() >= LEG_CLEARANCE, "g{bit}");
        }
    }

    /// Whether two shapes are joined through Metal1, the devices' own strips included.
    fn joined(canvas: &Canvas, views: &Views, from: Rect, to: Rect) -> bool {
        let metal1 = rules::metal(1).unwrap();
        let mut shapes: Vec<Rect> = canvas.shapes.iter().filter(|(layer, _)| *layer == metal1).map(|(_, rect)| *rect).collect();
        for placed in &canvas.placed {
            let strips = views[&placed.device].terminals.iter().filter(|terminal| terminal.layer == metal1);
            shapes.extend(strips.map(|terminal| terminal.rect.transformed(&placed.transform)));
        }
        let mut reached: Vec<Rect> = shapes.iter().copied().filter(|shape| shape.overlaps(&from)).collect();
        let mut index = 0;
        while index < reached.len() {
            let next: Vec<Rect> = shapes.iter().copied().filter(|shape| shape.overlaps(&reached[index]) && !reached.contains(shape)).collect();
            reached.extend(next);
            index += 1;
        }
        reached.iter().any(|shape| shape.overlaps(&to))
    }

    #[test]
    fn each_clamp_stands_beside_its_own_switch() {
        let cell = bank_cell(true);
        let views = mock::views(&[&cell]);
        let canvas = draw(&cell, &views).unwrap();
        let rail = canvas.labels.iter().find(|label| label.text == "vss").unwrap().rect;
        let clamp_name = device_name(&cell.instance("XD0").unwrap().device);
        let clamps: Vec<&Transform> = canvas.placed.iter().filter(|placed| placed.device == clamp_name).map(|placed| &placed.transform).collect();
        assert_eq!(clamps.len(), 4);
        let terminal = |device: &str, name: &str, at: &Transform| views[device].span(name).unwrap().transformed(at);

        for bit in 0..4 {
            let switch_name = device_name(&cell.instance(&format!("XM{bit}")).unwrap().device);
            let switch_at = &canvas.placed.iter().find(|placed| placed.device == switch_name).unwrap().transform;
            let switch = views[&switch_name].bbox.transformed(switch_at);

            // Check that one clamp abuts the switch on its left, in the same row over the rail
            let beside: Vec<&&Transform> = clamps.iter().filter(|at| views[&clamp_name].bbox.transformed(at).x1 == switch.x0).collect();
            assert_eq!(beside.len(), 1, "XM{bit} has {} clamps beside it", beside.len());
            let clamp_at = *beside[0];
            let clamp = views[&clamp_name].bbox.transformed(clamp_at);
            println!("bit {bit}: clamp {clamp:?}, switch {switch:?}");
            assert!(clamp.y0 < switch.y1 && switch.y0 < clamp.y1 && clamp.y0 >= rail.y1, "XD{bit} is out of the row");

            // Check that its drain and gate go to the switch's drain and its source to the rail
            let (clamp_drain, switch_drain) = (terminal(&clamp_name, "d", clamp_at), terminal(&switch_name, "d", switch_at));
            assert!(joined(&canvas, &views, clamp_drain, switch_drain), "XD{bit} is not on the drain of XM{bit}");
            let contact = canvas.shapes.iter().find(|(layer, rect)| *layer == rules::CONT && clamp.contains(rect)).unwrap().1;
            assert!(joined(&canvas, &views, contact, clamp_drain), "the gate of XD{bit} is not on its drain");
            assert!(joined(&canvas, &views, terminal(&clamp_name, "s", clamp_at), rail), "XD{bit} has no source on the rail");
            assert!(!joined(&canvas, &views, clamp_drain, rail), "XD{bit} shorts its drain to the rail");
            let stub = canvas.labels.iter().find(|label| label.text == format!("g{bit}")).unwrap().rect;
            assert!(!joined(&canvas, &views, clamp_drain, stub), "XD{bit} shorts its drain to g{bit}");
        }
    }

    #[test]
    fn a_plate_that_misses_its_drain_fails() {
        // Switches far shorter than their caps leave the last cap beyond its drain
        let mut cell = bank_cell(true);
        for name in ["XM2", "XM3"] {
            cell.instances.iter_mut().find(|instance| instance.name == name).unwrap().device = Device::Mos(Mos::hv_nmos(300, 600, 1).unwrap());
        }
        let views = mock::views(&[&cell]);
        let error = draw(&cell, &views).unwrap_err().to_string();
        println!("short switches: {error}");
        assert!(error.contains("does not reach over the drain"), "{error}");
    }
}
