use super::via::cut_array;
use super::Cell;
use crate::geom::{Nm, Point, Rect};
use crate::tech::{self, Layer};

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum MosKind {
    Nfet,
    NfetLvt,
    Pfet,
}

/// Source or drain region width
pub const SD: Nm = 290;
/// Gate bar height
pub const GATE_BAR: Nm = 350;
/// Diffusion top to gate bar
pub const GATE_BAR_SPACE: Nm = 350;

/// One gate bar per segment
#[derive(Clone, Debug, PartialEq)]
pub struct Mos {
    pub kind: MosKind,
    pub w: Nm,
    pub l: Nm,
    pub segments: Vec<u32>,
}

#[derive(Clone, Debug)]
pub struct MosDrawn {
    pub cell: Cell,
    /// per region, left to right
    pub strips: Vec<Rect>,
    /// met1 per segment
    pub gate_pads: Vec<Rect>,
    pub diff: Rect,
    pub gates: Vec<Rect>,
}

/// Narrowest contacted gate bar
pub const BAR_MIN_WIDTH: Nm = 330;

impl Mos {
    pub fn new(kind: MosKind, w: Nm, l: Nm, fingers: u32) -> Self {
        Mos { kind, w, l, segments: vec![fingers] }
    }

    pub fn chain(kind: MosKind, w: Nm, l: Nm, segments: Vec<u32>) -> Self {
        Mos { kind, w, l, segments }
    }

    pub fn fingers(&self) -> u32 {
        self.segments.iter().sum()
    }

    pub fn width(&self) -> Nm {
        self.fingers() as Nm * (self.l + SD) + SD
    }

    /// Diffusion lower left at origin
    pub fn draw(&self, origin: Point, bar_above: Nm) -> MosDrawn {
        assert!(bar_above >= self.w + GATE_BAR_SPACE, "gate bar too low for w = {}", self.w);
        assert!(self.segments.iter().all(|&fingers| fingers > 0), "a segment has no finger");
        let mut cell = Cell::new("mos");
        let (x0, y0) = (origin.x, origin.y);
        let diff = Rect::new(x0, y0, x0 + self.width(), y0 + self.w);
        cell.rect(Layer::Diff, diff);
        let implant = match self.kind {
            MosKind::Nfet | MosKind::NfetLvt => Layer::Nsdm,
            MosKind::Pfet => Layer::Psdm,
        };
        cell.rect(implant, diff.grow(tech::SDM_DIFF_ENCLOSURE));
        if self.kind == MosKind::NfetLvt {
            cell.rect(Layer::Lvtn, diff.grow(tech::LVTN_GATE_ENCLOSURE));
        }

        // gates
        let bar_y = y0 + bar_above;
        let mut gates = Vec::new();
        for finger in 0..self.fingers() as Nm {
            let gx = x0 + SD + finger * (self.l + SD);
            gates.push(Rect::new(gx, y0, gx + self.l, y0 + self.w));
            cell.rect(Layer::Poly, Rect::new(gx, y0 - tech::POLY_GATE_EXTENSION, gx + self.l, bar_y + GATE_BAR));
        }

        // A bar beside other segments must not grow past its own gates, so it has to
        // be wide enough already.
        let mut gate_pads = Vec::new();
        let mut all_contacts: Option<Rect> = None;
        let mut first = 0usize;
        for &fingers in &self.segments {
            let last = first + fingers as usize - 1;
            let span = Rect::new(gates[first].x0, bar_y, gates[last].x1, bar_y + GATE_BAR);
            assert!(self.segments.len() == 1 || span.width() >= BAR_MIN_WIDTH, "a gate bar of {} nm beside another segment holds no contact", span.width());
            let bar = span.at_least(BAR_MIN_WIDTH, GATE_BAR);
            cell.rect(Layer::Poly, bar);
            let licons = cut_array(&bar.grow_xy(-tech::POLY_LICON_ENCLOSURE_END, -90), tech::LICON_SIZE, tech::LICON_SPACE);
            let contacts = crate::geom::bounds(licons.iter()).expect("gate bar holds a contact");
            for licon in &licons {
                cell.rect(Layer::Licon1, *licon);
            }
            all_contacts = Some(all_contacts.map_or(contacts, |seen| seen.union(&contacts)));
            let li = contacts.grow_xy(tech::LI_LICON_ENCLOSURE_END, 40).at_least(BAR_MIN_WIDTH, 250);
            cell.rect(Layer::Li1, li);
            for mcon in cut_array(&li.grow_xy(-40, 0), tech::MCON_SIZE, tech::MCON_SPACE) {
                cell.rect(Layer::Mcon, mcon);
            }
            let pad = li.grow_xy(0, 40);
            cell.rect(Layer::Met1, pad);
            gate_pads.push(pad);
            first = last + 1;
        }
        // one NPC over every gate contact, since separate ones would sit closer than npc.2
        cell.rect(Layer::Npc, all_contacts.expect("a gate contact").grow(tech::NPC_LICON_ENCLOSURE));

        // source and drain contacts
        let mut strips = Vec::new();
        for region in 0..=self.fingers() as Nm {
            let rx = x0 + region * (self.l + SD);
            let column = Rect::new(rx + 60, y0 + 60, rx + SD - 60, y0 + self.w - 60);
            let licons = cut_array(&column, tech::LICON_SIZE, tech::LICON_SPACE);
            let contacts = crate::geom::bounds(licons.iter()).expect("diffusion holds a contact");
            for licon in &licons {
                cell.rect(Layer::Licon1, *licon);
            }
            let li = contacts.grow_xy(0, tech::LI_LICON_ENCLOSURE_END);
            cell.rect(Layer::Li1, li);
            let mcons = cut_array(&li, tech::MCON_SIZE, tech::MCON_SPACE);
            let reach = crate::geom::bounds(mcons.iter()).expect("li1 strip holds an mcon");
            for mcon in &mcons {
                cell.rect(Layer::Mcon, *mcon);
            }
            let centre = rx + SD / 2;
            let half = tech::STRIP_HALF_WIDTH;
            let strip = Rect::new(centre - half, reach.y0 - tech::MET1_MCON_ENCLOSURE_END, centre + half, reach.y1 + tech::MET1_MCON_ENCLOSURE_END);
            cell.rect(Layer::Met1, strip);
            strips.push(strip);
        }
        MosDrawn { cell, strips, gate_pads, diff, gates }
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn drawn_gate_area_is_w_times_l() {
        let mos = Mos::new(MosKind::Pfet, 2000, 500, 3);
        let drawn = mos.draw(Point::new(0, 0), 2000 + GATE_BAR_SPACE);
        let channel: i128 = drawn.gates.iter().filter_map(|gate| gate.intersection(&drawn.diff)).map(|cut| cut.area()).sum();
        assert_eq!(channel, 3 * 2000 * 500);
        assert_eq!(drawn.strips.len(), 4);
    }

    #[test]
    fn chain_shares_its_diffusion_with_one_pad_per_segment() {
        let drawn = Mos::chain(MosKind::Pfet, 5000, 2000, vec![1, 4, 4, 1]).draw(Point::new(0, 0), 5000 + GATE_BAR_SPACE);
        assert_eq!(drawn.cell.on(Layer::Diff).count(), 1);
        assert_eq!(drawn.gates.len(), 10);
        assert_eq!(drawn.strips.len(), 11);
        assert_eq!(drawn.gate_pads.len(), 4);
        // one pitch everywhere, dummies included
        assert!(drawn.gates.windows(2).all(|pair| pair[1].x0 - pair[0].x0 == 2000 + SD));
        // neighbouring bars keep poly spacing
        let bars: Vec<&Rect> = drawn.cell.on(Layer::Poly).filter(|rect| rect.height() == GATE_BAR).collect();
        assert_eq!(bars.len(), 4);
        assert!(bars.windows(2).all(|pair| pair[0].gap(pair[1]).0 >= tech::POLY_SPACE));
    }

    #[test]
    fn contacts_keep_clear_of_gates() {
        let drawn = Mos::new(MosKind::Nfet, 1000, 150, 2).draw(Point::new(0, 0), 1400);
        for licon in drawn.cell.on(Layer::Licon1) {
            for gate in &drawn.gates {
                let (dx, dy) = licon.gap(gate);
                assert!(dx.max(dy) >= tech::LICON_GATE_SPACE, "{licon:?} {gate:?}");
            }
        }
    }

    #[test]
    fn nfet_has_n_implant_and_pfet_p_implant() {
        let n = Mos::new(MosKind::Nfet, 1000, 500, 1).draw(Point::new(0, 0), 1400);
        let p = Mos::new(MosKind::Pfet, 1000, 500, 1).draw(Point::new(0, 0), 1400);
        assert_eq!((n.cell.on(Layer::Nsdm).count(), n.cell.on(Layer::Psdm).count()), (1, 0));
        assert_eq!((p.cell.on(Layer::Nsdm).count(), p.cell.on(Layer::Psdm).count()), (0, 1));
    }

    #[test]
    fn lvt_nfet_lies_under_lvtn_and_the_others_have_none() {
        let lvt = Mos::new(MosKind::NfetLvt, 5000, 500, 4).draw(Point::new(0, 0), 5400);
        let implant: Vec<&Rect> = lvt.cell.on(Layer::Lvtn).collect();
        assert_eq!(implant.len(), 1);
        for gate in &lvt.gates {
            let (inside, gate) = (implant[0].grow(-tech::LVTN_GATE_ENCLOSURE), *gate);
            assert!(inside.contains(&gate), "{gate:?} is not 180 nm inside lvtn");
        }
        assert!(implant[0].width().min(implant[0].height()) >= tech::LVTN_WIDTH);
        assert_eq!(lvt.cell.on(Layer::Nsdm).count(), 1);
        for kind in [MosKind::Nfet, MosKind::Pfet] {
            assert_eq!(Mos::new(kind, 1000, 500, 1).draw(Point::new(0, 0), 1400).cell.on(Layer::Lvtn).count(), 0);
        }
    }
}
