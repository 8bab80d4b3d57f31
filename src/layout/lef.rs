// LEF abstracts

use super::canvas::{Canvas, Label};
use super::geometry::{Nm, Rect};
use super::rules::Layer;
use anyhow::{anyhow, bail, Context, Result};
use gds21::{GdsElement, GdsLibrary, GdsPoint, GdsStrans, GdsStruct};
use lef21::{
    LefDbuPerMicron, LefDecimal, LefGeometry, LefLayerGeometries, LefLibrary, LefMacro, LefMacroClass, LefPin, LefPinDirection, LefPinUse,
    LefPoint, LefPort, LefShape, LefUnits,
};
use std::collections::{BTreeMap, HashMap};
use std::path::Path;

/// LEF name, GDS layer and the via above it, for each metal from the bottom.
const STACK: [(&str, i16, Option<i16>); 7] = [
    ("Metal1", 8, Some(19)),
    ("Metal2", 10, Some(29)),
    ("Metal3", 30, Some(49)),
    ("Metal4", 50, Some(66)),
    ("Metal5", 67, Some(125)),
    ("TopMetal1", 126, Some(133)),
    ("TopMetal2", 134, None),
];

/// Deepest nesting of references that is followed, to stop a cell that places itself.
const DEPTH: usize = 16;

/// A rectangle of metal and its place in the stack (0 is Metal1).
#[derive(Debug, Clone, Copy, PartialEq, Eq, PartialOrd, Ord)]
pub struct Piece {
    pub level: usize,
    pub rect: Rect,
}

/// The metal of one cell, sorted into the nets of its ports and the rest.
#[derive(Debug, Clone)]
pub struct Abstract {
    pub name: String,
    pub outline: Rect,
    pub pins: Vec<(String, Vec<Piece>)>,
    pub obstructions: Vec<Piece>,
}

fn metal_level(layer: Layer) -> Option<usize> {
    STACK.iter().position(|(_, number, _)| layer.datatype == 0 && layer.number == *number)
}

fn via_level(layer: Layer) -> Option<usize> {
    STACK.iter().position(|(_, _, via)| layer.datatype == 0 && Some(layer.number) == *via)
}

fn layer_name(layer: Layer) -> String {
    match (metal_level(layer), via_level(layer)) {
        (Some(level), _) => STACK[level].0.to_string(),
        (_, Some(level)) => format!("the via above {}", STACK[level].0),
        _ => format!("{}/{}", layer.number, layer.datatype),
    }
}

/// Sort a cell's metal into pins and obstructions, from the library that the canvas writes.
pub fn abstract_of(canvas: &Canvas, library: &GdsLibrary, outline: Rect, ports: &[String]) -> Result<Abstract> {
    let shapes = flatten(library, &canvas.name)?;
    let (pins, obstructions) = sort_metal(&shapes, &canvas.labels, ports).with_context(|| format!("abstract of {}", canvas.name))?;
    Ok(Abstract { name: canvas.name.clone(), outline, pins, obstructions })
}

/// Check that the GDS file at `path` is exactly the library the canvas would write now.
pub fn check_layout(library: &GdsLibrary, path: &Path) -> Result<()> {
    let on_disk = std::fs::read(path).with_context(|| format!("{}: cannot be read; run levsize emit gds first", path.display()))?;
    let read = GdsLibrary::from_bytes(&on_disk).map_err(|error| anyhow!("{}: not a GDS file ({error:?})", path.display()))?;
    if !read.structs.iter().any(|structure| structure.name == library.name) {
        bail!("{}: holds no cell {}", path.display(), library.name);
    }
    let mut expected = Vec::new();
    library.write(&mut expected).map_err(|error| anyhow!("{}: {error:?}", library.name))?;
    if expected != on_disk {
        bail!("{}: differs from the {} of this design; run levsize emit gds again", path.display(), library.name);
    }
    Ok(())
}

// Flattening

/// A placement that keeps edges on the axes: reflection about x, quarter turns, then a shift.
#[derive(Debug, Clone, Copy)]
struct Orientation {
    reflected: bool,
    turns: u8,
    dx: Nm,
    dy: Nm,
}

impl Orientation {
    fn read(strans: &Option<GdsStrans>, at: &GdsPoint) -> Result<Self> {
        let (dx, dy) = (at.x as Nm, at.y as Nm);
        let Some(strans) = strans else { return Ok(Self { reflected: false, turns: 0, dx, dy }) };
        if strans.abs_mag || strans.abs_angle {
            bail!("absolute magnification or angle is not read");
        }
        if strans.mag.is_some_and(|mag| (mag - 1.0).abs() > 1e-9) {
            bail!("magnification {:?} is not read", strans.mag);
        }
        let angle = strans.angle.unwrap_or(0.0);
        let quarters = angle / 90.0;
        if (quarters - quarters.round()).abs() > 1e-9 {
            bail!("a turn of {angle} degrees is not a multiple of 90");
        }
        Ok(Self { reflected: strans.reflected, turns: quarters.round().rem_euclid(4.0) as u8, dx, dy })
    }

    fn apply(&self, x: Nm, y: Nm) -> (Nm, Nm) {
        let y = if self.reflected { -y } else { y };
        let (x, y) = match self.turns {
            0 => (x, y),
            1 => (-y, x),
            2 => (-x, -y),
            _ => (y, -x),
        };
        (x + self.dx, y + self.dy)
    }

    fn rect(&self, rect: &Rect) -> Result<Rect> {
        let (x0, y0) = self.apply(rect.x0, rect.y0);
        let (x1, y1) = self.apply(rect.x1, rect.y1);
        Rect::new(x0, y0, x1, y1)
    }
}

/// Every metal and via rectangle of `top` and of the cells it places, in the coordinates of `top`.
pub fn flatten(library: &GdsLibrary, top: &str) -> Result<Vec<(Layer, Rect)>> {
    let structs: HashMap<&str, &GdsStruct> = library.structs.iter().map(|structure| (structure.name.as_str(), structure)).collect();
    let mut done = HashMap::new();
    local(&structs, top, 0, &mut done)
}

fn local(
    structs: &HashMap<&str, &GdsStruct>,
    name: &str,
    depth: usize,
    done: &mut HashMap<String, Vec<(Layer, Rect)>>,
) -> Result<Vec<(Layer, Rect)>> {
    if let Some(shapes) = done.get(name) {
        return Ok(shapes.clone());
    }
    if depth > DEPTH {
        bail!("{name}: references nest deeper than {DEPTH} levels");
    }
    let structure = structs.get(name).ok_or_else(|| anyhow!("no cell {name} in the library"))?;
    let wanted = |layer: Layer| metal_level(layer).is_some() || via_level(layer).is_some();

    // Read own shapes, then those of placed cells
    let mut shapes = Vec::new();
    for element in &structure.elems {
        match element {
            GdsElement::GdsBoundary(boundary) => {
                let layer = Layer { number: boundary.layer, datatype: boundary.datatype };
                if wanted(layer) {
                    let rects = rectangles(&boundary.xy).with_context(|| format!("{name}: a boundary on {}", layer_name(layer)))?;
                    shapes.extend(rects.into_iter().map(|rect| (layer, rect)));
                }
            }
            GdsElement::GdsPath(path) => {
                let layer = Layer { number: path.layer, datatype: path.datatype };
                if wanted(layer) {
                    bail!("{name}: a path on {} is not read; draw it as a boundary", layer_name(layer));
                }
            }
            GdsElement::GdsBox(gds_box) => {
                let layer = Layer { number: gds_box.layer, datatype: gds_box.boxtype };
                if wanted(layer) {
                    bail!("{name}: a box element on {} is not read; draw it as a boundary", layer_name(layer));
                }
            }
            GdsElement::GdsStructRef(reference) => {
                let placed = local(structs, &reference.name, depth + 1, done)?;
                let orientation = Orientation::read(&reference.strans, &reference.xy)
                    .with_context(|| format!("{name}: the reference to {}", reference.name))?;
                for (layer, rect) in &placed {
                    shapes.push((*layer, orientation.rect(rect)?));
                }
            }
            GdsElement::GdsArrayRef(array) => {
                let placed = local(structs, &array.name, depth + 1, done)?;
                let [origin, column_end, row_end] = &array.xy;
                let (columns, rows) = (array.cols as Nm, array.rows as Nm);
                if columns < 1 || rows < 1 {
                    bail!("{name}: the array of {} has {columns} columns and {rows} rows", array.name);
                }
                let step = |end: &GdsPoint, count: Nm| ((end.x - origin.x) as Nm / count, (end.y - origin.y) as Nm / count);
                let (column, row) = (step(column_end, columns), step(row_end, rows));
                for i in 0..columns {
                    for j in 0..rows {
                        let at = GdsPoint::new(
                            (origin.x as Nm + i * column.0 + j * row.0) as i32,
                            (origin.y as Nm + i * column.1 + j * row.1) as i32,
                        );
                        let orientation =
                            Orientation::read(&array.strans, &at).with_context(|| format!("{name}: the array of {}", array.name))?;
                        for (layer, rect) in &placed {
                            shapes.push((*layer, orientation.rect(rect)?));
                        }
                    }
                }
            }
            GdsElement::GdsTextElem(_) | GdsElement::GdsNode(_) => {}
        }
    }
    done.insert(name.to_string(), shapes.clone());
    Ok(shapes)
}

/// Cut a polygon whose edges all run along the axes into bands of rectangles.
fn rectangles(points: &[GdsPoint]) -> Result<Vec<Rect>> {
    let mut corners: Vec<(Nm, Nm)> = points.iter().map(|point| (point.x as Nm, point.y as Nm)).collect();
    if corners.len() > 1 && corners.first() == corners.last() {
        corners.pop();
    }

    // Keep the vertical edges and refuse slanted ones
    let mut edges = Vec::new();
    for (index, a) in corners.iter().enumerate() {
        let b = corners[(index + 1) % corners.len()];
        if a.0 == b.0 {
            if a.1 != b.1 {
                edges.push((a.0, a.1.min(b.1), a.1.max(b.1)));
            }
        } else if a.1 != b.1 {
            bail!("the edge from ({}, {}) to ({}, {}) nm is slanted", a.0, a.1, b.0, b.1);
        }
    }

    // Pair the crossings in each band between two corner heights
    let mut heights: Vec<Nm> = corners.iter().map(|corner| corner.1).collect();
    heights.sort_unstable();
    heights.dedup();
    let mut found = Vec::new();
    for band in heights.windows(2) {
        let mut crossings: Vec<Nm> = edges.iter().filter(|(_, low, high)| *low <= band[0] && *high >= band[1]).map(|edge| edge.0).collect();
        crossings.sort_unstable();
        for pair in crossings.chunks(2) {
            if let [x0, x1] = pair {
                if x0 < x1 {
                    found.push(Rect::new(*x0, band[0], *x1, band[1])?);
                }
            }
        }
    }
    if found.is_empty() {
        bail!("a boundary of {} corners has no area", corners.len());
    }
    Ok(found)
}

// Nets

struct Groups {
    parent: Vec<usize>,
}

impl Groups {
    fn new(count: usize) -> Self {
        Self { parent: (0..count).collect() }
    }

    fn find(&mut self, mut item: usize) -> usize {
        while self.parent[item] != item {
            self.parent[item] = self.parent[self.parent[item]];
            item = self.parent[item];
        }
        item
    }

    fn join(&mut self, a: usize, b: usize) {
        let (a, b) = (self.find(a), self.find(b));
        if a != b {
            self.parent[b] = a;
        }
    }
}

/// True where two rectangles share area or a length of edge. A shared corner alone does not connect.
fn touches(a: &Rect, b: &Rect) -> bool {
    let across = a.x1.min(b.x1) - a.x0.max(b.x0);
    let along = a.y1.min(b.y1) - a.y0.max(b.y0);
    across >= 0 && along >= 0 && (across > 0 || along > 0)
}

/// Group the metal into nets joined by contact and vias, and give each labelled port its net.
pub fn sort_metal(shapes: &[(Layer, Rect)], labels: &[Label], ports: &[String]) -> Result<(Vec<(String, Vec<Piece>)>, Vec<Piece>)> {
    let mut metal: Vec<Piece> =
        shapes.iter().filter_map(|(layer, rect)| metal_level(*layer).map(|level| Piece { level, rect: *rect })).collect();
    metal.sort();
    let vias: Vec<Piece> = shapes.iter().filter_map(|(layer, rect)| via_level(*layer).map(|level| Piece { level, rect: *rect })).collect();
    let mut groups = Groups::new(metal.len());

    // Join touching metal on one level, sweeping along x
    for (index, piece) in metal.iter().enumerate() {
        for (other, next) in metal.iter().enumerate().skip(index + 1) {
            if next.level != piece.level || next.rect.x0 > piece.rect.x1 {
                break;
            }
            if touches(&piece.rect, &next.rect) {
                groups.join(index, other);
            }
        }
    }

    // Join the metal below and above each via
    for via in &vias {
        let landed: Vec<usize> = metal
            .iter()
            .enumerate()
            .filter(|(_, piece)| (piece.level == via.level || piece.level == via.level + 1) && piece.rect.overlaps(&via.rect))
            .map(|(index, _)| index)
            .collect();
        for pair in landed.windows(2) {
            groups.join(pair[0], pair[1]);
        }
    }

    // Name each net from the labels on it
    let mut names: BTreeMap<usize, String> = BTreeMap::new();
    for label in labels.iter().filter(|label| ports.contains(&label.text)) {
        let level = label.level as usize - 1;
        let under = metal
            .iter()
            .position(|piece| piece.level == level && piece.rect.overlaps(&label.rect))
            .ok_or_else(|| anyhow!("port {} is labelled on {} where no metal is drawn", label.text, STACK[level].0))?;
        let root = groups.find(under);
        match names.get(&root) {
            Some(other) if *other != label.text => bail!("ports {other} and {} are joined by metal", label.text),
            _ => {
                names.insert(root, label.text.clone());
            }
        }
    }

    // Collect each port's metal, and the rest as obstructions
    let mut nets: BTreeMap<&str, Vec<Piece>> = ports.iter().map(|port| (port.as_str(), Vec::new())).collect();
    let mut obstructions = Vec::new();
    for (index, piece) in metal.iter().enumerate() {
        match names.get(&groups.find(index)) {
            Some(name) => nets.get_mut(name.as_str()).expect("labels are filtered to ports").push(*piece),
            None => obstructions.push(*piece),
        }
    }
    let mut pins = Vec::new();
    for port in ports {
        let pieces = nets.remove(port.as_str()).unwrap_or_default();
        if pieces.is_empty() {
            bail!("port {port} has no label on metal");
        }
        pins.push((port.clone(), pieces));
    }
    Ok((pins, obstructions))
}

// LEF

fn microns(length: Nm) -> LefDecimal {
    LefDecimal::new(length, 3)
}

/// Direction and use of a port, by its name.
pub fn role(port: &str) -> (LefPinDirection, LefPinUse) {
    match port {
        "vcc" | "vdd" => (LefPinDirection::Inout, LefPinUse::Power),
        "vss" => (LefPinDirection::Inout, LefPinUse::Ground),
        "inp" | "inn" | "vbn" => (LefPinDirection::Input, LefPinUse::Signal),
        "outp" | "outn" => (LefPinDirection::Output { tristate: false }, LefPinUse::Signal),
        _ => (LefPinDirection::Inout, LefPinUse::Signal),
    }
}

fn geometries(pieces: &[Piece]) -> Vec<LefLayerGeometries> {
    let mut by_level: BTreeMap<usize, Vec<LefGeometry>> = BTreeMap::new();
    for piece in pieces {
        let rect = &piece.rect;
        let shape = LefShape::Rect(LefPoint::new(microns(rect.x0), microns(rect.y0)), LefPoint::new(microns(rect.x1), microns(rect.y1)));
        by_level.entry(piece.level).or_default().push(LefGeometry::Shape(shape));
    }
    by_level
        .into_iter()
        .map(|(level, geometries)| LefLayerGeometries { layer_name: STACK[level].0.to_string(), geometries, ..Default::default() })
        .collect()
}

/// A LEF library that holds the cell as one block macro.
pub fn library(cell: &Abstract) -> LefLibrary {
    let mut block = LefMacro::new(&cell.name);
    block.class = Some(LefMacroClass::Block { tp: None });
    block.origin = Some(LefPoint::new(microns(-cell.outline.x0), microns(-cell.outline.y0)));
    block.size = Some((microns(cell.outline.width()), microns(cell.outline.height())));
    for (port, pieces) in &cell.pins {
        let (direction, use_) = role(port);
        block.pins.push(LefPin {
            name: port.clone(),
            ports: vec![LefPort { class: None, layers: geometries(pieces) }],
            direction: Some(direction),
            use_: Some(use_),
            ..Default::default()
        });
    }
    block.obs = geometries(&cell.obstructions);

    let mut library = LefLibrary::new();
    library.version = Some(LefDecimal::new(58, 1));
    library.bus_bit_chars = Some(('[', ']'));
    library.divider_char = Some('/');
    library.units = Some(LefUnits { database_microns: Some(LefDbuPerMicron(1000)), ..Default::default() });
    library.macros.push(block);
    library
}

pub fn save(cell: &Abstract, path: &Path) -> Result<()> {
    let mut text =
        library(cell).to_string().map_err(|error| anyhow!("{error}")).with_context(|| format!("writing the abstract of {}", cell.name))?;

    // Drop the semicolon that lef21 3.0.0-pre.2 puts after the macro name, which LEF and lef21's own reader refuse
    text = text.replacen(&format!("MACRO {} ; \n", cell.name), &format!("MACRO {}\n", cell.name), 1);
    std::fs::write(path, text).with_context(|| format!("{}: cannot be written", path.display()))
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::layout::geometry::Transform;
    use crate::layout::pcells::{DeviceView, Terminal, Views};
    use crate::layout::rules;
    use gds21::{GdsBoundary, GdsUnits};
    use std::path::PathBuf;

    const VIA1: Layer = Layer { number: 19, datatype: 0 };

    fn scratch(name: &str) -> PathBuf {
        let folder = std::env::temp_dir().join(format!("levsize-lef-{name}-{}", std::process::id()));
        std::fs::create_dir_all(&folder).unwrap();
        folder
    }

    fn rect(x0: Nm, y0: Nm, x1: Nm, y1: Nm) -> Rect {
        Rect::new(x0, y0, x1, y1).unwrap()
    }

    fn boundary(layer: Layer, corners: &[(i32, i32)]) -> GdsElement {
        let mut points: Vec<(i32, i32)> = corners.to_vec();
        points.push(corners[0]);
        GdsElement::GdsBoundary(GdsBoundary {
            layer: layer.number,
            datatype: layer.datatype,
            xy: GdsPoint::vec(&points),
            ..Default::default()
        })
    }

    fn boxed(layer: Layer, x0: i32, y0: i32, x1: i32, y1: i32) -> GdsElement {
        boundary(layer, &[(x0, y0), (x1, y0), (x1, y1), (x0, y1)])
    }

    /// A device with a Metal1 head at each end, the upper one lifted to Metal2, and an L of Metal1 on no terminal.
    fn write_device(path: &Path, name: &str) {
        let (metal1, metal2) = (rules::metal(1).unwrap(), rules::metal(2).unwrap());
        let mut library = GdsLibrary::new("device");
        library.units = GdsUnits::new(1e-3, 1e-9);
        let mut cell = GdsStruct::new(name);
        cell.elems.push(boxed(metal1, 0, 0, 1_000, 300));
        cell.elems.push(boxed(metal1, 0, 2_000, 1_000, 2_300));
        cell.elems.push(boxed(VIA1, 405, 2_055, 595, 2_245));
        cell.elems.push(boxed(metal2, 350, 2_000, 650, 2_300));
        cell.elems.push(boundary(metal1, &[(0, 800), (600, 800), (600, 1_000), (200, 1_000), (200, 1_400), (0, 1_400)]));
        library.structs.push(cell);
        library.save(path).unwrap();
    }

    fn views(gds: &Path) -> Views {
        let terminals = vec![
            Terminal { name: "a".into(), layer: rules::metal(1).unwrap(), rect: rect(0, 0, 1_000, 300) },
            Terminal { name: "b".into(), layer: rules::metal(1).unwrap(), rect: rect(0, 2_000, 1_000, 2_300) },
        ];
        let view = DeviceView {
            name: "device".into(),
            pcell: "rppd".into(),
            gds: gds.to_path_buf(),
            bbox: rect(-100, -100, 1_100, 2_400),
            terminals,
        };
        Views::from([("device".to_string(), view)])
    }

    fn ports() -> Vec<String> {
        ["inp", "inn", "vbn", "vss"].iter().map(|port| port.to_string()).collect()
    }

    /// Two devices mirrored about x = 0, each lower head strapped out to an input and the upper heads joined in Metal2.
    fn canvas() -> Canvas {
        let mut canvas = Canvas::new("probe");
        let left = Transform::new(-3_000, 0, false).unwrap();
        canvas.place("device", left);
        canvas.place("device", left.mirrored());
        canvas.rect_pair(rules::metal(1).unwrap(), rect(-5_000, 0, -2_500, 300));
        canvas.metal(2, rect(-2_650, 2_000, 2_650, 2_300)).unwrap();
        canvas.metal(1, rect(-5_000, -1_000, 5_000, -500)).unwrap();
        canvas.metal(3, rect(-200, 3_000, 200, 3_400)).unwrap();
        canvas.label("inp", 1, rect(-5_000, 0, -4_500, 300)).unwrap();
        canvas.label("inn", 1, rect(4_500, 0, 5_000, 300)).unwrap();
        canvas.label("vbn", 2, rect(-500, 2_000, 500, 2_300)).unwrap();
        canvas.label("vss", 1, rect(-5_000, -1_000, -4_500, -500)).unwrap();
        canvas
    }

    fn sorted(mut pieces: Vec<Piece>) -> Vec<Piece> {
        pieces.sort();
        pieces
    }

    fn pieces(level: usize, rects: &[Rect]) -> Vec<Piece> {
        rects.iter().map(|rect| Piece { level, rect: *rect }).collect()
    }

    fn probe_abstract(folder: &Path) -> Abstract {
        let gds = folder.join("device.gds");
        write_device(&gds, "device");
        let views = views(&gds);
        let canvas = canvas();
        let library = canvas.library(&views).unwrap();
        abstract_of(&canvas, &library, canvas.bbox(&views).unwrap(), &ports()).unwrap()
    }

    #[test]
    fn pins_lie_on_their_own_nets() {
        let folder = scratch("nets");
        let block = probe_abstract(&folder);
        std::fs::remove_dir_all(&folder).unwrap();
        for (port, found) in &block.pins {
            println!("pin {port}: {} shapes", found.len());
        }

        // Check each net, the mirrored device included
        let pin = |name: &str| sorted(block.pins.iter().find(|(port, _)| port == name).unwrap().1.clone());
        assert_eq!(pin("inp"), sorted(pieces(0, &[rect(-5_000, 0, -2_500, 300), rect(-3_000, 0, -2_000, 300)])));
        assert_eq!(pin("inn"), sorted(pieces(0, &[rect(2_500, 0, 5_000, 300), rect(2_000, 0, 3_000, 300)])));
        let mut vbn = pieces(0, &[rect(-3_000, 2_000, -2_000, 2_300), rect(2_000, 2_000, 3_000, 2_300)]);
        vbn.extend(pieces(1, &[rect(-2_650, 2_000, 2_650, 2_300), rect(-2_650, 2_000, -2_350, 2_300), rect(2_350, 2_000, 2_650, 2_300)]));
        assert_eq!(pin("vbn"), sorted(vbn));
        assert_eq!(pin("vss"), pieces(0, &[rect(-5_000, -1_000, 5_000, -500)]));

        // Check that the rest is obstruction, the L cut into two bands
        let mut rest = pieces(0, &[rect(-3_000, 800, -2_400, 1_000), rect(-3_000, 1_000, -2_800, 1_400)]);
        rest.extend(pieces(0, &[rect(2_400, 800, 3_000, 1_000), rect(2_800, 1_000, 3_000, 1_400)]));
        rest.push(Piece { level: 2, rect: rect(-200, 3_000, 200, 3_400) });
        assert_eq!(sorted(block.obstructions.clone()), sorted(rest));
        assert_eq!(block.outline, rect(-5_000, -1_000, 5_000, 3_400));
    }

    #[test]
    fn joined_or_bare_ports_fail() {
        let folder = scratch("joined");
        let gds = folder.join("device.gds");
        write_device(&gds, "device");
        let views = views(&gds);

        // Label vss on the inp strap
        let mut canvas = canvas();
        canvas.labels.retain(|label| label.text != "vss");
        canvas.label("vss", 1, rect(-4_500, 0, -4_000, 300)).unwrap();
        let library = canvas.library(&views).unwrap();
        let error = abstract_of(&canvas, &library, canvas.bbox(&views).unwrap(), &ports()).unwrap_err();
        println!("joined ports: {error:#}");
        assert!(format!("{error:#}").contains("ports inp and vss are joined"), "{error:#}");

        // Label vss where no Metal2 is drawn, then leave it out
        canvas.labels.retain(|label| label.text != "vss");
        canvas.label("vss", 2, rect(-5_000, -1_000, -4_500, -500)).unwrap();
        let error = abstract_of(&canvas, &library, canvas.bbox(&views).unwrap(), &ports()).unwrap_err();
        assert!(format!("{error:#}").contains("no metal is drawn"), "{error:#}");
        canvas.labels.retain(|label| label.text != "vss");
        let error = abstract_of(&canvas, &library, canvas.bbox(&views).unwrap(), &ports()).unwrap_err();
        assert!(format!("{error:#}").contains("port vss has no label"), "{error:#}");
        std::fs::remove_dir_all(&folder).unwrap();
    }

    #[test]
    fn garbled_or_missing_gds_fails() {
        let folder = scratch("garbled");
        let gds = folder.join("device.gds");
        let views = views(&gds);
        let canvas = canvas();

        // Break the device's GDS three ways
        let error = canvas.library(&views).unwrap_err().to_string();
        println!("missing device GDS: {error}");
        assert!(error.contains(&gds.display().to_string()), "{error}");
        std::fs::write(&gds, b"not a GDS stream").unwrap();
        let error = canvas.library(&views).unwrap_err().to_string();
        println!("garbled device GDS: {error}");
        assert!(error.contains(&gds.display().to_string()), "{error}");
        write_device(&gds, "other");
        let error = canvas.library(&views).unwrap_err().to_string();
        assert!(error.contains("holds no cell device"), "{error}");

        // Break the written layout four ways
        write_device(&gds, "device");
        let library = canvas.library(&views).unwrap();
        let layout = folder.join("probe.gds");
        let error = check_layout(&library, &layout).unwrap_err().to_string();
        assert!(error.contains("run levsize emit gds first"), "{error}");
        std::fs::write(&layout, b"not a GDS stream").unwrap();
        let error = check_layout(&library, &layout).unwrap_err().to_string();
        println!("garbled layout: {error}");
        assert!(error.contains("not a GDS file"), "{error}");
        let mut stranger = Canvas::new("stranger");
        stranger.metal(1, rect(0, 0, 500, 500)).unwrap();
        stranger.write_gds(&Views::new(), &layout).unwrap();
        let error = check_layout(&library, &layout).unwrap_err().to_string();
        assert!(error.contains("holds no cell probe"), "{error}");
        let mut stale = canvas.clone();
        stale.metal(1, rect(0, 5_000, 500, 5_500)).unwrap();
        stale.write_gds(&views, &layout).unwrap();
        let error = check_layout(&library, &layout).unwrap_err().to_string();
        assert!(error.contains("run levsize emit gds again"), "{error}");
        canvas.write_gds(&views, &layout).unwrap();
        check_layout(&library, &layout).unwrap();
        std::fs::remove_dir_all(&folder).unwrap();
    }

    #[test]
    fn missing_pcells_stop_emit_lef() {
        let build = scratch("build");
        let cell = crate::circuit::Cell::new("cml_stage", &["vss"]);
        let error = crate::layout::emit_lef(&build, &[cell]).unwrap_err();
        println!("no PCells: {error:#}");
        assert!(format!("{error:#}").contains("run levsize emit gds first"), "{error:#}");
        assert!(!build.join("lef").exists());
        std::fs::remove_dir_all(&build).unwrap();
    }

    #[test]
    fn written_file_reads_back() {
        let folder = scratch("read");
        let block = probe_abstract(&folder);
        let path = folder.join("probe.lef");
        save(&block, &path).unwrap();
        let read = LefLibrary::open(&path).map_err(|error| anyhow!("{error}")).unwrap();
        std::fs::remove_dir_all(&folder).unwrap();
        println!("read back {} macro with {} pins", read.macros.len(), read.macros[0].pins.len());

        // Compare the macro field by field, then whole
        let written = library(&block);
        let (got, want) = (&read.macros[0], &written.macros[0]);
        assert_eq!(got.name, "probe");
        assert_eq!(got.class, Some(LefMacroClass::Block { tp: None }));
        assert_eq!(got.size, Some((LefDecimal::new(10_000, 3), LefDecimal::new(4_400, 3))));
        assert_eq!(got.origin, Some(LefPoint::new(LefDecimal::new(5_000, 3), LefDecimal::new(1_000, 3))));
        let names: Vec<&str> = got.pins.iter().map(|pin| pin.name.as_str()).collect();
        assert_eq!(names, ["inp", "inn", "vbn", "vss"]);
        assert_eq!(got.pins[0].direction, Some(LefPinDirection::Input));
        assert_eq!(got.pins[3].use_, Some(LefPinUse::Ground));
        assert_eq!(got, want);
        assert_eq!(read.units, written.units);
    }

    #[test]
    fn roles_follow_the_port_names() {
        assert_eq!(role("vcc"), (LefPinDirection::Inout, LefPinUse::Power));
        assert_eq!(role("vdd").1, LefPinUse::Power);
        assert_eq!(role("vss").1, LefPinUse::Ground);
        assert_eq!(role("vbn"), (LefPinDirection::Input, LefPinUse::Signal));
        assert_eq!(role("outn"), (LefPinDirection::Output { tristate: false }, LefPinUse::Signal));
        assert_eq!(role("tail"), (LefPinDirection::Inout, LefPinUse::Signal));
    }

    #[test]
    fn references_turn_and_polygons_cut() {
        let turned = Orientation::read(&Some(GdsStrans { angle: Some(90.0), ..Default::default() }), &GdsPoint::new(100, 0)).unwrap();
        assert_eq!(turned.rect(&rect(0, 0, 1_000, 300)).unwrap(), rect(-200, 0, 100, 1_000));
        let mirrored =
            Orientation::read(&Some(GdsStrans { reflected: true, angle: Some(180.0), ..Default::default() }), &GdsPoint::new(0, 0))
                .unwrap();
        assert_eq!(mirrored.rect(&rect(0, 0, 1_000, 300)).unwrap(), rect(-1_000, 0, 0, 300));
        assert!(Orientation::read(&Some(GdsStrans { angle: Some(45.0), ..Default::default() }), &GdsPoint::new(0, 0)).is_err());
        assert!(Orientation::read(&Some(GdsStrans { mag: Some(2.0), ..Default::default() }), &GdsPoint::new(0, 0)).is_err());

        // Cut an L, and refuse a slanted edge
        let cut = rectangles(&GdsPoint::vec(&[(0, 0), (600, 0), (600, 200), (200, 200), (200, 600), (0, 600), (0, 0)])).unwrap();
        assert_eq!(cut, vec![rect(0, 0, 600, 200), rect(0, 200, 200, 600)]);
        let error = rectangles(&GdsPoint::vec(&[(0, 0), (600, 0), (0, 600), (0, 0)])).unwrap_err();
        assert!(error.to_string().contains("slanted"), "{error}");
    }
}
