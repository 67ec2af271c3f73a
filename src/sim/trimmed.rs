//! Offset shifts of the OTA trimmed by the fuse bank against those of an OTA trimmed by sources.

use crate::sim::trim::CODES;
use crate::Error;

/// Codes that every log must hold. Code 0 is the base of every shift.
pub const REQUIRED: [usize; 4] = [0, 3, 8, 11];

/// Offsets in mV at one code.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Reading {
    pub bank_mv: f64,
    pub reference_mv: f64,
}

fn number(text: &str, line: &str) -> Result<f64, Error> {
    let value: f64 = text.trim().parse().map_err(|_| Error::new(format!("'{text}' is not a number in '{line}'")))?;
    if !value.is_finite() {
        return Err(Error::new(format!("{value} in '{line}'")));
    }
    Ok(value)
}

fn code_line(line: &str) -> Result<(usize, Reading), Error> {
    let garbled = || Error::new(format!("cannot read '{line}' as 'trimmed code N: bank V mV, reference V mV'"));
    let rest = line.strip_prefix("trimmed code ").ok_or_else(garbled)?;
    let (code, rest) = rest.split_once(": bank ").ok_or_else(garbled)?;
    let (bank, rest) = rest.split_once(" mV, reference ").ok_or_else(garbled)?;
    let reference = rest.strip_suffix(" mV").ok_or_else(garbled)?;
    let code: usize = code.parse().map_err(|_| garbled())?;
    if code >= CODES {
        return Err(Error::new(format!("code {code} in '{line}' is outside 0 to {}", CODES - 1)));
    }
    let reading = Reading { bank_mv: number(bank, line)?, reference_mv: number(reference, line)? };
    Ok((code, reading))
}

/// The readings by code. Codes may come in any order, but none twice, and the required ones must be there.
pub fn read_codes(log: &str) -> Result<[Option<Reading>; CODES], Error> {
    let mut found = [None; CODES];
    for line in log.lines().map(str::trim) {
        if !line.starts_with("trimmed code") {
            continue;
        }
        let (code, reading) = code_line(line)?;
        if found[code].replace(reading).is_some() {
            return Err(Error::new(format!("code {code} is printed twice")));
        }
    }
    let missing: Vec<String> = REQUIRED.iter().filter(|&&c| found[c].is_none()).map(|c| c.to_string()).collect();
    if !missing.is_empty() {
        return Err(Error::new(format!("no line for code {}", missing.join(", "))));
    }
    Ok(found)
}

/// Both offsets at one code, less those at code 0.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Shift {
    pub code: usize,
    pub bank_mv: f64,
    pub reference_mv: f64,
    /// |bank_mv - reference_mv|.
    pub error_mv: f64,
}

#[derive(Clone, Debug, PartialEq)]
pub struct Figures {
    /// Every code read after 0, in order of code.
    pub shifts: Vec<Shift>,
    /// The largest error and its code; the lower code on a tie.
    pub worst_code: usize,
    pub shift_error_mv: f64,
}

impl Figures {
    pub fn of(readings: &[Option<Reading>; CODES]) -> Result<Figures, Error> {
        let zero = readings[0].ok_or_else(|| Error::new("no line for code 0"))?;

        let shifts: Vec<Shift> = (1..CODES)
            .filter_map(|code| readings[code].map(|r| (code, r)))
            .map(|(code, r)| {
                let bank_mv = r.bank_mv - zero.bank_mv;
                let reference_mv = r.reference_mv - zero.reference_mv;
                Shift { code, bank_mv, reference_mv, error_mv: (bank_mv - reference_mv).abs() }
            })
            .collect();

        let mut worst = *shifts.first().ok_or_else(|| Error::new("no code other than 0 to shift to"))?;
        for shift in &shifts[1..] {
            if shift.error_mv > worst.error_mv {
                worst = *shift;
            }
        }
        Ok(Figures { shifts, worst_code: worst.code, shift_error_mv: worst.error_mv })
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    const GOOD: [f64; CODES] =
        [0.05, 1.35, 2.70, 4.00, 5.25, 6.55, 7.85, 9.15, 0.06, -1.24, -2.64, -3.94, -5.14, -6.44, -7.74, -9.04];

    fn line(code: usize, bank: f64, reference: f64) -> String {
        format!("trimmed code {code}: bank {bank} mV, reference {reference} mV\n")
    }

    /// The bench's log with the bank at `bank(c)` and the reference at `GOOD[c]`, for the required codes.
    fn log(bank: impl Fn(usize) -> f64) -> String {
        let mut text = String::from("Circuit: fuse bank driving the trim of one ota, sources driving another\n");
        for code in REQUIRED {
            text.push_str(&line(code, bank(code), GOOD[code]));
        }
        text
    }

    fn figures(text: &str) -> Figures {
        Figures::of(&read_codes(text).unwrap()).unwrap()
    }

    fn close(a: f64, b: f64) -> bool {
        (a - b).abs() < 1e-9
    }

    #[test]
    fn reads_the_bench_lines_in_any_order() {
        let text = "Note: Starting dynamic gmin stepping\n  trimmed code 11: bank -3.9121 mV, reference -3.9135 mV  \n\
                    trimmed code 8: bank 6.1e-02 mV, reference 0.06 mV\ntrim code 3: vos 4.0 mV\n\
                    trimmed code 0: bank 0.05 mV, reference 0.05 mV\ntrimmed code 3: bank 4 mV, reference 4.0 mV\n";
        let found = read_codes(text).unwrap();
        assert_eq!(found[11], Some(Reading { bank_mv: -3.9121, reference_mv: -3.9135 }));
        assert_eq!(found[8], Some(Reading { bank_mv: 0.061, reference_mv: 0.06 }));
        assert_eq!(found[3], Some(Reading { bank_mv: 4.0, reference_mv: 4.0 }));
        assert_eq!(found.iter().filter(|r| r.is_some()).count(), 4);
    }

    #[test]
    fn a_right_bank_gives_microvolts() {
        let f = figures(&log(|c| GOOD[c] + 1e-3 * c as f64));
        assert_eq!(f.shifts.iter().map(|s| s.code).collect::<Vec<_>>(), [3, 8, 11]);
        assert!(close(f.shift_error_mv, 0.011), "{f:?}");
        assert_eq!(f.worst_code, 11);
        assert!(close(f.shifts[0].bank_mv, 3.953) && close(f.shifts[0].reference_mv, 3.95), "{:?}", f.shifts[0]);
    }

    #[test]
    fn every_code_printed_is_compared() {
        let mut text = String::new();
        for (code, v) in GOOD.iter().enumerate() {
            let bank = if code == 14 { v + 0.3 } else { *v };
            text.push_str(&line(code, bank, *v));
        }
        let f = figures(&text);
        assert_eq!(f.shifts.len(), 15);
        assert_eq!(f.worst_code, 14);
        assert!(close(f.shift_error_mv, 0.3), "{f:?}");
    }

    #[test]
    fn either_side_of_the_limit() {
        for (off, want) in [(0.201, 0.201), (0.199, 0.199), (-0.201, 0.201)] {
            let f = figures(&log(|c| if c == 8 { GOOD[c] + off } else { GOOD[c] }));
            assert!(close(f.shift_error_mv, want) && f.worst_code == 8, "{off}: {f:?}");
        }
    }

    #[test]
    fn a_moved_code_0_shifts_every_code() {
        let f = figures(&log(|c| if c == 0 { GOOD[c] + 0.15 } else { GOOD[c] }));
        assert!(f.shifts.iter().all(|s| close(s.error_mv, 0.15)), "{f:?}");
    }

    #[test]
    fn the_worst_code_wins_in_either_order() {
        let first = figures(&log(|c| GOOD[c] + [0.0, 0.0, 0.0, 0.5, 0.0, 0.0, 0.0, 0.0, 0.2, 0.0, 0.0, 0.1][c]));
        assert!(first.worst_code == 3 && close(first.shift_error_mv, 0.5), "{first:?}");
        let last = figures(&log(|c| GOOD[c] + [0.0, 0.0, 0.0, 0.1, 0.0, 0.0, 0.0, 0.0, 0.2, 0.0, 0.0, 0.5][c]));
        assert!(last.worst_code == 11 && close(last.shift_error_mv, 0.5), "{last:?}");
    }

    #[test]
    fn a_wrong_code_from_the_bank_shows() {
        // codes 3, 8 and 11 all catch the reversed bits, 3 and 11 the swapped sign, 8 and 11 the
        // inverted Q; code 3 inverted lands on 12, whose shift from 15 is within 0.05 mV of the right one
        let reversed = |c: usize| (0..4).fold(0, |r, bit| r | ((c >> bit) & 1) << (3 - bit));
        for (name, wrong, code, error) in [
            ("reversed bits", &reversed as &dyn Fn(usize) -> usize, 3, 9.14),
            ("swapped sign", &|c| c ^ 8, 3, 7.95),
            ("inverted q", &|c| 15 - c, 11, 18.28),
        ] {
            let f = figures(&log(|c| GOOD[wrong(c)]));
            assert!(f.worst_code == code && close(f.shift_error_mv, error), "{name}: {f:?}");
            assert!(f.shift_error_mv > 0.2);
        }
        assert_eq!([reversed(3), reversed(8), reversed(11)], [12, 1, 13]);
    }

    /// A log of the codes that the trimmed bench reads, 0, 3, 8, 11, 5 and 14.
    fn bench_log(bank: impl Fn(usize) -> f64) -> String {
        let mut text = String::new();
        for code in [0, 3, 8, 11, 5, 14] {
            text.push_str(&line(code, bank(code), GOOD[code]));
        }
        text
    }

    #[test]
    fn the_benchs_codes_catch_q0_q1_swapped_and_q2_lost() {
        // 0, 3, 8 and 11 alone never set bit 2 and never part bits 0 and 1; 5 and 14 do both
        let swapped = |c: usize| (c & !3) | ((c & 1) << 1) | ((c >> 1) & 1);
        let lost = |c: usize| c & !4;
        for (name, wrong) in [("Q0 and Q1 swapped", &swapped as &dyn Fn(usize) -> usize), ("Q2 lost", &lost)] {
            let four = figures(&log(|c| GOOD[wrong(c)]));
            assert!(four.shift_error_mv < 1e-9, "{name} with 0, 3, 8 and 11 alone: {four:?}");
            let six = figures(&bench_log(|c| GOOD[wrong(c)]));
            assert!(six.shift_error_mv > 1.0 && [5, 14].contains(&six.worst_code), "{name}: {six:?}");
        }
        assert_eq!([swapped(5), swapped(14), lost(5), lost(14)], [6, 13, 1, 10]);
    }

    #[test]
    fn missing_repeated_or_garbled_codes_fail() {
        let good = log(|c| GOOD[c]);
        assert!(read_codes("").is_err());
        for code in REQUIRED {
            let text = good.replace(&line(code, GOOD[code], GOOD[code]), "");
            assert_eq!(read_codes(&text).unwrap_err().0, format!("no line for code {code}"));
        }
        assert!(read_codes(&format!("{good}{}", line(3, 4.0, 4.0))).is_err());
        assert!(read_codes(&good.replace("code 8:", "code 3:")).is_err());
        assert!(read_codes(&format!("{good}{}", line(16, 0.1, 0.1))).is_err());
        for garbled in ["bank 0.0x6 mV", "bank  mV", "bank nan mV", "bank inf mV", "bank -inf mV", "bank 0.06 V", "bank 0.06,"] {
            let text = good.replace("bank 0.06 mV", garbled);
            assert!(read_codes(&text).is_err(), "'{garbled}' was read");
        }
        for garbled in ["reference 0.0x6 mV", "reference NaN mV", "reference 0.06", "reference 0.06 mV extra"] {
            let text = good.replace("reference 0.06 mV", garbled);
            assert!(read_codes(&text).is_err(), "'{garbled}' was read");
        }
        assert!(read_codes(&good.replace("trimmed code 3:", "trimmed code three:")).is_err());
        assert!(read_codes(&good.replace("trimmed code 3: bank", "trimmed code 3 bank")).is_err());
        assert!(read_codes(&good.replace("trimmed code 3:", "trimmed code -3:")).is_err());
    }
}
