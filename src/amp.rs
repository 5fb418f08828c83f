use serde::Deserialize;
use std::path::Path;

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

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Kind {
    Nfet,
    Pfet,
    ResXhigh,
    Mim,
}

/// One drawn device; a transistor of n fingers is n parallel instances of w and l.
#[derive(Clone, Debug, PartialEq)]
pub struct Device {
    pub name: String,
    pub kind: Kind,
    pub w: f64,
    pub l: f64,
    pub fingers: u32,
    /// d g s b for a transistor, r0 r1 sub for a resistor, top bottom for a MIM
    pub nets: Vec<String>,
}

pub const PORTS: [&str; 6] = ["inp", "inn", "out", "ibias", "vdd", "vss"];

/// Width of the res_xhigh_po that Magic extracts as the _1p41 model.
pub const RES_WIDTH: f64 = 1.41;

pub fn read(path: &Path) -> Result<AmpSizes, String> {
    let text = std::fs::read_to_string(path).map_err(|error| format!("{}: {error}", path.display()))?;
    let design: DesignFile = toml::from_str(&text).map_err(|error| format!("{}: {error}", path.display()))?;
    check(&design.tia_amp).map_err(|error| format!("{}: tia_amp.{error}", path.display()))?;
    Ok(design.tia_amp)
}

fn check_finger(name: &str, finger: &Finger, min_w: f64, min_l: f64) -> Result<(), String> {
    if !(finger.w >= min_w && finger.w <= 100.0) {
        return Err(format!("{name}.w = {} is outside {min_w} to 100 um", finger.w));
    }
    if !(finger.l >= min_l && finger.l <= 100.0) {
        return Err(format!("{name}.l = {} is outside {min_l} to 100 um", finger.l));
    }
    if finger.fingers == 0 || finger.fingers > 64 {
        return Err(format!("{name}.fingers = {} is outside 1 to 64", finger.fingers));
    }
    Ok(())
}

pub fn check(sizes: &AmpSizes) -> Result<(), String> {
    // nfet_01v8 and pfet_01v8 minima
    check_finger("bias_n", &sizes.bias_n, 0.42, 0.15)?;
    check_finger("bias_p", &sizes.bias_p, 0.42, 0.15)?;
    check_finger("pair", &sizes.pair, 0.42, 0.15)?;
    check_finger("mirror", &sizes.mirror, 0.42, 0.15)?;
    check_finger("output", &sizes.output, 0.42, 0.15)?;
    for (name, count) in [("tail_fingers", sizes.tail_fingers), ("sink_fingers", sizes.sink_fingers)] {
        if count == 0 || count > 64 {
            return Err(format!("{name} = {count} is outside 1 to 64"));
        }
    }
    if !(sizes.ibias_ua > 0.0 && sizes.ibias_ua <= 20.0) {
        return Err(format!("ibias_ua = {} is outside 0 to 20", sizes.ibias_ua));
    }
    if !(sizes.rz_length >= 2.0 && sizes.rz_length <= 200.0) {
        return Err(format!("rz_length = {} is outside 2 to 200 um", sizes.rz_length));
    }
    if !(sizes.cc_side >= 2.0 && sizes.cc_side <= 100.0) {
        return Err(format!("cc_side = {} is outside 2 to 100 um", sizes.cc_side));
    }
    Ok(())
}

fn device(name: &str, kind: Kind, finger: Finger, fingers: u32, nets: [&str; 4]) -> Device {
    Device { name: name.into(), kind, w: finger.w, l: finger.l, fingers, nets: nets.map(String::from).to_vec() }
}

/// Devices of tia_amp in drawing order. The input pair is ABBA with a dummy at each end.
pub fn devices(sizes: &AmpSizes) -> Vec<Device> {
    let pair = sizes.pair;
    let mut list = vec![
        // bias
        device("mb", Kind::Nfet, sizes.bias_n, 1, ["ibias", "ibias", "vss", "vss"]),
        device("mbn", Kind::Nfet, sizes.bias_n, 1, ["pb", "ibias", "vss", "vss"]),
        device("mbp", Kind::Pfet, sizes.bias_p, 1, ["pb", "pb", "vdd", "vdd"]),
        device("mt", Kind::Pfet, sizes.bias_p, sizes.tail_fingers, ["tail", "pb", "vdd", "vdd"]),
        // input pair
        device("md0", Kind::Pfet, pair, 1, ["tail", "tail", "tail", "tail"]),
        device("m1a", Kind::Pfet, pair, pair.fingers, ["n1", "inn", "tail", "tail"]),
        device("m2a", Kind::Pfet, pair, pair.fingers, ["n2", "inp", "tail", "tail"]),
        device("m2b", Kind::Pfet, pair, pair.fingers, ["n2", "inp", "tail", "tail"]),
        device("m1b", Kind::Pfet, pair, pair.fingers, ["n1", "inn", "tail", "tail"]),
        device("md1", Kind::Pfet, pair, 1, ["tail", "tail", "tail", "tail"]),
        // mirror and second stage
        device("m3", Kind::Nfet, sizes.mirror, 1, ["n1", "n1", "vss", "vss"]),
        device("m4", Kind::Nfet, sizes.mirror, 1, ["n2", "n1", "vss", "vss"]),
        device("m6", Kind::Pfet, sizes.output, sizes.output.fingers, ["out", "n2", "vdd", "vdd"]),
        device("m7", Kind::Nfet, sizes.bias_n, sizes.sink_fingers, ["out", "ibias", "vss", "vss"]),
    ];
    let rz = Finger { w: RES_WIDTH, l: sizes.rz_length, fingers: 1 };
    let cc = Finger { w: sizes.cc_side, l: sizes.cc_side, fingers: 1 };
    let mut rz = device("rz", Kind::ResXhigh, rz, 1, ["n2", "nc", "vss", ""]);
    rz.nets.truncate(3);
    let mut cc = device("cc", Kind::Mim, cc, 1, ["nc", "out", "", ""]);
    cc.nets.truncate(2);
    list.push(rz);
    list.push(cc);
    list
}

pub fn build(design: &Path, folder: &Path) -> Result<(), String> {
    let sizes = read(design)?;
    let list = devices(&sizes);
    let spice = crate::netlist::subcircuit("tia_amp", &PORTS, &list);
    let spice_folder = folder.join("spice");
    std::fs::create_dir_all(&spice_folder).map_err(|error| format!("{}: {error}", spice_folder.display()))?;
    let path = spice_folder.join("tia_amp.spice");
    std::fs::write(&path, spice).map_err(|error| format!("{}: {error}", path.display()))?;
    let cell = crate::layout::tia_amp::draw(&list, &PORTS);
    crate::gds::write(&[cell], &folder.join("gds").join("tia_amp.gds"))
}

#[cfg(test)]
mod tests {
    use super::*;

    fn sizes() -> AmpSizes {
        read(Path::new(concat!(env!("CARGO_MANIFEST_DIR"), "/designs/ambient_tia.toml"))).unwrap()
    }

    #[test]
    fn design_file_reads() {
        let sizes = sizes();
        assert_eq!(sizes.tail_fingers, 14);
        assert_eq!(sizes.pair.fingers, 4);
    }

    #[test]
    fn pair_is_abba_with_end_dummies() {
        let names: Vec<String> = devices(&sizes()).iter().filter(|device| device.nets.get(3).map(String::as_str) == Some("tail")).map(|device| device.name.clone()).collect();
        assert_eq!(names, ["md0", "m1a", "m2a", "m2b", "m1b", "md1"]);
    }

    #[test]
    fn missing_design_fails_with_its_path() {
        let error = read(Path::new("tests/cases/no_such_design.toml")).unwrap_err();
        assert!(error.contains("no_such_design.toml"), "{error}");
    }

    #[test]
    fn garbled_design_fails() {
        let error = read(Path::new(concat!(env!("CARGO_MANIFEST_DIR"), "/tests/cases/garbled_design.toml"))).unwrap_err();
        assert!(error.contains("garbled_design.toml"), "{error}");
    }

    #[test]
    fn unknown_key_fails() {
        let text = std::fs::read_to_string(concat!(env!("CARGO_MANIFEST_DIR"), "/designs/ambient_tia.toml")).unwrap();
        let text = text.replace("rz_length", "rz_lenght");
        assert!(toml::from_str::<DesignFile>(&text).is_err());
    }

    #[test]
    fn width_just_under_minimum_fails() {
        let mut sizes = sizes();
        sizes.mirror.w = 0.41;
        assert!(check(&sizes).unwrap_err().contains("mirror.w"));
        sizes.mirror.w = 0.42;
        assert!(check(&sizes).is_ok());
    }

    #[test]
    fn zero_fingers_fail() {
        let mut sizes = sizes();
        sizes.output.fingers = 0;
        assert!(check(&sizes).unwrap_err().contains("output.fingers"));
    }
}
