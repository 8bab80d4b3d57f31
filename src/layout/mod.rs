// Layout views

mod bias;
mod canvas;
mod cap_bank;
mod cml_stage;
mod parts;
mod code_shift;
pub mod geometry;
mod lef;
mod level_shift;
mod lv_rows;
#[cfg(test)]
mod mock;
mod mos;
pub mod pcells;
pub mod rules;
mod vcdl;
mod vcdl_mix;
mod vcdl_stage;
mod vctrl_shift;

use crate::circuit::Cell;
use crate::staging::Staging;
use anyhow::{bail, Context, Result};
use canvas::Canvas;
use pcells::Views;
use std::collections::BTreeMap;
use std::path::Path;

/// Cells that have a floorplan, and so a layout.
pub const DRAWN: [&str; 12] = ["bias", "cml_stage", "level_shift", "code_shift", "cap_bank", "vcdl_stage", "vcdl_mix", "vctrl_shift", "vcdl", "pfd", "cp1", "cp2"];

/// Drawn cells by name, for the cells that place them.
type Drawn = BTreeMap<String, Canvas>;

fn floorplan(cell: &Cell, views: &Views, drawn: &Drawn) -> Result<Canvas> {
    for subcell in &cell.subcells {
        if !drawn.contains_key(&subcell.cell) {
            bail!("subcell {} places {}, which has no layout", subcell.name, subcell.cell);
        }
    }
    match cell.name.as_str() {
        "bias" => bias::draw(cell, views),
        "cml_stage" => cml_stage::draw(cell, views),
        "level_shift" => level_shift::draw(cell, views),
        "code_shift" => code_shift::draw(cell, views, drawn),
        "cap_bank" => cap_bank::draw(cell, views),
        "vcdl_stage" => vcdl_stage::draw(cell, views, drawn),
        "vcdl_mix" => vcdl_mix::draw(cell, views, drawn),
        "vctrl_shift" => vctrl_shift::draw(cell, views),
        "vcdl" => vcdl::draw(cell, views, drawn),
        "pfd" | "cp1" | "cp2" => lv_rows::draw(cell, views),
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
    let mut finished = Drawn::new();
    for cell in cells {
        let canvas = floorplan(cell, &views, &finished).with_context(|| format!("laying out {}", cell.name))?;
        let path = written.path().join(format!("{}.gds", cell.name));
        canvas.write_gds(&views, &path)?;
        let outline = canvas.bbox(&views)?;
        println!(
            "layout: {} is {:.3} x {:.3} um with {} devices, {} subcells and {} shapes",
            cell.name,
            outline.width() as f64 / 1000.0,
            outline.height() as f64 / 1000.0,
            canvas.placed.len(),
            canvas.references.len(),
            canvas.shapes.len()
        );
        finished.insert(cell.name.clone(), canvas);
    }
    drawn.commit()?;
    written.commit()
}

/// Write a LEF abstract of every drawn cell to build/lef, from the PCells and layouts that emit_gds left in build.
pub fn emit_lef(build: &Path, cells: &[Cell]) -> Result<()> {
    let views = pcells::load(&build.join("pcells")).context("the PCells are not drawn; run levsize emit gds first")?;
    let written = Staging::new(&build.join("lef"))?;
    let mut finished = Drawn::new();
    for cell in cells {
        if !DRAWN.contains(&cell.name.as_str()) {
            println!("lef: {} has no layout yet (pending row levsize:cell:{})", cell.name, cell.name);
            continue;
        }
        let canvas = floorplan(cell, &views, &finished).with_context(|| format!("laying out {}", cell.name))?;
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
        finished.insert(cell.name.clone(), canvas);
    }
    written.commit()
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::devices::{Device, Mos, Npn13G2, Rppd};
    use gds21::{GdsElement, GdsLibrary};

    #[test]
    fn undrawn_subcell_is_named() {
        let load = Cell::new("load", &["a", "vss"]);
        let mut top = Cell::new("code_shift", &["a", "vss"]);
        top.place("XL0", &load, &["a", "vss"]).unwrap();
        let error = floorplan(&top, &Views::new(), &Drawn::new()).unwrap_err().to_string();
        println!("undrawn subcell: {error}");
        assert!(error.contains("XL0") && error.contains("load"), "{error}");
    }

    #[test]
    fn code_shift_places_its_shifters_by_reference() {
        let shifter = level_shift::tests::shifter();
        let ports = ["code0", "code1", "code2", "code3", "hv0", "hv1", "hv2", "hv3", "vdd", "vcc", "vss"];
        let code = code_shift::tests::code(&shifter, 4);
        assert_eq!(code.ports, ports);

        // Draw both into a scratch build folder
        let build = std::env::temp_dir().join(format!("levsize-hierarchy-{}", std::process::id()));
        println!("drawing code_shift into {}", build.display());
        emit_gds(&build, &[shifter.clone(), code.clone()]).unwrap();
        emit_lef(&build, &[shifter, code]).unwrap();
        let library = GdsLibrary::open(build.join("gds/code_shift.gds")).unwrap();
        let abstracts = lef21::LefLibrary::open(build.join("lef/code_shift.lef")).unwrap();
        std::fs::remove_dir_all(&build).unwrap();

        // Check that the shifter is written once and placed four times
        let names: Vec<&str> = library.structs.iter().map(|structure| structure.name.as_str()).collect();
        println!("cells in code_shift.gds: {names:?}");
        assert_eq!(names.iter().filter(|name| **name == "level_shift").count(), 1);
        let top = library.structs.iter().find(|structure| structure.name == "code_shift").unwrap();
        let placed = top.elems.iter().filter(|elem| matches!(elem, GdsElement::GdsStructRef(reference) if reference.name == "level_shift")).count();
        assert_eq!(placed, 4);
        let labels = top.elems.iter().filter(|elem| matches!(elem, GdsElement::GdsTextElem(_))).count();
        assert_eq!(labels, ports.len());
        let pins: Vec<&str> = abstracts.macros[0].pins.iter().map(|pin| pin.name.as_str()).collect();
        assert_eq!(pins, ports);
    }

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

    #[test]
    fn line_is_floorplanned_from_kit_outlines() {
        let mut stage = Cell::new("cml_stage", &["inp", "inn", "outp", "outn", "vbn", "vcc", "vss"]);
        stage.add("XQ1", Device::Npn(Npn13G2::new(1).unwrap()), &["outn", "inp", "tail", "vss"]).unwrap();
        stage.add("XQ2", Device::Npn(Npn13G2::new(1).unwrap()), &["outp", "inn", "tail", "vss"]).unwrap();
        stage.add("XR1", Device::Res(Rppd::new(1_000, 7_400).unwrap()), &["vcc", "outn", "vss"]).unwrap();
        stage.add("XR2", Device::Res(Rppd::new(1_000, 7_400).unwrap()), &["vcc", "outp", "vss"]).unwrap();
        stage.add("XM1", Device::Mos(Mos::hv_nmos(4_000, 1_000, 2).unwrap()), &["tail", "vbn", "deg", "vss"]).unwrap();
        stage.add("XR3", Device::Res(Rppd::new(1_000, 3_600).unwrap()), &["deg", "vss", "vss"]).unwrap();
        let bank = vcdl_mix::tests::bank();
        let codes = ["g0", "g1", "g2", "g3"];
        let mut delay = Cell::new("vcdl_stage", &["inp", "inn", "outp", "outn", "g0", "g1", "g2", "g3", "vbn", "vcc", "vss"]);
        delay.place("XA", &stage, &["inp", "inn", "midp", "midn", "vbn", "vcc", "vss"]).unwrap();
        delay.place("XB", &stage, &["midp", "midn", "outp", "outn", "vbn", "vcc", "vss"]).unwrap();
        for (name, on) in [("XKMP", "midp"), ("XKMN", "midn"), ("XKOP", "outp"), ("XKON", "outn")] {
            delay.place(name, &bank, &[on, "g0", "g1", "g2", "g3", "vss"]).unwrap();
        }
        let mixer = vcdl_mix::tests::mixer(&bank);
        let control = vctrl_shift::tests::shifter();

        // Wire the line as the contract does
        let ports = ["inp", "inn", "outp", "outn", "g0", "g1", "g2", "g3", "vctrl", "vbn", "vdd", "vcc", "vss"];
        let mut line = Cell::new("vcdl", &ports);
        let mut previous = ("inp".to_string(), "inn".to_string());
        for index in 1..=4 {
            let next = (format!("n{index}p"), format!("n{index}n"));
            let nets = [previous.0.as_str(), &previous.1, &next.0, &next.1, codes[0], codes[1], codes[2], codes[3], "vbn", "vcc", "vss"];
            line.place(&format!("XS{index}"), &delay, &nets).unwrap();
            previous = next;
        }
        line.place("XSH", &control, &["vctrl", "sctrl", "sref", "vbn", "vdd", "vcc", "vss"]).unwrap();
        let mixer_nets = ["n3p", "n3n", "n4p", "n4n", "mixp", "mixn", "sctrl", "sref", "g0", "g1", "g2", "g3", "vbn", "vcc", "vss"];
        line.place("XMIX", &mixer, &mixer_nets).unwrap();
        line.place("XBUF", &stage, &["mixp", "mixn", "outp", "outn", "vbn", "vcc", "vss"]).unwrap();

        // Floorplan every cell in order from the kit's outlines
        let cells = [&stage, &bank, &delay, &mixer, &control, &line];
        let views = mock::views(&cells);
        let mut drawn = Drawn::new();
        for cell in cells {
            println!("floorplanning {}", cell.name);
            let canvas = floorplan(cell, &views, &drawn).unwrap();
            drawn.insert(cell.name.clone(), canvas);
        }
        let top = &drawn["vcdl"];
        let outline = top.bbox(&views).unwrap();
        println!("vcdl is {} x {} nm", outline.width(), outline.height());

        // Check the labels and that the line's inputs and outputs are mirror images
        let mut labelled: Vec<&str> = top.labels.iter().map(|label| label.text.as_str()).collect();
        labelled.sort();
        let mut expected = ports.to_vec();
        expected.sort();
        assert_eq!(labelled, expected);
        let at = |port: &str| top.labels.iter().find(|label| label.text == port).unwrap().rect;
        assert_eq!(at("inp"), at("inn").mirrored());
        assert_eq!(at("outp"), at("outn").mirrored());
        assert_eq!(top.references.len(), 7);

        // Check that the switch gates, vbn and vdd are pinned on the bottom edge
        for port in ["g0", "g1", "g2", "g3", "vbn", "vdd"] {
            println!("{port} is labelled at {:?}", at(port));
            assert_eq!(at(port).y0, outline.y0, "{port}");
        }
    }
}
