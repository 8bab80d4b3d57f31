// Level shifter floorplan

use super::canvas::Canvas;
use super::geometry::{snap_up, Nm, Rect, Transform};
use super::mos::{self, Placed};
use super::parts::{kind, view};
use super::pcells::{DeviceView, Views};
use super::rules;
use crate::circuit::{Cell, Instance};
use crate::devices::MosKind;
use anyhow::{anyhow, bail, Result};
use std::collections::BTreeMap;

// Spacings and widths
const RAIL: Nm = 1_000;
const TIE: Nm = 700;
const TIE_INSET: Nm = 300;
const TIE_TO_ACTIV: Nm = 800;
const GAP: Nm = 600;
const COLUMN_GAP: Nm = 300;
const WELL_GAP: Nm = 2_400;
const BUS: Nm = 300;
const PAD: Nm = rules::VIA_PAD;
const TRACK_PITCH: Nm = 600;
const TRACK_MIN: Nm = 1_000;

/// One NMOS and the PMOS that shares its drain, drawn one above the other.
#[derive(Debug)]
pub struct Column<'a> {
    pub nmos: &'a Instance,
    pub pmos: &'a Instance,
    pub thick: bool,
}

impl Column<'_> {
    /// A latch column has different gates below and above, so its PMOS is turned over to keep the two gate pads apart.
    pub fn latch(&self) -> bool {
        self.nmos.nets[1] != self.pmos.nets[1]
    }
}

/// Pair every NMOS with the PMOS on its drain, thin-oxide columns first, each group in netlist order.
pub fn columns(cell: &Cell) -> Result<Vec<Column<'_>>> {
    let mut found = Vec::new();
    for nmos in cell.instances.iter().filter(|instance| matches!(kind(instance), Some(MosKind::LvNmos | MosKind::HvNmos))) {
        let partners: Vec<&Instance> =
            cell.instances.iter().filter(|other| matches!(kind(other), Some(MosKind::LvPmos | MosKind::HvPmos)) && other.nets[0] == nmos.nets[0]).collect();
        let [pmos] = partners[..] else { bail!("{} drives {}, which needs exactly one PMOS, not {}", nmos.name, nmos.nets[0], partners.len()) };
        let thick = kind(nmos) == Some(MosKind::HvNmos);
        if thick != (kind(pmos) == Some(MosKind::HvPmos)) {
            bail!("{} and {} share {} but not their oxide", nmos.name, pmos.name, nmos.nets[0]);
        }
        found.push(Column { nmos, pmos, thick });
    }
    let placed = 2 * found.len();
    if placed != cell.instances.len() {
        bail!("{} of the {} devices pair into columns", placed, cell.instances.len());
    }
    found.sort_by_key(|column| column.thick);
    Ok(found)
}

/// The rail of each group, from the sources of its devices.
fn rail_of<'a>(devices: impl Iterator<Item = &'a Instance>) -> Result<String> {
    let mut rails: Vec<&str> = devices.map(|device| device.nets[2].as_str()).collect();
    rails.sort();
    rails.dedup();
    let [rail] = rails[..] else { bail!("the devices of one row and oxide must share one source rail, not {rails:?}") };
    Ok(rail.to_string())
}

/// A terminal that reaches into the channel for its net's track.
#[derive(Debug, Clone)]
struct Stub {
    net: String,
    rect: Rect,
    upward: bool,
}

fn strips(view: &DeviceView, terminal: &str) -> Vec<Rect> {
    view.shapes(terminal).iter().map(|shape| shape.rect).collect()
}

/// Put each net on the lowest track that its span fits beside the nets already there.
fn assign_tracks(spans: &BTreeMap<String, (Nm, Nm)>) -> BTreeMap<String, usize> {
    let mut order: Vec<(&String, &(Nm, Nm))> = spans.iter().collect();
    order.sort_by_key(|(_, (low, _))| *low);
    let mut ends: Vec<Nm> = Vec::new();
    let mut tracks = BTreeMap::new();
    for (net, (low, high)) in order {
        let track = ends.iter().position(|end| *end + rules::METAL_WIDE_SPACE <= *low).unwrap_or(ends.len());
        if track == ends.len() {
            ends.push(*high);
        } else {
            ends[track] = *high;
        }
        tracks.insert(net.clone(), track);
    }
    tracks
}

/// Draw the NMOS in a row over the vss rail with their gate bars up, the PMOS in a row above with their gate bars down,
/// and join them through a channel of Metal2 tracks, one net to a track.
pub fn draw(cell: &Cell, views: &Views) -> Result<Canvas> {
    let columns = columns(cell)?;
    if !columns.iter().any(|column| !column.thick) || !columns.iter().any(|column| column.thick) {
        bail!("a level shifter needs thin- and thick-oxide columns");
    }
    let ground = rail_of(columns.iter().map(|column| column.nmos))?;
    let supply_low = rail_of(columns.iter().filter(|column| !column.thick).map(|column| column.pmos))?;
    let supply = rail_of(columns.iter().filter(|column| column.thick).map(|column| column.pmos))?;
    let mut canvas = Canvas::new(&cell.name);
    let metal1 = rules::metal(1)?;

    // Set out the columns from left to right, with room between the thin and thick wells
    let mut left = 0;
    let mut offsets = Vec::new();
    let mut previous_thick = false;
    for column in &columns {
        let (nmos, pmos) = (view(views, column.nmos)?, view(views, column.pmos)?);
        if column.thick && !previous_thick && !offsets.is_empty() {
            left += WELL_GAP - COLUMN_GAP;
        }
        previous_thick = column.thick;

        // Line the PMOS drain up over the NMOS drain, turning the PMOS over in a latch column
        let n_drain = strips(nmos, "d").first().copied().ok_or_else(|| anyhow!("{}: no drain", nmos.name))?;
        let p_drain = strips(pmos, "d").first().copied().ok_or_else(|| anyhow!("{}: no drain", pmos.name))?;
        let (p_x, p_box) = if column.latch() {
            let x = n_drain.centre_x() + p_drain.centre_x();
            (x, Rect::new(x - pmos.bbox.x1, 0, x - pmos.bbox.x0, 5)?)
        } else {
            (0, Rect::new(pmos.bbox.x0, 0, pmos.bbox.x1, 5)?)
        };
        let low = nmos.bbox.x0.min(p_box.x0);
        let high = nmos.bbox.x1.max(p_box.x1);
        let x = snap_up(left - low);
        offsets.push((x, x + p_x));
        left = x + high + COLUMN_GAP;
    }

    // Hang the NMOS from one bar height, low enough for the tallest to clear the vss rail and its tie
    let deepest = columns.iter().map(|column| view(views, column.nmos).map(|nmos| nmos.bbox.y1)).collect::<Result<Vec<_>>>()?.into_iter().max().unwrap_or(0);
    let n_y = snap_up(RAIL + GAP + deepest);
    let flip = |x: Nm, y: Nm| -> Result<Transform> { Ok(Transform::new(x, y, true)?.turned(2)) };
    let mut lower: Vec<Placed> = Vec::new();
    for (column, (x, _)) in columns.iter().zip(&offsets) {
        let nmos = view(views, column.nmos)?;
        let pad_x = strips(nmos, "s").first().map(|strip| strip.centre_x()).ok_or_else(|| anyhow!("{}: no source", nmos.name))?;
        lower.push(mos::place(&mut canvas, nmos, flip(*x, n_y)?, "d", pad_x)?);
    }
    let n_bar_top = lower.iter().map(|placed| placed.pad.y1).max().unwrap_or(n_y);
    let n_bus = n_bar_top + rules::METAL1_SPACE;

    // Collect the stubs below the channel: gate pads and drains, joined in a bus where a device has several
    let mut stubs: Vec<Stub> = Vec::new();
    for (column, placed) in columns.iter().zip(&lower) {
        stubs.push(Stub { net: column.nmos.nets[1].clone(), rect: placed.pad, upward: true });
        let drain = placed.drains.first().copied().ok_or_else(|| anyhow!("{}: no drain", column.nmos.name))?;
        if placed.drains.len() > 1 {
            mos::bus(&mut canvas, &placed.drains, n_bus, BUS)?;
        }
        stubs.push(Stub { net: column.nmos.nets[0].clone(), rect: drain, upward: true });
        for source in &placed.sources {
            canvas.rect(metal1, Rect::new(source.x0, RAIL / 2, source.x1, source.y1)?);
        }
    }

    // Lay the tracks over the stubs, each net's track long enough for the Metal2 area
    let mut spans: BTreeMap<String, (Nm, Nm)> = BTreeMap::new();
    let mut reach = |net: &str, x: Nm| {
        let span = spans.entry(net.to_string()).or_insert((x, x));
        *span = (span.0.min(x), span.1.max(x));
    };
    for stub in &stubs {
        reach(&stub.net, stub.rect.centre_x());
    }
    for (column, (_, p_x)) in columns.iter().zip(&offsets) {
        let pmos = view(views, column.pmos)?;
        let mirror = if column.latch() { -1 } else { 1 };
        let drain = strips(pmos, "d").first().map(|strip| p_x + mirror * strip.centre_x()).unwrap_or(*p_x);
        let pad = strips(pmos, "s").first().map(|strip| p_x + mirror * strip.centre_x()).unwrap_or(*p_x);
        reach(&column.pmos.nets[0], drain);
        reach(&column.pmos.nets[1], pad);
    }
    let spans: BTreeMap<String, (Nm, Nm)> =
        spans.into_iter().map(|(net, (low, high))| (net, (low - PAD / 2, (high + PAD / 2).max(low - PAD / 2 + TRACK_MIN)))).collect();
    let tracks = assign_tracks(&spans);
    let count = tracks.values().max().map(|last| last + 1).unwrap_or(0) as Nm;
    let first_track = n_bus + BUS + TRACK_PITCH - PAD / 2;
    let track_y = |net: &str| -> Result<Nm> { Ok(first_track + tracks.get(net).copied().ok_or_else(|| anyhow!("{net} has no track"))? as Nm * TRACK_PITCH) };
    let p_bus = first_track + (count - 1) * TRACK_PITCH + TRACK_PITCH - BUS / 2;

    // Stand the PMOS on the channel with their gate bars down, the latch PMOS turned over
    let p_pad_bottom = p_bus + BUS + rules::METAL1_SPACE;
    let mut upper: Vec<Placed> = Vec::new();
    for (column, (_, p_x)) in columns.iter().zip(&offsets) {
        let pmos = view(views, column.pmos)?;
        let pad_x = strips(pmos, "s").first().map(|strip| strip.centre_x()).ok_or_else(|| anyhow!("{}: no source", pmos.name))?;
        let bar_bottom = pmos.span("g")?.y0 - mos::BAR;
        let y = p_pad_bottom - bar_bottom;
        let at = Transform::new(*p_x, y, column.latch())?;
        let placed = mos::place(&mut canvas, pmos, at, "d", pad_x)?;
        stubs.push(Stub { net: column.pmos.nets[1].clone(), rect: placed.pad, upward: false });
        let drain = placed.drains.first().copied().ok_or_else(|| anyhow!("{}: no drain", column.pmos.name))?;
        if placed.drains.len() > 1 {
            mos::bus(&mut canvas, &placed.drains, p_bus, BUS)?;
        }
        stubs.push(Stub { net: column.pmos.nets[0].clone(), rect: drain, upward: false });
        upper.push(placed);
    }

    // Run every stub to its track
    let mut runs: Vec<(&str, Rect)> = Vec::new();
    let mut landings: Vec<(&str, Rect)> = Vec::new();
    for stub in &stubs {
        let y = track_y(&stub.net)?;
        let x = stub.rect.centre_x();
        let rect = if stub.upward { Rect::new(stub.rect.x0, stub.rect.y0, stub.rect.x1, y + PAD / 2)? } else { Rect::new(stub.rect.x0, y - PAD / 2, stub.rect.x1, stub.rect.y1)? };
        canvas.metal(1, rect)?;
        let landing = Rect::centred(x, y, PAD, PAD)?;
        runs.push((&stub.net, rect.union(&landing)));
        landings.push((&stub.net, landing));
    }

    // Merge the landings of one net that lie too close for two vias, and drop one via on each
    // Stubs of one net from above and below often land a finger's offset apart, where two via pads would leave a notch.
    landings.sort_by_key(|(net, landing)| (net.to_string(), landing.x0));
    let mut merged: Vec<(&str, Rect)> = Vec::new();
    for (net, landing) in landings {
        match merged.last_mut() {
            Some((last, rect)) if *last == net && landing.x0 - rect.x1 < rules::VIA_SIZE + rules::VIA_SPACE => *rect = rect.union(&landing),
            _ => merged.push((net, landing)),
        }
    }
    for (_, landing) in &merged {
        canvas.metal(1, *landing)?;
        canvas.via_stack(1, 2, landing.x0 + PAD / 2, landing.centre_y())?;
    }

    // Check that no two runs of different nets come within Metal1 space in the channel
    for (index, (net, run)) in runs.iter().enumerate() {
        if let Some((other, _)) = runs[index + 1..].iter().find(|(other, rect)| other != net && rect.grown(rules::METAL1_SPACE).is_ok_and(|grown| grown.overlaps(run))) {
            bail!("the runs of {net} and {other} meet in the channel");
        }
    }
    let mut spots: BTreeMap<String, (u8, Rect)> = BTreeMap::new();
    for (net, (low, high)) in &spans {
        let y = track_y(net)?;
        let track = Rect::new(*low, y - PAD / 2, *high, y + PAD / 2)?;
        canvas.metal(2, track)?;
        spots.insert(net.clone(), (2, track));
    }

    // Tie each well above its PMOS and run their sources up to the rail over the tie
    let mut wells = Vec::new();
    let mut supply_low_rail = None;
    let mut top_tie = 0;
    for thick in [false, true] {
        let group: Vec<(&Column, &Placed)> = columns.iter().zip(&upper).filter(|(column, _)| column.thick == thick).collect();
        let outlines: Vec<Rect> = group.iter().map(|(_, placed)| placed.outline).collect();
        let span = outlines.iter().copied().reduce(|a, b| a.union(&b)).ok_or_else(|| anyhow!("no PMOS"))?;
        let activ_top = group.iter().map(|(_, placed)| placed.activ.y1).max().unwrap_or(span.y1);
        let enclosure = if thick { rules::NWELL_OVER_THICK_TIE } else { rules::NWELL_OVER_TIE };
        let tie_y = (activ_top + TIE_TO_ACTIV).max(top_tie);
        let tie = Rect::new(span.x0 + enclosure, tie_y, span.x1 - enclosure, tie_y + TIE)?;
        mos::tie(&mut canvas, tie, false)?;
        let well = span.union(&tie.grown(enclosure)?);
        canvas.rect(rules::NWELL, well);
        wells.push(well);
        let rail_y = tie.centre_y();
        for (_, placed) in &group {
            for source in &placed.sources {
                canvas.rect(metal1, Rect::new(source.x0, source.y0, source.x1, rail_y)?);
            }
        }
        if !thick {
            let rail = Rect::new(tie.x0, rail_y - RAIL / 2, tie.x1, rail_y + RAIL / 2)?;
            canvas.metal(1, rail)?;
            supply_low_rail = Some(rail);
            top_tie = rail.y1 + GAP + (RAIL - TIE) / 2;
        } else {
            top_tie = rail_y;
        }
    }
    if wells[1].x0 - wells[0].x1 < rules::NWELL_SPACE {
        bail!("the thin and thick wells lie {} nm apart", wells[1].x0 - wells[0].x1);
    }

    // Cover the thick-oxide columns, and only them, from the NMOS to the top of their well
    let thick_lower: Vec<Rect> = columns.iter().zip(&lower).filter(|(column, _)| column.thick).map(|(_, placed)| placed.outline).collect();
    let thick_span = thick_lower.iter().fold(wells[1], |a, b| a.union(b));
    let thick_box = Rect::new(thick_span.x0, thick_span.y0, thick_span.x1, wells[1].y1)?;
    let thin_right = columns.iter().zip(lower.iter().zip(&upper)).filter(|(column, _)| !column.thick).map(|(_, (a, b))| a.outline.x1.max(b.outline.x1)).max().unwrap_or(0);
    if thick_box.x0 - rules::THICK_OX_OVER_ACTIV < thin_right {
        bail!("the thick oxide reaches the thin-oxide devices");
    }
    canvas.rect(rules::THICK_GATE_OX, thick_box);

    // Draw the vss rail with its substrate tie and the rail over the thick well across the whole cell
    let outline = canvas.bbox(views)?;
    let (left_edge, right_edge) = (outline.x0 - TIE_INSET, outline.x1 + TIE_INSET);
    let ground_rail = Rect::new(left_edge, 0, right_edge, RAIL)?;
    canvas.metal(1, ground_rail)?;
    mos::tie(&mut canvas, Rect::new(left_edge + TIE_INSET, RAIL / 2 - TIE / 2, right_edge - TIE_INSET, RAIL / 2 + TIE / 2)?, true)?;
    let supply_rail = Rect::new(left_edge, top_tie - RAIL / 2, right_edge, top_tie + RAIL / 2)?;
    canvas.metal(1, supply_rail)?;
    spots.insert(ground, (1, ground_rail));
    spots.insert(supply, (1, supply_rail));
    spots.insert(supply_low, (1, supply_low_rail.ok_or_else(|| anyhow!("no thin-oxide rail"))?));

    // Label every port
    for port in &cell.ports {
        let (level, rect) = spots.get(port).ok_or_else(|| anyhow!("port {port} has no place for a label"))?;
        canvas.label(port, *level, *rect)?;
    }
    Ok(canvas)
}

#[cfg(test)]
pub(super) mod tests {
    use super::*;
    use crate::devices::{Device, Mos};
    use crate::layout::mock;

    pub fn shifter() -> Cell {
        let mos = |device: Result<Mos, crate::devices::IllegalSize>| Device::Mos(device.unwrap());
        let mut cell = Cell::new("level_shift", &["in", "out", "vdd", "vrail", "vss"]);
        for (name, device, nets) in [
            ("XPA", mos(Mos::lv_pmos(2_000, 130, 1)), ["ga", "in", "vdd", "vdd"]),
            ("XNA", mos(Mos::lv_nmos(300, 500, 1)), ["ga", "in", "vss", "vss"]),
            ("XPC", mos(Mos::lv_pmos(1_000, 130, 1)), ["c", "in", "vdd", "vdd"]),
            ("XNC", mos(Mos::lv_nmos(500, 130, 1)), ["c", "in", "vss", "vss"]),
            ("XPD", mos(Mos::lv_pmos(2_000, 130, 1)), ["gd", "c", "vdd", "vdd"]),
            ("XND", mos(Mos::lv_nmos(300, 500, 1)), ["gd", "c", "vss", "vss"]),
            ("XM1", mos(Mos::hv_nmos(10_000, 450, 2)), ["nb", "gd", "vss", "vss"]),
            ("XM2", mos(Mos::hv_nmos(10_000, 450, 2)), ["na", "ga", "vss", "vss"]),
            ("XM3", mos(Mos::hv_pmos(1_000, 500, 1)), ["nb", "na", "vrail", "vrail"]),
            ("XM4", mos(Mos::hv_pmos(1_000, 500, 1)), ["na", "nb", "vrail", "vrail"]),
            ("XM5", mos(Mos::hv_pmos(4_000, 500, 1)), ["ne", "nb", "vrail", "vrail"]),
            ("XM6", mos(Mos::hv_nmos(2_000, 600, 1)), ["ne", "nb", "vss", "vss"]),
            ("XM7", mos(Mos::hv_pmos(20_000, 500, 2)), ["nd", "ne", "vrail", "vrail"]),
            ("XM8", mos(Mos::hv_nmos(8_000, 600, 1)), ["nd", "ne", "vss", "vss"]),
            ("XM9", mos(Mos::hv_pmos(100_000, 500, 10)), ["out", "nd", "vrail", "vrail"]),
            ("XM10", mos(Mos::hv_nmos(40_000, 600, 4)), ["out", "nd", "vss", "vss"]),
        ] {
            cell.add(name, device, &nets).unwrap();
        }
        cell
    }

    #[test]
    fn columns_pair_drains_and_put_thin_oxide_first() {
        let cell = shifter();
        let found = columns(&cell).unwrap();
        let names: Vec<(&str, &str, bool)> = found.iter().map(|column| (column.nmos.name.as_str(), column.pmos.name.as_str(), column.latch())).collect();
        println!("columns {names:?}");
        assert_eq!(names[..4], [("XNA", "XPA", false), ("XNC", "XPC", false), ("XND", "XPD", false), ("XM1", "XM3", true)]);
        assert_eq!(names.len(), 8);

        // Refuse a drain with two PMOS and a column of mixed oxide
        let mut doubled = shifter();
        doubled.instances[2].nets[0] = "ga".into();
        assert!(columns(&doubled).unwrap_err().to_string().contains("exactly one PMOS"));
        let mut mixed = shifter();
        mixed.instances[0].nets[0] = "nb".into();
        mixed.instances[8].nets[0] = "ga".into();
        assert!(columns(&mixed).unwrap_err().to_string().contains("oxide"));
    }

    #[test]
    fn tracks_share_only_where_spans_clear() {
        let spans: BTreeMap<String, (Nm, Nm)> = [("a", (0, 1_000)), ("b", (500, 2_000)), ("c", (1_240, 3_000)), ("d", (1_200, 1_500))]
            .into_iter()
            .map(|(net, span)| (net.to_string(), span))
            .collect();
        let tracks = assign_tracks(&spans);
        println!("tracks {tracks:?}");
        assert_eq!((tracks["a"], tracks["b"], tracks["d"], tracks["c"]), (0, 1, 2, 0));
    }

    #[test]
    fn wells_oxide_and_labels_follow_the_devices() {
        let cell = shifter();
        let views = mock::views(&[&cell]);
        let canvas = draw(&cell, &views).unwrap();
        let mut labelled: Vec<&str> = canvas.labels.iter().map(|label| label.text.as_str()).collect();
        labelled.sort();
        assert_eq!(labelled, ["in", "out", "vdd", "vrail", "vss"]);
        let outline = canvas.bbox(&views).unwrap();
        println!("level_shift is {} x {} nm", outline.width(), outline.height());

        // Check that the thick oxide holds every hv device and no lv device, and the wells keep apart
        let thick: Vec<Rect> = canvas.shapes.iter().filter(|(layer, _)| *layer == rules::THICK_GATE_OX).map(|(_, rect)| *rect).collect();
        assert_eq!(thick.len(), 1);
        for placed in &canvas.placed {
            let body = views[&placed.device].bbox.transformed(&placed.transform);
            let hv = views[&placed.device].pcell.ends_with("HV");
            assert_eq!(thick[0].contains(&body), hv, "{}", placed.device);
            assert!(hv || !thick[0].overlaps(&body), "{}", placed.device);
        }
        let wells: Vec<Rect> = canvas.shapes.iter().filter(|(layer, _)| *layer == rules::NWELL).map(|(_, rect)| *rect).collect();
        assert_eq!(wells.len(), 2);
        assert!(wells[1].x0 - wells[0].x1 >= rules::NWELL_SPACE);

        // Check that the vss and vrail rails span the cell, so that neighbours can share them
        for rail in ["vss", "vrail"] {
            let rect = canvas.labels.iter().find(|label| label.text == rail).unwrap().rect;
            assert!(rect.x0 <= outline.x0 && rect.x1 >= outline.x1, "{rail}");
        }
    }

    #[test]
    fn missing_thick_column_fails() {
        let mut cell = shifter();
        cell.instances.retain(|instance| instance.name.starts_with("XP") || instance.name.starts_with("XN"));
        let views = mock::views(&[&cell]);
        let error = draw(&cell, &views).unwrap_err().to_string();
        println!("thin columns only: {error}");
        assert!(error.contains("thick"), "{error}");
    }
}
