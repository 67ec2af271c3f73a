use std::path::Path;

use spar_weave::design::fuse::{kit_rppd_sheets, FuseBit};
use spar_weave::design::offset::kit_mismatch;
use spar_weave::sim::ngspice;

#[test]
fn hand_margins_against_the_read_path_operating_point() {
    // the hand figures take the read current from the unit counts and the reference from the
    // corner's sheet and tc1; the operating point has the mirror's error and the heads' own corners
    let bit = FuseBit::new().unwrap();
    let (nmos, pmos) = kit_mismatch().unwrap();
    let dir = Path::new(env!("CARGO_TARGET_TMPDIR")).join("fuse_sizing");
    let offsets = bit.offsets(&dir, &nmos, &pmos).unwrap();
    let hands = bit.hand_margins(&kit_rppd_sheets().unwrap(), &offsets).unwrap();
    let reads = bit.check_read_path(&dir).unwrap();
    assert_eq!(reads.len(), 6);
    for read in &reads {
        let hand = hands.iter().find(|h| h.corner == read.corner).unwrap();
        let (by_hand, simulated) = if read.state == "blown" { (hand.blown, read.dv) } else { (hand.intact, -read.dv) };
        println!("{} {}: {:.1} mV from the hand formula, {:.1} mV at the operating point", read.corner, read.state, by_hand * 1e3, simulated * 1e3);
        assert!((simulated / by_hand - 1.0).abs() < 0.03, "{} {}: {simulated} V against {by_hand} V", read.corner, read.state);
    }
}

#[test]
fn comparator_offset_against_forty_samples() {
    // the hand sigma takes the input pair's mismatch and the cross-coupled pairs' over the
    // integration gain; the samples hold every device's mismatch, and their mean is the offset
    // that the unequal loads of the latch leave
    let bit = FuseBit::new().unwrap();
    let (nmos, pmos) = kit_mismatch().unwrap();
    let dir = Path::new(env!("CARGO_TARGET_TMPDIR")).join("comparator_offset");
    let hand = bit.offsets(&dir, &nmos, &pmos).unwrap().into_iter().find(|o| o.corner == "tt").unwrap();
    let netlist = std::fs::canonicalize("views/spice/fuse_comparator.spice").unwrap();
    let deck = std::fs::read_to_string("tests/cases/second/comparator_offset.sp")
        .unwrap()
        .replace(".include views/spice/fuse_comparator.spice", &format!(".include {}", netlist.display()));
    let figures = ngspice::figures(&ngspice::run(&dir.join("samples"), &deck).unwrap()).unwrap();
    let (sigma, mean) = (figures["sigma_mv"] * 1e-3, figures["mean_mv"] * 1e-3);
    println!(
        "comparator at tt: sigma {:.2} mV from the hand formula (pair {:.2} mV, cross-coupled {:.2} mV over a gain of {:.1}), {:.2} mV over 40 samples with a mean of {:.2} mV",
        hand.sigma() * 1e3,
        hand.pair * 1e3,
        hand.latch * 1e3,
        hand.gain,
        sigma * 1e3,
        mean * 1e3
    );
    assert_eq!(figures["clamped"], 0.0, "a sample's threshold lies outside the search");
    assert!((sigma / hand.sigma() - 1.0).abs() < 0.3, "{sigma} V over the samples against {} V from the hand formula", hand.sigma());
}
