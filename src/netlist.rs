// SPICE views

use crate::circuit::Cell;
use crate::corners::Corner;
use crate::design::Design;
use crate::staging::Staging;
use anyhow::Result;
use std::path::Path;

/// One subcircuit in the kit's instance form, ready for a deck or for LVS.
pub fn subcircuit(cell: &Cell) -> String {
    let mut out = format!("* {}\n.subckt {} {}\n", cell.name, cell.name, cell.ports.join(" "));
    for instance in &cell.instances {
        let name = if instance.name.starts_with(['X', 'x']) { instance.name.clone() } else { format!("X{}", instance.name) };
        let parameters = instance.device.spice_parameters().iter().map(|(key, value)| format!("{key}={value}")).collect::<Vec<_>>().join(" ");
        out.push_str(&format!("{name} {} {} {parameters}\n", instance.nets.join(" "), instance.device.model()));
    }
    for subcell in &cell.subcells {
        let name = if subcell.name.starts_with(['X', 'x']) { subcell.name.clone() } else { format!("X{}", subcell.name) };
        out.push_str(&format!("{name} {} {}\n", subcell.nets.join(" "), subcell.cell));
    }
    out.push_str(&format!(".ends {}\n", cell.name));
    out
}

/// Models, temperature and supplies of one corner, for `.include` in a deck.
pub fn corner_include(corner: &Corner, pdk_root: &str) -> String {
    crate::sim::corner_header(corner, pdk_root)
}

/// Write build/fd/spice: one file a subcircuit and one include a corner.
pub fn emit(build: &Path, design: &Design, corners: &[Corner], pdk_root: &str) -> Result<()> {
    let staging = Staging::new(&build.join("spice"))?;
    for cell in &design.cells {
        std::fs::write(staging.path().join(format!("{}.sp", cell.name)), subcircuit(cell))?;
    }
    for corner in corners.iter().filter(|corner| design.corners.contains(&corner.name)) {
        std::fs::write(staging.path().join(format!("corner_{}.inc", corner.name)), corner_include(corner, pdk_root))?;
    }
    staging.commit()
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::devices::{Device, Rppd};

    #[test]
    fn subcircuit_lines() {
        let mut cell = Cell::new("load", &["a", "vss"]);
        cell.add("R1", Device::Res(Rppd::new(1_000, 7_400).unwrap()), &["a", "vss", "vss"]).unwrap();
        let text = subcircuit(&cell);
        assert!(text.contains(".subckt load a vss\n"));
        assert!(text.contains("XR1 a vss vss rppd w=1u l=7.4u b=0 ps=0.18u\n"), "{text}");
    }

    #[test]
    fn corner_lines() {
        let corner = crate::corners::parse("[[corner]]\nname = \"ss_hot_low\"\nprocess = \"ss\"\nvdd = 1.08\ntemp = 125\nres = \"wcs\"\ncap = \"wcs\"\nhbt = \"wcs\"\nparams = {vcc = 2.97}\n").unwrap();
        let text = corner_include(&corner[0], "$PDK_ROOT");
        for wanted in ["cornerMOSlv.lib mos_ss", "cornerMOShv.lib mos_ss", "cornerHBT.lib hbt_wcs", "cornerRES.lib res_wcs", "cornerCAP.lib cap_wcs", ".temp 125", "vcc=2.97"] {
            assert!(text.contains(wanted), "{wanted} missing from {text}");
        }
    }
}
