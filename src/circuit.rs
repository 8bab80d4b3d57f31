// Cells and their device instances

use crate::devices::Device;
use anyhow::{bail, Result};

/// One placed device with the nets on its terminals, in the kit's terminal order.
#[derive(Debug, Clone, PartialEq)]
pub struct Instance {
    pub name: String,
    pub nets: Vec<String>,
    pub device: Device,
}

/// One placed copy of another cell, with the nets on its ports in that cell's port order.
#[derive(Debug, Clone, PartialEq)]
pub struct Subcell {
    pub name: String,
    pub cell: String,
    pub nets: Vec<String>,
}

/// A subcircuit: its ports in order, its devices and the cells it places.
#[derive(Debug, Clone, PartialEq)]
pub struct Cell {
    pub name: String,
    pub ports: Vec<String>,
    pub instances: Vec<Instance>,
    pub subcells: Vec<Subcell>,
}

/// Add a static inverter of one PMOS and one NMOS, named XP and XN with the tag, between vdd and vss.
pub fn inverter(cell: &mut Cell, tag: &str, input: &str, output: &str, pmos: Device, nmos: Device) -> Result<()> {
    cell.add(&format!("XP{tag}"), pmos, &[output, input, "vdd", "vdd"])?;
    cell.add(&format!("XN{tag}"), nmos, &[output, input, "vss", "vss"])?;
    Ok(())
}

impl Cell {
    pub fn new(name: &str, ports: &[&str]) -> Self {
        Self { name: name.to_string(), ports: ports.iter().map(|port| port.to_string()).collect(), instances: Vec::new(), subcells: Vec::new() }
    }

    /// Place another cell; the nets follow that cell's port order.
    pub fn place(&mut self, name: &str, cell: &Cell, nets: &[&str]) -> Result<()> {
        if nets.len() != cell.ports.len() {
            bail!("{}: {name} ({}) takes {} nets, not {}", self.name, cell.name, cell.ports.len(), nets.len());
        }
        if cell.name == self.name {
            bail!("{}: {name} places the cell in itself", self.name);
        }
        if self.instances.iter().any(|instance| instance.name == name) || self.subcells.iter().any(|subcell| subcell.name == name) {
            bail!("{}: {name} is placed twice", self.name);
        }
        self.subcells.push(Subcell { name: name.to_string(), cell: cell.name.clone(), nets: nets.iter().map(|net| net.to_string()).collect() });
        Ok(())
    }

    /// Add a device; the nets follow the kit's terminal order of that device.
    pub fn add(&mut self, name: &str, device: Device, nets: &[&str]) -> Result<()> {
        if nets.len() != device.terminals().len() {
            bail!("{}: {name} ({}) takes {} nets, not {}", self.name, device.model(), device.terminals().len(), nets.len());
        }
        if self.instances.iter().any(|instance| instance.name == name) || self.subcells.iter().any(|subcell| subcell.name == name) {
            bail!("{}: {name} is placed twice", self.name);
        }
        self.instances.push(Instance { name: name.to_string(), nets: nets.iter().map(|net| net.to_string()).collect(), device });
        Ok(())
    }

    pub fn instance(&self, name: &str) -> Option<&Instance> {
        self.instances.iter().find(|instance| instance.name == name)
    }

    /// Every port must reach a device, and every net a second terminal or a port.
    pub fn check_wiring(&self) -> Result<()> {
        let mut counts = std::collections::BTreeMap::<&str, usize>::new();
        let nets = self.instances.iter().flat_map(|instance| &instance.nets).chain(self.subcells.iter().flat_map(|subcell| &subcell.nets));
        for net in nets {
            *counts.entry(net.as_str()).or_default() += 1;
        }
        for port in &self.ports {
            if !counts.contains_key(port.as_str()) {
                bail!("{}: port {port} reaches no device or subcell", self.name);
            }
        }
        for (net, count) in counts {
            if count < 2 && !self.ports.iter().any(|port| port == net) {
                bail!("{}: net {net} has one terminal only", self.name);
            }
        }
        Ok(())
    }
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::devices::{Npn13G2, Rppd};

    #[test]
    fn wrong_net_count_fails() {
        let mut cell = Cell::new("pair", &["a"]);
        let error = cell.add("Q1", Device::Npn(Npn13G2::new(1).unwrap()), &["a", "b", "c"]).unwrap_err();
        assert!(error.to_string().contains("takes 4 nets"));
    }

    #[test]
    fn dangling_net_fails() {
        let mut cell = Cell::new("load", &["a", "vss"]);
        cell.add("R1", Device::Res(Rppd::new(1_000, 2_000).unwrap()), &["a", "x", "vss"]).unwrap();
        assert!(cell.check_wiring().unwrap_err().to_string().contains("net x"));
        cell.add("R2", Device::Res(Rppd::new(1_000, 2_000).unwrap()), &["x", "vss", "vss"]).unwrap();
        assert!(cell.check_wiring().is_ok());
        assert!(cell.add("R2", Device::Res(Rppd::new(1_000, 2_000).unwrap()), &["x", "vss", "vss"]).is_err());
    }

    #[test]
    fn subcells_wire_like_devices() {
        let mut load = Cell::new("load", &["a", "vss"]);
        load.add("R1", Device::Res(Rppd::new(1_000, 2_000).unwrap()), &["a", "vss", "vss"]).unwrap();
        let mut pair = Cell::new("two", &["x"]);
        pair.place("X1", &load, &["x", "mid"]).unwrap();
        assert!(pair.check_wiring().unwrap_err().to_string().contains("net mid"));
        pair.place("X2", &load, &["mid", "x"]).unwrap();
        assert!(pair.check_wiring().is_ok());
        assert!(pair.place("X3", &load, &["x"]).unwrap_err().to_string().contains("takes 2 nets"));
        assert!(pair.place("X2", &load, &["x", "mid"]).is_err());
        let copy = pair.clone();
        assert!(pair.place("X4", &copy, &["x"]).unwrap_err().to_string().contains("in itself"));
    }

    #[test]
    fn unused_port_fails() {
        let mut cell = Cell::new("load", &["a", "b", "vss"]);
        cell.add("R1", Device::Res(Rppd::new(1_000, 2_000).unwrap()), &["a", "vss", "vss"]).unwrap();
        assert!(cell.check_wiring().unwrap_err().to_string().contains("port b"));
    }
}
