// Corners of the locked specification

use anyhow::{anyhow, bail, Context, Result};
use std::path::Path;

/// One process, supply and temperature corner.
#[derive(Debug, Clone, PartialEq)]
pub struct Corner {
    pub name: String,
    pub process: String,
    pub vdd: f64,
    pub vcc: f64,
    pub temp: f64,
    pub res: String,
    pub cap: String,
    pub hbt: String,
}

impl Corner {
    /// The `.lib` lines that load the kit's models at this corner.
    pub fn model_lines(&self, pdk_root: &str) -> Vec<String> {
        let folder = format!("{pdk_root}/ihp-sg13g2/libs.tech/ngspice/models");
        vec![
            format!(".lib {folder}/cornerMOSlv.lib mos_{}", self.process),
            format!(".lib {folder}/cornerMOShv.lib mos_{}", self.process),
            format!(".lib {folder}/cornerHBT.lib hbt_{}", self.hbt),
            format!(".lib {folder}/cornerRES.lib res_{}", self.res),
            format!(".lib {folder}/cornerCAP.lib cap_{}", self.cap),
        ]
    }
}

/// Read every `[[corner]]` of a limits file.
pub fn load(path: &Path) -> Result<Vec<Corner>> {
    let text = std::fs::read_to_string(path).with_context(|| format!("{}: cannot be read", path.display()))?;
    parse(&text).with_context(|| format!("{}", path.display()))
}

pub fn parse(text: &str) -> Result<Vec<Corner>> {
    let table: toml::Table = text.parse().map_err(|error: toml::de::Error| anyhow!("{}", error.to_string().trim()))?;
    let entries = table.get("corner").and_then(|value| value.as_array()).ok_or_else(|| anyhow!("no [[corner]] entries"))?;
    let mut corners = Vec::new();
    for (index, entry) in entries.iter().enumerate() {
        let name = entry.get("name").and_then(|value| value.as_str()).ok_or_else(|| anyhow!("corner {}: key 'name' is missing", index + 1))?;
        let number = |key: &str, value: Option<&toml::Value>| -> Result<f64> {
            match value {
                Some(toml::Value::Float(number)) => Ok(*number),
                Some(toml::Value::Integer(number)) => Ok(*number as f64),
                Some(_) => bail!("corner {name}: key '{key}' is no number"),
                None => bail!("corner {name}: key '{key}' is missing"),
            }
        };
        let word = |key: &str, default: &str, allowed: &[&str]| -> Result<String> {
            let found = match entry.get(key) {
                Some(value) => value.as_str().ok_or_else(|| anyhow!("corner {name}: key '{key}' is no word"))?,
                None => default,
            };
            if !allowed.contains(&found) {
                bail!("corner {name}: key '{key}' is '{found}', not one of {}", allowed.join(", "));
            }
            Ok(found.to_string())
        };
        let params = entry.get("params");
        corners.push(Corner {
            name: name.to_string(),
            process: word("process", "", &["tt", "ss", "ff", "sf", "fs"])?,
            vdd: number("vdd", entry.get("vdd"))?,
            vcc: number("params.vcc", params.and_then(|table| table.get("vcc")))?,
            temp: number("temp", entry.get("temp"))?,
            res: word("res", "typ", &["typ", "wcs", "bcs"])?,
            cap: word("cap", "typ", &["typ", "wcs", "bcs"])?,
            hbt: word("hbt", "typ", &["typ", "wcs", "bcs"])?,
        });
    }
    Ok(corners)
}

/// Pick corners by name, or all of them for `all`.
pub fn select(corners: &[Corner], wanted: &str) -> Result<Vec<Corner>> {
    if wanted == "all" {
        return Ok(corners.to_vec());
    }
    wanted
        .split(',')
        .map(|name| {
            corners
                .iter()
                .find(|corner| corner.name == name.trim())
                .cloned()
                .ok_or_else(|| anyhow!("unknown corner '{}' (known: {})", name.trim(), names(corners)))
        })
        .collect()
}

/// Every process of the locked corners at both ends of vdd and of temperature, each with the vcc, res, cap and hbt that the locked corners pair with it.
///
/// Names follow the locked ones: `ff_cold_low` is the ff process at the coldest temperature and the lowest vdd.
pub fn extremes(locked: &[Corner]) -> Result<Vec<Corner>> {
    if locked.is_empty() {
        bail!("no corners to take the extremes of");
    }
    let low = locked.iter().map(|corner| corner.vdd).fold(f64::INFINITY, f64::min);
    let high = locked.iter().map(|corner| corner.vdd).fold(f64::NEG_INFINITY, f64::max);
    let cold = locked.iter().map(|corner| corner.temp).fold(f64::INFINITY, f64::min);
    let hot = locked.iter().map(|corner| corner.temp).fold(f64::NEG_INFINITY, f64::max);

    // Pair each temperature extreme with the one vcc that the locked corners give it
    let vcc_at = |temp: f64| -> Result<f64> {
        let found: Vec<f64> = locked.iter().filter(|corner| corner.temp == temp).map(|corner| corner.vcc).collect();
        match found.split_first() {
            Some((first, rest)) if rest.iter().all(|vcc| vcc == first) => Ok(*first),
            _ => bail!("the corners at {temp} C do not agree on one vcc"),
        }
    };
    let temperatures = [("cold", cold, vcc_at(cold)?), ("hot", hot, vcc_at(hot)?)];

    let mut processes: Vec<&Corner> = Vec::new();
    for corner in locked {
        match processes.iter().find(|seen| seen.process == corner.process) {
            Some(seen) if (&seen.res, &seen.cap, &seen.hbt) != (&corner.res, &corner.cap, &corner.hbt) => {
                bail!("corners {} and {} give the {} process different res, cap or hbt models", seen.name, corner.name, corner.process)
            }
            Some(_) => {}
            None => processes.push(corner),
        }
    }

    let mut found = Vec::new();
    for process in processes {
        for (heat, temp, vcc) in temperatures {
            for (supply, vdd) in [("low", low), ("high", high)] {
                found.push(Corner { name: format!("{}_{heat}_{supply}", process.process), vdd, vcc, temp, ..process.clone() });
            }
        }
    }
    Ok(found)
}

/// The locked corners, then one corner for each setting of the extremes that no locked corner measures, named by process and temperature.
pub fn kit_corners(locked: &[Corner]) -> Result<Vec<Corner>> {
    let same = |a: &Corner, b: &Corner| (&a.process, a.vcc, a.temp, &a.res, &a.cap, &a.hbt) == (&b.process, b.vcc, b.temp, &b.res, &b.cap, &b.hbt);
    let mut found = locked.to_vec();
    for extreme in extremes(locked)? {
        if !found.iter().any(|corner| same(corner, &extreme)) {
            let heat = extreme.name.rsplit_once('_').map(|(stem, _)| stem.to_string()).unwrap_or_default();
            found.push(Corner { name: heat, ..extreme });
        }
    }
    Ok(found)
}

fn names(corners: &[Corner]) -> String {
    corners.iter().map(|corner| corner.name.as_str()).collect::<Vec<_>>().join(", ")
}

#[cfg(test)]
mod tests {
    use super::*;

    const TWO: &str = r#"
[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27
params = {vcc = 3.3}

[[corner]]
name = "ss_hot_low"
process = "ss"
vdd = 1.08
temp = 125
res = "wcs"
cap = "wcs"
hbt = "wcs"
params = {vcc = 2.97}
"#;

    #[test]
    fn reads_corners() {
        let corners = parse(TWO).unwrap();
        assert_eq!(corners.len(), 2);
        assert_eq!(corners[1].vcc, 2.97);
        assert_eq!(corners[1].hbt, "wcs");
        assert_eq!(corners[0].res, "typ");
        assert_eq!(corners[0].temp, 27.0);
    }

    #[test]
    fn reads_the_locked_file() {
        let corners = load(Path::new(concat!(env!("CARGO_MANIFEST_DIR"), "/signoff/fd.limits.toml"))).unwrap();
        let names: Vec<_> = corners.iter().map(|corner| corner.name.as_str()).collect();
        assert_eq!(names, ["tt", "ss_hot_low", "ff_cold_high", "sf_cold_split", "fs_hot_split"]);
    }

    #[test]
    fn missing_vcc_fails() {
        let error = parse(&TWO.replace("params = {vcc = 3.3}", "")).unwrap_err();
        assert!(error.to_string().contains("params.vcc"), "{error}");
    }

    #[test]
    fn garbled_corner_fails() {
        assert!(parse(&TWO.replace("hbt = \"wcs\"", "hbt = \"nokit\"")).is_err());
        assert!(parse(&TWO.replace("vdd = 1.2", "vdd = \"high\"")).is_err());
        assert!(parse("[[corner]\nname=").is_err());
    }

    #[test]
    fn selects_by_name() {
        let corners = parse(TWO).unwrap();
        assert_eq!(select(&corners, "all").unwrap().len(), 2);
        assert_eq!(select(&corners, "ss_hot_low").unwrap()[0].name, "ss_hot_low");
        let error = select(&corners, "slowest").unwrap_err();
        assert!(error.to_string().contains("slowest"));
    }

    #[test]
    fn extremes_take_every_process_at_both_ends() {
        let locked = load(Path::new(concat!(env!("CARGO_MANIFEST_DIR"), "/signoff/fd.limits.toml"))).unwrap();
        let found = extremes(&locked).unwrap();
        let names: Vec<_> = found.iter().map(|corner| corner.name.as_str()).collect();
        println!("extremes: {}", names.join(" "));
        assert_eq!(found.len(), 20);
        assert_eq!(names[..4], ["tt_cold_low", "tt_cold_high", "tt_hot_low", "tt_hot_high"]);

        // The locked corners are extremes of their own process
        for corner in &locked[1..] {
            let twin = found.iter().find(|extreme| extreme.name == corner.name || (extreme.process == corner.process && extreme.vdd == corner.vdd && extreme.temp == corner.temp)).unwrap();
            assert_eq!((twin.vcc, &twin.res, &twin.cap, &twin.hbt), (corner.vcc, &corner.res, &corner.cap, &corner.hbt), "{}", corner.name);
        }
        let ff = found.iter().find(|corner| corner.name == "ff_cold_low").unwrap();
        assert_eq!((ff.vdd, ff.vcc, ff.temp, ff.res.as_str()), (1.08, 3.63, -40.0, "bcs"));
        let ss = found.iter().find(|corner| corner.name == "ss_cold_high").unwrap();
        assert_eq!((ss.vdd, ss.vcc, ss.temp, ss.hbt.as_str()), (1.32, 3.63, -40.0, "wcs"));
    }

    #[test]
    fn extremes_refuse_corners_that_disagree() {
        let mut corners = parse(TWO).unwrap();
        corners.push(Corner { name: "ss_hot_high".into(), vcc: 3.3, ..corners[1].clone() });
        let error = extremes(&corners).unwrap_err();
        assert!(error.to_string().contains("do not agree on one vcc"), "{error}");
        let mut corners = parse(TWO).unwrap();
        corners.push(Corner { name: "ss_other".into(), res: "typ".into(), ..corners[1].clone() });
        let error = extremes(&corners).unwrap_err();
        assert!(error.to_string().contains("different res, cap or hbt"), "{error}");
        assert!(extremes(&[]).is_err());
    }

    #[test]
    fn kit_corners_add_the_unmeasured_extremes() {
        let locked = load(Path::new(concat!(env!("CARGO_MANIFEST_DIR"), "/signoff/fd.limits.toml"))).unwrap();
        let found = kit_corners(&locked).unwrap();
        let names: Vec<_> = found.iter().map(|corner| corner.name.as_str()).collect();
        println!("kit corners: {}", names.join(" "));
        assert_eq!(names, ["tt", "ss_hot_low", "ff_cold_high", "sf_cold_split", "fs_hot_split", "tt_cold", "tt_hot", "ss_cold", "ff_hot", "sf_hot", "fs_cold"]);
    }
}
