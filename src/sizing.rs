// Sizing of the discriminator's cells

use crate::circuit::Cell;
use crate::corners::Corner;
use crate::design::Design;
use crate::devices::{Device, Mos, Npn13G2, Rppd};
use crate::spec::Spec;
use anyhow::{anyhow, Result};

fn nanometres(micrometres: f64) -> i64 {
    (micrometres * 1000.0 / 5.0).round() as i64 * 5
}

/// The CML stage: npn13G2 pair, rppd loads, hv NMOS tail with rppd degeneration.
pub fn cml_stage(spec: &Spec) -> Result<Cell> {
    let intent = &spec.cml;
    let tail = intent.tail_ua * 1e-6;
    let width = nanometres(intent.load_width_um);
    let load = Rppd::for_resistance(width, intent.swing_v / tail)?;
    let degeneration = Rppd::for_resistance(width, intent.degeneration_v / tail)?;
    let length = nanometres(intent.tail_length_um);
    let finger = 2_000;
    let tail_device = Mos::hv_nmos(finger * intent.tail_fingers as i64, length, intent.tail_fingers)?;

    let mut cell = Cell::new("cml_stage", &["inp", "inn", "outp", "outn", "vbn", "vcc", "vss"]);
    let pair = Device::Npn(Npn13G2::new(intent.pair_nx)?);
    cell.add("XQ1", pair, &["outn", "inp", "tail", "vss"])?;
    cell.add("XQ2", pair, &["outp", "inn", "tail", "vss"])?;
    cell.add("XR1", Device::Res(load), &["vcc", "outn", "vss"])?;
    cell.add("XR2", Device::Res(load), &["vcc", "outp", "vss"])?;
    cell.add("XM1", Device::Mos(tail_device), &["tail", "vbn", "deg", "vss"])?;
    cell.add("XR3", Device::Res(degeneration), &["deg", "vss", "vss"])?;
    cell.check_wiring()?;
    Ok(cell)
}

/// Size every cell that is built so far.
pub fn size(spec: &Spec, corners: &[Corner]) -> Result<Design> {
    if corners.is_empty() {
        return Err(anyhow!("no corner to size at"));
    }
    Ok(Design {
        spec: spec.path.display().to_string(),
        corners: corners.iter().map(|corner| corner.name.clone()).collect(),
        cells: vec![cml_stage(spec)?],
        predictions: Vec::new(),
    })
}
