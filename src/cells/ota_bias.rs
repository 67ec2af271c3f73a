use crate::Error;
use crate::layout::Direction;
use crate::layout::geom::um;
use crate::layout::matched::{dummy_lines, member_lines, ring_rows, Interdigitated, Islands, Members};
use crate::layout::mos::HvPmos;
use crate::layout::route;
use crate::layout::row;
use crate::layout::rppd::{Rppd, RppdArray};
use crate::layout::tech::{METAL1, METAL2};
use crate::views::CellView;
use crate::views::intent::{Manifest, MemberNet, Ring, Wiring};
use super::OtaSizes;
use super::shared::{at, describe_plain, from_end, group, IslandMembers, member_fingers, middle, names, need, place_beside, strap_to_strap, WELL_SPACE};

/// PMOS bias branch M12 to M15 in an n-well ring on VDD (M12, M14 on shared diffusion below, the
/// cascodes M13, M15 on islands above, as their sources differ), and R1 beside it in a p+ ring on VSS.
pub fn ota_bias(sizes: &OtaSizes) -> Result<CellView, Error> {
    let cell = "ota_bias";
    let replicas = Interdigitated::<HvPmos, 2>::new(sizes.replica, sizes.dummies)?;
    let cascode = Islands::<HvPmos, 2>::new(sizes.replica_cascode, sizes.dummies)?;
    let resistor = RppdArray::new(Rppd::new(sizes.resistor_w, sizes.resistor_l)?, sizes.resistor_units[0], Wiring::Series, sizes.dummies)?;
    let members = Members {
        names: names(&["M12", "M14"]),
        gates: names(&["PB1", "PB1"]),
        drains: names(&["PXA", "PXB"]),
        source: "VDD".into(),
        rail: "VDD".into(),
    };
    let cascodes =
        IslandMembers { names: &["M13", "M15"], gates: &["PB2", "PB2"], drains: &["PB1", "PB1"], sources: &["PXA", "PXB"], rail: "VDD" };
    let nets = row::RowNets { source: "VDD".into(), gates: members.gates.clone(), drains: members.drains.clone(), rail: "VDD".into() };
    let low = row::draw(cell, replicas.device(), &replicas.units(), replicas.dummies(), &nets)?;
    let high = row::draw_islands(
        cell,
        cascode.device(),
        &cascode.units(),
        &row::Placement::Packed,
        row::Dummies::Ends(cascode.dummies()),
        &cascodes.nets(&["VDD", "PXA", "PXB", "PB1"]),
    )?;
    let dx = middle(&low.diffusion) - middle(&high.diffusion);
    let mut ringed = ring_rows::<HvPmos>(cell, vec![(low, 0), (high, dx)], "VDD")?;

    // R1 to the right in a p+ ring on VSS
    let mut r1 = resistor.block("r1", "R1", ["PB1", "PB2"], "VSS")?;
    place_beside(&mut ringed, &mut r1, WELL_SPACE);

    let (low, high) = (&ringed.rows[0], &ringed.rows[1]);
    let centre = middle(&high.diffusion);
    let pb1_bar = need(low.gate_bar("PB1"), cell, "PB1 bar")?;
    let pb2_bar = need(high.gate_bar("PB2"), cell, "PB2 bar")?;
    let pb1_strap = need(high.strap("PB1"), cell, "PB1 strap")?;
    let mut wires = Vec::new();
    let pxa = strap_to_strap(low, high, cell, "PXA", centre - 1_500)?;
    let pxb = strap_to_strap(low, high, cell, "PXB", centre + 1_500)?;
    wires.push(("PB1", (METAL2, at(pb1_strap, centre)), (METAL1, at(pb1_bar, centre))));
    for (net, onto) in [("PB1", (METAL1, pb1_bar)), ("PB2", (METAL1, pb2_bar))] {
        wires.push(from_end(&r1, cell, net, onto, 500)?);
    }
    route::matched_pair(&mut ringed.layout, [pxa, pxb], route::WIRE, 1)?;
    for (net, from, to) in wires {
        route::join(&mut ringed.layout, net, from, to)?;
    }

    let mut layout = ringed.layout.clone();
    for net in ["PXA", "PXB"] {
        layout.add_label(net, METAL2, need(ringed.rows[0].strap(net), cell, net)?)?;
    }
    layout.add_port("PB1", Direction::Inout, METAL1, pb1_bar)?;
    layout.add_port("PB2", Direction::Inout, METAL1, pb2_bar)?;
    layout.add_port("VDD", Direction::Power, METAL1, ringed.sides[0])?;
    let vss = r1.terminals_of("VSS", METAL1);
    layout.add_port("VSS", Direction::Ground, METAL1, need(vss.first().copied(), cell, "R1 ring")?)?;

    let f = replicas.device().fingers();
    let mut spice = member_lines(replicas.device(), &["M12", "M14"], &[f; 2], &[["PXA", "PB1", "VDD"], ["PXB", "PB1", "VDD"]], "VDD")?;
    spice.extend(member_lines(
        cascode.device(),
        &["M13", "M15"],
        &member_fingers(&cascode.units(), 2),
        &[["PB1", "PB2", "PXA"], ["PB1", "PB2", "PXB"]],
        "VDD",
    )?);
    for prefix in ["DL", "DR"] {
        spice.extend(dummy_lines(replicas.device(), prefix, replicas.dummies() as usize, "VDD")?);
    }
    for prefix in ["D2L", "D2R"] {
        spice.extend(dummy_lines(cascode.device(), prefix, cascode.dummies() as usize, "VDD")?);
    }
    spice.extend(r1.spice.iter().cloned());

    let mut groups = vec![
        group("replica", "interdigitated", "ABBA", replicas.device(), &members, MemberNet::Drain, &replicas.units(), replicas.dummies()),
        cascodes.group("replica_cascode", "interdigitated", "single-finger islands, ABBA", cascode.device(), MemberNet::Source, &cascode.units(), Vec::new(), cascode.dummies(), false),
    ];
    groups.extend(r1.groups.iter().cloned());
    let mut rings = vec![Ring {
        name: "bias_ring".into(),
        tap: "ntap".into(),
        net: "VDD".into(),
        encloses: vec!["replica".into(), "replica_cascode".into()],
    }];
    rings.extend(r1.rings.iter().cloned());
    let manifest = Manifest { cell: cell.into(), kit: crate::layout::tech::KIT.into(), groups, arrays: r1.arrays.clone(), rings };
    let description = format!(
        "replicas: {}; cascodes: {}; R1: {} rppd units of {} x {} um in series",
        describe_plain(replicas.device()),
        describe_plain(cascode.device()),
        sizes.resistor_units[0],
        um(sizes.resistor_w),
        um(sizes.resistor_l)
    );
    CellView::assemble(layout, spice, &["PB1", "PB2", "VDD", "VSS"], manifest, &description)
}
