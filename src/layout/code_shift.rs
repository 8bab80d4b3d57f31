// Code shifter floorplan

use super::canvas::Canvas;
use super::geometry::{Nm, Rect, Transform};
use super::pcells::Views;
use super::rules;
use super::Drawn;
use crate::circuit::Cell;
use anyhow::{anyhow, bail, Result};
use std::collections::BTreeMap;

/// Space between neighbouring shifters, enough for their wells of different nets.
const SPACE: Nm = rules::NWELL_SPACE;
const STRAP: Nm = 400;

/// Place the shifters side by side in bit order, join their rails and label each bit on its own shifter's pins.
pub fn draw(cell: &Cell, views: &Views, drawn: &Drawn) -> Result<Canvas> {
    let mut canvas = Canvas::new(&cell.name);
    if cell.subcells.is_empty() || !cell.instances.is_empty() {
        bail!("a code shifter holds level shifters only");
    }

    // Place the shifters in a row
    let mut x = 0;
    for subcell in &cell.subcells {
        let shifter = drawn.get(&subcell.cell).ok_or_else(|| anyhow!("subcell {} places {}, which has no layout", subcell.name, subcell.cell))?;
        let outline = shifter.bbox(views)?;
        canvas.place_cell(&subcell.name, shifter, Transform::new(x - outline.x0, -outline.y0, false)?)?;
        x += outline.width() + SPACE;
    }

    // Collect each net's pins across the shifters
    let mut pins: BTreeMap<&str, Vec<Pin>> = BTreeMap::new();
    for subcell in &cell.subcells {
        let ports = &drawn[&subcell.cell].labels;
        if ports.len() != subcell.nets.len() {
            bail!("{}: {} has {} labelled ports for {} nets", cell.name, subcell.name, ports.len(), subcell.nets.len());
        }
        let inner = cell_ports(drawn, &subcell.cell)?;
        let outline = canvas.outline_of(&subcell.name, views)?;
        for (port, net) in inner.iter().zip(&subcell.nets) {
            let (level, rect) = canvas.pin(&subcell.name, port)?;
            let rail = rect.x0 <= outline.x0 && rect.x1 >= outline.x1;
            pins.entry(net.as_str()).or_default().push(Pin { level, rect, rail });
        }
    }

    // Join shared nets and label every port
    for port in &cell.ports {
        let found = pins.get(port.as_str()).ok_or_else(|| anyhow!("port {port} reaches no shifter"))?;
        let (level, rect) = join(&mut canvas, found).map_err(|error| anyhow!("port {port}: {error}"))?;
        canvas.label(port, level, rect)?;
    }
    Ok(canvas)
}

/// Port order of a drawn cell, as its labels give it.
fn cell_ports(drawn: &Drawn, cell: &str) -> Result<Vec<String>> {
    let canvas = drawn.get(cell).ok_or_else(|| anyhow!("{cell} has no layout"))?;
    Ok(canvas.labels.iter().map(|label| label.text.clone()).collect())
}

/// A subcell's pin in the top cell; a rail runs across its whole subcell.
#[derive(Debug, Clone, Copy)]
pub struct Pin {
    pub level: u8,
    pub rect: Rect,
    pub rail: bool,
}

/// Copy a lone pin into the top cell, bridge rails that share one band, or strap pins at one height in Metal3.
pub fn join(canvas: &mut Canvas, pins: &[Pin]) -> Result<(u8, Rect)> {
    let Pin { level, rect: first, .. } = *pins.first().ok_or_else(|| anyhow!("no pins to join"))?;
    if pins.len() == 1 {
        canvas.metal(level, first)?;
        return Ok((level, first));
    }
    if pins.iter().all(|pin| pin.rail && pin.level == level && pin.rect.y0 == first.y0 && pin.rect.y1 == first.y1) {
        let span = pins.iter().map(|pin| pin.rect).fold(first, |a, b| a.union(&b));
        canvas.metal(level, span)?;
        return Ok((level, span));
    }
    if pins.iter().all(|pin| pin.rect.centre_y() == first.centre_y()) {
        let y = first.centre_y();
        for Pin { level, rect, .. } in pins {
            if rect.height() < rules::VIA_PAD || rect.width() < rules::VIA_PAD {
                bail!("a pin of {} x {} nm is too small for a via stack", rect.width(), rect.height());
            }
            canvas.via_stack(*level, 3, rect.centre_x(), y)?;
        }
        let centres = pins.iter().map(|pin| pin.rect.centre_x());
        let (low, high) = (centres.clone().min().unwrap_or(0), centres.max().unwrap_or(0));
        let strap = Rect::new(low - rules::VIA_PAD / 2, y - STRAP / 2, high + rules::VIA_PAD / 2, y + STRAP / 2)?;
        canvas.metal(3, strap)?;
        return Ok((3, strap));
    }
    bail!("the pins lie neither in one band nor at one height")
}

#[cfg(test)]
mod tests {
    use super::*;

    fn rect(x0: Nm, y0: Nm, x1: Nm, y1: Nm) -> Rect {
        Rect::new(x0, y0, x1, y1).unwrap()
    }

    fn pin(level: u8, rect: Rect, rail: bool) -> Pin {
        Pin { level, rect, rail }
    }

    #[test]
    fn shared_pins_are_joined() {
        let mut canvas = Canvas::new("probe");
        println!("bridging two rails");
        let (level, rail) = join(&mut canvas, &[pin(1, rect(0, 0, 1_000, 1_000), true), pin(1, rect(3_000, 0, 4_000, 1_000), true)]).unwrap();
        assert_eq!((level, rail), (1, rect(0, 0, 4_000, 1_000)));

        // Pins that are no rails are strapped above, even in one band
        let (level, strap) = join(&mut canvas, &[pin(1, rect(0, 5_000, 1_000, 6_000), false), pin(1, rect(3_000, 5_000, 4_000, 6_000), true)]).unwrap();
        assert_eq!(level, 3);
        assert_eq!((strap.x0, strap.x1), (350, 3_650));
        let (level, strap) = join(&mut canvas, &[pin(1, rect(0, 7_000, 1_000, 8_000), false), pin(2, rect(3_000, 7_200, 4_000, 7_800), false)]).unwrap();
        println!("strap on Metal{level} at {strap:?}");
        assert_eq!(level, 3);
        let error = join(&mut canvas, &[pin(1, rect(0, 0, 1_000, 1_000), true), pin(1, rect(3_000, 400, 4_000, 2_000), true)]).unwrap_err();
        assert!(error.to_string().contains("neither"), "{error}");
    }

    #[test]
    fn shifters_sit_apart_and_bits_are_labelled() {
        let mut shifter = Canvas::new("level_shift");
        for (port, level, at) in [
            ("in", 2, Rect::new(-4_000, 1_500, -3_700, 1_800)),
            ("out", 2, Rect::new(200, 4_500, 500, 4_800)),
            ("vdd", 1, Rect::new(-4_300, 7_500, -3_500, 8_500)),
            ("vcc", 1, Rect::new(-5_000, 9_000, 4_000, 10_000)),
            ("vss", 1, Rect::new(-5_000, 0, 4_000, 1_000)),
        ] {
            canvas_pin(&mut shifter, port, level, at.unwrap());
        }
        let ports = ["code0", "code1", "hv0", "hv1", "vdd", "vcc", "vss"];
        let mut cell = Cell::new("code_shift", &ports);
        let inner = Cell::new("level_shift", &["in", "out", "vdd", "vcc", "vss"]);
        for bit in 0..2 {
            cell.place(&format!("XL{bit}"), &inner, &[&format!("code{bit}"), &format!("hv{bit}"), "vdd", "vcc", "vss"]).unwrap();
        }
        let drawn = Drawn::from([("level_shift".to_string(), shifter)]);
        let canvas = draw(&cell, &Views::new(), &drawn).unwrap();

        // Check the spacing and the labels
        let left = canvas.outline_of("XL0", &Views::new()).unwrap();
        let right = canvas.outline_of("XL1", &Views::new()).unwrap();
        println!("shifters at {left:?} and {right:?}");
        assert_eq!(right.x0 - left.x1, SPACE);
        let found: Vec<(&str, u8)> = canvas.labels.iter().map(|label| (label.text.as_str(), label.level)).collect();
        assert_eq!(found, [("code0", 2), ("code1", 2), ("hv0", 2), ("hv1", 2), ("vdd", 3), ("vcc", 1), ("vss", 1)]);
        let (_, vss) = canvas.labels.iter().map(|label| (label.text.as_str(), label.rect)).find(|(text, _)| *text == "vss").unwrap();
        assert_eq!((vss.x0, vss.x1), (left.x0, right.x1));
    }

    fn canvas_pin(canvas: &mut Canvas, port: &str, level: u8, at: Rect) {
        canvas.metal(level, at).unwrap();
        canvas.label(port, level, at).unwrap();
    }
}
