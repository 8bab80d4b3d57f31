// Charge pump CP1

use crate::circuit::Cell;
use crate::devices::{limits, nanometres, Device, Mos, Rppd};
use crate::spec::Spec;
use anyhow::Result;

/// Ports of the cell, in the order of its subcircuit.
pub const PORTS: [&str; 6] = ["up", "dn", "vint", "cpout", "vdd", "vss"];

/// CP1: UP and DN copies of an rppd reference, each steered between cpout and a dump, and an ungated trim that sinks more from cpout as vint falls.
pub fn cp1(spec: &Spec) -> Result<Cell> {
    let intent = &spec.cp1;
    let nmos = |width_um: f64, length_um: f64, fingers: u32| -> Result<Device> { Ok(Device::Mos(Mos::lv_nmos(nanometres(width_um), nanometres(length_um), fingers)?)) };
    let pmos = |width_um: f64, length_um: f64, fingers: u32| -> Result<Device> { Ok(Device::Mos(Mos::lv_pmos(nanometres(width_um), nanometres(length_um), fingers)?)) };
    let rppd = |width_um: f64, length_um: f64| -> Result<Device> { Ok(Device::Res(Rppd::new(nanometres(width_um), nanometres(length_um))?)) };
    let shortest = |width_um: f64, is_pmos: bool| -> Result<Device> {
        let (length_um, fingers) = (limits::LV_L_MIN_NM as f64 / 1000.0, (width_um / 10.0).ceil() as u32);
        if is_pmos { pmos(width_um, length_um, fingers) } else { nmos(width_um, length_um, fingers) }
    };
    let mut cell = Cell::new("cp1", &PORTS);

    // Set the reference
    let copy = nmos(intent.reference_width_um, intent.source_length_um, intent.reference_fingers)?;
    let ratio = intent.source_width_um / intent.reference_width_um;
    cell.add("XR0", rppd(intent.reference_resistor_width_um, intent.reference_resistor_length_um)?, &["vdd", "vbn", "vss"])?;
    cell.add("XMR", copy, &["vbn", "vbn", "vss", "vss"])?;

    // Turn a copy round into the PMOS bias through replicas of both switches
    // The replicas carry an eighth of the current in an eighth of the width, so the copy and the PMOS diode see about the drains of the output sources.
    cell.add("XMP", copy, &["pn", "vbn", "vss", "vss"])?;
    cell.add("XRN", shortest(intent.replica_nmos_width_um, false)?, &["vbp", "vdd", "pn", "vss"])?;
    cell.add("XRP", shortest(intent.replica_pmos_width_um, true)?, &["vbp", "vss", "pr", "vdd"])?;
    cell.add("XPR", pmos(intent.up_source_width_um / ratio, intent.up_source_length_um, (intent.up_source_fingers as f64 / ratio).ceil() as u32)?, &["pr", "vbp", "vdd", "vdd"])?;

    // Hold both bias lines against the kick of the source drains
    cell.add("XCN", nmos(intent.bias_cap_width_um, intent.bias_cap_length_um, intent.bias_cap_fingers)?, &["vss", "vbn", "vss", "vss"])?;
    cell.add("XCP", pmos(intent.bias_cap_width_um, intent.bias_cap_length_um, intent.bias_cap_fingers)?, &["vdd", "vbp", "vdd", "vdd"])?;

    // Steer DN between cpout and vdd
    // A pass gate held on drives the switch and an inverter drives the dump, so both edges see one stage. The dump holds xd near its level in a pulse, so a pulse's charge grows by I for each ps.
    cell.add("XMD", nmos(intent.source_width_um, intent.source_length_um, intent.source_fingers)?, &["xd", "vbn", "vss", "vss"])?;
    cell.add("XSD", shortest(intent.dn_switch_width_um, false)?, &["cpout", "dng", "xd", "vss"])?;
    cell.add("XTN", shortest(intent.dn_pass_width_um, false)?, &["dng", "vdd", "dn", "vss"])?;
    cell.add("XTP", shortest(intent.dn_pass_width_um, true)?, &["dng", "vss", "dn", "vdd"])?;
    cell.add("XJP", shortest(intent.dn_inverter_pmos_width_um, true)?, &["dnb", "dn", "vdd", "vdd"])?;
    cell.add("XJN", shortest(intent.dn_inverter_nmos_width_um, false)?, &["dnb", "dn", "vss", "vss"])?;
    cell.add("XDD", shortest(intent.dn_dump_width_um, false)?, &["vdd", "dnb", "xd", "vss"])?;

    // Steer UP between cpout and vss
    cell.add("XPU", pmos(intent.up_source_width_um, intent.up_source_length_um, intent.up_source_fingers)?, &["xu", "vbp", "vdd", "vdd"])?;
    cell.add("XSU", shortest(intent.up_switch_width_um, true)?, &["cpout", "upb", "xu", "vdd"])?;
    cell.add("XIP", shortest(intent.up_inverter_pmos_width_um, true)?, &["upb", "up", "vdd", "vdd"])?;
    cell.add("XIN", shortest(intent.up_inverter_nmos_width_um, false)?, &["upb", "up", "vss", "vss"])?;
    cell.add("XUN", shortest(intent.up_pass_width_um, false)?, &["upd", "vdd", "up", "vss"])?;
    cell.add("XUP", shortest(intent.up_pass_width_um, true)?, &["upd", "vss", "up", "vdd"])?;
    cell.add("XDU", shortest(intent.up_dump_width_um, true)?, &["vss", "upd", "xu", "vdd"])?;

    // Balance the trim against a standing source on the divider tap
    let trim = pmos(intent.trim_width_um, intent.trim_length_um, intent.trim_fingers)?;
    let sink = nmos(intent.trim_sink_width_um, intent.trim_sink_length_um, intent.trim_sink_fingers)?;
    cell.add("XR1", rppd(intent.divider_width_um, intent.divider_top_length_um)?, &["vdd", "vref", "vss"])?;
    cell.add("XR2", rppd(intent.divider_width_um, intent.divider_bottom_length_um)?, &["vref", "vss", "vss"])?;
    cell.add("XPB", trim, &["cpout", "vref", "vdd", "vdd"])?;
    cell.add("XPT", trim, &["nt", "vint", "vdd", "vdd"])?;
    cell.add("XNT", sink, &["nt", "nt", "vss", "vss"])?;
    cell.add("XNK", sink, &["cpout", "nt", "vss", "vss"])?;
    cell.check_wiring()?;
    Ok(cell)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::devices::MosKind;
    use std::path::Path;

    fn spec() -> Spec {
        crate::spec::load(Path::new(concat!(env!("CARGO_MANIFEST_DIR"), "/specs/fd.toml"))).unwrap()
    }

    fn device(cell: &Cell, name: &str) -> Device {
        cell.instance(name).unwrap_or_else(|| panic!("no {name}")).device
    }

    #[test]
    fn holds_only_lv_devices_and_rppd() {
        let cell = cp1(&spec()).unwrap();
        assert_eq!(cell.ports, PORTS);
        assert_eq!(cell.instances.len(), 28);
        for instance in &cell.instances {
            match instance.device {
                Device::Mos(mos) => assert!(matches!(mos.kind(), MosKind::LvNmos | MosKind::LvPmos), "{}", instance.name),
                Device::Res(_) => assert!(["XR0", "XR1", "XR2"].contains(&instance.name.as_str()), "{}", instance.name),
                _ => panic!("{} is neither an lv MOSFET nor an rppd", instance.name),
            }
        }
    }

    #[test]
    fn both_currents_are_switched_at_cpout() {
        let cell = cp1(&spec()).unwrap();
        assert_eq!(cell.instance("XSD").unwrap().nets, ["cpout", "dng", "xd", "vss"]);
        assert_eq!(cell.instance("XSU").unwrap().nets, ["cpout", "upb", "xu", "vdd"]);
        assert_eq!(cell.instance("XIN").unwrap().nets, ["upb", "up", "vss", "vss"]);
        assert_eq!(cell.instance("XTN").unwrap().nets, ["dng", "vdd", "dn", "vss"]);
        let Device::Mos(switch) = device(&cell, "XSU") else { panic!("XSU is no MOSFET") };
        assert_eq!((switch.kind(), switch.length_nm()), (MosKind::LvPmos, limits::LV_L_MIN_NM));

        // Check that the sources copy the reference at its length, eight times over
        let Device::Mos(reference) = device(&cell, "XMR") else { panic!("XMR is no MOSFET") };
        let Device::Mos(source) = device(&cell, "XMD") else { panic!("XMD is no MOSFET") };
        assert_eq!(source.length_nm(), reference.length_nm());
        assert_eq!(source.width_nm(), 8 * reference.width_nm());
        let Device::Mos(diode) = device(&cell, "XPR") else { panic!("XPR is no MOSFET") };
        let Device::Mos(source) = device(&cell, "XPU") else { panic!("XPU is no MOSFET") };
        assert_eq!(source.width_nm(), 8 * diode.width_nm());
    }

    #[test]
    fn trim_sinks_more_as_vint_falls() {
        let cell = cp1(&spec()).unwrap();
        assert_eq!(cell.instance("XPT").unwrap().nets, ["nt", "vint", "vdd", "vdd"]);
        assert_eq!(cell.instance("XNT").unwrap().nets, ["nt", "nt", "vss", "vss"]);
        assert_eq!(cell.instance("XNK").unwrap().nets, ["cpout", "nt", "vss", "vss"]);
        assert_eq!(cell.instance("XPB").unwrap().nets, ["cpout", "vref", "vdd", "vdd"]);
        assert_eq!(device(&cell, "XPT"), device(&cell, "XPB"));
        let Device::Res(top) = device(&cell, "XR1") else { panic!("XR1 is no rppd") };
        let Device::Res(bottom) = device(&cell, "XR2") else { panic!("XR2 is no rppd") };
        let tap = bottom.length_nm() as f64 / (top.length_nm() + bottom.length_nm()) as f64;
        println!("divider tap at {tap:.3} of vdd");
        assert!(tap > 0.25 && tap < 0.45, "{tap}");
    }

    #[test]
    fn illegal_size_fails() {
        let mut intent = spec();
        intent.cp1.dn_switch_width_um = 0.1;
        assert!(cp1(&intent).unwrap_err().to_string().contains("sg13_lv_nmos"));
        let mut intent = spec();
        intent.cp1.divider_width_um = 0.4;
        assert!(cp1(&intent).unwrap_err().to_string().contains("rppd"));
    }

    #[test]
    fn bench_shifts_every_device() {
        let bench = std::fs::read_to_string(concat!(env!("CARGO_MANIFEST_DIR"), "/benches/cp1.sp")).unwrap();
        let shifted: Vec<&str> = bench.lines().filter_map(|line| line.trim_start().strip_prefix("foreach device ")).flat_map(str::split_whitespace).collect();
        let cell = cp1(&spec()).unwrap();
        for instance in &cell.instances {
            assert_eq!(shifted.iter().filter(|name| **name == instance.name.to_lowercase()).count(), 1, "{} is shifted once in the mismatch runs", instance.name);
        }
        assert_eq!(shifted.len(), cell.instances.len());
        assert!(bench.contains("Xdut up dn vint cpout vdd vss cp1\n"));
    }
}
