use crate::Error;
use crate::layout::matched::{draw_in_ring, Abba, CommonCentroid, Members};
use crate::layout::mos::{HvNmos, Mos};
use crate::views::CellView;
use crate::views::intent::{Manifest, MemberNet, Ring};
use super::shared::{describe, group, names};
use super::{OtaSizes, MAX_FINGER};

/// Input pair M1 and M2 as A B B A in a p+ ring tied to VSS.
pub fn ota_pair(sizes: &OtaSizes) -> Result<CellView, Error> {
    let device = Mos::<HvNmos>::split(sizes.pair_w, sizes.pair_l, MAX_FINGER, 4)?;
    let pair = CommonCentroid::<Abba, HvNmos>::new(device, sizes.dummies)?;
    let members = Members {
        names: names(&["M1", "M2"]),
        gates: names(&["INP", "INN"]),
        drains: names(&["D1", "D2"]),
        source: "TAIL".into(),
        rail: "VSS".into(),
    };
    let drawn = draw_in_ring("ota_pair", pair.device(), &pair.units(), pair.dummies(), &members)?;
    let manifest = Manifest {
        cell: "ota_pair".into(),
        kit: crate::layout::tech::KIT.into(),
        arrays: Vec::new(),
        groups: vec![group("pair", "common_centroid", "ABBA", pair.device(), &members, MemberNet::Gate, &pair.units(), pair.dummies())],
        rings: vec![Ring { name: "pair_ring".into(), tap: "ptap".into(), net: "VSS".into(), encloses: vec!["pair".into()] }],
    };
    CellView::new(drawn, &["INP", "INN", "D1", "D2", "TAIL", "VSS"], manifest, &describe("input pair", &device))
}
