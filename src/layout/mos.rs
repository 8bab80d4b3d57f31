// MOSFETs, gate bars and ties

use super::canvas::Canvas;
use super::geometry::{Nm, Rect, Transform};
use super::pcells::DeviceView;
use super::rules;
use anyhow::{anyhow, bail, Result};

/// Height of a gate bar and of its contact pad.
pub const BAR: Nm = rules::CONT_SIZE + 2 * rules::GATPOLY_OVER_CONT;

/// Room below the Activ that a gate bar takes, the spacing to the strips included.
pub const BAR_DEPTH: Nm = 180 + BAR;

/// A MOSFET as placed, in the coordinates of the cell.
#[derive(Debug, Clone)]
pub struct Placed {
    pub sources: Vec<Rect>,
    pub drains: Vec<Rect>,
    pub activ: Rect,
    pub pad: Rect,
    pub outline: Rect,
}

/// Place a MOSFET and contact its gates on a poly bar below the fingers.
/// The strips of `passing` run down past the bar, so the pad, centred at `pad_x` in device coordinates, must clear them.
pub fn place(canvas: &mut Canvas, view: &DeviceView, transform: Transform, passing: &str, pad_x: Nm) -> Result<Placed> {
    let gates = view.span("g")?;
    let sources: Vec<Rect> = view.shapes("s").iter().map(|shape| shape.rect).collect();
    let drains: Vec<Rect> = view.shapes("d").iter().map(|shape| shape.rect).collect();
    let activ = view.span("s")?.union(&view.span("d")?);
    if activ.y0 - gates.y0 < 180 - rules::GATPOLY_OVER_CONT {
        bail!("{}: the gates end too close to the Activ for a gate bar", view.name);
    }

    // Draw the bar and its contact pad
    let pad = Rect::centred(pad_x, gates.y0 - BAR / 2, BAR, BAR)?;
    let strips = if passing == "s" { &sources } else { &drains };
    if let Some(strip) = strips.iter().find(|strip| strip.x0 - rules::METAL1_SPACE < pad.x1 && pad.x0 < strip.x1 + rules::METAL1_SPACE) {
        bail!("{}: the gate pad at x = {pad_x} nm lies within Metal1 space of the strip at x = {}", view.name, strip.x0);
    }
    let bar = Rect::new(gates.x0.min(pad.x0), pad.y0, gates.x1.max(pad.x1), pad.y1)?;
    canvas.place(&view.name, transform);
    canvas.rect(rules::GATPOLY, bar.transformed(&transform));
    let pad = pad.transformed(&transform);
    canvas.metal(1, pad)?;
    canvas.rect(rules::CONT, Rect::centred(pad.centre_x(), pad.centre_y(), rules::CONT_SIZE, rules::CONT_SIZE)?);

    let moved = |rects: &[Rect]| rects.iter().map(|rect| rect.transformed(&transform)).collect::<Vec<_>>();
    Ok(Placed {
        sources: moved(&sources),
        drains: moved(&drains),
        activ: activ.transformed(&transform),
        pad,
        outline: view.bbox.union(&bar).transformed(&transform),
    })
}

/// Join strips with a Metal1 bus of the given height at `y0`, above or below them, and run each strip to it.
pub fn bus(canvas: &mut Canvas, strips: &[Rect], y0: Nm, height: Nm) -> Result<Rect> {
    let span = strips.iter().copied().reduce(|a, b| a.union(&b)).ok_or_else(|| anyhow!("{}: no strips to join", canvas.name))?;
    let bus = Rect::new(span.x0, y0, span.x1, y0 + height)?;
    if bus.overlaps(&span) {
        bail!("{}: a bus at y = {y0} nm runs through the strips it joins", canvas.name);
    }
    canvas.metal(1, bus)?;
    for strip in strips {
        canvas.metal(1, Rect::new(strip.x0, strip.y0.min(bus.y0), strip.x1, strip.y1.max(bus.y1))?)?;
    }
    Ok(bus)
}

/// A substrate or well tie: Activ with a row of contacts under a Metal1 strip, in pSD for a substrate tie.
pub fn tie(canvas: &mut Canvas, activ: Rect, substrate: bool) -> Result<()> {
    canvas.rect(rules::ACTIV, activ);
    if substrate {
        canvas.rect(rules::PSD, activ.grown(rules::PSD_OVER_ACTIV)?);
    }
    canvas.metal(1, activ)?;
    let count = canvas.contact_row(activ, activ.x0 + rules::ACTIV_OVER_CONT, activ.x1 - rules::ACTIV_OVER_CONT)?;
    if count == 0 {
        bail!("{}: a tie of {} nm holds no contact", canvas.name, activ.width());
    }
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::layout::pcells::Terminal;
    use std::path::PathBuf;

    fn nmos() -> DeviceView {
        let terminal = |name: &str, layer: rules::Layer, rect: [Nm; 4]| Terminal { name: name.into(), layer, rect: Rect::from_corners(rect).unwrap() };
        let metal1 = rules::metal(1).unwrap();
        DeviceView {
            name: "nmos_w0p5".into(),
            pcell: "nmos".into(),
            gds: PathBuf::new(),
            bbox: Rect::new(0, -180, 810, 680).unwrap(),
            terminals: vec![
                terminal("s", metal1, [70, 0, 230, 500]),
                terminal("d", metal1, [580, 0, 740, 500]),
                terminal("g", rules::GATPOLY, [340, -180, 470, 680]),
            ],
        }
    }

    #[test]
    fn gate_pad_clears_the_passing_strips() {
        let mut canvas = Canvas::new("probe");
        let view = nmos();
        let placed = place(&mut canvas, &view, Transform::new(-1_000, 2_000, true).unwrap(), "s", 560).unwrap();
        println!("pad at {:?}, outline {:?}", placed.pad, placed.outline);
        assert_eq!(placed.pad, Rect::new(-1_710, 1_520, -1_410, 1_820).unwrap());
        assert!(placed.sources[0].x0 - placed.pad.x1 >= rules::METAL1_SPACE);
        let contact = canvas.shapes.iter().find(|(layer, _)| *layer == rules::CONT).unwrap().1;
        let bar = canvas.shapes.iter().find(|(layer, _)| *layer == rules::GATPOLY).unwrap().1;
        assert!(bar.contains(&contact) && placed.pad.contains(&contact));
        assert!(placed.activ.y0 - (contact.y1) >= rules::CONT_ON_GATPOLY_TO_ACTIV);
        let error = place(&mut canvas, &view, Transform::new(0, 0, false).unwrap(), "s", 300).unwrap_err();
        assert!(error.to_string().contains("Metal1 space"), "{error}");
    }

    #[test]
    fn bus_joins_strips_from_either_side() {
        let mut canvas = Canvas::new("bus");
        let strips = [Rect::new(0, 0, 160, 1_000).unwrap(), Rect::new(830, 0, 990, 1_000).unwrap()];
        let above = bus(&mut canvas, &strips, 1_300, 300).unwrap();
        let below = bus(&mut canvas, &strips, -600, 300).unwrap();
        assert_eq!((above.x0, above.x1, below.y1), (0, 990, -300));
        let risers: Vec<Rect> = canvas.shapes.iter().map(|(_, rect)| *rect).filter(|rect| rect.width() == 160).collect();
        assert!(risers.iter().any(|riser| riser.y0 == 0 && riser.y1 == 1_600));
        assert!(risers.iter().any(|riser| riser.y0 == -600 && riser.y1 == 1_000));
        assert!(bus(&mut canvas, &strips, 500, 300).is_err());
    }

    #[test]
    fn tie_is_contacted() {
        let mut canvas = Canvas::new("tie");
        tie(&mut canvas, Rect::new(0, 0, 2_000, 700).unwrap(), true).unwrap();
        assert!(canvas.shapes.iter().any(|(layer, _)| *layer == rules::PSD));
        assert!(canvas.shapes.iter().filter(|(layer, _)| *layer == rules::CONT).count() >= 5);
        assert!(tie(&mut canvas, Rect::new(0, 0, 200, 700).unwrap(), false).is_err());
    }
}
