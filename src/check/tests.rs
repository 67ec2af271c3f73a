use super::arrays::{array_dummies, array_dummy_sizes, body_band, joined_as, unit_row, unit_sizes, Joined};
use super::devices::{Body, TapPiece};
use super::dummies::dummy_sizes;
use super::placement::asymmetry;
use super::rings::holes_and_inside;
use super::*;
use crate::views::intent::{Array, Group, Ring, Wiring};

fn channel(x: i64, y: i64, gate: &str, sides: [&str; 2]) -> Channel {
    Channel {
        rect: Rect::new(x, y, x + 1000, y + 2000),
        along_x: true,
        flavour: Flavour::Nmos,
        gate: gate.into(),
        sides: [sides[0].into(), sides[1].into()],
    }
}

fn group(members: usize) -> Group {
    let names: Vec<String> = (0..members).map(|i| format!("M{i}")).collect();
    Group {
        name: "trio".into(),
        kind: "interdigitated".into(),
        pattern: "ABC".into(),
        model: "sg13_hv_nmos".into(),
        devices: names.clone(),
        gates: names.iter().map(|n| format!("G{n}")).collect(),
        drains: names.iter().map(|n| format!("D{n}")).collect(),
        source: "S".into(),
        sources: Vec::new(),
        member_net: MemberNet::Gate,
        sequence: "ABC"[..members].into(),
        w_finger_nm: 2000,
        l_nm: 1000,
        fingers: 1,
        units: Vec::new(),
        rail: "VSS".into(),
        end_dummies: 1,
    }
}

#[test]
fn centroid_reports_the_worst_member_in_either_order() {
    for xs in [[0, 5, 10], [0, 10, 5]] {
        let channels: Vec<Channel> = xs.iter().map(|&x| channel(x, 0, "G", ["S", "D"])).collect();
        let mut report = Report::default();
        centroid(&mut report, &group(3), &[vec![0], vec![1], vec![2]], &channels);
        assert_eq!(report.lines[0], "centroid trio: offset x 10.0 nm, y 0.0 nm (limit 5 nm): FAIL", "{xs:?}");
    }
    let channels: Vec<Channel> = [0, 5, -5].iter().map(|&y| channel(0, y, "G", ["S", "D"])).collect();
    let mut report = Report::default();
    centroid(&mut report, &group(3), &[vec![0], vec![1], vec![2]], &channels);
    assert_eq!(report.lines[0], "centroid trio: offset x 0.0 nm, y 5.0 nm (limit 5 nm): pass");
}

#[test]
fn dummy_walk_stops_at_the_first_gate_off_the_rail() {
    // D D X M M, where X has its gate on the rail and one side on a signal
    let channels = vec![
        channel(0, 0, "VSS", ["VSS", "VSS"]),
        channel(1500, 0, "VSS", ["VSS", "VSS"]),
        channel(3000, 0, "VSS", ["VSS", "OUT"]),
        channel(4500, 0, "GM0", ["S", "DM0"]),
        channel(6000, 0, "GM1", ["S", "DM1"]),
        channel(7500, 0, "VSS", ["VSS", "VSS"]),
    ];
    let mut report = Report::default();
    let counted = dummies(&mut report, &group(2), &parts(&[vec![3], vec![4]], &channels), &channels);
    assert_eq!(report.lines[0], "dummies trio row 1 of 1: left 0, right 1 (need 1): FAIL");
    assert_eq!(counted, [[vec![], vec![5]]]);
}

#[test]
fn a_row_parts_at_a_gap_or_a_foreign_gate() {
    let rail = || channel(0, 0, "VSS", ["VSS", "VSS"]);
    let at = |x: i64, c: Channel| Channel { rect: Rect::new(x, 0, x + 1000, 2000), ..c };
    let a = || channel(0, 0, "GM0", ["S", "DM0"]);
    let b = || channel(0, 0, "GM1", ["S", "DM1"]);
    // D A B . . . B A D: 3 um between the halves
    let split = vec![at(0, rail()), at(1500, a()), at(3000, b()), at(7000, b()), at(8500, a()), at(10000, rail())];
    let found = [vec![1, 4], vec![2, 3]];
    let mut report = Report::default();
    dummies(&mut report, &group(2), &parts(&found, &split), &split);
    assert_eq!(report.lines, [
        "dummies trio row 1 of 2: left 1, right 0 (need 1): FAIL",
        "dummy sizes trio row 1 of 2: left 1 of 2 x 1 um, right none, fingers 2 x 1 um: pass",
        "dummies trio row 2 of 2: left 0, right 1 (need 1): FAIL",
        "dummy sizes trio row 2 of 2: left none, right 1 of 2 x 1 um, fingers 2 x 1 um: pass"
    ]);
    pattern(&mut report, &Group { sequence: "AB/BA".into(), ..group(2) }, &found, &parts(&found, &split));
    assert_eq!(report.lines[4], "pattern trio: AB/BA drawn as in the manifest: pass");

    // the same halves 2 um apart with a gate of another net between them
    let foreign = vec![at(0, rail()), at(1500, a()), at(3000, b()), at(4500, channel(0, 0, "BIAS", ["S", "X"])), at(6000, b()), at(7500, a()), at(9000, rail())];
    let mut report = Report::default();
    dummies(&mut report, &group(2), &parts(&[vec![1, 5], vec![2, 4]], &foreign), &foreign);
    let counts: Vec<&String> = report.lines.iter().filter(|l| l.starts_with("dummies ")).collect();
    assert_eq!(counts.len(), 2);
    assert!(counts.iter().all(|l| l.ends_with("FAIL")), "{:?}", report.lines);

    // a narrower dummy inside the band and within reach counts
    let narrow = Channel { rect: Rect::new(4500, 500, 5500, 1500), ..rail() };
    let row = vec![at(0, rail()), at(1500, a()), at(3000, b()), narrow];
    let mut report = Report::default();
    dummies(&mut report, &group(2), &parts(&[vec![1], vec![2]], &row), &row);
    assert_eq!(report.lines[0], "dummies trio row 1 of 1: left 1, right 1 (need 1): pass");
    assert_eq!(report.lines[1], "dummy sizes trio row 1 of 1: left 1 of 2 x 1 um, right 1 of 1 x 1 um, fingers 2 x 1 um: FAIL");
    pattern(&mut report, &Group { sequence: "BA".into(), ..group(2) }, &[vec![1], vec![2]], &parts(&[vec![1], vec![2]], &row));
    assert_eq!(report.lines[2], "pattern trio: drawn AB, the manifest has BA: FAIL");
}

#[test]
fn a_dummy_one_nm_narrower_than_the_fingers_fails() {
    let dummy = |x: i64, w: i64| Channel { rect: Rect::new(x, 0, x + 1000, w), ..channel(0, 0, "VSS", ["VSS", "VSS"]) };
    let channels = vec![
        dummy(0, 2000),
        dummy(1500, 1999),
        channel(3000, 0, "GM0", ["S", "DM0"]),
        channel(4500, 0, "GM1", ["S", "DM1"]),
        dummy(6000, 1999),
    ];
    let mut report = Report::default();
    let counted = dummies(&mut report, &Group { end_dummies: 2, ..group(2) }, &parts(&[vec![2], vec![3]], &channels), &channels);
    assert_eq!(counted, [[vec![1, 0], vec![4]]]);
    assert_eq!(
        report.lines[1],
        "dummy sizes trio row 1 of 1: left 1 of 1.999 x 1 um and 1 of 2 x 1 um, right 1 of 1.999 x 1 um, fingers 2 x 1 um: FAIL"
    );
    assert_eq!(report.misses, ["dummies trio", "dummy sizes trio"]);

    // rows that run up, and a part with no dummy at one end
    let mut report = Report::default();
    dummy_sizes(&mut report, &group(2), (1, 3), true, &[vec![0], vec![]], &channels);
    assert_eq!(report.lines[0], "dummy sizes trio row 2 of 3: bottom 1 of 2 x 1 um, top none, fingers 2 x 1 um: pass");
    assert!(report.misses.is_empty());

    let a = resistors(Wiring::Parallel, 1);
    let bodies = vec![unit(0, ["VSS", "VSS"]), Body { rect: Rect::new(2000, 0, 3000, 3999), ..unit(0, ["VSS", "VSS"]) }];
    let mut report = Report::default();
    array_dummy_sizes(&mut report, &a, true, &[vec![0], vec![1]], &bodies);
    assert_eq!(report.lines[0], "dummy sizes r1: left 1 of 1 x 4 um, right 1 of 1 x 3.999 um, units 1 x 4 um: FAIL");
    assert_eq!(report.misses, ["dummy sizes r1"]);
}

fn placed(xs: &[i64]) -> Vec<Channel> {
    xs.iter().map(|&x| channel(x, 0, "G", ["S", "D"])).collect()
}

fn placement_line(channels: &[Channel]) -> (String, Vec<String>) {
    let mut report = Report::default();
    placement(&mut report, &group(2), (0, 1), &channels.iter().collect::<Vec<_>>());
    (report.lines[0].clone(), report.misses)
}

#[test]
fn placement_fails_one_nm_off_the_mirror_or_the_grid() {
    let (line, misses) = placement_line(&placed(&[0, 1500, 3000, 4500]));
    assert_eq!(line, "placement trio row 1 of 1: 4 gates from 0 to 5.5 um, largest asymmetry 0 nm, 0 off the 5 nm grid: pass");
    assert!(misses.is_empty());

    let (line, misses) = placement_line(&placed(&[0, 1501, 3000, 4500]));
    assert_eq!(line, "placement trio row 1 of 1: 4 gates from 0 to 5.5 um, largest asymmetry 1 nm, 1 off the 5 nm grid: FAIL");
    assert_eq!(misses, ["placement trio"]);

    // mirrored along the row, but one channel 1 nm off the grid across it
    let mut channels = placed(&[0, 1500, 3000, 4500]);
    channels[2].rect.y1 += 1;
    let (line, _) = placement_line(&channels);
    assert_eq!(line, "placement trio row 1 of 1: 4 gates from 0 to 5.5 um, largest asymmetry 0 nm, 1 off the 5 nm grid: FAIL");
}

#[test]
fn placement_reports_the_worst_pair_in_either_order() {
    // the second gate 5 nm and the third 10 nm to the right, then the other way round
    for xs in [[0, 1505, 3010, 4500, 6000, 7500], [0, 1510, 3005, 4500, 6000, 7500]] {
        let (line, _) = placement_line(&placed(&xs));
        assert!(line.ends_with("6 gates from 0 to 8.5 um, largest asymmetry 10 nm, 0 off the 5 nm grid: FAIL"), "{xs:?}: {line}");
        let mut backwards: Vec<(i64, i64)> = xs.iter().map(|&x| (x, x + 1000)).collect();
        backwards.reverse();
        assert_eq!(asymmetry(&backwards), 10, "{xs:?}");
    }
}

#[test]
fn placement_of_one_gate_passes_and_of_none_fails() {
    let (line, _) = placement_line(&placed(&[500]));
    assert_eq!(line, "placement trio row 1 of 1: 1 gate from 0.5 to 1.5 um, largest asymmetry 0 nm, 0 off the 5 nm grid: pass");
    let (line, misses) = placement_line(&[]);
    assert_eq!(line, "placement trio row 1 of 1: no gates: FAIL");
    assert_eq!(misses, ["placement trio"]);
    assert_eq!(asymmetry(&[]), 0);
}

#[test]
fn a_row_in_two_parts_is_placed_from_its_outer_dummies() {
    let rail = |x: i64| channel(x, 0, "VSS", ["VSS", "VSS"]);
    // D D A B X B A D, where X is a foreign gate that parts the row
    let channels = vec![
        rail(0),
        rail(1500),
        channel(3000, 0, "GM0", ["S", "DM0"]),
        channel(4500, 0, "GM1", ["S", "DM1"]),
        channel(6000, 0, "BIAS", ["S", "X"]),
        channel(7500, 0, "GM1", ["S", "DM1"]),
        channel(9000, 0, "GM0", ["S", "DM0"]),
        rail(10_500),
    ];
    let rows = parts(&[vec![2, 6], vec![3, 5]], &channels);
    let counted = dummies(&mut Report::default(), &group(2), &rows, &channels);
    assert_eq!(row_gates(&rows, &counted), [vec![0, 1, 2, 3, 4, 5, 6, 7]]);
}

#[test]
fn a_member_with_a_turned_gate_or_a_stray_source_misses() {
    let a = channel(0, 0, "GM0", ["S", "DM0"]);
    let b = channel(1500, 0, "GM1", ["DM1", "S"]);
    let mut report = Report::default();
    sizes(&mut report, &group(2), &[vec![0], vec![1]], &[a.clone(), b.clone()]);
    assert!(report.misses.is_empty(), "{:?}", report.lines);

    let turned = Channel { rect: Rect::new(1500, 0, 3500, 1000), along_x: false, ..b.clone() };
    let mut report = Report::default();
    sizes(&mut report, &group(2), &[vec![0], vec![1]], &[a.clone(), turned]);
    assert_eq!(report.misses, ["member trio M1"]);
    assert!(report.lines[1].ends_with("FAIL (gates of the group run in two directions)"), "{}", report.lines[1]);

    let stray = Channel { sides: ["DM1".into(), "X".into()], ..b };
    let mut report = Report::default();
    sizes(&mut report, &group(2), &[vec![0], vec![1]], &[a, stray]);
    assert_eq!(report.misses, ["member trio M1"]);
    assert!(report.lines[1].contains("has diffusion on DM1 and X, not DM1 and S"), "{}", report.lines[1]);
}

#[test]
fn a_ring_closed_only_at_a_corner_is_open() {
    let device = Rect::new(2000, 2000, 3000, 3000);
    let closed = [
        Rect::new(0, 0, 5000, 500),
        Rect::new(0, 4500, 5000, 5000),
        Rect::new(0, 500, 500, 4500),
        Rect::new(4500, 500, 5000, 4500),
    ];
    assert_eq!(holes_and_inside(&closed, &[device]), (1, 1));
    // the right side moved out so that it meets the bottom only at a corner
    let cornered = [closed[0], Rect::new(0, 4500, 5500, 5000), closed[2], Rect::new(5000, 500, 5500, 4500)];
    assert_eq!(holes_and_inside(&cornered, &[device]), (0, 0));
    // a strap across the hole makes two holes
    let strapped = [closed[0], closed[1], closed[2], closed[3], Rect::new(500, 3500, 4500, 3700)];
    assert_eq!(holes_and_inside(&strapped, &[device]).0, 2);
}

#[test]
fn an_open_part_inside_a_closed_ring_does_not_hide_it() {
    let tap = |r: Rect| TapPiece { rect: r, p_plus: true, net: "VSS".into() };
    let closed = vec![
        tap(Rect::new(0, 0, 10_000, 500)),
        tap(Rect::new(0, 9500, 10_000, 10_000)),
        tap(Rect::new(0, 500, 500, 9500)),
        tap(Rect::new(9500, 500, 10_000, 9500)),
    ];
    let open = vec![tap(Rect::new(1500, 1500, 8500, 2000)), tap(Rect::new(1500, 2000, 2000, 8000)), tap(Rect::new(8000, 2000, 8500, 8000))];
    let ring_spec = Ring { name: "r".into(), tap: "ptap".into(), net: "VSS".into(), encloses: vec!["g".into()] };
    let device = channel(4500, 4000, "G", ["S", "D"]).rect;
    for taps in [[closed.clone(), open.clone()].concat(), [open, closed].concat()] {
        let mut report = Report::default();
        ring(&mut report, &ring_spec, &[device], &taps);
        assert_eq!(report.lines[0], "ring r: ptap on VSS, 1 hole, 1 of 1 devices inside: pass");
    }
}

#[test]
fn the_ring_is_the_part_that_holds_the_most_devices() {
    let inner = |x: i64| Channel { rect: Rect::new(x + 2000, 2000, x + 3000, 3000), ..channel(0, 0, "G", ["S", "D"]) };
    let loop_at = |x: i64| {
        vec![
            TapPiece { rect: Rect::new(x, 0, x + 5000, 500), p_plus: true, net: "VSS".into() },
            TapPiece { rect: Rect::new(x, 4500, x + 5000, 5000), p_plus: true, net: "VSS".into() },
            TapPiece { rect: Rect::new(x, 500, x + 500, 4500), p_plus: true, net: "VSS".into() },
            TapPiece { rect: Rect::new(x + 4500, 500, x + 5000, 4500), p_plus: true, net: "VSS".into() },
        ]
    };
    let ring_spec = Ring { name: "r".into(), tap: "ptap".into(), net: "VSS".into(), encloses: vec!["g".into()] };
    // one loop holds two devices, the other one; either listed first
    for first in [0, 20_000] {
        let second = 20_000 - first;
        let mut taps = loop_at(first);
        taps.extend(loop_at(second));
        let devices = [inner(0).rect, inner(20_000).rect, Rect::new(21_000, 1000, 21_500, 1500)];
        let mut report = Report::default();
        ring(&mut report, &ring_spec, &devices, &taps);
        assert_eq!(report.lines[0], "ring r: ptap on VSS, 1 hole, 2 of 3 devices inside: FAIL", "first loop at {first}");
    }
}

fn unit(x: i64, heads: [&str; 2]) -> Body {
    Body { rect: Rect::new(x, 0, x + 1000, 4000), vertical: true, heads: [heads[0].into(), heads[1].into()] }
}

fn resistors(wiring: Wiring, units: u32) -> Array {
    Array {
        name: "r1".into(),
        model: "rppd".into(),
        device: "R1".into(),
        ends: vec!["PB1".into(), "PB2".into()],
        wiring,
        w_nm: 1000,
        l_nm: 4000,
        units,
        rail: "VSS".into(),
        end_dummies: 1,
    }
}

fn joined_of(a: &Array, bodies: &[Body]) -> (Joined, Vec<usize>) {
    joined_as(a, &array_bodies(a, bodies), bodies)
}

#[test]
fn a_serpentine_is_read_from_the_first_end_in_either_order() {
    let chain = vec![unit(0, ["PB1", "~1"]), unit(2000, ["~2", "~1"]), unit(4000, ["~2", "PB2"])];
    let series = resistors(Wiring::Series, 3);
    assert_eq!(joined_of(&series, &chain), (Joined::Series, vec![0, 1, 2]));
    let backwards: Vec<Body> = chain.iter().rev().cloned().collect();
    assert_eq!(joined_of(&series, &backwards), (Joined::Series, vec![2, 1, 0]));
    // the ends swapped in the manifest read the chain from the other side
    let swapped = Array { ends: vec!["PB2".into(), "PB1".into()], ..series.clone() };
    assert_eq!(joined_of(&swapped, &chain), (Joined::Series, vec![2, 1, 0]));

    let parallel = vec![unit(0, ["PB1", "PB2"]), unit(2000, ["PB2", "PB1"]), unit(4000, ["PB1", "PB2"])];
    assert_eq!(joined_of(&series, &parallel).0, Joined::Parallel);
    let single = vec![unit(0, ["PB1", "PB2"])];
    assert_eq!(joined_of(&series, &single).0, Joined::Series);
    assert_eq!(joined_of(&resistors(Wiring::Parallel, 1), &single).0, Joined::Parallel);

    let open = vec![unit(0, ["PB1", "~1"]), unit(2000, ["~2", "~1"]), unit(4000, ["~2", "~3"])];
    assert_eq!(joined_of(&series, &open).0, Joined::Open);
    let branched = vec![unit(0, ["PB1", "~1"]), unit(2000, ["~1", "PB2"]), unit(4000, ["~1", "PB2"])];
    assert_eq!(joined_of(&series, &branched).0, Joined::Mixed);
    let shorted = vec![unit(0, ["PB1", "PB1"]), unit(2000, ["PB1", "PB2"])];
    assert_eq!(joined_of(&series, &shorted).0, Joined::Open);
}

#[test]
fn a_chain_that_reaches_another_label_is_left_out() {
    let a = resistors(Wiring::Series, 2);
    let bodies = vec![unit(0, ["PB1", "~1"]), unit(2000, ["~1", "PB2"]), unit(4000, ["PB1", "~5"]), unit(6000, ["~5", "OUT"])];
    assert_eq!(array_bodies(&a, &bodies), vec![vec![0, 1]]);
    let dummies = vec![unit(0, ["VSS", "VSS"]), unit(2000, ["PB1", "PB2"])];
    assert_eq!(array_bodies(&a, &dummies), vec![vec![1]]);
}

#[test]
fn sizes_name_every_unit_off_the_manifest_in_either_order() {
    let a = resistors(Wiring::Parallel, 3);
    let long = Body { rect: Rect::new(2000, 0, 3000, 4005), ..unit(0, ["PB1", "PB2"]) };
    let short = Body { rect: Rect::new(4000, 0, 5000, 3995), ..unit(0, ["PB1", "PB2"]) };
    for (bodies, names) in [
        (vec![unit(0, ["PB1", "PB2"]), long.clone(), short.clone()], ["R1_2 at (2, 0) um is 1 x 4.005 um", "R1_3 at (4, 0) um is 1 x 3.995 um"]),
        (vec![unit(0, ["PB1", "PB2"]), short, long], ["R1_2 at (4, 0) um is 1 x 3.995 um", "R1_3 at (2, 0) um is 1 x 4.005 um"]),
    ] {
        let mut report = Report::default();
        unit_sizes(&mut report, &a, &[0, 1, 2], &bodies);
        assert_eq!(report.lines[0], format!("sizes r1: 3 units, the manifest has 1 x 4 um: FAIL ({})", names.join(", ")));
        assert_eq!(report.misses, ["sizes r1"]);
    }
    let exact = vec![unit(0, ["PB1", "PB2"]), unit(2000, ["PB1", "PB2"])];
    let mut report = Report::default();
    unit_sizes(&mut report, &a, &[0, 1], &exact);
    assert_eq!(report.lines[0], "sizes r1: 2 units of 1 x 4 um, the manifest has 1 x 4 um: pass");
}

#[test]
fn a_row_of_units_names_its_widest_gap_in_either_order() {
    let a = resistors(Wiring::Parallel, 3);
    // gaps of 2.5 um and 3 um between the units, either first
    for (xs, named) in [([0, 3500, 7500], "R1_2 and R1_3 are 3 um apart"), ([0, 4000, 7500], "R1_1 and R1_2 are 3 um apart")] {
        let bodies: Vec<Body> = xs.iter().map(|&x| unit(x, ["PB1", "PB2"])).collect();
        let mut report = Report::default();
        let band = body_band(&[0, 1, 2], &bodies);
        unit_row(&mut report, &a, &[0, 1, 2], &band, &bodies);
        assert_eq!(report.lines[0], format!("row r1: 3 units: FAIL ({named})"), "{xs:?}");
    }
    // 2 um apart is within reach, a foreign body between them is not
    let bodies = vec![unit(0, ["PB1", "PB2"]), unit(3000, ["PB1", "PB2"])];
    let mut report = Report::default();
    unit_row(&mut report, &a, &[0, 1], &body_band(&[0, 1], &bodies), &bodies);
    assert_eq!(report.lines[0], "row r1: 2 units in one row, no other body between them: pass");
    let bodies = vec![unit(0, ["PB1", "PB2"]), Body { rect: Rect::new(1500, 1000, 2000, 3000), ..unit(0, ["X", "Y"]) }, unit(3000, ["PB1", "PB2"])];
    let mut report = Report::default();
    unit_row(&mut report, &a, &[0, 2], &body_band(&[0, 2], &bodies), &bodies);
    assert_eq!(report.lines[0], "row r1: 2 units: FAIL (a body at (1.5, 1) um stands between them)");
}

#[test]
fn the_dummy_walk_of_an_array_stops_at_the_first_body_off_the_rail() {
    let a = resistors(Wiring::Parallel, 2);
    // D D X U U D, where X has one head on the rail
    let bodies = vec![
        unit(0, ["VSS", "VSS"]),
        unit(2000, ["VSS", "VSS"]),
        unit(4000, ["VSS", "OUT"]),
        unit(6000, ["PB1", "PB2"]),
        unit(8000, ["PB1", "PB2"]),
        unit(10_000, ["VSS", "VSS"]),
    ];
    let band = body_band(&[3, 4], &bodies);
    let mut report = Report::default();
    let counted = array_dummies(&mut report, &a, &band, 3, 4, &bodies);
    assert_eq!(report.lines[0], "dummies r1: left 0, right 1 (need 1): FAIL");
    assert_eq!(counted, [vec![], vec![5]]);
    // turned a quarter, the row runs up
    let turned: Vec<Body> = bodies
        .iter()
        .map(|b| Body { rect: Rect::new(0, b.rect.x0, 4000, b.rect.x1), vertical: false, heads: b.heads.clone() })
        .collect();
    let mut report = Report::default();
    array_dummies(&mut report, &Array { end_dummies: 0, ..a }, &body_band(&[3, 4], &turned), 3, 4, &turned);
    assert_eq!(report.lines[0], "dummies r1: bottom 0, top 1 (need 0): pass");
}

#[test]
fn an_end_on_the_rail_leaves_the_dummies_out_of_the_chain() {
    let a = Array { ends: vec!["REF".into(), "VSS".into()], ..resistors(Wiring::Series, 3) };
    let bodies = vec![
        unit(0, ["VSS", "VSS"]),
        unit(2000, ["REF", "~1"]),
        unit(4000, ["~2", "~1"]),
        unit(6000, ["~2", "VSS"]),
        unit(8000, ["VSS", "VSS"]),
    ];
    assert_eq!(array_bodies(&a, &bodies), vec![vec![1, 2, 3]]);
    assert_eq!(joined_of(&a, &bodies), (Joined::Series, vec![1, 2, 3]));
    let mut report = Report::default();
    array(&mut report, &a, &array_bodies(&a, &bodies), &bodies);
    assert!(report.passed(), "{:?}", report.lines);

    // the last unit shorted to the rail reads as a dummy, and the chain falls a unit short
    let shorted = vec![
        unit(0, ["VSS", "VSS"]),
        unit(2000, ["REF", "~1"]),
        unit(4000, ["VSS", "~1"]),
        unit(6000, ["VSS", "VSS"]),
        unit(8000, ["VSS", "VSS"]),
    ];
    let mut report = Report::default();
    array(&mut report, &a, &array_bodies(&a, &shorted), &shorted);
    assert_eq!(report.lines[1], "wiring r1: 2 units between REF and VSS in series, the manifest has 3 in series: FAIL");
    assert_eq!(report.lines[3], "dummies r1: left 1, right 2 (need 1): pass");
    assert_eq!(report.misses, ["wiring r1"]);

    // a chain that reaches the rail halfway falls two units short
    let a = Array { ends: vec!["REF".into(), "VSS".into()], ..resistors(Wiring::Series, 4) };
    let halfway = vec![
        unit(0, ["VSS", "VSS"]),
        unit(2000, ["REF", "~1"]),
        unit(4000, ["VSS", "~1"]),
        unit(6000, ["VSS", "VSS"]),
        unit(8000, ["VSS", "VSS"]),
        unit(10_000, ["VSS", "VSS"]),
    ];
    let mut report = Report::default();
    array(&mut report, &a, &array_bodies(&a, &halfway), &halfway);
    assert_eq!(report.lines[1], "wiring r1: 2 units between REF and VSS in series, the manifest has 4 in series: FAIL");

    // in parallel, a unit shorted at both heads leaves the others a unit short
    let a = Array { ends: vec!["REF".into(), "VSS".into()], ..resistors(Wiring::Parallel, 3) };
    let parallel = vec![
        unit(0, ["VSS", "VSS"]),
        unit(2000, ["REF", "VSS"]),
        unit(4000, ["VSS", "VSS"]),
        unit(6000, ["REF", "VSS"]),
        unit(8000, ["VSS", "VSS"]),
    ];
    let mut report = Report::default();
    array(&mut report, &a, &array_bodies(&a, &parallel), &parallel);
    assert!(!report.passed(), "{:?}", report.lines);
    assert!(report.misses.contains(&"wiring r1".to_string()), "{:?}", report.lines);
}
