use super::via::cut_array;
use super::Cell;
use crate::geom::{Nm, Point, Rect};
use crate::tech::{self, Layer};

/// res_xhigh_po, drawn upright
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Resistor {
    pub w: Nm,
    /// body length, extracted as l
    pub l: Nm,
}

#[derive(Clone, Debug)]
pub struct ResistorDrawn {
    pub cell: Cell,
    /// met1, lower then upper
    pub heads: [Rect; 2],
    pub body: Rect,
    pub poly: Rect,
}

impl Resistor {
    pub fn height(&self) -> Nm {
        self.l + 2 * tech::XHIGH_PO_HEAD
    }

    /// Poly lower left at origin
    pub fn draw(&self, origin: Point) -> ResistorDrawn {
        let mut cell = Cell::new("resistor");
        let head = tech::XHIGH_PO_HEAD;
        let poly = Rect::new(origin.x, origin.y, origin.x + self.w, origin.y + self.height());
        let body = Rect::new(poly.x0, poly.y0 + head, poly.x1, poly.y1 - head);
        cell.rect(Layer::Poly, poly);
        cell.rect(Layer::PolyRes, body);
        cell.rect(Layer::Urpm, poly.grow(tech::URPM_POLY_ENCLOSURE));
        cell.rect(Layer::Psdm, poly.grow(tech::PSDM_RES_ENCLOSURE));
        cell.rect(Layer::Npc, poly.grow(tech::NPC_RES_ENCLOSURE));

        // Magic takes 0.08 um of the body into each contact region and slots it along the resistor.
        let enclosure = tech::XHIGH_PO_SLOT_ENCLOSURE;
        let lower = Rect::new(poly.x0, poly.y0, poly.x1, body.y0 + enclosure);
        let upper = Rect::new(poly.x0, body.y1 - enclosure, poly.x1, poly.y1);
        let mut heads = [lower, upper];
        for (index, region) in [lower, upper].iter().enumerate() {
            let slots = cut_array(&region.grow(-enclosure), tech::XHIGH_PO_SLOT_WIDTH, tech::XHIGH_PO_SLOT_SPACE);
            let slots: Vec<Rect> = slots.iter().map(|cut| Rect::new(cut.x0, region.y0 + enclosure, cut.x1, region.y1 - enclosure)).collect();
            let span = crate::geom::bounds(slots.iter()).expect("resistor head holds a slot");
            let slots = dedup(slots);
            for slot in &slots {
                cell.rect(Layer::Licon1, *slot);
            }
            let li = span.grow(tech::LI_LICON_ENCLOSURE_END);
            cell.rect(Layer::Li1, li);
            for mcon in cut_array(&li.grow(-60), tech::MCON_SIZE, tech::MCON_SPACE) {
                cell.rect(Layer::Mcon, mcon);
            }
            cell.rect(Layer::Met1, li);
            heads[index] = li;
        }
        ResistorDrawn { cell, heads, body, poly }
    }
}

fn dedup(mut slots: Vec<Rect>) -> Vec<Rect> {
    slots.sort_by_key(|slot| (slot.x0, slot.y0));
    slots.dedup();
    slots
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn body_is_l_by_w_between_two_heads() {
        let drawn = Resistor { w: 1410, l: 20_000 }.draw(Point::new(0, 0));
        assert_eq!((drawn.body.width(), drawn.body.height()), (1410, 20_000));
        let slots: Vec<&Rect> = drawn.cell.on(Layer::Licon1).collect();
        assert_eq!(slots.len(), 4);
        assert!(slots.iter().all(|slot| slot.width() == tech::XHIGH_PO_SLOT_WIDTH && slot.height() == tech::XHIGH_PO_SLOT_LENGTH));
        assert!(slots.iter().all(|slot| !slot.overlaps(&drawn.body)));
    }
}
