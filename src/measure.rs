// VCDL figures from a bench log

use anyhow::{anyhow, bail, Result};
use std::collections::BTreeMap;

/// Number of coarse codes of the 4-bit cap bank.
pub const CODES: u32 = 16;

/// Delays of one code with `vctrl` at the bottom and the top of its window, and inside each end.
#[derive(Debug, Clone, Copy, PartialEq, Default)]
pub struct CodeDelays {
    pub bottom: f64,
    pub top: f64,
    pub bottom_inner: Option<f64>,
    pub top_inner: Option<f64>,
}

/// Every delay that the vcdl bench printed, in ps, and the `vctrl` step of its Kv runs, in V.
#[derive(Debug, Clone, PartialEq)]
pub struct VcdlDelays {
    pub codes: BTreeMap<u32, CodeDelays>,
    pub kv_step_v: f64,
}

/// What the line does at one corner.
#[derive(Debug, Clone, PartialEq)]
pub struct VcdlFigures {
    pub f_low_ghz: f64,
    pub f_high_ghz: f64,
    pub overlap_ps: f64,
    pub step_over_range: f64,
    pub reach_margin_ps: f64,
    pub kv_bottom_ps_per_v: f64,
    pub kv_top_ps_per_v: f64,
    pub kv_ratio: f64,
}

impl VcdlFigures {
    /// The figures as `name = number` lines, as the benches print them.
    pub fn lines(&self) -> String {
        [
            ("f_low_ghz", self.f_low_ghz),
            ("f_high_ghz", self.f_high_ghz),
            ("overlap_ps", self.overlap_ps),
            ("step_over_range", self.step_over_range),
            ("reach_margin_ps", self.reach_margin_ps),
            ("kv_bottom_ps_per_v", self.kv_bottom_ps_per_v),
            ("kv_top_ps_per_v", self.kv_top_ps_per_v),
            ("kv_ratio", self.kv_ratio),
        ]
        .iter()
        .map(|(name, value)| format!("{name} = {value:.6e}\n"))
        .collect()
    }
}

/// What one bench run cost: the size of its circuit matrix and the CPU time of its ngspice.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct RunCost {
    pub equations: usize,
    pub cpu_s: f64,
}

impl RunCost {
    /// The equation count as a figure line; the deck prints `cpu_s` itself.
    pub fn lines(&self) -> String {
        format!("equations = {}\n", self.equations)
    }
}

/// Read the `Circuit Equations = N` line of `rusage equations` and the `cpu_s = X` line of scripts/ngspice_cpu.
pub fn cost(log: &str) -> Result<RunCost> {
    let mut equations = None;
    let mut cpu_s = None;
    for (index, line) in log.lines().enumerate() {
        let Some((name, value)) = line.split_once('=') else { continue };
        let value = value.trim();
        match name.trim() {
            "Circuit Equations" => {
                let count: usize = value.parse().map_err(|_| anyhow!("line {}: the equation count '{value}' is no whole number", index + 1))?;
                if let Some(first) = equations.replace(count).filter(|first| *first != count) {
                    bail!("line {}: the equation count changed from {first} to {count} within one run", index + 1);
                }
            }
            "cpu_s" => {
                let seconds: f64 = value.parse().map_err(|_| anyhow!("line {}: cpu_s = '{value}' is no number", index + 1))?;
                if !(seconds.is_finite() && seconds > 0.0) {
                    bail!("line {}: cpu_s is {seconds}, not a CPU time", index + 1);
                }
                if cpu_s.replace(seconds).is_some() {
                    bail!("line {}: cpu_s was printed twice", index + 1);
                }
            }
            _ => {}
        }
    }
    let equations = equations.ok_or_else(|| anyhow!("no 'Circuit Equations' line; the deck must run 'rusage equations'"))?;
    if equations == 0 {
        bail!("the equation count is 0");
    }
    let cpu_s = cpu_s.ok_or_else(|| anyhow!("no cpu_s line; the deck must run scripts/ngspice_cpu"))?;
    Ok(RunCost { equations, cpu_s })
}

/// Read lines such as `delay_c07_bottom_ps = 8.123e+02` and `kv_step_v = 5.0e-02` from a log.
pub fn parse(log: &str) -> Result<VcdlDelays> {
    let mut codes: BTreeMap<u32, CodeDelays> = BTreeMap::new();
    let mut seen: BTreeMap<String, usize> = BTreeMap::new();
    let mut kv_step_v = None;
    for (index, line) in log.lines().enumerate() {
        let Some((name, value)) = line.split_once('=') else { continue };
        let name = name.trim();
        let wanted = name == "kv_step_v" || (name.starts_with("delay_c") && name.ends_with("_ps"));
        if !wanted {
            continue;
        }
        if let Some(first) = seen.insert(name.to_string(), index + 1) {
            bail!("line {}: {name} was printed before, on line {first}", index + 1);
        }
        let word = value.split_whitespace().next().unwrap_or("");
        let number: f64 = word.parse().map_err(|_| anyhow!("line {}: {name} = '{}' is no number", index + 1, value.trim()))?;
        if !number.is_finite() {
            bail!("line {}: {name} is {number}", index + 1);
        }
        if name == "kv_step_v" {
            kv_step_v = Some(number);
            continue;
        }

        // Split delay_cKK_END_ps into the code and the end of the window
        let middle = &name["delay_c".len()..name.len() - "_ps".len()];
        let (code, end) = middle.split_once('_').ok_or_else(|| anyhow!("line {}: {name} names no window end", index + 1))?;
        let code: u32 = code.parse().map_err(|_| anyhow!("line {}: {name} names no code", index + 1))?;
        if code >= CODES {
            bail!("line {}: {name} names code {code}, past the last code {}", index + 1, CODES - 1);
        }
        if number <= 0.0 {
            bail!("line {}: {name} is {number} ps, not a delay", index + 1);
        }
        let entry = codes.entry(code).or_default();
        match end {
            "bottom" => entry.bottom = number,
            "top" => entry.top = number,
            "bottom2" => entry.bottom_inner = Some(number),
            "top2" => entry.top_inner = Some(number),
            other => bail!("line {}: {name} names the window end '{other}', not bottom, top, bottom2 or top2", index + 1),
        }
    }

    // Every code needs both ends of the window
    for code in 0..CODES {
        let entry = codes.get(&code).ok_or_else(|| anyhow!("no delay of code {code} was printed"))?;
        if entry.bottom == 0.0 || entry.top == 0.0 {
            bail!("code {code} lacks its delay at the {} of the window", if entry.bottom == 0.0 { "bottom" } else { "top" });
        }
    }
    let kv_step_v = kv_step_v.ok_or_else(|| anyhow!("kv_step_v was not printed"))?;
    if kv_step_v <= 0.0 {
        bail!("kv_step_v is {kv_step_v}, not a positive step");
    }
    Ok(VcdlDelays { codes, kv_step_v })
}

/// Work out the lock range, the overlap of neighbouring codes, the reach around one period and Kv.
pub fn figures(delays: &VcdlDelays, period_ps: f64) -> Result<VcdlFigures> {
    let entries: Vec<(u32, CodeDelays)> = delays.codes.iter().map(|(code, entry)| (*code, *entry)).collect();

    // Each code must span a range that falls as vctrl rises
    for (code, entry) in &entries {
        if entry.bottom <= entry.top {
            bail!("code {code}: the delay is {:.2} ps at the bottom of the window and {:.2} ps at the top, so it does not fall as vctrl rises", entry.bottom, entry.top);
        }
    }
    let shortest = entries.iter().map(|(_, entry)| entry.top).fold(f64::INFINITY, f64::min);
    let longest = entries.iter().map(|(_, entry)| entry.bottom).fold(f64::NEG_INFINITY, f64::max);

    // Order the codes by delay and take each neighbour pair; a step is the shift of the range's middle
    let mut ordered = entries.clone();
    ordered.sort_by(|first, second| first.1.top.total_cmp(&second.1.top));
    let mut overlap = f64::INFINITY;
    let mut step: f64 = 0.0;
    for pair in ordered.windows(2) {
        let (low, high) = (pair[0].1, pair[1].1);
        overlap = overlap.min(low.bottom.min(high.bottom) - low.top.max(high.top));
        step = step.max((high.top + high.bottom - low.top - low.bottom) / 2.0);
    }
    let range = entries.iter().map(|(_, entry)| entry.bottom - entry.top).fold(f64::INFINITY, f64::min);

    // Reach one period with a code step to spare on both sides
    let reach = ((period_ps - step) - shortest).min(longest - (period_ps + step));

    // Take Kv at each end from the codes that have inner points
    let mut bottom_slopes = Vec::new();
    let mut top_slopes = Vec::new();
    for (code, entry) in &entries {
        match (entry.bottom_inner, entry.top_inner) {
            (Some(bottom_inner), Some(top_inner)) => {
                bottom_slopes.push((entry.bottom - bottom_inner) / delays.kv_step_v);
                top_slopes.push((top_inner - entry.top) / delays.kv_step_v);
            }
            (None, None) => {}
            _ => bail!("code {code} has an inner point at one end of the window only"),
        }
    }
    if bottom_slopes.is_empty() {
        bail!("no code has the inner points that Kv needs");
    }
    let all: Vec<f64> = bottom_slopes.iter().chain(&top_slopes).copied().collect();
    let weakest = all.iter().copied().fold(f64::INFINITY, f64::min);
    let strongest = all.iter().copied().fold(f64::NEG_INFINITY, f64::max);
    if weakest <= 0.0 {
        bail!("Kv is {weakest:.2} ps/V at one end of the window, so vctrl does not tune there in the right sense");
    }
    Ok(VcdlFigures {
        f_low_ghz: 1e3 / longest,
        f_high_ghz: 1e3 / shortest,
        overlap_ps: overlap,
        step_over_range: step / range,
        reach_margin_ps: reach,
        kv_bottom_ps_per_v: bottom_slopes.iter().copied().fold(f64::INFINITY, f64::min),
        kv_top_ps_per_v: top_slopes.iter().copied().fold(f64::INFINITY, f64::min),
        kv_ratio: strongest / weakest,
    })
}

/// The largest gap the stepped bench may leave to a separate run of each code.
pub const STEPPING_TOLERANCE_PS: f64 = 0.5;

/// The delay of the stepped bench that lies furthest from the separate runs' delay of the same code and vctrl point.
#[derive(Debug, Clone, PartialEq)]
pub struct SteppingError {
    pub name: String,
    pub stepped_ps: f64,
    pub separate_ps: f64,
}

impl SteppingError {
    pub fn gap_ps(&self) -> f64 {
        (self.stepped_ps - self.separate_ps).abs()
    }
}

/// Pair every delay of two runs by code and vctrl point, and find the widest gap; a delay that only one run printed fails.
pub fn stepping_error(stepped: &VcdlDelays, separate: &VcdlDelays) -> Result<SteppingError> {
    let points = |delays: &VcdlDelays| -> BTreeMap<String, f64> {
        let mut found = BTreeMap::new();
        for (code, entry) in &delays.codes {
            for (end, value) in [("bottom", Some(entry.bottom)), ("top", Some(entry.top)), ("bottom2", entry.bottom_inner), ("top2", entry.top_inner)] {
                if let Some(value) = value {
                    found.insert(format!("delay_c{code}_{end}_ps"), value);
                }
            }
        }
        found
    };
    let (stepped, separate) = (points(stepped), points(separate));
    if let Some(name) = stepped.keys().find(|name| !separate.contains_key(*name)).or_else(|| separate.keys().find(|name| !stepped.contains_key(*name))) {
        bail!("{name} was printed by one run only");
    }
    let mut widest: Option<SteppingError> = None;
    for (name, value) in &stepped {
        let found = SteppingError { name: name.clone(), stepped_ps: *value, separate_ps: separate[name] };
        if widest.as_ref().map_or(true, |worst| found.gap_ps() > worst.gap_ps()) {
            widest = Some(found);
        }
    }
    widest.ok_or_else(|| anyhow!("neither run printed a delay"))
}

#[cfg(test)]
mod tests {
    use super::*;

    /// A line whose codes step by `step` ps, each spanning `range` ps, with Kv points at codes 0 and 15.
    fn log(step: f64, range: f64) -> String {
        let mut text = String::from("kv_step_v = 5.0e-02\n");
        for code in 0..CODES {
            let top = 650.0 + step * code as f64;
            text.push_str(&format!("delay_c{code:02}_top_ps = {top:.4}\ndelay_c{code:02}_bottom_ps = {:.4}\n", top + range));
            if code == 0 || code == 15 {
                text.push_str(&format!("delay_c{code:02}_top2_ps = {:.4}\ndelay_c{code:02}_bottom2_ps = {:.4}\n", top + 10.0, top + range - 8.0));
            }
        }
        text
    }

    #[test]
    fn reads_a_good_line() {
        let found = figures(&parse(&log(25.0, 60.0)).unwrap(), 800.0).unwrap();
        assert!((found.overlap_ps - 35.0).abs() < 1e-6);
        assert!((found.step_over_range - 25.0 / 60.0).abs() < 1e-9);
        assert!((found.f_high_ghz - 1e3 / 650.0).abs() < 1e-9);
        assert!((found.f_low_ghz - 1e3 / (650.0 + 375.0 + 60.0)).abs() < 1e-9);
        assert!((found.kv_top_ps_per_v - 200.0).abs() < 1e-6);
        assert!((found.kv_bottom_ps_per_v - 160.0).abs() < 1e-6);
        assert!((found.kv_ratio - 1.25).abs() < 1e-9);
        assert!((found.reach_margin_ps - ((800.0 - 25.0) - 650.0)).abs() < 1e-6);
    }

    #[test]
    fn overlap_just_past_zero() {
        let touching = figures(&parse(&log(60.0, 60.0)).unwrap(), 800.0).unwrap();
        assert!(touching.overlap_ps.abs() < 1e-6);
        let gap = figures(&parse(&log(60.1, 60.0)).unwrap(), 800.0).unwrap();
        assert!(gap.overlap_ps < 0.0 && gap.overlap_ps > -0.2, "{}", gap.overlap_ps);
        assert!(gap.step_over_range > 1.0);
    }

    #[test]
    fn picks_the_least_overlap_in_either_order() {
        // Narrow code 3 in one case and code 12 in the other
        for narrow in [3u32, 12] {
            let mut delays = parse(&log(25.0, 60.0)).unwrap();
            delays.codes.get_mut(&narrow).unwrap().bottom -= 20.0;
            let found = figures(&delays, 800.0).unwrap();
            assert!((found.overlap_ps - 15.0).abs() < 1e-6, "narrow code {narrow}: {}", found.overlap_ps);
            assert!((found.step_over_range - 35.0 / 40.0).abs() < 1e-9, "narrow code {narrow}: {}", found.step_over_range);
        }
    }

    #[test]
    fn picks_the_weakest_kv_in_either_order() {
        for weak in [0u32, 15] {
            let mut delays = parse(&log(25.0, 60.0)).unwrap();
            let entry = delays.codes.get_mut(&weak).unwrap();
            entry.top_inner = Some(entry.top + 2.0);
            let found = figures(&delays, 800.0).unwrap();
            assert!((found.kv_top_ps_per_v - 40.0).abs() < 1e-6, "weak code {weak}");
            assert!((found.kv_ratio - 5.0).abs() < 1e-9);
        }
    }

    #[test]
    fn reach_just_past_its_limit() {
        // The shortest delay is 650 ps and a step is 25 ps, so a period of 675 ps leaves no margin below
        let at = |period: f64| figures(&parse(&log(25.0, 60.0)).unwrap(), period).unwrap().reach_margin_ps;
        assert!(at(675.0).abs() < 1e-6);
        assert!(at(674.9) < 0.0);
        let longest = 650.0 + 375.0 + 60.0;
        assert!(at(longest - 25.0).abs() < 1e-6);
        assert!(at(longest - 24.9) < 0.0);
    }

    #[test]
    fn swapped_sense_fails() {
        let swapped = log(25.0, 60.0).replace("_top_ps", "_swap_ps").replace("_bottom_ps", "_top_ps").replace("_swap_ps", "_bottom_ps");
        let error = figures(&parse(&swapped).unwrap(), 800.0).unwrap_err();
        assert!(error.to_string().contains("does not fall as vctrl rises"), "{error}");
    }

    #[test]
    fn missing_line_fails() {
        let text = log(25.0, 60.0);
        let without: String = text.lines().filter(|line| !line.starts_with("delay_c07_top_ps")).map(|line| format!("{line}\n")).collect();
        assert!(parse(&without).unwrap_err().to_string().contains("code 7"));
        let no_step: String = text.lines().filter(|line| !line.starts_with("kv_step_v")).map(|line| format!("{line}\n")).collect();
        assert!(parse(&no_step).is_err());
        let no_kv: String = text.lines().filter(|line| !line.contains("2_ps")).map(|line| format!("{line}\n")).collect();
        assert!(figures(&parse(&no_kv).unwrap(), 800.0).is_err());
    }

    const COST: &str = "Circuit Equations = 3439\ncpu_s = 812.40\n";

    #[test]
    fn reads_the_run_cost() {
        let found = cost(&format!("{}{COST}", log(25.0, 60.0))).unwrap();
        assert_eq!(found, RunCost { equations: 3439, cpu_s: 812.4 });
        assert_eq!(found.lines(), "equations = 3439\n");

        // Every reset run prints the same count again
        assert_eq!(cost(&format!("Circuit Equations = 3439\n{COST}")).unwrap().equations, 3439);
    }

    #[test]
    fn missing_or_garbled_cost_fails() {
        assert!(cost("cpu_s = 812.40\n").unwrap_err().to_string().contains("rusage equations"));
        assert!(cost("Circuit Equations = 3439\n").unwrap_err().to_string().contains("ngspice_cpu"));
        for bad in ["Circuit Equations = 3439.5\n", "Circuit Equations = many\n", "Circuit Equations = 0\n"] {
            assert!(cost(&format!("{bad}cpu_s = 1.0\n")).is_err(), "{bad}");
        }
        for bad in ["cpu_s = fast\n", "cpu_s = 0\n", "cpu_s = -3\n", "cpu_s = nan\n", "cpu_s = 1.0\ncpu_s = 2.0\n"] {
            assert!(cost(&format!("Circuit Equations = 3439\n{bad}")).is_err(), "{bad}");
        }
        assert!(cost("Circuit Equations = 3439\nCircuit Equations = 1547\ncpu_s = 1.0\n").unwrap_err().to_string().contains("changed"));
    }

    #[test]
    fn garbled_line_fails() {
        let text = log(25.0, 60.0);
        assert!(parse(&text.replace("delay_c07_top_ps = 8", "delay_c07_top_ps = x8")).is_err());
        assert!(parse(&text.replace("delay_c07_top_ps", "delay_c7x_top_ps")).is_err());
        assert!(parse(&text.replace("delay_c07_top_ps", "delay_c16_top_ps")).is_err());
        assert!(parse(&text.replace("delay_c07_top_ps", "delay_c07_middle_ps")).is_err());
        assert!(parse(&format!("{text}delay_c07_top_ps = 700\n")).unwrap_err().to_string().contains("before"));
        assert!(parse(&text.replace("delay_c07_top_ps = ", "delay_c07_top_ps = -")).is_err());
    }

    #[test]
    fn stepping_error_takes_the_widest_gap_in_either_order() {
        let separate = parse(&log(4.0, 30.0)).unwrap();
        let mut stepped = separate.clone();
        stepped.codes.get_mut(&3).unwrap().top += 0.3;
        stepped.codes.get_mut(&9).unwrap().bottom -= 0.45;
        let found = stepping_error(&stepped, &separate).unwrap();
        println!("widest gap {:.3} ps at {}", found.gap_ps(), found.name);
        assert_eq!(found.name, "delay_c9_bottom_ps");
        assert!((found.gap_ps() - 0.45).abs() < 1e-9);
        let swapped = stepping_error(&separate, &stepped).unwrap();
        assert_eq!(swapped.name, "delay_c9_bottom_ps");
        assert!((swapped.stepped_ps - found.separate_ps).abs() < 1e-12);
    }

    #[test]
    fn stepping_gap_just_past_its_tolerance_shows() {
        let separate = parse(&log(4.0, 30.0)).unwrap();
        let mut stepped = separate.clone();
        stepped.codes.get_mut(&15).unwrap().top_inner = stepped.codes[&15].top_inner.map(|value| value + STEPPING_TOLERANCE_PS + 0.01);
        let found = stepping_error(&stepped, &separate).unwrap();
        println!("gap {:.3} ps at {}", found.gap_ps(), found.name);
        assert_eq!(found.name, "delay_c15_top2_ps");
        assert!(found.gap_ps() > STEPPING_TOLERANCE_PS);
    }

    #[test]
    fn stepping_delay_of_one_run_only_fails() {
        let separate = parse(&log(4.0, 30.0)).unwrap();
        let mut stepped = separate.clone();
        stepped.codes.get_mut(&8).unwrap().bottom_inner = Some(700.0);
        stepped.codes.get_mut(&8).unwrap().top_inner = Some(690.0);
        let error = stepping_error(&stepped, &separate).unwrap_err();
        assert!(error.to_string().contains("delay_c8_bottom2_ps was printed by one run only"), "{error}");
        let error = stepping_error(&separate, &stepped).unwrap_err();
        assert!(error.to_string().contains("one run only"), "{error}");
    }
}
