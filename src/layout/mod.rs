// Layout views

mod canvas;
mod cml_stage;
pub mod geometry;
mod lef;
pub mod pcells;
pub mod rules;

use crate::circuit::Cell;
use crate::staging::Staging;
use anyhow::{bail, Context, Result};
use canvas::Canvas;
use pcells::Views;
use std::collections::BTreeMap;
use std::path::Path;

/// Cells that have a floorplan, and so a layout.
pub const DRAWN: [&str; 1] = ["cml_stage"];

fn floorplan(cell: &Cell, views: &Views) -> Result<Canvas> {
    match cell.name.as_str() {
        "cml_stage" => cml_stage::draw(cell, views),
        _ => bail!("no floorplan for this cell yet"),
    }
}

/// Draw every cell's devices with KLayout, then place, route and write each cell to build/gds.
pub fn emit_gds(build: &Path, cells: &[Cell]) -> Result<()> {
    let kit = pcells::kit_klayout()?;

    // Collect each sized device once
    let mut devices = BTreeMap::new();
    for cell in cells {
        for instance in &cell.instances {
            devices.insert(pcells::device_name(&instance.device), instance.device);
        }
    }

    // Draw the PCells
    let drawn = Staging::new(&build.join("pcells"))?;
    let views = pcells::draw(&kit, drawn.path(), &devices)?;

    // Assemble each cell
    let written = Staging::new(&build.join("gds"))?;
    for cell in cells {
        let canvas = floorplan(cell, &views).with_context(|| format!("laying out {}", cell.name))?;
        let path = written.path().join(format!("{}.gds", cell.name));
        canvas.write_gds(&views, &path)?;
        let outline = canvas.bbox(&views)?;
        println!(
            "layout: {} is {:.3} x {:.3} um with {} devices and {} shapes",
            cell.name,
            outline.width() as f64 / 1000.0,
            outline.height() as f64 / 1000.0,
            canvas.placed.len(),
            canvas.shapes.len()
        );
    }
    drawn.commit()?;
    written.commit()
}

/// Write a LEF abstract of every drawn cell to build/lef, from the PCells and layouts that emit_gds left in build.
pub fn emit_lef(build: &Path, cells: &[Cell]) -> Result<()> {
    let views = pcells::load(&build.join("pcells")).context("the PCells are not drawn; run levsize emit gds first")?;
    let written = Staging::new(&build.join("lef"))?;
    for cell in cells {
        if !DRAWN.contains(&cell.name.as_str()) {
            println!("lef: {} has no layout yet (pending row levsize:cell:{})", cell.name, cell.name);
            continue;
        }
        let canvas = floorplan(cell, &views).with_context(|| format!("laying out {}", cell.name))?;
        let library = canvas.library(&views)?;
        lef::check_layout(&library, &build.join("gds").join(format!("{}.gds", cell.name)))?;
        let outline = canvas.bbox(&views)?;
        let block = lef::abstract_of(&canvas, &library, outline, &cell.ports)?;
        lef::save(&block, &written.path().join(format!("{}.lef", cell.name)))?;
        let pin_shapes: usize = block.pins.iter().map(|(_, pieces)| pieces.len()).sum();
        println!(
            "lef: {} has {} pins of {} shapes and {} obstruction shapes",
            cell.name,
            block.pins.len(),
            pin_shapes,
            block.obstructions.len()
        );
    }
    written.commit()
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::devices::{Device, Mos, Npn13G2, Rppd};
    use gds21::{GdsElement, GdsLibrary};

    #[test]
    fn cml_stage_is_drawn_with_the_kit() {
        let mut cell = Cell::new("cml_stage", &["inp", "inn", "outp", "outn", "vbn", "vcc", "vss"]);
        let npn = Device::Npn(Npn13G2::new(1).unwrap());
        let load = Device::Res(Rppd::new(1_000, 7_400).unwrap());
        cell.add("XQ1", npn, &["outn", "inp", "tail", "vss"]).unwrap();
        cell.add("XQ2", npn, &["outp", "inn", "tail", "vss"]).unwrap();
        cell.add("XR1", load, &["vcc", "outn", "vss"]).unwrap();
        cell.add("XR2", load, &["vcc", "outp", "vss"]).unwrap();
        cell.add("XM1", Device::Mos(Mos::hv_nmos(4_000, 1_000, 2).unwrap()), &["tail", "vbn", "deg", "vss"]).unwrap();
        cell.add("XR3", Device::Res(Rppd::new(1_000, 3_600).unwrap()), &["deg", "vss", "vss"]).unwrap();

        // Draw it into a scratch build folder
        let build = std::env::temp_dir().join(format!("levsize-layout-{}", std::process::id()));
        println!("drawing cml_stage into {}", build.display());
        emit_gds(&build, &[cell.clone()]).unwrap();
        emit_lef(&build, &[cell]).unwrap();
        let library = GdsLibrary::open(build.join("gds/cml_stage.gds")).unwrap();
        let abstracts = lef21::LefLibrary::open(build.join("lef/cml_stage.lef")).unwrap();
        let leftovers = std::fs::read_dir(&build)
            .unwrap()
            .filter(|entry| entry.as_ref().unwrap().file_name().to_string_lossy().starts_with('.'))
            .count();
        std::fs::remove_dir_all(&build).unwrap();

        // Check the top cell, its labels and its devices
        let top = library.structs.iter().find(|structure| structure.name == "cml_stage").expect("no cml_stage cell");
        let mut labels: Vec<&str> = top
            .elems
            .iter()
            .filter_map(|elem| match elem {
                GdsElement::GdsTextElem(text) => Some(text.string.as_str()),
                _ => None,
            })
            .collect();
        labels.sort();
        assert_eq!(labels, ["inn", "inp", "outn", "outp", "vbn", "vcc", "vss"]);
        let references = top.elems.iter().filter(|elem| matches!(elem, GdsElement::GdsStructRef(_))).count();
        assert_eq!(references, 6);
        assert_eq!(library.structs.len(), 5);
        assert_eq!(leftovers, 0, "a temporary folder was left behind");

        // Check that each label lies on a pin of its own name and level
        let block = &abstracts.macros[0];
        assert_eq!(block.name, "cml_stage");
        for elem in &top.elems {
            let GdsElement::GdsTextElem(text) = elem else { continue };
            let layer = ["Metal1", "Metal2"][usize::from(text.layer == 10)];
            let (x, y) = (lef21::LefDecimal::new(text.xy.x as i64, 3), lef21::LefDecimal::new(text.xy.y as i64, 3));
            let pin = block.pins.iter().find(|pin| pin.name == text.string).expect("a port has no pin");
            let covered = pin.ports.iter().flat_map(|port| &port.layers).filter(|layers| layers.layer_name == layer).any(|layers| {
                layers.geometries.iter().any(|geometry| match geometry {
                    lef21::LefGeometry::Shape(lef21::LefShape::Rect(low, high)) => low.x <= x && x <= high.x && low.y <= y && y <= high.y,
                    _ => false,
                })
            });
            println!("label {} on {layer}: {}", text.string, if covered { "on its pin" } else { "off its pin" });
            assert!(covered, "label {} is not on its own pin", text.string);
        }
    }
}
