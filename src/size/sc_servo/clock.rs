//! Edges of the clock generator, stage by stage in time

use crate::amp::Miss;
use crate::gmid::{Given, Table};

const GRID_STEP: f64 = 0.02;
const GRID_TOP: f64 = 2.0;

/// Drain current of one device against VGS and VDS, in magnitudes, so that a pfet reads
/// like an nfet
#[derive(Clone, Debug)]
pub struct Drive {
    count: usize,
    /// by VGS, then VDS
    current: Vec<f64>,
}

impl Drive {
    /// w is the whole width, in um. Below the lowest swept VDS the current falls in a
    /// straight line to zero, above the highest it holds. Above the highest swept VGS
    /// (1.8 V, short of fast_hot's 1.98 V) it goes on at the slope of the last step.
    pub fn new(table: &Table, l: f64, w: f64) -> Result<Drive, Miss> {
        let count = (GRID_TOP / GRID_STEP).round() as usize + 1;
        let (low, high) = (table.drains[0], table.drains[table.drains.len() - 1]);
        let gate_top = table.gates[table.gates.len() - 1];
        let gate_step = table.gates[table.gates.len() - 1] - table.gates[table.gates.len() - 2];
        let lookup = |vgs: f64, vds: f64| -> Result<f64, Miss> { Ok(table.lookup(l, vds, Given::Vgs(vgs))?.id_w * w) };
        let mut current = vec![0.0; count * count];
        for drain in 0..count {
            let vds = drain as f64 * GRID_STEP;
            let (at, scale) = if vds < low { (low, vds / low) } else { (vds.min(high), 1.0) };
            let top = lookup(gate_top, at)?;
            let slope = (top - lookup(gate_top - gate_step, at)?) / gate_step;
            for gate in 0..count {
                let vgs = gate as f64 * GRID_STEP;
                let value = if vgs <= gate_top + 1e-9 { lookup(vgs.min(gate_top), at)? } else { top + slope * (vgs - gate_top) };
                current[gate * count + drain] = value * scale;
            }
        }
        Ok(Drive { count, current })
    }

    /// A device that carries exactly `siemens` per volt of VDS at every VGS
    #[cfg(test)]
    pub fn resistor(siemens: f64) -> Drive {
        let count = (GRID_TOP / GRID_STEP).round() as usize + 1;
        let current = (0..count * count).map(|index| siemens * (index % count) as f64 * GRID_STEP).collect();
        Drive { count, current }
    }

    /// A device that carries `amperes` whenever VGS and VDS are above zero
    #[cfg(test)]
    pub fn source(amperes: f64) -> Drive {
        let count = (GRID_TOP / GRID_STEP).round() as usize + 1;
        let current = (0..count * count).map(|index| if index / count > 0 && index % count > 0 { amperes } else { 0.0 }).collect();
        Drive { count, current }
    }

    pub fn at(&self, vgs: f64, vds: f64) -> f64 {
        let top = (self.count - 1) as f64;
        let (x, y) = ((vgs / GRID_STEP).clamp(0.0, top), (vds / GRID_STEP).clamp(0.0, top));
        let (i, j) = ((x.floor() as usize).min(self.count - 2), (y.floor() as usize).min(self.count - 2));
        let (tx, ty) = (x - i as f64, y - j as f64);
        let value = |gate: usize, drain: usize| self.current[gate * self.count + drain];
        let near = value(i, j) * (1.0 - ty) + value(i, j + 1) * ty;
        let far = value(i + 1, j) * (1.0 - ty) + value(i + 1, j + 1) * ty;
        near * (1.0 - tx) + far * tx
    }

    /// From drain to source, either way round
    fn channel(&self, gate: f64, drain: f64, source: f64) -> f64 {
        if drain >= source { self.at(gate - source, drain - source) } else { -self.at(gate - drain, source - drain) }
    }
}

/// One gate switching its output on one input, the others holding it enabled
pub struct Stage<'a> {
    pub output: String,
    /// the nfet on the input, and the rest of the series nfets below it merged into one
    /// of their summed length
    pub pull_down: &'a Drive,
    pub stack: Option<&'a Drive>,
    /// the pfet on the input; a NAND's other pfets are off
    pub pull_up: &'a Drive,
    /// to nets that hold still, in F
    pub load: f64,
    /// to the input, wiring and the gate-drain capacitance of the devices on it
    pub coupling: f64,
    /// on the node between pull_down and stack
    pub inner: f64,
}

/// Samples on an even time step, holding their ends
#[derive(Clone, Debug, PartialEq)]
pub struct Wave {
    pub start: f64,
    pub step: f64,
    pub values: Vec<f64>,
}

impl Wave {
    /// From one level to another in one step at t = 0
    pub fn edge(from: f64, to: f64, step: f64) -> Wave {
        Wave { start: 0.0, step, values: vec![from, to] }
    }

    pub fn end(&self) -> f64 {
        self.start + self.step * (self.values.len() - 1) as f64
    }

    pub fn at(&self, time: f64) -> f64 {
        let position = ((time - self.start) / self.step).clamp(0.0, (self.values.len() - 1) as f64);
        let index = (position.floor() as usize).min(self.values.len().saturating_sub(2));
        if self.values.len() < 2 {
            return self.values[0];
        }
        let t = position - index as f64;
        self.values[index] * (1.0 - t) + self.values[index + 1] * t
    }

    /// First time the wave passes level
    pub fn crossing(&self, level: f64) -> Option<f64> {
        let first = self.values[0];
        self.values.windows(2).position(|pair| (pair[0] - level) * (first - level) > 0.0 && (pair[1] - level) * (first - level) <= 0.0).map(|index| {
            let (a, b) = (self.values[index], self.values[index + 1]);
            self.start + self.step * (index as f64 + (a - level) / (a - b))
        })
    }
}

/// Steps per stage time constant
const STEPS: f64 = 1000.0;
const MOST_STEPS: usize = 2_000_000;

/// The output from its input, each step current over capacitance. The input couples in
/// through `coupling` as it moves, which is the Miller charge: a full swing of input and
/// output moves twice the charge of the same capacitance to ground. The inner node of
/// a stack is solved implicitly at each step, so that a small node does not set the step.
pub fn respond(stage: &Stage, input: &Wave, vdd: f64) -> Result<Wave, Miss> {
    let rising_input = input.values[input.values.len() - 1] > input.values[0];
    let mut output = if rising_input { vdd } else { 0.0 };
    let target = vdd - output;
    let total = stage.load + stage.coupling;
    if !(total > 0.0) || !stage.inner.is_finite() || stage.inner < 0.0 {
        return Err(Miss::Table(format!("stage {}: capacitances {} F to still nets, {} F to its input and {} F inside", stage.output, stage.load, stage.coupling, stage.inner)));
    }
    let stack_current = |inner: f64| stage.stack.map_or(f64::INFINITY, |stack| stack.channel(vdd, inner, 0.0));
    let on = if rising_input { stage.pull_down.at(vdd, vdd / 2.0).min(stack_current(vdd / 2.0)) } else { stage.pull_up.at(vdd, vdd / 2.0) };
    if !(on > 0.0) {
        return Err(Miss::Table(format!("stage {}: no current to switch it", stage.output)));
    }
    let step = total * vdd / on / STEPS;
    let mut inner = 0.0;
    let mut time = input.start;
    let mut values = vec![output];
    let settled = |output: f64, time: f64| time > input.end() && (output - target).abs() < 1e-3 * vdd;
    while !settled(output, time) {
        if values.len() > MOST_STEPS {
            return Err(Miss::Candidate(format!("stage {} has not settled after {MOST_STEPS} steps of {step:.3e} s", stage.output)));
        }
        let (now, next) = (input.at(time), input.at(time + step));
        let gate = 0.5 * (now + next);
        let up = stage.pull_up.channel(vdd - gate, vdd - output, 0.0);
        let down = match stage.stack {
            None => stage.pull_down.channel(gate, output, 0.0),
            Some(stack) => {
                // inner node, implicit: C (v' - v)/dt = I_top(v') - I_stack(v')
                let balance = |node: f64| stage.inner * (node - inner) / step - stage.pull_down.channel(gate, output, node) + stack.channel(vdd, node, 0.0);
                let (mut low, mut high) = (-0.1, output.max(inner) + 0.1);
                for _ in 0..40 {
                    let middle = 0.5 * (low + high);
                    if balance(middle) > 0.0 { high = middle } else { low = middle }
                }
                inner = 0.5 * (low + high);
                stage.pull_down.channel(gate, output, inner)
            }
        };
        output += ((up - down) * step + stage.coupling * (next - now)) / total;
        time += step;
        values.push(output);
    }
    Ok(Wave { start: input.start, step, values })
}

/// Each stage driven by the one before it
pub fn run(stages: &[Stage], first: &Wave, vdd: f64) -> Result<Vec<Wave>, Miss> {
    let mut waves: Vec<Wave> = Vec::new();
    for stage in stages {
        let input = waves.last().unwrap_or(first);
        let wave = respond(stage, input, vdd)?;
        waves.push(wave);
    }
    Ok(waves)
}

#[cfg(test)]
mod tests {
    use super::*;

    fn inverter<'a>(down: &'a Drive, up: &'a Drive, load: f64, coupling: f64) -> Stage<'a> {
        Stage { output: "out".into(), pull_down: down, stack: None, pull_up: up, load, coupling, inner: 0.0 }
    }

    /// 10 uA into 100 fF from 1.8 V: the output reaches 0.9 V after C V/(2 I) = 9 ns.
    #[test]
    fn constant_current_into_a_capacitor_takes_cv_over_2i() {
        let (down, off) = (Drive::source(10e-6), Drive::source(0.0));
        let stage = inverter(&down, &off, 100e-15, 0.0);
        let wave = respond(&stage, &Wave::edge(0.0, 1.8, 1e-15), 1.8).unwrap();
        let crossing = wave.crossing(0.9).unwrap();
        assert!((crossing / 9e-9 - 1.0).abs() < 2e-3, "{crossing}");
    }

    /// Twice the capacitance takes twice the time, and moved to the input it takes
    /// twice the charge over the full swing.
    #[test]
    fn doubled_load_and_miller_charge_double_the_time() {
        let (down, off) = (Drive::source(10e-6), Drive::source(0.0));
        let time = |load: f64, coupling: f64, level: f64| respond(&inverter(&down, &off, load, coupling), &Wave::edge(0.0, 1.8, 1e-15), 1.8).unwrap().crossing(level).unwrap();
        let single = time(100e-15, 0.0, 0.9);
        assert!((time(200e-15, 0.0, 0.9) / single - 2.0).abs() < 5e-3);
        // to ground: 1.8 V down to 0.05 V; as coupling to the input the step first
        // lifts the output to 3.6 V
        let (ground, miller) = (time(100e-15, 0.0, 0.05), time(0.0, 100e-15, 0.05));
        assert!((miller / ground - 3.55 / 1.75).abs() < 5e-3, "{miller} against {ground}");
    }

    /// A falling input raises the output through the pfet; a pull-up in the place of the
    /// pull-down never brings a rising input's output down.
    #[test]
    fn swapped_edge_is_caught() {
        let (strong, off) = (Drive::source(10e-6), Drive::source(0.0));
        let rising = respond(&inverter(&off, &strong, 100e-15, 0.0), &Wave::edge(1.8, 0.0, 1e-15), 1.8).unwrap();
        assert!(rising.values[0] == 0.0 && rising.crossing(0.9).is_some());
        let error = respond(&inverter(&off, &strong, 100e-15, 0.0), &Wave::edge(0.0, 1.8, 1e-15), 1.8).err().unwrap();
        assert!(error.to_string().contains("no current to switch it"), "{error}");
    }

    /// A 10 uA nfet and a 5 uA pfet: the falling output takes C V/(2 I) of the nfet, 9 ns,
    /// and the rising one that of the pfet, 18 ns, so swapping the edges swaps the times.
    #[test]
    fn each_edge_takes_its_own_device() {
        let (down, up) = (Drive::source(10e-6), Drive::source(5e-6));
        let stage = inverter(&down, &up, 100e-15, 0.0);
        let falling = respond(&stage, &Wave::edge(0.0, 1.8, 1e-15), 1.8).unwrap().crossing(0.9).unwrap();
        let rising = respond(&stage, &Wave::edge(1.8, 0.0, 1e-15), 1.8).unwrap().crossing(0.9).unwrap();
        assert!((falling / 9e-9 - 1.0).abs() < 2e-3 && (rising / 18e-9 - 1.0).abs() < 2e-3, "{falling} {rising}");
    }

    /// An RC stage: a 10 kOhm pull-down on 100 fF from a step crosses half the
    /// supply after RC ln 2.
    #[test]
    fn resistor_discharges_as_rc() {
        let (down, off) = (Drive::resistor(1e-4), Drive::source(0.0));
        let wave = respond(&inverter(&down, &off, 100e-15, 0.0), &Wave::edge(0.0, 1.8, 1e-15), 1.8).unwrap();
        let crossing = wave.crossing(0.9).unwrap();
        assert!((crossing / (1e-9 * 2f64.ln()) - 1.0).abs() < 0.01, "{crossing}");
    }

    /// Two 10 kOhm resistors in series discharge as 20 kOhm. An empty inner node first
    /// takes charge from the output, and one far larger than the output holds the lower
    /// resistor's top at ground, so the output sees 10 kOhm.
    #[test]
    fn stack_halves_the_current_and_its_node_takes_charge() {
        let (down, off) = (Drive::resistor(1e-4), Drive::source(0.0));
        let stacked = |inner: f64| {
            let stage = Stage { output: "out".into(), pull_down: &down, stack: Some(&down), pull_up: &off, load: 100e-15, coupling: 0.0, inner };
            respond(&stage, &Wave::edge(0.0, 1.8, 1e-15), 1.8).unwrap().crossing(0.9).unwrap()
        };
        let bare = stacked(0.0);
        assert!((bare / (2e-9 * 2f64.ln()) - 1.0).abs() < 0.01, "{bare}");
        let held = stacked(1e-9);
        assert!((held / (1e-9 * 2f64.ln()) - 1.0).abs() < 0.01, "{held}");
        assert!(stacked(20e-15) < bare);
    }

    #[test]
    fn missing_capacitance_fails() {
        let (down, off) = (Drive::source(10e-6), Drive::source(0.0));
        let error = respond(&inverter(&down, &off, 0.0, 0.0), &Wave::edge(0.0, 1.8, 1e-15), 1.8).err().unwrap();
        assert!(error.to_string().contains("stage out: capacitances 0 F"), "{error}");
        let error = respond(&inverter(&down, &off, f64::NAN, 0.0), &Wave::edge(0.0, 1.8, 1e-15), 1.8).err().unwrap();
        assert!(error.to_string().contains("capacitances NaN F"), "{error}");
    }

    #[test]
    fn crossing_is_found_in_either_direction() {
        let wave = Wave { start: 1.0, step: 1.0, values: vec![0.0, 1.0, 2.0] };
        assert_eq!(wave.crossing(1.5), Some(2.5));
        let wave = Wave { start: 0.0, step: 1.0, values: vec![2.0, 1.0, 0.0] };
        assert_eq!(wave.crossing(0.5), Some(1.5));
        assert_eq!(wave.crossing(3.0), None);
    }
}
