// Proof of the CML equations against ngspice

use anyhow::{anyhow, bail, Context, Result};
use levsize::corners::{self, Corner};
use levsize::devices::{self, Cmim, Device, Mos, Npn13G2, Rppd};
use levsize::equations::cml::{self, Follower, Load};
use levsize::equations::{KitCorner, KitTable, KIT_FIGURES};
use levsize::sizing::{self, CmlSizing};
use levsize::bench::{self, HV_GATE_MAX_V};
use levsize::design::Design;
use levsize::{netlist, sim, spec};
use std::io::Write;
use std::path::Path;

const FREQUENCY_HZ: f64 = 1.25e9;

// Hold every prediction within 10 %, tight enough to tell the periodic delay from a 0.69 RC step delay
const TOLERANCE: f64 = 0.1;
const BENCH_FIGURES: [&str; 5] = ["swing_v", "delay_ps", "vce_max_v", "tail_ua", "hv_gate_max_v"];

/// Write a progress line straight to stderr, which the test harness does not capture.
fn progress(line: &str) {
    let mut stderr = std::io::stderr();
    writeln!(stderr, "proof_cml: {line}").ok();
}

fn root(path: &str) -> std::path::PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join(path)
}

fn read(path: &str) -> Result<String> {
    std::fs::read_to_string(root(path)).with_context(|| format!("{path}: cannot be read"))
}

fn corner(name: &str) -> Result<Corner> {
    let all = corners::load(&root("signoff/fd.limits.toml"))?;
    Ok(corners::select(&all, name)?.remove(0))
}

/// The sized design of specs/fd.toml, through levsize's own sizing and netlist writer.
fn sized() -> Result<(Vec<String>, CmlSizing, Design)> {
    let intent = spec::load(&root("specs/fd.toml"))?;
    let all = corners::load(&root("signoff/fd.limits.toml"))?;
    let design = sizing::size(&intent, &all)?;
    let cells = design.cells.iter().map(netlist::subcircuit).collect();
    Ok((cells, sizing::cml_from_design(&design)?, design))
}

/// The device on a bench line, such as `XRfp fpd vss vss rppd w=1u l=1.5u b=0`.
fn bench_device(bench: &str, instance: &str) -> Result<Device> {
    let line = bench
        .lines()
        .find(|line| line.split_whitespace().next().is_some_and(|name| name.eq_ignore_ascii_case(instance)))
        .ok_or_else(|| anyhow!("the bench has no instance {instance}"))?;
    let words: Vec<&str> = line.split_whitespace().collect();
    let first = words.iter().position(|word| word.contains('=')).ok_or_else(|| anyhow!("bench line '{line}' has no parameters"))?;
    if first < 2 {
        bail!("bench line '{line}' names no model");
    }
    let parameters: Vec<(String, String)> = words[first..]
        .iter()
        .map(|word| word.split_once('=').map(|(key, value)| (key.to_string(), value.to_string())).ok_or_else(|| anyhow!("bench line '{line}': '{word}' is no parameter")))
        .collect::<Result<_>>()?;
    devices::from_parameters(words[first - 1], &parameters).map_err(|error| anyhow!("bench line '{line}': {error}"))
}

fn bench_rppd(bench: &str, instance: &str) -> Result<Rppd> {
    match bench_device(bench, instance)? {
        Device::Res(resistor) => Ok(resistor),
        other => bail!("bench instance {instance} is a {}, not an rppd", other.model()),
    }
}

fn bench_mos(bench: &str, instance: &str) -> Result<Mos> {
    match bench_device(bench, instance)? {
        Device::Mos(mos) => Ok(mos),
        other => bail!("bench instance {instance} is a {}, not a MOSFET", other.model()),
    }
}

fn bench_npn(bench: &str, instance: &str) -> Result<Npn13G2> {
    match bench_device(bench, instance)? {
        Device::Npn(npn) => Ok(npn),
        other => bail!("bench instance {instance} is a {}, not an npn13G2", other.model()),
    }
}

fn bench_cmim(bench: &str, instance: &str) -> Result<Cmim> {
    match bench_device(bench, instance)? {
        Device::Cap(cap) => Ok(cap),
        other => bail!("bench instance {instance} is a {}, not a cap_cmim", other.model()),
    }
}

/// The load and follower of the bench, read from the template itself.
fn bench_setup(bench: &str) -> Result<(Load, Follower)> {
    let follower = Follower { npn: bench_npn(bench, "XQfp")?, sink: bench_mos(bench, "XMfp")?, degeneration: bench_rppd(bench, "XRfp")? };
    let load = Load { caps: vec![bench_cmim(bench, "XC3p")?], next_stages: 1, followers: vec![follower.npn] };
    Ok((load, follower))
}

/// The relative error of a prediction, which must lie within the tolerance.
fn agreement(name: &str, predicted: f64, simulated: f64, tolerance: f64) -> Result<f64> {
    if !(simulated.is_finite() && simulated != 0.0 && predicted.is_finite()) {
        bail!("{name}: predicted {predicted} against simulated {simulated} can't be compared");
    }
    let error = predicted / simulated - 1.0;
    if error.abs() > tolerance {
        bail!("{name}: predicted {predicted:.4} is {:+.1} % off the simulated {simulated:.4}, more than {:.0} %", 100.0 * error, 100.0 * tolerance);
    }
    Ok(error)
}

fn prove_at(name: &str) -> Result<()> {
    let corner = corner(name)?;
    let template = read("benches/cml_stage.sp")?;
    let (cells, sized, design) = sized()?;
    let bench = bench::render(&template, &design)?;
    let (stage, reference) = (sized.stage, sized.reference);
    let (load, follower) = bench_setup(&bench)?;
    let table = KitTable::committed()?;
    let kit = table.corner(&corner)?;

    progress(&format!("{name}: predicting from the kit table"));
    let figures = cml::stage_figures(kit, &stage, &reference, &load, Some(&follower), FREQUENCY_HZ)?;
    let follower_vce = figures.follower_vce.clone().ok_or_else(|| anyhow!("no follower V_CE"))?;
    for figure in [&figures.tail, &figures.swing, &figures.delay, &follower_vce] {
        progress(&format!("{name}: {}", figure.to_string().trim_end().replace('\n', "\n    ")));
    }

    progress(&format!("{name}: running ngspice on benches/cml_stage.sp"));
    let outcome = sim::run(&bench, &corner, &cells, &BENCH_FIGURES)?;
    progress(&format!("{name}: ngspice used {:.2} CPU-s on {} equations", outcome.cpu_s, outcome.equations));

    let rows = [
        ("swing_v", figures.swing.value, outcome.figure("swing_v")?),
        ("delay_ps", figures.delay.value * 1e12, outcome.figure("delay_ps")?),
        ("tail_ua", figures.tail.value * 1e6, outcome.figure("tail_ua")?),
        ("vce_max_v", follower_vce.value, outcome.figure("vce_max_v")?),
    ];
    let mut failures = Vec::new();
    for (figure, predicted, simulated) in rows {
        match agreement(figure, predicted, simulated, TOLERANCE) {
            Ok(error) => progress(&format!("{name}: {figure} predicted {predicted:.4}, ngspice {simulated:.4}, {:+.1} %", 100.0 * error)),
            Err(error) => {
                progress(&format!("{name}: {error}"));
                failures.push(error.to_string());
            }
        }
    }

    // Hold every hv gate of the stages and the bias to the kit's rating
    let hv_gate = outcome.figure("hv_gate_max_v")?;
    progress(&format!("{name}: largest hv |V_GS| or |V_GD| {hv_gate:.3} V, rated {HV_GATE_MAX_V} V"));
    if !(hv_gate > 0.0 && hv_gate <= HV_GATE_MAX_V) {
        failures.push(format!("hv_gate_max_v is {hv_gate:.3} V, outside 0 to {HV_GATE_MAX_V} V"));
    }
    if !failures.is_empty() {
        bail!("{name}: {}", failures.join("; "));
    }
    Ok(())
}

#[test]
fn cml_stage_at_tt() {
    prove_at("tt").unwrap();
}

#[test]
fn cml_stage_at_ss_hot_low() {
    prove_at("ss_hot_low").unwrap();
}

/// Run scripts/kit_table.sp at every corner and hold the committed table against it.
#[test]
fn kit_table() {
    let deck = read("scripts/kit_table.sp").unwrap();
    let corners = corners::kit_corners(&corners::load(&root("signoff/fd.limits.toml")).unwrap()).unwrap();
    let mut fresh = Vec::new();
    for corner in &corners {
        progress(&format!("kit table: running ngspice at {}", corner.name));
        let outcome = sim::run(&deck, corner, &[], &KIT_FIGURES).unwrap();
        progress(&format!("kit table: {} used {:.2} CPU-s on {} equations", corner.name, outcome.cpu_s, outcome.equations));
        fresh.push(KitCorner {
            corner: corner.name.clone(),
            process: corner.process.clone(),
            vcc: corner.vcc,
            temp: corner.temp,
            res: corner.res.clone(),
            cap: corner.cap.clone(),
            hbt: corner.hbt.clone(),
            values: KIT_FIGURES.iter().map(|key| (key.to_string(), outcome.figures[*key])).collect(),
        });
    }
    let fresh = KitTable { corners: fresh };

    if std::env::var("LEVSIZE_WRITE_KIT_TABLE").is_ok_and(|value| value == "1") {
        std::fs::write(root("src/equations/kit_table.toml"), fresh.to_toml()).unwrap();
        progress("kit table: src/equations/kit_table.toml written");
        return;
    }

    // Read the committed table only now, so that a table with a new figure can be written
    let committed = KitTable::committed().unwrap();
    for kit in &fresh.corners {
        let corner = corners.iter().find(|corner| corner.name == kit.corner).unwrap();
        let old = committed.corner(corner).unwrap();
        for (key, value) in &kit.values {
            let error = (old.value(key) / value - 1.0).abs();
            assert!(error < 1e-5, "kit table [{}] {key}: committed {} against {value} now; write the table again", kit.corner, old.value(key));
        }
    }
    progress("kit table: the committed table matches the kit");
}

#[test]
fn failed_run_is_an_error() {
    let bench = read("benches/cml_stage.sp").unwrap();
    let corner = corner("tt").unwrap();
    progress("tt: running the bench without its cell, which must fail");
    let error = sim::run(&bench, &corner, &[], &BENCH_FIGURES).unwrap_err();
    let text = format!("{error:#}");
    progress(&format!("tt: failed as it must: {text}"));

    // Remove the kept run folder once it has been named
    let kept = text.split("kept in ").nth(1).and_then(|rest| rest.split(':').next()).expect("the error names the kept folder");
    assert!(Path::new(kept).join("ngspice.log").is_file(), "{text}");
    std::fs::remove_dir_all(kept).unwrap();
}

#[test]
fn step_delay_would_fail_the_proof() {
    let tau: f64 = 165.7e-12;
    let periodic = cml::rc_delay(tau, 1.0 / FREQUENCY_HZ).unwrap();
    assert!(agreement("delay_ps", 0.69 * tau, periodic, TOLERANCE).is_err());
    assert!(agreement("delay_ps", periodic, periodic, TOLERANCE).is_ok());
}

#[test]
fn agreement_limits() {
    assert!(agreement("delay_ps", 119.9, 100.0, 0.2).is_ok());
    assert!(agreement("delay_ps", 120.1, 100.0, 0.2).is_err());
    assert!(agreement("delay_ps", 80.1, 100.0, 0.2).is_ok());
    assert!(agreement("delay_ps", 79.9, 100.0, 0.2).is_err());

    // A factor of two fails either way round
    assert!(agreement("swing_v", 0.8, 0.4, 0.2).is_err());
    assert!(agreement("swing_v", 0.4, 0.8, 0.2).is_err());

    assert!(agreement("swing_v", 0.4, 0.0, 0.2).is_err());
    assert!(agreement("swing_v", 0.4, f64::NAN, 0.2).is_err());
    assert!(agreement("swing_v", f64::INFINITY, 0.4, 0.2).is_err());
}

#[test]
fn bench_setup_reads_the_template() {
    let bench = read("benches/cml_stage.sp").unwrap();
    let (load, follower) = bench_setup(&bench).unwrap();
    let (_, sized, _) = sized().unwrap();
    assert_eq!(load.caps[0].width_nm(), 7_000);
    assert_eq!(follower.sink, sized.stage.tail);
}

#[test]
fn bench_setup_refuses_a_broken_template() {
    let bench = read("benches/cml_stage.sp").unwrap();
    let error = bench_setup(&bench.replace("XQfp", "XQfollow")).unwrap_err();
    assert!(error.to_string().contains("XQfp"), "{error}");
    assert!(bench_setup(&bench.replace("XRfp fpd vss vss rppd w=1u l=1.5u", "XRfp fpd vss vss rppd w=1u l=1.5q")).is_err());
    assert!(bench_setup(&bench.replace("XMfp fp vbn fpd vss sg13_hv_nmos", "XMfp fp vbn fpd vss rppd")).is_err());
    assert!(bench_setup(&bench.replace("XC3p a3p vss cap_cmim", "XC3p a3p vss rppd")).is_err());
}

#[test]
fn bench_template_keeps_its_rules() {
    let bench = read("benches/cml_stage.sp").unwrap();
    assert!(bench.starts_with("* "));
    assert!(!bench.to_ascii_lowercase().contains(".lib"));
    assert!(!bench.to_ascii_lowercase().contains(".include"));
    assert!(!bench.contains(".subckt"));
    assert!(bench.contains("{vcc}") && bench.contains("{vdd}"));
    assert!(bench.contains("rusage equations") && bench.contains("shell sh $ROOT/scripts/ngspice_cpu"));
    for figure in BENCH_FIGURES {
        assert!(bench.contains(&format!("print {figure}")) || bench.contains(&format!(" {figure}\n")), "{figure} is not printed");
    }
}
