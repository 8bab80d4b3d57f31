// Design intent from specs/fd.toml

use anyhow::{anyhow, Result};
use serde::Deserialize;
use std::path::{Path, PathBuf};
use toml::Spanned;

#[derive(Debug, Deserialize)]
#[serde(deny_unknown_fields)]
struct Raw {
    input: RawInput,
    cml: RawCml,
    charge_pump: RawChargePump,
    integrator: RawIntegrator,
}

#[derive(Debug, Deserialize)]
#[serde(deny_unknown_fields)]
struct RawInput {
    frequency_ghz: Spanned<f64>,
    lock_low_ghz: Spanned<f64>,
    lock_high_ghz: Spanned<f64>,
}

#[derive(Debug, Deserialize)]
#[serde(deny_unknown_fields)]
struct RawCml {
    tail_ua: Spanned<f64>,
    swing_v: Spanned<f64>,
    degeneration_v: Spanned<f64>,
    load_width_um: Spanned<f64>,
    pair_nx: Spanned<i64>,
    tail_length_um: Spanned<f64>,
    tail_fingers: Spanned<i64>,
    tail_width_um: Spanned<f64>,
}

#[derive(Debug, Deserialize)]
#[serde(deny_unknown_fields)]
struct RawChargePump {
    cp1_ua: Spanned<f64>,
}

#[derive(Debug, Deserialize)]
#[serde(deny_unknown_fields)]
struct RawIntegrator {
    r_mohm: Spanned<f64>,
    c_pf: Spanned<f64>,
    vcm_v: Spanned<f64>,
}

/// Intent of the CML cells: tail, swing and device choices.
#[derive(Debug, Clone, PartialEq)]
pub struct CmlIntent {
    pub tail_ua: f64,
    pub swing_v: f64,
    pub degeneration_v: f64,
    pub load_width_um: f64,
    pub pair_nx: u32,
    pub tail_length_um: f64,
    pub tail_fingers: u32,
    pub tail_width_um: f64,
}

/// The whole design intent, checked for range.
#[derive(Debug, Clone, PartialEq)]
pub struct Spec {
    pub path: PathBuf,
    pub frequency_ghz: f64,
    pub lock_low_ghz: f64,
    pub lock_high_ghz: f64,
    pub cml: CmlIntent,
    pub cp1_ua: f64,
    pub integrator_r_mohm: f64,
    pub integrator_c_pf: f64,
    pub vcm_v: f64,
}

fn line_of(text: &str, offset: usize) -> usize {
    text[..offset.min(text.len())].matches('\n').count() + 1
}

struct Reader<'a> {
    path: &'a Path,
    text: &'a str,
}

impl Reader<'_> {
    fn range(&self, key: &str, value: &Spanned<f64>, low: f64, high: f64, unit: &str) -> Result<f64> {
        let number = *value.get_ref();
        if !(number.is_finite() && number >= low && number <= high) {
            return Err(anyhow!(
                "{}:{}: key {key}: {number} lies outside {low} to {high} {unit}",
                self.path.display(),
                line_of(self.text, value.span().start)
            ));
        }
        Ok(number)
    }

    fn count(&self, key: &str, value: &Spanned<i64>, low: i64, high: i64) -> Result<u32> {
        let number = *value.get_ref();
        if number < low || number > high {
            return Err(anyhow!("{}:{}: key {key}: {number} lies outside {low} to {high}", self.path.display(), line_of(self.text, value.span().start)));
        }
        Ok(number as u32)
    }
}

/// Read and check a spec file. Every error names the file, the line and the key.
pub fn load(path: &Path) -> Result<Spec> {
    let text = std::fs::read_to_string(path).map_err(|error| anyhow!("{}: cannot be read: {error}", path.display()))?;
    parse(path, &text)
}

pub fn parse(path: &Path, text: &str) -> Result<Spec> {
    let raw: Raw = toml::from_str(text).map_err(|error| {
        let line = error.span().map(|span| line_of(text, span.start)).unwrap_or(0);
        anyhow!("{}:{line}: {}", path.display(), error.message().trim())
    })?;
    let reader = Reader { path, text };
    let spec = Spec {
        path: path.to_path_buf(),
        frequency_ghz: reader.range("input.frequency_ghz", &raw.input.frequency_ghz, 0.1, 5.0, "GHz")?,
        lock_low_ghz: reader.range("input.lock_low_ghz", &raw.input.lock_low_ghz, 0.1, 5.0, "GHz")?,
        lock_high_ghz: reader.range("input.lock_high_ghz", &raw.input.lock_high_ghz, 0.1, 5.0, "GHz")?,
        cml: CmlIntent {
            tail_ua: reader.range("cml.tail_ua", &raw.cml.tail_ua, 10.0, 3000.0, "uA")?,
            swing_v: reader.range("cml.swing_v", &raw.cml.swing_v, 0.1, 0.45, "V")?,
            degeneration_v: reader.range("cml.degeneration_v", &raw.cml.degeneration_v, 0.0, 0.6, "V")?,
            load_width_um: reader.range("cml.load_width_um", &raw.cml.load_width_um, 0.5, 10.0, "um")?,
            pair_nx: reader.count("cml.pair_nx", &raw.cml.pair_nx, 1, 10)?,
            tail_length_um: reader.range("cml.tail_length_um", &raw.cml.tail_length_um, 0.45, 10.0, "um")?,
            tail_fingers: reader.count("cml.tail_fingers", &raw.cml.tail_fingers, 1, 100)?,
            tail_width_um: reader.range("cml.tail_width_um", &raw.cml.tail_width_um, 0.3, 1000.0, "um")?,
        },
        cp1_ua: reader.range("charge_pump.cp1_ua", &raw.charge_pump.cp1_ua, 1.0, 5000.0, "uA")?,
        integrator_r_mohm: reader.range("integrator.r_mohm", &raw.integrator.r_mohm, 0.01, 100.0, "MOhm")?,
        integrator_c_pf: reader.range("integrator.c_pf", &raw.integrator.c_pf, 0.1, 500.0, "pF")?,
        vcm_v: reader.range("integrator.vcm_v", &raw.integrator.vcm_v, 0.2, 1.0, "V")?,
    };
    if spec.lock_low_ghz >= spec.frequency_ghz || spec.lock_high_ghz <= spec.frequency_ghz {
        return Err(anyhow!(
            "{}:{}: key input.lock_low_ghz: the lock range {} to {} GHz must hold {} GHz",
            path.display(),
            line_of(text, raw.input.lock_low_ghz.span().start),
            spec.lock_low_ghz,
            spec.lock_high_ghz,
            spec.frequency_ghz
        ));
    }
    Ok(spec)
}

#[cfg(test)]
mod tests {
    use super::*;

    fn default_text() -> String {
        std::fs::read_to_string(concat!(env!("CARGO_MANIFEST_DIR"), "/specs/fd.toml")).unwrap()
    }

    fn error_of(text: &str) -> String {
        parse(Path::new("specs/fd.toml"), text).unwrap_err().to_string()
    }

    #[test]
    fn default_spec_reads() {
        let spec = parse(Path::new("specs/fd.toml"), &default_text()).unwrap();
        assert_eq!(spec.frequency_ghz, 1.25);
        assert_eq!(spec.cp1_ua, 640.0);
        assert_eq!(spec.integrator_r_mohm, 12.4);
    }

    #[test]
    fn out_of_range_names_line_and_key() {
        let text = default_text();
        let swing = text.lines().position(|line| line.starts_with("swing_v")).unwrap() + 1;
        let error = error_of(&text.replace("swing_v = 0.38", "swing_v = 0.46"));
        assert!(error.contains(&format!("specs/fd.toml:{swing}:")), "{error}");
        assert!(error.contains("cml.swing_v"), "{error}");
        assert!(parse(Path::new("x"), &text.replace("swing_v = 0.38", "swing_v = 0.45")).is_ok());
    }

    #[test]
    fn missing_key_fails() {
        let error = error_of(&default_text().replace("cp1_ua = 640", ""));
        assert!(error.contains("cp1_ua"), "{error}");
        assert!(error.starts_with("specs/fd.toml:"), "{error}");
    }

    #[test]
    fn garbled_file_fails() {
        let error = error_of(&default_text().replace("tail_ua = 200", "tail_ua = two hundred"));
        assert!(error.starts_with("specs/fd.toml:"), "{error}");
        let unknown = error_of(&default_text().replace("tail_ua = 200", "tail_ua = 200\ntail_ma = 0.2"));
        assert!(unknown.contains("tail_ma"), "{unknown}");
    }

    #[test]
    fn lock_range_must_hold_the_carrier() {
        let error = error_of(&default_text().replace("lock_high_ghz = 1.4", "lock_high_ghz = 1.2"));
        assert!(error.contains("input.lock_low_ghz"), "{error}");
    }
}
