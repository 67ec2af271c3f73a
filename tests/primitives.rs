use std::fs;
use std::path::PathBuf;
use std::process::Command;

use spar_weave::cells::{self, OtaSizes};
use spar_weave::layout::geom::{parse_um, Rect};
use spar_weave::layout::Layout;
use spar_weave::layout::matched::{Abba, CommonCentroid, Interdigitated};
use spar_weave::layout::mos::{HvNmos, HvPmos, Mos};
use spar_weave::layout::tap::{GuardRing, NTap, PTap, Tap};
use spar_weave::layout::tech;

fn scratch(name: &str) -> PathBuf {
    let dir = std::env::temp_dir().join(format!("spar-test-{}-{name}", std::process::id()));
    let _ = fs::remove_dir_all(&dir);
    dir
}

fn files_under(dir: &PathBuf) -> usize {
    fn walk(p: &std::path::Path) -> usize {
        match fs::read_dir(p) {
            Ok(entries) => entries.flatten().map(|e| if e.path().is_dir() { walk(&e.path()) } else { 1 }).sum(),
            Err(_) => 0,
        }
    }
    walk(dir)
}

// model range, at each limit and one grid step past it

#[test]
fn finger_width_range() {
    assert!(Mos::<HvNmos>::new(300, 1000, 1).is_ok());
    assert!(Mos::<HvNmos>::new(10_000, 1000, 1).is_ok());
    let narrow = Mos::<HvNmos>::new(295, 1000, 1).unwrap_err();
    assert!(narrow.0.contains("outside the model range"), "{narrow}");
    let wide = Mos::<HvPmos>::new(10_005, 1000, 1).unwrap_err();
    assert!(wide.0.contains("outside the model range"), "{wide}");
}

#[test]
fn length_range_differs_by_type() {
    assert!(Mos::<HvNmos>::new(1000, 450, 1).is_ok());
    assert!(Mos::<HvNmos>::new(1000, 445, 1).is_err());
    assert!(Mos::<HvPmos>::new(1000, 400, 1).is_ok());
    assert!(Mos::<HvPmos>::new(1000, 395, 1).is_err());
    assert!(Mos::<HvNmos>::new(1000, 10_000, 1).is_ok());
    assert!(Mos::<HvNmos>::new(1000, 10_005, 1).is_err());
    assert!(Mos::<HvPmos>::new(1000, 10_005, 1).is_err());
}

#[test]
fn off_grid_sizes_are_refused() {
    let e = Mos::<HvNmos>::new(1002, 1000, 1).unwrap_err();
    assert!(e.0.contains("off the 5 nm grid"), "{e}");
    assert!(Mos::<HvNmos>::new(1000, 1001, 1).is_err());
    assert!(Mos::<HvNmos>::split(80_002, 1000, 10_000, 4).is_err());
}

#[test]
fn off_grid_shape_is_refused_not_rounded() {
    let mut layout = Layout::new("t");
    let e = layout.add(tech::METAL1, Rect::new(0, 0, 1002, 500), Some("A")).unwrap_err();
    assert!(e.0.contains("off the 5 nm grid"), "{e}");
    assert!(layout.shapes.is_empty());
    assert!(layout.add(tech::METAL1, Rect::new(0, 0, 1005, 500), Some("A")).is_ok());
}

#[test]
fn abba_needs_two_even_groups() {
    for fingers in [2, 6, 10] {
        let device = Mos::<HvNmos>::new(10_000, 1000, fingers).unwrap();
        let e = CommonCentroid::<Abba, HvNmos>::new(device, 1).unwrap_err();
        assert!(e.0.contains("A B B A"), "{e}");
    }
    let device = Mos::<HvNmos>::new(10_000, 1000, 8).unwrap();
    let pair = CommonCentroid::<Abba, HvNmos>::new(device, 1).unwrap();
    assert_eq!(pair.units(), vec![(0, 4), (1, 4), (1, 4), (0, 4)]);
}

#[test]
fn interdigitation_is_mirrored_and_balanced() {
    let device = Mos::<HvPmos>::new(10_000, 2000, 8).unwrap();
    let group = Interdigitated::<HvPmos, 2>::new(device, 1).unwrap();
    let units = group.units();
    assert_eq!(units.iter().map(|u| u.0).collect::<Vec<_>>(), vec![0, 1, 0, 1, 1, 0, 1, 0]);
    for d in 0..2 {
        assert_eq!(units.iter().filter(|u| u.0 == d).map(|u| u.1).sum::<u32>(), 8);
    }
    assert!(Interdigitated::<HvPmos, 2>::new(Mos::new(10_000, 2000, 6).unwrap(), 1).is_err());
}

#[test]
fn taps_and_rings_refuse_room_for_no_contact() {
    assert!(Tap::<PTap>::new(300, 300).is_ok());
    assert!(Tap::<PTap>::new(295, 300).is_err());
    assert!(GuardRing::<NTap>::new(300).is_ok());
    assert!(GuardRing::<NTap>::new(295).is_err());
    assert!(GuardRing::<PTap>::new(302).is_err());
}

#[test]
fn lengths_parse_exactly() {
    assert_eq!(parse_um("80").unwrap(), 80_000);
    assert_eq!(parse_um("0.45").unwrap(), 450);
    assert_eq!(parse_um("1.000").unwrap(), 1000);
    assert!(parse_um("0.0005").is_err());
    assert!(parse_um("").is_err());
    assert!(parse_um("1e3").is_err());
    assert!(parse_um("ten").is_err());
}

#[test]
fn a_bad_size_writes_no_file() {
    let out = scratch("badsize");
    let mut sizes = OtaSizes::default();
    sizes.set("pair_w=80.002").unwrap();
    assert!(cells::build(&[], &sizes, &out).is_err());
    assert_eq!(files_under(&out), 0);

    // the pair is valid, the fold is not: nothing at all is written
    let mut sizes = OtaSizes::default();
    sizes.set("fold_l=0.395").unwrap();
    let e = cells::build(&[], &sizes, &out).unwrap_err();
    assert!(e.0.contains("model range"), "{e}");
    assert_eq!(files_under(&out), 0);
}

#[test]
fn unknown_sizes_and_cells_are_refused() {
    let mut sizes = OtaSizes::default();
    assert!(sizes.set("pair_x=3").is_err());
    assert!(sizes.set("pair_w").is_err());
    assert!(sizes.set("dummies=-1").is_err());
    assert!(cells::by_name("ota_nothing", &sizes).is_err());
}

fn spar() -> Command {
    Command::new(env!("CARGO_BIN_EXE_spar"))
}

#[test]
fn a_made_up_kit_is_refused() {
    assert!(tech::check_kit("ihp-sg13g2").is_ok());
    assert!(tech::check_kit("nokit").is_err());
    let out = scratch("nokit");
    let run = spar().args(["build", "--kit", "nokit", "--out"]).arg(&out).output().unwrap();
    assert!(!run.status.success());
    assert!(String::from_utf8_lossy(&run.stderr).contains("nokit"));
    assert_eq!(files_under(&out), 0);
}

#[test]
fn command_line_off_grid_and_finger_errors() {
    let out = scratch("cli");
    let run = spar().args(["build", "--size", "pair_w=80.002", "--out"]).arg(&out).output().unwrap();
    assert!(!run.status.success());
    assert!(String::from_utf8_lossy(&run.stderr).contains("off the 5 nm grid"));
    let run = spar().args(["build", "--size", "pair_l=0.44", "--out"]).arg(&out).output().unwrap();
    assert!(!run.status.success());
    assert!(String::from_utf8_lossy(&run.stderr).contains("model range"));
    let run = spar().args(["build", "--bogus"]).output().unwrap();
    assert!(!run.status.success());
    assert_eq!(files_under(&out), 0);
}

#[test]
fn default_pair_keeps_the_offset_area() {
    let sizes = OtaSizes::default();
    let view = cells::ota_pair(&sizes).unwrap();
    let group = &view.manifest.groups[0];
    let area_um2 = (group.w_finger_nm * group.fingers as i64) as f64 * group.l_nm as f64 * 1e-6;
    assert!(area_um2 >= 80.0, "W L of each input device is {area_um2} um2");
    assert_eq!(group.fingers % 2, 0);
}

#[test]
fn ports_must_sit_on_their_own_metal() {
    let mut layout = Layout::new("t");
    layout.add(tech::METAL1, Rect::new(0, 0, 1000, 300), Some("A")).unwrap();
    layout.add(tech::GATPOLY, Rect::new(0, 1000, 1000, 1300), Some("B")).unwrap();
    use spar_weave::layout::Direction::Input;
    assert!(layout.add_port("B", Input, tech::METAL1, Rect::new(0, 0, 1000, 300)).is_err(), "another net's metal");
    assert!(layout.add_port("B", Input, tech::GATPOLY, Rect::new(0, 1000, 1000, 1300)).is_err(), "not a routing metal");
    assert!(layout.add_port("A", Input, tech::METAL1, Rect::new(0, 0, 1005, 300)).is_err(), "reaches past its metal");
    assert!(layout.add_port("A", Input, tech::METAL1, Rect::new(0, 0, 1000, 300)).is_ok());
    assert!(layout.add_port("A", Input, tech::METAL1, Rect::new(0, 0, 500, 300)).is_err(), "labelled twice");
}

#[test]
fn rows_refuse_what_they_cannot_wire() {
    use spar_weave::layout::row::{draw, RowNets};
    let nets = |gates: &[&str]| RowNets {
        source: "S".into(),
        gates: gates.iter().map(|g| g.to_string()).collect(),
        drains: vec!["D1".into(), "D2".into(), "D3".into()],
        rail: "VSS".into(),
    };
    let device = Mos::<HvNmos>::new(10_000, 1000, 2).unwrap();
    let three_gates = draw("t", &device, &[(0, 2), (1, 2), (2, 2)], 1, &nets(&["A", "B", "C"])).unwrap_err();
    assert!(three_gates.0.contains("two gate nets"), "{three_gates}");
    let odd = draw("t", &device, &[(0, 3)], 1, &nets(&["A", "B", "C"])).unwrap_err();
    assert!(odd.0.contains("even"), "{odd}");
    let missing = draw("t", &device, &[(5, 2)], 1, &nets(&["A", "B", "C"])).unwrap_err();
    assert!(missing.0.contains("no nets"), "{missing}");

    // four straps need room: 1.2 um fingers cannot hold them, 10 um fingers can
    let narrow = Mos::<HvNmos>::new(1200, 1000, 2).unwrap();
    let crowded = draw("t", &narrow, &[(0, 2), (1, 2), (2, 2)], 1, &nets(&["A", "A", "A"])).unwrap_err();
    assert!(crowded.0.contains("no room"), "{crowded}");
    assert!(draw("t", &device, &[(0, 2), (1, 2), (2, 2)], 1, &nets(&["A", "A", "A"])).is_ok());
}

#[test]
fn netlist_ports_and_labels_must_agree() {
    use spar_weave::views::intent::Manifest;
    use spar_weave::layout::matched::{draw_in_ring, Members};
    use spar_weave::views::CellView;
    let device = Mos::<HvNmos>::new(10_000, 1000, 4).unwrap();
    let pair = CommonCentroid::<Abba, HvNmos>::new(device, 1).unwrap();
    let members = Members {
        names: vec!["M1".into(), "M2".into()],
        gates: vec!["INP".into(), "INN".into()],
        drains: vec!["D1".into(), "D2".into()],
        source: "TAIL".into(),
        rail: "VSS".into(),
    };
    let drawn = draw_in_ring("t", pair.device(), &pair.units(), 1, &members).unwrap();
    let manifest = || Manifest { cell: "t".into(), kit: "ihp-sg13g2".into(), groups: vec![], arrays: vec![], rings: vec![] };
    let all = ["INP", "INN", "D1", "D2", "TAIL", "VSS"];
    assert!(CellView::new(drawn.clone(), &all, manifest(), "t").is_ok());
    let short = CellView::new(drawn.clone(), &all[..5], manifest(), "t").unwrap_err();
    assert!(short.0.contains("not a port"), "{short}");
    let extra = CellView::new(drawn, &["INP", "INN", "D1", "D2", "TAIL", "VSS", "OUT"], manifest(), "t").unwrap_err();
    assert!(extra.0.contains("not labelled"), "{extra}");
}

#[test]
fn split_finds_the_fewest_fingers_on_the_grid() {
    let pair = Mos::<HvNmos>::split(80_000, 1000, 10_000, 4).unwrap();
    assert_eq!((pair.fingers(), pair.w_finger()), (8, 10_000));
    let fold = Mos::<HvPmos>::split(320_000, 2000, 10_000, 4).unwrap();
    assert_eq!((fold.fingers(), fold.w_finger()), (32, 10_000));
    // 100 um: 12 fingers would be 8333.3 nm, so 16 fingers of 6.25 um
    let mirror = Mos::<HvNmos>::split(100_000, 4000, 10_000, 4).unwrap();
    assert_eq!((mirror.fingers(), mirror.w_finger()), (16, 6250));
    assert_eq!(mirror.w_total(), 100_000);
    // an odd count of grid steps never divides into an even finger count
    let e = Mos::<HvNmos>::split(40_005, 1000, 10_000, 4).unwrap_err();
    assert!(e.0.contains("no multiple of 4"), "{e}");
}

#[test]
fn a_tap_holds_its_contacts_inside_its_diffusion() {
    let mut layout = Layout::new("t");
    let rect = Tap::<PTap>::new(780, 780).unwrap().draw(&mut layout, 0, 0, "VSS").unwrap();
    let cuts: Vec<Rect> = layout.on(tech::CONT).map(|s| s.rect).collect();
    assert_eq!(cuts.len(), 2);
    for c in &cuts {
        assert_eq!((c.width(), c.height()), (tech::CNT_A, tech::CNT_A));
        assert!(rect.grow(-tech::CNT_C).contains(c), "Cnt.c");
    }
    let implant = layout.on(tech::PSD).next().unwrap().rect;
    assert!(implant.grow(-tech::CNT_G2).contains(&rect), "Cnt.g2");

    let mut well = Layout::new("t");
    Tap::<NTap>::new(300, 1000).unwrap().draw(&mut well, 0, 0, "VDD").unwrap();
    assert!(well.on(tech::PSD).next().is_none(), "an n+ tap has no pSD");
    assert_eq!(well.on(tech::CONT).count(), 3, "three cuts fit in 0.86 um");
}
