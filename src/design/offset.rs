//! Input offset from the kit's mismatch figures, referred to the input through the operating point.

use std::collections::BTreeMap;
use std::path::Path;

use crate::design::ota::{Design, Operating};
use crate::Error;

/// Mismatch figures of one device type, per instance, as the kit's mismatch library gives them.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Mismatch {
    /// Threshold, V um (divided by sqrt(W L) in um^2).
    pub vt: f64,
    /// Mobility factor, relative, times um.
    pub mobility: f64,
    /// Absolute width and length, m.
    pub dw: f64,
    pub dl: f64,
}

/// Read the `.param sg13g2_hv_{nmos,pmos}_*_mm` lines of the kit's hv mismatch library.
pub fn read_mismatch(text: &str, origin: &str) -> Result<(Mismatch, Mismatch), Error> {
    let mut params = BTreeMap::new();
    for line in text.lines() {
        let Some(rest) = line.trim().strip_prefix(".param") else { continue };
        let (name, value) = rest
            .split_once('=')
            .ok_or_else(|| Error::new(format!("{origin}: cannot read '{line}'")))?;
        let value: f64 = value
            .trim()
            .parse()
            .map_err(|_| Error::new(format!("{origin}: '{}' is not a number", value.trim())))?;
        params.insert(name.trim().to_string(), value);
    }
    let get = |flavour: &str, term: &str| {
        let key = format!("sg13g2_hv_{flavour}_{term}_mm");
        params.get(&key).copied().ok_or_else(|| Error::new(format!("{origin}: no {key}")))
    };
    let read = |flavour: &str| -> Result<Mismatch, Error> {
        Ok(Mismatch {
            vt: get(flavour, "delvto")?,
            mobility: get(flavour, "factuo")?,
            dw: get(flavour, "dw")?,
            dl: get(flavour, "dl")?,
        })
    };
    Ok((read("nmos")?, read("pmos")?))
}

pub fn kit_mismatch() -> Result<(Mismatch, Mismatch), Error> {
    let root = std::env::var("PDK_ROOT").map_err(|_| Error::new("PDK_ROOT is not set"))?;
    let path = Path::new(&root).join("ihp-sg13g2/libs.tech/ngspice/models/sg13g2_moshv_mismatch.lib");
    let text = std::fs::read_to_string(&path).map_err(|e| Error::new(format!("{}: {e}", path.display())))?;
    read_mismatch(&text, &path.display().to_string())
}

/// One device's share of the input-referred sigma, V.
#[derive(Clone, Debug, PartialEq)]
pub struct Term {
    pub device: String,
    pub vt: f64,
    pub length: f64,
    pub width: f64,
    pub mobility: f64,
}

impl Term {
    pub fn total(&self) -> f64 {
        (self.vt.powi(2) + self.length.powi(2) + self.width.powi(2) + self.mobility.powi(2)).sqrt()
    }
}

#[derive(Clone, Debug, PartialEq)]
pub struct Budget {
    pub terms: Vec<Term>,
    /// Input difference that holds OUT at the follower's level with no mismatch, V.
    pub systematic: f64,
}

impl Budget {
    pub fn sigma(&self) -> f64 {
        self.terms.iter().map(|t| t.total().powi(2)).sum::<f64>().sqrt()
    }

    /// Mean less and plus three sigma, V.
    pub fn three_sigma(&self) -> (f64, f64) {
        (self.systematic - 3.0 * self.sigma(), self.systematic + 3.0 * self.sigma())
    }
}

/// Devices whose mismatch reaches the input: the pair, the fold sources and the mirror.
/// Cascodes are left out because their source degeneration shields the signal current.
pub const CONTRIBUTORS: [&str; 6] = ["M1", "M2", "M4", "M5", "M10", "M11"];

/// The hand sum from a quiescent operating point of the follower.
pub fn budget(design: &Design, op: &Operating, nmos: &Mismatch, pmos: &Mismatch) -> Result<Budget, Error> {
    let input = op.devices.get("M1").ok_or_else(|| Error::new("offset budget: no M1 in the operating point"))?;
    let gm1 = input.gm;
    if !(gm1 > 0.0) {
        return Err(Error::new("offset budget: gm1 is not positive"));
    }
    let mut terms = Vec::new();
    for name in CONTRIBUTORS {
        let device = op
            .devices
            .get(name)
            .ok_or_else(|| Error::new(format!("offset budget: no {name} in the operating point")))?;
        let figures = if design.device(name).p_type() { pmos } else { nmos };
        let (w, l, _) = design.geometry(name);
        let root_area = (w * l * 1e12).sqrt();
        let current_to_input = device.ids / gm1;
        terms.push(Term {
            device: name.to_string(),
            vt: figures.vt / root_area * device.gm / gm1,
            length: figures.dl / l * current_to_input,
            width: figures.dw / w * current_to_input,
            mobility: figures.mobility / root_area * current_to_input,
        });
    }
    let node = |n: &str| op.nodes.get(n).copied().ok_or_else(|| Error::new(format!("offset budget: no node {n}")));
    let systematic = node("inp")? - node("out")?;
    Ok(Budget { terms, systematic })
}
