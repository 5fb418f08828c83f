use crate::device::Device;
use crate::sizing::Sizing;

pub const NAME: &str = "servo_amp";
pub use super::miller::PORTS;

/// A2, the integrator amplifier
pub fn devices(sizing: &Sizing) -> Vec<Device> {
    super::miller::devices(&sizing.servo_amp.sizes)
}
