//! Most comparisons marked ignored read the table of a finished `signoff run signoff/ota.toml`,
//! whose figures are those of the extracted OTA, and the netlist of `signoff extract`;
//! `make test` runs them after the sign-off with `--ignored`.

use std::path::{Path, PathBuf};

use spar_weave::design::characterise;
use spar_weave::sim::crosscheck::{self, at_corner, net_capacitance, pick, read_values};
use spar_weave::sim::ngspice::{self, Corner, CORNERS, TT};
use spar_weave::sim::{swing, trim};
use spar_weave::design::offset;
use spar_weave::design::ota::{self, Bias, Targets};

const VALUES: &str = "build/signoff/ota/spec/values.csv";
const EXTRACTED: &str = "build/extracted/ota.spice";
const FUSE_VALUES: &str = "build/signoff/fuse/spec/values.csv";
const FUSE_EXTRACTED: &str = "build/extracted/fuse_bit.spice";
const BANK_EXTRACTED: &str = "build/extracted/fuse_bank.spice";

fn scratch(name: &str) -> PathBuf {
    let dir = Path::new(env!("CARGO_TARGET_TMPDIR")).join("crosscheck").join(name);
    let _ = std::fs::remove_dir_all(&dir);
    dir
}

fn values() -> Vec<crosscheck::Value> {
    let text = std::fs::read_to_string(VALUES).unwrap_or_else(|e| panic!("{VALUES}: {e}; run the sign-off first"));
    read_values(&text).unwrap()
}

/// A second-method deck at a corner, on the schematic or on the netlist that signoff extracts
/// (the OTA's devices are renumbered there, so only decks that probe nets can use it).
fn second(deck: &str, corner: &Corner) -> std::collections::BTreeMap<String, f64> {
    second_on(deck, corner, "views/spice/ota.spice")
}

fn second_extracted(deck: &str, corner: &Corner) -> std::collections::BTreeMap<String, f64> {
    second_on(deck, corner, EXTRACTED)
}

fn second_on(deck: &str, corner: &Corner, netlist: &str) -> std::collections::BTreeMap<String, f64> {
    second_filled(deck, corner, netlist, &[])
}

/// As `second_on`, with each `{key}` of the deck replaced by its value.
fn second_filled(deck: &str, corner: &Corner, netlist: &str, fill: &[(&str, String)]) -> std::collections::BTreeMap<String, f64> {
    let mut template = std::fs::read_to_string(format!("tests/cases/second/{deck}.sp")).unwrap();
    for (key, value) in fill {
        template = template.replace(&format!("{{{key}}}"), value);
    }
    let netlist =
        std::fs::canonicalize(netlist).unwrap_or_else(|e| panic!("{netlist}: {e}; run signoff extract signoff/ota.toml ota"));
    let text = at_corner(&template, corner, netlist.to_str().unwrap()).unwrap();
    let out = ngspice::run(&scratch(&format!("{deck}_{}", corner.name)), &text).unwrap();
    ngspice::figures(&out).unwrap()
}

#[test]
#[ignore]
fn loop_gain_against_open_loop_with_a_dc_servo() {
    let values = values();
    for corner in CORNERS {
        let open = second_extracted("openloop", &corner);
        let gain = pick(&values, "dc_gain", corner.name, "layout").unwrap()[0];
        let ugf = pick(&values, "ugf", corner.name, "layout").unwrap()[0];
        let pm = pick(&values, "phase_margin", corner.name, "layout").unwrap()[0];
        println!("{}: loop {gain:.2} dB, {ugf:.3} MHz, {pm:.2} deg; open loop {:.2} dB, {:.3} MHz, {:.2} deg", corner.name, open["gain_db"], open["ugf_mhz"], open["pm_deg"]);
        assert!((gain - open["gain_db"]).abs() < 1.0, "{}: {gain} dB against {}", corner.name, open["gain_db"]);
        assert!((ugf / open["ugf_mhz"] - 1.0).abs() < 0.05, "{}: {ugf} MHz against {}", corner.name, open["ugf_mhz"]);
        assert!((pm - open["pm_deg"]).abs() < 3.0, "{}: {pm} deg against {}", corner.name, open["pm_deg"]);
    }
}

#[test]
#[ignore]
fn slew_against_tail_current_over_load() {
    // I3 from the schematic, whose operating point the capacitance-only extraction keeps; the load
    // is the bench's 10 pF and the wiring of OUT
    let values = values();
    let extracted = std::fs::read_to_string(EXTRACTED).unwrap_or_else(|e| panic!("{EXTRACTED}: {e}"));
    let load = 10e-12 + net_capacitance(&extracted, "OUT").unwrap();
    for corner in CORNERS {
        let i3 = second("slew_op", &corner)["i3_ua"] * 1e-6;
        let predicted = i3 / load / 1e6;
        let edges = pick(&values, "slew_rate", corner.name, "layout").unwrap();
        assert_eq!(edges.len(), 2, "{}: one figure for each edge", corner.name);
        println!("{}: {edges:?} V/us against I3 / CL = {predicted:.3} V/us, CL {:.1} fF", corner.name, load * 1e15);
        for (edge, sr) in ["rising", "falling"].iter().zip(&edges) {
            assert!((sr / predicted - 1.0).abs() < 0.10, "{} {edge}: {sr} V/us against {predicted}", corner.name);
        }
    }
}

#[test]
#[ignore]
fn slew_edges_in_the_order_printed() {
    // the signed slope at each edge's midpoint tells the edges apart; they differ by about 8%
    let values = values();
    for corner in CORNERS {
        let slopes = second_extracted("slew_edges", &corner);
        let (rise, fall) = (slopes["rise_vus"], slopes["fall_vus"]);
        println!("{}: midpoint slopes {rise:.3} and {fall:.3} V/us", corner.name);
        assert!(rise > 0.0 && fall < 0.0, "{}: rising {rise}, falling {fall}", corner.name);
        let edges = pick(&values, "slew_rate", corner.name, "layout").unwrap();
        assert!((edges[0] / rise - 1.0).abs() < 0.03, "{}: first figure {} against rising {rise}", corner.name, edges[0]);
        assert!((edges[1] / -fall - 1.0).abs() < 0.03, "{}: second figure {} against falling {fall}", corner.name, edges[1]);
    }
}

#[test]
#[ignore]
fn supply_current_against_the_branches() {
    let values = values();
    for corner in CORNERS {
        let sum = second("branches", &corner)["branch_sum_ua"];
        let idd = pick(&values, "supply_current", corner.name, "layout").unwrap()[0];
        println!("{}: {idd} uA against the branches' {sum:.3} uA", corner.name);
        assert!((idd / sum - 1.0).abs() < 0.01, "{}: {idd} uA against {sum}", corner.name);
    }
}

#[test]
#[ignore]
fn offset_hand_sum_against_forty_samples() {
    let values = values();
    let ends = pick(&values, "offset", "tt, 3sigma of 40 samples", "layout").unwrap();
    assert_eq!(ends.len(), 2);
    let (low, high) = (ends[0].min(ends[1]), ends[0].max(ends[1]));
    let sampled_sigma = (high - low) / 6.0 * 1e-3;
    let sampled_mean = (high + low) / 2.0 * 1e-3;

    let process = characterise::load_process(Path::new("views/kprime.toml")).unwrap();
    let design = ota::size(&Targets::default(), &process).unwrap();
    let op = ota::operating_point(&design, &TT, Bias::Quiescent, &scratch("offset_op")).unwrap();
    let (nmos, pmos) = offset::kit_mismatch().unwrap();
    let budget = offset::budget(&design, &op, &nmos, &pmos).unwrap();

    // forty samples estimate sigma to about 11%, so the band is a factor of sqrt(2) each way,
    // which still refuses a factor of 2
    let ratio = budget.sigma() / sampled_sigma;
    println!("hand sigma {:.4} mV, sampled {:.4} mV; systematic {:.4} mV, sampled mean {:.4} mV", budget.sigma() * 1e3, sampled_sigma * 1e3, budget.systematic * 1e3, sampled_mean * 1e3);
    assert!((0.5f64.sqrt()..=2f64.sqrt()).contains(&ratio), "hand sigma {} against {sampled_sigma}", budget.sigma());
    // a 40-sample mean carries sigma / sqrt(40) of error
    let allowed = 3.0 * sampled_sigma / 40f64.sqrt();
    assert!((sampled_mean - budget.systematic).abs() < allowed, "mean {sampled_mean} against {}", budget.systematic);
}

/// M1's transconductance in the follower at VDD/2 of the supply bench, on the schematic.
fn input_gm(corner: &Corner) -> f64 {
    let netlist = std::fs::canonicalize("views/spice/ota.spice").unwrap();
    let probes = ngspice::op_probes(&[("M1".to_string(), "xdut.xm1".to_string(), false)]);
    let deck = format!(
        "OTA input device at the follower's operating point\n{}.include {}\n\n\
         vsup vdd 0 {{vdd}}\nibias vdd ibias dc 10u\nemid mid 0 vdd 0 0.5\nvinp inp mid dc 0\n\
         xdut vdd 0 inp out out ibias 0 0 0 0 ota\n\n.control\nset num_threads=1\nop\n{probes}.endc\n\n.end\n",
        corner.header(),
        netlist.display()
    );
    let out = ngspice::run(&scratch(&format!("input_gm_{}", corner.name)), &deck).unwrap();
    ngspice::DeviceOp::read(&ngspice::figures(&out).unwrap(), "M1").unwrap().gm
}

#[test]
#[ignore]
fn ugf_on_the_layout_against_input_gm_over_load() {
    let values = values();
    let ugf = pick(&values, "ugf", "tt", "layout").unwrap();
    assert_eq!(ugf.len(), 1, "one ugf at tt on the layout");
    let extracted =
        std::fs::read_to_string(EXTRACTED).unwrap_or_else(|e| panic!("{EXTRACTED}: {e}; run signoff extract signoff/ota.toml ota"));
    let wiring = net_capacitance(&extracted, "OUT").unwrap();
    let gm1 = input_gm(&TT);
    let predicted = gm1 / (2.0 * std::f64::consts::PI * (10e-12 + wiring)) / 1e6;

    // the bench reads about 10% under the estimate on the schematic already, from the device capacitance
    // on OUT and the pole at the folding nodes, which it leaves out; 15% still refuses a factor of 2 or a lost load
    println!("{} MHz against {predicted:.3} MHz from gm1 of {:.1} uS over 10 pF and {:.1} fF of wiring", ugf[0], gm1 * 1e6, wiring * 1e15);
    assert!(
        (ugf[0] / predicted - 1.0).abs() < 0.15,
        "{} MHz against {predicted:.3} MHz from gm1 of {:.1} uS over 10 pF and {:.1} fF of wiring",
        ugf[0],
        gm1 * 1e6,
        wiring * 1e15
    );
}

#[test]
#[ignore = "an ngspice run at each corner, made with the other second methods by make crosscheck"]
fn trim_step_against_the_lsb_current_over_input_gm() {
    // code 1 sinks one LSB from F2, so the servo must move that current from M2 to M1, which
    // takes I(MT0) / gm1 of input offset
    let mut step = 0.0;
    for corner in CORNERS {
        let found = second("trim_step", &corner);
        let get = |name: &str| ngspice::figure(&found, name).unwrap();
        assert!((get("trim0_v") - corner.vdd).abs() < 1e-6, "TRIM0 at {} V", get("trim0_v"));
        let moved = get("vos1_mv") - get("vos0_mv");
        let predicted = get("mt0_ua") / get("m1_gm_us") * 1e3;
        println!(
            "{}: code 1 raises vos by {moved:.4} mV against {predicted:.4} mV from {:.4} uA over {:.1} uS",
            corner.name,
            get("mt0_ua"),
            get("m1_gm_us")
        );
        assert!(moved > 0.0, "{}: code 1 moved vos by {moved} mV", corner.name);
        assert!((moved / predicted - 1.0).abs() < 0.10, "{}: {moved} mV against {predicted} mV", corner.name);
        if corner.name == TT.name {
            step = moved;
        }
    }

    // the trim bench, read as spar trim reads it, must find the same first step
    let template = std::fs::read_to_string("benches/trim.sp").unwrap();
    let netlist = std::fs::canonicalize("views/spice/ota.spice").unwrap();
    let deck = at_corner(&template, &TT, netlist.to_str().unwrap()).unwrap();
    let log = ngspice::run(&scratch("trim_bench_tt"), &deck).unwrap();
    let figures = trim::Figures::of(&trim::read_codes(&log).unwrap()).unwrap();
    println!("the trim bench's first step {:.4} mV", figures.steps_mv[0]);
    assert!((figures.steps_mv[0] / step - 1.0).abs() < 1e-3, "bench {} mV against {step} mV", figures.steps_mv[0]);
}

#[test]
fn net_capacitance_sums_both_ends() {
    let netlist = "* ota, extracted by Magic\n.subckt ota VDD VSS OUT\nX0 OUT G VSS VSS sg13_hv_nmos w=1u l=1u\n\
                   Cw0 OUT VSS 1.5e-13\nCw1 F2 OUT 2.5e-14\nCw2 F2 VSS 1e-12\nCw3 OUTP VSS 3e-13\n.ends\n";
    assert!((net_capacitance(netlist, "OUT").unwrap() - 1.75e-13).abs() < 1e-20);
    assert!((net_capacitance(netlist, "out").unwrap() - 1.75e-13).abs() < 1e-20);
    assert!((net_capacitance(netlist, "F2").unwrap() - 1.025e-12).abs() < 1e-20);

    let swapped = "Cw0 VSS OUT 1.5e-13\nCw1 OUT F2 2.5e-14\n";
    assert!((net_capacitance(swapped, "OUT").unwrap() - 1.75e-13).abs() < 1e-20);
}

#[test]
fn net_capacitance_takes_pieces_suffixes_and_continuations() {
    let netlist = "Cw0 OUT VSS 150f\nCw1 OUT__1 F2 25f\nCw2 OUT OUT__1 1p\nCw3 OUT__ VSS 1p\nCw4 F2 VSS\n+ 1e-15\n";
    assert!((net_capacitance(netlist, "OUT").unwrap() - 1.75e-13).abs() < 1e-20);
    assert!((net_capacitance(netlist, "F2").unwrap() - 2.6e-14).abs() < 1e-20);
}

#[test]
fn net_capacitance_missing_or_garbled_fails() {
    let netlist = "Cw0 OUT VSS 1.5e-13\nCw1 F2 VSS 2.5e-14\n";
    assert!(net_capacitance(netlist, "F1").is_err());
    assert!(net_capacitance("", "OUT").is_err());
    assert!(net_capacitance("X0 OUT G VSS VSS sg13_hv_nmos w=1u l=1u\n", "OUT").is_err());
    for value in ["1.5e-1x3", "1.5ff", "nan", "-1e-15", "inf", ""] {
        let garbled = format!("{netlist}Cw2 F2 VSS {value}\n");
        assert!(net_capacitance(&garbled, "OUT").is_err(), "'{value}' was read");
    }
    assert!(net_capacitance(&format!("{netlist}Cw2 F2 VSS 1e-15 2e-15\n"), "OUT").is_err());
    assert!(net_capacitance(&format!("+ 1e-15\n{netlist}"), "OUT").is_err());
}

#[test]
fn values_table_is_read_exactly() {
    let text = "row,where,value,unit,netlist\nslew_rate,tt,10.1,V/us,schematic\nslew_rate,tt,9.3,V/us,schematic\n\
                offset,\"tt, 3sigma of 40 samples\",-3.0,mV,schematic\n";
    let values = read_values(text).unwrap();
    assert_eq!(pick(&values, "slew_rate", "tt", "schematic").unwrap(), vec![10.1, 9.3]);
    assert_eq!(pick(&values, "offset", "tt, 3sigma of 40 samples", "schematic").unwrap(), vec![-3.0]);
    assert!(pick(&values, "slew_rate", "ss_hot", "schematic").is_err());
    assert!(pick(&values, "slew_rate", "tt", "extracted").is_err());
}

#[test]
fn values_table_missing_or_garbled_fails() {
    assert!(read_values("").is_err());
    assert!(read_values("row,where,value\n").is_err());
    assert!(read_values("row,where,value,unit,netlist\ndc_gain,tt,8o.1,dB,schematic\n").is_err());
    assert!(read_values("row,where,value,unit,netlist\ndc_gain,tt,80.1,dB\n").is_err());
    assert!(read_values("row,where,value,unit,netlist\noffset,\"tt, 3sigma,-3.0,mV,schematic\n").is_err());
    assert!(read_values("row,where,value,unit,netlist\ndc_gain,tt,nan,dB,schematic\n").is_err());
}

#[test]
fn decks_move_to_a_corner() {
    let template = "t\n.lib cornerMOShv.lib mos_tt\n.lib cornerRES.lib res_typ\n.include views/spice/ota.spice\nv1 a 0 {vdd}\n";
    let deck = at_corner(template, &CORNERS[1], "/x/ota.spice").unwrap();
    assert!(deck.contains(".temp 125\n") && deck.contains("mos_ss") && deck.contains("res_wcs"));
    assert!(deck.contains(".include /x/ota.spice") && deck.contains("v1 a 0 3\n"));
    assert!(at_corner("t\nv1 a 0 {vdd}\n", &TT, "/x").is_err());
    assert!(at_corner("", &TT, "/x").is_err());
}

#[test]
fn offset_budget_by_hand_at_one_point() {
    // M1 alone: 7 mV um over sqrt(81.78 um2), 3 nm over 1 um times Id / gm, as a hand sum takes them
    let process = characterise::load_process(Path::new("views/kprime.toml")).unwrap();
    let design = ota::size(&Targets::default(), &process).unwrap();
    let mut op = ota::Operating {
        corner: "tt",
        bias: Bias::Quiescent,
        devices: Default::default(),
        nodes: [("inp".to_string(), 1.65), ("out".to_string(), 1.6499)].into_iter().collect(),
        idd: 0.0,
    };
    let device = ngspice::DeviceOp { ids: 50e-6, gm: 700e-6, gds: 5e-6, vds: 2.0, vgs: 0.9, vdss: 0.15, vth: 0.79 };
    for name in offset::CONTRIBUTORS {
        op.devices.insert(name.to_string(), device);
    }
    let (nmos, pmos) = offset::kit_mismatch().unwrap();
    let budget = offset::budget(&design, &op, &nmos, &pmos).unwrap();
    let m1 = &budget.terms[0];
    let (w, l, _) = design.geometry("M1");
    assert!((m1.vt - 0.007 / (w * l * 1e12).sqrt()).abs() < 1e-9);
    assert!((m1.length - 3e-9 / 1e-6 * 50e-6 / 700e-6).abs() < 1e-9);
    assert!((budget.systematic - 1e-4).abs() < 1e-9);

    op.devices.remove("M10");
    assert!(offset::budget(&design, &op, &nmos, &pmos).is_err());
}

#[test]
fn mismatch_library_missing_or_garbled_fails() {
    let good = ".param sg13g2_hv_nmos_delvto_mm = 0.007\n.param sg13g2_hv_nmos_factuo_mm = 0.005\n\
                .param sg13g2_hv_nmos_dw_mm = 3e-9\n.param sg13g2_hv_nmos_dl_mm = 3e-9\n";
    let both = format!("{good}{}", good.replace("nmos", "pmos"));
    assert!(offset::read_mismatch(&both, "m").is_ok());
    assert!(offset::read_mismatch(good, "m").is_err());
    assert!(offset::read_mismatch(&both.replace("0.007", "seven"), "m").is_err());
}

#[test]
fn tail_replica_against_m3_on_the_schematic() {
    // the open-loop bench reads M3's saturation voltage from a one-unit replica, as the extracted
    // netlist has no M3 to probe; on the schematic M3's own probe is there to compare with
    let template = std::fs::read_to_string("benches/openloop.sp").unwrap();
    let netlist = std::fs::canonicalize("views/spice/ota.spice").unwrap();
    let mut text = at_corner(&template, &TT, netlist.to_str().unwrap()).unwrap();
    for side in ["low", "high"] {
        let anchor = format!("let vdsat_{side} = @n.xrep.nsg13_hv_nmos[vdss]\n");
        assert!(text.contains(&anchor), "the bench no longer reads the replica as '{}'", anchor.trim());
        let probes = format!(
            "{anchor}let m3_vdss_{side} = @n.xdut.xm3.nsg13_hv_nmos[vdss]\necho \"m3_vdss_{side} = $&m3_vdss_{side}\"\n\
             let m3_vds_{side} = @n.xdut.xm3.nsg13_hv_nmos[vds]\necho \"m3_vds_{side} = $&m3_vds_{side}\"\n\
             let m3_ids_{side} = @n.xdut.xm3.nsg13_hv_nmos[ids]\necho \"m3_ids_{side} = $&m3_ids_{side}\"\n\
             let rep_ids_{side} = @n.xrep.nsg13_hv_nmos[ids]\necho \"rep_ids_{side} = $&rep_ids_{side}\"\n"
        );
        text = text.replace(&anchor, &probes);
    }
    let found = ngspice::figures(&ngspice::run(&scratch("tail_replica"), &text).unwrap()).unwrap();
    for side in ["low", "high"] {
        let get = |name: &str| ngspice::figure(&found, name).unwrap();
        let (replica, m3) = (get(&format!("tail_vdsat_cm_{side}_v")), get(&format!("m3_vdss_{side}")));
        // 1% refuses a replica of the wrong length or bias, which moves vdsat by far more
        assert!((replica / m3 - 1.0).abs() < 0.01, "cm {side}: replica vdsat {replica} V against M3's {m3} V");
        let excess = get(&format!("tail_excess_cm_{side}_v"));
        let own = get(&format!("m3_vds_{side}")) - m3;
        assert!((excess - own).abs() < 1e-3, "cm {side}: excess {excess} V against M3's own {own} V");
        // the replica is one of M3's 40 units, so it carries a fortieth of the tail current
        let ratio = get(&format!("m3_ids_{side}")) / get(&format!("rep_ids_{side}"));
        assert!((ratio / 40.0 - 1.0).abs() < 0.01, "cm {side}: M3 carries {ratio} times the replica's current");
    }
}

#[test]
#[ignore]
fn psrr_pos_against_a_supply_step_on_the_follower() {
    let values = values();
    let ac = pick(&values, "psrr_pos", "tt", "layout").unwrap();
    assert_eq!(ac.len(), 1, "one psrr_pos at tt on the layout");
    let step = second_extracted("psrr_step", &TT);
    println!("psrr_pos {} dB against {:.3} dB from a {:.1} nV shift", ac[0], step["psrr_pos_db"], step["shift_nv"]);
    assert!((ac[0] - step["psrr_pos_db"]).abs() < 2.0, "{} dB against {}", ac[0], step["psrr_pos_db"]);
}

#[test]
#[ignore]
fn cmrr_against_the_slope_of_a_common_mode_sweep() {
    let values = values();
    let ac = pick(&values, "cmrr", "tt", "layout").unwrap();
    assert_eq!(ac.len(), 1, "one cmrr at tt on the layout");
    let sweep = second_extracted("cmrr_sweep", &TT);
    println!("cmrr {} dB against {:.3} dB from a slope of {:.4e}", ac[0], sweep["cmrr_db"], sweep["slope"]);
    assert!((ac[0] - sweep["cmrr_db"]).abs() < 2.0, "{} dB against {}", ac[0], sweep["cmrr_db"]);
}

#[test]
#[ignore]
fn swing_ends_against_two_operating_points_a_millivolt_apart() {
    // the ends and their AC gains come from the bench's own points, which the table must agree with
    let values = values();
    for corner in CORNERS {
        let log = format!("build/signoff/ota/spec/swing/{}/run.log", corner.name);
        let text = std::fs::read_to_string(&log).unwrap_or_else(|e| panic!("{log}: {e}; run the sign-off first"));
        let ends = swing::ends(&swing::read_points(&text).unwrap(), 70.0).unwrap();
        let low = pick(&values, "swing_low", corner.name, "layout").unwrap()[0];
        let high = pick(&values, "swing_high", corner.name, "layout").unwrap()[0];
        assert!((low - ends.low.out).abs() < 1e-6 && (high - ends.high.out).abs() < 1e-6, "{}: table {low} and {high} V against the log", corner.name);

        for (end, point) in [("low", &ends.low), ("high", &ends.high)] {
            let fill = [("point", format!("{}", point.target)), ("point_up", format!("{}", point.target + 1e-3))];
            let dc = second_filled("swing_points", &corner, EXTRACTED, &fill)["gain_db"];
            println!("{} {end} end: {} V, {} dB against {dc:.3} dB", corner.name, point.out, point.gain_db);
            assert!((point.gain_db - dc).abs() < 1.0, "{} {end} end: {} dB against {dc}", corner.name, point.gain_db);
        }
    }
}

#[test]
#[ignore = "reads the table of signoff run signoff/fuse.toml and the netlist of signoff extract, made by make crosscheck"]
fn bit_margin_against_the_read_path_operating_point() {
    // the inputs settle long before CLK rises, so the operating point with READ high must give
    // the difference that the bench finds at the decision; each state in its own sense
    let text = std::fs::read_to_string(FUSE_VALUES).unwrap_or_else(|e| panic!("{FUSE_VALUES}: {e}; run the sign-off first"));
    let values = read_values(&text).unwrap();
    let margin = pick(&values, "bit_margin", "tt", "layout").unwrap()[0];
    let op = second_on("read_margin", &TT, FUSE_EXTRACTED);
    let least = op["intact_mv"].min(op["blown_mv"]);
    println!("fuse_bit at tt: margin {margin:.2} mV at the decision, {:.2} mV intact and {:.2} mV blown at the operating point", op["intact_mv"], op["blown_mv"]);
    assert!(op["intact_mv"] > 0.0 && op["blown_mv"] > 0.0, "a state reads the wrong way at the operating point");
    assert!((margin - least).abs() < 10.0, "{margin} mV at the decision against {least} mV");
}

#[test]
#[ignore = "reads the table of signoff run signoff/fuse.toml, made by make crosscheck"]
fn bank_margin_against_the_bits_hand_figure() {
    // the hand figure is the read current from the unit counts times the smaller distance of the
    // stated states from the reference, less three sigma of the comparator's offset; the bank's
    // mirror adds its own error in the read current
    use spar_weave::design::fuse::{kit_rppd_sheets, FuseBit};
    let text = std::fs::read_to_string(FUSE_VALUES).unwrap_or_else(|e| panic!("{FUSE_VALUES}: {e}; run the sign-off first"));
    let margin = pick(&read_values(&text).unwrap(), "read_margin", "tt", "layout").unwrap()[0];
    let bit = FuseBit::new().unwrap();
    let (nmos, pmos) = offset::kit_mismatch().unwrap();
    let dir = scratch("bank_margin");
    let offsets = bit.offsets(&dir, &nmos, &pmos).unwrap();
    let hand = bit.hand_margins(&kit_rppd_sheets().unwrap(), &offsets).unwrap().into_iter().find(|h| h.corner == "tt").unwrap();
    let figure = hand.margin() * 1e3;
    println!("fuse_bank at tt: margin {margin:.2} mV, hand figure {figure:.2} mV ({:.2} mV less {:.2} mV of offset)", hand.intact.min(hand.blown) * 1e3, hand.offset * 1e3);
    assert!((margin - figure).abs() < 15.0, "{margin} mV against {figure} mV");
}

#[test]
#[ignore = "reads the logs of signoff run signoff/ota.toml and signoff run signoff/fuse.toml, made by make crosscheck"]
fn trimmed_reference_against_the_trim_bench() {
    // the reference OTA of the trimmed bench is a follower settled in a transient; the trim bench
    // finds the same offsets with a DC servo at an operating point
    use spar_weave::sim::trimmed::{self, REQUIRED};
    let read = |path: &str| std::fs::read_to_string(path).unwrap_or_else(|e| panic!("{path}: {e}; run the sign-off first"));
    let servo = trim::read_codes(&read("build/signoff/ota/spec/trim/tt/run.log")).unwrap();
    let follower = trimmed::read_codes(&read("build/signoff/fuse/spec/trimmed/tt/run.log")).unwrap();
    assert!(REQUIRED.iter().all(|&code| follower[code].is_some()));
    for (code, reading) in follower.iter().enumerate().filter_map(|(c, r)| r.as_ref().map(|r| (c, r))) {
        let reference = reading.reference_mv;
        println!("code {code}: {reference:.4} mV as a follower, {:.4} mV under the servo", servo[code]);
        assert!((reference - servo[code]).abs() < 0.02, "code {code}: {reference} mV against {} mV", servo[code]);
    }
}

#[test]
#[ignore = "reads the table of signoff run signoff/fuse.toml and the netlist of signoff extract, made by make crosscheck"]
fn bank_margin_against_the_operating_point_at_each_corner() {
    // every bit in both states at the operating point with READ high and CLK low, settled as the
    // inputs must be before CLK rises, against the least difference the bench finds at the decisions
    let text = std::fs::read_to_string(FUSE_VALUES).unwrap_or_else(|e| panic!("{FUSE_VALUES}: {e}; run the sign-off first"));
    let values = read_values(&text).unwrap();
    for corner in CORNERS {
        let margin = pick(&values, "read_margin", corner.name, "layout").unwrap()[0];
        let op = second_on("bank_margin", &corner, BANK_EXTRACTED);
        let states = ["blown0_mv", "intact1_mv", "blown2_mv", "intact3_mv", "intact0_mv", "blown1_mv", "intact2_mv", "blown3_mv"];
        let least = states.iter().map(|s| op[*s]).fold(f64::INFINITY, f64::min);
        println!("fuse_bank at {}: margin {margin:.2} mV at the decisions, {least:.2} mV least at the operating point", corner.name);
        assert!(states.iter().all(|s| op[*s] > 0.0), "{}: a bit reads the wrong way at the operating point", corner.name);
        assert!((margin / least - 1.0).abs() < 0.02, "{}: {margin} mV at the decisions against {least} mV", corner.name);
    }
}
