//! legar predict-check

use crate::ngspice::{self, Figures};
use crate::sizing;
use std::collections::BTreeMap;
use std::path::Path;

#[derive(Clone, Copy, Debug, PartialEq)]
pub enum Tolerance {
    /// predicted less simulated
    Difference(f64),
    /// predicted over simulated
    Ratio(f64),
    /// predicted over simulated, within a factor either way
    Factor(f64),
}

impl Tolerance {
    pub fn measure(self, predicted: f64, simulated: f64) -> f64 {
        match self {
            Tolerance::Difference(_) => predicted - simulated,
            Tolerance::Ratio(_) | Tolerance::Factor(_) => predicted / simulated,
        }
    }

    pub fn holds(self, value: f64) -> bool {
        match self {
            Tolerance::Difference(limit) => value.abs() <= limit,
            Tolerance::Ratio(limit) => value >= 1.0 - limit && value <= 1.0 + limit,
            Tolerance::Factor(factor) => value >= 1.0 / factor && value <= factor,
        }
    }

    /// Specification row bounds
    pub fn bounds(self) -> (f64, f64) {
        match self {
            Tolerance::Difference(limit) => (-limit, limit),
            Tolerance::Ratio(limit) => (1.0 - limit, 1.0 + limit),
            Tolerance::Factor(factor) => (1.0 / factor, factor),
        }
    }
}

/// One compared prediction
#[derive(Clone, Copy, Debug)]
pub struct Check {
    pub prediction: &'static str,
    pub bench: &'static str,
    pub figure: &'static str,
    pub tolerance: Tolerance,
    pub output: &'static str,
}

const GAIN: Tolerance = Tolerance::Difference(3.0);
const BANDWIDTH: Tolerance = Tolerance::Ratio(0.25);
const MARGIN: Tolerance = Tolerance::Difference(8.0);
const NOISE: Tolerance = Tolerance::Ratio(0.25);

pub const fn check(prediction: &'static str, bench: &'static str, figure: &'static str, tolerance: Tolerance, output: &'static str) -> Check {
    Check { prediction, bench, figure, tolerance, output }
}

pub const TIA_AMP: [Check; 9] = [
    check("gain_db", "tia_amp", "gain_db", GAIN, "gain_error_db"),
    check("loaded_gain_db", "amp_tia", "gain_db", GAIN, "loaded_gain_error_db"),
    check("ugbw_mhz", "tia_amp", "ugbw_mhz", BANDWIDTH, "ugbw_ratio"),
    check("phase_margin_deg", "tia_amp", "phase_margin_deg", MARGIN, "phase_margin_error_deg"),
    check("gbw_16k_mhz", "tia_amp", "gbw_16k_mhz", BANDWIDTH, "gbw_16k_ratio"),
    check("noise_nv", "tia_amp", "noise_nv", NOISE, "noise_ratio"),
    check("loop_phase_margin_deg", "amp_tia", "phase_margin_deg", MARGIN, "loop_phase_margin_error_deg"),
    check("crossover_khz", "amp_tia", "crossover_khz", BANDWIDTH, "crossover_ratio"),
    check("input_noise_pa", "amp_tia", "input_noise_pa", NOISE, "input_noise_ratio"),
];

pub const SERVO_AMP: [Check; 4] = [
    check("gain_db", "servo_amp", "gain_db", GAIN, "gain_error_db"),
    check("ugbw_mhz", "servo_amp", "ugbw_mhz", BANDWIDTH, "ugbw_ratio"),
    check("phase_margin_deg", "servo_amp", "phase_margin_deg", MARGIN, "phase_margin_error_deg"),
    check("noise_nv", "servo_amp", "noise_nv", NOISE, "noise_ratio"),
];

pub fn checks(cell: &str) -> Result<&'static [Check], String> {
    match cell {
        "tia_amp" => Ok(&TIA_AMP),
        "servo_amp" => Ok(&SERVO_AMP),
        _ => Err(format!("no predictions are checked for cell {cell}")),
    }
}

#[derive(Clone, Debug, PartialEq)]
pub struct Outcome {
    pub output: &'static str,
    pub value: f64,
    pub holds: bool,
}

pub fn compare(checks: &[Check], predicted: &BTreeMap<String, f64>, simulated: &BTreeMap<String, Figures>) -> Result<Vec<Outcome>, String> {
    checks
        .iter()
        .map(|check| {
            let prediction = predicted.get(check.prediction).copied().ok_or_else(|| format!("the sizing file has no prediction {}", check.prediction))?;
            let figures = simulated.get(check.bench).ok_or_else(|| format!("bench {} did not run", check.bench))?;
            let simulation = ngspice::figure(figures, check.figure).map_err(|error| format!("bench {}: {error}", check.bench))?;
            let divides = !matches!(check.tolerance, Tolerance::Difference(_));
            if !prediction.is_finite() || !simulation.is_finite() || (divides && simulation == 0.0) {
                return Err(format!("{}: predicted {prediction} against simulated {simulation}", check.prediction));
            }
            let value = check.tolerance.measure(prediction, simulation);
            Ok(Outcome { output: check.output, value, holds: check.tolerance.holds(value) })
        })
        .collect()
}

pub fn predictions(sizing: &sizing::Sizing, cell: &str, corner: &str) -> Result<BTreeMap<String, f64>, String> {
    let predictions = match cell {
        "tia_amp" => &sizing.tia_amp.predictions,
        "servo_amp" => &sizing.servo_amp.predictions,
        "sc_servo" => &sizing.sc_servo.predictions,
        _ => return Err(format!("the sizing file has no cell {cell}")),
    };
    predictions.get(corner).cloned().ok_or_else(|| format!("the sizing file has no predictions of {cell} at corner {corner}"))
}

/// With rows set, a result outside its tolerance is left to the signoff rows that
/// hold it. Without rows it fails the command.
pub fn run(root: &Path, cell: &str, rows: bool) -> Result<(), String> {
    let checks = checks(cell)?;
    let sizing = sizing::read(&root.join("build/ambient_tia/sizing.json"))?;
    let corner = super::deck::environment("SIGNOFF_CORNER")?;
    let predicted = predictions(&sizing, cell, &corner)?;
    let mut simulated = BTreeMap::new();
    for check in checks {
        if !simulated.contains_key(check.bench) {
            simulated.insert(check.bench.to_string(), super::deck::simulate(root, check.bench)?);
        }
    }
    let outcomes = compare(checks, &predicted, &simulated)?;
    let mut outside = Vec::new();
    for outcome in &outcomes {
        println!("{} = {:.6}", outcome.output, outcome.value);
        if !outcome.holds {
            outside.push(outcome.output);
        }
    }
    if !outside.is_empty() {
        eprintln!("predict-check: {cell} at {corner}: outside tolerance: {}", outside.join(", "));
        if !rows {
            return Err(format!("{} predictions outside tolerance", outside.len()));
        }
    }
    Ok(())
}

/// Each check's signoff row has the check's bounds.
#[cfg(test)]
pub(crate) fn rows_hold(bench: &str, checks: &[Check]) {
    let text = std::fs::read_to_string(Path::new(env!("CARGO_MANIFEST_DIR")).join("signoff/ambient_tia.toml")).unwrap();
    let config: toml::Value = toml::from_str(&text).unwrap();
    let rows = config["spec"].as_array().unwrap();
    for check in checks {
        let figure = format!("{bench}.{}", check.output);
        let row = rows.iter().find(|row| row["figure"].as_str() == Some(figure.as_str())).unwrap_or_else(|| panic!("no row holds {figure}"));
        let (low, high) = check.tolerance.bounds();
        assert_eq!((row["min"].as_float(), row["max"].as_float()), (Some(low), Some(high)), "{figure}");
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn figures(values: &[(&str, f64)]) -> Figures {
        values.iter().map(|(name, value)| (name.to_string(), *value)).collect()
    }

    fn servo_case(gain: f64, ugbw: f64, margin: f64, noise: f64) -> (BTreeMap<String, f64>, BTreeMap<String, Figures>) {
        let predicted = figures(&[("gain_db", gain), ("ugbw_mhz", ugbw), ("phase_margin_deg", margin), ("noise_nv", noise)]);
        let simulated = BTreeMap::from([("servo_amp".to_string(), figures(&[("gain_db", 60.0), ("ugbw_mhz", 1.0), ("phase_margin_deg", 70.0), ("noise_nv", 30.0)]))]);
        (predicted, simulated)
    }

    fn held(gain: f64, ugbw: f64, margin: f64, noise: f64) -> Vec<bool> {
        let (predicted, simulated) = servo_case(gain, ugbw, margin, noise);
        compare(&SERVO_AMP, &predicted, &simulated).unwrap().iter().map(|outcome| outcome.holds).collect()
    }

    #[test]
    fn each_tolerance_holds_just_inside_and_fails_just_outside_on_both_sides() {
        assert_eq!(held(62.99, 1.249, 77.99, 37.49), [true; 4]);
        assert_eq!(held(57.01, 0.751, 62.01, 22.51), [true; 4]);
        assert_eq!(held(63.01, 1.0, 70.0, 30.0), [false, true, true, true]);
        assert_eq!(held(56.99, 1.0, 70.0, 30.0), [false, true, true, true]);
        assert_eq!(held(60.0, 1.251, 70.0, 30.0), [true, false, true, true]);
        assert_eq!(held(60.0, 0.749, 70.0, 30.0), [true, false, true, true]);
        assert_eq!(held(60.0, 1.0, 78.01, 30.0), [true, true, false, true]);
        assert_eq!(held(60.0, 1.0, 61.99, 30.0), [true, true, false, true]);
        assert_eq!(held(60.0, 1.0, 70.0, 37.51), [true, true, true, false]);
        assert_eq!(held(60.0, 1.0, 70.0, 22.49), [true, true, true, false]);
        // a factor of 2 breaks the ratio either way
        assert_eq!(held(60.0, 2.0, 70.0, 15.0), [true, false, true, false]);
    }

    #[test]
    fn factor_holds_to_its_bounds_on_both_sides() {
        let factor = Tolerance::Factor(2.0);
        assert_eq!(factor.measure(3.0, 2.0), 1.5);
        assert!(factor.holds(2.0) && factor.holds(0.5) && factor.holds(1.0));
        assert!(!factor.holds(2.001) && !factor.holds(0.499));
        assert_eq!(factor.bounds(), (0.5, 2.0));
    }

    /// A prediction that is not finite, or a simulated figure of zero that a ratio
    /// would divide by, stops the comparison.
    #[test]
    fn unusable_values_fail() {
        for value in [f64::NAN, f64::INFINITY] {
            let (mut predicted, simulated) = servo_case(60.0, 1.0, 70.0, 30.0);
            predicted.insert("ugbw_mhz".into(), value);
            let error = compare(&SERVO_AMP, &predicted, &simulated).unwrap_err();
            assert!(error.contains(&format!("ugbw_mhz: predicted {value} against simulated 1")), "{error}");
        }
        let (predicted, mut simulated) = servo_case(60.0, 1.0, 70.0, 30.0);
        simulated.get_mut("servo_amp").unwrap().insert("noise_nv".into(), 0.0);
        let error = compare(&SERVO_AMP, &predicted, &simulated).unwrap_err();
        assert!(error.contains("noise_nv: predicted 30 against simulated 0"), "{error}");

        // a difference divides by nothing, so a simulated zero is a figure like any other
        let (predicted, mut simulated) = servo_case(60.0, 1.0, 70.0, 30.0);
        simulated.get_mut("servo_amp").unwrap().insert("gain_db".into(), 0.0);
        let outcomes = compare(&SERVO_AMP, &predicted, &simulated).unwrap();
        assert_eq!((outcomes[0].value, outcomes[0].holds), (60.0, false));
    }

    #[test]
    fn missing_prediction_or_figure_fails() {
        let (mut predicted, simulated) = servo_case(60.0, 1.0, 70.0, 30.0);
        predicted.remove("noise_nv");
        assert!(compare(&SERVO_AMP, &predicted, &simulated).unwrap_err().contains("no prediction noise_nv"));
        let (predicted, mut simulated) = servo_case(60.0, 1.0, 70.0, 30.0);
        simulated.get_mut("servo_amp").unwrap().remove("ugbw_mhz");
        assert!(compare(&SERVO_AMP, &predicted, &simulated).unwrap_err().contains("printed no ugbw_mhz"));
        let error = compare(&TIA_AMP, &predicted, &simulated).unwrap_err();
        assert!(error.contains("bench tia_amp did not run"), "{error}");
    }

    #[test]
    fn missing_corner_or_cell_fails() {
        let sizing = sizing::read(&Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/sizing_first_cut.json")).unwrap();
        assert!(predictions(&sizing, "tia_amp", "slow_cold").unwrap_err().contains("no predictions of tia_amp at corner slow_cold"));
        let error = predictions(&sizing, "nocell", "tt").unwrap_err();
        assert!(error.contains("the sizing file has no cell nocell"), "{error}");
        let error = checks("nocell").unwrap_err();
        assert!(error.contains("no predictions are checked for cell nocell"), "{error}");
    }

    #[test]
    fn garbled_sizing_file_fails() {
        let path = Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/garbled_sizing.json");
        assert!(path.is_file(), "the case file is missing");
        let error = sizing::read(&path).unwrap_err();
        assert!(error.contains("garbled_sizing.json") && error.contains("invalid type: string \"sixty\""), "{error}");
    }

    #[test]
    fn missing_sizing_file_fails() {
        let path = Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/no_such_sizing.json");
        let error = sizing::read(&path).unwrap_err();
        assert!(error.contains("no_such_sizing.json") && error.contains("No such file"), "{error}");
    }

    #[test]
    fn rows_carry_the_tolerances() {
        rows_hold("predict_tia_amp", &TIA_AMP);
        rows_hold("predict_servo_amp", &SERVO_AMP);
    }
}
