//! Layer map and design rules of IHP SG13G2 used by the primitives.
//!
//! Layer numbers follow the kit's KLayout layer definitions. Rule values are
//! in nanometres and carry the rule names of SG13G2 Layout Rules.

use crate::Error;

/// Manufacturing grid.
pub const GRID: i64 = 5;

/// The only kit that the library draws for.
pub const KIT: &str = "ihp-sg13g2";

pub fn check_kit(name: &str) -> Result<(), Error> {
    if name == KIT {
        Ok(())
    } else {
        Err(Error::new(format!("kit '{name}' is not supported; the library draws for {KIT} only")))
    }
}

#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash, PartialOrd, Ord)]
pub struct Layer {
    pub name: &'static str,
    pub number: i16,
    pub datatype: i16,
}

const fn layer(name: &'static str, number: i16, datatype: i16) -> Layer {
    Layer { name, number, datatype }
}

pub const ACTIV: Layer = layer("Activ", 1, 0);
pub const GATPOLY: Layer = layer("GatPoly", 5, 0);
pub const NSD: Layer = layer("nSD", 7, 0);
pub const CONT: Layer = layer("Cont", 6, 0);
pub const METAL1: Layer = layer("Metal1", 8, 0);
pub const METAL1_PIN: Layer = layer("Metal1.pin", 8, 2);
pub const METAL1_TEXT: Layer = layer("Metal1.text", 8, 25);
pub const METAL2: Layer = layer("Metal2", 10, 0);
pub const METAL2_PIN: Layer = layer("Metal2.pin", 10, 2);
pub const METAL2_TEXT: Layer = layer("Metal2.text", 10, 25);
pub const PSD: Layer = layer("pSD", 14, 0);
pub const VIA1: Layer = layer("Via1", 19, 0);
pub const SALBLOCK: Layer = layer("SalBlock", 28, 0);
pub const NWELL: Layer = layer("NWell", 31, 0);
pub const THICKGATEOX: Layer = layer("ThickGateOx", 44, 0);
pub const EXTBLOCK: Layer = layer("EXTBlock", 111, 0);
pub const METAL3: Layer = layer("Metal3", 30, 0);
pub const METAL3_PIN: Layer = layer("Metal3.pin", 30, 2);
pub const METAL3_TEXT: Layer = layer("Metal3.text", 30, 25);
pub const METAL4: Layer = layer("Metal4", 50, 0);
pub const METAL4_PIN: Layer = layer("Metal4.pin", 50, 2);
pub const METAL4_TEXT: Layer = layer("Metal4.text", 50, 25);
pub const METAL5: Layer = layer("Metal5", 67, 0);
pub const VIA2: Layer = layer("Via2", 29, 0);
pub const VIA3: Layer = layer("Via3", 49, 0);
pub const VIA4: Layer = layer("Via4", 66, 0);
pub const POLYRES: Layer = layer("PolyRes", 128, 0);
pub const PR_BOUNDARY: Layer = layer("prBoundary", 189, 4);
pub const PR_BOUNDARY_DRAWING: Layer = layer("prBoundary", 189, 0);

/// Metal1 to Metal5, lowest first.
pub const METALS: [Layer; 5] = [METAL1, METAL2, METAL3, METAL4, METAL5];
/// Via1 to Via4: `VIAS[i]` joins `METALS[i]` to `METALS[i + 1]`.
pub const VIAS: [Layer; 4] = [VIA1, VIA2, VIA3, VIA4];

/// Datatypes that the kit's layer definitions give every metal beside its drawing.
pub const PIN_DATATYPE: i16 = 2;
pub const TEXT_DATATYPE: i16 = 25;
pub const FILLER_DATATYPE: i16 = 22;
pub const NOFILL_DATATYPE: i16 = 23;

/// Pin layer and LEF name of a routing metal.
pub fn pin_of(metal: Layer) -> Option<(Layer, &'static str)> {
    match metal {
        METAL1 => Some((METAL1_PIN, "Metal1")),
        METAL2 => Some((METAL2_PIN, "Metal2")),
        METAL3 => Some((METAL3_PIN, "Metal3")),
        METAL4 => Some((METAL4_PIN, "Metal4")),
        _ => None,
    }
}

/// Text layer of a routing metal. Magic reads port labels from the pin datatype and the
/// kit's KLayout LVS deck reads net names from the text datatype, so a port is labelled on both.
pub fn text_of(metal: Layer) -> Option<Layer> {
    match metal {
        METAL1 => Some(METAL1_TEXT),
        METAL2 => Some(METAL2_TEXT),
        METAL3 => Some(METAL3_TEXT),
        METAL4 => Some(METAL4_TEXT),
        _ => None,
    }
}

// Activ
pub const ACT_A: i64 = 150;
pub const ACT_B: i64 = 210;
pub const ACT_C: i64 = 230;

// ThickGateOx
pub const TGO_A: i64 = 270;
pub const TGO_C: i64 = 340;
pub const TGO_F: i64 = 860;

// GatPoly
pub const GAT_A3: i64 = 450;
pub const GAT_A4: i64 = 400;
pub const GAT_B: i64 = 180;
pub const GAT_B1: i64 = 250;
pub const GAT_C: i64 = 180;
pub const GAT_D: i64 = 70;

// pSD
pub const PSD_B: i64 = 310;
pub const PSD_C: i64 = 180;
pub const PSD_C1: i64 = 30;
pub const PSD_D: i64 = 180;
pub const PSD_I1: i64 = 400;
pub const PSD_J1: i64 = 400;

// NWell
pub const NW_A: i64 = 620;
pub const NW_C1: i64 = 620;
pub const NW_D1: i64 = 620;
pub const NW_E1: i64 = 620;

// Cont
pub const CNT_A: i64 = 160;
pub const CNT_B: i64 = 180;
pub const CNT_C: i64 = 70;
pub const CNT_D: i64 = 70;
pub const CNT_E: i64 = 140;
pub const CNT_F: i64 = 110;
pub const CNT_G2: i64 = 90;

// Metal1
pub const M1_A: i64 = 160;
pub const M1_B: i64 = 180;
pub const M1_C1: i64 = 50;
pub const M1_E: i64 = 220;

// Metal2 to Metal5
pub const MN_A: i64 = 200;
pub const MN_B: i64 = 210;
pub const MN_C1: i64 = 50;
pub const MN_E: i64 = 240;

// Via1
pub const V1_A: i64 = 190;
pub const V1_B: i64 = 220;
pub const V1_C: i64 = 10;
pub const V1_C1: i64 = 50;

// EXTBlock and SalBlock
pub const EXTB_C: i64 = 310;
pub const SAL_B: i64 = 420;
pub const SAL_C: i64 = 200;
pub const SAL_D: i64 = 200;

// Rppd
pub const RPPD_A: i64 = 500;
pub const RPPD_B: i64 = 180;
pub const RPPD_C: i64 = 200;
pub const RPPD_D: i64 = 180;
pub const RPPD_E: i64 = 500;

// Via2 to Via4
pub const VN_A: i64 = 190;
pub const VN_B: i64 = 220;
pub const VN_C1: i64 = 50;

// latch-up
pub const LU_A: i64 = 20_000;
pub const LU_B: i64 = 20_000;

/// Model range of the hv devices (W per finger and L), from the kit's model cards.
pub const HV_W_MIN: i64 = 300;
pub const HV_W_MAX: i64 = 10_000;
pub const HV_NMOS_L_MIN: i64 = 450;
pub const HV_PMOS_L_MIN: i64 = 400;
pub const HV_L_MAX: i64 = 10_000;
