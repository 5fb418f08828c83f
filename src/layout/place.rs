//! Row and channel placer

use super::mos::{Mos, MosKind, GATE_BAR, GATE_BAR_SPACE};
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
        Placer { cell: Cell::new(name), bars: Vec::new(), nets, gates: Vec::new(), local: Vec::new(), reach: Vec::new(), off_channel: Vec::new(), trim: false }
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
            for (strip, net) in drawn.strips.iter().zip(nets) {
                let Some(index) = sd_nets.iter().position(|name| name == net) else {
                    // a strip with no riser is short of met1's minimum area on a narrow device
                    let height = crate::geom::snap_up((tech::MET1_AREA / strip.width() as i128) as Nm + 1, tech::GRID).max(strip.height());
                    self.cell.rect(Layer::Met1, Rect::new(strip.x0, strip.y1 - height, strip.x1, strip.y1));
                    continue;
                };
                self.cell.rect(Layer::Met1, Rect::new(strip.x0, bar_y(index), strip.x1, strip.y1));
                sd_drops[index].push(strip.centre().x);
            }
            for (pad, device) in drawn.gate_pads.iter().zip(chain) {
                let index = gate_nets.iter().position(|name| name == device.gate()).unwrap();
                let centre = pad.centre().x;
                let half = tech::STRIP_HALF_WIDTH;
                self.cell.rect(Layer::Met1, Rect::new(centre - half, pad.y0, centre + half, gate_bar_y(index) + BAR));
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

    /// Ports labelled on their tracks
    pub fn finish(mut self, ports: &[&str]) -> Cell {
        let mut spans: BTreeMap<String, (Nm, Nm)> = BTreeMap::new();
        let left = 500;
        for bar in std::mem::take(&mut self.bars) {
            let centre_y = bar.y + BAR / 2;
            for &x in &bar.drops {
                ViaStack::new(Layer::Met1, Layer::Met2).draw(&mut self.cell, Point::new(x, centre_y));
            }
            if self.off_channel.contains(&bar.net) {
                let start = bar.drops.iter().min().expect("a bar off the channel has a drop") - BAR / 2;
                self.cell.rect(Layer::Met2, Rect::new(start, bar.y, bar.x_end, bar.y + BAR));
                assert!(!spans.contains_key(&bar.net), "{} has a second bar but no track", bar.net);
                spans.insert(bar.net.clone(), (centre_y, centre_y));
                continue;
            }
            self.cell.rect(Layer::Met2, Rect::new(left, bar.y, bar.x_end, bar.y + BAR));
            let track = self.track_x(&bar.net);
            ViaStack::new(Layer::Met2, Layer::Met3).draw(&mut self.cell, Point::new(track, centre_y));
            let span = spans.entry(bar.net.clone()).or_insert((centre_y, centre_y));
            span.0 = span.0.min(centre_y);
            span.1 = span.1.max(centre_y);
        }
        for (net, y) in std::mem::take(&mut self.reach) {
            let span = spans.entry(net).or_insert((y, y));
            span.0 = span.0.min(y);
            span.1 = span.1.max(y);
        }
        for (net, (low, high)) in &spans {
            if self.off_channel.contains(net) {
                continue;
            }
            let x = self.track_x(net);
            let track = Rect::new(x - TRACK / 2, low - 600, x + TRACK / 2, high + 600);
            self.cell.rect(Layer::Met3, track);
            if ports.contains(&net.as_str()) {
                self.cell.rect(Layer::Met3Pin, track);
                self.cell.label(Layer::Met3Label, net, track.centre());
            }
        }
        for port in ports {
            assert!(spans.contains_key(*port), "port {port} has no net in the cell");
        }
        self.cell
    }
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

    #[test]
    fn chain_whose_nets_do_not_meet_is_refused() {
        let a = device("a", 2, ["x", "g", "t", "t"]);
        let b = device("b", 2, ["y", "h", "u", "u"]);
        let error = chain_regions(&[&a, &b]).unwrap_err();
        assert!(error.contains("b has neither its source nor its drain on t"), "{error}");
    }
}
