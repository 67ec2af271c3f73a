use std::path::Path;
use std::process::Command;

use spar_weave::cells::{self, OtaSizes, FUSE_READ_PORTS};
use spar_weave::design::fuse::FuseBit;
use spar_weave::layout::geom::Rect;
use spar_weave::layout::tech::{Layer, METAL1, METAL3, METAL4, VIA2, VIA3};
use spar_weave::layout::Layout;
use spar_weave::views::CellView;

fn drawn() -> CellView {
    cells::fuse_read(&OtaSizes::default()).unwrap()
}

/// A device line whose terminals are all on one net.
fn shorted(line: &str) -> bool {
    let tokens: Vec<&str> = line.split_whitespace().collect();
    let model = tokens.iter().position(|t| t.starts_with("sg13_hv_") || *t == "rppd").unwrap();
    tokens[1..model].iter().all(|net| *net == tokens[1])
}

fn on_net<'a>(layout: &'a Layout, layer: Layer, net: &'a str) -> impl Iterator<Item = Rect> + 'a {
    layout.shapes.iter().filter(move |s| s.layer == layer && s.net.as_deref() == Some(net)).map(|s| s.rect)
}

fn mirrored(r: &Rect, twice_axis: i64) -> Rect {
    Rect::new(twice_axis - r.x1, r.y0, twice_axis - r.x0, r.y1)
}

#[test]
fn devices_are_the_read_path_of_the_bit() {
    let view = drawn();
    let schematic: Vec<String> = FuseBit::new()
        .unwrap()
        .devices()
        .unwrap()
        .iter()
        .take_while(|d| d.name != "MG1")
        .flat_map(|d| d.spice().lines().map(String::from).collect::<Vec<_>>())
        .collect();
    let members: Vec<String> = view.devices.iter().filter(|l| !shorted(l)).cloned().collect();
    assert_eq!(members, schematic);

    // one dummy at each end of both rows and of the reference
    let dummies: Vec<&String> = view.devices.iter().filter(|l| shorted(l)).collect();
    assert_eq!(dummies.len(), 6, "{dummies:?}");
    assert_eq!(dummies.iter().filter(|l| l.contains(" rppd ")).count(), 2);
    assert_eq!(view.ports, FUSE_READ_PORTS);
}

#[test]
fn ports_stand_at_the_edges() {
    let view = drawn();
    let outline = view.layout.bbox();
    let port = |name: &str| view.layout.ports.iter().find(|p| p.name == name).unwrap().clone();
    for name in ["F", "READ", "REF"] {
        let p = port(name);
        assert_eq!((p.layer, p.rect.x1), (METAL4, outline.x1), "{name}");
    }
    let ibias = port("IBIAS");
    assert_eq!((ibias.layer, ibias.rect.x0), (METAL4, outline.x0));

    // READ between F and REF, so that its edges reach both alike
    let y = |name: &str| port(name).rect.center().y;
    assert!(y("F") < y("READ") && y("READ") < y("REF"));

    // the rails on the ring sides at the top and bottom edges, inside the well and the thick oxide
    let (vdd, vss) = (port("VDD"), port("VSS"));
    assert_eq!((vdd.layer, vss.layer), (METAL1, METAL1));
    assert!(outline.y1 - vdd.rect.y1 <= 620 && vss.rect.y0 - outline.y0 <= 270, "{vdd:?} {vss:?}");
}

#[test]
fn drains_of_the_sources_run_as_mirror_images() {
    let view = drawn();
    let layout = &view.layout;
    let strap = layout.labels.iter().find(|(name, _, _)| name == "SF").unwrap().2;
    let twice_axis = strap.x0 + strap.x1;
    let mut sf: Vec<Rect> = on_net(layout, METAL3, "SF").map(|r| mirrored(&r, twice_axis)).collect();
    let mut sr: Vec<Rect> = on_net(layout, METAL3, "SR").collect();
    sf.sort();
    sr.sort();
    assert_eq!(sf.len(), 1);
    assert_eq!(sf, sr);

    // the vias stand in mirror image along x, on straps of their own heights
    let across = |vias: Vec<Rect>| {
        let mut xs: Vec<(i64, i64)> = vias.iter().map(|r| (r.x0, r.x1)).collect();
        xs.sort();
        xs
    };
    let sf = across(on_net(layout, VIA2, "SF").map(|r| mirrored(&r, twice_axis)).collect());
    assert_eq!(sf.len(), 2);
    assert_eq!(sf, across(on_net(layout, VIA2, "SR").collect()));
    assert_eq!(on_net(layout, VIA3, "SF").count() + on_net(layout, VIA3, "SR").count(), 0);
}

#[test]
fn spar_check_passes_on_the_built_cell() {
    let out = Path::new(env!("CARGO_TARGET_TMPDIR")).join("fuse_read");
    let _ = std::fs::remove_dir_all(&out);
    cells::build(&["fuse_read".to_string()], &OtaSizes::default(), &out).unwrap();
    let run = Command::new(env!("CARGO_BIN_EXE_spar"))
        .arg("check")
        .arg(out.join("gds/fuse_read.gds"))
        .arg(out.join("intent/fuse_read.toml"))
        .output()
        .unwrap();
    let report = String::from_utf8_lossy(&run.stdout);
    assert!(run.status.success(), "{report}{}", String::from_utf8_lossy(&run.stderr));
    for line in [
        "pattern sources: BCBCBCBCBCACBCBCBCBCB drawn as in the manifest: pass",
        "pattern select: ABBA drawn as in the manifest: pass",
        "wiring rref: 4 units between REF and VSS in series, the manifest has 4 in series: pass",
        "dummies rref: left 1, right 1 (need 1): pass",
    ] {
        assert!(report.lines().any(|l| l == line), "{line}\n{report}");
    }
    let _ = std::fs::remove_dir_all(&out);
}
