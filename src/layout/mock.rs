// PCell views for tests

use super::geometry::{Nm, Rect};
use super::pcells::{device_name, DeviceView, Terminal, Views};
use super::rules::{self, Layer};
use crate::circuit::Cell;
use crate::devices::{Device, MosKind};
use std::path::PathBuf;

fn terminal(name: &str, layer: Layer, rect: [Nm; 4]) -> Terminal {
    Terminal { name: name.into(), layer, rect: Rect::from_corners(rect).unwrap() }
}

/// The view of one device, with the outline and terminals that the kit's PCells draw for it.
pub fn view(device: &Device) -> DeviceView {
    let metal1 = rules::metal(1).unwrap();
    let (pcell, bbox, terminals) = match device {
        Device::Npn(_) => (
            "npn13G2",
            [-3_350, -3_330, 3_350, 3_780],
            vec![
                terminal("c", metal1, [-925, 1_010, 925, 1_250]),
                terminal("b", metal1, [-975, -1_260, 975, -1_020]),
                terminal("e", rules::metal(2).unwrap(), [-745, -785, 745, 770]),
                terminal("ring", rules::ACTIV, [-3_150, -3_130, 3_150, 3_580]),
                terminal("ring_hole", rules::ACTIV, [-2_650, -2_630, 2_650, 3_080]),
            ],
        ),
        Device::Res(resistor) => {
            let length = resistor.length_nm();
            ("rppd", [-200, -610, 1_200, length + 610], vec![terminal("a", metal1, [20, -430, 980, -130]), terminal("b", metal1, [20, length + 130, 980, length + 430])])
        }
        Device::Cap(cap) => {
            let side = cap.width_nm();
            let terminals = vec![
                terminal("plus", rules::TOP_METAL1, [370, 370, side - 370, side - 370]),
                terminal("minus", rules::metal(5).unwrap(), [-600, -600, side + 600, side + 600]),
            ];
            ("cmim", [-600, -600, side + 600, side + 600], terminals)
        }
        Device::Mos(mos) => {
            let fingers = mos.fingers() as Nm;
            let height = mos.width_nm() / fingers;
            let length = mos.length_nm();
            let pitch = length + 380;
            let (side, margin, end) = match mos.kind() {
                MosKind::HvPmos => (620, 620, 690),
                MosKind::HvNmos => (270, 520, 340),
                MosKind::LvPmos => (310, 310, 310),
                MosKind::LvNmos => (0, 180, 70),
            };
            let mut terminals = Vec::new();
            for strip in 0..=fingers {
                terminals.push(terminal(["s", "d"][strip as usize % 2], metal1, [70 + strip * pitch, 0, 230 + strip * pitch, height]));
            }
            for finger in 0..fingers {
                terminals.push(terminal("g", rules::GATPOLY, [340 + finger * pitch, -180, 340 + length + finger * pitch, height + 180]));
            }
            (mos.kind().pcell(), [-side, -margin, 230 + fingers * pitch + end, height + margin], terminals)
        }
    };
    DeviceView { name: device_name(device), pcell: pcell.into(), gds: PathBuf::new(), bbox: Rect::from_corners(bbox).unwrap(), terminals }
}

/// Views of every device of the cells.
pub fn views(cells: &[&Cell]) -> Views {
    cells.iter().flat_map(|cell| &cell.instances).map(|instance| (device_name(&instance.device), view(&instance.device))).collect()
}
