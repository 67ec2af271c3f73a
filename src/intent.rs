//! The intent manifest: what the layout of each matched group must show.

#[derive(Clone, Debug)]
pub struct Group {
    pub name: String,
    pub kind: String,
    pub pattern: String,
    pub model: String,
    pub devices: Vec<String>,
    pub gates: Vec<String>,
    pub w_finger_nm: i64,
    pub l_nm: i64,
    pub fingers: u32,
    pub rail: String,
    pub end_dummies: u32,
}

#[derive(Clone, Debug)]
pub struct Ring {
    pub name: String,
    pub tap: String,
    pub net: String,
    pub encloses: Vec<String>,
}

#[derive(Clone, Debug)]
pub struct Manifest {
    pub cell: String,
    pub groups: Vec<Group>,
    pub rings: Vec<Ring>,
}

fn list(items: &[String]) -> String {
    let quoted: Vec<String> = items.iter().map(|s| format!("\"{s}\"")).collect();
    format!("[{}]", quoted.join(", "))
}

impl Manifest {
    pub fn to_toml(&self) -> String {
        let mut out = String::new();
        out.push_str(&format!("# written by spar build from the typed description of {}\n", self.cell));
        out.push_str(&format!("cell = \"{}\"\nkit = \"{}\"\n", self.cell, crate::tech::KIT));
        for g in &self.groups {
            out.push_str("\n[[group]]\n");
            out.push_str(&format!("name = \"{}\"\nkind = \"{}\"\npattern = \"{}\"\n", g.name, g.kind, g.pattern));
            out.push_str(&format!("model = \"{}\"\ndevices = {}\ngates = {}\n", g.model, list(&g.devices), list(&g.gates)));
            out.push_str(&format!("w_finger_nm = {}\nl_nm = {}\nfingers = {}\n", g.w_finger_nm, g.l_nm, g.fingers));
            out.push_str(&format!("rail = \"{}\"\nend_dummies = {}\n", g.rail, g.end_dummies));
        }
        for r in &self.rings {
            out.push_str("\n[[ring]]\n");
            out.push_str(&format!("name = \"{}\"\ntap = \"{}\"\nnet = \"{}\"\nencloses = {}\n", r.name, r.tap, r.net, list(&r.encloses)));
        }
        out
    }
}
