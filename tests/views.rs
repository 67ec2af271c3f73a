use std::collections::BTreeMap;
use std::fs;
use std::path::PathBuf;

use gds21::{GdsElement, GdsLibrary};
use lef21::LefLibrary;
use spar_weave::cells::{self, OtaSizes};
use spar_weave::layout::geom::Rect;
use spar_weave::layout::tech;

fn built(name: &str, test: &str) -> PathBuf {
    let out = std::env::temp_dir().join(format!("spar-views-{}-{test}-{name}", std::process::id()));
    let _ = fs::remove_dir_all(&out);
    cells::build(&[name.to_string()], &OtaSizes::default(), &out).unwrap();
    out
}

/// Rectangles of one layer in a flat GDS; any other element on that layer fails.
fn rects(lib: &GdsLibrary, layer: tech::Layer) -> Vec<Rect> {
    assert_eq!(lib.structs.len(), 1, "one flat cell");
    let mut found = Vec::new();
    for elem in &lib.structs[0].elems {
        match elem {
            GdsElement::GdsBoundary(b) if b.layer == layer.number && b.datatype == layer.datatype => {
                let xs: Vec<i64> = b.xy.iter().map(|p| p.x as i64).collect();
                let ys: Vec<i64> = b.xy.iter().map(|p| p.y as i64).collect();
                assert_eq!(b.xy.len(), 5, "rectangles only");
                let r = Rect::new(*xs.iter().min().unwrap(), *ys.iter().min().unwrap(), *xs.iter().max().unwrap(), *ys.iter().max().unwrap());
                assert_eq!(r.area(), {
                    let mut a: i128 = 0;
                    for i in 0..4 {
                        a += b.xy[i].x as i128 * b.xy[i + 1].y as i128 - b.xy[i + 1].x as i128 * b.xy[i].y as i128;
                    }
                    a.abs() / 2
                });
                found.push(r);
            }
            GdsElement::GdsBoundary(_) | GdsElement::GdsTextElem(_) => {}
            other => panic!("unexpected element {other:?}"),
        }
    }
    found
}

fn intersect(a: &Rect, b: &Rect) -> Option<Rect> {
    let r = Rect { x0: a.x0.max(b.x0), y0: a.y0.max(b.y0), x1: a.x1.min(b.x1), y1: a.y1.min(b.y1) };
    (!r.is_empty()).then_some(r)
}

/// Channels: GatPoly over Activ, each one finger.
fn channels(lib: &GdsLibrary) -> Vec<Rect> {
    let poly = rects(lib, tech::GATPOLY);
    let active = rects(lib, tech::ACTIV);
    let mut found: Vec<Rect> = Vec::new();
    for p in &poly {
        for a in &active {
            if let Some(c) = intersect(p, a) {
                if !found.contains(&c) {
                    found.push(c);
                }
            }
        }
    }
    found
}

/// (instance, w in um, l in um, ng) of the MOS devices of the SPICE view.
fn spice_devices(text: &str) -> Vec<(String, f64, f64, u32)> {
    let mut devices = Vec::new();
    for line in text.lines().filter(|l| l.starts_with('X') && l.contains(" sg13_hv_")) {
        let words: Vec<&str> = line.split_whitespace().collect();
        let param = |key: &str| -> String {
            words.iter().find_map(|w| w.strip_prefix(&format!("{key}="))).unwrap_or_else(|| panic!("{key} missing in {line}")).to_string()
        };
        let w: f64 = param("w").trim_end_matches('u').parse().unwrap();
        let l: f64 = param("l").trim_end_matches('u').parse().unwrap();
        let ng: u32 = param("ng").parse().unwrap();
        devices.push((words[0].to_string(), w, l, ng));
    }
    devices
}

const CELLS: [&str; 5] = ["ota_pair", "ota_fold", "ota_tail", "ota_mirror", "ota_bias"];

/// Channels read back from the GDS against the SPICE view: one per finger, dummies included, and
/// the same total width at each gate length. Where members share one Activ, their fingers are on it.
fn check_against_spice(name: &str, shared: Option<([&str; 2], u32)>) {
    let out = built(name, "spice");
    let lib = GdsLibrary::load(out.join(format!("gds/{name}.gds"))).unwrap();
    let spice = fs::read_to_string(out.join(format!("spice/{name}.spice"))).unwrap();
    let devices = spice_devices(&spice);
    let chans = channels(&lib);

    let fingers: u32 = devices.iter().map(|d| d.3).sum();
    assert_eq!(chans.len() as u32, fingers, "{name}: one channel per finger");
    let mut drawn: BTreeMap<i64, i64> = BTreeMap::new();
    for c in &chans {
        *drawn.entry(c.width()).or_default() += c.height();
    }
    let mut listed: BTreeMap<i64, i64> = BTreeMap::new();
    for d in &devices {
        *listed.entry((d.2 * 1000.0).round() as i64).or_default() += (d.1 * 1000.0).round() as i64;
    }
    assert_eq!(drawn, listed, "{name}: width at each length, drawn against listed");

    if let Some((members, matched_fingers)) = shared {
        let active = rects(&lib, tech::ACTIV);
        let row = active.iter().filter(|a| chans.iter().any(|c| a.contains(c))).max_by_key(|a| a.width()).unwrap();
        let on_row = chans.iter().filter(|c| row.contains(c)).count() as u32;
        let member_fingers: u32 =
            devices.iter().filter(|d| members.iter().any(|m| d.0 == format!("X{m}"))).map(|d| d.3).sum();
        assert_eq!(on_row, member_fingers, "{name}");
        assert_eq!(member_fingers, matched_fingers, "{name}");
    }
}

#[test]
fn pair_gds_matches_its_spice_view() {
    check_against_spice("ota_pair", Some((["M1", "M2"], 24)));
}

#[test]
fn fold_gds_matches_its_spice_view() {
    check_against_spice("ota_fold", Some((["M4", "M5"], 128)));
}

#[test]
fn mirror_tail_and_bias_gds_match_their_spice_views() {
    check_against_spice("ota_mirror", Some((["M10", "M11"], 48)));
    check_against_spice("ota_bias", Some((["M12", "M14"], 8)));
    check_against_spice("ota_tail", None);
}

#[test]
fn every_shape_is_on_the_grid_and_ports_are_labelled() {
    for name in CELLS {
        let out = built(name, "grid");
        let lib = GdsLibrary::load(out.join(format!("gds/{name}.gds"))).unwrap();
        let mut labels = Vec::new();
        let mut texts = Vec::new();
        for elem in &lib.structs[0].elems {
            match elem {
                GdsElement::GdsBoundary(b) => {
                    assert!(b.xy.iter().all(|p| p.x % 5 == 0 && p.y % 5 == 0), "{name}: off-grid point");
                }
                GdsElement::GdsTextElem(t) => {
                    assert!(matches!((t.layer, t.texttype), (8, 2) | (10, 2) | (8, 25) | (10, 25)), "{name}: label {} off the pin and text layers", t.string);
                    if t.texttype == 2 {
                        labels.push(t.string.clone());
                    } else {
                        texts.push(t.string.clone());
                    }
                }
                _ => {}
            }
        }
        let spice = fs::read_to_string(out.join(format!("spice/{name}.spice"))).unwrap();
        let subckt = spice.lines().find(|l| l.starts_with(".subckt")).unwrap();
        let mut ports: Vec<String> = subckt.split_whitespace().skip(2).map(String::from).collect();
        ports.sort();
        labels.sort();
        assert_eq!(labels, ports, "{name}: pins");

        // text names every port, and inner nets only where the SPICE view has them
        for port in &ports {
            assert!(texts.contains(port), "{name}: no text on {port}");
        }
        for inner in texts.iter().filter(|t| !ports.contains(t)) {
            assert!(spice.lines().any(|l| l.starts_with('X') && l.split_whitespace().any(|w| w == inner)), "{name}: text {inner} names no net");
        }
    }
}

#[test]
fn lef_reads_back() {
    let cases: [(&str, &[&str]); 5] = [
        ("ota_pair", &["INP", "INN", "D1", "D2", "TAIL", "VSS"]),
        ("ota_fold", &["G", "GC", "D4", "D5", "D6", "D7", "VDD"]),
        ("ota_tail", &["IBIAS", "T", "PB2", "VSS"]),
        ("ota_mirror", &["NG", "NM", "OUT", "VSS"]),
        ("ota_bias", &["PB1", "PB2", "VDD", "VSS"]),
    ];
    for (name, ports) in cases {
        let out = built(name, "lef");
        let lef = LefLibrary::open(out.join(format!("lef/{name}.lef"))).unwrap();
        assert_eq!(lef.macros.len(), 1);
        let mac = &lef.macros[0];
        assert_eq!(mac.name, name);
        let pins: Vec<&str> = mac.pins.iter().map(|p| p.name.as_str()).collect();
        assert_eq!(pins, ports);

        let lib = GdsLibrary::load(out.join(format!("gds/{name}.gds"))).unwrap();
        let metals = [tech::METAL1, tech::METAL2, tech::METAL3, tech::METAL4];
        let all: Vec<Rect> = metals.iter().flat_map(|m| rects(&lib, *m)).collect();
        let bbox = all.iter().skip(1).fold(all[0], |a, r| a.union(r));
        let (w, h) = mac.size.unwrap();
        let w_nm = (w * lef21::LefDecimal::from(1000)).to_string().parse::<f64>().unwrap() as i64;
        let h_nm = (h * lef21::LefDecimal::from(1000)).to_string().parse::<f64>().unwrap() as i64;
        assert!(w_nm >= bbox.width() && h_nm >= bbox.height(), "{name}: LEF size holds its metal");

        // every metal rectangle appears once, under a pin or an obstruction
        let mut per_layer: BTreeMap<String, usize> = BTreeMap::new();
        for pin in &mac.pins {
            for port in &pin.ports {
                for layer in &port.layers {
                    *per_layer.entry(layer.layer_name.clone()).or_default() += layer.geometries.len();
                }
            }
        }
        for layer in &mac.obs {
            *per_layer.entry(layer.layer_name.clone()).or_default() += layer.geometries.len();
        }
        for m in metals {
            assert_eq!(per_layer.get(m.name).copied().unwrap_or(0), rects(&lib, m).len(), "{name}: {}", m.name);
        }
    }
}

#[test]
fn a_garbled_gds_does_not_read() {
    let out = built("ota_pair", "garbled");
    let path = out.join("gds/ota_pair.gds");
    let mut bytes = fs::read(&path).unwrap();
    bytes.truncate(bytes.len() / 2);
    fs::write(&path, &bytes).unwrap();
    assert!(GdsLibrary::load(&path).is_err());
}
