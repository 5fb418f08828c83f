use serde::Deserialize;
use std::path::Path;

/// Specification corner
#[derive(Clone, Debug, Deserialize, PartialEq)]
pub struct Corner {
    pub name: String,
    pub process: String,
    pub vdd: f64,
    pub temp: i32,
    #[serde(default = "nominal")]
    pub res: String,
    #[serde(default = "nominal")]
    pub cap: String,
}

fn nominal() -> String {
    "nom".into()
}

#[derive(Deserialize)]
struct Limits {
    #[serde(rename = "corner")]
    corners: Vec<Corner>,
}

impl Corner {
    pub fn kelvin(&self) -> f64 {
        self.temp as f64 + 273.15
    }

    /// PTAT, given at 27 C
    pub fn ptat(&self, at_27: f64) -> f64 {
        at_27 * self.kelvin() / 300.15
    }
}

/// Corners in file order
pub fn read(path: &Path) -> Result<Vec<Corner>, String> {
    let text = std::fs::read_to_string(path).map_err(|error| format!("{}: {error}", path.display()))?;
    let limits: Limits = toml::from_str(&text).map_err(|error| format!("{}: {error}", path.display()))?;
    if limits.corners.is_empty() {
        return Err(format!("{}: no [[corner]]", path.display()));
    }
    Ok(limits.corners)
}

/// Passives as ngspice measures them
#[derive(Clone, Debug, PartialEq)]
pub struct Passives {
    pub xhigh_ohm_per_um: f64,
    pub xhigh_heads_ohm: f64,
    pub mim_ff_per_um2: f64,
    pub mim_ff_per_um: f64,
}

const PASSIVE_COLUMNS: [&str; 8] = ["corner", "celsius", "res", "cap", "xhigh_ohm_per_um", "xhigh_heads_ohm", "mim_ff_per_um2", "mim_ff_per_um"];

impl Passives {
    pub fn read(folder: &Path, corner: &Corner) -> Result<Passives, String> {
        let path = folder.join(format!("passives_{}.csv", corner.name));
        let text = std::fs::read_to_string(&path).map_err(|error| format!("no passives for corner {} ({}: {error})", corner.name, path.display()))?;
        let lines: Vec<&str> = text.lines().filter(|line| !line.starts_with('#') && !line.trim().is_empty()).collect();
        if lines.len() != 2 || lines[0].split(',').map(str::trim).ne(PASSIVE_COLUMNS) {
            return Err(format!("{}: expected the header {} and one row", path.display(), PASSIVE_COLUMNS.join(",")));
        }
        let cells: Vec<&str> = lines[1].split(',').map(str::trim).collect();
        if cells.len() != PASSIVE_COLUMNS.len() {
            return Err(format!("{}: {} cells where the header has {}", path.display(), cells.len(), PASSIVE_COLUMNS.len()));
        }
        let swept = (cells[0], cells[1].parse::<i32>().ok(), cells[2], cells[3]);
        if swept != (corner.name.as_str(), Some(corner.temp), corner.res.as_str(), corner.cap.as_str()) {
            return Err(format!("{}: swept at {swept:?}, not at corner {} ({} C, res {}, cap {})", path.display(), corner.name, corner.temp, corner.res, corner.cap));
        }
        let mut values = [0.0; 4];
        for (slot, (cell, name)) in values.iter_mut().zip(cells[4..].iter().zip(&PASSIVE_COLUMNS[4..])) {
            *slot = cell.parse().ok().filter(|value: &f64| value.is_finite()).ok_or_else(|| format!("{}: {name} = '{cell}' is not a number", path.display()))?;
        }
        Ok(Passives {
            xhigh_ohm_per_um: values[0],
            xhigh_heads_ohm: values[1],
            mim_ff_per_um2: values[2],
            mim_ff_per_um: values[3],
        })
    }

    /// l in um, extracted width
    pub fn xhigh(&self, l: f64) -> f64 {
        self.xhigh_ohm_per_um * l + self.xhigh_heads_ohm
    }

    /// Unit length in um
    pub fn xhigh_length(&self, value: f64) -> f64 {
        (value - self.xhigh_heads_ohm) / self.xhigh_ohm_per_um
    }

    /// Per unit, on layout grid
    pub fn unit_length(&self, value: f64, units: u32) -> f64 {
        let steps = self.xhigh_length(value / units as f64) * 1000.0 / crate::tech::GRID as f64;
        steps.round() * crate::tech::GRID as f64 / 1000.0
    }

    /// Drawn at tt, read here
    pub fn drawn(&self, value_at_tt: f64, units: u32, tt: &Passives) -> f64 {
        units as f64 * self.xhigh(tt.unit_length(value_at_tt, units))
    }

    /// Sides in um, in farads
    pub fn mim(&self, w: f64, l: f64) -> f64 {
        (self.mim_ff_per_um2 * w * l + 2.0 * self.mim_ff_per_um * (w + l)) * 1e-15
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn root() -> &'static Path {
        Path::new(env!("CARGO_MANIFEST_DIR"))
    }

    #[test]
    fn specification_corners_read() {
        let corners = read(&root().join("signoff/ambient_tia.limits.toml")).unwrap();
        let names: Vec<&str> = corners.iter().map(|corner| corner.name.as_str()).collect();
        assert_eq!(names, ["tt", "slow_cold", "fast_hot"]);
        assert_eq!((corners[1].process.as_str(), corners[1].temp, corners[1].res.as_str()), ("ss", -40, "high"));
        assert!((corners[1].ptat(0.2) - 0.2 * 233.15 / 300.15).abs() < 1e-12);
    }

    #[test]
    fn passives_hold_the_kit_values_at_tt() {
        let corners = read(&root().join("signoff/ambient_tia.limits.toml")).unwrap();
        let passives = Passives::read(&root().join("gmid/tables"), &corners[0]).unwrap();
        // 2 kOhm/sq over 1.354 um, and 2 fF/um2
        assert!((passives.xhigh_ohm_per_um * 1.354 / 2000.0 - 1.0).abs() < 0.01);
        assert!((passives.mim(60.0, 60.0) / 7.236e-12 - 1.0).abs() < 0.01);
        // four units of 10 kOhm land within one 5 nm step of 40 kOhm
        let step = 4.0 * passives.xhigh_ohm_per_um * 0.005;
        assert!((passives.drawn(40e3, 4, &passives) - 40e3).abs() <= step / 2.0);
        assert_eq!(passives.unit_length(40e3, 4) * 1000.0 % 5.0, 0.0);
    }

    #[test]
    fn passives_of_another_corner_are_refused() {
        let folder = std::env::temp_dir().join(format!("legar-passives-{}", std::process::id()));
        std::fs::create_dir_all(&folder).unwrap();
        std::fs::copy(root().join("gmid/tables/passives_tt.csv"), folder.join("passives_slow_cold.csv")).unwrap();
        let corners = read(&root().join("signoff/ambient_tia.limits.toml")).unwrap();
        let error = Passives::read(&folder, &corners[1]).unwrap_err();
        let missing = Passives::read(&folder, &corners[2]).unwrap_err();
        std::fs::remove_dir_all(&folder).unwrap();
        assert!(error.contains("not at corner slow_cold"), "{error}");
        assert!(missing.contains("no passives for corner fast_hot"), "{missing}");
    }

    #[test]
    fn missing_limits_file_fails() {
        assert!(read(&root().join("tests/cases/no_such_limits.toml")).unwrap_err().contains("no_such_limits.toml"));
    }
}
