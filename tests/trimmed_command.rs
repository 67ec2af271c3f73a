use std::path::PathBuf;

mod common;
use common::spar;

/// Offsets of a right DAC in mV, codes 0 to 15, from the trim bench at tt.
const GOOD: [f64; 16] = [0.05, 1.35, 2.7, 4.0, 5.25, 6.55, 7.85, 9.15, 0.06, -1.24, -2.64, -3.94, -5.14, -6.44, -7.74, -9.04];
const CODES: [usize; 4] = [0, 3, 8, 11];

fn folder() -> PathBuf {
    common::folder("trimmed_command")
}

fn write(name: &str, lines: &[String]) -> String {
    common::write_log(&folder(), name, "Circuit: ota trimmed by the fuse bank beside an ota trimmed by sources, both followers", lines)
}

fn line(code: usize, bank: f64, reference: f64) -> String {
    format!("trimmed code {code}: bank {bank} mV, reference {reference} mV")
}

/// The log with the reference at the right offsets and the bank at `bank(code)`.
fn case_with(name: &str, bank: impl Fn(usize) -> f64, edit: impl FnOnce(&mut Vec<String>)) -> String {
    let mut lines: Vec<String> = CODES.iter().map(|&c| line(c, bank(c), GOOD[c])).collect();
    edit(&mut lines);
    write(name, &lines)
}

/// The bank off by `off` at `code` alone.
fn off_at(code: usize, off: f64) -> impl Fn(usize) -> f64 {
    move |c| if c == code { GOOD[c] + off } else { GOOD[c] }
}

fn reversed(code: usize) -> usize {
    (0..4).fold(0, |r, bit| r | ((code >> bit) & 1) << (3 - bit))
}

fn case(name: &str) -> String {
    match name {
        "good.log" => case_with(name, |c| GOOD[c] + [0.002, 0.0, 0.0, -0.003, 0.0, 0.0, 0.0, 0.0, 0.001, 0.0, 0.0, 0.004][c], |_| ()),
        "over_0201.log" => case_with(name, off_at(11, 0.201), |_| ()),
        "under_0199.log" => case_with(name, off_at(11, 0.199), |_| ()),
        "worst_first.log" => case_with(name, |c| GOOD[c] + [0.0, 0.0, 0.0, 0.7, 0.0, 0.0, 0.0, 0.0, -0.3, 0.0, 0.0, 0.1][c], |_| ()),
        "worst_last.log" => case_with(name, |c| GOOD[c] + [0.0, 0.0, 0.0, 0.1, 0.0, 0.0, 0.0, 0.0, -0.3, 0.0, 0.0, 0.7][c], |_| ()),
        "reversed_bits.log" => case_with(name, |c| GOOD[reversed(c)], |_| ()),
        "swapped_sign.log" => case_with(name, |c| GOOD[c ^ 8], |_| ()),
        "inverted_q.log" => case_with(name, |c| GOOD[15 - c], |_| ()),
        "garbled.log" => case_with(name, off_at(0, 0.0), |l| l[2] = "trimmed code 8: bank 0.0x6 mV, reference 0.06 mV".into()),
        "repeated_code.log" => case_with(name, off_at(0, 0.0), |l| l.push(line(3, 4.0, 4.0))),
        "no_code_0.log" => case_with(name, off_at(0, 0.0), |l| {
            l.remove(0);
        }),
        "no_code_11.log" => case_with(name, off_at(0, 0.0), |l| {
            l.remove(3);
        }),
        "code_16.log" => case_with(name, off_at(0, 0.0), |l| l.push(line(16, 0.1, 0.1))),
        _ => folder().join(name).to_str().unwrap().to_string(),
    }
}


/// The one figure printed, after checking that no other line reads as one.
fn figure(log: &str) -> f64 {
    let out = spar(&["trimmed", &case(log)]);
    assert!(out.status.success(), "{log}: {}", String::from_utf8_lossy(&out.stderr));
    let text = String::from_utf8(out.stdout).unwrap();
    let figures: Vec<&str> = text.lines().filter(|l| l.contains('=')).collect();
    assert_eq!(figures.len(), 1, "{log}: {text}");
    let value = figures[0].strip_prefix("shift_error_mv = ").unwrap_or_else(|| panic!("{log}: {text}"));
    value.parse().unwrap()
}

fn close(a: f64, b: f64) -> bool {
    (a - b).abs() < 1e-9
}

#[test]
fn a_right_bank_prints_microvolts() {
    let error = figure("good.log");
    assert!(close(error, 0.005), "{error}");
}

#[test]
fn the_table_shows_each_code_and_its_shifts() {
    let out = spar(&["trimmed", &case("worst_first.log")]);
    let text = String::from_utf8(out.stdout).unwrap();
    assert!(text.contains("   0     0.0500          0.0500\n"), "{text}");
    assert!(text.contains("   3     4.7000          4.0000      4.6500           3.9500    0.7000  largest\n"), "{text}");
    assert!(text.contains("  11    -3.8400         -3.9400     -3.8900          -3.9900    0.1000\n"), "{text}");
}

#[test]
fn either_side_of_the_limit() {
    let over = figure("over_0201.log");
    assert!(close(over, 0.201) && over > 0.2, "{over}");
    let under = figure("under_0199.log");
    assert!(close(under, 0.199) && under < 0.2, "{under}");
}

#[test]
fn the_worst_code_wins_in_either_order() {
    for log in ["worst_first.log", "worst_last.log"] {
        let error = figure(log);
        assert!(close(error, 0.7), "{log}: {error}");
    }
}

#[test]
fn a_wrong_code_from_the_bank_misses_the_limit() {
    // reversed bits (3 -> 12, 8 -> 1, 11 -> 13) show at codes 3, 8 and 11; the swapped sign at 3 and
    // 11 but not 8, whose shift differs by 0.02 mV; inverted Q at 8 and 11 but not 3, because 12
    // shifts from 15 within 0.05 mV of 3 from 0
    for (log, error) in [("reversed_bits.log", 9.14), ("swapped_sign.log", 7.95), ("inverted_q.log", 18.28)] {
        let found = figure(log);
        assert!(close(found, error) && found > 0.2, "{log}: {found}");
    }
}

#[test]
fn missing_repeated_or_garbled_input_fails() {
    let absent = case("absent.log");
    let good = case("good.log");
    for (args, says) in [
        (vec!["trimmed", &case("garbled.log")], "'0.0x6' is not a number"),
        (vec!["trimmed", &case("repeated_code.log")], "code 3 is printed twice"),
        (vec!["trimmed", &case("no_code_0.log")], "no line for code 0"),
        (vec!["trimmed", &case("no_code_11.log")], "no line for code 11"),
        (vec!["trimmed", &case("code_16.log")], "code 16"),
        (vec!["trimmed", &absent], "absent.log"),
        (vec!["trimmed"], "needs the bench's log"),
        (vec!["trimmed", &good, &good], "one log only"),
        (vec!["trimmed", "--min-db", &good], "unknown option"),
    ] {
        let out = spar(&args);
        assert!(!out.status.success(), "{args:?} passed");
        assert!(out.stdout.is_empty(), "{args:?} printed {}", String::from_utf8_lossy(&out.stdout));
        let stderr = String::from_utf8_lossy(&out.stderr);
        assert!(stderr.contains(says), "{args:?}: {stderr}");
    }
}
