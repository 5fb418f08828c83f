//! Each specification corner's tables, passives and bias

use crate::amp::{Conditions, Devices};
use crate::corner::{self, Corner, Passives};
use crate::design::Design;
use crate::gmid::{Table, Tables};
use std::path::Path;

/// One specification corner
pub struct CornerData {
    pub corner: Corner,
    pub passives: Passives,
    pub nfet: Table,
    pub pfet: Table,
    pub factor: f64,
}

/// Sizing inputs
pub struct Environment {
    pub corners: Vec<CornerData>,
    pub width: f64,
}

/// A sizer that took one device for the other would predict the wrong device,
/// which the prediction check must catch.
pub fn table_of(kind: crate::device::Kind) -> &'static str {
    match kind {
        crate::device::Kind::Nfet => "nfet_01v8",
        _ => "pfet_01v8",
    }
}

impl Environment {
    pub fn load(root: &Path, design: &Design) -> Result<Environment, String> {
        let corners = corner::read(&root.join("signoff/ambient_tia.limits.toml"))?;
        let tables = Tables::new(&root.join("gmid/tables"), "sky130A");
        let mut data = Vec::new();
        for corner in corners {
            let nfet = tables.get(table_of(crate::device::Kind::Nfet), &corner.process, corner.temp)?;
            let pfet = tables.get(table_of(crate::device::Kind::Pfet), &corner.process, corner.temp)?;
            let passives = Passives::read(&root.join("gmid/tables"), &corner)?;
            let factor = *design.bias.factors.get(&corner.name).ok_or_else(|| format!("no bias factor for corner {}", corner.name))?;
            data.push(CornerData { corner, passives, nfet, pfet, factor });
        }
        let width = data[0].nfet.width_um;
        if data.iter().any(|item| item.nfet.width_um != width || item.pfet.width_um != width) {
            return Err("the gm/ID tables are swept at different widths".into());
        }
        if data[0].corner.name != "tt" {
            return Err("the specification's first corner must be tt, which scales the resistors".into());
        }
        Ok(Environment { corners: data, width })
    }

    pub fn names(&self) -> Vec<String> {
        self.corners.iter().map(|item| item.corner.name.clone()).collect()
    }

    pub fn conditions<'a>(&'a self, index: usize, design: &Design) -> Conditions<'a> {
        let item = &self.corners[index];
        Conditions {
            corner: &item.corner,
            passives: &item.passives,
            passives_tt: &self.corners[0].passives,
            devices: Devices { nfet: &item.nfet, pfet: &item.pfet },
            bias: design.bias.ibias_ua * 1e-6 * item.factor,
            vrefi: item.corner.ptat(design.bias.vrefi_v),
            vcm: item.corner.ptat(design.bias.vcm_v),
            out: item.corner.ptat(design.bias.vcm_v),
        }
    }
}

#[cfg(test)]
mod tests {
    use super::*;
    use std::path::PathBuf;

    fn root() -> PathBuf {
        PathBuf::from(env!("CARGO_MANIFEST_DIR"))
    }

    fn project(test: &str) -> Design {
        super::super::tests::project("corners", test)
    }

    /// A root of the project's tables, with one table replaced by what change makes
    /// of its text, or left out where change gives none.
    fn root_with(folder: &str, table: &str, change: impl Fn(&str) -> Option<String>) -> PathBuf {
        let fake = root().join("build/tests").join(folder);
        let _ = std::fs::remove_dir_all(&fake);
        std::fs::create_dir_all(fake.join("gmid/tables")).unwrap();
        std::fs::create_dir_all(fake.join("signoff")).unwrap();
        std::os::unix::fs::symlink(root().join("signoff/ambient_tia.limits.toml"), fake.join("signoff/ambient_tia.limits.toml")).unwrap();
        for entry in std::fs::read_dir(root().join("gmid/tables")).unwrap() {
            let path = entry.unwrap().path();
            let copy = fake.join("gmid/tables").join(path.file_name().unwrap());
            if path.file_name().unwrap() != table {
                std::os::unix::fs::symlink(&path, copy).unwrap();
            } else if let Some(text) = change(&std::fs::read_to_string(&path).unwrap()) {
                std::fs::write(copy, text).unwrap();
            }
        }
        fake
    }

    /// pfet table cut short
    #[test]
    fn cut_short_table_stops_the_sizer_with_its_name() {
        let fake = root_with("size_cut_table", "pfet_01v8_tt_27.csv", |text| {
            let lines: Vec<&str> = text.lines().collect();
            Some(lines[..lines.len() - 1810].join("\n") + "\n")
        });
        let error = Environment::load(&fake, &project("cut_table")).err().unwrap();
        assert!(error.contains("pfet_01v8_tt_27.csv") && error.contains("VDS = 1.9 V missing"), "{error}");
    }

    #[test]
    fn missing_table_pair_is_named() {
        let fake = root_with("size_missing_table", "pfet_01v8_ff_85.csv", |_| None);
        let error = Environment::load(&fake, &project("missing_table")).err().unwrap();
        assert!(error.contains("pfet_01v8 at process ff and 85 C"), "{error}");
    }

    #[test]
    fn device_kinds_look_up_their_own_tables() {
        assert_eq!(table_of(crate::device::Kind::Nfet), "nfet_01v8");
        assert_eq!(table_of(crate::device::Kind::Pfet), "pfet_01v8");
    }
}
