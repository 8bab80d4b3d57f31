// hv gate probes in ngspice

use levsize::circuit::Cell;
use levsize::corners;
use levsize::design::Design;
use levsize::devices::{Device, Mos};
use levsize::{bench, netlist, sim};
use std::io::Write;
use std::path::Path;

fn progress(line: &str) {
    writeln!(std::io::stderr(), "probes: {line}").ok();
}

/// Two hv NMOS in a cell of their own, in the order given, each as (drain, gate, source).
fn pair_design(first: [&str; 3], second: [&str; 3]) -> Design {
    let device = || Device::Mos(Mos::hv_nmos(2_000, 1_000, 1).unwrap());
    let mut cell = Cell::new("probed", &["a", "b", "c", "d", "e", "vss"]);
    cell.add("XM1", device(), &[first[0], first[1], first[2], "vss"]).unwrap();
    cell.add("XM2", device(), &[second[0], second[1], second[2], "vss"]).unwrap();
    Design { spec: "specs/fd.toml".into(), corners: vec!["tt".into()], cells: vec![cell], predictions: vec![] }
}

/// Hold the cell's ports at fixed levels, solve the operating point and print the probes' figure.
const DECK: &str = "* hv gate probes at a DC point
Va a 0 0.5
Vb b 0 1.0
Vc c 0 2.0
Vd d 0 0.2
Ve e 0 3.0
Xdut a b c d e 0 probed
.control
op
* levsize: hv_gate_now xdut probed
print hv_gate_now
rusage equations
shell sh $ROOT/scripts/ngspice_cpu
.endc
.end
";

fn largest(design: &Design) -> f64 {
    let corner = corners::select(&corners::load(&Path::new(env!("CARGO_MANIFEST_DIR")).join("signoff/fd.limits.toml")).unwrap(), "tt").unwrap().remove(0);
    let deck = bench::render(DECK, design).unwrap();
    let cells: Vec<String> = design.cells.iter().map(netlist::subcircuit).collect();
    sim::run(&deck, &corner, &cells, &["hv_gate_now"]).unwrap().figure("hv_gate_now").unwrap()
}

/// Run both devices in each order and hold the figure to the hand calculation.
fn holds_in_either_order(case: &str, first: [&str; 3], second: [&str; 3], expected: f64) {
    for (order, design) in [("first", pair_design(first, second)), ("second", pair_design(second, first))] {
        let found = largest(&design);
        progress(&format!("{case}, larger device {order}: hv_gate_now = {found:.4} V, {expected} V by hand"));
        assert!((found - expected).abs() < 1e-3, "{case}, larger device {order}: {found}");
    }
}

#[test]
fn gate_to_source_is_taken_in_either_order() {
    // Gates at 2.0 V and 1.0 V over a source at 0 V and a drain at 0.5 V: the larger is 2.0 V
    holds_in_either_order("gate to source", ["a", "c", "vss"], ["a", "b", "vss"], 2.0);
}

#[test]
fn gate_to_drain_counts_too() {
    // A gate at 0.2 V under a drain at 3.0 V sees 2.8 V, more than the other device's 2.0 V to its source
    holds_in_either_order("gate to drain", ["e", "d", "vss"], ["a", "c", "vss"], 2.8);
}
