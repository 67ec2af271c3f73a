//! The fuse states of the bank's testbenches: the decks' sources are the generator's, and in the
//! read testbench they hold each window's code while it is read and its complement on the CLK edge
//! with READ low.

use std::process::Command;

const DECK: &str = include_str!("../benches/read.sp");
const TRIMMED: &str = include_str!("../benches/trimmed.sp");

/// The lines of every vsel and vref source in the deck, with their continuation lines.
fn sel_lines(deck: &str) -> Vec<String> {
    let mut out = Vec::new();
    let mut inside = false;
    for line in deck.lines() {
        if line.starts_with("vsel") || line.starts_with("vref") {
            inside = true;
        } else if !line.starts_with('+') {
            inside = false;
        }
        if inside {
            out.push(line.to_string());
        }
    }
    out
}

/// (time in s, level) of source `bit`, read from the deck.
fn points(deck: &str, bit: usize) -> Vec<(f64, f64)> {
    points_named(deck, &format!("vsel{bit} "))
}

fn points_named(deck: &str, head: &str) -> Vec<(f64, f64)> {
    let lines = sel_lines(deck);
    let start = lines.iter().position(|l| l.starts_with(head)).unwrap_or_else(|| panic!("no {head}in the deck"));
    let mut text = lines[start].clone();
    for more in lines[start + 1..].iter().take_while(|l| l.starts_with('+')) {
        text.push(' ');
        text.push_str(&more[1..]);
    }
    let inner = text.split_once("pwl(").unwrap().1.trim_end().strip_suffix(')').unwrap();
    let words: Vec<&str> = inner.split_whitespace().collect();
    assert_eq!(words.len() % 2, 0, "{head}has an odd count of words");
    words
        .chunks(2)
        .map(|pair| (pair[0].strip_suffix('u').unwrap().parse::<f64>().unwrap() * 1e-6, pair[1].parse::<f64>().unwrap()))
        .collect()
}

/// (time in s, 0 or 1) of the reference OTA's source TREF`bit`, whose high level is {vdd}.
fn ref_points(deck: &str, bit: usize) -> Vec<(f64, f64)> {
    let renamed = deck.replace(&format!("vref{bit} tref{bit}"), &format!("vsel{bit}x sel{bit}x")).replace("{vdd}", "1");
    points_named(&renamed, &format!("vsel{bit}x "))
}

fn level(points: &[(f64, f64)], t: f64) -> u32 {
    let before = points.iter().rev().find(|(at, _)| *at <= t).expect("a point before t");
    before.1 as u32
}

fn sel_code(deck: &str, t: f64) -> u32 {
    (0..4).map(|bit| level(&points(deck, bit), t) << bit).sum()
}

fn typed(bench: &str) -> Vec<String> {
    let python = std::env::var("PYTHON_EXE").unwrap_or_else(|_| "python3".into());
    let out = Command::new(python).args(["benches/fuse_sources.py", bench]).output().expect("python starts");
    assert!(out.status.success(), "{}", String::from_utf8_lossy(&out.stderr));
    String::from_utf8(out.stdout).unwrap().lines().map(String::from).collect()
}

#[test]
fn the_decks_hold_the_generators_sources() {
    assert_eq!(sel_lines(DECK), typed("read"));
    assert_eq!(sel_lines(TRIMMED), typed("trimmed"));
}

#[test]
fn the_generator_refuses_an_unknown_bench() {
    let python = std::env::var("PYTHON_EXE").unwrap_or_else(|_| "python3".into());
    let out = Command::new(python).args(["benches/fuse_sources.py", "nobench"]).output().expect("python starts");
    assert!(!out.status.success());
    assert!(String::from_utf8_lossy(&out.stderr).contains("no testbench named"));
}

#[test]
fn the_trimmed_windows_read_their_codes_and_the_reference_follows() {
    let us = 1e-6;
    for (window, code) in [0u32, 3, 8, 11, 5, 14].into_iter().enumerate() {
        let start = 14.0 + 12.0 * window as f64;
        let fuses: u32 = (0..4).map(|bit| level(&points(TRIMMED, bit), (start + 1.2) * us) << bit).sum();
        assert_eq!(fuses, code, "window {window} at its read");
        let reference: u32 = (0..4).map(|bit| level(&ref_points(TRIMMED, bit), (start + 11.0) * us) << bit).sum();
        assert_eq!(reference, code, "window {window}: the reference OTA's code");
    }
}

#[test]
fn each_window_reads_its_code_and_clocks_the_complement() {
    let us = 1e-6;
    for window in 0..16u32 {
        let start = 14.0 + 4.0 * window as f64;
        let code = (window + 8) % 16;
        // first CLK edge with READ high, then the edge with READ low
        assert_eq!(sel_code(DECK, (start + 1.2) * us), code, "window {window} at its read");
        assert_eq!(sel_code(DECK, (start + 3.0) * us), 15 - code, "window {window} at the edge with READ low");
    }
    for edge in [78.5, 79.5, 80.5, 81.5] {
        assert_eq!(sel_code(DECK, edge * us), 8, "the train at {edge} us");
    }
}

#[test]
fn every_bit_is_read_both_ways() {
    // Q powers up at 0000, ahead of the first window
    let codes: Vec<u32> = std::iter::once(0).chain((0..16).map(|w| (w + 8) % 16)).collect();
    for bit in 0..4 {
        let values: Vec<u32> = codes.iter().map(|c| (c >> bit) & 1).collect();
        assert!(values.windows(2).any(|w| w == [0, 1]), "bit {bit} never rises");
        assert!(values.windows(2).any(|w| w == [1, 0]), "bit {bit} never falls");
    }
}

#[test]
fn the_trimmed_deck_prints_every_code_it_reads() {
    // the codes of the offset lines, the fuse windows and the loop's count must agree, because
    // spar trimmed asks only for 0, 3, 8 and 11 and would not miss a dropped 5 or 14
    let printed: Vec<u32> = TRIMMED
        .lines()
        .find_map(|l| l.strip_prefix("compose codes values "))
        .expect("a compose line of the codes")
        .split_whitespace()
        .map(|w| w.parse().unwrap())
        .collect();
    assert_eq!(printed, [0, 3, 8, 11, 5, 14]);
    assert!(TRIMMED.contains(&format!("while window lt {}\n", printed.len())));
    let python = std::env::var("PYTHON_EXE").unwrap_or_else(|_| "python3".into());
    let out = Command::new(python)
        .args(["-c", "import sys; sys.path.insert(0, 'benches'); import fuse_sources; print(*fuse_sources.TRIMMED_CODES)"])
        .output()
        .expect("python starts");
    assert!(out.status.success(), "{}", String::from_utf8_lossy(&out.stderr));
    let windows: Vec<u32> = String::from_utf8(out.stdout).unwrap().split_whitespace().map(|w| w.parse().unwrap()).collect();
    assert_eq!(windows, printed);
}
