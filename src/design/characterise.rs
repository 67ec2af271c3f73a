//! K' of the hv devices from ngspice operating points, iterated with the sizing procedure.

use std::collections::BTreeMap;
use std::fmt::Write as _;
use std::path::Path;

use crate::layout::geom::um;
use crate::layout::mos::{HvNmos, HvPmos, MosKind};
use crate::sim::ngspice::{self, Corner, SS_HOT, TT};
use crate::design::ota::{self, Bias, Design, Process, Targets, ROLES, SOURCE_MARGIN};
use crate::design::sizing::{Kprime, Lambda};
use crate::Error;

/// Gate step either side of the operating point for the finite-difference gm.
pub const GATE_STEP: f64 = 0.002;

/// Largest disagreement between the gm that the procedure predicts for M1 and the simulated one.
pub const GM1_TOLERANCE: f64 = 0.02;

/// Largest change in a resistor drop between two passes that counts as settled, in V.
pub const DROP_TOLERANCE: f64 = 0.005;

pub const MAX_PASSES: usize = 12;

/// Where one device is swept: its size, current and terminal voltages (magnitudes, source as reference).
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Bench {
    pub p_type: bool,
    pub w: f64,
    pub l: f64,
    pub fingers: u32,
    pub id: f64,
    pub vds: f64,
    pub vsb: f64,
}

/// K' and what came with it at one device's own operating point.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Fit {
    pub bench: Bench,
    pub vgs: f64,
    pub gm: f64,
    pub gds: f64,
    pub vdss: f64,
    pub vth: f64,
    /// Drain currents at VGS less and plus GATE_STEP.
    pub id_low: f64,
    pub id_high: f64,
}

impl Fit {
    /// gm^2 L / (2 Id W), from the model's own gm.
    pub fn kprime(&self) -> f64 {
        kprime(self.gm, self.bench.id, self.bench.w, self.bench.l)
    }

    /// The same from the slope of the swept current, as a hand calculation would take it.
    pub fn kprime_by_slope(&self) -> f64 {
        kprime((self.id_high - self.id_low) / (2.0 * GATE_STEP), self.bench.id, self.bench.w, self.bench.l)
    }

    pub fn lambda(&self) -> f64 {
        self.gds / self.bench.id
    }
}

pub fn kprime(gm: f64, id: f64, w: f64, l: f64) -> f64 {
    gm * gm * l / (2.0 * id * w)
}

/// A deck that finds the gate voltage for the bench's current and reads the device there.
pub fn sweep_deck(bench: &Bench, corner: &Corner) -> String {
    let top = 3.6;
    let (model, vb, vs, vd, sign) = if bench.p_type {
        (HvPmos::MODEL, top, top - bench.vsb, top - bench.vsb - bench.vds, 1.0)
    } else {
        (HvNmos::MODEL, 0.0, bench.vsb, bench.vsb + bench.vds, -1.0)
    };
    let device = format!("@n.x1.n{model}");
    let mut deck = format!("{model} at {:.3} uA, {}\n", bench.id * 1e6, corner.name);
    deck.push_str(&corner.header());
    let _ = writeln!(deck, "vb b 0 {vb}\nvs s 0 {vs}\nvd d 0 {vd}\nvg g 0 0");
    let _ = writeln!(
        deck,
        "x1 d g s b {model} w={}u l={}u ng={}",
        um((bench.w * 1e9).round() as i64),
        um((bench.l * 1e9).round() as i64),
        bench.fingers
    );
    deck.push_str(".control\n");
    let _ = writeln!(deck, "dc vg 0 {top} 0.001");
    let _ = writeln!(deck, "meas dc vgx find v(g) when i(vd)={:e}", sign * bench.id);
    deck.push_str("echo \"sweep.vg = $&vgx\"\n");
    // shell variables outlive the sweep's plot, vectors do not
    let _ = writeln!(deck, "let vlow = vgx - {GATE_STEP}\nlet vhigh = vgx + {GATE_STEP}");
    deck.push_str("set vgx = \"$&vgx\"\nset vlow = \"$&vlow\"\nset vhigh = \"$&vhigh\"\n");
    deck.push_str("alter vg dc = $vgx\nop\n");
    deck.push_str(&ngspice::op_probes(&[("dev".into(), "x1".into(), bench.p_type)]));
    for (name, at) in [("low", "vlow"), ("high", "vhigh")] {
        let _ = writeln!(deck, "alter vg dc = ${at}\nop\nlet id_{name} = {device}[ids]");
        let _ = writeln!(deck, "echo \"sweep.id_{name} = $&id_{name}\"");
    }
    deck.push_str(".endc\n.end\n");
    deck
}

pub fn read_sweep(bench: &Bench, text: &str) -> Result<Fit, Error> {
    let found = ngspice::figures(text)?;
    let op = ngspice::DeviceOp::read(&found, "dev")?;
    let id_low = ngspice::figure(&found, "sweep.id_low")?.abs();
    let id_high = ngspice::figure(&found, "sweep.id_high")?.abs();
    if (op.ids - bench.id).abs() > 0.01 * bench.id {
        return Err(Error::new(format!(
            "sweep settled at {:.4} uA, not the {:.4} uA asked for",
            op.ids * 1e6,
            bench.id * 1e6
        )));
    }
    // a PMOS carries less as its gate rises
    let (id_low, id_high) = if bench.p_type { (id_high, id_low) } else { (id_low, id_high) };
    if !(id_high > id_low) {
        return Err(Error::new("swept current does not rise with the gate drive"));
    }
    Ok(Fit {
        bench: *bench,
        vgs: op.vgs,
        gm: op.gm,
        gds: op.gds,
        vdss: op.vdss,
        vth: op.vth,
        id_low,
        id_high,
    })
}

pub fn sweep(bench: &Bench, corner: &Corner, dir: &Path) -> Result<Fit, Error> {
    let text = ngspice::run(dir, &sweep_deck(bench, corner))?;
    read_sweep(bench, &text).map_err(|e| Error::new(format!("{}: {e}", dir.display())))
}

/// The design current of each role's device.
fn role_current(design: &Design, role: &str) -> f64 {
    let s = &design.sized;
    match role {
        "input" => s.i3 / 2.0,
        "tail" => s.i3,
        "fold" => s.i4,
        "fold_cascode" | "mirror_cascode" | "mirror" => s.i6,
        _ => unreachable!("roles are fixed"),
    }
}

/// Each role swept at its drawn size, its design current and the voltages of the OTA's own operating point.
pub fn fit_roles(design: &Design, corner: &Corner, dir: &Path) -> Result<BTreeMap<String, Fit>, Error> {
    let op = ota::operating_point(design, corner, Bias::Quiescent, &dir.join("ota"))?;
    let mut fits = BTreeMap::new();
    for (role, name) in ROLES {
        let (w, l, fingers) = design.geometry(name);
        let device = design.device(name);
        let source = &device.nets[2];
        let source_v = match source.as_str() {
            "VSS" => 0.0,
            "VDD" => corner.vdd,
            node => op.nodes[&node.to_ascii_lowercase()],
        };
        let vsb = if device.p_type() { corner.vdd - source_v } else { source_v };
        let bench = Bench {
            p_type: device.p_type(),
            w,
            l,
            fingers,
            id: role_current(design, role),
            vds: op.devices[name].vds,
            vsb,
        };
        fits.insert(role.to_string(), sweep(&bench, corner, &dir.join(role))?);
    }
    Ok(fits)
}

/// The result of characterisation: the process figures the design was sized with, and the fits that agree.
#[derive(Clone, Debug, PartialEq)]
pub struct Characterised {
    pub process: Process,
    pub fits: BTreeMap<String, BTreeMap<String, Fit>>,
    pub passes: usize,
    pub gm1_predicted: f64,
    pub gm1_simulated: f64,
    pub s1: f64,
    pub input_area_um2: f64,
    pub drops: DropParts,
}

/// How each resistor's drop is made up at ss_hot.
#[derive(Clone, Copy, Debug, Default, PartialEq)]
pub struct DropParts {
    pub fold_vdss: f64,
    pub fold_shift: f64,
    pub mirror_vdss: f64,
    pub mirror_shift: f64,
}

impl DropParts {
    pub fn r1(&self) -> f64 {
        self.fold_vdss + self.fold_shift + SOURCE_MARGIN
    }

    pub fn r2(&self) -> f64 {
        self.mirror_vdss + self.mirror_shift + SOURCE_MARGIN
    }
}

/// Starting figures, overwritten on the first pass.
pub fn first_guess() -> Process {
    Process {
        k: Kprime::two(100e-6, 30e-6),
        lambda: Lambda::one(0.02),
        vgs1: 0.9,
        vt1: 0.7,
        drop_r1: 0.5,
        drop_r2: 0.5,
    }
}

fn process_from(fits: &BTreeMap<String, BTreeMap<String, Fit>>, drops: &DropParts) -> Process {
    let slow = &fits[SS_HOT.name];
    let k = |role: &str| slow[role].kprime();
    let lambda = |role: &str| slow[role].lambda();
    Process {
        k: Kprime {
            input: k("input"),
            tail: k("tail"),
            fold: k("fold"),
            fold_cascode: k("fold_cascode"),
            mirror_cascode: k("mirror_cascode"),
            mirror: k("mirror"),
        },
        lambda: Lambda {
            input: lambda("input"),
            fold: lambda("fold"),
            fold_cascode: lambda("fold_cascode"),
            mirror_cascode: lambda("mirror_cascode"),
            mirror: lambda("mirror"),
        },
        vgs1: fits.values().map(|f| f["input"].vgs).fold(f64::MIN, f64::max),
        vt1: slow["input"].vth,
        drop_r1: drops.r1(),
        drop_r2: drops.r2(),
    }
}

fn drop_parts(design: &Design, dir: &Path) -> Result<DropParts, Error> {
    let op = ota::operating_point(design, &SS_HOT, Bias::Quiescent, dir)?;
    let d = |name: &str| op.devices[name];
    Ok(DropParts {
        fold_vdss: d("M4").vdss,
        fold_shift: d("M6").vgs - d("M4").vgs,
        mirror_vdss: d("M10").vdss,
        mirror_shift: d("M8").vgs - d("M10").vgs,
    })
}

/// Size, sweep, refit, until the procedure's gm1 agrees with the simulated one and the drops settle.
pub fn characterise(targets: &Targets, dir: &Path) -> Result<Characterised, Error> {
    let mut process = first_guess();
    for pass in 1..=MAX_PASSES {
        let design = ota::size(targets, &process)?;
        let run = dir.join(format!("pass{pass}"));
        let mut fits = BTreeMap::new();
        for corner in [TT, SS_HOT] {
            fits.insert(corner.name.to_string(), fit_roles(&design, &corner, &run.join(corner.name))?);
        }
        let drops = drop_parts(&design, &run.join("drops"))?;

        let (w1, l1, _) = design.geometry("M1");
        let s1 = w1 / l1;
        let i1 = design.sized.i3 / 2.0;
        let gm1_predicted = (2.0 * process.k.input * s1 * i1).sqrt();
        let gm1_simulated = fits[SS_HOT.name]["input"].gm;
        let settled = (gm1_predicted / gm1_simulated - 1.0).abs() <= GM1_TOLERANCE
            && (drops.r1() - process.drop_r1).abs() <= DROP_TOLERANCE
            && (drops.r2() - process.drop_r2).abs() <= DROP_TOLERANCE;
        if settled {
            return Ok(Characterised {
                process,
                fits,
                passes: pass,
                gm1_predicted,
                gm1_simulated,
                s1,
                input_area_um2: w1 * l1 * 1e12,
                drops,
            });
        }
        process = process_from(&fits, &drops);
    }
    Err(Error::new(format!("characterisation did not settle in {MAX_PASSES} passes")))
}

fn sig(x: f64) -> String {
    format!("{:.5e}", x)
}

impl Characterised {
    /// The committed record, views/kprime.toml.
    pub fn to_toml(&self) -> String {
        let p = &self.process;
        let mut out = String::new();
        out.push_str("# written by spar characterise (src/characterise.rs) from ngspice operating points\n");
        out.push_str("# of sg13_hv_nmos and sg13_hv_pmos; spar build sizes the OTA from [process]\n\n");
        out.push_str("[process]\n");
        for (name, value) in [
            ("kprime_input", p.k.input),
            ("kprime_tail", p.k.tail),
            ("kprime_fold", p.k.fold),
            ("kprime_fold_cascode", p.k.fold_cascode),
            ("kprime_mirror_cascode", p.k.mirror_cascode),
            ("kprime_mirror", p.k.mirror),
            ("lambda_input", p.lambda.input),
            ("lambda_fold", p.lambda.fold),
            ("lambda_fold_cascode", p.lambda.fold_cascode),
            ("lambda_mirror_cascode", p.lambda.mirror_cascode),
            ("lambda_mirror", p.lambda.mirror),
            ("vgs1", p.vgs1),
            ("vt1", p.vt1),
            ("drop_r1", p.drop_r1),
            ("drop_r2", p.drop_r2),
        ] {
            let _ = writeln!(out, "{name} = {}", sig(value));
        }
        out.push_str("\n[agreement]\n");
        let _ = writeln!(out, "passes = {}", self.passes);
        let _ = writeln!(out, "s1 = {}", sig(self.s1));
        let _ = writeln!(out, "input_area_um2 = {}", sig(self.input_area_um2));
        let _ = writeln!(out, "gm1_predicted = {}", sig(self.gm1_predicted));
        let _ = writeln!(out, "gm1_simulated = {}", sig(self.gm1_simulated));
        let d = &self.drops;
        out.push_str("\n[drops]\n");
        for (name, value) in [
            ("fold_vdss", d.fold_vdss),
            ("fold_shift", d.fold_shift),
            ("mirror_vdss", d.mirror_vdss),
            ("mirror_shift", d.mirror_shift),
            ("r1", d.r1()),
            ("r2", d.r2()),
        ] {
            let _ = writeln!(out, "{name} = {}", sig(value));
        }
        for (corner, roles) in &self.fits {
            for (role, fit) in roles {
                let b = &fit.bench;
                let _ = writeln!(out, "\n[{corner}.{role}]");
                for (name, value) in [
                    ("w", b.w),
                    ("l", b.l),
                    ("id", b.id),
                    ("vds", b.vds),
                    ("vsb", b.vsb),
                    ("vgs", fit.vgs),
                    ("gm", fit.gm),
                    ("gds", fit.gds),
                    ("vdss", fit.vdss),
                    ("kprime", fit.kprime()),
                    ("kprime_by_slope", fit.kprime_by_slope()),
                ] {
                    let _ = writeln!(out, "{name} = {}", sig(value));
                }
            }
        }
        out
    }
}

/// Read the [process] table of the kprime record at `path`.
pub fn load_process(path: &Path) -> Result<Process, Error> {
    let text = std::fs::read_to_string(path)
        .map_err(|e| Error::new(format!("{}: {e} (run spar characterise)", path.display())))?;
    read_process(&text, &path.display().to_string())
}

/// Read the [process] table of a kprime record.
pub fn read_process(text: &str, origin: &str) -> Result<Process, Error> {
    let table = read_tables(text, origin)?;
    let process = table
        .get("process")
        .ok_or_else(|| Error::new(format!("{origin}: no [process] table")))?;
    let get = |key: &str| {
        process
            .get(key)
            .copied()
            .ok_or_else(|| Error::new(format!("{origin}: [process] has no {key}")))
    };
    Ok(Process {
        k: Kprime {
            input: get("kprime_input")?,
            tail: get("kprime_tail")?,
            fold: get("kprime_fold")?,
            fold_cascode: get("kprime_fold_cascode")?,
            mirror_cascode: get("kprime_mirror_cascode")?,
            mirror: get("kprime_mirror")?,
        },
        lambda: Lambda {
            input: get("lambda_input")?,
            fold: get("lambda_fold")?,
            fold_cascode: get("lambda_fold_cascode")?,
            mirror_cascode: get("lambda_mirror_cascode")?,
            mirror: get("lambda_mirror")?,
        },
        vgs1: get("vgs1")?,
        vt1: get("vt1")?,
        drop_r1: get("drop_r1")?,
        drop_r2: get("drop_r2")?,
    })
}

/// Tables of `key = number` lines; anything else but comments and blank lines is an error.
pub fn read_tables(text: &str, origin: &str) -> Result<BTreeMap<String, BTreeMap<String, f64>>, Error> {
    let mut tables: BTreeMap<String, BTreeMap<String, f64>> = BTreeMap::new();
    let mut current: Option<String> = None;
    for (n, raw) in text.lines().enumerate() {
        let line = raw.trim();
        if line.is_empty() || line.starts_with('#') {
            continue;
        }
        let bad = || Error::new(format!("{origin}:{}: cannot read '{raw}'", n + 1));
        if let Some(name) = line.strip_prefix('[').and_then(|l| l.strip_suffix(']')) {
            if tables.contains_key(name) {
                return Err(Error::new(format!("{origin}:{}: table [{name}] twice", n + 1)));
            }
            tables.insert(name.to_string(), BTreeMap::new());
            current = Some(name.to_string());
            continue;
        }
        let (key, value) = line.split_once('=').ok_or_else(bad)?;
        let value: f64 = value.trim().parse().map_err(|_| bad())?;
        let table = current.as_ref().ok_or_else(bad)?;
        if !value.is_finite() {
            return Err(bad());
        }
        if tables.get_mut(table).expect("opened above").insert(key.trim().to_string(), value).is_some() {
            return Err(Error::new(format!("{origin}:{}: {} given twice", n + 1, key.trim())));
        }
    }
    Ok(tables)
}
