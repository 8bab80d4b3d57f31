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
const PLATE_SPACE: Nm = 600;
const BUS_TAIL: Nm = 600;

/// One bit of the bank: its switch and the units on the switch's drain.
#[derive(Debug)]
pub struct Bit<'a> {
    pub switch: &'a Instance,
    pub units: Vec<&'a Instance>,
}

/// Find the bits from the nets, smallest first, and the shared top-plate net.
pub fn bits(cell: &Cell) -> Result<(Vec<Bit<'_>>, String)> {
    let switches: Vec<&Instance> = cell.instances.iter().filter(|instance| matches!(instance.device, Device::Mos(_))).collect();
    let units: Vec<&Instance> = cell.instances.iter().filter(|instance| matches!(instance.device, Device::Cap(_))).collect();
    if switches.len() + units.len() != cell.instances.len() {
        bail!("a cap bank holds cap_cmim units and MOS switches only");
    }
    let top = units.first().map(|unit| unit.nets[0].clone()).ok_or_else(|| anyhow!("a cap bank needs cap_cmim units"))?;
    if let Some(stray) = units.iter().find(|unit| unit.nets[0] != top || unit.device != units[0].device) {
        bail!("{} is not a unit on {top}", stray.name);
    }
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
    Ok((found, top))
}

fn view<'a>(views: &'a Views, instance: &Instance) -> Result<&'a DeviceView> {
    let name = device_name(&instance.device);
    views.get(&name).ok_or_else(|| anyhow!("{}: no PCell view {name}", instance.name))
}

/// Draw the units in one row over their switches, bit 0 on the left, the vss rail below and the top plates joined in TopMetal1.
pub fn draw(cell: &Cell, views: &Views) -> Result<Canvas> {
    let (bits, top) = bits(cell)?;
    let unit = view(views, bits[0].units[0])?;
    let plate = unit.span("minus")?;
    let upper = unit.span("plus")?;
    let mut canvas = Canvas::new(&cell.name);
    let mut spots: BTreeMap<String, (u8, Rect)> = BTreeMap::new();
    let metal1 = rules::metal(1)?;

    // Place each switch above the rail, one after the other
    let mut x = 0;
    let mut switches = Vec::new();
    let row = RAIL + GAP + BAR_DEPTH + GATE_STUB;
    for bit in &bits {
        let switch = view(views, bit.switch)?;
        let activ = switch.span("s")?.union(&switch.span("d")?);
        let group = plate.width() * bit.units.len() as Nm;
        let width = group.max(switch.bbox.width());
        let at = Transform::new(snap_down(x + (width - switch.bbox.width()) / 2 - switch.bbox.x0), row - activ.y0, false)?;
        let first_gate = switch.shapes("g").first().map(|shape| shape.rect.centre_x()).ok_or_else(|| anyhow!("{}: no gate", switch.name))?;
        let placed = mos::place(&mut canvas, switch, at, "s", first_gate)?;
        switches.push((x, width, placed));
        x += width + BIT_GAP;
    }

    // Join the drains above each switch and drop to Metal5 at the far end from the gate pad, clear of a gate riser
    let bus_y = switches.iter().map(|(_, _, placed)| placed.activ.y1).max().unwrap_or(row) + GAP;
    let mut drops = Vec::new();
    for (_, _, placed) in &switches {
        let drains = &placed.drains;
        let span = drains.iter().copied().reduce(|a, b| a.union(&b)).ok_or_else(|| anyhow!("a switch has no drain"))?;
        let bus = Rect::new(span.x0, bus_y, span.x1 + BUS_TAIL, bus_y + BUS)?;
        canvas.rect(metal1, bus);
        for drain in drains {
            canvas.rect(metal1, Rect::new(drain.x0, drain.y0, drain.x1, bus.y1)?);
        }
        let drop_x = bus.x1 - rules::VIA_PAD / 2;
        canvas.via_stack(1, 5, drop_x, bus.centre_y())?;
        drops.push((drop_x, bus.centre_y()));
    }

    // Place the units in one row over their switches, and join each bit's plates
    let row_y = snap_up(bus_y + BUS + TAB_LENGTH - plate.y0);
    let mut plates_right = 0;
    let mut band_left = None;
    for ((bit, (x, width, _)), (drop_x, drop_y)) in bits.iter().zip(&switches).zip(&drops) {
        let group = plate.width() * bit.units.len() as Nm;
        let left = snap_down(x + (width - group) / 2 - plate.x0);
        for index in 0..bit.units.len() as Nm {
            canvas.place(&unit.name, Transform::new(left + index * plate.width(), row_y, false)?);
        }
        let plates = Rect::new(left + plate.x0, row_y + plate.y0, left + plate.x0 + group, row_y + plate.y1)?;
        canvas.metal(5, plates)?;
        let tab_x = (*drop_x).clamp(plates.x0 + TAB / 2, plates.x1 - TAB / 2);
        canvas.metal(5, Rect::new(tab_x - TAB / 2, drop_y - rules::VIA_PAD / 2, tab_x + TAB / 2, plates.y0)?)?;
        canvas.metal(5, Rect::new(tab_x.min(*drop_x) - TAB / 2, drop_y - rules::VIA_PAD / 2, tab_x.max(*drop_x) + TAB / 2, drop_y + rules::VIA_PAD / 2)?)?;
        plates_right = plates.x1;
        band_left.get_or_insert(left + upper.x0);
    }

    // Join the top plates in TopMetal1 and bring them down to a Metal5 pad on the right
    let via_pad = rules::TOP_VIA1_SIZE + 2 * rules::TOP_METAL1_OVER_TOP_VIA1;
    let out_x = snap_up(plates_right + PLATE_SPACE + via_pad / 2);
    let low = row_y + upper.y0;
    let band_left = band_left.ok_or_else(|| anyhow!("a cap bank needs bits"))?;
    let band = Rect::new(band_left, low, out_x + via_pad / 2, low + rules::TOP_METAL1_WIDTH.max(upper.height()))?;
    canvas.rect(rules::TOP_METAL1, band);
    let out_y = band.centre_y();
    canvas.rect(rules::TOP_VIA1, Rect::centred(out_x, out_y, rules::TOP_VIA1_SIZE, rules::TOP_VIA1_SIZE)?);
    let landing = Rect::centred(out_x, out_y, via_pad, via_pad)?;
    canvas.metal(5, landing)?;
    spots.insert(top, (5, landing));

    // Draw the vss rail with its substrate tie and drop the sources to it
    let outline = canvas.bbox(views)?;
    let (left_edge, right_edge) = (outline.x0 - TIE_INSET, outline.x1 + TIE_INSET);
    let ground = Rect::new(left_edge, 0, right_edge, RAIL)?;
    canvas.metal(1, ground)?;
    mos::tie(&mut canvas, Rect::new(left_edge + TIE_INSET, RAIL / 2 - TIE / 2, right_edge - TIE_INSET, RAIL / 2 + TIE / 2)?, true)?;
    for (_, _, placed) in &switches {
        for source in &placed.sources {
            canvas.rect(metal1, Rect::new(source.x0, RAIL / 2, source.x1, source.y1)?);
        }
    }
    spots.insert(bits[0].switch.nets[2].clone(), (1, ground));

    // Lift each gate to a Metal2 stub
    for (bit, (_, _, placed)) in bits.iter().zip(&switches) {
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

    fn bank() -> Cell {
        let mut cell = Cell::new("cap_bank", &["out", "g0", "g1", "g2", "g3", "vss"]);
        for bit in (0..4).rev() {
            for unit in 0..1 << bit {
                let node = format!("s{bit}");
                cell.add(&format!("XC{bit}_{unit}"), Device::Cap(Cmim::new(2_000, 2_000).unwrap()), &["out", &node]).unwrap();
            }
            let fingers = 1u32 << bit;
            let switch = Device::Mos(Mos::hv_nmos(1_000 * fingers as i64, 450, fingers).unwrap());
            cell.add(&format!("XM{bit}"), switch, &[&format!("s{bit}"), &format!("g{bit}"), "vss", "vss"]).unwrap();
        }
        cell
    }

    #[test]
    fn bits_are_found_smallest_first() {
        let cell = bank();
        let (bits, top) = bits(&cell).unwrap();
        assert_eq!(top, "out");
        let found: Vec<(&str, usize)> = bits.iter().map(|bit| (bit.switch.name.as_str(), bit.units.len())).collect();
        println!("bits: {found:?}");
        assert_eq!(found, [("XM0", 1), ("XM1", 2), ("XM2", 4), ("XM3", 8)]);
    }

    #[test]
    fn stray_unit_fails() {
        let mut cell = bank();
        cell.add("XC9", Device::Cap(Cmim::new(2_000, 2_000).unwrap()), &["out", "s9"]).unwrap();
        assert!(bits(&cell).unwrap_err().to_string().contains("sit on no switch"));
        let mut cell = bank();
        cell.instances[0].nets[0] = "other".into();
        assert!(bits(&cell).unwrap_err().to_string().contains("not a unit on"));
    }
}
