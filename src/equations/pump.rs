// Charge-pump figures

use super::Figure;
use anyhow::{bail, Result};

/// Residual phase error of the DLL that CP1's trim must cancel, row 1's bound.
pub const DLL_RESIDUAL_S: f64 = 5e-12;

/// The OTA's offset at 3 sigma, three times its 2.4 mV bound (R10).
pub const OFFSET_3SIGMA_V: f64 = 3.0 * 2.4e-3;

/// R1 from cpout to VCM.
pub const R1_OHM: f64 = 1_000.0;

fn positive(name: &str, value: f64) -> Result<f64> {
    if !(value.is_finite() && value > 0.0) {
        bail!("{name} must be a positive number, not {value}");
    }
    Ok(value)
}

/// CP1's gain: the average current into cpout for each second that the reference leads.
///
/// A lead of dt widens UP by dt once a period, so the average current moves by I dt / T.
pub fn k_pdcp(current_a: f64, period_s: f64) -> Result<Figure> {
    let current = positive("the CP1 current", current_a)?;
    let period = positive("the input period", period_s)?;
    Ok(Figure::new("K_PDCP", current / period, "A/s").term("CP1 current", current, "A").term("period", period, "s"))
}

/// The average current that CP1's trim must be able to supply: the DLL residual through K_PDCP, CP1's own imbalance
/// at 3 sigma, and the OTA's offset across R1.
pub fn trim_need(k_pdcp: f64, imbalance_3sigma_a: f64) -> Result<Figure> {
    let gain = positive("K_PDCP", k_pdcp)?;
    if !(imbalance_3sigma_a.is_finite() && imbalance_3sigma_a >= 0.0) {
        bail!("CP1's imbalance must be zero or more, not {imbalance_3sigma_a}");
    }
    let residual = gain * DLL_RESIDUAL_S;
    let offset = OFFSET_3SIGMA_V / R1_OHM;
    Ok(Figure::new("trim need", residual + imbalance_3sigma_a + offset, "A")
        .term("DLL residual", residual, "A")
        .term("CP1 imbalance", imbalance_3sigma_a, "A")
        .term("OTA offset over R1", offset, "A"))
}

/// The phase lead at which CP2's average current is zero: the reset width times UP over DN less one, plus the skew.
///
/// A stronger UP must be met by a longer DN, so the reference lags by t_rst dI/I; a switch that turns on later
/// adds its delay with its own sign.
pub fn static_error(t_rst_s: f64, mismatch: f64, skew_s: f64) -> Result<Figure> {
    let width = positive("t_rst", t_rst_s)?;
    if !(mismatch.is_finite() && mismatch.abs() < 1.0 && skew_s.is_finite()) {
        bail!("CP2's mismatch {mismatch} or skew {skew_s} s is no usable figure");
    }
    let value = width * mismatch + skew_s;
    Ok(Figure::new("CP2 static error", value, "s").term("t_rst", width, "s").term("UP over DN less one", mismatch, "").term("skew", skew_s, "s"))
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn gain_of_the_paper_current() {
        // 0.64 mA over 800 ps is 0.8 uA for each ps of lead
        let figure = k_pdcp(640e-6, 800e-12).unwrap();
        println!("{figure}");
        assert!((figure.value * 1e-6 - 0.8).abs() < 1e-12, "{}", figure.value);
    }

    #[test]
    fn need_adds_its_three_terms() {
        // 4 uA of residual, 3 uA of imbalance and 7.2 uA of offset
        let figure = trim_need(0.8e6, 3e-6).unwrap();
        assert!((figure.value - 14.2e-6).abs() < 1e-12, "{}", figure.value);
        assert_eq!(figure.terms.len(), 3);
    }

    #[test]
    fn bad_inputs_fail() {
        assert!(k_pdcp(0.0, 800e-12).is_err());
        assert!(k_pdcp(640e-6, f64::NAN).is_err());
        assert!(trim_need(0.8e6, -1e-6).is_err());
        assert!(trim_need(-0.8e6, 1e-6).is_err());
        assert!(static_error(0.0, 0.01, 0.0).is_err());
        assert!(static_error(60e-12, 1.5, 0.0).is_err());
    }

    #[test]
    fn static_error_follows_the_sign_of_each_term() {
        // 2 % more UP over 90 ps is 1.8 ps, and 1.5 ps of skew either adds or takes away
        let plus = static_error(90e-12, 0.02, 1.5e-12).unwrap().value;
        let minus = static_error(90e-12, 0.02, -1.5e-12).unwrap().value;
        assert!((plus - 3.3e-12).abs() < 1e-18 && (minus - 0.3e-12).abs() < 1e-18, "{plus} {minus}");
        assert!(static_error(90e-12, -0.02, 0.0).unwrap().value < 0.0);
    }
}
