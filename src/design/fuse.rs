//! One bit of the trim-fuse read path: its devices, their sizes and the figures that set them.
//!
//! A read current from a matched hv PMOS source runs through an hv NMOS select device into the
//! fuse element on F, and an equal current through an equal select device into an rppd reference
//! on REF. A clocked comparator with a PMOS input pair (MC1 on F, MC2 on REF) compares the two
//! voltages near VSS, and a static NAND latch behind it holds the decision.
//!
//! Nets: SF and SR are the drains of the sources, ENB the gated clock (low while CLK and READ are
//! both high), TS the comparator's tail node, X1 and X2 the input pair's drains, O1 and O2 the
//! comparator's outputs (O2 rises when F lies above REF, a blown fuse), S1B and S2B their
//! inverses, QI and QB the latch nodes (QI = Q) and NA, NB, NG the nodes inside the NAND stacks.

use std::fmt::Write as _;

use crate::design::ota::{rppd_length, rppd_ohms, Device, Part};
use crate::layout::geom::um;
use crate::layout::mos::{HvNmos, HvPmos, Mos};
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
    /// Every NMOS and PMOS of the clock gate, the inverters and the output, and the latch's NMOS.
    pub logic_n: Mos<HvNmos>,
    pub logic_p: Mos<HvPmos>,
    /// The NMOS of the inverters S1B, S2B and the output.
    pub inverter_n: Mos<HvNmos>,
    /// The latch's pull-ups: weak on QI, strong on QB, so that the latch powers up with QB high.
    pub weak_p: Mos<HvPmos>,
    pub strong_p: Mos<HvPmos>,
    /// Gate capacitor MCAP from QB to VDD, which carries QB up with the supply.
    pub cap: Mos<HvPmos>,
}

impl FuseBit {
    pub fn new() -> Result<Self, Error> {
        Ok(FuseBit {
            source: Mos::new(5_000, 2_000, 1)?,
            select: Mos::new(5_000, 500, 2)?,
            reference_l: rppd_length(reference_ohms() / REFERENCE_UNITS as f64, REFERENCE_W)?,
            input: Mos::new(4_000, 1_000, 4)?,
            tail: Mos::new(4_000, 500, 2)?,
            cross_p: Mos::new(4_000, 500, 1)?,
            cross_n: Mos::new(2_000, 500, 1)?,
            reset: Mos::new(1_000, 500, 1)?,
            logic_n: Mos::new(2_000, 500, 1)?,
            logic_p: Mos::new(2_000, 500, 1)?,
            inverter_n: Mos::new(1_000, 500, 1)?,
            weak_p: Mos::new(1_000, 1_000, 1)?,
            strong_p: Mos::new(4_000, 500, 1)?,
            cap: Mos::new(4_000, 4_000, 1)?,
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
            // clock gate: ENB = NAND(CLK, READ)
            p("MG1", self.logic_p, ["ENB", "CLK", "VDD", "VDD"]),
            p("MG2", self.logic_p, ["ENB", "READ", "VDD", "VDD"]),
            n("MG3", self.logic_n, ["ENB", "CLK", "NG", "VSS"]),
            n("MG4", self.logic_n, ["NG", "READ", "VSS", "VSS"]),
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
        let mut out = String::new();
        out.push_str("* fuse_bit (one bit of the trim-fuse read path, schematic)\n");
        out.push_str("* written by spar build from design::fuse\n");
        let _ = writeln!(
            out,
            "* read current {:.1} uA, reference {} units of {} x {} um, {:.0} ohm at tt",
            self.read_current() * 1e6,
            REFERENCE_UNITS,
            um(REFERENCE_W),
            um(self.reference_l),
            self.reference_typical()
        );
        let _ = writeln!(out, ".subckt fuse_bit {}", PORTS.join(" "));
        for device in self.devices()? {
            out.push_str(&device.spice());
            out.push('\n');
        }
        out.push_str(".ends\n");
        Ok(out)
    }
}

/// The reference that maximises the smaller margin: the mean of the two stated states.
pub fn reference_ohms() -> f64 {
    (R_FUSE_INTACT + R_FUSE_BLOWN) / 2.0
}
