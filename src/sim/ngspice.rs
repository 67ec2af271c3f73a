//! Batch ngspice runs with the kit's models, one thread, each in a folder of its own.

use std::collections::BTreeMap;
use std::path::{Path, PathBuf};
use std::process::Command;

use crate::layout::mos::{HvNmos, HvPmos, MosKind};
use crate::Error;

/// One process, voltage and temperature point of the specification table.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Corner {
    pub name: &'static str,
    pub process: &'static str,
    pub res: &'static str,
    pub vdd: f64,
    pub temp: f64,
}

pub const TT: Corner = Corner { name: "tt", process: "tt", res: "typ", vdd: 3.3, temp: 27.0 };
pub const SS_HOT: Corner = Corner { name: "ss_hot", process: "ss", res: "wcs", vdd: 3.0, temp: 125.0 };
pub const FF_COLD: Corner = Corner { name: "ff_cold", process: "ff", res: "bcs", vdd: 3.6, temp: -40.0 };

pub const CORNERS: [Corner; 3] = [TT, SS_HOT, FF_COLD];

impl Corner {
    pub fn by_name(name: &str) -> Result<Corner, Error> {
        CORNERS
            .iter()
            .copied()
            .find(|c| c.name == name)
            .ok_or_else(|| Error::new(format!("no corner named '{name}' (tt, ss_hot, ff_cold)")))
    }

    /// Model and temperature lines for a deck at this corner.
    pub fn header(&self) -> String {
        format!(
            ".lib cornerMOShv.lib mos_{}\n.lib cornerRES.lib res_{}\n.temp {}\n.param vdd={}\n",
            self.process, self.res, self.temp, self.vdd
        )
    }
}

fn spiceinit() -> Result<PathBuf, Error> {
    let root = std::env::var("PDK_ROOT").map_err(|_| Error::new("PDK_ROOT is not set; ngspice needs the kit's models"))?;
    let path = Path::new(&root).join("ihp-sg13g2/libs.tech/ngspice/.spiceinit");
    if !path.is_file() {
        return Err(Error::new(format!("{} is missing", path.display())));
    }
    Ok(path)
}

/// Run `deck` in `dir` (emptied first) and return what ngspice printed.
/// A non-zero exit, an error line or a missing ngspice is an error.
pub fn run(dir: &Path, deck: &str) -> Result<String, Error> {
    if dir.exists() {
        std::fs::remove_dir_all(dir)?;
    }
    std::fs::create_dir_all(dir)?;
    std::fs::copy(spiceinit()?, dir.join(".spiceinit"))?;
    std::fs::write(dir.join("deck.sp"), deck)?;

    let output = Command::new("ngspice")
        .arg("-b")
        .arg("deck.sp")
        .current_dir(dir)
        .env("PDK", "ihp-sg13g2")
        .env("OMP_NUM_THREADS", "1")
        // an idle OpenMP worker spins by default, which starves runs that share a core
        .env("OMP_WAIT_POLICY", "PASSIVE")
        .output()
        .map_err(|e| Error::new(format!("cannot start ngspice: {e}")))?;
    let mut text = String::from_utf8_lossy(&output.stdout).into_owned();
    text.push_str(&String::from_utf8_lossy(&output.stderr));
    std::fs::write(dir.join("deck.out"), &text)?;

    let failed = text.lines().find(|line| {
        let lower = line.trim_start().to_ascii_lowercase();
        lower.starts_with("error") || lower.contains("fatal") || lower.starts_with("doanalyses: ")
    });
    if !output.status.success() || failed.is_some() {
        return Err(Error::new(format!(
            "ngspice failed in {}: {}",
            dir.display(),
            failed.unwrap_or("non-zero exit")
        )));
    }
    Ok(text)
}

/// Every `name = number` line of a run's output.
pub fn figures(text: &str) -> Result<BTreeMap<String, f64>, Error> {
    let mut found = BTreeMap::new();
    for line in text.lines() {
        let Some((name, value)) = line.split_once(" = ") else { continue };
        let name = name.trim();
        if name.is_empty() || !name.chars().all(|c| c.is_ascii_alphanumeric() || c == '_' || c == '.') {
            continue;
        }
        let value = value.trim();
        let number: f64 = value
            .parse()
            .map_err(|_| Error::new(format!("'{name}' printed '{value}', which is not a number")))?;
        if !number.is_finite() {
            return Err(Error::new(format!("'{name}' printed {value}")));
        }
        found.insert(name.to_ascii_lowercase(), number);
    }
    Ok(found)
}

pub fn figure(found: &BTreeMap<String, f64>, name: &str) -> Result<f64, Error> {
    found
        .get(name)
        .copied()
        .ok_or_else(|| Error::new(format!("the run printed no figure named '{name}'")))
}

/// Operating-point quantities read from a kit device inside instance `path` (e.g. "xdut.xm1").
pub const OP_FIELDS: [&str; 7] = ["ids", "gm", "gds", "vds", "vgs", "vdss", "vth"];

/// Control lines that print `DEVICE.FIELD = value` for each device of `devices` (name, path, p-type).
pub fn op_probes(devices: &[(String, String, bool)]) -> String {
    let mut lines = String::new();
    for (name, path, p_type) in devices {
        let model = if *p_type { HvPmos::MODEL } else { HvNmos::MODEL };
        for field in OP_FIELDS {
            let var = format!("{}_{}", name.to_ascii_lowercase(), field);
            lines.push_str(&format!("let {var} = @n.{path}.n{model}[{field}]\n"));
            lines.push_str(&format!("echo \"{}.{field} = $&{var}\"\n", name.to_ascii_lowercase()));
        }
    }
    lines
}

/// Operating point of one device, from the probes above (PMOS voltages come as magnitudes).
#[derive(Clone, Copy, Debug, Default, PartialEq)]
pub struct DeviceOp {
    pub ids: f64,
    pub gm: f64,
    pub gds: f64,
    pub vds: f64,
    pub vgs: f64,
    pub vdss: f64,
    pub vth: f64,
}

impl DeviceOp {
    pub fn read(found: &BTreeMap<String, f64>, name: &str) -> Result<DeviceOp, Error> {
        let name = name.to_ascii_lowercase();
        let get = |field: &str| figure(found, &format!("{name}.{field}"));
        Ok(DeviceOp {
            ids: get("ids")?.abs(),
            gm: get("gm")?,
            gds: get("gds")?,
            vds: get("vds")?.abs(),
            vgs: get("vgs")?.abs(),
            vdss: get("vdss")?.abs(),
            vth: get("vth")?.abs(),
        })
    }

    /// Drain-source voltage above saturation.
    pub fn margin(&self) -> f64 {
        self.vds - self.vdss
    }
}
