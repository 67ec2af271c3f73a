//! The folded-cascode OTA: targets, sized devices, schematic netlist and operating-point check.

use std::collections::BTreeMap;
use std::fmt::Write as _;
use std::path::Path;

use crate::layout::geom::um;
use crate::layout::mos::{HvNmos, HvPmos, Mos, MosKind};
use crate::sim::ngspice::{self, Corner, DeviceOp, CORNERS};
use crate::design::sizing::{self, InputVgs, Kprime, Lambda, Sized, Spec};
use crate::design::trim::TrimDac;
use crate::layout::tech::GRID;
use crate::Error;

pub const PORTS: [&str; 10] = ["VDD", "VSS", "INP", "INN", "OUT", "IBIAS", "TRIM0", "TRIM1", "TRIM2", "TRIM3"];

/// Widest finger of any OTA device, in nm.
pub const MAX_FINGER: i64 = 10_000;

/// Required VDS above the simulated saturation voltage of every current source.
pub const SOURCE_MARGIN: f64 = 0.1;

/// Differential input that steers the whole tail to one side in the slewing check.
pub const STEER: f64 = 0.5;

/// Lengths of each role, in nm.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Lengths {
    pub input: i64,
    pub tail: i64,
    pub fold: i64,
    pub fold_cascode: i64,
    pub mirror_cascode: i64,
    pub mirror: i64,
}

/// Design targets, set above the table's rows because the square-law procedure misses on these devices.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Targets {
    pub slew_rate: f64,
    pub load: f64,
    pub gbw: f64,
    pub fold_factor: f64,
    pub vsat: f64,
    pub vin_min: f64,
    /// Highest input common mode, below VDD.
    pub vin_headroom: f64,
    pub ibias: f64,
    pub bias_fraction: f64,
    pub input_area: f64,
    pub tail_margin: f64,
    pub lengths: Lengths,
    pub resistor_width: i64,
    /// Current of one unit of the trim DAC, in A.
    pub trim_lsb: f64,
}

impl Default for Targets {
    fn default() -> Self {
        Targets {
            slew_rate: 10e6,
            load: 10.3e-12,
            gbw: 9e6,
            fold_factor: 1.25,
            vsat: 0.25,
            vin_min: 1.2,
            vin_headroom: 0.6,
            ibias: 10e-6,
            bias_fraction: 0.1,
            input_area: 80e-12,
            tail_margin: SOURCE_MARGIN,
            lengths: Lengths {
                input: 1_000,
                tail: 2_000,
                fold: 2_000,
                fold_cascode: 1_000,
                mirror_cascode: 1_000,
                mirror: 4_000,
            },
            resistor_width: 1_000,
            trim_lsb: crate::design::trim::LSB_DEFAULT,
        }
    }
}

/// The six roles whose K' is fitted, with the device that stands for each.
pub const ROLES: [(&str, &str); 6] = [
    ("input", "M1"),
    ("tail", "M3"),
    ("fold", "M5"),
    ("fold_cascode", "M7"),
    ("mirror_cascode", "M9"),
    ("mirror", "M11"),
];

/// What characterisation hands the procedure: K', lambda, the input VGS and the resistor drops.
#[derive(Clone, Debug, PartialEq)]
pub struct Process {
    pub k: Kprime,
    pub lambda: Lambda,
    pub vgs1: f64,
    pub vt1: f64,
    pub drop_r1: f64,
    pub drop_r2: f64,
}

impl Targets {
    /// Set one target from `key=value`, in V/us, pF, MHz or V.
    pub fn set(&mut self, assignment: &str) -> Result<(), Error> {
        let (key, value) = assignment
            .split_once('=')
            .ok_or_else(|| Error::new(format!("'{assignment}' is not KEY=VALUE")))?;
        let number: f64 = value
            .trim()
            .parse()
            .map_err(|_| Error::new(format!("target {key}: '{value}' is not a number")))?;
        match key {
            "slew_vus" => self.slew_rate = number * 1e6,
            "load_pf" => self.load = number * 1e-12,
            "gbw_mhz" => self.gbw = number * 1e6,
            "fold_factor" => self.fold_factor = number,
            "vsat" => self.vsat = number,
            _ => {
                return Err(Error::new(format!(
                    "no target named '{key}' (slew_vus, load_pf, gbw_mhz, fold_factor, vsat)"
                )))
            }
        }
        Ok(())
    }

    /// The procedure's inputs at the slow corner's supply.
    pub fn spec(&self, process: &Process) -> Spec {
        let vdd = crate::sim::ngspice::SS_HOT.vdd;
        Spec {
            slew_rate: self.slew_rate,
            load: self.load,
            gbw: self.gbw,
            fold_factor: self.fold_factor,
            vdd,
            vss: 0.0,
            vsat_p: self.vsat,
            vsat_n: self.vsat,
            vin_min: self.vin_min,
            vin_max: vdd - self.vin_headroom,
            input_vgs: InputVgs::Simulated(process.vgs1),
            vt1: process.vt1,
            tail_margin: self.tail_margin,
            drop_r1: process.drop_r1,
            drop_r2: process.drop_r2,
            bias_fraction: self.bias_fraction,
            ibias: self.ibias,
            whole_tail_ratio: true,
            input_area: self.input_area,
            input_length: self.lengths.input as f64 * 1e-9,
            k: process.k,
            lambda: process.lambda,
        }
    }
}

/// A device of the netlist.
#[derive(Clone, Debug, PartialEq)]
pub enum Part {
    Nmos(Mos<HvNmos>),
    Pmos(Mos<HvPmos>),
    /// Equal rppd units in series: width, length, count (nm, nm, units).
    Rppd { w: i64, l: i64, units: u32 },
}

#[derive(Clone, Debug, PartialEq)]
pub struct Device {
    pub name: String,
    /// Drain, gate, source, body for MOS; the two ends for a resistor.
    pub nets: Vec<String>,
    pub part: Part,
}

impl Device {
    pub fn p_type(&self) -> bool {
        matches!(self.part, Part::Pmos(_))
    }

    pub fn spice(&self) -> String {
        let n = &self.nets;
        match &self.part {
            Part::Nmos(m) => m.spice(&self.name, &n[0], &n[1], &n[2], &n[3]),
            Part::Pmos(m) => m.spice(&self.name, &n[0], &n[1], &n[2], &n[3]),
            Part::Rppd { w, l, units } => {
                let mut lines = Vec::new();
                for unit in 0..*units {
                    let from = if unit == 0 { n[0].clone() } else { format!("{}_{}", self.name, unit) };
                    let to = if unit + 1 == *units { n[1].clone() } else { format!("{}_{}", self.name, unit + 1) };
                    lines.push(format!("X{}_{} {from} {to} VSS rppd w={}u l={}u", self.name, unit + 1, um(*w), um(*l)));
                }
                lines.join("\n")
            }
        }
    }
}

/// The sized OTA.
#[derive(Clone, Debug, PartialEq)]
pub struct Design {
    pub targets: Targets,
    pub sized: Sized,
    pub devices: Vec<Device>,
    /// Units of the IBIAS diode, the tail and the bias sink, all of one finger.
    pub units: (u32, u32, u32),
    pub trim: TrimDac,
}

fn ceil_grid(nm: f64) -> i64 {
    let steps = (nm / GRID as f64 - 1e-9).ceil() as i64;
    steps.max(1) * GRID
}

/// Least total width `w` (m) at length `l` (nm) in fingers of at most MAX_FINGER, their count a multiple of `multiple`.
fn fit<K: MosKind>(role: &str, w: f64, l: i64, multiple: u32) -> Result<Mos<K>, Error> {
    let w_nm = w * 1e9;
    if !(w_nm.is_finite() && w_nm > 0.0) {
        return Err(Error::new(format!("{role}: width {w} m cannot be drawn")));
    }
    let least = (w_nm / MAX_FINGER as f64).ceil().max(1.0) as u32;
    let fingers = least.div_ceil(multiple) * multiple;
    Mos::new(ceil_grid(w_nm / fingers as f64), l, fingers).map_err(|e| Error::new(format!("{role}: {e}")))
}

fn nets(list: &[&str]) -> Vec<String> {
    list.iter().map(|s| s.to_string()).collect()
}

/// rppd of `ohms` at width `w` nm, its length rounded up to the grid.
pub fn rppd_length(ohms: f64, w: i64) -> Result<i64, Error> {
    let w_um = w as f64 / 1000.0;
    let squares = (ohms - 2.0 * RPPD_HEAD_OHM_UM / w_um) / RPPD_SHEET;
    if !(squares > 0.0) {
        return Err(Error::new(format!("rppd: {ohms} ohm is less than its heads")));
    }
    Ok(ceil_grid(squares * (w + RPPD_WIDTH_GAIN) as f64))
}

/// Sheet resistance of rppd at the typical corner, ohm per square.
pub const RPPD_SHEET: f64 = 260.0;
/// Resistance of one rppd head, ohm um.
pub const RPPD_HEAD_OHM_UM: f64 = 35.0;
/// Electrical width over drawn width, nm: the kit's subcircuit adds 6 nm and its model another 6 nm.
pub const RPPD_WIDTH_GAIN: i64 = 12;

/// Resistance of one rppd unit at the typical corner, from the kit's sheet and head figures.
pub fn rppd_ohms(w: i64, l: i64) -> f64 {
    let w_um = w as f64 / 1000.0;
    RPPD_SHEET * l as f64 / (w + RPPD_WIDTH_GAIN) as f64 + 2.0 * RPPD_HEAD_OHM_UM / w_um
}

/// The smallest count of reference units that makes both mirror ratios whole.
fn reference_units(ratios: &[f64]) -> Result<u32, Error> {
    for n in 1..=16u32 {
        if ratios.iter().all(|r| ((r * n as f64) - (r * n as f64).round()).abs() < 1e-6) {
            return Ok(n);
        }
    }
    Err(Error::new(format!("mirror ratios {ratios:?} are not whole for any count of reference units up to 16")))
}

/// Size the OTA from its targets and the characterised process.
pub fn size(targets: &Targets, process: &Process) -> Result<Design, Error> {
    let spec = targets.spec(process);
    let sized = sizing::folded_cascode(&spec)?;
    let l = targets.lengths;
    let s = &sized.s;
    let width = |n: usize, l: i64| s[n] * l as f64 * 1e-9;

    let pair = fit::<HvNmos>("M1", width(1, l.input), l.input, 4)?;
    let fold = fit::<HvPmos>("M4", width(4, l.fold), l.fold, 4)?;
    let fold_cascode = fit::<HvPmos>("M6", width(6, l.fold_cascode), l.fold_cascode, 2)?;
    let mirror_cascode = fit::<HvNmos>("M8", width(8, l.mirror_cascode), l.mirror_cascode, 2)?;
    // an even count of mirror fingers under each cascode finger, as `CascodeMirror` draws them
    let mirror = fit::<HvNmos>("M10", width(10, l.mirror), l.mirror, 2 * mirror_cascode.fingers())?;

    // replicas of each fold half, at the densities of the drawn M4 and M6, in counts that
    // `Interdigitated` and `Islands` can draw
    let half = sized.i12 / 2.0;
    let replica = fit::<HvPmos>("M12", fold.w_total() as f64 * 1e-9 * half / sized.i4, l.fold, 4)?;
    let replica_cascode =
        fit::<HvPmos>("M13", fold_cascode.w_total() as f64 * 1e-9 * half / sized.i6, l.fold_cascode, 2)?;

    // tail, IBIAS diode and bias sink as whole numbers of one unit
    let ratio_tail = sized.i3 / targets.ibias;
    let ratio_sink = sized.i12 / targets.ibias;
    let n_ref = reference_units(&[ratio_tail, ratio_sink])?;
    let n_tail = (ratio_tail * n_ref as f64).round() as u32;
    let n_sink = (ratio_sink * n_ref as f64).round() as u32;
    let unit = fit::<HvNmos>("MB1", sized.s_reference * l.tail as f64 * 1e-9 / n_ref as f64, l.tail, 1)?;
    if unit.fingers() != 1 {
        return Err(Error::new(format!(
            "MB1: a unit of {} um is wider than one finger",
            um(unit.w_total())
        )));
    }
    let reference = unit.with_fingers(n_ref)?;
    let tail = unit.with_fingers(n_tail)?;
    let sink = unit.with_fingers(n_sink)?;

    // self-bias resistors as whole numbers of one rppd unit
    let (unit_ohms, r2_units, r1_units) = (1..=4u32)
        .map(|n2| {
            let unit = sized.r2 / n2 as f64;
            let n1 = (sized.r1 / unit - 1e-9).ceil().max(1.0) as u32;
            (unit, n2, n1)
        })
        .min_by(|a, b| {
            let err = |x: &(f64, u32, u32)| x.0 * x.2 as f64 / sized.r1 - 1.0;
            err(a).total_cmp(&err(b))
        })
        .expect("four candidates");
    let r_w = targets.resistor_width;
    let r_l = rppd_length(unit_ohms, r_w)?;

    let nmos = |name: &str, m: Mos<HvNmos>, n: &[&str]| Device { name: name.into(), nets: nets(n), part: Part::Nmos(m) };
    let pmos = |name: &str, m: Mos<HvPmos>, n: &[&str]| Device { name: name.into(), nets: nets(n), part: Part::Pmos(m) };
    let devices = vec![
        nmos("M1", pair, &["F1", "INP", "T", "VSS"]),
        nmos("M2", pair, &["F2", "INN", "T", "VSS"]),
        nmos("M3", tail, &["T", "IBIAS", "VSS", "VSS"]),
        pmos("M4", fold, &["F1", "PB1", "VDD", "VDD"]),
        pmos("M5", fold, &["F2", "PB1", "VDD", "VDD"]),
        pmos("M6", fold_cascode, &["NG", "PB2", "F1", "VDD"]),
        pmos("M7", fold_cascode, &["OUT", "PB2", "F2", "VDD"]),
        nmos("M8", mirror_cascode, &["NM", "NG", "C1", "VSS"]),
        nmos("M9", mirror_cascode, &["OUT", "NG", "C2", "VSS"]),
        nmos("M10", mirror, &["C1", "NM", "VSS", "VSS"]),
        nmos("M11", mirror, &["C2", "NM", "VSS", "VSS"]),
        pmos("M12", replica, &["PXA", "PB1", "VDD", "VDD"]),
        pmos("M13", replica_cascode, &["PB1", "PB2", "PXA", "VDD"]),
        pmos("M14", replica, &["PXB", "PB1", "VDD", "VDD"]),
        pmos("M15", replica_cascode, &["PB1", "PB2", "PXB", "VDD"]),
        nmos("MB1", reference, &["IBIAS", "IBIAS", "VSS", "VSS"]),
        nmos("MB2", sink, &["PB2", "IBIAS", "VSS", "VSS"]),
        Device { name: "R1".into(), nets: nets(&["PB1", "PB2"]), part: Part::Rppd { w: r_w, l: r_l, units: r1_units } },
        Device { name: "R2".into(), nets: nets(&["NG", "NM"]), part: Part::Rppd { w: r_w, l: r_l, units: r2_units } },
    ];
    let trim = TrimDac::new(targets.trim_lsb, &replica, half)?;
    let mut devices = devices;
    devices.extend(trim.devices()?);
    Ok(Design { targets: *targets, sized, devices, units: (n_ref, n_tail, n_sink), trim })
}

impl Design {
    pub fn device(&self, name: &str) -> &Device {
        self.devices.iter().find(|d| d.name == name).expect("every OTA device exists")
    }

    pub fn mos_devices(&self) -> impl Iterator<Item = &Device> {
        self.devices.iter().filter(|d| !matches!(d.part, Part::Rppd { .. }))
    }

    /// Width and length of a MOS device, in m.
    pub fn geometry(&self, name: &str) -> (f64, f64, u32) {
        match &self.device(name).part {
            Part::Nmos(m) => (m.w_total() as f64 * 1e-9, m.l() as f64 * 1e-9, m.fingers()),
            Part::Pmos(m) => (m.w_total() as f64 * 1e-9, m.l() as f64 * 1e-9, m.fingers()),
            Part::Rppd { .. } => panic!("{name} is a resistor"),
        }
    }

    /// Drawn resistance of R1 or R2 at the typical corner, from the kit's sheet and head resistance.
    pub fn resistance(&self, name: &str) -> f64 {
        match &self.device(name).part {
            Part::Rppd { w, l, units } => rppd_ohms(*w, *l) * *units as f64,
            _ => panic!("{name} is not a resistor"),
        }
    }

    pub fn netlist(&self) -> String {
        let mut out = String::new();
        let s = &self.sized;
        out.push_str("* ota (folded-cascode OTA, schematic)\n");
        out.push_str("* written by spar build from sizing::folded_cascode and views/kprime.toml\n");
        let _ = writeln!(
            out,
            "* I3 {:.2} uA, I4 = I5 {:.2} uA, I6 = I7 {:.2} uA, I12 {:.2} uA, R1 {:.0} ohm, R2 {:.0} ohm",
            s.i3 * 1e6,
            s.i4 * 1e6,
            s.i6 * 1e6,
            s.i12 * 1e6,
            self.resistance("R1"),
            self.resistance("R2")
        );
        let _ = writeln!(out, "* trim DAC LSB {:.2} uA, TRIM[3] = 1 sinks from F1", self.trim.lsb * 1e6);
        let _ = writeln!(out, ".subckt ota {}", PORTS.join(" "));
        for device in &self.devices {
            out.push_str(&device.spice());
            out.push('\n');
        }
        out.push_str(".ends\n");
        out
    }

    fn probes(&self, prefix: &str) -> String {
        let list: Vec<(String, String, bool)> = self
            .mos_devices()
            .map(|d| (d.name.clone(), format!("{prefix}.x{}", d.name.to_ascii_lowercase()), d.p_type()))
            .collect();
        ngspice::op_probes(&list)
    }
}

/// Bias conditions of the operating-point runs.
#[derive(Clone, Copy, Debug, PartialEq)]
pub enum Bias {
    /// Unity-gain follower at mid-supply.
    Quiescent,
    /// Open loop, OUT held at mid-supply, the whole tail steered to M1 (+1) or M2 (-1).
    Steered(i8),
    /// Both inputs near the lowest common mode, a servo holding OUT at mid-supply.
    LowInput,
}

impl Bias {
    pub fn name(&self) -> &'static str {
        match self {
            Bias::Quiescent => "quiescent",
            Bias::Steered(side) if *side > 0 => "steered_to_m1",
            Bias::Steered(_) => "steered_to_m2",
            Bias::LowInput => "lowest_input",
        }
    }
}

/// An operating-point deck of the OTA at one corner.
pub fn op_deck(design: &Design, corner: &Corner, bias: Bias) -> String {
    let mid = corner.vdd / 2.0;
    let mut deck = format!("ota operating point, {} {}\n", corner.name, bias.name());
    deck.push_str(&corner.header());
    deck.push_str(&design.netlist());
    let _ = writeln!(deck, "vdd vdd 0 {}", corner.vdd);
    let _ = writeln!(deck, "ib vdd ibias {}", design.targets.ibias);
    match bias {
        Bias::Quiescent => {
            let _ = writeln!(deck, "vin inp 0 {mid}");
            deck.push_str("xdut vdd 0 inp out out ibias 0 0 0 0 ota\ncl out 0 10p\n");
        }
        Bias::Steered(side) => {
            let _ = writeln!(deck, "vin inp 0 {}", mid + side as f64 * STEER);
            let _ = writeln!(deck, "vn inn 0 {mid}");
            let _ = writeln!(deck, "vo out 0 {mid}");
            deck.push_str("xdut vdd 0 inp inn out ibias 0 0 0 0 ota\n");
        }
        Bias::LowInput => {
            // the servo splits its output about the common mode, so OUT settles at mid-supply
            let _ = writeln!(deck, "vmid mid 0 {mid}\nvcm cm 0 {}", design.targets.vin_min);
            deck.push_str("eservo diff 0 mid out 100\neinp inp cm diff 0 0.5\neinn inn cm diff 0 -0.5\n");
            deck.push_str("xdut vdd 0 inp inn out ibias 0 0 0 0 ota\n");
        }
    }
    deck.push_str(".control\nop\n");
    deck.push_str(&design.probes("xdut"));
    for node in ["t", "f1", "f2", "pb1", "pb2", "ng", "nm", "c1", "c2"] {
        let _ = writeln!(deck, "let v_{node} = v(xdut.{node})");
        let _ = writeln!(deck, "echo \"node.{node} = $&v_{node}\"");
    }
    for node in ["inp", "out"] {
        let _ = writeln!(deck, "let v_{node} = v({node})");
        let _ = writeln!(deck, "echo \"node.{node} = $&v_{node}\"");
    }
    deck.push_str("let idd = -i(vdd)\necho \"idd = $&idd\"\n.endc\n.end\n");
    deck
}

/// Devices and node voltages of one operating point.
#[derive(Clone, Debug, PartialEq)]
pub struct Operating {
    pub corner: &'static str,
    pub bias: Bias,
    pub devices: BTreeMap<String, DeviceOp>,
    pub nodes: BTreeMap<String, f64>,
    pub idd: f64,
}

pub fn operating_point(design: &Design, corner: &Corner, bias: Bias, dir: &Path) -> Result<Operating, Error> {
    let run = dir.join(format!("{}_{}", corner.name, bias.name()));
    let text = ngspice::run(&run, &op_deck(design, corner, bias))?;
    read_operating(design, corner, bias, &text)
}

pub fn read_operating(design: &Design, corner: &Corner, bias: Bias, text: &str) -> Result<Operating, Error> {
    let found = ngspice::figures(text)?;
    let mut devices = BTreeMap::new();
    for d in design.mos_devices() {
        devices.insert(d.name.clone(), DeviceOp::read(&found, &d.name)?);
    }
    let nodes = found
        .iter()
        .filter_map(|(k, v)| k.strip_prefix("node.").map(|n| (n.to_string(), *v)))
        .collect::<BTreeMap<_, _>>();
    if nodes.len() != 11 {
        return Err(Error::new(format!("operating point at {}: node voltages missing", corner.name)));
    }
    Ok(Operating { corner: corner.name, bias, devices, nodes, idd: ngspice::figure(&found, "idd")? })
}

/// Current sources held above their knee, at rest and while slewing.
pub const QUIESCENT_SOURCES: [&str; 8] = ["M3", "M4", "M5", "M10", "M11", "M12", "M14", "MB2"];
pub const SLEWING_SOURCES: [&str; 2] = ["M4", "M5"];
pub const LOW_INPUT_SOURCES: [&str; 1] = ["M3"];

/// One current source's headroom at one bias and corner.
#[derive(Clone, Debug, PartialEq)]
pub struct Headroom {
    pub device: String,
    pub corner: &'static str,
    pub bias: Bias,
    pub vds: f64,
    pub vdss: f64,
}

impl Headroom {
    /// VDS less the saturation voltage and the required margin; negative fails.
    pub fn spare(&self) -> f64 {
        self.vds - self.vdss - SOURCE_MARGIN
    }
}

/// The headroom of every listed current source in one operating point.
pub fn headroom(op: &Operating) -> Result<Vec<Headroom>, Error> {
    let list: &[&str] = match op.bias {
        Bias::Quiescent => &QUIESCENT_SOURCES,
        Bias::Steered(_) => &SLEWING_SOURCES,
        Bias::LowInput => &LOW_INPUT_SOURCES,
    };
    list.iter()
        .map(|name| {
            let d = op
                .devices
                .get(*name)
                .ok_or_else(|| Error::new(format!("operating point at {}: no device {name}", op.corner)))?;
            Ok(Headroom { device: name.to_string(), corner: op.corner, bias: op.bias, vds: d.vds, vdss: d.vdss })
        })
        .collect()
}

/// Refuse a design in which any current source sits within SOURCE_MARGIN of its knee.
pub fn judge(rows: &[Headroom]) -> Result<(), Error> {
    let failed: Vec<String> = rows
        .iter()
        .filter(|r| !(r.spare() >= 0.0))
        .map(|r| {
            format!(
                "{} at {} ({}): VDS {:.3} V against saturation {:.3} V plus {:.1} V, short by {:.0} mV",
                r.device,
                r.corner,
                r.bias.name(),
                r.vds,
                r.vdss,
                SOURCE_MARGIN,
                -r.spare() * 1e3
            )
        })
        .collect();
    if failed.is_empty() {
        Ok(())
    } else {
        Err(Error::new(format!("operating-point check refused the design:\n  {}", failed.join("\n  "))))
    }
}

/// Run the check at every corner, at rest, steered both ways, and at the lowest input common mode.
pub fn check_operating_point(design: &Design, dir: &Path) -> Result<Vec<Headroom>, Error> {
    let mut rows = Vec::new();
    for corner in CORNERS {
        for bias in [Bias::Quiescent, Bias::Steered(1), Bias::Steered(-1), Bias::LowInput] {
            let op = operating_point(design, &corner, bias, dir)?;
            rows.extend(headroom(&op)?);
        }
    }
    judge(&rows)?;
    Ok(rows)
}
