pub mod miller;
pub mod r3;
pub mod tia_amp;
pub mod servo_amp;
pub mod sc_servo;
