//! Cells of the folded-cascode OTA and of the trim-fuse read path.

mod fuse_bank;
mod fuse_bit;
mod fuse_comparator;
mod fuse_read;
mod ota_bias;
mod ota_fold;
mod ota_mirror;
mod ota_pair;
mod ota_tail;
mod ota_trim_dac;
mod shared;

pub mod ota;

pub use fuse_bank::fuse_bank;
pub use fuse_bit::fuse_bit;
pub use fuse_comparator::fuse_comparator;
pub use fuse_read::{fuse_read, PORTS as FUSE_READ_PORTS};
pub use ota_bias::ota_bias;
pub use ota_fold::ota_fold;
pub use ota_mirror::ota_mirror;
pub use ota_pair::ota_pair;
pub use ota_tail::ota_tail;
pub use ota_trim_dac::{ota_trim_dac, RISER_OFFSET as TRIM_RISER_OFFSET};

use std::fs;
use std::path::{Path, PathBuf};

use crate::design::fuse::FuseBit;
use crate::design::trim::TrimDac;
use crate::layout::matched::Ratio;
use crate::layout::mos::{HvNmos, HvPmos, Mos};
use crate::views::CellView;
use crate::Error;

/// Widest finger that a matched group is split into.
pub const MAX_FINGER: i64 = 10_000;

/// Drawn sizes of every OTA cell, in nm.
#[derive(Clone, Copy, Debug)]
pub struct OtaSizes {
    pub pair_w: i64,
    pub pair_l: i64,
    pub fold_w: i64,
    pub fold_l: i64,
    pub dummies: u32,
    pub fold_cascode: Mos<HvPmos>,
    pub mirror: Mos<HvNmos>,
    pub mirror_cascode: Mos<HvNmos>,
    pub replica: Mos<HvPmos>,
    pub replica_cascode: Mos<HvPmos>,
    /// One finger of the tail, the IBIAS diode and the bias sink.
    pub tail_unit: Mos<HvNmos>,
    /// Units of the IBIAS diode MB1, and the ratios of the tail M3 and the bias sink MB2 to it.
    pub tail_reference: u32,
    pub tail_ratios: [Ratio; 2],
    /// Width and length of one rppd unit, and the units of R1 and R2 in series.
    pub resistor_w: i64,
    pub resistor_l: i64,
    pub resistor_units: [u32; 2],
    /// Branch currents of the sizing, which set the widths of the wires between the cells.
    pub currents: Currents,
    pub trim: TrimDac,
    /// One bit of the fuse read path.
    pub fuse: FuseBit,
}

/// Currents of the sized OTA, in A.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Currents {
    pub tail: f64,
    pub fold: f64,
    pub cascode: f64,
    pub replica: f64,
    pub reference: f64,
}

impl Default for OtaSizes {
    /// The sizes that the committed characterisation gives.
    fn default() -> Self {
        let nmos = |w, l, f| Mos::<HvNmos>::new(w, l, f).expect("default size");
        let pmos = |w, l, f| Mos::<HvPmos>::new(w, l, f).expect("default size");
        let replica = pmos(7_700, 2_000, 4);
        let currents = Currents { tail: 100e-6, fold: 125e-6, cascode: 75e-6, replica: 12.5e-6, reference: 10e-6 };
        // the DAC's feed copies one half of the bias branch
        let trim = TrimDac::new(crate::design::trim::LSB_DEFAULT, &replica, currents.replica / 2.0).expect("default size");
        OtaSizes {
            pair_w: 81_780,
            pair_l: 1_000,
            fold_w: 615_680,
            fold_l: 2_000,
            dummies: 1,
            fold_cascode: pmos(9_070, 1_000, 18),
            mirror: nmos(9_505, 4_000, 24),
            mirror_cascode: nmos(7_550, 1_000, 6),
            replica,
            replica_cascode: pmos(6_805, 1_000, 2),
            tail_unit: nmos(5_370, 2_000, 1),
            tail_reference: 4,
            tail_ratios: [Ratio(10, 1), Ratio(5, 4)],
            resistor_w: 1_000,
            resistor_l: 8_890,
            resistor_units: [17, 3],
            currents,
            trim,
            fuse: FuseBit::new().expect("default size"),
        }
    }
}

pub(crate) fn reduced(num: u32, den: u32) -> Ratio {
    let gcd = (1..=num.min(den)).rev().find(|d| num % d == 0 && den % d == 0).unwrap_or(1);
    Ratio(num / gcd, den / gcd)
}

impl OtaSizes {
    /// The drawn sizes of a sized OTA.
    pub fn from_design(design: &crate::design::ota::Design) -> Self {
        use crate::design::ota::Part;
        let nmos = |name: &str| match &design.device(name).part {
            Part::Nmos(m) => *m,
            _ => panic!("{name} is an hv NMOS"),
        };
        let pmos = |name: &str| match &design.device(name).part {
            Part::Pmos(m) => *m,
            _ => panic!("{name} is an hv PMOS"),
        };
        let resistor = |name: &str| match &design.device(name).part {
            Part::Rppd { w, l, units } => (*w, *l, *units),
            _ => panic!("{name} is an rppd array"),
        };
        let (pair_w, pair_l, _) = design.geometry("M1");
        let (fold_w, fold_l, _) = design.geometry("M4");
        let nm = |m: f64| (m * 1e9).round() as i64;
        let (reference, tail, sink) = design.units;
        let (r_w, r_l, r1) = resistor("R1");
        OtaSizes {
            pair_w: nm(pair_w),
            pair_l: nm(pair_l),
            fold_w: nm(fold_w),
            fold_l: nm(fold_l),
            dummies: 1,
            fold_cascode: pmos("M6"),
            mirror: nmos("M10"),
            mirror_cascode: nmos("M8"),
            replica: pmos("M12"),
            replica_cascode: pmos("M13"),
            tail_unit: nmos("MB1").with_fingers(1).expect("MB1 has fingers"),
            tail_reference: reference,
            tail_ratios: [reduced(tail, reference), reduced(sink, reference)],
            resistor_w: r_w,
            resistor_l: r_l,
            resistor_units: [r1, resistor("R2").2],
            currents: Currents {
                tail: design.sized.i3,
                fold: design.sized.i4,
                cascode: design.sized.i6,
                replica: design.sized.i12,
                reference: design.targets.ibias,
            },
            trim: design.trim,
            fuse: FuseBit::new().expect("the fuse bit's sizes are drawable"),
        }
    }

    /// Set one size from `key=value`, lengths in um.
    pub fn set(&mut self, assignment: &str) -> Result<(), Error> {
        let (key, value) = assignment
            .split_once('=')
            .ok_or_else(|| Error::new(format!("'{assignment}' is not KEY=VALUE")))?;
        let length = || crate::layout::geom::parse_um(value);
        let count = || value.parse::<u32>().map_err(|_| Error::new(format!("{key} must be a count, not '{value}'")));
        match key {
            "pair_w" => self.pair_w = length()?,
            "pair_l" => self.pair_l = length()?,
            "fold_w" => self.fold_w = length()?,
            "fold_l" => self.fold_l = length()?,
            "dummies" => self.dummies = count()?,
            "res_w" => self.resistor_w = length()?,
            "res_l" => self.resistor_l = length()?,
            "tail_reference" => self.tail_reference = count()?,
            _ => {
                return Err(Error::new(format!(
                    "no size named '{key}' (pair_w, pair_l, fold_w, fold_l, dummies, res_w, res_l, tail_reference)"
                )))
            }
        }
        Ok(())
    }
}

/// Every cell that `make` builds, by name.
pub fn all(sizes: &OtaSizes) -> Result<Vec<CellView>, Error> {
    Ok(vec![
        ota_pair(sizes)?,
        ota_fold(sizes)?,
        ota_tail(sizes)?,
        ota_mirror(sizes)?,
        ota_bias(sizes)?,
        ota_trim_dac(sizes)?,
        fuse_read(sizes)?,
        fuse_comparator(sizes)?,
        fuse_bit(sizes)?,
        fuse_bank(sizes)?,
    ])
}

/// Make the named cells (every cell when none is named) and write their views under `out`.
/// Every view of every cell is made before the first file is written.
pub fn build(names: &[String], sizes: &OtaSizes, out: &Path) -> Result<Vec<CellView>, Error> {
    let (views, files) = render(names, sizes, None)?;
    write(&files, out)?;
    Ok(views)
}

pub use crate::views::ViewFile;

/// Every view of the named cells (all when none is named), in memory.
pub fn render(
    names: &[String],
    sizes: &OtaSizes,
    design: Option<&crate::design::ota::Design>,
) -> Result<(Vec<CellView>, Vec<ViewFile>), Error> {
    let wanted = |n: &str| names.is_empty() || names.iter().any(|m| m == n);
    let drawn: Vec<String> = names.iter().filter(|n| n.as_str() != "ota").cloned().collect();
    let mut views = if names.is_empty() {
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
            // the schematic is the sized design's, without the cells' dummies
            let whole = crate::cells::ota::ota(sizes)?;
            files.extend(whole.files()?.into_iter().filter(|(folder, _, _)| *folder != "spice"));
            files.push(("spice", "ota.spice".to_string(), design.netlist().into_bytes()));
            views.push(whole);
        } else if !names.is_empty() {
            return Err(Error::new("ota: the schematic needs a sized design"));
        }
    }
    Ok((views, files))
}

fn refused(dir: &Path, reason: impl std::fmt::Display) -> Error {
    Error::new(format!("cannot write into {}: {reason}", dir.display()))
}

/// An empty file written and removed again: the folder takes files.
fn probe(dir: &Path) -> Result<(), Error> {
    let file = dir.join(".spar-write-probe");
    fs::write(&file, b"").and_then(|_| fs::remove_file(&file)).map_err(|e| refused(dir, e))
}

/// Refuse an output folder, or a folder of it that the views go in, that cannot be written,
/// before anything is written into it. Only `out` itself is made here.
pub fn writable(out: &Path, folders: &[&str]) -> Result<(), Error> {
    fs::create_dir_all(out).map_err(|e| refused(out, e))?;
    probe(out)?;
    for folder in folders {
        let dir = out.join(folder);
        if dir.exists() && !dir.is_dir() {
            return Err(refused(&dir, "a file of that name is in the way"));
        }
        if dir.is_dir() {
            probe(&dir)?;
        }
    }
    Ok(())
}

/// Folders of the build that `spar build` writes into.
pub const FOLDERS: [&str; 5] = ["spice", "lef", "intent", "gds", "sizing"];

/// Every folder is made before the first file is written, and every file goes in under a temporary
/// name that is renamed once all are written, so that a refused folder leaves no view behind.
pub fn write(files: &[ViewFile], out: &Path) -> Result<(), Error> {
    for (folder, _, _) in files {
        let dir = out.join(folder);
        fs::create_dir_all(&dir).map_err(|e| refused(&dir, e))?;
    }

    let mut written: Vec<(PathBuf, PathBuf)> = Vec::new();
    for (folder, name, data) in files {
        let dir = out.join(folder);
        let temporary = dir.join(format!(".{name}.part"));
        if let Err(e) = fs::write(&temporary, data) {
            let _ = fs::remove_file(&temporary);
            for (part, _) in &written {
                let _ = fs::remove_file(part);
            }
            return Err(refused(&dir, e));
        }
        written.push((temporary, dir.join(name)));
    }
    for (temporary, file) in &written {
        fs::rename(temporary, file).map_err(|e| Error::new(format!("cannot write {}: {e}", file.display())))?;
    }
    Ok(())
}

pub fn by_name(name: &str, sizes: &OtaSizes) -> Result<CellView, Error> {
    match name {
        "ota_pair" => ota_pair(sizes),
        "ota_fold" => ota_fold(sizes),
        "ota_tail" => ota_tail(sizes),
        "ota_mirror" => ota_mirror(sizes),
        "ota_bias" => ota_bias(sizes),
        "ota_trim_dac" => ota_trim_dac(sizes),
        "fuse_read" => fuse_read(sizes),
        "fuse_comparator" => fuse_comparator(sizes),
        "fuse_bit" => fuse_bit(sizes),
        "fuse_bank" => fuse_bank(sizes),
        _ => Err(Error::new(format!("no cell named {name}"))),
    }
}
