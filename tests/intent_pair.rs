//! spar check on the drawn input pair against centroids worked out from the row's pitch.

use std::path::{Path, PathBuf};
use std::process::Command;
use std::sync::OnceLock;

use spar_weave::cells::{self, OtaSizes};
use spar_weave::views::intent::Manifest;

// layout rules (SG13G2 Layout Rules) and the ring of the matched groups, in nm
const CONT_SIZE: i64 = 160; // Cnt.a
const CONT_TO_GATE: i64 = 110; // Cnt.f
const ACTIV_OVER_CONT: i64 = 70; // Cnt.c
const ACTIV_SPACE: i64 = 210; // Act.b
const TGO_OVER_ACTIV: i64 = 270; // TGO.a
const RING_WIDTH: i64 = 600;
const RING_CLEARANCE: i64 = 1000;
const GATE_CONTACT_REACH: i64 = 300 + CONT_SIZE + 70; // contact offset, Cnt.a, Cnt.d

fn committed(cell: &str) -> Manifest {
    let root = Path::new(env!("CARGO_MANIFEST_DIR"));
    Manifest::load(&root.join(format!("views/intent/{cell}.toml"))).expect("committed manifest")
}

/// Draw ota_pair and ota_fold at the committed sizes into a folder of this test's own, once for
/// every test of the file, because the tests run at the same time and would remove each other's views.
fn drawn() -> PathBuf {
    static DRAWN: OnceLock<PathBuf> = OnceLock::new();
    DRAWN.get_or_init(draw).clone()
}

fn draw() -> PathBuf {
    let pair = &committed("ota_pair").groups[0];
    let fold = &committed("ota_fold").groups[0];
    let sizes = OtaSizes {
        pair_w: pair.w_finger_nm * pair.fingers as i64,
        pair_l: pair.l_nm,
        fold_w: fold.w_finger_nm * fold.fingers as i64,
        fold_l: fold.l_nm,
        dummies: pair.end_dummies,
        ..OtaSizes::default()
    };
    let out = Path::new(env!("CARGO_TARGET_TMPDIR")).join("intent_pair");
    let _ = std::fs::remove_dir_all(&out);
    cells::build(&["ota_pair".to_string(), "ota_fold".to_string()], &sizes, &out).expect("cells build");
    out
}

fn spar_check(out: &Path, cell: &str) -> (bool, String) {
    let run = Command::new(env!("CARGO_BIN_EXE_spar"))
        .arg("check")
        .arg(out.join(format!("gds/{cell}.gds")))
        .arg(out.join(format!("intent/{cell}.toml")))
        .output()
        .expect("spar runs");
    (run.status.success(), String::from_utf8_lossy(&run.stdout).into_owned())
}

/// (centroid x, centroid y, first finger's left edge, last finger's right edge) in nm, from a member line.
fn member(text: &str, group: &str, device: &str) -> (f64, f64, f64, f64) {
    let head = format!("member {group} {device}: ");
    let line = text.lines().find(|l| l.starts_with(&head)).unwrap_or_else(|| panic!("no line for {device}:\n{text}"));
    let numbers = |after: &str, until: &str| -> Vec<f64> {
        let start = line.find(after).expect("field present") + after.len();
        let rest = &line[start..];
        let end = rest.find(until).expect("field ends");
        rest[..end].split(|c| c == ',' || c == ' ').filter(|s| !s.is_empty() && *s != "to").map(|s| s.parse::<f64>().expect("a number") * 1000.0).collect()
    };
    let centre = numbers("centroid (", ")");
    let span = numbers("fingers from ", " um");
    (centre[0], centre[1], span[0], span[1])
}

#[test]
fn pair_centroids_follow_the_finger_pitch() {
    let out = drawn();
    let (passed, text) = spar_check(&out, "ota_pair");
    assert!(passed, "{text}");

    let g = &committed("ota_pair").groups[0];
    let (w, l, fingers, dummies) = (g.w_finger_nm, g.l_nm, g.fingers as i64, g.end_dummies as i64);
    let end = CONT_TO_GATE + CONT_SIZE + ACTIV_OVER_CONT;
    let shared = 2 * CONT_TO_GATE + CONT_SIZE;
    let pitch = l + shared;
    let island = 2 * end + dummies * l + (dummies - 1) * shared;
    let row_x = TGO_OVER_ACTIV + RING_WIDTH + RING_CLEARANCE + island + ACTIV_SPACE;
    let row_y = TGO_OVER_ACTIV + RING_WIDTH + RING_CLEARANCE + GATE_CONTACT_REACH;
    let gate = |k: i64| row_x + end + k * pitch;

    // A B B A: M1 holds the outer halves, M2 the inner ones
    let half = fingers / 2;
    let m1: Vec<i64> = (0..half).chain(3 * half..4 * half).collect();
    let m2: Vec<i64> = (half..3 * half).collect();
    for (device, ks) in [("M1", &m1), ("M2", &m2)] {
        let x = ks.iter().map(|&k| (gate(k) + l / 2) as f64).sum::<f64>() / ks.len() as f64;
        let y = (row_y + w / 2) as f64 + if w % 2 == 1 { 0.5 } else { 0.0 };
        let (cx, cy, from, to) = member(&text, "pair", device);
        assert!((cx - x).abs() <= 5.0, "{device} centroid x {cx} nm, expected {x}");
        assert!((cy - y).abs() <= 5.0, "{device} centroid y {cy} nm, expected {y}");
        let first = gate(*ks.first().unwrap()) as f64;
        let last = (gate(*ks.last().unwrap()) + l) as f64;
        assert!((from - first).abs() <= 5.0 && (to - last).abs() <= 5.0, "{device} spans {from} to {to} nm, expected {first} to {last}");
    }
}

#[test]
fn both_cells_pass_and_print_every_decision() {
    let out = drawn();
    for (cell, group, ring) in [("ota_pair", "pair", "pair_ring"), ("ota_fold", "fold", "fold_ring")] {
        let (passed, text) = spar_check(&out, cell);
        assert!(passed, "{text}");
        for head in [format!("centroid {group}: "), format!("dummies {group} row 1 of 1: "), format!("ring {ring}: ")] {
            let line = text.lines().find(|l| l.starts_with(&head)).unwrap_or_else(|| panic!("{cell}: no {head}\n{text}"));
            assert!(line.ends_with(": pass"), "{line}");
        }
        assert_eq!(text.lines().last(), Some(format!("check {cell}: pass").as_str()));
    }
}

#[test]
fn committed_manifests_read_back_unchanged() {
    let root = Path::new(env!("CARGO_MANIFEST_DIR"));
    for cell in ["ota_pair", "ota_fold"] {
        let file = root.join(format!("views/intent/{cell}.toml"));
        let manifest = Manifest::load(&file).expect("reads");
        assert_eq!(manifest.to_toml().unwrap(), std::fs::read_to_string(&file).unwrap());
    }
}
