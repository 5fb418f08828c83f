pub mod miller;
pub mod tia_amp;
