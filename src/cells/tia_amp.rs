use crate::device::Device;
use crate::sizing::Sizing;

pub const NAME: &str = "tia_amp";
pub use super::miller::PORTS;

/// A1, the TIA amplifier
pub fn devices(sizing: &Sizing) -> Vec<Device> {
    super::miller::devices(&sizing.tia_amp.sizes)
}
