//! sc_servo: C5, C6, switches and clock generator

use crate::amp::Miss;
use crate::design::{Design, ScServo};
use crate::gmid::{Given, Table};
use super::corners::{CornerData, Environment};
use super::search;
use crate::sizing::{Finger, Predictions, ScServoSizes, SizedScServo};
use std::collections::BTreeMap;
use std::f64::consts::PI;

/// Triode probe of a switch, in V
const SWITCH_VDS: f64 = 0.1;

/// Area and perimeter terms, in farads
pub fn mim(data: &CornerData, side: f64) -> f64 {
    data.passives.mim(side, side)
}

/// Side on the 5 nm grid whose square unit holds c at tt
pub fn mim_side(data: &CornerData, c: f64) -> f64 {
    let (area, edge) = (data.passives.mim_ff_per_um2 * 1e-15, data.passives.mim_ff_per_um * 1e-15);
    // area s^2 + 4 edge s = c
    let side = (-4.0 * edge + (16.0 * edge * edge + 4.0 * area * c).sqrt()) / (2.0 * area);
    crate::sizing::snap(side)
}

/// On-resistance at vgs with a small drain voltage
pub fn on_resistance(table: &Table, finger: &Finger, vgs: f64) -> Result<f64, Miss> {
    let point = table.lookup(finger.l, SWITCH_VDS, Given::Vgs(vgs))?;
    Ok(SWITCH_VDS / (point.id_w * finger.w * finger.fingers as f64))
}

/// Channel charge magnitude, in coulombs
pub fn channel_charge(table: &Table, finger: &Finger, vgs: f64) -> Result<f64, Miss> {
    let point = table.lookup(finger.l, SWITCH_VDS, Given::Vgs(vgs))?;
    let width = finger.w * finger.fingers as f64;
    Ok(point.cgg_w * width * (vgs - point.vth).max(0.0))
}

/// Gate input and drain of one inverter-like gate, at mid-swing
struct Gate<'a> {
    data: &'a CornerData,
    n: Finger,
    p: Finger,
}

impl Gate<'_> {
    fn half(&self) -> f64 {
        self.data.corner.vdd / 2.0
    }

    fn input(&self, finger: &Finger, table: &Table) -> Result<f64, Miss> {
        let point = table.lookup(finger.l, self.half(), Given::Vgs(self.half()))?;
        Ok(point.cgg_w * finger.w * finger.fingers as f64)
    }

    /// Both devices of one input
    fn load(&self) -> Result<f64, Miss> {
        Ok(self.input(&self.n, &self.data.nfet)? + self.input(&self.p, &self.data.pfet)?)
    }

    fn drain(&self, finger: &Finger, table: &Table) -> Result<f64, Miss> {
        let point = table.lookup(finger.l, self.half(), Given::Vgs(self.half()))?;
        Ok((point.cgd_w + point.cdb_w) * finger.w * finger.fingers as f64)
    }

    /// Saturated current with the full supply on the gate
    /// The tables stop at VGS = 1.8 V, so at fast_hot the drive is read 0.18 V short.
    fn drive(&self, finger: &Finger, table: &Table) -> Result<f64, Miss> {
        let point = table.lookup(finger.l, self.half(), Given::Vgs(self.data.corner.vdd.min(1.8)))?;
        Ok(point.id_w * finger.w * finger.fingers as f64)
    }

    /// Time to mid-swing, in s. stack is the count of series devices pulling, and
    /// parallel the count of devices of the other kind on the output.
    fn delay(&self, rising: bool, stack: u32, parallel: u32, load: f64) -> Result<f64, Miss> {
        let own = self.drain(&self.n, &self.data.nfet)? + parallel as f64 * self.drain(&self.p, &self.data.pfet)?;
        let current = if rising { self.drive(&self.p, &self.data.pfet)? } else { self.drive(&self.n, &self.data.nfet)? / stack as f64 };
        Ok((own + load) * self.half() / current)
    }
}

/// One corner's predictions
pub fn predict(sizes: &ScServoSizes, sc: &ScServo, design: &Design, environment: &Environment, index: usize) -> Result<BTreeMap<String, f64>, Miss> {
    let data = &environment.corners[index];
    let tt = &environment.corners[0];
    let at = environment.conditions(index, design);
    let vdd = data.corner.vdd;
    let period = 1.0 / (sc.clock_khz * 1e3);
    let (c5, c6) = (mim(data, sizes.c5_side), sizes.c6_units as f64 * mim(data, sizes.c6_side));
    let req = period / c5;
    let network = &design.network;
    let r3 = data.passives.drawn(network.r3_kohm * 1e3, network.r3_units, &tt.passives);
    let corner = network.r4_mohm * 1e6 / (r3 * 2.0 * PI * req * c6);

    // C5 between one gate on its driven plate at vcm and one NMOS at vrefi
    let driven_n = on_resistance(&data.nfet, &sizes.switch_n, vdd - at.vcm)?;
    let driven_p = on_resistance(&data.pfet, &sizes.switch_p, at.vcm)?;
    let driven = 1.0 / (1.0 / driven_n + 1.0 / driven_p);
    let reference = on_resistance(&data.nfet, &sizes.switch_n, vdd - at.vrefi)?;
    let settle = (driven + reference) * c5;

    // Each bottom-plate switch leaves half its channel in the transfer: s2b's goes into
    // C6 and s1b's stays on C5 against vrefi_raw. Both are one size at vrefi, so this
    // first-order balance is zero, and A2's input error and second-order splits of
    // the charge are left to the bench.
    let s2b = channel_charge(&data.nfet, &sizes.switch_n, vdd - at.vrefi)?;
    let s1b = channel_charge(&data.nfet, &sizes.switch_n, vdd - at.vrefi)?;
    let offset = (s2b - s1b) / (2.0 * c5);

    // p1 falls, x1 rises, the phase-2 NAND falls, p2e rises; and the same from p2,
    // whose NAND has one series device fewer
    let gate = Gate { data, n: sizes.gate_n, p: sizes.gate_p };
    let unit = gate.load()?;
    let switch_n = gate.input(&sizes.switch_n, &data.nfet)?;
    let switch_p = gate.input(&sizes.switch_p, &data.pfet)?;
    let x_rise = gate.delay(true, 1, 1, switch_p + unit)?;
    let mut nonoverlap = f64::INFINITY;
    for inputs in [4u32, 3] {
        let nand = gate.delay(false, inputs, inputs, unit)?;
        let early = gate.delay(true, 1, 1, switch_n + unit)?;
        nonoverlap = nonoverlap.min(x_rise + nand + early);
    }
    // p1e falls, q1 rises, p1 falls
    let edge = gate.delay(true, 1, 1, unit)? + gate.delay(false, 1, 1, switch_n + unit)?;

    Ok(BTreeMap::from([
        ("req_mohm".to_string(), req * 1e-6),
        ("corner_hz".to_string(), corner),
        ("offset_mv".to_string(), offset * 1e3),
        ("settle_tau_ns".to_string(), settle * 1e9),
        ("nonoverlap_ns".to_string(), nonoverlap * 1e9),
        ("edge_ns".to_string(), edge * 1e9),
    ]))
}

fn predict_all(sizes: &ScServoSizes, design: &Design, environment: &Environment) -> Result<Predictions, String> {
    let mut out = Predictions::new();
    for index in 0..environment.corners.len() {
        let name = environment.corners[index].corner.name.clone();
        let values = predict(sizes, &design.sc_servo, design, environment, index).map_err(|miss| format!("{name}: {miss}"))?;
        out.insert(name, values);
    }
    Ok(out)
}

/// C5 from the corner, C6 from its units, then the narrowest switch and the
/// shortest gates that meet every target
pub fn size(design: &Design, environment: &Environment) -> Result<SizedScServo, String> {
    let sc = &design.sc_servo;
    let choices = &sc.choices;
    let tt = &environment.corners[0];
    let c6_unit = mim(tt, sc.c6_side_um);
    let c6_units = (design.network.c6_pf * 1e-12 / c6_unit).round().max(1.0) as u32;
    let c6 = c6_units as f64 * c6_unit;
    let r3 = tt.passives.drawn(design.network.r3_kohm * 1e3, design.network.r3_units, &tt.passives);
    // corner = R4 f C5 / (2 pi R3 C6)
    let c5 = sc.corner_hz * 2.0 * PI * r3 * c6 / (design.network.r4_mohm * 1e6 * sc.clock_khz * 1e3);
    let finger = |w: f64, l: f64| Finger { w, l, fingers: 1 };
    let mut sizes = ScServoSizes {
        clock_khz: sc.clock_khz,
        c5_side: mim_side(tt, c5),
        c6_side: sc.c6_side_um,
        c6_units,
        switch_n: finger(choices.switch_widths_um[0], choices.switch_length_um),
        switch_p: choices.switch_p,
        input_switch: choices.input_switch,
        hold_switch: choices.hold_switch,
        driver: choices.driver,
        gate_n: finger(choices.gate_n_width_um, choices.gate_lengths_um[0]),
        gate_p: finger(choices.gate_p_width_um, choices.gate_lengths_um[0]),
        comparator_pair: choices.comparator_pair,
        comparator_mirror: choices.comparator_mirror,
        comparator_stage: choices.comparator_stage,
        comparator_bias_n: choices.comparator_bias_n,
        comparator_bias_p: choices.comparator_bias_p,
    };
    let mut nearest: Option<Vec<String>> = None;
    for &w in &choices.switch_widths_um {
        for &l in &choices.gate_lengths_um {
            sizes.switch_n = finger(w, choices.switch_length_um);
            sizes.gate_n = finger(choices.gate_n_width_um, l);
            sizes.gate_p = finger(choices.gate_p_width_um, l);
            let predictions = predict_all(&sizes, design, environment)?;
            let misses = search::misses(&search::judge(&sc.targets, &predictions));
            if misses.is_empty() {
                crate::sizing::check_sc_servo(&sizes).map_err(|error| format!("sc_servo: {error}"))?;
                return Ok(SizedScServo { sizes, predictions });
            }
            if nearest.as_ref().is_none_or(|seen| misses.len() < seen.len()) {
                nearest = Some(misses);
            }
        }
    }
    Err(format!("sc_servo: no switch width and gate length meets every target; the nearest misses {}", nearest.unwrap_or_default().join(", ")))
}

#[cfg(test)]
mod tests {
    use super::*;
    use std::path::{Path, PathBuf};

    fn root() -> PathBuf {
        PathBuf::from(env!("CARGO_MANIFEST_DIR"))
    }

    fn design_from(text: &str, name: &str) -> Design {
        super::super::tests::design_in("switched", text, name)
    }

    fn project(name: &str) -> (Design, Environment) {
        let design = design_from(&std::fs::read_to_string(root().join("designs/ambient_tia.toml")).unwrap(), name);
        let environment = Environment::load(Path::new(&root()), &design).unwrap();
        (design, environment)
    }

    /// The plan's values: 1.51 kHz at tt with C5 35 fF and C6 46 pF
    #[test]
    fn corner_and_req_follow_the_plan_at_tt() {
        let (design, environment) = project("plan");
        let sized = size(&design, &environment).unwrap();
        let tt = &sized.predictions["tt"];
        assert!((tt["corner_hz"] / 1513.0 - 1.0).abs() < 0.02, "{}", tt["corner_hz"]);
        let c5 = mim(&environment.corners[0], sized.sizes.c5_side);
        assert!((c5 / 35e-15 - 1.0).abs() < 0.05, "C5 {c5}");
        assert!((tt["req_mohm"] - 2e-6 / c5 * 1e-6).abs() < 1e-9);
        let c6 = sized.sizes.c6_units as f64 * mim(&environment.corners[0], sized.sizes.c6_side);
        assert!((c6 / 46e-12 - 1.0).abs() < 0.05, "C6 {c6}");
    }

    /// Closed form of the corner at slow_cold, where R3 is highest
    #[test]
    fn corner_moves_as_one_over_r3() {
        let (design, environment) = project("r3");
        let sized = size(&design, &environment).unwrap();
        let (tt, cold) = (&environment.corners[0], &environment.corners[1]);
        let r3 = |data: &CornerData| data.passives.drawn(40e3, 4, &tt.passives);
        let ratio = |data: &CornerData| mim(data, sized.sizes.c5_side) / (sized.sizes.c6_units as f64 * mim(data, sized.sizes.c6_side));
        let hand = sized.predictions["tt"]["corner_hz"] * r3(tt) / r3(cold) * ratio(cold) / ratio(tt);
        assert!((sized.predictions["slow_cold"]["corner_hz"] / hand - 1.0).abs() < 1e-9);
        assert!(sized.predictions["slow_cold"]["corner_hz"] < sized.predictions["tt"]["corner_hz"]);
    }

    /// 0.42/0.15 at 1 V over threshold is a few kOhm, so a factor of 2 in W moves
    /// it by 2.
    #[test]
    fn switch_resistance_halves_with_twice_the_width() {
        let (_, environment) = project("ron");
        let table = &environment.corners[0].nfet;
        let narrow = on_resistance(table, &Finger { w: 0.42, l: 0.15, fingers: 1 }, 1.6).unwrap();
        let wide = on_resistance(table, &Finger { w: 0.42, l: 0.15, fingers: 2 }, 1.6).unwrap();
        assert!(narrow > 1e3 && narrow < 2e4, "{narrow}");
        assert!((narrow / wide - 2.0).abs() < 1e-9);
    }

    /// The least non-overlap over the corners can reach no further than the best
    /// of every switch width and gate length, so a target just past it fails.
    #[test]
    fn target_just_past_reach_names_it() {
        let text = std::fs::read_to_string(root().join("designs/ambient_tia.toml")).unwrap();
        let (design, environment) = project("reach");
        let sized = size(&design, &environment).unwrap();
        let choices = &design.sc_servo.choices;
        let mut reach = 0.0f64;
        for &w in &choices.switch_widths_um {
            for &l in &choices.gate_lengths_um {
                let mut sizes = sized.sizes.clone();
                sizes.switch_n.w = w;
                sizes.gate_n.l = l;
                sizes.gate_p.l = l;
                let least = predict_all(&sizes, &design, &environment).unwrap().values().map(|values| values["nonoverlap_ns"]).fold(f64::INFINITY, f64::min);
                reach = reach.max(least);
            }
        }
        let line = "nonoverlap_ns = { min = 2.0 }";
        assert!(text.contains(line));
        let past = design_from(&text.replacen(line, &format!("nonoverlap_ns = {{ min = {:.4} }}", reach * 1.001), 1), "past");
        let error = size(&past, &environment).unwrap_err();
        assert!(error.contains("nonoverlap_ns at least"), "{error}");
        let within = design_from(&text.replacen(line, &format!("nonoverlap_ns = {{ min = {:.4} }}", reach * 0.999), 1), "within");
        assert!(size(&within, &environment).is_ok());
    }

    #[test]
    fn mim_side_returns_the_capacitance_asked_for() {
        let (_, environment) = project("side");
        let tt = &environment.corners[0];
        let side = mim_side(tt, 35e-15);
        assert!((mim(tt, side) / 35e-15 - 1.0).abs() < 0.01);
        assert_eq!((side * 1000.0).round() % 5.0, 0.0);
    }
}
