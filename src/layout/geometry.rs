// Grid geometry

use crate::devices::GRID_NM;
use anyhow::{bail, Result};

/// A length or coordinate in nanometres.
pub type Nm = i64;

pub fn on_grid(value: Nm) -> bool {
    value.rem_euclid(GRID_NM) == 0
}

pub fn snap_down(value: Nm) -> Nm {
    value - value.rem_euclid(GRID_NM)
}

pub fn snap_up(value: Nm) -> Nm {
    let rest = value.rem_euclid(GRID_NM);
    if rest == 0 {
        value
    } else {
        value + GRID_NM - rest
    }
}

/// Middle of two coordinates, on the grid below it where it falls between grid points.
pub fn middle(low: Nm, high: Nm) -> Nm {
    snap_down((low + high).div_euclid(2))
}

/// An axis-aligned rectangle with every edge on the grid.
#[derive(Debug, Clone, Copy, PartialEq, Eq, Hash, PartialOrd, Ord)]
pub struct Rect {
    pub x0: Nm,
    pub y0: Nm,
    pub x1: Nm,
    pub y1: Nm,
}

impl Rect {
    pub fn new(x0: Nm, y0: Nm, x1: Nm, y1: Nm) -> Result<Self> {
        let (x0, x1) = (x0.min(x1), x0.max(x1));
        let (y0, y1) = (y0.min(y1), y0.max(y1));
        if x0 == x1 || y0 == y1 {
            bail!("rectangle ({x0}, {y0}; {x1}, {y1}) nm has no area");
        }
        if ![x0, y0, x1, y1].into_iter().all(on_grid) {
            bail!("rectangle ({x0}, {y0}; {x1}, {y1}) nm is off the {GRID_NM} nm grid");
        }
        Ok(Self { x0, y0, x1, y1 })
    }

    pub fn from_corners(corners: [Nm; 4]) -> Result<Self> {
        Self::new(corners[0], corners[1], corners[2], corners[3])
    }

    /// A rectangle of the given size around a grid point; odd halves fail.
    pub fn centred(x: Nm, y: Nm, width: Nm, height: Nm) -> Result<Self> {
        Self::new(x - width / 2, y - height / 2, x + width - width / 2, y + height - height / 2)
    }

    pub fn width(&self) -> Nm {
        self.x1 - self.x0
    }

    pub fn height(&self) -> Nm {
        self.y1 - self.y0
    }

    pub fn centre_x(&self) -> Nm {
        middle(self.x0, self.x1)
    }

    pub fn centre_y(&self) -> Nm {
        middle(self.y0, self.y1)
    }

    pub fn area(&self) -> i128 {
        self.width() as i128 * self.height() as i128
    }

    pub fn union(&self, other: &Rect) -> Rect {
        Rect { x0: self.x0.min(other.x0), y0: self.y0.min(other.y0), x1: self.x1.max(other.x1), y1: self.y1.max(other.y1) }
    }

    pub fn grown(&self, by: Nm) -> Result<Rect> {
        Rect::new(self.x0 - by, self.y0 - by, self.x1 + by, self.y1 + by)
    }

    /// True where the two share area; touching edges do not count.
    pub fn overlaps(&self, other: &Rect) -> bool {
        self.x0 < other.x1 && other.x0 < self.x1 && self.y0 < other.y1 && other.y0 < self.y1
    }

    pub fn contains(&self, other: &Rect) -> bool {
        self.x0 <= other.x0 && self.y0 <= other.y0 && other.x1 <= self.x1 && other.y1 <= self.y1
    }

    /// Mirror image about the y axis.
    pub fn mirrored(&self) -> Rect {
        Rect { x0: -self.x1, y0: self.y0, x1: -self.x0, y1: self.y1 }
    }

    pub fn transformed(&self, transform: &Transform) -> Rect {
        let (ax, ay) = transform.apply(self.x0, self.y0);
        let (bx, by) = transform.apply(self.x1, self.y1);
        Rect { x0: ax.min(bx), y0: ay.min(by), x1: ax.max(bx), y1: ay.max(by) }
    }
}

/// Optional mirror about the y axis, then quarter turns counter-clockwise, then a shift on the grid.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub struct Transform {
    pub dx: Nm,
    pub dy: Nm,
    pub mirror: bool,
    pub turns: u8,
}

impl Transform {
    pub fn new(dx: Nm, dy: Nm, mirror: bool) -> Result<Self> {
        if !on_grid(dx) || !on_grid(dy) {
            bail!("placement ({dx}, {dy}) nm is off the {GRID_NM} nm grid");
        }
        Ok(Self { dx, dy, mirror, turns: 0 })
    }

    /// The same placement, turned counter-clockwise by `turns` quarters before the shift.
    pub fn turned(&self, turns: u8) -> Transform {
        Transform { turns: (self.turns + turns) % 4, ..*self }
    }

    pub fn apply(&self, x: Nm, y: Nm) -> (Nm, Nm) {
        let x = if self.mirror { -x } else { x };
        let (x, y) = match self.turns {
            0 => (x, y),
            1 => (-y, x),
            2 => (-x, -y),
            _ => (y, -x),
        };
        (x + self.dx, y + self.dy)
    }

    /// The same placement seen in the mirror about the y axis.
    pub fn mirrored(&self) -> Transform {
        Transform { dx: -self.dx, dy: self.dy, mirror: !self.mirror, turns: (4 - self.turns) % 4 }
    }
}

/// Parts of the span [low, high] that no blocked span touches, in order.
pub fn free_spans(low: Nm, high: Nm, blocked: &[(Nm, Nm)]) -> Vec<(Nm, Nm)> {
    let mut blocked: Vec<(Nm, Nm)> = blocked.to_vec();
    blocked.sort();
    let mut spans = Vec::new();
    let mut start = low;
    for (block_low, block_high) in blocked {
        if block_high <= start || block_low >= high {
            continue;
        }
        if block_low > start {
            spans.push((start, block_low));
        }
        start = start.max(block_high);
    }
    if start < high {
        spans.push((start, high));
    }
    spans
}

/// Centres of as many items of `size` at `pitch` as fit in [low, high], as one centred row.
pub fn row_centres(low: Nm, high: Nm, size: Nm, pitch: Nm) -> Vec<Nm> {
    if high - low < size || pitch <= 0 {
        return Vec::new();
    }
    let count = (high - low - size) / pitch + 1;
    let used = size + (count - 1) * pitch;
    let first = snap_down(low + (high - low - used) / 2 + size / 2);
    (0..count).map(|index| first + index * pitch).collect()
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn snapping_goes_the_right_way() {
        assert_eq!(snap_down(12), 10);
        assert_eq!(snap_up(12), 15);
        assert_eq!(snap_down(-12), -15);
        assert_eq!(snap_up(-12), -10);
        assert_eq!(snap_up(-10), -10);
        assert_eq!(middle(0, 15), 5);
        assert_eq!(middle(-15, 0), -10);
    }

    #[test]
    fn rectangle_off_the_grid_fails() {
        assert!(Rect::new(0, 0, 160, 240).is_ok());
        let error = Rect::new(0, 0, 162, 240).unwrap_err();
        assert!(error.to_string().contains("off the 5 nm grid"), "{error}");
        assert!(Rect::new(3, 0, 160, 240).is_err());
        assert!(Rect::centred(0, 0, 190, 300).is_ok());
        assert!(Rect::centred(0, 0, 195, 300).is_err());
        assert!(Rect::centred(2, 0, 190, 300).is_err());
    }

    #[test]
    fn rectangle_without_area_fails() {
        assert!(Rect::new(0, 0, 0, 240).is_err());
        assert!(Rect::new(10, 5, 100, 5).is_err());
    }

    #[test]
    fn corners_are_ordered() {
        let rect = Rect::new(100, 50, -100, -50).unwrap();
        assert_eq!((rect.x0, rect.y0, rect.x1, rect.y1), (-100, -50, 100, 50));
        assert_eq!(rect.width(), 200);
        assert_eq!(rect.centre_x(), 0);
    }

    #[test]
    fn mirror_and_shift() {
        let rect = Rect::new(20, -430, 980, -130).unwrap();
        let left = Transform::new(-4_500, 4_800, false).unwrap();
        let right = left.mirrored();
        assert_eq!(rect.transformed(&left), Rect::new(-4_480, 4_370, -3_520, 4_670).unwrap());
        assert_eq!(rect.transformed(&right), rect.transformed(&left).mirrored());
        assert!(Transform::new(2, 0, false).is_err());
    }

    #[test]
    fn turns_and_mirrors_commute_as_placed() {
        let rect = Rect::new(0, 0, 3_000, 1_000).unwrap();
        let turned = Transform::new(500, 0, false).unwrap().turned(3);
        assert_eq!(rect.transformed(&turned), Rect::new(500, -3_000, 1_500, 0).unwrap());
        assert_eq!(rect.transformed(&turned.mirrored()), rect.transformed(&turned).mirrored());
        let both = Transform::new(0, 200, true).unwrap().turned(1);
        assert_eq!(rect.transformed(&both.mirrored()), rect.transformed(&both).mirrored());
        assert_eq!(both.turned(3).turns, 0);
    }

    #[test]
    fn union_overlap_and_growth() {
        let a = Rect::new(0, 0, 100, 100).unwrap();
        let b = Rect::new(100, 0, 200, 50).unwrap();
        assert!(!a.overlaps(&b));
        assert_eq!(a.union(&b), Rect::new(0, 0, 200, 100).unwrap());
        assert!(a.grown(50).unwrap().overlaps(&b));
        assert!(a.union(&b).contains(&b));
        assert!(a.grown(3).is_err());
    }

    #[test]
    fn free_spans_skip_blocks() {
        assert_eq!(free_spans(0, 100, &[]), vec![(0, 100)]);
        assert_eq!(free_spans(0, 100, &[(-10, 20), (80, 120)]), vec![(20, 80)]);
        assert_eq!(free_spans(0, 100, &[(40, 50), (10, 20)]), vec![(0, 10), (20, 40), (50, 100)]);
        assert!(free_spans(0, 100, &[(-5, 105)]).is_empty());
    }

    #[test]
    fn rows_are_centred_and_fit() {
        assert_eq!(row_centres(0, 160, 160, 340), vec![80]);
        assert!(row_centres(0, 150, 160, 340).is_empty());
        let centres = row_centres(0, 1_000, 160, 340);
        assert_eq!(centres.len(), 3);
        assert!(centres[0] - 80 >= 0 && centres[2] + 80 <= 1_000);
        assert!(centres.iter().all(|centre| on_grid(*centre)));
    }
}
