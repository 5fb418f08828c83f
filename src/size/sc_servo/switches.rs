//! Switch conductance with the body effect, and the drain junction, at one corner

use std::collections::BTreeMap;
use std::path::Path;

const SWITCH_COLUMNS: [&str; 5] = ["device", "w_um", "vsb", "vgs", "g_s"];
const JUNCTION_COLUMNS: [&str; 4] = ["device", "vdb", "area_f_um2", "side_f_um"];

/// One curve of conductance against VGS, on an even grid
#[derive(Clone, Debug)]
struct Curve {
    first: f64,
    step: f64,
    values: Vec<f64>,
}

/// Read from gmid/tables/switch_CORNER.csv and junction_CORNER.csv, which gmid/switch.sp
/// writes
#[derive(Clone, Debug)]
pub struct Switches {
    pub corner: String,
    /// device, width in nm, VSB in mV
    curves: BTreeMap<(String, i64, i64), Curve>,
    /// device, then rows of VDB, per area, per edge
    junctions: BTreeMap<String, Vec<[f64; 3]>>,
}

fn cells<'a>(path: &Path, text: &'a str, header: &[&str]) -> Result<Vec<(usize, Vec<&'a str>)>, String> {
    let mut lines = text.lines().enumerate().filter(|(_, line)| !line.starts_with('#') && !line.trim().is_empty());
    let (_, first) = lines.next().ok_or_else(|| format!("{}: no header", path.display()))?;
    if first.split(',').map(str::trim).ne(header.iter().copied()) {
        return Err(format!("{}: the header must be {}", path.display(), header.join(",")));
    }
    let mut rows = Vec::new();
    for (number, line) in lines {
        let row: Vec<&str> = line.split(',').map(str::trim).collect();
        if row.len() != header.len() {
            return Err(format!("{}: line {} has {} cells where the header has {}", path.display(), number + 1, row.len(), header.len()));
        }
        rows.push((number + 1, row));
    }
    if rows.is_empty() {
        return Err(format!("{}: no rows", path.display()));
    }
    Ok(rows)
}

fn number(path: &Path, line: usize, name: &str, cell: &str) -> Result<f64, String> {
    cell.parse::<f64>().ok().filter(|value| value.is_finite()).ok_or_else(|| format!("{}: line {line}: {name} = '{cell}' is not a number", path.display()))
}

fn read(path: &Path) -> Result<String, String> {
    std::fs::read_to_string(path).map_err(|error| format!("{}: {error}", path.display()))
}

/// The second header line names the corner the sweep ran at.
fn swept_at(path: &Path, text: &str, corner: &str) -> Result<(), String> {
    let line = text.lines().find(|line| line.starts_with("# kit ")).ok_or_else(|| format!("{}: no '# kit' line", path.display()))?;
    let words: Vec<&str> = line.split_whitespace().collect();
    let at = words.iter().position(|word| *word == "corner").and_then(|index| words.get(index + 1));
    if at != Some(&corner) {
        return Err(format!("{}: swept at corner {}, not {corner}", path.display(), at.unwrap_or(&"(none)")));
    }
    Ok(())
}

impl Switches {
    pub fn load(folder: &Path, corner: &str) -> Result<Switches, String> {
        let path = folder.join(format!("switch_{corner}.csv"));
        let text = read(&path)?;
        swept_at(&path, &text, corner)?;
        let mut points: BTreeMap<(String, i64, i64), Vec<(f64, f64)>> = BTreeMap::new();
        for (line, row) in cells(&path, &text, &SWITCH_COLUMNS)? {
            let values: Vec<f64> = row[1..].iter().zip(&SWITCH_COLUMNS[1..]).map(|(cell, name)| number(&path, line, name, cell)).collect::<Result<_, _>>()?;
            if !(values[3] >= 0.0) {
                return Err(format!("{}: line {line}: g_s = {} is negative", path.display(), values[3]));
            }
            let key = (row[0].to_string(), (values[0] * 1e3).round() as i64, (values[1] * 1e3).round() as i64);
            points.entry(key).or_default().push((values[2], values[3]));
        }
        let mut curves = BTreeMap::new();
        for (key, points) in points {
            let step = points.get(1).map_or(0.0, |point| point.0 - points[0].0);
            let even = step > 0.0 && points.iter().enumerate().all(|(index, point)| (point.0 - points[0].0 - index as f64 * step).abs() < 1e-6);
            if !even {
                return Err(format!("{}: {} at w = {} um, VSB = {} V is not on an even VGS grid", path.display(), key.0, key.1 as f64 * 1e-3, key.2 as f64 * 1e-3));
            }
            curves.insert(key, Curve { first: points[0].0, step, values: points.iter().map(|point| point.1).collect() });
        }

        let path = folder.join(format!("junction_{corner}.csv"));
        let text = read(&path)?;
        swept_at(&path, &text, corner)?;
        let mut junctions: BTreeMap<String, Vec<[f64; 3]>> = BTreeMap::new();
        for (line, row) in cells(&path, &text, &JUNCTION_COLUMNS)? {
            let values: Vec<f64> = row[1..].iter().zip(&JUNCTION_COLUMNS[1..]).map(|(cell, name)| number(&path, line, name, cell)).collect::<Result<_, _>>()?;
            junctions.entry(row[0].to_string()).or_default().push([values[0], values[1], values[2]]);
        }
        Ok(Switches { corner: corner.to_string(), curves, junctions })
    }

    /// Conductance at small VDS, in S, between the two swept VSB around vsb
    pub fn conductance(&self, device: &str, w: f64, vsb: f64, vgs: f64) -> Result<f64, String> {
        let width = (w * 1e3).round() as i64;
        let bodies: Vec<i64> = self.curves.keys().filter(|(name, swept, _)| name == device && *swept == width).map(|(_, _, body)| *body).collect();
        let (Some(&low), Some(&high)) = (bodies.first(), bodies.last()) else {
            return Err(format!("switch table at {}: no {device} {w} um wide", self.corner));
        };
        let body = vsb * 1e3;
        if !(body >= low as f64 - 1e-6 && body <= high as f64 + 1e-6) {
            return Err(format!("switch table at {}: VSB = {vsb:.4} V is outside the swept {} to {} V of {device} {w} um wide", self.corner, low as f64 * 1e-3, high as f64 * 1e-3));
        }
        let upper = bodies.iter().position(|swept| *swept as f64 >= body - 1e-6).unwrap();
        let lower = upper.saturating_sub(1);
        let at = |index: usize| self.on_curve(&self.curves[&(device.to_string(), width, bodies[index])], vgs, device, w);
        if upper == 0 || (bodies[upper] as f64 - body).abs() < 1e-6 {
            return at(upper);
        }
        let t = (body - bodies[lower] as f64) / (bodies[upper] - bodies[lower]) as f64;
        Ok(at(lower)? * (1.0 - t) + at(upper)? * t)
    }

    fn on_curve(&self, curve: &Curve, vgs: f64, device: &str, w: f64) -> Result<f64, String> {
        let last = curve.first + curve.step * (curve.values.len() - 1) as f64;
        if !(vgs >= curve.first - 1e-9 && vgs <= last + 1e-9) {
            return Err(format!("switch table at {}: VGS = {vgs:.4} V is outside the swept {} to {last} V of {device} {w} um wide", self.corner, curve.first));
        }
        let position = ((vgs - curve.first) / curve.step).clamp(0.0, (curve.values.len() - 1) as f64);
        let index = (position.floor() as usize).min(curve.values.len() - 2);
        let t = position - index as f64;
        Ok(curve.values[index] * (1.0 - t) + curve.values[index + 1] * t)
    }

    /// Junction per um^2 of drain and per um of its edge past the gate, at a reverse
    /// bias, in F
    pub fn junction(&self, device: &str, vdb: f64) -> Result<(f64, f64), String> {
        let rows = self.junctions.get(device).ok_or_else(|| format!("junction table at {}: no {device}", self.corner))?;
        let (low, high) = (rows[0][0], rows[rows.len() - 1][0]);
        if !(vdb >= low - 1e-9 && vdb <= high + 1e-9) {
            return Err(format!("junction table at {}: VDB = {vdb:.4} V is outside the swept {low} to {high} V of {device}", self.corner));
        }
        let upper = rows.iter().position(|row| row[0] >= vdb - 1e-9).unwrap();
        if upper == 0 {
            return Ok((rows[0][1], rows[0][2]));
        }
        let (a, b) = (rows[upper - 1], rows[upper]);
        let t = (vdb - a[0]) / (b[0] - a[0]);
        Ok((a[1] + t * (b[1] - a[1]), a[2] + t * (b[2] - a[2])))
    }
}

#[cfg(test)]
mod tests {
    use super::*;
    use std::path::PathBuf;

    fn tables() -> PathBuf {
        PathBuf::from(env!("CARGO_MANIFEST_DIR")).join("gmid/tables")
    }

    /// A folder with both tables of tt, the switch table changed by edit
    fn folder_with(name: &str, edit: impl Fn(&str) -> String) -> PathBuf {
        let folder = PathBuf::from(env!("CARGO_MANIFEST_DIR")).join("build/tests").join(name);
        let _ = std::fs::remove_dir_all(&folder);
        std::fs::create_dir_all(&folder).unwrap();
        let text = std::fs::read_to_string(tables().join("switch_tt.csv")).unwrap();
        std::fs::write(folder.join("switch_tt.csv"), edit(&text)).unwrap();
        std::fs::copy(tables().join("junction_tt.csv"), folder.join("junction_tt.csv")).unwrap();
        folder
    }

    /// The body effect lowers the conductance, and a swept point comes back exactly.
    #[test]
    fn body_effect_lowers_the_conductance() {
        let switches = Switches::load(&tables(), "tt").unwrap();
        let text = std::fs::read_to_string(tables().join("switch_tt.csv")).unwrap();
        let row = text.lines().find(|line| line.starts_with("nfet_01v8,0.42,0.6,1.2,")).unwrap();
        let swept: f64 = row.rsplit(',').next().unwrap().parse().unwrap();
        assert_eq!(switches.conductance("nfet_01v8", 0.42, 0.6, 1.2).unwrap(), swept);
        let (bare, raised) = (switches.conductance("nfet_01v8", 0.42, 0.0, 1.2).unwrap(), switches.conductance("nfet_01v8", 0.42, 0.6, 1.2).unwrap());
        assert!(raised < bare, "{raised} against {bare}");
        // halfway between two swept VSB lies between their values
        let between = switches.conductance("nfet_01v8", 0.42, 0.55, 1.2).unwrap();
        assert!(between > raised && between < switches.conductance("nfet_01v8", 0.42, 0.5, 1.2).unwrap());
    }

    #[test]
    fn outside_the_sweep_and_unswept_widths_fail() {
        let switches = Switches::load(&tables(), "tt").unwrap();
        assert!(switches.conductance("nfet_01v8", 0.42, 1.41, 1.0).unwrap_err().contains("VSB = 1.4100 V is outside"));
        assert!(switches.conductance("nfet_01v8", 0.42, 0.2, 2.01).unwrap_err().contains("VGS = 2.0100 V is outside"));
        assert!(switches.conductance("nfet_01v8", 0.5, 0.2, 1.0).unwrap_err().contains("no nfet_01v8 0.5 um wide"));
        assert!(switches.junction("pfet_01v8", 2.5).unwrap_err().contains("VDB = 2.5000 V is outside"));
    }

    #[test]
    fn missing_or_garbled_tables_fail_with_their_names() {
        let error = Switches::load(&tables(), "nokit_corner").unwrap_err();
        assert!(error.contains("switch_nokit_corner.csv") && error.contains("No such file"), "{error}");
        let garbled = folder_with("switch_garbled", |text| text.replacen("nfet_01v8,0.42,0,0.02,", "nfet_01v8,0.42,0,0.0.2,", 1));
        let error = Switches::load(&garbled, "tt").unwrap_err();
        assert!(error.contains("vgs = '0.0.2' is not a number"), "{error}");
        let short = folder_with("switch_short", |text| text.replacen("nfet_01v8,0.42,0,0.02,", "nfet_01v8,0.42,0,", 1));
        assert!(Switches::load(&short, "tt").unwrap_err().contains("4 cells where the header has 5"));
        let gap = folder_with("switch_gap", |text| text.lines().filter(|line| !line.starts_with("nfet_01v8,0.42,0,0.5,")).collect::<Vec<_>>().join("\n"));
        assert!(Switches::load(&gap, "tt").unwrap_err().contains("is not on an even VGS grid"));
        let other = folder_with("switch_other", |text| text.replacen("corner tt ", "corner fast_hot ", 1));
        assert!(Switches::load(&other, "tt").unwrap_err().contains("swept at corner fast_hot, not tt"));
    }
}
