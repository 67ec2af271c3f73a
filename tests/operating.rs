use std::path::{Path, PathBuf};
use std::process::Command;

use spar_weave::design::characterise::{self, Bench};
use spar_weave::sim::ngspice::{self, SS_HOT, TT};
use spar_weave::design::ota::{self, Bias, Headroom, Process, Targets, SOURCE_MARGIN};

fn scratch(name: &str) -> PathBuf {
    let dir = Path::new(env!("CARGO_TARGET_TMPDIR")).join(name);
    let _ = std::fs::remove_dir_all(&dir);
    dir
}

fn committed() -> Process {
    characterise::load_process(Path::new("views/kprime.toml")).unwrap()
}

fn row(device: &str, vds: f64, vdss: f64) -> Headroom {
    Headroom { device: device.into(), corner: "tt", bias: Bias::Quiescent, vds, vdss }
}

#[test]
fn headroom_just_either_side_of_the_margin() {
    assert!(ota::judge(&[row("M4", 0.3 + SOURCE_MARGIN + 1e-4, 0.3)]).is_ok());
    let e = ota::judge(&[row("M4", 0.3 + SOURCE_MARGIN - 1e-4, 0.3)]).unwrap_err();
    assert!(e.0.contains("M4 at tt (quiescent)"), "{e}");
    assert!(ota::judge(&[row("M4", f64::NAN, 0.3)]).is_err());
}

#[test]
fn headroom_names_the_failing_source_in_either_order() {
    let good = row("M10", 0.6, 0.2);
    let bad = row("M11", 0.25, 0.2);
    for rows in [vec![good.clone(), bad.clone()], vec![bad.clone(), good.clone()]] {
        let e = ota::judge(&rows).unwrap_err();
        assert!(e.0.contains("M11") && !e.0.contains("M10"), "{e}");
        assert!(e.0.contains("short by 50 mV"), "{e}");
    }
}

#[test]
fn drops_of_0_2_v_are_refused() {
    let mut process = committed();
    process.drop_r1 = 0.2;
    process.drop_r2 = 0.2;
    let design = ota::size(&Targets::default(), &process).unwrap();
    let e = ota::check_operating_point(&design, &scratch("drops_0_2")).unwrap_err();
    for device in ["M4", "M5", "M10", "M11"] {
        assert!(e.0.contains(&format!("{device} at ss_hot (quiescent)")), "{e}");
    }
}

#[test]
fn committed_design_holds_every_source() {
    let design = ota::size(&Targets::default(), &committed()).unwrap();
    let rows = ota::check_operating_point(&design, &scratch("committed")).unwrap();
    assert_eq!(rows.len(), 3 * (8 + 2 + 2 + 1));
    let tail = rows.iter().filter(|r| r.bias == Bias::LowInput).count();
    assert_eq!(tail, 3);
}

#[test]
fn fitted_s1_reproduces_gm1() {
    let process = committed();
    let design = ota::size(&Targets::default(), &process).unwrap();
    let (w, l, fingers) = design.geometry("M1");
    assert!(w * l >= 80e-12, "W1 L1 is {} um2", w * l * 1e12);

    // the input device alone, at the OTA's own operating point at ss_hot
    let dir = scratch("gm1");
    let op = ota::operating_point(&design, &SS_HOT, Bias::Quiescent, &dir).unwrap();
    let m1 = op.devices["M1"];
    let bench = Bench { p_type: false, w, l, fingers, id: design.sized.i3 / 2.0, vds: m1.vds, vsb: op.nodes["t"] };
    let fit = characterise::sweep(&bench, &SS_HOT, &dir.join("sweep")).unwrap();
    let predicted = (2.0 * process.k.input * (w / l) * bench.id).sqrt();
    assert!((predicted / fit.gm - 1.0).abs() <= 0.02, "{predicted} against {}", fit.gm);
}

#[test]
fn kprime_against_a_hand_calculation() {
    // 40 um by 1 um at 25 uA: K' from the model's gm and from the slope of the swept current
    let bench = Bench { p_type: false, w: 40e-6, l: 1e-6, fingers: 4, id: 25e-6, vds: 1.5, vsb: 0.4 };
    let fit = characterise::sweep(&bench, &TT, &scratch("kprime_hand")).unwrap();
    let gm_by_slope = (fit.id_high - fit.id_low) / (2.0 * characterise::GATE_STEP);
    let by_hand = gm_by_slope * gm_by_slope * 1e-6 / (2.0 * 25e-6 * 40e-6);
    assert!((fit.kprime() / by_hand - 1.0).abs() < 0.02, "{} against {by_hand}", fit.kprime());

    // the committed record agrees with its own printed gm, Id, W and L
    let tables = characterise::read_tables(&std::fs::read_to_string("views/kprime.toml").unwrap(), "kprime").unwrap();
    let input = &tables["ss_hot.input"];
    let hand = input["gm"].powi(2) * input["l"] / (2.0 * input["id"] * input["w"]);
    assert!((hand / input["kprime"] - 1.0).abs() < 1e-3);
    assert!((input["kprime_by_slope"] / input["kprime"] - 1.0).abs() < 0.02);
}

#[test]
fn pmos_kprime_by_slope_agrees() {
    let bench = Bench { p_type: true, w: 100e-6, l: 2e-6, fingers: 10, id: 20e-6, vds: 0.5, vsb: 0.0 };
    let fit = characterise::sweep(&bench, &TT, &scratch("kprime_pmos")).unwrap();
    assert!((fit.kprime() / fit.kprime_by_slope() - 1.0).abs() < 0.02);
}

#[test]
fn sweep_output_missing_or_garbled_fails() {
    let bench = Bench { p_type: false, w: 40e-6, l: 1e-6, fingers: 4, id: 25e-6, vds: 1.5, vsb: 0.4 };
    assert!(characterise::read_sweep(&bench, "").is_err());
    let garbled = "dev.ids = 2.5e-5\ndev.gm = \n";
    assert!(characterise::read_sweep(&bench, garbled).is_err());
    let mut full = String::new();
    full.push_str("dev.ids = 2.5e-5\n");
    for (k, v) in [("gm", 3e-4), ("gds", 1e-6), ("vds", 1.5), ("vgs", 0.9), ("vdss", 0.2), ("vth", 0.7)] {
        full.push_str(&format!("dev.{k} = {v}\n"));
    }
    full.push_str("sweep.id_low = 2.4e-5\nsweep.id_high = 2.6e-5\n");
    assert!(characterise::read_sweep(&bench, &full).is_ok());
    // a current that fell with the gate drive, and one that missed the target
    assert!(characterise::read_sweep(&bench, &full.replace("2.6e-5", "2.3e-5")).is_err());
    assert!(characterise::read_sweep(&bench, &full.replace("dev.ids = 2.5e-5", "dev.ids = 2.6e-5")).is_err());
}

#[test]
fn kprime_record_missing_or_garbled_fails() {
    let text = std::fs::read_to_string("views/kprime.toml").unwrap();
    assert!(characterise::read_process(&text.replace("kprime_input", "kprime_inputs"), "k").is_err());
    assert!(characterise::read_process(&text.replace("vgs1 = ", "vgs1 = x"), "k").is_err());
    assert!(characterise::read_process(&text.replace("[process]", ""), "k").is_err());
    assert!(characterise::read_process("", "k").is_err());
    assert!(characterise::read_process(&format!("{text}\n[process]\n"), "k").is_err());
}

#[test]
fn figures_refuse_what_they_cannot_read() {
    assert!(ngspice::figures("gain_db = 80.1\n").is_ok());
    assert!(ngspice::figures("gain_db = nan\n").is_err());
    assert!(ngspice::figures("gain_db = 8o.1\n").is_err());
    assert!(ngspice::figure(&ngspice::figures("x = 1\n").unwrap(), "y").is_err());
}

fn spar(args: &[&str], out: &Path) -> std::process::Output {
    Command::new(env!("CARGO_BIN_EXE_spar"))
        .args(args)
        .arg("--out")
        .arg(out)
        .output()
        .unwrap()
}

#[test]
fn bad_targets_write_no_view() {
    for target in ["slew_vus=-10", "fold_factor=1", "fold_factor=0.8", "vsat=3.5", "slew_vus=ten"] {
        let out = scratch(&format!("bad_{}", target.replace(['=', '.', '-'], "_")));
        let run = spar(&["build", "--target", target], &out);
        assert!(!run.status.success(), "{target} was accepted");
        let message = String::from_utf8_lossy(&run.stderr);
        assert!(message.contains("spar:"), "{message}");
        for folder in ["spice", "gds", "lef", "intent"] {
            assert!(!out.join(folder).exists(), "{target} wrote {folder}");
        }
    }
}

#[test]
fn refused_operating_point_writes_no_view() {
    let out = scratch("refused_op");
    let kprime = out.join("kprime.toml");
    std::fs::create_dir_all(&out).unwrap();
    let text = std::fs::read_to_string("views/kprime.toml").unwrap();
    let low = text
        .lines()
        .map(|l| if l.starts_with("drop_r1 =") || l.starts_with("drop_r2 =") { "drop_r1 = 0.2".replace("drop_r1", &l[..7]) } else { l.to_string() })
        .collect::<Vec<_>>()
        .join("\n");
    std::fs::write(&kprime, low).unwrap();
    let run = spar(&["build", "--kprime", kprime.to_str().unwrap()], &out);
    assert!(!run.status.success());
    assert!(String::from_utf8_lossy(&run.stderr).contains("operating-point check refused"));
    assert!(!out.join("spice").exists());
}

#[test]
fn drawn_resistors_against_a_dc_run() {
    // the sheet-and-head figure that sizes R1 and R2, against the kit's rppd model at tt
    let design = ota::size(&Targets::default(), &committed()).unwrap();
    let netlist = design.netlist();
    for (name, from, to) in [("R1", "PB1", "PB2"), ("R2", "NG", "NM")] {
        let units: Vec<&str> = netlist.lines().filter(|l| l.starts_with(&format!("X{name}_"))).collect();
        let mut deck = format!("{name} alone\n{}", TT.header());
        deck.push_str(&format!(".subckt chain {from} {to} VSS\n{}\n.ends\n", units.join("\n")));
        deck.push_str(&format!("xr a 0 0 chain\nva a 0 0.5\n.control\nop\nlet r = -0.5 / i(va)\necho \"r = $&r\"\n.endc\n.end\n"));
        let out = ngspice::run(&scratch(&format!("resistor_{name}")), &deck).unwrap();
        let simulated = ngspice::figure(&ngspice::figures(&out).unwrap(), "r").unwrap();
        let drawn = design.resistance(name);
        assert!((simulated / drawn - 1.0).abs() < 0.01, "{name}: {simulated} ohm against {drawn}");
    }
}

#[test]
fn a_folder_that_cannot_be_written_is_named_and_nothing_is_written() {
    // a folder under a plain file
    let plain = scratch("plain_file");
    std::fs::create_dir_all(&plain).unwrap();
    let file = plain.join("file");
    std::fs::write(&file, b"").unwrap();
    let out = file.join("views");
    let run = spar(&["build"], &out);
    assert!(!run.status.success());
    let message = String::from_utf8_lossy(&run.stderr);
    assert!(message.contains(&out.display().to_string()), "{message}");

    // a view folder taken by a file of its name
    let out = scratch("gds_taken");
    std::fs::create_dir_all(&out).unwrap();
    std::fs::write(out.join("gds"), b"").unwrap();
    let run = spar(&["build"], &out);
    assert!(!run.status.success());
    let message = String::from_utf8_lossy(&run.stderr);
    assert!(message.contains(&out.join("gds").display().to_string()), "{message}");
    let left: Vec<_> = std::fs::read_dir(&out).unwrap().map(|e| e.unwrap().file_name()).collect();
    assert_eq!(left, vec![std::ffi::OsString::from("gds")], "something was written");
}
