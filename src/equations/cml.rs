// CML stage equations

use super::{CurrentTable, Figure, KitCorner, KitTable, PerCorner, Supply};
use crate::corners::Corner;
use crate::devices::{Cmim, Mos, Npn13G2, Rppd};
use anyhow::{anyhow, bail, Result};

// Match the bias points of scripts/kit_table.sp
const VBE_LOW_A: f64 = 100e-6;
const VBE_HIGH_A: f64 = 200e-6;
const MOS_LOW_A: f64 = 100e-6;
const MOS_HIGH_A: f64 = 200e-6;
const MOS_TABLE_W_OVER_L: f64 = 20.0;
const MOS_TABLE_LENGTH_NM: f64 = 1_000.0;
const MOS_TABLE_DRAIN_V: f64 = 2.2;
const RPPD_TABLE_WIDTH_M: f64 = 1e-6;
const RPPD_TABLE_SHORT_M: f64 = 4e-6;
const RPPD_TABLE_LONG_M: f64 = 8e-6;

// Follow the kit's rppd geometry (weff = w + 6 nm, bends through kappa)
const RPPD_WIDTH_GROWTH_M: f64 = 6e-9;
const RPPD_KAPPA: f64 = 1.85;

/// The differential pair with its loads and its degenerated tail.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Stage {
    pub pair: Npn13G2,
    pub load: Rppd,
    pub tail: Mos,
    pub degeneration: Rppd,
}

/// The bias reference: rppd from vcc into a diode-connected hv NMOS with its own degeneration.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Reference {
    pub resistor: Rppd,
    pub device: Mos,
    pub degeneration: Rppd,
}

/// An emitter follower on one output, sunk by a mirror of the reference.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Follower {
    pub npn: Npn13G2,
    pub sink: Mos,
    pub degeneration: Rppd,
}

/// What one output of a stage drives.
#[derive(Debug, Clone, PartialEq)]
pub struct Load {
    pub caps: Vec<Cmim>,
    pub next_stages: u32,
    pub followers: Vec<Npn13G2>,
}

/// The stage's figures at one corner.
#[derive(Debug, Clone, PartialEq)]
pub struct StageFigures {
    pub reference: Figure,
    pub tail: Figure,
    pub swing: Figure,
    pub delay: Figure,
    pub pair_vce: Figure,
    pub follower_vce: Option<Figure>,
}

// Read the kit's figures

pub(crate) fn positive(kit: &KitCorner, name: &str) -> Result<f64> {
    let value = kit.value(name);
    if !(value.is_finite() && value > 0.0) {
        bail!("kit table [{}]: {name} is {value}, not a positive number", kit.corner);
    }
    Ok(value)
}

/// Resistance of an rppd at the corner, from the two lengths of the table.
pub fn rppd_resistance(kit: &KitCorner, resistor: &Rppd) -> Result<f64> {
    let short = positive(kit, "rppd_4u_ohm")?;
    let long = positive(kit, "rppd_8u_ohm")?;
    if long <= short {
        bail!("kit table [{}]: rppd of 8 um ({long} ohm) is not above rppd of 4 um ({short} ohm)", kit.corner);
    }
    let table_weff = RPPD_TABLE_WIDTH_M + RPPD_WIDTH_GROWTH_M;
    let sheet = (long - short) * table_weff / (RPPD_TABLE_LONG_M - RPPD_TABLE_SHORT_M);
    let heads = short - sheet * RPPD_TABLE_SHORT_M / table_weff;

    let width = resistor.width_nm() as f64 * 1e-9;
    let weff = width + RPPD_WIDTH_GROWTH_M;
    let bends = resistor.bends() as f64;
    let leff = (bends + 1.0) * resistor.length_nm() as f64 * 1e-9 + (2.0 / RPPD_KAPPA * weff + resistor.space_nm() as f64 * 1e-9) * bends;
    Ok(sheet * leff / weff + heads * RPPD_TABLE_WIDTH_M / width)
}

/// Capacitance of a cap_cmim at the corner, split into area and edge from the two sizes of the table.
pub fn cmim_capacitance(kit: &KitCorner, cap: &Cmim) -> Result<f64> {
    let small = positive(kit, "cmim_7u_f")?;
    let large = positive(kit, "cmim_14u_f")?;
    let area = (large - 2.0 * small) / (196e-12 - 98e-12);
    let edge = (small - 49e-12 * area) / 28e-6;
    if !(area > 0.0 && edge >= 0.0) {
        bail!("kit table [{}]: cap_cmim of 7 um ({small} F) and 14 um ({large} F) give no area and edge split", kit.corner);
    }
    let (width, length) = (cap.width_nm() as f64 * 1e-9, cap.length_nm() as f64 * 1e-9);
    Ok(area * width * length + edge * 2.0 * (width + length))
}

/// Vbe of an npn13G2 at a collector current, from the two currents of the table.
pub fn npn_vbe(kit: &KitCorner, npn: &Npn13G2, current: f64) -> Result<f64> {
    if !(current.is_finite() && current > 0.0) {
        bail!("npn13G2 current {current} A is not positive");
    }
    let low = positive(kit, "npn_vbe_100u_v")?;
    let high = positive(kit, "npn_vbe_200u_v")?;
    let slope = (high - low) / (VBE_HIGH_A / VBE_LOW_A).ln();
    if slope <= 0.0 {
        bail!("kit table [{}]: Vbe does not rise from 100 to 200 uA", kit.corner);
    }
    Ok(high + slope * (current / npn.nx() as f64 / VBE_HIGH_A).ln())
}

fn npn_alpha(kit: &KitCorner) -> Result<f64> {
    let beta = positive(kit, "npn_beta_200u")?;
    Ok(beta / (beta + 1.0))
}

/// Base-emitter, base-collector and collector-substrate capacitance of one npn13G2 at the switching point.
fn npn_caps(kit: &KitCorner, npn: &Npn13G2) -> Result<(f64, f64, f64)> {
    let base = positive(kit, "npn_cbb_f")?;
    let junction = positive(kit, "npn_cbc_f")?;
    let collector = positive(kit, "npn_ccc_f")?;
    if base <= junction || collector <= junction {
        bail!("kit table [{}]: Cbc {junction} F is not below the base ({base} F) and collector ({collector} F) totals", kit.corner);
    }
    let nx = npn.nx() as f64;
    Ok(((base - junction) * nx, junction * nx, (collector - junction) * nx))
}

/// Square-law fit of an hv NMOS at the corner: threshold, gain factor and channel-length modulation.
pub fn mos_fit(kit: &KitCorner, device: &Mos) -> Result<(f64, f64, f64)> {
    let low = positive(kit, "hv_vgs_100u_v")?;
    let high = positive(kit, "hv_vgs_200u_v")?;
    let out = positive(kit, "hv_out_200u_a")?;
    if high <= low {
        bail!("kit table [{}]: hv NMOS Vgs does not rise from 100 to 200 uA", kit.corner);
    }
    let root = (MOS_HIGH_A.sqrt() - MOS_LOW_A.sqrt()) / (high - low);
    let threshold = low - MOS_LOW_A.sqrt() / root;
    let ratio = device.width_nm() as f64 / device.length_nm() as f64;
    let gain = 2.0 * root * root * ratio / MOS_TABLE_W_OVER_L;
    let modulation = (out / MOS_HIGH_A - 1.0) / (MOS_TABLE_DRAIN_V - high) * MOS_TABLE_LENGTH_NM / device.length_nm() as f64;
    Ok((threshold, gain, modulation))
}

/// The kit's device figures at a corner, for printing beside the equations.
pub fn kit_figures(kit: &KitCorner) -> Result<Figure> {
    let reference_device = Mos::hv_nmos(20_000, 1_000, 4)?;
    let (threshold, gain, modulation) = mos_fit(kit, &reference_device)?;
    let unit = Rppd::new(1_000, 1_000)?;
    let square = Cmim::new(7_000, 7_000)?;
    Ok(Figure::new("kit devices", kit.temp, "C")
        .term("npn13G2 Vbe at 200 uA", npn_vbe(kit, &Npn13G2::new(1)?, 200e-6)?, "V")
        .term("npn13G2 beta at 200 uA", positive(kit, "npn_beta_200u")?, "")
        .term("hv NMOS threshold", threshold, "V")
        .term("hv NMOS beta of 20/1", gain, "A/V2")
        .term("hv NMOS channel-length modulation at 1 um", modulation, "1/V")
        .term("rppd of 1 by 1 um", rppd_resistance(kit, &unit)?, "ohm")
        .term("cap_cmim of 7 by 7 um", cmim_capacitance(kit, &square)?, "F"))
}

/// Current of a degenerated square-law device: solve V = Vth + sqrt(2 I / beta) + I R for I.
fn degenerated_current(drive: f64, gain: f64, resistance: f64) -> f64 {
    let linear = (2.0 / gain).sqrt();
    let root = if resistance > 0.0 { (-linear + (linear * linear + 4.0 * resistance * drive).sqrt()) / (2.0 * resistance) } else { drive / linear };
    root * root
}

// Solve the bias

/// Current of the reference branch at the corner.
pub fn reference_current(kit: &KitCorner, reference: &Reference) -> Result<Figure> {
    let resistor = rppd_resistance(kit, &reference.resistor)?;
    let degeneration = rppd_resistance(kit, &reference.degeneration)?;
    let (threshold, gain, _) = mos_fit(kit, &reference.device)?;
    let drive = kit.vcc - threshold;
    if drive <= 0.0 {
        bail!("corner {}: vcc {} V does not reach the hv NMOS threshold {threshold:.3} V", kit.corner, kit.vcc);
    }
    let current = degenerated_current(drive, gain, resistor + degeneration);
    Ok(Figure::new("reference current", current, "A")
        .term("vcc", kit.vcc, "V")
        .term("reference resistor", resistor, "ohm")
        .term("reference degeneration", degeneration, "ohm")
        .term("hv NMOS threshold", threshold, "V")
        .term("hv NMOS beta", gain, "A/V2")
        .term("gate voltage", kit.vcc - current * resistor, "V"))
}

/// Output current of a degenerated mirror of the reference whose drain sits at `drain(current)`.
pub fn mirror_current(kit: &KitCorner, reference: &Reference, device: &Mos, degeneration: &Rppd, name: &str, drain: impl Fn(f64) -> Result<f64>) -> Result<Figure> {
    let bias = reference_current(kit, reference)?;
    let gate = bias.get("gate voltage").unwrap_or(f64::NAN);
    let diode = gate - bias.value * bias.get("reference degeneration").unwrap_or(f64::NAN);
    let resistance = rppd_resistance(kit, degeneration)?;
    let (threshold, gain, modulation) = mos_fit(kit, device)?;
    let drive = gate - threshold;
    if drive.is_nan() || drive <= 0.0 {
        bail!("corner {}: the mirror gate {gate:.3} V is below the hv NMOS threshold {threshold:.3} V", kit.corner);
    }

    // Iterate on the drain voltage, which moves with the current through Vbe and the degeneration
    let mut current = degenerated_current(drive, gain, resistance);
    let mut drain_source = 0.0;
    for _ in 0..30 {
        drain_source = drain(current)? - current * resistance;
        let stretch = (1.0 + modulation * (drain_source - diode)).max(0.1);
        current = degenerated_current(drive, gain * stretch, resistance);
    }
    if drain_source < gate - current * resistance - threshold {
        bail!("corner {}: {name} leaves saturation (V_DS {drain_source:.3} V)", kit.corner);
    }
    Ok(Figure::new(name, current, "A")
        .term("reference current", bias.value, "A")
        .term("gate voltage", gate, "V")
        .term("hv NMOS threshold", threshold, "V")
        .term("hv NMOS beta", gain, "A/V2")
        .term("channel-length modulation", modulation, "1/V")
        .term("degeneration", resistance, "ohm")
        .term("drain-source voltage", drain_source, "V"))
}

/// Tail current with the input held at full level, so the emitters sit one Vbe below vcc.
pub fn tail_current(kit: &KitCorner, stage: &Stage, reference: &Reference) -> Result<Figure> {
    mirror_current(kit, reference, &stage.tail, &stage.degeneration, "tail current", |current| Ok(kit.vcc - npn_vbe(kit, &stage.pair, current)?))
}

// Work out swing and headroom

/// Differential swing at full input: the on side drops alpha * I * R, the off side stays at vcc.
pub fn swing(kit: &KitCorner, stage: &Stage, reference: &Reference) -> Result<Figure> {
    let tail = tail_current(kit, stage, reference)?;
    let load = rppd_resistance(kit, &stage.load)?;
    let alpha = npn_alpha(kit)?;
    Ok(Figure::new("swing", alpha * tail.value * load, "V").term("tail current", tail.value, "A").term("load resistance", load, "ohm").term("npn13G2 alpha", alpha, ""))
}

/// The largest V_CE in the pair: the off transistor, whose emitter sits one Vbe below its collector at vcc.
pub fn pair_vce(kit: &KitCorner, stage: &Stage, reference: &Reference) -> Result<Figure> {
    let tail = tail_current(kit, stage, reference)?;
    let swing = swing(kit, stage, reference)?;
    let vbe = npn_vbe(kit, &stage.pair, tail.value)?;
    Ok(Figure::new("pair V_CE", vbe, "V").term("Vbe of the on transistor", vbe, "V").term("on transistor V_CE", vbe - swing.value, "V"))
}

/// Current of a follower's sink, with its emitter one Vbe below the low output.
pub fn follower_current(kit: &KitCorner, stage: &Stage, reference: &Reference, follower: &Follower) -> Result<Figure> {
    let swing = swing(kit, stage, reference)?;
    mirror_current(kit, reference, &follower.sink, &follower.degeneration, "follower current", |current| {
        Ok(kit.vcc - swing.value - npn_vbe(kit, &follower.npn, current)?)
    })
}

/// V_CE of an emitter follower whose base is the stage's low output: Vbe + swing.
pub fn follower_vce(kit: &KitCorner, stage: &Stage, reference: &Reference, follower: &Follower) -> Result<Figure> {
    let swing = swing(kit, stage, reference)?;
    let current = follower_current(kit, stage, reference, follower)?;
    let vbe = npn_vbe(kit, &follower.npn, current.value)?;
    Ok(Figure::new("follower V_CE", vbe + swing.value, "V").term("follower Vbe", vbe, "V").term("follower current", current.value, "A").term("swing", swing.value, "V"))
}

// Work out the delay

/// Zero-crossing delay of a hard-switched current into an RC load, in the periodic steady state.
pub fn rc_delay(tau: f64, period: f64) -> Result<f64> {
    if !(tau.is_finite() && tau > 0.0) {
        bail!("time constant {tau} s is not positive");
    }
    if !(period.is_finite() && period > 0.0) {
        bail!("period {period} s is not positive");
    }
    Ok(tau * (1.0 + (period / (4.0 * tau)).tanh()).ln())
}

/// Capacitance on one output, with both ends of every Cbc moving in opposite directions.
pub fn node_capacitance(kit: &KitCorner, stage: &Stage, load: &Load) -> Result<Figure> {
    let mut explicit = 0.0;
    for cap in &load.caps {
        explicit += cmim_capacitance(kit, cap)?;
    }
    let (_, junction, substrate) = npn_caps(kit, &stage.pair)?;
    let own = substrate + 2.0 * junction;
    let (base_emitter, _, _) = npn_caps(kit, &stage.pair)?;
    // Count half of each next base's Cbe, because the next pair's common emitter follows half its input swing
    let next = load.next_stages as f64 * (0.5 * base_emitter + 2.0 * junction);
    let mut followers = 0.0;
    for npn in &load.followers {
        followers += npn_caps(kit, npn)?.1;
    }
    Ok(Figure::new("node capacitance", explicit + own + next + followers, "F")
        .term("cap_cmim load", explicit, "F")
        .term("own collector (Ccs + 2 Cbc)", own, "F")
        .term("next stage bases (Cbe/2 + 2 Cbc)", next, "F")
        .term("follower bases (Cbc)", followers, "F"))
}

/// Delay of one stage into its load at the input frequency.
pub fn stage_delay(kit: &KitCorner, stage: &Stage, load: &Load, frequency: f64) -> Result<Figure> {
    if !(frequency.is_finite() && frequency > 0.0) {
        bail!("input frequency {frequency} Hz is not positive");
    }
    let period = 1.0 / frequency;
    let resistance = rppd_resistance(kit, &stage.load)?;
    let capacitance = node_capacitance(kit, stage, load)?;
    let tau = resistance * capacitance.value;
    let mut figure = Figure::new("stage delay", rc_delay(tau, period)?, "s")
        .term("period", period, "s")
        .term("load resistance", resistance, "ohm")
        .term("time constant", tau, "s");
    figure.terms.extend(capacitance.terms);
    Ok(figure)
}

/// Output amplitude in the periodic steady state, as a fraction of the DC swing.
pub fn settled_fraction(tau: f64, period: f64) -> f64 {
    (period / (4.0 * tau)).tanh()
}

/// Every figure of the stage at one corner.
pub fn stage_figures(kit: &KitCorner, stage: &Stage, reference: &Reference, load: &Load, follower: Option<&Follower>, frequency: f64) -> Result<StageFigures> {
    Ok(StageFigures {
        reference: reference_current(kit, reference)?,
        tail: tail_current(kit, stage, reference)?,
        swing: swing(kit, stage, reference)?,
        delay: stage_delay(kit, stage, load, frequency)?,
        pair_vce: pair_vce(kit, stage, reference)?,
        follower_vce: follower.map(|follower| follower_vce(kit, stage, reference, follower)).transpose()?,
    })
}

/// One figure of the stage at every corner, such as `|kit| swing(kit, &stage, &reference)`.
pub fn at_every_corner(name: &str, corners: &[Corner], table: &KitTable, equation: impl Fn(&KitCorner) -> Result<Figure>) -> Result<PerCorner> {
    PerCorner::compute(name, corners, |corner| equation(table.corner(corner)?))
}

/// Enter the tails of `count` placed stages in the current table, at every corner.
pub fn add_tail_currents(table: &mut CurrentTable, cell: &str, count: u32, corners: &[Corner], kits: &KitTable, stage: &Stage, reference: &Reference) -> Result<()> {
    let tails = at_every_corner("tail current", corners, kits, |kit| tail_current(kit, stage, reference))?;
    table.add(cell, Supply::Vcc, count, tails)
}

/// Fail when the greatest value over the corners lies above a limit, naming that corner.
pub fn check_at_most(figures: &PerCorner, limit: f64) -> Result<()> {
    let (corner, figure) = figures.greatest().ok_or_else(|| anyhow!("{}: no corner to check", figures.name))?;
    if figure.value > limit {
        bail!("{} is {} at corner {corner}, above its limit of {}", figures.name, figure.value, limit);
    }
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::devices::Mos;

    const BOLTZMANN_OVER_CHARGE: f64 = 8.617_333e-5;

    fn thermal_voltage(kit: &KitCorner) -> f64 {
        BOLTZMANN_OVER_CHARGE * (kit.temp + 273.15)
    }

    fn table() -> KitTable {
        KitTable::committed().unwrap()
    }

    fn corners() -> Vec<Corner> {
        crate::corners::load(std::path::Path::new(concat!(env!("CARGO_MANIFEST_DIR"), "/signoff/fd.limits.toml"))).unwrap()
    }

    fn kit(name: &str) -> KitCorner {
        let table = table();
        table.corners.iter().find(|kit| kit.corner == name).unwrap().clone()
    }

    fn with(kit: &KitCorner, key: &str, value: f64) -> KitCorner {
        let mut changed = kit.clone();
        changed.values.iter_mut().find(|(name, _)| name == key).unwrap().1 = value;
        changed
    }

    fn stage() -> Stage {
        Stage {
            pair: Npn13G2::new(1).unwrap(),
            load: Rppd::new(1_000, 7_000).unwrap(),
            tail: Mos::hv_nmos(20_000, 1_000, 4).unwrap(),
            degeneration: Rppd::new(1_000, 1_500).unwrap(),
        }
    }

    fn reference() -> Reference {
        Reference { resistor: Rppd::new(1_000, 42_600).unwrap(), device: Mos::hv_nmos(20_000, 1_000, 4).unwrap(), degeneration: Rppd::new(1_000, 1_500).unwrap() }
    }

    fn load() -> Load {
        Load { caps: vec![Cmim::new(7_000, 7_000).unwrap()], next_stages: 1, followers: vec![Npn13G2::new(1).unwrap()] }
    }

    #[test]
    fn rppd_matches_the_table_lengths() {
        let kit = kit("tt");
        let short = rppd_resistance(&kit, &Rppd::new(1_000, 4_000).unwrap()).unwrap();
        let long = rppd_resistance(&kit, &Rppd::new(1_000, 8_000).unwrap()).unwrap();
        assert!((short - kit.value("rppd_4u_ohm")).abs() < 1e-6);
        assert!((long - kit.value("rppd_8u_ohm")).abs() < 1e-6);
        let wide = rppd_resistance(&kit, &Rppd::new(2_000, 8_000).unwrap()).unwrap();
        assert!(wide < long / 1.9 && wide > long / 2.1, "{wide}");
        let bent = rppd_resistance(&kit, &Rppd::bent(1_000, 4_000, 1, 180).unwrap()).unwrap();
        assert!(bent > long, "{bent}");
    }

    #[test]
    fn garbled_rppd_table_fails() {
        let kit = kit("tt");
        let resistor = Rppd::new(1_000, 4_000).unwrap();
        assert!(rppd_resistance(&with(&kit, "rppd_8u_ohm", kit.value("rppd_4u_ohm")), &resistor).is_err());
        assert!(rppd_resistance(&with(&kit, "rppd_4u_ohm", f64::NAN), &resistor).is_err());
        assert!(rppd_resistance(&with(&kit, "rppd_4u_ohm", -1.0), &resistor).is_err());
    }

    #[test]
    fn cmim_matches_the_table_sizes() {
        let kit = kit("ss_hot_low");
        let small = cmim_capacitance(&kit, &Cmim::new(7_000, 7_000).unwrap()).unwrap();
        let large = cmim_capacitance(&kit, &Cmim::new(14_000, 14_000).unwrap()).unwrap();
        assert!((small / kit.value("cmim_7u_f") - 1.0).abs() < 1e-9);
        assert!((large / kit.value("cmim_14u_f") - 1.0).abs() < 1e-9);
        let bad = with(&kit, "cmim_14u_f", 2.0 * kit.value("cmim_7u_f"));
        assert!(cmim_capacitance(&bad, &Cmim::new(7_000, 7_000).unwrap()).is_err());
    }

    #[test]
    fn vbe_follows_the_table() {
        let kit = kit("tt");
        let npn = Npn13G2::new(1).unwrap();
        assert!((npn_vbe(&kit, &npn, 200e-6).unwrap() - kit.value("npn_vbe_200u_v")).abs() < 1e-12);
        assert!((npn_vbe(&kit, &npn, 100e-6).unwrap() - kit.value("npn_vbe_100u_v")).abs() < 1e-12);
        let double = Npn13G2::new(2).unwrap();
        assert!((npn_vbe(&kit, &double, 400e-6).unwrap() - kit.value("npn_vbe_200u_v")).abs() < 1e-12);
        assert!(npn_vbe(&kit, &npn, 0.0).is_err());
        assert!(npn_vbe(&kit, &npn, f64::NAN).is_err());
        assert!(npn_vbe(&with(&kit, "npn_vbe_200u_v", kit.value("npn_vbe_100u_v")), &npn, 1e-4).is_err());
    }

    #[test]
    fn vbe_slope_is_near_the_diode_law() {
        for kit in table().corners {
            let slope = (kit.value("npn_vbe_200u_v") - kit.value("npn_vbe_100u_v")) / 2f64.ln();
            let ideal = thermal_voltage(&kit);
            assert!(slope > ideal && slope < 1.3 * ideal, "{}: {slope} against {ideal}", kit.corner);
        }
    }

    #[test]
    fn kit_figures_at_every_corner() {
        for kit in table().corners {
            let figure = kit_figures(&kit).unwrap();
            let threshold = figure.get("hv NMOS threshold").unwrap();
            assert!(threshold > 0.3 && threshold < 1.0, "{figure}");
            assert!(figure.get("npn13G2 beta at 200 uA").unwrap() > 100.0, "{figure}");
        }
        let kit = kit("tt");
        assert!(kit_figures(&with(&kit, "npn_beta_200u", 0.0)).is_err());
    }

    #[test]
    fn garbled_mos_table_fails() {
        let kit = kit("tt");
        let bad = with(&kit, "hv_vgs_200u_v", kit.value("hv_vgs_100u_v"));
        assert!(reference_current(&bad, &reference()).is_err());
        assert!(reference_current(&with(&kit, "hv_out_200u_a", 0.0), &reference()).is_err());
    }

    #[test]
    fn reference_solves_its_own_loop() {
        let kit = kit("tt");
        let figure = reference_current(&kit, &reference()).unwrap();
        let (threshold, gain, _) = mos_fit(&kit, &reference().device).unwrap();
        let total = figure.get("reference resistor").unwrap() + figure.get("reference degeneration").unwrap();
        let rebuilt = threshold + (2.0 * figure.value / gain).sqrt() + figure.value * total;
        assert!((rebuilt - kit.vcc).abs() < 1e-9, "{rebuilt}");
    }

    #[test]
    fn reference_needs_vcc_above_threshold() {
        let kit = kit("tt");
        let (threshold, _, _) = mos_fit(&kit, &reference().device).unwrap();
        let mut low = kit.clone();
        low.vcc = threshold - 1e-3;
        assert!(reference_current(&low, &reference()).is_err());
        low.vcc = threshold + 1e-3;
        let current = reference_current(&low, &reference()).unwrap().value;
        assert!(current > 0.0 && current < 1e-8, "{current}");
    }

    #[test]
    fn tail_leaving_saturation_fails() {
        let kit = kit("tt");
        let error = mirror_current(&kit, &reference(), &stage().tail, &stage().degeneration, "tail current", |_| Ok(0.05)).unwrap_err();
        assert!(error.to_string().contains("saturation"), "{error}");
        assert!(mirror_current(&kit, &reference(), &stage().tail, &stage().degeneration, "tail current", |_| Ok(1.5)).is_ok());
        assert!(mirror_current(&kit, &reference(), &stage().tail, &stage().degeneration, "tail current", |_| bail!("no drain")).is_err());
    }

    #[test]
    fn tail_grows_with_vcc() {
        let kit = kit("tt");
        let mut high = kit.clone();
        high.vcc = 3.63;
        let low = tail_current(&kit, &stage(), &reference()).unwrap().value;
        let raised = tail_current(&high, &stage(), &reference()).unwrap().value;
        assert!(raised > low * 1.1 && raised < low * 1.25, "{low} {raised}");
    }

    #[test]
    fn chosen_size_keeps_the_swing_limit() {
        let corners = corners();
        let table = table();
        let swings = at_every_corner("swing", &corners, &table, |kit| swing(kit, &stage(), &reference())).unwrap();
        assert!((swings.at("tt").unwrap().value - 0.38).abs() < 0.02, "{swings}");
        check_at_most(&swings, 0.45).unwrap();
        let vce = at_every_corner("follower V_CE", &corners, &table, |kit| {
            follower_vce(kit, &stage(), &reference(), &Follower { npn: Npn13G2::new(1).unwrap(), sink: stage().tail, degeneration: stage().degeneration })
        })
        .unwrap();
        check_at_most(&vce, 1.5).unwrap();
    }

    #[test]
    fn follower_sees_vbe_plus_swing() {
        let kit = kit("ff_cold_high");
        let follower = Follower { npn: Npn13G2::new(1).unwrap(), sink: stage().tail, degeneration: stage().degeneration };
        let figure = follower_vce(&kit, &stage(), &reference(), &follower).unwrap();
        assert!((figure.value - figure.get("follower Vbe").unwrap() - figure.get("swing").unwrap()).abs() < 1e-12);
        let pair = pair_vce(&kit, &stage(), &reference()).unwrap();
        assert!(pair.value < figure.value);
        assert!(pair.get("on transistor V_CE").unwrap() < pair.value);
    }

    #[test]
    fn check_names_the_worst_corner() {
        let figures = |first: f64, second: f64| PerCorner {
            name: "swing".into(),
            figures: vec![("tt".into(), Figure::new("swing", first, "V")), ("ff_cold_high".into(), Figure::new("swing", second, "V"))],
        };
        assert!(check_at_most(&figures(0.40, 0.45), 0.45).is_ok());
        let error = check_at_most(&figures(0.40, 0.4501), 0.45).unwrap_err();
        assert!(error.to_string().contains("ff_cold_high"), "{error}");
        let error = check_at_most(&figures(0.4501, 0.40), 0.45).unwrap_err();
        assert!(error.to_string().contains("at corner tt"), "{error}");
        let empty = PerCorner { name: "swing".into(), figures: Vec::new() };
        assert!(check_at_most(&empty, 0.45).is_err());
    }

    #[test]
    fn rc_delay_limits() {
        let period = 800e-12;
        assert!(rc_delay(0.0, period).is_err());
        assert!(rc_delay(-1e-12, period).is_err());
        assert!(rc_delay(f64::NAN, period).is_err());
        assert!(rc_delay(1e-12, 0.0).is_err());
        assert!(rc_delay(1e-12, f64::INFINITY).is_err());

        // A fast stage settles: tau ln 2
        let fast = rc_delay(1e-15, period).unwrap();
        assert!((fast / (1e-15 * 2f64.ln()) - 1.0).abs() < 1e-9);

        // A slow stage tends to a quarter period: tau ln(1 + T/4tau)
        let slow = rc_delay(1e-6, period).unwrap();
        assert!(slow < period / 4.0 && slow > 0.99 * period / 4.0, "{slow}");

        // 200 ps at 800 ps: ln(1 + tanh 1)
        let middle = rc_delay(200e-12, period).unwrap();
        assert!((middle - 200e-12 * (1.0 + 1f64.tanh()).ln()).abs() < 1e-18);
    }

    #[test]
    fn a_single_pole_never_lags_a_quarter_period() {
        let period = 800e-12;
        let mut last = 0.0;
        for step in 1..200 {
            let delay = rc_delay(step as f64 * 10e-12, period).unwrap();
            assert!(delay > last && delay < period / 4.0);
            last = delay;
        }
        assert!(settled_fraction(10e-12, period) > 0.999);
        assert!(settled_fraction(2e-9, period) < 0.11);
    }

    #[test]
    fn delay_lists_its_terms() {
        let kit = kit("tt");
        let figure = stage_delay(&kit, &stage(), &load(), 1.25e9).unwrap();
        let capacitance: f64 = ["cap_cmim load", "own collector (Ccs + 2 Cbc)", "next stage bases (Cbe/2 + 2 Cbc)", "follower bases (Cbc)"].iter().map(|name| figure.get(name).unwrap()).sum();
        let tau = figure.get("load resistance").unwrap() * capacitance;
        assert!((figure.get("time constant").unwrap() - tau).abs() < 1e-18);
        assert!((figure.value - rc_delay(tau, 800e-12).unwrap()).abs() < 1e-18);
        assert!(stage_delay(&kit, &stage(), &load(), 0.0).is_err());
        assert!(stage_delay(&kit, &stage(), &load(), f64::NAN).is_err());
    }

    #[test]
    fn more_load_gives_more_delay() {
        let kit = kit("tt");
        let light = Load { caps: Vec::new(), next_stages: 1, followers: Vec::new() };
        let heavy = load();
        let light_delay = stage_delay(&kit, &stage(), &light, 1.25e9).unwrap().value;
        let heavy_delay = stage_delay(&kit, &stage(), &heavy, 1.25e9).unwrap().value;
        assert!(heavy_delay > 4.0 * light_delay, "{light_delay} {heavy_delay}");
    }

    #[test]
    fn garbled_npn_caps_fail() {
        let kit = kit("tt");
        assert!(node_capacitance(&with(&kit, "npn_cbb_f", kit.value("npn_cbc_f")), &stage(), &load()).is_err());
        assert!(node_capacitance(&with(&kit, "npn_ccc_f", 0.5 * kit.value("npn_cbc_f")), &stage(), &load()).is_err());
        assert!(node_capacitance(&with(&kit, "npn_cbc_f", f64::NAN), &stage(), &load()).is_err());
    }

    #[test]
    fn tails_enter_the_current_table() {
        let corners = corners();
        let kits = table();
        let mut currents = CurrentTable::new();
        add_tail_currents(&mut currents, "cml_stage", 9, &corners, &kits, &stage(), &reference()).unwrap();
        let power = currents.power(&corners[0]).unwrap();
        let tail = tail_current(kits.corner(&corners[0]).unwrap(), &stage(), &reference()).unwrap().value;
        assert!((power.value - 9.0 * tail * 3.3).abs() < 1e-12);
        assert!(add_tail_currents(&mut currents, "cml_stage", 9, &corners, &kits, &stage(), &reference()).is_err());
    }

    #[test]
    fn figures_at_every_corner() {
        let corners = corners();
        let table = table();
        let follower = Follower { npn: Npn13G2::new(1).unwrap(), sink: stage().tail, degeneration: stage().degeneration };
        for corner in &corners {
            let figures = stage_figures(table.corner(corner).unwrap(), &stage(), &reference(), &load(), Some(&follower), 1.25e9).unwrap();
            assert!(figures.swing.value > 0.25 && figures.swing.value < 0.45, "{}: {}", corner.name, figures.swing);
            assert!(figures.delay.value > 50e-12 && figures.delay.value < 150e-12, "{}: {}", corner.name, figures.delay);
            assert!(figures.follower_vce.unwrap().value < 1.5);
        }
        let delays = at_every_corner("stage delay", &corners, &table, |kit| stage_delay(kit, &stage(), &load(), 1.25e9)).unwrap();
        assert_eq!(delays.greatest().unwrap().0, "ss_hot_low");
        assert_eq!(delays.least().unwrap().0, "ff_cold_high");
    }
}
