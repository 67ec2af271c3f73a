use std::collections::BTreeMap;
use std::path::PathBuf;

mod common;
use common::spar;

/// Offsets of a right DAC in mV, codes 0 to 15.
const GOOD: [f64; 16] = [0.05, 1.35, 2.7, 4.0, 5.25, 6.55, 7.85, 9.15, 0.06, -1.24, -2.64, -3.94, -5.14, -6.44, -7.74, -9.04];
/// A full scale of 5.99 mV up and 6.01 mV down.
const UNDER: [f64; 16] = [0.05, 0.9, 1.75, 2.6, 3.45, 4.3, 5.15, 6.04, 0.05, -0.8, -1.65, -2.5, -3.35, -4.2, -5.05, -5.96];

fn folder() -> PathBuf {
    common::folder("trim_command")
}

/// A log as the trim bench writes it, with its code lines given whole.
fn write(name: &str, lines: &[String]) -> String {
    common::write_log(&folder(), name, "Circuit: ota input offset at each of the 16 trim codes, dc servo to an output at vdd/2", lines)
}

fn code_lines(vos: &[f64; 16]) -> Vec<String> {
    vos.iter().enumerate().map(|(code, v)| format!("trim code {code}: vos {v} mV")).collect()
}

/// The log of `vos` with `edit` applied to its code lines.
fn case_with(name: &str, vos: &[f64; 16], edit: impl FnOnce(&mut Vec<String>)) -> String {
    let mut lines = code_lines(vos);
    edit(&mut lines);
    write(name, &lines)
}

fn case(name: &str) -> String {
    match name {
        "good.log" => case_with(name, &GOOD, |_| ()),
        "full_scale_under.log" => case_with(name, &UNDER, |_| ()),
        "reversed_step.log" => case_with(name, &GOOD, |l| l[1] = "trim code 1: vos -0.25 mV".into()),
        "zero_0051.log" => case_with(name, &GOOD, |l| l[8] = "trim code 8: vos 0.101 mV".into()),
        "missing_code.log" => case_with(name, &GOOD, |l| {
            l.remove(11);
        }),
        "repeated_code.log" => case_with(name, &GOOD, |l| l[5] = "trim code 4: vos 6.55 mV".into()),
        "garbled.log" => case_with(name, &GOOD, |l| l[6] = "trim code 6: vos 7.8x5 mV".into()),
        _ => folder().join(name).to_str().unwrap().to_string(),
    }
}


/// Every value printed under each figure name, in order.
fn figures(log: &str) -> BTreeMap<String, Vec<f64>> {
    let out = spar(&["trim", &case(log)]);
    assert!(out.status.success(), "{log}: {}", String::from_utf8_lossy(&out.stderr));
    let mut found: BTreeMap<String, Vec<f64>> = BTreeMap::new();
    for line in String::from_utf8(out.stdout).unwrap().lines() {
        if let Some((name, value)) = line.split_once(" = ") {
            found.entry(name.to_string()).or_default().push(value.parse().unwrap());
        } else {
            assert!(!line.contains('='), "{log}: '{line}' would be read as a figure");
        }
    }
    found
}

fn close(a: f64, b: f64) -> bool {
    (a - b).abs() < 1e-9
}

#[test]
fn a_right_dac_prints_every_figure() {
    let f = figures("good.log");
    let counts: Vec<(&str, usize)> = f.iter().map(|(name, values)| (name.as_str(), values.len())).collect();
    assert_eq!(counts, [("full_scale_mv", 2), ("sign_count", 1), ("step_ratio", 14), ("zero_mv", 1)]);
    assert_eq!(f["sign_count"], [14.0]);
    assert!(close(f["zero_mv"][0], 0.01), "{:?}", f["zero_mv"]);
    assert!(close(f["full_scale_mv"][0], 9.1) && close(f["full_scale_mv"][1], 9.09), "{:?}", f["full_scale_mv"]);
    let steps = [1.3, 1.35, 1.3, 1.25, 1.3, 1.3, 1.3, 1.3, 1.4, 1.3, 1.2, 1.3, 1.3, 1.3];
    for (ratio, step) in f["step_ratio"].iter().zip(steps) {
        assert!(close(*ratio, step / 1.3), "{ratio} against {step} mV over 1.3 mV");
    }
}

#[test]
fn the_table_shows_each_code_and_its_step() {
    let out = spar(&["trim", &case("good.log")]);
    let text = String::from_utf8(out.stdout).unwrap();
    assert!(text.contains("   1    1.3500     1.3000\n"), "{text}");
    assert!(text.contains("   8    0.0600\n"), "{text}");
    assert!(text.contains("  15   -9.0400     1.3000\n"), "{text}");
}

#[test]
fn a_reversed_step_loses_one_sign_and_its_ratio_goes_negative() {
    let f = figures("reversed_step.log");
    assert_eq!(f["sign_count"], [13.0]);
    assert!(close(f["step_ratio"][0], -0.3 / 1.3), "{:?}", f["step_ratio"]);
    assert!(close(f["step_ratio"][1], 2.95 / 1.3), "{:?}", f["step_ratio"]);
}

#[test]
fn code_8_just_past_code_0() {
    let f = figures("zero_0051.log");
    assert!(close(f["zero_mv"][0], 0.051), "{:?}", f["zero_mv"]);
    assert_eq!(f["sign_count"], [14.0]);
}

#[test]
fn full_scale_just_under_six_millivolts() {
    let f = figures("full_scale_under.log");
    assert!(close(f["full_scale_mv"][0], 5.99) && close(f["full_scale_mv"][1], 6.01), "{:?}", f["full_scale_mv"]);
}

#[test]
fn missing_repeated_or_garbled_input_fails() {
    let absent = case("absent.log");
    let good = case("good.log");
    for (args, says) in [
        (vec!["trim", &case("missing_code.log")], "no line for code 11"),
        (vec!["trim", &case("repeated_code.log")], "code 4 is printed twice"),
        (vec!["trim", &case("garbled.log")], "'7.8x5' is not a number"),
        (vec!["trim", &absent], "absent.log"),
        (vec!["trim"], "needs the bench's log"),
        (vec!["trim", &good, &good], "one log only"),
        (vec!["trim", "--min-db", &good], "unknown option"),
    ] {
        let out = spar(&args);
        assert!(!out.status.success(), "{args:?} passed");
        assert!(out.stdout.is_empty(), "{args:?} printed {}", String::from_utf8_lossy(&out.stdout));
        let stderr = String::from_utf8_lossy(&out.stderr);
        assert!(stderr.contains(says), "{args:?}: {stderr}");
    }
}
