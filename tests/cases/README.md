# Test cases

These files are inputs of levsize's own unit tests. Each was written by the project.

| file | what it holds |
|---|---|
| `cml_stage_good.log` | ngspice's output of one run of `benches/cml_stage.sp` at tt, rendered and run as `sim::run` does (KLU, one thread) |
| `no_operating_point.log` | ngspice's output of a run whose operating point failed, ending in `Error: Transient op failed` |

Make the first again after a change to the bench's figures, and update the values that `src/sim.rs` asserts.
