//! Kit MOS bin-edge jumps

use crate::ngspice::{self, Figures};
use std::path::Path;

/// Kit bin edges, in um
pub const LENGTH_EDGES: [f64; 7] = [0.18, 0.25, 0.5, 1.0, 2.0, 4.0, 8.0];
pub const WIDTH_EDGES: [f64; 5] = [0.55, 1.0, 3.0, 5.0, 7.0];
/// From the edge, in um
pub const OFFSETS: [f64; 4] = [-0.002, -0.001, 0.001, 0.002];
pub const GATES: [f64; 4] = [0.5, 0.7, 1.0, 1.3];
pub const VDS: f64 = 0.9;
/// Held across the other edge
pub const WIDTH: f64 = 10.0;
pub const LENGTH: f64 = 1.0;

/// Largest smooth jump, relative
pub const GM_ID_LIMIT: f64 = 0.005;
pub const ID_LIMIT: f64 = 0.02;

#[derive(Clone, Copy, Debug, PartialEq)]
pub enum Edge {
    Length(f64),
    Width(f64),
}

impl Edge {
    pub fn all() -> Vec<Edge> {
        LENGTH_EDGES.iter().map(|&l| Edge::Length(l)).chain(WIDTH_EDGES.iter().map(|&w| Edge::Width(w))).collect()
    }

    /// Pending-list key (l0.18, w3)
    pub fn key(&self) -> String {
        match self {
            Edge::Length(l) => format!("l{l}"),
            Edge::Width(w) => format!("w{w}"),
        }
    }

    fn size(&self, offset: f64) -> (f64, f64) {
        match self {
            Edge::Length(l) => (WIDTH, l + offset),
            Edge::Width(w) => (w + offset, LENGTH),
        }
    }
}

/// Greatest jump over the gates
#[derive(Clone, Debug, PartialEq)]
pub struct Jump {
    pub device: String,
    pub edge: Edge,
    pub gm_id: f64,
    pub id: f64,
    /// VGS of the gm/ID jump
    pub vgs: f64,
}

impl Jump {
    pub fn is_smooth(&self) -> bool {
        self.gm_id.abs() <= GM_ID_LIMIT && self.id.abs() <= ID_LIMIT
    }

    pub fn key(&self) -> String {
        format!("legar:gmid:jump:{}:{}", self.device, self.edge.key())
    }
}

/// A smooth curve explains the steps beside the edge but not a non-physical step
/// across it, so the jump is the step across less the steps beside, over the value
/// below the edge.
pub fn jump(values: [f64; 4]) -> Result<f64, String> {
    if values.iter().any(|value| !value.is_finite() || *value == 0.0) {
        return Err(format!("values {values:?} are not all finite and non-zero"));
    }
    let across = values[2] - values[1];
    let beside = (values[1] - values[0]) + (values[3] - values[2]);
    Ok((across - beside) / values[1])
}

/// Figures named by index (gm_id_e3_o1_g2)
pub fn deck(kit: &str, device: &str) -> Result<String, String> {
    let library = ngspice::model_library(kit)?;
    let sign = if device.starts_with('p') { -1.0 } else { 1.0 };
    let model = format!("sky130_fd_pr__{device}");
    let mut text = format!("* bin edges of {device} at tt, 27 C\n.lib {library} tt\n.temp 27\nvg g 0 dc 0\nvd d 0 dc {}\n", sign * VDS);
    for (e, edge) in Edge::all().iter().enumerate() {
        for (o, offset) in OFFSETS.iter().enumerate() {
            let (w, l) = edge.size(*offset);
            text.push_str(&format!("xm_e{e}_o{o} d g 0 0 {model} w={w:.4} l={l:.4}\n"));
        }
    }
    text.push_str(".control\n");
    for (g, vgs) in GATES.iter().enumerate() {
        text.push_str(&format!("alter vg dc = {}\nop\n", sign * vgs));
        for e in 0..Edge::all().len() {
            for o in 0..OFFSETS.len() {
                let device = format!("@m.xm_e{e}_o{o}.m{model}");
                text.push_str(&format!("let id = abs({device}[id])\nlet gm_id = {device}[gm]/id\n"));
                text.push_str(&format!("echo \"id_e{e}_o{o}_g{g} = $&id\"\necho \"gm_id_e{e}_o{o}_g{g} = $&gm_id\"\n"));
            }
        }
    }
    text.push_str(".endc\n.end\n");
    Ok(text)
}

fn value(figures: &Figures, name: &str) -> Result<f64, String> {
    ngspice::figure(figures, name)
}

/// Greatest jump at each edge
pub fn jumps(device: &str, figures: &Figures) -> Result<Vec<Jump>, String> {
    let mut found = Vec::new();
    for (e, edge) in Edge::all().into_iter().enumerate() {
        let mut worst = Jump { device: device.into(), edge, gm_id: 0.0, id: 0.0, vgs: GATES[0] };
        for (g, vgs) in GATES.iter().enumerate() {
            let series = |what: &str| -> Result<[f64; 4], String> {
                let mut values = [0.0; 4];
                for (o, slot) in values.iter_mut().enumerate() {
                    *slot = value(figures, &format!("{what}_e{e}_o{o}_g{g}"))?;
                }
                Ok(values)
            };
            let gm_id = jump(series("gm_id")?).map_err(|error| format!("{device} at {}: {error}", edge.key()))?;
            let id = jump(series("id")?).map_err(|error| format!("{device} at {}: {error}", edge.key()))?;
            if gm_id.abs() > worst.gm_id.abs() {
                worst.gm_id = gm_id;
                worst.vgs = *vgs;
            }
            if id.abs() > worst.id.abs() {
                worst.id = id;
            }
        }
        found.push(worst);
    }
    Ok(found)
}

pub fn run(folder: &Path, kit: &str, device: &str) -> Result<Vec<Jump>, String> {
    let figures = ngspice::run(folder, &deck(kit, device)?)?;
    jumps(device, &figures)
}

#[cfg(test)]
mod tests {
    use super::*;

    fn figures(device_values: impl Fn(usize, usize, usize) -> (f64, f64)) -> Figures {
        let mut figures = Figures::new();
        for e in 0..Edge::all().len() {
            for o in 0..4 {
                for g in 0..GATES.len() {
                    let (gm_id, id) = device_values(e, o, g);
                    figures.insert(format!("gm_id_e{e}_o{o}_g{g}"), gm_id);
                    figures.insert(format!("id_e{e}_o{o}_g{g}"), id);
                }
            }
        }
        figures
    }

    #[test]
    fn a_straight_line_has_no_jump() {
        assert!(jump([1.0, 1.1, 1.3, 1.4]).unwrap().abs() < 1e-12);
    }

    #[test]
    fn a_step_is_measured() {
        let step = jump([1.0, 1.0, 1.01, 1.01]).unwrap();
        assert!((step - 0.01).abs() < 1e-12, "{step}");
    }

    #[test]
    fn limits_are_met_just_inside_and_missed_just_outside() {
        let at = |gm_id: f64, id: f64| Jump { device: "nfet_01v8".into(), edge: Edge::Length(0.18), gm_id, id, vgs: 0.7 };
        assert!(at(0.0049, 0.0).is_smooth());
        assert!(!at(0.0051, 0.0).is_smooth());
        assert!(!at(-0.0051, 0.0).is_smooth());
        assert!(at(0.0, 0.0199).is_smooth());
        assert!(!at(0.0, 0.0201).is_smooth());
    }

    #[test]
    fn greatest_jump_is_kept_in_either_order() {
        // a 1 % gm/ID step at the first gate and 3 % at the last, then the other way round
        for (first, last) in [(0.01, 0.03), (0.03, 0.01)] {
            let found = jumps("nfet_01v8", &figures(|e, o, g| {
                let step = if e == 0 && o >= 2 { if g == 0 { first } else if g == GATES.len() - 1 { last } else { 0.0 } } else { 0.0 };
                (10.0 * (1.0 + step), 1e-6)
            }))
            .unwrap();
            assert!((found[0].gm_id - 0.03).abs() < 1e-9, "{:?}", found[0]);
            assert_eq!(found[0].vgs, if first > last { GATES[0] } else { GATES[GATES.len() - 1] });
            assert!(found[1..].iter().all(Jump::is_smooth));
        }
    }

    #[test]
    fn missing_or_zero_figure_fails() {
        let mut complete = figures(|_, _, _| (10.0, 1e-6));
        complete.remove("id_e3_o1_g2");
        assert!(jumps("nfet_01v8", &complete).unwrap_err().contains("id_e3_o1_g2"));
        let zero = figures(|e, _, _| (10.0, if e == 4 { 0.0 } else { 1e-6 }));
        assert!(jumps("nfet_01v8", &zero).unwrap_err().contains("l2"));
    }

    #[test]
    fn keys_name_device_and_edge() {
        let found = Jump { device: "nfet_01v8".into(), edge: Edge::Length(0.18), gm_id: 0.02, id: 0.1, vgs: 1.0 };
        assert_eq!(found.key(), "legar:gmid:jump:nfet_01v8:l0.18");
        assert_eq!(Edge::Width(3.0).key(), "w3");
    }
}
