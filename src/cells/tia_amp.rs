use crate::design::Design;
use crate::device::Device;

pub const NAME: &str = "tia_amp";
pub use super::miller::PORTS;

/// A1, the amplifier that holds the summing node at vrefi.
pub fn devices(design: &Design) -> Vec<Device> {
    super::miller::devices(&design.tia_amp)
}
