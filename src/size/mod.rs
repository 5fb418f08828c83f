//! legar size

pub mod amp;
pub mod corners;
pub mod sc_servo;
pub mod search;

use crate::corner;
use crate::gmid::Tables;
use crate::sizing::{Resistor, SizedAmp, Sizing};
use amp::Which;
use corners::Environment;
use std::path::Path;

/// legar size
pub fn run(root: &Path, design_path: &Path, out: &Path) -> Result<String, String> {
    let start = std::time::Instant::now();
    let lengths = Tables::new(&root.join("gmid/tables"), "sky130A").get("nfet_01v8", "tt", 27).map(|table| (table.lengths[0], table.lengths[table.lengths.len() - 1]))?;
    let corners = corner::read(&root.join("signoff/ambient_tia.limits.toml"))?;
    let names: Vec<String> = corners.iter().map(|corner| corner.name.clone()).collect();
    let design = crate::design::read(design_path, &names, lengths)?;
    let environment = Environment::load(root, &design)?;
    let (tia, tia_count) = amp::size(Which::Tia, &design, &environment)?;
    let (servo, servo_count) = amp::size(Which::Servo, &design, &environment)?;
    let network = &design.network;
    let r3 = Resistor { units: network.r3_units, length_um: environment.corners[0].passives.unit_length(network.r3_kohm * 1e3, network.r3_units) };
    crate::sizing::check_resistor(&r3).map_err(|error| format!("r3: {error}"))?;
    // sc_servo draws each candidate with A2 inside it
    let model = sc_servo::Model::load(&root.join("gmid/tables"), &environment)?;
    let (tia_drawn, servo_drawn) = (SizedAmp { sizes: tia.sizes.clone(), predictions: tia.predictions.clone() }, SizedAmp { sizes: servo.sizes.clone(), predictions: servo.predictions.clone() });
    let parts = sc_servo::Parts { design: design_path.display().to_string(), r3, tia_amp: &tia_drawn, servo_amp: &servo_drawn };
    let sc_servo = sc_servo::size(&design, &environment, &model, &parts)?;
    let sizing = Sizing {
        design: design_path.display().to_string(),
        r3,
        tia_amp: SizedAmp { sizes: tia.sizes, predictions: tia.predictions },
        servo_amp: SizedAmp { sizes: servo.sizes, predictions: servo.predictions },
        sc_servo,
    };
    crate::sizing::write(&sizing, out)?;
    let seconds = start.elapsed().as_secs_f64();
    Ok(format!("legar size: tia_amp {tia_count} and servo_amp {servo_count} candidates judged in {seconds:.3} s"))
}

#[cfg(test)]
pub(crate) mod tests {
    use crate::design::Design;
    use std::path::PathBuf;

    fn root() -> PathBuf {
        PathBuf::from(env!("CARGO_MANIFEST_DIR"))
    }

    /// A design file of its own under build/tests/FOLDER
    pub(crate) fn design_in(folder: &str, text: &str, name: &str) -> Design {
        let folder = root().join("build/tests").join(folder);
        std::fs::create_dir_all(&folder).unwrap();
        let path = folder.join(format!("{name}.toml"));
        std::fs::write(&path, text).unwrap();
        crate::design::read(&path, &["tt", "slow_cold", "fast_hot"].map(String::from), (0.15, 16.0)).unwrap()
    }

    /// Each test reads its own copy, because tests running side by side would read
    /// each other's half-written file.
    pub(crate) fn project(folder: &str, test: &str) -> Design {
        design_in(folder, &std::fs::read_to_string(root().join("designs/ambient_tia.toml")).unwrap(), test)
    }
}
