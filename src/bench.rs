// Testbench rendering

use crate::design::Design;
use crate::devices::{Device, MosKind};
use crate::staging::Staging;
use anyhow::{anyhow, bail, Context, Result};
use std::collections::BTreeMap;
use std::path::Path;

/// The line of a template that levsize replaces with the V_CE probes of every npn13G2 under one instance.
pub const VCE_MARKER: &str = "* levsize: vce_now";

/// The line that levsize replaces with the gate probes of every sg13_hv device under one instance.
pub const HV_GATE_MARKER: &str = "* levsize: hv_gate_now";

/// The line that levsize replaces with the probes of the largest voltage across any two terminals of every sg13_lv device.
pub const LV_MARKER: &str = "* levsize: lv_over_now";

/// Largest |V_GS| or |V_GD| that the SG13G2 Process Specification (sections 2.4 and 2.5) rates an sg13_hv gate for.
pub const HV_GATE_MAX_V: f64 = 3.3;

/// One device with the node of each terminal as the bench sees it, in the kit's terminal order.
#[derive(Debug, Clone, PartialEq)]
pub struct DeviceNodes {
    pub path: String,
    pub nodes: Vec<String>,
}

/// One npn13G2 with its collector and emitter nodes as the bench sees them.
#[derive(Debug, Clone, PartialEq)]
pub struct NpnNodes {
    pub path: String,
    pub collector: String,
    pub emitter: String,
}

/// One sg13_hv MOSFET with its drain, gate and source nodes as the bench sees them.
#[derive(Debug, Clone, PartialEq)]
pub struct HvNodes {
    pub path: String,
    pub drain: String,
    pub gate: String,
    pub source: String,
}

/// Walk a cell placed as `instance` with `nets` on its ports and list every device below it that `wanted` picks.
pub fn device_nodes(design: &Design, cell: &str, instance: &str, nets: &[String], wanted: &dyn Fn(&Device) -> bool) -> Result<Vec<DeviceNodes>> {
    let found = design.cell(cell).ok_or_else(|| anyhow!("the design holds no cell {cell}"))?;
    if found.ports.len() != nets.len() {
        bail!("{instance} ({cell}) has {} ports but {} nets", found.ports.len(), nets.len());
    }
    let outside: BTreeMap<&str, &str> = found.ports.iter().map(String::as_str).zip(nets.iter().map(String::as_str)).collect();
    let node = |net: &str| -> String {
        match outside.get(net) {
            Some(outer) => outer.to_lowercase(),
            None => format!("{instance}.{net}").to_lowercase(),
        }
    };

    let mut listed = Vec::new();
    for device in &found.instances {
        if wanted(&device.device) {
            listed.push(DeviceNodes { path: format!("{instance}.{}", device.name).to_lowercase(), nodes: device.nets.iter().map(|net| node(net)).collect() });
        }
    }
    for subcell in &found.subcells {
        let inner: Vec<String> = subcell.nets.iter().map(|net| node(net)).collect();
        listed.extend(device_nodes(design, &subcell.cell, &format!("{instance}.{}", subcell.name).to_lowercase(), &inner, wanted)?);
    }
    Ok(listed)
}

/// Every npn13G2 below an instance.
pub fn npn_nodes(design: &Design, cell: &str, instance: &str, nets: &[String]) -> Result<Vec<NpnNodes>> {
    let found = device_nodes(design, cell, instance, nets, &|device| matches!(device, Device::Npn(_)))?;
    Ok(found.into_iter().map(|device| NpnNodes { collector: device.nodes[0].clone(), emitter: device.nodes[2].clone(), path: device.path }).collect())
}

/// Every sg13_hv MOSFET below an instance.
pub fn hv_nodes(design: &Design, cell: &str, instance: &str, nets: &[String]) -> Result<Vec<HvNodes>> {
    let hv = |device: &Device| matches!(device, Device::Mos(mos) if matches!(mos.kind(), MosKind::HvNmos | MosKind::HvPmos));
    let found = device_nodes(design, cell, instance, nets, &hv)?;
    Ok(found.into_iter().map(|device| HvNodes { drain: device.nodes[0].clone(), gate: device.nodes[1].clone(), source: device.nodes[2].clone(), path: device.path }).collect())
}

/// The distinct node pairs across which some sg13_lv device below an instance holds a voltage, in a stable order.
pub fn lv_pairs(design: &Design, cell: &str, instance: &str, nets: &[String]) -> Result<Vec<(String, String)>> {
    let lv = |device: &Device| matches!(device, Device::Mos(mos) if matches!(mos.kind(), MosKind::LvNmos | MosKind::LvPmos));
    let mut pairs = std::collections::BTreeSet::new();
    for device in device_nodes(design, cell, instance, nets, &lv)? {
        for (index, first) in device.nodes.iter().enumerate() {
            for second in &device.nodes[index + 1..] {
                if first != second {
                    pairs.insert(if first < second { (first.clone(), second.clone()) } else { (second.clone(), first.clone()) });
                }
            }
        }
    }
    Ok(pairs.into_iter().collect())
}

/// A node's voltage in ngspice's control language, where ground has no vector.
fn voltage(node: &str) -> String {
    if node == "0" {
        "0".to_string()
    } else {
        format!("v({node})")
    }
}

/// Control lines that leave the largest V_CE of the listed devices over the current plot in `vce_now`.
pub fn vce_lines(devices: &[NpnNodes]) -> Result<String> {
    let (first, rest) = devices.split_first().ok_or_else(|| anyhow!("no npn13G2 to probe"))?;
    let mut text = format!("* V_CE of {} npn13G2, written by levsize\n", devices.len());
    text.push_str(&format!("let vce_now = vecmax({}-{})\n", voltage(&first.collector), voltage(&first.emitter)));
    for device in rest {
        text.push_str(&format!("let vce_next = vecmax({}-{})\n", voltage(&device.collector), voltage(&device.emitter)));
        text.push_str("if vce_next > vce_now\n  let vce_now = vce_next\nend\n");
    }
    Ok(text)
}

/// Control lines that leave the largest |V_GS| or |V_GD| of the listed devices over the current plot in `hv_gate_now`.
pub fn hv_gate_lines(devices: &[HvNodes]) -> Result<String> {
    if devices.is_empty() {
        bail!("no sg13_hv device to probe");
    }
    let mut text = format!("* |V_GS| and |V_GD| of {} sg13_hv devices, written by levsize\nlet hv_gate_now = 0\n", devices.len());
    for device in devices {
        for other in [&device.source, &device.drain] {
            text.push_str(&format!("let hv_gate_next = vecmax(abs({}-{}))\n", voltage(&device.gate), voltage(other)));
            text.push_str("if hv_gate_next > hv_gate_now\n  let hv_gate_now = hv_gate_next\nend\n");
        }
    }
    Ok(text)
}

/// Control lines that leave the largest voltage across any of the listed node pairs over the current plot in `lv_over_now`.
pub fn lv_lines(pairs: &[(String, String)]) -> Result<String> {
    if pairs.is_empty() {
        bail!("no sg13_lv device to probe");
    }
    let mut text = format!("* largest voltage across {} node pairs of sg13_lv devices, written by levsize\nlet lv_over_now = 0\n", pairs.len());
    for (first, second) in pairs {
        text.push_str(&format!("let lv_over_next = vecmax(abs({}-{}))\n", voltage(first), voltage(second)));
        text.push_str("if lv_over_next > lv_over_now\n  let lv_over_now = lv_over_next\nend\n");
    }
    Ok(text)
}

#[derive(Debug, Clone, Copy)]
enum Probe {
    Vce,
    HvGate,
    Lv,
}

/// Replace every probe marker of a template, such as `* levsize: vce_now xdut vcdl`, with its probes.
///
/// The marker names the bench's instance and its cell; the instance line of the template gives the nets.
pub fn render(template: &str, design: &Design) -> Result<String> {
    let mut out = String::new();
    for (index, line) in template.lines().enumerate() {
        let markers = [(VCE_MARKER, Probe::Vce), (HV_GATE_MARKER, Probe::HvGate), (LV_MARKER, Probe::Lv)];
        let Some((rest, probe)) = markers.iter().find_map(|(marker, probe)| line.strip_prefix(marker).map(|rest| (rest, *probe))) else {
            out.push_str(line);
            out.push('\n');
            continue;
        };
        let words: Vec<&str> = rest.split_whitespace().collect();
        let [instance, cell] = words[..] else { bail!("line {}: '{line}' must name an instance and its cell", index + 1) };
        let placed = template
            .lines()
            .find(|other| other.split_whitespace().next().is_some_and(|name| name.eq_ignore_ascii_case(instance)))
            .ok_or_else(|| anyhow!("line {}: the template places no {instance}", index + 1))?;
        let words: Vec<&str> = placed.split_whitespace().collect();
        if words.last() != Some(&cell) {
            bail!("line {}: {instance} is placed as '{placed}', not as a {cell}", index + 1);
        }
        let nets: Vec<String> = words[1..words.len() - 1].iter().map(|net| net.to_string()).collect();
        let instance = instance.to_lowercase();
        let lines = match probe {
            Probe::HvGate => hv_gate_lines(&hv_nodes(design, cell, &instance, &nets).with_context(|| format!("line {}", index + 1))?),
            Probe::Vce => vce_lines(&npn_nodes(design, cell, &instance, &nets).with_context(|| format!("line {}", index + 1))?),
            Probe::Lv => lv_lines(&lv_pairs(design, cell, &instance, &nets).with_context(|| format!("line {}", index + 1))?),
        };
        out.push_str(&lines.with_context(|| format!("line {}", index + 1))?);
    }
    Ok(out)
}

/// Render every template of `benches` into build/fd/benches.
pub fn emit(build: &Path, templates: &Path, design: &Design) -> Result<usize> {
    let staging = Staging::new(&build.join("benches"))?;
    let mut count = 0;
    let mut entries: Vec<_> = std::fs::read_dir(templates)
        .with_context(|| format!("{}: cannot be read", templates.display()))?
        .filter_map(|entry| entry.ok().map(|entry| entry.path()))
        .filter(|path| path.extension().is_some_and(|extension| extension == "sp"))
        .collect();
    entries.sort();
    for path in entries {
        let text = std::fs::read_to_string(&path).with_context(|| format!("{}: cannot be read", path.display()))?;
        let rendered = render(&text, design).with_context(|| format!("{}", path.display()))?;
        std::fs::write(staging.path().join(path.file_name().unwrap_or_default()), rendered)?;
        count += 1;
    }
    staging.commit()?;
    Ok(count)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::circuit::Cell;
    use crate::devices::{Mos, Npn13G2, Rppd};

    fn design() -> Design {
        let npn = Device::Npn(Npn13G2::new(1).unwrap());
        let load = Device::Res(Rppd::new(1_000, 7_000).unwrap());
        let mut pair = Cell::new("pair", &["inp", "inn", "outp", "outn", "vcc", "vss"]);
        pair.add("XQ1", npn, &["outn", "inp", "tail", "vss"]).unwrap();
        pair.add("XQ2", npn, &["outp", "inn", "tail", "vss"]).unwrap();
        pair.add("XR1", load, &["vcc", "outn", "vss"]).unwrap();
        pair.add("XR2", load, &["vcc", "outp", "vss"]).unwrap();
        pair.add("XR3", load, &["tail", "vss", "vss"]).unwrap();
        pair.add("XMT", Device::Mos(Mos::hv_nmos(2_000, 1_000, 1).unwrap()), &["tail", "vcc", "vss", "vss"]).unwrap();
        pair.add("XML", Device::Mos(Mos::lv_nmos(1_000, 130, 1).unwrap()), &["tail", "inp", "vss", "vss"]).unwrap();
        let mut line = Cell::new("line", &["inp", "inn", "outp", "outn", "vcc", "vss"]);
        line.place("XA", &pair, &["inp", "inn", "midp", "midn", "vcc", "vss"]).unwrap();
        line.place("XB", &pair, &["midp", "midn", "outp", "outn", "vcc", "vss"]).unwrap();
        line.add("XP", Device::Mos(Mos::hv_pmos(1_000, 500, 1).unwrap()), &["midp", "vss", "vcc", "vcc"]).unwrap();
        Design { spec: "specs/fd.toml".into(), corners: vec!["tt".into()], cells: vec![pair, line], predictions: vec![] }
    }

    const TEMPLATE: &str = "* line bench\nXdut a b c d vcc 0 line\n.control\n* levsize: vce_now xdut line\nprint vce_now\n.endc\n";

    #[test]
    fn probes_reach_through_the_hierarchy() {
        let nodes = npn_nodes(&design(), "line", "xdut", &["a", "b", "c", "d", "vcc", "0"].map(String::from)).unwrap();
        assert_eq!(nodes.len(), 4);
        assert_eq!(nodes[0], NpnNodes { path: "xdut.xa.xq1".into(), collector: "xdut.midn".into(), emitter: "xdut.xa.tail".into() });
        assert_eq!(nodes[3].collector, "c");
        assert_eq!(nodes[3].emitter, "xdut.xb.tail");
    }

    #[test]
    fn hv_probes_take_every_hv_device_and_no_lv_device() {
        let nodes = hv_nodes(&design(), "line", "xdut", &["a", "b", "c", "d", "vcc", "0"].map(String::from)).unwrap();
        let paths: Vec<&str> = nodes.iter().map(|device| device.path.as_str()).collect();
        assert_eq!(paths, ["xdut.xp", "xdut.xa.xmt", "xdut.xb.xmt"]);
        assert_eq!(nodes[0], HvNodes { path: "xdut.xp".into(), drain: "xdut.midp".into(), gate: "0".into(), source: "vcc".into() });
        assert_eq!(nodes[2], HvNodes { path: "xdut.xb.xmt".into(), drain: "xdut.xb.tail".into(), gate: "vcc".into(), source: "0".into() });
    }

    #[test]
    fn hv_marker_becomes_gate_probes() {
        let text = render(&TEMPLATE.replace("vce_now xdut line\nprint vce_now", "hv_gate_now xdut line\nprint hv_gate_now"), &design()).unwrap();
        assert!(!text.contains(HV_GATE_MARKER));
        assert!(text.contains("* |V_GS| and |V_GD| of 3 sg13_hv devices"), "{text}");
        assert!(text.contains("let hv_gate_now = 0\n"), "{text}");
        assert!(text.contains("let hv_gate_next = vecmax(abs(0-v(vcc)))"), "{text}");
        assert!(text.contains("let hv_gate_next = vecmax(abs(0-v(xdut.midp)))"), "{text}");
        assert!(text.contains("let hv_gate_next = vecmax(abs(v(vcc)-v(xdut.xa.tail)))"), "{text}");
        assert_eq!(text.matches("if hv_gate_next > hv_gate_now").count(), 6);
        assert!(!text.contains("v(inp)"), "an lv device was probed: {text}");
    }

    #[test]
    fn hv_marker_without_hv_devices_fails() {
        let mut only_npn = design();
        for cell in &mut only_npn.cells {
            cell.instances.retain(|instance| !matches!(instance.device, Device::Mos(_)));
        }
        let template = TEMPLATE.replace("vce_now xdut line", "hv_gate_now xdut line");
        assert!(render(&template, &only_npn).unwrap_err().to_string().contains("line 4"));
        assert!(render(&template.replace("hv_gate_now xdut line", "hv_gate_now xdut"), &design()).is_err());
        assert!(render(&template.replace("hv_gate_now xdut line", "hv_gate_now xother line"), &design()).is_err());
    }

    #[test]
    fn lv_marker_probes_every_terminal_pair_of_lv_devices_only() {
        let pairs = lv_pairs(&design(), "line", "xdut", &["a", "b", "c", "d", "vcc", "0"].map(String::from)).unwrap();
        let flat: Vec<(&str, &str)> = pairs.iter().map(|(first, second)| (first.as_str(), second.as_str())).collect();
        assert_eq!(flat, [("0", "a"), ("0", "xdut.midp"), ("0", "xdut.xa.tail"), ("0", "xdut.xb.tail"), ("a", "xdut.xa.tail"), ("xdut.midp", "xdut.xb.tail")]);
        let text = render(&TEMPLATE.replace("vce_now xdut line\nprint vce_now", "lv_over_now xdut line\nprint lv_over_now"), &design()).unwrap();
        assert!(!text.contains(LV_MARKER));
        assert!(text.contains("* largest voltage across 6 node pairs of sg13_lv devices"), "{text}");
        assert!(text.contains("let lv_over_next = vecmax(abs(0-v(a)))"), "{text}");
        assert!(text.contains("let lv_over_next = vecmax(abs(v(xdut.midp)-v(xdut.xb.tail)))"), "{text}");
        assert_eq!(text.matches("if lv_over_next > lv_over_now").count(), 6);
        assert!(!text.contains("v(vcc)"), "an hv device was probed: {text}");
    }

    #[test]
    fn lv_marker_without_lv_devices_fails() {
        let mut no_lv = design();
        for cell in &mut no_lv.cells {
            cell.instances.retain(|instance| !matches!(instance.device, Device::Mos(mos) if mos.kind() == MosKind::LvNmos));
        }
        let template = TEMPLATE.replace("vce_now xdut line", "lv_over_now xdut line");
        assert!(render(&template, &no_lv).unwrap_err().to_string().contains("line 4"));
        assert!(render(&template.replace("lv_over_now xdut line", "lv_over_now xdut"), &design()).is_err());
    }

    #[test]
    fn marker_becomes_probes() {
        let text = render(TEMPLATE, &design()).unwrap();
        assert!(!text.contains(VCE_MARKER));
        assert!(text.contains("let vce_now = vecmax(v(xdut.midn)-v(xdut.xa.tail))"), "{text}");
        assert_eq!(text.matches("if vce_next > vce_now").count(), 3);
        assert!(text.ends_with("print vce_now\n.endc\n"));
    }

    #[test]
    fn template_without_marker_is_unchanged() {
        let plain = "* plain\nV1 a 0 1\n";
        assert_eq!(render(plain, &design()).unwrap(), plain);
    }

    #[test]
    fn broken_marker_fails() {
        assert!(render(&TEMPLATE.replace("vce_now xdut line", "vce_now xdut"), &design()).is_err());
        assert!(render(&TEMPLATE.replace("vce_now xdut line", "vce_now xother line"), &design()).unwrap_err().to_string().contains("xother"));
        assert!(render(&TEMPLATE.replace("vce_now xdut line", "vce_now xdut pair"), &design()).is_err());
        assert!(render(&TEMPLATE.replace("vcc 0 line", "0 line"), &design()).is_err());
        assert!(render(&TEMPLATE.replace("Xdut a b c d vcc 0 line", "Xdut a b c d vcc 0 nokit_line").replace("xdut line", "xdut nokit_line"), &design()).is_err());
    }
}
