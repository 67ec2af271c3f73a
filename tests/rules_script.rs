use std::fs;
use std::path::{Path, PathBuf};
use std::process::Command;
use std::sync::OnceLock;

use spar_weave::cells::{self, OtaSizes};
use spar_weave::layout::ties::tie_reach;

const SCRIPT: &str = concat!(env!("CARGO_MANIFEST_DIR"), "/scripts/rules.py");
const GENERATOR: &str = concat!(env!("CARGO_MANIFEST_DIR"), "/tests/cases/rules/make_cases.py");

fn python() -> String {
    match std::env::var("PYTHON_EXE") {
        Ok(path) if !path.is_empty() => path,
        _ => panic!("PYTHON_EXE must name the python that has the klayout module; scripts/rules.py cannot run without it"),
    }
}

/// The generated cases, written once for every test of this file.
fn cases() -> &'static Path {
    static FOLDER: OnceLock<PathBuf> = OnceLock::new();
    FOLDER.get_or_init(|| {
        let folder = Path::new(env!("CARGO_TARGET_TMPDIR")).join("rules_script").join("cases");
        let _ = fs::remove_dir_all(&folder);
        let out = Command::new(python()).arg(GENERATOR).arg(&folder).output().expect("the generator starts");
        assert!(
            out.status.success(),
            "make_cases.py failed: {}{}",
            String::from_utf8_lossy(&out.stdout),
            String::from_utf8_lossy(&out.stderr)
        );
        folder
    })
}

struct Run {
    code: i32,
    stdout: String,
    stderr: String,
}

impl Run {
    /// The line of one rule, such as "LU.b" or "Mn.e Metal2".
    fn line(&self, cell: &str, rule: &str) -> &str {
        let head = format!("{cell} {rule}: ");
        let found: Vec<&str> = self.stdout.lines().filter(|l| l.starts_with(&head)).collect();
        assert_eq!(found.len(), 1, "one line for {head:?} in:\n{}{}", self.stdout, self.stderr);
        found[0]
    }

    /// The figure of a rule in um, or None where the line holds none.
    fn figure(&self, cell: &str, rule: &str) -> Option<f64> {
        let line = self.line(cell, rule);
        let rest = &line[cell.len() + rule.len() + 3..];
        rest.split_once(" um, limit ").map(|(figure, _)| figure.parse().unwrap_or_else(|_| panic!("no figure in {line:?}")))
    }

    fn place(&self, cell: &str, rule: &str) -> (f64, f64) {
        let line = self.line(cell, rule);
        let inner = line.split_once(" at (").and_then(|(_, r)| r.split_once(") um")).unwrap_or_else(|| panic!("no place in {line:?}")).0;
        let (x, y) = inner.split_once(", ").unwrap();
        (x.parse().unwrap(), y.parse().unwrap())
    }

    fn passed(&self, cell: &str, rule: &str) -> bool {
        let line = self.line(cell, rule);
        if line.ends_with(", pass") {
            true
        } else if line.ends_with(", FAIL") {
            false
        } else {
            panic!("no verdict in {line:?}")
        }
    }
}

fn run_on(gds: &Path, cell: Option<&str>) -> Run {
    let mut command = Command::new(python());
    command.arg(SCRIPT).arg(gds);
    if let Some(cell) = cell {
        command.arg(cell);
    }
    let out = command.output().expect("rules.py starts");
    let run = Run {
        code: out.status.code().expect("rules.py exits on its own"),
        stdout: String::from_utf8_lossy(&out.stdout).into_owned(),
        stderr: String::from_utf8_lossy(&out.stderr).into_owned(),
    };
    print!("{}{}", run.stdout, run.stderr);
    run
}

fn run(case: &str) -> Run {
    run_on(&cases().join(format!("{case}.gds")), None)
}

fn close(found: f64, expected: f64) -> bool {
    (found - expected).abs() < 0.0005
}

#[test]
fn lu_b_just_inside_and_just_past_the_limit() {
    let inside = run("lu_b_inside");
    assert_eq!(inside.code, 0);
    assert!(close(inside.figure("lu_b_inside", "LU.b").unwrap(), 19.995));
    assert!(inside.passed("lu_b_inside", "LU.b"));

    let outside = run("lu_b_outside");
    assert_eq!(outside.code, 1);
    assert!(close(outside.figure("lu_b_outside", "LU.b").unwrap(), 20.005));
    assert!(!outside.passed("lu_b_outside", "LU.b"));
}

#[test]
fn lu_b_strip_fails_at_its_far_end() {
    // the strip touches the tie grown by 20 um, so a check that flags only whole shapes beyond it passes
    let strip = run("lu_b_strip");
    assert_eq!(strip.code, 1);
    assert!(close(strip.figure("lu_b_strip", "LU.b").unwrap(), 61.0));
    assert!(close(strip.place("lu_b_strip", "LU.b").0, 61.0));
    assert!(!strip.passed("lu_b_strip", "LU.b"));
}

#[test]
fn lu_b_worst_of_two_strips_in_either_order() {
    for case in ["lu_b_two_near_first", "lu_b_two_far_first"] {
        let found = run(case);
        assert_eq!(found.code, 1, "{case}");
        assert!(close(found.figure(case, "LU.b").unwrap(), 25.0), "{case}");
        let (x, y) = found.place(case, "LU.b");
        assert!(close(x, 25.0) && (100.0..=101.0).contains(&y), "{case}: ({x}, {y})");
    }
}

#[test]
fn lu_b_against_a_hand_figure() {
    // the tie's Activ is (0, 0; 1, 1) um and the N+ area (4, 3; 16, 9) um; its corner (16, 9) is
    // 15 um across and 8 um up from the tie's corner (1, 1), so sqrt(15^2 + 8^2) = 17 um away, and
    // the other corners lie nearer (sqrt(15^2 + 2^2) = 15.13 um and sqrt(3^2 + 8^2) = 8.54 um)
    let hand = run("lu_b_hand");
    assert_eq!(hand.code, 0);
    assert!(close(hand.figure("lu_b_hand", "LU.b").unwrap(), 17.0));
    assert_eq!(hand.place("lu_b_hand", "LU.b"), (16.0, 9.0));

    // the same cell turned by 90 degrees and placed at (100, 50) um puts the corner at (91, 66) um
    let placed = run("lu_b_hand_placed");
    assert!(close(placed.figure("lu_b_hand_placed", "LU.b").unwrap(), 17.0));
    assert_eq!(placed.place("lu_b_hand_placed", "LU.b"), (91.0, 66.0));
}

#[test]
fn lu_b_judges_only_the_part_outside_nwell() {
    let found = run("lu_b_half_in_nwell");
    assert!(close(found.figure("lu_b_half_in_nwell", "LU.b").unwrap(), 11.0));
    assert_eq!(found.place("lu_b_half_in_nwell", "LU.b").0, 10.0);
}

#[test]
fn lu_b_gated_p_plus_is_no_tie() {
    let found = run("lu_b_gated_tie");
    assert_eq!(found.code, 1);
    assert!(found.line("lu_b_gated_tie", "LU.b").contains("has no substrate tie"));
    assert!(!found.passed("lu_b_gated_tie", "LU.b"));
}

#[test]
fn lu_b_tie_touching_a_device_at_a_corner_stays_a_tie() {
    // islands join along an edge only, as in layout::ties, so the gate on the other island does not
    // take the tie with it
    let found = run("lu_b_tie_at_device_corner");
    assert_eq!(found.code, 0);
    assert!(close(found.figure("lu_b_tie_at_device_corner", "LU.b").unwrap(), 5.0));
}

#[test]
fn lu_b_drawn_nsd_over_activ_is_refused() {
    let found = run("lu_b_drawn_nsd");
    assert_eq!(found.code, 2);
    assert!(found.stderr.contains("nSD over Activ"), "{}", found.stderr);
    assert!(found.stdout.is_empty());
}

#[test]
fn spacing_just_inside_and_just_past_each_limit() {
    let expected = [
        ("m1e_inside", "M1.e Metal1", 0.22, true),
        ("m1e_outside", "M1.e Metal1", 0.215, false),
        ("m1e_both_wide", "M1.e Metal1", 0.215, false),
        ("m1e_abutted", "M1.e Metal1", 0.215, false),
        ("mne_inside", "Mn.e Metal2", 0.24, true),
        ("mne_outside", "Mn.e Metal2", 0.235, false),
        ("mne_metal5_outside", "Mn.e Metal5", 0.235, false),
        ("m1f_inside", "M1.f Metal1", 0.6, true),
        ("m1f_outside", "M1.f Metal1", 0.595, false),
        ("mnf_inside", "Mn.f Metal3", 0.6, true),
        ("mnf_outside", "Mn.f Metal3", 0.595, false),
        ("tm2br_inside", "TM2.bR TopMetal2", 5.0, true),
        ("tm2br_outside", "TM2.bR TopMetal2", 4.995, false),
    ];
    for (case, rule, figure, passes) in expected {
        let found = run(case);
        assert!(close(found.figure(case, rule).unwrap(), figure), "{case}");
        assert_eq!(found.passed(case, rule), passes, "{case}");
        assert_eq!(found.code, if passes { 0 } else { 1 }, "{case}");
    }
}

#[test]
fn spacing_beside_a_narrow_line_or_over_a_short_run_does_not_count() {
    let expected = [
        ("m1e_narrow", "M1.e Metal1", "no line wider than 0.3 um, nothing to measure"),
        ("m1e_short_run", "M1.e Metal1", "no neighbour within 2.220 um"),
        ("mne_narrow", "Mn.e Metal2", "no line wider than 0.39 um, nothing to measure"),
        ("mne_short_run", "Mn.e Metal2", "no neighbour within 2.240 um"),
        ("m1f_narrow", "M1.f Metal1", "no line wider than 10 um, nothing to measure"),
        ("m1f_short_run", "M1.f Metal1", "no neighbour within 2.600 um"),
        ("tm2br_narrow", "TM2.bR TopMetal2", "no line wider than 5 um, nothing to measure"),
        ("tm2br_short_run", "TM2.bR TopMetal2", "no neighbour within 7.000 um"),
    ];
    for (case, rule, text) in expected {
        let found = run(case);
        assert_eq!(found.code, 0, "{case}");
        assert!(found.line(case, rule).contains(text), "{case}");
        assert_eq!(found.figure(case, rule), None, "{case}");
    }

    // the same neighbours still count under the rule for narrower lines
    for case in ["m1f_narrow", "m1f_short_run"] {
        let found = run(case);
        assert!(close(found.figure(case, "M1.e Metal1").unwrap(), 0.595), "{case}");
    }
}

#[test]
fn smaller_of_two_spaces_in_either_order() {
    for case in ["m1e_two_smaller_first", "m1e_two_smaller_last"] {
        let found = run(case);
        assert_eq!(found.code, 1, "{case}");
        assert!(close(found.figure(case, "M1.e Metal1").unwrap(), 0.2), "{case}");
        assert_eq!(found.place(case, "M1.e Metal1"), (1.1, 5.0), "{case}");
    }
}

#[test]
fn rules_without_shapes_are_named_not_zero() {
    let found = run("m1e_inside");
    assert_eq!(found.line("m1e_inside", "LU.b"), "m1e_inside LU.b: no N+ Activ outside NWell, nothing to measure");
    assert_eq!(found.line("m1e_inside", "TM2.bR TopMetal2"), "m1e_inside TM2.bR TopMetal2: no TopMetal2, nothing to measure");
    assert_eq!(found.line("m1e_inside", "Mn.f Metal4"), "m1e_inside Mn.f Metal4: no Metal4, nothing to measure");
    assert_eq!(found.stdout.lines().count(), 12);
}

#[test]
fn unreadable_inputs_fail() {
    let missing = run("missing");
    assert_eq!(missing.code, 2);
    assert!(missing.stderr.contains("is missing"), "{}", missing.stderr);

    let garbled = run("garbled");
    assert_eq!(garbled.code, 2);
    assert!(garbled.stderr.contains("cannot be read"), "{}", garbled.stderr);

    let unknown = run_on(&cases().join("lu_b_hand.gds"), Some("no_such_cell"));
    assert_eq!(unknown.code, 2);
    assert!(unknown.stderr.contains("no cell named no_such_cell"), "{}", unknown.stderr);

    let two_tops = run("two_tops");
    assert_eq!(two_tops.code, 2);
    assert!(two_tops.stderr.contains("2 top cells"), "{}", two_tops.stderr);
    let named = run_on(&cases().join("two_tops.gds"), Some("two_tops"));
    assert_eq!(named.code, 0);
    assert!(close(named.figure("two_tops", "LU.b").unwrap(), 17.0));

    let inductor = run("tm2br_over_ind");
    assert_eq!(inductor.code, 2);
    assert!(inductor.stderr.contains("TopMetal2 over IND"), "{}", inductor.stderr);

    let empty = run("empty");
    assert_eq!(empty.code, 2);
    assert!(empty.stderr.contains("is empty"), "{}", empty.stderr);

    let bare = Command::new(python()).arg(SCRIPT).output().unwrap();
    assert_eq!(bare.status.code(), Some(2));
    for run in [&missing, &garbled, &unknown, &two_tops, &inductor, &empty] {
        assert!(run.stdout.is_empty(), "{}", run.stdout);
    }
}

#[test]
#[ignore = "known miss: the parallel run is taken edge by edge, so a neighbour that jogs 5 nm nearer halfway is two runs of 0.9 um"]
fn jogged_neighbour_over_two_short_runs() {
    // the neighbour lies 0.215 um away for 0.9 um and 0.21 um away for the next 0.9 um, under 0.22 um
    // over 1.8 um in all
    let found = run("m1e_jogged");
    assert_eq!(found.code, 1);
    assert!(close(found.figure("m1e_jogged", "M1.e Metal1").unwrap(), 0.21));
}

#[test]
fn lu_b_of_the_built_cells_against_tie_reach() {
    let sizes = OtaSizes::default();
    let folder = Path::new(env!("CARGO_TARGET_TMPDIR")).join("rules_script").join("cells");
    fs::create_dir_all(&folder).unwrap();
    let mut views = cells::all(&sizes).unwrap();
    views.push(cells::ota::ota(&sizes).unwrap());
    assert_eq!(views.len(), 11);
    for view in &views {
        let name = view.name();
        let gds = folder.join(format!("{name}.gds"));
        view.gds().save(&gds).unwrap();

        let reach = tie_reach(&view.layout).unwrap();
        let found = run_on(&gds, None);
        assert_eq!(found.code, 0, "{name}");
        match (&reach.substrate, found.figure(name, "LU.b")) {
            (Some(reach), Some(figure)) => {
                println!("{name}: LU.b {figure:.3} um from the script; tie_reach: {reach}");
                assert!((figure * 1000.0 - reach.distance).abs() <= 2.0, "{name}: {figure} um against {reach}");
            }
            (None, None) => {
                assert!(found.line(name, "LU.b").ends_with("no N+ Activ outside NWell, nothing to measure"), "{name}");
            }
            (reach, figure) => panic!("{name}: tie_reach finds {reach:?}, the script {figure:?}"),
        }
    }
}
