// Reset delay of the PFD

use super::{Figure, KitCorner};
use anyhow::{bail, Result};

/// Widths of the reference inverter that the kit table times, PMOS and NMOS.
const REFERENCE_PMOS_UM: f64 = 1.0;
const REFERENCE_NMOS_UM: f64 = 0.5;

/// The devices of the reset path, in um of width at the shortest length.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct ResetPath {
    pub output_pmos_um: f64,
    pub output_nmos_um: f64,
    pub output_reset_um: f64,
    pub reset_pmos_um: f64,
    pub reset_nmos_um: f64,
    pub buffer_um: f64,
    /// Gate width that loads each of UP and DN, one reference inverter in the bench
    pub load_um: f64,
}

/// Delay of the kit's unit inverter per unit of fan-out and its own parasitic delay, from the fan-out-of-1 and -4 times.
pub fn unit_delays(kit: &KitCorner) -> Result<(f64, f64)> {
    let (fo1, fo4) = (kit.value("lv_fo1_s"), kit.value("lv_fo4_s"));
    if !(fo1.is_finite() && fo4.is_finite() && fo1 > 0.0 && fo4 > fo1) {
        bail!("the kit table's lv_fo1_s {fo1} and lv_fo4_s {fo4} give no unit delay");
    }
    let tau = (fo4 - fo1) / 3.0;
    Ok((tau, fo1 / tau - 1.0))
}

/// One stage's delay: the pull's resistance against the reference inverter's, times the gates and drains that it charges.
fn stage(tau: f64, parasitic: f64, resistance: f64, gates_um: f64, drains_um: f64) -> f64 {
    let input = REFERENCE_PMOS_UM + REFERENCE_NMOS_UM;
    tau * resistance * (gates_um / input + parasitic * drains_um / input)
}

/// UP and DN width in lock: the reset gate's rise, plus the output NOR's fall that it starts, less the NOR's rise.
///
/// Both outputs and the reset gate start from the same falling flop node, so only the difference of the NOR's edges counts.
pub fn t_rst(kit: &KitCorner, path: &ResetPath) -> Result<Figure> {
    let (tau, parasitic) = unit_delays(kit)?;

    // Time the reset gate's two series PMOS into the output gates and the buffer that clears the arms
    let rst_gates = 2.0 * (path.output_pmos_um + path.output_reset_um) + 3.0 * path.buffer_um;
    let rst_drains = path.reset_pmos_um + 2.0 * path.reset_nmos_um;
    let reset = stage(tau, parasitic, 2.0 * REFERENCE_PMOS_UM / path.reset_pmos_um, rst_gates, rst_drains);

    // Time the NOR's fall through its rst NMOS and its rise through two series PMOS
    let out_drains = path.output_pmos_um + path.output_nmos_um + path.output_reset_um;
    let fall = stage(tau, parasitic, REFERENCE_NMOS_UM / path.output_reset_um, path.load_um, out_drains);
    let rise = stage(tau, parasitic, 2.0 * REFERENCE_PMOS_UM / path.output_pmos_um, path.load_um, out_drains);
    let value = reset + fall - rise;
    if !(value.is_finite() && value > 0.0) {
        bail!("the reset path gives a width of {value} s, so the outputs would not pulse");
    }
    Ok(Figure::new("pfd t_rst", value, "s")
        .term("unit delay", tau, "s")
        .term("parasitic delay", parasitic, "")
        .term("reset gate rise", reset, "s")
        .term("output fall", fall, "s")
        .term("output rise", rise, "s"))
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::equations::KitTable;

    fn path() -> ResetPath {
        ResetPath {
            output_pmos_um: 2.0,
            output_nmos_um: 0.5,
            output_reset_um: 1.0,
            reset_pmos_um: 4.0,
            reset_nmos_um: 0.5,
            buffer_um: 0.5,
            load_um: 1.5,
        }
    }

    fn typical() -> KitCorner {
        KitTable::committed().unwrap().corners.into_iter().find(|kit| kit.corner == "tt").unwrap()
    }

    #[test]
    fn hand_worked_point() {
        // FO1 of 27 ps and FO4 of 48 ps give a unit delay of 7 ps and a parasitic delay of 27/7 - 1
        let mut kit = typical();
        kit.values.retain(|(key, _)| !key.starts_with("lv_fo"));
        kit.values.push(("lv_fo1_s".into(), 27e-12));
        kit.values.push(("lv_fo4_s".into(), 48e-12));
        let figure = t_rst(&kit, &path()).unwrap();
        println!("{figure}");
        let p = 27.0 / 7.0 - 1.0;
        let reset = 7.0 * 0.5 * (7.5 / 1.5 + p * 5.0 / 1.5);
        let fall = 7.0 * 0.5 * (1.0 + p * 3.5 / 1.5);
        let rise = 7.0 * 1.0 * (1.0 + p * 3.5 / 1.5);
        assert!((figure.value * 1e12 - (reset + fall - rise)).abs() < 1e-6, "{}", figure.value);
    }

    #[test]
    fn wider_reset_pmos_is_faster() {
        let kit = typical();
        let narrow = t_rst(&kit, &path()).unwrap().value;
        let wide = t_rst(&kit, &ResetPath { reset_pmos_um: 8.0, ..path() }).unwrap().value;
        assert!(wide < narrow, "{wide} {narrow}");
    }

    #[test]
    fn missing_or_swapped_kit_times_fail() {
        let mut kit = typical();
        kit.values.retain(|(key, _)| key != "lv_fo4_s");
        assert!(t_rst(&kit, &path()).unwrap_err().to_string().contains("lv_fo4_s"));
        kit.values.push(("lv_fo4_s".into(), kit.value("lv_fo1_s") * 0.9));
        assert!(t_rst(&kit, &path()).is_err());
    }

    #[test]
    fn outputs_that_rise_too_slowly_fail() {
        let slow = ResetPath { output_pmos_um: 0.15, load_um: 10.0, ..path() };
        assert!(t_rst(&typical(), &slow).unwrap_err().to_string().contains("would not pulse"));
    }
}
