// Sizing equations

pub mod cml;
pub mod pfd;
pub mod pump;
pub mod vcdl;

use crate::corners::Corner;
use anyhow::{anyhow, bail, Result};
use std::fmt;

/// The committed output of `scripts/kit_table.sp`, one table a corner.
pub const KIT_TABLE: &str = include_str!("kit_table.toml");

/// The figures that `scripts/kit_table.sp` prints, in its order.
pub const KIT_FIGURES: [&str; 18] = [
    "rppd_4u_ohm",
    "rppd_8u_ohm",
    "npn_vbe_100u_v",
    "npn_vbe_200u_v",
    "npn_beta_200u",
    "hv_vgs_100u_v",
    "hv_vgs_200u_v",
    "hv_out_200u_a",
    "npn_cbb_f",
    "npn_cbc_f",
    "npn_ccc_f",
    "cmim_7u_f",
    "cmim_14u_f",
    "hv_cdd_1u_f",
    "hv_cdd_8u_f",
    "hv_clamp_f",
    "lv_fo1_s",
    "lv_fo4_s",
];

/// One named term of an equation, in SI units.
#[derive(Debug, Clone, PartialEq)]
pub struct Term {
    pub name: String,
    pub value: f64,
    pub unit: &'static str,
}

/// A predicted figure with the terms that made it.
#[derive(Debug, Clone, PartialEq)]
pub struct Figure {
    pub name: String,
    pub value: f64,
    pub unit: &'static str,
    pub terms: Vec<Term>,
}

impl Figure {
    pub fn new(name: &str, value: f64, unit: &'static str) -> Self {
        Self { name: name.to_string(), value, unit, terms: Vec::new() }
    }

    pub fn term(mut self, name: &str, value: f64, unit: &'static str) -> Self {
        self.terms.push(Term { name: name.to_string(), value, unit });
        self
    }

    /// The value of a term by name.
    pub fn get(&self, name: &str) -> Option<f64> {
        self.terms.iter().find(|term| term.name == name).map(|term| term.value)
    }
}

/// A value with an SI prefix, such as `201.7 uA`.
pub fn engineering(value: f64, unit: &str) -> String {
    if unit.is_empty() || unit.starts_with('1') || value == 0.0 || !value.is_finite() {
        return format!("{value:.4} {unit}").trim_end().to_string();
    }
    let prefixes = [(1e9, "G"), (1e6, "M"), (1e3, "k"), (1.0, ""), (1e-3, "m"), (1e-6, "u"), (1e-9, "n"), (1e-12, "p"), (1e-15, "f")];
    let (scale, prefix) = prefixes.iter().find(|(scale, _)| value.abs() >= *scale * 0.9995).copied().unwrap_or((1e-15, "f"));
    format!("{:.4} {prefix}{unit}", value / scale)
}

impl fmt::Display for Figure {
    fn fmt(&self, out: &mut fmt::Formatter) -> fmt::Result {
        writeln!(out, "{} = {}", self.name, engineering(self.value, self.unit))?;
        for term in &self.terms {
            writeln!(out, "  {} = {}", term.name, engineering(term.value, term.unit))?;
        }
        Ok(())
    }
}

/// One figure at each corner, in the order of the corners.
#[derive(Debug, Clone, PartialEq)]
pub struct PerCorner {
    pub name: String,
    pub figures: Vec<(String, Figure)>,
}

impl PerCorner {
    /// Work out a figure at every corner; the first failure stops with its corner's name.
    pub fn compute(name: &str, corners: &[Corner], mut equation: impl FnMut(&Corner) -> Result<Figure>) -> Result<Self> {
        let mut figures = Vec::new();
        for corner in corners {
            let figure = equation(corner).map_err(|error| error.context(format!("{name} at corner {}", corner.name)))?;
            figures.push((corner.name.clone(), figure));
        }
        Ok(Self { name: name.to_string(), figures })
    }

    pub fn at(&self, corner: &str) -> Option<&Figure> {
        self.figures.iter().find(|(name, _)| name == corner).map(|(_, figure)| figure)
    }

    /// The corner with the largest value.
    pub fn greatest(&self) -> Option<(&str, &Figure)> {
        self.figures.iter().fold(None, |best: Option<(&str, &Figure)>, (name, figure)| match best {
            Some((_, kept)) if kept.value >= figure.value => best,
            _ => Some((name.as_str(), figure)),
        })
    }

    /// The corner with the smallest value.
    pub fn least(&self) -> Option<(&str, &Figure)> {
        self.figures.iter().fold(None, |best: Option<(&str, &Figure)>, (name, figure)| match best {
            Some((_, kept)) if kept.value <= figure.value => best,
            _ => Some((name.as_str(), figure)),
        })
    }
}

impl fmt::Display for PerCorner {
    fn fmt(&self, out: &mut fmt::Formatter) -> fmt::Result {
        for (corner, figure) in &self.figures {
            write!(out, "[{corner}] {figure}")?;
        }
        Ok(())
    }
}

/// The supply rail that a current is drawn from.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Supply {
    Vcc,
    Vdd,
}

impl Supply {
    fn volts(self, corner: &Corner) -> f64 {
        match self {
            Supply::Vcc => corner.vcc,
            Supply::Vdd => corner.vdd,
        }
    }

    fn name(self) -> &'static str {
        match self {
            Supply::Vcc => "vcc",
            Supply::Vdd => "vdd",
        }
    }
}

/// One row of the current table: a cell's draw from one rail, and how often the cell is placed.
#[derive(Debug, Clone, PartialEq)]
pub struct CurrentRow {
    pub cell: String,
    pub supply: Supply,
    pub count: u32,
    pub current: PerCorner,
}

/// Supply currents of every cell, summed to power at each corner.
#[derive(Debug, Clone, Default, PartialEq)]
pub struct CurrentTable {
    rows: Vec<CurrentRow>,
}

impl CurrentTable {
    pub fn new() -> Self {
        Self::default()
    }

    /// Add a cell's current from one rail; the current is in amperes at each corner.
    pub fn add(&mut self, cell: &str, supply: Supply, count: u32, current: PerCorner) -> Result<()> {
        if self.rows.iter().any(|row| row.cell == cell && row.supply == supply) {
            bail!("current table: {cell} already draws from {}", supply.name());
        }
        if count == 0 {
            bail!("current table: {cell} is placed zero times");
        }
        for (corner, figure) in &current.figures {
            if !(figure.value.is_finite() && figure.value >= 0.0) {
                bail!("current table: {cell} draws {} A from {} at {corner}", figure.value, supply.name());
            }
        }
        self.rows.push(CurrentRow { cell: cell.to_string(), supply, count, current });
        Ok(())
    }

    pub fn rows(&self) -> &[CurrentRow] {
        &self.rows
    }

    /// Supply power at one corner, one term a row.
    pub fn power(&self, corner: &Corner) -> Result<Figure> {
        let mut figure = Figure::new("power", 0.0, "W");
        for row in &self.rows {
            let current = row.current.at(&corner.name).ok_or_else(|| anyhow!("current table: {} has no current at corner {}", row.cell, corner.name))?;
            let watts = current.value * row.count as f64 * row.supply.volts(corner);
            figure.value += watts;
            figure = figure.term(&format!("{} x{} from {}", row.cell, row.count, row.supply.name()), watts, "W");
        }
        Ok(figure)
    }

    pub fn power_at_every_corner(&self, corners: &[Corner]) -> Result<PerCorner> {
        PerCorner::compute("power", corners, |corner| self.power(corner))
    }
}

/// The kit's figures at one corner, as `scripts/kit_table.sp` measured them.
#[derive(Debug, Clone, PartialEq)]
pub struct KitCorner {
    pub corner: String,
    pub process: String,
    pub vcc: f64,
    pub temp: f64,
    pub res: String,
    pub cap: String,
    pub hbt: String,
    pub values: Vec<(String, f64)>,
}

impl KitCorner {
    pub fn value(&self, name: &str) -> f64 {
        self.values.iter().find(|(key, _)| key == name).map(|(_, value)| *value).unwrap_or(f64::NAN)
    }

    /// The corner settings that this table was measured at, as one line.
    pub fn settings(&self) -> String {
        format!("process {} vcc {} temp {} res {} cap {} hbt {}", self.process, self.vcc, self.temp, self.res, self.cap, self.hbt)
    }

    fn matches(&self, corner: &Corner) -> bool {
        self.process == corner.process
            && self.vcc == corner.vcc
            && self.temp == corner.temp
            && self.res == corner.res
            && self.cap == corner.cap
            && self.hbt == corner.hbt
    }
}

/// The kit table of every corner.
#[derive(Debug, Clone, PartialEq)]
pub struct KitTable {
    pub corners: Vec<KitCorner>,
}

impl KitTable {
    /// The table committed beside this file.
    pub fn committed() -> Result<Self> {
        Self::parse(KIT_TABLE).map_err(|error| error.context("src/equations/kit_table.toml"))
    }

    pub fn parse(text: &str) -> Result<Self> {
        let table: toml::Table = text.parse().map_err(|error: toml::de::Error| anyhow!("{}", error.to_string().trim()))?;
        let mut corners = Vec::new();
        for (name, entry) in &table {
            let entry = entry.as_table().ok_or_else(|| anyhow!("[{name}] is no table"))?;
            let word = |key: &str| -> Result<String> {
                entry.get(key).and_then(|value| value.as_str()).map(str::to_string).ok_or_else(|| anyhow!("[{name}] key '{key}' is missing or no word"))
            };
            let number = |key: &str| -> Result<f64> {
                let value = match entry.get(key) {
                    Some(toml::Value::Float(number)) => *number,
                    Some(toml::Value::Integer(number)) => *number as f64,
                    Some(_) => bail!("[{name}] key '{key}' is no number"),
                    None => bail!("[{name}] key '{key}' is missing"),
                };
                if !value.is_finite() {
                    bail!("[{name}] key '{key}' is {value}");
                }
                Ok(value)
            };
            let mut values = Vec::new();
            for key in KIT_FIGURES {
                values.push((key.to_string(), number(key)?));
            }
            corners.push(KitCorner {
                corner: name.clone(),
                process: word("process")?,
                vcc: number("vcc")?,
                temp: number("temp")?,
                res: word("res")?,
                cap: word("cap")?,
                hbt: word("hbt")?,
                values,
            });
        }
        if corners.is_empty() {
            bail!("the kit table holds no corner");
        }
        Ok(Self { corners })
    }

    /// The table of one corner; a table measured at other settings is refused.
    pub fn corner(&self, corner: &Corner) -> Result<&KitCorner> {
        // Take an extreme corner that has no table of its own from the table measured at its settings
        let found = match self.corners.iter().find(|kit| kit.corner == corner.name) {
            Some(found) => found,
            None => self.corners.iter().find(|kit| kit.matches(corner)).ok_or_else(|| anyhow!("the kit table has no corner '{}' and none at its settings", corner.name))?,
        };
        if !found.matches(corner) {
            bail!("the kit table of corner '{}' was measured at {}, which the corner no longer is; run scripts/kit_table.sp again", corner.name, found.settings());
        }
        Ok(found)
    }

    /// The table as TOML, with the line that says where it came from.
    pub fn to_toml(&self) -> String {
        let mut text = String::from("# Generated from scripts/kit_table.sp by tests/proof_cml.rs; do not edit.\n");
        text.push_str("# Write it again with: LEVSIZE_WRITE_KIT_TABLE=1 cargo test --release --test proof_cml kit_table\n");
        for kit in &self.corners {
            text.push_str(&format!(
                "\n[{}]\nprocess = \"{}\"\nvcc = {:?}\ntemp = {:?}\nres = \"{}\"\ncap = \"{}\"\nhbt = \"{}\"\n",
                kit.corner, kit.process, kit.vcc, kit.temp, kit.res, kit.cap, kit.hbt
            ));
            for (key, value) in &kit.values {
                text.push_str(&format!("{key} = {value:e}\n"));
            }
        }
        text
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn corners() -> Vec<Corner> {
        crate::corners::load(std::path::Path::new(concat!(env!("CARGO_MANIFEST_DIR"), "/signoff/fd.limits.toml"))).unwrap()
    }

    fn figure(value: f64) -> Figure {
        Figure::new("x", value, "A")
    }

    fn per_corner(values: &[(&str, f64)]) -> PerCorner {
        PerCorner { name: "x".into(), figures: values.iter().map(|(name, value)| (name.to_string(), figure(*value))).collect() }
    }

    #[test]
    fn figure_prints_its_terms() {
        let text = Figure::new("swing", 0.3815, "V").term("tail current", 201.7e-6, "A").term("load", 1868.0, "ohm").to_string();
        assert_eq!(text, "swing = 381.5000 mV\n  tail current = 201.7000 uA\n  load = 1.8680 kohm\n");
        assert_eq!(Figure::new("a", 1.0, "").term("b", 2.0, "").get("b"), Some(2.0));
        assert_eq!(Figure::new("a", 1.0, "").get("c"), None);
    }

    #[test]
    fn engineering_prefixes() {
        assert_eq!(engineering(97.77e-12, "s"), "97.7700 ps");
        assert_eq!(engineering(1.0, "V"), "1.0000 V");
        assert_eq!(engineering(0.99999, "V"), "1.0000 V");
        assert_eq!(engineering(0.9990, "V"), "999.0000 mV");
        assert_eq!(engineering(-0.2e-3, "A"), "-200.0000 uA");
        assert_eq!(engineering(0.0, "A"), "0.0000 A");
        assert_eq!(engineering(2.5, ""), "2.5000");
        assert_eq!(engineering(0.0376, "1/V"), "0.0376 1/V");
    }

    #[test]
    fn greatest_and_least_in_either_order() {
        let rising = per_corner(&[("a", 1.0), ("b", 2.0)]);
        let falling = per_corner(&[("a", 2.0), ("b", 1.0)]);
        assert_eq!(rising.greatest().unwrap().0, "b");
        assert_eq!(falling.greatest().unwrap().0, "a");
        assert_eq!(rising.least().unwrap().0, "a");
        assert_eq!(falling.least().unwrap().0, "b");
        assert!(per_corner(&[]).greatest().is_none());
        assert!(per_corner(&[]).least().is_none());
    }

    #[test]
    fn compute_names_the_failing_corner() {
        let corners = corners();
        let error = PerCorner::compute("swing", &corners, |corner| if corner.name == "ff_cold_high" { bail!("no root") } else { Ok(figure(1.0)) }).unwrap_err();
        assert!(format!("{error:#}").contains("swing at corner ff_cold_high: no root"), "{error:#}");
        assert_eq!(PerCorner::compute("swing", &corners, |_| Ok(figure(1.0))).unwrap().figures.len(), 5);
    }

    #[test]
    fn current_table_sums_power() {
        let corners = corners();
        let mut table = CurrentTable::new();
        table.add("cml_stage", Supply::Vcc, 9, per_corner(&corners.iter().map(|corner| (corner.name.as_str(), 200e-6)).collect::<Vec<_>>())).unwrap();
        table.add("pfd", Supply::Vdd, 1, per_corner(&corners.iter().map(|corner| (corner.name.as_str(), 100e-6)).collect::<Vec<_>>())).unwrap();
        let power = table.power_at_every_corner(&corners).unwrap();
        let tt = power.at("tt").unwrap();
        assert!((tt.value - (9.0 * 200e-6 * 3.3 + 100e-6 * 1.2)).abs() < 1e-12);
        assert_eq!(tt.terms.len(), 2);
        assert!(tt.to_string().contains("cml_stage x9 from vcc"));
        assert_eq!(power.greatest().unwrap().0, "ff_cold_high");
        assert_eq!(power.least().unwrap().0, "ss_hot_low");
    }

    #[test]
    fn current_table_refuses_bad_rows() {
        let mut table = CurrentTable::new();
        table.add("bias", Supply::Vcc, 1, per_corner(&[("tt", 1e-4)])).unwrap();
        assert!(table.add("bias", Supply::Vcc, 1, per_corner(&[("tt", 1e-4)])).is_err());
        assert!(table.add("bias", Supply::Vdd, 1, per_corner(&[("tt", 1e-4)])).is_ok());
        assert!(table.add("pfd", Supply::Vdd, 0, per_corner(&[("tt", 1e-4)])).is_err());
        assert!(table.add("cp1", Supply::Vdd, 1, per_corner(&[("tt", -1e-6)])).is_err());
        assert!(table.add("cp2", Supply::Vdd, 1, per_corner(&[("tt", f64::NAN)])).is_err());
        assert!(table.add("cp2", Supply::Vdd, 1, per_corner(&[("tt", 0.0)])).is_ok());
    }

    #[test]
    fn current_table_needs_every_corner() {
        let corners = corners();
        let mut table = CurrentTable::new();
        table.add("bias", Supply::Vcc, 1, per_corner(&[("tt", 1e-4)])).unwrap();
        assert!(table.power(&corners[0]).is_ok());
        let error = table.power(&corners[1]).unwrap_err();
        assert!(error.to_string().contains("ss_hot_low"), "{error}");
    }

    #[test]
    fn committed_kit_table_covers_every_corner() {
        let table = KitTable::committed().unwrap();
        for corner in corners() {
            let kit = table.corner(&corner).unwrap();
            assert!(KIT_FIGURES.iter().all(|key| kit.value(key).is_finite()));
        }
    }

    #[test]
    fn kit_table_reads_its_own_text() {
        let table = KitTable::committed().unwrap();
        assert_eq!(KitTable::parse(&table.to_toml()).unwrap(), table);
        assert!(table.to_toml().starts_with("# Generated"));
    }

    #[test]
    fn stale_or_unknown_kit_corner_fails() {
        let table = KitTable::committed().unwrap();
        let mut corner = corners().remove(0);
        corner.vcc = 3.0;
        assert!(table.corner(&corner).unwrap_err().to_string().contains("no longer"));
        corner.name = "slowest".into();
        assert!(table.corner(&corner).unwrap_err().to_string().contains("slowest"));
    }

    #[test]
    fn garbled_kit_table_fails() {
        let text = KitTable::committed().unwrap().to_toml();
        let error = KitTable::parse(&text.replacen("npn_cbc_f = ", "npn_cbc = ", 1)).unwrap_err();
        assert!(error.to_string().contains("npn_cbc_f"), "{error}");
        assert!(KitTable::parse(&text.replacen("hbt = \"typ\"", "hbt = 1", 1)).is_err());
        assert!(KitTable::parse(&text.replacen("rppd_4u_ohm = ", "rppd_4u_ohm = \"x\"\n#", 1)).is_err());
        assert!(KitTable::parse("[tt\n").is_err());
        assert!(KitTable::parse("").is_err());
    }
}
