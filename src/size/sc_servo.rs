//! sc_servo: C5, C6, switches and clock generator

mod clock;
mod switches;

use crate::amp::Miss;
use crate::design::{Design, ScServo};
use crate::device::{Device, Kind};
use crate::gmid::{Given, Table};
use crate::layout::place::Region;
use crate::layout::wiring::{self, Parasitics};
use super::corners::{CornerData, Environment};
use super::search;
use crate::sizing::{Finger, Predictions, Resistor, ScServoSizes, SizedAmp, SizedScServo, Sizing};
use clock::{Drive, Stage, Wave};
use std::cell::RefCell;
use std::collections::{BTreeMap, HashMap};
use std::f64::consts::PI;
use std::path::Path;
use std::rc::Rc;
pub use switches::Switches;

/// Triode probe of a switch, in V
const SWITCH_VDS: f64 = 0.1;

/// Area and perimeter terms, in farads
pub fn mim(data: &CornerData, side: f64) -> f64 {
    data.passives.mim(side, side)
}

/// Unit side for c at tt, on the grid
pub fn mim_side(data: &CornerData, c: f64) -> f64 {
    let (area, edge) = (data.passives.mim_ff_per_um2 * 1e-15, data.passives.mim_ff_per_um * 1e-15);
    // area s^2 + 4 edge s = c
    let side = (-4.0 * edge + (16.0 * edge * edge + 4.0 * area * c).sqrt()) / (2.0 * area);
    crate::sizing::snap(side)
}

/// Switch conductance at small VDS, in S
pub fn conductance(switches: &Switches, device: &str, finger: &Finger, vsb: f64, vgs: f64) -> Result<f64, Miss> {
    let g = switches.conductance(device, finger.w, vsb, vgs).map_err(Miss::Candidate)?;
    Ok(g * finger.fingers as f64)
}

/// Channel charge magnitude, in coulombs
pub fn channel_charge(table: &Table, finger: &Finger, vgs: f64) -> Result<f64, Miss> {
    let point = table.lookup(finger.l, SWITCH_VDS, Given::Vgs(vgs))?;
    let width = finger.w * finger.fingers as f64;
    Ok(point.cgg_w * width * (vgs - point.vth).max(0.0))
}

/// Sizing around the candidate
pub struct Parts<'a> {
    pub design: String,
    pub r3: Resistor,
    pub tia_amp: &'a SizedAmp,
    pub servo_amp: &'a SizedAmp,
}

/// One candidate as drawn
pub struct Drawn {
    pub devices: Vec<Device>,
    pub wiring: Parasitics,
    pub regions: Vec<Region>,
}

impl Drawn {
    /// An undrawable candidate is a miss.
    pub fn new(sizes: &ScServoSizes, parts: &Parts) -> Result<Drawn, Miss> {
        let sizing = Sizing {
            design: parts.design.clone(),
            r3: parts.r3,
            tia_amp: parts.tia_amp.clone(),
            servo_amp: parts.servo_amp.clone(),
            sc_servo: SizedScServo { sizes: sizes.clone(), predictions: Predictions::new() },
        };
        crate::layout::sc_servo::drawable(&sizing).map_err(|error| Miss::Candidate(format!("cannot be drawn: {error}")))?;
        let layout = crate::layout::sc_servo::draw(&sizing);
        Ok(Drawn { devices: crate::cells::sc_servo::devices(&sizing), wiring: wiring::estimate(&layout.wiring), regions: layout.wiring.regions })
    }
}

/// Switch tables and device currents
pub struct Model {
    pub switches: Vec<Switches>,
    drives: RefCell<HashMap<(usize, bool, i64, i64), Rc<Drive>>>,
}

impl Model {
    pub fn load(tables: &Path, environment: &Environment) -> Result<Model, String> {
        let switches = environment.corners.iter().map(|data| Switches::load(tables, &data.corner.name)).collect::<Result<_, _>>()?;
        Ok(Model { switches, drives: RefCell::new(HashMap::new()) })
    }

    fn drive(&self, data: &CornerData, index: usize, kind: Kind, l: f64, w: f64) -> Result<Rc<Drive>, Miss> {
        let key = (index, kind == Kind::Nfet, (l * 1e3).round() as i64, (w * 1e3).round() as i64);
        if let Some(drive) = self.drives.borrow().get(&key) {
            return Ok(drive.clone());
        }
        let table = if kind == Kind::Nfet { &data.nfet } else { &data.pfet };
        let drive = Rc::new(Drive::new(table, l, w).map_err(|miss| miss.within(&format!("{} L = {l} um, W = {w} um", table.device)))?);
        self.drives.borrow_mut().insert(key, drive.clone());
        Ok(drive)
    }
}

fn table<'a>(data: &'a CornerData, kind: Kind) -> &'a Table {
    if kind == Kind::Nfet { &data.nfet } else { &data.pfet }
}

fn width(device: &Device) -> f64 {
    device.w * device.fingers as f64
}

/// Net capacitance, with the part to each of `apart` kept apart
fn node(net: &str, apart: &[&str], drawn: &Drawn, data: &CornerData, switches: &Switches) -> Result<(f64, Vec<f64>), Miss> {
    let half = data.corner.vdd / 2.0;
    let mut still = drawn.wiring.total(net);
    let mut parts: Vec<f64> = apart.iter().map(|other| drawn.wiring.between(net, other)).collect();
    still -= parts.iter().sum::<f64>();
    for device in drawn.devices.iter().filter(|device| device.kind.is_transistor()) {
        let terminals = [device.drain(), device.source()].iter().filter(|terminal| **terminal == net).count();
        if terminals == 0 && device.gate() != net {
            continue;
        }
        let point = table(data, device.kind).lookup(device.l, half, Given::Vgs(half)).map_err(|miss| Miss::from(miss).within(&format!("{} on {net}", device.name)))?;
        if device.gate() == net {
            still += point.cgg_w * width(device);
        }
        // the gate-edge junction is in the table's cdb
        let overlap = terminals as f64 * point.cgd_w * width(device);
        still += terminals as f64 * point.cdb_w * width(device);
        match apart.iter().position(|other| *other == device.gate()) {
            Some(index) => parts[index] += overlap,
            None => still += overlap,
        }
    }
    for region in drawn.regions.iter().filter(|region| region.net == net) {
        let device = if region.kind == Kind::Nfet { "nfet_01v8" } else { "pfet_01v8" };
        let (area, side) = switches.junction(device, half).map_err(Miss::Table)?;
        let (w, l) = (crate::geom::um(region.rect.height()), crate::geom::um(region.rect.width()));
        still += area * w * l + side * (2.0 * (w + l) - region.gate_edges as f64 * w);
    }
    Ok((still, parts))
}

/// Series nfets below net
fn series<'a>(devices: &'a [Device], net: &str) -> Result<Vec<&'a Device>, Miss> {
    let mut chain: Vec<&Device> = Vec::new();
    let mut node = net.to_string();
    while node != "vss" {
        let next: Vec<&Device> = devices.iter().filter(|device| device.kind == Kind::Nfet && !chain.contains(device) && (device.drain() == node || device.source() == node)).collect();
        let [device] = next[..] else {
            return Err(Miss::Table(format!("{} nfets meet {node} below {net}, where the pull-down of a gate needs one", next.len())));
        };
        node = if device.drain() == node { device.source() } else { device.drain() }.to_string();
        chain.push(device);
    }
    Ok(chain)
}

/// One stage before its drives
struct StageParts {
    output: String,
    down: Rc<Drive>,
    stack: Option<Rc<Drive>>,
    up: Rc<Drive>,
    load: f64,
    coupling: f64,
    inner: f64,
}

/// The gate from input to output, its nfet stack merged into one device of the summed
/// length. The other inputs of a NAND are taken as high, which holds on the clock paths.
fn stage(output: &str, input: &str, drawn: &Drawn, data: &CornerData, index: usize, model: &Model) -> Result<StageParts, Miss> {
    let switches = &model.switches[index];
    let chain = series(&drawn.devices, output)?;
    let on = chain.iter().position(|device| device.gate() == input).ok_or_else(|| Miss::Table(format!("no nfet on {input} pulls {output} down")))?;
    let rest: Vec<&&Device> = chain.iter().enumerate().filter(|(position, _)| *position != on).map(|(_, device)| device).collect();
    let up = drawn
        .devices
        .iter()
        .find(|device| device.kind == Kind::Pfet && device.gate() == input && (device.drain() == output || device.source() == output))
        .ok_or_else(|| Miss::Table(format!("no pfet on {input} pulls {output} up")))?;
    let down = model.drive(data, index, Kind::Nfet, chain[on].l, width(chain[on]))?;
    let stack = match rest.first() {
        None => None,
        Some(first) => {
            if rest.iter().any(|device| width(device) != width(first)) {
                return Err(Miss::Table(format!("the nfets below {output} differ in width")));
            }
            Some(model.drive(data, index, Kind::Nfet, rest.iter().map(|device| device.l).sum(), width(first))?)
        }
    };
    let inner = match rest.first() {
        None => 0.0,
        Some(_) => {
            let top = chain[0];
            let below = if top.drain() == output { top.source() } else { top.drain() };
            node(below, &[], drawn, data, switches)?.0
        }
    };
    let (load, coupling) = node(output, &[input], drawn, data, switches)?;
    Ok(StageParts { output: output.into(), down, stack, up: model.drive(data, index, Kind::Pfet, up.l, width(up))?, load, coupling: coupling[0], inner })
}

/// Mid-swing times along a path
fn path(nets: &[&str], rising: bool, drawn: &Drawn, data: &CornerData, index: usize, model: &Model) -> Result<BTreeMap<String, f64>, Miss> {
    let vdd = data.corner.vdd;
    let parts: Vec<StageParts> = nets.windows(2).map(|pair| stage(pair[1], pair[0], drawn, data, index, model)).collect::<Result<_, _>>()?;
    let stages: Vec<Stage> = parts
        .iter()
        .map(|part| Stage { output: part.output.clone(), pull_down: &part.down, stack: part.stack.as_deref(), pull_up: &part.up, load: part.load, coupling: part.coupling, inner: part.inner })
        .collect();
    let first = if rising { Wave::edge(0.0, vdd, 1e-12) } else { Wave::edge(vdd, 0.0, 1e-12) };
    let waves = clock::run(&stages, &first, vdd)?;
    let mut times = BTreeMap::new();
    for (net, wave) in nets[1..].iter().zip(&waves) {
        let time = wave.crossing(vdd / 2.0).ok_or_else(|| Miss::Candidate(format!("{net} never crosses half the supply")))?;
        times.insert(net.to_string(), time);
    }
    Ok(times)
}

/// Clock falling: phase 1 ends, then phase 2 starts
pub const PHASE_2: [&str; 8] = ["clk", "n1", "p1e", "q1", "p1", "x1", "n2", "p2e"];
/// Clock rising: phase 2 ends, then phase 1 starts
pub const PHASE_1: [&str; 9] = ["clk", "clkb", "n2", "p2e", "q2", "p2", "x2", "n1", "p1e"];

/// Least non-overlap and early lead, in s
fn edges(drawn: &Drawn, data: &CornerData, index: usize, model: &Model) -> Result<(f64, f64), Miss> {
    let falling = path(&PHASE_2, false, drawn, data, index, model)?;
    let rising = path(&PHASE_1, true, drawn, data, index, model)?;
    let gap = (falling["p2e"] - falling["p1"]).min(rising["p1e"] - rising["p2"]);
    let lead = (falling["p1"] - falling["p1e"]).min(rising["p2"] - rising["p2e"]);
    Ok((gap, lead))
}

/// C5's charging as the static bench reads it. The wiring from out and vrefi_raw onto
/// the plates is kept, because it moves charge at the step.
fn settle(sizes: &ScServoSizes, c5: f64, drawn: &Drawn, data: &CornerData, vcm: f64, vrefi: f64, switches: &Switches) -> Result<f64, Miss> {
    let vdd = data.corner.vdd;
    let driven = conductance(switches, "nfet_01v8", &sizes.switch_n, vcm, vdd - vcm)? + conductance(switches, "pfet_01v8", &sizes.switch_p, vdd - vcm, vcm)?;
    let reference = conductance(switches, "nfet_01v8", &sizes.switch_n, vrefi, vdd - vrefi)?;
    let (a_still, a_apart) = node("a", &["b", "out", "vrefi_raw"], drawn, data, switches)?;
    let (b_still, b_apart) = node("b", &["a", "out", "vrefi_raw"], drawn, data, switches)?;
    let plates = c5 + a_apart[0];
    let (a_out, a_raw, b_out, b_raw) = (a_apart[1], a_apart[2], b_apart[1], b_apart[2]);
    let out_raw = drawn.wiring.between("out", "vrefi_raw");
    Ok(charge_time(Network { driven, reference, a: a_still + a_out + a_raw + plates, b: b_still + b_out + b_raw + plates, plates, a_out, a_raw, b_out, b_raw, out_raw }))
}

/// C5's plates between their switches
#[derive(Clone, Copy, Debug)]
struct Network {
    driven: f64,
    reference: f64,
    /// whole capacitance of each plate
    a: f64,
    b: f64,
    plates: f64,
    a_out: f64,
    a_raw: f64,
    b_out: f64,
    b_raw: f64,
    out_raw: f64,
}

/// Charge time, 50 to 90 % over ln 5, in s
fn charge_time(network: Network) -> f64 {
    let Network { driven, reference, a, b, plates, a_out, a_raw, b_out, b_raw, out_raw } = network;
    let determinant = a * b - plates * plates;
    // M dv/dt = f, M = [[a, -plates], [-plates, b]]
    let solve = |fa: f64, fb: f64| ((b * fa + plates * fb) / determinant, (plates * fa + a * fb) / determinant);
    let (mut va, mut vb) = solve(a_out, b_out);
    let mut through = 0.0;
    let charge = |va: f64, vb: f64, through: f64| out_raw + a_raw * va + b_raw * vb + through;
    // rates of the two modes, the eigenvalues of M^-1 G
    let (trace, product) = ((b * driven + a * reference) / determinant, driven * reference / determinant);
    let spread = (trace * trace - 4.0 * product).max(0.0).sqrt();
    let (fast, slow) = ((trace + spread) / 2.0, (trace - spread) / 2.0);
    let step = 1.0 / (50.0 * fast);
    let steps = (40.0 / slow / step).ceil() as usize;
    let mut history = vec![charge(va, vb, through)];
    let rate = |va: f64, vb: f64| solve(driven * (1.0 - va), -reference * vb);
    for _ in 0..steps {
        let k1 = rate(va, vb);
        let k2 = rate(va + 0.5 * step * k1.0, vb + 0.5 * step * k1.1);
        let k3 = rate(va + 0.5 * step * k2.0, vb + 0.5 * step * k2.1);
        let k4 = rate(va + step * k3.0, vb + step * k3.1);
        let next_vb = vb + step / 6.0 * (k1.1 + 2.0 * k2.1 + 2.0 * k3.1 + k4.1);
        through += reference * step * 0.5 * (vb + next_vb);
        va += step / 6.0 * (k1.0 + 2.0 * k2.0 + 2.0 * k3.0 + k4.0);
        vb = next_vb;
        history.push(charge(va, vb, through));
    }
    let last = history[history.len() - 1];
    let when = |fraction: f64| history.iter().position(|value| *value >= fraction * last).map_or(f64::NAN, |index| index as f64 * step);
    (when(0.9) - when(0.5)) / 5f64.ln()
}

/// One corner's predictions
pub fn predict(sizes: &ScServoSizes, drawn: &Drawn, sc: &ScServo, design: &Design, environment: &Environment, model: &Model, index: usize) -> Result<BTreeMap<String, f64>, Miss> {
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

    let settle = settle(sizes, c5, drawn, data, at.vcm, at.vrefi, &model.switches[index])?;

    // Each bottom-plate switch leaves half its channel in the transfer: s2b's goes into
    // C6 and s1b's stays on C5 against vrefi_raw. Both are one size at vrefi, so this
    // first-order balance is zero, and A2's input error and second-order splits of
    // the charge are left to the bench.
    let s2b = channel_charge(&data.nfet, &sizes.switch_n, vdd - at.vrefi)?;
    let s1b = channel_charge(&data.nfet, &sizes.switch_n, vdd - at.vrefi)?;
    let offset = (s2b - s1b) / (2.0 * c5);

    let (nonoverlap, edge) = edges(drawn, data, index, model)?;

    Ok(BTreeMap::from([
        ("req_mohm".to_string(), req * 1e-6),
        ("corner_hz".to_string(), corner),
        ("offset_mv".to_string(), offset * 1e3),
        ("settle_tau_ns".to_string(), settle * 1e9),
        ("nonoverlap_ns".to_string(), nonoverlap * 1e9),
        ("edge_ns".to_string(), edge * 1e9),
    ]))
}

fn predict_all(sizes: &ScServoSizes, drawn: &Drawn, design: &Design, environment: &Environment, model: &Model) -> Result<Predictions, String> {
    let mut out = Predictions::new();
    for index in 0..environment.corners.len() {
        let name = environment.corners[index].corner.name.clone();
        let values = predict(sizes, drawn, &design.sc_servo, design, environment, model, index).map_err(|miss| format!("{name}: {miss}"))?;
        out.insert(name, values);
    }
    Ok(out)
}

/// C5 from the corner, then the narrowest switch and shortest gates
pub fn size(design: &Design, environment: &Environment, model: &Model, parts: &Parts) -> Result<SizedScServo, String> {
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
    let mut undrawn: Vec<String> = Vec::new();
    for &w in &choices.switch_widths_um {
        for &l in &choices.gate_lengths_um {
            sizes.switch_n = finger(w, choices.switch_length_um);
            sizes.gate_n = finger(choices.gate_n_width_um, l);
            sizes.gate_p = finger(choices.gate_p_width_um, l);
            let drawn = match Drawn::new(&sizes, parts) {
                Ok(drawn) => drawn,
                Err(Miss::Candidate(reason)) => {
                    undrawn.push(format!("switch {w} um and gates of {l} um {reason}"));
                    continue;
                }
                Err(miss) => return Err(format!("sc_servo: {miss}")),
            };
            let predictions = predict_all(&sizes, &drawn, design, environment, model)?;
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
    let undrawn = if undrawn.is_empty() { String::new() } else { format!(" ({})", undrawn.join("; ")) };
    Err(format!("sc_servo: no switch width and gate length meets every target; the nearest misses {}{undrawn}", nearest.unwrap_or_default().join(", ")))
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

    /// Amplifiers and R3 from a sizing case
    fn around() -> Sizing {
        crate::sizing::read(&root().join("tests/cases/sizing_first_cut.json")).unwrap()
    }

    fn parts(base: &Sizing) -> Parts<'_> {
        Parts { design: "designs/ambient_tia.toml".into(), r3: base.r3, tia_amp: &base.tia_amp, servo_amp: &base.servo_amp }
    }

    fn model(environment: &Environment) -> Model {
        Model::load(&root().join("gmid/tables"), environment).unwrap()
    }

    fn sized(design: &Design, environment: &Environment) -> Result<SizedScServo, String> {
        size(design, environment, &model(environment), &parts(&around()))
    }

    /// The plan's values: 1.51 kHz at tt with C5 35 fF and C6 46 pF
    #[test]
    fn corner_and_req_follow_the_plan_at_tt() {
        let (design, environment) = project("plan");
        let sized = sized(&design, &environment).unwrap();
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
        let sized = sized(&design, &environment).unwrap();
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
        let switches = Switches::load(&root().join("gmid/tables"), "tt").unwrap();
        let narrow = 1.0 / conductance(&switches, "nfet_01v8", &Finger { w: 0.42, l: 0.15, fingers: 1 }, 0.0, 1.6).unwrap();
        let wide = 1.0 / conductance(&switches, "nfet_01v8", &Finger { w: 0.42, l: 0.15, fingers: 2 }, 0.0, 1.6).unwrap();
        assert!(narrow > 1e3 && narrow < 2e4, "{narrow}");
        assert!((narrow / wide - 2.0).abs() < 1e-9);
    }

    /// The least non-overlap over the corners can reach no further than the best
    /// of every switch width and gate length, so a target just past it fails.
    #[test]
    fn target_just_past_reach_names_it() {
        let text = std::fs::read_to_string(root().join("designs/ambient_tia.toml")).unwrap();
        let (design, environment) = project("reach");
        let sized = sized(&design, &environment).unwrap();
        let (model, base) = (model(&environment), around());
        let choices = &design.sc_servo.choices;
        let mut reach = 0.0f64;
        for &w in &choices.switch_widths_um {
            for &l in &choices.gate_lengths_um {
                let mut sizes = sized.sizes.clone();
                sizes.switch_n.w = w;
                sizes.gate_n.l = l;
                sizes.gate_p.l = l;
                // skipped, as the sizer does
                let Ok(drawn) = Drawn::new(&sizes, &parts(&base)) else { continue };
                let least = predict_all(&sizes, &drawn, &design, &environment, &model).unwrap().values().map(|values| values["nonoverlap_ns"]).fold(f64::INFINITY, f64::min);
                reach = reach.max(least);
            }
        }
        let line = "nonoverlap_ns = { min = 2.0 }";
        assert!(text.contains(line));
        let past = design_from(&text.replacen(line, &format!("nonoverlap_ns = {{ min = {:.4} }}", reach * 1.001), 1), "past");
        let error = size(&past, &environment, &model, &parts(&base)).unwrap_err();
        assert!(error.contains("nonoverlap_ns at least"), "{error}");
        let within = design_from(&text.replacen(line, &format!("nonoverlap_ns = {{ min = {:.4} }}", reach * 0.999), 1), "within");
        assert!(size(&within, &environment, &model, &parts(&base)).is_ok());
    }

    /// First drawable candidate
    fn drawn_first(design: &Design, environment: &Environment, base: &Sizing) -> (ScServoSizes, Drawn) {
        let sizes = sized(design, environment).unwrap().sizes;
        let drawn = Drawn::new(&sizes, &parts(base)).unwrap();
        (sizes, drawn)
    }

    /// The clock nets carry most of their load as wiring, so twice the wiring takes
    /// the non-overlap to nearly twice.
    #[test]
    fn doubled_wiring_nearly_doubles_the_non_overlap() {
        let (design, environment) = project("doubled");
        let (model, base) = (model(&environment), around());
        let (sizes, mut drawn) = drawn_first(&design, &environment, &base);
        let least = |drawn: &Drawn| predict_all(&sizes, drawn, &design, &environment, &model).unwrap()["tt"]["nonoverlap_ns"];
        let single = least(&drawn);
        drawn.wiring.ground.values_mut().for_each(|value| *value *= 2.0);
        drawn.wiring.coupling.values_mut().for_each(|value| *value *= 2.0);
        let ratio = least(&drawn) / single;
        assert!(ratio > 1.7 && ratio < 2.0, "{ratio}");
    }

    /// The edge and settling targets name themselves just past the best candidate, and
    /// hold just inside it.
    #[test]
    fn edge_and_settling_targets_just_past_reach_name_them() {
        let text = std::fs::read_to_string(root().join("designs/ambient_tia.toml")).unwrap();
        let (design, environment) = project("reach_edge");
        let (model, base) = (model(&environment), around());
        let choices = &design.sc_servo.choices;
        let template = sized(&design, &environment).unwrap().sizes;
        let (mut lead, mut settling) = (0.0f64, f64::INFINITY);
        for &w in &choices.switch_widths_um {
            for &l in &choices.gate_lengths_um {
                let mut sizes = template.clone();
                sizes.switch_n.w = w;
                sizes.gate_n.l = l;
                sizes.gate_p.l = l;
                // skipped, as the sizer does
                let Ok(drawn) = Drawn::new(&sizes, &parts(&base)) else { continue };
                let predictions = predict_all(&sizes, &drawn, &design, &environment, &model).unwrap();
                lead = lead.max(predictions.values().map(|values| values["edge_ns"]).fold(f64::INFINITY, f64::min));
                settling = settling.min(predictions.values().map(|values| values["settle_tau_ns"]).fold(0.0, f64::max));
            }
        }
        for (line, past, within, named) in [
            ("edge_ns = { min = 0.3 }", format!("edge_ns = {{ min = {:.5} }}", lead * 1.001), format!("edge_ns = {{ min = {:.5} }}", lead * 0.999), "edge_ns at least"),
            ("settle_tau_ns = { max = 20.0 }", format!("settle_tau_ns = {{ max = {:.5} }}", settling * 0.999), format!("settle_tau_ns = {{ max = {:.5} }}", settling * 1.001), "settle_tau_ns at most"),
        ] {
            assert!(text.contains(line), "{line}");
            let error = size(&design_from(&text.replacen(line, &past, 1), "past"), &environment, &model, &parts(&base)).unwrap_err();
            assert!(error.contains(named), "{error}");
            assert!(size(&design_from(&text.replacen(line, &within, 1), "within"), &environment, &model, &parts(&base)).is_ok(), "{within}");
        }
    }

    /// A clock path that loses a device, or wiring that is not a number, stops the
    /// prediction with its name.
    #[test]
    fn missing_device_or_garbled_wiring_fails() {
        let (design, environment) = project("garbled");
        let (model, base) = (model(&environment), around());
        let (sizes, mut drawn) = drawn_first(&design, &environment, &base);
        let whole = drawn.devices.clone();
        drawn.devices.retain(|device| device.name != "i14n");
        let error = predict(&sizes, &drawn, &design.sc_servo, &design, &environment, &model, 0).unwrap_err();
        assert!(error.to_string().contains("below x1"), "{error}");
        drawn.devices = whole.clone();
        drawn.devices.retain(|device| device.name != "i21p");
        let error = predict(&sizes, &drawn, &design.sc_servo, &design, &environment, &model, 0).unwrap_err();
        assert!(error.to_string().contains("no pfet on n2 pulls p2e up"), "{error}");
        drawn.devices = whole;
        drawn.wiring.ground.insert("p1".into(), f64::NAN);
        let error = predict(&sizes, &drawn, &design.sc_servo, &design, &environment, &model, 0).unwrap_err();
        assert!(error.to_string().contains("stage p1: capacitances NaN F"), "{error}");
    }

    #[test]
    fn missing_switch_table_stops_the_sizer() {
        let (_, environment) = project("no_switch_table");
        let folder = root().join("build/tests/no_switch_table");
        let _ = std::fs::remove_dir_all(&folder);
        std::fs::create_dir_all(&folder).unwrap();
        let error = Model::load(&folder, &environment).err().unwrap();
        assert!(error.contains("switch_tt.csv") && error.contains("No such file"), "{error}");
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
