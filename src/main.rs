// levsize command line

use anyhow::{bail, Context, Result};
use clap::{Parser, Subcommand};
use levsize::{corners, design::Design, netlist, sizing, spec};
use std::path::PathBuf;

#[derive(Parser)]
#[command(name = "levsize", version, about = "Sizes and lays out the delay-line frequency discriminator on IHP SG13G2")]
struct Arguments {
    #[command(subcommand)]
    command: Command,
}

#[derive(Subcommand)]
enum Command {
    /// Size a block from its spec at the chosen corners
    Size {
        /// Block to size (only fd)
        block: String,
        #[arg(long)]
        spec: PathBuf,
        /// Corner names separated by commas, or all
        #[arg(long, default_value = "all")]
        corners: String,
        /// Limits file that holds the corners
        #[arg(long, default_value = "signoff/fd.limits.toml")]
        limits: PathBuf,
        #[arg(short, long)]
        out: PathBuf,
    },
    /// Write a view of a sized design
    Emit {
        /// spice, gds or lef
        view: String,
        build: PathBuf,
        #[arg(long, default_value = "signoff/fd.limits.toml")]
        limits: PathBuf,
    },
    /// Compare predictions with simulation
    Check {
        build: PathBuf,
        #[arg(long, default_value_t = 40)]
        mc: u32,
        #[arg(long, default_value_t = 7)]
        seed: u64,
    },
    /// Print an equation of the design term by term
    Explain { what: String, build: PathBuf },
    /// Work out a bench's figures from its ngspice log (run as a signoff post step)
    Measure {
        /// vcdl
        bench: String,
        /// ngspice log of the bench
        log: PathBuf,
        /// Input period in ps
        #[arg(long, default_value_t = 800.0)]
        period_ps: f64,
        /// Log of the vcdl bench, to compare the delays of a stepping study (scripts/vcdl_stepping) with
        #[arg(long)]
        against: Option<PathBuf>,
    },
}

fn pdk_root() -> Result<String> {
    levsize::sim::pdk_root()
}

fn run(arguments: Arguments) -> Result<()> {
    match arguments.command {
        Command::Size { block, spec, corners: wanted, limits, out } => {
            if block != "fd" {
                bail!("unknown block '{block}' (levsize sizes fd)");
            }
            pdk_root()?;
            let intent = spec::load(&spec)?;
            let known = corners::load(&limits)?;
            let chosen = corners::select(&known, &wanted).with_context(|| format!("--corners {wanted}"))?;
            let design = sizing::size(&intent, &chosen)?;
            design.write(&out)?;
            println!("levsize: sized {} cells at {} corners into {}", design.cells.len(), chosen.len(), out.display());

            // Show the line's tightest predictions over the corners and the extremes of process, vdd and temperature
            for (figure, greatest) in [("vcdl.kv_ratio", true), ("vcdl.step_over_range", true), ("vcdl.reach_margin_ps", false)] {
                let found = design.predictions.iter().filter(|prediction| prediction.figure == figure);
                let worst = if greatest { found.max_by(|a, b| a.value.total_cmp(&b.value)) } else { found.min_by(|a, b| a.value.total_cmp(&b.value)) };
                let worst = worst.ok_or_else(|| anyhow::anyhow!("the design predicts no {figure}"))?;
                println!("levsize: {figure} is at {} {:.3} at {}, over the corners and every process at both vdd and temperature extremes", if greatest { "most" } else { "least" }, worst.value, worst.corner);
            }

            // Show the detector and pump predictions at each corner
            for figure in ["pfd.t_rst_ps", "cp2.static_error_budget_ps", "cp1.k_pdcp_ua_per_ps", "cp1.trim_need_ua"] {
                let values: Vec<String> = chosen.iter().filter_map(|corner| design.predictions.iter().find(|prediction| prediction.figure == figure && prediction.corner == corner.name)).map(|prediction| format!("{:.3} at {}", prediction.value, prediction.corner)).collect();
                if values.len() != chosen.len() {
                    anyhow::bail!("the design predicts {figure} at {} of {} corners", values.len(), chosen.len());
                }
                println!("levsize: {figure} is {}", values.join(", "));
            }
            Ok(())
        }
        Command::Emit { view, build, limits } => {
            let design = Design::load(&build)?;
            match view.as_str() {
                "spice" => {
                    let root = pdk_root()?;
                    netlist::emit(&build, &design, &corners::load(&limits)?, &root)?;
                    println!("levsize: wrote {} subcircuits to {}", design.cells.len(), build.join("spice").display());
                    let count = levsize::bench::emit(&build, std::path::Path::new("benches"), &design)?;
                    println!("levsize: rendered {count} testbenches into {}", build.join("benches").display());
                    Ok(())
                }
                "gds" => {
                    pdk_root()?;
                    let (drawn, waiting): (Vec<_>, Vec<_>) = design.cells.iter().cloned().partition(|cell| levsize::layout::DRAWN.contains(&cell.name.as_str()));
                    levsize::layout::emit_gds(&build, &drawn)?;
                    println!("levsize: wrote {} layouts to {}", drawn.len(), build.join("gds").display());
                    for cell in waiting {
                        println!("levsize: {} has no layout yet (pending row levsize:cell:{})", cell.name, cell.name);
                    }
                    Ok(())
                }
                "lef" => {
                    levsize::layout::emit_lef(&build, &design.cells)?;
                    println!("levsize: wrote the abstracts to {}", build.join("lef").display());
                    Ok(())
                }
                other => bail!("unknown view '{other}' (spice, gds or lef)"),
            }
        }
        Command::Measure { bench, log, period_ps, against } => {
            if bench != "vcdl" {
                bail!("unknown bench '{bench}' (levsize measures vcdl)");
            }
            let text = std::fs::read_to_string(&log).with_context(|| format!("{}: cannot be read", log.display()))?;
            let delays = levsize::measure::parse(&text).with_context(|| format!("{}", log.display()))?;
            if let Some(reference) = against {
                let other = std::fs::read_to_string(&reference).with_context(|| format!("{}: cannot be read", reference.display()))?;
                let separate = levsize::measure::parse(&other).with_context(|| format!("{}", reference.display()))?;
                let found = levsize::measure::stepping_error(&delays, &separate)?;
                println!("stepping_error_ps = {:.4}\nworst: {} stepped {:.3} ps, separate {:.3} ps", found.gap_ps(), found.name, found.stepped_ps, found.separate_ps);
                if found.gap_ps() > levsize::measure::STEPPING_TOLERANCE_PS {
                    bail!("{} lies {:.3} ps from the separate run, over {} ps", found.name, found.gap_ps(), levsize::measure::STEPPING_TOLERANCE_PS);
                }
                return Ok(());
            }
            let cost = levsize::measure::cost(&text).with_context(|| format!("{}", log.display()))?;
            print!("{}{}", levsize::measure::figures(&delays, period_ps)?.lines(), cost.lines());
            Ok(())
        }
        Command::Check { .. } => bail!("levsize check is not built yet (pending row levsize:command:check)"),
        Command::Explain { what, .. } => bail!("levsize explain {what} is not built yet (pending row levsize:command:explain_kfd)"),
    }
}

fn main() {
    if let Err(error) = run(Arguments::parse()) {
        eprintln!("levsize: {error:#}");
        std::process::exit(1);
    }
}
