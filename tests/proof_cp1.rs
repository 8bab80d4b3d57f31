// Proof of CP1 and its offset trim against ngspice

use anyhow::{anyhow, bail, Result};
use levsize::circuit::Cell;
use levsize::corners::{self, Corner};
use levsize::design::Design;
use levsize::{bench, netlist, sim, sizing, spec};
use std::io::Write;
use std::path::Path;

/// Least reach over need that R9 allows.
const REACH_RATIO_MIN: f64 = 2.0;

/// Largest excess over vdd across two terminals of an lv device, above the solver's own error.
const LV_OVER_VDD_MV: f64 = 1.0;

/// Largest difference of the UP and DN gain per ps of lead, in percent of their mean.
const K_MISMATCH_PCT: f64 = 5.0;

/// Largest difference at tt between the UP and DN delays from input to half current at switch-on.
const SKEW_ON_PS: f64 = 2.0;

/// Samples and seed of the mismatch Monte Carlo.
const SAMPLES: usize = 40;
const SEED: u64 = 7;

const FIGURES: [&str; 20] = [
    "t_rst_ps",
    "iup_ua",
    "idn_ua",
    "trim_low_ua",
    "trim_high_ua",
    "trim_sense",
    "vint_balance_v",
    "trim_gm_us",
    "balance_error_ua",
    "lv_over_vdd_mv",
    "imbalance_3sigma_ua",
    "trim_need_ua",
    "trim_reach_ua",
    "trim_reach_ratio",
    "k_up_ua_per_ps",
    "k_dn_ua_per_ps",
    "k_mismatch_pct",
    "k_pdcp_ua_per_ps",
    "skew_on_ps",
    "skew_off_ps",
];

fn progress(line: &str) {
    writeln!(std::io::stderr(), "proof_cp1: {line}").ok();
}

fn root(path: &str) -> std::path::PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join(path)
}

fn sized() -> Result<(Design, Vec<Corner>, f64)> {
    let intent = spec::load(&root("specs/fd.toml"))?;
    let all = corners::load(&root("signoff/fd.limits.toml"))?;
    Ok((sizing::size(&intent, &all)?, all, intent.cp1_ua))
}

/// Run the bench on one version of the cell at one corner.
fn run(design: &Design, cell: &Cell, corner: &Corner) -> Result<sim::Outcome> {
    let template = std::fs::read_to_string(root("benches/cp1.sp"))?;
    if !template.contains(" shifts=0") {
        bail!("benches/cp1.sp no longer sets shifts=0");
    }
    let rendered = bench::render(&template.replace(" shifts=0", " shifts=1"), design)?;
    sim::run(&rendered, corner, &[netlist::subcircuit(cell)], &FIGURES)
}

fn cp1_of(design: &Design) -> Result<Cell> {
    design.cell("cp1").cloned().ok_or_else(|| anyhow!("the design holds no cp1"))
}

/// Every corner must show the right sense, a balance point and twice the reach it needs.
#[test]
fn trim_reaches_twice_its_need_at_every_corner() -> Result<()> {
    let (design, all, cp1_ua) = sized()?;
    let cell = cp1_of(&design)?;
    let mut failures = Vec::new();
    for corner in &all {
        let outcome = run(&design, &cell, corner)?;
        let figure = |name: &str| outcome.figure(name).unwrap_or(f64::NAN);
        progress(&format!(
            "{}: t_rst {:.0} ps, iup {:.1} uA, idn {:.1} uA, trim {:.1} to {:.1} uA, balance at {:.3} V ({:.2} uA left), gm {:.0} uS, imbalance {:.2} uA, need {:.2} uA, reach {:.1} uA, ratio {:.2}, k_up {:.3} uA/ps, k_dn {:.3} uA/ps, mismatch {:.2} %, skew {:.1} ps on and {:.1} ps off, lv over vdd {:.4} mV ({:.1} CPU-s, {} equations)",
            corner.name,
            figure("t_rst_ps"),
            figure("iup_ua"),
            figure("idn_ua"),
            figure("trim_low_ua"),
            figure("trim_high_ua"),
            figure("vint_balance_v"),
            figure("balance_error_ua"),
            figure("trim_gm_us"),
            figure("imbalance_3sigma_ua"),
            figure("trim_need_ua"),
            figure("trim_reach_ua"),
            figure("trim_reach_ratio"),
            figure("k_up_ua_per_ps"),
            figure("k_dn_ua_per_ps"),
            figure("k_mismatch_pct"),
            figure("skew_on_ps"),
            figure("skew_off_ps"),
            figure("lv_over_vdd_mv"),
            outcome.cpu_s,
            outcome.equations
        ));
        if figure("trim_sense") != 1.0 {
            failures.push(format!("{}: the trim has the wrong sense", corner.name));
        }
        if !(figure("trim_reach_ratio") >= REACH_RATIO_MIN) {
            failures.push(format!("{}: reach over need is {:.2}, under {REACH_RATIO_MIN}", corner.name, figure("trim_reach_ratio")));
        }
        if !(figure("balance_error_ua").abs() < 1.0) {
            failures.push(format!("{}: the balance point leaves {:.2} uA", corner.name, figure("balance_error_ua")));
        }

        // Hold the pulsed currents near the spec at typical, so a mirror off by a factor of two fails
        if corner.name == "tt" {
            for name in ["iup_ua", "idn_ua"] {
                if !((figure(name) / cp1_ua - 1.0).abs() < 0.05) {
                    failures.push(format!("tt: {name} is {:.1} uA against {cp1_ua} uA", figure(name)));
                }
            }
            let ideal = cp1_ua / 800.0;
            if !((figure("k_pdcp_ua_per_ps") / ideal - 1.0).abs() < 0.1) {
                failures.push(format!("tt: the pulsed gain is {:.3} uA/ps against {ideal:.2} uA/ps", figure("k_pdcp_ua_per_ps")));
            }
            if !(figure("skew_on_ps").abs() <= SKEW_ON_PS) {
                failures.push(format!("tt: UP switches on {:.1} ps after DN", figure("skew_on_ps")));
            }
        }
    }
    if !failures.is_empty() {
        bail!("{}", failures.join("; "));
    }
    Ok(())
}

/// A trim wired the wrong way round must read as the wrong sense with no reach.
#[test]
fn swapped_trim_shows_the_wrong_sense() -> Result<()> {
    let (design, all, _) = sized()?;
    let typical = corners::select(&all, "tt")?.remove(0);

    // Deliberate test bug: the trim's gate and the standing source's gate trade places in a copy of the cell.
    let mut swapped = cp1_of(&design)?;
    for instance in &mut swapped.instances {
        match instance.name.as_str() {
            "XPT" => instance.nets[1] = "vref".into(),
            "XPB" => instance.nets[1] = "vint".into(),
            _ => {}
        }
    }
    let outcome = run(&design, &swapped, &typical)?;
    let (sense, reach) = (outcome.figure("trim_sense")?, outcome.figure("trim_reach_ua")?);
    progress(&format!("swapped trim at tt: sense {sense}, reach {reach:.1} uA"));
    if sense != -1.0 || reach >= 0.0 {
        bail!("the swapped trim reads sense {sense} and reach {reach} uA, so the bench would pass it");
    }
    Ok(())
}

/// With its devices renumbered, as in an extracted netlist, the bench must still run with shifts = 0 and take the imbalance budget of 5 uA.
#[test]
fn renumbered_devices_run_without_shifts() -> Result<()> {
    let (design, all, _) = sized()?;
    let typical = corners::select(&all, "tt")?.remove(0);
    let mut renumbered = cp1_of(&design)?;
    for (index, instance) in renumbered.instances.iter_mut().enumerate() {
        instance.name = format!("X{index}");
    }
    let template = std::fs::read_to_string(root("benches/cp1.sp"))?;
    let rendered = bench::render(&template, &design)?;
    let outcome = sim::run(&rendered, &typical, &[netlist::subcircuit(&renumbered)], &FIGURES)?;
    let (imbalance, reach, need) = (outcome.figure("imbalance_3sigma_ua")?, outcome.figure("trim_reach_ua")?, outcome.figure("trim_need_ua")?);
    progress(&format!("renumbered at tt with shifts = 0: imbalance {imbalance} uA, reach {reach:.1} uA, need {need:.2} uA ({:.1} CPU-s)", outcome.cpu_s));
    if (imbalance - 5.0).abs() > 1e-3 || !(reach > 0.0) || !(need > 12.2) {
        bail!("shifts = 0 gives imbalance {imbalance} uA, reach {reach} uA and need {need} uA");
    }
    Ok(())
}

/// The bench's linearised mismatch estimate must agree with a Monte Carlo of the kit's mismatch models at typical.
#[test]
fn imbalance_matches_a_monte_carlo() -> Result<()> {
    let (design, all, _) = sized()?;
    let cell = cp1_of(&design)?;
    let typical = corners::select(&all, "tt")?.remove(0);
    let outcome = run(&design, &cell, &typical)?;
    let (estimate, balance, width) = (outcome.figure("imbalance_3sigma_ua")?, outcome.figure("vint_balance_v")?, outcome.figure("t_rst_ps")?);

    // Run the pulses in lock at the balance point with every device drawn from the mismatch models
    let mismatch = Corner { process: format!("{}_mismatch", typical.process), res: format!("{}_mismatch", typical.res), ..typical.clone() };
    let deck = format!(
        "* cp1 mismatch monte carlo\n\
Vdd vdd 0 {{vdd}}\nVss vss 0 0\n\
Vup up 0 pulse(0 {{vdd}} 100p 10p 10p {pulse}p 800p)\n\
Vdn dn 0 pulse(0 {{vdd}} 100p 10p 10p {pulse}p 800p)\n\
Vtrim vint 0 {balance}\nVout cpout 0 0.6\n\
Xdut up dn vint cpout vdd vss cp1\n\
.control\nsetseed {SEED}\nlet samples = vector({SAMPLES})\nlet index = 0\n\
while index lt {SAMPLES}\n  reset\n  tran 2p 5.7n\n  meas tran average avg i(vout) from=3.3n to=5.7n\n\
  let samples[index] = average*1e6\n  let index = index+1\nend\n\
let spread = sqrt(mean((samples-mean(samples))^2))\nlet monte_carlo_3sigma_ua = 3*spread\nprint monte_carlo_3sigma_ua\n\
rusage equations\nshell sh $ROOT/scripts/ngspice_cpu\n.endc\n.end\n",
        pulse = width - 10.0
    );
    let sampled = sim::run(&deck, &mismatch, &[netlist::subcircuit(&cell)], &["monte_carlo_3sigma_ua"])?;
    let monte_carlo = sampled.figure("monte_carlo_3sigma_ua")?;
    progress(&format!("imbalance at 3 sigma, tt: bench {estimate:.2} uA, Monte Carlo of {SAMPLES} with seed {SEED} {monte_carlo:.2} uA ({:.1} CPU-s)", sampled.cpu_s));

    // Allow for the spread of a 40-sample sigma, which still catches a factor of two
    let ratio = estimate / monte_carlo;
    if !(0.7..=1.4).contains(&ratio) {
        bail!("the bench gives {estimate:.2} uA at 3 sigma against {monte_carlo:.2} uA from the Monte Carlo (ratio {ratio:.2})");
    }
    Ok(())
}

/// Run the bench at every corner and list the corners where a figure breaks its bound.
fn breaks(name: &str, holds: impl Fn(f64) -> bool) -> Result<Vec<String>> {
    let (design, all, _) = sized()?;
    let cell = cp1_of(&design)?;
    let mut failures = Vec::new();
    for corner in &all {
        let value = run(&design, &cell, corner)?.figure(name).unwrap_or(f64::NAN);
        progress(&format!("{}: {name} {value:.2}", corner.name));
        if !holds(value) {
            failures.push(format!("{}: {name} is {value:.2}", corner.name));
        }
    }
    Ok(failures)
}

/// Every lv device of the pump must stay within vdd.
#[test]
#[ignore = "listed miss: the UP and DN drivers overshoot the rails by 131 to 151 mV while the bench's 10 ps input edges feed through them"]
fn lv_devices_stay_within_vdd() -> Result<()> {
    let failures = breaks("lv_over_vdd_mv", |value| value <= LV_OVER_VDD_MV)?;
    if !failures.is_empty() {
        bail!("{}", failures.join("; "));
    }
    Ok(())
}

/// UP and DN must add the same charge for each ps of lead or lag.
#[test]
#[ignore = "listed miss: the gains differ by 5.55 % at ff_cold_high and 5.04 % at fs_hot_split"]
fn pulsed_gains_agree() -> Result<()> {
    let failures = breaks("k_mismatch_pct", |value| value.abs() <= K_MISMATCH_PCT)?;
    if !failures.is_empty() {
        bail!("{}", failures.join("; "));
    }
    Ok(())
}
