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
