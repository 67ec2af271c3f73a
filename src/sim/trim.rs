//! Sign, zero, full scale and steps of the offset-trim DAC, from the lines that the trim bench prints.

use crate::Error;

/// Codes of TRIM[3:0]. TRIM[3] = 1 must lower the offset, and codes 0 and 8 must agree.
pub const CODES: usize = 16;
/// Magnitudes 1 to 7 on each side.
pub const SIDE: usize = 7;

fn code_line(line: &str) -> Result<(usize, f64), Error> {
    let garbled = || Error::new(format!("cannot read '{line}' as 'trim code N: vos V mV'"));
    let rest = line.strip_prefix("trim code ").ok_or_else(garbled)?;
    let (code, rest) = rest.split_once(": vos ").ok_or_else(garbled)?;
    let value = rest.strip_suffix(" mV").ok_or_else(garbled)?;
    let code: usize = code.parse().map_err(|_| garbled())?;
    if code >= CODES {
        return Err(Error::new(format!("code {code} in '{line}' is outside 0 to {}", CODES - 1)));
    }
    let vos: f64 = value.trim().parse().map_err(|_| Error::new(format!("'{value}' is not a number in '{line}'")))?;
    if !vos.is_finite() {
        return Err(Error::new(format!("{vos} in '{line}'")));
    }
    Ok((code, vos))
}

/// The offset in mV at each code, by code. Every code must be printed exactly once.
pub fn read_codes(log: &str) -> Result<[f64; CODES], Error> {
    let mut found = [None; CODES];
    for line in log.lines().map(str::trim) {
        if !line.starts_with("trim code") {
            continue;
        }
        let (code, vos) = code_line(line)?;
        if found[code].replace(vos).is_some() {
            return Err(Error::new(format!("code {code} is printed twice")));
        }
    }
    let missing: Vec<String> = (0..CODES).filter(|&c| found[c].is_none()).map(|c| c.to_string()).collect();
    if !missing.is_empty() {
        return Err(Error::new(format!("no line for code {}", missing.join(", "))));
    }
    Ok(found.map(|v| v.expect("every code found")))
}

#[derive(Clone, Debug, PartialEq)]
pub struct Figures {
    /// Magnitudes that move the offset the right way from code 0, at most 14.
    pub sign_count: usize,
    /// |vos(8) - vos(0)|.
    pub zero_mv: f64,
    /// vos(7) - vos(0), and vos(0) - vos(15); both positive when the sign is right.
    pub full_scale_up_mv: f64,
    pub full_scale_down_mv: f64,
    /// vos(m) - vos(m - 1) for m = 1 to 7, then vos(7 + m) - vos(8 + m); positive when right.
    pub steps_mv: [f64; 2 * SIDE],
    /// Each step over the magnitude of the steps' mean, so that a reversed step stays negative.
    pub step_ratios: [f64; 2 * SIDE],
}

impl Figures {
    pub fn of(vos: &[f64; CODES]) -> Result<Figures, Error> {
        let zero = vos[0];
        let raised = (1..=SIDE).filter(|&m| vos[m] > zero).count();
        let lowered = (1..=SIDE).filter(|&m| vos[8 + m] < zero).count();

        let mut steps_mv = [0.0; 2 * SIDE];
        for m in 1..=SIDE {
            steps_mv[m - 1] = vos[m] - vos[m - 1];
            steps_mv[SIDE + m - 1] = vos[7 + m] - vos[8 + m];
        }
        let mean = steps_mv.iter().sum::<f64>() / steps_mv.len() as f64;
        if mean == 0.0 {
            return Err(Error::new("the 14 steps average to zero, so no step can be set against their mean"));
        }
        let step_ratios = steps_mv.map(|step| step / mean.abs());

        Ok(Figures {
            sign_count: raised + lowered,
            zero_mv: (vos[8] - zero).abs(),
            full_scale_up_mv: vos[SIDE] - zero,
            full_scale_down_mv: zero - vos[15],
            steps_mv,
            step_ratios,
        })
    }

    /// The step that ends at `code`, for codes 1 to 7 and 9 to 15.
    pub fn step_to(&self, code: usize) -> Option<f64> {
        match code {
            1..=7 => Some(self.steps_mv[code - 1]),
            9..=15 => Some(self.steps_mv[code - 2]),
            _ => None,
        }
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    const GOOD: [f64; CODES] =
        [0.05, 1.35, 2.70, 4.00, 5.25, 6.55, 7.85, 9.15, 0.06, -1.24, -2.64, -3.94, -5.14, -6.44, -7.74, -9.04];

    fn log(vos: &[f64; CODES]) -> String {
        let mut text = String::from("Circuit: ota input offset at each of the 16 trim codes\n");
        for (code, v) in vos.iter().enumerate() {
            text.push_str(&format!("trim code {code}: vos {v} mV\n"));
        }
        text
    }

    fn figures(vos: &[f64; CODES]) -> Figures {
        Figures::of(&read_codes(&log(vos)).unwrap()).unwrap()
    }

    fn close(a: f64, b: f64) -> bool {
        (a - b).abs() < 1e-9
    }

    #[test]
    fn reads_the_bench_lines_in_any_order() {
        let mut lines: Vec<String> = log(&GOOD).lines().map(String::from).collect();
        lines[1..].reverse();
        lines.insert(4, "Note: Starting dynamic gmin stepping".into());
        lines[9] = format!("  {}  ", lines[9]);
        assert_eq!(read_codes(&lines.join("\n")).unwrap(), GOOD);
        let exponent = log(&GOOD).replace("vos 1.35 mV", "vos 1.35e+00 mV");
        assert_eq!(read_codes(&exponent).unwrap(), GOOD);
    }

    #[test]
    fn a_right_dac_gives_fourteen_and_its_steps() {
        let f = figures(&GOOD);
        assert_eq!(f.sign_count, 14);
        assert!(close(f.zero_mv, 0.01), "{}", f.zero_mv);
        assert!(close(f.full_scale_up_mv, 9.1) && close(f.full_scale_down_mv, 9.09), "{f:?}");
        let expected = [1.3, 1.35, 1.3, 1.25, 1.3, 1.3, 1.3, 1.3, 1.4, 1.3, 1.2, 1.3, 1.3, 1.3];
        for (k, (step, want)) in f.steps_mv.iter().zip(expected).enumerate() {
            assert!(close(*step, want), "step {k}: {step}");
            assert!(close(f.step_ratios[k], want / 1.3), "ratio {k}: {}", f.step_ratios[k]);
        }
        assert_eq!((f.step_to(1), f.step_to(8), f.step_to(0)), (Some(f.steps_mv[0]), None, None));
        assert!(close(f.step_to(10).unwrap(), 1.4) && close(f.step_to(12).unwrap(), 1.2));
    }

    #[test]
    fn a_reversed_step_on_either_side_costs_one_sign_and_goes_negative() {
        let mut up = GOOD;
        up[1] = -0.25;
        let f = figures(&up);
        assert_eq!(f.sign_count, 13);
        assert!(close(f.step_ratios[0], -0.3 / 1.3) && close(f.step_ratios[1], 2.95 / 1.3), "{:?}", f.step_ratios);

        let mut down = GOOD;
        down[9] = 0.20;
        let f = figures(&down);
        assert_eq!(f.sign_count, 13);
        assert!(f.step_ratios[SIDE] < 0.0 && f.step_ratios[SIDE + 1] > 1.5, "{:?}", f.step_ratios);
    }

    #[test]
    fn a_step_past_either_ratio_limit_shows() {
        // the two moved codes keep the sum of the steps, so the mean stays at 1.3 mV
        let mut uneven = GOOD;
        uneven[4] = 4.00 + 1.51 * 1.3;
        uneven[5] = uneven[4] + 0.49 * 1.3;
        let f = figures(&uneven);
        assert!(close(f.step_ratios[3], 1.51) && close(f.step_ratios[4], 0.49), "{:?}", f.step_ratios);
        assert!(close(f.step_ratios[5], (7.85 - uneven[5]) / 1.3));
    }

    #[test]
    fn a_swapped_sign_gives_none_and_negative_ratios() {
        let mut swapped = GOOD;
        swapped[1..8].copy_from_slice(&GOOD[9..16]);
        swapped[9..16].copy_from_slice(&GOOD[1..8]);
        let f = figures(&swapped);
        assert_eq!(f.sign_count, 0);
        assert!(f.full_scale_up_mv < 0.0 && f.full_scale_down_mv < 0.0);
        assert!(f.step_ratios.iter().all(|r| *r < 0.0), "{:?}", f.step_ratios);
    }

    #[test]
    fn zero_just_past_its_limit_either_way() {
        for offset in [0.051, -0.051] {
            let mut shifted = GOOD;
            shifted[8] = GOOD[0] + offset;
            assert!(close(figures(&shifted).zero_mv, 0.051), "{offset}");
        }
    }

    #[test]
    fn full_scale_just_under_six_on_either_side() {
        let mut low_up = GOOD;
        low_up[7] = GOOD[0] + 5.99;
        let f = figures(&low_up);
        assert!(close(f.full_scale_up_mv, 5.99) && close(f.full_scale_down_mv, 9.09), "{f:?}");

        let mut low_down = GOOD;
        low_down[15] = GOOD[0] - 5.99;
        let f = figures(&low_down);
        assert!(close(f.full_scale_up_mv, 9.1) && close(f.full_scale_down_mv, 5.99), "{f:?}");
    }

    #[test]
    fn missing_repeated_or_garbled_codes_fail() {
        let good = log(&GOOD);
        assert!(read_codes("").is_err());
        assert!(read_codes(&good.replace("trim code 11: vos -3.94 mV\n", "")).is_err());
        assert!(read_codes(&format!("{good}trim code 4: vos 5.25 mV\n")).is_err());
        assert!(read_codes(&good.replace("code 5:", "code 4:")).is_err());
        assert!(read_codes(&format!("{good}trim code 16: vos 0.1 mV\n")).is_err());
        for garbled in ["vos 7.8x5 mV", "vos  mV", "vos nan mV", "vos inf mV", "vos -inf mV", "vos 7.85 V", "vos 7.85"] {
            let text = good.replace("vos 7.85 mV", garbled);
            assert!(read_codes(&text).is_err(), "'{garbled}' was read");
        }
        assert!(read_codes(&good.replace("trim code 6:", "trim code six:")).is_err());
        assert!(read_codes(&good.replace("trim code 6: vos", "trim code 6 vos")).is_err());
    }

    #[test]
    fn steps_that_cancel_have_no_ratio() {
        let flat = [0.05; CODES];
        assert!(Figures::of(&flat).is_err());
    }
}
