//! The intent manifest: what the layout of each matched group must show.

use std::path::Path;

use serde::{Deserialize, Serialize};

use crate::layout::mos::{HvNmos, HvPmos, MosKind};
use crate::Error;

/// Terminal whose net tells the members of a group apart.
#[derive(Clone, Copy, Debug, PartialEq, Eq, Serialize, Deserialize)]
#[serde(rename_all = "lowercase")]
pub enum MemberNet {
    Gate,
    Drain,
    Source,
}

/// How the units of a resistor array are joined between its two ends.
#[derive(Clone, Copy, Debug, PartialEq, Eq, Serialize, Deserialize)]
#[serde(rename_all = "lowercase")]
pub enum Wiring {
    Series,
    Parallel,
}

#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Group {
    pub name: String,
    pub kind: String,
    pub pattern: String,
    pub model: String,
    pub devices: Vec<String>,
    pub gates: Vec<String>,
    pub drains: Vec<String>,
    /// Source shared by every member; empty when `sources` names one for each.
    #[serde(default, skip_serializing_if = "String::is_empty")]
    pub source: String,
    #[serde(default, skip_serializing_if = "Vec::is_empty")]
    pub sources: Vec<String>,
    pub member_net: MemberNet,
    /// Members along each row, one letter a finger (A the first device), rows apart by '/'.
    pub sequence: String,
    pub w_finger_nm: i64,
    pub l_nm: i64,
    /// Fingers of each member, or of one unit where `units` is given.
    pub fingers: u32,
    /// Units of each member in a ratioed group; the ratio of the members is the ratio of these counts.
    #[serde(default, skip_serializing_if = "Vec::is_empty")]
    pub units: Vec<u32>,
    pub rail: String,
    pub end_dummies: u32,
}

/// Equal resistor units in one row, joined in series or in parallel between two ends,
/// with dummy units tied to the rail at both ends of the row.
#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Array {
    pub name: String,
    pub model: String,
    pub device: String,
    pub ends: Vec<String>,
    pub wiring: Wiring,
    /// Width and length of the body of one unit, the length being the SalBlock extent between its heads.
    pub w_nm: i64,
    pub l_nm: i64,
    pub units: u32,
    pub rail: String,
    pub end_dummies: u32,
}

#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Ring {
    pub name: String,
    pub tap: String,
    pub net: String,
    pub encloses: Vec<String>,
}

#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Manifest {
    pub cell: String,
    pub kit: String,
    #[serde(rename = "group", default)]
    pub groups: Vec<Group>,
    #[serde(rename = "array", default, skip_serializing_if = "Vec::is_empty")]
    pub arrays: Vec<Array>,
    #[serde(rename = "ring", default)]
    pub rings: Vec<Ring>,
}

impl Group {
    /// Net of each member on the terminal that tells them apart.
    pub fn member_nets(&self) -> Vec<String> {
        match self.member_net {
            MemberNet::Gate => self.gates.clone(),
            MemberNet::Drain => self.drains.clone(),
            MemberNet::Source => (0..self.devices.len()).map(|i| self.source_of(i).to_string()).collect(),
        }
    }

    /// Source net of member `i`.
    pub fn source_of(&self, i: usize) -> &str {
        if self.sources.is_empty() { &self.source } else { &self.sources[i] }
    }

    /// Fingers of member `i`.
    pub fn member_fingers(&self, i: usize) -> u32 {
        if self.units.is_empty() { self.fingers } else { self.fingers * self.units[i] }
    }
}

impl Manifest {
    pub fn to_toml(&self) -> Result<String, Error> {
        let body = toml::to_string(self).map_err(|e| Error::new(format!("{}: manifest not written: {e}", self.cell)))?;
        Ok(format!("# written by spar build from the typed description of {}\n{body}", self.cell))
    }

    pub fn parse(text: &str, file: &Path) -> Result<Self, Error> {
        let manifest: Manifest =
            toml::from_str(text).map_err(|e| Error::new(format!("{}: {}", file.display(), e.to_string().trim_end())))?;
        manifest.validate().map_err(|e| Error::new(format!("{}: {e}", file.display())))?;
        Ok(manifest)
    }

    pub fn load(file: &Path) -> Result<Self, Error> {
        let text = std::fs::read_to_string(file).map_err(|e| Error::new(format!("{}: {e}", file.display())))?;
        Self::parse(&text, file)
    }

    /// Lists of one group agree in length, names are unique, and every ring names groups or arrays that exist.
    pub fn validate(&self) -> Result<(), Error> {
        crate::layout::tech::check_kit(&self.kit)?;
        if self.groups.is_empty() && self.arrays.is_empty() {
            return Err(Error::new("fields `group` and `array` list nothing to check"));
        }
        for (i, g) in self.groups.iter().enumerate() {
            if self.groups[..i].iter().any(|h| h.name == g.name) {
                return Err(Error::new(format!("group {} is named twice", g.name)));
            }
            let n = g.devices.len();
            if n < 2 {
                return Err(Error::new(format!("group {}: field `devices` needs at least two members", g.name)));
            }
            if g.gates.len() != n || g.drains.len() != n {
                return Err(Error::new(format!("group {}: fields `devices`, `gates` and `drains` differ in length", g.name)));
            }
            match (g.source.is_empty(), g.sources.len()) {
                (false, 0) => {}
                (true, k) if k == n => {}
                (true, 0) => return Err(Error::new(format!("group {}: neither `source` nor `sources` is given", g.name))),
                (false, _) => return Err(Error::new(format!("group {}: give `source` or `sources`, not both", g.name))),
                (true, k) => {
                    return Err(Error::new(format!("group {}: field `sources` names {k} nets for {n} members", g.name)))
                }
            }
            let nets = g.member_nets();
            for (j, net) in nets.iter().enumerate() {
                if nets[..j].contains(net) {
                    let terminal = match g.member_net {
                        MemberNet::Gate => "gate",
                        MemberNet::Drain => "drain",
                        MemberNet::Source => "source",
                    };
                    return Err(Error::new(format!(
                        "group {}: members share the {terminal} net {net}, so `member_net` cannot tell them apart",
                        g.name
                    )));
                }
            }
            if !g.units.is_empty() && (g.units.len() != n || g.units.contains(&0)) {
                return Err(Error::new(format!("group {}: field `units` needs a non-zero count for each of {n} members", g.name)));
            }
            if g.model != HvNmos::MODEL && g.model != HvPmos::MODEL {
                return Err(Error::new(format!("group {}: field `model` names {}, not an hv device", g.name, g.model)));
            }
            if g.fingers == 0 || g.w_finger_nm <= 0 || g.l_nm <= 0 {
                return Err(Error::new(format!("group {}: fields `fingers`, `w_finger_nm` and `l_nm` must be positive", g.name)));
            }
            if g.end_dummies == 0 {
                return Err(Error::new(format!("group {}: field `end_dummies` is 0, and every matched row ends in dummies", g.name)));
            }
            let letters: Vec<char> = g.sequence.chars().filter(|c| *c != '/').collect();
            let known = |c: &char| (*c as usize).checked_sub('A' as usize).is_some_and(|k| k < n);
            if letters.iter().any(|c| !known(c)) || g.sequence.split('/').any(str::is_empty) {
                return Err(Error::new(format!("group {}: field `sequence` must hold one of A to {} for each finger", g.name, (b'A' + n as u8 - 1) as char)));
            }
            for i in 0..n {
                let letter = (b'A' + i as u8) as char;
                let drawn = letters.iter().filter(|c| **c == letter).count();
                if drawn != g.member_fingers(i) as usize {
                    return Err(Error::new(format!(
                        "group {}: field `sequence` holds {drawn} fingers of {letter}, not the {} of {}",
                        g.name,
                        g.member_fingers(i),
                        g.devices[i]
                    )));
                }
            }
            if !self.rings.iter().any(|r| r.encloses.contains(&g.name)) {
                return Err(Error::new(format!("group {}: no `ring` encloses it", g.name)));
            }
        }
        for a in &self.arrays {
            if self.groups.iter().any(|g| g.name == a.name) || self.arrays.iter().filter(|b| b.name == a.name).count() > 1 {
                return Err(Error::new(format!("array {} is named twice", a.name)));
            }
            if a.model != "rppd" {
                return Err(Error::new(format!("array {}: field `model` names {}, not rppd", a.name, a.model)));
            }
            if a.ends.len() != 2 || a.ends[0] == a.ends[1] {
                return Err(Error::new(format!("array {}: field `ends` needs two different nets", a.name)));
            }
            if a.units == 0 {
                return Err(Error::new(format!("array {}: field `units` is 0", a.name)));
            }
            if a.w_nm <= 0 || a.l_nm <= 0 {
                return Err(Error::new(format!("array {}: fields `w_nm` and `l_nm` must be positive", a.name)));
            }
            if a.end_dummies == 0 {
                return Err(Error::new(format!("array {}: field `end_dummies` is 0, and every array ends in dummy units", a.name)));
            }
            if !self.rings.iter().any(|r| r.encloses.contains(&a.name)) {
                return Err(Error::new(format!("array {}: no `ring` encloses it", a.name)));
            }
        }
        for r in &self.rings {
            if r.tap != "ptap" && r.tap != "ntap" {
                return Err(Error::new(format!("ring {}: field `tap` is {}, not ptap or ntap", r.name, r.tap)));
            }
            if r.encloses.is_empty() {
                return Err(Error::new(format!("ring {}: field `encloses` names no group or array", r.name)));
            }
            for g in &r.encloses {
                if !self.groups.iter().any(|h| &h.name == g) && !self.arrays.iter().any(|a| &a.name == g) {
                    return Err(Error::new(format!("ring {}: field `encloses` names {g}, which is no group or array of the manifest", r.name)));
                }
            }
        }
        Ok(())
    }
}
