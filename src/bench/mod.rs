//! legar bench and legar predict-check

pub mod deck;
pub mod predict;
pub mod sc_servo;

use std::path::Path;

/// legar bench NAME
pub fn run(root: &Path, bench: &str) -> Result<(), String> {
    if bench == sc_servo::NAME {
        return sc_servo::run(root);
    }
    for (name, value) in deck::simulate(root, bench)? {
        println!("{name} = {value}");
    }
    Ok(())
}
