//! Wiring capacitance of each net from the placer's metal

use super::place::Wiring;
use crate::geom::{Nm, Rect};
use crate::tech::{self, Layer, MetalCap, OverlapCap};
use std::collections::{BTreeMap, HashSet};

/// To ground and between nets, in F
#[derive(Clone, Debug, Default, PartialEq)]
pub struct Parasitics {
    pub ground: BTreeMap<String, f64>,
    /// keyed by the two nets in order
    pub coupling: BTreeMap<(String, String), f64>,
}

impl Parasitics {
    fn add(&mut self, a: &str, b: &str, farads: f64) {
        if a == b || farads == 0.0 {
            return;
        }
        let key = if a < b { (a.to_string(), b.to_string()) } else { (b.to_string(), a.to_string()) };
        *self.coupling.entry(key).or_insert(0.0) += farads;
    }

    fn add_ground(&mut self, net: &str, farads: f64) {
        *self.ground.entry(net.to_string()).or_insert(0.0) += farads;
    }

    pub fn ground(&self, net: &str) -> f64 {
        self.ground.get(net).copied().unwrap_or(0.0)
    }

    pub fn between(&self, a: &str, b: &str) -> f64 {
        let key = if a < b { (a.to_string(), b.to_string()) } else { (b.to_string(), a.to_string()) };
        self.coupling.get(&key).copied().unwrap_or(0.0)
    }

    /// Other nets coupled to net, largest first
    pub fn neighbours(&self, net: &str) -> Vec<(String, f64)> {
        let mut list: Vec<(String, f64)> = self
            .coupling
            .iter()
            .filter_map(|((a, b), farads)| if a == net { Some((b.clone(), *farads)) } else if b == net { Some((a.clone(), *farads)) } else { None })
            .collect();
        list.sort_by(|x, y| y.1.total_cmp(&x.1));
        list
    }

    /// Ground and every coupling
    pub fn total(&self, net: &str) -> f64 {
        self.ground(net) + self.neighbours(net).iter().map(|(_, farads)| farads).sum::<f64>()
    }
}

const ATTO: f64 = 1e-18;

fn um(length: Nm) -> f64 {
    length as f64 * 1e-3
}

fn metal(layer: Layer) -> Option<&'static MetalCap> {
    tech::METAL_CAPS.iter().find(|cap| cap.layer == layer)
}

fn overlap(upper: Layer, lower: Layer) -> Option<&'static OverlapCap> {
    tech::OVERLAP_CAPS.iter().find(|cap| cap.upper == upper && cap.lower == lower)
}

/// Outward side of an edge
#[derive(Clone, Copy, Debug, PartialEq)]
enum Side {
    Left,
    Right,
    Bottom,
    Top,
}

const SIDES: [Side; 4] = [Side::Left, Side::Right, Side::Bottom, Side::Top];

/// A piece of the outline of one net's metal: the edge coordinate and its span
#[derive(Clone, Copy, Debug)]
struct Edge {
    side: Side,
    at: Nm,
    from: Nm,
    to: Nm,
}

impl Edge {
    fn of(rect: &Rect, side: Side) -> Edge {
        match side {
            Side::Left => Edge { side, at: rect.x0, from: rect.y0, to: rect.y1 },
            Side::Right => Edge { side, at: rect.x1, from: rect.y0, to: rect.y1 },
            Side::Bottom => Edge { side, at: rect.y0, from: rect.x0, to: rect.x1 },
            Side::Top => Edge { side, at: rect.y1, from: rect.x0, to: rect.x1 },
        }
    }

    /// Span of rect along the edge
    fn along(&self, rect: &Rect) -> (Nm, Nm) {
        match self.side {
            Side::Left | Side::Right => (rect.y0, rect.y1),
            Side::Bottom | Side::Top => (rect.x0, rect.x1),
        }
    }

    /// Does rect hold the metal just outside the edge
    fn covered_by(&self, rect: &Rect) -> bool {
        match self.side {
            Side::Left => rect.x0 < self.at && rect.x1 >= self.at,
            Side::Right => rect.x0 <= self.at && rect.x1 > self.at,
            Side::Bottom => rect.y0 < self.at && rect.y1 >= self.at,
            Side::Top => rect.y0 <= self.at && rect.y1 > self.at,
        }
    }

    /// Distance out to the facing side of rect, if rect lies wholly outside
    fn gap(&self, rect: &Rect) -> Option<Nm> {
        let gap = match self.side {
            Side::Left => self.at - rect.x1,
            Side::Right => rect.x0 - self.at,
            Side::Bottom => self.at - rect.y1,
            Side::Top => rect.y0 - self.at,
        };
        (gap > 0).then_some(gap)
    }
}

/// Spans left of `spans` once `cut` is taken out
fn subtract(spans: &[(Nm, Nm)], cut: (Nm, Nm)) -> Vec<(Nm, Nm)> {
    let mut out = Vec::new();
    for &(from, to) in spans {
        if cut.1 <= from || cut.0 >= to {
            out.push((from, to));
            continue;
        }
        if cut.0 > from {
            out.push((from, cut.0));
        }
        if cut.1 < to {
            out.push((cut.1, to));
        }
    }
    out
}

fn length(spans: &[(Nm, Nm)]) -> Nm {
    spans.iter().map(|(from, to)| to - from).sum()
}

/// One layer's shapes, sorted by x0 for the searches
struct Plane<'a> {
    shapes: Vec<(&'a str, Rect)>,
}

impl<'a> Plane<'a> {
    fn new(mut shapes: Vec<(&'a str, Rect)>) -> Plane<'a> {
        shapes.sort_by_key(|(_, rect)| (rect.x0, rect.y0, rect.x1, rect.y1));
        Plane { shapes }
    }

    /// Shapes that reach into area
    fn near(&self, area: &Rect) -> impl Iterator<Item = &(&'a str, Rect)> + '_ {
        let area = *area;
        let end = self.shapes.partition_point(|(_, rect)| rect.x0 <= area.x1);
        self.shapes[..end].iter().filter(move |(_, rect)| rect.x1 >= area.x0 && rect.y0 <= area.y1 && rect.y1 >= area.y0)
    }
}

/// Where a shape's own net does not continue past it. Where two shapes of the net
/// share an edge, the earlier one holds it.
fn outline(net: &str, position: usize, plane: &Plane) -> Vec<(Edge, Vec<(Nm, Nm)>)> {
    let rect = &plane.shapes[position].1;
    let mut out = Vec::new();
    for side in SIDES {
        let edge = Edge::of(rect, side);
        let mut spans = vec![(edge.from, edge.to)];
        for (index, (other, shape)) in plane.shapes.iter().enumerate() {
            if *other != net || index == position || !touches(shape, rect) {
                continue;
            }
            if edge.covered_by(shape) || (index < position && Edge::of(shape, side).at == edge.at) {
                spans = subtract(&spans, edge.along(shape));
            }
        }
        if length(&spans) > 0 {
            out.push((edge, spans));
        }
    }
    out
}

fn touches(a: &Rect, b: &Rect) -> bool {
    a.x0 <= b.x1 && b.x0 <= a.x1 && a.y0 <= b.y1 && b.y0 <= a.y1
}

/// Area beyond an edge, out to distance
fn beyond(edge: &Edge, distance: Nm) -> Rect {
    match edge.side {
        Side::Left => Rect::new(edge.at - distance, edge.from, edge.at, edge.to),
        Side::Right => Rect::new(edge.at, edge.from, edge.at + distance, edge.to),
        Side::Bottom => Rect::new(edge.from, edge.at - distance, edge.to, edge.at),
        Side::Top => Rect::new(edge.from, edge.at, edge.to, edge.at + distance),
    }
}

/// Each metal edge couples to the nearest metal facing it within the side halo
/// (sidewall) and fringes down onto what lies beyond it. Each area sees the nearest
/// metal below it, or the substrate. Where a lower metal runs out from under an
/// upper one, its edge fringes up onto the upper one.
///
/// The fringe to the substrate falls off as a neighbour closes in: beyond a gap d only
/// 2/π atan(d/h) of it reaches the substrate, h being the metal's height. Poly, li1 and
/// diffusion are left out, since the placer's metal runs over field.
pub fn estimate(wiring: &Wiring) -> Parasitics {
    let mut seen: HashSet<(&str, Layer, Rect)> = HashSet::new();
    let mut by_layer: BTreeMap<Layer, Vec<(&str, Rect)>> = BTreeMap::new();
    for (net, layer, rect) in &wiring.shapes {
        if metal(*layer).is_some() && rect.width() > 0 && rect.height() > 0 && seen.insert((net, *layer, *rect)) {
            by_layer.entry(*layer).or_default().push((net, *rect));
        }
    }
    let planes: BTreeMap<Layer, Plane> = by_layer.into_iter().map(|(layer, shapes)| (layer, Plane::new(shapes))).collect();
    let mut out = Parasitics::default();
    let order: Vec<Layer> = tech::METAL_CAPS.iter().map(|cap| cap.layer).collect();

    for (index, layer) in order.iter().enumerate() {
        let Some(plane) = planes.get(layer) else { continue };
        let cap = metal(*layer).unwrap();
        let below: Vec<(Layer, &Plane)> = order[..index].iter().rev().filter_map(|lower| planes.get(lower).map(|plane| (*lower, plane))).collect();
        let above: Vec<(Layer, &Plane)> = order[index + 1..].iter().filter_map(|upper| planes.get(upper).map(|plane| (*upper, plane))).collect();

        for (position, (net, rect)) in plane.shapes.iter().enumerate() {
            // area that an earlier shape of the net already counted
            let counted: Vec<Rect> = plane.shapes[..position].iter().filter(|(other, _)| other == net).filter_map(|(_, shape)| rect.intersection(shape)).filter(|cut| cut.width() > 0 && cut.height() > 0).collect();
            area_below(net, rect, *layer, cap, &below, &counted, &mut out);

            for (edge, spans) in outline(net, position, plane) {
                // nearest facing metal on this layer, span by span
                let halo = beyond(&edge, tech::SIDE_HALO);
                let mut facing: Vec<(Nm, &str, (Nm, Nm))> = plane.near(&halo).filter_map(|(other, shape)| edge.gap(shape).map(|gap| (gap, *other, edge.along(shape)))).collect();
                facing.sort_by_key(|(gap, _, _)| *gap);
                let mut open = spans.clone();
                let mut shielded: Vec<(Nm, Nm, Nm)> = Vec::new();
                for (gap, other, along) in facing {
                    let taken: Vec<(Nm, Nm)> = open.iter().filter_map(|&(from, to)| {
                        let (from, to) = (from.max(along.0), to.min(along.1));
                        (to > from).then_some((from, to))
                    }).collect();
                    if taken.is_empty() {
                        continue;
                    }
                    // both facing edges are walked, so each takes half
                    let shared = um(length(&taken));
                    out.add(net, other, 0.5 * cap.sidewall * shared / (um(gap) + cap.sidewall_offset_um) * ATTO);
                    for span in &taken {
                        shielded.push((span.0, span.1, gap));
                        open = subtract(&open, *span);
                    }
                }

                // fringe down, onto the nearest lower metal just beyond the edge or the substrate
                let mut pieces: Vec<(Nm, Nm, Option<Nm>)> = shielded.iter().map(|&(from, to, gap)| (from, to, Some(gap))).collect();
                pieces.extend(open.iter().map(|&(from, to)| (from, to, None)));
                for (from, to, gap) in pieces {
                    let piece = Edge { from, to, ..edge };
                    let mut left = vec![(from, to)];
                    for (lower, lower_plane) in &below {
                        let Some(pair) = overlap(*layer, *lower) else { continue };
                        for (other, shape) in lower_plane.near(&beyond(&piece, 1)) {
                            if !piece.covered_by(shape) {
                                continue;
                            }
                            let along = piece.along(shape);
                            let before = length(&left);
                            left = subtract(&left, along);
                            let taken = um(before - length(&left));
                            out.add(net, other, pair.upper_edge * taken * ATTO);
                        }
                    }
                    let reach = gap.map_or(1.0, |gap| (2.0 / std::f64::consts::PI) * (um(gap) / cap.height_um).atan());
                    out.add_ground(net, cap.perimeter * um(length(&left)) * reach * ATTO);
                }

                // fringe up from this edge onto the nearest upper metal beyond it
                let mut left = spans.clone();
                for (upper, upper_plane) in &above {
                    let Some(pair) = overlap(*upper, *layer) else { continue };
                    for (other, shape) in upper_plane.near(&beyond(&edge, 1)) {
                        if !edge.covered_by(shape) {
                            continue;
                        }
                        let before = length(&left);
                        left = subtract(&left, edge.along(shape));
                        out.add(net, other, pair.lower_edge * um(before - length(&left)) * ATTO);
                    }
                }
            }
        }
    }
    out
}

/// Area of rect over the nearest metal below it, piece by piece, and over the substrate
fn area_below(net: &str, rect: &Rect, layer: Layer, cap: &MetalCap, below: &[(Layer, &Plane)], counted: &[Rect], out: &mut Parasitics) {
    let mut under: Vec<(Layer, &str, Rect)> = Vec::new();
    for (lower, plane) in below {
        for (other, shape) in plane.near(rect) {
            if let Some(cut) = rect.intersection(shape) {
                if cut.width() > 0 && cut.height() > 0 {
                    under.push((*lower, other, cut));
                }
            }
        }
    }
    let substrate = |area: f64| cap.area * area * ATTO;
    if under.is_empty() && counted.is_empty() {
        out.add_ground(net, substrate(um(rect.width()) * um(rect.height())));
        return;
    }
    let mut xs: Vec<Nm> = vec![rect.x0, rect.x1];
    let mut ys: Vec<Nm> = vec![rect.y0, rect.y1];
    for cut in under.iter().map(|(_, _, cut)| cut).chain(counted) {
        xs.extend([cut.x0, cut.x1]);
        ys.extend([cut.y0, cut.y1]);
    }
    xs.sort();
    xs.dedup();
    ys.sort();
    ys.dedup();
    let level = |layer: Layer| tech::METAL_CAPS.iter().position(|cap| cap.layer == layer).unwrap();
    for column in xs.windows(2) {
        for row in ys.windows(2) {
            let (x, y) = ((column[0] + column[1]) / 2, (row[0] + row[1]) / 2);
            let area = um(column[1] - column[0]) * um(row[1] - row[0]);
            if counted.iter().any(|cut| cut.x0 <= x && x < cut.x1 && cut.y0 <= y && y < cut.y1) {
                continue;
            }
            let top = under.iter().filter(|(_, _, cut)| cut.x0 <= x && x < cut.x1 && cut.y0 <= y && y < cut.y1).max_by_key(|(lower, _, _)| level(*lower));
            match top {
                Some((lower, other, _)) => out.add(net, other, overlap(layer, *lower).map_or(0.0, |pair| pair.area) * area * ATTO),
                None => out.add_ground(net, substrate(area)),
            }
        }
    }
}

/// Each net's whole capacitance in an extracted netlist: the sum of its C lines
pub fn extracted(path: &std::path::Path) -> Result<BTreeMap<String, f64>, String> {
    let text = std::fs::read_to_string(path).map_err(|error| format!("{}: {error}", path.display()))?;
    let mut totals: BTreeMap<String, f64> = BTreeMap::new();
    for (number, line) in text.lines().enumerate().filter(|(_, line)| line.starts_with('C')) {
        let fields: Vec<&str> = line.split_whitespace().collect();
        let value = fields.get(3).and_then(|cell| cell.parse::<f64>().ok()).filter(|value| value.is_finite());
        let (Some(value), true) = (value, fields.len() >= 4) else {
            return Err(format!("{}: line {} is not a capacitor with a value: {line}", path.display(), number + 1));
        };
        for net in &fields[1..3] {
            *totals.entry(net.to_string()).or_insert(0.0) += value;
        }
    }
    if totals.is_empty() {
        return Err(format!("{}: no capacitors", path.display()));
    }
    Ok(totals)
}

/// Nets that the sizer's clock and settling figures rest on
pub const COMPARED: [&str; 14] = ["clk", "clkb", "n1", "p1e", "q1", "p1", "x1", "n2", "p2e", "q2", "p2", "x2", "a", "b"];

/// legar wiring: the estimate of each compared net against its extracted total, in fF
pub fn compare(sizing: &std::path::Path, netlist: &std::path::Path) -> Result<String, String> {
    let sizing = crate::sizing::read(sizing)?;
    let estimate = estimate(&crate::layout::sc_servo::draw(&sizing).wiring);
    let extracted = extracted(netlist)?;
    let mut text = String::from("net        estimate_ff  extracted_ff  ratio\n");
    for net in COMPARED {
        let measured = *extracted.get(net).ok_or_else(|| format!("{}: no capacitance on {net}", netlist.display()))?;
        let mine = estimate.total(net);
        text.push_str(&format!("{net:10} {:11.2}  {:12.2}  {:.3}\n", mine * 1e15, measured * 1e15, mine / measured));
    }
    Ok(text)
}

#[cfg(test)]
mod tests {
    use super::*;

    fn wiring(shapes: &[(&str, Layer, Rect)]) -> Wiring {
        Wiring { shapes: shapes.iter().map(|(net, layer, rect)| (net.to_string(), *layer, *rect)).collect(), regions: Vec::new() }
    }

    fn close(value: f64, hand: f64) -> bool {
        (value / hand - 1.0).abs() < 1e-9
    }

    /// 10 x 2 um of met1 alone: 20 um2 of area and 24 um of edge to the substrate
    #[test]
    fn lone_wire_sees_the_substrate() {
        let out = estimate(&wiring(&[("a", Layer::Met1, Rect::new(0, 0, 10_000, 2_000))]));
        assert!(close(out.ground("a"), (20.0 * 25.78 + 24.0 * 40.57) * 1e-18), "{}", out.ground("a"));
        assert!(out.coupling.is_empty());
    }

    /// Two met3 tracks 100 um long, 0.6 um apart: 74 aF/um over 1.0 um, halved on each
    /// side and summed. A third track beyond b is shielded from a.
    #[test]
    fn facing_tracks_couple_and_shield_what_lies_beyond() {
        let track = |x: Nm| Rect::new(x, 0, x + 400, 100_000);
        let out = estimate(&wiring(&[("a", Layer::Met3, track(0)), ("b", Layer::Met3, track(1000)), ("c", Layer::Met3, track(2000))]));
        assert!(close(out.between("a", "b"), 74.0 * 100.0 / 1.0 * 1e-18), "{}", out.between("a", "b"));
        assert_eq!(out.between("a", "c"), 0.0);
        // both orders of the nets give one value
        let swapped = estimate(&wiring(&[("b", Layer::Met3, track(0)), ("a", Layer::Met3, track(1000))]));
        assert!(close(swapped.between("a", "b"), out.between("a", "b")));
    }

    /// A met3 track across a met2 bar: 0.4 x 0.4 um of overlap, and two edges of each
    /// fringing onto the other over 0.4 um
    #[test]
    fn crossing_counts_area_and_both_fringes() {
        let out = estimate(&wiring(&[("bar", Layer::Met2, Rect::new(0, 0, 50_000, 400)), ("track", Layer::Met3, Rect::new(20_000, -20_000, 20_400, 20_000))]));
        let hand = (0.16 * 86.19 + 2.0 * 0.4 * 69.85 + 2.0 * 0.4 * 44.43) * 1e-18;
        assert!(close(out.between("bar", "track"), hand), "{} against {hand}", out.between("bar", "track"));
    }

    /// A pad of the same net inside a bar adds no edge of its own.
    #[test]
    fn metal_of_one_net_has_one_outline() {
        let bar = Rect::new(0, 0, 10_000, 400);
        let alone = estimate(&wiring(&[("a", Layer::Met2, bar)]));
        let padded = estimate(&wiring(&[("a", Layer::Met2, bar), ("a", Layer::Met2, Rect::new(1000, 0, 1400, 400)), ("a", Layer::Met2, bar)]));
        assert!(close(padded.ground("a"), alone.ground("a")), "{} against {}", padded.ground("a"), alone.ground("a"));
    }
}


#[cfg(test)]
mod extraction {
    use super::*;
    use std::path::PathBuf;

    fn case(name: &str, text: &str) -> PathBuf {
        let folder = PathBuf::from(env!("CARGO_MANIFEST_DIR")).join("build/tests/wiring");
        std::fs::create_dir_all(&folder).unwrap();
        let path = folder.join(name);
        std::fs::write(&path, text).unwrap();
        path
    }

    /// a: 1 + 2 fF, b: 1 fF, vss: 2 fF
    #[test]
    fn totals_add_every_capacitor_on_a_net() {
        let path = case("small.spice", "* x\n.subckt x a b vss\nX0 a b vss vss sky130_fd_pr__nfet_01v8 w=1 l=1\nCw0 a b 1e-15\nCw1 a vss 2e-15\n.ends\n");
        let totals = extracted(&path).unwrap();
        assert!((totals["a"] - 3e-15).abs() < 1e-24 && (totals["b"] - 1e-15).abs() < 1e-24 && (totals["vss"] - 2e-15).abs() < 1e-24);
    }

    #[test]
    fn missing_or_garbled_netlists_fail() {
        let missing = PathBuf::from(env!("CARGO_MANIFEST_DIR")).join("build/tests/wiring/none.spice");
        assert!(extracted(&missing).unwrap_err().contains("No such file"));
        let garbled = case("garbled.spice", "Cw0 a b 1e-15\nCw1 a vss 2e-1.5\n");
        assert!(extracted(&garbled).unwrap_err().contains("line 2 is not a capacitor with a value"));
        let short = case("short.spice", "Cw0 a b\n");
        assert!(extracted(&short).unwrap_err().contains("line 1"));
        let empty = case("empty.spice", "* nothing\n");
        assert!(extracted(&empty).unwrap_err().contains("no capacitors"));
    }
}
