// VCDL equations

use super::cml::{self, Load, Reference, Stage};
use super::{CurrentTable, Figure, KitCorner, KitTable, PerCorner, Supply};
use crate::corners::Corner;
use crate::devices::{Cmim, Mos, Rppd, GRID_NM};
use crate::measure::{self, CodeDelays, VcdlDelays, VcdlFigures};
use anyhow::{anyhow, bail, Result};
use std::collections::BTreeMap;

/// Weight of each bit of the bank, least significant first.
pub const BIT_WEIGHTS: [u32; 4] = [1, 2, 4, 8];

/// The vctrl step of the Kv points inside each end of the window, as the bench takes them.
pub const KV_STEP_V: f64 = 0.05;

/// The codes at which the bench takes its Kv points.
pub const KV_CODES: [u32; 3] = [0, 8, 15];

/// Cells in the stages before the mixer, the last of which also drives the mixer's early pair.
const CELLS_BEFORE_MIXER: u32 = 6;

/// The kit table's off switches: single fingers of 1 um and 8 um at L = 0.6 um.
const SWITCH_TABLE_NARROW_NM: f64 = 1_000.0;
const SWITCH_TABLE_WIDE_NM: f64 = 8_000.0;
pub const SWITCH_TABLE_LENGTH_NM: i64 = 600;

/// The clamp on every switch drain: a diode-connected hv NMOS of the kit's least width and length.
/// It conducts only once a drain rises to about its threshold, so an off bit keeps its small capacitance while
/// a drain that vcc lifts through its cap at power-up is pulled back before the bit is first turned on.
pub const CLAMP_WIDTH_NM: i64 = 300;
pub const CLAMP_LENGTH_NM: i64 = 450;

/// One cap_bank: a fixed cap, and for each bit one square cap behind a single-finger hv NMOS switch with a clamp on its drain.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Bank {
    pub fixed: Cmim,
    pub bits: [Cmim; 4],
    pub switch_width_nm: i64,
    pub switch_length_nm: i64,
}

impl Bank {
    /// The switch of one bit, one finger as wide as the bit's weight in switch widths.
    pub fn switch(&self, bit: usize) -> Result<Mos> {
        let weight = *BIT_WEIGHTS.get(bit).ok_or_else(|| anyhow!("the bank has no bit {bit}"))?;
        Ok(Mos::hv_nmos(self.switch_width_nm * weight as i64, self.switch_length_nm, 1)?)
    }

    /// The clamp on each bit's drain.
    pub fn clamp(&self) -> Result<Mos> {
        Ok(Mos::hv_nmos(CLAMP_WIDTH_NM, CLAMP_LENGTH_NM, 1)?)
    }
}

/// The square cap_cmim on the grid nearest to `weight` times the capacitance of `least`, by the kit's area and perimeter model.
pub fn weighted_square(kit: &KitCorner, least: &Cmim, weight: u32) -> Result<Cmim> {
    if least.width_nm() != least.length_nm() {
        bail!("the least bit's cap of {} by {} nm is not square", least.width_nm(), least.length_nm());
    }
    let target = weight as f64 * cml::cmim_capacitance(kit, least)?;
    let at = |steps: i64| -> Result<f64> { cml::cmim_capacitance(kit, &Cmim::new(steps * GRID_NM, steps * GRID_NM)?) };

    // Bisect on grid steps between the least side and a side that holds the weight in area alone
    let (mut low, mut high) = (least.width_nm() / GRID_NM, least.width_nm() * weight.max(1) as i64 / GRID_NM + 1);
    while high - low > 1 {
        let middle = (low + high) / 2;
        if at(middle)? < target {
            low = middle;
        } else {
            high = middle;
        }
    }
    let nearer = if (at(low)? - target).abs() <= (at(high)? - target).abs() { low } else { high };
    Ok(Cmim::new(nearer * GRID_NM, nearer * GRID_NM)?)
}

/// The caps of every bit, from the least one given.
pub fn weighted_bits(kit: &KitCorner, least: &Cmim) -> Result<[Cmim; 4]> {
    let mut bits = [*least; 4];
    for (bit, weight) in BIT_WEIGHTS.iter().enumerate().skip(1) {
        bits[bit] = weighted_square(kit, least, *weight)?;
    }
    Ok(bits)
}

/// The mixer's steering pair with its source degeneration.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Steering {
    pub device: Mos,
    pub degeneration: Rppd,
}

/// The core-domain tuning window: from `bottom` to vdd less `top_below_vdd`.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Window {
    pub bottom: f64,
    pub top_below_vdd: f64,
}

impl Window {
    pub fn ends(&self, vdd: f64) -> Result<(f64, f64)> {
        let top = vdd - self.top_below_vdd;
        if !(top - self.bottom > 2.0 * KV_STEP_V) {
            bail!("the tuning window {:.3} V to {top:.3} V at vdd = {vdd} V holds no Kv points", self.bottom);
        }
        Ok((self.bottom, top))
    }
}

/// Everything in the line that its delay depends on.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Line {
    pub stage: Stage,
    pub reference: Reference,
    pub bank: Bank,
    pub steering: Steering,
    pub divider_top: Rppd,
    pub divider_bottom: Rppd,
    pub window: Window,
    pub wiring: f64,
}

// Load the outputs

/// Capacitance at the drain of an off single-finger switch, interpolated in width between the kit table's two switches.
pub fn switch_capacitance(kit: &KitCorner, switch: &Mos) -> Result<f64> {
    if switch.fingers() != 1 || switch.length_nm() != SWITCH_TABLE_LENGTH_NM {
        bail!(
            "the kit table holds single-finger switches at L = {SWITCH_TABLE_LENGTH_NM} nm, not {} fingers at L = {} nm",
            switch.fingers(),
            switch.length_nm()
        );
    }
    let narrow = cml::positive(kit, "hv_cdd_1u_f")?;
    let wide = cml::positive(kit, "hv_cdd_8u_f")?;
    if wide <= narrow {
        bail!("kit table [{}]: the 8 um switch ({wide} F) does not exceed the 1 um switch ({narrow} F)", kit.corner);
    }
    let slope = (wide - narrow) / (SWITCH_TABLE_WIDE_NM - SWITCH_TABLE_NARROW_NM);
    Ok(narrow + (switch.width_nm() as f64 - SWITCH_TABLE_NARROW_NM) * slope)
}

/// Capacitance of one bank at a code: the fixed cap, the caps of the on bits, and those of the off bits in series with their switch's drain and clamp.
pub fn bank_capacitance(kit: &KitCorner, bank: &Bank, code: u32) -> Result<Figure> {
    if code >= measure::CODES {
        bail!("code {code} lies past the last code {}", measure::CODES - 1);
    }
    let fixed = cml::cmim_capacitance(kit, &bank.fixed)?;
    let (mut on, mut off) = (0.0, 0.0);
    for (bit, cap) in bank.bits.iter().enumerate() {
        let cap = cml::cmim_capacitance(kit, cap)?;
        if code >> bit & 1 == 1 {
            on += cap;
        } else {
            let drain = switch_capacitance(kit, &bank.switch(bit)?)? + cml::positive(kit, "hv_clamp_f")?;
            off += cap * drain / (cap + drain);
        }
    }
    Ok(Figure::new("bank capacitance", fixed + on + off, "F")
        .term("fixed cap", fixed, "F")
        .term("least bit", cml::cmim_capacitance(kit, &bank.bits[0])?, "F")
        .term("on bits", on, "F")
        .term("off bits through their switches", off, "F"))
}

/// Delay of one cml_stage cell with a bank on each output, driving `bases` pairs.
pub fn cell_delay(kit: &KitCorner, line: &Line, bases: u32, code: u32, frequency: f64) -> Result<Figure> {
    let bank = bank_capacitance(kit, &line.bank, code)?;
    node_delay(kit, line, bases, 1, bank.value, frequency).map(|figure| with_terms(figure, &bank))
}

/// Delay into an output with `collectors` pairs on its load and `extra` capacitance beside the next bases.
fn node_delay(kit: &KitCorner, line: &Line, bases: u32, collectors: u32, extra: f64, frequency: f64) -> Result<Figure> {
    if !(frequency.is_finite() && frequency > 0.0) {
        bail!("input frequency {frequency} Hz is not positive");
    }
    let period = 1.0 / frequency;
    let node = cml::node_capacitance(kit, &line.stage, &Load { caps: Vec::new(), next_stages: bases, followers: Vec::new() })?;
    let own = node.get("own collector (Ccs + 2 Cbc)").unwrap_or(f64::NAN);
    let capacitance = node.value + (collectors as f64 - 1.0) * own + extra + line.wiring;
    let resistance = cml::rppd_resistance(kit, &line.stage.load)?;
    let tau = resistance * capacitance;
    Ok(Figure::new("cell delay", cml::rc_delay(tau, period)?, "s")
        .term("load resistance", resistance, "ohm")
        .term("node capacitance", capacitance, "F")
        .term("collectors and next bases", node.value + (collectors as f64 - 1.0) * own, "F")
        .term("wiring", line.wiring, "F")
        .term("time constant", tau, "s"))
}

fn with_terms(mut figure: Figure, other: &Figure) -> Figure {
    figure.terms.extend(other.terms.iter().cloned());
    figure
}

// Steer the mixer

/// The core-domain reference that the steering compares vctrl with.
pub fn reference_voltage(kit: &KitCorner, line: &Line, vdd: f64) -> Result<f64> {
    let top = cml::rppd_resistance(kit, &line.divider_top)?;
    let bottom = cml::rppd_resistance(kit, &line.divider_bottom)?;
    Ok(vdd * bottom / (top + bottom))
}

/// Weight of the late input: the late side's share of the tail, with `difference` = vctrl - vref on the early gate.
///
/// Each side needs Vth + sqrt(2 I / beta) + I R from its gate to the common node, and the two shares add to the tail.
pub fn steering_weight(kit: &KitCorner, steering: &Steering, tail: f64, difference: f64) -> Result<Figure> {
    if !(tail.is_finite() && tail > 0.0) {
        bail!("mixer tail current {tail} A is not positive");
    }
    let (_, gain, _) = cml::mos_fit(kit, &steering.device)?;
    let resistance = cml::rppd_resistance(kit, &steering.degeneration)?;
    let drop = |current: f64| (2.0 * current.max(0.0) / gain).sqrt() + current * resistance;
    let (mut low, mut high) = (0.0, tail);
    for _ in 0..80 {
        let late = (low + high) / 2.0;
        if drop(tail - late) - drop(late) > difference {
            low = late;
        } else {
            high = late;
        }
    }
    let late = (low + high) / 2.0;
    Ok(Figure::new("late weight", late / tail, "")
        .term("vctrl - vref", difference, "V")
        .term("mixer tail current", tail, "A")
        .term("steering beta", gain, "A/V2")
        .term("steering degeneration", resistance, "ohm"))
}

/// The late weight at a vctrl.
pub fn weight(kit: &KitCorner, line: &Line, vdd: f64, vctrl: f64) -> Result<Figure> {
    let tail = cml::tail_current(kit, &line.stage, &line.reference)?;
    let reference = reference_voltage(kit, line, vdd)?;
    Ok(steering_weight(kit, &line.steering, tail.value, vctrl - reference)?.term("vref", reference, "V"))
}

// Blend the two inputs

/// Periodic response of one RC pole to a square wave of unit amplitude that rises at t = 0.
fn square_response(time: f64, tau: f64, period: f64) -> f64 {
    let settled = (period / (4.0 * tau)).tanh();
    let phase = time.rem_euclid(period);
    if phase < period / 2.0 {
        1.0 - (1.0 + settled) * (-phase / tau).exp()
    } else {
        -1.0 + (1.0 + settled) * (-(phase - period / 2.0) / tau).exp()
    }
}

/// Zero crossing of the mixer's output after the early edge, for tail shares 1 - w and w switched by inputs `late` apart.
///
/// Both pairs switch hard, so the output is the sum of the two square-wave responses of the load's pole.
pub fn blend_crossing(weight: f64, late: f64, tau: f64, period: f64) -> Result<f64> {
    if !(0.0..=1.0).contains(&weight) {
        bail!("late weight {weight} lies outside 0 to 1");
    }
    if !(tau.is_finite() && tau > 0.0 && period.is_finite() && period > 0.0) {
        bail!("time constant {tau} s or period {period} s is not positive");
    }
    if !(late.is_finite() && late >= 0.0 && late < period / 2.0) {
        bail!("the late input lags by {late} s, outside 0 to half a period");
    }
    let blend = |time: f64| (1.0 - weight) * square_response(time, tau, period) + weight * square_response(time - late, tau, period);

    // Step from a quarter period before the early edge to the first rise through zero, then bisect
    let step = period / 2000.0;
    let mut low = -period / 4.0;
    let mut below = blend(low) < 0.0;
    loop {
        let next = blend(low + step);
        if below && next >= 0.0 {
            break;
        }
        below = next < 0.0;
        low += step;
        if low > period {
            bail!("the blend of weight {weight} never rises through zero");
        }
    }
    let mut high = low + step;
    for _ in 0..40 {
        let middle = (low + high) / 2.0;
        if blend(middle) < 0.0 {
            low = middle;
        } else {
            high = middle;
        }
    }
    Ok((low + high) / 2.0)
}

// Add up the line

/// Line delay D = D(stages 1 to 3) + d(mix) + w' D(stage 4) + d(buffer) at one code and vctrl.
///
/// The phase weight w' follows from the tail split w through the hard-switched blend. It moves fastest with w
/// near w = 0 and slowest near w = 1, so Kv is larger at the top of the window than at the bottom.
pub fn line_delay(kit: &KitCorner, line: &Line, vdd: f64, code: u32, vctrl: f64, frequency: f64) -> Result<Figure> {
    let single = cell_delay(kit, line, 1, code, frequency)?;
    let double = cell_delay(kit, line, 2, code, frequency)?;
    let bank = bank_capacitance(kit, &line.bank, code)?;
    let mixer = node_delay(kit, line, 1, 2, bank.value, frequency)?;
    let buffer = node_delay(kit, line, 1, 1, 0.0, frequency)?;
    let weight = weight(kit, line, vdd, vctrl)?;

    let early = (CELLS_BEFORE_MIXER - 1) as f64 * single.value + double.value;
    let late = 2.0 * single.value;
    let tau = mixer.get("time constant").unwrap_or(f64::NAN);
    let crossing = blend_crossing(weight.value, late, tau, 1.0 / frequency)?;
    let phase_weight = (crossing - mixer.value) / late;
    let delay = early + mixer.value + phase_weight * late + buffer.value;
    Ok(Figure::new("line delay", delay, "s")
        .term("stages 1 to 3", early, "s")
        .term("mixer", mixer.value, "s")
        .term("late weight", weight.value, "")
        .term("phase weight", phase_weight, "")
        .term("stage 4", late, "s")
        .term("buffer", buffer.value, "s")
        .term("cell delay", single.value, "s")
        .term("bank capacitance", bank.value, "F"))
}

/// Every delay that the vcdl bench takes, predicted at one corner.
pub fn line_delays(kit: &KitCorner, line: &Line, vdd: f64, frequency: f64) -> Result<VcdlDelays> {
    let (bottom, top) = line.window.ends(vdd)?;
    let delay = |code: u32, vctrl: f64| -> Result<f64> { Ok(line_delay(kit, line, vdd, code, vctrl, frequency)?.value * 1e12) };
    let mut codes = BTreeMap::new();
    for code in 0..measure::CODES {
        let inner = KV_CODES.contains(&code);
        codes.insert(
            code,
            CodeDelays {
                bottom: delay(code, bottom)?,
                top: delay(code, top)?,
                bottom_inner: if inner { Some(delay(code, bottom + KV_STEP_V)?) } else { None },
                top_inner: if inner { Some(delay(code, top - KV_STEP_V)?) } else { None },
            },
        );
    }
    Ok(VcdlDelays { codes, kv_step_v: KV_STEP_V })
}

/// The line's figures at one corner, worked out as the bench's log is.
#[derive(Debug, Clone, PartialEq)]
pub struct LineFigures {
    pub delays: VcdlDelays,
    pub measured: VcdlFigures,
    pub span: Figure,
    pub step: Figure,
    pub overlap: Figure,
    pub reach: Figure,
    pub kv: Figure,
}

pub fn line_figures(kit: &KitCorner, line: &Line, vdd: f64, frequency: f64) -> Result<LineFigures> {
    let delays = line_delays(kit, line, vdd, frequency)?;
    let measured = measure::figures(&delays, 1e12 / frequency).map_err(|error| anyhow!("corner {}: {error}", kit.corner))?;
    let first = delays.codes[&0];
    let last = delays.codes[&(measure::CODES - 1)];
    let range = delays.codes.values().map(|entry| entry.bottom - entry.top).fold(f64::INFINITY, f64::min);
    let (shortest, longest) = (1e3 / measured.f_high_ghz, 1e3 / measured.f_low_ghz);

    let span = Figure::new("span", (last.bottom - first.top) * 1e-12, "s")
        .term("code 0 at the top of the window", first.top * 1e-12, "s")
        .term("last code at the bottom of the window", last.bottom * 1e-12, "s");
    let step = Figure::new("code step over continuous range", measured.step_over_range, "")
        .term("largest code step", measured.step_over_range * range * 1e-12, "s")
        .term("smallest continuous range", range * 1e-12, "s");
    let overlap = Figure::new("smallest code overlap", measured.overlap_ps * 1e-12, "s").term("smallest continuous range", range * 1e-12, "s");
    let reach = Figure::new("reach margin", measured.reach_margin_ps * 1e-12, "s")
        .term("shortest delay", shortest * 1e-12, "s")
        .term("longest delay", longest * 1e-12, "s")
        .term("period", 1.0 / frequency, "s");
    let kv = Figure::new("Kv ratio", measured.kv_ratio, "")
        .term("least Kv at the bottom", measured.kv_bottom_ps_per_v * 1e-12, "s/V")
        .term("least Kv at the top", measured.kv_top_ps_per_v * 1e-12, "s/V");
    Ok(LineFigures { delays, measured, span, step, overlap, reach, kv })
}

/// The line's figures at every corner, each corner at its own vdd.
pub fn at_every_corner(corners: &[Corner], table: &KitTable, line: &Line, frequency: f64) -> Result<Vec<(String, LineFigures)>> {
    let mut found = Vec::new();
    for corner in corners {
        let kit = table.corner(corner)?;
        let figures = line_figures(kit, line, corner.vdd, frequency).map_err(|error| error.context(format!("vcdl at corner {}", corner.name)))?;
        found.push((corner.name.clone(), figures));
    }
    Ok(found)
}

/// One of the line's figures at every corner.
pub fn per_corner(name: &str, figures: &[(String, LineFigures)], pick: impl Fn(&LineFigures) -> Figure) -> PerCorner {
    PerCorner { name: name.to_string(), figures: figures.iter().map(|(corner, found)| (corner.clone(), pick(found))).collect() }
}

// Draw from the supplies

/// Enter the line's tails, its tuning bias and its reference divider in the current table.
pub fn add_line_currents(table: &mut CurrentTable, corners: &[Corner], kits: &KitTable, line: &Line, shift_bias: &Reference) -> Result<()> {
    cml::add_tail_currents(table, "vcdl cml_stage", 9, corners, kits, &line.stage, &line.reference)?;
    cml::add_tail_currents(table, "vcdl_mix", 1, corners, kits, &line.stage, &line.reference)?;

    // Three PMOS copies of the shift bias: the diode and the two follower sources
    let shift = PerCorner::compute("vctrl_shift current", corners, |corner| {
        let kit = kits.corner(corner)?;
        let branch = cml::mirror_current(kit, &line.reference, &shift_bias.device, &shift_bias.degeneration, "vctrl_shift bias", |_| Ok(kit.vcc / 2.0))?;
        Ok(Figure::new("vctrl_shift current", 3.0 * branch.value, "A").term("one branch", branch.value, "A"))
    })?;
    table.add("vctrl_shift", Supply::Vcc, 1, shift)?;
    let divider = PerCorner::compute("vref divider current", corners, |corner| {
        let kit = kits.corner(corner)?;
        let total = cml::rppd_resistance(kit, &line.divider_top)? + cml::rppd_resistance(kit, &line.divider_bottom)?;
        Ok(Figure::new("vref divider current", corner.vdd / total, "A").term("divider resistance", total, "ohm"))
    })?;
    table.add("vctrl_shift", Supply::Vdd, 1, divider)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::devices::Npn13G2;

    const FREQUENCY: f64 = 1.25e9;

    fn corners() -> Vec<Corner> {
        crate::corners::load(std::path::Path::new(concat!(env!("CARGO_MANIFEST_DIR"), "/signoff/fd.limits.toml"))).unwrap()
    }

    fn kit(name: &str) -> KitCorner {
        KitTable::committed().unwrap().corners.into_iter().find(|kit| kit.corner == name).unwrap()
    }

    fn with(kit: &KitCorner, key: &str, value: f64) -> KitCorner {
        let mut changed = kit.clone();
        changed.values.iter_mut().find(|(name, _)| name == key).unwrap().1 = value;
        changed
    }

    fn line() -> Line {
        let tail = Mos::hv_nmos(20_000, 1_000, 4).unwrap();
        let degeneration = Rppd::new(1_000, 1_480).unwrap();
        Line {
            stage: Stage { pair: Npn13G2::new(1).unwrap(), load: Rppd::new(1_000, 7_130).unwrap(), tail, degeneration },
            reference: Reference { resistor: Rppd::new(1_000, 43_715).unwrap(), device: tail, degeneration },
            bank: Bank { fixed: Cmim::new(5_500, 5_500).unwrap(), bits: weighted_bits(&kit("tt"), &Cmim::new(1_505, 1_505).unwrap()).unwrap(), switch_width_nm: 1_000, switch_length_nm: 600 },
            steering: Steering { device: Mos::hv_nmos(20_000, 500, 2).unwrap(), degeneration: Rppd::new(1_000, 3_000).unwrap() },
            divider_top: Rppd::new(1_000, 52_100).unwrap(),
            divider_bottom: Rppd::new(1_000, 47_900).unwrap(),
            window: Window { bottom: 0.3, top_below_vdd: 0.35 },
            wiring: 0.0,
        }
    }

    #[test]
    fn switch_capacitance_follows_the_table() {
        let kit = kit("tt");
        let narrow = switch_capacitance(&kit, &Mos::hv_nmos(1_000, 600, 1).unwrap()).unwrap();
        let wide = switch_capacitance(&kit, &Mos::hv_nmos(8_000, 600, 1).unwrap()).unwrap();
        assert!((narrow / kit.value("hv_cdd_1u_f") - 1.0).abs() < 1e-12);
        assert!((wide / kit.value("hv_cdd_8u_f") - 1.0).abs() < 1e-12);
        let middle = switch_capacitance(&kit, &Mos::hv_nmos(4_500, 600, 1).unwrap()).unwrap();
        assert!((middle - (narrow + wide) / 2.0).abs() < 1e-21);
        assert!(switch_capacitance(&with(&kit, "hv_cdd_8u_f", kit.value("hv_cdd_1u_f")), &Mos::hv_nmos(1_000, 600, 1).unwrap()).is_err());
        assert!(switch_capacitance(&with(&kit, "hv_cdd_1u_f", f64::NAN), &Mos::hv_nmos(1_000, 600, 1).unwrap()).is_err());

        // Only the table's own length and a single finger are read from it
        assert!(switch_capacitance(&kit, &Mos::hv_nmos(2_000, 600, 2).unwrap()).is_err());
        assert!(switch_capacitance(&kit, &Mos::hv_nmos(1_000, 450, 1).unwrap()).is_err());
        assert!(switch_capacitance(&kit, &Mos::hv_nmos(1_000, 605, 1).unwrap()).is_err());
    }

    #[test]
    fn switches_are_single_fingers_scaled_by_weight() {
        let bank = line().bank;
        for (bit, weight) in BIT_WEIGHTS.iter().enumerate() {
            let switch = bank.switch(bit).unwrap();
            assert_eq!((switch.width_nm(), switch.length_nm(), switch.fingers()), (1_000 * *weight as i64, 600, 1));
        }
        assert!(bank.switch(4).is_err());
    }

    #[test]
    fn bit_caps_carry_their_weight_with_the_perimeter() {
        let kit = kit("tt");
        let least = Cmim::new(1_505, 1_505).unwrap();
        let bits = weighted_bits(&kit, &least).unwrap();
        let unit = cml::cmim_capacitance(&kit, &least).unwrap();
        for (cap, weight) in bits.iter().zip(BIT_WEIGHTS) {
            let ratio = cml::cmim_capacitance(&kit, cap).unwrap() / unit;
            println!("bit of weight {weight}: {} nm, {ratio:.4} units", cap.width_nm());
            assert!((ratio / weight as f64 - 1.0).abs() < 0.005, "weight {weight}: {ratio}");

            // A square of the units' area alone would fall short, because it has less perimeter than its units
            let area_only = 1_505.0 * (weight as f64).sqrt();
            assert!(weight == 1 || cap.width_nm() as f64 > area_only, "weight {weight}: {} nm", cap.width_nm());
        }
        assert_eq!(bits[0], least);
        assert!(weighted_square(&kit, &Cmim::new(1_505, 2_000).unwrap(), 2).is_err());
        assert!(weighted_square(&with(&kit, "cmim_7u_f", -1.0), &least, 2).is_err());
    }

    #[test]
    fn bank_grows_with_every_code() {
        let kit = kit("tt");
        let mut last = 0.0;
        for code in 0..measure::CODES {
            let bank = bank_capacitance(&kit, &line().bank, code).unwrap();
            assert!(bank.value > last, "code {code}: {bank}");
            last = bank.value;
        }
        let full = bank_capacitance(&kit, &line().bank, 15).unwrap();
        let bits: f64 = line().bank.bits.iter().map(|cap| cml::cmim_capacitance(&kit, cap).unwrap()).sum();
        assert!((full.value - full.get("fixed cap").unwrap() - bits).abs() < 1e-21);
        assert_eq!(full.get("off bits through their switches"), Some(0.0));
        assert!(bank_capacitance(&kit, &line().bank, 16).is_err());
    }

    #[test]
    fn clamp_adds_to_every_off_drain() {
        let kit = kit("tt");
        let bank = line().bank;

        // Work out bit 0 alone off (code 14) from the table's figures: its cap in series with the 1 um drain and the clamp
        let cap = cml::cmim_capacitance(&kit, &bank.bits[0]).unwrap();
        let drain = kit.value("hv_cdd_1u_f") + kit.value("hv_clamp_f");
        let expected = cap * drain / (cap + drain);
        let found = bank_capacitance(&kit, &bank, 14).unwrap().get("off bits through their switches").unwrap();
        println!("bit 0 off: {found:e} F against {expected:e} F worked out");
        assert!((found / expected - 1.0).abs() < 1e-9);
        assert!(bank.clamp().unwrap().width_nm() == CLAMP_WIDTH_NM && bank.clamp().unwrap().length_nm() == CLAMP_LENGTH_NM);

        // Check that a table without the clamp, or with a garbled one, fails
        let mut missing = kit.clone();
        missing.values.retain(|(name, _)| name != "hv_clamp_f");
        assert!(bank_capacitance(&missing, &bank, 0).is_err());
        assert!(bank_capacitance(&with(&kit, "hv_clamp_f", -1e-16), &bank, 0).is_err());
        assert!(bank_capacitance(&kit, &bank, 15).is_ok());
    }

    #[test]
    fn off_bits_count_less_than_on_bits() {
        let kit = kit("tt");
        let empty = bank_capacitance(&kit, &line().bank, 0).unwrap();
        let least = empty.get("least bit").unwrap();
        let off = empty.get("off bits through their switches").unwrap();
        assert!(off > 0.0 && off < 15.0 * least, "{empty}");
    }

    #[test]
    fn weight_is_even_at_vref_and_saturates_outside() {
        let kit = kit("tt");
        let steering = line().steering;
        assert!((steering_weight(&kit, &steering, 200e-6, 0.0).unwrap().value - 0.5).abs() < 1e-9);
        let low = steering_weight(&kit, &steering, 200e-6, 0.3).unwrap().value;
        let high = steering_weight(&kit, &steering, 200e-6, -0.3).unwrap().value;
        assert!(low < 0.5 && high > 0.5 && (low + high - 1.0).abs() < 1e-9, "{low} {high}");
        assert_eq!(steering_weight(&kit, &steering, 200e-6, 10.0).unwrap().value.round(), 0.0);
        assert_eq!(steering_weight(&kit, &steering, 200e-6, -10.0).unwrap().value.round(), 1.0);
        assert!(steering_weight(&kit, &steering, 0.0, 0.0).is_err());
        assert!(steering_weight(&kit, &steering, f64::NAN, 0.0).is_err());
    }

    #[test]
    fn more_degeneration_steers_less() {
        let kit = kit("tt");
        let mut long = line().steering;
        long.degeneration = Rppd::new(1_000, 6_000).unwrap();
        let short = steering_weight(&kit, &line().steering, 200e-6, 0.3).unwrap().value;
        let degenerated = steering_weight(&kit, &long, 200e-6, 0.3).unwrap().value;
        assert!(degenerated > short, "{short} {degenerated}");
    }

    #[test]
    fn delay_falls_as_vctrl_rises() {
        let kit = kit("tt");
        let low = line_delay(&kit, &line(), 1.2, 0, 0.3, FREQUENCY).unwrap();
        let high = line_delay(&kit, &line(), 1.2, 0, 0.85, FREQUENCY).unwrap();
        assert!(low.value > high.value, "{low}{high}");
        let terms = ["stages 1 to 3", "mixer", "buffer"].iter().map(|name| low.get(name).unwrap()).sum::<f64>() + low.get("phase weight").unwrap() * low.get("stage 4").unwrap();
        assert!((terms - low.value).abs() < 1e-18);
    }

    #[test]
    fn blend_runs_from_the_early_to_the_late_edge() {
        let (tau, period) = (150e-12, 800e-12);
        let single = cml::rc_delay(tau, period).unwrap();
        assert!((blend_crossing(0.0, 160e-12, tau, period).unwrap() - single).abs() < 1e-15);
        assert!((blend_crossing(1.0, 160e-12, tau, period).unwrap() - 160e-12 - single).abs() < 1e-15);
        let even = blend_crossing(0.5, 160e-12, tau, period).unwrap();
        assert!(even > single + 80e-12 && even < single + 160e-12, "{even}");

        // The crossing moves faster near the early edge than near the late one
        let slope = |from: f64| (blend_crossing(from + 0.05, 160e-12, tau, period).unwrap() - blend_crossing(from, 160e-12, tau, period).unwrap()) / 0.05;
        assert!(slope(0.15) > 1.5 * slope(0.8), "{} {}", slope(0.15), slope(0.8));
    }

    #[test]
    fn blend_refuses_bad_inputs() {
        assert!(blend_crossing(1.0001, 160e-12, 150e-12, 800e-12).is_err());
        assert!(blend_crossing(-0.0001, 160e-12, 150e-12, 800e-12).is_err());
        assert!(blend_crossing(0.5, 400e-12, 150e-12, 800e-12).is_err());
        assert!(blend_crossing(0.5, 399e-12, 150e-12, 800e-12).is_ok());
        assert!(blend_crossing(0.5, 160e-12, 0.0, 800e-12).is_err());
        assert!(blend_crossing(0.5, 160e-12, 150e-12, f64::NAN).is_err());
    }

    #[test]
    fn window_needs_room_for_the_kv_points() {
        let window = Window { bottom: 0.3, top_below_vdd: 0.35 };
        assert!(window.ends(0.75).is_ok());
        assert!(window.ends(0.75).unwrap().1 - 0.3 > 0.1);
        assert!(window.ends(0.749).is_err());
    }

    #[test]
    fn figures_at_every_corner_hold_the_review_rules() {
        let table = KitTable::committed().unwrap();
        let found = at_every_corner(&corners(), &table, &line(), FREQUENCY).unwrap();
        assert_eq!(found.len(), 5);
        for (corner, figures) in &found {
            assert!(figures.span.value > 200e-12, "{corner}: {}", figures.span);
            assert!(figures.measured.kv_bottom_ps_per_v > 0.0 && figures.measured.kv_top_ps_per_v > 0.0, "{corner}");
            assert!(figures.overlap.value > 0.0, "{corner}: {}", figures.overlap);
        }
        let longest = per_corner("longest delay", &found, |figures| Figure::new("longest delay", figures.reach.get("longest delay").unwrap(), "s"));
        assert_eq!(longest.greatest().unwrap().0, "ss_hot_low");
        assert_eq!(longest.least().unwrap().0, "ff_cold_high");
    }

    #[test]
    fn garbled_kit_fails_the_line() {
        let kit = with(&kit("tt"), "hv_cdd_1u_f", -1.0);
        assert!(line_figures(&kit, &line(), 1.2, FREQUENCY).is_err());
    }

    #[test]
    fn currents_enter_the_table() {
        let corners = corners();
        let kits = KitTable::committed().unwrap();
        let shift = Reference { resistor: line().reference.resistor, device: Mos::hv_nmos(2_500, 1_000, 1).unwrap(), degeneration: Rppd::new(1_000, 11_840).unwrap() };
        let mut table = CurrentTable::new();
        add_line_currents(&mut table, &corners, &kits, &line(), &shift).unwrap();
        assert_eq!(table.rows().len(), 4);
        let power = table.power(&corners[0]).unwrap();
        assert!(power.value > 5e-3 && power.value < 9e-3, "{power}");
        assert!(add_line_currents(&mut table, &corners, &kits, &line(), &shift).is_err());
    }
}
