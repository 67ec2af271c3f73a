//! The intent manifest: what the layout of each matched group must show.

use std::path::Path;

use serde::{Deserialize, Serialize};

use crate::mos::{HvNmos, HvPmos, MosKind};
use crate::Error;

/// Terminal whose net tells the members of a group apart.
#[derive(Clone, Copy, Debug, PartialEq, Eq, Serialize, Deserialize)]
#[serde(rename_all = "lowercase")]
pub enum MemberNet {
    Gate,
    Drain,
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
    pub source: String,
    pub member_net: MemberNet,
    /// Members along each row, one letter a finger (A the first device), rows apart by '/'.
    pub sequence: String,
    pub w_finger_nm: i64,
    pub l_nm: i64,
    pub fingers: u32,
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
    #[serde(rename = "group")]
    pub groups: Vec<Group>,
    #[serde(rename = "ring", default)]
    pub rings: Vec<Ring>,
}

impl Group {
    /// Net of each member on the terminal that tells them apart.
    pub fn member_nets(&self) -> &[String] {
        match self.member_net {
            MemberNet::Gate => &self.gates,
            MemberNet::Drain => &self.drains,
        }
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

    /// Lists of one group agree in length, names are unique, and every ring names groups that exist.
    pub fn validate(&self) -> Result<(), Error> {
        crate::tech::check_kit(&self.kit)?;
        if self.groups.is_empty() {
            return Err(Error::new("field `group` lists no group"));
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
            let nets = g.member_nets();
            for (j, net) in nets.iter().enumerate() {
                if nets[..j].contains(net) {
                    return Err(Error::new(format!(
                        "group {}: members share the {} net {net}, so `member_net` cannot tell them apart",
                        g.name,
                        if g.member_net == MemberNet::Gate { "gate" } else { "drain" }
                    )));
                }
            }
            if g.model != HvNmos::MODEL && g.model != HvPmos::MODEL {
                return Err(Error::new(format!("group {}: field `model` names {}, not an hv device", g.name, g.model)));
            }
            if g.fingers == 0 || g.w_finger_nm <= 0 || g.l_nm <= 0 {
                return Err(Error::new(format!("group {}: sizes must be positive", g.name)));
            }
            if g.end_dummies == 0 {
                return Err(Error::new(format!("group {}: field `end_dummies` is 0, and every matched row ends in dummies", g.name)));
            }
            let letters: Vec<char> = g.sequence.chars().filter(|c| *c != '/').collect();
            let known = |c: &char| (*c as usize).checked_sub('A' as usize).is_some_and(|k| k < n);
            if letters.iter().any(|c| !known(c)) || g.sequence.split('/').any(str::is_empty) {
                return Err(Error::new(format!("group {}: field `sequence` must hold one of A to {} for each finger", g.name, (b'A' + n as u8 - 1) as char)));
            }
            if letters.len() != n * g.fingers as usize {
                return Err(Error::new(format!(
                    "group {}: field `sequence` holds {} fingers, not {} members of {}",
                    g.name,
                    letters.len(),
                    n,
                    g.fingers
                )));
            }
            if !self.rings.iter().any(|r| r.encloses.contains(&g.name)) {
                return Err(Error::new(format!("group {}: no `ring` encloses it", g.name)));
            }
        }
        for r in &self.rings {
            if r.tap != "ptap" && r.tap != "ntap" {
                return Err(Error::new(format!("ring {}: field `tap` is {}, not ptap or ntap", r.name, r.tap)));
            }
            if r.encloses.is_empty() {
                return Err(Error::new(format!("ring {}: field `encloses` names no group", r.name)));
            }
            for g in &r.encloses {
                if !self.groups.iter().any(|h| &h.name == g) {
                    return Err(Error::new(format!("ring {}: encloses group {g}, which the manifest lacks", r.name)));
                }
            }
        }
        Ok(())
    }
}
