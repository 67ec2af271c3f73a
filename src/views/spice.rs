use super::CellView;

impl CellView {
    pub fn spice(&self) -> String {
        let mut out = String::new();
        out.push_str(&format!("* {} ({})\n", self.name(), self.description));
        out.push_str("* written by spar build from the typed description; dummies are shorted devices on the rail\n");
        for sub in &self.subcircuits {
            out.push_str(sub);
        }
        out.push_str(&format!(".subckt {} {}\n", self.name(), self.ports.join(" ")));
        for line in &self.devices {
            out.push_str(line);
            out.push('\n');
        }
        out.push_str(".ends\n");
        out
    }
}
