//! Second methods for the drawn bias cells: R1 and R2 from a DC run against the kit's sheet and
//! head resistance, and the ratios of ota_tail from an operating point against its unit counts.

use std::path::{Path, PathBuf};

use spar_weave::cells::{self, OtaSizes};
use spar_weave::sim::ngspice;
use spar_weave::design::ota::rppd_ohms;

fn scratch(name: &str) -> PathBuf {
    let dir = Path::new(env!("CARGO_TARGET_TMPDIR")).join("second_cells").join(name);
    let _ = std::fs::remove_dir_all(&dir);
    dir
}

/// Run a deck of tests/cases/second with its includes of the committed views made absolute.
fn run(deck: &str) -> std::collections::BTreeMap<String, f64> {
    let template = std::fs::read_to_string(format!("tests/cases/second/{deck}.sp")).unwrap();
    let views = std::fs::canonicalize("views/spice").unwrap();
    assert!(template.contains(".include views/spice/"), "{deck} includes no committed view");
    let text = template.replace(".include views/spice/", &format!(".include {}/", views.display()));
    let out = ngspice::run(&scratch(deck), &text).unwrap();
    ngspice::figures(&out).unwrap()
}

/// Within `tolerance` of the expected figure, as a fraction.
fn near(found: f64, expected: f64, tolerance: f64) -> bool {
    (found / expected - 1.0).abs() <= tolerance
}

#[test]
fn agreement_limits_at_their_edges() {
    assert!(near(1.0499, 1.0, 0.05) && near(0.951, 1.0, 0.05));
    assert!(!near(1.051, 1.0, 0.05) && !near(0.949, 1.0, 0.05));
    assert!(!near(2.0, 1.0, 0.05) && !near(0.5, 1.0, 0.05));
    assert!(!near(f64::NAN, 1.0, 0.05));
}

#[test]
fn resistors_against_sheet_and_heads() {
    let sizes = OtaSizes::default();
    let unit = rppd_ohms(sizes.resistor_w, sizes.resistor_l);
    let figures = run("resistors");
    for (name, units) in [("r1_ohm", sizes.resistor_units[0]), ("r2_ohm", sizes.resistor_units[1])] {
        let found = figures[name];
        let sheet = unit * units as f64;
        println!("{name}: {found:.1} ohm in ngspice, {sheet:.1} ohm from sheet and heads ({units} units of {unit:.2} ohm)");
        assert!(near(found, sheet, 0.05), "{name}: {found} ohm against {sheet} ohm from sheet and heads");

        // the same units in parallel, or one unit fewer or more, would be told apart
        assert!(!near(found, unit / units as f64, 0.05) && !near(found, unit * (units as f64 + 1.0), 0.05));
    }
}

#[test]
fn tail_ratios_against_unit_counts() {
    let sizes = OtaSizes::default();
    let view = cells::ota_tail(&sizes).unwrap();
    let units = view.manifest.groups[0].units.clone();
    assert_eq!(view.manifest.groups[0].devices, ["MB1", "M3", "MB2"]);
    let figures = run("tail_ratio");
    let reference = 10.0;
    for (name, member) in [("i3_ua", 1), ("isink_ua", 2)] {
        let expected = units[member] as f64 / units[0] as f64;
        let found = figures[name] / reference;
        println!("{name}: {:.3} uA, ratio {found:.4} against {expected} from {} to {} units", figures[name], units[member], units[0]);
        assert!(near(found, expected, 0.03), "{name}: ratio {found} against {expected}");
    }
}

#[test]
fn read_path_against_units_and_sheet() {
    let fuse = OtaSizes::default().fuse;
    let figures = run("read_path");
    let (current, reference) = (figures["read_ua"] * 1e-6, figures["ref_ohm"]);
    println!(
        "fuse_read: {:.3} uA against {:.1} uA from the unit counts, RREF {reference:.1} ohm against {:.1} ohm from sheet and heads",
        current * 1e6,
        fuse.read_current() * 1e6,
        fuse.reference_typical()
    );
    assert!(near(current, fuse.read_current(), 0.03), "read current {current} A");
    assert!(near(reference, fuse.reference_typical(), 0.05), "RREF {reference} ohm");

    // a source unit fewer, or a reference unit fewer, would be told apart
    assert!(!near(current, fuse.read_current() * 0.9, 0.03));
    assert!(!near(reference, fuse.reference_typical() * 0.75, 0.05));
}
