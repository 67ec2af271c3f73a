use std::path::PathBuf;

mod common;
use common::spar;

fn folder() -> PathBuf {
    common::folder("swing_command")
}


fn log(name: &str, gains: &[f64]) -> String {
    let mut text = format!("swing points {}\n", gains.len());
    for (i, gain) in gains.iter().enumerate() {
        let target = 0.2 + 0.05 * i as f64;
        text.push_str(&format!("swing point {i}: target {target:.2} V, out {target:.2} V, gain {gain} dB\n"));
    }
    let path = folder().join(name);
    std::fs::write(&path, text).unwrap();
    path.to_str().unwrap().to_string()
}

#[test]
fn prints_both_ends_as_figures() {
    let path = log("five.log", &[60.0, 71.0, 85.0, 72.0, 69.0]);
    let out = spar(&["swing", &path, "--min-db", "70"]);
    assert!(out.status.success(), "{}", String::from_utf8_lossy(&out.stderr));
    let text = String::from_utf8(out.stdout).unwrap();
    assert!(text.contains("out_low_v = 0.25\n"), "{text}");
    assert!(text.contains("gain_low_db = 71\n"), "{text}");
    assert!(text.contains("out_high_v = 0.35\n"), "{text}");
    assert!(text.contains("gain_high_db = 72\n"), "{text}");
}

#[test]
fn the_gain_bar_moves_the_ends() {
    let path = log("bar.log", &[60.0, 71.0, 85.0, 72.0, 69.0]);
    let text = String::from_utf8(spar(&["swing", &path, "--min-db", "71.5"]).stdout).unwrap();
    assert!(text.contains("out_low_v = 0.3\n") && text.contains("out_high_v = 0.35\n"), "{text}");
}

#[test]
fn missing_garbled_or_incomplete_input_fails() {
    let good = log("good.log", &[75.0, 85.0, 75.0]);
    let missing = folder().join("absent.log");
    let garbled = folder().join("garbled.log");
    std::fs::write(&garbled, "swing points 1\nswing point 0: target 0.2 V, out V, gain 80 dB\n").unwrap();
    for args in [
        vec!["swing", missing.to_str().unwrap(), "--min-db", "70"],
        vec!["swing", garbled.to_str().unwrap(), "--min-db", "70"],
        vec!["swing", &good],
        vec!["swing", &good, "--min-db", "seventy"],
        vec!["swing", "--min-db", "70"],
        vec!["swing", &good, &good, "--min-db", "70"],
    ] {
        let out = spar(&args);
        assert!(!out.status.success(), "{args:?} passed");
        assert!(out.stdout.is_empty(), "{args:?} printed {}", String::from_utf8_lossy(&out.stdout));
    }
}
