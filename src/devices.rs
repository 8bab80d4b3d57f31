// Typed kit devices

use std::fmt;

/// Layout grid of SG13G2 in nanometres (techParams `grid`).
pub const GRID_NM: i64 = 5;

/// A length in micrometres as nanometres on the 5 nm grid.
pub fn nanometres(micrometres: f64) -> i64 {
    (micrometres * 1000.0 / GRID_NM as f64).round() as i64 * GRID_NM
}

/// Legal geometry of the SG13_dev PCells, in nanometres unless named otherwise.
///
/// Each value is the techParams key of the PCell library (sg13g2_pycell_lib) given beside it.
/// The test `limits_match_the_kit` reads those keys back from the installed kit.
pub mod limits {
    // npn13G2: x-multiplier range (npn13G2_minNX, npn13G2_maxNX), emitter fixed at 0.07 x 0.9 um
    pub const NPN13G2_NX_MIN: u32 = 1;
    pub const NPN13G2_NX_MAX: u32 = 10;
    pub const NPN13G2_EMITTER_WIDTH_NM: i64 = 70;
    pub const NPN13G2_EMITTER_LENGTH_NM: i64 = 900;

    // sg13_lv_nmos and sg13_lv_pmos (nmos_minW, nmos_minL, nmos_maxW, nmos_maxL, nmos_maxNG; pmos alike)
    pub const LV_W_MIN_NM: i64 = 150;
    pub const LV_L_MIN_NM: i64 = 130;
    pub const LV_W_MAX_NM: i64 = 10_000;
    pub const LV_L_MAX_NM: i64 = 10_000;

    // sg13_hv_nmos (nmosHV_minW, nmosHV_minL, nmosHV_maxW, nmosHV_maxL)
    pub const HV_NMOS_W_MIN_NM: i64 = 300;
    pub const HV_NMOS_L_MIN_NM: i64 = 450;

    // sg13_hv_pmos (pmosHV_minW, pmosHV_minL)
    pub const HV_PMOS_W_MIN_NM: i64 = 300;
    pub const HV_PMOS_L_MIN_NM: i64 = 400;

    // every MOS PCell (nmosHV_maxW, nmosHV_maxL, nmosHV_maxNG)
    pub const MOS_W_MAX_NM: i64 = 10_000;
    pub const MOS_L_MAX_NM: i64 = 10_000;
    pub const MOS_FINGERS_MAX: u32 = 100;

    // cap_cmim (cmim_minLW, cmim_maxLW, cmim_maxC, cmim_caspec in F/m2, cmim_cpspec in F/m)
    pub const CMIM_SIDE_MIN_NM: i64 = 1_140;
    pub const CMIM_SIDE_MAX_NM: i64 = 1_000_000;
    pub const CMIM_C_MAX_F: f64 = 8e-12;
    pub const CMIM_AREA_F_PER_M2: f64 = 1.5e-3;
    pub const CMIM_PERIMETER_F_PER_M: f64 = 40e-12;

    // rppd (rppd_minW, rppd_minL, rppd_maxW, rppd_maxL, rppd_maxB, rppd_minPS, rppd_maxPS)
    pub const RPPD_W_MIN_NM: i64 = 500;
    pub const RPPD_L_MIN_NM: i64 = 500;
    pub const RPPD_W_MAX_NM: i64 = 1_000_000;
    pub const RPPD_L_MAX_NM: i64 = 1_000_000;
    pub const RPPD_BENDS_MAX: u32 = 100;
    pub const RPPD_SPACE_MIN_NM: i64 = 180;
    pub const RPPD_SPACE_MAX_NM: i64 = 9_990;

    // rppd sheet and head resistance (rppdG2_rspec in ohm per square, rppd_rzspec in ohm m)
    pub const RPPD_SHEET_OHM: f64 = 260.0;
    pub const RPPD_HEAD_OHM_M: f64 = 35e-6;
}

/// A size that no PCell of the kit can draw.
#[derive(Debug, Clone, PartialEq)]
pub struct IllegalSize {
    pub device: &'static str,
    pub parameter: &'static str,
    pub reason: String,
}

impl fmt::Display for IllegalSize {
    fn fmt(&self, out: &mut fmt::Formatter) -> fmt::Result {
        write!(out, "{}: {} {}", self.device, self.parameter, self.reason)
    }
}

impl std::error::Error for IllegalSize {}

fn illegal(device: &'static str, parameter: &'static str, reason: String) -> IllegalSize {
    IllegalSize { device, parameter, reason }
}

/// Parse a length such as `1u`, `0.45u`, `450n` or `1e-6` into nanometres on the 5 nm grid.
pub fn parse_length(device: &'static str, parameter: &'static str, text: &str) -> Result<i64, IllegalSize> {
    let metres = parse_number(text).ok_or_else(|| illegal(device, parameter, format!("'{text}' is no length")))?;
    let nanometres = metres * 1e9;
    if !nanometres.is_finite() || nanometres <= 0.0 {
        return Err(illegal(device, parameter, format!("'{text}' must be a positive length")));
    }
    let rounded = nanometres.round();
    if (nanometres - rounded).abs() > 1e-6 || rounded as i64 % GRID_NM != 0 {
        return Err(illegal(device, parameter, format!("'{text}' is off the {GRID_NM} nm grid")));
    }
    Ok(rounded as i64)
}

/// Parse a SPICE number with an optional scale suffix.
pub fn parse_number(text: &str) -> Option<f64> {
    let text = text.trim().to_ascii_lowercase();
    let split = text.find(|c: char| c.is_ascii_alphabetic() && c != 'e').unwrap_or(text.len());
    let (number, suffix) = text.split_at(split);
    let scale = match suffix {
        "" => 1.0,
        "t" => 1e12,
        "g" => 1e9,
        "meg" => 1e6,
        "k" => 1e3,
        "m" => 1e-3,
        "u" => 1e-6,
        "n" => 1e-9,
        "p" => 1e-12,
        "f" => 1e-15,
        _ => return None,
    };
    let value: f64 = number.parse().ok()?;
    value.is_finite().then_some(value * scale)
}

fn micron(nanometres: i64) -> String {
    let text = format!("{:.3}", nanometres as f64 / 1000.0);
    format!("{}u", text.trim_end_matches('0').trim_end_matches('.'))
}

fn within(device: &'static str, parameter: &'static str, value: i64, low: i64, high: i64) -> Result<i64, IllegalSize> {
    if value % GRID_NM != 0 {
        return Err(illegal(device, parameter, format!("{} is off the {GRID_NM} nm grid", micron(value))));
    }
    if value < low || value > high {
        return Err(illegal(device, parameter, format!("{} lies outside {} to {}", micron(value), micron(low), micron(high))));
    }
    Ok(value)
}

/// npn13G2 with Nx emitters of the kit's fixed size.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub struct Npn13G2 {
    nx: u32,
}

impl Npn13G2 {
    pub fn new(nx: u32) -> Result<Self, IllegalSize> {
        if !(limits::NPN13G2_NX_MIN..=limits::NPN13G2_NX_MAX).contains(&nx) {
            return Err(illegal("npn13G2", "Nx", format!("{nx} lies outside {} to {}", limits::NPN13G2_NX_MIN, limits::NPN13G2_NX_MAX)));
        }
        Ok(Self { nx })
    }

    pub fn nx(&self) -> u32 {
        self.nx
    }
}

/// The four MOS flavours of the kit.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum MosKind {
    LvNmos,
    LvPmos,
    HvNmos,
    HvPmos,
}

impl MosKind {
    pub fn model(self) -> &'static str {
        match self {
            MosKind::LvNmos => "sg13_lv_nmos",
            MosKind::LvPmos => "sg13_lv_pmos",
            MosKind::HvNmos => "sg13_hv_nmos",
            MosKind::HvPmos => "sg13_hv_pmos",
        }
    }

    pub fn pcell(self) -> &'static str {
        match self {
            MosKind::LvNmos => "nmos",
            MosKind::LvPmos => "pmos",
            MosKind::HvNmos => "nmosHV",
            MosKind::HvPmos => "pmosHV",
        }
    }

    fn minimums(self) -> (i64, i64) {
        match self {
            MosKind::LvNmos | MosKind::LvPmos => (limits::LV_W_MIN_NM, limits::LV_L_MIN_NM),
            MosKind::HvNmos => (limits::HV_NMOS_W_MIN_NM, limits::HV_NMOS_L_MIN_NM),
            MosKind::HvPmos => (limits::HV_PMOS_W_MIN_NM, limits::HV_PMOS_L_MIN_NM),
        }
    }
}

/// A MOSFET: total width, length and number of gate fingers.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub struct Mos {
    kind: MosKind,
    width_nm: i64,
    length_nm: i64,
    fingers: u32,
}

impl Mos {
    pub fn new(kind: MosKind, width_nm: i64, length_nm: i64, fingers: u32) -> Result<Self, IllegalSize> {
        let name = kind.model();
        let (width_min, length_min) = kind.minimums();
        if fingers == 0 || fingers > limits::MOS_FINGERS_MAX {
            return Err(illegal(name, "ng", format!("{fingers} lies outside 1 to {}", limits::MOS_FINGERS_MAX)));
        }
        within(name, "l", length_nm, length_min, limits::MOS_L_MAX_NM)?;
        if width_nm % (fingers as i64 * GRID_NM) != 0 {
            return Err(illegal(name, "w", format!("{} does not split into {fingers} fingers on the grid", micron(width_nm))));
        }
        let finger = width_nm / fingers as i64;
        within(name, "w", finger, width_min, limits::MOS_W_MAX_NM)
            .map_err(|error| illegal(name, "w", format!("per finger: {}", error.reason)))?;

        // Fingers under 0.3 um must sit on a 10 nm step, because the PCell draws no contacts otherwise.
        if finger < 300 && finger % 10 != 0 {
            return Err(illegal(name, "w", format!("per finger {} is under 0.3u and no multiple of 10 nm", micron(finger))));
        }
        Ok(Self { kind, width_nm, length_nm, fingers })
    }

    pub fn lv_nmos(width_nm: i64, length_nm: i64, fingers: u32) -> Result<Self, IllegalSize> {
        Self::new(MosKind::LvNmos, width_nm, length_nm, fingers)
    }

    pub fn lv_pmos(width_nm: i64, length_nm: i64, fingers: u32) -> Result<Self, IllegalSize> {
        Self::new(MosKind::LvPmos, width_nm, length_nm, fingers)
    }

    pub fn hv_nmos(width_nm: i64, length_nm: i64, fingers: u32) -> Result<Self, IllegalSize> {
        Self::new(MosKind::HvNmos, width_nm, length_nm, fingers)
    }

    pub fn hv_pmos(width_nm: i64, length_nm: i64, fingers: u32) -> Result<Self, IllegalSize> {
        Self::new(MosKind::HvPmos, width_nm, length_nm, fingers)
    }

    pub fn kind(&self) -> MosKind {
        self.kind
    }
    pub fn width_nm(&self) -> i64 {
        self.width_nm
    }
    pub fn length_nm(&self) -> i64 {
        self.length_nm
    }
    pub fn fingers(&self) -> u32 {
        self.fingers
    }
}

/// The named kinds that the brief uses, each a MOS of one flavour.
pub type LvNmos = Mos;
pub type LvPmos = Mos;
pub type HvNmos = Mos;
pub type HvPmos = Mos;

/// cap_cmim of one unit, width by length.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub struct Cmim {
    width_nm: i64,
    length_nm: i64,
}

impl Cmim {
    pub fn new(width_nm: i64, length_nm: i64) -> Result<Self, IllegalSize> {
        within("cap_cmim", "w", width_nm, limits::CMIM_SIDE_MIN_NM, limits::CMIM_SIDE_MAX_NM)?;
        within("cap_cmim", "l", length_nm, limits::CMIM_SIDE_MIN_NM, limits::CMIM_SIDE_MAX_NM)?;
        let unit = Self { width_nm, length_nm };
        if unit.capacitance() > limits::CMIM_C_MAX_F {
            return Err(illegal("cap_cmim", "w", format!("{:.3} pF is over the 8 pF of one unit", unit.capacitance() * 1e12)));
        }
        Ok(unit)
    }

    pub fn width_nm(&self) -> i64 {
        self.width_nm
    }
    pub fn length_nm(&self) -> i64 {
        self.length_nm
    }

    /// Area and fringe capacitance of the kit's nominal model, in farads.
    pub fn capacitance(&self) -> f64 {
        let (width, length) = (self.width_nm as f64 * 1e-9, self.length_nm as f64 * 1e-9);
        limits::CMIM_AREA_F_PER_M2 * width * length + limits::CMIM_PERIMETER_F_PER_M * 2.0 * (width + length)
    }
}

/// rppd poly resistor of width w, body length l, b bends at poly space ps.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub struct Rppd {
    width_nm: i64,
    length_nm: i64,
    bends: u32,
    space_nm: i64,
}

impl Rppd {
    pub fn new(width_nm: i64, length_nm: i64) -> Result<Self, IllegalSize> {
        Self::bent(width_nm, length_nm, 0, limits::RPPD_SPACE_MIN_NM)
    }

    pub fn bent(width_nm: i64, length_nm: i64, bends: u32, space_nm: i64) -> Result<Self, IllegalSize> {
        within("rppd", "w", width_nm, limits::RPPD_W_MIN_NM, limits::RPPD_W_MAX_NM)?;
        within("rppd", "l", length_nm, limits::RPPD_L_MIN_NM, limits::RPPD_L_MAX_NM)?;
        within("rppd", "ps", space_nm, limits::RPPD_SPACE_MIN_NM, limits::RPPD_SPACE_MAX_NM)?;
        if bends > limits::RPPD_BENDS_MAX {
            return Err(illegal("rppd", "b", format!("{bends} is over {}", limits::RPPD_BENDS_MAX)));
        }

        // The PCell draws a broken body for an even, non-zero bend count at 0.4 um of space or more.
        if bends > 0 && bends % 2 == 0 && space_nm >= 400 {
            return Err(illegal("rppd", "b", format!("{bends} bends at ps {} is drawn broken by the PCell", micron(space_nm))));
        }
        Ok(Self { width_nm, length_nm, bends, space_nm })
    }

    /// The shortest straight rppd of this width with at least the given resistance at the kit's nominal sheet.
    pub fn for_resistance(width_nm: i64, ohms: f64) -> Result<Self, IllegalSize> {
        if !(ohms.is_finite() && ohms > 0.0) {
            return Err(illegal("rppd", "R", format!("{ohms} is no resistance")));
        }
        let heads = 2.0 * limits::RPPD_HEAD_OHM_M / (width_nm as f64 * 1e-9);
        let squares = (ohms - heads) / limits::RPPD_SHEET_OHM;
        let length = (squares * width_nm as f64 / GRID_NM as f64).round() as i64 * GRID_NM;
        Self::new(width_nm, length.max(GRID_NM))
    }

    pub fn width_nm(&self) -> i64 {
        self.width_nm
    }
    pub fn length_nm(&self) -> i64 {
        self.length_nm
    }
    pub fn bends(&self) -> u32 {
        self.bends
    }
    pub fn space_nm(&self) -> i64 {
        self.space_nm
    }

    /// Nominal resistance of a straight body and its two heads, in ohms.
    pub fn resistance(&self) -> f64 {
        let width = self.width_nm as f64 * 1e-9;
        let squares = self.length_nm as f64 / self.width_nm as f64;
        limits::RPPD_SHEET_OHM * squares + 2.0 * limits::RPPD_HEAD_OHM_M / width
    }
}

/// One device of a cell, with its SPICE and PCell views.
#[derive(Debug, Clone, Copy, PartialEq)]
pub enum Device {
    Npn(Npn13G2),
    Mos(Mos),
    Cap(Cmim),
    Res(Rppd),
}

impl Device {
    /// Terminal names in the order of the kit's subcircuit.
    pub fn terminals(&self) -> &'static [&'static str] {
        match self {
            Device::Npn(_) => &["c", "b", "e", "bn"],
            Device::Mos(_) => &["d", "g", "s", "b"],
            Device::Cap(_) => &["plus", "minus"],
            Device::Res(_) => &["a", "b", "bn"],
        }
    }

    pub fn model(&self) -> &'static str {
        match self {
            Device::Npn(_) => "npn13G2",
            Device::Mos(mos) => mos.kind().model(),
            Device::Cap(_) => "cap_cmim",
            Device::Res(_) => "rppd",
        }
    }

    pub fn pcell(&self) -> &'static str {
        match self {
            Device::Npn(_) => "npn13G2",
            Device::Mos(mos) => mos.kind().pcell(),
            Device::Cap(_) => "cmim",
            Device::Res(_) => "rppd",
        }
    }

    /// Instance parameters as the kit's models read them.
    pub fn spice_parameters(&self) -> Vec<(&'static str, String)> {
        match self {
            Device::Npn(npn) => vec![
                ("Nx", npn.nx().to_string()),
                ("le", micron(limits::NPN13G2_EMITTER_LENGTH_NM)),
                ("we", micron(limits::NPN13G2_EMITTER_WIDTH_NM)),
            ],
            Device::Mos(mos) => vec![
                ("w", micron(mos.width_nm())),
                ("l", micron(mos.length_nm())),
                ("ng", mos.fingers().to_string()),
            ],
            Device::Cap(cap) => vec![("w", micron(cap.width_nm())), ("l", micron(cap.length_nm()))],
            Device::Res(res) => vec![
                ("w", micron(res.width_nm())),
                ("l", micron(res.length_nm())),
                ("b", res.bends().to_string()),
                ("ps", micron(res.space_nm())),
            ],
        }
    }

    /// PCell parameters as strings, as the SG13_dev library takes them.
    pub fn pcell_parameters(&self) -> Vec<(&'static str, String)> {
        match self {
            Device::Npn(npn) => vec![
                ("Nx", npn.nx().to_string()),
                ("le", micron(limits::NPN13G2_EMITTER_LENGTH_NM)),
                ("we", micron(limits::NPN13G2_EMITTER_WIDTH_NM)),
            ],
            Device::Mos(mos) => vec![
                ("w", micron(mos.width_nm())),
                ("ws", micron(mos.width_nm() / mos.fingers() as i64)),
                ("l", micron(mos.length_nm())),
                ("ng", mos.fingers().to_string()),
            ],
            Device::Cap(cap) => vec![("w", micron(cap.width_nm())), ("l", micron(cap.length_nm()))],
            Device::Res(res) => vec![
                ("w", micron(res.width_nm())),
                ("l", micron(res.length_nm())),
                ("b", res.bends().to_string()),
                ("ps", micron(res.space_nm())),
            ],
        }
    }
}

/// Build a device from a model name and SPICE-style parameters, as a sized design file holds them.
pub fn from_parameters(model: &str, parameters: &[(String, String)]) -> Result<Device, IllegalSize> {
    let find = |device: &'static str, key: &'static str| -> Result<&str, IllegalSize> {
        parameters
            .iter()
            .find(|(name, _)| name.eq_ignore_ascii_case(key))
            .map(|(_, value)| value.as_str())
            .ok_or_else(|| illegal(device, key, "is missing".to_string()))
    };
    let count = |device: &'static str, key: &'static str| -> Result<u32, IllegalSize> {
        let text = find(device, key)?;
        text.trim().parse::<u32>().map_err(|_| illegal(device, key, format!("'{text}' is no whole number")))
    };
    match model {
        "npn13G2" => Ok(Device::Npn(Npn13G2::new(count("npn13G2", "Nx")?)?)),
        "rppd" => {
            let bends = count("rppd", "b")?;
            let space = match find("rppd", "ps") {
                Ok(text) => parse_length("rppd", "ps", text)?,
                Err(_) => limits::RPPD_SPACE_MIN_NM,
            };
            Ok(Device::Res(Rppd::bent(
                parse_length("rppd", "w", find("rppd", "w")?)?,
                parse_length("rppd", "l", find("rppd", "l")?)?,
                bends,
                space,
            )?))
        }
        "cap_cmim" => Ok(Device::Cap(Cmim::new(
            parse_length("cap_cmim", "w", find("cap_cmim", "w")?)?,
            parse_length("cap_cmim", "l", find("cap_cmim", "l")?)?,
        )?)),
        other => {
            let kind = [MosKind::LvNmos, MosKind::LvPmos, MosKind::HvNmos, MosKind::HvPmos]
                .into_iter()
                .find(|kind| kind.model() == other)
                .ok_or_else(|| illegal("device", "model", format!("'{other}' is no device of this kit")))?;
            let name = kind.model();
            Ok(Device::Mos(Mos::new(
                kind,
                parse_length(name, "w", find(name, "w")?)?,
                parse_length(name, "l", find(name, "l")?)?,
                count(name, "ng")?,
            )?))
        }
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn fails_naming(result: Result<impl fmt::Debug, IllegalSize>, device: &str, parameter: &str) {
        let error = result.expect_err("an illegal size was accepted");
        assert_eq!(error.device, device, "{error}");
        assert_eq!(error.parameter, parameter, "{error}");
        assert!(error.to_string().contains(device) && error.to_string().contains(parameter));
    }

    #[test]
    fn npn_multiplier_bounds() {
        assert!(Npn13G2::new(1).is_ok());
        assert!(Npn13G2::new(10).is_ok());
        fails_naming(Npn13G2::new(0), "npn13G2", "Nx");
        fails_naming(Npn13G2::new(11), "npn13G2", "Nx");
    }

    #[test]
    fn hv_nmos_bounds() {
        assert!(Mos::hv_nmos(300, 450, 1).is_ok());
        fails_naming(Mos::hv_nmos(300, 445, 1), "sg13_hv_nmos", "l");
        fails_naming(Mos::hv_nmos(295, 450, 1), "sg13_hv_nmos", "w");
        assert!(Mos::hv_nmos(10_000, 10_000, 1).is_ok());
        fails_naming(Mos::hv_nmos(10_005, 450, 1), "sg13_hv_nmos", "w");
        fails_naming(Mos::hv_nmos(1_000, 10_005, 1), "sg13_hv_nmos", "l");
        assert!(Mos::hv_nmos(600, 450, 2).is_ok());
        fails_naming(Mos::hv_nmos(590, 450, 2), "sg13_hv_nmos", "w");
        fails_naming(Mos::hv_nmos(600, 450, 0), "sg13_hv_nmos", "ng");
        fails_naming(Mos::hv_nmos(30_000, 450, 101), "sg13_hv_nmos", "ng");
    }

    #[test]
    fn hv_pmos_and_lv_bounds() {
        assert!(Mos::hv_pmos(300, 400, 1).is_ok());
        fails_naming(Mos::hv_pmos(300, 395, 1), "sg13_hv_pmos", "l");
        assert!(Mos::lv_nmos(150, 130, 1).is_ok());
        fails_naming(Mos::lv_nmos(145, 130, 1), "sg13_lv_nmos", "w");
        fails_naming(Mos::lv_pmos(150, 125, 1), "sg13_lv_pmos", "l");
    }

    #[test]
    fn thin_finger_needs_ten_nm_step() {
        assert!(Mos::lv_nmos(160, 130, 1).is_ok());
        fails_naming(Mos::lv_nmos(155, 130, 1), "sg13_lv_nmos", "w");
        assert!(Mos::lv_nmos(305, 130, 1).is_ok());
    }

    #[test]
    fn off_grid_fails() {
        fails_naming(Mos::hv_nmos(1_002, 450, 1), "sg13_hv_nmos", "w");
        fails_naming(parse_length("rppd", "l", "1.0021u"), "rppd", "l");
    }

    #[test]
    fn cmim_bounds() {
        assert!(Cmim::new(1_140, 1_140).is_ok());
        fails_naming(Cmim::new(1_135, 1_140), "cap_cmim", "w");
        fails_naming(Cmim::new(1_140, 1_135), "cap_cmim", "l");

        // A square of 72.96 um holds just under 8 pF with its fringe, and 73.0 um just over.
        assert!(Cmim::new(72_960, 72_960).is_ok());
        fails_naming(Cmim::new(73_000, 73_000), "cap_cmim", "w");
    }

    #[test]
    fn rppd_bounds() {
        assert!(Rppd::new(500, 500).is_ok());
        fails_naming(Rppd::new(495, 500), "rppd", "w");
        fails_naming(Rppd::new(500, 495), "rppd", "l");
        fails_naming(Rppd::bent(500, 500, 1, 175), "rppd", "ps");
        fails_naming(Rppd::bent(500, 500, 101, 180), "rppd", "b");
        assert!(Rppd::bent(500, 500, 2, 395).is_ok());
        fails_naming(Rppd::bent(500, 500, 2, 400), "rppd", "b");
        assert!(Rppd::bent(500, 500, 3, 400).is_ok());
    }

    #[test]
    fn rppd_for_resistance() {
        let load = Rppd::for_resistance(1_000, 2_000.0).unwrap();
        assert!((load.resistance() - 2_000.0).abs() < 2.0, "{}", load.resistance());
        fails_naming(Rppd::for_resistance(1_000, f64::NAN), "rppd", "R");
        fails_naming(Rppd::for_resistance(1_000, 100.0), "rppd", "l");
    }

    #[test]
    fn garbled_size_fails() {
        let garbled = vec![("w".to_string(), "4uu".to_string()), ("l".to_string(), "1u".to_string()), ("ng".to_string(), "2".to_string())];
        fails_naming(from_parameters("sg13_hv_nmos", &garbled), "sg13_hv_nmos", "w");
        let missing = vec![("w".to_string(), "4u".to_string()), ("ng".to_string(), "2".to_string())];
        fails_naming(from_parameters("sg13_hv_nmos", &missing), "sg13_hv_nmos", "l");
        fails_naming(from_parameters("npn13G2", &[("Nx".to_string(), "one".to_string())]), "npn13G2", "Nx");
        fails_naming(from_parameters("nokit_nmos", &[]), "device", "model");
    }

    #[test]
    fn parameters_round_trip() {
        let tail = Device::Mos(Mos::hv_nmos(4_000, 1_000, 2).unwrap());
        let parameters: Vec<(String, String)> =
            tail.spice_parameters().into_iter().map(|(key, value)| (key.to_string(), value)).collect();
        assert_eq!(from_parameters("sg13_hv_nmos", &parameters).unwrap(), tail);
        assert_eq!(parameters[0].1, "4u");
    }

    #[test]
    fn limits_match_the_kit() {
        // Read the PCell library's technology parameters from the installed kit.
        let root = std::env::var("PDK_ROOT").expect("PDK_ROOT must name the kit's folder");
        let path = format!("{root}/ihp-sg13g2/libs.tech/klayout/python/sg13g2_pycell_lib/sg13g2_tech.json");
        let text = std::fs::read_to_string(&path).unwrap_or_else(|error| panic!("{path}: {error}"));
        let value = |key: &str| -> f64 {
            let at = text.find(&format!("\"{key}\"")).unwrap_or_else(|| panic!("{key} is not in {path}"));
            let rest = &text[at + key.len() + 2..];
            let rest = rest[rest.find(':').unwrap() + 1..].trim_start();
            let end = rest.find([',', '}', '\n']).unwrap();
            let word = rest[..end].trim().trim_matches('"');
            parse_number(word).unwrap_or_else(|| panic!("{key} = {word} is no number"))
        };
        let nm = |key: &str| (value(key) * 1e9).round() as i64;
        println!("comparing device limits with {path}");
        assert_eq!(value("grid"), GRID_NM as f64 / 1000.0);
        assert_eq!(value("npn13G2_minNX") as u32, limits::NPN13G2_NX_MIN);
        assert_eq!(value("npn13G2_maxNX") as u32, limits::NPN13G2_NX_MAX);
        assert_eq!(nm("nmos_minW"), limits::LV_W_MIN_NM);
        assert_eq!(nm("nmos_minL"), limits::LV_L_MIN_NM);
        assert_eq!(nm("pmos_minW"), limits::LV_W_MIN_NM);
        assert_eq!(nm("pmos_minL"), limits::LV_L_MIN_NM);
        assert_eq!(nm("nmosHV_minW"), limits::HV_NMOS_W_MIN_NM);
        assert_eq!(nm("nmosHV_minL"), limits::HV_NMOS_L_MIN_NM);
        assert_eq!(nm("pmosHV_minW"), limits::HV_PMOS_W_MIN_NM);
        assert_eq!(nm("pmosHV_minL"), limits::HV_PMOS_L_MIN_NM);
        assert_eq!(nm("nmosHV_maxW"), limits::MOS_W_MAX_NM);
        assert_eq!(nm("nmosHV_maxL"), limits::MOS_L_MAX_NM);
        assert_eq!(value("nmosHV_maxNG") as u32, limits::MOS_FINGERS_MAX);
        assert_eq!(nm("cmim_minLW"), limits::CMIM_SIDE_MIN_NM);
        assert_eq!(nm("cmim_maxLW"), limits::CMIM_SIDE_MAX_NM);
        assert_eq!(value("cmim_maxC"), limits::CMIM_C_MAX_F);
        assert_eq!(value("cmim_caspec"), limits::CMIM_AREA_F_PER_M2);
        assert_eq!(nm("rppd_minW"), limits::RPPD_W_MIN_NM);
        assert_eq!(nm("rppd_minL"), limits::RPPD_L_MIN_NM);
        assert_eq!(nm("rppd_maxW"), limits::RPPD_W_MAX_NM);
        assert_eq!(nm("rppd_minPS"), limits::RPPD_SPACE_MIN_NM);
        assert_eq!(nm("rppd_maxPS"), limits::RPPD_SPACE_MAX_NM);
        assert_eq!(value("rppd_maxB") as u32, limits::RPPD_BENDS_MAX);
        assert_eq!(value("rppdG2_rspec"), limits::RPPD_SHEET_OHM);
        assert_eq!(value("rppd_rzspec"), limits::RPPD_HEAD_OHM_M);
    }
}
