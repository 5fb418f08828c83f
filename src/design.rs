use crate::sizing::Finger;
use serde::Deserialize;
use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

/// PTAT bias and references
#[derive(Clone, Debug, Deserialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct Bias {
    /// into each amplifier's ibias
    pub ibias_ua: f64,
    /// corner over nominal current
    pub factors: BTreeMap<String, f64>,
    /// PTAT, given at 27 C
    pub vrefi_v: f64,
    pub vcm_v: f64,
}

/// Network values at tt
#[derive(Clone, Debug, Deserialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct Network {
    pub diode_pf: f64,
    pub r4_mohm: f64,
    pub cf_pf: f64,
    pub r3_kohm: f64,
    /// equal res_xhigh_po units in series
    pub r3_units: u32,
    pub c6_pf: f64,
    /// C5, switches, wiring on inn
    pub inn_pf: f64,
    /// C6 bottom plate on v9
    pub v9_pf: f64,
    /// full photocurrent for A2
    pub full_ua: f64,
}

/// Bound on one prediction
#[derive(Clone, Debug, Deserialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct Target {
    pub min: Option<f64>,
    pub max: Option<f64>,
    pub corners: Option<Vec<String>>,
}

impl Target {
    pub fn holds_at(&self, corner: &str) -> bool {
        self.corners.as_ref().is_none_or(|corners| corners.iter().any(|name| name == corner))
    }

    /// Relative excess, zero inside
    pub fn shortfall(&self, value: f64) -> f64 {
        let below = self.min.map_or(0.0, |min| if value < min { (min - value) / min.abs().max(1e-12) } else { 0.0 });
        let above = self.max.map_or(0.0, |max| if value > max { (value - max) / max.abs().max(1e-12) } else { 0.0 });
        if value.is_nan() { f64::INFINITY } else { below.max(above) }
    }

    pub fn describe(&self) -> String {
        match (self.min, self.max) {
            (Some(min), Some(max)) => format!("{min} to {max}"),
            (Some(min), None) => format!("at least {min}"),
            (None, Some(max)) => format!("at most {max}"),
            (None, None) => "no bound".into(),
        }
    }
}

/// Finger counts of the pair and the mirror are per half.
#[derive(Clone, Debug, Deserialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct Choices {
    pub bias_length_um: f64,
    pub pair_lengths_um: Vec<f64>,
    pub mirror_lengths_um: Vec<f64>,
    pub output_lengths_um: Vec<f64>,
    pub tail_fingers: [u32; 2],
    pub sink_fingers: [u32; 2],
    pub pair_fingers: u32,
    pub mirror_fingers: u32,
    pub output_fingers: u32,
    /// multiples of 1/gm6 at tt
    pub rz_factors: Vec<f64>,
    /// Cc side from, to, step
    pub cc_sides_um: [f64; 3],
}

/// One amplifier position
#[derive(Clone, Debug, Deserialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct Amp {
    #[serde(default)]
    pub load_pf: Option<f64>,
    pub targets: BTreeMap<String, Target>,
    pub choices: Choices,
}

/// Switched-capacitor servo sizes to choose from. Widths and lengths in um.
#[derive(Clone, Debug, Deserialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct ScChoices {
    /// NMOS switches at the shortest length, narrowest first
    pub switch_widths_um: Vec<f64>,
    pub switch_length_um: f64,
    /// PMOS half of the gates on C5's driven plate
    pub switch_p: Finger,
    pub input_switch: Finger,
    /// C6's plate onto vrefi_raw in hold, wide for C6's charge on entry with light
    pub hold_switch: Finger,
    /// low-Vt NMOS follower that gives vrefi_raw that charge from vdd
    pub driver: Finger,
    /// clock generator, shortest first; its delays set the non-overlap
    pub gate_lengths_um: Vec<f64>,
    pub gate_n_width_um: f64,
    pub gate_p_width_um: f64,
    pub comparator_pair: Finger,
    pub comparator_mirror: Finger,
    pub comparator_stage: Finger,
    pub comparator_bias_n: Finger,
    pub comparator_bias_p: Finger,
}

/// The switched-capacitor servo
#[derive(Clone, Debug, Deserialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct ScServo {
    pub clock_khz: f64,
    /// servo corner at tt with R4 trimmed, which sets C5 against C6
    pub corner_hz: f64,
    pub c6_side_um: f64,
    pub targets: BTreeMap<String, Target>,
    pub choices: ScChoices,
}

#[derive(Debug, Deserialize)]
#[serde(deny_unknown_fields)]
struct DesignFile {
    bias: Bias,
    network: Network,
    tia_amp: Amp,
    servo_amp: Amp,
    sc_servo: ScServo,
}

#[derive(Clone, Debug)]
pub struct Design {
    pub path: PathBuf,
    pub bias: Bias,
    pub network: Network,
    pub tia_amp: Amp,
    pub servo_amp: Amp,
    pub sc_servo: ScServo,
}

/// Predictions a target may bound
pub const TIA_PREDICTIONS: [&str; 12] = [
    "gain_db",
    "loaded_gain_db",
    "ugbw_mhz",
    "phase_margin_deg",
    "gbw_16k_mhz",
    "noise_nv",
    "supply_ua",
    "swing_low_v",
    "swing_high_v",
    "loop_phase_margin_deg",
    "crossover_khz",
    "input_noise_pa",
];
pub const SC_PREDICTIONS: [&str; 6] = ["req_mohm", "corner_hz", "offset_mv", "settle_tau_ns", "nonoverlap_ns", "edge_ns"];
pub const SERVO_PREDICTIONS: [&str; 8] =
    ["gain_db", "ugbw_mhz", "phase_margin_deg", "noise_nv", "supply_ua", "source_ua", "sink_headroom_mv", "swing_high_v"];

fn positive(key: &str, value: f64) -> Result<(), String> {
    if !(value > 0.0 && value.is_finite()) {
        return Err(format!("{key} = {value} must be positive"));
    }
    Ok(())
}

fn check_targets(name: &str, targets: &BTreeMap<String, Target>, predictions: &[&str], corners: &[String]) -> Result<(), String> {
    for (key, target) in targets {
        if !predictions.contains(&key.as_str()) {
            return Err(format!("{name}.targets.{key} is not a prediction of {name} (known: {})", predictions.join(", ")));
        }
        if target.min.is_none() && target.max.is_none() {
            return Err(format!("{name}.targets.{key} has neither min nor max"));
        }
        if let (Some(min), Some(max)) = (target.min, target.max) {
            if min > max {
                return Err(format!("{name}.targets.{key} has min {min} above max {max}"));
            }
        }
        for corner in target.corners.iter().flatten() {
            if !corners.contains(corner) {
                return Err(format!("{name}.targets.{key} names corner {corner}, which the specification does not have"));
            }
        }
    }
    Ok(())
}

fn check_sc_servo(sc: &ScServo, corners: &[String], lengths: (f64, f64)) -> Result<(), String> {
    positive("sc_servo.clock_khz", sc.clock_khz)?;
    positive("sc_servo.corner_hz", sc.corner_hz)?;
    let (low, high) = crate::sizing::MIM_SIDE;
    if !(sc.c6_side_um >= low && sc.c6_side_um <= high) {
        return Err(format!("sc_servo.c6_side_um = {} is outside {low} to {high} um", sc.c6_side_um));
    }
    crate::sizing::on_grid("sc_servo.c6_side_um", sc.c6_side_um)?;
    check_targets("sc_servo", &sc.targets, &SC_PREDICTIONS, corners)?;
    let choices = &sc.choices;
    for (key, list) in [("switch_widths_um", &choices.switch_widths_um), ("gate_lengths_um", &choices.gate_lengths_um)] {
        if list.is_empty() {
            return Err(format!("sc_servo.choices.{key} is empty"));
        }
        if list.windows(2).any(|pair| pair[1] <= pair[0]) {
            return Err(format!("sc_servo.choices.{key} must rise"));
        }
    }
    let mut all: Vec<(&str, f64)> = vec![("switch_length_um", choices.switch_length_um)];
    all.extend(choices.gate_lengths_um.iter().map(|value| ("gate_lengths_um", *value)));
    for (key, finger) in [
        ("switch_p", &choices.switch_p),
        ("input_switch", &choices.input_switch),
        ("hold_switch", &choices.hold_switch),
        ("comparator_pair", &choices.comparator_pair),
        ("comparator_mirror", &choices.comparator_mirror),
        ("comparator_stage", &choices.comparator_stage),
        ("comparator_bias_n", &choices.comparator_bias_n),
        ("comparator_bias_p", &choices.comparator_bias_p),
    ] {
        all.push((key, finger.l));
    }
    for (key, value) in all {
        if !(value >= lengths.0 && value <= lengths.1) {
            return Err(format!("sc_servo.choices.{key} holds {value} um, outside the tables' {} to {} um", lengths.0, lengths.1));
        }
        crate::sizing::on_grid(&format!("sc_servo.choices.{key}"), value)?;
    }
    let min_w = crate::geom::um(crate::tech::MOS_MIN_W);
    let mut widths: Vec<(&str, f64)> = choices.switch_widths_um.iter().map(|value| ("switch_widths_um", *value)).collect();
    widths.extend([("gate_n_width_um", choices.gate_n_width_um), ("gate_p_width_um", choices.gate_p_width_um)]);
    for (key, value) in widths {
        if !(value >= min_w && value <= crate::sizing::MAX_LENGTH) {
            return Err(format!("sc_servo.choices.{key} holds {value} um, outside {min_w} to {} um", crate::sizing::MAX_LENGTH));
        }
        crate::sizing::on_grid(&format!("sc_servo.choices.{key}"), value)?;
    }
    Ok(())
}

fn check_amp(name: &str, amp: &Amp, predictions: &[&str], corners: &[String], lengths: (f64, f64)) -> Result<(), String> {
    if let Some(load) = amp.load_pf {
        positive(&format!("{name}.load_pf"), load)?;
    }
    check_targets(name, &amp.targets, predictions, corners)?;
    let choices = &amp.choices;
    let prefix = format!("{name}.choices");
    let mut all = vec![("bias_length_um", choices.bias_length_um)];
    for (key, list) in [("pair_lengths_um", &choices.pair_lengths_um), ("mirror_lengths_um", &choices.mirror_lengths_um), ("output_lengths_um", &choices.output_lengths_um)] {
        if list.is_empty() {
            return Err(format!("{prefix}.{key} is empty"));
        }
        all.extend(list.iter().map(|value| (key, *value)));
    }
    for (key, value) in all {
        if !(value >= lengths.0 && value <= lengths.1) {
            return Err(format!("{prefix}.{key} holds {value} um, outside the tables' {} to {} um", lengths.0, lengths.1));
        }
        crate::sizing::on_grid(&format!("{prefix}.{key}"), value)?;
    }
    for (key, [low, high]) in [("tail_fingers", choices.tail_fingers), ("sink_fingers", choices.sink_fingers)] {
        if low == 0 || low > high || high > crate::sizing::MAX_FINGERS {
            return Err(format!("{prefix}.{key} = [{low}, {high}] must rise from 1 to at most {}", crate::sizing::MAX_FINGERS));
        }
    }
    for (key, count) in [("pair_fingers", choices.pair_fingers), ("mirror_fingers", choices.mirror_fingers), ("output_fingers", choices.output_fingers)] {
        if count == 0 || count > crate::sizing::MAX_FINGERS {
            return Err(format!("{prefix}.{key} = {count} is outside 1 to {}", crate::sizing::MAX_FINGERS));
        }
    }
    if choices.rz_factors.is_empty() || choices.rz_factors.iter().any(|factor| !(*factor > 1.0)) {
        return Err(format!("{prefix}.rz_factors must hold factors above 1, so that the zero lies in the left half plane"));
    }
    let [from, to, step] = choices.cc_sides_um;
    if !(from >= crate::sizing::CC_SIDE.0 && to <= crate::sizing::CC_SIDE.1 && from <= to && step > 0.0) {
        return Err(format!("{prefix}.cc_sides_um = [{from}, {to}, {step}] must rise within {} to {} um", crate::sizing::CC_SIDE.0, crate::sizing::CC_SIDE.1));
    }
    for (key, value) in [("cc_sides_um", from), ("cc_sides_um", to), ("cc_sides_um", step)] {
        crate::sizing::on_grid(&format!("{prefix}.{key}"), value)?;
    }
    Ok(())
}

/// lengths: tables' range in um
pub fn read(path: &Path, corners: &[String], lengths: (f64, f64)) -> Result<Design, String> {
    let text = std::fs::read_to_string(path).map_err(|error| format!("{}: {error}", path.display()))?;
    let file: DesignFile = toml::from_str(&text).map_err(|error| format!("{}: {error}", path.display()))?;
    let fail = |error: String| format!("{}: {error}", path.display());
    let bias = &file.bias;
    positive("bias.ibias_ua", bias.ibias_ua).map_err(fail)?;
    if !(bias.ibias_ua <= crate::sizing::MAX_IBIAS_UA) {
        return Err(fail(format!("bias.ibias_ua = {} is above {} uA", bias.ibias_ua, crate::sizing::MAX_IBIAS_UA)));
    }
    for corner in corners {
        let factor = bias.factors.get(corner).ok_or_else(|| fail(format!("bias.factors has no factor for corner {corner}")))?;
        positive(&format!("bias.factors.{corner}"), *factor).map_err(fail)?;
    }
    if let Some(extra) = bias.factors.keys().find(|name| !corners.contains(name)) {
        return Err(fail(format!("bias.factors names corner {extra}, which the specification does not have")));
    }
    positive("bias.vrefi_v", bias.vrefi_v).map_err(fail)?;
    positive("bias.vcm_v", bias.vcm_v).map_err(fail)?;
    let network = &file.network;
    for (key, value) in [
        ("diode_pf", network.diode_pf),
        ("r4_mohm", network.r4_mohm),
        ("cf_pf", network.cf_pf),
        ("r3_kohm", network.r3_kohm),
        ("c6_pf", network.c6_pf),
        ("inn_pf", network.inn_pf),
        ("v9_pf", network.v9_pf),
        ("full_ua", network.full_ua),
    ] {
        positive(&format!("network.{key}"), value).map_err(fail)?;
    }
    if network.r3_units == 0 {
        return Err(fail("network.r3_units must be at least 1".into()));
    }
    check_amp("tia_amp", &file.tia_amp, &TIA_PREDICTIONS, corners, lengths).map_err(fail)?;
    if file.tia_amp.load_pf.is_none() {
        return Err(fail("tia_amp.load_pf is missing".into()));
    }
    check_amp("servo_amp", &file.servo_amp, &SERVO_PREDICTIONS, corners, lengths).map_err(fail)?;
    check_sc_servo(&file.sc_servo, corners, lengths).map_err(fail)?;
    Ok(Design { path: path.to_path_buf(), bias: file.bias, network: file.network, tia_amp: file.tia_amp, servo_amp: file.servo_amp, sc_servo: file.sc_servo })
}

#[cfg(test)]
mod tests {
    use super::*;

    fn corners() -> Vec<String> {
        ["tt", "slow_cold", "fast_hot"].map(String::from).to_vec()
    }

    fn project_text() -> String {
        std::fs::read_to_string(Path::new(env!("CARGO_MANIFEST_DIR")).join("designs/ambient_tia.toml")).unwrap()
    }

    fn read_text(name: &str, text: &str) -> Result<Design, String> {
        let folder = Path::new(env!("CARGO_MANIFEST_DIR")).join("build/tests/design");
        std::fs::create_dir_all(&folder).unwrap();
        let path = folder.join(format!("{name}.toml"));
        std::fs::write(&path, text).unwrap();
        read(&path, &corners(), (0.15, 16.0))
    }

    fn edited(name: &str, from: &str, to: &str) -> Result<Design, String> {
        let text = project_text();
        assert!(text.contains(from), "the design file has no '{from}'");
        read_text(name, &text.replacen(from, to, 1))
    }

    #[test]
    fn project_design_reads() {
        let design = read_text("project", &project_text()).unwrap();
        assert_eq!(design.bias.factors["slow_cold"], 0.58);
        assert!(design.tia_amp.targets.contains_key("loop_phase_margin_deg"));
    }

    #[test]
    fn missing_design_fails_with_its_path() {
        let path = Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/no_such_design.toml");
        let error = read(&path, &corners(), (0.15, 16.0)).unwrap_err();
        assert!(error.contains("no_such_design.toml") && error.contains("No such file"), "{error}");
    }

    #[test]
    fn garbled_design_fails_on_the_garbled_key() {
        let path = Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/garbled_design.toml");
        assert!(path.is_file(), "the case file is missing");
        let error = read(&path, &corners(), (0.15, 16.0)).unwrap_err();
        assert!(error.contains("garbled_design.toml") && error.contains("r3_kohm") && error.contains("invalid type"), "{error}");
    }

    #[test]
    fn unknown_prediction_and_corner_fail() {
        let error = edited("unknown_prediction", "[tia_amp.targets]\n", "[tia_amp.targets]\nspeed = { min = 1.0 }\n").unwrap_err();
        assert!(error.contains("tia_amp.targets.speed is not a prediction"), "{error}");
        let error = edited("unknown_corner", "corners = [\"tt\"]", "corners = [\"nokit_corner\"]").unwrap_err();
        assert!(error.contains("names corner nokit_corner"), "{error}");
        let error = edited("missing_factor", "slow_cold = 0.58, ", "").unwrap_err();
        assert!(error.contains("no factor for corner slow_cold"), "{error}");
    }

    #[test]
    fn choices_outside_the_tables_or_off_the_grid_fail() {
        let error = edited("long", "bias_length_um = 4.0", "bias_length_um = 16.005").unwrap_err();
        assert!(error.contains("bias_length_um holds 16.005 um, outside"), "{error}");
        let error = edited("short", "bias_length_um = 4.0", "bias_length_um = 0.145").unwrap_err();
        assert!(error.contains("outside the tables"), "{error}");
        let error = edited("grid", "bias_length_um = 4.0", "bias_length_um = 4.002").unwrap_err();
        assert!(error.contains("not on the 5 nm grid"), "{error}");
        assert!(edited("edge", "bias_length_um = 4.0", "bias_length_um = 16.0").is_ok());
        let error = edited("zero_rz", "rz_factors = [", "rz_factors = [1.0, ").unwrap_err();
        assert!(error.contains("rz_factors"), "{error}");
    }

    #[test]
    fn empty_tia_amp_list_fails() {
        let error = edited("tia_empty_pair", "pair_lengths_um = [1.0, 2.0, 4.0]\n", "pair_lengths_um = []\n").unwrap_err();
        assert!(error.contains("tia_amp.choices.pair_lengths_um is empty"), "{error}");
    }

    #[test]
    fn empty_servo_amp_list_fails() {
        let error = edited("servo_empty_pair", "pair_lengths_um = [1.0, 2.0, 4.0, 8.0]\n", "pair_lengths_um = []\n").unwrap_err();
        assert!(error.contains("servo_amp.choices.pair_lengths_um is empty"), "{error}");
    }

    #[test]
    fn servo_amp_unknown_prediction_fails() {
        // a prediction of tia_amp only
        let error = edited("servo_unknown_prediction", "[servo_amp.targets]\n", "[servo_amp.targets]\ncrossover_khz = { max = 20.0 }\n").unwrap_err();
        assert!(error.contains("servo_amp.targets.crossover_khz is not a prediction of servo_amp"), "{error}");
    }

    #[test]
    fn servo_amp_choice_outside_the_tables_fails() {
        let error = edited("servo_long_output", "output_lengths_um = [0.5, 1.0, 2.0, 4.0]\n", "output_lengths_um = [0.5, 1.0, 2.0, 32.0]\n").unwrap_err();
        assert!(error.contains("servo_amp.choices.output_lengths_um holds 32 um, outside the tables' 0.15 to 16 um"), "{error}");
    }

    #[test]
    fn sc_servo_choices_are_checked() {
        let error = edited("sc_empty", "switch_widths_um = [0.42, 0.84, 1.26]", "switch_widths_um = []").unwrap_err();
        assert!(error.contains("sc_servo.choices.switch_widths_um is empty"), "{error}");
        let error = edited("sc_falling", "gate_lengths_um = [0.15, 0.25, 0.5, 1.0, 1.5, 2.0]", "gate_lengths_um = [0.5, 0.25]").unwrap_err();
        assert!(error.contains("sc_servo.choices.gate_lengths_um must rise"), "{error}");
        let error = edited("sc_narrow", "switch_widths_um = [0.42,", "switch_widths_um = [0.415,").unwrap_err();
        assert!(error.contains("switch_widths_um holds 0.415 um, outside 0.42"), "{error}");
        let error = edited("sc_long", "gate_lengths_um = [0.15, 0.25, 0.5, 1.0, 1.5, 2.0]", "gate_lengths_um = [0.15, 16.005]").unwrap_err();
        assert!(error.contains("gate_lengths_um holds 16.005 um, outside the tables"), "{error}");
        let error = edited("sc_unknown", "[sc_servo.targets]\n", "[sc_servo.targets]\ngain_db = { min = 1.0 }\n").unwrap_err();
        assert!(error.contains("sc_servo.targets.gain_db is not a prediction of sc_servo"), "{error}");
        let error = edited("sc_side", "c6_side_um = 30.0", "c6_side_um = 100.005").unwrap_err();
        assert!(error.contains("sc_servo.c6_side_um = 100.005 is outside"), "{error}");
        assert!(edited("sc_edge", "c6_side_um = 30.0", "c6_side_um = 100.0").is_ok());
    }

    #[test]
    fn hold_switch_and_driver_choices_are_checked() {
        let error = edited("sc_hold_long", "hold_switch = { w = 2.0, l = 0.15 }", "hold_switch = { w = 2.0, l = 16.005 }").unwrap_err();
        assert!(error.contains("sc_servo.choices.hold_switch holds 16.005 um, outside the tables"), "{error}");
        assert!(edited("sc_hold_edge", "hold_switch = { w = 2.0, l = 0.15 }", "hold_switch = { w = 2.0, l = 16.0 }").is_ok());
        let error = edited("sc_no_driver", "driver = { w = 5.0, l = 0.5, fingers = 4 }\n", "").unwrap_err();
        assert!(error.contains("missing field `driver`"), "{error}");
    }

    #[test]
    fn shortfall_is_zero_inside_and_grows_outside() {
        let target = Target { min: Some(60.0), max: None, corners: None };
        assert_eq!(target.shortfall(60.0), 0.0);
        assert!(target.shortfall(59.4) > 0.0 && (target.shortfall(54.0) - 0.1).abs() < 1e-12);
        let target = Target { min: None, max: Some(35.0), corners: Some(vec!["tt".into()]) };
        assert!(target.shortfall(35.35) > 0.0 && target.shortfall(34.0) == 0.0);
        assert!(target.holds_at("tt") && !target.holds_at("fast_hot"));
        assert_eq!(target.shortfall(f64::NAN), f64::INFINITY);
    }
}
