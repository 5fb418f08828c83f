//! Servo equations of A Photodetecting Device That Rejects Ambient Light, section 2.1

use crate::complex::Complex;
use std::f64::consts::PI;

/// Figure 2.1, in ohms and farads. R1 and C1 form the low-pass into the
/// integrator's + input, and R2 and C2 its feedback.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Discrete {
    pub r1: f64,
    pub r2: f64,
    pub r3: f64,
    pub r4: f64,
    pub c1: f64,
    pub c2: f64,
}

/// In V/A. Id is injected into the summing node, so the mid-band output is -Id R4.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Nodes {
    /// node 6, the TIA output
    pub out: Complex,
    /// nodes 7 and 8
    pub v7: Complex,
    pub v8: Complex,
    /// the integrator output (node 9)
    pub v9: Complex,
    /// node 2, summing node
    pub v2: Complex,
}

impl Discrete {
    /// Thesis discrete design
    pub fn thesis() -> Discrete {
        Discrete { r1: 1e6, r2: 1e6, r3: 10e3, r4: 10e6, c1: 0.01e-6, c2: 0.01e-6 }
    }

    /// Ideal amplifiers, equation 10
    pub fn transfer(&self, f: f64) -> Complex {
        let s = Complex::s(f);
        let ratio = (s * self.c2 + 1.0 / self.r2) / (s * self.c1 + 1.0 / self.r1) * (1.0 / (self.r1 * self.c2)) * (self.r4 / self.r3);
        -(s / (s + ratio)) * self.r4
    }

    /// Equations 8, 11 and 12
    pub fn nodes(&self, f: f64) -> Nodes {
        let s = Complex::s(f);
        let out = self.transfer(f);
        let v8 = out * (1.0 / self.r1) / (s * self.c1 + 1.0 / self.r1);
        let v9 = v8 * (s * self.c2 + 1.0 / self.r2) / (s * self.c2);
        Nodes { out, v7: v8, v8, v9, v2: Complex::real(0.0) }
    }

    /// a1 for the TIA, a2 for the integrator. Equations 1 to 3 are used, with 6 and 7
    /// in place of 4 and 5.
    pub fn nodes_with_gain(&self, f: f64, a1: Complex, a2: Complex) -> Nodes {
        let s = Complex::s(f);
        let one = Complex::real(1.0);
        let low_pass = one / (s * (self.r1 * self.c1) + 1.0);
        let feedback = s * (self.r2 * self.c2) / (s * (self.r2 * self.c2) + 1.0);
        // v9 = a2 (v8 - v7), v8 = low_pass out, v7 = feedback v9
        let gain9 = a2 * low_pass / (one + a2 * feedback);
        // node 2: (v2 - out)/R4 + (v2 - v9)/R3 = Id with v2 = -out/a1
        let per_out = (one + one / a1) * (1.0 / self.r4) + (one / a1) * (1.0 / self.r3) + gain9 * (1.0 / self.r3);
        let out = -(one / per_out);
        let v9 = gain9 * out;
        Nodes { out, v7: feedback * v9, v8: low_pass * out, v9, v2: -(out / a1) }
    }

    /// Equation 17
    pub fn dc_v9_per_ampere(&self) -> f64 {
        -self.r3
    }

    /// Largest rejected DC current, V9/R3
    pub fn rejection_limit(&self, v9_limit: f64) -> f64 {
        v9_limit / self.r3
    }

    /// Found on the full transfer, so it holds for unequal R1, R2, C1 and C2 as well.
    pub fn corner_hz(&self) -> f64 {
        let target = self.r4 / 2f64.sqrt();
        let (mut low, mut high) = (1e-3f64, 1e9f64);
        for _ in 0..200 {
            let middle = (low * high).sqrt();
            if self.transfer(middle).abs() < target {
                low = middle;
            } else {
                high = middle;
            }
        }
        (low * high).sqrt()
    }
}

/// Equations 13 and 14, with R1 = R2 = r and C1 = C2 = c
pub fn matched_transfer(r4: f64, r3: f64, r: f64, c: f64, f: f64) -> Complex {
    let s = Complex::s(f);
    -(s / (s + r4 / (r3 * r * c))) * r4
}

/// Equation 15
pub fn corner_hz(r4: f64, r3: f64, r: f64, c: f64) -> f64 {
    r4 / (r3 * 2.0 * PI * r * c)
}

/// Equation 16
pub fn mid_band(r4: f64) -> f64 {
    -r4
}

/// Section 4.3, equation 18
pub fn switched_resistance(clock_hz: f64, c: f64) -> f64 {
    1.0 / (clock_hz * c)
}

/// C5 is switched and C6 integrates. The photocurrent flows out of `in`, the
/// opposite of the thesis's Id.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Block {
    pub r3: f64,
    pub r4: f64,
    pub c5: f64,
    pub c6: f64,
    pub clock_hz: f64,
    pub vrefi: f64,
    pub vcm: f64,
}

impl Block {
    /// T/C5 in place of R
    pub fn switched_resistance(&self) -> f64 {
        switched_resistance(self.clock_hz, self.c5)
    }

    pub fn corner_hz(&self) -> f64 {
        corner_hz(self.r4, self.r3, self.switched_resistance(), self.c6)
    }

    /// R4 from `out` into `in`
    pub fn standing_current(&self) -> f64 {
        (self.vcm - self.vrefi) / self.r4
    }

    /// R3 supplies what R4 does not
    pub fn v9(&self, photocurrent: f64) -> f64 {
        self.vrefi + self.r3 * (photocurrent - self.standing_current())
    }

    /// Largest rejected photocurrent
    pub fn rejection_limit(&self, v9_limit: f64) -> f64 {
        (v9_limit - self.vrefi) / self.r3 + self.standing_current()
    }
}

/// Thesis regression against ngspice
pub mod regression {
    use super::*;
    use crate::ngspice::{figure, Figures};

    /// Relative to the simulated value. A complex difference of 2 % bounds the
    /// magnitude to 2 % and the phase to 1.15 degrees.
    pub const TOLERANCE: f64 = 0.02;

    #[derive(Clone, Copy, Debug)]
    pub struct Case {
        pub name: &'static str,
        pub circuit: Discrete,
        /// None for ideal
        pub gain: Option<f64>,
    }

    /// 2900 is the thesis's LM6361 at low frequency.
    pub fn cases() -> [Case; 3] {
        let thesis = Discrete::thesis();
        [
            Case { name: "matched", circuit: thesis, gain: None },
            Case { name: "built", circuit: Discrete { r1: 0.99e6, r2: 1.01e6, ..thesis }, gain: None },
            Case { name: "finite", circuit: thesis, gain: Some(2900.0) },
        ]
    }

    #[derive(Clone, Debug)]
    pub struct Point {
        pub f: f64,
        pub equations: Complex,
        pub ngspice: Complex,
    }

    impl Point {
        pub fn error(&self) -> f64 {
            (self.equations - self.ngspice).abs() / self.ngspice.abs()
        }
    }

    impl Case {
        pub fn transfer(&self, f: f64) -> Complex {
            match self.gain {
                None => self.circuit.transfer(f),
                Some(gain) => self.circuit.nodes_with_gain(f, Complex::real(gain), Complex::real(gain)).out,
            }
        }

        pub fn compare(&self, figures: &Figures) -> Result<Vec<Point>, String> {
            let mut points = Vec::new();
            for k in 0..10 {
                let value = |what: &str| figure(figures, &format!("{}_{what}_{k}", self.name));
                let f = value("freq")?;
                let point = Point { f, equations: self.transfer(f), ngspice: Complex::new(value("re")?, value("im")?) };
                if !(point.error() <= TOLERANCE) {
                    return Err(format!(
                        "{} at {f} Hz: the equations give {:.4e} at {:.2} deg, ngspice {:.4e} at {:.2} deg ({:.2} % apart)",
                        self.name,
                        point.equations.abs(),
                        point.equations.degrees(),
                        point.ngspice.abs(),
                        point.ngspice.degrees(),
                        100.0 * point.error()
                    ));
                }
                points.push(point);
            }
            let v9 = figure(figures, &format!("{}_v9_per_a", self.name))?;
            within(&format!("{} V9/Id at DC", self.name), self.circuit.dc_v9_per_ampere(), v9)?;
            if self.gain.is_none() {
                let corner = figure(figures, &format!("{}_corner_hz", self.name))?;
                within(&format!("{} corner", self.name), self.circuit.corner_hz(), corner)?;
            }
            Ok(points)
        }
    }

    /// A swapped sign is 200 % apart.
    pub fn within(what: &str, equations: f64, ngspice: f64) -> Result<(), String> {
        let error = (equations - ngspice).abs() / ngspice.abs();
        if error <= TOLERANCE {
            Ok(())
        } else {
            Err(format!("{what}: the equations give {equations:.5e}, ngspice {ngspice:.5e} ({:.2} % apart)", 100.0 * error))
        }
    }
}

#[cfg(test)]
mod tests {
    use super::regression::{cases, within, Case};
    use super::*;
    use crate::ngspice::{self, Figures};
    use std::path::Path;
    use std::sync::OnceLock;

    /// Run once for all tests
    fn deck_figures() -> &'static Figures {
        static FIGURES: OnceLock<Figures> = OnceLock::new();
        FIGURES.get_or_init(|| {
            let root = Path::new(env!("CARGO_MANIFEST_DIR"));
            let deck = std::fs::read_to_string(root.join("tests/cases/thesis_discrete.sp")).unwrap();
            ngspice::run(&root.join("build/tests/thesis_discrete"), &deck).unwrap()
        })
    }

    #[test]
    fn thesis_regression_against_the_ideal_deck() {
        for case in cases() {
            let points = case.compare(deck_figures()).unwrap_or_else(|error| panic!("{error}"));
            let worst = points.iter().map(|point| point.error()).fold(0.0, f64::max);
            println!("{}: worst of ten points {:.3} %, corner {:.1} Hz", case.name, 100.0 * worst, case.circuit.corner_hz());
        }
    }

    #[test]
    fn corner_wrong_by_3_percent_fails_and_by_1_percent_passes() {
        let matched = cases()[0];
        for (scale, passes) in [(1.03, false), (1.0 / 1.03, false), (1.01, true)] {
            let circuit = Discrete { c1: matched.circuit.c1 * scale, c2: matched.circuit.c2 * scale, ..matched.circuit };
            let shifted = Case { circuit, ..matched };
            assert_eq!(shifted.compare(deck_figures()).is_ok(), passes, "C scaled by {scale}");
        }
    }

    #[test]
    fn swapped_sign_of_the_dc_limit_fails() {
        let v9 = deck_figures()["matched_v9_per_a"];
        assert!(within("V9/Id", Discrete::thesis().dc_v9_per_ampere(), v9).is_ok());
        assert!(within("V9/Id", -Discrete::thesis().dc_v9_per_ampere(), v9).is_err());
    }

    #[test]
    fn unparsed_or_missing_result_fails() {
        assert!(ngspice::parse("matched_re_0 = -3.9e2x\n").is_err());
        let mut figures = deck_figures().clone();
        figures.remove("built_im_7");
        assert!(cases()[1].compare(&figures).unwrap_err().contains("built_im_7"));
    }

    /// Block values at tt
    fn plan() -> Block {
        Block { r3: 40e3, r4: 1e6, c5: 35e-15, c6: 46e-12, clock_hz: 500e3, vrefi: 0.2, vcm: 0.6 }
    }

    #[test]
    fn thesis_corner_and_rejection_limit() {
        let thesis = Discrete::thesis();
        let corner = corner_hz(thesis.r4, thesis.r3, thesis.r1, thesis.c1);
        assert!((corner - 15_915.5).abs() < 0.1, "{corner}");
        let limit = thesis.rejection_limit(4.85);
        assert!((limit - 485e-6).abs() < 1e-12, "{limit}");
    }

    #[test]
    fn matched_forms_agree() {
        let thesis = Discrete::thesis();
        for f in [100.0, 15_915.5, 1e6] {
            let full = thesis.transfer(f);
            let matched = matched_transfer(thesis.r4, thesis.r3, thesis.r1, thesis.c1, f);
            assert!((full - matched).abs() < 1e-9 * full.abs(), "{f}");
        }
        // half power at the corner, -R4 far above it
        let at_corner = thesis.transfer(15_915.5).abs();
        assert!((at_corner / (thesis.r4 / 2f64.sqrt()) - 1.0).abs() < 1e-6);
        assert!((thesis.transfer(1e9).re / mid_band(thesis.r4) - 1.0).abs() < 1e-6);
    }

    #[test]
    fn dc_limit_of_v9_is_minus_id_r3() {
        let thesis = Discrete::thesis();
        let v9 = thesis.nodes(1e-6).v9;
        assert!((v9.re / thesis.dc_v9_per_ampere() - 1.0).abs() < 1e-6, "{v9:?}");
        assert_eq!(thesis.dc_v9_per_ampere(), -10e3);
    }

    #[test]
    fn finite_gain_tends_to_the_ideal_form() {
        let thesis = Discrete::thesis();
        let huge = Complex::real(1e12);
        for f in [100.0, 16e3, 1e6] {
            let ideal = thesis.nodes(f);
            let finite = thesis.nodes_with_gain(f, huge, huge);
            assert!((finite.out - ideal.out).abs() < 1e-6 * ideal.out.abs(), "{f}");
            assert!((finite.v9 - ideal.v9).abs() < 1e-6 * ideal.v9.abs(), "{f}");
        }
        // a gain of 2900 leaves the summing node at -out/2900
        let finite = thesis.nodes_with_gain(16e3, Complex::real(2900.0), Complex::real(2900.0));
        assert!((finite.v2 * 2900.0 + finite.out).abs() < 1e-9 * finite.out.abs());
    }

    #[test]
    fn block_corner_at_the_plan_values() {
        let block = plan();
        assert!((block.switched_resistance() - 57.142857e6).abs() < 1.0);
        let corner = block.corner_hz();
        assert!((corner - 1513.0).abs() < 1.0, "{corner}");
    }

    /// With the standing current of R4 the wrong way round, v9 would read 0.216 and
    /// 1.016 V.
    #[test]
    fn v9_at_no_light_and_at_20_ua() {
        let block = plan();
        assert!((block.standing_current() - 0.4e-6).abs() < 1e-15);
        assert!((block.v9(0.0) - 0.184).abs() < 1e-9, "{}", block.v9(0.0));
        assert!((block.v9(20e-6) - 0.984).abs() < 1e-9, "{}", block.v9(20e-6));
        assert!((block.rejection_limit(block.v9(20e-6)) - 20e-6).abs() < 1e-15);
    }
}
