// Design intent from specs/fd.toml

use crate::devices::GRID_NM;
use anyhow::{anyhow, Result};
use serde::Deserialize;
use std::path::{Path, PathBuf};
use toml::Spanned;

#[derive(Debug, Deserialize)]
#[serde(deny_unknown_fields)]
struct Raw {
    input: RawInput,
    cml: RawCml,
    vcdl: RawVcdl,
    pfd: RawPfd,
    cp1: RawCp1,
    cp2: RawCp2,
    charge_pump: RawChargePump,
    integrator: RawIntegrator,
}

#[derive(Debug, Deserialize)]
#[serde(deny_unknown_fields)]
struct RawInput {
    frequency_ghz: Spanned<f64>,
    lock_low_ghz: Spanned<f64>,
    lock_high_ghz: Spanned<f64>,
}

#[derive(Debug, Deserialize)]
#[serde(deny_unknown_fields)]
struct RawCml {
    tail_ua: Spanned<f64>,
    swing_v: Spanned<f64>,
    degeneration_v: Spanned<f64>,
    load_width_um: Spanned<f64>,
    pair_nx: Spanned<i64>,
    tail_length_um: Spanned<f64>,
    tail_fingers: Spanned<i64>,
    tail_width_um: Spanned<f64>,
}

#[derive(Debug, Deserialize)]
#[serde(deny_unknown_fields)]
struct RawVcdl {
    window_bottom_v: Spanned<f64>,
    window_top_below_vdd_v: Spanned<f64>,
    wiring_ff: Spanned<f64>,
    cell_delay_ps: Spanned<f64>,
    step_over_range: Spanned<f64>,
    switch_width_um: Spanned<f64>,
    switch_length_um: Spanned<f64>,
    steering_width_um: Spanned<f64>,
    steering_length_um: Spanned<f64>,
    steering_fingers: Spanned<i64>,
    divider_ua: Spanned<f64>,
    vref_fraction: Spanned<f64>,
    shift_bias_ua: Spanned<f64>,
    shift_length_um: Spanned<f64>,
    source_width_um: Spanned<f64>,
    source_length_um: Spanned<f64>,
    source_fingers: Spanned<i64>,
    follower_width_um: Spanned<f64>,
    follower_length_um: Spanned<f64>,
    gate_driver_pmos_width_um: Spanned<f64>,
    gate_driver_nmos_width_um: Spanned<f64>,
    gate_driver_nmos_length_um: Spanned<f64>,
    inverter_pmos_width_um: Spanned<f64>,
    inverter_nmos_width_um: Spanned<f64>,
    pulldown_width_um: Spanned<f64>,
    pulldown_fingers: Spanned<i64>,
    latch_width_um: Spanned<f64>,
    latch_length_um: Spanned<f64>,
    predriver_pmos_width_um: Spanned<f64>,
    predriver_nmos_width_um: Spanned<f64>,
    driver_pmos_width_um: Spanned<f64>,
    driver_nmos_width_um: Spanned<f64>,
    buffer_pmos_width_um: Spanned<f64>,
    buffer_nmos_width_um: Spanned<f64>,
    rail_nx: Spanned<i64>,
    bleed_width_um: Spanned<f64>,
    bleed_length_um: Spanned<f64>,
    decap_side_um: Spanned<f64>,
}

#[derive(Debug, Deserialize)]
#[serde(deny_unknown_fields)]
struct RawPfd {
    arm_pmos_width_um: Spanned<f64>,
    arm_nmos_width_um: Spanned<f64>,
    eval_pmos_width_um: Spanned<f64>,
    eval_nmos_width_um: Spanned<f64>,
    output_pmos_width_um: Spanned<f64>,
    output_nmos_width_um: Spanned<f64>,
    output_reset_width_um: Spanned<f64>,
    reset_pmos_width_um: Spanned<f64>,
    reset_nmos_width_um: Spanned<f64>,
    sync_width_um: Spanned<f64>,
    buffer_width_um: Spanned<f64>,
    hold_nmos_width_um: Spanned<f64>,
    release_pmos_width_um: Spanned<f64>,
    keeper_width_um: Spanned<f64>,
}

#[derive(Debug, Deserialize)]
#[serde(deny_unknown_fields)]
struct RawCp1 {
    reference_resistor_width_um: Spanned<f64>,
    reference_resistor_length_um: Spanned<f64>,
    reference_width_um: Spanned<f64>,
    reference_fingers: Spanned<i64>,
    source_width_um: Spanned<f64>,
    source_length_um: Spanned<f64>,
    source_fingers: Spanned<i64>,
    dn_switch_width_um: Spanned<f64>,
    up_source_width_um: Spanned<f64>,
    up_source_length_um: Spanned<f64>,
    up_source_fingers: Spanned<i64>,
    up_switch_width_um: Spanned<f64>,
    up_inverter_pmos_width_um: Spanned<f64>,
    up_inverter_nmos_width_um: Spanned<f64>,
    up_pass_width_um: Spanned<f64>,
    up_dump_width_um: Spanned<f64>,
    dn_pass_width_um: Spanned<f64>,
    dn_inverter_pmos_width_um: Spanned<f64>,
    dn_inverter_nmos_width_um: Spanned<f64>,
    dn_dump_width_um: Spanned<f64>,
    replica_pmos_width_um: Spanned<f64>,
    replica_nmos_width_um: Spanned<f64>,
    bias_cap_width_um: Spanned<f64>,
    bias_cap_length_um: Spanned<f64>,
    bias_cap_fingers: Spanned<i64>,
    trim_width_um: Spanned<f64>,
    trim_length_um: Spanned<f64>,
    trim_fingers: Spanned<i64>,
    trim_sink_width_um: Spanned<f64>,
    trim_sink_length_um: Spanned<f64>,
    trim_sink_fingers: Spanned<i64>,
    divider_width_um: Spanned<f64>,
    divider_top_length_um: Spanned<f64>,
    divider_bottom_length_um: Spanned<f64>,
}

#[derive(Debug, Deserialize)]
#[serde(deny_unknown_fields)]
struct RawCp2 {
    reference_width_um: Spanned<f64>,
    reference_length_um: Spanned<f64>,
    reference_bends: Spanned<i64>,
    reference_fingers: Spanned<i64>,
    source_length_um: Spanned<f64>,
    pmos_finger_um: Spanned<f64>,
    nmos_finger_um: Spanned<f64>,
    up_fingers: Spanned<i64>,
    dn_fixed_fingers: Spanned<i64>,
    dn_trim_fingers: Spanned<i64>,
    replica_divider: Spanned<i64>,
    pass_fingers: Spanned<i64>,
    up_pass_nmos_um: Spanned<f64>,
    up_pass_pmos_um: Spanned<f64>,
    dn_pass_nmos_um: Spanned<f64>,
    dn_pass_pmos_um: Spanned<f64>,
    servo_length_um: Spanned<f64>,
    servo_nmos_um: Spanned<f64>,
    servo_pmos_um: Spanned<f64>,
    servo_fold_um: Spanned<f64>,
    servo_mirror_um: Spanned<f64>,
    servo_tail_um: Spanned<f64>,
    trim_cap_width_um: Spanned<f64>,
    trim_cap_length_um: Spanned<f64>,
    dump_cap_width_um: Spanned<f64>,
    dump_cap_length_um: Spanned<f64>,
    dn_cap_width_um: Spanned<f64>,
    dn_cap_length_um: Spanned<f64>,
    gate_pmos_um: Spanned<f64>,
    gate_nmos_um: Spanned<f64>,
    split_pmos_um: Spanned<f64>,
    split_nmos_um: Spanned<f64>,
    buffer_pmos_um: Spanned<f64>,
    buffer_nmos_um: Spanned<f64>,
    driver_pmos_um: Spanned<f64>,
    driver_nmos_um: Spanned<f64>,
    final_pmos_um: Spanned<f64>,
    final_on_nmos_um: Spanned<f64>,
    final_off_nmos_um: Spanned<f64>,
    latch_pmos_um: Spanned<f64>,
    latch_nmos_um: Spanned<f64>,
    preset_width_um: Spanned<f64>,
    preset_length_um: Spanned<f64>,
    preset_bends: Spanned<i64>,
    preset_pmos_um: Spanned<f64>,
    preset_nmos_um: Spanned<f64>,
}

#[derive(Debug, Deserialize)]
#[serde(deny_unknown_fields)]
struct RawChargePump {
    cp1_ua: Spanned<f64>,
}

#[derive(Debug, Deserialize)]
#[serde(deny_unknown_fields)]
struct RawIntegrator {
    r_mohm: Spanned<f64>,
    c_pf: Spanned<f64>,
    vcm_v: Spanned<f64>,
}

/// Intent of the CML cells: tail, swing and device choices.
#[derive(Debug, Clone, PartialEq)]
pub struct CmlIntent {
    pub tail_ua: f64,
    pub swing_v: f64,
    pub degeneration_v: f64,
    pub load_width_um: f64,
    pub pair_nx: u32,
    pub tail_length_um: f64,
    pub tail_fingers: u32,
    pub tail_width_um: f64,
}

/// Intent of the delay line: the tuning window, the targets that size the banks and steering, and device choices.
#[derive(Debug, Clone, PartialEq)]
pub struct VcdlIntent {
    pub window_bottom_v: f64,
    pub window_top_below_vdd_v: f64,
    pub wiring_ff: f64,
    pub cell_delay_ps: f64,
    pub step_over_range: f64,
    pub switch_width_um: f64,
    pub switch_length_um: f64,
    pub steering_width_um: f64,
    pub steering_length_um: f64,
    pub steering_fingers: u32,
    pub divider_ua: f64,
    pub vref_fraction: f64,
    pub shift_bias_ua: f64,
    pub shift_length_um: f64,
    pub source_width_um: f64,
    pub source_length_um: f64,
    pub source_fingers: u32,
    pub follower_width_um: f64,
    pub follower_length_um: f64,
    pub gate_driver_pmos_width_um: f64,
    pub gate_driver_nmos_width_um: f64,
    pub gate_driver_nmos_length_um: f64,
    pub inverter_pmos_width_um: f64,
    pub inverter_nmos_width_um: f64,
    pub pulldown_width_um: f64,
    pub pulldown_fingers: u32,
    pub latch_width_um: f64,
    pub latch_length_um: f64,
    pub predriver_pmos_width_um: f64,
    pub predriver_nmos_width_um: f64,
    pub driver_pmos_width_um: f64,
    pub driver_nmos_width_um: f64,
    pub buffer_pmos_width_um: f64,
    pub buffer_nmos_width_um: f64,
    pub rail_nx: u32,
    pub bleed_width_um: f64,
    pub bleed_length_um: f64,
    pub decap_side_um: f64,
}

/// Intent of the phase-frequency detector: the widths of its sg13_lv devices, all at the shortest length.
#[derive(Debug, Clone, PartialEq)]
pub struct PfdIntent {
    pub arm_pmos_width_um: f64,
    pub arm_nmos_width_um: f64,
    pub eval_pmos_width_um: f64,
    pub eval_nmos_width_um: f64,
    pub output_pmos_width_um: f64,
    pub output_nmos_width_um: f64,
    pub output_reset_width_um: f64,
    pub reset_pmos_width_um: f64,
    pub reset_nmos_width_um: f64,
    pub sync_width_um: f64,
    pub buffer_width_um: f64,
    pub hold_nmos_width_um: f64,
    pub release_pmos_width_um: f64,
    pub keeper_width_um: f64,
}

/// Intent of charge pump CP1: its reference, pulsed sources and their switches and drivers, and offset trim, all sg13_lv and rppd.
#[derive(Debug, Clone, PartialEq)]
pub struct Cp1Intent {
    pub reference_resistor_width_um: f64,
    pub reference_resistor_length_um: f64,
    pub reference_width_um: f64,
    pub reference_fingers: u32,
    pub source_width_um: f64,
    pub source_length_um: f64,
    pub source_fingers: u32,
    pub dn_switch_width_um: f64,
    pub up_source_width_um: f64,
    pub up_source_length_um: f64,
    pub up_source_fingers: u32,
    pub up_switch_width_um: f64,
    pub up_inverter_pmos_width_um: f64,
    pub up_inverter_nmos_width_um: f64,
    pub up_pass_width_um: f64,
    pub up_dump_width_um: f64,
    pub dn_pass_width_um: f64,
    pub dn_inverter_pmos_width_um: f64,
    pub dn_inverter_nmos_width_um: f64,
    pub dn_dump_width_um: f64,
    pub replica_pmos_width_um: f64,
    pub replica_nmos_width_um: f64,
    pub bias_cap_width_um: f64,
    pub bias_cap_length_um: f64,
    pub bias_cap_fingers: u32,
    pub trim_width_um: f64,
    pub trim_length_um: f64,
    pub trim_fingers: u32,
    pub trim_sink_width_um: f64,
    pub trim_sink_length_um: f64,
    pub trim_sink_fingers: u32,
    pub divider_width_um: f64,
    pub divider_top_length_um: f64,
    pub divider_bottom_length_um: f64,
}

/// Sizes of the DLL's charge pump, every device sg13_lv (see doc/cp2.md).
#[derive(Debug, Clone, PartialEq)]
pub struct Cp2Intent {
    pub reference_width_um: f64,
    pub reference_length_um: f64,
    pub reference_bends: u32,
    pub reference_fingers: u32,
    pub source_length_um: f64,
    pub pmos_finger_um: f64,
    pub nmos_finger_um: f64,
    pub up_fingers: u32,
    pub dn_fixed_fingers: u32,
    pub dn_trim_fingers: u32,
    pub replica_divider: u32,
    pub pass_fingers: u32,
    pub up_pass_nmos_um: f64,
    pub up_pass_pmos_um: f64,
    pub dn_pass_nmos_um: f64,
    pub dn_pass_pmos_um: f64,
    pub servo_length_um: f64,
    pub servo_nmos_um: f64,
    pub servo_pmos_um: f64,
    pub servo_fold_um: f64,
    pub servo_mirror_um: f64,
    pub servo_tail_um: f64,
    pub trim_cap_width_um: f64,
    pub trim_cap_length_um: f64,
    pub dump_cap_width_um: f64,
    pub dump_cap_length_um: f64,
    pub dn_cap_width_um: f64,
    pub dn_cap_length_um: f64,
    pub gate_pmos_um: f64,
    pub gate_nmos_um: f64,
    pub split_pmos_um: f64,
    pub split_nmos_um: f64,
    pub buffer_pmos_um: f64,
    pub buffer_nmos_um: f64,
    pub driver_pmos_um: f64,
    pub driver_nmos_um: f64,
    pub final_pmos_um: f64,
    pub final_on_nmos_um: f64,
    pub final_off_nmos_um: f64,
    pub latch_pmos_um: f64,
    pub latch_nmos_um: f64,
    pub preset_width_um: f64,
    pub preset_length_um: f64,
    pub preset_bends: u32,
    pub preset_pmos_um: f64,
    pub preset_nmos_um: f64,
}

/// The whole design intent, checked for range.
#[derive(Debug, Clone, PartialEq)]
pub struct Spec {
    pub path: PathBuf,
    pub frequency_ghz: f64,
    pub lock_low_ghz: f64,
    pub lock_high_ghz: f64,
    pub cml: CmlIntent,
    pub vcdl: VcdlIntent,
    pub pfd: PfdIntent,
    pub cp1: Cp1Intent,
    pub cp2: Cp2Intent,
    pub cp1_ua: f64,
    pub integrator_r_mohm: f64,
    pub integrator_c_pf: f64,
    pub vcm_v: f64,
}

/// Lowest core supply of the corners, where the tuning window is narrowest.
const VDD_LOWEST_V: f64 = 1.08;

/// Widest finger of an sg13_lv device that the kit's model covers.
const LV_FINGER_WIDEST_UM: f64 = 10.0;

/// Narrowest tuning window that the spec may ask for.
const WINDOW_NARROWEST_V: f64 = 0.2;

fn line_of(text: &str, offset: usize) -> usize {
    text[..offset.min(text.len())].matches('\n').count() + 1
}

struct Reader<'a> {
    path: &'a Path,
    text: &'a str,
}

impl Reader<'_> {
    fn range(&self, key: &str, value: &Spanned<f64>, low: f64, high: f64, unit: &str) -> Result<f64> {
        let number = *value.get_ref();
        if !(number.is_finite() && number >= low && number <= high) {
            return Err(anyhow!(
                "{}:{}: key {key}: {number} lies outside {low} to {high} {unit}",
                self.path.display(),
                line_of(self.text, value.span().start)
            ));
        }

        // Refuse a device size off the layout grid, which sizing would otherwise round without a word
        let nanometres = number * 1000.0;
        if unit == "um" && ((nanometres / GRID_NM as f64).round() * GRID_NM as f64 - nanometres).abs() > 1e-6 {
            return Err(anyhow!(
                "{}:{}: key {key}: {number} um is off the {GRID_NM} nm grid",
                self.path.display(),
                line_of(self.text, value.span().start)
            ));
        }
        Ok(number)
    }

    fn count(&self, key: &str, value: &Spanned<i64>, low: i64, high: i64) -> Result<u32> {
        let number = *value.get_ref();
        if number < low || number > high {
            return Err(anyhow!("{}:{}: key {key}: {number} lies outside {low} to {high}", self.path.display(), line_of(self.text, value.span().start)));
        }
        Ok(number as u32)
    }
}

/// Read and check a spec file. Every error names the file, the line and the key.
pub fn load(path: &Path) -> Result<Spec> {
    let text = std::fs::read_to_string(path).map_err(|error| anyhow!("{}: cannot be read: {error}", path.display()))?;
    parse(path, &text)
}

pub fn parse(path: &Path, text: &str) -> Result<Spec> {
    let raw: Raw = toml::from_str(text).map_err(|error| {
        let line = error.span().map(|span| line_of(text, span.start)).unwrap_or(0);
        anyhow!("{}:{line}: {}", path.display(), error.message().trim())
    })?;
    let reader = Reader { path, text };
    let spec = Spec {
        path: path.to_path_buf(),
        frequency_ghz: reader.range("input.frequency_ghz", &raw.input.frequency_ghz, 0.1, 5.0, "GHz")?,
        lock_low_ghz: reader.range("input.lock_low_ghz", &raw.input.lock_low_ghz, 0.1, 5.0, "GHz")?,
        lock_high_ghz: reader.range("input.lock_high_ghz", &raw.input.lock_high_ghz, 0.1, 5.0, "GHz")?,
        cml: CmlIntent {
            tail_ua: reader.range("cml.tail_ua", &raw.cml.tail_ua, 10.0, 3000.0, "uA")?,
            swing_v: reader.range("cml.swing_v", &raw.cml.swing_v, 0.1, 0.45, "V")?,
            degeneration_v: reader.range("cml.degeneration_v", &raw.cml.degeneration_v, 0.0, 0.6, "V")?,
            load_width_um: reader.range("cml.load_width_um", &raw.cml.load_width_um, 0.5, 10.0, "um")?,
            pair_nx: reader.count("cml.pair_nx", &raw.cml.pair_nx, 1, 10)?,
            tail_length_um: reader.range("cml.tail_length_um", &raw.cml.tail_length_um, 0.45, 10.0, "um")?,
            tail_fingers: reader.count("cml.tail_fingers", &raw.cml.tail_fingers, 1, 100)?,
            tail_width_um: reader.range("cml.tail_width_um", &raw.cml.tail_width_um, 0.3, 1000.0, "um")?,
        },
        vcdl: VcdlIntent {
            window_bottom_v: reader.range("vcdl.window_bottom_v", &raw.vcdl.window_bottom_v, 0.0, 0.6, "V")?,
            window_top_below_vdd_v: reader.range("vcdl.window_top_below_vdd_v", &raw.vcdl.window_top_below_vdd_v, 0.0, 0.6, "V")?,
            wiring_ff: reader.range("vcdl.wiring_ff", &raw.vcdl.wiring_ff, 0.0, 100.0, "fF")?,
            cell_delay_ps: reader.range("vcdl.cell_delay_ps", &raw.vcdl.cell_delay_ps, 20.0, 190.0, "ps")?,
            step_over_range: reader.range("vcdl.step_over_range", &raw.vcdl.step_over_range, 0.05, 0.5, "")?,
            switch_width_um: reader.range("vcdl.switch_width_um", &raw.vcdl.switch_width_um, 0.3, 10.0, "um")?,
            switch_length_um: reader.range("vcdl.switch_length_um", &raw.vcdl.switch_length_um, 0.45, 10.0, "um")?,
            steering_width_um: reader.range("vcdl.steering_width_um", &raw.vcdl.steering_width_um, 0.3, 1000.0, "um")?,
            steering_length_um: reader.range("vcdl.steering_length_um", &raw.vcdl.steering_length_um, 0.45, 10.0, "um")?,
            steering_fingers: reader.count("vcdl.steering_fingers", &raw.vcdl.steering_fingers, 1, 100)?,
            divider_ua: reader.range("vcdl.divider_ua", &raw.vcdl.divider_ua, 1.0, 500.0, "uA")?,
            vref_fraction: reader.range("vcdl.vref_fraction", &raw.vcdl.vref_fraction, 0.2, 0.7, "")?,
            shift_bias_ua: reader.range("vcdl.shift_bias_ua", &raw.vcdl.shift_bias_ua, 1.0, 200.0, "uA")?,
            shift_length_um: reader.range("vcdl.shift_length_um", &raw.vcdl.shift_length_um, 0.5, 200.0, "um")?,
            source_width_um: reader.range("vcdl.source_width_um", &raw.vcdl.source_width_um, 0.3, 1000.0, "um")?,
            source_length_um: reader.range("vcdl.source_length_um", &raw.vcdl.source_length_um, 0.4, 10.0, "um")?,
            source_fingers: reader.count("vcdl.source_fingers", &raw.vcdl.source_fingers, 1, 100)?,
            follower_width_um: reader.range("vcdl.follower_width_um", &raw.vcdl.follower_width_um, 0.3, 1000.0, "um")?,
            follower_length_um: reader.range("vcdl.follower_length_um", &raw.vcdl.follower_length_um, 0.4, 10.0, "um")?,
            gate_driver_pmos_width_um: reader.range("vcdl.gate_driver_pmos_width_um", &raw.vcdl.gate_driver_pmos_width_um, 0.15, 10.0, "um")?,
            gate_driver_nmos_width_um: reader.range("vcdl.gate_driver_nmos_width_um", &raw.vcdl.gate_driver_nmos_width_um, 0.15, 10.0, "um")?,
            gate_driver_nmos_length_um: reader.range("vcdl.gate_driver_nmos_length_um", &raw.vcdl.gate_driver_nmos_length_um, 0.13, 10.0, "um")?,
            inverter_pmos_width_um: reader.range("vcdl.inverter_pmos_width_um", &raw.vcdl.inverter_pmos_width_um, 0.15, 10.0, "um")?,
            inverter_nmos_width_um: reader.range("vcdl.inverter_nmos_width_um", &raw.vcdl.inverter_nmos_width_um, 0.15, 10.0, "um")?,
            pulldown_width_um: reader.range("vcdl.pulldown_width_um", &raw.vcdl.pulldown_width_um, 0.3, 1000.0, "um")?,
            pulldown_fingers: reader.count("vcdl.pulldown_fingers", &raw.vcdl.pulldown_fingers, 1, 100)?,
            latch_width_um: reader.range("vcdl.latch_width_um", &raw.vcdl.latch_width_um, 0.3, 10.0, "um")?,
            latch_length_um: reader.range("vcdl.latch_length_um", &raw.vcdl.latch_length_um, 0.5, 10.0, "um")?,
            predriver_pmos_width_um: reader.range("vcdl.predriver_pmos_width_um", &raw.vcdl.predriver_pmos_width_um, 0.3, 10.0, "um")?,
            predriver_nmos_width_um: reader.range("vcdl.predriver_nmos_width_um", &raw.vcdl.predriver_nmos_width_um, 0.3, 10.0, "um")?,
            driver_pmos_width_um: reader.range("vcdl.driver_pmos_width_um", &raw.vcdl.driver_pmos_width_um, 0.3, 1000.0, "um")?,
            driver_nmos_width_um: reader.range("vcdl.driver_nmos_width_um", &raw.vcdl.driver_nmos_width_um, 0.3, 1000.0, "um")?,
            buffer_pmos_width_um: reader.range("vcdl.buffer_pmos_width_um", &raw.vcdl.buffer_pmos_width_um, 0.3, 1000.0, "um")?,
            buffer_nmos_width_um: reader.range("vcdl.buffer_nmos_width_um", &raw.vcdl.buffer_nmos_width_um, 0.3, 1000.0, "um")?,
            rail_nx: reader.count("vcdl.rail_nx", &raw.vcdl.rail_nx, 1, 10)?,
            bleed_width_um: reader.range("vcdl.bleed_width_um", &raw.vcdl.bleed_width_um, 0.3, 10.0, "um")?,
            bleed_length_um: reader.range("vcdl.bleed_length_um", &raw.vcdl.bleed_length_um, 0.6, 10.0, "um")?,
            decap_side_um: reader.range("vcdl.decap_side_um", &raw.vcdl.decap_side_um, 1.14, 70.0, "um")?,
        },
        pfd: PfdIntent {
            arm_pmos_width_um: reader.range("pfd.arm_pmos_width_um", &raw.pfd.arm_pmos_width_um, 0.15, 10.0, "um")?,
            arm_nmos_width_um: reader.range("pfd.arm_nmos_width_um", &raw.pfd.arm_nmos_width_um, 0.15, 10.0, "um")?,
            eval_pmos_width_um: reader.range("pfd.eval_pmos_width_um", &raw.pfd.eval_pmos_width_um, 0.15, 10.0, "um")?,
            eval_nmos_width_um: reader.range("pfd.eval_nmos_width_um", &raw.pfd.eval_nmos_width_um, 0.15, 10.0, "um")?,
            output_pmos_width_um: reader.range("pfd.output_pmos_width_um", &raw.pfd.output_pmos_width_um, 0.15, 10.0, "um")?,
            output_nmos_width_um: reader.range("pfd.output_nmos_width_um", &raw.pfd.output_nmos_width_um, 0.15, 10.0, "um")?,
            output_reset_width_um: reader.range("pfd.output_reset_width_um", &raw.pfd.output_reset_width_um, 0.15, 10.0, "um")?,
            reset_pmos_width_um: reader.range("pfd.reset_pmos_width_um", &raw.pfd.reset_pmos_width_um, 0.15, 10.0, "um")?,
            reset_nmos_width_um: reader.range("pfd.reset_nmos_width_um", &raw.pfd.reset_nmos_width_um, 0.15, 10.0, "um")?,
            sync_width_um: reader.range("pfd.sync_width_um", &raw.pfd.sync_width_um, 0.15, 10.0, "um")?,
            buffer_width_um: reader.range("pfd.buffer_width_um", &raw.pfd.buffer_width_um, 0.15, 10.0, "um")?,
            hold_nmos_width_um: reader.range("pfd.hold_nmos_width_um", &raw.pfd.hold_nmos_width_um, 0.15, 10.0, "um")?,
            release_pmos_width_um: reader.range("pfd.release_pmos_width_um", &raw.pfd.release_pmos_width_um, 0.15, 10.0, "um")?,
            keeper_width_um: reader.range("pfd.keeper_width_um", &raw.pfd.keeper_width_um, 0.15, 10.0, "um")?,
        },
        cp1: Cp1Intent {
            reference_resistor_width_um: reader.range("cp1.reference_resistor_width_um", &raw.cp1.reference_resistor_width_um, 0.5, 10.0, "um")?,
            reference_resistor_length_um: reader.range("cp1.reference_resistor_length_um", &raw.cp1.reference_resistor_length_um, 0.5, 500.0, "um")?,
            reference_width_um: reader.range("cp1.reference_width_um", &raw.cp1.reference_width_um, 0.15, 1000.0, "um")?,
            reference_fingers: reader.count("cp1.reference_fingers", &raw.cp1.reference_fingers, 1, 100)?,
            source_width_um: reader.range("cp1.source_width_um", &raw.cp1.source_width_um, 0.15, 1000.0, "um")?,
            source_length_um: reader.range("cp1.source_length_um", &raw.cp1.source_length_um, 0.13, 10.0, "um")?,
            source_fingers: reader.count("cp1.source_fingers", &raw.cp1.source_fingers, 1, 100)?,
            dn_switch_width_um: reader.range("cp1.dn_switch_width_um", &raw.cp1.dn_switch_width_um, 0.15, 10.0, "um")?,
            up_source_width_um: reader.range("cp1.up_source_width_um", &raw.cp1.up_source_width_um, 0.15, 1000.0, "um")?,
            up_source_length_um: reader.range("cp1.up_source_length_um", &raw.cp1.up_source_length_um, 0.13, 10.0, "um")?,
            up_source_fingers: reader.count("cp1.up_source_fingers", &raw.cp1.up_source_fingers, 1, 100)?,
            up_switch_width_um: reader.range("cp1.up_switch_width_um", &raw.cp1.up_switch_width_um, 0.15, 50.0, "um")?,
            up_inverter_pmos_width_um: reader.range("cp1.up_inverter_pmos_width_um", &raw.cp1.up_inverter_pmos_width_um, 0.15, 10.0, "um")?,
            up_inverter_nmos_width_um: reader.range("cp1.up_inverter_nmos_width_um", &raw.cp1.up_inverter_nmos_width_um, 0.15, 10.0, "um")?,
            up_pass_width_um: reader.range("cp1.up_pass_width_um", &raw.cp1.up_pass_width_um, 0.15, 10.0, "um")?,
            up_dump_width_um: reader.range("cp1.up_dump_width_um", &raw.cp1.up_dump_width_um, 0.15, 50.0, "um")?,
            dn_pass_width_um: reader.range("cp1.dn_pass_width_um", &raw.cp1.dn_pass_width_um, 0.15, 10.0, "um")?,
            dn_inverter_pmos_width_um: reader.range("cp1.dn_inverter_pmos_width_um", &raw.cp1.dn_inverter_pmos_width_um, 0.15, 10.0, "um")?,
            dn_inverter_nmos_width_um: reader.range("cp1.dn_inverter_nmos_width_um", &raw.cp1.dn_inverter_nmos_width_um, 0.15, 10.0, "um")?,
            dn_dump_width_um: reader.range("cp1.dn_dump_width_um", &raw.cp1.dn_dump_width_um, 0.15, 10.0, "um")?,
            replica_pmos_width_um: reader.range("cp1.replica_pmos_width_um", &raw.cp1.replica_pmos_width_um, 0.15, 10.0, "um")?,
            replica_nmos_width_um: reader.range("cp1.replica_nmos_width_um", &raw.cp1.replica_nmos_width_um, 0.15, 10.0, "um")?,
            bias_cap_width_um: reader.range("cp1.bias_cap_width_um", &raw.cp1.bias_cap_width_um, 0.15, 1000.0, "um")?,
            bias_cap_length_um: reader.range("cp1.bias_cap_length_um", &raw.cp1.bias_cap_length_um, 0.13, 10.0, "um")?,
            bias_cap_fingers: reader.count("cp1.bias_cap_fingers", &raw.cp1.bias_cap_fingers, 1, 100)?,
            trim_width_um: reader.range("cp1.trim_width_um", &raw.cp1.trim_width_um, 0.15, 1000.0, "um")?,
            trim_length_um: reader.range("cp1.trim_length_um", &raw.cp1.trim_length_um, 0.13, 10.0, "um")?,
            trim_fingers: reader.count("cp1.trim_fingers", &raw.cp1.trim_fingers, 1, 100)?,
            trim_sink_width_um: reader.range("cp1.trim_sink_width_um", &raw.cp1.trim_sink_width_um, 0.15, 1000.0, "um")?,
            trim_sink_length_um: reader.range("cp1.trim_sink_length_um", &raw.cp1.trim_sink_length_um, 0.13, 10.0, "um")?,
            trim_sink_fingers: reader.count("cp1.trim_sink_fingers", &raw.cp1.trim_sink_fingers, 1, 100)?,
            divider_width_um: reader.range("cp1.divider_width_um", &raw.cp1.divider_width_um, 0.5, 10.0, "um")?,
            divider_top_length_um: reader.range("cp1.divider_top_length_um", &raw.cp1.divider_top_length_um, 0.5, 500.0, "um")?,
            divider_bottom_length_um: reader.range("cp1.divider_bottom_length_um", &raw.cp1.divider_bottom_length_um, 0.5, 500.0, "um")?,
        },
        cp2: Cp2Intent {
            reference_width_um: reader.range("cp2.reference_width_um", &raw.cp2.reference_width_um, 0.5, 10.0, "um")?,
            reference_length_um: reader.range("cp2.reference_length_um", &raw.cp2.reference_length_um, 0.5, 1000.0, "um")?,
            reference_bends: reader.count("cp2.reference_bends", &raw.cp2.reference_bends, 0, 100)?,
            reference_fingers: reader.count("cp2.reference_fingers", &raw.cp2.reference_fingers, 1, 100)?,
            source_length_um: reader.range("cp2.source_length_um", &raw.cp2.source_length_um, 0.13, 10.0, "um")?,
            pmos_finger_um: reader.range("cp2.pmos_finger_um", &raw.cp2.pmos_finger_um, 0.15, 10.0, "um")?,
            nmos_finger_um: reader.range("cp2.nmos_finger_um", &raw.cp2.nmos_finger_um, 0.15, 10.0, "um")?,
            up_fingers: reader.count("cp2.up_fingers", &raw.cp2.up_fingers, 1, 100)?,
            dn_fixed_fingers: reader.count("cp2.dn_fixed_fingers", &raw.cp2.dn_fixed_fingers, 1, 100)?,
            dn_trim_fingers: reader.count("cp2.dn_trim_fingers", &raw.cp2.dn_trim_fingers, 1, 100)?,
            replica_divider: reader.count("cp2.replica_divider", &raw.cp2.replica_divider, 1, 16)?,
            pass_fingers: reader.count("cp2.pass_fingers", &raw.cp2.pass_fingers, 1, 100)?,
            up_pass_nmos_um: reader.range("cp2.up_pass_nmos_um", &raw.cp2.up_pass_nmos_um, 0.15, 100.0, "um")?,
            up_pass_pmos_um: reader.range("cp2.up_pass_pmos_um", &raw.cp2.up_pass_pmos_um, 0.15, 100.0, "um")?,
            dn_pass_nmos_um: reader.range("cp2.dn_pass_nmos_um", &raw.cp2.dn_pass_nmos_um, 0.15, 100.0, "um")?,
            dn_pass_pmos_um: reader.range("cp2.dn_pass_pmos_um", &raw.cp2.dn_pass_pmos_um, 0.15, 100.0, "um")?,
            servo_length_um: reader.range("cp2.servo_length_um", &raw.cp2.servo_length_um, 0.13, 10.0, "um")?,
            servo_nmos_um: reader.range("cp2.servo_nmos_um", &raw.cp2.servo_nmos_um, 0.15, 10.0, "um")?,
            servo_pmos_um: reader.range("cp2.servo_pmos_um", &raw.cp2.servo_pmos_um, 0.15, 10.0, "um")?,
            servo_fold_um: reader.range("cp2.servo_fold_um", &raw.cp2.servo_fold_um, 0.15, 10.0, "um")?,
            servo_mirror_um: reader.range("cp2.servo_mirror_um", &raw.cp2.servo_mirror_um, 0.15, 10.0, "um")?,
            servo_tail_um: reader.range("cp2.servo_tail_um", &raw.cp2.servo_tail_um, 0.15, 10.0, "um")?,
            trim_cap_width_um: reader.range("cp2.trim_cap_width_um", &raw.cp2.trim_cap_width_um, 0.15, 10.0, "um")?,
            trim_cap_length_um: reader.range("cp2.trim_cap_length_um", &raw.cp2.trim_cap_length_um, 0.13, 10.0, "um")?,
            dump_cap_width_um: reader.range("cp2.dump_cap_width_um", &raw.cp2.dump_cap_width_um, 0.15, 10.0, "um")?,
            dump_cap_length_um: reader.range("cp2.dump_cap_length_um", &raw.cp2.dump_cap_length_um, 0.13, 10.0, "um")?,
            dn_cap_width_um: reader.range("cp2.dn_cap_width_um", &raw.cp2.dn_cap_width_um, 0.15, 10.0, "um")?,
            dn_cap_length_um: reader.range("cp2.dn_cap_length_um", &raw.cp2.dn_cap_length_um, 0.13, 10.0, "um")?,
            gate_pmos_um: reader.range("cp2.gate_pmos_um", &raw.cp2.gate_pmos_um, 0.15, 10.0, "um")?,
            gate_nmos_um: reader.range("cp2.gate_nmos_um", &raw.cp2.gate_nmos_um, 0.15, 10.0, "um")?,
            split_pmos_um: reader.range("cp2.split_pmos_um", &raw.cp2.split_pmos_um, 0.15, 10.0, "um")?,
            split_nmos_um: reader.range("cp2.split_nmos_um", &raw.cp2.split_nmos_um, 0.15, 10.0, "um")?,
            buffer_pmos_um: reader.range("cp2.buffer_pmos_um", &raw.cp2.buffer_pmos_um, 0.15, 10.0, "um")?,
            buffer_nmos_um: reader.range("cp2.buffer_nmos_um", &raw.cp2.buffer_nmos_um, 0.15, 10.0, "um")?,
            driver_pmos_um: reader.range("cp2.driver_pmos_um", &raw.cp2.driver_pmos_um, 0.15, 50.0, "um")?,
            driver_nmos_um: reader.range("cp2.driver_nmos_um", &raw.cp2.driver_nmos_um, 0.15, 50.0, "um")?,
            final_pmos_um: reader.range("cp2.final_pmos_um", &raw.cp2.final_pmos_um, 0.15, 50.0, "um")?,
            final_on_nmos_um: reader.range("cp2.final_on_nmos_um", &raw.cp2.final_on_nmos_um, 0.15, 50.0, "um")?,
            final_off_nmos_um: reader.range("cp2.final_off_nmos_um", &raw.cp2.final_off_nmos_um, 0.15, 50.0, "um")?,
            latch_pmos_um: reader.range("cp2.latch_pmos_um", &raw.cp2.latch_pmos_um, 0.15, 10.0, "um")?,
            latch_nmos_um: reader.range("cp2.latch_nmos_um", &raw.cp2.latch_nmos_um, 0.15, 10.0, "um")?,
            preset_width_um: reader.range("cp2.preset_width_um", &raw.cp2.preset_width_um, 0.5, 10.0, "um")?,
            preset_length_um: reader.range("cp2.preset_length_um", &raw.cp2.preset_length_um, 0.5, 1000.0, "um")?,
            preset_bends: reader.count("cp2.preset_bends", &raw.cp2.preset_bends, 0, 100)?,
            preset_pmos_um: reader.range("cp2.preset_pmos_um", &raw.cp2.preset_pmos_um, 0.15, 10.0, "um")?,
            preset_nmos_um: reader.range("cp2.preset_nmos_um", &raw.cp2.preset_nmos_um, 0.15, 10.0, "um")?,
        },
        cp1_ua: reader.range("charge_pump.cp1_ua", &raw.charge_pump.cp1_ua, 1.0, 5000.0, "uA")?,
        integrator_r_mohm: reader.range("integrator.r_mohm", &raw.integrator.r_mohm, 0.01, 100.0, "MOhm")?,
        integrator_c_pf: reader.range("integrator.c_pf", &raw.integrator.c_pf, 0.1, 500.0, "pF")?,
        vcm_v: reader.range("integrator.vcm_v", &raw.integrator.vcm_v, 0.2, 1.0, "V")?,
    };
    if spec.vcdl.window_bottom_v + spec.vcdl.window_top_below_vdd_v >= VDD_LOWEST_V - WINDOW_NARROWEST_V {
        return Err(anyhow!(
            "{}:{}: key vcdl.window_bottom_v: the window {} V to vdd - {} V is narrower than {WINDOW_NARROWEST_V} V at vdd = {VDD_LOWEST_V} V",
            path.display(),
            line_of(text, raw.vcdl.window_bottom_v.span().start),
            spec.vcdl.window_bottom_v,
            spec.vcdl.window_top_below_vdd_v
        ));
    }
    for (key, width, fingers, value) in [
        ("cp1.reference_width_um", spec.cp1.reference_width_um, spec.cp1.reference_fingers, &raw.cp1.reference_width_um),
        ("cp1.source_width_um", spec.cp1.source_width_um, spec.cp1.source_fingers, &raw.cp1.source_width_um),
        ("cp1.up_source_width_um", spec.cp1.up_source_width_um, spec.cp1.up_source_fingers, &raw.cp1.up_source_width_um),
        ("cp1.bias_cap_width_um", spec.cp1.bias_cap_width_um, spec.cp1.bias_cap_fingers, &raw.cp1.bias_cap_width_um),
        ("cp1.trim_width_um", spec.cp1.trim_width_um, spec.cp1.trim_fingers, &raw.cp1.trim_width_um),
        ("cp1.trim_sink_width_um", spec.cp1.trim_sink_width_um, spec.cp1.trim_sink_fingers, &raw.cp1.trim_sink_width_um),
    ] {
        if width / fingers as f64 > LV_FINGER_WIDEST_UM + 1e-9 {
            return Err(anyhow!("{}:{}: key {key}: {width} um in {fingers} fingers is wider than {LV_FINGER_WIDEST_UM} um a finger", path.display(), line_of(text, value.span().start)));
        }
    }
    for (key, value, fingers) in [
        ("up_fingers", &raw.cp2.up_fingers, spec.cp2.up_fingers),
        ("dn_fixed_fingers", &raw.cp2.dn_fixed_fingers, spec.cp2.dn_fixed_fingers),
        ("dn_trim_fingers", &raw.cp2.dn_trim_fingers, spec.cp2.dn_trim_fingers),
        ("pass_fingers", &raw.cp2.pass_fingers, spec.cp2.pass_fingers),
    ] {
        if fingers % spec.cp2.replica_divider != 0 {
            return Err(anyhow!(
                "{}:{}: key cp2.{key}: {fingers} fingers do not split into cp2.replica_divider = {} equal replica parts",
                path.display(),
                line_of(text, value.span().start),
                spec.cp2.replica_divider
            ));
        }
    }
    if spec.lock_low_ghz >= spec.frequency_ghz || spec.lock_high_ghz <= spec.frequency_ghz {
        return Err(anyhow!(
            "{}:{}: key input.lock_low_ghz: the lock range {} to {} GHz must hold {} GHz",
            path.display(),
            line_of(text, raw.input.lock_low_ghz.span().start),
            spec.lock_low_ghz,
            spec.lock_high_ghz,
            spec.frequency_ghz
        ));
    }
    Ok(spec)
}

#[cfg(test)]
mod tests {
    use super::*;

    fn default_text() -> String {
        std::fs::read_to_string(concat!(env!("CARGO_MANIFEST_DIR"), "/specs/fd.toml")).unwrap()
    }

    fn error_of(text: &str) -> String {
        parse(Path::new("specs/fd.toml"), text).unwrap_err().to_string()
    }

    #[test]
    fn default_spec_reads() {
        let spec = parse(Path::new("specs/fd.toml"), &default_text()).unwrap();
        assert_eq!(spec.frequency_ghz, 1.25);
        assert_eq!(spec.cp1_ua, 640.0);
        assert_eq!(spec.integrator_r_mohm, 12.4);
    }

    #[test]
    fn out_of_range_names_line_and_key() {
        let text = default_text();
        let swing = text.lines().position(|line| line.starts_with("swing_v")).unwrap() + 1;
        let error = error_of(&text.replace("swing_v = 0.38", "swing_v = 0.46"));
        assert!(error.contains(&format!("specs/fd.toml:{swing}:")), "{error}");
        assert!(error.contains("cml.swing_v"), "{error}");
        assert!(parse(Path::new("x"), &text.replace("swing_v = 0.38", "swing_v = 0.45")).is_ok());
    }

    #[test]
    fn size_off_the_grid_names_line_and_key() {
        let text = default_text();
        let line = text.lines().position(|line| line.starts_with("tail_width_um")).unwrap() + 1;
        let original = text.lines().find(|line| line.starts_with("tail_width_um")).unwrap();
        for bad in ["tail_width_um = 20.0023", "tail_width_um = 20.0025", "tail_width_um = 20.001"] {
            let error = error_of(&text.replace(original, bad));
            assert!(error.contains(&format!("specs/fd.toml:{line}:")) && error.contains("cml.tail_width_um") && error.contains("grid"), "{bad}: {error}");
        }
        assert!(parse(Path::new("x"), &text.replace(original, "tail_width_um = 20.005")).is_ok());
        assert!(error_of(&text.replace("latch_length_um = 0.5", "latch_length_um = 0.5004")).contains("vcdl.latch_length_um"));
    }

    #[test]
    fn missing_key_fails() {
        let error = error_of(&default_text().replace("cp1_ua = 640", ""));
        assert!(error.contains("cp1_ua"), "{error}");
        assert!(error.starts_with("specs/fd.toml:"), "{error}");
    }

    #[test]
    fn garbled_file_fails() {
        let error = error_of(&default_text().replace("tail_ua = 200", "tail_ua = two hundred"));
        assert!(error.starts_with("specs/fd.toml:"), "{error}");
        let unknown = error_of(&default_text().replace("tail_ua = 200", "tail_ua = 200\ntail_ma = 0.2"));
        assert!(unknown.contains("tail_ma"), "{unknown}");
    }

    #[test]
    fn vcdl_keys_read_and_hold_their_ranges() {
        let text = default_text();
        let spec = parse(Path::new("specs/fd.toml"), &text).unwrap();
        assert_eq!(spec.vcdl.window_bottom_v, 0.3);
        assert_eq!(spec.vcdl.steering_fingers, 2);
        let line = text.lines().position(|line| line.starts_with("step_over_range")).unwrap() + 1;
        let error = error_of(&text.replace("step_over_range = 0.26", "step_over_range = 0.51"));
        assert!(error.contains(&format!("specs/fd.toml:{line}:")) && error.contains("vcdl.step_over_range"), "{error}");
        assert!(parse(Path::new("x"), &text.replace("step_over_range = 0.26", "step_over_range = 0.5")).is_ok());
        assert!(error_of(&text.replace("steering_fingers = 2", "steering_fingers = 0")).contains("vcdl.steering_fingers"));
        assert!(error_of(&text.replace("vref_fraction = 0.4", "vref_fraction = 0.71")).contains("vcdl.vref_fraction"));
        assert!(error_of(&text.replace("divider_ua = 46", "divider_ua = 0.9")).contains("vcdl.divider_ua"));
        assert!(error_of(&text.replace("vref_fraction = 0.4", "vref_fraction = 0.19")).contains("vcdl.vref_fraction"));
    }

    #[test]
    fn shifter_keys_hold_the_rated_lengths() {
        let text = default_text();
        let spec = parse(Path::new("specs/fd.toml"), &text).unwrap();
        assert_eq!((spec.vcdl.rail_nx, spec.vcdl.pulldown_fingers), (10, 2));
        assert!(error_of(&text.replace("pulldown_fingers = 2", "pulldown_fingers = 0")).contains("vcdl.pulldown_fingers"));
        assert!(error_of(&text.replace("gate_driver_nmos_length_um = 0.5", "gate_driver_nmos_length_um = 0.125")).contains("vcdl.gate_driver_nmos_length_um"));
        assert!(parse(Path::new("x"), &text.replace("gate_driver_nmos_length_um = 0.5", "gate_driver_nmos_length_um = 0.13")).is_ok());
        assert!(error_of(&text.replace("gate_driver_pmos_width_um = 2", "")).contains("gate_driver_pmos_width_um"));
        assert!(error_of(&text.replace("latch_length_um = 0.5", "latch_length_um = 0.495")).contains("vcdl.latch_length_um"));
        assert!(error_of(&text.replace("bleed_length_um = 4", "bleed_length_um = 0.595")).contains("vcdl.bleed_length_um"));
        assert!(parse(Path::new("x"), &text.replace("bleed_length_um = 4", "bleed_length_um = 0.6")).is_ok());
        assert!(error_of(&text.replace("rail_nx = 10", "rail_nx = 11")).contains("vcdl.rail_nx"));
        assert!(error_of(&text.replace("decap_side_um = 40", "decap_side_um = 70.005")).contains("vcdl.decap_side_um"));
        assert!(error_of(&text.replace("decap_side_um = 40", "")).contains("decap_side_um"));
        assert!(error_of(&text.replace("rail_nx = 10", "rail_nx = ten")).starts_with("specs/fd.toml:"));
    }

    #[test]
    fn vcdl_window_must_stay_open() {
        let text = default_text();
        let error = error_of(&text.replace("window_bottom_v = 0.3", "window_bottom_v = 0.54"));
        assert!(error.contains("vcdl.window_bottom_v") && error.contains("narrower"), "{error}");
        assert!(parse(Path::new("x"), &text.replace("window_bottom_v = 0.3", "window_bottom_v = 0.52")).is_ok());
        assert!(error_of(&text.replace("[vcdl]", "[vcdl]\nweight_high = 0.9")).contains("weight_high"));
        assert!(error_of(&text.replace("cell_delay_ps = 80", "")).contains("cell_delay_ps"));
    }

    #[test]
    fn pfd_keys_hold_their_ranges() {
        let text = default_text();
        let spec = parse(Path::new("specs/fd.toml"), &text).unwrap();
        assert_eq!((spec.pfd.reset_pmos_width_um, spec.pfd.sync_width_um, spec.pfd.buffer_width_um), (6.0, 1.0, 1.0));
        let line = text.lines().position(|line| line.starts_with("reset_pmos_width_um")).unwrap() + 1;
        let error = error_of(&text.replace("reset_pmos_width_um = 6", "reset_pmos_width_um = 10.005"));
        assert!(error.contains(&format!("specs/fd.toml:{line}:")) && error.contains("pfd.reset_pmos_width_um"), "{error}");
        assert!(parse(Path::new("x"), &text.replace("reset_pmos_width_um = 6", "reset_pmos_width_um = 10")).is_ok());
        assert!(error_of(&text.replace("output_nmos_width_um = 0.5", "output_nmos_width_um = 0.145")).contains("pfd.output_nmos_width_um"));
        assert!(parse(Path::new("x"), &text.replace("output_nmos_width_um = 0.5", "output_nmos_width_um = 0.15")).is_ok());
        assert!(error_of(&text.replace("sync_width_um = 1", "sync_width_um = 1.0002")).contains("grid"));
        assert!(error_of(&text.replace("sync_width_um = 1\n", "")).contains("sync_width_um"));
        assert!(error_of(&text.replace("sync_width_um = 1", "sync_width_um = half")).starts_with("specs/fd.toml:"));
        assert!(error_of(&text.replace("[pfd]", "[pfd]\nreset_length_um = 0.13")).contains("reset_length_um"));
    }

    #[test]
    fn cp1_keys_hold_their_ranges() {
        let text = default_text();
        let spec = parse(Path::new("specs/fd.toml"), &text).unwrap();
        assert_eq!((spec.cp1.source_fingers, spec.cp1.trim_fingers, spec.cp1.dn_switch_width_um), (16, 4, 5.0));
        let table = text.lines().position(|line| line == "[cp1]").unwrap();
        let line = text.lines().skip(table).position(|line| line.starts_with("dn_switch_width_um")).unwrap() + table + 1;
        let error = error_of(&text.replace("dn_switch_width_um = 5", "dn_switch_width_um = 10.005"));
        assert!(error.contains(&format!("specs/fd.toml:{line}:")) && error.contains("cp1.dn_switch_width_um"), "{error}");
        assert!(parse(Path::new("x"), &text.replace("dn_switch_width_um = 5", "dn_switch_width_um = 10")).is_ok());
        assert!(error_of(&text.replace("trim_sink_length_um = 4", "trim_sink_length_um = 0.125")).contains("cp1.trim_sink_length_um"));
        assert!(parse(Path::new("x"), &text.replace("trim_sink_length_um = 4", "trim_sink_length_um = 0.13")).is_ok());
        assert!(error_of(&text.replace("divider_width_um = 2", "divider_width_um = 0.495")).contains("cp1.divider_width_um"));
        assert!(error_of(&text.replace("trim_sink_fingers = 2", "trim_sink_fingers = 101")).contains("cp1.trim_sink_fingers"));
        assert!(error_of(&text.replace("divider_top_length_um = 51.5", "divider_top_length_um = 51.502")).contains("grid"));
        assert!(error_of(&text.replace("up_source_fingers = 24", "up_source_fingers = 0")).contains("cp1.up_source_fingers"));
        assert!(error_of(&text.replace("bias_cap_fingers = 4", "bias_cap_fingers = 1")).contains("cp1.bias_cap_width_um"));
        assert!(error_of(&text.replace("up_source_fingers = 24", "")).contains("up_source_fingers"));
        assert!(error_of(&text.replace("up_source_fingers = 24", "up_source_fingers = eight")).starts_with("specs/fd.toml:"));
        assert!(error_of(&text.replace("[cp1]", "[cp1]\nswitch_length_um = 0.13")).contains("switch_length_um"));
    }

    #[test]
    fn cp1_fingers_stay_within_the_model() {
        let text = default_text();
        let line = text.lines().position(|line| line.starts_with("trim_width_um")).unwrap() + 1;
        let error = error_of(&text.replace("\ntrim_fingers = 4", "\ntrim_fingers = 2"));
        assert!(error.contains(&format!("specs/fd.toml:{line}:")) && error.contains("cp1.trim_width_um") && error.contains("finger"), "{error}");
        assert!(parse(Path::new("x"), &text.replace("trim_width_um = 28", "trim_width_um = 20").replace("\ntrim_fingers = 4", "\ntrim_fingers = 2")).is_ok());
        assert!(error_of(&text.replace("trim_width_um = 28", "trim_width_um = 20.01").replace("\ntrim_fingers = 4", "\ntrim_fingers = 2")).contains("cp1.trim_width_um"));
        assert!(error_of(&text.replace("trim_sink_fingers = 2", "trim_sink_fingers = 1")).contains("cp1.trim_sink_width_um"));
        assert!(error_of(&text.replace("source_fingers = 16", "source_fingers = 12")).contains("cp1.source_width_um"));
    }

    #[test]
    fn cp2_keys_hold_their_ranges() {
        let text = default_text();
        let spec = parse(Path::new("specs/fd.toml"), &text).unwrap();
        assert_eq!((spec.cp2.up_fingers, spec.cp2.replica_divider, spec.cp2.reference_length_um), (16, 4, 134.0));
        let line = text.lines().position(|line| line.starts_with("servo_length_um")).unwrap() + 1;
        let error = error_of(&text.replace("servo_length_um = 2", "servo_length_um = 0.125"));
        assert!(error.contains(&format!("specs/fd.toml:{line}:")) && error.contains("cp2.servo_length_um"), "{error}");
        assert!(parse(Path::new("x"), &text.replace("servo_length_um = 2", "servo_length_um = 0.13")).is_ok());
        assert!(error_of(&text.replace("final_pmos_um = 13", "final_pmos_um = 50.005")).contains("cp2.final_pmos_um"));
        assert!(error_of(&text.replace("latch_nmos_um = 0.25", "latch_nmos_um = 0.2502")).contains("grid"));
        assert!(error_of(&text.replace("replica_divider = 4", "replica_divider = 0")).contains("cp2.replica_divider"));
        assert!(error_of(&text.replace("dn_cap_width_um = 1.5", "")).contains("dn_cap_width_um"));
        assert!(error_of(&text.replace("up_fingers = 16", "up_fingers = sixteen")).starts_with("specs/fd.toml:"));
        assert!(error_of(&text.replace("[cp2]", "[cp2]\nup_ua = 200")).contains("up_ua"));
    }

    #[test]
    fn cp2_replica_must_split_every_source() {
        let text = default_text();
        let line = text.lines().position(|line| line.starts_with("dn_trim_fingers")).unwrap() + 1;
        let error = error_of(&text.replace("dn_trim_fingers = 4", "dn_trim_fingers = 6"));
        assert!(error.contains(&format!("specs/fd.toml:{line}:")) && error.contains("cp2.dn_trim_fingers") && error.contains("replica"), "{error}");
        assert!(error_of(&text.replace("replica_divider = 4", "replica_divider = 3")).contains("cp2.up_fingers"));
        assert!(parse(Path::new("x"), &text.replace("replica_divider = 4", "replica_divider = 2")).is_ok());
    }

    #[test]
    fn lock_range_must_hold_the_carrier() {
        let error = error_of(&default_text().replace("lock_high_ghz = 1.4", "lock_high_ghz = 1.2"));
        assert!(error.contains("input.lock_low_ghz"), "{error}");
    }
}
