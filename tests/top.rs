use spar_weave::cells::OtaSizes;
use spar_weave::layout::geom::Rect;
use spar_weave::layout::Layout;
use spar_weave::layout::tech::*;
use spar_weave::layout::ties::tie_reach;
use spar_weave::cells::ota::{self, check_spacing, vias_for, width_for};
use spar_weave::views::CellView;

fn whole() -> CellView {
    ota::ota(&OtaSizes::default()).expect("the OTA draws")
}

/// x of the fold's axis: the middle of the fold sources' gate bar (PB1, the widest Metal1 of the net).
fn axis(layout: &Layout) -> i64 {
    let bar = layout.on(METAL1).filter(|s| s.net.as_deref() == Some("PB1")).max_by_key(|s| s.rect.width()).unwrap();
    (bar.rect.x0 + bar.rect.x1) / 2
}

fn mirrored(r: &Rect, axis: i64) -> Rect {
    Rect::new(2 * axis - r.x1, r.y0, 2 * axis - r.x0, r.y1)
}

fn on_net<'a>(layout: &'a Layout, layer: Layer, net: &'a str) -> impl Iterator<Item = Rect> + 'a {
    layout.on(layer).filter(move |s| s.net.as_deref() == Some(net)).map(|s| s.rect)
}

fn inside(layout: &Layout, layer: Layer, net: &str, wire: &Rect) -> usize {
    on_net(layout, layer, net).filter(|r| wire.contains(r)).count()
}

#[test]
fn wire_width_follows_the_current() {
    assert_eq!(width_for(0.0).unwrap(), 300);
    assert_eq!(width_for(300e-6).unwrap(), 300);
    assert_eq!(width_for(301e-6).unwrap(), 305);
    assert_eq!(width_for(400e-6).unwrap(), 400);
    assert_eq!(width_for(2e-3).unwrap(), 2_000);
    for bad in [-1e-6, f64::NAN, f64::INFINITY] {
        assert!(width_for(bad).is_err(), "{bad}");
    }
}

#[test]
fn vias_follow_the_current() {
    assert_eq!(vias_for(0.0).unwrap(), 1);
    assert_eq!(vias_for(200e-6).unwrap(), 1);
    assert_eq!(vias_for(201e-6).unwrap(), 2);
    assert_eq!(vias_for(400e-6).unwrap(), 2);
    assert!(vias_for(-1e-6).is_err());
    assert!(vias_for(f64::NAN).is_err());
}

#[test]
fn spacing_guard_refuses_two_nets_too_close() {
    let mut layout = Layout::new("t");
    layout.add(METAL3, Rect::new(0, 0, 300, 5_000), Some("A")).unwrap();
    layout.add(METAL3, Rect::new(510, 0, 810, 5_000), Some("B")).unwrap();
    assert!(check_spacing(&layout).is_ok());

    // one grid step nearer than Mn.b, in both orders of drawing
    for (first, second) in [("A", "B"), ("B", "A")] {
        let mut layout = Layout::new("t");
        layout.add(METAL3, Rect::new(0, 0, 300, 5_000), Some(first)).unwrap();
        layout.add(METAL3, Rect::new(505, 0, 805, 5_000), Some(second)).unwrap();
        assert!(check_spacing(&layout).is_err());
    }

    // one net may touch itself, and the same spacing on Metal1 is M1.b
    let mut layout = Layout::new("t");
    layout.add(METAL3, Rect::new(0, 0, 300, 5_000), Some("A")).unwrap();
    layout.add(METAL3, Rect::new(300, 0, 600, 5_000), Some("A")).unwrap();
    layout.add(METAL1, Rect::new(0, 10_000, 300, 15_000), Some("A")).unwrap();
    layout.add(METAL1, Rect::new(475, 10_000, 775, 15_000), Some("B")).unwrap();
    assert!(check_spacing(&layout).is_err());
}

#[test]
fn ota_devices_are_the_schematic() {
    let view = whole();
    let committed = std::fs::read_to_string("views/spice/ota.spice").unwrap();
    let mut schematic: Vec<&str> = committed.lines().filter(|l| l.starts_with('X')).collect();
    let mut drawn: Vec<&str> = view
        .devices
        .iter()
        .map(String::as_str)
        .filter(|l| {
            let nets: Vec<&str> = l.split_whitespace().skip(1).take_while(|t| !t.starts_with("sg13") && *t != "rppd").collect();
            nets.iter().any(|n| *n != nets[0])
        })
        .collect();
    schematic.sort();
    drawn.sort();
    assert_eq!(drawn, schematic);
    assert!(view.devices.iter().any(|l| l.starts_with("XPAIR_DL1 VSS VSS VSS VSS")));
}

#[test]
fn ota_ports_lie_on_the_cell_edges() {
    let view = whole();
    let b = view.layout.bbox();
    assert_eq!(view.ports, ["VDD", "VSS", "INP", "INN", "OUT", "IBIAS", "TRIM0", "TRIM1", "TRIM2", "TRIM3"]);
    for port in &view.layout.ports {
        let r = port.rect;
        assert!(r.x0 == b.x0 || r.x1 == b.x1 || r.y0 == b.y0 || r.y1 == b.y1, "{} at {r:?} is inside {b:?}", port.name);
    }
    assert!(view.area_um2() <= 40_000.0, "{}", view.area_um2());
}

#[test]
fn ota_fold_node_wires_are_mirror_images() {
    let view = whole();
    let layout = &view.layout;
    let x = axis(layout);
    // the pair's drains up to the fold, and the DAC's sign switches up to the pair's drains
    let long = |net| {
        let longest = on_net(layout, METAL3, net).max_by_key(|r| r.height()).unwrap();
        let mut wires: Vec<Rect> = on_net(layout, METAL3, net).filter(|r| r.x0 == longest.x0 && r.height() > 5_000).collect();
        wires.sort_by_key(|r| r.y0);
        wires
    };
    let (f1, f2) = (long("F1"), long("F2"));
    assert_eq!(f1.len(), 2);
    assert_eq!(f2.len(), 2);
    for (a, b) in f1.iter().zip(&f2) {
        assert_eq!(mirrored(a, x), *b);
        assert!(a.x1 < x && b.x0 > x);
        for via in [VIA1, VIA2] {
            assert_eq!(inside(layout, via, "F1", a), inside(layout, via, "F2", b), "{}", via.name);
        }
    }
    assert!(f1[0].y1 > f1[1].y0, "the DAC's wire meets the fold's at the pair's drain straps");
}

#[test]
fn ota_cascode_wires_are_mirror_images() {
    let view = whole();
    let layout = &view.layout;
    let x = axis(layout);
    let ng = on_net(layout, METAL3, "NG").filter(|r| r.x1 < x).max_by_key(|r| r.height()).unwrap();
    let out = on_net(layout, METAL3, "OUT").find(|r| *r == mirrored(&ng, x));
    let out = out.expect("an OUT wire mirrors the NG wire");
    for via in [VIA1, VIA2] {
        assert_eq!(inside(layout, via, "NG", &ng), inside(layout, via, "OUT", &out), "{}", via.name);
    }
    assert_eq!(inside(layout, VIA2, "NG", &ng), 2);
}

#[test]
fn ota_diffusion_lies_within_20_um_of_a_tie() {
    let view = whole();
    let reach = tie_reach(&view.layout).unwrap();
    println!("{reach}");
    reach.check().unwrap();
    let substrate = reach.substrate.as_ref().unwrap();
    let well = reach.well.as_ref().unwrap();
    assert!(substrate.distance <= LU_B as f64 && well.distance <= LU_A as f64);
}

#[test]
fn ota_names_each_net_once() {
    let view = whole();
    let mut names: Vec<&str> = view.layout.labels.iter().map(|(n, _, _)| n.as_str()).collect();
    names.extend(view.layout.ports.iter().map(|p| p.name.as_str()));
    let count = names.len();
    names.sort();
    names.dedup();
    assert_eq!(names.len(), count, "a net is named twice: {names:?}");
    for inner in ["F1", "F2", "T", "NG", "NM", "PB1", "PB2", "C1", "C2", "PXA", "PXB"] {
        assert!(names.contains(&inner), "{inner} is not named");
    }
}

#[test]
fn ota_vdd_reaches_both_sides_of_the_fold_ring() {
    let view = whole();
    let layout = &view.layout;
    let x = axis(layout);
    let rail = on_net(layout, METAL4, "VDD").max_by_key(|r| r.width()).unwrap();
    assert_eq!(rail.x0 + rail.x1, 2 * x);
    let left = on_net(layout, VIA3, "VDD").filter(|r| r.x1 < x).count();
    let right = on_net(layout, VIA3, "VDD").filter(|r| r.x0 > x).count();
    assert_eq!(left, right);
    assert!(left >= 2, "{left} vias into the rail on each side");
}

#[test]
fn matched_wires_inside_the_cells_are_mirror_images() {
    use spar_weave::cells;
    for (cell, bar, nets) in [("ota_fold", "G", ["D4", "D5"]), ("ota_mirror", "NM", ["C1", "C2"]), ("ota_bias", "PB1", ["PXA", "PXB"])] {
        let view = cells::by_name(cell, &OtaSizes::default()).unwrap();
        let layout = &view.layout;
        let bar = view.layout.ports.iter().find(|p| p.name == bar).unwrap().rect;
        let x = (bar.x0 + bar.x1) / 2;
        let longest = |net| on_net(layout, METAL3, net).max_by_key(|r| r.height()).unwrap();
        let (a, b) = (longest(nets[0]), longest(nets[1]));
        assert_eq!(mirrored(&a, x), b, "{cell}");
        for via in [VIA1, VIA2] {
            assert_eq!(inside(layout, via, nets[0], &a), inside(layout, via, nets[1], &b), "{cell} {}", via.name);
        }
    }
}
