//! The offset-trim DAC: its devices, sized from the OTA's bias, and the LSB from the simulated
//! slope of the offset against a sink on a fold node.

use std::fmt::Write as _;
use std::path::Path;

use crate::design::ota::{Design, Device, Part};
use crate::layout::mos::{HvNmos, HvPmos, Mos};
use crate::layout::tech::GRID;
use crate::sim::ngspice::{self, Corner, FF_COLD};
use crate::Error;

/// Units of the reference diode, and of the three binary weights.
pub const REFERENCE_UNITS: u32 = 2;
pub const WEIGHTS: [u32; 3] = [1, 2, 4];
/// Units of the PMOS feed of the reference, which carries the reference's current, and of the
/// current-source load of the sign decode.
pub const FEED_UNITS: u32 = REFERENCE_UNITS;
pub const LOAD_UNITS: u32 = 1;

/// Full scale each way that the LSB is sized for at ff_cold: the 6 mV of the trim_full_scale row
/// and a tenth more for extraction and unit mismatch.
pub const FULL_SCALE_TARGET: f64 = 6.6e-3;
/// The LSB is rounded up to a whole number of these.
pub const LSB_STEP: f64 = 0.05e-6;
/// Default LSB, before the slope has been simulated.
pub const LSB_DEFAULT: f64 = 0.8e-6;
/// Ideal sink on F1 in the slope runs.
pub const SLOPE_SINK: f64 = 1e-6;

/// Nets of the DAC, ports first.
pub const PORTS: [&str; 9] = ["VDD", "VSS", "PB1", "F1", "F2", "TRIM0", "TRIM1", "TRIM2", "TRIM3"];

#[derive(Clone, Copy, Debug, PartialEq)]
pub struct TrimDac {
    /// Current of one sink unit, in A.
    pub lsb: f64,
    /// One finger of the sinks and the reference.
    pub sink: Mos<HvNmos>,
    /// One finger of the feed and the load.
    pub feed: Mos<HvPmos>,
    /// A bit switch, and the sign decode's pull-down.
    pub switch: Mos<HvNmos>,
    /// Each of the two sign switches.
    pub sign: Mos<HvNmos>,
}

fn nm(m: f64) -> i64 {
    ((m * 1e9 / GRID as f64).round() as i64) * GRID
}

impl TrimDac {
    /// The DAC for an LSB of `lsb`, its feed a copy of the bias replica `replica` (which carries
    /// `replica_current`) scaled to the reference's current.
    pub fn new(lsb: f64, replica: &Mos<HvPmos>, replica_current: f64) -> Result<Self, Error> {
        if !(lsb.is_finite() && lsb > 0.0) || !(replica_current.is_finite() && replica_current > 0.0) {
            return Err(Error::new(format!("trim DAC: cannot size an LSB of {lsb} A from {replica_current} A")));
        }
        let w = replica.w_total() as f64 * 1e-9 * lsb / replica_current;
        let feed = Mos::<HvPmos>::new(nm(w), replica.l(), 1).map_err(|e| Error::new(format!("trim DAC feed: {e}")))?;
        Ok(TrimDac {
            lsb,
            sink: Mos::new(4_000, 2_000, 1)?,
            feed,
            switch: Mos::new(2_000, 500, 2)?,
            sign: Mos::new(2_500, 500, 4)?,
        })
    }

    /// The DAC's devices in the OTA's netlist.
    pub fn devices(&self) -> Result<Vec<Device>, Error> {
        let nets = |list: &[&str]| list.iter().map(|s| s.to_string()).collect::<Vec<_>>();
        let nmos = |name: &str, m: Mos<HvNmos>, n: &[&str]| Device { name: name.into(), nets: nets(n), part: Part::Nmos(m) };
        let pmos = |name: &str, m: Mos<HvPmos>, n: &[&str]| Device { name: name.into(), nets: nets(n), part: Part::Pmos(m) };
        let sinks = |units: u32| self.sink.with_fingers(units);
        Ok(vec![
            pmos("MTF", self.feed.with_fingers(FEED_UNITS)?, &["TREF", "PB1", "VDD", "VDD"]),
            pmos("MTL", self.feed.with_fingers(LOAD_UNITS)?, &["TRIM3B", "PB1", "VDD", "VDD"]),
            nmos("MTR", sinks(REFERENCE_UNITS)?, &["TREF", "TREF", "VSS", "VSS"]),
            nmos("MT0", sinks(WEIGHTS[0])?, &["TD0", "TREF", "VSS", "VSS"]),
            nmos("MT1", sinks(WEIGHTS[1])?, &["TD1", "TREF", "VSS", "VSS"]),
            nmos("MT2", sinks(WEIGHTS[2])?, &["TD2", "TREF", "VSS", "VSS"]),
            nmos("ST0", self.switch, &["TD0", "TRIM0", "TN", "VSS"]),
            nmos("ST1", self.switch, &["TD1", "TRIM1", "TN", "VSS"]),
            nmos("ST2", self.switch, &["TD2", "TRIM2", "TN", "VSS"]),
            nmos("STP", self.sign, &["F1", "TRIM3", "TN", "VSS"]),
            nmos("STN", self.sign, &["F2", "TRIM3B", "TN", "VSS"]),
            nmos("MTI", self.switch, &["TRIM3B", "TRIM3", "VSS", "VSS"]),
        ])
    }
}

/// The LSB that gives FULL_SCALE_TARGET at seven steps of `slope` (V of offset per A of sink).
pub fn lsb_for(slope: f64) -> Result<f64, Error> {
    if !(slope.is_finite() && slope > 0.0) {
        return Err(Error::new(format!("trim DAC: an offset slope of {slope} V/A cannot size the LSB")));
    }
    let steps = (FULL_SCALE_TARGET / (7.0 * slope) / LSB_STEP - 1e-9).ceil();
    Ok(steps.max(1.0) * LSB_STEP)
}

/// Offset servo on the schematic with an ideal sink of `sink` A from F1 and TRIM at VSS.
pub fn slope_deck(design: &Design, corner: &Corner, sink: f64) -> String {
    let mid = corner.vdd / 2.0;
    let mut deck = format!("ota offset against a sink on F1, {} {sink}\n", corner.name);
    deck.push_str(&corner.header());
    // a 1 TOhm shunt on every node, as in the offset bench, so that a sizing whose operating point
    // is hard to find from the zero start still gives its slope
    deck.push_str(".options rshunt=1e12\n");
    deck.push_str(&design.netlist().replace(".ends\n", &format!("isink F1 VSS dc {sink}\n.ends\n")));
    let _ = writeln!(deck, "vdd vdd 0 {}\nib vdd ibias {}\nvmid mid 0 {mid}", corner.vdd, design.targets.ibias);
    deck.push_str("eservo diff 0 mid out 100\neinp inp mid diff 0 0.5\neinn inn mid diff 0 -0.5\n");
    deck.push_str("xdut vdd 0 inp inn out ibias 0 0 0 0 ota\n");
    deck.push_str(".control\nop\nlet vos = v(inp) - v(inn)\necho \"vos = $&vos\"\n.endc\n.end\n");
    deck
}

/// Offset per ampere of sink on F1 at ff_cold, where gm1 is largest and the slope least.
pub fn slope(design: &Design, dir: &Path) -> Result<f64, Error> {
    let mut vos = Vec::new();
    for (name, sink) in [("none", 0.0), ("sink", SLOPE_SINK)] {
        let text = ngspice::run(&dir.join(format!("trim_slope_{name}")), &slope_deck(design, &FF_COLD, sink))?;
        vos.push(ngspice::figure(&ngspice::figures(&text)?, "vos")?);
    }
    // a sink on F1 takes current from M6, so M2 must carry more and the offset falls
    Ok((vos[0] - vos[1]) / SLOPE_SINK)
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn the_lsb_gives_the_full_scale_target_at_the_slope() {
        // 1.18 mV per uA on the schematic at ff_cold
        let lsb = lsb_for(1.18e3).unwrap();
        assert!((lsb - 0.8e-6).abs() < 1e-12, "{lsb}");
        assert!(7.0 * lsb * 1.18e3 >= FULL_SCALE_TARGET);
        // a slope just steep enough for 0.75 uA, and one a hair steeper
        let exact = FULL_SCALE_TARGET / (7.0 * 0.75e-6);
        assert!((lsb_for(exact).unwrap() - 0.75e-6).abs() < 1e-12);
        assert!((lsb_for(exact * 0.999).unwrap() - 0.8e-6).abs() < 1e-12);
        for bad in [0.0, -1.0, f64::NAN, f64::INFINITY] {
            assert!(lsb_for(bad).is_err(), "{bad}");
        }
    }

    #[test]
    fn the_feed_scales_the_replica_to_the_unit_current() {
        let replica = Mos::<HvPmos>::new(7_700, 2_000, 4).unwrap();
        let dac = TrimDac::new(0.8e-6, &replica, 6.25e-6).unwrap();
        assert_eq!(dac.feed.w_finger(), 3_940);
        assert_eq!(dac.feed.l(), 2_000);
        assert!(TrimDac::new(0.0, &replica, 6.25e-6).is_err());
        assert!(TrimDac::new(0.8e-6, &replica, 0.0).is_err());
        // a unit wider than one finger can hold
        assert!(TrimDac::new(20e-6, &replica, 6.25e-6).is_err());
    }

    #[test]
    fn each_fold_node_sees_one_sign_switch_of_the_same_size() {
        let replica = Mos::<HvPmos>::new(7_700, 2_000, 4).unwrap();
        let devices = TrimDac::new(0.8e-6, &replica, 6.25e-6).unwrap().devices().unwrap();
        for node in ["F1", "F2"] {
            let on: Vec<&Device> = devices.iter().filter(|d| d.nets.contains(&node.to_string())).collect();
            assert_eq!(on.len(), 1, "{node}");
            assert_eq!(on[0].part, devices.iter().find(|d| d.name == "STP").unwrap().part);
        }
    }
}
