use crate::device::Device;
use crate::sizing::Resistor;

pub const NAME: &str = "r3";
pub const PORTS: [&str; 3] = ["a", "b", "sub"];

/// Units in series
pub fn devices(r3: &Resistor) -> Vec<Device> {
    let node = |index: u32| match index {
        0 => "a".to_string(),
        index if index == r3.units => "b".to_string(),
        index => format!("n{index}"),
    };
    (0..r3.units).map(|index| Device::resistor(&format!("r{index}"), r3.length_um, [&node(index), &node(index + 1), "sub"])).collect()
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn units_run_in_series_from_a_to_b() {
        let devices = devices(&Resistor { units: 4, length_um: 6.77 });
        let nets: Vec<(&str, &str)> = devices.iter().map(|device| (device.nets[0].as_str(), device.nets[1].as_str())).collect();
        assert_eq!(nets, [("a", "n1"), ("n1", "n2"), ("n2", "n3"), ("n3", "b")]);
        assert!(devices.iter().all(|device| device.l == 6.77 && device.nets[2] == "sub"));
        let single = super::devices(&Resistor { units: 1, length_um: 20.0 });
        assert_eq!((single[0].nets[0].as_str(), single[0].nets[1].as_str()), ("a", "b"));
    }
}
