// Sizing of the discriminator's cells

use crate::circuit::Cell;
use crate::corners::Corner;
use crate::design::{Design, Prediction};
use crate::devices::{limits, Device, Mos, Npn13G2, Rppd, GRID_NM};
use crate::equations::cml::{self, Follower, Reference, Stage};
use crate::equations::{Figure, KitCorner, KitTable, PerCorner};
use crate::spec::Spec;
use anyhow::{anyhow, bail, Context, Result};

/// Largest swing at any corner, so an emitter follower stays below 1.5 V of V_CE at -40 C.
pub const SWING_MAX_V: f64 = 0.45;

/// Largest V_CE that any npn13G2 may see.
pub const VCE_MAX_V: f64 = 1.5;

/// The CML stage and the reference that biases its tail.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct CmlSizing {
    pub stage: Stage,
    pub reference: Reference,
}

impl CmlSizing {
    /// The follower that a converter hangs on an output: the pair's npn sunk by a copy of the tail.
    pub fn follower(&self) -> Follower {
        Follower { npn: self.stage.pair, sink: self.stage.tail, degeneration: self.stage.degeneration }
    }
}

fn nanometres(micrometres: f64) -> i64 {
    (micrometres * 1000.0 / GRID_NM as f64).round() as i64 * GRID_NM
}

/// The shortest rppd of this width whose figure reaches the target, for a figure that grows with length.
pub fn fit_length(width_nm: i64, target: f64, figure: impl Fn(&Rppd) -> Result<f64>) -> Result<Rppd> {
    let mut low = limits::RPPD_L_MIN_NM / GRID_NM;
    let mut high = limits::RPPD_L_MAX_NM / GRID_NM;
    let at = |steps: i64| -> Result<f64> { figure(&Rppd::new(width_nm, steps * GRID_NM)?) };
    if at(low)? >= target {
        bail!("an rppd of {} nm width already gives {} at its shortest, above the target {target}", width_nm, at(low)?);
    }
    if at(high)? < target {
        bail!("an rppd of {} nm width can't reach {target} at its longest", width_nm);
    }

    // Bisect on grid steps, then keep the nearer neighbour
    while high - low > 1 {
        let middle = (low + high) / 2;
        if at(middle)? < target {
            low = middle;
        } else {
            high = middle;
        }
    }
    let nearer = if (at(low)? - target).abs() <= (at(high)? - target).abs() { low } else { high };
    Ok(Rppd::new(width_nm, nearer * GRID_NM)?)
}

/// Size the stage and its reference at the typical corner from the spec's currents and voltages.
pub fn size_cml(spec: &Spec, typical: &KitCorner) -> Result<CmlSizing> {
    let intent = &spec.cml;
    let tail_current = intent.tail_ua * 1e-6;
    let width = nanometres(intent.load_width_um);
    let pair = Npn13G2::new(intent.pair_nx)?;
    let tail = Mos::hv_nmos(nanometres(intent.tail_width_um), nanometres(intent.tail_length_um), intent.tail_fingers)?;

    // Set the degeneration drop, the same in the reference and in every mirror
    let degeneration = fit_length(width, intent.degeneration_v / tail_current, |resistor| cml::rppd_resistance(typical, resistor))?;

    // Set the reference resistor for the tail current, which the load does not move; a longer resistor gives less current
    let reference_of = |resistor: &Rppd| Reference { resistor: *resistor, device: tail, degeneration };
    let stage_of = |load: &Rppd| Stage { pair, load: *load, tail, degeneration };
    let unloaded = stage_of(&Rppd::new(width, limits::RPPD_L_MIN_NM)?);
    let resistor = fit_length(width, -tail_current, |resistor| Ok(-cml::tail_current(typical, &unloaded, &reference_of(resistor))?.value))?;
    let reference = reference_of(&resistor);

    // Set the loads for the swing at full input
    let load = fit_length(width, intent.swing_v, |load| Ok(cml::swing(typical, &stage_of(load), &reference)?.value))?;
    Ok(CmlSizing { stage: stage_of(&load), reference })
}

/// The CML stage: npn13G2 pair, rppd loads, hv NMOS tail with rppd degeneration.
pub fn cml_stage(sizing: &CmlSizing) -> Result<Cell> {
    let stage = &sizing.stage;
    let mut cell = Cell::new("cml_stage", &["inp", "inn", "outp", "outn", "vbn", "vcc", "vss"]);
    cell.add("XQ1", Device::Npn(stage.pair), &["outn", "inp", "tail", "vss"])?;
    cell.add("XQ2", Device::Npn(stage.pair), &["outp", "inn", "tail", "vss"])?;
    cell.add("XR1", Device::Res(stage.load), &["vcc", "outn", "vss"])?;
    cell.add("XR2", Device::Res(stage.load), &["vcc", "outp", "vss"])?;
    cell.add("XM1", Device::Mos(stage.tail), &["tail", "vbn", "deg", "vss"])?;
    cell.add("XR3", Device::Res(stage.degeneration), &["deg", "vss", "vss"])?;
    cell.check_wiring()?;
    Ok(cell)
}

/// The tail reference: rppd from vcc into a diode-connected hv NMOS with its degeneration.
pub fn bias(sizing: &CmlSizing) -> Result<Cell> {
    let reference = &sizing.reference;
    let mut cell = Cell::new("bias", &["vbn", "vcc", "vss"]);
    cell.add("XR1", Device::Res(reference.resistor), &["vcc", "vbn", "vss"])?;
    cell.add("XM1", Device::Mos(reference.device), &["vbn", "vbn", "source", "vss"])?;
    cell.add("XR2", Device::Res(reference.degeneration), &["source", "vss", "vss"])?;
    cell.check_wiring()?;
    Ok(cell)
}

/// Read the stage and its reference back from the cells of a sized design.
pub fn cml_from_design(design: &Design) -> Result<CmlSizing> {
    let stage_cell = design.cell("cml_stage").ok_or_else(|| anyhow!("the design holds no cml_stage"))?;
    let bias_cell = design.cell("bias").ok_or_else(|| anyhow!("the design holds no bias"))?;
    let device = |cell: &Cell, name: &str| -> Result<Device> {
        cell.instance(name).map(|instance| instance.device).ok_or_else(|| anyhow!("{} holds no {name}", cell.name))
    };
    let resistor = |cell: &Cell, name: &str| match device(cell, name)? {
        Device::Res(resistor) => Ok(resistor),
        other => Err(anyhow!("{} {name} is a {}, not an rppd", cell.name, other.model())),
    };
    let transistor = |cell: &Cell, name: &str| match device(cell, name)? {
        Device::Mos(mos) => Ok(mos),
        other => Err(anyhow!("{} {name} is a {}, not a MOSFET", cell.name, other.model())),
    };
    let pair = match device(stage_cell, "XQ1")? {
        Device::Npn(npn) => npn,
        other => bail!("cml_stage XQ1 is a {}, not an npn13G2", other.model()),
    };
    Ok(CmlSizing {
        stage: Stage { pair, load: resistor(stage_cell, "XR1")?, tail: transistor(stage_cell, "XM1")?, degeneration: resistor(stage_cell, "XR3")? },
        reference: Reference { resistor: resistor(bias_cell, "XR1")?, device: transistor(bias_cell, "XM1")?, degeneration: resistor(bias_cell, "XR2")? },
    })
}

fn predictions(name: &str, scale: f64, figures: &PerCorner) -> Vec<Prediction> {
    figures
        .figures
        .iter()
        .map(|(corner, figure): &(String, Figure)| Prediction {
            corner: corner.clone(),
            figure: name.to_string(),
            value: figure.value * scale,
            terms: figure.terms.iter().map(|term| (term.name.clone(), term.value)).collect(),
        })
        .collect()
}

/// The stage's predicted figures at every corner, held against the headroom limits.
pub fn cml_predictions(sizing: &CmlSizing, corners: &[Corner], table: &KitTable) -> Result<Vec<Prediction>> {
    let (stage, reference, follower) = (&sizing.stage, &sizing.reference, sizing.follower());
    let tail = cml::at_every_corner("cml_stage tail current", corners, table, |kit| cml::tail_current(kit, stage, reference))?;
    let swing = cml::at_every_corner("cml_stage swing", corners, table, |kit| cml::swing(kit, stage, reference))?;
    let pair_vce = cml::at_every_corner("cml_stage pair V_CE", corners, table, |kit| cml::pair_vce(kit, stage, reference))?;
    let follower_vce = cml::at_every_corner("follower V_CE", corners, table, |kit| cml::follower_vce(kit, stage, reference, &follower))?;
    cml::check_at_most(&swing, SWING_MAX_V)?;
    cml::check_at_most(&pair_vce, VCE_MAX_V)?;
    cml::check_at_most(&follower_vce, VCE_MAX_V)?;

    let mut found = predictions("cml_stage.tail_ua", 1e6, &tail);
    found.extend(predictions("cml_stage.swing_v", 1.0, &swing));
    found.extend(predictions("cml_stage.pair_vce_v", 1.0, &pair_vce));
    found.extend(predictions("cml_stage.follower_vce_v", 1.0, &follower_vce));
    Ok(found)
}

/// Size every cell that is built so far.
pub fn size(spec: &Spec, corners: &[Corner]) -> Result<Design> {
    let table = KitTable::committed()?;
    let typical = corners.iter().find(|corner| corner.name == "tt").ok_or_else(|| anyhow!("the corners hold no tt, where the design is sized"))?;
    let sizing = size_cml(spec, table.corner(typical)?).context("sizing cml_stage")?;
    Ok(Design {
        spec: spec.path.display().to_string(),
        corners: corners.iter().map(|corner| corner.name.clone()).collect(),
        cells: vec![cml_stage(&sizing)?, bias(&sizing)?],
        predictions: cml_predictions(&sizing, corners, &table).context("predicting cml_stage")?,
    })
}

#[cfg(test)]
mod tests {
    use super::*;
    use std::path::Path;

    fn spec() -> Spec {
        crate::spec::load(Path::new(concat!(env!("CARGO_MANIFEST_DIR"), "/specs/fd.toml"))).unwrap()
    }

    fn all_corners() -> Vec<Corner> {
        crate::corners::load(Path::new(concat!(env!("CARGO_MANIFEST_DIR"), "/signoff/fd.limits.toml"))).unwrap()
    }

    #[test]
    fn fit_length_meets_target() {
        let ohms = |resistor: &Rppd| Ok(resistor.resistance());
        let found = fit_length(1_000, 2_000.0, ohms).unwrap();
        assert!((found.resistance() - 2_000.0).abs() < 2.0);
        assert!(fit_length(1_000, 10.0, ohms).is_err());
        assert!(fit_length(1_000, 1e12, ohms).is_err());
    }

    #[test]
    fn default_spec_sizes_and_holds_the_limits() {
        let design = size(&spec(), &all_corners()).unwrap();
        let sizing = cml_from_design(&design).unwrap();
        let table = KitTable::committed().unwrap();
        let typical = table.corner(&all_corners()[0]).unwrap();
        let swing = cml::swing(typical, &sizing.stage, &sizing.reference).unwrap().value;
        let tail = cml::tail_current(typical, &sizing.stage, &sizing.reference).unwrap().value;
        assert!((swing - 0.38).abs() < 0.005, "swing {swing}");
        assert!((tail - 200e-6).abs() < 3e-6, "tail {tail}");
        assert_eq!(design.predicted("ff_cold_high").len(), 4);
        assert!(design.predicted("ff_cold_high")["cml_stage.swing_v"] <= SWING_MAX_V);
    }

    #[test]
    fn swing_past_its_limit_fails() {
        let mut intent = spec();
        intent.cml.swing_v = 0.42;
        let error = format!("{:#}", size(&intent, &all_corners()).unwrap_err());
        assert!(error.contains("swing") && error.contains("ff_cold_high"), "{error}");
    }

    #[test]
    fn design_without_bias_fails() {
        let mut design = size(&spec(), &all_corners()).unwrap();
        design.cells.retain(|cell| cell.name != "bias");
        assert!(cml_from_design(&design).unwrap_err().to_string().contains("bias"));
    }

    #[test]
    fn sizing_needs_the_typical_corner() {
        let corners: Vec<Corner> = all_corners().into_iter().filter(|corner| corner.name != "tt").collect();
        assert!(size(&spec(), &corners).unwrap_err().to_string().contains("tt"));
    }
}
