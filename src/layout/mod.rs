pub mod mim;
pub mod mos;
pub mod resistor;
pub mod ring;
pub mod tia_amp;
pub mod via;

pub use crate::gds::Cell;
