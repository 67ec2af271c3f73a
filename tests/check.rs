#[path = "cases/intent/generate.rs"]
mod generate;

use std::fs;
use std::path::Path;
use std::process::Command;
use std::sync::OnceLock;

const WRITTEN: &str = "build/cases/intent";
const COMMITTED: &str = "tests/cases/intent";

/// Cases on which the check disagrees with the case, with the reading of why. They are reported and do not fail the run.
const MISSES: &[(&str, &str)] = &[];

fn root() -> &'static Path {
    Path::new(env!("CARGO_MANIFEST_DIR"))
}

fn written() -> &'static [generate::Case] {
    static CASES: OnceLock<Vec<generate::Case>> = OnceLock::new();
    CASES.get_or_init(|| generate::write(&root().join(WRITTEN)).expect("cases written"))
}

#[derive(Clone, Copy, Debug)]
enum Fault {
    Gds,
    Manifest,
}

/// A line of the report: how it starts, a figure it must hold, and its verdict where it has one.
#[derive(Clone)]
struct Line {
    start: &'static str,
    figure: String,
    verdict: Option<bool>,
    outside: Option<u32>,
}

fn pass(start: &'static str, figure: &str) -> Line {
    Line { start, figure: figure.to_string(), verdict: Some(true), outside: None }
}

fn fail(start: &'static str, figure: &str) -> Line {
    Line { start, figure: figure.to_string(), verdict: Some(false), outside: None }
}

fn info(start: &'static str, figure: &str) -> Line {
    Line { start, figure: figure.to_string(), verdict: None, outside: None }
}

/// Devices of a ring line (`N of M devices inside`) that lie outside its hole.
fn outside(line: &str) -> Option<u32> {
    let head = &line[..line.find(" devices inside")?];
    let words: Vec<&str> = head.rsplitn(4, ' ').collect();
    match words[..] {
        [total, "of", inside, _] => Some(total.parse::<u32>().ok()? - inside.parse::<u32>().ok()?),
        _ => None,
    }
}

enum Expect {
    Pass(Vec<Line>),
    Fail(Vec<&'static str>, Vec<Line>),
    Error(Fault, Vec<&'static str>),
}

impl Expect {
    fn brief(&self) -> String {
        match self {
            Expect::Pass(_) => "pass".into(),
            Expect::Fail(failed, _) => format!("FAIL ({})", failed.join(", ")),
            Expect::Error(fault, _) => format!("error in the {}", if matches!(fault, Fault::Gds) { "GDS" } else { "manifest" }),
        }
    }
}

const NOT_FOUND: &[&str] = &["no such file", "not found", "missing", "does not exist"];

fn expectations() -> Vec<(String, Expect)> {
    let pair_centroid = || pass("centroid pair:", "offset x 0.0 nm, y 0.0 nm");
    let pair_dummies = || pass("dummies pair row", "left 1, right 1 (need 1)");
    let pair_sizes = || pass("dummy sizes pair row", "1 of 1: left 1 of 2 x 1 um, right 1 of 2 x 1 um, fingers 2 x 1 um");
    let pair_placement = || pass("placement pair row", "1 of 1: 10 gates from -2 to 15.4 um, largest asymmetry 0 nm, 0 off the 5 nm grid");
    let fold_sizes = || pass("dummy sizes fold row", "1 of 1: left 1 of 2 x 1 um, right 1 of 2 x 1 um, fingers 2 x 1 um");
    let pair_pattern = || pass("pattern pair:", "AABBBBAA drawn as in the manifest");
    let fold_pattern = || pass("pattern fold:", "AABBAABBBBAABBAA drawn as in the manifest");
    let pair_ring = || pass("ring pair_ring:", "ptap on VSS, 1 hole, 10 of 10 devices inside");
    let fold_ring = || pass("ring fold_ring:", "ntap on VDD, 1 hole, 18 of 18 devices inside");
    let ring_open = |start| fail(start, "0 holes");

    let mut table = vec![
        (
            "nmos_pair".to_string(),
            Expect::Pass(vec![
                info("read:", "10 transistors (10 hv NMOS, 0 hv PMOS)"),
                info("member pair M1:", "4 fingers of"),
                info("member pair M2:", "4 fingers of"),
                pair_centroid(),
                pair_pattern(),
                pair_dummies(),
                pair_sizes(),
                pair_placement(),
                pair_ring(),
            ]),
        ),
        (
            "pmos_fold".to_string(),
            Expect::Pass(vec![
                info("read:", "18 transistors (0 hv NMOS, 18 hv PMOS)"),
                info("member fold M4:", "8 fingers of"),
                info("member fold M5:", "8 fingers of"),
                pass("centroid fold:", "offset x 0.0 nm, y 0.0 nm"),
                fold_pattern(),
                pass("dummies fold row", "left 1, right 1 (need 1)"),
                fold_sizes(),
                pass("placement fold row", "1 of 1: 18 gates from -2 to 28.2 um, largest asymmetry 0 nm, 0 off the 5 nm grid"),
                fold_ring(),
            ]),
        ),
        (
            "nmos_pair_rotated".to_string(),
            Expect::Pass(vec![
                info("read:", "10 transistors (10 hv NMOS, 0 hv PMOS)"),
                pair_centroid(),
                pair_pattern(),
                pass("dummies pair row", "bottom 1, top 1 (need 1)"),
                pass("dummy sizes pair row", "1 of 1: bottom 1 of 2 x 1 um, top 1 of 2 x 1 um, fingers 2 x 1 um"),
                pair_placement(),
                pair_ring(),
            ]),
        ),
    ];

    // member 2 minus member 1, so a first member left of or below the second gives a positive offset.
    // The moved finger is off its mirror by four times the centroid offset, so placement fails even
    // where the centroid passes.
    for (axis, first, ends) in [("x", "left", "left 1, right 1 (need 1)"), ("y", "below", "bottom 1, top 1 (need 1)")] {
        for steps in [1, 2] {
            for (member, sign) in [("a", 1), ("b", -1)] {
                let offset = (sign * steps * 5) as f64;
                let figure =
                    if axis == "x" { format!("offset x {offset:.1} nm, y 0.0 nm") } else { format!("offset x 0.0 nm, y {offset:.1} nm") };
                let placed = format!("1 of 1: 10 gates from -2 to 15.4 um, largest asymmetry {} nm, 0 off the 5 nm grid", 20 * steps);
                let rest = vec![pass("dummies pair row", ends), fail("placement pair row", &placed), pair_ring()];
                let name = format!("centroid_{axis}_{}nm_{member}_{first}", steps * 5);
                let expect = if steps == 1 {
                    Expect::Fail(vec!["placement pair"], [vec![pass("centroid pair:", &figure)], rest].concat())
                } else {
                    Expect::Fail(vec!["centroid pair", "placement pair"], [vec![fail("centroid pair:", &figure)], rest].concat())
                };
                table.push((name, expect));
            }
        }
    }

    let single = |name: &str, failed: &'static str, lines: Vec<Line>| (name.to_string(), Expect::Fail(vec![failed], lines));
    let both = |name: &str, failed: [&'static str; 2], lines: Vec<Line>| (name.to_string(), Expect::Fail(failed.to_vec(), lines));
    let misplaced = |figure: &str| fail("placement pair row", figure);
    // a row one dummy longer at one end, or with one end's dummy out of place, is not its own mirror
    table.extend([
        both(
            "dummies_short_left",
            ["dummies pair", "placement pair"],
            vec![
                fail("dummies pair row", "left 1, right 2 (need 2)"),
                pass("dummy sizes pair row", "1 of 1: left 1 of 2 x 1 um, right 2 of 2 x 1 um, fingers 2 x 1 um"),
                misplaced("1 of 1: 11 gates from -2 to 17 um, largest asymmetry 1000 nm, 0 off the 5 nm grid"),
                pair_centroid(),
                pass("ring pair_ring:", "1 hole, 11 of 11 devices inside"),
            ],
        ),
        both(
            "dummies_short_right",
            ["dummies pair", "placement pair"],
            vec![
                fail("dummies pair row", "left 2, right 1 (need 2)"),
                pass("dummy sizes pair row", "1 of 1: left 2 of 2 x 1 um, right 1 of 2 x 1 um, fingers 2 x 1 um"),
                misplaced("1 of 1: 11 gates from -3.6 to 15.4 um, largest asymmetry 1000 nm, 0 off the 5 nm grid"),
                pair_centroid(),
                pass("ring pair_ring:", "1 hole, 11 of 11 devices inside"),
            ],
        ),
        single(
            "dummy_reach_2000nm",
            "placement pair",
            vec![
                pair_dummies(),
                pair_sizes(),
                misplaced("1 of 1: 10 gates from -2 to 15.8 um, largest asymmetry 400 nm, 0 off the 5 nm grid"),
                pair_centroid(),
                pair_ring(),
            ],
        ),
        both(
            "dummy_reach_2005nm",
            ["dummies pair", "placement pair"],
            vec![
                fail("dummies pair row", "left 1, right 0 (need 1)"),
                misplaced("1 of 1: 9 gates from -2 to 12.8 um, largest asymmetry 1000 nm, 0 off the 5 nm grid"),
            ],
        ),
        single("dummy_gate_on_inp", "dummies pair", vec![fail("dummies pair row", "left 0, right 1 (need 1)")]),
        single("ring_gap_bottom", "ring pair_ring", vec![ring_open("ring pair_ring:"), pair_centroid(), pair_dummies()]),
        single("ring_gap_top", "ring pair_ring", vec![ring_open("ring pair_ring:"), pair_centroid(), pair_dummies()]),
        single("ring_gap_left", "ring pair_ring", vec![ring_open("ring pair_ring:"), pair_centroid(), pair_dummies()]),
        single("ring_gap_right", "ring pair_ring", vec![ring_open("ring pair_ring:"), pair_centroid(), pair_dummies()]),
        // which channels count as the group's own depends on the dummies the walk still finds, so only the shortfall is fixed
        single("ring_device_outside", "ring pair_ring", vec![Line { outside: Some(1), ..fail("ring pair_ring:", "ptap on VSS, 1 hole,") }]),
        single("two_rings_first_open", "ring pair_ring", vec![ring_open("ring pair_ring:"), fold_ring(), pair_centroid(), pair_dummies()]),
        single("two_rings_second_open", "ring fold_ring", vec![pair_ring(), ring_open("ring fold_ring:"), pair_centroid(), pair_dummies()]),
    ]);

    // dummies and members one grid step off the fingers in size or place
    table.extend([
        single(
            "dummy_narrow_left",
            "dummy sizes pair",
            vec![
                fail("dummy sizes pair row", "1 of 1: left 1 of 1.995 x 1 um, right 1 of 2 x 1 um, fingers 2 x 1 um"),
                pair_placement(),
                pair_dummies(),
                pair_centroid(),
                pair_ring(),
            ],
        ),
        single(
            "dummy_narrow_right",
            "dummy sizes pair",
            vec![
                fail("dummy sizes pair row", "1 of 1: left 1 of 2 x 1 um, right 1 of 1.995 x 1 um, fingers 2 x 1 um"),
                pair_placement(),
                pair_dummies(),
                pair_centroid(),
                pair_ring(),
            ],
        ),
        both(
            "dummy_short_l",
            ["dummy sizes pair", "placement pair"],
            vec![
                fail("dummy sizes pair row", "1 of 1: left 1 of 2 x 0.995 um, right 1 of 2 x 1 um, fingers 2 x 1 um"),
                misplaced("1 of 1: 10 gates from -2 to 15.4 um, largest asymmetry 5 nm, 0 off the 5 nm grid"),
                pair_dummies(),
                pair_centroid(),
                pair_ring(),
            ],
        ),
        single(
            "member_moved_5nm",
            "placement pair",
            vec![
                misplaced("1 of 1: 10 gates from -2 to 15.4 um, largest asymmetry 5 nm, 0 off the 5 nm grid"),
                pass("centroid pair:", "offset x -1.2 nm, y 0.0 nm"),
                pair_sizes(),
                pair_dummies(),
                pair_pattern(),
                pair_ring(),
            ],
        ),
        single(
            "dummy_moved_5nm",
            "placement pair",
            vec![
                misplaced("1 of 1: 10 gates from -2 to 15.405 um, largest asymmetry 5 nm, 0 off the 5 nm grid"),
                pair_sizes(),
                pair_dummies(),
                pair_centroid(),
                pair_ring(),
            ],
        ),
    ]);

    // a row in two parts, each short of its dummy at the inner end
    let split = || {
        vec![
            fail("dummies pair row", "1 of 2: left 1, right 0 (need 1)"),
            fail("dummies pair row", "2 of 2: left 0, right 1 (need 1)"),
            pass("pattern pair:", "AABB/BBAA drawn as in the manifest"),
            pair_centroid(),
            pair_ring(),
        ]
    };
    let clean_pair_at = |placed: Line| {
        vec![info("read:", "10 transistors (10 hv NMOS, 0 hv PMOS)"), pair_centroid(), pair_pattern(), pair_dummies(), pair_sizes(), placed, pair_ring()]
    };
    let clean_pair = || clean_pair_at(pair_placement());
    table.extend([
        single("row_split_gap", "dummies pair", split()),
        single("row_split_foreign_gate", "dummies pair", split()),
        single(
            "pattern_clustered",
            "pattern fold",
            vec![
                fail("pattern fold:", "drawn AAAABBBBBBBBAAAA, the manifest has AABBAABBBBAABBAA"),
                pass("centroid fold:", "offset x 0.0 nm, y 0.0 nm"),
                pass("dummies fold row", "left 1, right 1 (need 1)"),
                fold_sizes(),
                fold_ring(),
            ],
        ),
        single(
            "source_wrong",
            "member fold M4",
            vec![
                fail("member fold M4:", "8 fingers of"),
                pass("centroid fold:", "offset x 0.0 nm, y 0.0 nm"),
                fold_pattern(),
                pass("dummies fold row", "left 1, right 1 (need 1)"),
                fold_ring(),
            ],
        ),
        single(
            "gates_mixed_direction",
            "member pair",
            vec![pair_centroid(), pass("ring pair_ring:", "ptap on VSS, 1 hole, 14 of 14 devices inside")],
        ),
        ("ring_inner_c".to_string(), Expect::Pass(clean_pair())),
        ("rppd_beside_pair".to_string(), Expect::Pass(clean_pair())),
        ("nofill_over_pair".to_string(), Expect::Pass(clean_pair())),
        // the instance places the row 7 um to the right
        (
            "labels_in_subcell".to_string(),
            Expect::Pass(clean_pair_at(pass("placement pair row", "1 of 1: 10 gates from 5 to 22.4 um, largest asymmetry 0 nm, 0 off the 5 nm grid"))),
        ),
    ]);

    // ratioed members, and members told apart by their sources
    let ratio = |centroid: Line, asymmetry: i64| {
        let placed = format!("1 of 1: 16 gates from -2 to 25 um, largest asymmetry {asymmetry} nm, 0 off the 5 nm grid");
        vec![
            info("member ratio M1:", "8 fingers of 2 x 1 um"),
            info("member ratio M2:", "2 fingers of 2 x 1 um"),
            info("member ratio M3:", "4 fingers of 2 x 1 um"),
            centroid,
            pass("pattern ratio:", "AACCAABBAACCAA drawn as in the manifest"),
            pass("dummies ratio row", "left 1, right 1 (need 1)"),
            pass("dummy sizes ratio row", "1 of 1: left 1 of 2 x 1 um, right 1 of 2 x 1 um, fingers 2 x 1 um"),
            if asymmetry == 0 { pass("placement ratio row", &placed) } else { fail("placement ratio row", &placed) },
            pass("ring ratio_ring:", "ptap on VSS, 1 hole, 16 of 16 devices inside"),
        ]
    };
    // the moved unit is off its mirror by the whole shift, though the centroid moves by a quarter of it
    table.extend([
        ("ratio_symmetric".to_string(), Expect::Pass(ratio(pass("centroid ratio:", "offset x 0.0 nm, y 0.0 nm"), 0))),
        single("ratio_unit_moved_20nm", "placement ratio", ratio(pass("centroid ratio:", "offset x -5.0 nm, y 0.0 nm"), 20)),
        both("ratio_unit_moved_40nm", ["centroid ratio", "placement ratio"], ratio(fail("centroid ratio:", "offset x -10.0 nm, y 0.0 nm"), 40)),
        (
            "sources_per_member".to_string(),
            Expect::Pass(vec![
                info("member split M6:", "4 fingers of 2 x 1 um"),
                info("member split M7:", "4 fingers of 2 x 1 um"),
                pass("centroid split:", "offset x 0.0 nm, y 0.0 nm"),
                pass("pattern split:", "AABBBBAA drawn as in the manifest"),
                pass("dummies split row", "left 1, right 1 (need 1)"),
                pass("dummy sizes split row", "1 of 1: left 1 of 2 x 1 um, right 1 of 2 x 1 um, fingers 2 x 1 um"),
                pass("placement split row", "1 of 1: 10 gates from -2 to 17.4 um, largest asymmetry 0 nm, 0 off the 5 nm grid"),
                pass("ring split_ring:", "ptap on VSS, 1 hole, 10 of 10 devices inside"),
            ]),
        ),
        (
            "sources_member_wrong".to_string(),
            Expect::Fail(
                vec!["member split M6", "member split M7"],
                vec![
                    fail("member split M6:", "3 fingers, the manifest says 4"),
                    fail("member split M7:", "has diffusion on S7 and D6, not D7 and S7"),
                ],
            ),
        ),
    ]);

    // rppd arrays: three units of 1 x 4 um, R1_2 at (4, 0) um between one dummy each side
    let sizes = || pass("sizes r1:", "3 units of 1 x 4 um, the manifest has 1 x 4 um");
    let series = || pass("wiring r1:", "3 units between PB1 and PB2 in series, the manifest has 3 in series");
    let row = || pass("row r1:", "3 units in one row, no other body between them");
    let dummies = || pass("dummies r1:", "left 1, right 1 (need 1)");
    let dummy_sizes = || pass("dummy sizes r1:", "left 1 of 1 x 4 um, right 1 of 1 x 4 um, units 1 x 4 um");
    let ring = |inside: &str| pass("ring r1_ring:", inside);
    let clean =
        || vec![info("read:", "5 rppd bodies"), sizes(), series(), row(), dummies(), dummy_sizes(), ring("ptap on VSS, 1 hole, 5 of 5 devices inside")];
    table.extend([
        ("rppd_series".to_string(), Expect::Pass(clean())),
        (
            "rppd_series_end_on_rail".to_string(),
            Expect::Pass(vec![
                sizes(),
                pass("wiring r1:", "3 units between PB1 and VSS in series, the manifest has 3 in series"),
                row(),
                dummies(),
                dummy_sizes(),
                ring("ptap on VSS, 1 hole, 5 of 5 devices inside"),
            ]),
        ),
        (
            "rppd_series_rotated".to_string(),
            Expect::Pass(vec![
                sizes(),
                series(),
                row(),
                pass("dummies r1:", "bottom 1, top 1 (need 1)"),
                pass("dummy sizes r1:", "bottom 1 of 1 x 4 um, top 1 of 1 x 4 um, units 1 x 4 um"),
                ring("5 of 5 devices inside"),
            ]),
        ),
        single("rppd_unit_5nm_long", "sizes r1", vec![fail("sizes r1:", "(R1_2 at (4, 0) um is 1 x 4.005 um)"), series(), row(), dummies()]),
        single("rppd_unit_5nm_short", "sizes r1", vec![fail("sizes r1:", "(R1_2 at (4, 0) um is 1 x 3.995 um)"), series(), row(), dummies()]),
        single("rppd_unit_5nm_wide", "sizes r1", vec![fail("sizes r1:", "(R1_2 at (4, 0) um is 1.005 x 4 um)"), series(), row(), dummies()]),
        single(
            "rppd_dummy_short",
            "dummy sizes r1",
            vec![fail("dummy sizes r1:", "left 1 of 1 x 3.995 um, right 1 of 1 x 4 um, units 1 x 4 um"), sizes(), series(), row(), dummies(), ring("5 of 5")],
        ),
        single("rppd_no_left_dummy", "dummies r1", vec![fail("dummies r1:", "left 0, right 1 (need 1)"), sizes(), series(), ring("4 of 4 devices inside")]),
        single("rppd_no_right_dummy", "dummies r1", vec![fail("dummies r1:", "left 1, right 0 (need 1)"), sizes(), series(), ring("4 of 4 devices inside")]),
        ("rppd_dummy_reach_2000nm".to_string(), Expect::Pass(clean())),
        single("rppd_dummy_reach_2005nm", "dummies r1", vec![fail("dummies r1:", "left 1, right 0 (need 1)"), ring("4 of 4 devices inside")]),
        (
            "rppd_parallel".to_string(),
            Expect::Pass(vec![
                sizes(),
                pass("wiring r1:", "3 units between PB1 and PB2 in parallel, the manifest has 3 in parallel"),
                row(),
                dummies(),
                dummy_sizes(),
                ring("5 of 5"),
            ]),
        ),
        single("rppd_parallel_as_series", "wiring r1", vec![fail("wiring r1:", "3 units between PB1 and PB2 in parallel, the manifest has 3 in series"), sizes(), dummies()]),
        single("rppd_series_as_parallel", "wiring r1", vec![fail("wiring r1:", "3 units between PB1 and PB2 in series, the manifest has 3 in parallel"), sizes(), dummies()]),
        single("rppd_four_units_of_three", "wiring r1", vec![fail("wiring r1:", "4 units between PB1 and PB2 in series, the manifest has 3 in series"), dummies(), ring("6 of 6")]),
        single("rppd_foreign_between", "row r1", vec![fail("row r1:", "a body at (4, 0.5) um stands between them"), sizes(), series(), dummies()]),
        single("rppd_ring_open", "ring r1_ring", vec![fail("ring r1_ring:", "0 holes"), sizes(), series(), row(), dummies()]),
        (
            "pair_and_rppd".to_string(),
            Expect::Pass([clean_pair(), vec![sizes(), series(), row(), dummies(), dummy_sizes(), ring("5 of 5 devices inside")]].concat()),
        ),
    ]);

    let error = |name: &str, fault, words: &[&'static str]| (name.to_string(), Expect::Error(fault, words.to_vec()));
    table.extend([
        error("missing_gds", Fault::Gds, NOT_FOUND),
        error("truncated_gds", Fault::Gds, &["truncat", "end of", "eof", "unexpected", "incomplete"]),
        error("missing_manifest", Fault::Manifest, NOT_FOUND),
        error("garbled_manifest", Fault::Manifest, &["parse", "expected", "invalid", "unexpected"]),
        error("manifest_without_rail", Fault::Manifest, &["rail"]),
        error("unknown_gate_net", Fault::Manifest, &["INX"]),
        error("unknown_kit", Fault::Manifest, &["nokit"]),
        error("manifest_no_dummies", Fault::Manifest, &["end_dummies"]),
        error("manifest_no_ring", Fault::Manifest, &["ring"]),
        error("manifest_bad_sequence", Fault::Manifest, &["sequence"]),
        error("dummy_floating_rail", Fault::Gds, &["VSS"]),
        error("instance_45_degrees", Fault::Gds, &["45", "angle", "rotat"]),
        error("instance_magnified", Fault::Gds, &["mag"]),
        error("polygon_not_rectangle", Fault::Gds, &["rectangle", "polygon"]),
        error("unknown_layer", Fault::Gds, &["99"]),
        error("rppd_unit_without_psd", Fault::Gds, &["(4, 0) um that is not inside pSD"]),
        error("rppd_unit_over_activ", Fault::Gds, &["(4, 0) um over Activ"]),
        error("rppd_unit_under_nsd", Fault::Gds, &["(4, 0) um under nSD"]),
        error("rppd_head_without_cont", Fault::Gds, &["(4, 0) um with no Cont on the head above"]),
        error("rppd_salblock_split", Fault::Gds, &["(4, 0) um whose SalBlock over the GatPoly is not one rectangle"]),
        error("rppd_polyres_short", Fault::Gds, &["(4, 0) um that PolyRes does not cover"]),
        error("manifest_array_one_end", Fault::Manifest, &["`ends`"]),
        error("manifest_array_no_units", Fault::Manifest, &["`units`"]),
        error("manifest_ring_unknown", Fault::Manifest, &["`encloses` names r9"]),
        error("unknown_array_end", Fault::Manifest, &["PBX"]),
        error("manifest_source_and_sources", Fault::Manifest, &["`sources`"]),
        error("manifest_units_length", Fault::Manifest, &["`units`"]),
    ]);
    table
}

struct Run {
    code: Option<i32>,
    stdout: String,
    stderr: String,
}

impl Run {
    fn brief(&self) -> String {
        let said = match self.stdout.lines().last() {
            Some(last) => last.to_string(),
            None => self.stderr.lines().next().unwrap_or("nothing").to_string(),
        };
        format!("exit {:?}, {said}", self.code)
    }
}

fn paths(case: &str) -> (String, String) {
    (format!("{WRITTEN}/{case}.gds"), format!("{WRITTEN}/{case}.toml"))
}

fn run(case: &str) -> Run {
    let (gds, manifest) = paths(case);
    let out = Command::new(env!("CARGO_BIN_EXE_spar")).current_dir(root()).args(["check", &gds, &manifest]).output().expect("spar starts");
    Run {
        code: out.status.code(),
        stdout: String::from_utf8_lossy(&out.stdout).into_owned(),
        stderr: String::from_utf8_lossy(&out.stderr).into_owned(),
    }
}

fn decision(line: &str) -> bool {
    ["centroid ", "pattern ", "dummies ", "dummy sizes ", "placement ", "ring ", "sizes ", "wiring ", "row "].iter().any(|word| line.starts_with(word))
}

/// Everything in `run` that departs from `expect`.
fn judge(case: &str, expect: &Expect, run: &Run) -> Vec<String> {
    let mut problems = Vec::new();
    let lines: Vec<&str> = run.stdout.lines().collect();

    if let Expect::Error(fault, words) = expect {
        let (gds, manifest) = paths(case);
        let file = if matches!(fault, Fault::Gds) { gds } else { manifest };
        if run.code != Some(1) {
            problems.push(format!("exit {:?}, not 1", run.code));
        }
        if lines.iter().any(|l| l.contains("pass")) {
            problems.push("stdout holds a line with pass".into());
        }
        if !run.stderr.contains(&format!("spar: check: {file}: ")) {
            problems.push(format!("stderr does not name {file}: {}", run.stderr.trim_end()));
        }
        let reason = run.stderr.to_lowercase();
        if !words.iter().any(|w| reason.contains(&w.to_lowercase())) {
            problems.push(format!("stderr gives none of {words:?} as the reason"));
        }
        return problems;
    }

    let (code, wanted) = match expect {
        Expect::Pass(lines) => (0, lines),
        Expect::Fail(_, lines) => (1, lines),
        Expect::Error(..) => unreachable!(),
    };
    if run.code != Some(code) {
        problems.push(format!("exit {:?}, not {code}; stderr: {}", run.code, run.stderr.trim_end()));
    }
    if lines.first().map_or(true, |l| !l.starts_with(&format!("check {case}: "))) {
        problems.push("the first line does not name the cell".into());
    }
    for want in wanted {
        let verdict = match want.verdict {
            Some(true) => ": pass",
            Some(false) => ": FAIL",
            None => "",
        };
        // a member line gives its reasons after the verdict
        let judged = |l: &str| l.ends_with(verdict) || (want.verdict == Some(false) && l.contains(": FAIL (") && l.ends_with(')'));
        let found = lines.iter().any(|l| {
            l.starts_with(want.start)
                && l.contains(&want.figure)
                && judged(l)
                && want.outside.map_or(true, |count| outside(l) == Some(count))
        });
        if !found {
            let seen: Vec<&str> = lines.iter().copied().filter(|l| l.starts_with(want.start)).collect();
            let beyond = want.outside.map(|c| format!(" with {c} device outside")).unwrap_or_default();
            problems.push(format!("no line `{} .. {} .. {verdict}`{beyond}; seen {seen:?}", want.start, want.figure));
        }
    }

    let last = lines.last().copied().unwrap_or("");
    match expect {
        Expect::Pass(_) => {
            if last != format!("check {case}: pass") {
                problems.push(format!("last line `{last}`"));
            }
            for line in lines.iter().filter(|l| decision(l) && !l.ends_with(": pass")) {
                problems.push(format!("decision does not pass: {line}"));
            }
        }
        Expect::Fail(failed, wanted) => {
            let listed: Vec<&str> = last
                .strip_prefix(&format!("check {case}: FAIL ("))
                .and_then(|rest| rest.strip_suffix(')'))
                .map(|list| list.split(", ").collect())
                .unwrap_or_default();
            if listed.is_empty() {
                problems.push(format!("last line `{last}` lists no failed decision"));
            }
            for name in failed {
                if !listed.iter().any(|l| l.starts_with(name)) {
                    problems.push(format!("`{name}` missing from the failed list {listed:?}"));
                }
            }
            for want in wanted.iter().filter(|w| w.verdict == Some(true) && decision(w.start)) {
                let words = if want.start.starts_with("dummy sizes ") { 3 } else { 2 };
                let name: Vec<&str> = want.start.trim_end_matches(':').split_whitespace().take(words).collect();
                let name = name.join(" ");
                if listed.iter().any(|l| l.starts_with(&name)) {
                    problems.push(format!("`{name}` is listed as failed"));
                }
            }
        }
        Expect::Error(..) => unreachable!(),
    }
    problems
}

#[test]
fn manifests_match_the_generator() {
    let committed = root().join(COMMITTED);
    let rewrite = std::env::var_os("SPAR_WRITE_CASES").is_some_and(|v| v == "1");
    let mut problems = Vec::new();
    let mut expected = Vec::new();
    if rewrite {
        fs::create_dir_all(&committed).unwrap();
    }

    for case in written() {
        let Some(text) = &case.manifest else { continue };
        let file = committed.join(format!("{}.toml", case.name));
        expected.push(file.clone());
        if rewrite {
            fs::write(&file, text).unwrap();
        } else if fs::read_to_string(&file).ok().as_ref() != Some(text) {
            problems.push(format!("{} differs from its generator", file.display()));
        }
    }

    // a manifest no case writes is stale
    for entry in fs::read_dir(&committed).unwrap() {
        let file = entry.unwrap().path();
        if file.extension().is_some_and(|e| e == "toml") && !expected.contains(&file) {
            if rewrite {
                fs::remove_file(&file).unwrap();
            } else {
                problems.push(format!("{} is written by no case", file.display()));
            }
        }
    }
    assert!(problems.is_empty(), "rerun with SPAR_WRITE_CASES=1 to rewrite:\n{}", problems.join("\n"));
}

#[test]
fn intent_cases() {
    let table = expectations();
    let mut report = Vec::new();
    let mut misses = Vec::new();
    let mut unexpected = Vec::new();

    for case in written() {
        let Some((_, expect)) = table.iter().find(|(name, _)| *name == case.name) else {
            unexpected.push(format!("{}: no expectation", case.name));
            continue;
        };
        let run = run(&case.name);
        let problems = judge(&case.name, expect, &run);
        report.push(format!("{:<24} expected {:<28} got {}", case.name, expect.brief(), run.brief()));
        if problems.is_empty() {
            continue;
        }
        let listed = MISSES.iter().find(|(name, _)| *name == case.name);
        let text = format!("{}:\n    {}", case.name, problems.join("\n    "));
        match listed {
            Some((_, why)) => misses.push(format!("{text}\n    listed miss: {why}")),
            None => unexpected.push(text),
        }
    }
    for (name, _) in &table {
        if !written().iter().any(|c| &c.name == name) {
            unexpected.push(format!("{name}: expected but never generated"));
        }
    }
    for (name, _) in MISSES {
        if !misses.iter().any(|m| m.starts_with(&format!("{name}:"))) {
            eprintln!("listed miss {name} now agrees with its case");
        }
    }

    eprintln!("{}", report.join("\n"));
    if !misses.is_empty() {
        eprintln!("\nlisted misses:\n{}", misses.join("\n"));
    }
    assert!(unexpected.is_empty(), "cases in disagreement with spar check:\n{}", unexpected.join("\n"));
}
