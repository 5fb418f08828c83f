use super::via::cut_array;
use super::Cell;
use crate::geom::{Nm, Point, Rect};
use crate::tech::{self, Layer};

/// Bottom plate past capm
pub const PLATE_MARGIN: Nm = 500;
/// Top plate contacts sit on a coarse grid because the capm itself carries the
/// current.
pub const CONTACT_PITCH: Nm = 2000;

/// cap_mim_m3_1
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Mim {
    pub w: Nm,
    pub l: Nm,
}

#[derive(Clone, Debug)]
pub struct MimDrawn {
    pub cell: Cell,
    pub capm: Rect,
    /// met3
    pub bottom: Rect,
    /// met4
    pub top: Rect,
}

impl Mim {
    /// capm lower left at origin
    pub fn draw(&self, origin: Point) -> MimDrawn {
        let mut cell = Cell::new("mim");
        let capm = Rect::new(origin.x, origin.y, origin.x + self.w, origin.y + self.l);
        let bottom = capm.grow(PLATE_MARGIN);
        cell.rect(Layer::Capm, capm);
        cell.rect(Layer::Met3, bottom);
        cell.rect(Layer::Met4, capm);
        let field = capm.grow(-(tech::CAPM_VIA3_ENCLOSURE + 360));
        for cut in cut_array(&field, tech::VIA3_SIZE, CONTACT_PITCH - tech::VIA3_SIZE) {
            cell.rect(Layer::Via3, cut);
        }
        MimDrawn { cell, capm, bottom, top: capm }
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn plates_enclose_the_capm() {
        let drawn = Mim { w: 10_000, l: 8_000 }.draw(Point::new(0, 0));
        assert!(drawn.bottom.enclosure(&drawn.capm).iter().all(|&side| side >= tech::MET3_CAPM_ENCLOSURE));
        assert_eq!(drawn.capm.area(), 10_000 * 8_000);
        for cut in drawn.cell.on(Layer::Via3) {
            assert!(drawn.capm.enclosure(cut).iter().all(|&side| side >= tech::CAPM_VIA3_ENCLOSURE));
        }
    }
}
