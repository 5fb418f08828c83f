//! Targets judged over the corners

use crate::design::Target;
use crate::sizing::Predictions;
use std::collections::BTreeMap;

/// One target at its worst corner
#[derive(Clone, Debug, PartialEq)]
pub struct Judged {
    pub name: String,
    pub shortfall: f64,
    pub value: f64,
    pub corner: String,
    pub bound: String,
}

impl Judged {
    pub fn line(&self) -> String {
        format!("{} {} ({:.4} at {})", self.name, self.bound, self.value, self.corner)
    }
}

/// A target with no value at a corner it holds at is missed there without bound.
pub fn judge(targets: &BTreeMap<String, Target>, predictions: &Predictions) -> Vec<Judged> {
    let mut judged = Vec::new();
    for (name, target) in targets {
        let mut worst: Option<Judged> = None;
        for (corner, values) in predictions {
            if !target.holds_at(corner) {
                continue;
            }
            let value = values.get(name).copied().unwrap_or(f64::NAN);
            let shortfall = target.shortfall(value);
            if worst.as_ref().is_none_or(|seen| shortfall > seen.shortfall) {
                worst = Some(Judged { name: name.clone(), shortfall, value, corner: corner.clone(), bound: target.describe() });
            }
        }
        judged.extend(worst);
    }
    judged
}

/// Worst shortfall, zero when every target holds
pub fn worst(judged: &[Judged]) -> f64 {
    judged.iter().map(|item| item.shortfall).fold(0.0, f64::max)
}

pub fn misses(judged: &[Judged]) -> Vec<String> {
    judged.iter().filter(|item| item.shortfall > 0.0).map(Judged::line).collect()
}

#[cfg(test)]
mod tests {
    use super::*;

    fn predictions(values: &[(&str, f64)]) -> Predictions {
        values.iter().map(|(corner, value)| (corner.to_string(), BTreeMap::from([("gain_db".to_string(), *value)]))).collect()
    }

    fn target(min: f64) -> BTreeMap<String, Target> {
        BTreeMap::from([("gain_db".to_string(), Target { min: Some(min), max: None, corners: None })])
    }

    /// Corners come in name order, so each case is tried with the worse value first and last.
    #[test]
    fn worst_corner_is_kept_in_either_order() {
        for (first, second, worst_corner) in [(60.0, 80.0, "a"), (80.0, 60.0, "b")] {
            let judged = judge(&target(70.0), &predictions(&[("a", first), ("b", second)]));
            assert_eq!((judged[0].corner.as_str(), judged[0].value), (worst_corner, 60.0));
            assert!((worst(&judged) - 10.0 / 70.0).abs() < 1e-12);
        }
    }

    #[test]
    fn target_met_at_one_corner_and_missed_at_the_other_misses() {
        for values in [[("a", 69.99), ("b", 75.0)], [("a", 75.0), ("b", 69.99)]] {
            let misses = misses(&judge(&target(70.0), &predictions(&values)));
            assert_eq!(misses.len(), 1, "{misses:?}");
            assert!(misses[0].starts_with("gain_db at least 70 (69.9900 at "), "{}", misses[0]);
        }
        assert!(misses(&judge(&target(70.0), &predictions(&[("a", 70.0), ("b", 75.0)]))).is_empty());
    }

    /// A value missing at one corner stays the worst, whichever corner follows it.
    #[test]
    fn missing_value_is_never_overwritten() {
        let mut values = predictions(&[("a", 75.0), ("b", 75.0)]);
        values.get_mut("a").unwrap().clear();
        let judged = judge(&target(70.0), &values);
        assert_eq!(judged[0].corner, "a");
        assert!(judged[0].value.is_nan() && worst(&judged).is_infinite());
    }

    #[test]
    fn target_held_at_one_corner_is_judged_there_only() {
        let mut held = target(70.0);
        held.get_mut("gain_db").unwrap().corners = Some(vec!["b".into()]);
        let judged = judge(&held, &predictions(&[("a", 10.0), ("b", 75.0)]));
        assert_eq!((judged[0].corner.as_str(), worst(&judged)), ("b", 0.0));
    }
}
