// Design-review cases run in ngspice

use levsize::corners;
use levsize::bench::{self, HV_GATE_MAX_V};
use levsize::{netlist, sim, sizing, spec};
use std::io::Write;
use std::path::Path;

const LOADS_FF: [u32; 5] = [0, 100, 150, 200, 225];

fn progress(line: &str) {
    writeln!(std::io::stderr(), "review_cases: {line}").ok();
}

fn root(path: &str) -> std::path::PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join(path)
}

/// Second review S1: four single CML stages can't delay a 1.25 GHz input by one period while they still switch.
#[test]
fn four_single_stages_fall_short_of_one_period() {
    let intent = spec::load(&root("specs/fd.toml")).unwrap();
    let all = corners::load(&root("signoff/fd.limits.toml")).unwrap();
    let design = sizing::size(&intent, &all).unwrap();
    let cells: Vec<String> = design.cells.iter().map(netlist::subcircuit).collect();
    let template = std::fs::read_to_string(root("benches/review_four_stages.sp")).unwrap();
    let bench = bench::render(&template, &design).unwrap();
    let tt = corners::select(&all, "tt").unwrap().remove(0);

    let mut wanted = Vec::new();
    for load in LOADS_FF {
        wanted.push(format!("delay_{load}f_ps"));
        wanted.push(format!("amplitude_{load}f"));
    }
    wanted.push("hv_gate_max_v".to_string());
    let names: Vec<&str> = wanted.iter().map(String::as_str).collect();
    progress("tt: running five chains of four stages, 10 cycles");
    let outcome = sim::run(&bench, &tt, &cells, &names).unwrap();
    progress(&format!("tt: ngspice used {:.2} CPU-s on {} equations", outcome.cpu_s, outcome.equations));

    // Print the table and hold every chain below one period
    let mut delays = Vec::new();
    for load in LOADS_FF {
        let delay = outcome.figure(&format!("delay_{load}f_ps")).unwrap();
        let amplitude = outcome.figure(&format!("amplitude_{load}f")).unwrap();
        progress(&format!("tt: {load:>3} fF a stage output: four stages {delay:6.1} ps, amplitude {amplitude:.2} of the unloaded chain"));
        assert!(delay < 800.0, "four stages at {load} fF reach {delay} ps");
        delays.push(delay);
    }

    let hv_gate = outcome.figure("hv_gate_max_v").unwrap();
    progress(&format!("tt: largest hv |V_GS| or |V_GD| {hv_gate:.3} V, rated {HV_GATE_MAX_V} V"));
    assert!(hv_gate > 0.0 && hv_gate <= HV_GATE_MAX_V, "hv_gate_max_v is {hv_gate} V");

    // Check that each added load buys less delay, so the chain saturates below one period
    let per_fifty = |from: usize, to: usize| (delays[to] - delays[from]) / (LOADS_FF[to] - LOADS_FF[from]) as f64 * 50.0;
    assert!(per_fifty(3, 4) < per_fifty(1, 2), "the delay per 50 fF does not fall with load: {delays:?}");
}
