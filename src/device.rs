use crate::tech;

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Kind {
    Nfet,
    /// low-Vt NMOS, drawn under lvtn
    NfetLvt,
    Pfet,
    ResXhigh,
    Mim,
}

impl Kind {
    pub fn model(self) -> &'static str {
        match self {
            Kind::Nfet => tech::NFET,
            Kind::NfetLvt => tech::NFET_LVT,
            Kind::Pfet => tech::PFET,
            Kind::ResXhigh => tech::XHIGH_PO,
            Kind::Mim => tech::MIM,
        }
    }

    pub fn is_transistor(self) -> bool {
        matches!(self, Kind::Nfet | Kind::NfetLvt | Kind::Pfet)
    }
}

/// Sizes in um, w per finger
#[derive(Clone, Debug, PartialEq)]
pub struct Device {
    pub name: String,
    pub kind: Kind,
    pub w: f64,
    pub l: f64,
    pub fingers: u32,
    /// d g s b for a transistor, r0 r1 substrate for a resistor, top bottom for a MIM
    pub nets: Vec<String>,
}

impl Device {
    pub fn mos(name: &str, kind: Kind, w: f64, l: f64, fingers: u32, nets: [&str; 4]) -> Device {
        Device { name: name.into(), kind, w, l, fingers, nets: nets.map(String::from).to_vec() }
    }

    pub fn resistor(name: &str, l: f64, nets: [&str; 3]) -> Device {
        Device { name: name.into(), kind: Kind::ResXhigh, w: crate::geom::um(tech::XHIGH_PO_WIDTH), l, fingers: 1, nets: nets.map(String::from).to_vec() }
    }

    pub fn mim(name: &str, w: f64, l: f64, nets: [&str; 2]) -> Device {
        Device { name: name.into(), kind: Kind::Mim, w, l, fingers: 1, nets: nets.map(String::from).to_vec() }
    }

    pub fn drain(&self) -> &str {
        &self.nets[0]
    }

    pub fn gate(&self) -> &str {
        &self.nets[1]
    }

    pub fn source(&self) -> &str {
        &self.nets[2]
    }
}

pub fn find<'a>(devices: &'a [Device], name: &str) -> &'a Device {
    devices.iter().find(|device| device.name == name).unwrap_or_else(|| panic!("no device {name}"))
}
