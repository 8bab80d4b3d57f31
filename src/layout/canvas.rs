// A cell being drawn

use super::geometry::{row_centres, Nm, Rect, Transform};
use super::pcells::Views;
use super::rules::{self, Layer};
use anyhow::{anyhow, bail, Context, Result};
use gds21::{GdsBoundary, GdsDateTime, GdsElement, GdsLibrary, GdsPoint, GdsStrans, GdsStruct, GdsStructRef, GdsTextElem, GdsUnits};
use std::collections::{BTreeMap, BTreeSet};
use std::path::Path;

/// A port label: pin shape and text on one metal level.
#[derive(Debug, Clone, PartialEq)]
pub struct Label {
    pub text: String,
    pub level: u8,
    pub rect: Rect,
}

/// A device placed in the cell.
#[derive(Debug, Clone, PartialEq)]
pub struct Placed {
    pub device: String,
    pub transform: Transform,
}

/// Another drawn cell placed in this one by reference.
#[derive(Debug, Clone, PartialEq)]
pub struct Reference {
    pub name: String,
    pub cell: String,
    pub transform: Transform,
}

#[derive(Debug, Clone, Default)]
pub struct Canvas {
    pub name: String,
    pub shapes: Vec<(Layer, Rect)>,
    pub labels: Vec<Label>,
    pub placed: Vec<Placed>,
    pub references: Vec<Reference>,
    pub cells: BTreeMap<String, Canvas>,
}

impl Canvas {
    pub fn new(name: &str) -> Self {
        Self { name: name.to_string(), ..Default::default() }
    }

    pub fn rect(&mut self, layer: Layer, rect: Rect) {
        self.shapes.push((layer, rect));
    }

    /// Draw a shape and its mirror image about the y axis.
    pub fn rect_pair(&mut self, layer: Layer, rect: Rect) {
        self.rect(layer, rect);
        self.rect(layer, rect.mirrored());
    }

    pub fn metal(&mut self, level: u8, rect: Rect) -> Result<()> {
        self.rect(rules::metal(level)?, rect);
        Ok(())
    }

    pub fn place(&mut self, device: &str, transform: Transform) {
        self.placed.push(Placed { device: device.to_string(), transform });
    }

    /// Place a drawn cell by reference under an instance name.
    pub fn place_cell(&mut self, name: &str, cell: &Canvas, transform: Transform) -> Result<()> {
        if self.references.iter().any(|reference| reference.name == name) {
            bail!("{}: {name} is placed twice", self.name);
        }
        if cell.name == self.name || cell.cells.contains_key(&self.name) {
            bail!("{}: {name} places the cell in itself", self.name);
        }
        for (inner, canvas) in &cell.cells {
            self.cells.entry(inner.clone()).or_insert_with(|| canvas.clone());
        }
        self.cells.entry(cell.name.clone()).or_insert_with(|| cell.clone());
        self.references.push(Reference { name: name.to_string(), cell: cell.name.clone(), transform });
        Ok(())
    }

    /// The drawn cell that an instance places.
    pub fn subcell(&self, name: &str) -> Result<(&Reference, &Canvas)> {
        let reference = self.references.iter().find(|reference| reference.name == name).ok_or_else(|| anyhow!("{}: no subcell {name} is placed", self.name))?;
        let cell = self.cells.get(&reference.cell).ok_or_else(|| anyhow!("{}: {name} places {}, which is not drawn", self.name, reference.cell))?;
        Ok((reference, cell))
    }

    /// Level and shape of a subcell's port label, in this cell's coordinates.
    pub fn pin(&self, name: &str, port: &str) -> Result<(u8, Rect)> {
        let (reference, cell) = self.subcell(name)?;
        let label = cell.labels.iter().find(|label| label.text == port).ok_or_else(|| anyhow!("{}: {name} ({}) has no pin {port}", self.name, cell.name))?;
        Ok((label.level, label.rect.transformed(&reference.transform)))
    }

    /// Outline of a placed subcell in this cell's coordinates.
    pub fn outline_of(&self, name: &str, views: &Views) -> Result<Rect> {
        let (reference, cell) = self.subcell(name)?;
        Ok(cell.bbox(views)?.transformed(&reference.transform))
    }

    /// Vias from one metal level to another at a grid point, with a landing pad on every level between.
    /// A pad between the ends stands alone, so it is drawn large enough for the minimum metal area (Mn.d).
    pub fn via_stack(&mut self, from: u8, to: u8, x: Nm, y: Nm) -> Result<()> {
        let (low, high) = (from.min(to), from.max(to));
        let pad = Rect::centred(x, y, rules::VIA_PAD, rules::VIA_PAD)?;
        let lone = Rect::centred(x, y, rules::LONE_PAD, rules::LONE_PAD)?;
        for level in low..=high {
            self.metal(level, if level == low || level == high { pad } else { lone })?;
        }
        for level in low..high {
            self.rect(rules::via_above(level)?, Rect::centred(x, y, rules::VIA_SIZE, rules::VIA_SIZE)?);
        }
        Ok(())
    }

    /// A row of vias above `level` along the middle of an overlap of two metals at least VIA_PAD tall.
    pub fn via_row(&mut self, level: u8, area: Rect) -> Result<usize> {
        let enclosure = rules::METAL_END_OVER_VIA;
        if area.height() < rules::VIA_SIZE + 2 * enclosure {
            bail!("{}: a via row needs {} nm of height, not {}", self.name, rules::VIA_SIZE + 2 * enclosure, area.height());
        }
        let centres = row_centres(area.x0 + enclosure, area.x1 - enclosure, rules::VIA_SIZE, rules::VIA_SIZE + rules::VIA_SPACE);
        for x in &centres {
            self.rect(rules::via_above(level)?, Rect::centred(*x, area.centre_y(), rules::VIA_SIZE, rules::VIA_SIZE)?);
        }
        Ok(centres.len())
    }

    /// A row of contacts along the middle of `area`, between `low` and `high` along x.
    pub fn contact_row(&mut self, area: Rect, low: Nm, high: Nm) -> Result<usize> {
        let centres = row_centres(low, high, rules::CONT_SIZE, rules::CONT_SIZE + rules::CONT_SPACE);
        for x in &centres {
            self.rect(rules::CONT, Rect::centred(*x, area.centre_y(), rules::CONT_SIZE, rules::CONT_SIZE)?);
        }
        Ok(centres.len())
    }

    /// A column of contacts along the middle of `area`, between `low` and `high` along y.
    pub fn contact_column(&mut self, area: Rect, low: Nm, high: Nm) -> Result<usize> {
        let centres = row_centres(low, high, rules::CONT_SIZE, rules::CONT_SIZE + rules::CONT_SPACE);
        for y in &centres {
            self.rect(rules::CONT, Rect::centred(area.centre_x(), *y, rules::CONT_SIZE, rules::CONT_SIZE)?);
        }
        Ok(centres.len())
    }

    pub fn label(&mut self, text: &str, level: u8, rect: Rect) -> Result<()> {
        rules::metal(level)?;
        self.labels.push(Label { text: text.to_string(), level, rect });
        Ok(())
    }

    /// The box around every shape and placed device.
    pub fn bbox(&self, views: &Views) -> Result<Rect> {
        let mut boxes = self.shapes.iter().map(|(_, rect)| *rect).collect::<Vec<_>>();
        for placed in &self.placed {
            let view = views.get(&placed.device).ok_or_else(|| anyhow!("{}: no view of {}", self.name, placed.device))?;
            boxes.push(view.bbox.transformed(&placed.transform));
        }
        for reference in &self.references {
            boxes.push(self.outline_of(&reference.name, views)?);
        }
        boxes.into_iter().reduce(|a, b| a.union(&b)).ok_or_else(|| anyhow!("{}: nothing is drawn", self.name))
    }

    /// Write the cell and the devices it places into one GDS file.
    pub fn write_gds(&self, views: &Views, path: &Path) -> Result<()> {
        let library = self.library(views)?;
        library.save(path).map_err(|error| anyhow!("{}: {error:?}", path.display())).with_context(|| format!("writing {}", self.name))
    }

    /// The GDS library of the cell, the cells it places and their devices, as write_gds saves it.
    pub fn library(&self, views: &Views) -> Result<GdsLibrary> {
        let mut library = GdsLibrary::new(&self.name);
        library.units = GdsUnits::new(1e-3, 1e-9);

        // Copy each placed device's cell from its PCell GDS
        let mut used: BTreeSet<&str> = self.placed.iter().map(|placed| placed.device.as_str()).collect();
        for cell in self.cells.values() {
            used.extend(cell.placed.iter().map(|placed| placed.device.as_str()));
        }
        let mut copied = BTreeSet::new();
        for name in used {
            let view = views.get(name).ok_or_else(|| anyhow!("{}: no view of {name}", self.name))?;
            let drawn = GdsLibrary::open(&view.gds).map_err(|error| anyhow!("{}: {error:?}", view.gds.display()))?;
            if (drawn.units.db_unit() - 1e-9).abs() > 1e-15 {
                bail!("{}: database unit is {} m, not 1 nm", view.gds.display(), drawn.units.db_unit());
            }
            let mut found = false;
            for structure in drawn.structs {
                found |= structure.name == name;
                if copied.insert(structure.name.clone()) {
                    library.structs.push(structure);
                }
            }
            if !found {
                bail!("{}: holds no cell {name}", view.gds.display());
            }
        }

        // Add the placed cells, then this one
        for cell in self.cells.values() {
            if !copied.insert(cell.name.clone()) {
                bail!("{}: cell name {} is taken by a device", self.name, cell.name);
            }
            library.structs.push(cell.structure()?);
        }
        library.structs.push(self.structure()?);

        // Stamp every date with the Unix epoch, so a rebuild from the same design gives the same bytes
        library.set_all_dates(GdsDateTime { year: 70, month: 1, day: 1, hour: 0, minute: 0, second: 0 });
        Ok(library)
    }

    /// The cell's own shapes, labels and references, without the cells they point to.
    fn structure(&self) -> Result<GdsStruct> {
        let mut cell = GdsStruct::new(&self.name);
        for (layer, rect) in &self.shapes {
            cell.elems.push(boundary(*layer, rect));
        }
        for label in &self.labels {
            let metal = rules::metal(label.level)?;
            let pin = Layer { number: metal.number, datatype: rules::PIN_DATATYPE };
            cell.elems.push(boundary(pin, &label.rect));
            cell.elems.push(GdsElement::GdsTextElem(GdsTextElem {
                string: label.text.clone(),
                layer: metal.number,
                texttype: rules::TEXT_DATATYPE,
                xy: point(label.rect.centre_x(), label.rect.centre_y())?,
                ..Default::default()
            }));
        }
        let placements = self
            .placed
            .iter()
            .map(|placed| (&placed.device, &placed.transform))
            .chain(self.references.iter().map(|reference| (&reference.cell, &reference.transform)));
        for (name, transform) in placements {
            // GDS reflects about the x axis before it turns, and a mirror about the y axis is that reflection and half a turn
            let turns = transform.turns as u32 + if transform.mirror { 2 } else { 0 };
            let strans = (transform.mirror || transform.turns != 0)
                .then(|| GdsStrans { reflected: transform.mirror, angle: Some((turns % 4 * 90) as f64), ..Default::default() });
            cell.elems.push(GdsElement::GdsStructRef(GdsStructRef {
                name: name.clone(),
                xy: point(transform.dx, transform.dy)?,
                strans,
                ..Default::default()
            }));
        }
        Ok(cell)
    }
}

fn point(x: Nm, y: Nm) -> Result<GdsPoint> {
    let x = i32::try_from(x).map_err(|_| anyhow!("{x} nm is out of GDS range"))?;
    let y = i32::try_from(y).map_err(|_| anyhow!("{y} nm is out of GDS range"))?;
    Ok(GdsPoint::new(x, y))
}

fn boundary(layer: Layer, rect: &Rect) -> GdsElement {
    let (x0, y0, x1, y1) = (rect.x0 as i32, rect.y0 as i32, rect.x1 as i32, rect.y1 as i32);
    GdsElement::GdsBoundary(GdsBoundary {
        layer: layer.number,
        datatype: layer.datatype,
        xy: GdsPoint::vec(&[(x0, y0), (x1, y0), (x1, y1), (x0, y1), (x0, y0)]),
        ..Default::default()
    })
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn via_stack_lands_on_every_level() {
        let mut canvas = Canvas::new("stack");
        canvas.via_stack(3, 1, 0, 0).unwrap();
        let layers: Vec<Layer> = canvas.shapes.iter().map(|(layer, _)| *layer).collect();
        for level in 1..=3 {
            assert!(layers.contains(&rules::metal(level).unwrap()));
        }
        assert!(layers.contains(&rules::via_above(1).unwrap()) && layers.contains(&rules::via_above(2).unwrap()));
        assert!(!layers.contains(&rules::via_above(3).unwrap()));
        let via = canvas.shapes.iter().find(|(layer, _)| *layer == rules::via_above(1).unwrap()).unwrap().1;
        let pad = canvas.shapes[0].1;
        assert!(via.x0 - pad.x0 >= rules::METAL_END_OVER_VIA && via.y0 - pad.y0 >= rules::METAL_END_OVER_VIA);
        assert!(canvas.via_stack(1, 6, 0, 0).is_err());
        assert!(canvas.via_stack(1, 2, 3, 0).is_err());
    }

    #[test]
    fn via_row_keeps_spacing_and_enclosure() {
        let mut canvas = Canvas::new("row");
        let area = Rect::new(0, 0, 2_000, 300).unwrap();
        let count = canvas.via_row(1, area).unwrap();
        assert_eq!(count, 5);
        let vias: Vec<Rect> = canvas.shapes.iter().map(|(_, rect)| *rect).collect();
        assert!(vias.iter().all(|via| via.x0 >= area.x0 + rules::METAL_END_OVER_VIA && via.x1 <= area.x1 - rules::METAL_END_OVER_VIA));
        for pair in vias.windows(2) {
            assert!(pair[1].x0 - pair[0].x1 >= rules::VIA_SPACE);
        }
        assert!(canvas.via_row(1, Rect::new(0, 0, 2_000, 250).unwrap()).is_err());
    }

    #[test]
    fn contacts_stay_inside() {
        let mut canvas = Canvas::new("contacts");
        let bar = Rect::new(0, 0, 1_000, 300).unwrap();
        let count = canvas.contact_row(bar, 70, 930).unwrap();
        assert_eq!(count, 3);
        assert!(canvas.shapes.iter().all(|(layer, rect)| *layer == rules::CONT && bar.contains(rect)));
    }

    #[test]
    fn contact_column_stays_inside() {
        let mut canvas = Canvas::new("column");
        let bar = Rect::new(0, 0, 300, 1_000).unwrap();
        assert_eq!(canvas.contact_column(bar, 70, 930).unwrap(), 3);
        assert!(canvas.shapes.iter().all(|(layer, rect)| *layer == rules::CONT && bar.contains(rect) && rect.centre_x() == 150));
    }

    fn shifter() -> Canvas {
        let mut cell = Canvas::new("shifter");
        cell.metal(2, Rect::new(100, 0, 400, 300).unwrap()).unwrap();
        cell.label("in", 2, Rect::new(100, 0, 400, 300).unwrap()).unwrap();
        cell
    }

    #[test]
    fn turned_references_are_written_as_placed() {
        let mut top = Canvas::new("top");
        let turned = Transform::new(2_000, 500, true).unwrap().turned(3);
        top.place_cell("XT", &shifter(), turned).unwrap();
        top.place_cell("XU", &shifter(), turned.mirrored()).unwrap();
        top.place_cell("XV", &shifter(), Transform::new(0, -4_000, false).unwrap().turned(1)).unwrap();
        let library = top.library(&Views::new()).unwrap();
        let flat = crate::layout::lef::flatten(&library, "top").unwrap();
        let metal2 = rules::metal(2).unwrap();
        for name in ["XT", "XU", "XV"] {
            let (_, pin) = top.pin(name, "in").unwrap();
            println!("{name}: in at {pin:?}");
            assert!(flat.iter().any(|(layer, rect)| *layer == metal2 && *rect == pin), "{name} is written elsewhere");
        }
    }

    #[test]
    fn pin_is_found_through_a_mirrored_reference() {
        let mut top = Canvas::new("top");
        let placement = Transform::new(-1_000, 500, false).unwrap();
        top.place_cell("XL", &shifter(), placement).unwrap();
        top.place_cell("XR", &shifter(), placement.mirrored()).unwrap();
        let (level, left) = top.pin("XL", "in").unwrap();
        let (_, right) = top.pin("XR", "in").unwrap();
        println!("in at {left:?} and, mirrored, at {right:?}");
        assert_eq!(level, 2);
        assert_eq!(left, Rect::new(-900, 500, -600, 800).unwrap());
        assert_eq!(right, left.mirrored());
        assert_eq!(top.outline_of("XR", &Views::new()).unwrap(), Rect::new(600, 500, 900, 800).unwrap());
        assert_eq!(top.cells.len(), 1);
    }

    #[test]
    fn missing_subcell_or_pin_is_named() {
        let mut top = Canvas::new("top");
        top.place_cell("XL", &shifter(), Transform::new(0, 0, false).unwrap()).unwrap();
        let error = top.pin("XM", "in").unwrap_err().to_string();
        assert!(error.contains("no subcell XM"), "{error}");
        let error = top.pin("XL", "out").unwrap_err().to_string();
        assert!(error.contains("XL (shifter) has no pin out"), "{error}");
        assert!(top.place_cell("XL", &shifter(), Transform::new(0, 0, false).unwrap()).is_err());
        let error = top.clone().place_cell("XT", &top, Transform::new(0, 0, false).unwrap()).unwrap_err().to_string();
        assert!(error.contains("in itself"), "{error}");
    }

    #[test]
    fn nested_cells_are_written_once_by_reference() {
        let mut middle = Canvas::new("middle");
        middle.place_cell("X1", &shifter(), Transform::new(0, 0, false).unwrap()).unwrap();
        let mut top = Canvas::new("top");
        top.place_cell("XA", &middle, Transform::new(0, 0, false).unwrap()).unwrap();
        top.place_cell("XB", &middle, Transform::new(2_000, 0, true).unwrap()).unwrap();
        let library = top.library(&Views::new()).unwrap();
        let names: Vec<&str> = library.structs.iter().map(|structure| structure.name.as_str()).collect();
        println!("written cells: {names:?}");
        assert_eq!(names, ["middle", "shifter", "top"]);
        let cell = library.structs.iter().find(|structure| structure.name == "top").unwrap();
        let mirrored = cell.elems.iter().filter(|elem| matches!(elem, GdsElement::GdsStructRef(reference) if reference.strans.as_ref().is_some_and(|strans| strans.reflected))).count();
        assert_eq!(mirrored, 1);
    }

    #[test]
    fn written_cell_reads_back() {
        let mut canvas = Canvas::new("probe");
        canvas.metal(1, Rect::new(0, 0, 1_000, 300).unwrap()).unwrap();
        canvas.label("vss", 1, Rect::new(0, 0, 500, 300).unwrap()).unwrap();
        let path = std::env::temp_dir().join(format!("levsize-canvas-{}.gds", std::process::id()));
        canvas.write_gds(&Views::new(), &path).unwrap();
        let library = GdsLibrary::open(&path).unwrap();
        std::fs::remove_file(&path).unwrap();
        let cell = library.structs.iter().find(|structure| structure.name == "probe").unwrap();
        assert_eq!(cell.elems.len(), 3);
        assert!(cell.elems.iter().any(|elem| matches!(elem, GdsElement::GdsTextElem(text) if text.string == "vss" && text.texttype == 25)));
    }
}
