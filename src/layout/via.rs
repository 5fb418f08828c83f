use super::Cell;
use crate::geom::{Nm, Point, Rect};
use crate::tech::{self, CutRule, Layer};

/// Centred, as many as fit
pub fn cut_array(region: &Rect, size: Nm, space: Nm) -> Vec<Rect> {
    let fit = |length: Nm| if length < size { 0 } else { (length - size) / (size + space) + 1 };
    let (columns, rows) = (fit(region.width()), fit(region.height()));
    let used_x = columns * size + (columns - 1).max(0) * space;
    let used_y = rows * size + (rows - 1).max(0) * space;
    let x0 = region.x0 + snap((region.width() - used_x) / 2);
    let y0 = region.y0 + snap((region.height() - used_y) / 2);
    let mut cuts = Vec::new();
    for column in 0..columns {
        for row in 0..rows {
            let x = x0 + column * (size + space);
            let y = y0 + row * (size + space);
            cuts.push(Rect::new(x, y, x + size, y + size));
        }
    }
    cuts
}

fn snap(value: Nm) -> Nm {
    crate::geom::snap_down(value, tech::GRID)
}

/// Square landing pad side
fn pad_side(layer: Layer, rules: &[&CutRule]) -> Nm {
    let mut side = layer.min_width().unwrap_or(0);
    for rule in rules {
        if rule.below == layer {
            side = side.max(rule.size + 2 * rule.below_enclosure);
        }
        if rule.above == layer {
            side = side.max(rule.size + 2 * rule.above_enclosure);
        }
    }
    if let Some(area) = layer.min_area() {
        while (side as i128) * (side as i128) < area {
            side += tech::GRID;
        }
    }
    crate::geom::snap_up(side, 2 * tech::GRID)
}

/// One cut per level
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct ViaStack {
    pub from: Layer,
    pub to: Layer,
}

impl ViaStack {
    pub fn new(from: Layer, to: Layer) -> Self {
        ViaStack { from, to }
    }

    pub fn rules(&self) -> Vec<&'static CutRule> {
        let (low, high) = (self.from.level().unwrap_or(0), self.to.level().unwrap_or(0));
        tech::CUTS.iter().filter(|rule| {
            let level = rule.below.level().unwrap_or(usize::MAX);
            level >= low && level < high
        }).collect()
    }

    pub fn draw(&self, cell: &mut Cell, centre: Point) {
        let rules = self.rules();
        for rule in &rules {
            cell.rect(rule.cut, Rect::from_centre(centre, rule.size, rule.size));
        }
        for layer in Layer::CONDUCTORS {
            let touching: Vec<&CutRule> = rules.iter().copied().filter(|rule| rule.below == layer || rule.above == layer).collect();
            if !touching.is_empty() {
                let side = pad_side(layer, &touching);
                cell.rect(layer, Rect::from_centre(centre, side, side));
            }
        }
    }
}

/// Ends extend half a width
pub fn wire(cell: &mut Cell, layer: Layer, from: Point, to: Point, width: Nm) {
    let half = width / 2;
    cell.rect(layer, Rect::from_points(from, to).grow(half));
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn cuts_keep_size_and_space() {
        let cuts = cut_array(&Rect::new(0, 0, 1000, 170), 170, 170);
        assert_eq!(cuts.len(), 3);
        assert!(cuts.windows(2).all(|pair| pair[1].x0 - pair[0].x1 == 170));
        assert!(cuts.iter().all(|cut| cut.width() == 170 && cut.height() == 170));
    }

    #[test]
    fn too_small_region_holds_no_cut() {
        assert!(cut_array(&Rect::new(0, 0, 160, 500), 170, 170).is_empty());
    }

    #[test]
    fn stack_from_li1_to_met2_has_two_cuts_and_three_pads() {
        let mut cell = Cell::new("stack");
        ViaStack::new(Layer::Li1, Layer::Met2).draw(&mut cell, Point::new(0, 0));
        assert_eq!(cell.on(Layer::Mcon).count(), 1);
        assert_eq!(cell.on(Layer::Via).count(), 1);
        let pad = *cell.on(Layer::Met1).next().unwrap();
        let cut = *cell.on(Layer::Via).next().unwrap();
        assert!(pad.enclosure(&cut).iter().all(|&side| side >= tech::MET1_VIA_ENCLOSURE_END));
        assert!(pad.area() >= tech::MET1_AREA);
    }
}
