pub mod miller;
pub mod tia_amp;
pub mod servo_amp;
