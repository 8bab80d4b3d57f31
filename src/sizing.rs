// Sizing of the discriminator's cells

use crate::circuit::{inverter, Cell};
use crate::corners::Corner;
use crate::design::{Design, Prediction};
use crate::devices::{limits, nanometres, Cmim, Device, Mos, MosKind, Npn13G2, Rppd, GRID_NM};
use crate::equations::cml::{self, Follower, Reference, Stage};
use crate::equations::pfd::{self, ResetPath};
use crate::equations::pump;
use crate::equations::vcdl::{self, Bank, Line, LineFigures, Steering, Window};
use crate::equations::{CurrentTable, Figure, KitCorner, KitTable, PerCorner};
use crate::spec::Spec;
use anyhow::{anyhow, bail, Context, Result};

/// Largest swing at any corner, so an emitter follower stays below 1.5 V of V_CE at -40 C.
pub const SWING_MAX_V: f64 = 0.45;

/// Largest V_CE that any npn13G2 may see.
pub const VCE_MAX_V: f64 = 1.5;

/// Largest code step over the continuous range at any corner (R6).
pub const STEP_OVER_RANGE_MAX: f64 = 0.5;

/// Largest Kv over the smallest at any corner (R7).
pub const KV_RATIO_MAX: f64 = 3.0;

/// Input frequency of the line.
const FREQUENCY_HZ: f64 = 1.25e9;

/// Largest sides of the bank's caps that the fits try; a least bit past 4 um puts stage 4 near half a period.
const FIXED_SIDE_MAX_NM: i64 = 30_000;
const LEAST_SIDE_MAX_NM: i64 = 4_000;

/// Rated gate lengths of the hv devices whose gates can see the rail or vcc (SG13G2 Process Specification, sections 2.4 and 2.5).
pub const HV_NMOS_RATED_L_NM: i64 = 600;
pub const HV_PMOS_RATED_L_NM: i64 = 500;

/// Widest finger that the kit's hv PCells draw, so the taper holds more fingers than a schematic may give it.
const FINGER_MAX_NM: i64 = limits::MOS_W_MAX_NM;

/// Width of every rppd that the line sizes by length.
const LINE_RPPD_WIDTH_NM: i64 = 1_000;

/// The CML stage and the reference that biases its tail.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct CmlSizing {
    pub stage: Stage,
    pub reference: Reference,
}

impl CmlSizing {
    /// The follower that a converter hangs on an output: the pair's npn sunk by a copy of the tail.
    pub fn follower(&self) -> Follower {
        Follower { npn: self.stage.pair, sink: self.stage.tail, degeneration: self.stage.degeneration }
    }
}

/// The shortest rppd of this width whose figure reaches the target, for a figure that grows with length.
pub fn fit_length(width_nm: i64, target: f64, figure: impl Fn(&Rppd) -> Result<f64>) -> Result<Rppd> {
    let mut low = limits::RPPD_L_MIN_NM / GRID_NM;
    let mut high = limits::RPPD_L_MAX_NM / GRID_NM;
    let at = |steps: i64| -> Result<f64> { figure(&Rppd::new(width_nm, steps * GRID_NM)?) };
    if at(low)? >= target {
        bail!("an rppd of {} nm width already gives {} at its shortest, above the target {target}", width_nm, at(low)?);
    }
    if at(high)? < target {
        bail!("an rppd of {} nm width can't reach {target} at its longest", width_nm);
    }

    // Bisect on grid steps, then keep the nearer neighbour
    while high - low > 1 {
        let middle = (low + high) / 2;
        if at(middle)? < target {
            low = middle;
        } else {
            high = middle;
        }
    }
    let nearer = if (at(low)? - target).abs() <= (at(high)? - target).abs() { low } else { high };
    Ok(Rppd::new(width_nm, nearer * GRID_NM)?)
}

/// Size the stage and its reference at the typical corner from the spec's currents and voltages.
pub fn size_cml(spec: &Spec, typical: &KitCorner) -> Result<CmlSizing> {
    let intent = &spec.cml;
    let tail_current = intent.tail_ua * 1e-6;
    let width = nanometres(intent.load_width_um);
    let pair = Npn13G2::new(intent.pair_nx)?;
    let tail = Mos::hv_nmos(nanometres(intent.tail_width_um), nanometres(intent.tail_length_um), intent.tail_fingers)?;

    // Set the degeneration drop, the same in the reference and in every mirror
    let degeneration = fit_length(width, intent.degeneration_v / tail_current, |resistor| cml::rppd_resistance(typical, resistor))?;

    // Set the reference resistor for the tail current, which the load does not move; a longer resistor gives less current
    let reference_of = |resistor: &Rppd| Reference { resistor: *resistor, device: tail, degeneration };
    let stage_of = |load: &Rppd| Stage { pair, load: *load, tail, degeneration };
    let unloaded = stage_of(&Rppd::new(width, limits::RPPD_L_MIN_NM)?);
    let resistor = fit_length(width, -tail_current, |resistor| Ok(-cml::tail_current(typical, &unloaded, &reference_of(resistor))?.value))?;
    let reference = reference_of(&resistor);

    // Set the loads for the swing at full input
    let load = fit_length(width, intent.swing_v, |load| Ok(cml::swing(typical, &stage_of(load), &reference)?.value))?;
    Ok(CmlSizing { stage: stage_of(&load), reference })
}

/// The CML stage: npn13G2 pair, rppd loads, hv NMOS tail with rppd degeneration.
pub fn cml_stage(sizing: &CmlSizing) -> Result<Cell> {
    let stage = &sizing.stage;
    let mut cell = Cell::new("cml_stage", &["inp", "inn", "outp", "outn", "vbn", "vcc", "vss"]);
    cell.add("XQ1", Device::Npn(stage.pair), &["outn", "inp", "tail", "vss"])?;
    cell.add("XQ2", Device::Npn(stage.pair), &["outp", "inn", "tail", "vss"])?;
    cell.add("XR1", Device::Res(stage.load), &["vcc", "outn", "vss"])?;
    cell.add("XR2", Device::Res(stage.load), &["vcc", "outp", "vss"])?;
    cell.add("XM1", Device::Mos(stage.tail), &["tail", "vbn", "deg", "vss"])?;
    cell.add("XR3", Device::Res(stage.degeneration), &["deg", "vss", "vss"])?;
    cell.check_wiring()?;
    Ok(cell)
}

/// The tail reference: rppd from vcc into a diode-connected hv NMOS with its degeneration.
pub fn bias(sizing: &CmlSizing) -> Result<Cell> {
    let reference = &sizing.reference;
    let mut cell = Cell::new("bias", &["vbn", "vcc", "vss"]);
    cell.add("XR1", Device::Res(reference.resistor), &["vcc", "vbn", "vss"])?;
    cell.add("XM1", Device::Mos(reference.device), &["vbn", "vbn", "source", "vss"])?;
    cell.add("XR2", Device::Res(reference.degeneration), &["source", "vss", "vss"])?;
    cell.check_wiring()?;
    Ok(cell)
}

/// Read the stage and its reference back from the cells of a sized design.
pub fn cml_from_design(design: &Design) -> Result<CmlSizing> {
    let stage_cell = design.cell("cml_stage").ok_or_else(|| anyhow!("the design holds no cml_stage"))?;
    let bias_cell = design.cell("bias").ok_or_else(|| anyhow!("the design holds no bias"))?;
    let device = |cell: &Cell, name: &str| -> Result<Device> {
        cell.instance(name).map(|instance| instance.device).ok_or_else(|| anyhow!("{} holds no {name}", cell.name))
    };
    let resistor = |cell: &Cell, name: &str| match device(cell, name)? {
        Device::Res(resistor) => Ok(resistor),
        other => Err(anyhow!("{} {name} is a {}, not an rppd", cell.name, other.model())),
    };
    let transistor = |cell: &Cell, name: &str| match device(cell, name)? {
        Device::Mos(mos) => Ok(mos),
        other => Err(anyhow!("{} {name} is a {}, not a MOSFET", cell.name, other.model())),
    };
    let pair = match device(stage_cell, "XQ1")? {
        Device::Npn(npn) => npn,
        other => bail!("cml_stage XQ1 is a {}, not an npn13G2", other.model()),
    };
    Ok(CmlSizing {
        stage: Stage { pair, load: resistor(stage_cell, "XR1")?, tail: transistor(stage_cell, "XM1")?, degeneration: resistor(stage_cell, "XR3")? },
        reference: Reference { resistor: resistor(bias_cell, "XR1")?, device: transistor(bias_cell, "XM1")?, degeneration: resistor(bias_cell, "XR2")? },
    })
}

/// The line's sized devices beside the CML stage.
#[derive(Debug, Clone, PartialEq)]
pub struct VcdlSizing {
    pub line: Line,
    pub shift_bias: Reference,
    pub shift_resistor: Rppd,
    pub source: Mos,
    pub follower: Mos,
    pub gate_driver_pmos: Mos,
    pub gate_driver_nmos: Mos,
    pub inverter_pmos: Mos,
    pub inverter_nmos: Mos,
    pub pulldown: Mos,
    pub latch: Mos,
    pub predriver_pmos: Mos,
    pub predriver_nmos: Mos,
    pub driver_pmos: Mos,
    pub driver_nmos: Mos,
    pub buffer_pmos: Mos,
    pub buffer_nmos: Mos,
    pub rail_diode: Npn13G2,
    pub bleed: Mos,
    pub decap: Cmim,
}

/// An hv device of this width at the rated length, in the fewest equal fingers on the grid that the kit draws.
fn rated(kind: MosKind, width_um: f64) -> Result<Mos> {
    let width = nanometres(width_um);
    let length = if kind == MosKind::HvPmos { HV_PMOS_RATED_L_NM } else { HV_NMOS_RATED_L_NM };
    let mut fingers = ((width + FINGER_MAX_NM - 1) / FINGER_MAX_NM).max(1) as u32;
    while width % (fingers as i64 * GRID_NM) != 0 {
        fingers += 1;
    }
    Ok(Mos::new(kind, width, length, fingers)?)
}

/// The largest square cap_cmim on the grid whose figure stays at or below the target, for a figure that grows with the side.
fn fit_square(target: f64, largest_nm: i64, figure: impl Fn(&Cmim) -> Result<f64>) -> Result<Cmim> {
    let mut low = limits::CMIM_SIDE_MIN_NM / GRID_NM;
    let mut high = largest_nm / GRID_NM;
    let at = |steps: i64| -> Result<f64> { figure(&Cmim::new(steps * GRID_NM, steps * GRID_NM)?) };
    if at(low)? > target {
        bail!("the smallest cap_cmim already gives {:.4}, above the target {target}", at(low)?);
    }
    if at(high)? <= target {
        bail!("a cap_cmim of {} um still gives {:.4}, below the target {target}", high * GRID_NM / 1000, at(high)?);
    }
    while high - low > 1 {
        let middle = (low + high) / 2;
        if at(middle)? <= target {
            low = middle;
        } else {
            high = middle;
        }
    }
    Ok(Cmim::new(low * GRID_NM, low * GRID_NM)?)
}

/// The line's figures at every corner.
pub fn line_at_every_corner(line: &Line, corners: &[Corner], table: &KitTable) -> Result<Vec<(String, LineFigures)>> {
    vcdl::at_every_corner(corners, table, line, FREQUENCY_HZ)
}

fn worst_step(line: &Line, corners: &[Corner], table: &KitTable) -> Result<f64> {
    Ok(line_at_every_corner(line, corners, table)?.iter().map(|(_, figures)| figures.measured.step_over_range).fold(f64::NEG_INFINITY, f64::max))
}

/// Shortest and longest steering degeneration that the fit tries.
const DEGENERATION_MIN_NM: i64 = 500;
const DEGENERATION_MAX_NM: i64 = 8_000;

/// The worst Kv ratio over the corners; a line that a corner can't work out counts as infinitely bad.
fn worst_kv_ratio(line: &Line, corners: &[Corner], table: &KitTable) -> f64 {
    match line_at_every_corner(line, corners, table) {
        Ok(found) => found.iter().map(|(_, figures)| figures.measured.kv_ratio).fold(f64::NEG_INFINITY, f64::max),
        Err(_) => f64::INFINITY,
    }
}

/// The steering degeneration on the grid that gives the least worst Kv ratio over the corners.
///
/// Too little degeneration spreads Kv over the highest vdd's window and too much over the lowest vdd's narrow one,
/// so the ratio has one least point between, found coarse and then on the grid.
fn fit_degeneration(line: &Line, corners: &[Corner], table: &KitTable) -> Result<Rppd> {
    let at = |length: i64| -> Result<(f64, Rppd)> {
        let resistor = Rppd::new(LINE_RPPD_WIDTH_NM, length)?;
        Ok((worst_kv_ratio(&Line { steering: Steering { degeneration: resistor, ..line.steering }, ..*line }, corners, table), resistor))
    };
    let mut best = at(DEGENERATION_MIN_NM)?;
    let coarse = 50 * GRID_NM;
    for length in (DEGENERATION_MIN_NM..=DEGENERATION_MAX_NM).step_by(coarse as usize) {
        let trial = at(length)?;
        if trial.0 < best.0 {
            best = trial;
        }
    }
    let centre = best.1.length_nm();
    for length in ((centre - coarse).max(DEGENERATION_MIN_NM)..=(centre + coarse).min(DEGENERATION_MAX_NM)).step_by(GRID_NM as usize) {
        let trial = at(length)?;
        if trial.0 < best.0 {
            best = trial;
        }
    }
    if !best.0.is_finite() {
        bail!("no steering degeneration from {DEGENERATION_MIN_NM} to {DEGENERATION_MAX_NM} nm gives the line a Kv ratio at every corner");
    }
    Ok(best.1)
}

/// The line's reach, code step and Kv ratio at every extreme of process, vdd and temperature, held to R1, R6 and R7.
pub fn extreme_predictions(line: &Line, extremes: &[Corner], table: &KitTable) -> Result<Vec<Prediction>> {
    let found = line_at_every_corner(line, extremes, table)?;
    let reach = vcdl::per_corner("vcdl reach margin", &found, |figures| figures.reach.clone());
    let step = vcdl::per_corner("vcdl code step over continuous range", &found, |figures| figures.step.clone());
    let kv = vcdl::per_corner("vcdl Kv ratio", &found, |figures| figures.kv.clone());
    check_line("R1 at the extremes, 0.8 ns with a code step to spare", &reach, Some(0.0), None)?;
    check_line("R6 at the extremes, code step at most half the continuous range", &step, None, Some(STEP_OVER_RANGE_MAX))?;
    check_line("R7 at the extremes, largest Kv at most three times the smallest", &kv, None, Some(KV_RATIO_MAX))?;
    let mut predicted = predictions("vcdl.reach_margin_ps", 1e12, &reach);
    predicted.extend(predictions("vcdl.step_over_range", 1.0, &step));
    predicted.extend(predictions("vcdl.kv_ratio", 1.0, &kv));
    Ok(predicted)
}

/// Size the line: fixed cap from the cell delay at code 0, bit caps from the code step, steering from the Kv ratio at the extremes.
pub fn size_vcdl(spec: &Spec, cml_sizing: &CmlSizing, corners: &[Corner], table: &KitTable) -> Result<VcdlSizing> {
    let intent = &spec.vcdl;
    let typical_corner = corners.iter().find(|corner| corner.name == "tt").ok_or_else(|| anyhow!("the corners hold no tt, where the line is sized"))?;
    let typical = table.corner(typical_corner)?;
    let window = Window { bottom: intent.window_bottom_v, top_below_vdd: intent.window_top_below_vdd_v };

    // Start from first cuts, which the fits below replace
    let first_bits = vcdl::weighted_bits(typical, &Cmim::new(1_500, 1_500)?)?;
    let mut line = Line {
        stage: cml_sizing.stage,
        reference: cml_sizing.reference,
        bank: Bank { fixed: Cmim::new(5_000, 5_000)?, bits: first_bits, switch_width_nm: nanometres(intent.switch_width_um), switch_length_nm: nanometres(intent.switch_length_um) },
        steering: Steering {
            device: Mos::hv_nmos(nanometres(intent.steering_width_um), nanometres(intent.steering_length_um), intent.steering_fingers)?,
            degeneration: Rppd::new(LINE_RPPD_WIDTH_NM, 3_000)?,
        },
        divider_top: Rppd::new(LINE_RPPD_WIDTH_NM, 50_000)?,
        divider_bottom: Rppd::new(LINE_RPPD_WIDTH_NM, 50_000)?,
        wiring: intent.wiring_ff * 1e-15,
        window,
    };

    // Split the divider for vref
    let total = typical_corner.vdd / (intent.divider_ua * 1e-6);
    let ratio = intent.vref_fraction;
    line.divider_bottom = fit_length(LINE_RPPD_WIDTH_NM, ratio * total, |resistor| cml::rppd_resistance(typical, resistor))?;
    line.divider_top = fit_length(LINE_RPPD_WIDTH_NM, (1.0 - ratio) * total, |resistor| cml::rppd_resistance(typical, resistor))?;

    // Fit the fixed cap, the least bit and the steering degeneration, twice, because the off bits load code 0 and Kv follows the caps
    // Each larger bit is a square of its weight in the least bit's capacitance, perimeter included, at tt.
    let extremes = crate::corners::extremes(corners)?;
    for _ in 0..2 {
        line.bank.fixed = fit_square(intent.cell_delay_ps * 1e-12, FIXED_SIDE_MAX_NM, |fixed| {
            let trial = Line { bank: Bank { fixed: *fixed, ..line.bank }, ..line };
            Ok(vcdl::cell_delay(typical, &trial, 1, 0, FREQUENCY_HZ)?.value)
        })
        .context("sizing the fixed cap from the cell delay at code 0")?;
        let least = fit_square(intent.step_over_range, LEAST_SIDE_MAX_NM, |least| {
            let trial = Line { bank: Bank { bits: vcdl::weighted_bits(typical, least)?, ..line.bank }, ..line };
            worst_step(&trial, corners, table)
        })
        .context("sizing the least bit's cap from the code step")?;
        line.bank.bits = vcdl::weighted_bits(typical, &least)?;
        line.steering.degeneration = fit_degeneration(&line, &extremes, table).context("sizing the steering degeneration")?;
    }

    // Copy the tail mirror at a fraction of its current for the shift bias
    let fraction = intent.shift_bias_ua / spec.cml.tail_ua;
    let tail = &cml_sizing.stage.tail;
    let bias_device = Mos::hv_nmos(nanometres(tail.width_nm() as f64 / 1000.0 * fraction), tail.length_nm(), 1)?;
    let tail_degeneration = cml::rppd_resistance(typical, &cml_sizing.stage.degeneration)?;
    let bias_degeneration = fit_length(LINE_RPPD_WIDTH_NM, tail_degeneration / fraction, |resistor| cml::rppd_resistance(typical, resistor))?;

    Ok(VcdlSizing {
        line,
        shift_bias: Reference { resistor: cml_sizing.reference.resistor, device: bias_device, degeneration: bias_degeneration },
        shift_resistor: Rppd::new(LINE_RPPD_WIDTH_NM, nanometres(intent.shift_length_um))?,
        source: Mos::hv_pmos(nanometres(intent.source_width_um), nanometres(intent.source_length_um), intent.source_fingers)?,
        follower: Mos::hv_pmos(nanometres(intent.follower_width_um), nanometres(intent.follower_length_um), 1)?,
        gate_driver_pmos: Mos::lv_pmos(nanometres(intent.gate_driver_pmos_width_um), limits::LV_L_MIN_NM, 1)?,
        gate_driver_nmos: Mos::lv_nmos(nanometres(intent.gate_driver_nmos_width_um), nanometres(intent.gate_driver_nmos_length_um), 1)?,
        inverter_pmos: Mos::lv_pmos(nanometres(intent.inverter_pmos_width_um), limits::LV_L_MIN_NM, 1)?,
        inverter_nmos: Mos::lv_nmos(nanometres(intent.inverter_nmos_width_um), limits::LV_L_MIN_NM, 1)?,
        pulldown: Mos::hv_nmos(nanometres(intent.pulldown_width_um), limits::HV_NMOS_L_MIN_NM, intent.pulldown_fingers)?,
        latch: Mos::hv_pmos(nanometres(intent.latch_width_um), nanometres(intent.latch_length_um), 1)?,
        predriver_pmos: rated(MosKind::HvPmos, intent.predriver_pmos_width_um)?,
        predriver_nmos: rated(MosKind::HvNmos, intent.predriver_nmos_width_um)?,
        driver_pmos: rated(MosKind::HvPmos, intent.driver_pmos_width_um)?,
        driver_nmos: rated(MosKind::HvNmos, intent.driver_nmos_width_um)?,
        buffer_pmos: rated(MosKind::HvPmos, intent.buffer_pmos_width_um)?,
        buffer_nmos: rated(MosKind::HvNmos, intent.buffer_nmos_width_um)?,
        rail_diode: Npn13G2::new(intent.rail_nx)?,
        bleed: Mos::hv_nmos(nanometres(intent.bleed_width_um), nanometres(intent.bleed_length_um), 1)?,
        decap: Cmim::new(nanometres(intent.decap_side_um), nanometres(intent.decap_side_um))?,
    })
}

/// One bit of the code shifter: lv gate drivers on vdd, a cross-coupled hv PMOS latch with hv NMOS pull-downs, and three
/// inverters that carry the latch to the switch gates, all on the rail.
pub fn level_shift(sizing: &VcdlSizing) -> Result<Cell> {
    let mut cell = Cell::new("level_shift", &["in", "out", "vdd", "vrail", "vss"]);

    // Drive each pull-down's gate fast on and slowly off, so that one pull-down holds before the other lets go
    cell.add("XPA", Device::Mos(sizing.gate_driver_pmos), &["ga", "in", "vdd", "vdd"])?;
    cell.add("XNA", Device::Mos(sizing.gate_driver_nmos), &["ga", "in", "vss", "vss"])?;
    cell.add("XPC", Device::Mos(sizing.inverter_pmos), &["c", "in", "vdd", "vdd"])?;
    cell.add("XNC", Device::Mos(sizing.inverter_nmos), &["c", "in", "vss", "vss"])?;
    cell.add("XPD", Device::Mos(sizing.gate_driver_pmos), &["gd", "c", "vdd", "vdd"])?;
    cell.add("XND", Device::Mos(sizing.gate_driver_nmos), &["gd", "c", "vss", "vss"])?;

    // Latch on the rail
    cell.add("XM1", Device::Mos(sizing.pulldown), &["nb", "gd", "vss", "vss"])?;
    cell.add("XM2", Device::Mos(sizing.pulldown), &["na", "ga", "vss", "vss"])?;
    cell.add("XM3", Device::Mos(sizing.latch), &["nb", "na", "vrail", "vrail"])?;
    cell.add("XM4", Device::Mos(sizing.latch), &["na", "nb", "vrail", "vrail"])?;

    // Taper from the latch to the switch gates
    cell.add("XM5", Device::Mos(sizing.predriver_pmos), &["ne", "nb", "vrail", "vrail"])?;
    cell.add("XM6", Device::Mos(sizing.predriver_nmos), &["ne", "nb", "vss", "vss"])?;
    cell.add("XM7", Device::Mos(sizing.driver_pmos), &["nd", "ne", "vrail", "vrail"])?;
    cell.add("XM8", Device::Mos(sizing.driver_nmos), &["nd", "ne", "vss", "vss"])?;
    cell.add("XM9", Device::Mos(sizing.buffer_pmos), &["out", "nd", "vrail", "vrail"])?;
    cell.add("XM10", Device::Mos(sizing.buffer_nmos), &["out", "nd", "vss", "vss"])?;
    cell.check_wiring()?;
    Ok(cell)
}

/// The four code bits moved to the rail, which an npn13G2 diode hangs one Vbe below vcc.
pub fn code_shift(sizing: &VcdlSizing, shifter: &Cell) -> Result<Cell> {
    let mut cell = Cell::new("code_shift", &["code0", "code1", "code2", "code3", "hv0", "hv1", "hv2", "hv3", "vdd", "vcc", "vss"]);

    // Hang the rail below vcc, bleed it without vdd and decouple it
    cell.add("XQ1", Device::Npn(sizing.rail_diode), &["vcc", "vcc", "vrail", "vss"])?;
    cell.add("XM1", Device::Mos(sizing.bleed), &["vrail", "vrail", "vss", "vss"])?;
    cell.add("XC1", Device::Cap(sizing.decap), &["vrail", "vss"])?;

    for bit in 0..4 {
        cell.place(&format!("XB{bit}"), shifter, &[&format!("code{bit}"), &format!("hv{bit}"), "vdd", "vrail", "vss"])?;
    }
    cell.check_wiring()?;
    Ok(cell)
}

/// The bank: a fixed cap, and a binary-weighted cap behind a single-finger hv NMOS switch for each bit.
pub fn cap_bank(sizing: &VcdlSizing) -> Result<Cell> {
    let bank = &sizing.line.bank;
    let mut cell = Cell::new("cap_bank", &["out", "g0", "g1", "g2", "g3", "vss"]);
    cell.add("XCF", Device::Cap(bank.fixed), &["out", "vss"])?;
    for (bit, cap) in bank.bits.iter().enumerate() {
        cell.add(&format!("XC{bit}"), Device::Cap(*cap), &["out", &format!("s{bit}")])?;
    }
    for bit in 0..vcdl::BIT_WEIGHTS.len() {
        cell.add(&format!("XM{bit}"), Device::Mos(bank.switch(bit)?), &[&format!("s{bit}"), &format!("g{bit}"), "vss", "vss"])?;
    }
    for bit in 0..vcdl::BIT_WEIGHTS.len() {
        let drain = format!("s{bit}");
        cell.add(&format!("XD{bit}"), Device::Mos(bank.clamp()?), &[&drain, &drain, "vss", "vss"])?;
    }
    cell.check_wiring()?;
    Ok(cell)
}

/// One delay stage: two cml_stage cells in cascade with a bank on each output.
pub fn vcdl_stage(stage: &Cell, bank: &Cell) -> Result<Cell> {
    let mut cell = Cell::new("vcdl_stage", &["inp", "inn", "outp", "outn", "g0", "g1", "g2", "g3", "vbn", "vcc", "vss"]);
    cell.place("XA", stage, &["inp", "inn", "midp", "midn", "vbn", "vcc", "vss"])?;
    cell.place("XB", stage, &["midp", "midn", "outp", "outn", "vbn", "vcc", "vss"])?;
    for (name, net) in [("XKMP", "midp"), ("XKMN", "midn"), ("XKOP", "outp"), ("XKON", "outn")] {
        cell.place(name, bank, &[net, "g0", "g1", "g2", "g3", "vss"])?;
    }
    cell.check_wiring()?;
    Ok(cell)
}

/// The interpolator: early and late pairs on shared loads, their tail split by a degenerated hv NMOS pair.
pub fn vcdl_mix(sizing: &VcdlSizing, bank: &Cell) -> Result<Cell> {
    let line = &sizing.line;
    let mut cell = Cell::new("vcdl_mix", &["earlyp", "earlyn", "latep", "laten", "outp", "outn", "sctrl", "sref", "g0", "g1", "g2", "g3", "vbn", "vcc", "vss"]);
    cell.add("XR1", Device::Res(line.stage.load), &["vcc", "outn", "vss"])?;
    cell.add("XR2", Device::Res(line.stage.load), &["vcc", "outp", "vss"])?;
    cell.add("XQ1", Device::Npn(line.stage.pair), &["outn", "earlyp", "ee", "vss"])?;
    cell.add("XQ2", Device::Npn(line.stage.pair), &["outp", "earlyn", "ee", "vss"])?;
    cell.add("XQ3", Device::Npn(line.stage.pair), &["outn", "latep", "el", "vss"])?;
    cell.add("XQ4", Device::Npn(line.stage.pair), &["outp", "laten", "el", "vss"])?;
    cell.add("XM1", Device::Mos(line.steering.device), &["ee", "sctrl", "se", "vss"])?;
    cell.add("XM2", Device::Mos(line.steering.device), &["el", "sref", "sl", "vss"])?;
    cell.add("XR3", Device::Res(line.steering.degeneration), &["se", "cs", "vss"])?;
    cell.add("XR4", Device::Res(line.steering.degeneration), &["sl", "cs", "vss"])?;
    cell.add("XM3", Device::Mos(line.stage.tail), &["cs", "vbn", "dt", "vss"])?;
    cell.add("XR5", Device::Res(line.stage.degeneration), &["dt", "vss", "vss"])?;
    cell.place("XKP", bank, &["outp", "g0", "g1", "g2", "g3", "vss"])?;
    cell.place("XKN", bank, &["outn", "g0", "g1", "g2", "g3", "vss"])?;
    cell.check_wiring()?;
    Ok(cell)
}

/// The tuning shift: vctrl and vref moved up by the same PMOS follower and rppd drop.
pub fn vctrl_shift(sizing: &VcdlSizing) -> Result<Cell> {
    let line = &sizing.line;
    let mut cell = Cell::new("vctrl_shift", &["vctrl", "sctrl", "sref", "vbn", "vdd", "vcc", "vss"]);
    cell.add("XR1", Device::Res(line.divider_top), &["vdd", "vref", "vss"])?;
    cell.add("XR2", Device::Res(line.divider_bottom), &["vref", "vss", "vss"])?;
    cell.add("XM1", Device::Mos(sizing.shift_bias.device), &["pbias", "vbn", "pdeg", "vss"])?;
    cell.add("XR3", Device::Res(sizing.shift_bias.degeneration), &["pdeg", "vss", "vss"])?;
    cell.add("XP1", Device::Mos(sizing.source), &["pbias", "pbias", "vcc", "vcc"])?;
    cell.add("XP2", Device::Mos(sizing.source), &["sctrl", "pbias", "vcc", "vcc"])?;
    cell.add("XP3", Device::Mos(sizing.source), &["sref", "pbias", "vcc", "vcc"])?;
    cell.add("XR4", Device::Res(sizing.shift_resistor), &["sctrl", "fctrl", "vss"])?;
    cell.add("XR5", Device::Res(sizing.shift_resistor), &["sref", "fref", "vss"])?;
    cell.add("XP4", Device::Mos(sizing.follower), &["vss", "vctrl", "fctrl", "fctrl"])?;
    cell.add("XP5", Device::Mos(sizing.follower), &["vss", "vref", "fref", "fref"])?;
    cell.check_wiring()?;
    Ok(cell)
}

/// The line: four stages, the tuning shift, the interpolator and a restoring cml_stage, its switch gates driven from outside.
pub fn vcdl_line(cells: &[&Cell]) -> Result<Cell> {
    let find = |name: &str| cells.iter().find(|cell| cell.name == name).copied().ok_or_else(|| anyhow!("vcdl needs {name}, which is not sized"));
    let mut cell = Cell::new("vcdl", &["inp", "inn", "outp", "outn", "g0", "g1", "g2", "g3", "vctrl", "vbn", "vdd", "vcc", "vss"]);
    let nets = [("inp", "inn"), ("n1p", "n1n"), ("n2p", "n2n"), ("n3p", "n3n"), ("n4p", "n4n")];
    for index in 0..4 {
        let ((inp, inn), (outp, outn)) = (nets[index], nets[index + 1]);
        cell.place(&format!("XS{}", index + 1), find("vcdl_stage")?, &[inp, inn, outp, outn, "g0", "g1", "g2", "g3", "vbn", "vcc", "vss"])?;
    }
    cell.place("XSH", find("vctrl_shift")?, &["vctrl", "sctrl", "sref", "vbn", "vdd", "vcc", "vss"])?;
    cell.place("XMIX", find("vcdl_mix")?, &["n3p", "n3n", "n4p", "n4n", "mixp", "mixn", "sctrl", "sref", "g0", "g1", "g2", "g3", "vbn", "vcc", "vss"])?;
    cell.place("XBUF", find("cml_stage")?, &["mixp", "mixn", "outp", "outn", "vbn", "vcc", "vss"])?;
    cell.check_wiring()?;
    Ok(cell)
}

/// Read the line back from the cells of a sized design.
pub fn line_from_design(design: &Design, spec: &Spec) -> Result<Line> {
    let cml_sizing = cml_from_design(design)?;
    let cell = |name: &str| design.cell(name).ok_or_else(|| anyhow!("the design holds no {name}"));
    let device = |cell: &Cell, name: &str| -> Result<Device> { cell.instance(name).map(|instance| instance.device).ok_or_else(|| anyhow!("{} holds no {name}", cell.name)) };
    let (bank, mix, shift) = (cell("cap_bank")?, cell("vcdl_mix")?, cell("vctrl_shift")?);
    let cap = |name: &str| match device(bank, name)? {
        Device::Cap(cap) => Ok(cap),
        other => Err(anyhow!("cap_bank {name} is a {}, not a cap_cmim", other.model())),
    };
    let resistor = |cell: &Cell, name: &str| match device(cell, name)? {
        Device::Res(resistor) => Ok(resistor),
        other => Err(anyhow!("{} {name} is a {}, not an rppd", cell.name, other.model())),
    };
    let switch = match device(bank, "XM0")? {
        Device::Mos(mos) => mos,
        other => bail!("cap_bank XM0 is a {}, not a MOSFET", other.model()),
    };
    let steering = match device(mix, "XM1")? {
        Device::Mos(mos) => mos,
        other => bail!("vcdl_mix XM1 is a {}, not a MOSFET", other.model()),
    };
    let bits = [cap("XC0")?, cap("XC1")?, cap("XC2")?, cap("XC3")?];
    let bank_read = Bank { fixed: cap("XCF")?, bits, switch_width_nm: switch.width_nm(), switch_length_nm: switch.length_nm() };
    for bit in 1..bits.len() {
        let found = match device(bank, &format!("XM{bit}"))? {
            Device::Mos(mos) => mos,
            other => bail!("cap_bank XM{bit} is a {}, not a MOSFET", other.model()),
        };
        if found != bank_read.switch(bit)? {
            bail!("cap_bank XM{bit} is not {} times XM0 in one finger", vcdl::BIT_WEIGHTS[bit]);
        }
    }

    // Check that every drain carries the clamp that the equations count
    for bit in 0..bits.len() {
        let name = format!("XD{bit}");
        let instance = bank.instance(&name).ok_or_else(|| anyhow!("cap_bank holds no clamp {name}"))?;
        let drain = format!("s{bit}");
        if instance.device != Device::Mos(bank_read.clamp()?) || instance.nets[..2] != [drain.clone(), drain] {
            bail!("cap_bank {name} is not the diode-connected clamp of bit {bit}");
        }
    }
    Ok(Line {
        stage: cml_sizing.stage,
        reference: cml_sizing.reference,
        bank: bank_read,
        steering: Steering { device: steering, degeneration: resistor(mix, "XR3")? },
        divider_top: resistor(shift, "XR1")?,
        divider_bottom: resistor(shift, "XR2")?,
        window: Window { bottom: spec.vcdl.window_bottom_v, top_below_vdd: spec.vcdl.window_top_below_vdd_v },
        wiring: spec.vcdl.wiring_ff * 1e-15,
    })
}

/// Fail when a figure breaks its limit at any corner, naming the corner and the rule.
fn check_line(rule: &str, figures: &PerCorner, low: Option<f64>, high: Option<f64>) -> Result<()> {
    if let (Some(limit), Some((corner, figure))) = (low, figures.least()) {
        if figure.value < limit {
            bail!("{rule}: {} is {:.4} at corner {corner}, below its limit of {limit}", figures.name, figure.value);
        }
    }
    if let (Some(limit), Some((corner, figure))) = (high, figures.greatest()) {
        if figure.value > limit {
            bail!("{rule}: {} is {:.4} at corner {corner}, above its limit of {limit}", figures.name, figure.value);
        }
    }
    if figures.figures.is_empty() {
        bail!("{rule}: {} has no corner to check", figures.name);
    }
    Ok(())
}

/// The line's predicted figures at every corner, held against R1, R6 and R7.
pub fn vcdl_predictions(sizing: &VcdlSizing, corners: &[Corner], table: &KitTable) -> Result<Vec<Prediction>> {
    let found = line_at_every_corner(&sizing.line, corners, table)?;
    let scaled = |name: &str, value: fn(&LineFigures) -> f64| vcdl::per_corner(name, &found, |figures| Figure::new(name, value(figures), ""));
    let reach = vcdl::per_corner("vcdl reach margin", &found, |figures| figures.reach.clone());
    let step = vcdl::per_corner("vcdl code step over continuous range", &found, |figures| figures.step.clone());
    let kv = vcdl::per_corner("vcdl Kv ratio", &found, |figures| figures.kv.clone());
    check_line("R1, 0.8 ns with a code step to spare", &reach, Some(0.0), None)?;
    check_line("R6, code step at most half the continuous range", &step, None, Some(STEP_OVER_RANGE_MAX))?;
    check_line("R7, largest Kv at most three times the smallest", &kv, None, Some(KV_RATIO_MAX))?;

    let mut currents = CurrentTable::new();
    vcdl::add_line_currents(&mut currents, corners, table, &sizing.line, &sizing.shift_bias)?;
    let power = currents.power_at_every_corner(corners)?;

    let mut predicted = predictions("vcdl.reach_margin_ps", 1e12, &reach);
    predicted.extend(predictions("vcdl.step_over_range", 1.0, &step));
    predicted.extend(predictions("vcdl.kv_ratio", 1.0, &kv));
    predicted.extend(predictions("vcdl.span_ps", 1e12, &vcdl::per_corner("vcdl span", &found, |figures| figures.span.clone())));
    predicted.extend(predictions("vcdl.overlap_ps", 1e12, &vcdl::per_corner("vcdl overlap", &found, |figures| figures.overlap.clone())));
    predicted.extend(predictions("vcdl.f_low_ghz", 1.0, &scaled("vcdl.f_low_ghz", |figures| figures.measured.f_low_ghz)));
    predicted.extend(predictions("vcdl.f_high_ghz", 1.0, &scaled("vcdl.f_high_ghz", |figures| figures.measured.f_high_ghz)));
    predicted.extend(predictions("vcdl.kv_bottom_ps_per_v", 1.0, &scaled("vcdl.kv_bottom_ps_per_v", |figures| figures.measured.kv_bottom_ps_per_v)));
    predicted.extend(predictions("vcdl.kv_top_ps_per_v", 1.0, &scaled("vcdl.kv_top_ps_per_v", |figures| figures.measured.kv_top_ps_per_v)));
    predicted.extend(predictions("vcdl.power_w", 1.0, &power));
    Ok(predicted)
}

fn predictions(name: &str, scale: f64, figures: &PerCorner) -> Vec<Prediction> {
    figures
        .figures
        .iter()
        .map(|(corner, figure): &(String, Figure)| Prediction {
            corner: corner.clone(),
            figure: name.to_string(),
            value: figure.value * scale,
            terms: figure.terms.iter().map(|term| (term.name.clone(), term.value)).collect(),
        })
        .collect()
}

/// The stage's predicted figures at every corner, held against the headroom limits.
pub fn cml_predictions(sizing: &CmlSizing, corners: &[Corner], table: &KitTable) -> Result<Vec<Prediction>> {
    let (stage, reference, follower) = (&sizing.stage, &sizing.reference, sizing.follower());
    let tail = cml::at_every_corner("cml_stage tail current", corners, table, |kit| cml::tail_current(kit, stage, reference))?;
    let swing = cml::at_every_corner("cml_stage swing", corners, table, |kit| cml::swing(kit, stage, reference))?;
    let pair_vce = cml::at_every_corner("cml_stage pair V_CE", corners, table, |kit| cml::pair_vce(kit, stage, reference))?;
    let follower_vce = cml::at_every_corner("follower V_CE", corners, table, |kit| cml::follower_vce(kit, stage, reference, &follower))?;
    cml::check_at_most(&swing, SWING_MAX_V)?;
    cml::check_at_most(&pair_vce, VCE_MAX_V)?;
    cml::check_at_most(&follower_vce, VCE_MAX_V)?;

    let mut found = predictions("cml_stage.tail_ua", 1e6, &tail);
    found.extend(predictions("cml_stage.swing_v", 1.0, &swing));
    found.extend(predictions("cml_stage.pair_vce_v", 1.0, &pair_vce));
    found.extend(predictions("cml_stage.follower_vce_v", 1.0, &follower_vce));
    Ok(found)
}

/// Gate width that loads each PFD output in the bench, one inverter of the kit table's size.
pub const PFD_LOAD_UM: f64 = 1.5;

/// The reset path of the PFD as the spec sizes it.
pub fn pfd_reset_path(spec: &Spec) -> ResetPath {
    let intent = &spec.pfd;
    ResetPath {
        output_pmos_um: intent.output_pmos_width_um,
        output_nmos_um: intent.output_nmos_width_um,
        output_reset_um: intent.output_reset_width_um,
        reset_pmos_um: intent.reset_pmos_width_um,
        reset_nmos_um: intent.reset_nmos_width_um,
        buffer_um: intent.buffer_width_um,
        load_um: PFD_LOAD_UM,
    }
}

/// The tri-state PFD: a dynamic resettable flop for each input with a keeper on its node, a reset gate and NOR outputs, and a release path that
/// passes `en` through three latches on `ref` and lets the flops evaluate from the falling edge of `ref`.
pub fn pfd(spec: &Spec) -> Result<Cell> {
    let intent = &spec.pfd;
    let lv = |kind: MosKind, width_um: f64| -> Result<Device> { Ok(Device::Mos(Mos::new(kind, nanometres(width_um), limits::LV_L_MIN_NM, 1)?)) };
    let (p, n) = (MosKind::LvPmos, MosKind::LvNmos);
    let sync = intent.sync_width_um;
    let mut cell = Cell::new("pfd", &["ref", "fb", "en", "up", "dn", "vdd", "vss"]);

    // Build the two flops, each armed while its clock and rst2 are low and enabled by ens
    for (tag, clock, out) in [("U", "ref", "up"), ("D", "fb", "dn")] {
        let node = |name: &str| format!("{}{name}", &out[..1]);
        let (arm, arm_mid, flop, flop_mid, flop_low, nor_mid) = (node("a"), node("a1"), node("b"), node("b1"), node("b2"), node("o"));
        cell.add(&format!("XP{tag}1"), lv(p, intent.arm_pmos_width_um)?, &[&arm_mid, clock, "vdd", "vdd"])?;
        cell.add(&format!("XP{tag}2"), lv(p, intent.arm_pmos_width_um)?, &[&arm, "rst2", &arm_mid, "vdd"])?;
        cell.add(&format!("XN{tag}1"), lv(n, intent.arm_nmos_width_um)?, &[&arm, "rst2", "vss", "vss"])?;
        cell.add(&format!("XP{tag}3"), lv(p, intent.eval_pmos_width_um)?, &[&flop, &arm, "vdd", "vdd"])?;
        cell.add(&format!("XN{tag}2"), lv(n, intent.eval_nmos_width_um)?, &[&flop, clock, &flop_mid, "vss"])?;
        cell.add(&format!("XN{tag}3"), lv(n, intent.eval_nmos_width_um)?, &[&flop_mid, &arm, &flop_low, "vss"])?;
        cell.add(&format!("XN{tag}4"), lv(n, intent.eval_nmos_width_um)?, &[&flop_low, "ens", "vss", "vss"])?;

        // Keep the flop node high from the output while it floats, because the wiring couples clock edges into it
        cell.add(&format!("XP{tag}6"), lv(p, intent.keeper_width_um)?, &[&flop, out, "vdd", "vdd"])?;

        // Gate the output with rst, so the pulse ends one gate after the reset rises
        cell.add(&format!("XP{tag}4"), lv(p, intent.output_pmos_width_um)?, &[&nor_mid, "rst", "vdd", "vdd"])?;
        cell.add(&format!("XP{tag}5"), lv(p, intent.output_pmos_width_um)?, &[out, &flop, &nor_mid, "vdd"])?;
        cell.add(&format!("XN{tag}5"), lv(n, intent.output_nmos_width_um)?, &[out, &flop, "vss", "vss"])?;
        cell.add(&format!("XN{tag}6"), lv(n, intent.output_reset_width_um)?, &[out, "rst", "vss", "vss"])?;
    }

    // Empty each arm while held and its clock and ref are high, so an edge that came before the release never counts
    cell.add("XNU7", lv(n, intent.hold_nmos_width_um)?, &["ua", "ref", "uh", "vss"])?;
    cell.add("XNU8", lv(n, intent.hold_nmos_width_um)?, &["uh", "hold", "vss", "vss"])?;
    cell.add("XND7", lv(n, intent.hold_nmos_width_um)?, &["da", "fb", "dh", "vss"])?;
    cell.add("XND8", lv(n, intent.hold_nmos_width_um)?, &["dh", "hold", "dg", "vss"])?;
    cell.add("XND9", lv(n, intent.hold_nmos_width_um)?, &["dg", "ref", "vss", "vss"])?;

    // Raise rst when both flops have fired, and clear the arms from a buffered copy, so the outputs see a light rst
    cell.add("XPR1", lv(p, intent.reset_pmos_width_um)?, &["rm", "ub", "vdd", "vdd"])?;
    cell.add("XPR2", lv(p, intent.reset_pmos_width_um)?, &["rst", "db", "rm", "vdd"])?;
    cell.add("XNR1", lv(n, intent.reset_nmos_width_um)?, &["rst", "ub", "vss", "vss"])?;
    cell.add("XNR2", lv(n, intent.reset_nmos_width_um)?, &["rst", "db", "vss", "vss"])?;
    let buffer = intent.buffer_width_um;
    inverter(&mut cell, "B1", "rst", "rstb", lv(p, 2.0 * buffer)?, lv(n, buffer)?)?;
    inverter(&mut cell, "B2", "rstb", "rst2", lv(p, 4.0 * buffer)?, lv(n, 2.0 * buffer)?)?;

    // Pass en through latches open on ref low, high and low, so ens rises one gate after a falling edge of ref
    inverter(&mut cell, "I1", "ref", "refb", lv(p, 2.0 * sync)?, lv(n, sync)?)?;
    inverter(&mut cell, "I2", "ref", "refc", lv(p, 4.0 * sync)?, lv(n, 2.0 * sync)?)?;
    let keeper = intent.keeper_width_um;
    let latches = [("A", "en", "a", "ab", "refb", "ref", 2.0 * sync, sync), ("B", "a", "b", "bb", "ref", "refb", 2.0 * sync, sync), ("C", "bb", "ens", "cb", "refc", "ref", intent.release_pmos_width_um, 2.0 * sync)];
    for (tag, input, output, kept, open_high, open_low, pmos_um, nmos_um) in latches {
        clocked_inverter(&mut cell, &format!("L{tag}1"), input, output, open_high, open_low, lv(p, pmos_um)?, lv(n, nmos_um)?)?;
        inverter(&mut cell, &format!("L{tag}2"), output, kept, lv(p, keeper)?, lv(n, keeper)?)?;
        clocked_inverter(&mut cell, &format!("L{tag}3"), kept, output, open_low, open_high, lv(p, keeper)?, lv(n, keeper)?)?;
    }
    inverter(&mut cell, "H", "ens", "hold", lv(p, 2.0 * sync)?, lv(n, sync)?)?;
    cell.check_wiring()?;
    Ok(cell)
}

/// An inverter that drives its output only while `open_high` is high and `open_low` is low.
fn clocked_inverter(cell: &mut Cell, tag: &str, input: &str, output: &str, open_high: &str, open_low: &str, pmos: Device, nmos: Device) -> Result<()> {
    let (upper, lower) = (format!("x{}p", tag.to_lowercase()), format!("x{}n", tag.to_lowercase()));
    cell.add(&format!("XP{tag}a"), pmos, &[&upper, input, "vdd", "vdd"])?;
    cell.add(&format!("XP{tag}b"), pmos, &[output, open_low, &upper, "vdd"])?;
    cell.add(&format!("XN{tag}b"), nmos, &[output, open_high, &lower, "vss"])?;
    cell.add(&format!("XN{tag}a"), nmos, &[&lower, input, "vss", "vss"])?;
    Ok(())
}

/// The PFD's predicted reset delay at every corner.
pub fn pfd_predictions(spec: &Spec, corners: &[Corner], table: &KitTable) -> Result<Vec<Prediction>> {
    let path = pfd_reset_path(spec);
    let found = cml::at_every_corner("pfd t_rst", corners, table, |kit| pfd::t_rst(kit, &path))?;
    let mut found_all = predictions("pfd.t_rst_ps", 1e12, &found);

    // Budget CP2's static error from each corner's t_rst, at its bounds of 2 % mismatch and 1.5 ps of skew
    let budget = PerCorner::compute("cp2 static error budget", corners, |corner| {
        let t_rst = found.figures.iter().find(|(name, _)| name == &corner.name).map(|(_, figure)| figure.value).ok_or_else(|| anyhow!("no t_rst at {}", corner.name))?;
        pump::static_error(t_rst, CP2_MISMATCH_BOUND, CP2_SKEW_BOUND_S)
    })?;
    found_all.extend(predictions("cp2.static_error_budget_ps", 1e12, &budget));
    Ok(found_all)
}

/// CP2's bounds of UP over DN less one and of switching skew (R3, R4).
const CP2_MISMATCH_BOUND: f64 = 0.02;
const CP2_SKEW_BOUND_S: f64 = 1.5e-12;

/// CP1's own UP and DN imbalance at 3 sigma, taken above the 3.5 uA of the cp1 bench's device shifts and the 4.5 uA of a
/// 40-sample Monte Carlo at tt on the schematic.
pub const CP1_IMBALANCE_3SIGMA_A: f64 = 5e-6;

/// CP1's gain at its nominal current, and the average current its trim must reach, the same at every corner.
pub fn pump_predictions(spec: &Spec, corners: &[Corner]) -> Result<Vec<Prediction>> {
    let gain = pump::k_pdcp(spec.cp1_ua * 1e-6, 1e-9 / spec.frequency_ghz)?;
    let need = pump::trim_need(gain.value, CP1_IMBALANCE_3SIGMA_A)?;
    let each = |figure: &Figure| PerCorner { name: figure.name.clone(), figures: corners.iter().map(|corner| (corner.name.clone(), figure.clone())).collect() };
    let mut found = predictions("cp1.k_pdcp_ua_per_ps", 1e-6, &each(&gain));
    found.extend(predictions("cp1.trim_need_ua", 1e6, &each(&need)));
    Ok(found)
}

/// Size every cell that is built so far.
pub fn size(spec: &Spec, corners: &[Corner]) -> Result<Design> {
    let table = KitTable::committed()?;
    let typical = corners.iter().find(|corner| corner.name == "tt").ok_or_else(|| anyhow!("the corners hold no tt, where the design is sized"))?;
    let sizing = size_cml(spec, table.corner(typical)?).context("sizing cml_stage")?;
    let line = size_vcdl(spec, &sizing, corners, &table).context("sizing vcdl")?;
    let mut predictions = cml_predictions(&sizing, corners, &table).context("predicting cml_stage")?;
    predictions.extend(vcdl_predictions(&line, corners, &table).context("predicting vcdl")?);
    let extremes: Vec<Corner> = crate::corners::extremes(corners)?.into_iter().filter(|extreme| !corners.iter().any(|corner| corner.name == extreme.name)).collect();
    predictions.extend(extreme_predictions(&line.line, &extremes, &table).context("predicting vcdl at the extremes of process, vdd and temperature")?);
    predictions.extend(pfd_predictions(spec, corners, &table).context("predicting pfd")?);
    predictions.extend(pump_predictions(spec, corners).context("predicting the charge pumps")?);

    // Define every cell before the cells that place it
    let stage = cml_stage(&sizing)?;
    let shifter = level_shift(&line)?;
    let codes = code_shift(&line, &shifter)?;
    let bank = cap_bank(&line)?;
    let delay_stage = vcdl_stage(&stage, &bank)?;
    let mixer = vcdl_mix(&line, &bank)?;
    let shift = vctrl_shift(&line)?;
    let whole = vcdl_line(&[&stage, &delay_stage, &mixer, &shift])?;
    Ok(Design {
        spec: spec.path.display().to_string(),
        corners: corners.iter().map(|corner| corner.name.clone()).collect(),
        cells: vec![stage, bias(&sizing)?, shifter, codes, bank, delay_stage, mixer, shift, whole, pfd(spec).context("building pfd")?, crate::cp1::cp1(spec).context("building cp1")?, crate::cp2::cp2(&spec.cp2).context("building cp2")?],
        predictions,
    })
}

#[cfg(test)]
mod tests {
    use super::*;
    use std::path::Path;

    fn spec() -> Spec {
        crate::spec::load(Path::new(concat!(env!("CARGO_MANIFEST_DIR"), "/specs/fd.toml"))).unwrap()
    }

    fn all_corners() -> Vec<Corner> {
        crate::corners::load(Path::new(concat!(env!("CARGO_MANIFEST_DIR"), "/signoff/fd.limits.toml"))).unwrap()
    }

    #[test]
    fn fit_length_meets_target() {
        let ohms = |resistor: &Rppd| Ok(resistor.resistance());
        let found = fit_length(1_000, 2_000.0, ohms).unwrap();
        assert!((found.resistance() - 2_000.0).abs() < 2.0);
        assert!(fit_length(1_000, 10.0, ohms).is_err());
        assert!(fit_length(1_000, 1e12, ohms).is_err());
    }

    #[test]
    fn default_spec_sizes_and_holds_the_limits() {
        let design = size(&spec(), &all_corners()).unwrap();
        let sizing = cml_from_design(&design).unwrap();
        let table = KitTable::committed().unwrap();
        let typical = table.corner(&all_corners()[0]).unwrap();
        let swing = cml::swing(typical, &sizing.stage, &sizing.reference).unwrap().value;
        let tail = cml::tail_current(typical, &sizing.stage, &sizing.reference).unwrap().value;
        assert!((swing - 0.38).abs() < 0.005, "swing {swing}");
        assert!((tail - 200e-6).abs() < 3e-6, "tail {tail}");
        assert_eq!(design.predicted("ff_cold_high").keys().filter(|name| name.starts_with("cml_stage.")).count(), 4);
        assert!(design.predicted("ff_cold_high")["cml_stage.swing_v"] <= SWING_MAX_V);
    }

    #[test]
    fn swing_past_its_limit_fails() {
        let mut intent = spec();
        intent.cml.swing_v = 0.42;
        let error = format!("{:#}", size(&intent, &all_corners()).unwrap_err());
        assert!(error.contains("swing") && error.contains("ff_cold_high"), "{error}");
    }

    #[test]
    fn design_without_bias_fails() {
        let mut design = size(&spec(), &all_corners()).unwrap();
        design.cells.retain(|cell| cell.name != "bias");
        assert!(cml_from_design(&design).unwrap_err().to_string().contains("bias"));
    }

    #[test]
    fn line_cells_follow_the_contract() {
        let design = size(&spec(), &all_corners()).unwrap();
        let names: Vec<&str> = design.cells.iter().map(|cell| cell.name.as_str()).collect();
        assert_eq!(names, ["cml_stage", "bias", "level_shift", "code_shift", "cap_bank", "vcdl_stage", "vcdl_mix", "vctrl_shift", "vcdl", "pfd", "cp1", "cp2"]);

        // Every placed cell is defined earlier
        for (index, cell) in design.cells.iter().enumerate() {
            for subcell in &cell.subcells {
                assert!(names[..index].contains(&subcell.cell.as_str()), "{} places {} before it is defined", cell.name, subcell.cell);
            }
        }
        let vcdl = design.cell("vcdl").unwrap();
        assert_eq!(vcdl.ports, ["inp", "inn", "outp", "outn", "g0", "g1", "g2", "g3", "vctrl", "vbn", "vdd", "vcc", "vss"]);
        let placed: Vec<&str> = vcdl.subcells.iter().map(|subcell| subcell.name.as_str()).collect();
        assert_eq!(placed, ["XS1", "XS2", "XS3", "XS4", "XSH", "XMIX", "XBUF"]);
        let bank = design.cell("cap_bank").unwrap();
        assert_eq!(bank.instances.len(), 13);
        assert!(bank.instance("XCF").is_some() && bank.instance("XC3").is_some() && bank.instance("XM3").is_some() && bank.instance("XC3H").is_none());
        for bit in 0..4 {
            let clamp = bank.instance(&format!("XD{bit}")).unwrap();
            assert_eq!(clamp.nets, [format!("s{bit}"), format!("s{bit}"), "vss".to_string(), "vss".to_string()]);
        }
        assert_eq!(design.cell("vcdl_mix").unwrap().ports[6..8], ["sctrl".to_string(), "sref".to_string()]);
    }

    #[test]
    fn shifter_gates_on_the_rail_are_rated() {
        let design = size(&spec(), &all_corners()).unwrap();
        let shifter = design.cell("level_shift").unwrap();
        assert_eq!(shifter.ports, ["in", "out", "vdd", "vrail", "vss"]);
        assert_eq!(shifter.instances.len(), 16);

        // Every hv gate on a latch or taper node is drawn at its rated length; the pull-downs see vdd only
        for instance in &shifter.instances {
            let Device::Mos(mos) = instance.device else { panic!("{} is no MOSFET", instance.name) };
            let rated = match mos.kind() {
                MosKind::HvNmos if !["ga", "gd"].contains(&instance.nets[1].as_str()) => HV_NMOS_RATED_L_NM,
                MosKind::HvPmos => HV_PMOS_RATED_L_NM,
                _ => 0,
            };
            println!("{} {} l = {} nm, rated {rated} nm", instance.name, mos.kind().model(), mos.length_nm());
            assert!(mos.length_nm() >= rated, "{}", instance.name);
            assert!(mos.width_nm() / mos.fingers() as i64 <= FINGER_MAX_NM, "{}", instance.name);
        }

        // Check that the gate drivers turn off slower than they turn on, and the finger counts of the taper
        let device = |name: &str| match shifter.instance(name).unwrap().device {
            Device::Mos(mos) => mos,
            _ => panic!("{name} is no MOSFET"),
        };
        for name in ["XNA", "XND"] {
            assert!(device(name).length_nm() > device("XNC").length_nm(), "{name}");
        }
        assert_eq!(shifter.instance("XM1").unwrap().nets[1], "gd");
        assert_eq!(shifter.instance("XM2").unwrap().nets[1], "ga");
        let fingers: Vec<u32> = ["XM5", "XM6", "XM7", "XM8", "XM9", "XM10"].iter().map(|name| device(name).fingers()).collect();
        assert_eq!(fingers, [1, 1, 2, 1, 10, 4]);

        // Check the rail's diode, bleed and decap
        let codes = design.cell("code_shift").unwrap();
        assert_eq!(codes.instance("XQ1").unwrap().nets, ["vcc", "vcc", "vrail", "vss"]);
        assert_eq!(codes.instance("XM1").unwrap().nets, ["vrail", "vrail", "vss", "vss"]);
        assert!(matches!(codes.instance("XC1").unwrap().device, Device::Cap(_)));
        assert!(codes.subcells.iter().all(|subcell| subcell.nets[3] == "vrail"));
    }

    #[test]
    fn rated_devices_split_into_fingers() {
        for (width, fingers) in [(10.0, 1), (10.005, 3), (20.0, 2), (100.0, 10), (0.3, 1)] {
            let mos = rated(MosKind::HvPmos, width).unwrap();
            println!("{width} um: {} fingers at {} nm", mos.fingers(), mos.length_nm());
            assert_eq!((mos.fingers(), mos.length_nm()), (fingers, HV_PMOS_RATED_L_NM));
        }
        assert_eq!(rated(MosKind::HvNmos, 12.0).unwrap().length_nm(), HV_NMOS_RATED_L_NM);
        assert!(rated(MosKind::HvNmos, 0.25).is_err());
    }

    #[test]
    fn line_sizes_follow_the_targets() {
        let intent = spec();
        let corners = all_corners();
        let design = size(&intent, &corners).unwrap();
        let line = line_from_design(&design, &intent).unwrap();
        let table = KitTable::committed().unwrap();
        let typical = table.corner(&corners[0]).unwrap();
        let cell = vcdl::cell_delay(typical, &line, 1, 0, FREQUENCY_HZ).unwrap().value * 1e12;
        assert!(cell <= intent.vcdl.cell_delay_ps && cell > intent.vcdl.cell_delay_ps - 1.0, "{cell}");
        let vref = vcdl::reference_voltage(typical, &line, 1.2).unwrap();
        assert!((vref / 1.2 - intent.vcdl.vref_fraction).abs() < 0.002, "{vref}");
        let step = worst_step(&line, &corners, &table).unwrap();
        assert!(step <= intent.vcdl.step_over_range && step > intent.vcdl.step_over_range - 0.02, "{step}");
        for name in ["vcdl.reach_margin_ps", "vcdl.step_over_range", "vcdl.kv_ratio", "vcdl.span_ps", "vcdl.power_w"] {
            assert!(design.predicted("ss_hot_low").contains_key(name), "{name}");
        }
    }

    #[test]
    fn slow_cells_break_the_reach() {
        let mut intent = spec();
        intent.vcdl.cell_delay_ps = 100.0;
        let error = format!("{:#}", size(&intent, &all_corners()).unwrap_err());
        assert!(error.contains("R1") && error.contains("ss_hot_low"), "{error}");
    }

    #[test]
    fn line_checks_just_past_their_limits() {
        let figures = |first: f64, second: f64| PerCorner {
            name: "x".into(),
            figures: vec![("tt".into(), Figure::new("x", first, "")), ("sf_cold_split".into(), Figure::new("x", second, ""))],
        };
        assert!(check_line("R6", &figures(0.3, 0.5), None, Some(0.5)).is_ok());
        assert!(check_line("R6", &figures(0.3, 0.5001), None, Some(0.5)).unwrap_err().to_string().contains("sf_cold_split"));
        assert!(check_line("R6", &figures(0.5001, 0.3), None, Some(0.5)).unwrap_err().to_string().contains("at corner tt"));
        assert!(check_line("R1", &figures(0.0, 10.0), Some(0.0), None).is_ok());
        assert!(check_line("R1", &figures(10.0, -0.001), Some(0.0), None).unwrap_err().to_string().contains("sf_cold_split"));
        assert!(check_line("R1", &figures(-0.001, 10.0), Some(0.0), None).unwrap_err().to_string().contains("at corner tt"));
        assert!(check_line("R7", &figures(3.0001, 1.0), None, Some(KV_RATIO_MAX)).unwrap_err().to_string().starts_with("R7"));
        let empty = PerCorner { name: "x".into(), figures: Vec::new() };
        assert!(check_line("R7", &empty, None, Some(3.0)).is_err());
    }

    #[test]
    fn steering_holds_kv_at_every_extreme() {
        let intent = spec();
        let corners = all_corners();
        let design = size(&intent, &corners).unwrap();
        let line = line_from_design(&design, &intent).unwrap();
        let table = KitTable::committed().unwrap();
        let extremes = crate::corners::extremes(&corners).unwrap();
        let worst = worst_kv_ratio(&line, &extremes, &table);
        println!("worst predicted Kv ratio over {} extremes: {worst:.3} with {} nm of degeneration", extremes.len(), line.steering.degeneration.length_nm());
        assert!(worst <= KV_RATIO_MAX);
        assert!(design.predicted("ff_cold_low").contains_key("vcdl.kv_ratio"));

        // Twice the degeneration spreads Kv over the low vdd's window past R7, which the check must name
        let heavy = Line { steering: Steering { degeneration: Rppd::new(LINE_RPPD_WIDTH_NM, line.steering.degeneration.length_nm() * 2).unwrap(), ..line.steering }, ..line };
        let error = extreme_predictions(&heavy, &extremes, &table).unwrap_err().to_string();
        println!("twice the degeneration: {error}");
        assert!(error.starts_with("R7 at the extremes") && error.contains("_low"), "{error}");

        // Each side of the least point must be worse than the point itself
        for factor in [0.8, 1.25] {
            let length = (line.steering.degeneration.length_nm() as f64 * factor / 5.0).round() as i64 * 5;
            let moved = Line { steering: Steering { degeneration: Rppd::new(LINE_RPPD_WIDTH_NM, length).unwrap(), ..line.steering }, ..line };
            assert!(worst_kv_ratio(&moved, &extremes, &table) > worst, "{factor}");
        }
    }

    #[test]
    fn bank_reads_back_and_a_stray_switch_fails() {
        let intent = spec();
        let mut design = size(&intent, &all_corners()).unwrap();
        let line = line_from_design(&design, &intent).unwrap();
        assert_eq!(line.bank.switch_length_nm, 600);
        for (bit, cap) in line.bank.bits.iter().enumerate() {
            let switch = line.bank.switch(bit).unwrap();
            println!("bit {bit}: cap {} nm, switch {} nm in {} finger", cap.width_nm(), switch.width_nm(), switch.fingers());
            assert_eq!(switch.fingers(), 1);
        }
        let bank = design.cells.iter_mut().find(|cell| cell.name == "cap_bank").unwrap();
        bank.instances.iter_mut().find(|instance| instance.name == "XM2").unwrap().device = Device::Mos(Mos::hv_nmos(4_000, 600, 2).unwrap());
        let error = line_from_design(&design, &intent).unwrap_err().to_string();
        assert!(error.contains("XM2"), "{error}");

        // Check that a clamp moved off its own drain or a bank without one fails
        let mut design = size(&intent, &all_corners()).unwrap();
        let bank = design.cells.iter_mut().find(|cell| cell.name == "cap_bank").unwrap();
        bank.instances.iter_mut().find(|instance| instance.name == "XD1").unwrap().nets[1] = "g1".into();
        let error = line_from_design(&design, &intent).unwrap_err().to_string();
        assert!(error.contains("XD1"), "{error}");
        let bank = design.cells.iter_mut().find(|cell| cell.name == "cap_bank").unwrap();
        bank.instances.retain(|instance| instance.name != "XD1");
        let error = line_from_design(&design, &intent).unwrap_err().to_string();
        assert!(error.contains("no clamp XD1"), "{error}");
    }

    #[test]
    fn design_without_the_mixer_fails() {
        let mut design = size(&spec(), &all_corners()).unwrap();
        design.cells.retain(|cell| cell.name != "vcdl_mix");
        assert!(line_from_design(&design, &spec()).unwrap_err().to_string().contains("vcdl_mix"));
    }

    #[test]
    fn pfd_holds_only_short_lv_devices() {
        let design = size(&spec(), &all_corners()).unwrap();
        let cell = design.cell("pfd").unwrap();
        assert_eq!(cell.ports, ["ref", "fb", "en", "up", "dn", "vdd", "vss"]);
        assert_eq!(cell.instances.len(), 73);
        for instance in &cell.instances {
            let Device::Mos(mos) = instance.device else { panic!("{} is no MOSFET", instance.name) };
            assert!(matches!(mos.kind(), MosKind::LvNmos | MosKind::LvPmos), "{}", instance.name);
            assert_eq!(mos.length_nm(), limits::LV_L_MIN_NM, "{}", instance.name);
        }

        // Check that UP is clocked by ref and DN by fb, and that ens rises through a PMOS on ref
        assert_eq!(cell.instance("XNU2").unwrap().nets, ["ub", "ref", "ub1", "vss"]);
        assert_eq!(cell.instance("XND2").unwrap().nets, ["db", "fb", "db1", "vss"]);
        assert_eq!(cell.instance("XPLC1b").unwrap().nets, ["ens", "ref", "xlc1p", "vdd"]);
        assert_eq!(cell.instance("XND9").unwrap().nets, ["dg", "ref", "vss", "vss"]);
        assert_eq!(cell.instance("XPU6").unwrap().nets, ["ub", "up", "vdd", "vdd"]);
        assert_eq!(cell.instance("XPD6").unwrap().nets, ["db", "dn", "vdd", "vdd"]);
        for corner in ["tt", "ss_hot_low"] {
            let predicted = design.predicted(corner)["pfd.t_rst_ps"];
            println!("pfd t_rst predicted at {corner}: {predicted:.1} ps");
            assert!(predicted > 10.0 && predicted < 200.0, "{predicted}");
        }
    }

    #[test]
    fn sizing_needs_the_typical_corner() {
        let corners: Vec<Corner> = all_corners().into_iter().filter(|corner| corner.name != "tt").collect();
        assert!(size(&spec(), &corners).unwrap_err().to_string().contains("tt"));
    }
}
