use spar_weave::layout::geom::Rect;
use spar_weave::views::intent::{Manifest, Wiring};
use spar_weave::layout::Block;
use spar_weave::layout::rppd::{Rppd, RppdArray, HEAD};
use spar_weave::layout::tech::{RPPD_C, SAL_B};
use spar_weave::layout::tech::*;

fn block(w: i64, l: i64, units: u32, wiring: Wiring, dummies: u32) -> Block {
    let unit = Rppd::new(w, l).unwrap();
    RppdArray::new(unit, units, wiring, dummies).unwrap().block("r1", "R1", ["PB1", "PB2"], "VSS").unwrap()
}

fn apart(a: &Rect, b: &Rect) -> i64 {
    let dx = (b.x0 - a.x1).max(a.x0 - b.x1).max(0);
    let dy = (b.y0 - a.y1).max(a.y0 - b.y1).max(0);
    dx.max(dy)
}

// sizes, at each limit and one grid step past it

#[test]
fn width_limit() {
    assert!(Rppd::new(500, 8890).is_ok());
    let e = Rppd::new(495, 8890).unwrap_err();
    assert_eq!(e.0, "rppd: width 0.495 um is below 0.5 um (Rppd.a)");
}

#[test]
fn length_limit() {
    assert!(Rppd::new(1000, 500).is_ok());
    let e = Rppd::new(1000, 495).unwrap_err();
    assert_eq!(e.0, "rppd: SalBlock length 0.495 um is below 0.5 um (Rppd.e)");
}

#[test]
fn off_grid_sizes_are_refused() {
    let e = Rppd::new(1002, 8890).unwrap_err();
    assert!(e.0.starts_with("rppd: width 1.002 um is off the 5 nm grid"), "{e}");
    let e = Rppd::new(1000, 8891).unwrap_err();
    assert!(e.0.starts_with("rppd: length 8.891 um is off the 5 nm grid"), "{e}");
    assert!(Rppd::new(505, 8895).is_ok());
}

#[test]
fn empty_arrays_are_refused() {
    let unit = Rppd::new(1000, 8890).unwrap();
    let e = RppdArray::new(unit, 0, Wiring::Series, 1).unwrap_err();
    assert!(e.0.contains("rppd array") && e.0.contains("unit count is 0"), "{e}");
    let e = RppdArray::new(unit, 3, Wiring::Parallel, 0).unwrap_err();
    assert!(e.0.contains("rppd array") && e.0.contains("end dummies 0"), "{e}");
    assert!(RppdArray::new(unit, 1, Wiring::Series, 1).is_ok());
}

#[test]
fn ends_must_differ() {
    let array = RppdArray::new(Rppd::new(1000, 2000).unwrap(), 2, Wiring::Series, 1).unwrap();
    let e = array.block("r1", "R1", ["PB1", "PB1"], "VSS").unwrap_err();
    assert!(e.0.starts_with("r1:"), "{e}");
    let e = array.block("r1", "R1", ["VSS", "VSS"], "VSS").unwrap_err();
    assert!(e.0.starts_with("r1:"), "{e}");
}

#[test]
fn an_end_on_the_rail_is_tied_to_the_ring_beside_it() {
    let unit = Rppd::new(1000, 4000).unwrap();
    for (units, wiring, ends, line) in [
        (3, Wiring::Series, ["PB1", "VSS"], "XR1_3 R1_2 VSS VSS rppd w=1u l=4u"),
        (4, Wiring::Series, ["PB1", "VSS"], "XR1_4 R1_3 VSS VSS rppd w=1u l=4u"),
        (3, Wiring::Series, ["VSS", "PB2"], "XR1_1 VSS R1_1 VSS rppd w=1u l=4u"),
        (1, Wiring::Series, ["PB1", "VSS"], "XR1_1 PB1 VSS VSS rppd w=1u l=4u"),
        (2, Wiring::Parallel, ["PB1", "VSS"], "XR1_2 PB1 VSS VSS rppd w=1u l=4u"),
    ] {
        let b = RppdArray::new(unit, units, wiring, 1).unwrap().block("r1", "R1", ends, "VSS").unwrap();
        let case = format!("{units} units {wiring:?} between {ends:?}");
        assert!(b.spice.iter().any(|l| l == line), "{case}: {:?}", b.spice);

        // the end's pad runs out to the ring side on its own side of the row
        let on_rail = ends.iter().position(|e| *e == "VSS").unwrap();
        let pad = b.terminals[on_rail].2;
        let [_, _, left, right] = [2, 3, 4, 5].map(|k| b.terminals[k].2);
        let reaches = |r: &Rect| if on_rail == 0 { r.x0 == left.x0 } else { r.x1 == right.x1 };
        assert!(
            b.layout.on(METAL1).any(|s| s.net.as_deref() == Some("VSS") && s.rect.contains(&pad) && reaches(&s.rect)),
            "{case}"
        );
        let metal: Vec<_> = b.layout.on(METAL1).collect();
        for (i, a) in metal.iter().enumerate() {
            for c in &metal[i + 1..] {
                if a.net != c.net {
                    assert!(apart(&a.rect, &c.rect) >= M1_E, "{case}: {a:?} {c:?}");
                }
            }
        }

        // the array's intent holds the rail as an end
        let manifest = Manifest { cell: "r".into(), kit: KIT.into(), groups: Vec::new(), arrays: b.arrays.clone(), rings: b.rings.clone() };
        manifest.validate().unwrap();
        assert_eq!(b.arrays[0].ends, ends);
    }
}

// netlist

#[test]
fn unit_line() {
    let unit = Rppd::new(1000, 8890).unwrap();
    assert_eq!(unit.spice("R1_1", "PB1", "R1_1", "VSS"), "XR1_1 PB1 R1_1 VSS rppd w=1u l=8.89u");
}

#[test]
fn series_lines() {
    let b = block(1000, 8890, 3, Wiring::Series, 1);
    assert_eq!(
        b.spice,
        [
            "XR1_1 PB1 R1_1 VSS rppd w=1u l=8.89u",
            "XR1_2 R1_1 R1_2 VSS rppd w=1u l=8.89u",
            "XR1_3 R1_2 PB2 VSS rppd w=1u l=8.89u",
            "XR1_DL1 VSS VSS VSS rppd w=1u l=8.89u",
            "XR1_DR1 VSS VSS VSS rppd w=1u l=8.89u",
        ]
    );
}

#[test]
fn parallel_lines() {
    let unit = Rppd::new(505, 2000).unwrap();
    let b = RppdArray::new(unit, 2, Wiring::Parallel, 2).unwrap().block("rp", "RP", ["A", "B"], "VSS").unwrap();
    assert_eq!(
        b.spice,
        [
            "XRP_1 A B VSS rppd w=0.505u l=2u",
            "XRP_2 A B VSS rppd w=0.505u l=2u",
            "XRP_DL1 VSS VSS VSS rppd w=0.505u l=2u",
            "XRP_DL2 VSS VSS VSS rppd w=0.505u l=2u",
            "XRP_DR1 VSS VSS VSS rppd w=0.505u l=2u",
            "XRP_DR2 VSS VSS VSS rppd w=0.505u l=2u",
        ]
    );
}

// drawing

#[test]
fn every_shape_on_the_grid() {
    for (w, l, units, wiring, dummies) in
        [(1000, 8890, 17, Wiring::Series, 1), (505, 8895, 4, Wiring::Series, 2), (725, 500, 1, Wiring::Parallel, 1), (3000, 1235, 5, Wiring::Parallel, 3)]
    {
        let b = block(w, l, units, wiring, dummies);
        for s in &b.layout.shapes {
            assert!(s.rect.on_grid(), "{} {:?}", s.layer.name, s.rect);
        }
        for (net, _, r) in &b.terminals {
            assert!(r.on_grid(), "{net} {r:?}");
        }
    }
}

#[test]
fn units_follow_the_convention() {
    let (w, l) = (1000, 8890);
    let b = block(w, l, 4, Wiring::Series, 2);
    let mut poly: Vec<Rect> = b.layout.on(GATPOLY).map(|s| s.rect).collect();
    poly.sort();
    assert_eq!(poly.len(), 8);
    let pitch = poly[1].x0 - poly[0].x0;
    for (i, p) in poly.iter().enumerate() {
        assert_eq!(*p, Rect::new(poly[0].x0 + i as i64 * pitch, -HEAD, poly[0].x0 + i as i64 * pitch + w, l + HEAD));
        let body = Rect::new(p.x0, 0, p.x1, l);
        assert!(b.layout.on(POLYRES).any(|s| s.rect == body));
        assert!(b.layout.on(SALBLOCK).any(|s| s.rect == Rect::new(p.x0 - 200, 0, p.x1 + 200, l)));
        let cuts: Vec<Rect> = b.layout.on(CONT).map(|s| s.rect).filter(|r| p.contains(r)).collect();
        assert!(cuts.iter().all(|c| c.y1 == -RPPD_C || c.y0 == l + RPPD_C), "{cuts:?}");
        assert!(cuts.iter().any(|c| c.y1 == -RPPD_C) && cuts.iter().any(|c| c.y0 == l + RPPD_C));
    }
    for layer in [PSD, EXTBLOCK] {
        let cover: Vec<Rect> = b.layout.on(layer).map(|s| s.rect).filter(|r| r.contains(&poly[0])).collect();
        assert_eq!(cover.len(), 1, "{}", layer.name);
        assert!(poly.iter().all(|p| cover[0].contains(&p.grow(180))), "{}", layer.name);
    }
    assert!(b.layout.on(ACTIV).all(|a| poly.iter().all(|p| apart(&a.rect, p) > 0)));
}

#[test]
fn spacings_between_units() {
    let b = block(500, 500, 6, Wiring::Series, 1);
    let sal: Vec<Rect> = b.layout.on(SALBLOCK).map(|s| s.rect).collect();
    for (i, a) in sal.iter().enumerate() {
        for c in &sal[i + 1..] {
            assert!(apart(a, c) >= SAL_B, "{a:?} {c:?}");
        }
    }
    let metal: Vec<_> = b.layout.on(METAL1).collect();
    for (i, a) in metal.iter().enumerate() {
        for c in &metal[i + 1..] {
            if a.net != c.net {
                assert!(apart(&a.rect, &c.rect) >= M1_E, "{:?} {:?}", a, c);
            }
        }
    }
}

#[test]
fn series_ends_and_joints() {
    // odd count: end 1 on the last unit's upper head; even count: on its lower head
    for (units, upper) in [(3, true), (4, false), (1, true)] {
        let b = block(1000, 4000, units, Wiring::Series, 1);
        let start = b.terminals_of("PB1", METAL1);
        let end = b.terminals_of("PB2", METAL1);
        assert_eq!((start.len(), end.len()), (1, 1));
        assert!(start[0].y1 < 0);
        assert_eq!(end[0].y0 > 4000, upper, "{units} units");
        assert!(end[0].x0 > start[0].x0 || units == 1);
        for j in 1..units {
            let net = format!("R1_{j}");
            let joins: Vec<Rect> = b.layout.on(METAL1).filter(|s| s.net.as_deref() == Some(net.as_str())).map(|s| s.rect).collect();
            assert!(joins.iter().any(|r| r.width() > 2000), "{net}: {joins:?}");
        }
    }
}

#[test]
fn ring_and_intent() {
    let b = block(1000, 8890, 17, Wiring::Series, 1);
    let sides = b.terminals_of("VSS", METAL1);
    assert_eq!(sides.len(), 4);
    let outer = sides.iter().fold(sides[0], |a, r| a.union(r));
    assert!(b.layout.shapes.iter().filter(|s| s.layer != PSD).all(|s| outer.contains(&s.rect)));
    assert_eq!(b.arrays.len(), 1);
    assert_eq!(b.arrays[0].units, 17);
    assert_eq!(b.arrays[0].ends, ["PB1", "PB2"]);
    assert_eq!((b.arrays[0].w_nm, b.arrays[0].l_nm, b.arrays[0].end_dummies), (1000, 8890, 1));
    assert_eq!(b.rings.len(), 1);
    assert_eq!(b.rings[0].name, "r1_ring");
    assert_eq!(b.rings[0].tap, "ptap");
    assert_eq!(b.rings[0].encloses, ["r1"]);
    assert!(b.layout.ports.is_empty());

    // every dummy head reaches a ring side on Metal1
    let rail: Vec<Rect> = b.layout.on(METAL1).filter(|s| s.net.as_deref() == Some("VSS")).map(|s| s.rect).collect();
    let left = rail.iter().filter(|r| r.x0 == sides[2].x0 && r.height() < 500).count();
    let right = rail.iter().filter(|r| r.x1 == sides[3].x1 && r.height() < 500).count();
    assert_eq!((left, right), (2, 2));
}
