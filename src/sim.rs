// ngspice runner

use crate::corners::Corner;
use anyhow::{anyhow, bail, Context, Result};
use std::collections::BTreeMap;
use std::path::{Path, PathBuf};
use std::process::Command;
use std::sync::atomic::{AtomicUsize, Ordering};

/// The line that `rusage time` prints: ngspice's analysis time, which this build counts in wall-clock seconds.
const ANALYSIS_LINE: &str = "Total analysis time (seconds)";


/// Figures of one finished run, with ngspice's own log.
#[derive(Debug, Clone, PartialEq)]
pub struct Outcome {
    pub figures: BTreeMap<String, f64>,
    pub cpu_s: f64,
    pub analysis_s: Option<f64>,
    pub equations: usize,
    pub log: String,
}

impl Outcome {
    pub fn figure(&self, name: &str) -> Result<f64> {
        self.figures.get(name).copied().ok_or_else(|| anyhow!("ngspice printed no figure '{name}'"))
    }
}

/// The kit folder named by `PDK_ROOT`.
pub fn pdk_root() -> Result<String> {
    kit_root(std::env::var("PDK_ROOT").ok())
}

fn kit_root(value: Option<String>) -> Result<String> {
    let root = value.ok_or_else(|| anyhow!("PDK_ROOT is not set; it must name the folder that holds ihp-sg13g2"))?;
    let models = Path::new(&root).join("ihp-sg13g2/libs.tech/ngspice/models");
    if !models.is_dir() {
        bail!("PDK_ROOT={root} holds no ihp-sg13g2 ngspice models ({} is missing)", models.display());
    }
    Ok(root)
}

/// The `.spiceinit` of a run: one thread and every OSDI model of the kit.
pub fn spiceinit(pdk_root: &str) -> Result<String> {
    let folder = Path::new(pdk_root).join("ihp-sg13g2/libs.tech/ngspice/osdi");
    let mut models: Vec<PathBuf> = std::fs::read_dir(&folder)
        .with_context(|| format!("{}: cannot be read", folder.display()))?
        .filter_map(|entry| entry.ok().map(|entry| entry.path()))
        .filter(|path| path.extension().is_some_and(|extension| extension == "osdi"))
        .collect();
    if models.is_empty() {
        bail!("{} holds no .osdi model", folder.display());
    }
    models.sort();
    let mut text = String::from("set num_threads=1\nset ng_nomodcheck\n");
    for model in models {
        text.push_str(&format!("osdi {}\n", model.display()));
    }
    Ok(text)
}

/// Models, temperature and supplies of a corner, as a deck's header.
pub fn corner_header(corner: &Corner, pdk_root: &str) -> String {
    let mut text = format!("* corner {}\n", corner.name);
    for line in corner.model_lines(pdk_root) {
        text.push_str(&line);
        text.push('\n');
    }
    text.push_str(&format!(".param vdd={} vcc={}\n.temp {}\n", corner.vdd, corner.vcc, corner.temp));

    // Solve with KLU, as sign-off does
    text.push_str(".options klu\n");
    text
}

/// Put the corner header and the cells below the template's title line.
pub fn render(template: &str, corner: &Corner, pdk_root: &str, cells: &[String]) -> Result<String> {
    let (title, body) = template.split_once('\n').unwrap_or((template, ""));
    if !title.starts_with('*') || title.trim_start_matches('*').trim().is_empty() {
        bail!("the deck must begin with a title line ('* ...'), not '{title}'");
    }
    let mut deck = format!("{title}\n{}", corner_header(corner, pdk_root));
    for cell in cells {
        deck.push_str(cell);
        if !cell.ends_with('\n') {
            deck.push('\n');
        }
    }
    deck.push_str(body);
    Ok(deck)
}

/// Read the wanted `name = number` figures, the equation count and the CPU time from ngspice's output.
pub fn parse(log: &str, exit_code: Option<i32>, wanted: &[&str]) -> Result<Outcome> {
    let errors: Vec<&str> = log.lines().map(str::trim).filter(|line| line.to_ascii_lowercase().starts_with("error")).collect();
    if !errors.is_empty() {
        bail!("ngspice reported {} error line(s), first: {}", errors.len(), errors[0]);
    }
    match exit_code {
        Some(0) => {}
        Some(code) => bail!("ngspice exited with status {code}"),
        None => bail!("ngspice was stopped by a signal"),
    }

    let mut figures = BTreeMap::new();
    let mut analysis_s = None;
    for line in log.lines() {
        let Some((name, value)) = line.split_once('=') else { continue };
        let name = name.trim();
        if name == ANALYSIS_LINE {
            analysis_s = Some(number(name, value)?);
        } else if wanted.contains(&name) {
            figures.insert(name.to_string(), number(name, value)?);
        }
    }
    for name in wanted {
        if !figures.contains_key(*name) {
            bail!("ngspice printed no figure '{name}'");
        }
    }
    let cost = crate::measure::cost(log)?;
    Ok(Outcome { figures, cpu_s: cost.cpu_s, analysis_s, equations: cost.equations, log: log.to_string() })
}

fn number(name: &str, text: &str) -> Result<f64> {
    let value: f64 = text.trim().parse().map_err(|_| anyhow!("figure '{name}' has the value '{}', which is no number", text.trim()))?;
    if !value.is_finite() {
        bail!("figure '{name}' is {value}");
    }
    Ok(value)
}

/// A fresh folder under the system's temporary folder.
fn run_folder() -> Result<PathBuf> {
    static COUNT: AtomicUsize = AtomicUsize::new(0);
    let stamp = std::time::SystemTime::now().duration_since(std::time::UNIX_EPOCH).map(|time| time.as_nanos()).unwrap_or(0);
    let folder = std::env::temp_dir().join(format!("levsize-sim-{}-{}-{stamp}", std::process::id(), COUNT.fetch_add(1, Ordering::Relaxed)));
    std::fs::create_dir(&folder).with_context(|| format!("{}: cannot be made", folder.display()))?;
    Ok(folder)
}

/// Render a template at one corner, run `ngspice -b` on one thread and read the wanted figures.
///
/// `$ROOT` in the template names the project's root, the current folder, as sign-off does.
/// The run folder is removed after a good run and kept after a failed one, so its deck and log can be read.
pub fn run(template: &str, corner: &Corner, cells: &[String], wanted: &[&str]) -> Result<Outcome> {
    let pdk_root = pdk_root()?;
    let project = std::env::current_dir().context("the current folder can't be read")?;
    let deck = render(&template.replace("$ROOT", &project.to_string_lossy()), corner, &pdk_root, cells)?;
    let folder = run_folder()?;
    std::fs::write(folder.join(".spiceinit"), spiceinit(&pdk_root)?)?;
    std::fs::write(folder.join("deck.sp"), &deck)?;

    // Point ngspice at this folder's .spiceinit, whatever the caller's environment says
    let log_file = std::fs::File::create(folder.join("ngspice.log")).with_context(|| format!("{}: cannot be written", folder.display()))?;
    let status = Command::new("ngspice")
        .args(["-b", "deck.sp"])
        .current_dir(&folder)
        .env("SPICE_USERINIT_DIR", &folder)
        .env("OMP_NUM_THREADS", "1")
        .stdout(log_file.try_clone()?)
        .stderr(log_file)
        .status()
        .map_err(|error| anyhow!("ngspice cannot be started: {error}"))?;
    let parsed = match std::fs::read_to_string(folder.join("ngspice.log")) {
        Ok(log) => parse(&log, status.code(), wanted),
        Err(error) => Err(anyhow!("ngspice left no log: {error}")),
    };

    match parsed {
        Ok(outcome) => {
            std::fs::remove_dir_all(&folder).ok();
            Ok(outcome)
        }
        Err(error) => Err(error.context(format!("ngspice run at corner {} failed; deck and log kept in {}", corner.name, folder.display()))),
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn case(name: &str) -> String {
        let path = Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases").join(name);
        std::fs::read_to_string(&path).unwrap_or_else(|error| panic!("{}: {error}", path.display()))
    }

    fn tt() -> Corner {
        crate::corners::parse("[[corner]]\nname = \"tt\"\nprocess = \"tt\"\nvdd = 1.2\ntemp = 27\nparams = {vcc = 3.3}\n").unwrap().remove(0)
    }

    const WANTED: [&str; 4] = ["swing_v", "tail_ua", "delay_ps", "vce_max_v"];

    fn good(log: &str) -> Result<Outcome> {
        parse(log, Some(0), &WANTED)
    }

    #[test]
    fn reads_a_good_run() {
        let outcome = good(&case("cml_stage_good.log")).unwrap();
        assert_eq!(outcome.figure("swing_v").unwrap(), 0.3746445);
        assert_eq!(outcome.figure("delay_ps").unwrap(), 98.9965);
        assert!((outcome.cpu_s - 0.47).abs() < 1e-9);
        assert_eq!(outcome.analysis_s, Some(0.40754));
        assert_eq!(outcome.equations, 264);
        assert!(outcome.figure("gain").is_err());
    }

    #[test]
    fn measure_lines_with_trailing_text_are_no_figures() {
        let outcome = parse(&case("cml_stage_good.log"), Some(0), &["swing_v"]).unwrap();
        assert_eq!(outcome.figures.len(), 1);
        assert_eq!(parse(&case("cml_stage_good.log"), Some(0), &["rise_in"]).unwrap().figure("rise_in").unwrap(), 5.008461e-09);
        let error = parse(&case("cml_stage_good.log"), Some(0), &["vce_peak"]).unwrap_err();
        assert!(error.to_string().contains("no number"), "{error}");
    }

    #[test]
    fn error_line_fails() {
        let error = good(&case("no_operating_point.log")).unwrap_err();
        assert!(error.to_string().contains("error line"), "{error}");

        // A failed measurement fails the run even though every figure was printed
        let log = format!("{}Error: measure  rise_out  when(WHEN) : out of interval\n", case("cml_stage_good.log"));
        assert!(good(&log).is_err());
        let log = format!("{}Warning: Dynamic gmin stepping failed\n", case("cml_stage_good.log"));
        assert!(good(&log).is_ok());
    }

    #[test]
    fn nonzero_exit_fails() {
        let error = parse(&case("cml_stage_good.log"), Some(1), &WANTED).unwrap_err();
        assert!(error.to_string().contains("status 1"), "{error}");
        assert!(parse(&case("cml_stage_good.log"), None, &WANTED).is_err());
    }

    #[test]
    fn missing_figure_fails() {
        let error = good(&case("cml_stage_good.log").replace("delay_ps", "delay")).unwrap_err();
        assert!(error.to_string().contains("delay_ps"), "{error}");
        assert!(good("").is_err());
    }

    #[test]
    fn garbled_value_fails() {
        for bad in ["delay_ps = 9.7.7e+01", "delay_ps = nan", "delay_ps = inf", "delay_ps = "] {
            let error = good(&case("cml_stage_good.log").replace("delay_ps = 9.899650e+01", bad)).unwrap_err();
            assert!(error.to_string().contains("delay_ps"), "{bad}: {error}");
        }
    }

    #[test]
    fn analysis_time_is_optional_but_must_be_a_number() {
        let log = case("cml_stage_good.log");
        assert_eq!(good(&log.replace(ANALYSIS_LINE, "Total time")).unwrap().analysis_s, None);
        let line = log.lines().find(|line| line.starts_with(ANALYSIS_LINE)).unwrap();
        assert!(good(&log.replace(line, &format!("{ANALYSIS_LINE} = fast"))).is_err());
    }

    #[test]
    fn missing_or_garbled_equation_count_fails() {
        let log = case("cml_stage_good.log");
        let error = good(&log.replace("Circuit Equations = 264", "")).unwrap_err();
        assert!(error.to_string().contains("rusage equations"), "{error}");
        for bad in ["Circuit Equations = 26.4", "Circuit Equations = many", "Circuit Equations = ", "Circuit Equations = 0"] {
            assert!(good(&log.replace("Circuit Equations = 264", bad)).is_err(), "{bad}");
        }
    }

    #[test]
    fn header_asks_for_klu() {
        assert!(corner_header(&tt(), "/kit").lines().any(|line| line == ".options klu"));
    }

    #[test]
    fn missing_or_garbled_cpu_time_fails() {
        let log = case("cml_stage_good.log");
        let error = good(&log.replace("cpu_s = 0.47\n", "")).unwrap_err();
        assert!(error.to_string().contains("ngspice_cpu"), "{error}");
        for bad in ["cpu_s = fast\n", "cpu_s = 0\n", "cpu_s = 0.47\ncpu_s = 0.47\n"] {
            assert!(good(&log.replace("cpu_s = 0.47\n", bad)).is_err(), "{bad:?}");
        }
    }

    #[test]
    fn header_follows_the_title() {
        let deck = render("* bench\nVcc vcc 0 {vcc}\n", &tt(), "/kit", &[".subckt a x\n.ends a".to_string()]).unwrap();
        let lines: Vec<&str> = deck.lines().collect();
        assert_eq!(lines[0], "* bench");
        assert!(lines.contains(&".lib /kit/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib hbt_typ"));
        assert!(lines.contains(&".param vdd=1.2 vcc=3.3"));
        assert!(lines.contains(&".temp 27"));
        let cell = lines.iter().position(|line| *line == ".ends a").unwrap();
        let source = lines.iter().position(|line| *line == "Vcc vcc 0 {vcc}").unwrap();
        assert!(cell < source);
    }

    #[test]
    fn deck_without_title_fails() {
        assert!(render("Vcc vcc 0 {vcc}\n", &tt(), "/kit", &[]).is_err());
        assert!(render("*\nVcc vcc 0 {vcc}\n", &tt(), "/kit", &[]).is_err());
    }

    #[test]
    fn missing_or_wrong_kit_fails() {
        assert!(kit_root(None).unwrap_err().to_string().contains("PDK_ROOT is not set"));
        let error = kit_root(Some("/nonexistent/kit".into())).unwrap_err();
        assert!(error.to_string().contains("/nonexistent/kit"), "{error}");
    }

    #[test]
    fn spiceinit_names_every_model() {
        let root = std::env::temp_dir().join(format!("levsize-sim-test-{}", std::process::id()));
        let folder = root.join("ihp-sg13g2/libs.tech/ngspice/osdi");
        std::fs::create_dir_all(&folder).unwrap();
        assert!(spiceinit(root.to_str().unwrap()).is_err());
        std::fs::write(folder.join("psp103.osdi"), "").unwrap();
        std::fs::write(folder.join("r3_cmc.osdi"), "").unwrap();
        std::fs::write(folder.join("notes.txt"), "").unwrap();
        let text = spiceinit(root.to_str().unwrap()).unwrap();
        std::fs::remove_dir_all(&root).unwrap();
        assert!(text.starts_with("set num_threads=1\nset ng_nomodcheck\n"));
        assert_eq!(text.matches("osdi ").count(), 2, "{text}");
        assert!(!text.contains("notes.txt"));
    }
}
