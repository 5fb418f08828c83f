use crate::geom::Nm;

/// SKY130 layers we draw
#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash, PartialOrd, Ord)]
pub enum Layer {
    Nwell,
    Diff,
    Tap,
    Poly,
    Licon1,
    Li1,
    Mcon,
    Met1,
    Via,
    Met2,
    Via2,
    Met3,
    Via3,
    Met4,
    Nsdm,
    Psdm,
    Npc,
    Lvtn,
    Capm,
    /// 2 kOhm/sq res_xhigh_po implant
    Urpm,
    /// poly.res, resistor body
    PolyRes,
    Li1Label,
    Li1Pin,
    Met1Label,
    Met1Pin,
    Met2Label,
    Met2Pin,
    Met3Label,
    Met3Pin,
    Met4Label,
    Met4Pin,
    Boundary,
}

impl Layer {
    pub fn gds(self) -> (i16, i16) {
        use Layer::*;
        match self {
            Nwell => (64, 20),
            Diff => (65, 20),
            Tap => (65, 44),
            Poly => (66, 20),
            Licon1 => (66, 44),
            Li1 => (67, 20),
            Mcon => (67, 44),
            Met1 => (68, 20),
            Via => (68, 44),
            Met2 => (69, 20),
            Via2 => (69, 44),
            Met3 => (70, 20),
            Via3 => (70, 44),
            Met4 => (71, 20),
            Nsdm => (93, 44),
            Psdm => (94, 20),
            Npc => (95, 20),
            Lvtn => (125, 44),
            Capm => (89, 44),
            Urpm => (79, 20),
            PolyRes => (66, 13),
            Li1Label => (67, 5),
            Li1Pin => (67, 16),
            Met1Label => (68, 5),
            Met1Pin => (68, 16),
            Met2Label => (69, 5),
            Met2Pin => (69, 16),
            Met3Label => (70, 5),
            Met3Pin => (70, 16),
            Met4Label => (71, 5),
            Met4Pin => (71, 16),
            Boundary => (235, 4),
        }
    }

    /// From li1 up
    pub const CONDUCTORS: [Layer; 5] = [Layer::Li1, Layer::Met1, Layer::Met2, Layer::Met3, Layer::Met4];

    /// Index in CONDUCTORS
    pub fn level(self) -> Option<usize> {
        Self::CONDUCTORS.iter().position(|&layer| layer == self)
    }

    pub fn min_width(self) -> Option<Nm> {
        use Layer::*;
        match self {
            Li1 => Some(LI_WIDTH),
            Met1 => Some(MET1_WIDTH),
            Met2 => Some(MET2_WIDTH),
            Met3 => Some(MET3_WIDTH),
            Met4 => Some(MET4_WIDTH),
            Poly => Some(POLY_WIDTH),
            _ => None,
        }
    }

    /// In nm^2
    pub fn min_area(self) -> Option<i128> {
        use Layer::*;
        match self {
            Li1 => Some(LI_AREA),
            Met1 => Some(MET1_AREA),
            Met2 => Some(MET2_AREA),
            Met3 => Some(MET3_AREA),
            Met4 => Some(MET4_AREA),
            _ => None,
        }
    }
}

/// Each enclosure is the larger of its pair of rules (all sides, two opposite
/// sides), applied on all sides.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct CutRule {
    pub cut: Layer,
    pub below: Layer,
    pub above: Layer,
    pub size: Nm,
    pub space: Nm,
    pub below_enclosure: Nm,
    pub above_enclosure: Nm,
}

pub const CUTS: [CutRule; 4] = [
    CutRule {
        cut: Layer::Mcon,
        below: Layer::Li1,
        above: Layer::Met1,
        size: MCON_SIZE,
        space: MCON_SPACE,
        below_enclosure: 0,
        above_enclosure: MET1_MCON_ENCLOSURE_END,
    },
    CutRule {
        cut: Layer::Via,
        below: Layer::Met1,
        above: Layer::Met2,
        size: VIA_SIZE,
        space: VIA_SPACE,
        below_enclosure: MET1_VIA_ENCLOSURE_END,
        above_enclosure: MET2_VIA_ENCLOSURE_END,
    },
    CutRule {
        cut: Layer::Via2,
        below: Layer::Met2,
        above: Layer::Met3,
        size: VIA2_SIZE,
        space: VIA2_SPACE,
        below_enclosure: MET2_VIA2_ENCLOSURE_END,
        above_enclosure: MET3_VIA2_ENCLOSURE,
    },
    CutRule {
        cut: Layer::Via3,
        below: Layer::Met3,
        above: Layer::Met4,
        size: VIA3_SIZE,
        space: VIA3_SPACE,
        below_enclosure: MET3_VIA3_ENCLOSURE_END,
        above_enclosure: MET4_VIA3_ENCLOSURE,
    },
];

/// Manufacturing grid, x.1b
pub const GRID: Nm = 5;

// Device models
pub const NFET: &str = "sky130_fd_pr__nfet_01v8";
pub const NFET_LVT: &str = "sky130_fd_pr__nfet_01v8_lvt";
pub const PFET: &str = "sky130_fd_pr__pfet_01v8";
pub const MIM: &str = "sky130_fd_pr__cap_mim_m3_1";
/// Magic extracts a res_xhigh_po by its width, so the model is that of XHIGH_PO_WIDTH.
pub const XHIGH_PO: &str = "sky130_fd_pr__res_xhigh_po_1p41";

// Wells and implants
pub const NWELL_WIDTH: Nm = 840; // nwell.1
pub const NWELL_SPACE: Nm = 1270; // nwell.2a
pub const NWELL_PDIFF_ENCLOSURE: Nm = 180; // diff/tap.8
pub const NWELL_NTAP_ENCLOSURE: Nm = 180; // diff/tap.10
pub const NWELL_NDIFF_SPACE: Nm = 340; // diff/tap.9
pub const NWELL_PTAP_SPACE: Nm = 130; // diff/tap.11
pub const SDM_WIDTH: Nm = 380; // nsdm.2, psdm.2
pub const SDM_SPACE: Nm = 380; // nsdm.1, psdm.1
pub const SDM_DIFF_ENCLOSURE: Nm = 125; // nsd.5a, psd.5a

// Low-Vt implant
pub const LVTN_WIDTH: Nm = 380; // lvtn.1a
pub const LVTN_SPACE: Nm = 380; // lvtn.2
/// Magic writes lvtn 180 nm past the gate (lvtn.4b).
pub const LVTN_GATE_ENCLOSURE: Nm = 180;
/// Magic asks for 360 nm from an lvt gate to any other gate (lvtn.3a) and 415 nm
/// across source and drain (lvtn.3b).
pub const LVTN_OTHER_GATE_SPACE: Nm = 415;

// Diffusion and tap
pub const DIFF_WIDTH: Nm = 150; // difftap.1
pub const DIFF_SPACE: Nm = 270; // difftap.3
pub const TAP_AREA: i128 = 70_110; // nsd.10b, psd.10b, in nm^2

// Poly
pub const POLY_WIDTH: Nm = 150; // poly.1a
pub const POLY_SPACE: Nm = 210; // poly.2
pub const POLY_DIFF_SPACE: Nm = 75; // poly.4
pub const POLY_TAP_SPACE: Nm = 55; // poly.5
pub const DIFF_GATE_EXTENSION: Nm = 250; // poly.7
pub const POLY_GATE_EXTENSION: Nm = 130; // poly.8

// Transistors
pub const MOS_MIN_W: Nm = 420; // diff/tap.2
pub const MOS_MIN_L: Nm = 150; // poly.1a

// Local interconnect contact
pub const LICON_SIZE: Nm = 170; // licon.1
pub const LICON_SPACE: Nm = 170; // licon.2
pub const DIFF_LICON_ENCLOSURE: Nm = 40; // licon.5a
pub const DIFF_LICON_ENCLOSURE_END: Nm = 60; // licon.5c
pub const TAP_LICON_ENCLOSURE_END: Nm = 120; // licon.7
pub const POLY_LICON_ENCLOSURE: Nm = 50; // licon.8
pub const POLY_LICON_ENCLOSURE_END: Nm = 80; // licon.8a
pub const LICON_GATE_SPACE: Nm = 55; // licon.11
pub const POLY_LICON_DIFF_SPACE: Nm = 190; // licon.14
pub const POLY_LICON_PDIFF_SPACE: Nm = 235; // licon.9 with psdm.5a
pub const NPC_LICON_ENCLOSURE: Nm = 100; // npc.4
pub const NPC_DIFF_LICON_SPACE: Nm = 90; // licon.4
pub const NPC_WIDTH: Nm = 270; // npc.1
pub const NPC_SPACE: Nm = 270; // npc.2

// Local interconnect
pub const LI_WIDTH: Nm = 170; // li.1
pub const LI_SPACE: Nm = 170; // li.3
pub const LI_LICON_ENCLOSURE_END: Nm = 80; // li.5
pub const LI_AREA: i128 = 56_100; // li.6, in nm^2

/// Half width of met1 strips
pub const STRIP_HALF_WIDTH: Nm = 130;

// Metal 1 and mcon
pub const MCON_SIZE: Nm = 170; // ct.1
pub const MCON_SPACE: Nm = 190; // ct.2
pub const MET1_MCON_ENCLOSURE: Nm = 30; // m1.4
pub const MET1_MCON_ENCLOSURE_END: Nm = 60; // m1.5
pub const MET1_WIDTH: Nm = 140; // m1.1
pub const MET1_SPACE: Nm = 140; // m1.2
pub const MET1_AREA: i128 = 83_000; // m1.6, in nm^2

// Via and metal 2
pub const VIA_SIZE: Nm = 150; // via.1a
pub const VIA_SPACE: Nm = 170; // via.2
pub const MET1_VIA_ENCLOSURE: Nm = 55; // via.4a
pub const MET1_VIA_ENCLOSURE_END: Nm = 85; // via.5a
pub const MET2_VIA_ENCLOSURE: Nm = 55; // m2.4
pub const MET2_VIA_ENCLOSURE_END: Nm = 85; // m2.5
pub const MET2_WIDTH: Nm = 140; // m2.1
pub const MET2_SPACE: Nm = 140; // m2.2
pub const MET2_AREA: i128 = 67_600; // m2.6, in nm^2

// Via2 and metal 3
pub const VIA2_SIZE: Nm = 200; // via2.1a
pub const VIA2_SPACE: Nm = 200; // via2.2
pub const MET2_VIA2_ENCLOSURE: Nm = 40; // via2.4
pub const MET2_VIA2_ENCLOSURE_END: Nm = 85; // via2.5
pub const MET3_VIA2_ENCLOSURE: Nm = 65; // m3.4
pub const MET3_WIDTH: Nm = 300; // m3.1
pub const MET3_SPACE: Nm = 300; // m3.2
pub const MET3_AREA: i128 = 240_000; // m3.6, in nm^2

// Via3 and metal 4
pub const VIA3_SIZE: Nm = 200; // via3.1
pub const VIA3_SPACE: Nm = 200; // via3.2
pub const MET3_VIA3_ENCLOSURE: Nm = 60; // via3.4
pub const MET3_VIA3_ENCLOSURE_END: Nm = 90; // via3.5
pub const MET4_VIA3_ENCLOSURE: Nm = 65; // m4.3
pub const MET4_WIDTH: Nm = 300; // m4.1
pub const MET4_SPACE: Nm = 300; // m4.2
pub const MET4_AREA: i128 = 240_000; // m4.4a, in nm^2

/// Metal wider than this keeps the wide spacing (m1.3ab to m4.5ab).
pub const WIDE_METAL: Nm = 3000;
pub const WIDE_MET12_SPACE: Nm = 280;
pub const WIDE_MET34_SPACE: Nm = 400;

// MIM capacitor, capm over met3
pub const CAPM_WIDTH: Nm = 1000; // capm.1
pub const CAPM_SPACE: Nm = 840; // capm.2a
pub const MET3_CAPM_ENCLOSURE: Nm = 140; // capm.3
pub const CAPM_VIA3_ENCLOSURE: Nm = 140; // capm.4
pub const CAPM_VIA3_SPACE: Nm = 140; // capm.5
/// Magic asks for 1.34 um from a MIM to unrelated met3, more than capm.11.
pub const CAPM_MET3_SPACE: Nm = 1340;
pub const BOTTOM_PLATE_SPACE: Nm = 1200; // capm.2b

// res_xhigh_po
pub const XHIGH_PO_WIDTH: Nm = 1410;
/// Poly head past the body: Magic wants the contact region to reach 2.16 um
/// past the resistor, and it takes back 0.08 um of poly.res for the contact.
pub const XHIGH_PO_HEAD: Nm = 2080;
pub const XHIGH_PO_SLOT_WIDTH: Nm = 190; // licon.1b
pub const XHIGH_PO_SLOT_LENGTH: Nm = 2000; // licon.1c
pub const XHIGH_PO_SLOT_SPACE: Nm = 520;
pub const XHIGH_PO_SLOT_ENCLOSURE: Nm = 80;
pub const URPM_POLY_ENCLOSURE: Nm = 200; // rpm.3
pub const PSDM_RES_ENCLOSURE: Nm = 110;
pub const NPC_RES_ENCLOSURE: Nm = 95;
pub const URPM_WIDTH: Nm = 1270; // urpm.1a
pub const RES_DIFF_SPACE: Nm = 480; // poly.9
/// rpm.3 + rpm.6 + nsd.5a
pub const RES_NDIFF_SPACE: Nm = 525;

/// Wiring capacitance of one metal, in aF/um^2 and aF/um
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct MetalCap {
    pub layer: Layer,
    /// to the substrate
    pub area: f64,
    pub perimeter: f64,
    /// between facing edges on this metal, cap·length/(separation + offset)
    pub sidewall: f64,
    pub sidewall_offset_um: f64,
    /// height of the metal's bottom above the substrate, in um
    pub height_um: f64,
}

/// Between a metal and one below it: area where they overlap, and the fringe of the
/// upper metal's edge onto the lower one and of the lower one's edge up onto the upper
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct OverlapCap {
    pub upper: Layer,
    pub lower: Layer,
    pub area: f64,
    pub upper_edge: f64,
    pub lower_edge: f64,
}

// Magic's sky130A.tech in the kit, extract section, nominal variant (default* and height lines)
pub const METAL_CAPS: [MetalCap; 4] = [
    MetalCap { layer: Layer::Met1, area: 25.78, perimeter: 40.57, sidewall: 44.0, sidewall_offset_um: 0.25, height_um: 1.3761 },
    MetalCap { layer: Layer::Met2, area: 17.5, perimeter: 37.76, sidewall: 50.0, sidewall_offset_um: 0.3, height_um: 2.0061 },
    MetalCap { layer: Layer::Met3, area: 12.37, perimeter: 40.99, sidewall: 74.0, sidewall_offset_um: 0.4, height_um: 2.7861 },
    MetalCap { layer: Layer::Met4, area: 8.42, perimeter: 36.68, sidewall: 94.0, sidewall_offset_um: 0.57, height_um: 4.0211 },
];
pub const OVERLAP_CAPS: [OverlapCap; 6] = [
    OverlapCap { upper: Layer::Met2, lower: Layer::Met1, area: 133.86, upper_edge: 67.05, lower_edge: 48.19 },
    OverlapCap { upper: Layer::Met3, lower: Layer::Met1, area: 34.54, upper_edge: 54.81, lower_edge: 26.68 },
    OverlapCap { upper: Layer::Met3, lower: Layer::Met2, area: 86.19, upper_edge: 69.85, lower_edge: 44.43 },
    OverlapCap { upper: Layer::Met4, lower: Layer::Met1, area: 15.03, upper_edge: 42.56, lower_edge: 16.42 },
    OverlapCap { upper: Layer::Met4, lower: Layer::Met2, area: 20.33, upper_edge: 46.38, lower_edge: 22.33 },
    OverlapCap { upper: Layer::Met4, lower: Layer::Met3, area: 84.03, upper_edge: 70.52, lower_edge: 42.64 },
];
/// Magic's sidehalo: edges further apart do not couple
pub const SIDE_HALO: Nm = 8000;
