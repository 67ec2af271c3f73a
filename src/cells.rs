//! Cells of the folded-cascode OTA.

use crate::geom::um;
use crate::intent::{Group, Manifest, MemberNet, Ring};
use crate::matched::{draw_in_ring, Abba, CommonCentroid, Interdigitated, Members};
use crate::mos::{HvNmos, HvPmos, Mos, MosKind};
use crate::view::CellView;
use crate::Error;

/// Widest finger that a matched group is split into.
pub const MAX_FINGER: i64 = 10_000;

/// Sizes of the input pair and the fold sources, in nm.
#[derive(Clone, Copy, Debug)]
pub struct OtaSizes {
    pub pair_w: i64,
    pub pair_l: i64,
    pub fold_w: i64,
    pub fold_l: i64,
    pub dummies: u32,
}

impl Default for OtaSizes {
    fn default() -> Self {
        OtaSizes { pair_w: 80_000, pair_l: 1_000, fold_w: 320_000, fold_l: 2_000, dummies: 1 }
    }
}

impl OtaSizes {
    /// The pair and fold sizes of a sized OTA.
    pub fn from_design(design: &crate::ota::Design) -> Self {
        let (pair_w, pair_l, _) = design.geometry("M1");
        let (fold_w, fold_l, _) = design.geometry("M4");
        let nm = |m: f64| (m * 1e9).round() as i64;
        OtaSizes { pair_w: nm(pair_w), pair_l: nm(pair_l), fold_w: nm(fold_w), fold_l: nm(fold_l), dummies: 1 }
    }

    /// Set one size from `key=value`, lengths in um.
    pub fn set(&mut self, assignment: &str) -> Result<(), Error> {
        let (key, value) = assignment
            .split_once('=')
            .ok_or_else(|| Error::new(format!("'{assignment}' is not KEY=VALUE")))?;
        let length = || crate::geom::parse_um(value);
        match key {
            "pair_w" => self.pair_w = length()?,
            "pair_l" => self.pair_l = length()?,
            "fold_w" => self.fold_w = length()?,
            "fold_l" => self.fold_l = length()?,
            "dummies" => {
                self.dummies = value.parse().map_err(|_| Error::new(format!("dummies must be a count, not '{value}'")))?
            }
            _ => return Err(Error::new(format!("no size named '{key}' (pair_w, pair_l, fold_w, fold_l, dummies)"))),
        }
        Ok(())
    }
}

fn names(list: &[&str]) -> Vec<String> {
    list.iter().map(|s| s.to_string()).collect()
}

fn group<K: MosKind>(
    name: &str,
    kind: &str,
    pattern: &str,
    device: &Mos<K>,
    members: &Members,
    member_net: MemberNet,
    units: &[(usize, u32)],
    dummies: u32,
) -> Group {
    let sequence = units.iter().flat_map(|(d, f)| std::iter::repeat_n((b'A' + *d as u8) as char, *f as usize)).collect();
    Group {
        name: name.to_string(),
        kind: kind.to_string(),
        pattern: pattern.to_string(),
        model: K::MODEL.to_string(),
        devices: members.names.clone(),
        gates: members.gates.clone(),
        drains: members.drains.clone(),
        source: members.source.clone(),
        sources: Vec::new(),
        member_net,
        sequence,
        w_finger_nm: device.w_finger(),
        l_nm: device.l(),
        fingers: device.fingers(),
        units: Vec::new(),
        rail: members.rail.clone(),
        end_dummies: dummies,
    }
}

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
        kit: crate::tech::KIT.into(),
        arrays: Vec::new(),
        groups: vec![group("pair", "common_centroid", "ABBA", pair.device(), &members, MemberNet::Gate, &pair.units(), pair.dummies())],
        rings: vec![Ring { name: "pair_ring".into(), tap: "ptap".into(), net: "VSS".into(), encloses: vec!["pair".into()] }],
    };
    CellView::new(drawn, &["INP", "INN", "D1", "D2", "TAIL", "VSS"], manifest, &describe("input pair", &device))
}

/// Fold sources M4 and M5, interdigitated, in an n-well ring tied to VDD.
pub fn ota_fold(sizes: &OtaSizes) -> Result<CellView, Error> {
    let device = Mos::<HvPmos>::split(sizes.fold_w, sizes.fold_l, MAX_FINGER, 4)?;
    let fold = Interdigitated::<HvPmos, 2>::new(device, sizes.dummies)?;
    let members = Members {
        names: names(&["M4", "M5"]),
        gates: names(&["G", "G"]),
        drains: names(&["D4", "D5"]),
        source: "VDD".into(),
        rail: "VDD".into(),
    };
    let drawn = draw_in_ring("ota_fold", fold.device(), &fold.units(), fold.dummies(), &members)?;
    let manifest = Manifest {
        cell: "ota_fold".into(),
        kit: crate::tech::KIT.into(),
        arrays: Vec::new(),
        groups: vec![group("fold", "interdigitated", "ABAB mirrored", fold.device(), &members, MemberNet::Drain, &fold.units(), fold.dummies())],
        rings: vec![Ring { name: "fold_ring".into(), tap: "ntap".into(), net: "VDD".into(), encloses: vec!["fold".into()] }],
    };
    CellView::new(drawn, &["G", "D4", "D5", "VDD"], manifest, &describe("fold sources", &device))
}

fn describe<K: MosKind>(role: &str, device: &Mos<K>) -> String {
    format!(
        "{role}: {} of {} x {} um by {} um",
        K::MODEL,
        device.fingers(),
        um(device.w_finger()),
        um(device.l())
    )
}

/// Every cell that `make` builds, by name.
pub fn all(sizes: &OtaSizes) -> Result<Vec<CellView>, Error> {
    Ok(vec![ota_pair(sizes)?, ota_fold(sizes)?])
}

/// Make the named cells (every cell when none is named) and write their views under `out`.
/// Every view of every cell is made before the first file is written.
pub fn build(names: &[String], sizes: &OtaSizes, out: &std::path::Path) -> Result<Vec<CellView>, Error> {
    let (views, files) = render(names, sizes, None)?;
    write(&files, out)?;
    Ok(views)
}

pub use crate::view::ViewFile;

/// Every view of the named cells (all when none is named), in memory.
pub fn render(
    names: &[String],
    sizes: &OtaSizes,
    design: Option<&crate::ota::Design>,
) -> Result<(Vec<CellView>, Vec<ViewFile>), Error> {
    let wanted = |n: &str| names.is_empty() || names.iter().any(|m| m == n);
    let drawn: Vec<String> = names.iter().filter(|n| n.as_str() != "ota").cloned().collect();
    let views = if names.is_empty() {
        all(sizes)?
    } else {
        drawn.iter().map(|n| by_name(n, sizes)).collect::<Result<Vec<_>, _>>()?
    };
    let mut files = Vec::new();
    for view in &views {
        files.extend(view.files()?);
    }
    if wanted("ota") {
        if let Some(design) = design {
            files.push(("spice", "ota.spice".to_string(), design.netlist().into_bytes()));
        } else if !names.is_empty() {
            return Err(Error::new("ota: the schematic needs a sized design"));
        }
    }
    Ok((views, files))
}

pub fn write(files: &[ViewFile], out: &std::path::Path) -> Result<(), Error> {
    for (folder, name, data) in files {
        let dir = out.join(folder);
        std::fs::create_dir_all(&dir)?;
        std::fs::write(dir.join(name), data)?;
    }
    Ok(())
}

pub fn by_name(name: &str, sizes: &OtaSizes) -> Result<CellView, Error> {
    match name {
        "ota_pair" => ota_pair(sizes),
        "ota_fold" => ota_fold(sizes),
        _ => Err(Error::new(format!("no cell named {name}"))),
    }
}
