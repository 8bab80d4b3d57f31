// Capacitor bank floorplan

use super::canvas::Canvas;
use super::geometry::{snap_down, snap_up, Nm, Rect, Transform};
use super::mos::{self, BAR_DEPTH};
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
const BIT_GAP: Nm = 1_000;
const BUS: Nm = 300;
const TAB: Nm = 400;
const TAB_LENGTH: Nm = 1_000;
const GATE_STUB: Nm = 600;
const PLATE_GAP: Nm = 600;
const ROW_GAP: Nm = 600;
const OUT_SPACE: Nm = 400;
const LEG: Nm = 1_000;
const BUS_TAIL: Nm = 600;

/// One bit of the bank: its switch and the units on the switch's drain.
#[derive(Debug)]
pub struct Bit<'a> {
    pub switch: &'a Instance,
    pub units: Vec<&'a Instance>,
}

/// The bits, smallest first, the shared top-plate net and the unit fixed to ground, if any.
#[derive(Debug)]
pub struct Bank<'a> {
    pub bits: Vec<Bit<'a>>,
    pub top: String,
    pub fixed: Option<&'a Instance>,
}

/// Find the bits and the fixed unit from the nets.
pub fn bank(cell: &Cell) -> Result<Bank<'_>> {
    let switches: Vec<&Instance> = cell.instances.iter().filter(|instance| matches!(instance.device, Device::Mos(_))).collect();
    let caps: Vec<&Instance> = cell.instances.iter().filter(|instance| matches!(instance.device, Device::Cap(_))).collect();
    if switches.len() + caps.len() != cell.instances.len() {
        bail!("a cap bank holds cap_cmim units and MOS switches only");
    }
    let ground = switches.first().map(|switch| switch.nets[2].clone()).ok_or_else(|| anyhow!("a cap bank needs switches"))?;
    if let Some(stray) = switches.iter().find(|switch| switch.nets[2] != ground) {
        bail!("{} has its source on {}, not on {ground}", stray.name, stray.nets[2]);
    }

    // Split the fixed unit from the switched ones
    let (fixed, units): (Vec<&Instance>, Vec<&Instance>) = caps.into_iter().partition(|cap| cap.nets[1] == ground);
    if fixed.len() > 1 {
        bail!("a cap bank holds one fixed unit, not {}", fixed.len());
    }
    let top = units.first().map(|unit| unit.nets[0].clone()).ok_or_else(|| anyhow!("a cap bank needs cap_cmim units"))?;
    if let Some(stray) = units.iter().chain(&fixed).find(|unit| unit.nets[0] != top) {
        bail!("{} is not on {top}", stray.name);
    }
    if let Some(stray) = units.iter().find(|unit| unit.device != units[0].device) {
        bail!("{} differs from the other units", stray.name);
    }

    // Group the units by the switch on their bottom plates
    let mut found = Vec::new();
    for switch in switches {
        let on_drain: Vec<&Instance> = units.iter().copied().filter(|unit| unit.nets[1] == switch.nets[0]).collect();
        if on_drain.is_empty() {
            bail!("{} switches no unit", switch.name);
        }
        found.push(Bit { switch, units: on_drain });
    }
    if found.iter().map(|bit| bit.units.len()).sum::<usize>() != units.len() {
        bail!("some units of {} sit on no switch", cell.name);
    }
    found.sort_by_key(|bit| bit.units.len());
    Ok(Bank { bits: found, top, fixed: fixed.first().copied() })
}

fn view<'a>(views: &'a Views, instance: &Instance) -> Result<&'a DeviceView> {
    let name = device_name(&instance.device);
    views.get(&name).ok_or_else(|| anyhow!("{}: no PCell view {name}", instance.name))
}

/// Draw the switches in a row over the vss rail, the largest bit's units in a row above the others
/// and the fixed unit beside both rows, with the top plates joined in TopMetal1.
pub fn draw(cell: &Cell, views: &Views) -> Result<Canvas> {
    let Bank { bits, top, fixed } = bank(cell)?;
    let unit = view(views, bits[0].units[0])?;
    let plate = unit.span("minus")?;
    let upper = unit.span("plus")?;
    let mut canvas = Canvas::new(&cell.name);
    let mut spots: BTreeMap<String, (u8, Rect)> = BTreeMap::new();
    let metal1 = rules::metal(1)?;
    let (high_bit, low_bits) = bits.split_last().ok_or_else(|| anyhow!("a cap bank needs bits"))?;

    // Place the switches in a row above the rail, smallest first
    let mut x = 0;
    let mut switches = Vec::new();
    let row = RAIL + GAP + BAR_DEPTH + GATE_STUB;
    for bit in &bits {
        let switch = view(views, bit.switch)?;
        let activ = switch.span("s")?.union(&switch.span("d")?);
        let at = Transform::new(snap_down(x - switch.bbox.x0), row - activ.y0, false)?;
        let first_gate = switch.shapes("g").first().map(|shape| shape.rect.centre_x()).ok_or_else(|| anyhow!("{}: no gate", switch.name))?;
        switches.push(mos::place(&mut canvas, switch, at, "s", first_gate)?);
        x += switch.bbox.width() + BIT_GAP;
    }

    // Join the drains above each switch and drop at the far end from the gate pad
    // The largest bit sits in the upper row, so its drop stops on Metal4 and passes under the lower row.
    let bus_y = switches.iter().map(|placed| placed.activ.y1).max().unwrap_or(row) + GAP;
    let mut drops = Vec::new();
    for (index, placed) in switches.iter().enumerate() {
        let span = placed.drains.iter().copied().reduce(|a, b| a.union(&b)).ok_or_else(|| anyhow!("a switch has no drain"))?;
        let bus = Rect::new(span.x0, bus_y, span.x1 + BUS_TAIL, bus_y + BUS)?;
        canvas.rect(metal1, bus);
        for drain in &placed.drains {
            canvas.rect(metal1, Rect::new(drain.x0, drain.y0, drain.x1, bus.y1)?);
        }
        let drop_x = bus.x1 - rules::VIA_PAD / 2;
        canvas.via_stack(1, if index + 1 == switches.len() { 4 } else { 5 }, drop_x, bus.centre_y())?;
        drops.push((drop_x, bus.centre_y()));
    }

    // Place the smaller bits in the lower row and join each bit's bottom plates down to its drop
    let low_y = snap_up(bus_y + BUS + TAB_LENGTH - plate.y0);
    let mut left = 0;
    for (index, (bit, (drop_x, drop_y))) in low_bits.iter().zip(&drops).enumerate() {
        let plates = unit_row(&mut canvas, unit, left, low_y, bit.units.len())?;
        let tab_x = (*drop_x).clamp(plates.x0 + TAB / 2, plates.x1 - TAB / 2);
        let jog = Rect::new(tab_x.min(*drop_x) - TAB / 2, drop_y - rules::VIA_PAD / 2, tab_x.max(*drop_x) + TAB / 2, drop_y + rules::VIA_PAD / 2)?;
        if drops.iter().enumerate().any(|(other, (x, _))| other != index && jog.x0 - rules::LONE_PAD <= *x && *x <= jog.x1 + rules::LONE_PAD) {
            bail!("{}: the plates lie too far from the switch, so the tab crosses another drop", bit.switch.name);
        }
        canvas.metal(5, Rect::new(tab_x - TAB / 2, drop_y - rules::VIA_PAD / 2, tab_x + TAB / 2, plates.y0)?)?;
        canvas.metal(5, jog)?;
        left = plates.x1 + PLATE_GAP;
    }
    let low_right = left - PLATE_GAP;

    // Place the largest bit in the upper row and reach its plates from below in Metal4, through the lower row
    let high_y = low_y + plate.height() + ROW_GAP;
    let plates = unit_row(&mut canvas, unit, 0, high_y, high_bit.units.len())?;
    let (drop_x, drop_y) = *drops.last().ok_or_else(|| anyhow!("a cap bank needs bits"))?;
    if drop_x - rules::VIA_PAD / 2 < plates.x0 || drop_x + rules::VIA_PAD / 2 > plates.x1 {
        bail!("{}: the drop at x = {drop_x} nm lies outside the upper row", high_bit.switch.name);
    }
    let landing_y = plates.y0 + rules::MIM_ENCLOSURE / 2;
    canvas.via_stack(4, 5, drop_x, landing_y)?;
    canvas.metal(4, Rect::new(drop_x - rules::VIA_PAD / 2, drop_y, drop_x + rules::VIA_PAD / 2, landing_y)?)?;
    let rows_right = low_right.max(plates.x1);

    // Put the out landing right of the rows and the fixed unit beyond it, centred on the rows
    let via_pad = rules::TOP_VIA1_SIZE + 2 * rules::TOP_METAL1_OVER_TOP_VIA1;
    let out_x = snap_up(rows_right + OUT_SPACE + via_pad / 2);
    let middle = snap_down((low_y + plate.y0 + high_y + plate.y1) / 2);
    let mut column = Rect::new(out_x - rules::TOP_METAL1_WIDTH / 2, 0, out_x + rules::TOP_METAL1_WIDTH / 2, 5)?;
    if let Some(instance) = fixed {
        let body = view(views, instance)?;
        let bottom = body.span("minus")?;
        let at = Transform::new(out_x + via_pad / 2 + OUT_SPACE - bottom.x0, snap_down(middle - bottom.centre_y()), false)?;
        canvas.place(&body.name, at);
        let bottom = bottom.transformed(&at);
        column.x1 = column.x1.max(body.span("plus")?.transformed(&at).x0 + rules::TOP_METAL1_OVER_TOP_VIA1);
        let leg_x = bottom.centre_x() / 10 * 10;
        canvas.metal(5, Rect::new(leg_x - LEG / 2, RAIL / 2 - rules::VIA_PAD / 2, leg_x + LEG / 2, bottom.y0 + LEG)?)?;
        canvas.via_stack(1, 5, leg_x, RAIL / 2)?;
    }

    // Run a TopMetal1 band along each row's top plates into one column at the landing
    // Two bands of the minimum width keep less TopMetal1 over the bottom plates than one sheet, and their gap still meets TM1.b.
    let mut bands = Vec::new();
    for y in [low_y, high_y] {
        let y0 = snap_down(y + upper.centre_y() - rules::TOP_METAL1_WIDTH / 2);
        let band = Rect::new(-plate.x0 + upper.x0, y0, column.x1, y0 + rules::TOP_METAL1_WIDTH)?;
        if band.y0 > y + upper.y0 || band.y1 < y + upper.y1 {
            bail!("{}: the top plate is taller than a TopMetal1 band", unit.name);
        }
        canvas.rect(rules::TOP_METAL1, band);
        bands.push(band);
    }
    if bands[1].y0 - bands[0].y1 < rules::TOP_METAL1_WIDTH {
        bail!("the TopMetal1 bands of the two rows lie {} nm apart", bands[1].y0 - bands[0].y1);
    }
    column.y0 = bands[0].y0;
    column.y1 = bands[1].y1;
    canvas.rect(rules::TOP_METAL1, column);
    canvas.rect(rules::TOP_VIA1, Rect::centred(out_x, middle, rules::TOP_VIA1_SIZE, rules::TOP_VIA1_SIZE)?);
    let landing = Rect::centred(out_x, middle, via_pad, via_pad)?;
    canvas.metal(5, landing)?;
    spots.insert(top, (5, landing));

    // Draw the vss rail with its substrate tie and drop the sources to it
    let outline = canvas.bbox(views)?;
    let (left_edge, right_edge) = (outline.x0 - TIE_INSET, outline.x1 + TIE_INSET);
    let ground = Rect::new(left_edge, 0, right_edge, RAIL)?;
    canvas.metal(1, ground)?;
    mos::tie(&mut canvas, Rect::new(left_edge + TIE_INSET, RAIL / 2 - TIE / 2, right_edge - TIE_INSET, RAIL / 2 + TIE / 2)?, true)?;
    for placed in &switches {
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

/// Place `count` units side by side with the left edge of their bottom plates at `left`, and join the plates in Metal5.
fn unit_row(canvas: &mut Canvas, unit: &DeviceView, left: Nm, y: Nm, count: usize) -> Result<Rect> {
    let plate = unit.span("minus")?;
    for index in 0..count as Nm {
        canvas.place(&unit.name, Transform::new(left - plate.x0 + index * plate.width(), y, false)?);
    }
    let plates = Rect::new(left, y + plate.y0, left + plate.width() * count as Nm, y + plate.y1)?;
    canvas.metal(5, plates)?;
    Ok(plates)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::devices::{Cmim, Mos};
    use crate::layout::pcells::Terminal;
    use std::path::PathBuf;

    fn unit() -> Device {
        Device::Cap(Cmim::new(1_505, 1_505).unwrap())
    }

    fn bank_cell(fixed: bool) -> Cell {
        let mut cell = Cell::new("cap_bank", &["out", "g0", "g1", "g2", "g3", "vss"]);
        if fixed {
            cell.add("XCF", Device::Cap(Cmim::new(5_500, 5_500).unwrap()), &["out", "vss"]).unwrap();
        }
        for bit in (0..4).rev() {
            for unit_index in 0..1 << bit {
                let node = format!("s{bit}");
                cell.add(&format!("XC{bit}_{unit_index}"), unit(), &["out", &node]).unwrap();
            }
            let fingers = 1u32 << bit;
            let switch = Device::Mos(Mos::hv_nmos(1_000 * fingers as i64, 450, fingers).unwrap());
            cell.add(&format!("XM{bit}"), switch, &[&format!("s{bit}"), &format!("g{bit}"), "vss", "vss"]).unwrap();
        }
        cell
    }

    // Outlines and terminals as the kit's PCells draw these sizes
    fn views(cell: &Cell) -> Views {
        let metal1 = rules::metal(1).unwrap();
        let terminal = |name: &str, layer, rect: [Nm; 4]| Terminal { name: name.into(), layer, rect: Rect::from_corners(rect).unwrap() };
        let mut views = Views::new();
        for instance in &cell.instances {
            let name = device_name(&instance.device);
            let (pcell, bbox, terminals) = match instance.device {
                Device::Cap(cap) => {
                    let side = cap.width_nm();
                    let terminals = vec![
                        terminal("plus", rules::TOP_METAL1, [370, 370, side - 370, side - 370]),
                        terminal("minus", rules::metal(5).unwrap(), [-600, -600, side + 600, side + 600]),
                    ];
                    ("cmim", [-600, -600, side + 600, side + 600], terminals)
                }
                Device::Mos(mos) => {
                    let fingers = mos.fingers() as Nm;
                    let mut terminals = Vec::new();
                    for strip in 0..=fingers {
                        terminals.push(terminal(["s", "d"][strip as usize % 2], metal1, [70 + strip * 830, 0, 230 + strip * 830, 1_000]));
                    }
                    for finger in 0..fingers {
                        terminals.push(terminal("g", rules::GATPOLY, [340 + finger * 830, -180, 790 + finger * 830, 1_180]));
                    }
                    ("nmosHV", [-270, -520, 1_400 + (fingers - 1) * 830, 1_520], terminals)
                }
                _ => unreachable!(),
            };
            let view = DeviceView { name: name.clone(), pcell: pcell.into(), gds: PathBuf::new(), bbox: Rect::from_corners(bbox).unwrap(), terminals };
            views.insert(name, view);
        }
        views
    }

    #[test]
    fn bits_are_found_smallest_first() {
        let cell = bank_cell(true);
        let found = bank(&cell).unwrap();
        assert_eq!(found.top, "out");
        assert_eq!(found.fixed.unwrap().name, "XCF");
        let bits: Vec<(&str, usize)> = found.bits.iter().map(|bit| (bit.switch.name.as_str(), bit.units.len())).collect();
        println!("bits: {bits:?}");
        assert_eq!(bits, [("XM0", 1), ("XM1", 2), ("XM2", 4), ("XM3", 8)]);
        assert!(bank(&bank_cell(false)).unwrap().fixed.is_none());
    }

    #[test]
    fn stray_unit_fails() {
        let mut cell = bank_cell(false);
        cell.add("XC9", unit(), &["out", "s9"]).unwrap();
        assert!(bank(&cell).unwrap_err().to_string().contains("sit on no switch"));
        let mut cell = bank_cell(false);
        cell.instances[0].nets[0] = "other".into();
        assert!(bank(&cell).unwrap_err().to_string().contains("is not on"));
        let mut cell = bank_cell(true);
        cell.add("XCG", Device::Cap(Cmim::new(5_500, 5_500).unwrap()), &["out", "vss"]).unwrap();
        assert!(bank(&cell).unwrap_err().to_string().contains("one fixed unit"));
    }

    #[test]
    fn rows_are_compact_and_plates_apart() {
        let cell = bank_cell(true);
        let views = views(&cell);
        let canvas = draw(&cell, &views).unwrap();
        let outline = canvas.bbox(&views).unwrap();
        println!("bank of {} x {} nm", outline.width(), outline.height());
        assert!(outline.width() < 35_000 && outline.height() < 15_000);

        // Check that the units fill two rows and no two MIM areas touch
        let mims: Vec<Rect> = canvas
            .placed
            .iter()
            .map(|placed| (views[&placed.device].pcell.as_str(), views[&placed.device].span("minus").ok().map(|plate| plate.transformed(&placed.transform))))
            .filter_map(|(pcell, plate)| if pcell == "cmim" { plate } else { None })
            .map(|plate| plate.grown(-rules::MIM_ENCLOSURE).unwrap())
            .collect();
        assert_eq!(mims.len(), 16);
        let rows: std::collections::BTreeSet<Nm> = mims.iter().filter(|mim| mim.width() < 2_000).map(|mim| mim.y0).collect();
        assert_eq!(rows.len(), 2);
        for (index, a) in mims.iter().enumerate() {
            for b in &mims[index + 1..] {
                assert!(!a.grown(295).unwrap().overlaps(b), "{a:?} and {b:?} are under the MIM space");
            }
        }

        // Check that the TopMetal1 bands reach every top plate and the out landing
        let bands: Vec<Rect> = canvas.shapes.iter().filter(|(layer, _)| *layer == rules::TOP_METAL1).map(|(_, rect)| *rect).collect();
        assert_eq!(bands.len(), 3);
        let out = canvas.labels.iter().find(|label| label.text == "out").unwrap();
        assert_eq!(out.level, 5);
        assert!(bands.iter().any(|band| band.contains(&out.rect)));
        for mim in &mims {
            assert!(bands.iter().any(|band| band.overlaps(mim)));
        }
        let mut labelled: Vec<&str> = canvas.labels.iter().map(|label| label.text.as_str()).collect();
        labelled.sort();
        assert_eq!(labelled, ["g0", "g1", "g2", "g3", "out", "vss"]);
    }
}
