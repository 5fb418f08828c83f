use super::mim::Mim;
use super::place::{Placer, BAR};
use super::resistor::Resistor;
use super::ring::{TapKind, TAP_WIDTH};
use super::via::{wire, ViaStack};
use super::Cell;
use crate::cells::miller::{MIRROR_CHAIN, PAIR_CHAIN};
use crate::device::{find, Device};
use crate::geom::{nm, Nm, Point};
use crate::tech::Layer;

pub const RING_MARGIN: Nm = 1000;
pub const GROUP_GAP: Nm = 2500;
pub const WELL_PAST_TAP: Nm = 400;

pub fn draw(name: &str, devices: &[Device], ports: &[&str]) -> Cell {
    let mut placer = Placer::new(name, devices);
    let x0 = placer.rows_x();
    let chain = |names: &[&str]| -> Vec<&Device> { names.iter().map(|name| find(devices, name)).collect() };
    let mut y = 4000;

    // NMOS bias and sink
    let bias = placer.row(&[chain(&["mb"]), chain(&["mbn"]), chain(&["m7"])], x0, y);
    let outer = placer.ring(TapKind::Ptap, bias.grow(RING_MARGIN), "vss");
    y = outer.y1 + GROUP_GAP + RING_MARGIN + TAP_WIDTH;

    // mirror, own p-tap ring
    let mirror = placer.row(&[chain(&MIRROR_CHAIN)], x0, y);
    let outer = placer.ring(TapKind::Ptap, mirror.grow(RING_MARGIN), "vss");
    y = outer.y1 + GROUP_GAP + 2 * (RING_MARGIN + TAP_WIDTH) + WELL_PAST_TAP;

    // input pair, own well
    let pair = placer.row(&[chain(&PAIR_CHAIN)], x0, y);
    let taps = placer.ring(TapKind::Ntap, pair.grow(RING_MARGIN), "tail");
    let well = taps.grow(WELL_PAST_TAP);
    placer.cell.rect(Layer::Nwell, well);
    let outer = placer.ring(TapKind::Ptap, well.grow(RING_MARGIN), "vss");
    y = outer.y1 + GROUP_GAP + RING_MARGIN + TAP_WIDTH + WELL_PAST_TAP;

    // PMOS bias, tail, output
    let pmos = placer.row(&[chain(&["mbp"]), chain(&["mt"]), chain(&["m6"])], x0, y);
    let taps = placer.ring(TapKind::Ntap, pmos.grow(RING_MARGIN), "vdd");
    placer.cell.rect(Layer::Nwell, taps.grow(WELL_PAST_TAP));
    y = taps.y1 + WELL_PAST_TAP + GROUP_GAP;

    // Rz, then Cc
    let rz = find(devices, "rz");
    let resistor = Resistor { w: nm(rz.w), l: nm(rz.l) };
    let drawn = resistor.draw(Point::new(x0, y + 1000));
    placer.cell.append(&drawn.cell);
    for (head, net) in drawn.heads.iter().zip([&rz.nets[0], &rz.nets[1]]) {
        let centre = head.centre();
        ViaStack::new(Layer::Met1, Layer::Met2).draw(&mut placer.cell, centre);
        placer.bar(net, centre.y - BAR / 2, centre.x + 300, vec![]);
    }
    let cc = find(devices, "cc");
    let mim = Mim { w: nm(cc.w), l: nm(cc.l) };
    let plate_y = y + 7000;
    let drawn_mim = mim.draw(Point::new(drawn.poly.x1 + 6000, plate_y + super::mim::PLATE_MARGIN));
    placer.cell.append(&drawn_mim.cell);
    let (top_net, bottom_net) = (&cc.nets[0], &cc.nets[1]);
    let bottom = drawn_mim.bottom;

    // bottom plate, met3 tab
    let tab_x = bottom.x0 + 1500;
    let bottom_bar = bottom.y0 - 1000;
    wire(&mut placer.cell, Layer::Met3, Point::new(tab_x, bottom_bar), Point::new(tab_x, bottom.y0 + 100), 600);
    ViaStack::new(Layer::Met2, Layer::Met3).draw(&mut placer.cell, Point::new(tab_x, bottom_bar));
    placer.bar(bottom_net, bottom_bar - BAR / 2, tab_x + 300, vec![]);

    // top plate, met4 tab
    let tab_x = bottom.x1 - 1500;
    let top_bar = bottom.y0 - 2700;
    wire(&mut placer.cell, Layer::Met4, Point::new(tab_x, top_bar), Point::new(tab_x, drawn_mim.capm.y0 + 1000), 600);
    ViaStack::new(Layer::Met2, Layer::Met4).draw(&mut placer.cell, Point::new(tab_x, top_bar));
    placer.bar(top_net, top_bar - BAR / 2, tab_x + 300, vec![]);

    placer.finish(ports)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::cells::tia_amp;
    use crate::geom::Rect;
    use std::path::Path;

    fn devices() -> Vec<Device> {
        tia_amp::devices(&crate::sizing::read(Path::new("tests/cases/sizing_first_cut.json")).unwrap())
    }

    fn drawn() -> Cell {
        draw(tia_amp::NAME, &devices(), &tia_amp::PORTS)
    }

    #[test]
    fn every_port_is_labelled_on_metal() {
        let cell = drawn();
        for port in tia_amp::PORTS {
            let label = cell.labels.iter().find(|label| label.text == port).unwrap_or_else(|| panic!("no label {port}"));
            assert!(cell.on(Layer::Met3).any(|rect| rect.contains_point(label.at)), "{port} is not on met3");
        }
    }

    #[test]
    fn pair_has_its_own_well_apart_from_the_pmos_row() {
        let cell = drawn();
        let wells: Vec<&Rect> = cell.on(Layer::Nwell).collect();
        assert_eq!(wells.len(), 2);
        let (dx, dy) = wells[0].gap(wells[1]);
        assert!(dx.max(dy) >= crate::tech::NWELL_SPACE);
    }

    #[test]
    fn pair_and_mirror_each_lie_on_one_diffusion() {
        // mb, mbn, m7, mirror, pair, mbp, mt and m6
        let cell = drawn();
        assert_eq!(cell.on(Layer::Diff).count(), 8);
        let list = devices();
        let gates: u32 = list.iter().filter(|device| device.kind.is_transistor()).map(|device| device.fingers).sum();
        let drawn_gates = cell.on(Layer::Poly).filter(|rect| rect.height() > 1000).count();
        assert!(drawn_gates as u32 >= gates);
    }
}
