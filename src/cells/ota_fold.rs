use crate::Error;
use crate::layout::Direction;
use crate::layout::matched::{dummy_lines, member_lines, ring_rows, Interdigitated, Islands, Members};
use crate::layout::mos::{HvPmos, Mos};
use crate::layout::route;
use crate::layout::row;
use crate::layout::tech::{METAL1, METAL2};
use crate::views::CellView;
use crate::views::intent::{Manifest, MemberNet, Ring};
use super::shared::{describe, describe_plain, group, IslandMembers, member_fingers, middle, names, need, strap_to_strap};
use super::{OtaSizes, MAX_FINGER};

/// Fold sources M4 and M5 interdigitated on shared diffusion, and above them the fold cascodes M6
/// and M7 on islands of their own (their sources are the two fold nodes), in one n-well ring on VDD.
pub fn ota_fold(sizes: &OtaSizes) -> Result<CellView, Error> {
    let cell = "ota_fold";
    let device = Mos::<HvPmos>::split(sizes.fold_w, sizes.fold_l, MAX_FINGER, 4)?;
    let fold = Interdigitated::<HvPmos, 2>::new(device, sizes.dummies)?;
    let cascode = Islands::<HvPmos, 2>::new(sizes.fold_cascode, sizes.dummies)?;
    let members = Members {
        names: names(&["M4", "M5"]),
        gates: names(&["G", "G"]),
        drains: names(&["D4", "D5"]),
        source: "VDD".into(),
        rail: "VDD".into(),
    };
    let cascodes =
        IslandMembers { names: &["M6", "M7"], gates: &["GC", "GC"], drains: &["D6", "D7"], sources: &["D4", "D5"], rail: "VDD" };
    let nets = row::RowNets { source: "VDD".into(), gates: members.gates.clone(), drains: members.drains.clone(), rail: "VDD".into() };
    let sources = row::draw(cell, fold.device(), &fold.units(), fold.dummies(), &nets)?;
    let tracks = ["VDD", "D4", "D5", "D6", "D7"];
    let upper = row::draw_islands(
        cell,
        cascode.device(),
        &cascode.units(),
        &row::Placement::Packed,
        row::Dummies::Ends(cascode.dummies()),
        &cascodes.nets(&tracks),
    )?;
    let dx = middle(&sources.diffusion) - middle(&upper.diffusion);
    let mut ringed = ring_rows::<HvPmos>(cell, vec![(sources, 0), (upper, dx)], "VDD")?;
    let (low, high) = (&ringed.rows[0], &ringed.rows[1]);

    // fold nodes up to the cascode sources
    let centre = middle(&high.diffusion);
    let mut wires = Vec::new();
    for (net, x) in [("D4", centre - 2_000), ("D5", centre + 2_000)] {
        wires.push(strap_to_strap(low, high, cell, net, x)?);
    }
    route::matched_pair(&mut ringed.layout, [wires[0], wires[1]], route::WIRE, 1)?;

    let (low, high) = (&ringed.rows[0], &ringed.rows[1]);
    let mut layout = ringed.layout.clone();
    layout.add_port("G", Direction::Input, METAL1, need(low.gate_bar("G"), cell, "G bar")?)?;
    layout.add_port("GC", Direction::Input, METAL1, need(high.gate_bar("GC"), cell, "GC bar")?)?;
    for net in ["D4", "D5"] {
        layout.add_port(net, Direction::Inout, METAL2, need(low.strap(net), cell, net)?)?;
    }
    for net in ["D6", "D7"] {
        layout.add_port(net, Direction::Inout, METAL2, need(high.strap(net), cell, net)?)?;
    }
    layout.add_port("VDD", Direction::Power, METAL1, ringed.sides[0])?;

    let mut spice = member_lines(fold.device(), &["M4", "M5"], &[device.fingers(); 2], &[["D4", "G", "VDD"], ["D5", "G", "VDD"]], "VDD")?;
    spice.extend(member_lines(
        cascode.device(),
        &["M6", "M7"],
        &member_fingers(&cascode.units(), 2),
        &[["D6", "GC", "D4"], ["D7", "GC", "D5"]],
        "VDD",
    )?);
    for prefix in ["DL", "DR"] {
        spice.extend(dummy_lines(fold.device(), prefix, fold.dummies() as usize, "VDD")?);
    }
    for prefix in ["D2L", "D2R"] {
        spice.extend(dummy_lines(cascode.device(), prefix, cascode.dummies() as usize, "VDD")?);
    }

    let manifest = Manifest {
        cell: cell.into(),
        kit: crate::layout::tech::KIT.into(),
        groups: vec![
            group("fold", "interdigitated", "ABAB mirrored", fold.device(), &members, MemberNet::Drain, &fold.units(), fold.dummies()),
            cascodes.group("cascode", "interdigitated", "single-finger islands, mirrored", cascode.device(), MemberNet::Drain, &cascode.units(), Vec::new(), cascode.dummies(), false),
        ],
        arrays: Vec::new(),
        rings: vec![Ring { name: "fold_ring".into(), tap: "ntap".into(), net: "VDD".into(), encloses: vec!["fold".into(), "cascode".into()] }],
    };
    let description = format!("{}; fold cascodes: {}", describe("fold sources", &device), describe_plain(cascode.device()));
    CellView::assemble(layout, spice, &["G", "GC", "D4", "D5", "D6", "D7", "VDD"], manifest, &description)
}
