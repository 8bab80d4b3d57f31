// PCell views drawn by KLayout

use super::geometry::Rect;
use super::rules::Layer;
use crate::devices::Device;
use anyhow::{anyhow, bail, Context, Result};
use serde::Deserialize;
use std::collections::BTreeMap;
use std::ffi::OsStr;
use std::io::Read;
use std::path::{Path, PathBuf};
use std::process::{Command, Stdio};
use std::time::Instant;

const SCRIPT: &str = include_str!("../../klayout/pcells.py");

/// One terminal shape of a drawn device, in the device's own coordinates.
#[derive(Debug, Clone, PartialEq)]
pub struct Terminal {
    pub name: String,
    pub layer: Layer,
    pub rect: Rect,
}

/// What the layout needs of a drawn device: its outline, terminals and GDS.
#[derive(Debug, Clone, PartialEq)]
pub struct DeviceView {
    pub name: String,
    pub pcell: String,
    pub gds: PathBuf,
    pub bbox: Rect,
    pub terminals: Vec<Terminal>,
}

impl DeviceView {
    /// Every shape of one terminal, in the order KLayout reported them.
    pub fn shapes(&self, terminal: &str) -> Vec<&Terminal> {
        self.terminals.iter().filter(|shape| shape.name == terminal).collect()
    }

    /// The box around every shape of one terminal.
    pub fn span(&self, terminal: &str) -> Result<Rect> {
        self.shapes(terminal)
            .into_iter()
            .map(|shape| shape.rect)
            .reduce(|a, b| a.union(&b))
            .ok_or_else(|| anyhow!("{} ({}) has no terminal {terminal}", self.name, self.pcell))
    }
}

/// The views by device name.
pub type Views = BTreeMap<String, DeviceView>;

/// A GDS cell name for one sized device, such as nmosHV_w4_ws2_l1_ng2.
pub fn device_name(device: &Device) -> String {
    let mut name = device.pcell().to_string();
    for (key, value) in device.pcell_parameters() {
        let value = value.trim_end_matches('u').replace('.', "p");
        name.push_str(&format!("_{key}{value}"));
    }
    name
}

/// The folder of the kit's KLayout technology, from $PDK_ROOT.
pub fn kit_klayout() -> Result<PathBuf> {
    kit_folder(std::env::var_os("PDK_ROOT").as_deref())
}

fn kit_folder(root: Option<&OsStr>) -> Result<PathBuf> {
    let root = Path::new(root.ok_or_else(|| anyhow!("PDK_ROOT is not set; it must name the folder that holds ihp-sg13g2"))?);
    let folder = root.join("ihp-sg13g2/libs.tech/klayout");
    if !folder.join("python/sg13g2_pycell_lib").is_dir() {
        bail!("PDK_ROOT={} holds no SG13_dev PCell library under {}", root.display(), folder.display());
    }
    Ok(folder)
}

fn request(devices: &BTreeMap<String, Device>) -> String {
    let mut text = String::from("# Devices for klayout/pcells.py\n");
    for (name, device) in devices {
        let parameters = device.pcell_parameters().iter().map(|(key, value)| format!("{key} = \"{value}\"")).collect::<Vec<_>>().join(", ");
        text.push_str(&format!("\n[[device]]\nname = \"{name}\"\npcell = \"{}\"\nparameters = {{ {parameters} }}\n", device.pcell()));
    }
    text
}

/// Draw every device with KLayout into `folder` and read back the views.
pub fn draw(kit: &Path, folder: &Path, devices: &BTreeMap<String, Device>) -> Result<Views> {
    let script = folder.join("pcells.py");
    let request_path = folder.join("request.toml");
    std::fs::write(&script, SCRIPT).with_context(|| format!("{}: cannot be written", script.display()))?;
    std::fs::write(&request_path, request(devices)).with_context(|| format!("{}: cannot be written", request_path.display()))?;

    // Give the kit's PCell library a temporary folder of its own, because it writes preprocessed modules under fixed names there and two klayout runs at once would race
    let scratch = folder.join("tmp");
    std::fs::create_dir_all(&scratch).with_context(|| format!("{}: cannot be made", scratch.display()))?;

    // Run klayout, passing its progress through and keeping its errors
    let started = Instant::now();
    let mut child = Command::new("klayout")
        .arg("-zz")
        .arg("-r")
        .arg(&script)
        .arg("-rd")
        .arg(format!("request={}", request_path.display()))
        .arg("-rd")
        .arg(format!("out={}", folder.display()))
        .env("KLAYOUT_PATH", kit)
        .env("TMPDIR", &scratch)
        .stdout(Stdio::inherit())
        .stderr(Stdio::piped())
        .spawn()
        .map_err(|error| anyhow!("klayout could not be started ({error}); it must be on PATH"))?;
    let mut errors = String::new();
    if let Some(mut stream) = child.stderr.take() {
        stream.read_to_string(&mut errors).context("reading klayout's errors")?;
    }
    let status = child.wait().context("waiting for klayout")?;
    if !status.success() {
        bail!("klayout failed ({status}) while drawing the PCells:\n{}", errors.trim_end());
    }
    println!("layout: klayout drew {} devices in {:.1} s", devices.len(), started.elapsed().as_secs_f64());

    let views = load(folder).context("klayout wrote no views")?;
    for name in devices.keys() {
        if !views.contains_key(name) {
            bail!("{}: no view of {name}", folder.join("pcells.toml").display());
        }
    }
    Ok(views)
}

/// Read the views that a drawing run left in `folder`.
pub fn load(folder: &Path) -> Result<Views> {
    let result = folder.join("pcells.toml");
    let text = std::fs::read_to_string(&result).with_context(|| format!("{}: cannot be read", result.display()))?;
    parse(&text, folder).with_context(|| format!("{}", result.display()))
}

#[derive(Deserialize)]
struct Drawn {
    #[serde(default)]
    device: Vec<DrawnDevice>,
}

#[derive(Deserialize)]
struct DrawnDevice {
    name: String,
    pcell: String,
    gds: String,
    bbox: [i64; 4],
    #[serde(default)]
    terminal: Vec<DrawnTerminal>,
}

#[derive(Deserialize)]
struct DrawnTerminal {
    name: String,
    layer: [i16; 2],
    rect: [i64; 4],
}

/// Read pcells.toml; GDS names are taken relative to `folder`.
pub fn parse(text: &str, folder: &Path) -> Result<Views> {
    let drawn: Drawn = toml::from_str(text).map_err(|error| anyhow!("{}", error.to_string().trim()))?;
    let mut views = Views::new();
    for device in drawn.device {
        let bbox = Rect::from_corners(device.bbox).with_context(|| format!("{}: bbox", device.name))?;
        let mut terminals = Vec::new();
        for terminal in device.terminal {
            let rect = Rect::from_corners(terminal.rect).with_context(|| format!("{}: terminal {}", device.name, terminal.name))?;
            let layer = Layer { number: terminal.layer[0], datatype: terminal.layer[1] };
            terminals.push(Terminal { name: terminal.name, layer, rect });
        }
        if terminals.is_empty() {
            bail!("{}: no terminals", device.name);
        }
        let view = DeviceView { name: device.name.clone(), pcell: device.pcell, gds: folder.join(device.gds), bbox, terminals };
        views.insert(device.name, view);
    }
    Ok(views)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::devices::{Mos, Npn13G2, Rppd};

    #[test]
    fn names_follow_the_size() {
        assert_eq!(device_name(&Device::Npn(Npn13G2::new(1).unwrap())), "npn13G2_Nx1_le0p9_we0p07");
        assert_eq!(device_name(&Device::Mos(Mos::hv_nmos(4_000, 1_000, 2).unwrap())), "nmosHV_w4_ws2_l1_ng2");
        assert_eq!(device_name(&Device::Res(Rppd::new(1_000, 7_425).unwrap())), "rppd_w1_l7p425_b0_ps0p18");
    }

    #[test]
    fn request_lists_each_device() {
        let mut devices = BTreeMap::new();
        let tail = Device::Mos(Mos::hv_nmos(4_000, 1_000, 2).unwrap());
        devices.insert(device_name(&tail), tail);
        let text = request(&devices);
        assert!(text.contains("pcell = \"nmosHV\""));
        assert!(text.contains("w = \"4u\", ws = \"2u\", l = \"1u\", ng = \"2\""));
        let table: toml::Table = text.parse().unwrap();
        assert_eq!(table["device"].as_array().unwrap().len(), 1);
    }

    #[test]
    fn views_are_read() {
        let text = r#"
[[device]]
name = "rppd_w1"
pcell = "rppd"
gds = "rppd_w1.gds"
bbox = [-200, -610, 1200, 8035]

[[device.terminal]]
name = "a"
layer = [8, 0]
rect = [20, -430, 980, -130]

[[device.terminal]]
name = "b"
layer = [8, 0]
rect = [20, 7555, 980, 7855]
"#;
        let views = parse(text, Path::new("/tmp/pcells")).unwrap();
        let view = &views["rppd_w1"];
        assert_eq!(view.gds, Path::new("/tmp/pcells/rppd_w1.gds"));
        assert_eq!(view.span("a").unwrap(), Rect::new(20, -430, 980, -130).unwrap());
        assert_eq!(view.span("a").unwrap().union(&view.span("b").unwrap()).height(), 8_285);
        assert!(view.span("g").is_err());
    }

    #[test]
    fn missing_kit_is_named() {
        let error = kit_folder(None).unwrap_err().to_string();
        assert!(error.contains("PDK_ROOT is not set"), "{error}");
        let error = kit_folder(Some(OsStr::new("/nonexistent/pdk"))).unwrap_err().to_string();
        assert!(error.contains("/nonexistent/pdk") && error.contains("SG13_dev"), "{error}");
    }

    #[test]
    fn failed_klayout_run_is_named() {
        // A kit folder without the PCell library makes klayout stop, or klayout is missing altogether.
        let folder = std::env::temp_dir().join(format!("levsize-pcells-{}", std::process::id()));
        std::fs::create_dir_all(&folder).unwrap();
        let mut devices = BTreeMap::new();
        let tail = Device::Mos(Mos::hv_nmos(4_000, 1_000, 2).unwrap());
        devices.insert(device_name(&tail), tail);
        let error = draw(Path::new("/nonexistent/klayout"), &folder, &devices).unwrap_err().to_string();
        std::fs::remove_dir_all(&folder).unwrap();
        println!("klayout stopped with: {error}");
        assert!(error.contains("SG13_dev is not loaded") || error.contains("klayout could not be started"), "{error}");
    }

    #[test]
    fn off_grid_view_fails() {
        let text = "[[device]]\nname = \"x\"\npcell = \"rppd\"\ngds = \"x.gds\"\nbbox = [0, 0, 1001, 1000]\n";
        let error = parse(text, Path::new(".")).unwrap_err();
        assert!(format!("{error:#}").contains("off the 5 nm grid"), "{error:#}");
    }
}
