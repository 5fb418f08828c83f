use crate::sizing::{AmpSizes, Finger};
use crate::device::{Device, Kind};

/// Ports in netlist order
pub const PORTS: [&str; 6] = ["inp", "inn", "out", "ibias", "vdd", "vss"];

fn mos(name: &str, kind: Kind, finger: Finger, fingers: u32, nets: [&str; 4]) -> Device {
    Device::mos(name, kind, finger.w, finger.l, fingers, nets)
}

/// Devices in drawing order
pub fn devices(sizes: &AmpSizes) -> Vec<Device> {
    let (pair, mirror) = (sizes.pair, sizes.mirror);
    // With an even count each half starts and ends in its source, and the dummies sit
    // on the source. With an odd count the outer halves are drawn drain first, so the
    // dummies share the drain of the n1 side and stay off by their gates.
    let pair_end = if pair.fingers % 2 == 0 { "tail" } else { "n1" };
    let mirror_end = if mirror.fingers % 2 == 0 { "vss" } else { "n1" };
    vec![
        // bias
        mos("mb", Kind::Nfet, sizes.bias_n, 1, ["ibias", "ibias", "vss", "vss"]),
        mos("mbn", Kind::Nfet, sizes.bias_n, 1, ["pb", "ibias", "vss", "vss"]),
        mos("mbp", Kind::Pfet, sizes.bias_p, 1, ["pb", "pb", "vdd", "vdd"]),
        mos("mt", Kind::Pfet, sizes.bias_p, sizes.tail_fingers, ["tail", "pb", "vdd", "vdd"]),
        // input pair
        mos("md0", Kind::Pfet, pair, 1, [pair_end, "tail", "tail", "tail"]),
        mos("m1a", Kind::Pfet, pair, pair.fingers, ["n1", "inn", "tail", "tail"]),
        mos("m2a", Kind::Pfet, pair, pair.fingers, ["n2", "inp", "tail", "tail"]),
        mos("m2b", Kind::Pfet, pair, pair.fingers, ["n2", "inp", "tail", "tail"]),
        mos("m1b", Kind::Pfet, pair, pair.fingers, ["n1", "inn", "tail", "tail"]),
        mos("md1", Kind::Pfet, pair, 1, [pair_end, "tail", "tail", "tail"]),
        // mirror
        mos("md2", Kind::Nfet, mirror, 1, [mirror_end, "vss", "vss", "vss"]),
        mos("m3a", Kind::Nfet, mirror, mirror.fingers, ["n1", "n1", "vss", "vss"]),
        mos("m4a", Kind::Nfet, mirror, mirror.fingers, ["n2", "n1", "vss", "vss"]),
        mos("m4b", Kind::Nfet, mirror, mirror.fingers, ["n2", "n1", "vss", "vss"]),
        mos("m3b", Kind::Nfet, mirror, mirror.fingers, ["n1", "n1", "vss", "vss"]),
        mos("md3", Kind::Nfet, mirror, 1, [mirror_end, "vss", "vss", "vss"]),
        // second stage
        mos("m6", Kind::Pfet, sizes.output, sizes.output.fingers, ["out", "n2", "vdd", "vdd"]),
        mos("m7", Kind::Nfet, sizes.bias_n, sizes.sink_fingers, ["out", "ibias", "vss", "vss"]),
        // compensation
        Device::resistor("rz", sizes.rz_length, ["n2", "nc", "vss"]),
        Device::mim("cc", sizes.cc_side, sizes.cc_side, ["nc", "out"]),
    ]
}

/// Chains on one diffusion each
pub const PAIR_CHAIN: [&str; 6] = ["md0", "m1a", "m2a", "m2b", "m1b", "md1"];
pub const MIRROR_CHAIN: [&str; 6] = ["md2", "m3a", "m4a", "m4b", "m3b", "md3"];

#[cfg(test)]
mod tests {
    use super::*;
    use crate::device::find;

    fn sizes() -> AmpSizes {
        crate::sizing::read(&std::path::Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/sizing_first_cut.json")).unwrap().tia_amp.sizes
    }

    fn width_of(devices: &[Device], names: &[&str]) -> f64 {
        names.iter().map(|name| find(devices, name)).map(|device| device.w * device.fingers as f64).sum()
    }

    #[test]
    fn pair_and_mirror_are_abba_with_a_dummy_at_each_end() {
        let list = devices(&sizes());
        for chain in [PAIR_CHAIN, MIRROR_CHAIN] {
            let (first, last) = (find(&list, chain[0]), find(&list, chain[5]));
            for dummy in [first, last] {
                assert_eq!(dummy.gate(), dummy.source(), "{} is not held off", dummy.name);
            }
            let [a0, b0, b1, a1] = [chain[1], chain[2], chain[3], chain[4]].map(|name| find(&list, name));
            assert_eq!((a0.drain(), a0.gate()), (a1.drain(), a1.gate()));
            assert_eq!((b0.drain(), b0.gate()), (b1.drain(), b1.gate()));
            assert_ne!(a0.drain(), b0.drain());
        }
    }

    #[test]
    fn each_side_has_its_drawn_width() {
        let sizes = sizes();
        let list = devices(&sizes);
        let pair = 2.0 * sizes.pair.w * sizes.pair.fingers as f64;
        assert_eq!(width_of(&list, &["m1a", "m1b"]), pair);
        assert_eq!(width_of(&list, &["m2a", "m2b"]), pair);
        let mirror = 2.0 * sizes.mirror.w * sizes.mirror.fingers as f64;
        assert_eq!(width_of(&list, &["m3a", "m3b"]), mirror);
        assert_eq!(width_of(&list, &["m4a", "m4b"]), mirror);
    }

    #[test]
    fn chains_can_be_drawn_for_odd_and_even_halves() {
        for fingers in [1, 2, 3] {
            let mut sizes = sizes();
            sizes.pair.fingers = fingers;
            sizes.mirror.fingers = fingers;
            let list = devices(&sizes);
            for chain in [PAIR_CHAIN, MIRROR_CHAIN] {
                let chain: Vec<&Device> = chain.iter().map(|name| find(&list, name)).collect();
                let regions = crate::layout::place::chain_regions(&chain).unwrap_or_else(|error| panic!("{fingers}: {error}"));
                assert_eq!(regions.len() as u32, 4 * fingers + 3);
            }
        }
    }
}
