//! The switched-capacitor servo around A2

use crate::device::{Device, Kind};
use crate::sizing::{Finger, ScServoSizes, Sizing};

pub const NAME: &str = "sc_servo";

/// Ports in netlist order. vddc feeds the clock generator and the comparators, so
/// that the bench reads their supply apart from A2's.
pub const PORTS: [&str; 12] = ["out", "vcm", "vrefi_raw", "vrefi", "vhold", "v9", "clk", "rst", "ibias", "vdd", "vddc", "vss"];

/// A2 inside the cell, in the order of servo_amp's ports
pub const AMP_NETS: [&str; 6] = ["ap", "ai", "v9", "ibias", "vdd", "vss"];

/// A subcircuit of our own placed in the cell
#[derive(Clone, Debug, PartialEq)]
pub struct Instance {
    pub name: String,
    pub cell: String,
    pub nets: Vec<String>,
}

pub fn amp() -> Instance {
    Instance { name: "a2".into(), cell: crate::cells::servo_amp::NAME.into(), nets: AMP_NETS.map(String::from).to_vec() }
}

fn mos(name: &str, kind: Kind, finger: Finger, fingers: u32, nets: [&str; 4]) -> Device {
    Device::mos(name, kind, finger.w, finger.l, fingers, nets)
}

fn inverter(name: &str, sizes: &ScServoSizes, input: &str, output: &str) -> [Device; 2] {
    [
        mos(&format!("{name}n"), Kind::Nfet, sizes.gate_n, sizes.gate_n.fingers, [output, input, "vss", "vss"]),
        mos(&format!("{name}p"), Kind::Pfet, sizes.gate_p, sizes.gate_p.fingers, [output, input, "vddc", "vddc"]),
    ]
}

/// Series NMOS from the output down, parallel PMOS
fn nand(name: &str, sizes: &ScServoSizes, inputs: &[&str], output: &str) -> Vec<Device> {
    let mut devices = Vec::new();
    let mut drain = output.to_string();
    for (index, input) in inputs.iter().enumerate() {
        let source = if index + 1 == inputs.len() { "vss".to_string() } else { format!("{name}_{index}") };
        devices.push(mos(&format!("{name}n{index}"), Kind::Nfet, sizes.gate_n, sizes.gate_n.fingers, [&drain, input, &source, "vss"]));
        drain = source;
    }
    for (index, input) in inputs.iter().enumerate() {
        devices.push(mos(&format!("{name}p{index}"), Kind::Pfet, sizes.gate_p, sizes.gate_p.fingers, [output, input, "vddc", "vddc"]));
    }
    devices
}

/// Finger counts of a comparator. The pair counts are in units of `comparator_pair`.
/// A mirror load is counted in `comparator_mirror` units, and a latch load and the
/// second stage that mirrors it in `comparator_stage` units.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Fingers {
    /// pair device on the `high` input
    pub high: u32,
    /// pair device on the `low` input
    pub low: u32,
    /// each side's diode of the load
    pub diode: u32,
    /// cross-coupled device on each side of a latch load, none for a mirror
    pub cross: u32,
    /// second stage
    pub stage: u32,
}

/// ai more than nVT ln 1.5 below vrefi_raw, about 23 mV at tt, where 2:1 read 33 to 44 mV
pub const PINNED: Fingers = Fingers { high: 3, low: 2, diode: 1, cross: 0, stage: 1 };

/// The latch flips once one side carries 5/4 of the other's diode current, so `above`
/// rises with out at nVT ln(3/2 5/4) above vcm, about 36 mV at tt. The second stage
/// mirrors the vcm side's diode 2:1 against a tail's current, so it falls back as soon as
/// the pair is balanced again, at nVT ln 1.5, about 23 mV.
pub const ABOVE: Fingers = Fingers { high: 3, low: 2, diode: 4, cross: 5, stage: 8 };

/// PMOS-input comparator: out goes high when `low` sits below `high`, by the
/// offset that the wider `high` side builds in. Its pair sits in a well of its own,
/// tied to the tail. A mirror load leaves no hysteresis, and a latch load (a diode and
/// a wider cross-coupled device on each side) gives it.
fn comparator(name: &str, sizes: &ScServoSizes, high: &str, low: &str, fingers: Fingers, out: &str) -> Vec<Device> {
    let net = |node: &str| format!("{node}_{name}");
    let (tail, diode, first, second, starved) = (net("tail"), net("diode"), net("first"), net("second"), net("starved"));
    let pair = sizes.comparator_pair;
    let (load, stage) = if fingers.cross == 0 { (sizes.comparator_mirror, sizes.comparator_stage) } else { (sizes.comparator_stage, sizes.comparator_stage) };
    let mut devices = vec![
        mos(&format!("mt_{name}"), Kind::Pfet, sizes.comparator_bias_p, 1, [&tail, "pbc", "vddc", "vddc"]),
        mos(&format!("ma_{name}"), Kind::Pfet, pair, fingers.high * pair.fingers, [&diode, high, &tail, &tail]),
        mos(&format!("mb_{name}"), Kind::Pfet, pair, fingers.low * pair.fingers, [&first, low, &tail, &tail]),
        mos(&format!("mna_{name}"), Kind::Nfet, load, fingers.diode * load.fingers, [&diode, &diode, "vss", "vss"]),
    ];
    if fingers.cross == 0 {
        devices.push(mos(&format!("mnb_{name}"), Kind::Nfet, load, fingers.diode * load.fingers, [&first, &diode, "vss", "vss"]));
    } else {
        devices.extend([
            mos(&format!("mnb_{name}"), Kind::Nfet, load, fingers.diode * load.fingers, [&first, &first, "vss", "vss"]),
            mos(&format!("mxa_{name}"), Kind::Nfet, load, fingers.cross * load.fingers, [&diode, &first, "vss", "vss"]),
            mos(&format!("mxb_{name}"), Kind::Nfet, load, fingers.cross * load.fingers, [&first, &diode, "vss", "vss"]),
        ]);
    }
    devices.extend([
        // second stage, current-source load
        mos(&format!("ms_{name}"), Kind::Nfet, stage, fingers.stage * stage.fingers, [&second, &first, "vss", "vss"]),
        mos(&format!("ml_{name}"), Kind::Pfet, sizes.comparator_bias_p, 1, [&second, "pbc", "vddc", "vddc"]),
        // An inverter starved from the top, because `second` may rest near its trip point.
        mos(&format!("mc_{name}"), Kind::Pfet, sizes.comparator_bias_p, 1, [&starved, "pbc", "vddc", "vddc"]),
        mos(&format!("mip_{name}"), Kind::Pfet, sizes.gate_p, sizes.gate_p.fingers, [out, &second, &starved, "vddc"]),
        mos(&format!("min_{name}"), Kind::Nfet, sizes.gate_n, sizes.gate_n.fingers, [out, &second, "vss", "vss"]),
    ]);
    devices
}

/// Devices of the cell, A2 apart
pub fn devices(sizing: &Sizing) -> Vec<Device> {
    let sizes = &sizing.sc_servo.sizes;
    let (n, p, input) = (sizes.switch_n, sizes.switch_p, sizes.input_switch);
    let mut list = vec![
        // C5: driven plate a to out in phase 1 and to vcm in phase 2
        mos("s1an", Kind::Nfet, n, n.fingers, ["a", "p1", "out", "vss"]),
        mos("s1ap", Kind::Pfet, p, p.fingers, ["a", "x1", "out", "vdd"]),
        mos("s2an", Kind::Nfet, n, n.fingers, ["a", "p2", "vcm", "vss"]),
        mos("s2ap", Kind::Pfet, p, p.fingers, ["a", "x2", "vcm", "vdd"]),
        // plate b to vrefi_raw, then into C6, on the early phases
        mos("s1b", Kind::Nfet, n, n.fingers, ["b", "p1e", "vrefi_raw", "vss"]),
        mos("s2b", Kind::Nfet, n, n.fingers, ["b", "p2e", "ci", "vss"]),
        // run: C6 on A2's inverting input, A2's + input on vrefi
        mos("src", Kind::Nfet, n, n.fingers, ["ci", "rstb", "ai", "vss"]),
        mos("srp", Kind::Nfet, input, input.fingers, ["ap", "rstb", "vrefi", "vss"]),
        // hold: C6's plate on vrefi_raw, A2 a follower of vhold
        mos("shc", Kind::Nfet, sizes.hold_switch, sizes.hold_switch.fingers, ["ci", "rst", "vrefi_raw", "vss"]),
        mos("sha", Kind::Nfet, n, n.fingers, ["ai", "rst", "v9", "vss"]),
        mos("shp", Kind::Nfet, input, input.fingers, ["ap", "rst", "vhold", "vss"]),
        // C5 with its top plate on b; C6 with its top plate on A2's side
        Device::mim("c5", sizes.c5_side, sizes.c5_side, ["b", "a"]),
        Device { fingers: sizes.c6_units, ..Device::mim("c6", sizes.c6_side, sizes.c6_side, ["ci", "v9"]) },
    ];
    // clock generator
    list.extend(inverter("ik", sizes, "clk", "clkb"));
    list.extend(inverter("ir", sizes, "rst", "rstb"));
    // The cross-coupled input sits next to the output and the clock below it. When the
    // clock turns its device off, the cross-coupled one is still on, so the node between
    // them follows the output. With the clock on top that node floated under the edge
    // and fell to -0.43 V at slow_cold on the schematic.
    list.extend(nand("g1", sizes, &["x2", "clk", "rstb"], "n1"));
    list.extend(inverter("i11", sizes, "n1", "p1e"));
    list.extend(inverter("i12", sizes, "p1e", "q1"));
    list.extend(inverter("i13", sizes, "q1", "p1"));
    list.extend(inverter("i14", sizes, "p1", "x1"));
    list.extend(nand("g2", sizes, &["x1", "clkb", "rstb", "pass"], "n2"));
    list.extend(inverter("i21", sizes, "n2", "p2e"));
    list.extend(inverter("i22", sizes, "p2e", "q2"));
    list.extend(inverter("i23", sizes, "q2", "p2"));
    list.extend(inverter("i24", sizes, "p2", "x2"));
    // anti-windup: A2 pinned (ai below vrefi_raw) and out above vcm stop phase 2
    list.push(mos("mcb", Kind::Nfet, sizes.comparator_bias_n, 1, ["pbc", "ibias", "vss", "vss"]));
    list.push(mos("mcp", Kind::Pfet, sizes.comparator_bias_p, 1, ["pbc", "pbc", "vddc", "vddc"]));
    list.extend(comparator("pin", sizes, "vrefi_raw", "ai", PINNED, "pinned"));
    list.extend(comparator("up", sizes, "out", "vcm", ABOVE, "above"));
    list.extend(nand("gp", sizes, &["pinned", "above"], "pass"));

    // When rst rises with light, A2 pulls v9 down and C6 draws its charge through shc,
    // which the follower gives from vdd. Its gate sits one replica Vgs above ground, so
    // at rest its source sits vrefi above the replica's and each finger draws
    // exp(-vrefi/nVT) of the replica's current. vrefi is PTAT, so that factor holds at
    // every corner.
    let driver = sizes.driver;
    list.push(mos("mrb", Kind::Pfet, sizes.comparator_bias_p, 1, ["drive", "pbc", "vddc", "vddc"]));
    list.push(mos("mrr", Kind::NfetLvt, driver, 1, ["drive", "drive", "vss", "vss"]));
    list.push(mos("drv", Kind::NfetLvt, driver, driver.fingers, ["vdd", "drive", "vrefi_raw", "vss"]));
    list
}

/// Own wells: the two comparator pairs
pub const PAIRS: [[&str; 2]; 2] = [["ma_pin", "mb_pin"], ["ma_up", "mb_up"]];

#[cfg(test)]
mod tests {
    use super::*;
    use crate::device::find;

    fn list() -> Vec<Device> {
        devices(&crate::sizing::read(&std::path::Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/sizing_first_cut.json")).unwrap())
    }

    #[test]
    fn plate_switches_are_matched_and_bottom_plate_switches_run_early() {
        let list = list();
        let (s1b, s2b) = (find(&list, "s1b"), find(&list, "s2b"));
        assert_eq!((s1b.w, s1b.l, s1b.fingers), (s2b.w, s2b.l, s2b.fingers));
        assert_eq!((s1b.gate(), s2b.gate()), ("p1e", "p2e"));
        assert_eq!((find(&list, "s1an").gate(), find(&list, "s2an").gate()), ("p1", "p2"));
        assert_eq!((find(&list, "s1ap").gate(), find(&list, "s2ap").gate()), ("x1", "x2"));
    }

    /// A pfet there leaked 2.1 nA at fast_hot.
    #[test]
    fn every_switch_on_the_integrating_nodes_is_nmos() {
        let list = list();
        for net in ["ci", "ai"] {
            for device in list.iter().filter(|device| device.kind.is_transistor() && (device.drain() == net || device.source() == net)) {
                assert_eq!(device.kind, Kind::Nfet, "{} on {net}", device.name);
            }
        }
    }

    #[test]
    fn hold_never_shorts_c6() {
        let list = list();
        let c6 = find(&list, "c6");
        assert_eq!(c6.nets, ["ci", "v9"]);
        // in hold ci goes to vrefi_raw and ai to v9, and the run switch between them opens
        assert_eq!((find(&list, "shc").source(), find(&list, "src").gate()), ("vrefi_raw", "rstb"));
    }

    #[test]
    fn pinned_comparator_builds_in_its_offset_on_the_reference_side() {
        let list = list();
        assert_eq!(2 * find(&list, "ma_pin").fingers, 3 * find(&list, "mb_pin").fingers);
        assert_eq!((find(&list, "ma_pin").gate(), find(&list, "mb_pin").gate()), ("vrefi_raw", "ai"));
    }

    /// The threshold of each comparator and the hysteresis of `above` are set by these
    /// counts alone, so a change of any of them must be made here as well.
    #[test]
    fn comparator_finger_counts_are_pinned() {
        assert_eq!(PINNED, Fingers { high: 3, low: 2, diode: 1, cross: 0, stage: 1 });
        assert_eq!(ABOVE, Fingers { high: 3, low: 2, diode: 4, cross: 5, stage: 8 });
        let list = list();
        let counts = |names: &[&str]| -> Vec<u32> { names.iter().map(|name| find(&list, name).fingers).collect() };
        assert_eq!(counts(&["ma_pin", "mb_pin", "mna_pin", "mnb_pin", "ms_pin"]), [3, 2, 1, 1, 1]);
        assert_eq!(counts(&["ma_up", "mb_up", "mna_up", "mnb_up", "mxa_up", "mxb_up", "ms_up"]), [3, 2, 4, 4, 5, 5, 8]);
        // the latch and the stage that mirrors it are one unit, and the pairs another
        let size = |name: &str| (find(&list, name).w, find(&list, name).l);
        for name in ["mnb_up", "mxa_up", "mxb_up", "ms_up"] {
            assert_eq!(size(name), size("mna_up"), "{name}");
        }
        assert_eq!((size("ma_up"), size("mb_up")), (size("ma_pin"), size("mb_pin")));
        assert!(list.iter().all(|device| device.name != "mxa_pin" && device.name != "mxb_pin"));
    }

    /// Each side of the latch load has its diode and the cross-coupled device from the
    /// other side, and the pinned comparator keeps its mirror.
    #[test]
    fn above_has_a_latch_load_and_pinned_a_mirror() {
        let list = list();
        let nets = |name: &str| -> (String, String) { (find(&list, name).drain().to_string(), find(&list, name).gate().to_string()) };
        assert_eq!(nets("mna_up"), ("diode_up".into(), "diode_up".into()));
        assert_eq!(nets("mnb_up"), ("first_up".into(), "first_up".into()));
        assert_eq!(nets("mxa_up"), ("diode_up".into(), "first_up".into()));
        assert_eq!(nets("mxb_up"), ("first_up".into(), "diode_up".into()));
        assert_eq!(nets("mnb_pin"), ("first_pin".into(), "diode_pin".into()));
        assert_eq!((find(&list, "ma_up").gate(), find(&list, "mb_up").gate()), ("out", "vcm"));
    }

    /// The driver's gate is a replica's Vgs above ground, so it must share the replica's
    /// finger, and no current may reach vrefi or vrefi_raw other than through it.
    #[test]
    fn driver_is_a_low_vt_follower_biased_by_its_replica() {
        let list = list();
        let (driver, replica) = (find(&list, "drv"), find(&list, "mrr"));
        assert_eq!((driver.kind, replica.kind), (Kind::NfetLvt, Kind::NfetLvt));
        assert_eq!((driver.w, driver.l, replica.fingers), (replica.w, replica.l, 1));
        assert_eq!(driver.nets, ["vdd", "drive", "vrefi_raw", "vss"]);
        assert_eq!(replica.nets, ["drive", "drive", "vss", "vss"]);
        assert_eq!(find(&list, "mrb").nets, ["drive", "pbc", "vddc", "vddc"]);
        let lvt: Vec<&str> = list.iter().filter(|device| device.kind == Kind::NfetLvt).map(|device| device.name.as_str()).collect();
        assert_eq!(lvt, ["mrr", "drv"]);
        let on_vrefi = list.iter().filter(|device| device.kind.is_transistor() && [device.drain(), device.source()].contains(&"vrefi")).count();
        assert_eq!(on_vrefi, 1, "only srp may touch the filtered vrefi");
    }
}
