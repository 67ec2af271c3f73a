//! One bit of the trim-fuse read path: its devices, their sizes and the figures that set them.
//!
//! A read current from a matched hv PMOS source runs through an hv NMOS select device into the
//! fuse element on F, and an equal current through an equal select device into an rppd reference
//! on REF. A clocked comparator with a PMOS input pair (MC1 on F, MC2 on REF) compares the two
//! voltages near VSS, and a static NAND latch behind it holds the decision.
//!
//! Nets: SF and SR are the drains of the sources, RH the READ level taken while CLK is low and held
//! while it is high, RHB its inverse, CLKB the inverse of CLK, NK1 and NK2 the nodes inside the
//! hold's clocked inverter, ENB the gated clock (low while CLK and RH are both high), TS the
//! comparator's tail node, X1 and X2 the input pair's drains, O1 and O2 the comparator's outputs
//! (O2 rises when F lies above REF, a blown fuse), S1B and S2B their inverses, QI and QB the latch
//! nodes (QI = Q) and NA, NB, NG the nodes inside the NAND stacks.

use std::fmt::Write as _;
use std::path::Path;

use crate::design::offset::Mismatch;
use crate::design::ota::{rppd_length, rppd_ohms, Device, Part, SOURCE_MARGIN};
use crate::layout::mos::{HvNmos, HvPmos, Mos};
use crate::sim::ngspice::{self, Corner, DeviceOp, CORNERS};
use crate::Error;

/// Ports of `fuse_bit`, in the order of its subcircuit.
pub const PORTS: [&str; 7] = ["VDD", "VSS", "IBIAS", "F", "READ", "CLK", "Q"];

/// The two stated resistances of a fuse element, from the locked table's corners, in ohm.
pub const R_FUSE_INTACT: f64 = 200.0;
pub const R_FUSE_BLOWN: f64 = 5000.0;

/// Current that the bench or the bank draws from IBIAS, in A.
pub const IBIAS: f64 = 10e-6;

/// Units of the read sources' diode MPD and of each source MPF, MPR.
pub const DIODE_UNITS: u32 = 1;
pub const SOURCE_UNITS: u32 = 10;

/// rppd units of the reference in series.
pub const REFERENCE_UNITS: u32 = 4;
/// Width of a reference unit, nm.
pub const REFERENCE_W: i64 = 2_000;

/// Bits of the bank.
pub const BANK_BITS: usize = 4;
/// Ports of `fuse_bank`, in the order of its subcircuit.
pub const BANK_PORTS: [&str; 13] = ["VDD", "VSS", "IBIAS", "F0", "F1", "F2", "F3", "READ", "CLK", "Q0", "Q1", "Q2", "Q3"];
/// Units of each member of the bank's bias mirror: the diode MBD on IBIAS, and the sinks MB0 to
/// MB3, each of which draws IBIAS from the diode MPD of its own bit on PG0 to PG3.
pub const BIAS_UNITS: u32 = 2;

#[derive(Clone, Copy, Debug, PartialEq)]
pub struct FuseBit {
    /// One unit of the read sources' ratioed group (MPD, MPF, MPR), one finger.
    pub source: Mos<HvPmos>,
    /// Each select device MSF, MSR.
    pub select: Mos<HvNmos>,
    /// Length of one reference unit (its width is REFERENCE_W), nm.
    pub reference_l: i64,
    /// Each device of the comparator's input pair MC1, MC2.
    pub input: Mos<HvPmos>,
    /// The comparator's tail MCT.
    pub tail: Mos<HvPmos>,
    /// The comparator's cross-coupled PMOS MC3, MC4 and NMOS MN1, MN2.
    pub cross_p: Mos<HvPmos>,
    pub cross_n: Mos<HvNmos>,
    /// The comparator's reset devices MR1 to MR4.
    pub reset: Mos<HvNmos>,
    /// The NMOS of the clock gate and of the latch, and every PMOS of the clock gate, the READ
    /// hold, the inverters and the output.
    pub logic_n: Mos<HvNmos>,
    pub logic_p: Mos<HvPmos>,
    /// The NMOS of the READ hold, of the inverters S1B, S2B and of the output.
    pub inverter_n: Mos<HvNmos>,
    /// The latch's pull-ups: weak on QI, strong on QB, so that the latch powers up with QB high.
    pub weak_p: Mos<HvPmos>,
    pub strong_p: Mos<HvPmos>,
    /// Gate capacitor MCAP from QB to VDD, which carries QB up with the supply.
    pub cap: Mos<HvPmos>,
    /// One unit of the bank's bias mirror (MBD, MBS), one finger.
    pub bias: Mos<HvNmos>,
}

impl FuseBit {
    pub fn new() -> Result<Self, Error> {
        Ok(FuseBit {
            source: Mos::new(5_000, 2_000, 1)?,
            select: Mos::new(5_000, 500, 2)?,
            reference_l: rppd_length(reference_ohms() / REFERENCE_UNITS as f64, REFERENCE_W)?,
            input: Mos::new(4_000, 1_000, 4)?,
            tail: Mos::new(300, 2_000, 2)?,
            cross_p: Mos::new(4_000, 500, 1)?,
            cross_n: Mos::new(2_000, 500, 1)?,
            reset: Mos::new(1_000, 500, 1)?,
            logic_n: Mos::new(2_000, 500, 1)?,
            logic_p: Mos::new(2_000, 500, 1)?,
            inverter_n: Mos::new(1_000, 500, 1)?,
            weak_p: Mos::new(1_000, 1_000, 1)?,
            strong_p: Mos::new(4_000, 500, 1)?,
            cap: Mos::new(4_000, 4_000, 1)?,
            bias: Mos::new(5_000, 4_000, 1)?,
        })
    }

    /// The read current: the sources' units over the diode's, times IBIAS.
    pub fn read_current(&self) -> f64 {
        IBIAS * SOURCE_UNITS as f64 / DIODE_UNITS as f64
    }

    /// The reference at the typical corner, from the kit's sheet and head figures.
    pub fn reference_typical(&self) -> f64 {
        REFERENCE_UNITS as f64 * rppd_ohms(REFERENCE_W, self.reference_l)
    }

    /// Every device of the bit, by name, with its nets (drain, gate, source, body; a resistor's
    /// two ends), in the schematic's order.
    pub fn devices(&self) -> Result<Vec<Device>, Error> {
        let n = |name: &str, m: Mos<HvNmos>, nets: [&str; 4]| Device { name: name.into(), nets: nets.map(String::from).to_vec(), part: Part::Nmos(m) };
        let p = |name: &str, m: Mos<HvPmos>, nets: [&str; 4]| Device { name: name.into(), nets: nets.map(String::from).to_vec(), part: Part::Pmos(m) };
        let units = |count: u32| self.source.with_fingers(count);
        Ok(vec![
            // read sources and select
            p("MPD", units(DIODE_UNITS)?, ["IBIAS", "IBIAS", "VDD", "VDD"]),
            p("MPF", units(SOURCE_UNITS)?, ["SF", "IBIAS", "VDD", "VDD"]),
            p("MPR", units(SOURCE_UNITS)?, ["SR", "IBIAS", "VDD", "VDD"]),
            n("MSF", self.select, ["SF", "READ", "F", "VSS"]),
            n("MSR", self.select, ["SR", "READ", "REF", "VSS"]),
            Device {
                name: "RREF".into(),
                nets: vec!["REF".into(), "VSS".into()],
                part: Part::Rppd { w: REFERENCE_W, l: self.reference_l, units: REFERENCE_UNITS },
            },
            // clock gate: ENB = NAND(CLK, RH)
            p("MG1", self.logic_p, ["ENB", "CLK", "VDD", "VDD"]),
            p("MG2", self.logic_p, ["ENB", "RH", "VDD", "VDD"]),
            n("MG3", self.logic_n, ["ENB", "CLK", "NG", "VSS"]),
            n("MG4", self.logic_n, ["NG", "RH", "VSS", "VSS"]),
            // READ passed to RH while CLK is low, and held while CLK is high
            p("MK1", self.logic_p, ["CLKB", "CLK", "VDD", "VDD"]),
            n("MK2", self.inverter_n, ["CLKB", "CLK", "VSS", "VSS"]),
            n("MT1", self.inverter_n, ["RH", "CLKB", "READ", "VSS"]),
            p("MT2", self.logic_p, ["RH", "CLK", "READ", "VDD"]),
            p("MH1", self.logic_p, ["RHB", "RH", "VDD", "VDD"]),
            n("MH2", self.inverter_n, ["RHB", "RH", "VSS", "VSS"]),
            p("MH3", self.logic_p, ["NK1", "RHB", "VDD", "VDD"]),
            p("MH4", self.logic_p, ["RH", "CLKB", "NK1", "VDD"]),
            n("MH5", self.inverter_n, ["RH", "CLK", "NK2", "VSS"]),
            n("MH6", self.inverter_n, ["NK2", "RHB", "VSS", "VSS"]),
            // comparator
            p("MCT", self.tail, ["TS", "ENB", "VDD", "VDD"]),
            p("MC1", self.input, ["X1", "F", "TS", "VDD"]),
            p("MC2", self.input, ["X2", "REF", "TS", "VDD"]),
            p("MC3", self.cross_p, ["O1", "O2", "X1", "VDD"]),
            p("MC4", self.cross_p, ["O2", "O1", "X2", "VDD"]),
            n("MN1", self.cross_n, ["O1", "O2", "VSS", "VSS"]),
            n("MN2", self.cross_n, ["O2", "O1", "VSS", "VSS"]),
            n("MR1", self.reset, ["O1", "ENB", "VSS", "VSS"]),
            n("MR2", self.reset, ["O2", "ENB", "VSS", "VSS"]),
            n("MR3", self.reset, ["X1", "ENB", "VSS", "VSS"]),
            n("MR4", self.reset, ["X2", "ENB", "VSS", "VSS"]),
            // inverters of the comparator's outputs
            p("MI1P", self.logic_p, ["S1B", "O1", "VDD", "VDD"]),
            n("MI1N", self.inverter_n, ["S1B", "O1", "VSS", "VSS"]),
            p("MI2P", self.logic_p, ["S2B", "O2", "VDD", "VDD"]),
            n("MI2N", self.inverter_n, ["S2B", "O2", "VSS", "VSS"]),
            // latch: QI = NAND(S2B, QB), QB = NAND(S1B, QI)
            p("MLA1", self.weak_p, ["QI", "S2B", "VDD", "VDD"]),
            p("MLA2", self.weak_p, ["QI", "QB", "VDD", "VDD"]),
            n("MLA3", self.logic_n, ["QI", "S2B", "NA", "VSS"]),
            n("MLA4", self.logic_n, ["NA", "QB", "VSS", "VSS"]),
            p("MLB1", self.strong_p, ["QB", "S1B", "VDD", "VDD"]),
            p("MLB2", self.strong_p, ["QB", "QI", "VDD", "VDD"]),
            n("MLB3", self.logic_n, ["QB", "S1B", "NB", "VSS"]),
            n("MLB4", self.logic_n, ["NB", "QI", "VSS", "VSS"]),
            p("MCAP", self.cap, ["VDD", "QB", "VDD", "VDD"]),
            // output
            p("MOP", self.logic_p, ["Q", "QB", "VDD", "VDD"]),
            n("MON", self.inverter_n, ["Q", "QB", "VSS", "VSS"]),
        ])
    }

    /// The schematic: every device as one instance, the reference as its units in series.
    pub fn netlist(&self) -> Result<String, Error> {
        Ok(subckt("fuse_bit", &PORTS, &self.devices()?))
    }

    /// The comparator's devices: every device of the bit outside the read path.
    pub fn comparator_devices(&self) -> Result<Vec<Device>, Error> {
        Ok(self.devices()?.into_iter().filter(|d| !READ_PATH.contains(&d.name.as_str())).collect())
    }
}

/// A subcircuit of `devices` with `ports`.
fn subckt(name: &str, ports: &[&str], devices: &[Device]) -> String {
    let mut out = format!(".subckt {name} {}\n", ports.join(" "));
    for device in devices {
        out.push_str(&device.spice());
        out.push('\n');
    }
    out.push_str(".ends\n");
    out
}

/// The reference that maximises the smaller margin: the mean of the two stated states.
pub fn reference_ohms() -> f64 {
    (R_FUSE_INTACT + R_FUSE_BLOWN) / 2.0
}

/// Temperature coefficient of rppd's sheet resistance, 1/K (tc1 of the kit's rppd model).
pub const RPPD_TC1: f64 = 170e-6;

/// rppd's sheet resistance of each resistor corner, ohm per square, read from the kit's
/// `cornerRES.lib` text (`.param rsh_rppd` under `.LIB res_typ`, `res_bcs`, `res_wcs`).
pub fn rppd_sheets(text: &str, origin: &str) -> Result<[(String, f64); 3], Error> {
    let mut section = String::new();
    let mut found: Vec<(String, f64)> = Vec::new();
    for line in text.lines() {
        let words: Vec<&str> = line.split_whitespace().collect();
        match words.as_slice() {
            [lib, name] if lib.eq_ignore_ascii_case(".lib") => section = name.to_ascii_lowercase(),
            [param, rest @ ..] if param.eq_ignore_ascii_case(".param") => {
                let joined = rest.join("");
                let Some(value) = joined.strip_prefix("rsh_rppd=") else { continue };
                if !["res_typ", "res_bcs", "res_wcs"].contains(&section.as_str()) {
                    continue;
                }
                let value: f64 = value
                    .parse()
                    .map_err(|_| Error::new(format!("{origin}: rsh_rppd of {section} is '{value}', not a number")))?;
                if found.iter().any(|(name, _)| *name == section) {
                    return Err(Error::new(format!("{origin}: rsh_rppd of {section} is given twice")));
                }
                found.push((section.clone(), value));
            }
            _ => {}
        }
    }
    let get = |name: &str| {
        found
            .iter()
            .find(|(n, _)| n == name)
            .map(|(_, v)| (name.trim_start_matches("res_").to_string(), *v))
            .ok_or_else(|| Error::new(format!("{origin}: no rsh_rppd under {name}")))
    };
    Ok([get("res_typ")?, get("res_bcs")?, get("res_wcs")?])
}

pub fn kit_rppd_sheets() -> Result<[(String, f64); 3], Error> {
    let root = std::env::var("PDK_ROOT").map_err(|_| Error::new("PDK_ROOT is not set"))?;
    let path = Path::new(&root).join("ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib");
    let text = std::fs::read_to_string(&path).map_err(|e| Error::new(format!("{}: {e}", path.display())))?;
    rppd_sheets(&text, &path.display().to_string())
}

/// Input-referred offset of the comparator from the kit's threshold mismatch.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Offset {
    pub corner: &'static str,
    /// Sigma of the threshold difference of the input pair MC1, MC2, V.
    pub pair: f64,
    /// Sigma of the threshold differences of the cross-coupled pairs MC3, MC4 and MN1, MN2, V.
    pub latch: f64,
    /// Gain from the inputs to the latch while the pair integrates: gm/ID of MC1 times the
    /// threshold of MC3 with X1 at VSS, which X1 must pass before the latch takes over.
    pub gain: f64,
}

impl Offset {
    pub fn sigma(&self) -> f64 {
        (self.pair.powi(2) + (self.latch / self.gain).powi(2)).sqrt()
    }
}

/// Sigma of the threshold difference of two equal devices of `w` by `l` nm.
fn pair_sigma(vt: f64, w: i64, l: i64) -> f64 {
    let area = w as f64 * 1e-3 * l as f64 * 1e-3;
    std::f64::consts::SQRT_2 * vt / area.sqrt()
}

/// The hand figures of the bit at one corner.
#[derive(Clone, Debug, PartialEq)]
pub struct HandMargin {
    pub corner: &'static str,
    /// The reference, ohm.
    pub reference: f64,
    /// Read current times (reference less intact fuse), and times (blown fuse less reference), V.
    pub intact: f64,
    pub blown: f64,
    /// Three sigma of the comparator's input-referred offset, V.
    pub offset: f64,
}

impl HandMargin {
    /// The smaller of the two differences, less the comparator's three-sigma offset.
    pub fn margin(&self) -> f64 {
        self.intact.min(self.blown) - self.offset
    }
}

/// Devices of the read path; every other device of the bit belongs to the comparator.
const READ_PATH: [&str; 6] = ["MPD", "MPF", "MPR", "MSF", "MSR", "RREF"];

impl FuseBit {
    /// The comparator's offset at one corner, with `gain` from the comparator's operating point.
    pub fn offset(&self, corner: &'static str, nmos: &Mismatch, pmos: &Mismatch, gain: f64) -> Result<Offset, Error> {
        if !(gain.is_finite() && gain > 0.0) {
            return Err(Error::new(format!("comparator at {corner}: a gain of {gain} refers no offset to the inputs")));
        }
        let cross_p = pair_sigma(pmos.vt, self.cross_p.w_total(), self.cross_p.l());
        let cross_n = pair_sigma(nmos.vt, self.cross_n.w_total(), self.cross_n.l());
        Ok(Offset {
            corner,
            pair: pair_sigma(pmos.vt, self.input.w_total(), self.input.l()),
            latch: (cross_p.powi(2) + cross_n.powi(2)).sqrt(),
            gain,
        })
    }

    /// The comparator alone as a subcircuit `comparator`, ports VDD VSS F REF READ CLK Q and then
    /// the inner nets `inner`.
    pub fn comparator_netlist(&self, inner: &[&str]) -> Result<String, Error> {
        let ports: Vec<&str> = ["VDD", "VSS", "F", "REF", "READ", "CLK", "Q"].iter().chain(inner).copied().collect();
        Ok(subckt("comparator", &ports, &self.comparator_devices()?))
    }

    /// The comparator as it starts to evaluate: READ and CLK high, both inputs at the reference's
    /// voltage, and X1, X2 held at their reset level, VSS. Left alone the comparator decides and its
    /// current stops, so no operating point of it stands for the integration. RH is driven high too,
    /// because with CLK high the hold is a bistable that an operating point may settle either way.
    pub fn comparator_deck(&self, corner: &Corner) -> Result<String, Error> {
        let level = self.read_current() * self.reference_typical();
        let mut deck = format!("fuse bit comparator starting to evaluate, inputs at {level:.3} V, {}\n", corner.name);
        deck.push_str(&corner.header());
        deck.push_str(&self.comparator_netlist(&["X1", "X2", "RH"])?);
        let _ = writeln!(deck, "vdd vdd 0 {v}\nvread read 0 {v}\nvclk clk 0 {v}\nvrh rh 0 {v}\nvf f 0 {level}\nvref ref 0 {level}", v = corner.vdd);
        deck.push_str("vx1 x1 0 0\nvx2 x2 0 0\nxdut vdd 0 f ref read clk q x1 x2 rh comparator\n.control\nop\n");
        let devices: Vec<(String, String, bool)> = vec![("MC1".into(), "xdut.xmc1".into(), true), ("MC3".into(), "xdut.xmc3".into(), true)];
        deck.push_str(&ngspice::op_probes(&devices));
        deck.push_str(".endc\n.end\n");
        Ok(deck)
    }

    /// The comparator's offset at each corner, its gain from the operating point of `comparator_deck`.
    pub fn offsets(&self, dir: &Path, nmos: &Mismatch, pmos: &Mismatch) -> Result<Vec<Offset>, Error> {
        CORNERS
            .iter()
            .map(|corner| {
                let text = ngspice::run(&dir.join(format!("comparator_{}", corner.name)), &self.comparator_deck(corner)?)?;
                let figures = ngspice::figures(&text)?;
                let (input, cross) = (DeviceOp::read(&figures, "MC1")?, DeviceOp::read(&figures, "MC3")?);
                self.offset(corner.name, nmos, pmos, input.gm / input.ids * cross.vth)
            })
            .collect()
    }

    /// The margin at each corner: the read current from the mirror ratio, the reference from its
    /// typical value scaled by the corner's sheet resistance and the temperature, less three sigma
    /// of the comparator's offset at that corner.
    pub fn hand_margins(&self, sheets: &[(String, f64); 3], offsets: &[Offset]) -> Result<Vec<HandMargin>, Error> {
        let typical = sheets[0].1;
        let current = self.read_current();
        CORNERS
            .iter()
            .map(|corner| {
                let sheet = sheets
                    .iter()
                    .find(|(name, _)| name == corner.res)
                    .map(|(_, v)| *v)
                    .ok_or_else(|| Error::new(format!("no rppd sheet for res_{}", corner.res)))?;
                let offset = offsets
                    .iter()
                    .find(|o| o.corner == corner.name)
                    .ok_or_else(|| Error::new(format!("no comparator offset at {}", corner.name)))?;
                let reference = self.reference_typical() * sheet / typical * (1.0 + RPPD_TC1 * (corner.temp - 27.0));
                Ok(HandMargin {
                    corner: corner.name,
                    reference,
                    intact: current * (reference - R_FUSE_INTACT),
                    blown: current * (R_FUSE_BLOWN - reference),
                    offset: 3.0 * offset.sigma(),
                })
            })
            .collect()
    }

    /// Operating point of the read path with READ high, CLK low and a fuse of `fuse` ohm on F.
    pub fn op_deck(&self, corner: &Corner, fuse: f64) -> Result<String, Error> {
        let mut deck = format!("fuse bit read path, READ high, fuse {fuse} ohm, {}\n", corner.name);
        deck.push_str(&corner.header());
        deck.push_str(&self.netlist()?);
        let _ = writeln!(deck, "vdd vdd 0 {}\nibias ibias 0 dc {IBIAS}\nrfuse f 0 {fuse}", corner.vdd);
        let _ = writeln!(deck, "vread read 0 {}\nvclk clk 0 0", corner.vdd);
        deck.push_str("xdut vdd 0 ibias f read clk q fuse_bit\n.control\nop\n");
        deck.push_str("let dv = v(f) - v(xdut.ref)\necho \"dv = $&dv\"\n");
        let devices: Vec<(String, String, bool)> =
            ["MPF", "MPR", "MSF", "MSR"].iter().map(|d| (d.to_string(), format!("xdut.x{}", d.to_ascii_lowercase()), d.starts_with("MP"))).collect();
        deck.push_str(&ngspice::op_probes(&devices));
        deck.push_str(".endc\n.end\n");
        Ok(deck)
    }

    /// The read path's operating point at each corner with each stated fuse: the sources must
    /// stand SOURCE_MARGIN above saturation and the difference at the inputs must have the
    /// state's sign.
    pub fn check_read_path(&self, dir: &Path) -> Result<Vec<ReadOp>, Error> {
        let mut found = Vec::new();
        for corner in CORNERS {
            for (state, fuse) in [("intact", R_FUSE_INTACT), ("blown", R_FUSE_BLOWN)] {
                let text = ngspice::run(&dir.join(format!("fuse_{}_{state}", corner.name)), &self.op_deck(&corner, fuse)?)?;
                let figures = ngspice::figures(&text)?;
                let read = ReadOp {
                    corner: corner.name,
                    state,
                    dv: ngspice::figure(&figures, "dv")?,
                    sources: [DeviceOp::read(&figures, "MPF")?, DeviceOp::read(&figures, "MPR")?],
                    selects: [DeviceOp::read(&figures, "MSF")?, DeviceOp::read(&figures, "MSR")?],
                };
                read.judge()?;
                found.push(read);
            }
        }
        Ok(found)
    }
}

/// The read path's operating point at one corner with one stated fuse.
#[derive(Clone, Debug, PartialEq)]
pub struct ReadOp {
    pub corner: &'static str,
    pub state: &'static str,
    /// V(F) less V(REF).
    pub dv: f64,
    pub sources: [DeviceOp; 2],
    pub selects: [DeviceOp; 2],
}

impl ReadOp {
    pub fn judge(&self) -> Result<(), Error> {
        let worst = self.sources.iter().map(DeviceOp::margin).fold(f64::INFINITY, f64::min);
        if worst < SOURCE_MARGIN {
            return Err(Error::new(format!(
                "fuse bit at {} with the fuse {}: a read source stands {:.3} V above saturation, less than {SOURCE_MARGIN} V",
                self.corner, self.state, worst
            )));
        }
        let right = if self.state == "blown" { self.dv > 0.0 } else { self.dv < 0.0 };
        if !right {
            return Err(Error::new(format!(
                "fuse bit at {} with the fuse {}: V(F) - V(REF) is {:.1} mV, of the wrong sign",
                self.corner, self.state, self.dv * 1e3
            )));
        }
        Ok(())
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    const CORNER_TEXT: &str = ".LIB res_typ\n  .param rsh_rppd  = 260.0\n.ENDL res_typ\n.LIB res_typ_mismatch\n  .param rsh_rppd = 261.0\n.ENDL\n.LIB res_bcs\n  .param rsh_rppd  = 234.0\n.ENDL\n.LIB res_wcs\n  .param rsh_rppd  = 286.0\n.ENDL\n";

    fn pmos() -> Mismatch {
        Mismatch { vt: 0.0045, mobility: 0.004, dw: 3e-9, dl: 3e-9 }
    }

    fn nmos() -> Mismatch {
        Mismatch { vt: 0.007, mobility: 0.005, dw: 3e-9, dl: 3e-9 }
    }

    fn offsets(gain: f64) -> Vec<Offset> {
        let bit = FuseBit::new().unwrap();
        CORNERS.iter().map(|c| bit.offset(c.name, &nmos(), &pmos(), gain).unwrap()).collect()
    }

    fn op(vds: f64, vdss: f64) -> DeviceOp {
        DeviceOp { vds, vdss, ..DeviceOp::default() }
    }

    fn read(state: &'static str, dv: f64, sources: [f64; 2]) -> ReadOp {
        ReadOp { corner: "tt", state, dv, sources: sources.map(|m| op(0.3 + m, 0.3)), selects: [op(0.02, 0.1); 2] }
    }

    #[test]
    fn the_sheets_are_read_under_their_own_corner() {
        let sheets = rppd_sheets(CORNER_TEXT, "corner").unwrap();
        assert_eq!(sheets.map(|(n, v)| (n, v)), [("typ".to_string(), 260.0), ("bcs".to_string(), 234.0), ("wcs".to_string(), 286.0)]);
        // a missing corner, a value that is no number, and a corner given twice
        assert!(rppd_sheets(&CORNER_TEXT.replace("res_wcs", "res_other"), "corner").is_err());
        assert!(rppd_sheets(&CORNER_TEXT.replace("= 234.0", "= 2x4"), "corner").is_err());
        assert!(rppd_sheets(&format!("{CORNER_TEXT}.LIB res_bcs\n.param rsh_rppd = 230\n"), "corner").is_err());
        assert!(rppd_sheets("", "corner").is_err());
    }

    #[test]
    fn the_reference_lies_at_the_mean_of_the_two_states() {
        let bit = FuseBit::new().unwrap();
        assert!((bit.reference_typical() - 2600.0).abs() < 5.0, "{}", bit.reference_typical());
        assert!((bit.read_current() - 100e-6).abs() < 1e-12);
    }

    #[test]
    fn the_hand_margin_takes_the_smaller_side_at_each_corner() {
        let bit = FuseBit::new().unwrap();
        let sheets = rppd_sheets(CORNER_TEXT, "corner").unwrap();
        let hands = bit.hand_margins(&sheets, &offsets(8.0)).unwrap();
        let by = |name: &str| hands.iter().find(|h| h.corner == name).unwrap().clone();
        // the wcs reference at 125 C sits nearer the blown state, the bcs one at -40 C nearer the intact
        let (hot, cold) = (by("ss_hot"), by("ff_cold"));
        assert!(hot.blown < hot.intact && cold.intact < cold.blown);
        assert!((hot.margin() - (hot.blown - hot.offset)).abs() < 1e-12);
        assert!((cold.margin() - (cold.intact - cold.offset)).abs() < 1e-12);
        // 2.6 kOhm x 1.1 x (1 + 170 ppm/K x 98 K) at 100 uA, against the blown 5 kOhm
        assert!((hot.blown - 100e-6 * (5000.0 - 2600.0 * 1.1 * (1.0 + 170e-6 * 98.0))).abs() < 2e-3, "{}", hot.blown);
        // the pair: 4.5 mV um over the root of 16 um2, for two devices; the latch: 4.5 mV um over the
        // root of 2 um2 and 7 mV um over the root of 1 um2, each for two devices, over the gain of 8
        let pair = 2f64.sqrt() * 4.5e-3 / 4.0;
        let latch = (2.0 * 4.5e-3f64.powi(2) / 2.0 + 2.0 * 7e-3f64.powi(2)).sqrt() / 8.0;
        assert!((hot.offset - 3.0 * (pair * pair + latch * latch).sqrt()).abs() < 1e-9, "{}", hot.offset);
        // a corner without its offset
        assert!(bit.hand_margins(&sheets, &offsets(8.0)[..2]).is_err());
    }

    #[test]
    fn the_offset_needs_a_gain_and_shrinks_with_it() {
        let bit = FuseBit::new().unwrap();
        for bad in [0.0, -1.0, f64::NAN, f64::INFINITY] {
            assert!(bit.offset("tt", &nmos(), &pmos(), bad).is_err(), "{bad}");
        }
        let (low, high) = (bit.offset("tt", &nmos(), &pmos(), 4.0).unwrap(), bit.offset("tt", &nmos(), &pmos(), 16.0).unwrap());
        assert!(high.sigma() < low.sigma() && high.sigma() > high.pair);
    }

    #[test]
    fn the_comparator_alone_leaves_out_the_read_path() {
        let text = FuseBit::new().unwrap().comparator_netlist(&["X1"]).unwrap();
        assert!(text.starts_with(".subckt comparator VDD VSS F REF READ CLK Q X1\n"));
        assert_eq!(text.matches("\nX").count() + usize::from(text.starts_with('X')), 40);
        for name in ["XMPD ", "XMSF ", "XRREF_1 "] {
            assert!(!text.contains(name), "{name}");
        }
    }

    #[test]
    fn a_read_needs_headroom_on_both_sources_and_the_state_sign() {
        assert!(read("blown", 0.2, [SOURCE_MARGIN + 0.001, 1.0]).judge().is_ok());
        // just under the margin, on either source
        assert!(read("blown", 0.2, [SOURCE_MARGIN - 0.001, 1.0]).judge().is_err());
        assert!(read("blown", 0.2, [1.0, SOURCE_MARGIN - 0.001]).judge().is_err());
        // the wrong sign for either state
        assert!(read("blown", -0.2, [1.0, 1.0]).judge().is_err());
        assert!(read("intact", 0.2, [1.0, 1.0]).judge().is_err());
        assert!(read("intact", -0.2, [1.0, 1.0]).judge().is_ok());
    }

    #[test]
    fn the_schematic_names_every_device_once() {
        let netlist = FuseBit::new().unwrap().netlist().unwrap();
        assert!(netlist.contains(".subckt fuse_bit VDD VSS IBIAS F READ CLK Q\n"));
        for name in ["XMPD ", "XMPF ", "XMSR ", "XRREF_1 REF RREF_1 ", "XRREF_4 RREF_3 VSS ", "XMCAP VDD QB VDD VDD ", "XMON Q QB VSS VSS "] {
            assert_eq!(netlist.matches(name).count(), 1, "{name}");
        }
        assert!(!netlist.contains(" m="));
    }
}
