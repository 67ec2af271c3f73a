//! The folded-cascode sizing procedure of Design & Analysis of Folded Cascode OTA, sections 3.2 and 3.4.

use std::f64::consts::PI;

use crate::Error;

/// Transconductance parameters, in A/V^2, one for each role that the procedure sizes.
/// The thesis uses one Kn and one Kp; the project fits each at its device's own operating point.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Kprime {
    pub input: f64,
    pub tail: f64,
    pub fold: f64,
    pub fold_cascode: f64,
    pub mirror_cascode: f64,
    pub mirror: f64,
}

impl Kprime {
    pub fn two(kn: f64, kp: f64) -> Self {
        Kprime { input: kn, tail: kn, fold: kp, fold_cascode: kp, mirror_cascode: kn, mirror: kn }
    }

    fn all(&self) -> [(&'static str, f64); 6] {
        [
            ("input", self.input),
            ("tail", self.tail),
            ("fold", self.fold),
            ("fold_cascode", self.fold_cascode),
            ("mirror_cascode", self.mirror_cascode),
            ("mirror", self.mirror),
        ]
    }
}

/// Output conductance over drain current (lambda), in 1/V, for the gain estimate.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Lambda {
    pub input: f64,
    pub fold: f64,
    pub fold_cascode: f64,
    pub mirror_cascode: f64,
    pub mirror: f64,
}

impl Lambda {
    pub fn one(lambda: f64) -> Self {
        Lambda { input: lambda, fold: lambda, fold_cascode: lambda, mirror_cascode: lambda, mirror: lambda }
    }
}

/// How step 8 finds the gate-source voltage of the input pair at the lowest common mode.
#[derive(Clone, Copy, Debug, PartialEq)]
pub enum InputVgs {
    /// Vt1 plus the square-law overdrive sqrt(I3 / (Kn S1)), as the thesis does.
    SquareLaw { vt1: f64 },
    /// The simulated gate-source voltage of M1 at I3 / 2, at its worst corner.
    Simulated(f64),
}

/// The inputs of the procedure. Currents in A, voltages in V, capacitance in F, frequency in Hz.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Spec {
    pub slew_rate: f64,
    pub load: f64,
    pub gbw: f64,
    pub fold_factor: f64,
    pub vdd: f64,
    pub vss: f64,
    /// Saturation voltage of the PMOS and NMOS output stacks (steps 4 and 5).
    pub vsat_p: f64,
    pub vsat_n: f64,
    pub vin_min: f64,
    pub vin_max: f64,
    pub input_vgs: InputVgs,
    /// Threshold of M1 used in step 9.
    pub vt1: f64,
    /// Held across the tail source above its overdrive at the lowest common mode.
    pub tail_margin: f64,
    /// Drops across R1 and R2 (step 6).
    pub drop_r1: f64,
    pub drop_r2: f64,
    /// Bias branch current I12 as a fraction of a fold source.
    pub bias_fraction: f64,
    /// Reference current into MB1; zero where the design has none.
    pub ibias: f64,
    /// When set, I3 is rounded to the nearest whole multiple of IBIAS, so the tail mirror is a whole ratio.
    pub whole_tail_ratio: bool,
    /// Least W L of each input device, in m^2, and the input length that turns it into a least S1.
    pub input_area: f64,
    pub input_length: f64,
    pub k: Kprime,
    pub lambda: Lambda,
}

/// Currents, W/L ratios S1 to S14, resistors, power and gain estimate.
/// S12 sinks the bias branch, S13 and S14 are its cascode and source (thesis numbering).
#[derive(Clone, Debug, PartialEq)]
pub struct Sized {
    pub i3: f64,
    pub i4: f64,
    pub i5: f64,
    pub i6: f64,
    pub i7: f64,
    pub i10: f64,
    pub i11: f64,
    pub i12: f64,
    /// s[n] is S_n; s[0] is unused.
    pub s: [f64; 15],
    /// Least S4 for the highest input common mode (step 9); S4 is the larger of this and step 4.
    pub s4_common_mode: f64,
    /// S1 from the gain-bandwidth alone (step 7), before the input area floor.
    pub s1_bandwidth: f64,
    /// W/L of the IBIAS diode MB1.
    pub s_reference: f64,
    pub r1: f64,
    pub r2: f64,
    pub power: f64,
    pub gm1: f64,
    pub k_factor: f64,
    pub r_out: f64,
    pub gain: f64,
}

fn positive(name: &str, value: f64) -> Result<(), Error> {
    if value.is_finite() && value > 0.0 {
        Ok(())
    } else {
        Err(Error::new(format!("sizing: {name} must be positive, not {value}")))
    }
}

impl Spec {
    fn validate(&self) -> Result<(), Error> {
        positive("slew rate", self.slew_rate)?;
        positive("load capacitance", self.load)?;
        positive("gain-bandwidth", self.gbw)?;
        let supply = self.vdd - self.vss;
        positive("supply (VDD - VSS)", supply)?;
        if !(self.fold_factor > 1.0) {
            return Err(Error::new(format!(
                "sizing: fold factor {} must exceed 1, or the cascodes cut off while slewing",
                self.fold_factor
            )));
        }
        for (name, v) in [("PMOS saturation voltage", self.vsat_p), ("NMOS saturation voltage", self.vsat_n)] {
            positive(name, v)?;
            if 2.0 * v >= supply {
                return Err(Error::new(format!(
                    "sizing: {name} {v} V leaves no room in the {supply} V supply for a cascoded stack"
                )));
            }
        }
        for (name, v) in [("drop across R1", self.drop_r1), ("drop across R2", self.drop_r2)] {
            positive(name, v)?;
            if v >= supply {
                return Err(Error::new(format!("sizing: {name} of {v} V is above the {supply} V supply")));
            }
        }
        if self.vin_min >= self.vin_max || self.vin_min <= self.vss || self.vin_max > self.vdd {
            return Err(Error::new(format!(
                "sizing: input range {} V to {} V does not lie inside the supply",
                self.vin_min, self.vin_max
            )));
        }
        positive("bias fraction", self.bias_fraction)?;
        if self.ibias < 0.0 || (self.whole_tail_ratio && self.ibias == 0.0) {
            return Err(Error::new("sizing: a whole tail ratio needs a positive IBIAS"));
        }
        if self.input_area < 0.0 || (self.input_area > 0.0 && !(self.input_length > 0.0)) {
            return Err(Error::new("sizing: an input area floor needs a positive input length"));
        }
        for (role, k) in self.k.all() {
            positive(&format!("K' of the {role} devices"), k)?;
        }
        Ok(())
    }
}

/// The procedure, step by step as section 3.2 numbers it.
pub fn folded_cascode(spec: &Spec) -> Result<Sized, Error> {
    spec.validate()?;
    let k = &spec.k;

    // step 2: tail current from the slew rate
    let mut i3 = spec.slew_rate * spec.load;
    if spec.whole_tail_ratio {
        let ratio = (i3 / spec.ibias).round().max(1.0);
        i3 = ratio * spec.ibias;
    }

    // step 3: fold sources carry more than the tail
    let i4 = spec.fold_factor * i3;
    let i5 = i4;
    let i6 = i4 - i3 / 2.0;
    let i7 = i6;
    let i10 = i6;
    let i11 = i7;
    let i12 = spec.bias_fraction * i4;

    let mut s = [0.0; 15];

    // step 4: PMOS output stack from its saturation voltage
    s[5] = 2.0 * i5 / (k.fold * spec.vsat_p.powi(2));
    s[7] = 2.0 * i7 / (k.fold_cascode * spec.vsat_p.powi(2));
    s[6] = s[7];

    // step 5: NMOS output stack
    s[11] = 2.0 * i11 / (k.mirror * spec.vsat_n.powi(2));
    s[10] = s[11];
    s[9] = 2.0 * i7 / (k.mirror_cascode * spec.vsat_n.powi(2));
    s[8] = s[9];

    // step 6: self-bias resistors
    let r1 = spec.drop_r1 / i12;
    let r2 = spec.drop_r2 / i6;

    // step 7: input pair from the gain-bandwidth, then the area floor for offset
    let omega = 2.0 * PI * spec.gbw;
    let s1_bandwidth = (omega * spec.load).powi(2) / (k.input * i3);
    let s1_area = if spec.input_area > 0.0 { spec.input_area / spec.input_length.powi(2) } else { 0.0 };
    s[1] = s1_bandwidth.max(s1_area);
    s[2] = s[1];

    // step 8: tail from the lowest input common mode
    let vgs1 = match spec.input_vgs {
        InputVgs::SquareLaw { vt1 } => vt1 + (i3 / (k.input * s[1])).sqrt(),
        InputVgs::Simulated(vgs) => vgs,
    };
    let overdrive3 = spec.vin_min - spec.vss - vgs1 - spec.tail_margin;
    if !(overdrive3 > 0.0) {
        return Err(Error::new(format!(
            "sizing: at the lowest common mode of {} V the tail source has {:.3} V left, so no S3 can hold it in saturation",
            spec.vin_min, overdrive3
        )));
    }
    s[3] = 2.0 * i3 / (k.tail * overdrive3.powi(2));

    // step 9: fold sources from the highest input common mode
    let s4_common_mode = 2.0 * i4 / (k.fold * (spec.vdd - spec.vin_max + spec.vt1).powi(2));
    s[5] = s[5].max(s4_common_mode);
    s[4] = s[5];

    // bias branch: sink mirrored from the tail, source and cascode at the density of M4 and M6
    s[12] = i12 / i3 * s[3];
    s[14] = s[4] * i12 / i4;
    s[13] = s[6] * i12 / i6;
    let s_reference = if spec.ibias > 0.0 { s[3] * spec.ibias / i3 } else { 0.0 };

    // step 10: gain from the square-law transconductances and lambda
    let gm = |kp: f64, s: f64, i: f64| (2.0 * kp * s * i).sqrt();
    let gm1 = gm(k.input, s[1], i3 / 2.0);
    let gm7 = gm(k.fold_cascode, s[7], i7);
    let gm9 = gm(k.mirror_cascode, s[9], i7);
    let gds2 = spec.lambda.input * i3 / 2.0;
    let gds5 = spec.lambda.fold * i5;
    let gds7 = spec.lambda.fold_cascode * i7;
    let gds9 = spec.lambda.mirror_cascode * i7;
    let gds11 = spec.lambda.mirror * i11;
    let r9 = gm9 / (gds9 * gds11);
    let r7 = gm7 / gds7 / (gds2 + gds5);
    let r_out = 1.0 / (1.0 / r9 + 1.0 / r7);
    let k_factor = r9 * (gds2 + gds5) / (gm7 / gds7);
    let gain = (2.0 + k_factor) / (2.0 + 2.0 * k_factor) * gm1 * r_out;

    // step 11: power, the reference included where there is one
    let power = (spec.vdd - spec.vss) * (i3 + i12 + i10 + i11 + spec.ibias);

    Ok(Sized {
        i3,
        i4,
        i5,
        i6,
        i7,
        i10,
        i11,
        i12,
        s,
        s4_common_mode,
        s1_bandwidth,
        s_reference,
        r1,
        r2,
        power,
        gm1,
        k_factor,
        r_out,
        gain,
    })
}
