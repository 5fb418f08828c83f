//! Row and channel placer

use super::mos::{Mos, MosKind, BAR_MIN_WIDTH, GATE_BAR, GATE_BAR_SPACE, SD};
use super::ring::{GuardRing, TapKind, TAP_WIDTH};
use super::via::ViaStack;
use super::Cell;
use crate::device::{Device, Kind};
use crate::geom::{nm, Nm, Point, Rect};
use crate::tech::{self, Layer};
use std::collections::BTreeMap;

/// met2 bars
pub const BAR: Nm = 400;
pub const BAR_PITCH: Nm = 700;
/// met3 channel tracks
pub const TRACK: Nm = 400;
pub const TRACK_PITCH: Nm = 1000;
/// Centre of the first track
pub const FIRST_TRACK: Nm = 1000;
/// Between chains in a row
pub const CHAIN_GAP: Nm = 1000;

/// A drawn source or drain region, for its junction
#[derive(Clone, Debug, PartialEq)]
pub struct Region {
    pub net: String,
    pub kind: Kind,
    pub rect: Rect,
    /// sides against a gate, 1 at a chain's end and 2 inside it
    pub gate_edges: u32,
}

/// The metal of each net, and the diffusion of each source and drain region
#[derive(Clone, Debug, Default)]
pub struct Wiring {
    pub shapes: Vec<(String, Layer, Rect)>,
    pub regions: Vec<Region>,
}

impl Wiring {
    pub fn of<'a>(&'a self, net: &'a str) -> impl Iterator<Item = (Layer, Rect)> + 'a {
        self.shapes.iter().filter(move |(name, _, _)| name == net).map(|(_, layer, rect)| (*layer, *rect))
    }

    pub fn nets(&self) -> Vec<String> {
        let mut nets: Vec<String> = self.shapes.iter().map(|(net, _, _)| net.clone()).collect();
        nets.sort();
        nets.dedup();
        nets
    }
}

/// met2 bar with via1 drops
#[derive(Clone, Debug)]
struct Bar {
    net: String,
    y: Nm,
    x_end: Nm,
    drops: Vec<Nm>,
}

pub struct Placer {
    pub cell: Cell,
    bars: Vec<Bar>,
    nets: Vec<String>,
    /// channel of each finger, by device
    pub gates: Vec<(String, Rect)>,
    /// nets left on a shared diffusion, with no bar
    local: Vec<String>,
    /// track ends with no bar there
    reach: Vec<(String, Nm)>,
    /// nets of one bar, which stays off the channel
    off_channel: Vec<String>,
    /// bars stop at their last drop rather than at the row's end
    trim: bool,
    /// metal drawn in the rows, by net
    drawn: Vec<(String, Layer, Rect)>,
    regions: Vec<Region>,
}

fn mos_kind(device: &Device) -> MosKind {
    match device.kind {
        Kind::Nfet => MosKind::Nfet,
        Kind::NfetLvt => MosKind::NfetLvt,
        Kind::Pfet => MosKind::Pfet,
        _ => panic!("{} is not a transistor", device.name),
    }
}

/// Flipped draws drain first
fn oriented(device: &Device, flipped: bool) -> Vec<&str> {
    (0..=device.fingers).map(|region| if (region % 2 == 0) != flipped { device.source() } else { device.drain() }).collect()
}

fn try_chain(chain: &[&Device], first_flipped: bool) -> Result<Vec<String>, String> {
    let mut regions: Vec<String> = oriented(chain[0], first_flipped).iter().map(|net| net.to_string()).collect();
    for device in &chain[1..] {
        let shared = regions.last().unwrap().clone();
        let nets = [false, true].into_iter().map(|flipped| oriented(device, flipped)).find(|nets| nets[0] == shared);
        let nets = nets.ok_or_else(|| format!("{} has neither its source nor its drain on {shared}, where the chain reaches it", device.name))?;
        regions.extend(nets[1..].iter().map(|net| net.to_string()));
    }
    Ok(regions)
}

/// Each device of a chain of several has a gate bar of its own, which must be wide
/// enough for a contact.
pub fn chain_fits(chain: &[&Device]) -> Result<(), String> {
    if chain.len() < 2 {
        return Ok(());
    }
    for device in chain {
        let span = device.fingers as Nm * nm(device.l) + (device.fingers as Nm - 1) * SD;
        if span < BAR_MIN_WIDTH {
            return Err(format!("{} spans {span} nm of gate bar in a chain, short of the {BAR_MIN_WIDTH} nm a contact needs", device.name));
        }
    }
    Ok(())
}

/// Where two devices meet they share a region, so each device is drawn source
/// first or drain first as its neighbour needs.
pub fn chain_regions(chain: &[&Device]) -> Result<Vec<String>, String> {
    try_chain(chain, false).or_else(|error| try_chain(chain, true).map_err(|_| error))
}

impl Placer {
    /// One track per net
    pub fn new(name: &str, devices: &[Device]) -> Placer {
        let mut nets: Vec<String> = Vec::new();
        for device in devices {
            for net in &device.nets {
                if !nets.contains(net) {
                    nets.push(net.clone());
                }
            }
        }
        Placer::with_tracks(name, nets)
    }

    /// Tracks in the order given
    pub fn with_tracks(name: &str, nets: Vec<String>) -> Placer {
        Placer {
            cell: Cell::new(name),
            bars: Vec::new(),
            nets,
            gates: Vec::new(),
            local: Vec::new(),
            reach: Vec::new(),
            off_channel: Vec::new(),
            trim: false,
            drawn: Vec::new(),
            regions: Vec::new(),
        }
    }

    /// The inner node of a series chain needs no bar.
    pub fn keep_local(&mut self, nets: &[String]) {
        self.local.extend(nets.iter().cloned());
    }

    /// A net that one row and its own wiring hold needs no track.
    pub fn keep_off_channel(&mut self, nets: &[&str]) {
        self.off_channel.extend(nets.iter().map(|net| net.to_string()));
    }

    pub fn trim_bars(&mut self) {
        self.trim = true;
    }

    pub fn track_x(&self, net: &str) -> Nm {
        let index = self.nets.iter().position(|name| name == net).unwrap_or_else(|| panic!("no track for {net}")) as Nm;
        FIRST_TRACK + index * TRACK_PITCH
    }

    /// Clear of the channel
    pub fn rows_x(&self) -> Nm {
        FIRST_TRACK + self.nets.len() as Nm * TRACK_PITCH + 6000
    }

    pub fn bar(&mut self, net: &str, y: Nm, x_end: Nm, drops: Vec<Nm>) {
        self.bars.push(Bar { net: net.into(), y, x_end, drops });
    }

    /// Runs the net's bar inside `rows` on past x, for a via there
    pub fn extend_bar(&mut self, net: &str, rows: Rect, x: Nm) -> Point {
        let bar = self.bars.iter_mut().find(|bar| bar.net == net && bar.y >= rows.y0 && bar.y + BAR <= rows.y1);
        let bar = bar.unwrap_or_else(|| panic!("no bar of {net} in {rows:?}"));
        bar.x_end = bar.x_end.max(x + BAR);
        Point::new(x, bar.y + BAR / 2)
    }

    /// The net's track reaches y
    pub fn reach(&mut self, net: &str, y: Nm) {
        self.reach.push((net.into(), y));
    }

    /// Bounds without the bar runs
    pub fn row(&mut self, chains: &[Vec<&Device>], x0: Nm, y0: Nm) -> Rect {
        let mut sd_nets: Vec<String> = Vec::new();
        let mut gate_nets: Vec<String> = Vec::new();
        let mut regions = Vec::new();
        for chain in chains {
            let nets = chain_regions(chain).unwrap_or_else(|error| panic!("{error}"));
            for net in &nets {
                if !sd_nets.contains(net) && !self.local.contains(net) {
                    sd_nets.push(net.clone());
                }
            }
            for device in chain {
                if !gate_nets.iter().any(|net| net == device.gate()) {
                    gate_nets.push(device.gate().to_string());
                }
            }
            regions.push(nets);
        }
        let bar_y = |index: usize| y0 + index as Nm * BAR_PITCH;
        let diff_y = y0 + sd_nets.len() as Nm * BAR_PITCH + BAR;
        let tallest = chains.iter().flatten().map(|device| nm(device.w)).max().unwrap_or(0);
        let bar_above = tallest + GATE_BAR_SPACE;
        let gate_bar_y = |index: usize| diff_y + bar_above + GATE_BAR + 650 + index as Nm * BAR_PITCH;

        let mut x = x0;
        let mut sd_drops: Vec<Vec<Nm>> = vec![Vec::new(); sd_nets.len()];
        let mut gate_drops: Vec<Vec<Nm>> = vec![Vec::new(); gate_nets.len()];
        let mut bounds: Option<Rect> = None;
        for (chain, nets) in chains.iter().zip(&regions) {
            let first = chain[0];
            assert!(chain.iter().all(|device| device.kind == first.kind && device.w == first.w && device.l == first.l), "chain of {} mixes sizes", first.name);
            let mos = Mos::chain(mos_kind(first), nm(first.w), nm(first.l), chain.iter().map(|device| device.fingers).collect());
            let drawn = mos.draw(Point::new(x, diff_y), bar_above);
            for (index, (strip, net)) in drawn.strips.iter().zip(nets).enumerate() {
                let centre = strip.centre().x;
                let gate_edges = if index == 0 || index + 1 == drawn.strips.len() { 1 } else { 2 };
                self.regions.push(Region { net: net.clone(), kind: first.kind, rect: Rect::new(centre - SD / 2, drawn.diff.y0, centre + SD / 2, drawn.diff.y1), gate_edges });
                self.drawn.push((net.clone(), Layer::Met1, *strip));
                let Some(index) = sd_nets.iter().position(|name| name == net) else {
                    // a strip with no riser is short of met1's minimum area on a narrow device
                    let height = crate::geom::snap_up((tech::MET1_AREA / strip.width() as i128) as Nm + 1, tech::GRID).max(strip.height());
                    let patch = Rect::new(strip.x0, strip.y1 - height, strip.x1, strip.y1);
                    self.cell.rect(Layer::Met1, patch);
                    self.drawn.push((net.clone(), Layer::Met1, patch));
                    continue;
                };
                let riser = Rect::new(strip.x0, bar_y(index), strip.x1, strip.y1);
                self.cell.rect(Layer::Met1, riser);
                self.drawn.push((net.clone(), Layer::Met1, riser));
                sd_drops[index].push(strip.centre().x);
            }
            for (pad, device) in drawn.gate_pads.iter().zip(chain) {
                let index = gate_nets.iter().position(|name| name == device.gate()).unwrap();
                let centre = pad.centre().x;
                let half = tech::STRIP_HALF_WIDTH;
                let riser = Rect::new(centre - half, pad.y0, centre + half, gate_bar_y(index) + BAR);
                self.cell.rect(Layer::Met1, riser);
                self.drawn.push((device.gate().to_string(), Layer::Met1, *pad));
                self.drawn.push((device.gate().to_string(), Layer::Met1, riser));
                gate_drops[index].push(centre);
            }
            let mut fingers = drawn.gates.iter();
            for device in chain {
                for gate in fingers.by_ref().take(device.fingers as usize) {
                    self.gates.push((device.name.clone(), *gate));
                }
            }
            let outline = drawn.cell.bounds().unwrap();
            bounds = Some(bounds.map_or(outline, |seen| seen.union(&outline)));
            self.cell.append(&drawn.cell);
            x += mos.width() + CHAIN_GAP;
        }
        let outline = bounds.expect("a row holds a chain");
        let trim = self.trim;
        let end = |drops: &[Nm]| if trim { drops.iter().max().unwrap() + BAR / 2 } else { outline.x1 };
        for (index, net) in sd_nets.iter().enumerate() {
            self.bar(net, bar_y(index), end(&sd_drops[index]), sd_drops[index].clone());
        }
        for (index, net) in gate_nets.iter().enumerate() {
            self.bar(net, gate_bar_y(index), end(&gate_drops[index]), gate_drops[index].clone());
        }
        Rect::new(outline.x0, y0, outline.x1, gate_bar_y(gate_nets.len() - 1) + BAR)
    }

    /// Bottom side tied to net
    pub fn ring(&mut self, kind: TapKind, inner: Rect, net: &str) -> Rect {
        let ring = GuardRing { kind, inner };
        ring.draw(&mut self.cell);
        let outer = ring.outer();
        let y = outer.y0 + TAP_WIDTH / 2 - BAR / 2;
        self.bar(net, y, outer.x0 + TAP_WIDTH, vec![outer.x0 + TAP_WIDTH / 2]);
        outer
    }

    /// Bars, their vias and the tracks, in drawing order, with a pin over each port's
    /// track
    fn channel(&self, ports: &[&str]) -> Vec<(String, Layer, Rect)> {
        let mut shapes: Vec<(String, Layer, Rect)> = Vec::new();
        let via = |shapes: &mut Vec<(String, Layer, Rect)>, net: &str, stack: ViaStack, at: Point| {
            let mut scratch = Cell::new("via");
            stack.draw(&mut scratch, at);
            shapes.extend(scratch.shapes.into_iter().map(|(layer, rect)| (net.to_string(), layer, rect)));
        };
        let mut spans: BTreeMap<String, (Nm, Nm)> = BTreeMap::new();
        let left = 500;
        for bar in &self.bars {
            let centre_y = bar.y + BAR / 2;
            for &x in &bar.drops {
                via(&mut shapes, &bar.net, ViaStack::new(Layer::Met1, Layer::Met2), Point::new(x, centre_y));
            }
            if self.off_channel.contains(&bar.net) {
                let start = bar.drops.iter().min().expect("a bar off the channel has a drop") - BAR / 2;
                shapes.push((bar.net.clone(), Layer::Met2, Rect::new(start, bar.y, bar.x_end, bar.y + BAR)));
                assert!(!spans.contains_key(&bar.net), "{} has a second bar but no track", bar.net);
                spans.insert(bar.net.clone(), (centre_y, centre_y));
                continue;
            }
            shapes.push((bar.net.clone(), Layer::Met2, Rect::new(left, bar.y, bar.x_end, bar.y + BAR)));
            via(&mut shapes, &bar.net, ViaStack::new(Layer::Met2, Layer::Met3), Point::new(self.track_x(&bar.net), centre_y));
            let span = spans.entry(bar.net.clone()).or_insert((centre_y, centre_y));
            span.0 = span.0.min(centre_y);
            span.1 = span.1.max(centre_y);
        }
        for (net, y) in &self.reach {
            let span = spans.entry(net.clone()).or_insert((*y, *y));
            span.0 = span.0.min(*y);
            span.1 = span.1.max(*y);
        }
        for (net, (low, high)) in &spans {
            if self.off_channel.contains(net) {
                continue;
            }
            let x = self.track_x(net);
            let track = Rect::new(x - TRACK / 2, low - 600, x + TRACK / 2, high + 600);
            shapes.push((net.clone(), Layer::Met3, track));
            if ports.contains(&net.as_str()) {
                shapes.push((net.clone(), Layer::Met3Pin, track));
            }
        }
        for port in ports {
            assert!(spans.contains_key(*port), "port {port} has no net in the cell");
        }
        shapes
    }

    /// The metal that the cell holds so far and that finish will add, by net. Metal
    /// drawn into the cell by the caller (a tap onto a bar and the wire on from it)
    /// takes the net of the placer's shape that it touches.
    pub fn wiring(&self) -> Wiring {
        let mut shapes = self.drawn.clone();
        shapes.extend(self.channel(&[]));
        let known: std::collections::HashSet<(Layer, Rect)> = shapes.iter().map(|(_, layer, rect)| (*layer, *rect)).collect();
        // A via3 over a capm lands on the MIM's top plate, not on the met3 under it.
        let capm: Vec<&Rect> = self.cell.on(Layer::Capm).collect();
        let on_capm = |layer: Layer, rect: &Rect| layer == Layer::Via3 && capm.iter().any(|plate| plate.contains(rect));
        let loose: Vec<(Layer, Rect)> = self.cell.shapes.iter().filter(|(layer, rect)| is_wiring(*layer) && !on_capm(*layer, rect) && !known.contains(&(*layer, *rect))).copied().collect();
        let nets = trace(&shapes, &loose);
        for ((layer, rect), net) in loose.into_iter().zip(nets) {
            if let Some(net) = net {
                shapes.push((net, layer, rect));
            }
        }
        Wiring { shapes, regions: self.regions.clone() }
    }

    /// Ports labelled on their tracks
    pub fn finish(mut self, ports: &[&str]) -> Cell {
        for (net, layer, rect) in self.channel(ports) {
            self.cell.rect(layer, rect);
            if layer == Layer::Met3Pin {
                self.cell.label(Layer::Met3Label, &net, rect.centre());
            }
        }
        self.cell
    }
}

/// Metal and the cuts between metals
fn is_wiring(layer: Layer) -> bool {
    matches!(layer, Layer::Met1 | Layer::Via | Layer::Met2 | Layer::Via2 | Layer::Met3 | Layer::Via3 | Layer::Met4)
}

/// Cuts join the metal below and above them.
fn joins(a: Layer, b: Layer) -> bool {
    let cut = |cut: Layer, metal: Layer| tech::CUTS.iter().any(|rule| rule.cut == cut && (rule.below == metal || rule.above == metal));
    a == b || cut(a, b) || cut(b, a)
}

fn touch(a: &Rect, b: &Rect) -> bool {
    a.x0 <= b.x1 && b.x0 <= a.x1 && a.y0 <= b.y1 && b.y0 <= a.y1
}

fn root(parent: &mut [usize], mut index: usize) -> usize {
    while parent[index] != index {
        parent[index] = parent[parent[index]];
        index = parent[index];
    }
    index
}

/// The net of each loose shape, from the named shapes it is joined to
fn trace(named: &[(String, Layer, Rect)], loose: &[(Layer, Rect)]) -> Vec<Option<String>> {
    let all: Vec<(Layer, Rect)> = named.iter().map(|(_, layer, rect)| (*layer, *rect)).chain(loose.iter().copied()).collect();
    let mut parent: Vec<usize> = (0..all.len()).collect();
    let mut order: Vec<usize> = (0..all.len()).collect();
    order.sort_by_key(|&index| all[index].1.x0);
    // sweep in x, keeping the shapes that still reach the current one
    let mut open: Vec<usize> = Vec::new();
    for &index in &order {
        let (layer, rect) = all[index];
        open.retain(|&other| all[other].1.x1 >= rect.x0);
        for &other in &open {
            let (other_layer, other_rect) = all[other];
            // one side of the pair must be in the loose part, or both named shapes
            // already carry their nets
            if (index < named.len() && other < named.len()) || !joins(layer, other_layer) || !touch(&rect, &other_rect) {
                continue;
            }
            let (a, b) = (root(&mut parent, index), root(&mut parent, other));
            parent[a.max(b)] = a.min(b);
        }
        open.push(index);
    }
    // a named shape is its group's root where the group holds one
    let mut net_of: BTreeMap<usize, String> = BTreeMap::new();
    for (index, (net, _, _)) in named.iter().enumerate() {
        net_of.entry(root(&mut parent, index)).or_insert_with(|| net.clone());
    }
    (0..loose.len()).map(|offset| net_of.get(&root(&mut parent, named.len() + offset)).cloned()).collect()
}

#[cfg(test)]
mod tests {
    use super::*;

    fn device(name: &str, fingers: u32, nets: [&str; 4]) -> Device {
        Device::mos(name, Kind::Pfet, 5.0, 1.0, fingers, nets)
    }

    #[test]
    fn chain_of_even_fingers_shares_sources() {
        let dummy = device("d0", 1, ["t", "t", "t", "t"]);
        let a = device("a", 2, ["x", "g", "t", "t"]);
        let b = device("b", 2, ["y", "h", "t", "t"]);
        assert_eq!(chain_regions(&[&dummy, &a, &b]).unwrap(), ["t", "t", "x", "t", "y", "t"]);
    }

    #[test]
    fn chain_of_single_fingers_flips_every_other_device() {
        // the pairs share drains
        let left = device("d0", 1, ["x", "t", "t", "t"]);
        let a = device("a", 1, ["x", "g", "t", "t"]);
        let b = device("b", 1, ["y", "h", "t", "t"]);
        let right = device("d1", 1, ["x", "t", "t", "t"]);
        let regions = chain_regions(&[&left, &a, &b, &b, &a, &right]).unwrap();
        assert_eq!(regions, ["t", "x", "t", "y", "t", "x", "t"]);
    }

    #[test]
    fn first_device_is_flipped_when_only_that_works() {
        let a = device("a", 1, ["x", "g", "t", "t"]);
        let b = device("b", 1, ["y", "h", "x", "x"]);
        assert_eq!(chain_regions(&[&a, &b]).unwrap(), ["t", "x", "y"]);
    }

    fn met2_on(cell: &Cell, y: Nm) -> Vec<Rect> {
        cell.on(Layer::Met2).filter(|rect| rect.height() == BAR && rect.y0 <= y && y <= rect.y1).copied().collect()
    }

    #[test]
    fn trimmed_bar_stops_at_its_last_drop_and_a_local_net_has_none() {
        let a = device("a", 1, ["x", "g", "m", "t"]);
        let b = device("b", 1, ["m", "h", "y", "t"]);
        let c = device("c", 1, ["z", "k", "y", "t"]);
        let devices = [a.clone(), b.clone(), c.clone()];
        let mut placer = Placer::new("trim", &devices);
        placer.keep_local(&["m".to_string()]);
        placer.trim_bars();
        let x0 = placer.rows_x();
        placer.row(&[vec![&a, &b], vec![&c]], x0, 0);
        let cell = placer.finish(&[]);
        // bars of x, y and z from the bottom, none of m
        let bars: Vec<Vec<Rect>> = (0..4).map(|index| met2_on(&cell, index * BAR_PITCH + BAR / 2)).collect();
        assert!(bars[..3].iter().all(|bar| bar.len() == 1));
        assert!(bars[3].is_empty());
        let (x, z) = (bars[0][0], bars[2][0]);
        assert!(x.x1 < z.x1, "the bar of x runs on past its drop");
    }

    #[test]
    fn bar_off_the_channel_starts_at_its_first_drop_and_has_no_track() {
        let a = device("a", 1, ["x", "g", "s", "t"]);
        let mut placer = Placer::new("off", &[a.clone()]);
        placer.keep_off_channel(&["x"]);
        let x0 = placer.rows_x();
        let row = placer.row(&[vec![&a]], x0, 0);
        let tap = placer.extend_bar("x", row, row.x1 + 5000);
        let cell = placer.finish(&[]);
        let bar = met2_on(&cell, tap.y)[0];
        assert!(bar.x0 > x0 - BAR && bar.x1 >= tap.x + BAR / 2, "{bar:?}");
        let track = Placer::new("tracks", &[a]).track_x("x");
        assert!(!cell.on(Layer::Met3).any(|rect| rect.contains_point(Point::new(track, tap.y))));
    }

    /// The listing holds every metal shape that finish draws, under the net of its bar
    /// or track, and a wire the caller draws from a bar takes the bar's net.
    #[test]
    fn listing_holds_what_is_drawn_with_its_nets() {
        let a = device("a", 1, ["x", "g", "s", "t"]);
        let mut placer = Placer::new("list", &[a.clone()]);
        let x0 = placer.rows_x();
        let row = placer.row(&[vec![&a]], x0, 0);
        let tap = placer.extend_bar("x", row, row.x1 + 5000);
        ViaStack::new(Layer::Met2, Layer::Met3).draw(&mut placer.cell, tap);
        let wire = Rect::new(tap.x - 300, tap.y, tap.x + 300, tap.y + 20_000);
        placer.cell.rect(Layer::Met3, wire);
        let stray = Rect::new(tap.x + 5000, 0, tap.x + 5400, 400);
        placer.cell.rect(Layer::Met3, stray);
        let wiring = placer.wiring();
        let cell = placer.finish(&[]);
        for (layer, rect) in cell.shapes.iter().filter(|(layer, _)| is_wiring(*layer)) {
            if *rect != stray {
                assert!(wiring.shapes.iter().any(|(_, listed, shape)| listed == layer && shape == rect), "{layer:?} {rect:?} is drawn but not listed");
            }
        }
        assert!(wiring.of("x").any(|(layer, rect)| layer == Layer::Met3 && rect == wire));
        assert!(!wiring.shapes.iter().any(|(_, _, rect)| *rect == stray), "a shape that touches no net is listed");
        // every listed shape of x is drawn
        assert!(wiring.of("x").all(|(layer, rect)| cell.shapes.contains(&(layer, rect))));
        // one drawn region per source and drain, each against one gate
        assert_eq!(wiring.regions.iter().map(|region| (region.net.as_str(), region.gate_edges)).collect::<Vec<_>>(), [("s", 1), ("x", 1)]);
    }

    /// A via3 over a capm lands on the MIM's top plate, so the met3 under it keeps its
    /// own net.
    #[test]
    fn plates_of_a_mim_keep_their_nets() {
        let a = device("a", 1, ["top", "g", "bottom", "t"]);
        let mut placer = Placer::new("mim", &[a.clone()]);
        let x0 = placer.rows_x();
        let row = placer.row(&[vec![&a]], x0, 0);
        let bottom_tap = placer.extend_bar("bottom", row, row.x1 + 3000);
        let top_tap = placer.extend_bar("top", row, row.x1 + 6000);
        ViaStack::new(Layer::Met2, Layer::Met3).draw(&mut placer.cell, bottom_tap);
        ViaStack::new(Layer::Met2, Layer::Met4).draw(&mut placer.cell, top_tap);
        let capm = Rect::new(row.x1 + 2000, 10_000, row.x1 + 8000, 16_000);
        placer.cell.rect(Layer::Met3, Rect::new(bottom_tap.x - 300, bottom_tap.y, bottom_tap.x + 300, capm.y0 + 500));
        placer.cell.rect(Layer::Met3, capm.grow(500));
        placer.cell.rect(Layer::Capm, capm);
        placer.cell.rect(Layer::Met4, capm);
        placer.cell.rect(Layer::Via3, Rect::from_centre(capm.centre(), 200, 200));
        placer.cell.rect(Layer::Met4, Rect::new(top_tap.x - 300, top_tap.y, top_tap.x + 300, capm.y0 + 1000));
        let wiring = placer.wiring();
        assert!(wiring.of("top").any(|(layer, rect)| layer == Layer::Met4 && rect == capm));
        assert!(wiring.of("bottom").any(|(layer, rect)| layer == Layer::Met3 && rect == capm.grow(500)));
        assert!(!wiring.of("bottom").any(|(layer, _)| layer == Layer::Met4));
    }

    #[test]
    fn chain_whose_nets_do_not_meet_is_refused() {
        let a = device("a", 2, ["x", "g", "t", "t"]);
        let b = device("b", 2, ["y", "h", "u", "u"]);
        let error = chain_regions(&[&a, &b]).unwrap_err();
        assert!(error.contains("b has neither its source nor its drain on t"), "{error}");
    }
}
