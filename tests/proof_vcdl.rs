// Proof of the VCDL equations against ngspice

use anyhow::{bail, Context, Result};
use levsize::corners::{self, Corner};
use levsize::design::Design;
use levsize::equations::vcdl::{self, Line};
use levsize::equations::KitTable;
use levsize::{bench, netlist, sim, sizing, spec};
use std::io::Write;
use std::path::Path;

const FREQUENCY_HZ: f64 = 1.25e9;

// Hold the span within 15 %, so a line model off by a factor of two fails
const TOLERANCE: f64 = 0.15;

/// The four runs of the proof: codes 0 and 15 at both ends of the window.
const FIGURES: [&str; 4] = ["delay_c0_bottom_ps", "delay_c0_top_ps", "delay_c15_bottom_ps", "delay_c15_top_ps"];

fn progress(line: &str) {
    writeln!(std::io::stderr(), "proof_vcdl: {line}").ok();
}

fn root(path: &str) -> std::path::PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join(path)
}

fn corner(name: &str) -> Result<Corner> {
    let all = corners::load(&root("signoff/fd.limits.toml"))?;
    Ok(corners::select(&all, name)?.remove(0))
}

fn sized() -> Result<(Design, Line)> {
    let intent = spec::load(&root("specs/fd.toml"))?;
    let all = corners::load(&root("signoff/fd.limits.toml"))?;
    let design = sizing::size(&intent, &all)?;
    let mut line = sizing::line_from_design(&design, &intent)?;

    // Predict the schematic, which has no wiring
    line.wiring = 0.0;
    Ok((design, line))
}

/// Cut the vcdl bench's loop down to codes 0 and 15 at both window ends.
fn short_bench(template: &str) -> Result<String> {
    let codes = "foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15";
    let points = "set points = ( 1 2 3 4 )";
    if !template.contains(codes) || !template.contains(points) {
        bail!("benches/vcdl.sp no longer holds the loop lines '{codes}' and '{points}'");
    }
    Ok(template.replace(codes, "foreach code 0 15").replace(points, "set points = ( 1 2 )"))
}

/// The relative error of a prediction, which must lie within the tolerance.
fn agreement(name: &str, predicted: f64, simulated: f64, tolerance: f64) -> Result<f64> {
    if !(simulated.is_finite() && simulated != 0.0 && predicted.is_finite()) {
        bail!("{name}: predicted {predicted} against simulated {simulated} can't be compared");
    }
    let error = predicted / simulated - 1.0;
    if error.abs() > tolerance {
        bail!("{name}: predicted {predicted:.1} is {:+.1} % off the simulated {simulated:.1}, more than {:.0} %", 100.0 * error, 100.0 * tolerance);
    }
    Ok(error)
}

/// The delay must fall as vctrl rises, at each code by more than `least` ps.
fn check_sense(code: u32, bottom: f64, top: f64, least: f64) -> Result<()> {
    if !(bottom.is_finite() && top.is_finite()) {
        bail!("code {code}: the delays {bottom} and {top} ps are no numbers");
    }
    if bottom - top <= least {
        bail!("code {code}: the delay is {bottom:.1} ps at the bottom of the window and {top:.1} ps at the top, so it does not fall as vctrl rises");
    }
    Ok(())
}

fn simulate(name: &str, design: &Design) -> Result<sim::Outcome> {
    let template = std::fs::read_to_string(root("benches/vcdl.sp")).context("benches/vcdl.sp")?;
    let deck = bench::render(&short_bench(&template)?, design)?;
    let cells: Vec<String> = design.cells.iter().map(netlist::subcircuit).collect();
    progress(&format!("{name}: running ngspice on the vcdl bench, codes 0 and 15 at both window ends"));
    let outcome = sim::run(&deck, &corner(name)?, &cells, &FIGURES)?;
    progress(&format!("{name}: ngspice used {:.1} CPU-s on {} equations", outcome.cpu_s, outcome.equations));
    Ok(outcome)
}

fn prove_at(name: &str) -> Result<()> {
    let (design, line) = sized()?;
    let corner = corner(name)?;
    let table = KitTable::committed()?;
    let kit = table.corner(&corner)?;
    let (bottom, top) = line.window.ends(corner.vdd)?;

    progress(&format!("{name}: predicting from the kit table"));
    let shortest = vcdl::line_delay(kit, &line, corner.vdd, 0, top, FREQUENCY_HZ)?;
    let longest = vcdl::line_delay(kit, &line, corner.vdd, 15, bottom, FREQUENCY_HZ)?;
    for figure in [&shortest, &longest] {
        progress(&format!("{name}: {}", figure.to_string().trim_end().replace('\n', "\n    ")));
    }

    let outcome = simulate(name, &design)?;
    let simulated = (outcome.figure("delay_c0_top_ps")?, outcome.figure("delay_c15_bottom_ps")?);
    let rows = [
        ("code 0 at the top", shortest.value * 1e12, simulated.0),
        ("code 15 at the bottom", longest.value * 1e12, simulated.1),
        ("span", (longest.value - shortest.value) * 1e12, simulated.1 - simulated.0),
    ];
    let mut failures = Vec::new();
    for (figure, predicted, found) in rows {
        match agreement(figure, predicted, found, TOLERANCE) {
            Ok(error) => progress(&format!("{name}: {figure} predicted {predicted:.1} ps, ngspice {found:.1} ps, {:+.1} %", 100.0 * error)),
            Err(error) => {
                progress(&format!("{name}: {error}"));
                failures.push(error.to_string());
            }
        }
    }
    for code in [0, 15] {
        let sense = check_sense(code, outcome.figure(&format!("delay_c{code}_bottom_ps"))?, outcome.figure(&format!("delay_c{code}_top_ps"))?, 0.0);
        if let Err(error) = sense {
            failures.push(error.to_string());
        }
    }
    if !failures.is_empty() {
        bail!("{name}: {}", failures.join("; "));
    }
    progress(&format!("{name}: the span and the sense agree"));
    Ok(())
}

/// Run the corners one after another, so this file holds one ngspice at a time.
#[test]
fn vcdl_span_and_sense() {
    let failures: Vec<String> = ["tt", "ss_hot_low", "ff_cold_high"].iter().filter_map(|name| prove_at(name).err().map(|error| format!("{error:#}"))).collect();
    assert!(failures.is_empty(), "{}", failures.join("\n"));
}

/// The line at code 15 with its input balanced, at its operating point, for the hv gate probes.
const DC_DECK: &str = "* vcdl hv gate voltages at a DC point
Vcc vcc 0 {vcc}
Vdd vdd 0 {vdd}
Vss vss 0 0
Xbias vbn vcc vss bias
Vinp inp 0 {vcc-0.19}
Vinn inn 0 {vcc-0.19}
Vgate gate 0 {vcc-0.7}
Vctrl vctrl 0 0.3
Xdut inp inn outp outn gate gate gate gate vctrl vbn vdd vcc vss vcdl
.ic v(outp)={vcc-0.19} v(outn)={vcc-0.19}
.ic v(xdut.n1p)={vcc-0.19} v(xdut.n1n)={vcc-0.19} v(xdut.n2p)={vcc-0.19} v(xdut.n2n)={vcc-0.19}
.ic v(xdut.n3p)={vcc-0.19} v(xdut.n3n)={vcc-0.19} v(xdut.n4p)={vcc-0.19} v(xdut.n4n)={vcc-0.19}
.ic v(xdut.xs1.midp)={vcc-0.19} v(xdut.xs1.midn)={vcc-0.19} v(xdut.xs2.midp)={vcc-0.19} v(xdut.xs2.midn)={vcc-0.19}
.ic v(xdut.xs3.midp)={vcc-0.19} v(xdut.xs3.midn)={vcc-0.19} v(xdut.xs4.midp)={vcc-0.19} v(xdut.xs4.midn)={vcc-0.19}
.ic v(xdut.mixp)={vcc-0.19} v(xdut.mixn)={vcc-0.19}
.nodeset v(vbn)=1.2 v(xdut.xmix.ee)={vcc-0.85} v(xdut.xmix.el)={vcc-0.85} v(xdut.xmix.cs)=0.9
.nodeset v(xdut.sctrl)=2.0 v(xdut.sref)=2.0 v(xdut.xsh.pbias)={vcc-1.5}
.control
* solve the operating point with the pairs held balanced, as the vcdl bench does, and keep 20 ps of it
tran 1p 20p
* levsize: hv_gate_now xdut vcdl
print hv_gate_now
rusage equations
shell sh $ROOT/scripts/ngspice_cpu
.endc
.end
";

/// By hand: at code 15 every switch gate sits at the bench's 0.7 V below vcc with its source at ground, and no other
/// hv device of the line sees as much (the tails and the shift devices hold at most about 1.6 V), so the largest hv
/// gate voltage is vcc - 0.7 V.
#[test]
fn hv_gate_voltage_of_the_line_at_dc_matches_the_hand_figure() {
    let (design, _) = sized().unwrap();
    let tt = corner("tt").unwrap();
    let deck = bench::render(DC_DECK, &design).unwrap();
    let cells: Vec<String> = design.cells.iter().map(netlist::subcircuit).collect();
    progress("tt: solving the line at code 15 with the hv gate probes");
    let found = sim::run(&deck, &tt, &cells, &["hv_gate_now"]).unwrap().figure("hv_gate_now").unwrap();
    let hand = tt.vcc - 0.7;
    progress(&format!("tt: hv_gate_now = {found:.4} V, {hand:.4} V by hand"));
    assert!((found / hand - 1.0).abs() < 0.01, "{found} V against {hand} V");
}

/// code_shift at code 15, at its operating point.
const RAIL_DECK: &str = "* code_shift hv gate voltages at a DC point
Vcc vcc 0 {vcc}
Vdd vdd 0 {vdd}
Vss vss 0 0
Xdut vdd vdd vdd vdd hv0 hv1 hv2 hv3 vdd vcc vss code_shift
.control
op
* levsize: hv_gate_now xdut code_shift
let rail_v = v(xdut.vrail)
print hv_gate_now rail_v
rusage equations
shell sh $ROOT/scripts/ngspice_cpu
.endc
.end
";

/// The code rail by hand: the bleed diode's square-law current through the npn13G2 diode, whose Vbe follows the
/// kit table's slope, solved by bisection for the rail at which both agree.
fn rail_by_hand(kit: &levsize::equations::KitCorner, vcc: f64, design: &Design) -> Result<f64> {
    use levsize::devices::Device;
    let cell = design.cell("code_shift").context("the design holds no code_shift")?;
    let npn = match cell.instance("XQ1").map(|instance| instance.device) {
        Some(Device::Npn(npn)) => npn,
        other => bail!("code_shift XQ1 is {other:?}, not the rail's npn13G2"),
    };
    let bleed = match cell.instance("XM1").map(|instance| instance.device) {
        Some(Device::Mos(mos)) => mos,
        other => bail!("code_shift XM1 is {other:?}, not the rail's bleed"),
    };
    let (threshold, gain, _) = levsize::equations::cml::mos_fit(kit, &bleed)?;
    let mismatch = |rail: f64| -> Result<f64> {
        let current = 0.5 * gain * (rail - threshold).max(1e-3).powi(2);
        Ok(vcc - levsize::equations::cml::npn_vbe(kit, &npn, current)? - rail)
    };
    let (mut low, mut high) = (threshold + 0.05, vcc);
    for _ in 0..60 {
        let middle = (low + high) / 2.0;
        if mismatch(middle)? > 0.0 {
            low = middle;
        } else {
            high = middle;
        }
    }
    Ok((low + high) / 2.0)
}

/// By hand: at code 15 every shifter output and every latch node sits at the rail or at ground with no DC load, so
/// the largest hv gate voltage is the rail's, vcc less the npn13G2 diode's Vbe at the bleed current.
#[test]
fn hv_gate_voltage_of_the_code_path_at_dc_matches_the_hand_figure() {
    let (design, _) = sized().unwrap();
    let tt = corner("tt").unwrap();
    let table = KitTable::committed().unwrap();
    let hand = rail_by_hand(table.corner(&tt).unwrap(), tt.vcc, &design).unwrap();
    let deck = bench::render(RAIL_DECK, &design).unwrap();
    let cells: Vec<String> = design.cells.iter().map(netlist::subcircuit).collect();
    progress("tt: solving code_shift at code 15 with the hv gate probes");
    let outcome = sim::run(&deck, &tt, &cells, &["hv_gate_now", "rail_v"]).unwrap();
    let (found, rail) = (outcome.figure("hv_gate_now").unwrap(), outcome.figure("rail_v").unwrap());
    progress(&format!("tt: hv_gate_now = {found:.4} V, rail {rail:.4} V, {hand:.4} V by hand, vcc = {} V", tt.vcc));
    assert!((found / hand - 1.0).abs() < 0.02, "{found} V against {hand:.4} V by hand");
    assert!(hand < tt.vcc - 0.35, "the rail by hand sits at {hand} V");
}

#[test]
fn agreement_limits() {
    assert!(agreement("span", 114.9, 100.0, TOLERANCE).is_ok());
    assert!(agreement("span", 115.1, 100.0, TOLERANCE).is_err());
    assert!(agreement("span", 85.1, 100.0, TOLERANCE).is_ok());
    assert!(agreement("span", 84.9, 100.0, TOLERANCE).is_err());

    // A factor of two fails either way round
    assert!(agreement("span", 1000.0, 500.0, TOLERANCE).is_err());
    assert!(agreement("span", 500.0, 1000.0, TOLERANCE).is_err());
    assert!(agreement("span", 500.0, 0.0, TOLERANCE).is_err());
    assert!(agreement("span", f64::NAN, 500.0, TOLERANCE).is_err());
}

#[test]
fn swapped_sense_fails() {
    assert!(check_sense(0, 680.0, 580.0, 0.0).is_ok());
    let error = check_sense(0, 580.0, 680.0, 0.0).unwrap_err();
    assert!(error.to_string().contains("does not fall"), "{error}");
    assert!(check_sense(15, 900.0, 900.0, 0.0).is_err());
    assert!(check_sense(15, 900.1, 900.0, 0.0).is_ok());
    assert!(check_sense(15, f64::NAN, 900.0, 0.0).is_err());
}

#[test]
fn predicted_sense_is_right() {
    let (_, line) = sized().unwrap();
    let table = KitTable::committed().unwrap();
    for name in ["tt", "ss_hot_low", "ff_cold_high"] {
        let corner = corner(name).unwrap();
        let kit = table.corner(&corner).unwrap();
        let (bottom, top) = line.window.ends(corner.vdd).unwrap();
        for code in [0, 15] {
            let low = vcdl::line_delay(kit, &line, corner.vdd, code, bottom, FREQUENCY_HZ).unwrap().value * 1e12;
            let high = vcdl::line_delay(kit, &line, corner.vdd, code, top, FREQUENCY_HZ).unwrap().value * 1e12;
            check_sense(code, low, high, 0.0).unwrap();
        }
    }
}

#[test]
fn short_bench_keeps_the_loop() {
    let template = std::fs::read_to_string(root("benches/vcdl.sp")).unwrap();
    let short = short_bench(&template).unwrap();
    assert!(short.contains("foreach code 0 15\n"));
    assert!(!short.contains("( 1 2 3 4 )"));
    assert!(short_bench(&template.replace("foreach code 0 1 2", "foreach code 0 2")).is_err());
    assert!(short_bench("* empty\n").is_err());
}

#[test]
fn bench_template_keeps_its_rules() {
    let template = std::fs::read_to_string(root("benches/vcdl.sp")).unwrap();
    assert!(template.starts_with("* "));
    let lower = template.to_ascii_lowercase();
    assert!(!lower.contains(".lib") && !lower.contains(".include") && !template.contains(".subckt"));
    assert!(template.contains("{vcc}") && template.contains("{vdd}"));
    assert!(template.contains(bench::VCE_MARKER) && template.contains(bench::HV_GATE_MARKER));
    assert!(template.contains("print hv_gate_max_v"));
    assert!(template.contains("print kv_step_v") && template.contains("print vce_max_v"));
    assert!(template.contains("rusage equations") && template.contains("shell sh $ROOT/scripts/ngspice_cpu"));
    let (design, _) = sized().unwrap();
    assert!(bench::render(&template, &design).is_ok());
    assert!(template.lines().any(|line| line.split_whitespace().last() == Some("bias")), "the bench does not place the bias cell");
    let kv_step = format!("let kv_step_v = {}", vcdl::KV_STEP_V);
    assert!(template.contains(&kv_step), "the bench's Kv step differs from the equations' {}", vcdl::KV_STEP_V);
}

#[test]
fn garbled_run_fails() {
    let log = "delay_c0_top_ps = 580.4\ndelay_c0_bottom_ps = x\n";
    let error = sim::parse(log, Some(0), &FIGURES).unwrap_err();
    assert!(error.to_string().contains("delay_c0_bottom_ps"), "{error}");
    let missing = sim::parse("delay_c0_top_ps = 580.4\n", Some(0), &FIGURES).unwrap_err();
    assert!(missing.to_string().contains("delay_c0_bottom_ps"), "{missing}");
}
