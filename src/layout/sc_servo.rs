//! The switched-capacitor servo, with A2 drawn over its channel

use super::miller::{GROUP_GAP, RING_MARGIN, WELL_PAST_TAP};
use super::mim::{Mim, PLATE_MARGIN};
use super::place::{chain_regions, Placer, Wiring, BAR_PITCH, FIRST_TRACK, TRACK_PITCH};
use super::ring::{TapKind, TAP_WIDTH};
use super::via::{wire, ViaStack};
use super::Cell;
use crate::cells::{sc_servo, servo_amp};
use crate::device::{find, Device};
use crate::geom::{nm, Nm, Point, Rect};
use crate::sizing::Sizing;
use crate::tech::{Layer, CAPM_MET3_SPACE};

// rows, bottom up, one chain per entry
const SWITCHES_N: &[&[&str]] = &[&["sha"], &["srp"], &["shp"], &["s1an"], &["s2an"], &["src"], &["shc"], &["s2b"], &["s1b"], &["drv"], &["mrr"]];
const SWITCHES_P: &[&[&str]] = &[&["s1ap"], &["s2ap"]];
const CLOCK_N: &[&[&str]] = &[
    &["ikn"],
    &["irn"],
    &["g1n0", "g1n1", "g1n2"],
    &["i11n"],
    &["i12n"],
    &["i13n"],
    &["i14n"],
    &["g2n0", "g2n1", "g2n2", "g2n3"],
    &["i21n"],
    &["i22n"],
    &["i23n"],
    &["i24n"],
    &["gpn0", "gpn1"],
];
const CLOCK_P: &[&[&str]] = &[
    &["ikp"],
    &["irp"],
    &["g1p0", "g1p1", "g1p2"],
    &["i11p"],
    &["i12p"],
    &["i13p"],
    &["i14p"],
    &["g2p0", "g2p1", "g2p2", "g2p3"],
    &["i21p"],
    &["i22p"],
    &["i23p"],
    &["i24p"],
    &["gpp0", "gpp1"],
];
const COMPARATOR_P: &[&[&str]] = &[&["mcp", "mt_pin"], &["ml_pin", "mc_pin"], &["mip_pin"], &["mt_up", "ml_up"], &["mc_up", "mrb"], &["mip_up"]];
const COMPARATOR_N: &[&[&str]] = &[
    &["mcb"],
    &["mna_pin", "mnb_pin"],
    &["ms_pin"],
    &["min_pin"],
    &["mxa_up", "mna_up"],
    &["mxb_up", "mnb_up"],
    &["ms_up"],
    &["min_up"],
];

/// Plate nets with short bars of their own
const OFF_CHANNEL: [&str; 2] = ["b", "ci"];

/// The tracks beside A2's inputs, which run the height of the rows, are given to
/// DC nets so that no clock runs next to ai or ap.
const QUIET: [&str; 5] = ["vrefi_raw", "vrefi", "vddc", "vhold", "vcm"];

/// Gap between C6 units
const UNIT_GAP: Nm = 2 * PLATE_MARGIN;
/// Top plate straps are wide metal themselves, because Magic flags a narrow strap
/// that bridges two plates less than 1.2 um apart (met4.5a).
const STRAP: Nm = 4000;
/// Rows to C6, for the ci and v9 taps
const C6_SPACE: Nm = 4000;

pub struct Drawn {
    pub cell: Cell,
    /// channel of each finger, by device
    pub gates: Vec<(String, Rect)>,
    /// metal of each net, A2 apart
    pub wiring: Wiring,
}

/// Inner nodes of series chains
fn local_nets(devices: &[Device], chains: &[Vec<&Device>]) -> Vec<String> {
    let mut local = Vec::new();
    for chain in chains {
        let regions = chain_regions(chain).unwrap_or_else(|error| panic!("{error}"));
        for net in &regions[1..regions.len() - 1] {
            let uses = devices.iter().flat_map(|device| &device.nets).filter(|name| *name == net).count();
            let shared = regions.iter().filter(|name| *name == net).count();
            let outside = sc_servo::PORTS.contains(&net.as_str()) || sc_servo::AMP_NETS.contains(&net.as_str());
            if uses == 2 && shared == 1 && !outside {
                local.push(net.clone());
            }
        }
    }
    local
}

/// Track order, A2's port tracks in place
fn tracks(devices: &[Device], fixed: &[(&str, Rect)], local: &[String]) -> Vec<String> {
    let mut slots: Vec<Option<String>> = Vec::new();
    for (net, track) in fixed {
        let offset = track.centre().x - FIRST_TRACK;
        assert_eq!(offset % TRACK_PITCH, 0, "A2's track of {net} is off the pitch");
        let index = (offset / TRACK_PITCH) as usize;
        if slots.len() <= index {
            slots.resize(index + 1, None);
        }
        slots[index] = Some(net.to_string());
    }
    let mut rest: Vec<String> = QUIET.map(String::from).to_vec();
    for net in devices.iter().flat_map(|device| &device.nets) {
        if !rest.contains(net) && !local.contains(net) && !OFF_CHANNEL.contains(&net.as_str()) {
            rest.push(net.clone());
        }
    }
    rest.retain(|net| !slots.contains(&Some(net.clone())));
    let mut rest = rest.into_iter();
    for slot in slots.iter_mut().filter(|slot| slot.is_none()) {
        *slot = Some(rest.next().unwrap_or_default());
    }
    slots.into_iter().flatten().chain(rest).collect()
}

/// The channel of the cell
struct Channel {
    /// A2's port tracks, by the cell's net
    amp_tracks: Vec<(&'static str, Rect)>,
    /// tracks from the left
    order: Vec<String>,
    /// nets with no track
    local: Vec<String>,
}

fn channel(devices: &[Device], amp: &Cell) -> Channel {
    let amp_tracks: Vec<(&'static str, Rect)> = servo_amp::PORTS
        .iter()
        .zip(sc_servo::AMP_NETS)
        .map(|(port, net)| {
            let label = amp.labels.iter().find(|label| label.text == *port).unwrap_or_else(|| panic!("A2 has no label {port}"));
            let track = amp.on(Layer::Met3Pin).find(|rect| rect.contains_point(label.at)).expect("A2's label lies on its track");
            (net, *track)
        })
        .collect();
    let groups = [SWITCHES_N, SWITCHES_P, CLOCK_N, CLOCK_P, COMPARATOR_P, COMPARATOR_N];
    let all: Vec<Vec<&Device>> = groups.iter().flat_map(|rows| rows.iter().map(|names| names.iter().map(|name| find(devices, name)).collect())).collect();
    let local = local_nets(devices, &all);
    let order = tracks(devices, &amp_tracks, &local);
    Channel { amp_tracks, order, local }
}

pub fn draw(sizing: &Sizing) -> Drawn {
    let devices = sc_servo::devices(sizing);
    let chain = |names: &[&str]| -> Vec<&Device> { names.iter().map(|name| find(&devices, name)).collect() };
    let rows = |groups: &[&[&str]]| -> Vec<Vec<&Device>> { groups.iter().map(|names| chain(names)).collect() };

    // A2 and its port tracks
    let amp = super::miller::draw(servo_amp::NAME, &servo_amp::devices(sizing), &servo_amp::PORTS);
    let Channel { amp_tracks, order, local } = channel(&devices, &amp);
    let mut placer = Placer::with_tracks(sc_servo::NAME, order);
    placer.keep_local(&local);
    placer.keep_off_channel(&OFF_CHANNEL);
    placer.trim_bars();
    let x0 = placer.rows_x();
    let mut y = 4000;

    // switches, NMOS
    let switches = placer.row(&rows(SWITCHES_N), x0, y);
    let switch_ring = placer.ring(TapKind::Ptap, switches.grow(RING_MARGIN), "vss");
    let mut column = switch_ring;
    let mut above_switches: Vec<Rect> = Vec::new();
    y = switch_ring.y1 + GROUP_GAP + RING_MARGIN + TAP_WIDTH + WELL_PAST_TAP;

    // C5's PMOS switches, well on vdd
    let row = placer.row(&rows(SWITCHES_P), x0, y);
    let taps = placer.ring(TapKind::Ntap, row.grow(RING_MARGIN), "vdd");
    let well = taps.grow(WELL_PAST_TAP);
    placer.cell.rect(Layer::Nwell, well);
    column = column.union(&well);
    above_switches.push(well);
    y = taps.y1 + WELL_PAST_TAP + GROUP_GAP + RING_MARGIN + TAP_WIDTH;

    // clock generator, NMOS
    let row = placer.row(&rows(CLOCK_N), x0, y);
    let outer = placer.ring(TapKind::Ptap, row.grow(RING_MARGIN), "vss");
    column = column.union(&outer);
    above_switches.push(outer);
    y = outer.y1 + GROUP_GAP + RING_MARGIN + TAP_WIDTH + WELL_PAST_TAP;

    // clock generator and comparator PMOS, one well on vddc
    let clock = placer.row(&rows(CLOCK_P), x0, y);
    let loads = placer.row(&rows(COMPARATOR_P), x0, clock.y1 + BAR_PITCH);
    let taps = placer.ring(TapKind::Ntap, clock.union(&loads).grow(RING_MARGIN), "vddc");
    let well = taps.grow(WELL_PAST_TAP);
    placer.cell.rect(Layer::Nwell, well);
    column = column.union(&well);
    y = taps.y1 + WELL_PAST_TAP + GROUP_GAP + RING_MARGIN + TAP_WIDTH;

    // comparator NMOS and bias
    let row = placer.row(&rows(COMPARATOR_N), x0, y);
    let outer = placer.ring(TapKind::Ptap, row.grow(RING_MARGIN), "vss");
    column = column.union(&outer);
    y = outer.y1 + GROUP_GAP + 2 * (RING_MARGIN + TAP_WIDTH) + WELL_PAST_TAP;

    // comparator pairs, each in a well on its tail
    for pair in sc_servo::PAIRS {
        let pair = chain(&pair);
        let tail = pair[0].source().to_string();
        let row = placer.row(&[pair], x0, y);
        let taps = placer.ring(TapKind::Ntap, row.grow(RING_MARGIN), &tail);
        let well = taps.grow(WELL_PAST_TAP);
        placer.cell.rect(Layer::Nwell, well);
        let outer = placer.ring(TapKind::Ptap, well.grow(RING_MARGIN), "vss");
        column = column.union(&outer);
        y = outer.y1 + GROUP_GAP + 2 * (RING_MARGIN + TAP_WIDTH) + WELL_PAST_TAP;
    }

    // A2 over the rows
    let amp_bounds = amp.bounds().expect("A2 is drawn");
    let lift = column.y1 + GROUP_GAP - amp_bounds.y0;
    for (net, track) in &amp_tracks {
        placer.reach(net, track.y0 + lift);
    }
    let amp_top = amp_bounds.y1 + lift;

    // C5 beside the switches
    let c5 = find(&devices, "c5");
    let (top_net, bottom_net) = (&c5.nets[0], &c5.nets[1]);
    let plate_x = switch_ring.x1 + 2000;
    let bottom_riser = plate_x + 600;
    let top_riser = bottom_riser + 2000;
    let bottom_tap = placer.extend_bar(bottom_net, switches, bottom_riser);
    let top_tap = placer.extend_bar(top_net, switches, top_riser);
    let capm_y = bottom_tap.y.max(top_tap.y) + 2500;
    let c5_drawn = Mim { w: nm(c5.w), l: nm(c5.l) }.draw(Point::new(plate_x + PLATE_MARGIN, capm_y));
    let keep_out = c5_drawn.bottom.grow(CAPM_MET3_SPACE);
    assert!(above_switches.iter().all(|group| !group.overlaps(&keep_out)), "C5 of {} um reaches the rows above the switches", c5.w);
    placer.cell.append(&c5_drawn.cell);
    ViaStack::new(Layer::Met2, Layer::Met3).draw(&mut placer.cell, bottom_tap);
    wire(&mut placer.cell, Layer::Met3, bottom_tap, Point::new(bottom_riser, c5_drawn.bottom.y0 + 300), 600);
    ViaStack::new(Layer::Met2, Layer::Met4).draw(&mut placer.cell, top_tap);
    wire(&mut placer.cell, Layer::Met4, top_tap, Point::new(top_riser, c5_drawn.capm.y0 + 1000), 600);

    // C6 units on one bottom plate
    let c6 = find(&devices, "c6");
    let unit = Mim { w: nm(c6.w), l: nm(c6.l) };
    let pitch = (unit.w + UNIT_GAP, unit.l + UNIT_GAP);
    let plate = Point::new(column.x1.max(amp_bounds.x1) + C6_SPACE, switch_ring.y0);
    let per_column = ((amp_top - plate.y + UNIT_GAP - 2 * PLATE_MARGIN) / pitch.1).max(1);
    let columns = (c6.fingers as Nm + per_column - 1) / per_column;
    let mut units: Vec<Rect> = Vec::new();
    for index in 0..c6.fingers as Nm {
        let (row, column) = (index / columns, index % columns);
        let origin = Point::new(plate.x + PLATE_MARGIN + column * pitch.0, plate.y + PLATE_MARGIN + row * pitch.1);
        let drawn = unit.draw(origin);
        placer.cell.append(&drawn.cell);
        units.push(drawn.capm);
    }
    // A row's plate also fills the gap above it, so that a short column leaves no
    // notch between plates (capm.2b).
    let rows_of_units = (c6.fingers as Nm + columns - 1) / columns;
    for row in 0..rows_of_units {
        let row_units = units.iter().skip((row * columns) as usize).take(columns as usize);
        let span = crate::geom::bounds(row_units).expect("a row holds a unit").grow(PLATE_MARGIN);
        let above = if row + 1 < rows_of_units { UNIT_GAP } else { 0 };
        placer.cell.rect(Layer::Met3, Rect::new(span.x0, span.y0, span.x1, span.y1 + above));
    }
    for column in 0..columns as usize {
        let stack = crate::geom::bounds(units.iter().skip(column).step_by(columns as usize)).expect("a column holds a unit");
        placer.cell.rect(Layer::Met4, Rect::new(stack.centre().x - STRAP / 2, stack.y0, stack.centre().x + STRAP / 2, stack.y1));
    }
    let first_row = crate::geom::bounds(units.iter().take(columns as usize)).expect("C6 has a unit");
    placer.cell.rect(Layer::Met4, Rect::new(first_row.x0, first_row.centre().y - STRAP / 2, first_row.x1, first_row.centre().y + STRAP / 2));

    // C6 plate taps
    let (top_net, bottom_net) = (&c6.nets[0], &c6.nets[1]);
    let top_tap = placer.extend_bar(top_net, switches, plate.x - 2000);
    ViaStack::new(Layer::Met2, Layer::Met4).draw(&mut placer.cell, top_tap);
    let corner = Point::new(units[0].centre().x, top_tap.y);
    wire(&mut placer.cell, Layer::Met4, top_tap, corner, 600);
    wire(&mut placer.cell, Layer::Met4, corner, units[0].centre(), 600);
    let bottom_tap = placer.extend_bar(bottom_net, switches, plate.x - 800);
    ViaStack::new(Layer::Met2, Layer::Met3).draw(&mut placer.cell, bottom_tap);
    wire(&mut placer.cell, Layer::Met3, bottom_tap, Point::new(plate.x + 100, bottom_tap.y), 600);

    let gates = std::mem::take(&mut placer.gates);
    let wiring = placer.wiring();
    let mut cell = placer.finish(&sc_servo::PORTS);

    // A2 without its labels
    let mut amp = amp.translated(0, lift);
    amp.labels.clear();
    amp.shapes.retain(|(layer, _)| *layer != Layer::Met3Pin);
    cell.append(&amp);
    Drawn { cell, gates, wiring }
}

/// Drawable at these sizes
pub fn drawable(sizing: &Sizing) -> Result<(), String> {
    let devices = sc_servo::devices(sizing);
    for groups in [SWITCHES_N, SWITCHES_P, CLOCK_N, CLOCK_P, COMPARATOR_P, COMPARATOR_N] {
        for names in groups.iter() {
            super::place::chain_fits(&names.iter().map(|name| find(&devices, name)).collect::<Vec<_>>())?;
        }
    }
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::tech::NWELL_SPACE;
    use std::path::Path;

    fn sizing() -> Sizing {
        crate::sizing::read(&Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/sizing_first_cut.json")).unwrap()
    }

    /// Poly over diffusion, one rectangle per finger
    fn channels(cell: &Cell) -> Vec<Rect> {
        let diffusions: Vec<&Rect> = cell.on(Layer::Diff).collect();
        cell.on(Layer::Poly).flat_map(|poly| diffusions.iter().filter_map(move |diff| poly.intersection(diff))).collect()
    }

    fn fingers(devices: &[Device]) -> u32 {
        devices.iter().filter(|device| device.kind.is_transistor()).map(|device| device.fingers).sum()
    }

    #[test]
    fn every_port_is_labelled_on_met3_inside_a_met3_shape() {
        let cell = draw(&sizing()).cell;
        for port in sc_servo::PORTS {
            let labels: Vec<_> = cell.labels.iter().filter(|label| label.text == port).collect();
            assert_eq!(labels.len(), 1, "{port} has {} labels", labels.len());
            assert_eq!(labels[0].layer, Layer::Met3Label, "{port}");
            assert!(cell.on(Layer::Met3).any(|rect| rect.contains_point(labels[0].at)), "{port} is not on met3");
        }
        // A2's own labels are gone
        assert_eq!(cell.labels.len(), sc_servo::PORTS.len());
    }

    #[test]
    fn capm_holds_c5_and_every_c6_unit() {
        let sizing = sizing();
        let sizes = &sizing.sc_servo.sizes;
        let capm: Vec<(Nm, Nm)> = draw(&sizing).cell.on(Layer::Capm).map(|rect| (rect.width(), rect.height())).collect();
        let square = |side: f64| (nm(side), nm(side));
        assert_ne!(square(sizes.c5_side), square(sizes.c6_side), "the case cannot tell C5 from a C6 unit");
        assert_eq!(capm.iter().filter(|&&size| size == square(sizes.c5_side)).count(), 1);
        assert_eq!(capm.iter().filter(|&&size| size == square(sizes.c6_side)).count() as u32, sizes.c6_units);
        // and A2's Cc
        assert_eq!(capm.iter().filter(|&&size| size == square(sizing.servo_amp.sizes.cc_side)).count(), 1);
        assert_eq!(capm.len() as u32, 1 + sizes.c6_units + 1);
    }

    #[test]
    fn each_comparator_pair_sits_in_a_well_of_its_own() {
        let drawn = draw(&sizing());
        let wells: Vec<&Rect> = drawn.cell.on(Layer::Nwell).collect();
        let channels = channels(&drawn.cell);
        let mut seen: Vec<&Rect> = Vec::new();
        for pair in sc_servo::PAIRS {
            let gates: Vec<&Rect> = drawn.gates.iter().filter(|(name, _)| pair.contains(&name.as_str())).map(|(_, gate)| gate).collect();
            let well = *wells.iter().find(|well| well.contains(gates[0])).unwrap_or_else(|| panic!("{pair:?} is in no well"));
            assert!(gates.iter().all(|gate| well.contains(gate)), "{pair:?} is split over wells");
            let inside = channels.iter().filter(|channel| well.overlaps(channel)).count();
            assert_eq!(inside, gates.len(), "the well of {pair:?} holds other transistors");
            assert!(drawn.cell.on(Layer::Tap).any(|tap| well.contains(tap)), "the well of {pair:?} has no tap");
            for other in wells.iter().filter(|other| **other != well) {
                let (dx, dy) = well.gap(other);
                assert!(dx.max(dy) >= NWELL_SPACE, "the well of {pair:?} is {dx} nm, {dy} nm from another");
            }
            assert!(!seen.contains(&well), "both pairs share a well");
            seen.push(well);
        }
    }

    /// `above` and `pass` switch with every overload, so no track of theirs runs beside
    /// v9 or ai, and ci stays off the channel.
    #[test]
    fn anti_windup_outputs_keep_off_the_tracks_beside_the_integrator() {
        let sizing = sizing();
        let devices = sc_servo::devices(&sizing);
        let amp = super::super::miller::draw(servo_amp::NAME, &servo_amp::devices(&sizing), &servo_amp::PORTS);
        let order = channel(&devices, &amp).order;
        let index = |net: &str| order.iter().position(|name| name == net);
        assert_eq!(index("ci"), None);
        for quiet in ["v9", "ai"] {
            let at = index(quiet).unwrap_or_else(|| panic!("{quiet} has no track"));
            for loud in ["above", "pass"] {
                let other = index(loud).unwrap_or_else(|| panic!("{loud} has no track"));
                assert!(at.abs_diff(other) > 1, "{loud} runs beside {quiet} ({order:?})");
            }
        }
        // the tracks are where the placer puts them
        let placer = Placer::with_tracks("order", order.clone());
        assert_eq!(placer.track_x("above") - placer.track_x(order[0].as_str()), index("above").unwrap() as Nm * TRACK_PITCH);
    }

    /// lvtn covers the low-Vt gates by 180 nm and keeps clear of every other gate.
    #[test]
    fn lvtn_covers_the_low_vt_gates_only() {
        let sizing = sizing();
        let devices = sc_servo::devices(&sizing);
        let drawn = draw(&sizing);
        let implants: Vec<&Rect> = drawn.cell.on(Layer::Lvtn).collect();
        let lvt: Vec<&str> = devices.iter().filter(|device| device.kind == crate::device::Kind::NfetLvt).map(|device| device.name.as_str()).collect();
        assert_eq!(implants.len(), lvt.len(), "one lvtn per low-Vt chain");
        for (name, gate) in &drawn.gates {
            if lvt.contains(&name.as_str()) {
                assert!(implants.iter().any(|implant| implant.grow(-crate::tech::LVTN_GATE_ENCLOSURE).contains(gate)), "{name} is not inside lvtn");
            } else {
                for implant in &implants {
                    let (dx, dy) = implant.gap(gate);
                    assert!(dx.max(dy) >= crate::tech::LVTN_GATE_ENCLOSURE, "{name} is {dx} nm, {dy} nm from lvtn");
                }
                for (other, lvt_gate) in drawn.gates.iter().filter(|(other, _)| lvt.contains(&other.as_str())) {
                    let (dx, dy) = lvt_gate.gap(gate);
                    assert!(dx.max(dy) >= crate::tech::LVTN_OTHER_GATE_SPACE, "{name} is {dx} nm, {dy} nm from {other}");
                }
            }
        }
        for pair in implants.windows(2) {
            let (dx, dy) = pair[0].gap(pair[1]);
            assert!(dx.max(dy) >= crate::tech::LVTN_SPACE, "lvtn {dx} nm, {dy} nm apart");
        }
    }

    #[test]
    fn every_transistor_gate_of_the_device_list_is_drawn() {
        let sizing = sizing();
        let devices = sc_servo::devices(&sizing);
        let drawn = draw(&sizing);
        let channels = channels(&drawn.cell);
        for device in devices.iter().filter(|device| device.kind.is_transistor()) {
            let gates: Vec<&Rect> = drawn.gates.iter().filter(|(name, _)| *name == device.name).map(|(_, gate)| gate).collect();
            assert_eq!(gates.len() as u32, device.fingers, "{} is drawn with {} gates", device.name, gates.len());
            for gate in gates {
                assert_eq!((gate.width(), gate.height()), (nm(device.l), nm(device.w)), "{}", device.name);
                assert!(channels.contains(gate), "{} has no poly over diffusion at {gate:?}", device.name);
            }
        }
        // A2 comes whole
        assert_eq!(channels.len() as u32, fingers(&devices) + fingers(&servo_amp::devices(&sizing)));
    }
}
