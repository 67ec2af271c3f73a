use std::collections::{BTreeMap, BTreeSet};

use spar_weave::cells::{self, OtaSizes};
use spar_weave::layout::geom::Rect;
use spar_weave::layout::Layout;
use spar_weave::layout::tech::*;
use spar_weave::views::CellView;

fn comparator() -> CellView {
    cells::fuse_comparator(&OtaSizes::default()).expect("the comparator draws")
}

/// x of the comparator's axis: the middle of the input pair's TS strap.
fn axis(view: &CellView) -> i64 {
    let (_, _, strap) = view.layout.labels.iter().find(|(net, _, _)| net == "TS").expect("TS is labelled");
    (strap.x0 + strap.x1) / 2
}

fn mirrored(r: &Rect, axis: i64) -> Rect {
    Rect::new(2 * axis - r.x1, r.y0, 2 * axis - r.x0, r.y1)
}

fn on_net(layout: &Layout, layer: Layer, net: &str) -> BTreeSet<Rect> {
    layout.on(layer).filter(|s| s.net.as_deref() == Some(net)).map(|s| s.rect).collect()
}

fn image(shapes: &BTreeSet<Rect>, axis: i64) -> BTreeSet<Rect> {
    shapes.iter().map(|r| mirrored(r, axis)).collect()
}

#[test]
fn every_device_from_mg1_on_as_in_the_schematic() {
    let view = comparator();
    let bit = OtaSizes::default().fuse;
    let schematic: Vec<String> = bit.comparator_devices().unwrap().iter().map(|d| d.spice()).collect();
    assert_eq!(schematic.len(), 40);
    assert_eq!(view.devices[..schematic.len()], schematic[..]);

    // the rest are the input pair's dummies, shorted on VDD
    let dummies = &view.devices[schematic.len()..];
    assert_eq!(dummies.len(), 2);
    assert!(dummies.iter().all(|line| line.split_whitespace().skip(1).take(4).all(|net| net == "VDD")), "{dummies:?}");
    assert_eq!(view.ports, ["VDD", "VSS", "F", "REF", "READ", "CLK", "Q"]);
}

#[test]
fn read_reaches_the_pass_gate_alone() {
    // gates by net, and the READ columns of MT1 and MT2 as READ's only Metal1
    let view = comparator();
    let gates = |net: &str| view.layout.on(GATPOLY).filter(|s| s.net.as_deref() == Some(net)).count();
    for (net, count) in [("READ", 0), ("CLK", 6), ("CLKB", 2), ("RH", 4), ("RHB", 2)] {
        assert_eq!(gates(net), count, "{net}");
    }
    assert_eq!(on_net(&view.layout, METAL1, "READ").len(), 2);
}

#[test]
fn the_hold_nets_are_labelled() {
    let view = comparator();
    for (net, layer) in [("CLKB", METAL4), ("RH", METAL4), ("RHB", METAL4), ("NK1", METAL1), ("NK2", METAL1)] {
        assert!(view.layout.labels.iter().any(|(name, on, _)| name == net && *on == layer), "{net}");
    }
}

#[test]
fn inputs_at_the_left_edge_and_q_at_the_right() {
    let view = comparator();
    let outline = view.layout.bbox();
    for port in &view.layout.ports {
        match port.name.as_str() {
            "F" | "REF" | "READ" | "CLK" => assert_eq!(port.rect.x0, outline.x0, "{}", port.name),
            "Q" => assert_eq!(port.rect.x1, outline.x1),
            _ => {}
        }
    }
}

#[test]
fn comparator_devices_stand_mirror_symmetric() {
    // diffusion and gates within reach of the axis, O1 and O2 exchanged: the input pair and its
    // dummies, the comparator and its inverters, but neither the clock gate nor the latch
    let view = comparator();
    let x = axis(&view);
    let reach = 9_100;
    let near = |r: &Rect| r.x0 >= x - reach && r.x1 <= x + reach;
    let swap = |net: &str| match net {
        "O1" => "O2".to_string(),
        "O2" => "O1".to_string(),
        other => other.to_string(),
    };
    for (layer, count) in [(ACTIV, 16), (GATPOLY, 24)] {
        let drawn: BTreeSet<(Rect, Option<String>)> =
            view.layout.on(layer).filter(|s| near(&s.rect)).map(|s| (s.rect, s.net.clone())).collect();
        let image: BTreeSet<(Rect, Option<String>)> = drawn.iter().map(|(r, net)| (mirrored(r, x), net.as_deref().map(swap))).collect();
        assert_eq!(drawn.len(), count, "{}", layer.name);
        assert_eq!(drawn, image, "{}", layer.name);
    }
}

#[test]
fn x1_and_x2_are_mirror_images() {
    // the straps of the pair lie on two tracks, so below them only
    let view = comparator();
    let layout = &view.layout;
    let x = axis(&view);
    let (_, _, ts) = layout.labels.iter().find(|(net, _, _)| net == "TS").unwrap();
    for layer in [METAL1, VIA1, METAL2, VIA2] {
        let below = |net| on_net(layout, layer, net).into_iter().filter(|r| r.y1 < ts.y0).collect::<BTreeSet<_>>();
        assert_eq!(image(&below("X1"), x), below("X2"), "{}", layer.name);
    }
    for layer in [METAL3, VIA3, METAL4] {
        assert!(!on_net(layout, layer, "X1").is_empty(), "{}", layer.name);
        assert_eq!(image(&on_net(layout, layer, "X1"), x), on_net(layout, layer, "X2"), "{}", layer.name);
    }
}

#[test]
fn o1_and_o2_are_matched() {
    // the cross-coupled gates make the two wires cross the axis, so their Metal4 tracks lie one
    // pitch apart: below Metal3 they are mirror images, above it they agree in length and vias
    let view = comparator();
    let layout = &view.layout;
    let x = axis(&view);
    for layer in [METAL1, VIA1, METAL2, VIA2] {
        assert_eq!(image(&on_net(layout, layer, "O1"), x), on_net(layout, layer, "O2"), "{}", layer.name);
    }
    let area = |layer, net| on_net(layout, layer, net).iter().map(Rect::area).sum::<i128>();
    for layer in [METAL3, METAL4] {
        assert!(area(layer, "O1") > 0);
        assert_eq!(area(layer, "O1"), area(layer, "O2"), "{}", layer.name);
    }
    assert_eq!(on_net(layout, VIA3, "O1").len(), on_net(layout, VIA3, "O2").len());
}

/// Length along which each other net's Metal4 runs on the next track beside `net`'s.
fn beside(layout: &Layout, net: &str) -> BTreeMap<String, i64> {
    let pitch = 300 + MN_B;
    let mut found = BTreeMap::new();
    for own in on_net(layout, METAL4, net) {
        for other in layout.on(METAL4).filter(|s| s.net.as_deref() != Some(net)) {
            let r = other.rect;
            let run = own.x1.min(r.x1) - own.x0.max(r.x0);
            if r.height() == own.height() && (r.y0 - own.y0).abs() == pitch && run > 0 {
                *found.entry(other.net.clone().unwrap_or_default()).or_insert(0) += run;
            }
        }
    }
    found
}

#[test]
fn o1_and_o2_have_the_same_neighbours_in_metal4() {
    let view = comparator();
    let swap = |net: &str| match net {
        "X1" => "X2".to_string(),
        "X2" => "X1".to_string(),
        other => other.to_string(),
    };
    let left: BTreeMap<String, i64> = beside(&view.layout, "O1").into_iter().map(|(net, run)| (swap(&net), run)).collect();
    let right = beside(&view.layout, "O2");
    assert!(left.get("ENB").is_some_and(|run| *run > 5_000), "{left:?}");
    assert_eq!(left, right);
}
