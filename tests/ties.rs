use spar_weave::cells::{self, OtaSizes};
use spar_weave::layout::geom::Rect;
use spar_weave::layout::{Layout, Shape};
use spar_weave::layout::tap::{GuardRing, NTap, PTap, Tap};
use spar_weave::layout::tech::*;
use spar_weave::layout::ties::{tie_reach, Reach, Rule};

const RING: i64 = 500;

fn n_plus(layout: &mut Layout, rect: Rect) {
    layout.add(ACTIV, rect, None).unwrap();
}

/// P+ device diffusion with its pSD. The caller draws the well.
fn p_plus(layout: &mut Layout, rect: Rect) {
    layout.add(ACTIV, rect, None).unwrap();
    layout.add(PSD, rect.grow(PSD_C), None).unwrap();
}

fn ptap_ring(layout: &mut Layout, hole: Rect) {
    GuardRing::<PTap>::new(RING).unwrap().draw(layout, hole, "VSS").unwrap();
}

fn ntap_ring(layout: &mut Layout, hole: Rect) {
    GuardRing::<NTap>::new(RING).unwrap().draw(layout, hole, "VDD").unwrap();
    layout.add(NWELL, hole.grow(RING + NW_E1), None).unwrap();
}

fn ptap(layout: &mut Layout, x: i64, y: i64) -> Rect {
    Tap::<PTap>::new(1000, 1000).unwrap().draw(layout, x, y, "VSS").unwrap()
}

fn substrate(layout: &Layout) -> Reach {
    tie_reach(layout).unwrap().substrate.expect("the layout has N+ Activ in PWell")
}

fn near(found: f64, expected: f64) -> bool {
    found <= expected + 0.5 && found >= expected - 2.0
}

/// N+ 2 um square on the centre of a square ptap ring, so that the centre is the farthest point.
fn centred_in_ptap_ring(side: i64) -> Layout {
    let mut layout = Layout::new("centred");
    ptap_ring(&mut layout, Rect::new(0, 0, side, side));
    let c = side / 2;
    n_plus(&mut layout, Rect::new(c - 1000, c - 1000, c + 1000, c + 1000));
    layout
}

#[test]
fn lu_b_ring_just_inside_and_just_past_the_limit() {
    let inside = tie_reach(&centred_in_ptap_ring(39_800)).unwrap();
    let reach = inside.substrate.clone().unwrap();
    println!("{reach}");
    assert_eq!(reach.rule, Rule::LuB);
    assert!(near(reach.distance, 19_900.0), "{reach}");
    assert!(reach.bound >= reach.distance && reach.bound < reach.distance + 2.0);
    assert!(inside.well.is_none());
    inside.check().unwrap();

    let past = tie_reach(&centred_in_ptap_ring(40_200)).unwrap();
    let reach = past.substrate.clone().unwrap();
    println!("{reach}");
    assert!(near(reach.distance, 20_100.0), "{reach}");
    assert!(!reach.passed());
    let message = past.check().unwrap_err().0;
    assert!(message.contains("LU.b") && message.contains("N+ Activ in PWell"), "{message}");
}

#[test]
fn lu_a_ring_just_inside_and_just_past_the_limit() {
    for (side, passes) in [(39_800, true), (40_200, false)] {
        let mut layout = Layout::new("well");
        ntap_ring(&mut layout, Rect::new(0, 0, side, side));
        let c = side / 2;
        p_plus(&mut layout, Rect::new(c - 1000, c - 1000, c + 1000, c + 1000));
        let found = tie_reach(&layout).unwrap();
        assert!(found.substrate.is_none());
        let reach = found.well.clone().unwrap();
        println!("{reach}");
        assert_eq!(reach.rule, Rule::LuA);
        assert!(near(reach.distance, side as f64 / 2.0), "{reach}");
        assert_eq!(found.check().is_ok(), passes, "{found}");
    }
}

#[test]
fn far_corner_against_a_hand_figure() {
    // the N+ corner (10, 4) um is 11 um across and 3 um up from the tie's corner (-1, 1) um,
    // which puts it sqrt(130) um away
    let mut layout = Layout::new("corner");
    let tie = ptap(&mut layout, -2000, 0);
    n_plus(&mut layout, Rect::new(0, 0, 10_000, 4000));
    let reach = substrate(&layout);
    println!("{reach}");
    assert_eq!((reach.at.x, reach.at.y), (10_000, 4000));
    assert!((reach.distance - 130e6_f64.sqrt()).abs() < 1e-6, "{reach}");
    assert_eq!(reach.tie, tie);
}

#[test]
fn ridge_inside_a_ring_against_a_hand_figure() {
    // hole 30 x 16 um; the N+ band 3..13 um up reaches the ridge y = 8 um, 8 um from both long
    // sides and at least 8 um from the short ones for x from 8 to 22 um
    let mut layout = Layout::new("ridge");
    ptap_ring(&mut layout, Rect::new(0, 0, 30_000, 16_000));
    n_plus(&mut layout, Rect::new(2000, 3000, 28_000, 13_000));
    let reach = substrate(&layout);
    println!("{reach}");
    assert!(near(reach.distance, 8000.0), "{reach}");
    assert!((reach.at.y - 8000).abs() <= 2 && (7998..=22_002).contains(&reach.at.x), "{reach}");
}

#[test]
fn worst_of_two_areas_in_either_order() {
    // the first area lies 3 um from the tie at most, the second 6 um
    let near_area = Rect::new(3000, 0, 4000, 1000);
    let far_area = Rect::new(0, 6000, 1000, 7000);
    for areas in [[near_area, far_area], [far_area, near_area]] {
        let mut layout = Layout::new("two_areas");
        ptap(&mut layout, 0, 0);
        for a in areas {
            n_plus(&mut layout, a);
        }
        let reach = substrate(&layout);
        assert!(near(reach.distance, 6000.0), "{reach}");
        assert_eq!(reach.at.y, 7000);
    }
}

#[test]
fn nearest_of_two_ties_in_either_order() {
    // every point of the N+ square is 4 um or less from the tie on its right and 8 um or more
    // from the one below
    for right_first in [true, false] {
        let mut layout = Layout::new("two_ties");
        n_plus(&mut layout, Rect::new(0, 0, 1000, 1000));
        let (right, below) = if right_first {
            let right = ptap(&mut layout, 4000, 0);
            (right, ptap(&mut layout, 0, -9000))
        } else {
            let below = ptap(&mut layout, 0, -9000);
            (ptap(&mut layout, 4000, 0), below)
        };
        let reach = substrate(&layout);
        assert!(near(reach.distance, 4000.0), "{reach}");
        assert_eq!(reach.tie, right);
        assert_ne!(reach.tie, below);
    }
}

#[test]
fn only_the_part_outside_nwell_is_judged() {
    let mut layout = Layout::new("half_in_well");
    ptap(&mut layout, -2000, 0);
    n_plus(&mut layout, Rect::new(0, 0, 30_000, 1000));
    layout.add(NWELL, Rect::new(10_000, -5000, 40_000, 5000), None).unwrap();
    let reach = substrate(&layout);
    assert!(near(reach.distance, 11_000.0), "{reach}");
    assert_eq!(reach.at.x, 10_000);
}

#[test]
fn n_plus_without_a_tie_fails() {
    let mut layout = Layout::new("bare");
    n_plus(&mut layout, Rect::new(0, 0, 2000, 1000));
    let message = tie_reach(&layout).unwrap_err().0;
    assert!(message.contains("LU.b") && message.contains("no substrate tie"), "{message}");

    // an ntap ring is no substrate tie
    let mut layout = Layout::new("wrong_tie");
    ntap_ring(&mut layout, Rect::new(0, 0, 10_000, 10_000));
    n_plus(&mut layout, Rect::new(20_000, 0, 22_000, 1000));
    assert!(tie_reach(&layout).unwrap_err().0.contains("no substrate tie"));
}

#[test]
fn p_plus_under_gate_or_without_contact_is_no_tie() {
    let base = || {
        let mut layout = Layout::new("p_plus");
        n_plus(&mut layout, Rect::new(0, 0, 2000, 1000));
        layout.add(ACTIV, Rect::new(4000, 0, 6000, 1000), None).unwrap();
        layout.add(PSD, Rect::new(3900, -100, 6100, 1100), None).unwrap();
        layout
    };
    let cut = Rect::new(4100, 400, 4100 + CNT_A, 400 + CNT_A);

    let mut contacted = base();
    contacted.add(CONT, cut, Some("VSS")).unwrap();
    assert!(near(substrate(&contacted).distance, 4000.0));

    let bare = base();
    assert!(tie_reach(&bare).unwrap_err().0.contains("no substrate tie"));

    let mut gated = base();
    gated.add(CONT, cut, Some("VSS")).unwrap();
    gated.add(GATPOLY, Rect::new(5000, -200, 5500, 1200), Some("G")).unwrap();
    assert!(tie_reach(&gated).unwrap_err().0.contains("no substrate tie"));

    // a gate on Activ joined to the contacted rectangle makes the whole island a device
    let mut joined = base();
    joined.add(CONT, cut, Some("VSS")).unwrap();
    joined.add(ACTIV, Rect::new(6000, 0, 8000, 1000), None).unwrap();
    joined.add(GATPOLY, Rect::new(7000, -200, 7500, 1200), Some("G")).unwrap();
    assert!(tie_reach(&joined).unwrap_err().0.contains("no substrate tie"));
}

#[test]
fn no_n_plus_leaves_lu_b_with_nothing_to_judge() {
    let mut layout = Layout::new("pmos_only");
    ntap_ring(&mut layout, Rect::new(0, 0, 10_000, 10_000));
    p_plus(&mut layout, Rect::new(4000, 4000, 6000, 6000));
    let found = tie_reach(&layout).unwrap();
    assert!(found.substrate.is_none());
    assert!(near(found.well.as_ref().unwrap().distance, 5000.0));
    assert!(found.to_string().contains("LU.b: no N+ Activ in PWell, nothing to judge"), "{found}");
    found.check().unwrap();
}

#[test]
fn missing_or_garbled_layout_fails() {
    assert!(tie_reach(&Layout::new("empty")).unwrap_err().0.contains("no Activ"));

    let mut ties_only = Layout::new("ties_only");
    ptap_ring(&mut ties_only, Rect::new(0, 0, 5000, 5000));
    let message = tie_reach(&ties_only).unwrap_err().0;
    assert!(message.contains("nothing to judge"), "{message}");

    let mut inverted = centred_in_ptap_ring(10_000);
    inverted.shapes.push(Shape { layer: ACTIV, rect: Rect { x0: 3000, y0: 0, x1: 1000, y1: 500 }, net: None });
    assert!(tie_reach(&inverted).unwrap_err().0.contains("empty or inverted"));

    let mut flat = centred_in_ptap_ring(10_000);
    flat.shapes.push(Shape { layer: PSD, rect: Rect { x0: 1000, y0: 500, x1: 3000, y1: 500 }, net: None });
    assert!(tie_reach(&flat).unwrap_err().0.contains("empty or inverted"));

    let mut drawn_nsd = centred_in_ptap_ring(10_000);
    drawn_nsd.add(NSD, Rect::new(4000, 4000, 6000, 6000), None).unwrap();
    assert!(tie_reach(&drawn_nsd).unwrap_err().0.contains("nSD"));
}

#[test]
fn built_cells_within_latch_up_limits() {
    let sizes = OtaSizes::default();
    for name in ["ota_pair", "ota_tail", "ota_mirror", "ota_fold", "ota_bias", "fuse_read", "fuse_comparator", "fuse_bank"] {
        let view = cells::by_name(name, &sizes).unwrap();
        let found = tie_reach(&view.layout).unwrap();
        print!("{found}");
        assert!(found.substrate.is_some() || found.well.is_some());
        found.check().unwrap();
    }
}

/// Farthest point of LU.b and LU.a diffusion from its ties, sampled on a plain grid of `step` nm.
/// Ties are taken as contacted Activ rectangles under no GatPoly, by the implant and well at their centres.
fn sampled(layout: &Layout, step: i64) -> [f64; 2] {
    let on = |layer| layout.on(layer).map(|s| s.rect).collect::<Vec<Rect>>();
    let (activ, psd, nwell, gates, cuts) = (on(ACTIV), on(PSD), on(NWELL), on(GATPOLY), on(CONT));
    let holds = |rects: &[Rect], x: i64, y: i64| rects.iter().any(|r| r.x0 <= x && x <= r.x1 && r.y0 <= y && y <= r.y1);
    let crossed = |a: &Rect| gates.iter().any(|g| g.x0 < a.x1 && a.x0 < g.x1 && g.y0 < a.y1 && a.y0 < g.y1);
    let ties: Vec<(Rect, bool, bool)> = activ
        .iter()
        .filter(|a| !crossed(a) && cuts.iter().any(|c| a.contains(c)))
        .map(|a| (*a, holds(&psd, a.center().x, a.center().y), holds(&nwell, a.center().x, a.center().y)))
        .collect();
    let gap = |t: &Rect, x: i64, y: i64| {
        let dx = (t.x0 - x).max(x - t.x1).max(0) as f64;
        let dy = (t.y0 - y).max(y - t.y1).max(0) as f64;
        dx.hypot(dy)
    };
    let mut worst = [0.0f64; 2];
    let b = layout.bbox();
    for y in (b.y0..=b.y1).step_by(step as usize) {
        for x in (b.x0..=b.x1).step_by(step as usize) {
            if !holds(&activ, x, y) {
                continue;
            }
            let (p, n) = (holds(&psd, x, y), holds(&nwell, x, y));
            let rule = match (p, n) {
                (false, false) => 0,
                (true, true) => 1,
                _ => continue,
            };
            let d = ties.iter().filter(|(_, tp, tn)| tp != tn && *tn == n).map(|(t, _, _)| gap(t, x, y)).fold(f64::INFINITY, f64::min);
            worst[rule] = worst[rule].max(d);
        }
    }
    worst
}

#[test]
fn built_cells_against_a_sampled_grid() {
    // near an edge off the grid the nearest sample inside can be a whole step away on each axis,
    // so the grid may fall short by 50 * sqrt(2) nm but never overshoot
    let sizes = OtaSizes::default();
    for name in ["ota_pair", "ota_tail", "ota_mirror", "ota_fold", "ota_bias", "fuse_read", "fuse_comparator"] {
        let layout = cells::by_name(name, &sizes).unwrap().layout;
        let found = tie_reach(&layout).unwrap();
        let grid = sampled(&layout, 50);
        for (reach, figure) in [(&found.substrate, grid[0]), (&found.well, grid[1])] {
            let Some(reach) = reach else {
                assert_eq!(figure, 0.0, "{name}: the grid finds diffusion that the search does not");
                continue;
            };
            println!("{name}: {} searched {:.1} nm, sampled {figure:.1} nm", reach.rule.name(), reach.distance);
            assert!(figure <= reach.distance + 2.0 && reach.distance <= figure + 71.0, "{name}: {reach} against {figure} nm");
        }
    }
}
