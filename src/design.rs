use serde::Deserialize;
use std::path::{Path, PathBuf};

/// A transistor's finger and how many of them. For a common-centroid pair or
/// mirror the count is per half of the ABBA pattern.
#[derive(Clone, Copy, Debug, Deserialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct Finger {
    pub w: f64,
    pub l: f64,
    #[serde(default = "one")]
    pub fingers: u32,
}

fn one() -> u32 {
    1
}

/// Sizes of a two-stage Miller amplifier, in um.
#[derive(Clone, Debug, Deserialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct AmpSizes {
    pub ibias_ua: f64,
    pub bias_n: Finger,
    pub bias_p: Finger,
    pub tail_fingers: u32,
    pub sink_fingers: u32,
    pub pair: Finger,
    pub mirror: Finger,
    pub output: Finger,
    pub rz_length: f64,
    pub cc_side: f64,
}

#[derive(Debug, Deserialize)]
#[serde(deny_unknown_fields)]
struct DesignFile {
    tia_amp: AmpSizes,
}

/// The design file as read and checked.
#[derive(Clone, Debug)]
pub struct Design {
    pub path: PathBuf,
    pub tia_amp: AmpSizes,
}

/// Limits of the design reader, in um where they are lengths.
pub const MAX_LENGTH: f64 = 100.0;
pub const MAX_FINGERS: u32 = 64;
pub const MAX_IBIAS_UA: f64 = 20.0;
pub const RZ_LENGTH: (f64, f64) = (2.0, 200.0);
pub const CC_SIDE: (f64, f64) = (2.0, 100.0);

pub fn read(path: &Path) -> Result<Design, String> {
    let text = std::fs::read_to_string(path).map_err(|error| format!("{}: {error}", path.display()))?;
    let file: DesignFile = toml::from_str(&text).map_err(|error| format!("{}: {error}", path.display()))?;
    check_amp(&file.tia_amp).map_err(|error| format!("{}: tia_amp.{error}", path.display()))?;
    Ok(Design { path: path.to_path_buf(), tia_amp: file.tia_amp })
}

/// Lengths come to the layout in nm, so a length off the 5 nm grid is refused here
/// rather than left for DRC.
pub fn on_grid(key: &str, value: f64) -> Result<(), String> {
    let steps = value * 1000.0 / crate::tech::GRID as f64;
    if (steps - steps.round()).abs() > 1e-6 {
        return Err(format!("{key} = {value} um is not on the {} nm grid", crate::tech::GRID));
    }
    Ok(())
}

fn within(key: &str, value: f64, low: f64, high: f64, unit: &str) -> Result<(), String> {
    if !(value >= low && value <= high) {
        return Err(format!("{key} = {value} is outside {low} to {high}{unit}"));
    }
    Ok(())
}

fn count(key: &str, value: u32) -> Result<(), String> {
    if value == 0 || value > MAX_FINGERS {
        return Err(format!("{key} = {value} is outside 1 to {MAX_FINGERS}"));
    }
    Ok(())
}

fn check_finger(name: &str, finger: &Finger) -> Result<(), String> {
    let min_w = crate::geom::um(crate::tech::MOS_MIN_W);
    let min_l = crate::geom::um(crate::tech::MOS_MIN_L);
    within(&format!("{name}.w"), finger.w, min_w, MAX_LENGTH, " um")?;
    on_grid(&format!("{name}.w"), finger.w)?;
    within(&format!("{name}.l"), finger.l, min_l, MAX_LENGTH, " um")?;
    on_grid(&format!("{name}.l"), finger.l)?;
    count(&format!("{name}.fingers"), finger.fingers)
}

pub fn check_amp(sizes: &AmpSizes) -> Result<(), String> {
    within("ibias_ua", sizes.ibias_ua, f64::MIN_POSITIVE, MAX_IBIAS_UA, " uA")?;
    check_finger("bias_n", &sizes.bias_n)?;
    check_finger("bias_p", &sizes.bias_p)?;
    count("tail_fingers", sizes.tail_fingers)?;
    count("sink_fingers", sizes.sink_fingers)?;
    check_finger("pair", &sizes.pair)?;
    check_finger("mirror", &sizes.mirror)?;
    check_finger("output", &sizes.output)?;
    within("rz_length", sizes.rz_length, RZ_LENGTH.0, RZ_LENGTH.1, " um")?;
    on_grid("rz_length", sizes.rz_length)?;
    within("cc_side", sizes.cc_side, CC_SIDE.0, CC_SIDE.1, " um")?;
    on_grid("cc_side", sizes.cc_side)
}

#[cfg(test)]
mod tests {
    use super::*;

    fn case(name: &str) -> PathBuf {
        Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases").join(name)
    }

    /// A design file with every key at a plain value, and one line replaced.
    fn text(key: &str, line: &str) -> String {
        let lines = [
            ("ibias_ua", "ibias_ua = 1.0"),
            ("bias_n", "bias_n = { w = 2.0, l = 4.0 }"),
            ("bias_p", "bias_p = { w = 3.0, l = 4.0 }"),
            ("tail_fingers", "tail_fingers = 14"),
            ("sink_fingers", "sink_fingers = 10"),
            ("pair", "pair = { w = 20.0, l = 2.0, fingers = 4 }"),
            ("mirror", "mirror = { w = 4.0, l = 16.0, fingers = 1 }"),
            ("output", "output = { w = 5.0, l = 0.7, fingers = 2 }"),
            ("rz_length", "rz_length = 20.0"),
            ("cc_side", "cc_side = 60.0"),
        ];
        let mut text = String::from("[tia_amp]\n");
        for (name, default) in lines {
            text.push_str(if name == key { line } else { default });
            text.push('\n');
        }
        text
    }

    fn check_text(text: &str) -> Result<(), String> {
        let file: DesignFile = toml::from_str(text).map_err(|error| error.to_string())?;
        check_amp(&file.tia_amp)
    }

    #[test]
    fn project_design_reads() {
        let design = read(&Path::new(env!("CARGO_MANIFEST_DIR")).join("designs/ambient_tia.toml")).unwrap();
        assert!(design.path.ends_with("designs/ambient_tia.toml"));
        assert!(check_text(&text("", "")).is_ok());
    }

    #[test]
    fn missing_design_fails_with_its_path() {
        let error = read(&case("no_such_design.toml")).unwrap_err();
        assert!(error.contains("no_such_design.toml") && error.contains("No such file"), "{error}");
    }

    #[test]
    fn garbled_design_fails_on_the_garbled_key() {
        let path = case("garbled_design.toml");
        assert!(path.is_file(), "the case file is missing");
        let error = read(&path).unwrap_err();
        assert!(error.contains("garbled_design.toml") && error.contains("cc_side") && error.contains("invalid type"), "{error}");
    }

    #[test]
    fn unknown_key_fails() {
        let error = check_text(&text("rz_length", "rz_lenght = 20.0")).unwrap_err();
        assert!(error.contains("rz_lenght"), "{error}");
    }

    #[test]
    fn every_limit_holds_just_inside_and_fails_just_outside() {
        // key, the line just inside, the line just outside, the words of the error
        let cases = [
            ("ibias_ua", "ibias_ua = 20.0", "ibias_ua = 20.001", "ibias_ua"),
            ("ibias_ua", "ibias_ua = 0.001", "ibias_ua = 0.0", "ibias_ua"),
            ("pair", "pair = { w = 0.42, l = 2.0, fingers = 4 }", "pair = { w = 0.415, l = 2.0, fingers = 4 }", "pair.w"),
            ("pair", "pair = { w = 100.0, l = 2.0, fingers = 4 }", "pair = { w = 100.005, l = 2.0, fingers = 4 }", "pair.w"),
            ("mirror", "mirror = { w = 2.0, l = 0.15, fingers = 2 }", "mirror = { w = 2.0, l = 0.145, fingers = 2 }", "mirror.l"),
            ("mirror", "mirror = { w = 2.0, l = 100.0, fingers = 2 }", "mirror = { w = 2.0, l = 100.005, fingers = 2 }", "mirror.l"),
            ("output", "output = { w = 5.0, l = 0.7, fingers = 1 }", "output = { w = 5.0, l = 0.7, fingers = 0 }", "output.fingers"),
            ("output", "output = { w = 5.0, l = 0.7, fingers = 64 }", "output = { w = 5.0, l = 0.7, fingers = 65 }", "output.fingers"),
            ("bias_n", "bias_n = { w = 0.42, l = 4.0 }", "bias_n = { w = 0.415, l = 4.0 }", "bias_n.w"),
            ("bias_p", "bias_p = { w = 3.0, l = 100.0 }", "bias_p = { w = 3.0, l = 100.005 }", "bias_p.l"),
            ("tail_fingers", "tail_fingers = 1", "tail_fingers = 0", "tail_fingers"),
            ("tail_fingers", "tail_fingers = 64", "tail_fingers = 65", "tail_fingers"),
            ("sink_fingers", "sink_fingers = 1", "sink_fingers = 0", "sink_fingers"),
            ("sink_fingers", "sink_fingers = 64", "sink_fingers = 65", "sink_fingers"),
            ("rz_length", "rz_length = 2.0", "rz_length = 1.995", "rz_length"),
            ("rz_length", "rz_length = 200.0", "rz_length = 200.005", "rz_length"),
            ("cc_side", "cc_side = 2.0", "cc_side = 1.995", "cc_side"),
            ("cc_side", "cc_side = 100.0", "cc_side = 100.005", "cc_side"),
            ("pair", "pair = { w = 20.0, l = 2.0, fingers = 1 }", "pair = { w = 20.0, l = 2.0, fingers = 0 }", "pair.fingers"),
            ("mirror", "mirror = { w = 2.0, l = 16.0, fingers = 64 }", "mirror = { w = 2.0, l = 16.0, fingers = 65 }", "mirror.fingers"),
        ];
        for (key, inside, outside, words) in cases {
            assert!(check_text(&text(key, inside)).is_ok(), "{inside}: {:?}", check_text(&text(key, inside)));
            let error = check_text(&text(key, outside)).unwrap_err();
            assert!(error.contains(words), "{outside}: {error}");
        }
    }

    #[test]
    fn lengths_off_the_grid_are_refused_by_key() {
        for (key, line, words) in [
            ("pair", "pair = { w = 8.003, l = 2.0, fingers = 4 }", "pair.w = 8.003 um is not on the 5 nm grid"),
            ("output", "output = { w = 5.0, l = 0.702, fingers = 2 }", "output.l = 0.702"),
            ("rz_length", "rz_length = 20.001", "rz_length = 20.001"),
            ("cc_side", "cc_side = 59.999", "cc_side = 59.999"),
        ] {
            let error = check_text(&text(key, line)).unwrap_err();
            assert!(error.contains(words), "{line}: {error}");
        }
        assert!(check_text(&text("pair", "pair = { w = 8.005, l = 2.0, fingers = 4 }")).is_ok());
    }
}
