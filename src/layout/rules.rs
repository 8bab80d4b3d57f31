// SG13G2 layers and drawing rules

use super::geometry::Nm;
use anyhow::{bail, Result};

/// A GDS layer and datatype.
#[derive(Debug, Clone, Copy, PartialEq, Eq, Hash, PartialOrd, Ord)]
pub struct Layer {
    pub number: i16,
    pub datatype: i16,
}

const fn drawing(number: i16) -> Layer {
    Layer { number, datatype: 0 }
}

pub const ACTIV: Layer = drawing(1);
pub const GATPOLY: Layer = drawing(5);
pub const CONT: Layer = drawing(6);
pub const PSD: Layer = drawing(14);
pub const NWELL: Layer = drawing(31);
pub const THICK_GATE_OX: Layer = drawing(44);
pub const TOP_VIA1: Layer = drawing(125);
pub const TOP_METAL1: Layer = drawing(126);

const METALS: [Layer; 5] = [drawing(8), drawing(10), drawing(30), drawing(50), drawing(67)];
const VIAS: [Layer; 4] = [drawing(19), drawing(29), drawing(49), drawing(66)];

/// Datatypes of a metal's pin shapes and of its port text, which Magic and the LVS deck read.
pub const PIN_DATATYPE: i16 = 2;
pub const TEXT_DATATYPE: i16 = 25;

/// Metal1 to Metal5 by level, 1 to 5.
pub fn metal(level: u8) -> Result<Layer> {
    match level {
        1..=5 => Ok(METALS[level as usize - 1]),
        _ => bail!("Metal{level} is not a routing layer (Metal1 to Metal5)"),
    }
}

/// The via between a metal level and the one above it.
pub fn via_above(level: u8) -> Result<Layer> {
    match level {
        1..=4 => Ok(VIAS[level as usize - 1]),
        _ => bail!("no via above Metal{level} in the routing layers"),
    }
}

/// Level of a metal drawing layer, if it is one.
pub fn metal_level(layer: Layer) -> Option<u8> {
    METALS.iter().position(|metal| *metal == layer).map(|index| index as u8 + 1)
}

// Contacts (Cnt.a, Cnt.b, Cnt.c, Cnt.d, Cnt.e)
pub const CONT_SIZE: Nm = 160;
pub const CONT_SPACE: Nm = 180;
pub const ACTIV_OVER_CONT: Nm = 70;
pub const GATPOLY_OVER_CONT: Nm = 70;
pub const CONT_ON_GATPOLY_TO_ACTIV: Nm = 140;

// Substrate tie implant (pSD.c1) and Activ width (Act.a)
pub const PSD_OVER_ACTIV: Nm = 30;
pub const ACTIV_WIDTH: Nm = 150;

// Metal1 (M1.a, M1.b, M1.e) and Metal1 over Cont at a line end (M1.c1)
pub const METAL1_WIDTH: Nm = 160;
pub const METAL1_SPACE: Nm = 180;
pub const METAL1_WIDE_SPACE: Nm = 220;
pub const METAL1_END_OVER_CONT: Nm = 50;

// Metal2 to Metal5 (Mn.a, Mn.b, Mn.e)
pub const METAL_WIDTH: Nm = 200;
pub const METAL_SPACE: Nm = 210;
pub const METAL_WIDE_SPACE: Nm = 240;

// Via1 to Via4 (V1.a, V1.b, Vn.a, Vn.b) and metal over a via at a line end (V1.c1, Vn.c1)
pub const VIA_SIZE: Nm = 190;
pub const VIA_SPACE: Nm = 220;
pub const METAL_END_OVER_VIA: Nm = 50;

// NWell enclosure of an N+ tie, thin (NW.e) and in ThickGateOx (NW.e1), space between wells of different nets (NW.b1)
pub const NWELL_OVER_TIE: Nm = 400;
pub const NWELL_OVER_THICK_TIE: Nm = 620;
pub const NWELL_SPACE: Nm = 1_800;

// ThickGateOx extension over Activ (TGO.a)
pub const THICK_OX_OVER_ACTIV: Nm = 270;

// Metal5 enclosure of MIM (MIM.c)
pub const MIM_ENCLOSURE: Nm = 600;

// TopVia1 (TV1.a, TV1.d) and TopMetal1 (TM1.a)
pub const TOP_VIA1_SIZE: Nm = 420;
pub const TOP_METAL1_OVER_TOP_VIA1: Nm = 420;
pub const TOP_METAL1_WIDTH: Nm = 1_640;

/// Side of a square pad that stands alone on Metal2 to Metal5 and still meets the minimum area (Mn.d).
pub const LONE_PAD: Nm = 400;

/// Side of a square landing pad that holds one via on every metal.
pub const VIA_PAD: Nm = 300;
const _: () = assert!(VIA_PAD >= VIA_SIZE + 2 * METAL_END_OVER_VIA && VIA_PAD >= CONT_SIZE + 2 * METAL1_END_OVER_CONT);

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn routing_layers() {
        assert_eq!(metal(1).unwrap(), Layer { number: 8, datatype: 0 });
        assert_eq!(metal(5).unwrap(), Layer { number: 67, datatype: 0 });
        assert!(metal(0).is_err() && metal(6).is_err());
        assert_eq!(via_above(4).unwrap(), Layer { number: 66, datatype: 0 });
        assert!(via_above(5).is_err());
        assert_eq!(metal_level(Layer { number: 30, datatype: 0 }), Some(3));
        assert_eq!(metal_level(GATPOLY), None);
    }
}
