//! The two Miller amplifiers, A1 in the TIA and A2 in the integrator

use super::corners::Environment;
use super::search;
use crate::amp::{self, Miss, Position};
use crate::design::{Amp, Choices, Design, Target};
use crate::sizing::{snap, AmpSizes, Finger, Predictions, RZ_LENGTH};
use std::collections::BTreeMap;

#[derive(Clone, Copy, Debug, PartialEq)]
pub enum Which {
    Tia,
    Servo,
}

pub fn position(which: Which, design: &Design) -> Position {
    let network = &design.network;
    match which {
        Which::Tia => Position::Tia {
            load: design.tia_amp.load_pf.unwrap_or(0.0) * 1e-12,
            diode: network.diode_pf * 1e-12,
            cf: network.cf_pf * 1e-12,
            r4: network.r4_mohm * 1e6,
            r3: network.r3_kohm * 1e3,
            r3_units: network.r3_units,
        },
        Which::Servo => Position::Integrator {
            load: network.v9_pf * 1e-12,
            r3: network.r3_kohm * 1e3,
            r3_units: network.r3_units,
            c6: network.c6_pf * 1e-12,
            cinn: network.inn_pf * 1e-12,
            r4: network.r4_mohm * 1e6,
            full: network.full_ua * 1e-6,
        },
    }
}

/// Judged at every corner
#[derive(Clone, Debug, PartialEq)]
pub struct Candidate {
    pub sizes: AmpSizes,
    pub predictions: Predictions,
    /// supply at tt, in uA
    pub supply: f64,
    /// gates, Rz and Cc, um^2
    pub area: f64,
}

/// Least supply, then least area
pub fn pick(candidates: &[Candidate]) -> Option<&Candidate> {
    candidates.iter().reduce(|best, next| if (next.supply, next.area) < (best.supply, best.area) { next } else { best })
}

pub fn area(sizes: &AmpSizes) -> f64 {
    let gate = |finger: &Finger, count: u32| finger.w * finger.l * count as f64;
    gate(&sizes.bias_n, 2 + sizes.sink_fingers)
        + gate(&sizes.bias_p, 1 + sizes.tail_fingers)
        + gate(&sizes.pair, 4 * sizes.pair.fingers + 2)
        + gate(&sizes.mirror, 4 * sizes.mirror.fingers + 2)
        + gate(&sizes.output, sizes.output.fingers)
        + sizes.cc_side * sizes.cc_side
        + crate::geom::um(crate::tech::XHIGH_PO_WIDTH) * sizes.rz_length
}

/// Best shortfall per target
#[derive(Default)]
struct Record {
    best: BTreeMap<String, (f64, f64, String)>,
    /// nearest miss, with its misses
    nearest: Option<(f64, Vec<String>)>,
    /// candidates with no prediction
    rejected: usize,
    first_rejection: Option<String>,
}

impl Record {
    fn note(&mut self, name: &str, shortfall: f64, value: f64, corner: &str) {
        let entry = self.best.entry(name.to_string()).or_insert((f64::INFINITY, value, corner.to_string()));
        if shortfall < entry.0 {
            *entry = (shortfall, value, corner.to_string());
        }
    }
}

/// Worst shortfall over every target
fn judge(targets: &BTreeMap<String, Target>, predictions: &Predictions, record: &mut Record) -> f64 {
    let judged = search::judge(targets, predictions);
    for item in &judged {
        record.note(&item.name, item.shortfall, item.value, &item.corner);
    }
    let worst = search::worst(&judged);
    if worst > 0.0 && record.nearest.as_ref().is_none_or(|(least, _)| worst < *least) {
        record.nearest = Some((worst, search::misses(&judged)));
    }
    worst
}

struct Sizer<'a> {
    which: Which,
    design: &'a Design,
    amp: &'a Amp,
    environment: &'a Environment,
    position: Position,
    record: Record,
    evaluated: usize,
}

impl Sizer<'_> {
    fn base(&self, choices: &Choices) -> AmpSizes {
        let unit = |l: f64, fingers: u32| Finger { w: self.environment.width, l, fingers };
        AmpSizes {
            ibias_ua: self.design.bias.ibias_ua,
            bias_n: unit(choices.bias_length_um, 1),
            bias_p: unit(choices.bias_length_um, 1),
            tail_fingers: choices.tail_fingers[0],
            sink_fingers: choices.sink_fingers[0],
            pair: unit(choices.pair_lengths_um[0], 1),
            mirror: unit(choices.mirror_lengths_um[0], 1),
            output: unit(choices.output_lengths_um[0], 1),
            rz_length: 20.0,
            cc_side: choices.cc_sides_um[1],
        }
    }

    /// A candidate that cannot be predicted is noted and passed over, but a table
    /// that cannot answer stops the sizer.
    fn excuse<T>(&mut self, result: Result<T, Miss>) -> Result<Option<T>, String> {
        match result {
            Ok(value) => Ok(Some(value)),
            Err(Miss::Candidate(reason)) => {
                self.record.rejected += 1;
                self.record.first_rejection.get_or_insert(reason);
                Ok(None)
            }
            Err(Miss::Table(reason)) => Err(reason),
        }
    }

    fn predict(&mut self, sizes: &AmpSizes) -> Result<Option<Predictions>, String> {
        self.evaluated += 1;
        let mut out = Predictions::new();
        for index in 0..self.environment.corners.len() {
            let at = self.environment.conditions(index, self.design);
            let result = amp::predict(sizes, &self.position, &at).map_err(|miss| miss.within(&at.corner.name));
            let Some(values) = self.excuse(result)? else { return Ok(None) };
            out.insert(at.corner.name.clone(), values);
        }
        Ok(Some(out))
    }

    /// Noise-screened, smallest first
    fn first_stages(&mut self, tail: u32) -> Result<Vec<AmpSizes>, String> {
        let choices = &self.amp.choices;
        let mut found = Vec::new();
        for &pair_l in &choices.pair_lengths_um {
            for pair_fingers in 1..=choices.pair_fingers {
                for &mirror_l in &choices.mirror_lengths_um {
                    for mirror_fingers in 1..=choices.mirror_fingers {
                        let mut sizes = self.base(choices);
                        sizes.tail_fingers = tail;
                        sizes.pair = Finger { l: pair_l, fingers: pair_fingers, ..sizes.pair };
                        sizes.mirror = Finger { l: mirror_l, fingers: mirror_fingers, ..sizes.mirror };
                        if self.noise_holds(&sizes)? {
                            found.push(sizes);
                        }
                    }
                }
            }
        }
        found.sort_by(|a, b| area(a).total_cmp(&area(b)));
        Ok(found)
    }

    /// False at the first miss
    fn screen(&mut self, corner: &str, values: &BTreeMap<String, f64>) -> bool {
        for (name, value) in values {
            if let Some(target) = self.amp.targets.get(name) {
                if target.holds_at(corner) {
                    let shortfall = target.shortfall(*value);
                    self.record.note(name, shortfall, *value, corner);
                    if shortfall > 0.0 {
                        return false;
                    }
                }
            }
        }
        true
    }

    fn noise_holds(&mut self, sizes: &AmpSizes) -> Result<bool, String> {
        for index in 0..self.environment.corners.len() {
            let at = self.environment.conditions(index, self.design);
            let result = amp::first_stage_noise(sizes, &at).map_err(|miss| miss.within(&at.corner.name));
            let Some(voltage) = self.excuse(result)? else { return Ok(false) };
            let mut values = BTreeMap::new();
            values.insert("noise_nv".to_string(), voltage.sqrt() * 1e9);
            if let Some(current) = amp::tia_current_noise(voltage, &self.position, &at) {
                values.insert("input_noise_pa".to_string(), current * 1e12);
            }
            if !self.screen(&at.corner.name, &values) {
                return Ok(false);
            }
        }
        Ok(true)
    }

    /// Screened on their own
    fn output_stages(&mut self, sink: u32) -> Result<Vec<(f64, u32)>, String> {
        let choices = self.amp.choices.clone();
        let mut found = Vec::new();
        for &l in &choices.output_lengths_um {
            for fingers in 1..=choices.output_fingers {
                let mut sizes = self.base(&choices);
                sizes.sink_fingers = sink;
                sizes.output = Finger { l, fingers, ..sizes.output };
                if self.output_holds(&sizes)? {
                    found.push((l, fingers));
                }
            }
        }
        Ok(found)
    }

    fn output_holds(&mut self, sizes: &AmpSizes) -> Result<bool, String> {
        for index in 0..self.environment.corners.len() {
            let at = self.environment.conditions(index, self.design);
            let corner = at.corner.name.clone();
            let mut values = BTreeMap::new();
            if self.which == Which::Servo {
                let source = amp::source_current(sizes, &at, at.corner.vdd - 0.15).map_err(|miss| miss.within(&corner));
                let Some(source) = self.excuse(source)? else { return Ok(false) };
                let headroom = amp::sink_headroom(sizes, &at, 0.14).map_err(|miss| miss.within(&corner));
                let Some(headroom) = self.excuse(headroom)? else { return Ok(false) };
                values.insert("source_ua".to_string(), source * 1e6);
                values.insert("sink_headroom_mv".to_string(), headroom * 1e3);
            }
            if !self.screen(&corner, &values) {
                return Ok(false);
            }
        }
        Ok(true)
    }

    /// At tt, output at rest
    fn gm6(&mut self, sizes: &AmpSizes) -> Result<Option<f64>, String> {
        let mut at = self.environment.conditions(0, self.design);
        if let Position::Integrator { r4, .. } = self.position {
            at.out = at.vrefi - self.position.r3(&at) * (at.vcm - at.vrefi) / r4;
        }
        let result = amp::bias(sizes, &self.position, &at).map_err(|miss| miss.within("tt"));
        Ok(self.excuse(result)?.map(|bias| bias.output.gm()))
    }

    /// Largest Cc for each Rz
    fn join(&mut self, first: &AmpSizes, output: (f64, u32), sink: u32, found: &mut Vec<Candidate>) -> Result<(), String> {
        let choices = self.amp.choices.clone();
        let mut sizes = first.clone();
        sizes.sink_fingers = sink;
        sizes.output = Finger { l: output.0, fingers: output.1, ..sizes.output };
        let Some(gm6) = self.gm6(&sizes)? else { return Ok(()) };
        let tt = &self.environment.corners[0].passives;

        // the targets that Cc and Rz do not move are judged once, with a middle Cc and Rz
        let steady: BTreeMap<String, Target> = self
            .amp
            .targets
            .iter()
            .filter(|(name, _)| !["ugbw_mhz", "gbw_16k_mhz", "phase_margin_deg", "loop_phase_margin_deg", "crossover_khz"].contains(&name.as_str()))
            .map(|(name, target)| (name.clone(), target.clone()))
            .collect();
        sizes.rz_length = snap(((3.0 / gm6 - tt.xhigh_heads_ohm) / tt.xhigh_ohm_per_um).clamp(RZ_LENGTH.0, RZ_LENGTH.1));
        sizes.cc_side = snap((choices.cc_sides_um[0] + choices.cc_sides_um[1]) / 2.0);
        match self.predict(&sizes)? {
            Some(predictions) if judge(&steady, &predictions, &mut self.record) == 0.0 => {}
            _ => return Ok(()),
        }
        let [from, to, step] = choices.cc_sides_um;
        let sides: Vec<f64> = (0..).map(|index| snap(from + step * index as f64)).take_while(|side| *side <= to + 1e-9).collect();
        let bandwidth: Vec<(String, Target)> =
            ["ugbw_mhz", "gbw_16k_mhz"].iter().filter_map(|name| self.amp.targets.get(*name).map(|target| (name.to_string(), target.clone()))).collect();
        for &factor in &choices.rz_factors {
            let length = snap((factor / gm6 - tt.xhigh_heads_ohm) / tt.xhigh_ohm_per_um);
            if !(length >= RZ_LENGTH.0 && length <= RZ_LENGTH.1) {
                continue;
            }
            sizes.rz_length = length;

            // bandwidth falls as Cc grows, so halve the grid for the largest Cc that holds
            let fits = |sizer: &mut Self, sizes: &AmpSizes| -> Result<Option<Predictions>, String> {
                let Some(predictions) = sizer.predict(sizes)? else { return Ok(None) };
                let holds = bandwidth.iter().all(|(name, target)| {
                    predictions.iter().filter(|(corner, _)| target.holds_at(corner)).all(|(_, values)| values.get(name).is_some_and(|value| target.shortfall(*value) == 0.0))
                });
                Ok(holds.then_some(predictions))
            };
            let (mut low, mut high) = (0usize, sides.len());
            let mut best: Option<(f64, Predictions)> = None;
            while low < high {
                let middle = (low + high) / 2;
                sizes.cc_side = sides[middle];
                match fits(self, &sizes)? {
                    Some(predictions) => {
                        best = Some((sides[middle], predictions));
                        low = middle + 1;
                    }
                    None => high = middle,
                }
            }
            let Some((side, predictions)) = best else { continue };
            sizes.cc_side = side;
            if judge(&self.amp.targets, &predictions, &mut self.record) == 0.0 {
                let supply = predictions.get("tt").and_then(|values| values.get("supply_ua")).copied().unwrap_or(f64::INFINITY);
                found.push(Candidate { sizes: sizes.clone(), area: area(&sizes), supply, predictions });
            }
        }
        Ok(())
    }

    fn run(&mut self) -> Result<Candidate, String> {
        let choices = self.amp.choices.clone();
        let mut firsts: BTreeMap<u32, Vec<AmpSizes>> = BTreeMap::new();
        for tail in choices.tail_fingers[0]..=choices.tail_fingers[1] {
            let found = self.first_stages(tail)?;
            if !found.is_empty() {
                firsts.insert(tail, found);
            }
        }
        let mut outputs: BTreeMap<u32, Vec<(f64, u32)>> = BTreeMap::new();
        for sink in choices.sink_fingers[0]..=choices.sink_fingers[1] {
            let found = self.output_stages(sink)?;
            if !found.is_empty() {
                outputs.insert(sink, found);
            }
        }
        if firsts.is_empty() || outputs.is_empty() {
            return Err(self.miss());
        }

        // levels of the summed finger counts, which set the supply current
        let lowest = firsts.keys().next().unwrap() + outputs.keys().next().unwrap();
        let highest = firsts.keys().last().unwrap() + outputs.keys().last().unwrap();
        for level in lowest..=highest {
            let mut found = Vec::new();
            for (&tail, first_list) in &firsts {
                let Some(output_list) = level.checked_sub(tail).and_then(|sink| outputs.get(&sink)) else { continue };
                let sink = level - tail;
                // smallest few of each
                let mut seen = Vec::new();
                let chosen: Vec<&AmpSizes> = first_list
                    .iter()
                    .filter(|sizes| {
                        let key = (sizes.pair.l.to_bits(), sizes.mirror.l.to_bits());
                        let fresh = !seen.contains(&key);
                        seen.push(key);
                        fresh
                    })
                    .take(4)
                    .collect();
                for first in chosen {
                    for &output in output_list.iter().take(4) {
                        self.join(first, output, sink, &mut found)?;
                    }
                }
            }
            if let Some(best) = pick(&found) {
                return Ok(best.clone());
            }
        }
        Err(self.miss())
    }

    /// What no size met
    fn miss(&self) -> String {
        let missed: Vec<String> = self
            .record
            .best
            .iter()
            .filter(|(_, (shortfall, _, _))| *shortfall > 0.0)
            .map(|(name, (_, value, corner))| format!("{name} {} (best {value:.4} at {corner})", self.amp.targets[name].describe()))
            .collect();
        let nearest = match (&self.record.nearest, &self.record.first_rejection) {
            (Some((_, misses)), _) => format!("the nearest misses {}", misses.join(", ")),
            (None, Some(reason)) => format!("no joined size could be predicted ({} candidates left the tables or could not work, the first at {reason})", self.record.rejected),
            (None, None) => "no joined size was judged".to_string(),
        };
        if missed.is_empty() {
            return format!("no size meets every target together; {nearest}");
        }
        format!("no size meets {}; {nearest}", missed.join(", "))
    }
}

pub fn size(which: Which, design: &Design, environment: &Environment) -> Result<(Candidate, usize), String> {
    let amp = match which {
        Which::Tia => &design.tia_amp,
        Which::Servo => &design.servo_amp,
    };
    let mut sizer = Sizer { which, design, amp, environment, position: position(which, design), record: Record::default(), evaluated: 0 };
    let best = sizer.run();
    let name = match which {
        Which::Tia => "tia_amp",
        Which::Servo => "servo_amp",
    };
    best.map(|best| (best, sizer.evaluated)).map_err(|error| format!("{name}: {error}"))
}

#[cfg(test)]
mod tests {
    use super::*;
    use std::path::PathBuf;

    fn root() -> PathBuf {
        PathBuf::from(env!("CARGO_MANIFEST_DIR"))
    }

    fn design_from(text: &str, name: &str) -> Design {
        super::super::tests::design_in("size", text, name)
    }

    fn project(test: &str) -> Design {
        super::super::tests::project("size", test)
    }

    fn candidate(supply: f64, area: f64) -> Candidate {
        let sizes = crate::sizing::read(&root().join("tests/cases/sizing_first_cut.json")).unwrap().tia_amp.sizes;
        Candidate { sizes, predictions: Predictions::new(), supply, area }
    }

    #[test]
    fn least_current_wins_then_least_area_in_either_order() {
        let (low_current, low_area) = (candidate(20.0, 900.0), candidate(21.0, 500.0));
        for list in [[low_current.clone(), low_area.clone()], [low_area.clone(), low_current.clone()]] {
            assert_eq!(pick(&list).unwrap().supply, 20.0);
        }
        let (small, large) = (candidate(20.0, 800.0), candidate(20.0, 900.0));
        for list in [[small.clone(), large.clone()], [large.clone(), small.clone()]] {
            assert_eq!(pick(&list).unwrap().area, 800.0);
        }
        assert!(pick(&[]).is_none());
    }

    #[test]
    fn sized_amplifiers_meet_their_targets_on_the_grid() {
        let design = project("sized");
        let environment = Environment::load(&root(), &design).unwrap();
        for which in [Which::Tia, Which::Servo] {
            let (best, _) = size(which, &design, &environment).unwrap();
            crate::sizing::check_amp(&best.sizes).unwrap();
            assert_eq!(best.sizes.pair.w, environment.width);
            let amp = if which == Which::Tia { &design.tia_amp } else { &design.servo_amp };
            assert_eq!(judge(&amp.targets, &best.predictions, &mut Record::default()), 0.0);
        }
    }

    /// The sizer takes the least supply current it can find, so a supply target just
    /// under it is out of reach and one just over it is met by the same sizes.
    #[test]
    fn target_just_out_of_reach_fails_and_names_it() {
        let design = project("reach");
        let environment = Environment::load(&root(), &design).unwrap();
        let (best, _) = size(Which::Tia, &design, &environment).unwrap();
        let supply = best.predictions["tt"]["supply_ua"];
        let text = std::fs::read_to_string(root().join("designs/ambient_tia.toml")).unwrap();
        let line = "supply_ua = { max = 32.0, corners = [\"tt\"] }";
        assert!(text.contains(line));
        let under = design_from(&text.replacen(line, &format!("supply_ua = {{ max = {:.4}, corners = [\"tt\"] }}", supply - 0.01), 1), "under");
        let error = size(Which::Tia, &under, &environment).unwrap_err();
        assert!(error.contains("tia_amp: no size meets") && error.contains("supply_ua"), "{error}");
        let over = design_from(&text.replacen(line, &format!("supply_ua = {{ max = {:.4}, corners = [\"tt\"] }}", supply + 0.01), 1), "over");
        assert_eq!(size(Which::Tia, &over, &environment).unwrap().0.sizes, best.sizes);
    }

    /// A bias of 20 uA into 16 um long bias devices starves A1's pair of VDS at
    /// fast_hot, so no candidate can be predicted, and the error names the table.
    #[test]
    fn unpredictable_sizes_name_the_table() {
        let text = std::fs::read_to_string(root().join("designs/ambient_tia.toml")).unwrap();
        let edited = text.replace("ibias_ua = 1.0", "ibias_ua = 20.0").replace("bias_length_um = 4.0", "bias_length_um = 16.0");
        let design = design_from(&edited, "starved");
        let environment = Environment::load(&root(), &design).unwrap();
        let error = size(Which::Tia, &design, &environment).unwrap_err();
        assert!(error.contains("no joined size could be predicted") && error.contains("pfet_01v8 at ff, 85 C: VDS = "), "{error}");
    }

    #[test]
    fn a_table_that_cannot_answer_stops_the_sizer() {
        let design = project("stops");
        let environment = Environment::load(&root(), &design).unwrap();
        let mut sizer = Sizer { which: Which::Tia, design: &design, amp: &design.tia_amp, environment: &environment, position: position(Which::Tia, &design), record: Record::default(), evaluated: 0 };
        let outside = sizer.excuse::<f64>(Err(Miss::Candidate("tt: m1: VDS outside".into())));
        assert_eq!(outside, Ok(None));
        assert_eq!((sizer.record.rejected, sizer.record.first_rejection.as_deref()), (1, Some("tt: m1: VDS outside")));
        let broken = sizer.excuse::<f64>(Err(Miss::Table("tt: m1: pfet_01v8 at tt, 27 C: id_w = 0 A/um is not positive".into())));
        assert_eq!(broken, Err("tt: m1: pfet_01v8 at tt, 27 C: id_w = 0 A/um is not positive".to_string()));
        assert_eq!(sizer.excuse(Ok(2.0)), Ok(Some(2.0)));
    }

}
