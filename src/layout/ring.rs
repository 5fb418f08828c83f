use super::via::cut_array;
use super::Cell;
use crate::geom::{Nm, Rect};
use crate::tech::{self, Layer};

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum TapKind {
    /// p+ tap to the substrate
    Ptap,
    /// n+ tap, caller draws well
    Ntap,
}

/// Holds a contact with 0.12 um all round
pub const TAP_WIDTH: Nm = 410;

/// Contacted tap strip
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Tap {
    pub kind: TapKind,
    pub rect: Rect,
}

impl Tap {
    pub fn draw(&self, cell: &mut Cell) {
        let implant = match self.kind {
            TapKind::Ptap => Layer::Psdm,
            TapKind::Ntap => Layer::Nsdm,
        };
        cell.rect(Layer::Tap, self.rect);
        cell.rect(implant, self.rect.grow(tech::SDM_DIFF_ENCLOSURE));
        let inner = self.rect.grow(-tech::TAP_LICON_ENCLOSURE_END);
        for licon in cut_array(&inner, tech::LICON_SIZE, tech::LICON_SPACE) {
            cell.rect(Layer::Licon1, licon);
        }
        cell.rect(Layer::Li1, self.rect);
        for mcon in cut_array(&inner, tech::MCON_SIZE, tech::MCON_SPACE) {
            cell.rect(Layer::Mcon, mcon);
        }
        cell.rect(Layer::Met1, self.rect);
    }
}

/// Closed ring, inner stays clear
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct GuardRing {
    pub kind: TapKind,
    pub inner: Rect,
}

impl GuardRing {
    pub fn outer(&self) -> Rect {
        self.inner.grow(TAP_WIDTH)
    }

    /// Bottom and top full width
    pub fn sides(&self) -> [Rect; 4] {
        let (inner, outer) = (self.inner, self.outer());
        [
            Rect::new(outer.x0, outer.y0, outer.x1, inner.y0),
            Rect::new(outer.x0, inner.y1, outer.x1, outer.y1),
            Rect::new(outer.x0, inner.y0, inner.x0, inner.y1),
            Rect::new(inner.x1, inner.y0, outer.x1, inner.y1),
        ]
    }

    pub fn draw(&self, cell: &mut Cell) {
        for rect in self.sides() {
            Tap { kind: self.kind, rect }.draw(cell);
        }
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn ring_is_closed_and_clear_inside() {
        let ring = GuardRing { kind: TapKind::Ptap, inner: Rect::new(0, 0, 5000, 3000) };
        let sides = ring.sides();
        let covered: i128 = sides.iter().map(Rect::area).sum();
        assert_eq!(covered, ring.outer().area() - ring.inner.area());
        assert!(sides.iter().all(|side| !side.overlaps(&ring.inner)));
        // sides meet along their length
        for (a, b) in [(0, 2), (0, 3), (1, 2), (1, 3)] {
            let (dx, dy) = sides[a].gap(&sides[b]);
            assert_eq!((dx, dy), (0, 0), "sides {a} and {b}");
        }
    }

    #[test]
    fn ntap_gets_n_implant() {
        let mut cell = Cell::new("tap");
        Tap { kind: TapKind::Ntap, rect: Rect::new(0, 0, TAP_WIDTH, 2000) }.draw(&mut cell);
        assert_eq!(cell.on(Layer::Nsdm).count(), 1);
        assert!(cell.on(Layer::Licon1).count() >= 4);
    }
}
