// Device parts shared by the floorplans

use super::pcells::{device_name, DeviceView, Views};
use super::geometry::Rect;
use crate::circuit::Instance;
use crate::devices::{Device, MosKind};
use anyhow::{anyhow, bail, Result};

pub(super) fn kind(instance: &Instance) -> Option<MosKind> {
    match instance.device {
        Device::Mos(mos) => Some(mos.kind()),
        _ => None,
    }
}

pub(super) fn other_end<'a>(resistor: &'a Instance, net: &str) -> Option<&'a str> {
    match (resistor.nets[0].as_str(), resistor.nets[1].as_str()) {
        (a, b) if a == net => Some(b),
        (a, b) if b == net => Some(a),
        _ => None,
    }
}

pub(super) fn view<'a>(views: &'a Views, instance: &Instance) -> Result<&'a DeviceView> {
    let name = device_name(&instance.device);
    views.get(&name).ok_or_else(|| anyhow!("{}: no PCell view {name}", instance.name))
}

pub(super) fn matched<'a>(views: &'a Views, left: &Instance, right: &Instance) -> Result<&'a DeviceView> {
    if device_name(&left.device) != device_name(&right.device) {
        bail!("{} and {} differ in size, so one can't mirror the other", left.name, right.name);
    }
    view(views, left)
}

/// Lower and upper head of a resistor whose heads sit at opposite ends.
pub(super) fn heads(resistor: &DeviceView) -> Result<(Rect, Rect)> {
    let (low, high) = (resistor.span("a")?, resistor.span("b")?);
    if high.y0 <= low.y1 {
        bail!("{}: the heads must sit at opposite ends, so give it an even number of bends", resistor.name);
    }
    Ok((low, high))
}
