use serde::{Deserialize, Serialize};
use std::collections::BTreeMap;
use std::path::Path;

/// For the pair and the mirror the count is per half of the ABBA pattern.
#[derive(Clone, Copy, Debug, Deserialize, Serialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct Finger {
    pub w: f64,
    pub l: f64,
    #[serde(default = "one")]
    pub fingers: u32,
}

fn one() -> u32 {
    1
}

/// Miller amplifier sizes, in um
#[derive(Clone, Debug, Deserialize, Serialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct AmpSizes {
    pub ibias_ua: f64,
    pub bias_n: Finger,
    pub bias_p: Finger,
    pub tail_fingers: u32,
    pub sink_fingers: u32,
    pub pair: Finger,
    pub mirror: Finger,
    pub output: Finger,
    pub rz_length: f64,
    pub cc_side: f64,
}

/// By corner, then name
pub type Predictions = BTreeMap<String, BTreeMap<String, f64>>;

#[derive(Clone, Debug, Deserialize, Serialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct SizedAmp {
    pub sizes: AmpSizes,
    pub predictions: Predictions,
}

/// Equal units in series
#[derive(Clone, Copy, Debug, Deserialize, Serialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct Resistor {
    pub units: u32,
    pub length_um: f64,
}

/// Switched-capacitor servo sizes, in um
#[derive(Clone, Debug, Deserialize, Serialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct ScServoSizes {
    pub clock_khz: f64,
    /// C5, one square unit
    pub c5_side: f64,
    /// C6, equal square units
    pub c6_side: f64,
    pub c6_units: u32,
    /// C5's switches and the run and hold switches
    pub switch_n: Finger,
    /// PMOS half of the gates on C5's driven plate
    pub switch_p: Finger,
    /// A2's + input
    pub input_switch: Finger,
    /// C6's plate onto vrefi_raw in hold
    pub hold_switch: Finger,
    /// low-Vt follower from vdd onto vrefi_raw
    pub driver: Finger,
    /// clock generator
    pub gate_n: Finger,
    pub gate_p: Finger,
    /// comparators
    pub comparator_pair: Finger,
    pub comparator_mirror: Finger,
    pub comparator_stage: Finger,
    pub comparator_bias_n: Finger,
    pub comparator_bias_p: Finger,
}

#[derive(Clone, Debug, Deserialize, Serialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct SizedScServo {
    pub sizes: ScServoSizes,
    pub predictions: Predictions,
}

/// Written by legar size
#[derive(Clone, Debug, Deserialize, Serialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct Sizing {
    /// source design file
    pub design: String,
    /// R3, which the amplifier benches hold until the block is drawn
    pub r3: Resistor,
    pub tia_amp: SizedAmp,
    pub servo_amp: SizedAmp,
    pub sc_servo: SizedScServo,
}

/// Reader limits, lengths in um
pub const MAX_LENGTH: f64 = 100.0;
pub const MAX_FINGERS: u32 = 64;
pub const MAX_IBIAS_UA: f64 = 20.0;
pub const RZ_LENGTH: (f64, f64) = (2.0, 200.0);
pub const RESISTOR_LENGTH: (f64, f64) = (2.0, 200.0);
pub const CC_SIDE: (f64, f64) = (2.0, 100.0);
pub const MIM_SIDE: (f64, f64) = (2.0, 100.0);
pub const CLOCK_KHZ: (f64, f64) = (10.0, 5000.0);
pub const MAX_C6_UNITS: u32 = 256;

pub fn read(path: &Path) -> Result<Sizing, String> {
    let text = std::fs::read_to_string(path).map_err(|error| format!("{}: {error}", path.display()))?;
    let sizing: Sizing = serde_json::from_str(&text).map_err(|error| format!("{}: {error}", path.display()))?;
    for (name, amp) in [("tia_amp", &sizing.tia_amp), ("servo_amp", &sizing.servo_amp)] {
        check_amp(&amp.sizes).map_err(|error| format!("{}: {name}.sizes.{error}", path.display()))?;
    }
    check_resistor(&sizing.r3).map_err(|error| format!("{}: r3.{error}", path.display()))?;
    check_sc_servo(&sizing.sc_servo.sizes).map_err(|error| format!("{}: sc_servo.sizes.{error}", path.display()))?;
    Ok(sizing)
}

pub fn write(sizing: &Sizing, path: &Path) -> Result<(), String> {
    let text = serde_json::to_string_pretty(sizing).map_err(|error| format!("{}: {error}", path.display()))?;
    if let Some(folder) = path.parent() {
        std::fs::create_dir_all(folder).map_err(|error| format!("{}: {error}", folder.display()))?;
    }
    std::fs::write(path, text + "\n").map_err(|error| format!("{}: {error}", path.display()))
}

/// Nearest 5 nm
pub fn snap(value: f64) -> f64 {
    (value * 200.0).round() / 200.0
}

/// Lengths come to the layout in nm, so a length off the 5 nm grid is refused here
/// rather than left for DRC.
pub fn on_grid(key: &str, value: f64) -> Result<(), String> {
    let steps = value * 1000.0 / crate::tech::GRID as f64;
    if (steps - steps.round()).abs() > 1e-6 {
        return Err(format!("{key} = {value} um is not on the {} nm grid", crate::tech::GRID));
    }
    Ok(())
}

fn within(key: &str, value: f64, low: f64, high: f64, unit: &str) -> Result<(), String> {
    if !(value >= low && value <= high) {
        return Err(format!("{key} = {value} is outside {low} to {high}{unit}"));
    }
    Ok(())
}

fn count(key: &str, value: u32) -> Result<(), String> {
    if value == 0 || value > MAX_FINGERS {
        return Err(format!("{key} = {value} is outside 1 to {MAX_FINGERS}"));
    }
    Ok(())
}

fn check_finger(name: &str, finger: &Finger) -> Result<(), String> {
    let min_w = crate::geom::um(crate::tech::MOS_MIN_W);
    let min_l = crate::geom::um(crate::tech::MOS_MIN_L);
    within(&format!("{name}.w"), finger.w, min_w, MAX_LENGTH, " um")?;
    on_grid(&format!("{name}.w"), finger.w)?;
    within(&format!("{name}.l"), finger.l, min_l, MAX_LENGTH, " um")?;
    on_grid(&format!("{name}.l"), finger.l)?;
    count(&format!("{name}.fingers"), finger.fingers)
}

pub fn check_resistor(resistor: &Resistor) -> Result<(), String> {
    count("units", resistor.units)?;
    within("length_um", resistor.length_um, RESISTOR_LENGTH.0, RESISTOR_LENGTH.1, " um")?;
    on_grid("length_um", resistor.length_um)
}

pub fn check_amp(sizes: &AmpSizes) -> Result<(), String> {
    within("ibias_ua", sizes.ibias_ua, f64::MIN_POSITIVE, MAX_IBIAS_UA, " uA")?;
    check_finger("bias_n", &sizes.bias_n)?;
    check_finger("bias_p", &sizes.bias_p)?;
    count("tail_fingers", sizes.tail_fingers)?;
    count("sink_fingers", sizes.sink_fingers)?;
    check_finger("pair", &sizes.pair)?;
    check_finger("mirror", &sizes.mirror)?;
    check_finger("output", &sizes.output)?;
    within("rz_length", sizes.rz_length, RZ_LENGTH.0, RZ_LENGTH.1, " um")?;
    on_grid("rz_length", sizes.rz_length)?;
    within("cc_side", sizes.cc_side, CC_SIDE.0, CC_SIDE.1, " um")?;
    on_grid("cc_side", sizes.cc_side)
}

pub fn check_sc_servo(sizes: &ScServoSizes) -> Result<(), String> {
    within("clock_khz", sizes.clock_khz, CLOCK_KHZ.0, CLOCK_KHZ.1, " kHz")?;
    for (key, side) in [("c5_side", sizes.c5_side), ("c6_side", sizes.c6_side)] {
        within(key, side, MIM_SIDE.0, MIM_SIDE.1, " um")?;
        on_grid(key, side)?;
    }
    if sizes.c6_units == 0 || sizes.c6_units > MAX_C6_UNITS {
        return Err(format!("c6_units = {} is outside 1 to {MAX_C6_UNITS}", sizes.c6_units));
    }
    for (name, finger) in [
        ("switch_n", &sizes.switch_n),
        ("switch_p", &sizes.switch_p),
        ("input_switch", &sizes.input_switch),
        ("hold_switch", &sizes.hold_switch),
        ("driver", &sizes.driver),
        ("gate_n", &sizes.gate_n),
        ("gate_p", &sizes.gate_p),
        ("comparator_pair", &sizes.comparator_pair),
        ("comparator_mirror", &sizes.comparator_mirror),
        ("comparator_stage", &sizes.comparator_stage),
        ("comparator_bias_n", &sizes.comparator_bias_n),
        ("comparator_bias_p", &sizes.comparator_bias_p),
    ] {
        check_finger(name, finger)?;
    }
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;
    use std::path::PathBuf;

    fn case(name: &str) -> PathBuf {
        Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases").join(name)
    }

    fn sizes(edit: impl Fn(&mut AmpSizes)) -> AmpSizes {
        let mut sizes = AmpSizes {
            ibias_ua: 1.0,
            bias_n: Finger { w: 10.0, l: 4.0, fingers: 1 },
            bias_p: Finger { w: 10.0, l: 4.0, fingers: 1 },
            tail_fingers: 14,
            sink_fingers: 10,
            pair: Finger { w: 10.0, l: 2.0, fingers: 4 },
            mirror: Finger { w: 10.0, l: 8.0, fingers: 1 },
            output: Finger { w: 10.0, l: 0.5, fingers: 2 },
            rz_length: 20.0,
            cc_side: 60.0,
        };
        edit(&mut sizes);
        sizes
    }

    fn sizing() -> Sizing {
        let amp = SizedAmp { sizes: sizes(|_| {}), predictions: Predictions::new() };
        let sc_servo = read(&case("sizing_first_cut.json")).unwrap().sc_servo;
        Sizing { design: "designs/ambient_tia.toml".into(), r3: Resistor { units: 4, length_um: 6.77 }, tia_amp: amp.clone(), servo_amp: amp, sc_servo }
    }

    #[test]
    fn written_sizing_reads_back() {
        let path = Path::new(env!("CARGO_MANIFEST_DIR")).join("build/tests/sizing/sizing.json");
        write(&sizing(), &path).unwrap();
        assert_eq!(read(&path).unwrap(), sizing());
    }

    #[test]
    fn missing_sizing_fails_with_its_path() {
        let error = read(&case("no_such_sizing.json")).unwrap_err();
        assert!(error.contains("no_such_sizing.json") && error.contains("No such file"), "{error}");
    }

    #[test]
    fn garbled_sizing_fails_on_the_garbled_key() {
        let path = case("garbled_sizing.json");
        assert!(path.is_file(), "the case file is missing");
        let error = read(&path).unwrap_err();
        assert!(error.contains("garbled_sizing.json") && error.contains("invalid type") && error.contains("line 14"), "{error}");
    }

    #[test]
    fn unknown_key_fails() {
        let text = serde_json::to_string(&sizing()).unwrap().replace("rz_length", "rz_lenght");
        assert!(serde_json::from_str::<Sizing>(&text).unwrap_err().to_string().contains("rz_lenght"));
    }

    #[test]
    fn every_limit_holds_just_inside_and_fails_just_outside() {
        type Edit = fn(&mut AmpSizes);
        let cases: [(Edit, Edit, &str); 20] = [
            (|s| s.ibias_ua = 20.0, |s| s.ibias_ua = 20.001, "ibias_ua"),
            (|s| s.ibias_ua = 0.001, |s| s.ibias_ua = 0.0, "ibias_ua"),
            (|s| s.pair.w = 0.42, |s| s.pair.w = 0.415, "pair.w"),
            (|s| s.pair.w = 100.0, |s| s.pair.w = 100.005, "pair.w"),
            (|s| s.mirror.l = 0.15, |s| s.mirror.l = 0.145, "mirror.l"),
            (|s| s.mirror.l = 100.0, |s| s.mirror.l = 100.005, "mirror.l"),
            (|s| s.output.fingers = 1, |s| s.output.fingers = 0, "output.fingers"),
            (|s| s.output.fingers = 64, |s| s.output.fingers = 65, "output.fingers"),
            (|s| s.bias_n.w = 0.42, |s| s.bias_n.w = 0.415, "bias_n.w"),
            (|s| s.bias_p.l = 100.0, |s| s.bias_p.l = 100.005, "bias_p.l"),
            (|s| s.tail_fingers = 1, |s| s.tail_fingers = 0, "tail_fingers"),
            (|s| s.tail_fingers = 64, |s| s.tail_fingers = 65, "tail_fingers"),
            (|s| s.sink_fingers = 1, |s| s.sink_fingers = 0, "sink_fingers"),
            (|s| s.sink_fingers = 64, |s| s.sink_fingers = 65, "sink_fingers"),
            (|s| s.rz_length = 2.0, |s| s.rz_length = 1.995, "rz_length"),
            (|s| s.rz_length = 200.0, |s| s.rz_length = 200.005, "rz_length"),
            (|s| s.cc_side = 2.0, |s| s.cc_side = 1.995, "cc_side"),
            (|s| s.cc_side = 100.0, |s| s.cc_side = 100.005, "cc_side"),
            (|s| s.pair.fingers = 1, |s| s.pair.fingers = 0, "pair.fingers"),
            (|s| s.mirror.fingers = 64, |s| s.mirror.fingers = 65, "mirror.fingers"),
        ];
        for (inside, outside, words) in cases {
            assert!(check_amp(&sizes(inside)).is_ok(), "{words} inside: {:?}", check_amp(&sizes(inside)));
            let error = check_amp(&sizes(outside)).unwrap_err();
            assert!(error.contains(words), "{words} outside: {error}");
        }
    }

    #[test]
    fn resistor_limits_hold_just_inside_and_fail_just_outside() {
        let resistor = |units, length_um| check_resistor(&Resistor { units, length_um });
        assert!(resistor(1, 2.0).is_ok() && resistor(64, 200.0).is_ok());
        assert!(resistor(0, 6.77).unwrap_err().contains("units = 0"));
        assert!(resistor(65, 6.77).unwrap_err().contains("units = 65"));
        assert!(resistor(4, 1.995).unwrap_err().contains("length_um = 1.995"));
        assert!(resistor(4, 200.005).unwrap_err().contains("length_um = 200.005"));
        assert!(resistor(4, 6.771).unwrap_err().contains("not on the 5 nm grid"));
    }

    #[test]
    fn sc_servo_limits_hold_just_inside_and_fail_just_outside() {
        let base = read(&case("sizing_first_cut.json")).unwrap().sc_servo.sizes;
        type Edit = fn(&mut ScServoSizes);
        let cases: [(Edit, Edit, &str); 12] = [
            (|s| s.c5_side = 2.0, |s| s.c5_side = 1.995, "c5_side"),
            (|s| s.c6_side = 100.0, |s| s.c6_side = 100.005, "c6_side"),
            (|s| s.c6_units = 1, |s| s.c6_units = 0, "c6_units = 0"),
            (|s| s.c6_units = 256, |s| s.c6_units = 257, "c6_units = 257"),
            (|s| s.clock_khz = 5000.0, |s| s.clock_khz = 5000.5, "clock_khz"),
            (|s| s.switch_n.w = 0.42, |s| s.switch_n.w = 0.415, "switch_n.w"),
            (|s| s.gate_p.l = 0.15, |s| s.gate_p.l = 0.145, "gate_p.l"),
            (|s| s.c5_side = 4.005, |s| s.c5_side = 4.001, "not on the 5 nm grid"),
            (|s| s.hold_switch.w = 0.42, |s| s.hold_switch.w = 0.415, "hold_switch.w"),
            (|s| s.driver.fingers = 64, |s| s.driver.fingers = 65, "driver.fingers"),
            (|s| s.driver.l = 100.0, |s| s.driver.l = 100.005, "driver.l"),
            (|s| s.driver.w = 5.005, |s| s.driver.w = 5.001, "driver.w = 5.001 um is not on the 5 nm grid"),
        ];
        for (inside, outside, words) in cases {
            let mut sizes = base.clone();
            inside(&mut sizes);
            assert!(check_sc_servo(&sizes).is_ok(), "{words} inside: {:?}", check_sc_servo(&sizes));
            let mut sizes = base.clone();
            outside(&mut sizes);
            let error = check_sc_servo(&sizes).unwrap_err();
            assert!(error.contains(words), "{words} outside: {error}");
        }
    }

    #[test]
    fn lengths_off_the_grid_are_refused_by_key() {
        let error = check_amp(&sizes(|s| s.pair.w = 8.003)).unwrap_err();
        assert!(error.contains("pair.w = 8.003 um is not on the 5 nm grid"), "{error}");
        assert!(check_amp(&sizes(|s| s.output.l = 0.702)).unwrap_err().contains("output.l = 0.702"));
        assert!(check_amp(&sizes(|s| s.rz_length = 20.001)).unwrap_err().contains("rz_length = 20.001"));
        assert!(check_amp(&sizes(|s| s.cc_side = 59.999)).unwrap_err().contains("cc_side = 59.999"));
        assert!(check_amp(&sizes(|s| s.pair.w = 8.005)).is_ok());
    }
}
