use std::path::Path;

pub fn write_all(_folder: &Path) -> Result<(), String> {
    Err("no test cells yet".into())
}
