// The DLL's charge pump

use crate::circuit::{inverter, Cell};
use crate::devices::{limits, nanometres, Device, Mos, MosKind, Rppd};
use crate::spec::Cp2Intent;
use anyhow::{bail, Context, Result};

/// Ports of the cell, in order.
pub const PORTS: [&str; 6] = ["up", "dn", "en", "vctrl", "vdd", "vss"];

fn lv(kind: MosKind, width_um: f64, length_um: f64, fingers: u32) -> Result<Device> {
    Ok(Device::Mos(Mos::new(kind, nanometres(width_um), nanometres(length_um), fingers)?))
}

fn short(kind: MosKind, width_um: f64) -> Result<Device> {
    Ok(Device::Mos(Mos::new(kind, nanometres(width_um), limits::LV_L_MIN_NM, 1)?))
}

/// A count of source fingers split by the replica divider, which must leave whole fingers.
fn replica_fingers(name: &str, fingers: u32, divider: u32) -> Result<u32> {
    if fingers % divider != 0 {
        bail!("cp2.{name} = {fingers} does not split into {divider} equal replica parts");
    }
    Ok(fingers / divider)
}

/// The pump: replica-servoed UP and DN sources steered by pass gates between vctrl and a dump node held at vctrl.
///
/// The UP source mirrors a reference from vdd through an rppd. The DN source is the same reference plus a trim
/// that the servo sets, so the UP and DN replicas, joined at the dump node, meet exactly at vctrl. While no pulse
/// runs both sources flow into the dump node, so their drains never move and no charge is shared with vctrl.
pub fn cp2(intent: &Cp2Intent) -> Result<Cell> {
    let (p, n) = (MosKind::LvPmos, MosKind::LvNmos);
    let divider = intent.replica_divider;
    let mut cell = Cell::new("cp2", &PORTS);

    // Reference: rppd from vdd into an NMOS diode, mirrored into the PMOS diode that sets the UP gate
    let source = |kind: MosKind, fingers: u32| -> Result<Device> {
        let finger = if kind == p { intent.pmos_finger_um } else { intent.nmos_finger_um };
        lv(kind, finger * fingers as f64, intent.source_length_um, fingers)
    };
    let reference = Rppd::bent(nanometres(intent.reference_width_um), nanometres(intent.reference_length_um), intent.reference_bends, limits::RPPD_SPACE_MIN_NM)?;
    cell.add("XR1", Device::Res(reference), &["vdd", "vr", "vss"])?;
    cell.add("XNR", source(n, intent.reference_fingers)?, &["vr", "vr", "vss", "vss"])?;
    cell.add("XNB", source(n, intent.reference_fingers)?, &["vbp", "vr", "vss", "vss"])?;
    cell.add("XPB", source(p, intent.reference_fingers)?, &["vbp", "vbp", "vdd", "vdd"])?;

    // Main sources: UP from the reference, DN from the reference and the servo's trim
    cell.add("XPU", source(p, intent.up_fingers)?, &["pu", "vbp", "vdd", "vdd"])?;
    cell.add("XNF", source(n, intent.dn_fixed_fingers)?, &["nd", "vr", "vss", "vss"])?;
    cell.add("XNT", source(n, intent.dn_trim_fingers)?, &["nd", "vt", "vss", "vss"])?;

    // Steer each source through a pass gate to vctrl while its pulse runs and to the dump node otherwise
    let fingers = intent.pass_fingers;
    let pass = |kind: MosKind, width_um: f64, count: u32| lv(kind, width_um * count as f64 / fingers as f64, 0.13, count);
    for (side, drain, on, off, nmos_um, pmos_um) in [
        ("U", "pu", "upx", "upy", intent.up_pass_nmos_um, intent.up_pass_pmos_um),
        ("D", "nd", "dnx", "dny", intent.dn_pass_nmos_um, intent.dn_pass_pmos_um),
    ] {
        cell.add(&format!("XS{side}N1"), pass(n, nmos_um, fingers)?, &[drain, on, "vctrl", "vss"])?;
        cell.add(&format!("XS{side}P1"), pass(p, pmos_um, fingers)?, &[drain, off, "vctrl", "vdd"])?;
        cell.add(&format!("XS{side}N2"), pass(n, nmos_um, fingers)?, &[drain, off, "vx", "vss"])?;
        cell.add(&format!("XS{side}P2"), pass(p, pmos_um, fingers)?, &[drain, on, "vx", "vdd"])?;
    }

    // Replica: a part of each source through pass gates that stay on, joined at the dump node
    if fingers % divider != 0 {
        bail!("cp2.pass_fingers = {fingers} does not split into {divider} equal replica parts");
    }
    let part = fingers / divider;
    cell.add("XPR", source(p, replica_fingers("up_fingers", intent.up_fingers, divider)?)?, &["pr", "vbp", "vdd", "vdd"])?;
    cell.add("XRUN", pass(n, intent.up_pass_nmos_um, part)?, &["pr", "vdd", "vx", "vss"])?;
    cell.add("XRUP", pass(p, intent.up_pass_pmos_um, part)?, &["pr", "vss", "vx", "vdd"])?;
    cell.add("XRDN", pass(n, intent.dn_pass_nmos_um, part)?, &["nr", "vdd", "vx", "vss"])?;
    cell.add("XRDP", pass(p, intent.dn_pass_pmos_um, part)?, &["nr", "vss", "vx", "vdd"])?;
    cell.add("XNRF", source(n, replica_fingers("dn_fixed_fingers", intent.dn_fixed_fingers, divider)?)?, &["nr", "vr", "vss", "vss"])?;
    cell.add("XNRT", source(n, replica_fingers("dn_trim_fingers", intent.dn_trim_fingers, divider)?)?, &["nr", "vt", "vss", "vss"])?;

    // Servo: an NMOS and a PMOS pair, each folded into the NMOS mirror whose output is the trim gate
    // The dump node drives the pairs' positive side, so a high dump node raises the DN trim.
    let length = intent.servo_length_um;
    let amp = |kind: MosKind, width_um: f64| lv(kind, width_um, length, 1);
    cell.add("XMN1", amp(n, intent.servo_nmos_um)?, &["sa", "vx", "sn", "vss"])?;
    cell.add("XMN2", amp(n, intent.servo_nmos_um)?, &["sb", "vctrl", "sn", "vss"])?;
    cell.add("XMNT", lv(n, intent.servo_tail_um, intent.source_length_um, 1)?, &["sn", "vr", "vss", "vss"])?;
    cell.add("XMP1", amp(p, intent.servo_fold_um)?, &["sa", "sa", "vdd", "vdd"])?;
    cell.add("XMP2", amp(p, intent.servo_fold_um)?, &["sb", "sb", "vdd", "vdd"])?;
    cell.add("XMP5", amp(p, intent.servo_fold_um)?, &["vt", "sa", "vdd", "vdd"])?;
    cell.add("XMP6", amp(p, intent.servo_fold_um)?, &["se", "sb", "vdd", "vdd"])?;
    cell.add("XMP3", amp(p, intent.servo_pmos_um)?, &["se", "vx", "sp", "vdd"])?;
    cell.add("XMP4", amp(p, intent.servo_pmos_um)?, &["vt", "vctrl", "sp", "vdd"])?;
    cell.add("XMPT", lv(p, intent.servo_tail_um * intent.pmos_finger_um / intent.nmos_finger_um, intent.source_length_um, 1)?, &["sp", "vbp", "vdd", "vdd"])?;
    cell.add("XMN7", amp(n, intent.servo_mirror_um)?, &["se", "se", "vss", "vss"])?;
    cell.add("XMN8", amp(n, intent.servo_mirror_um)?, &["vt", "se", "vss", "vss"])?;

    // Hold the trim gate and the dump node with MOS capacitors
    cell.add("XCT", lv(p, intent.trim_cap_width_um, intent.trim_cap_length_um, 1)?, &["vdd", "vt", "vdd", "vdd"])?;
    cell.add("XCXN", lv(n, intent.dump_cap_width_um, intent.dump_cap_length_um, 1)?, &["vss", "vx", "vss", "vss"])?;
    cell.add("XCXP", lv(p, intent.dump_cap_width_um, intent.dump_cap_length_um, 1)?, &["vdd", "vx", "vdd", "vdd"])?;

    // Add to the DN drain node until it matches the UP drain, so both move alike between the pass gates' edges
    cell.add("XCD", lv(p, intent.dn_cap_width_um, intent.dn_cap_length_um, 1)?, &["vdd", "nd", "vdd", "vdd"])?;

    // Drive each pass-gate pair from its pulse: a NAND with en, a split into both senses, then equal inverter chains
    // The split is an inverter beside a pass gate, so both senses leave it together, and a weak latch holds them
    // aligned after the first inverter. Both sides are the same circuit, so UP and DN switch at the same time.
    let chain = |last_nmos_um: f64| [(intent.buffer_pmos_um, intent.buffer_nmos_um), (intent.driver_pmos_um, intent.driver_nmos_um), (intent.final_pmos_um, last_nmos_um)];
    for (side, input, prefix) in [("U", "up", "up"), ("D", "dn", "dn")] {
        let node = |name: &str| format!("{prefix}{name}");
        cell.add(&format!("XPA{side}"), short(p, intent.gate_pmos_um)?, &[&node("g"), input, "vdd", "vdd"])?;
        cell.add(&format!("XPE{side}"), short(p, intent.gate_pmos_um)?, &[&node("g"), "en", "vdd", "vdd"])?;
        cell.add(&format!("XNA{side}"), short(n, intent.gate_nmos_um)?, &[&node("g"), input, &node("e"), "vss"])?;
        cell.add(&format!("XNE{side}"), short(n, intent.gate_nmos_um)?, &[&node("e"), "en", "vss", "vss"])?;
        cell.add(&format!("XPI{side}"), short(p, intent.split_pmos_um)?, &[&node("a1"), &node("g"), "vdd", "vdd"])?;
        cell.add(&format!("XNI{side}"), short(n, intent.split_nmos_um)?, &[&node("a1"), &node("g"), "vss", "vss"])?;
        cell.add(&format!("XPT{side}"), short(p, intent.split_pmos_um)?, &[&node("b1"), "vss", &node("g"), "vdd"])?;
        cell.add(&format!("XNT{side}"), short(n, intent.split_nmos_um)?, &[&node("b1"), "vdd", &node("g"), "vss"])?;
        // The branch that starts at the inverter ends inverted (the off signal y), the other one in phase (the on signal x)
        for (branch, end, last_nmos_um) in [("a", "y", intent.final_off_nmos_um), ("b", "x", intent.final_on_nmos_um)] {
            let stages = chain(last_nmos_um);
            for (index, (pmos_um, nmos_um)) in stages.iter().enumerate() {
                let from = node(&format!("{branch}{}", index + 1));
                let to = if index + 1 == stages.len() { node(end) } else { node(&format!("{branch}{}", index + 2)) };
                let count = ((nanometres(*pmos_um) + limits::LV_W_MAX_NM - 1) / limits::LV_W_MAX_NM) as u32;
                let label = format!("{}{}{side}", branch.to_uppercase(), index + 2);
                inverter(&mut cell, &label, &from, &to, lv(p, *pmos_um, 0.13, count)?, lv(n, *nmos_um, 0.13, count)?)?;
            }
        }
        cell.add(&format!("XLPA{side}"), short(p, intent.latch_pmos_um)?, &[&node("b2"), &node("a2"), "vdd", "vdd"])?;
        cell.add(&format!("XLNA{side}"), short(n, intent.latch_nmos_um)?, &[&node("b2"), &node("a2"), "vss", "vss"])?;
        cell.add(&format!("XLPB{side}"), short(p, intent.latch_pmos_um)?, &[&node("a2"), &node("b2"), "vdd", "vdd"])?;
        cell.add(&format!("XLNB{side}"), short(n, intent.latch_nmos_um)?, &[&node("a2"), &node("b2"), "vss", "vss"])?;
    }

    // Preset: an rppd divider at vdd/2, passed to vctrl while en is low
    let divider_half = Rppd::bent(nanometres(intent.preset_width_um), nanometres(intent.preset_length_um), intent.preset_bends, limits::RPPD_SPACE_MIN_NM)?;
    cell.add("XPEN", short(p, 1.0)?, &["enb", "en", "vdd", "vdd"])?;
    cell.add("XNEN", short(n, 0.5)?, &["enb", "en", "vss", "vss"])?;
    cell.add("XRH1", Device::Res(divider_half), &["vdd", "vh", "vss"])?;
    cell.add("XRH2", Device::Res(divider_half), &["vh", "vss", "vss"])?;
    cell.add("XPP", short(p, intent.preset_pmos_um)?, &["vctrl", "en", "vh", "vdd"])?;
    cell.add("XNP", short(n, intent.preset_nmos_um)?, &["vctrl", "enb", "vh", "vss"])?;
    cell.check_wiring().context("cp2")?;
    Ok(cell)
}

#[cfg(test)]
mod tests {
    use super::*;
    use std::path::Path;

    fn intent() -> Cp2Intent {
        crate::spec::load(Path::new(concat!(env!("CARGO_MANIFEST_DIR"), "/specs/fd.toml"))).unwrap().cp2
    }

    fn mos(cell: &Cell, name: &str) -> Mos {
        match cell.instance(name).unwrap_or_else(|| panic!("no {name}")).device {
            Device::Mos(mos) => mos,
            _ => panic!("{name} is no MOSFET"),
        }
    }

    #[test]
    fn every_device_is_lv_or_rppd() {
        let cell = cp2(&intent()).unwrap();
        assert_eq!(cell.ports, PORTS);
        assert!(cell.subcells.is_empty());
        let mut resistors = 0;
        for instance in &cell.instances {
            match instance.device {
                Device::Mos(mos) => assert!(matches!(mos.kind(), MosKind::LvNmos | MosKind::LvPmos), "{}", instance.name),
                Device::Res(_) => resistors += 1,
                other => panic!("{} is a {}", instance.name, other.model()),
            }
        }
        println!("cp2 holds {} devices, {resistors} of them rppd", cell.instances.len());
        assert_eq!(resistors, 3);
    }

    #[test]
    fn replica_is_an_exact_part_of_the_sources() {
        let intent = intent();
        let cell = cp2(&intent).unwrap();
        let divider = intent.replica_divider as i64;
        for (main, replica) in [("XPU", "XPR"), ("XNF", "XNRF"), ("XNT", "XNRT"), ("XSUN1", "XRUN"), ("XSUP1", "XRUP"), ("XSDN1", "XRDN"), ("XSDP1", "XRDP")] {
            let (main, replica) = (mos(&cell, main), mos(&cell, replica));
            assert_eq!(main.width_nm(), replica.width_nm() * divider);
            assert_eq!(main.fingers() as i64, replica.fingers() as i64 * divider);
            assert_eq!((main.length_nm(), main.kind()), (replica.length_nm(), replica.kind()));
        }

        // Check that the replica's pass gates stay on and meet the dump node
        assert_eq!(cell.instance("XRUN").unwrap().nets, ["pr", "vdd", "vx", "vss"]);
        assert_eq!(cell.instance("XRDP").unwrap().nets, ["nr", "vss", "vx", "vdd"]);
    }

    #[test]
    fn pass_gates_steer_between_vctrl_and_the_dump_node() {
        let cell = cp2(&intent()).unwrap();
        assert_eq!(cell.instance("XSUN1").unwrap().nets, ["pu", "upx", "vctrl", "vss"]);
        assert_eq!(cell.instance("XSUP1").unwrap().nets, ["pu", "upy", "vctrl", "vdd"]);
        assert_eq!(cell.instance("XSUN2").unwrap().nets, ["pu", "upy", "vx", "vss"]);
        assert_eq!(cell.instance("XSDN1").unwrap().nets, ["nd", "dnx", "vctrl", "vss"]);
        assert_eq!(cell.instance("XSDP2").unwrap().nets, ["nd", "dnx", "vx", "vdd"]);

        // The on signal leaves the pass-gate branch after three inverters, so it carries the pulse in phase
        assert_eq!(cell.instance("XPTU").unwrap().nets, ["upb1", "vss", "upg", "vdd"]);
        assert_eq!(cell.instance("XPB4U").unwrap().nets, ["upx", "upb3", "vdd", "vdd"]);
        assert_eq!(cell.instance("XNA4D").unwrap().nets, ["dny", "dna3", "vss", "vss"]);
    }

    #[test]
    fn up_and_dn_drivers_are_the_same_circuit() {
        let cell = cp2(&intent()).unwrap();
        let driver = |side: char| {
            let mut found: Vec<(String, Device, Vec<String>)> = cell
                .instances
                .iter()
                .filter(|instance| instance.name.len() > 3 && instance.name.ends_with(side) && !instance.name.starts_with("XS"))
                .map(|instance| {
                    let nets = instance.nets.iter().map(|net| net.replacen(if side == 'U' { "up" } else { "dn" }, "in", 1)).collect();
                    (instance.name[..instance.name.len() - 1].to_string(), instance.device, nets)
                })
                .collect();
            found.sort_by(|a, b| a.0.cmp(&b.0));
            found
        };
        let (up, dn) = (driver('U'), driver('D'));
        println!("each driver holds {} devices", up.len());
        assert_eq!(up.len(), 24);
        assert_eq!(up, dn);
    }

    #[test]
    fn servo_raises_the_trim_when_the_dump_node_is_high() {
        let cell = cp2(&intent()).unwrap();

        // The NMOS pair's dump-node side is mirrored straight onto the trim gate, the PMOS pair's vctrl side drives it
        assert_eq!(cell.instance("XMN1").unwrap().nets[..2], ["sa".to_string(), "vx".to_string()]);
        assert_eq!(cell.instance("XMP5").unwrap().nets, ["vt", "sa", "vdd", "vdd"]);
        assert_eq!(cell.instance("XMP4").unwrap().nets[..2], ["vt".to_string(), "vctrl".to_string()]);
        assert_eq!(cell.instance("XMN8").unwrap().nets, ["vt", "se", "vss", "vss"]);
        assert_eq!(cell.instance("XNT").unwrap().nets, ["nd", "vt", "vss", "vss"]);
    }

    #[test]
    fn uneven_replica_fails() {
        let mut broken = intent();
        broken.up_fingers = 18;
        assert!(cp2(&broken).unwrap_err().to_string().contains("cp2.up_fingers"));
        let mut broken = intent();
        broken.pass_fingers = 7;
        assert!(cp2(&broken).unwrap_err().to_string().contains("cp2.pass_fingers"));
        let mut broken = intent();
        broken.pmos_finger_um = 0.12;
        assert!(cp2(&broken).is_err());
    }
}
