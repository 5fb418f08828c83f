//! legar bench sc_servo

use crate::complex::Complex;
use crate::ngspice::{self, figure, Figures};
use super::predict::{self, check, Check, Tolerance};
use crate::sizing::{self, Sizing};
use std::collections::BTreeMap;
use std::f64::consts::PI;
use std::path::Path;

pub const NAME: &str = "sc_servo";

/// Predictions checked here
pub const CHECKS: [Check; 5] = [
    check("req_mohm", NAME, "req_mohm", Tolerance::Ratio(0.1), "req_ratio"),
    check("corner_hz", NAME, "corner_hz", Tolerance::Ratio(0.15), "corner_ratio"),
    check("offset_mv", NAME, "offset_mv", Tolerance::Difference(2.0), "offset_error_mv"),
    check("settle_tau_ns", NAME, "settle_tau_ns", Tolerance::Factor(2.0), "settle_ratio"),
    check("nonoverlap_ns", NAME, "nonoverlap_ns", Tolerance::Factor(2.0), "nonoverlap_ratio"),
];

/// Decks in the order they run
pub const STATIC: &str = "sc_servo_static";
pub const RUN: &str = "sc_servo_run";
pub const WINDUP: &str = "sc_servo_windup";
pub const ENTRY: &str = "sc_servo_entry";
pub const SHIFT: &str = "sc_servo_shift";
pub const SIGNAL: &str = "sc_servo_signal";

/// The cell between the plan's references and R3, which every deck but the static one places
pub const BENCH_PART: &str = "benches/sc_servo_bench.spice";

pub const SIZING: &str = "build/ambient_tia/sizing.json";

/// R4 after trim
pub const R4_OHM: f64 = 1e6;

/// The windup run starts with A2 overdriven by 5 mV, which must leave v9 this close to
/// the ceiling that 55 mV or more gives, in V.
pub const CEILING_MARGIN: f64 = 0.02;

/// Entry level of v9 and its margin, in V
pub const ENTRY_V9: f64 = 1.0;
pub const ENTRY_MARGIN: f64 = 0.05;

/// C6's slopes in V/s, out's offset in V
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Slopes {
    pub up: f64,
    pub down: f64,
    pub offset: f64,
}

impl Slopes {
    /// Each period moves C5 (out - vcm) onto C6, so the slopes differ by 2 offset/(Req C6).
    pub fn req_ohm(self, c6: f64) -> Result<f64, String> {
        let difference = self.up - self.down;
        if !(difference > 0.0) || !(c6 > 0.0) || !(self.offset > 0.0) {
            return Err(format!("C6 slopes {} V/s above and {} V/s below vcm with C6 {c6} F give no positive Req", self.up, self.down));
        }
        Ok(2.0 * self.offset / (difference * c6))
    }

    /// Balance point of out, in V
    pub fn offset_v(self) -> f64 {
        -self.offset * (self.up + self.down) / (self.up - self.down)
    }
}

/// v9's component at the signal frequency, as a phasor of the sine's phase
///
/// Each phase 2 moves C5 (out - vcm) into C6 right after the phase-1 sample, so v9 is
/// a staircase that steps right after each sample. The fundamental of such a staircase is the
/// integral of out with no delay, since the half period that the hold adds is taken
/// back by sampling at the end of the interval that each step stands for. What is
/// left is the time from the sample to the step, the non-overlap and A2's settling.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Signal {
    pub measured: Complex,
    /// out's sine, in V
    pub amplitude: f64,
    pub frequency: f64,
}

impl Signal {
    /// A sine A sin(wt) is -jA, so the ideal integrator gives -jA/(jw Req C6).
    pub fn ideal(self, req: f64, c6: f64) -> Result<Complex, String> {
        if !(self.amplitude > 0.0 && self.frequency > 0.0 && req > 0.0 && c6 > 0.0) {
            return Err(format!("{SIGNAL}: a sine of {} V at {} Hz with Req {req} Ohm and C6 {c6} F gives no ideal", self.amplitude, self.frequency));
        }
        let omega = 2.0 * PI * self.frequency;
        Ok(Complex::new(0.0, -self.amplitude) / Complex::new(0.0, omega * req * c6))
    }

    /// Complex error, in per cent
    pub fn error_pct(self, ideal: Complex) -> f64 {
        (self.measured - ideal).abs() / ideal.abs() * 100.0
    }

    /// Lag behind the ideal, in s
    pub fn delay_s(self, ideal: Complex) -> f64 {
        -(self.measured / ideal).degrees().to_radians() / (2.0 * PI * self.frequency)
    }
}

/// R4/(R3 2 pi Req C6), in Hz
pub fn corner_hz(r3: f64, req: f64, c6: f64) -> f64 {
    R4_OHM / (r3 * 2.0 * PI * req * c6)
}

pub fn period(sizing: &Sizing) -> f64 {
    1e-3 / sizing.sc_servo.sizes.clock_khz
}

/// The value of larger magnitude
pub fn worse(first: f64, second: f64) -> f64 {
    if second.abs() > first.abs() { second } else { first }
}

/// The decks' printed figures
pub struct Printed {
    pub fixed: Figures,
    pub run: Figures,
    pub windup: Figures,
    pub entry: Figures,
    pub shift: Figures,
    pub signal: Figures,
}

fn named(figures: &Figures, deck: &str, name: &str) -> Result<f64, String> {
    figure(figures, name).map_err(|error| format!("{deck}: {error}"))
}

/// Nets the lowest-level lists must read
pub fn internal_nets(sizing: &Sizing) -> Vec<String> {
    let devices = crate::cells::sc_servo::devices(sizing);
    let mut internal: Vec<String> = devices.iter().flat_map(|device| device.nets.clone()).chain(crate::cells::sc_servo::amp().nets).collect();
    internal.retain(|net| !crate::cells::sc_servo::PORTS.contains(&net.as_str()));
    internal.sort();
    internal.dedup();
    internal
}

/// Figures in print order
pub fn figures(printed: &Printed, period: f64, nets: usize) -> Result<Vec<(&'static str, f64)>, String> {
    let fixed = |name| named(&printed.fixed, STATIC, name);
    let run = |name| named(&printed.run, RUN, name);
    let windup = |name| named(&printed.windup, WINDUP, name);
    let entry = |name| named(&printed.entry, ENTRY, name);
    let shift = |name| named(&printed.shift, SHIFT, name);
    let signal = |name| named(&printed.signal, SIGNAL, name);

    // capacitors and settling
    let c5 = -fixed("c5_charge")? / fixed("c5_step_v")?;
    let c6 = -fixed("c6_charge")? / fixed("c6_step_v")?;
    if !(c5 > 0.0 && c5.is_finite() && c6 > 0.0 && c6.is_finite()) {
        return Err(format!("{STATIC}: C5 {c5} F and C6 {c6} F must both be positive and finite"));
    }
    let settle = fixed("c5_rise_s")? / 5f64.ln();

    // integration
    let slopes = Slopes { up: run("slope_up")?, down: run("slope_down")?, offset: run("out_offset_v")? };
    let req = slopes.req_ohm(c6)?;
    let r3 = fixed("r3_kohm")? * 1e3;

    // hold and release
    let settle_time = run("settle_s")?;
    let hold_up = run("held_up_v")? - run("vhold_up_v")?;
    let hold_down = run("held_down_v")? - run("vhold_down_v")?;
    let step_up = run("released_up_v")? - run("held_up_v")? - slopes.up * settle_time;
    let step_down = run("released_down_v")? - run("held_down_v")? - slopes.down * settle_time;

    // windup start
    let (ceiling, start) = (fixed("ceiling_v")?, windup("windup_start_v")?);
    if !(start > ceiling - CEILING_MARGIN) {
        return Err(format!("{WINDUP}: the windup run starts with v9 at {start} V, more than {CEILING_MARGIN} V below A2's ceiling of {ceiling} V"));
    }

    // entry from 1 V
    let entry_v9 = entry("entry_v9_v")?;
    if !((entry_v9 - ENTRY_V9).abs() < ENTRY_MARGIN) {
        return Err(format!("{ENTRY}: v9 was at {entry_v9} V ahead of the entry into hold, not within {ENTRY_MARGIN} V of {ENTRY_V9} V"));
    }

    // lowest-level lists
    for (deck, read) in [(WINDUP, windup("windup_nets_read")?), (SHIFT, shift("shift_nets_read")?)] {
        if read != nets as f64 {
            return Err(format!("{deck}: the lowest level was read on {read} nets, where the cell has {nets}"));
        }
    }

    // entry from the ceiling
    let ceiling_entry = entry("ceiling_v9_v")?;
    if !(ceiling_entry > ceiling - CEILING_MARGIN) {
        return Err(format!("{ENTRY}: the entry from the ceiling starts with v9 at {ceiling_entry} V, more than {CEILING_MARGIN} V below A2's ceiling of {ceiling} V"));
    }
    let entry_lowest = [entry("entry_raw_low_v")?, entry("entry_ci_low_v")?, entry("ceiling_raw_low_v")?, entry("ceiling_ci_low_v")?].into_iter().fold(f64::INFINITY, f64::min);
    let recovery = entry("entry_recovery_s")?.max(entry("ceiling_recovery_s")?);

    // 16 kHz on out
    let sine = Signal {
        measured: Complex::new(signal("signal_re_v")?, signal("signal_im_v")?),
        amplitude: signal("signal_amplitude_v")?,
        frequency: signal("signal_frequency_hz")?,
    };
    let periods = signal("signal_span_s")? * sine.frequency;
    if !((periods - periods.round()).abs() < 1e-6 && periods.round() >= 1.0) {
        return Err(format!("{SIGNAL}: the record holds {periods:.3} periods of the sine, not a whole number"));
    }
    let ideal = sine.ideal(req, c6)?;

    let vrefi_start = shift("vrefi_start_v")?;
    let vrefi_shift = (shift("vrefi_high_v")? - vrefi_start).abs().max((shift("vrefi_low_v")? - vrefi_start).abs());

    Ok(vec![
        ("c5_ff", c5 * 1e15),
        ("c6_pf", c6 * 1e12),
        ("settle_tau_ns", settle * 1e9),
        ("r3_kohm", r3 * 1e-3),
        ("req_mohm", req * 1e-6),
        ("req_tc5_ratio", req / (period / c5)),
        ("offset_mv", slopes.offset_v() * 1e3),
        ("a2_error_mv", run("a2_error_mv")?),
        ("offset_rest_mv", slopes.offset_v() * 1e3 - run("a2_error_mv")?),
        ("corner_hz", corner_hz(r3, req, c6)),
        ("hold_error_mv", worse(hold_up, hold_down) * 1e3),
        ("release_step_mv", worse(step_up, step_down) * 1e3),
        ("ceiling_v", ceiling),
        ("windup_start_v", start),
        ("windup_mv", windup("windup_mv")?),
        ("windup_blocked_us", windup("windup_blocked_us")?),
        ("lowest_v", [windup("windup_lowest_v")?, windup("windup_entry_lowest_v")?, shift("shift_lowest_v")?].into_iter().fold(f64::INFINITY, f64::min)),
        ("vrefi_shift_mv", vrefi_shift * 1e3),
        ("hold_entry_lowest_v", entry_lowest),
        ("hold_entry_vrefi_mv", (entry("entry_vrefi_before_v")? - entry("entry_vrefi_low_v")?) * 1e3),
        ("hold_entry_ceiling_vrefi_mv", (entry("ceiling_vrefi_before_v")? - entry("ceiling_vrefi_low_v")?) * 1e3),
        ("hold_entry_recovery_us", recovery * 1e6),
        ("driver_rest_na", run("driver_rest_na")?),
        ("signal_v9_uv", sine.measured.abs() * 1e6),
        ("signal_ideal_uv", ideal.abs() * 1e6),
        ("signal_error_pct", sine.error_pct(ideal)),
        ("signal_delay_ns", sine.delay_s(ideal) * 1e9),
        ("above_flips", signal("above_flips")?),
        ("nonoverlap_ns", run("nonoverlap_ns")?),
        ("edge_ns", run("edge_ns")?),
        ("clock_supply_ua", run("clock_supply_ua")?),
    ])
}

/// Sizer against bench
pub fn compare(sizing: &Sizing, corner: &str, measured: &[(&'static str, f64)]) -> Result<Vec<predict::Outcome>, String> {
    let predicted = predict::predictions(sizing, NAME, corner)?;
    let figures: Figures = measured.iter().map(|(name, value)| (name.to_string(), *value)).collect();
    let simulated = BTreeMap::from([(NAME.to_string(), figures)]);
    predict::compare(&CHECKS, &predicted, &simulated)
}

/// Decks' inputs and run folder
pub struct Setup<'a> {
    pub root: &'a Path,
    pub header: &'a str,
    pub netlist: &'a str,
    pub folder: &'a Path,
}

impl Setup<'_> {
    fn simulate(&self, bench: &str, params: &[(&str, f64)]) -> Result<Figures, String> {
        let text = super::deck::deck_with(self.root, bench, self.header, self.netlist, &[BENCH_PART], params)?;
        ngspice::run(&self.folder.join(bench), &text).map_err(|error| format!("{bench}: {error}"))
    }

    /// Every deck, static first
    pub fn measure(&self, sizing: &Sizing) -> Result<Printed, String> {
        let period = period(sizing);
        let fixed = self.simulate(STATIC, &[("period", period)])?;
        let level = |name| named(&fixed, STATIC, name);
        let vrefi = level("vrefi_v")?;
        // A2 must have been left overdriven, or v9 was not at its ceiling.
        if !(level("ceiling_ai_v")? < vrefi) {
            return Err(format!("{STATIC}: ai ended at {} V, not below vrefi {vrefi} V, so v9 is not at A2's ceiling", level("ceiling_ai_v")?));
        }
        let run = self.simulate(RUN, &[("period", period)])?;
        let windup = self.simulate(WINDUP, &[("period", period), ("vrefi_level", vrefi)])?;
        let entry = self.simulate(ENTRY, &[("period", period), ("vrefi_level", vrefi)])?;
        let shift = self.simulate(SHIFT, &[("period", period)])?;
        // out sits at the offset the run deck measured, so that v9 does not ramp
        let slopes = Slopes { up: named(&run, RUN, "slope_up")?, down: named(&run, RUN, "slope_down")?, offset: named(&run, RUN, "out_offset_v")? };
        let signal = self.simulate(SIGNAL, &[("period", period), ("out_offset_level", slopes.offset_v())])?;
        Ok(Printed { fixed, run, windup, entry, shift, signal })
    }
}

pub fn report(setup: &Setup, sizing: &Sizing, corner: &str) -> Result<Vec<(&'static str, f64)>, String> {
    let printed = setup.measure(sizing)?;
    let mut lines = figures(&printed, period(sizing), internal_nets(sizing).len())?;
    let outcomes = compare(sizing, corner, &lines)?;
    let outside: Vec<&str> = outcomes.iter().filter(|outcome| !outcome.holds).map(|outcome| outcome.output).collect();
    if !outside.is_empty() {
        eprintln!("bench sc_servo: at {corner}, sizer predictions outside tolerance: {}", outside.join(", "));
    }
    lines.extend(outcomes.iter().map(|outcome| (outcome.output, outcome.value)));
    Ok(lines)
}

/// legar bench sc_servo
pub fn run(root: &Path) -> Result<(), String> {
    let sizing = sizing::read(&root.join(SIZING))?;
    let environment = super::deck::environment;
    let (header, netlist, folder, corner) = (environment("SIGNOFF_HEADER")?, environment("SIGNOFF_NETLIST")?, environment("SIGNOFF_DIR")?, environment("SIGNOFF_CORNER")?);
    let setup = Setup { root, header: &header, netlist: &netlist, folder: Path::new(&folder) };
    for (name, value) in report(&setup, &sizing, &corner)? {
        println!("{name} = {value:.6}");
    }
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;
    use std::path::PathBuf;

    fn root() -> PathBuf {
        PathBuf::from(env!("CARGO_MANIFEST_DIR"))
    }

    fn close(value: f64, hand: f64) -> bool {
        (value / hand - 1.0).abs() < 1e-6
    }

    /// 3.3 and -4.4 V/s on 46 pF: Req = 20 mV/(7.7 V/s 46 pF) = 56.465 MOhm, the
    /// offset is -10 mV (-1.1/7.7) = +1.4286 mV, and with R3 = 40 kOhm the corner is
    /// 1 MOhm 7.7/(40 kOhm 2 pi 20 mV) = 1531.87 Hz.
    #[test]
    fn slopes_give_req_offset_and_corner_by_hand() {
        for (slopes, offset_mv) in [(Slopes { up: 3.3, down: -4.4, offset: 0.01 }, 1.4285714), (Slopes { up: 4.4, down: -3.3, offset: 0.01 }, -1.4285714)] {
            let req = slopes.req_ohm(46e-12).unwrap();
            assert!(close(req, 56.465274e6), "{req}");
            assert!(close(slopes.offset_v() * 1e3, offset_mv), "{}", slopes.offset_v());
            assert!(close(corner_hz(40e3, req, 46e-12), 1531.8663), "{}", corner_hz(40e3, req, 46e-12));
        }
    }

    #[test]
    fn slopes_in_the_wrong_order_fail() {
        let error = Slopes { up: -4.4, down: 3.3, offset: 0.01 }.req_ohm(46e-12).unwrap_err();
        assert!(error.contains("C6 slopes -4.4 V/s above and 3.3 V/s below vcm") && error.contains("no positive Req"), "{error}");
        assert!(Slopes { up: 3.3, down: 3.3, offset: 0.01 }.req_ohm(46e-12).is_err());
        assert!(Slopes { up: 3.3, down: -4.4, offset: 0.01 }.req_ohm(0.0).is_err());
    }

    fn printed() -> Printed {
        let figures = |values: &[(&str, f64)]| values.iter().map(|(name, value)| (name.to_string(), *value)).collect();
        Printed {
            fixed: figures(&[
                ("c5_charge", -1.75e-15),
                ("c5_step_v", 0.05),
                ("c5_rise_s", 0.5633033e-9),
                ("c6_charge", -4.6e-12),
                ("c6_step_v", 0.1),
                ("r3_kohm", 40.0),
                ("ceiling_v", 1.75),
                ("ceiling_ai_v", 0.15),
                ("vrefi_v", 0.2),
                ("vhold_v", 0.184),
            ]),
            run: figures(&[
                ("slope_up", 3.3),
                ("slope_down", -4.4),
                ("out_offset_v", 0.01),
                ("settle_s", 1e-5),
                ("held_up_v", 0.1841),
                ("held_down_v", 0.1843),
                ("vhold_up_v", 0.184),
                ("vhold_down_v", 0.184),
                ("released_up_v", 0.1846),
                ("released_down_v", 0.1843),
                ("clock_supply_ua", 1.0),
                ("nonoverlap_ns", 5.0),
                ("edge_ns", 2.0),
                ("a2_error_mv", 0.9),
                ("driver_rest_na", 2.0),
            ]),
            windup: figures(&[("windup_mv", 25.0), ("windup_start_v", 1.74), ("windup_blocked_us", 80.0), ("windup_lowest_v", -0.1), ("windup_entry_lowest_v", -0.15), ("windup_nets_read", NETS as f64)]),
            entry: figures(&[
                ("entry_v9_v", 0.99),
                ("entry_vrefi_before_v", 0.2),
                ("entry_vrefi_low_v", 0.19),
                ("entry_raw_low_v", -0.3),
                ("entry_ci_low_v", -0.32),
                ("ceiling_v9_v", 1.745),
                ("ceiling_vrefi_before_v", 0.2),
                ("ceiling_vrefi_low_v", 0.185),
                ("ceiling_raw_low_v", -0.25),
                ("ceiling_ci_low_v", -0.26),
                ("entry_recovery_s", 400e-6),
                ("ceiling_recovery_s", 500e-6),
            ]),
            shift: figures(&[("vrefi_start_v", 0.2), ("vrefi_high_v", 0.2012), ("vrefi_low_v", 0.1995), ("shift_lowest_v", -0.2), ("shift_nets_read", NETS as f64)]),
            signal: figures(&[
                ("signal_re_v", -3.0e-6),
                ("signal_im_v", 0.5e-6),
                ("signal_amplitude_v", 1e-3),
                ("signal_frequency_hz", 16e3),
                ("signal_span_s", 250e-6),
                ("above_flips", 0.0),
            ]),
        }
    }

    /// Internal nets of the case's cell, which the stub decks report as read
    const NETS: usize = 38;

    #[test]
    fn case_cell_has_the_stub_count_of_internal_nets() {
        assert_eq!(internal_nets(&sizing()).len(), NETS);
    }

    fn with(edit: impl Fn(&mut Printed)) -> Result<BTreeMap<&'static str, f64>, String> {
        let mut values = printed();
        edit(&mut values);
        figures(&values, 2e-6, NETS).map(|lines| lines.into_iter().collect())
    }

    #[test]
    fn worse_keeps_the_larger_magnitude_in_either_order_and_sign() {
        assert_eq!(worse(0.3, -0.5), -0.5);
        assert_eq!(worse(-0.5, 0.3), -0.5);
        assert_eq!(worse(0.5, -0.3), 0.5);
        assert_eq!(worse(-0.3, 0.5), 0.5);
        // held 0.1 and 0.3 mV above vhold, and then 0.3 mV below
        assert!(close(with(|_| {}).unwrap()["hold_error_mv"], 0.3));
        let below = with(|values| {
            values.run.insert("held_down_v".into(), 0.1837);
        });
        assert!(close(below.unwrap()["hold_error_mv"], -0.3));
    }

    #[test]
    fn least_and_greatest_are_taken_in_either_order() {
        // lowest node over the windup and shift decks
        let lowest = |windup: f64, shift: f64| {
            with(|values| {
                values.windup.insert("windup_lowest_v".into(), windup);
                values.shift.insert("shift_lowest_v".into(), shift);
            })
            .unwrap()["lowest_v"]
        };
        assert_eq!((lowest(-0.1, -0.2), lowest(-0.2, -0.1)), (-0.2, -0.2));
        // and through the entry from the ceiling, which the windup deck reads too
        let through_entry = |level: f64| {
            with(|values| {
                values.windup.insert("windup_entry_lowest_v".into(), level);
            })
            .unwrap()["lowest_v"]
        };
        assert_eq!((through_entry(-0.25), through_entry(-0.05)), (-0.25, -0.2));
        // lowest of vrefi_raw and ci on entry
        let entry = |raw: f64, ci: f64| {
            with(|values| {
                values.entry.insert("entry_raw_low_v".into(), raw);
                values.entry.insert("entry_ci_low_v".into(), ci);
            })
            .unwrap()["hold_entry_lowest_v"]
        };
        assert_eq!((entry(-0.3, -0.32), entry(-0.32, -0.3)), (-0.32, -0.32));
        // largest move of vrefi, up or down
        let shift = |high: f64, low: f64| {
            with(|values| {
                values.shift.insert("vrefi_high_v".into(), high);
                values.shift.insert("vrefi_low_v".into(), low);
            })
            .unwrap()["vrefi_shift_mv"]
        };
        assert!(close(shift(0.2012, 0.1995), 1.2) && close(shift(0.2005, 0.1988), 1.2));
    }

    #[test]
    fn starts_just_inside_their_margins_hold_and_just_past_fail() {
        // A2's ceiling is 1.75 V and the start may lie at most 20 mV under it.
        let start = |volts: f64| with(|values| {
            values.windup.insert("windup_start_v".into(), volts);
        });
        assert!(start(1.7301).is_ok());
        assert!(start(1.7299).unwrap_err().contains("the windup run starts with v9 at 1.7299 V"));
        // v9 within 50 mV of 1 V ahead of the entry, either side
        let entry = |volts: f64| with(|values| {
            values.entry.insert("entry_v9_v".into(), volts);
        });
        assert!(entry(1.0499).is_ok() && entry(0.9501).is_ok());
        assert!(entry(1.0501).unwrap_err().contains("v9 was at 1.0501 V ahead of the entry into hold"));
        assert!(entry(0.9499).unwrap_err().contains("v9 was at 0.9499 V"));
    }

    /// A charge of the wrong sign gives a negative capacitor, and a step of 0 V an
    /// infinite one, whose corner would be NaN.
    #[test]
    fn capacitors_that_are_not_positive_and_finite_fail() {
        let error = with(|values| {
            values.fixed.insert("c5_charge".into(), 1.75e-15);
        })
        .unwrap_err();
        assert!(error.starts_with("sc_servo_static: C5 -0.0000000000000349") && error.contains("must both be positive and finite"), "{error}");
        for charge in [-4.6e-12, 0.0] {
            let error = with(|values| {
                values.fixed.insert("c6_step_v".into(), 0.0);
                values.fixed.insert("c6_charge".into(), charge);
            })
            .unwrap_err();
            assert!(error.contains("must both be positive and finite"), "{error}");
        }
    }

    #[test]
    fn offset_step_that_is_not_positive_fails() {
        for offset in [0.0, -0.01] {
            let error = Slopes { up: 3.3, down: -4.4, offset }.req_ohm(46e-12).unwrap_err();
            assert!(error.contains("no positive Req"), "{error}");
        }
    }

    /// A list that read one net fewer than the cell has would leave its start value
    /// standing, or another deck's level in its place.
    #[test]
    fn lowest_level_of_a_short_net_list_fails() {
        for (deck, name) in [(WINDUP, "windup_nets_read"), (SHIFT, "shift_nets_read")] {
            let error = with(|values| {
                let figures = if deck == WINDUP { &mut values.windup } else { &mut values.shift };
                figures.insert(name.into(), (NETS - 1) as f64);
            })
            .unwrap_err();
            assert_eq!(error, format!("{deck}: the lowest level was read on 37 nets, where the cell has 38"));
            let error = with(|values| {
                let figures = if deck == WINDUP { &mut values.windup } else { &mut values.shift };
                figures.remove(name);
            })
            .unwrap_err();
            assert_eq!(error, format!("{deck}: ngspice printed no {name}"));
        }
    }

    /// C5 = 1.75 fC/50 mV = 35 fF, C6 = 46 pF and tau = 0.563 ns/ln 5 = 0.35 ns. The
    /// release steps are 0.5 mV less 33 uV of drift and 0 mV less -44 uV.
    #[test]
    fn printed_values_give_the_figures() {
        let figures: BTreeMap<&str, f64> = figures(&printed(), 2e-6, NETS).unwrap().into_iter().collect();
        let hand = [
            ("c5_ff", 35.0),
            ("c6_pf", 46.0),
            ("settle_tau_ns", 0.35),
            ("req_mohm", 56.465274),
            ("req_tc5_ratio", 56.465274 / 57.142857),
            ("offset_mv", 1.4285714),
            ("offset_rest_mv", 0.5285714),
            ("corner_hz", 1531.8663),
            ("hold_error_mv", 0.3),
            ("release_step_mv", 0.467),
            ("windup_mv", 25.0),
            ("lowest_v", -0.2),
            ("vrefi_shift_mv", 1.2),
            ("hold_entry_lowest_v", -0.32),
            ("hold_entry_vrefi_mv", 10.0),
        ];
        for (name, value) in hand {
            assert!(close(figures[name], value), "{name} = {} against {value}", figures[name]);
        }
    }

    /// 1 mV at 16 kHz on Req C6 = 56.465 MOhm 46 pF = 2.5974 ms is
    /// 1 mV/(2 pi 16 kHz 2.5974 ms) = 3.8297 uV. The printed -3.0 + j0.5 uV lies
    /// |0.8297 + j0.5|/3.8297 = 25.29 % off it and lags it by 165.3 degrees, 1642.8 ns.
    #[test]
    fn signal_is_held_against_the_ideal_integrator_by_hand() {
        let figures: BTreeMap<&str, f64> = figures(&printed(), 2e-6, NETS).unwrap().into_iter().collect();
        for (name, hand) in [("signal_ideal_uv", 3.8296658), ("signal_v9_uv", 3.0413813), ("signal_error_pct", 25.294173), ("signal_delay_ns", 1642.7643), ("above_flips", 0.0)] {
            assert!((figures[name] - hand).abs() <= 1e-6 * hand.abs().max(1.0), "{name} = {} against {hand}", figures[name]);
        }
    }

    /// 5 % in magnitude is 5 %, and 100 ns at 16 kHz is 2 sin(0.5 w 100 ns) = 1.0053 %.
    #[test]
    fn signal_error_takes_magnitude_and_phase() {
        let sine = |measured| Signal { measured, amplitude: 1e-3, frequency: 16e3 };
        let ideal = sine(Complex::real(0.0)).ideal(54.64e6, 47.49e-12).unwrap();
        assert!((ideal.abs() * 1e6 - 3.8334278).abs() < 1e-6 && ideal.re < 0.0 && ideal.im.abs() < 1e-18, "{ideal:?}");
        assert!((sine(ideal * 1.05).error_pct(ideal) - 5.0).abs() < 1e-9);
        let late = sine(ideal * Complex::from_polar(1.0, -(2.0 * PI * 16e3 * 100e-9).to_degrees()));
        assert!((late.error_pct(ideal) - 1.0053054).abs() < 1e-6, "{}", late.error_pct(ideal));
        assert!((late.delay_s(ideal) - 100e-9).abs() < 1e-15);
        let error = sine(ideal).ideal(0.0, 47.49e-12).unwrap_err();
        assert!(error.contains("gives no ideal"), "{error}");
        assert!(Signal { measured: ideal, amplitude: 0.0, frequency: 16e3 }.ideal(54.64e6, 47.49e-12).is_err());
    }

    #[test]
    fn signal_record_of_part_periods_fails() {
        let mut values = printed();
        values.signal.insert("signal_span_s".into(), 260e-6);
        let error = figures(&values, 2e-6, NETS).unwrap_err();
        assert!(error.contains("holds 4.160 periods of the sine, not a whole number"), "{error}");
        let mut values = printed();
        values.signal.remove("above_flips");
        assert_eq!(figures(&values, 2e-6, NETS).unwrap_err(), "sc_servo_signal: ngspice printed no above_flips");
    }

    /// The printed case has the 1 V entry lower and the ceiling's recovery longer, so
    /// each is swapped here.
    #[test]
    fn hold_entry_takes_the_lower_and_the_longer_of_both_entries() {
        let pick = |edit: &dyn Fn(&mut Printed)| -> BTreeMap<&'static str, f64> {
            let mut values = printed();
            edit(&mut values);
            figures(&values, 2e-6, NETS).unwrap().into_iter().collect()
        };
        let base = pick(&|_| {});
        assert_eq!((base["hold_entry_lowest_v"], base["hold_entry_recovery_us"]), (-0.32, 500.0));
        let swapped = pick(&|values| {
            values.entry.insert("ceiling_raw_low_v".into(), -0.33);
            values.entry.insert("entry_recovery_s".into(), 600e-6);
        });
        assert_eq!((swapped["hold_entry_lowest_v"], swapped["hold_entry_recovery_us"]), (-0.33, 600.0));
        let ci = pick(&|values| {
            values.entry.insert("ceiling_ci_low_v".into(), -0.34);
        });
        assert_eq!(ci["hold_entry_lowest_v"], -0.34);
        assert_eq!((base["hold_entry_ceiling_vrefi_mv"], base["driver_rest_na"]), (15.000000000000014, 2.0));
    }

    #[test]
    fn entry_from_below_the_ceiling_fails() {
        let mut values = printed();
        values.entry.insert("ceiling_v9_v".into(), 1.73);
        let error = figures(&values, 2e-6, NETS).unwrap_err();
        assert!(error.contains("the entry from the ceiling starts with v9 at 1.73 V, more than 0.02 V below A2's ceiling of 1.75 V"), "{error}");
        values.entry.insert("ceiling_v9_v".into(), 1.7301);
        assert!(figures(&values, 2e-6, NETS).is_ok());
        values.entry.remove("ceiling_recovery_s");
        assert_eq!(figures(&values, 2e-6, NETS).unwrap_err(), "sc_servo_entry: ngspice printed no ceiling_recovery_s");
    }

    /// The slopes 3.3 and -4.4 V/s 10 mV either side of vcm balance at +1.4286 mV.
    #[test]
    fn signal_deck_runs_at_the_offset_of_the_run_deck() {
        let values = printed();
        let folder = stub_root("sc_bench_stub_signal", &echo("stub static", &values.fixed, ""), &echo("stub run", &values.run, ""), &echo("stub windup", &values.windup, ""));
        let measured = measure(&folder).unwrap();
        assert!((measured.signal["level_seen"] - 1.4285714e-3).abs() < 1e-8, "{}", measured.signal["level_seen"]);
    }

    #[test]
    fn missing_figure_fails_with_its_deck() {
        let mut values = printed();
        values.run.remove("slope_down");
        let error = figures(&values, 2e-6, NETS).unwrap_err();
        assert_eq!(error, "sc_servo_run: ngspice printed no slope_down");
        let mut values = printed();
        values.shift.remove("vrefi_low_v");
        assert!(figures(&values, 2e-6, NETS).unwrap_err().contains("sc_servo_shift: ngspice printed no vrefi_low_v"));
    }

    #[test]
    fn runs_off_their_starting_points_fail() {
        let mut values = printed();
        values.windup.insert("windup_start_v".into(), 1.7);
        let error = figures(&values, 2e-6, NETS).unwrap_err();
        assert!(error.contains("the windup run starts with v9 at 1.7 V"), "{error}");
        let mut values = printed();
        values.entry.insert("entry_v9_v".into(), 0.94);
        let error = figures(&values, 2e-6, NETS).unwrap_err();
        assert!(error.contains("v9 was at 0.94 V ahead of the entry into hold"), "{error}");
    }

    fn sizing() -> Sizing {
        sizing::read(&root().join("tests/cases/sizing_first_cut.json")).unwrap()
    }

    #[test]
    fn rows_carry_the_tolerances() {
        predict::rows_hold(NAME, &CHECKS);
    }

    #[test]
    fn predictions_are_compared_at_the_corner() {
        let mut sizing = sizing();
        let predicted = [("req_mohm", 60.0), ("corner_hz", 1500.0), ("offset_mv", 0.0), ("settle_tau_ns", 0.2), ("nonoverlap_ns", 2.0)];
        sizing.sc_servo.predictions.insert("tt".into(), predicted.iter().map(|(name, value)| (name.to_string(), *value)).collect());
        let measured = [("req_mohm", 50.0), ("corner_hz", 1500.0), ("offset_mv", 1.5), ("settle_tau_ns", 0.3), ("nonoverlap_ns", 5.0)];
        let outcomes = compare(&sizing, "tt", &measured).unwrap();
        assert_eq!((outcomes[0].output, outcomes[0].value, outcomes[0].holds), ("req_ratio", 1.2, false));
        assert_eq!((outcomes[2].output, outcomes[2].value, outcomes[2].holds), ("offset_error_mv", -1.5, true));
        assert_eq!((outcomes[4].output, outcomes[4].value, outcomes[4].holds), ("nonoverlap_ratio", 0.4, false));
        let error = compare(&sizing, "no_corner", &measured).unwrap_err();
        assert!(error.contains("no predictions of sc_servo at corner no_corner"), "{error}");
        let error = compare(&sizing, "tt", &measured[..4]).unwrap_err();
        assert!(error.contains("printed no nonoverlap_ns"), "{error}");
        sizing.sc_servo.predictions.get_mut("tt").unwrap().remove("settle_tau_ns");
        assert!(compare(&sizing, "tt", &measured).unwrap_err().contains("no prediction settle_tau_ns"));
    }

    /// Every net of the cell's own devices, less its ports, must be in both decks'
    /// lists for the lowest level.
    #[test]
    fn decks_read_every_internal_net() {
        let internal = internal_nets(&sizing());
        for deck in [WINDUP, SHIFT] {
            let text = std::fs::read_to_string(root().join("benches").join(format!("{deck}.sp"))).unwrap();
            let line = text.lines().find(|line| line.starts_with("set nets = (")).unwrap_or_else(|| panic!("{deck} has no net list"));
            let mut listed: Vec<String> = line.trim_start_matches("set nets = (").trim_end_matches(')').split_whitespace().map(String::from).collect();
            listed.sort();
            assert_eq!(listed, internal, "{deck}");
        }
    }

    /// A root with stub decks that print fixed values through ngspice
    fn stub_root(name: &str, static_deck: &str, run_deck: &str, windup_deck: &str) -> PathBuf {
        let entry = "* stub entry\nrstub stub 0 1\n.control\nop\necho \"entry_v9_v = 1.0\"\necho \"entry_vrefi_before_v = 0.2\"\necho \"entry_vrefi_low_v = 0.19\"\necho \"entry_raw_low_v = -0.3\"\necho \"entry_ci_low_v = -0.32\"\n\
            echo \"ceiling_v9_v = 1.745\"\necho \"ceiling_vrefi_before_v = 0.2\"\necho \"ceiling_vrefi_low_v = 0.185\"\necho \"ceiling_raw_low_v = -0.25\"\n\
            echo \"ceiling_ci_low_v = -0.26\"\necho \"entry_recovery_s = 4e-4\"\necho \"ceiling_recovery_s = 5e-4\"\n.endc\n.end\n";
        let folder = root().join("build/tests").join(name);
        let _ = std::fs::remove_dir_all(&folder);
        std::fs::create_dir_all(folder.join("benches")).unwrap();
        std::fs::create_dir_all(folder.join("models")).unwrap();
        std::fs::copy(root().join(crate::bench::deck::STANDIN), folder.join(crate::bench::deck::STANDIN)).unwrap();
        for file in ["header.spice", "netlist.spice", BENCH_PART] {
            std::fs::write(folder.join(file), "* empty\n").unwrap();
        }
        let shift = &format!("* stub shift\nrstub stub 0 1\n.control\nop\necho \"vrefi_start_v = 0.2\"\necho \"vrefi_high_v = 0.2012\"\necho \"vrefi_low_v = 0.1995\"\necho \"shift_lowest_v = -0.2\"\necho \"shift_nets_read = {NETS}\"\n.endc\n.end\n");
        // The signal stub prints the offset it was handed, which the run stub's slopes give.
        let signal = "* stub signal\n.csparam level = {out_offset_level}\nrstub stub 0 1\n.control\nop\necho \"signal_re_v = -3e-6\"\necho \"signal_im_v = 5e-7\"\n\
            echo \"signal_amplitude_v = 1e-3\"\necho \"signal_frequency_hz = 16e3\"\necho \"signal_span_s = 2.5e-4\"\necho \"above_flips = 0\"\n\
            echo \"level_seen = $&level\"\n.endc\n.end\n";
        for (deck, text) in [(STATIC, static_deck), (RUN, run_deck), (WINDUP, windup_deck), (ENTRY, entry), (SHIFT, shift), (SIGNAL, signal)] {
            std::fs::write(folder.join("benches").join(format!("{deck}.sp")), text).unwrap();
        }
        folder
    }

    fn echo(title: &str, figures: &Figures, extra: &str) -> String {
        let lines: String = figures.iter().map(|(name, value)| format!("echo \"{name} = {value:e}\"\n")).collect();
        format!("* {title}\n{extra}rstub stub 0 1\n.control\nop\n{lines}.endc\n.end\n")
    }

    fn measure(folder: &Path) -> Result<Printed, String> {
        let (header, netlist) = (folder.join("header.spice"), folder.join("netlist.spice"));
        let setup = Setup { root: folder, header: header.to_str().unwrap(), netlist: netlist.to_str().unwrap(), folder: &folder.join("runs") };
        setup.measure(&sizing())
    }

    /// The windup stub prints the vrefi level it was given, which the static stub printed.
    #[test]
    fn decks_run_in_order_and_hand_on_their_levels() {
        let values = printed();
        let windup = echo("stub windup", &values.windup, ".csparam level = {vrefi_level}\n").replace(".endc", "echo \"level_seen = $&level\"\n.endc");
        let folder = stub_root("sc_bench_stub", &echo("stub static", &values.fixed, ""), &echo("stub run", &values.run, ""), &windup);
        let measured = measure(&folder).unwrap();
        assert_eq!(measured.windup["level_seen"], 0.2);
        assert_eq!(measured.run["slope_up"], 3.3);
        assert!(figures(&measured, 2e-6, NETS).is_ok());
    }

    #[test]
    fn deck_without_a_figure_fails() {
        let mut values = printed();
        values.windup.remove("windup_mv");
        let folder = stub_root("sc_bench_stub_missing", &echo("stub static", &values.fixed, ""), &echo("stub run", &values.run, ""), &echo("stub windup", &values.windup, ""));
        let measured = measure(&folder).unwrap();
        assert_eq!(figures(&measured, 2e-6, NETS).unwrap_err(), "sc_servo_windup: ngspice printed no windup_mv");

        // the run deck needs the static deck's vrefi level
        values.fixed.remove("vrefi_v");
        let folder = stub_root("sc_bench_stub_no_level", &echo("stub static", &values.fixed, ""), &echo("stub run", &values.run, ""), &echo("stub windup", &values.windup, ""));
        assert_eq!(measure(&folder).err().unwrap(), "sc_servo_static: ngspice printed no vrefi_v");
    }

    /// ai must end below vrefi, or v9 did not reach A2's ceiling.
    #[test]
    fn ceiling_run_with_ai_at_vrefi_fails() {
        let values = printed();
        for (ai, holds) in [(0.1999, true), (0.2, false), (0.25, false)] {
            let mut fixed = values.fixed.clone();
            fixed.insert("ceiling_ai_v".into(), ai);
            let folder = stub_root(&format!("sc_bench_stub_ceiling_{ai}"), &echo("stub static", &fixed, ""), &echo("stub run", &values.run, ""), &echo("stub windup", &values.windup, ""));
            let result = measure(&folder);
            assert_eq!(result.is_ok(), holds, "ai at {ai} V");
            if !holds {
                let error = result.err().unwrap();
                assert!(error.contains(&format!("ai ended at {ai} V, not below vrefi 0.2 V")), "{error}");
            }
        }
    }

    #[test]
    fn garbled_figure_fails() {
        let values = printed();
        let garbled = echo("stub static", &values.fixed, "").replace("c6_step_v = 1e-1", "c6_step_v = 0.1.1");
        assert!(garbled.contains("0.1.1"));
        let folder = stub_root("sc_bench_stub_garbled", &garbled, &echo("stub run", &values.run, ""), &echo("stub windup", &values.windup, ""));
        let error = measure(&folder).err().unwrap();
        assert!(error.starts_with("sc_servo_static: line") && error.contains("c6_step_v = 0.1.1 is not a number"), "{error}");
    }

    #[test]
    fn missing_or_garbled_sizing_fails() {
        let folder = stub_root("sc_bench_stub_sizing", "* none\n", "* none\n", "* none\n");
        let error = run(&folder).unwrap_err();
        assert!(error.contains("build/ambient_tia/sizing.json") && error.contains("No such file"), "{error}");
        std::fs::create_dir_all(folder.join("build/ambient_tia")).unwrap();
        std::fs::copy(root().join("tests/cases/garbled_sizing.json"), folder.join(SIZING)).unwrap();
        let error = run(&folder).unwrap_err();
        assert!(error.contains("sizing.json") && error.contains("invalid type"), "{error}");
    }
}
