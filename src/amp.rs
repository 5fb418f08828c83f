//! Miller amplifier from gm/ID tables

use crate::complex::Complex;
use crate::corner::{Corner, Passives};
use crate::sizing::AmpSizes;
use crate::gmid::{Given, LookupError, Point, Table};
use std::collections::BTreeMap;
use std::f64::consts::PI;

const BOLTZMANN: f64 = 1.380649e-23;
pub const SIGNAL_HZ: f64 = 16e3;
/// Node voltage settling, in V
const SETTLED: f64 = 1e-4;

/// Why no prediction
#[derive(Clone, Debug, PartialEq)]
pub enum Miss {
    /// outside the sweep, or unworkable
    Candidate(String),
    /// a table cannot answer inside its sweep, which no other size mends
    Table(String),
}

impl Miss {
    pub fn within(self, what: &str) -> Miss {
        match self {
            Miss::Candidate(message) => Miss::Candidate(format!("{what}: {message}")),
            Miss::Table(message) => Miss::Table(format!("{what}: {message}")),
        }
    }
}

impl std::fmt::Display for Miss {
    fn fmt(&self, formatter: &mut std::fmt::Formatter) -> std::fmt::Result {
        let (Miss::Candidate(message) | Miss::Table(message)) = self;
        formatter.write_str(message)
    }
}

impl From<LookupError> for Miss {
    fn from(error: LookupError) -> Miss {
        if error.is_outside() { Miss::Candidate(error.to_string()) } else { Miss::Table(error.to_string()) }
    }
}

/// Tables of one corner
#[derive(Clone, Copy)]
pub struct Devices<'a> {
    pub nfet: &'a Table,
    pub pfet: &'a Table,
}

/// Operating position and load
#[derive(Clone, Debug, PartialEq)]
pub enum Position {
    /// A1, values at tt
    Tia { load: f64, diode: f64, cf: f64, r4: f64, r3: f64, r3_units: u32 },
    /// A2 in the integrator
    Integrator { load: f64, r3: f64, r3_units: u32, c6: f64, cinn: f64, r4: f64, full: f64 },
}

impl Position {
    /// Drawn R3 at this corner
    pub fn r3(&self, at: &Conditions) -> f64 {
        let (Position::Tia { r3, r3_units, .. } | Position::Integrator { r3, r3_units, .. }) = self;
        at.passives.drawn(*r3, *r3_units, at.passives_tt)
    }
}

#[derive(Clone, Copy)]
pub struct Conditions<'a> {
    pub corner: &'a Corner,
    pub passives: &'a Passives,
    pub passives_tt: &'a Passives,
    pub devices: Devices<'a>,
    /// in A, corner factor applied
    pub bias: f64,
    pub vrefi: f64,
    pub vcm: f64,
    /// the output's DC level
    pub out: f64,
}

/// Whole device, not per finger
#[derive(Clone, Copy, Debug)]
pub struct Operating {
    pub point: Point,
    pub id: f64,
    pub vds: f64,
    /// total width in um
    pub width: f64,
}

impl Operating {
    pub fn gm(&self) -> f64 {
        self.point.gm_id * self.id
    }

    pub fn gds(&self) -> f64 {
        self.point.gds_id * self.id
    }

    pub fn gate(&self) -> f64 {
        self.point.cgg_w * self.width
    }

    pub fn drain(&self) -> f64 {
        (self.point.cgd_w + self.point.cdb_w) * self.width
    }

    pub fn cdg(&self) -> f64 {
        self.point.cdg_w * self.width
    }

    /// (thermal, flicker) in A^2/Hz
    pub fn noise(&self) -> (f64, f64) {
        (self.point.sid_thermal_16k * self.width, self.point.sid_flicker_16k * self.width)
    }
}

fn width(finger: &crate::sizing::Finger, fingers: u32) -> f64 {
    finger.w * fingers as f64
}

/// vds None for a diode
fn at_current(table: &Table, l: f64, width: f64, id: f64, vds: Option<f64>) -> Result<Operating, LookupError> {
    let density = id / width;
    let mut drain = vds.unwrap_or(0.6);
    let mut point = table.lookup(l, drain, Given::IdW(density))?;
    if vds.is_none() {
        for _ in 0..20 {
            if (point.vgs - drain).abs() < SETTLED {
                break;
            }
            drain = point.vgs;
            point = table.lookup(l, drain, Given::IdW(density))?;
        }
    }
    Ok(Operating { point, id, vds: drain, width })
}

fn at_voltage(table: &Table, l: f64, width: f64, vgs: f64, vds: f64) -> Result<Operating, LookupError> {
    let point = table.lookup(l, vds, Given::Vgs(vgs))?;
    Ok(Operating { point, id: point.id_w * width, vds, width })
}

#[derive(Clone, Debug)]
pub struct Bias {
    pub mb: Operating,
    pub mbn: Operating,
    pub mbp: Operating,
    pub mt: Operating,
    pub pair_inn: Operating,
    pub pair_inp: Operating,
    pub mirror_in: Operating,
    pub mirror_out: Operating,
    pub output: Operating,
    pub sink: Operating,
    pub tail: f64,
    pub n1: f64,
    pub n2: f64,
    pub pb: f64,
    /// out into its DC load
    pub load_current: f64,
}

fn named(what: &str, result: Result<Operating, LookupError>) -> Result<Operating, Miss> {
    result.map_err(|error| Miss::from(error).within(what))
}

pub fn bias(sizes: &AmpSizes, position: &Position, at: &Conditions) -> Result<Bias, Miss> {
    let (n, p) = (&at.devices.nfet, &at.devices.pfet);
    let vdd = at.corner.vdd;
    let load_current = match position {
        Position::Tia { .. } => 0.0,
        Position::Integrator { .. } => (at.out - at.vrefi) / position.r3(at),
    };

    // bias branch
    let mb = named("mb", at_current(n, sizes.bias_n.l, width(&sizes.bias_n, 1), at.bias, None))?;
    let mut pb = vdd - 1.0;
    let mut mbn = named("mbn", at_voltage(n, sizes.bias_n.l, width(&sizes.bias_n, 1), mb.point.vgs, pb))?;
    let mut mbp = named("mbp", at_current(p, sizes.bias_p.l, width(&sizes.bias_p, 1), mbn.id, None))?;
    for _ in 0..10 {
        let settled = (vdd - mbp.point.vgs - pb).abs() < SETTLED;
        pb = vdd - mbp.point.vgs;
        if settled {
            break;
        }
        mbn = named("mbn", at_voltage(n, sizes.bias_n.l, width(&sizes.bias_n, 1), mb.point.vgs, pb))?;
        mbp = named("mbp", at_current(p, sizes.bias_p.l, width(&sizes.bias_p, 1), mbn.id, None))?;
    }

    // output stage
    let sink = named("m7", at_voltage(n, sizes.bias_n.l, width(&sizes.bias_n, sizes.sink_fingers), mb.point.vgs, at.out))?;
    let output_current = sink.id + load_current;
    if !(output_current > 0.0) {
        return Err(Miss::Candidate(format!("m6: the load takes {:.3} uA where the sink gives {:.3} uA", -load_current * 1e6, sink.id * 1e6)));
    }
    let output = named("m6", at_current(p, sizes.output.l, width(&sizes.output, sizes.output.fingers), output_current, Some(vdd - at.out)))?;
    let n2 = vdd - output.point.vgs;

    // first stage
    let pair_width = width(&sizes.pair, 2 * sizes.pair.fingers);
    let mirror_width = width(&sizes.mirror, 2 * sizes.mirror.fingers);
    let mut tail = at.vrefi + 1.0;
    let mut result = None;
    for _ in 0..12 {
        let mt = named("mt", at_voltage(p, sizes.bias_p.l, width(&sizes.bias_p, sizes.tail_fingers), mbp.point.vgs, vdd - tail))?;
        let half = mt.id / 2.0;
        let mirror_in = named("m3", at_current(n, sizes.mirror.l, mirror_width, half, None))?;
        let n1 = mirror_in.point.vgs;
        let mirror_out = named("m4", at_voltage(n, sizes.mirror.l, mirror_width, n1, n2))?;
        let pair_inn = named("m1", at_current(p, sizes.pair.l, pair_width, half, Some(tail - n1)))?;
        let pair_inp = named("m2", at_current(p, sizes.pair.l, pair_width, half, Some(tail - n2)))?;
        let settled = (at.vrefi + pair_inn.point.vgs - tail).abs() < SETTLED;
        tail = at.vrefi + pair_inn.point.vgs;
        // m4 carries the pair's current; its own density at n2 only sets its gds
        let mirror_out = Operating { id: half, ..mirror_out };
        result = Some((mt, mirror_in, mirror_out, pair_inn, pair_inp, n1));
        if settled {
            break;
        }
    }
    let (mt, mirror_in, mirror_out, pair_inn, pair_inp, n1) = result.unwrap();
    Ok(Bias { mb, mbn, mbp, mt, pair_inn, pair_inp, mirror_in, mirror_out, output, sink, tail, n1, n2, pb, load_current })
}

/// In S, F and Ohm
#[derive(Clone, Debug)]
pub struct Model {
    pub gm1: f64,
    pub gm3: f64,
    pub gm4: f64,
    pub gm6: f64,
    pub g1: f64,
    pub g2: f64,
    pub cc: f64,
    pub rz: f64,
    /// m6 gate-drain, n2 to out
    pub cgd6: f64,
    pub c1: f64,
    pub c2: f64,
    pub cm: f64,
    pub cdg_pair: f64,
    pub cdg_mirror: f64,
    pub pair_gate: f64,
}

impl Model {
    /// placed adds the block's load
    pub fn new(bias: &Bias, sizes: &AmpSizes, position: &Position, at: &Conditions, placed: bool) -> Model {
        let (load, conductance, network) = match position {
            // placed, out carries R4 and R3 in series to v9 and Cf in series with the diode
            Position::Tia { load, diode, cf, r4, .. } if placed => (*load, 1.0 / (r4 + position.r3(at)), cf * diode / (cf + diode)),
            Position::Tia { load, .. } => (*load, 0.0, 0.0),
            Position::Integrator { load, c6, cinn, .. } => (*load, 1.0 / position.r3(at), c6 * (cinn + bias.pair_inn.gate()) / (c6 + cinn + bias.pair_inn.gate())),
        };
        Model {
            gm1: bias.pair_inp.gm(),
            gm3: bias.mirror_in.gm(),
            gm4: bias.mirror_out.gm(),
            gm6: bias.output.gm(),
            g1: bias.pair_inp.gds() + bias.mirror_out.gds(),
            g2: bias.output.gds() + bias.sink.gds() + conductance,
            cc: at.passives.mim(sizes.cc_side, sizes.cc_side),
            rz: at.passives.xhigh(sizes.rz_length),
            cgd6: bias.output.point.cgd_w * bias.output.width,
            c1: bias.output.gate() - bias.output.point.cgd_w * bias.output.width + bias.pair_inp.drain() + bias.mirror_out.drain(),
            c2: load + network + bias.output.drain() + bias.sink.drain(),
            // the diode's own drain charge follows its gate and comes off the node
            cm: bias.mirror_in.gate() - bias.mirror_in.cdg() + bias.mirror_out.gate() + bias.mirror_in.drain() + bias.pair_inn.drain(),
            cdg_pair: bias.pair_inp.cdg(),
            cdg_mirror: bias.mirror_out.cdg(),
            pair_gate: bias.pair_inn.gate(),
        }
    }

    pub fn dc_gain(&self) -> f64 {
        self.gm1 / self.g1 * self.gm6 / self.g2
    }

    /// The first stage drives n2 through the mirror's pole-zero pair and the lag of
    /// the pair's and mirror's drain transcapacitance.
    pub fn gain(&self, f: f64) -> Complex {
        let s = Complex::new(0.0, 2.0 * PI * f);
        let one = Complex::real(1.0);
        let mirror = self.gm3 / (2.0 * PI * self.cm);
        let pair_lag = one - s * (self.cdg_pair / self.gm1);
        let mirror_lag = one - s * (self.cdg_mirror / self.gm4);
        let halves = (pair_lag + pair_lag * mirror_lag / (one + s * (1.0 / (2.0 * PI * mirror)))) * 0.5;
        let drive = halves * self.gm1;

        // rows n2, Rz-Cc node, out
        let gz = 1.0 / self.rz;
        let (scc, sgd) = (s * self.cc, s * self.cgd6);
        let matrix = [
            [s * self.c1 + (self.g1 + gz) + sgd, Complex::real(-gz), -sgd],
            [Complex::real(-gz), scc + gz, -scc],
            [Complex::real(self.gm6) - sgd, -scc, s * self.c2 + self.g2 + scc + sgd],
        ];
        let out = solve(matrix, [drive, Complex::real(0.0), Complex::real(0.0)])[2];
        // both stages invert, so the gain as the bench reads it is -out
        -out
    }
}

/// Elimination with partial pivoting
fn solve(mut matrix: [[Complex; 3]; 3], mut right: [Complex; 3]) -> [Complex; 3] {
    for column in 0..3 {
        let pivot = (column..3).max_by(|a, b| matrix[*a][column].abs().total_cmp(&matrix[*b][column].abs())).unwrap();
        matrix.swap(column, pivot);
        right.swap(column, pivot);
        for row in column + 1..3 {
            let factor = matrix[row][column] / matrix[column][column];
            for k in column..3 {
                matrix[row][k] = matrix[row][k] - factor * matrix[column][k];
            }
            right[row] = right[row] - factor * right[column];
        }
    }
    let mut x = [Complex::real(0.0); 3];
    for row in (0..3).rev() {
        let mut sum = right[row];
        for k in row + 1..3 {
            sum = sum - matrix[row][k] * x[k];
        }
        x[row] = sum / matrix[row][row];
    }
    x
}

/// Bisected on a log scale
pub fn unity(function: impl Fn(f64) -> Complex, low: f64, high: f64) -> Result<f64, String> {
    if !(function(low).abs() > 1.0 && function(high).abs() < 1.0) {
        return Err(format!("no unity crossing between {low:.3e} and {high:.3e} Hz"));
    }
    let (mut low, mut high) = (low, high);
    for _ in 0..48 {
        let middle = (low * high).sqrt();
        if function(middle).abs() > 1.0 {
            low = middle;
        } else {
            high = middle;
        }
    }
    Ok((low * high).sqrt())
}

/// Predictions by name
pub type Predictions = BTreeMap<String, f64>;

/// In A/rtHz
fn input_current_noise(voltage: f64, admittance: Complex, r3: f64, r4: f64, at: &Conditions) -> f64 {
    let kt4 = 4.0 * BOLTZMANN * at.corner.kelvin();
    (kt4 / r3 + kt4 / r4 + voltage * admittance.abs().powi(2)).sqrt()
}

/// In V^2/Hz at 16 kHz. The pair's VSD is taken from n1, since n2 is not known
/// until the output stage is chosen.
pub fn first_stage_noise(sizes: &AmpSizes, at: &Conditions) -> Result<f64, Miss> {
    let (n, p) = (&at.devices.nfet, &at.devices.pfet);
    let half = at.bias * sizes.tail_fingers as f64 / 2.0;
    let mirror_width = width(&sizes.mirror, 2 * sizes.mirror.fingers);
    let pair_width = width(&sizes.pair, 2 * sizes.pair.fingers);
    let mirror = named("m3", at_current(n, sizes.mirror.l, mirror_width, half, None))?;
    let mut tail = at.vrefi + 1.0;
    let mut pair = named("m1", at_current(p, sizes.pair.l, pair_width, half, Some(tail - mirror.point.vgs)))?;
    for _ in 0..4 {
        tail = at.vrefi + pair.point.vgs;
        pair = named("m1", at_current(p, sizes.pair.l, pair_width, half, Some(tail - mirror.point.vgs)))?;
    }
    let (pair_thermal, pair_flicker) = pair.noise();
    let (mirror_thermal, mirror_flicker) = mirror.noise();
    let gm1 = pair.gm();
    Ok(2.0 * (pair_thermal + pair_flicker + mirror_thermal + mirror_flicker) / (gm1 * gm1))
}

/// voltage in V^2/Hz
pub fn tia_current_noise(voltage: f64, position: &Position, at: &Conditions) -> Option<f64> {
    let Position::Tia { diode, cf, r4, .. } = position else { return None };
    let r3 = position.r3(at);
    let (feedback, input) = tia_admittances(SIGNAL_HZ, *cf, *r4, *diode, r3);
    Some(input_current_noise(voltage, feedback + input, r3, *r4, at))
}

/// Feedback and ground admittances
pub fn tia_admittances(f: f64, cf: f64, r4: f64, cin: f64, r3: f64) -> (Complex, Complex) {
    let s = Complex::new(0.0, 2.0 * PI * f);
    (s * cf + 1.0 / r4, s * cin + 1.0 / r3)
}

/// Broken at A1's output
pub fn tia_loop_gain(amplifier: Complex, (feedback, input): (Complex, Complex)) -> Complex {
    amplifier * feedback / (feedback + input)
}

/// With `out` at at.out
pub fn predict_at(sizes: &AmpSizes, position: &Position, at: &Conditions) -> Result<Predictions, Miss> {
    let bias = bias(sizes, position, at)?;
    let model = Model::new(&bias, sizes, position, at, false);
    let placed = Model::new(&bias, sizes, position, at, true);
    let mut out = Predictions::new();
    let gain = |f: f64| model.gain(f);

    out.insert("gain_db".into(), 20.0 * model.dc_gain().log10());
    let ugbw = unity(gain, 1.0, 1e10).map_err(Miss::Candidate)?;
    out.insert("ugbw_mhz".into(), ugbw / 1e6);
    out.insert("phase_margin_deg".into(), 180.0 + model.gain(ugbw).degrees());
    out.insert("gbw_16k_mhz".into(), model.gain(SIGNAL_HZ).abs() * SIGNAL_HZ / 1e6);

    // input noise, first stage only
    let devices = [&bias.pair_inn, &bias.pair_inp, &bias.mirror_in, &bias.mirror_out];
    let (thermal, flicker) = devices.iter().map(|device| device.noise()).fold((0.0, 0.0), |sum, (t, f)| (sum.0 + t, sum.1 + f));
    let noise = (thermal + flicker) / (model.gm1 * model.gm1);
    out.insert("noise_nv".into(), noise.sqrt() * 1e9);
    out.insert("noise_thermal_nv".into(), (thermal / (model.gm1 * model.gm1)).sqrt() * 1e9);
    out.insert("noise_flicker_nv".into(), (flicker / (model.gm1 * model.gm1)).sqrt() * 1e9);

    let supply = at.bias + bias.mbn.id + bias.mt.id + bias.output.id;
    out.insert("supply_ua".into(), supply * 1e6);
    out.insert("swing_low_v".into(), bias.sink.point.vdsat);
    out.insert("swing_high_v".into(), at.corner.vdd - bias.output.point.vdsat);
    out.insert("sink_headroom_mv".into(), (at.out - bias.sink.point.vdsat) * 1e3);

    match position {
        Position::Tia { diode, cf, r4, .. } => {
            out.insert("loaded_gain_db".into(), 20.0 * placed.dc_gain().log10());
            let r3 = position.r3(at);
            let admittances = |f: f64| tia_admittances(f, *cf, *r4, diode + placed.pair_gate, r3);
            let loop_gain = |f: f64| tia_loop_gain(placed.gain(f), admittances(f));
            let crossover = unity(loop_gain, 1.0, 1e10).map_err(Miss::Candidate)?;
            out.insert("crossover_khz".into(), crossover / 1e3);
            out.insert("loop_phase_margin_deg".into(), 180.0 + loop_gain(crossover).degrees());
            let (feedback, input) = admittances(SIGNAL_HZ);
            let z = (feedback + (feedback + input) / placed.gain(SIGNAL_HZ)).inverse();
            out.insert("z_mohm".into(), z.abs() / 1e6);
            out.insert("input_noise_pa".into(), input_current_noise(noise, feedback + input, r3, *r4, at) * 1e12);
        }
        Position::Integrator { c6, cinn, .. } => {
            // feedback factor C6/(C6 + Cinn)
            let factor = c6 / (c6 + cinn + model.pair_gate);
            let loop_gain = |f: f64| model.gain(f) * factor;
            let crossover = unity(loop_gain, 1.0, 1e10).map_err(Miss::Candidate)?;
            out.insert("ugbw_mhz".into(), crossover / 1e6);
            out.insert("phase_margin_deg".into(), 180.0 + loop_gain(crossover).degrees());
        }
    }
    Ok(out)
}

/// Worse when greater
const WORSE_IS_GREATER: [&str; 4] = ["noise_nv", "noise_thermal_nv", "noise_flicker_nv", "swing_low_v"];

pub fn worse(first: &Predictions, second: &Predictions) -> Predictions {
    first
        .iter()
        .filter_map(|(name, a)| {
            let b = second.get(name)?;
            let value = if WORSE_IS_GREATER.contains(&name.as_str()) { a.max(*b) } else { a.min(*b) };
            Some((name.clone(), value))
        })
        .collect()
}

/// A1 at vcm, A2 at v9
pub fn predict(sizes: &AmpSizes, position: &Position, at: &Conditions) -> Result<Predictions, Miss> {
    match position {
        Position::Tia { .. } => predict_at(sizes, position, &Conditions { out: at.vcm, ..*at }),
        Position::Integrator { r4, full, .. } => {
            let r3 = position.r3(at);
            let v9 = |photocurrent: f64| at.vrefi + r3 * (photocurrent - (at.vcm - at.vrefi) / r4);
            let rest = predict_at(sizes, position, &Conditions { out: v9(0.0), ..*at }).map_err(|miss| miss.within("at no light"))?;
            let loaded = predict_at(sizes, position, &Conditions { out: v9(*full), ..*at }).map_err(|miss| miss.within("at full light"))?;
            let mut out = worse(&rest, &loaded);
            out.insert("supply_ua".into(), rest["supply_ua"]);
            out.insert("v9_rest_v".into(), v9(0.0));
            out.insert("v9_full_v".into(), v9(*full));
            out.insert("source_ua".into(), source_current(sizes, at, at.corner.vdd - 0.15)? * 1e6);
            out.insert("sink_headroom_mv".into(), sink_headroom(sizes, at, 0.14)? * 1e3);
            Ok(out)
        }
    }
}

/// In V
pub fn sink_headroom(sizes: &AmpSizes, at: &Conditions, v9: f64) -> Result<f64, Miss> {
    let n = &at.devices.nfet;
    let mb = named("mb", at_current(n, sizes.bias_n.l, width(&sizes.bias_n, 1), at.bias, None))?;
    let sink = named("m7", at_voltage(n, sizes.bias_n.l, width(&sizes.bias_n, sizes.sink_fingers), mb.point.vgs, v9))?;
    Ok(v9 - sink.point.vdsat)
}

/// m6 fully on, in A
pub fn source_current(sizes: &AmpSizes, at: &Conditions, v9: f64) -> Result<f64, Miss> {
    let (n, p) = (&at.devices.nfet, &at.devices.pfet);
    let vdd = at.corner.vdd;
    let mb = named("mb", at_current(n, sizes.bias_n.l, width(&sizes.bias_n, 1), at.bias, None))?;
    let sink = named("m7", at_voltage(n, sizes.bias_n.l, width(&sizes.bias_n, sizes.sink_fingers), mb.point.vgs, v9))?;
    // The tables stop at 1.8 V of gate drive, so at fast_hot the current is read
    // there and comes out low, which errs on the safe side.
    let gate_drive = vdd.min(p.gates[p.gates.len() - 1]);
    let output = named("m6", at_voltage(p, sizes.output.l, width(&sizes.output, sizes.output.fingers), gate_drive, vdd - v9))?;
    Ok(output.id - sink.id)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::corner::Corner;
    use crate::gmid::Table;
    use std::path::Path;

    fn root() -> &'static Path {
        Path::new(env!("CARGO_MANIFEST_DIR"))
    }

    struct Corners {
        corners: Vec<Corner>,
        tables: Vec<(Table, Table)>,
        passives: Vec<Passives>,
    }

    fn corners() -> Corners {
        let corners = crate::corner::read(&root().join("signoff/ambient_tia.limits.toml")).unwrap();
        let tables = crate::gmid::project_tables();
        let folder = root().join("gmid/tables");
        let pairs = corners
            .iter()
            .map(|corner| (tables.get("nfet_01v8", &corner.process, corner.temp).unwrap(), tables.get("pfet_01v8", &corner.process, corner.temp).unwrap()))
            .collect();
        let passives = corners.iter().map(|corner| Passives::read(&folder, corner).unwrap()).collect();
        Corners { corners, tables: pairs, passives }
    }

    impl Corners {
        fn at(&self, index: usize) -> Conditions<'_> {
            let corner = &self.corners[index];
            let factor = [1.0, 0.58, 1.63][index];
            Conditions {
                corner,
                passives: &self.passives[index],
                passives_tt: &self.passives[0],
                devices: Devices { nfet: &self.tables[index].0, pfet: &self.tables[index].1 },
                bias: 1e-6 * factor,
                vrefi: corner.ptat(0.2),
                vcm: corner.ptat(0.6),
                out: corner.ptat(0.6),
            }
        }
    }

    fn first_cut() -> crate::sizing::Sizing {
        crate::sizing::read(&root().join("tests/cases/sizing_first_cut.json")).unwrap()
    }

    const TIA: Position = Position::Tia { load: 10e-12, diode: 25e-12, cf: 2.5e-12, r4: 1e6, r3: 40e3, r3_units: 4 };
    const SERVO: Position = Position::Integrator { load: 2.2e-12, r3: 40e3, r3_units: 4, c6: 46e-12, cinn: 0.1e-12, r4: 1e6, full: 20e-6 };

    /// Supply is the bias current times the mirror ratios, within the few per cent
    /// that channel-length modulation adds.
    #[test]
    fn first_cut_tia_amp_predicts_at_every_corner() {
        let data = corners();
        let sizes = first_cut().tia_amp.sizes;
        for index in 0..3 {
            let at = data.at(index);
            let out = predict(&sizes, &TIA, &at).unwrap_or_else(|error| panic!("{}: {error}", at.corner.name));
            assert!(out.values().all(|value| value.is_finite()), "{}: {out:?}", at.corner.name);
            let hand = at.bias * 1e6 * (2 + sizes.tail_fingers + sizes.sink_fingers) as f64;
            assert!((out["supply_ua"] / hand - 1.0).abs() < 0.1, "{}: supply {} uA against {hand} uA", at.corner.name, out["supply_ua"]);
        }
    }

    /// The first cut's A2 left its pair about 40 mV across at fast_hot with no light,
    /// below the tables' lowest VDS, which is why it was sized again.
    #[test]
    fn first_cut_servo_amp_leaves_the_tables_at_fast_hot() {
        let data = corners();
        let sizes = first_cut().servo_amp.sizes;
        for index in 0..2 {
            assert!(predict(&sizes, &SERVO, &data.at(index)).is_ok(), "{}", data.corners[index].name);
        }
        let error = predict(&sizes, &SERVO, &data.at(2)).unwrap_err();
        assert!(matches!(error, Miss::Candidate(_)), "{error:?}");
        let error = error.to_string();
        assert!(error.contains("at no light: m2") && error.contains("VDS = 0.04") && error.contains("outside the swept 0.1 to 1.9 V"), "{error}");
    }

    /// At tt and fast_hot the output device is read at the tables' top gate drive,
    /// 1.8 V, which at fast_hot is below vdd.
    #[test]
    fn source_current_is_read_at_the_top_gate_drive() {
        let data = corners();
        let sizes = first_cut().servo_amp.sizes;
        for index in [0, 2] {
            let at = data.at(index);
            let p = at.devices.pfet;
            assert_eq!(p.gates[p.gates.len() - 1], 1.8);
            let v9 = at.corner.vdd - 0.15;
            let output = at_voltage(p, sizes.output.l, width(&sizes.output, sizes.output.fingers), 1.8, at.corner.vdd - v9).unwrap();
            let mb = at_current(at.devices.nfet, sizes.bias_n.l, width(&sizes.bias_n, 1), at.bias, None).unwrap();
            let sink = at_voltage(at.devices.nfet, sizes.bias_n.l, width(&sizes.bias_n, sizes.sink_fingers), mb.point.vgs, v9).unwrap();
            let source = source_current(&sizes, &at, v9).unwrap();
            assert!((source / (output.id - sink.id) - 1.0).abs() < 1e-9, "{}: {source} against {}", at.corner.name, output.id - sink.id);
        }
    }

    #[test]
    fn lookups_outside_the_sweep_pass_a_candidate_over_and_others_stop() {
        assert_eq!(Miss::from(LookupError::Outside("VDS = 0.04 V is outside".into())).within("m2"), Miss::Candidate("m2: VDS = 0.04 V is outside".into()));
        assert_eq!(Miss::from(LookupError::Broken("id_w = 0 A/um is not positive".into())).within("m2"), Miss::Table("m2: id_w = 0 A/um is not positive".into()));
    }

    /// R3 and R4 alone at 300.15 K: the square root of 4kT(1/40k + 1/1M).
    #[test]
    fn input_noise_of_the_resistors_alone() {
        let data = corners();
        let at = data.at(0);
        assert_eq!(at.corner.kelvin(), 300.15);
        let noise = input_current_noise(0.0, Complex::real(1.0), 40e3, 1e6, &at);
        assert!((noise * 1e12 / 0.6563 - 1.0).abs() < 1e-3, "{} pA/rtHz", noise * 1e12);
    }

    /// A flat gain a0 with R4 in feedback and only Cin to ground crosses over at
    /// 1/(2 pi R4 Cin) times sqrt(a0^2 - 1), with a margin of 180 degrees less the
    /// pole's lag there.
    #[test]
    fn tia_loop_of_a_flat_amplifier_in_closed_form() {
        let (a0, r4, cin) = (30.0, 1e6, 27.5e-12);
        let pole = 1.0 / (2.0 * PI * r4 * cin);
        let loop_gain = |f: f64| tia_loop_gain(Complex::real(a0), tia_admittances(f, 0.0, r4, cin, 1e30));
        let crossover = unity(loop_gain, 1.0, 1e10).unwrap();
        let hand = pole * (a0 * a0 - 1.0).sqrt();
        assert!((crossover / hand - 1.0).abs() < 1e-6, "{crossover} Hz against {hand} Hz");
        let margin = 180.0 + loop_gain(crossover).degrees();
        let lag = (hand / pole).atan().to_degrees();
        assert!((margin - (180.0 - lag)).abs() < 1e-4, "{margin} against {}", 180.0 - lag);
    }
}
