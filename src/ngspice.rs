use std::collections::BTreeMap;
use std::path::Path;
use std::process::Command;

/// Printed as `name = value`
pub type Figures = BTreeMap<String, f64>;

/// Lines that mean ngspice went wrong even where it exits with 0, as control
/// scripts do after a failed command.
fn is_error(line: &str) -> bool {
    let line = line.trim_start();
    line.starts_with("Error") || line.starts_with("ERROR") || line.contains("Error:") || line.contains("Warning from checkvalid") || line.contains("fatal")
}

fn is_name(word: &str) -> bool {
    let mut chars = word.chars();
    matches!(chars.next(), Some(first) if first.is_ascii_alphabetic() || first == '_') && chars.all(|c| c.is_ascii_alphanumeric() || c == '_')
}

pub fn parse(text: &str) -> Result<Figures, String> {
    let mut figures = Figures::new();
    for (index, line) in text.lines().enumerate() {
        let Some((name, value)) = line.split_once(" = ") else { continue };
        let name = name.trim();
        if !is_name(name) {
            continue;
        }
        let number: f64 = value.trim().parse().map_err(|_| format!("line {}: {name} = {} is not a number", index + 1, value.trim()))?;
        if !number.is_finite() {
            return Err(format!("line {}: {name} = {number} is not finite", index + 1));
        }
        if figures.insert(name.to_string(), number).is_some() {
            return Err(format!("line {}: {name} is printed twice", index + 1));
        }
    }
    Ok(figures)
}

pub fn figure(figures: &Figures, name: &str) -> Result<f64, String> {
    figures.get(name).copied().ok_or_else(|| format!("ngspice printed no {name}"))
}

/// Output kept in deck.log
pub fn run(folder: &Path, deck: &str) -> Result<Figures, String> {
    run_program("ngspice", folder, deck)
}

fn run_program(program: &str, folder: &Path, deck: &str) -> Result<Figures, String> {
    std::fs::create_dir_all(folder).map_err(|error| format!("{}: {error}", folder.display()))?;
    std::fs::write(folder.join("deck.sp"), deck).map_err(|error| format!("{}: {error}", folder.display()))?;
    // ngspice reads .spiceinit from its folder; built with OpenMP it runs two threads
    // by default and does not heed OMP_NUM_THREADS.
    std::fs::write(folder.join(".spiceinit"), "set num_threads=1\n").map_err(|error| format!("{}: {error}", folder.display()))?;
    let output = Command::new(program)
        .args(["-b", "deck.sp"])
        .current_dir(folder)
        .env("OMP_NUM_THREADS", "1")
        .output()
        .map_err(|error| format!("{program}: {error}"))?;
    let stdout = String::from_utf8_lossy(&output.stdout);
    let stderr = String::from_utf8_lossy(&output.stderr);
    let log = folder.join("deck.log");
    std::fs::write(&log, format!("{stdout}{stderr}")).map_err(|error| format!("{}: {error}", log.display()))?;
    if !output.status.success() {
        return Err(format!("ngspice failed ({}), see {}", output.status, log.display()));
    }
    if let Some(line) = stdout.lines().chain(stderr.lines()).find(|line| is_error(line)) {
        return Err(format!("ngspice: {}, see {}", line.trim(), log.display()));
    }
    parse(&stdout)
}

pub fn model_library(kit: &str) -> Result<String, String> {
    let root = std::env::var("PDK_ROOT").map_err(|_| "PDK_ROOT is not set".to_string())?;
    let path = Path::new(&root).join(kit).join("libs.tech/combined/sky130.lib.spice");
    if !path.is_file() {
        return Err(format!("kit {kit} has no ngspice models at {}", path.display()));
    }
    Ok(path.display().to_string())
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn reads_figures_and_skips_other_lines() {
        let text = "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\ngain_db = 94.1\nugbw_mhz = 3.5e0\n";
        let figures = parse(text).unwrap();
        assert_eq!(figures.len(), 2);
        assert_eq!(figure(&figures, "gain_db").unwrap(), 94.1);
    }

    #[test]
    fn garbled_value_fails() {
        assert!(parse("gain_db = 9x4\n").unwrap_err().contains("line 1"));
        let error = parse("gain_db = nan\n").unwrap_err();
        assert!(error.contains("line 1: gain_db = NaN is not finite"), "{error}");
    }

    #[test]
    fn name_printed_twice_fails() {
        assert!(parse("a = 1\na = 2\n").unwrap_err().contains("twice"));
    }

    #[test]
    fn missing_figure_fails() {
        assert!(figure(&parse("a = 1\n").unwrap(), "b").unwrap_err().contains("no b"));
    }

    #[test]
    fn control_errors_are_caught() {
        assert!(is_error("Error: no such vector gm"));
        assert!(is_error("Warning from checkvalid: vector x is not available or has zero length."));
        assert!(!is_error("Note: Simulation executed from .control section"));
    }

    #[test]
    fn unknown_kit_fails() {
        assert!(model_library("nokit").unwrap_err().contains("nokit"));
    }

    const BROKEN_DECK: &str = "* broken deck\n.control\nlet x = nosuchvector\necho \"x = $&x\"\n.endc\n.end\n";

    fn test_folder(name: &str) -> std::path::PathBuf {
        let folder = Path::new(env!("CARGO_MANIFEST_DIR")).join("build/tests").join(name);
        let _ = std::fs::remove_dir_all(&folder);
        folder
    }

    /// A missing binary fails as well, so the error must be the one ngspice gives
    /// after it has read the deck, with its own complaint in the log.
    #[test]
    fn failed_run_fails() {
        let folder = test_folder("ngspice_failed_run");
        let error = run(&folder, BROKEN_DECK).unwrap_err();
        let log = folder.join("deck.log");
        assert!(error.contains("ngspice failed") && error.contains(&log.display().to_string()), "{error}");
        let text = std::fs::read_to_string(&log).unwrap();
        assert!(text.contains("vector nosuchvector is not available"), "{text}");
    }

    #[test]
    fn missing_program_fails() {
        let folder = test_folder("ngspice_missing_program");
        let error = run_program("nosuch_ngspice", &folder, BROKEN_DECK).unwrap_err();
        assert!(error.contains("nosuch_ngspice") && error.contains("No such file"), "{error}");
        assert!(!folder.join("deck.log").exists());
    }
}
