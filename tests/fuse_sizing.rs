use std::path::Path;

use spar_weave::design::fuse::{kit_rppd_sheets, FuseBit};
use spar_weave::design::offset::kit_mismatch;

#[test]
fn hand_margins_against_the_read_path_operating_point() {
    // the hand figures take the read current from the unit counts and the reference from the
    // corner's sheet and tc1; the operating point has the mirror's error and the heads' own corners
    let bit = FuseBit::new().unwrap();
    let (_, pmos) = kit_mismatch().unwrap();
    let hands = bit.hand_margins(&kit_rppd_sheets().unwrap(), &pmos).unwrap();
    let dir = Path::new(env!("CARGO_TARGET_TMPDIR")).join("fuse_sizing");
    let reads = bit.check_read_path(&dir).unwrap();
    assert_eq!(reads.len(), 6);
    for read in &reads {
        let hand = hands.iter().find(|h| h.corner == read.corner).unwrap();
        let (by_hand, simulated) = if read.state == "blown" { (hand.blown, read.dv) } else { (hand.intact, -read.dv) };
        println!("{} {}: {:.1} mV by hand, {:.1} mV at the operating point", read.corner, read.state, by_hand * 1e3, simulated * 1e3);
        assert!((simulated / by_hand - 1.0).abs() < 0.03, "{} {}: {simulated} V against {by_hand} V", read.corner, read.state);
    }
}
