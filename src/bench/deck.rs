//! Bench decks: signoff's header, the resistor stand-in and one ngspice run

use crate::ngspice::{self, Figures};
use std::path::Path;

/// res_xhigh_po stand-in
pub const STANDIN: &str = "models/res_xhigh_po.spice";

pub fn environment(name: &str) -> Result<String, String> {
    std::env::var(name).map_err(|_| format!("{name} is not set; legar runs its benches as signoff command benches"))
}

/// ngspice keeps the first definition of a subcircuit, so the stand-in must come
/// ahead of the header, and signoff's own [spice] includes come after it.
pub fn deck(root: &Path, bench: &str, header: &str, netlist: &str) -> Result<String, String> {
    deck_with(root, bench, header, netlist, &[], &[])
}

/// A deck with files of the project's own (paths from the root) and parameters after
/// signoff's includes
pub fn deck_with(root: &Path, bench: &str, header: &str, netlist: &str, includes: &[&str], params: &[(&str, f64)]) -> Result<String, String> {
    let path = root.join("benches").join(format!("{bench}.sp"));
    let text = std::fs::read_to_string(&path).map_err(|error| format!("{}: {error}", path.display()))?;
    let (title, body) = text.split_once('\n').ok_or_else(|| format!("{}: no line after the title", path.display()))?;
    let standin = root.join(STANDIN);
    let standin = std::fs::canonicalize(&standin).map_err(|error| format!("the resistor stand-in {}: {error}", standin.display()))?;
    let mut own = String::new();
    for include in includes {
        let file = root.join(include);
        let file = std::fs::canonicalize(&file).map_err(|error| format!("{}: {error}", file.display()))?;
        own.push_str(&format!(".include \"{}\"\n", file.display()));
    }
    let params: String = params.iter().map(|(name, value)| format!(".param {name} = {value:e}\n")).collect();
    Ok(format!("{title}\n.include \"{}\"\n.include \"{header}\"\n.include \"{netlist}\"\n{own}{params}{body}", standin.display()))
}

/// One bench at signoff's corner
pub fn simulate(root: &Path, bench: &str) -> Result<Figures, String> {
    let (header, netlist, folder) = (environment("SIGNOFF_HEADER")?, environment("SIGNOFF_NETLIST")?, environment("SIGNOFF_DIR")?);
    let text = deck(root, bench, &header, &netlist)?;
    ngspice::run(&Path::new(&folder).join(bench), &text)
}

#[cfg(test)]
mod tests {
    use super::*;

    fn root() -> &'static Path {
        Path::new(env!("CARGO_MANIFEST_DIR"))
    }

    #[test]
    fn standin_comes_ahead_of_the_header() {
        let text = deck(root(), "tia_amp", "/h/header.spice", "/n/cells.spice").unwrap();
        let lines: Vec<&str> = text.lines().collect();
        assert!(lines[0].starts_with("* tia_amp"), "{}", lines[0]);
        assert!(lines[1].starts_with(".include \"/") && lines[1].ends_with("models/res_xhigh_po.spice\""), "{}", lines[1]);
        assert_eq!(lines[2..4], [".include \"/h/header.spice\"", ".include \"/n/cells.spice\""]);
    }

    #[test]
    fn parameters_follow_the_includes() {
        let text = deck_with(root(), "tia_amp", "/h/header.spice", "/n/cells.spice", &["benches/sc_servo_bench.spice"], &[("period", 2e-6), ("vrefi_level", 0.155356)]).unwrap();
        let lines: Vec<&str> = text.lines().collect();
        assert_eq!(lines[3], ".include \"/n/cells.spice\"");
        assert!(lines[4].starts_with(".include \"/") && lines[4].ends_with("benches/sc_servo_bench.spice\""), "{}", lines[4]);
        assert_eq!(lines[5..7], [".param period = 2e-6", ".param vrefi_level = 1.55356e-1"]);
        let error = deck_with(root(), "tia_amp", "h", "n", &["benches/no_such_part.spice"], &[]).unwrap_err();
        assert!(error.contains("benches/no_such_part.spice") && error.contains("No such file"), "{error}");
    }

    /// One unit's resistance and noise
    fn unit(test: &str, standin: bool, celsius: f64) -> (f64, f64) {
        let library = crate::ngspice::model_library("sky130A").unwrap();
        let include = if standin { format!(".include {}\n", root().join(STANDIN).display()) } else { String::new() };
        let deck = format!(
            "* one res_xhigh_po unit\n{include}.lib {library} tt\n.temp {celsius}\ni1 0 a dc 1u ac 1\n\
             x1 a 0 0 sky130_fd_pr__res_xhigh_po_1p41 l=20\n.control\nop\nlet r = v(a)/1u\necho \"r = $&r\"\n\
             noise v(a) i1 lin 1 16e3 16e3\nlet noise = onoise_spectrum\necho \"noise = $&noise\"\n.endc\n.end\n"
        );
        let folder = root().join("build/tests").join(format!("{test}_{standin}_{celsius}"));
        let figures = crate::ngspice::run(&folder, &deck).unwrap();
        (figures["r"], figures["noise"])
    }

    #[test]
    fn standin_reads_as_the_kit_at_27_c() {
        let (kit, kit_noise) = unit("standin_kit", false, 27.0);
        let (standin, _) = unit("standin_kit", true, 27.0);
        assert!((standin / kit - 1.0).abs() < 0.01, "stand-in {standin} against the kit's {kit}");
        // the kit's body is noiseless, so only its heads are heard
        assert!(kit_noise < 0.1 * (4.0 * 1.380649e-23 * 300.15 * kit).sqrt(), "{kit_noise}");
    }

    #[test]
    fn standin_has_the_thermal_noise_of_its_resistance() {
        let (resistance, noise) = unit("standin_noise", true, 27.0);
        let thermal = (4.0 * 1.380649e-23 * 300.15 * resistance).sqrt();
        assert!((noise / thermal - 1.0).abs() < 0.01, "{noise} against 4kTR {thermal}");
    }

    /// The body's tc1 and tc2 at the nominal sheet, worked out from the kit's
    /// coefficients. The heads take under 1 % of the unit and have their own smaller
    /// coefficients.
    #[test]
    fn standin_follows_the_kit_coefficients_to_minus_40_c() {
        let (warm, _) = unit("standin_coefficients", true, 27.0);
        let (cold, _) = unit("standin_coefficients", true, -40.0);
        let (tc1, tc2) = (-1.47e-3 - 5e-7 * 2000.0, 2.7e-6);
        let body = |celsius: f64| 1.0 + tc1 * (celsius - 25.0) + tc2 * (celsius - 25.0).powi(2);
        let hand = body(-40.0) / body(27.0);
        assert!((cold / warm / hand - 1.0).abs() < 0.005, "{} against {hand}", cold / warm);
    }

    #[test]
    fn missing_bench_or_standin_fails() {
        let error = deck(root(), "no_such_bench", "h", "n").unwrap_err();
        assert!(error.contains("benches/no_such_bench.sp") && error.contains("No such file"), "{error}");
        let error = deck(&root().join("tests/cases"), "tia_amp", "h", "n").unwrap_err();
        assert!(error.contains("tests/cases/benches/tia_amp.sp"), "{error}");

        // a root with the bench but without models/
        let bare = root().join("build/tests/bench_without_standin");
        let _ = std::fs::remove_dir_all(&bare);
        std::fs::create_dir_all(bare.join("benches")).unwrap();
        std::fs::copy(root().join("benches/tia_amp.sp"), bare.join("benches/tia_amp.sp")).unwrap();
        let error = deck(&bare, "tia_amp", "h", "n").unwrap_err();
        assert!(error.contains("the resistor stand-in") && error.contains("models/res_xhigh_po.spice") && error.contains("No such file"), "{error}");
    }
}
