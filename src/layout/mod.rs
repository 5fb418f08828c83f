pub mod mim;
pub mod miller;
pub mod mos;
pub mod place;
pub mod resistor;
pub mod ring;
pub mod sc_servo;
pub mod wiring;
pub mod via;

pub use crate::gds::Cell;
