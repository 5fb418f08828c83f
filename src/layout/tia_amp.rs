use super::mim::Mim;
use super::mos::{Mos, MosKind, GATE_BAR, GATE_BAR_SPACE};
use super::resistor::Resistor;
use super::ring::{GuardRing, TapKind, TAP_WIDTH};
use super::via::{wire, ViaStack};
use super::Cell;
use crate::amp::{Device, Kind};
use crate::geom::{nm, Nm, Point, Rect};
use crate::tech::Layer;
use std::collections::BTreeMap;

/// Height and pitch of the met2 bars that carry each net to the channel.
const BAR: Nm = 400;
const BAR_PITCH: Nm = 700;
/// met3 tracks of the channel, one for each net.
const TRACK: Nm = 400;
const TRACK_PITCH: Nm = 1000;
const BLOCK_GAP: Nm = 1000;
const RING_MARGIN: Nm = 1000;
const GROUP_GAP: Nm = 2500;
const WELL_PAST_TAP: Nm = 400;

/// A met2 bar from the channel to x_end at one height, with via1 drops at some x.
#[derive(Clone, Debug)]
struct Bar {
    net: String,
    y: Nm,
    x_end: Nm,
    drops: Vec<Nm>,
}

/// One transistor in a row with its drain, gate and source nets.
struct Block<'a> {
    device: &'a Device,
    mos: Mos,
}

fn mos_of(device: &Device) -> Mos {
    let kind = match device.kind {
        Kind::Nfet => MosKind::Nfet,
        Kind::Pfet => MosKind::Pfet,
        _ => panic!("{} is not a transistor", device.name),
    };
    Mos::new(kind, nm(device.w), nm(device.l), device.fingers)
}

struct Layout {
    cell: Cell,
    bars: Vec<Bar>,
}

impl Layout {
    fn bar(&mut self, net: &str, y: Nm, x_end: Nm, drops: Vec<Nm>) {
        self.bars.push(Bar { net: net.into(), y, x_end, drops });
    }

    /// Draws a row of transistors side by side with its bars below (sources and drains)
    /// and above (gates). Returns the row's bounds without the bars' run to the channel.
    fn row(&mut self, blocks: &[Block], x0: Nm, y0: Nm) -> Rect {
        let mut sd_nets: Vec<&str> = Vec::new();
        let mut gate_nets: Vec<&str> = Vec::new();
        for block in blocks {
            for net in [block.device.nets[2].as_str(), block.device.nets[0].as_str()] {
                if !sd_nets.contains(&net) {
                    sd_nets.push(net);
                }
            }
            let gate = block.device.nets[1].as_str();
            if !gate_nets.contains(&gate) {
                gate_nets.push(gate);
            }
        }
        let bar_y = |index: usize| y0 + index as Nm * BAR_PITCH;
        let diff_y = y0 + sd_nets.len() as Nm * BAR_PITCH + BAR;
        let tallest = blocks.iter().map(|block| block.mos.w).max().unwrap_or(0);
        let bar_above = tallest + GATE_BAR_SPACE;
        let gate_bar_y = |index: usize| diff_y + bar_above + GATE_BAR + 650 + index as Nm * BAR_PITCH;

        let mut x = x0;
        let mut sd_drops: Vec<Vec<Nm>> = vec![Vec::new(); sd_nets.len()];
        let mut gate_drops: Vec<Vec<Nm>> = vec![Vec::new(); gate_nets.len()];
        let mut bounds: Option<Rect> = None;
        for block in blocks {
            let drawn = block.mos.draw(Point::new(x, diff_y), bar_above);
            let (drain, gate, source) = (&block.device.nets[0], &block.device.nets[1], &block.device.nets[2]);
            for (region, strip) in drawn.strips.iter().enumerate() {
                let net = if region % 2 == 0 { source } else { drain };
                let index = sd_nets.iter().position(|name| name == net).unwrap();
                let centre = strip.centre().x;
                self.cell.rect(Layer::Met1, Rect::new(strip.x0, bar_y(index), strip.x1, strip.y1));
                sd_drops[index].push(centre);
            }
            let index = gate_nets.iter().position(|name| name == gate).unwrap();
            let centre = drawn.gate.centre().x;
            self.cell.rect(Layer::Met1, Rect::new(centre - 130, drawn.gate.y0, centre + 130, gate_bar_y(index) + BAR));
            gate_drops[index].push(centre);
            let outline = drawn.cell.bounds().unwrap();
            bounds = Some(bounds.map_or(outline, |seen| seen.union(&outline)));
            self.cell.append(&drawn.cell);
            x += block.mos.width() + BLOCK_GAP;
        }
        let outline = bounds.unwrap();
        let x_end = outline.x1;
        for (index, net) in sd_nets.iter().enumerate() {
            self.bar(net, bar_y(index), x_end, sd_drops[index].clone());
        }
        for (index, net) in gate_nets.iter().enumerate() {
            self.bar(net, gate_bar_y(index), x_end, gate_drops[index].clone());
        }
        Rect::new(outline.x0, y0, outline.x1, gate_bar_y(gate_nets.len() - 1) + BAR)
    }

    /// A ring around inner, tied to net by a bar along its bottom side.
    fn ring(&mut self, kind: TapKind, inner: Rect, net: &str) -> Rect {
        let ring = GuardRing { kind, inner };
        ring.draw(&mut self.cell);
        let outer = ring.outer();
        let y = outer.y0 + TAP_WIDTH / 2 - BAR / 2;
        self.bar(net, y, outer.x0 + TAP_WIDTH, vec![outer.x0 + TAP_WIDTH / 2]);
        outer
    }
}

fn find<'a>(devices: &'a [Device], name: &str) -> &'a Device {
    devices.iter().find(|device| device.name == name).unwrap_or_else(|| panic!("tia_amp has no device {name}"))
}

/// Draws tia_amp from its device list: NMOS bias, mirror, input pair and PMOS rows stacked
/// in their rings, then Rz and Cc above. Every net runs on a met2 bar to its met3 track in
/// the channel on the left, where the ports are labelled.
pub fn draw(devices: &[Device], ports: &[&str]) -> Cell {
    let mut layout = Layout { cell: Cell::new("tia_amp"), bars: Vec::new() };
    let mut nets: Vec<String> = Vec::new();
    for device in devices {
        for net in &device.nets {
            if !nets.contains(net) {
                nets.push(net.clone());
            }
        }
    }
    let channel_x = |net: &str| -> Nm {
        let index = nets.iter().position(|name| name == net).unwrap() as Nm;
        1000 + index * TRACK_PITCH
    };
    let rows_x = 1000 + nets.len() as Nm * TRACK_PITCH + 2000;
    let x0 = rows_x + 4000;
    let block = |name: &str| {
        let device = find(devices, name);
        Block { device, mos: mos_of(device) }
    };
    let mut y = 4000;

    // NMOS bias and sink in a p-tap ring
    let bias = layout.row(&[block("mb"), block("mbn"), block("m7")], x0, y);
    let outer = layout.ring(TapKind::Ptap, bias.grow(RING_MARGIN), "vss");
    y = outer.y1 + GROUP_GAP + RING_MARGIN + TAP_WIDTH;

    // mirror in its own p-tap ring
    let mirror = layout.row(&[block("m3"), block("m4")], x0, y);
    let outer = layout.ring(TapKind::Ptap, mirror.grow(RING_MARGIN), "vss");
    y = outer.y1 + GROUP_GAP + 2 * (RING_MARGIN + TAP_WIDTH) + WELL_PAST_TAP;

    // input pair, ABBA with end dummies, in its own well
    let pair = layout.row(&[block("md0"), block("m1a"), block("m2a"), block("m2b"), block("m1b"), block("md1")], x0, y);
    let taps = layout.ring(TapKind::Ntap, pair.grow(RING_MARGIN), "tail");
    let well = taps.grow(WELL_PAST_TAP);
    layout.cell.rect(Layer::Nwell, well);
    let outer = layout.ring(TapKind::Ptap, well.grow(RING_MARGIN), "vss");
    y = outer.y1 + GROUP_GAP + RING_MARGIN + TAP_WIDTH + WELL_PAST_TAP;

    // PMOS bias, tail and output stage
    let pmos = layout.row(&[block("mbp"), block("mt"), block("m6")], x0, y);
    let taps = layout.ring(TapKind::Ntap, pmos.grow(RING_MARGIN), "vdd");
    layout.cell.rect(Layer::Nwell, taps.grow(WELL_PAST_TAP));
    y = taps.y1 + WELL_PAST_TAP + GROUP_GAP;

    // Rz upright, then Cc to its right
    let rz = find(devices, "rz");
    let resistor = Resistor { w: nm(rz.w), l: nm(rz.l) };
    let drawn = resistor.draw(Point::new(x0, y + 1000));
    layout.cell.append(&drawn.cell);
    for (head, net) in drawn.heads.iter().zip([&rz.nets[0], &rz.nets[1]]) {
        let centre = head.centre();
        ViaStack::new(Layer::Met1, Layer::Met2).draw(&mut layout.cell, centre);
        layout.bar(net, centre.y - BAR / 2, centre.x + 300, vec![]);
    }
    let cc = find(devices, "cc");
    let mim = Mim { w: nm(cc.w), l: nm(cc.l) };
    let plate_y = y + 7000;
    let drawn_mim = mim.draw(Point::new(drawn.poly.x1 + 6000, plate_y + super::mim::PLATE_MARGIN));
    layout.cell.append(&drawn_mim.cell);
    let (top_net, bottom_net) = (&cc.nets[0], &cc.nets[1]);
    let bottom = drawn_mim.bottom;

    // bottom plate: a met3 tab down to its bar
    let tab_x = bottom.x0 + 1500;
    let bottom_bar = bottom.y0 - 1000;
    wire(&mut layout.cell, Layer::Met3, Point::new(tab_x, bottom_bar), Point::new(tab_x, bottom.y0 + 100), 600);
    ViaStack::new(Layer::Met2, Layer::Met3).draw(&mut layout.cell, Point::new(tab_x, bottom_bar));
    layout.bar(bottom_net, bottom_bar - BAR / 2, tab_x + 300, vec![]);

    // top plate: a met4 tab down past the bottom plate to a met3 pad
    let tab_x = bottom.x1 - 1500;
    let top_bar = bottom.y0 - 2700;
    wire(&mut layout.cell, Layer::Met4, Point::new(tab_x, top_bar), Point::new(tab_x, drawn_mim.capm.y0 + 1000), 600);
    ViaStack::new(Layer::Met2, Layer::Met4).draw(&mut layout.cell, Point::new(tab_x, top_bar));
    layout.bar(top_net, top_bar - BAR / 2, tab_x + 300, vec![]);

    // bars and the channel
    let mut reach: BTreeMap<String, (Nm, Nm)> = BTreeMap::new();
    let left = 500;
    for bar in &layout.bars {
        let rect = Rect::new(left, bar.y, bar.x_end, bar.y + BAR);
        layout.cell.rect(Layer::Met2, rect);
        let centre_y = bar.y + BAR / 2;
        for &x in &bar.drops {
            ViaStack::new(Layer::Met1, Layer::Met2).draw(&mut layout.cell, Point::new(x, centre_y));
        }
        ViaStack::new(Layer::Met2, Layer::Met3).draw(&mut layout.cell, Point::new(channel_x(&bar.net), centre_y));
        let span = reach.entry(bar.net.clone()).or_insert((centre_y, centre_y));
        span.0 = span.0.min(centre_y);
        span.1 = span.1.max(centre_y);
    }
    for (net, (low, high)) in &reach {
        let x = channel_x(net);
        let track = Rect::new(x - TRACK / 2, low - 600, x + TRACK / 2, high + 600);
        layout.cell.rect(Layer::Met3, track);
        if ports.contains(&net.as_str()) {
            layout.cell.rect(Layer::Met3Pin, track);
            layout.cell.label(Layer::Met3Label, net, track.centre());
        }
    }
    layout.cell
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::amp;
    use std::path::Path;

    fn drawn() -> Cell {
        let sizes = amp::read(Path::new(concat!(env!("CARGO_MANIFEST_DIR"), "/designs/ambient_tia.toml"))).unwrap();
        draw(&amp::devices(&sizes), &amp::PORTS)
    }

    #[test]
    fn every_port_is_labelled_on_metal() {
        let cell = drawn();
        for port in amp::PORTS {
            let label = cell.labels.iter().find(|label| label.text == port).unwrap_or_else(|| panic!("no label {port}"));
            assert!(cell.on(Layer::Met3).any(|rect| rect.contains_point(label.at)), "{port} is not on met3");
        }
    }

    #[test]
    fn pair_has_two_wells_apart_from_the_pmos_row() {
        let cell = drawn();
        let wells: Vec<&Rect> = cell.on(Layer::Nwell).collect();
        assert_eq!(wells.len(), 2);
        let (dx, dy) = wells[0].gap(wells[1]);
        assert!(dx.max(dy) >= crate::tech::NWELL_SPACE);
    }
}
