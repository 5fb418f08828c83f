use std::path::Path;

pub fn build(_design: &Path, _folder: &Path) -> Result<(), String> {
    Err("not yet".into())
}
