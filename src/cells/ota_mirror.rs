use crate::Error;
use crate::layout::Direction;
use crate::layout::geom::um;
use crate::layout::matched::{dummy_lines, member_lines, ring_rows, CascodeMirror, Members};
use crate::layout::mos::HvNmos;
use crate::layout::route;
use crate::layout::row;
use crate::layout::rppd::{Rppd, RppdArray};
use crate::layout::tech::{METAL1, METAL2};
use crate::views::CellView;
use crate::views::intent::{Manifest, MemberNet, Ring, Wiring};
use super::OtaSizes;
use super::shared::{at, describe_plain, from_end, group, IslandMembers, join_rings, member_fingers, middle, names, need, place_beside, RING_SPACE, strap_to_strap, unit_centres};

/// Mirror M10, M11 on shared diffusion with their sources on VSS, and the cascodes M8, M9 above
/// them one island a unit, each over its own mirror unit with a dummy on either side, in one p+
/// ring on VSS. Beside it, in a p+ ring of its own, R2 between the cascode gate NG and the mirror
/// gate NM.
pub fn ota_mirror(sizes: &OtaSizes) -> Result<CellView, Error> {
    let cell = "ota_mirror";
    let mirror = CascodeMirror::<HvNmos>::new(sizes.mirror, sizes.mirror_cascode, sizes.dummies)?;
    let resistor = RppdArray::new(Rppd::new(sizes.resistor_w, sizes.resistor_l)?, sizes.resistor_units[1], Wiring::Series, sizes.dummies)?;
    let members = Members {
        names: names(&["M10", "M11"]),
        gates: names(&["NM", "NM"]),
        drains: names(&["C1", "C2"]),
        source: "VSS".into(),
        rail: "VSS".into(),
    };
    let cascodes =
        IslandMembers { names: &["M8", "M9"], gates: &["NG", "NG"], drains: &["NM", "OUT"], sources: &["C1", "C2"], rail: "VSS" };
    let nets = row::RowNets { source: "VSS".into(), gates: members.gates.clone(), drains: members.drains.clone(), rail: "VSS".into() };
    let mirror_units = mirror.mirror_units();
    let low = row::draw(cell, mirror.mirror(), &mirror_units, mirror.dummies(), &nets)?;
    let centres = unit_centres(&low, &mirror_units);
    let high = row::draw_islands(
        cell,
        mirror.cascode(),
        &mirror.cascode_units(),
        &row::Placement::Centred(centres),
        row::Dummies::EachUnit(mirror.dummies()),
        &cascodes.nets(&["VSS", "C1", "C2", "NM", "OUT"]),
    )?;
    let mut ringed = ring_rows::<HvNmos>(cell, vec![(low, 0), (high, 0)], "VSS")?;

    // R2 to the right, its ring joined to the mirror's
    let mut r2 = resistor.block("r2", "R2", ["NG", "NM"], "VSS")?;
    place_beside(&mut ringed, &mut r2, RING_SPACE);
    join_rings(&mut ringed.layout, &ringed.sides, &r2, "VSS")?;

    let (low, high) = (&ringed.rows[0], &ringed.rows[1]);
    let centre = middle(&high.diffusion);
    let nm_bar = need(low.gate_bar("NM"), cell, "NM bar")?;
    let ng_bar = need(high.gate_bar("NG"), cell, "NG bar")?;
    let nm_strap = need(high.strap("NM"), cell, "NM strap")?;
    let mut wires = Vec::new();
    let c1 = strap_to_strap(low, high, cell, "C1", centre - 3_000)?;
    let c2 = strap_to_strap(low, high, cell, "C2", centre + 3_000)?;
    // the mirror's gate from the drain of M8
    wires.push(("NM", (METAL2, at(nm_strap, centre)), (METAL1, at(nm_bar, centre))));

    // R2's ends to the cascode gate bar and to the NM strap
    for (net, onto) in [("NG", (METAL1, ng_bar)), ("NM", (METAL2, nm_strap))] {
        wires.push(from_end(&r2, cell, net, onto, 1_000)?);
    }
    route::matched_pair(&mut ringed.layout, [c1, c2], route::WIRE, 1)?;
    for (net, from, to) in wires {
        route::join(&mut ringed.layout, net, from, to)?;
    }

    let mut layout = ringed.layout.clone();
    for net in ["C1", "C2"] {
        layout.add_label(net, METAL2, need(ringed.rows[0].strap(net), cell, net)?)?;
    }
    layout.add_port("NG", Direction::Input, METAL1, ng_bar)?;
    layout.add_port("NM", Direction::Inout, METAL1, nm_bar)?;
    layout.add_port("OUT", Direction::Output, METAL2, need(ringed.rows[1].strap("OUT"), cell, "OUT")?)?;
    layout.add_port("VSS", Direction::Ground, METAL1, ringed.sides[0])?;

    let per_member = mirror.mirror().fingers();
    let mut spice =
        member_lines(mirror.mirror(), &["M10", "M11"], &[per_member; 2], &[["C1", "NM", "VSS"], ["C2", "NM", "VSS"]], "VSS")?;
    spice.extend(member_lines(
        mirror.cascode(),
        &["M8", "M9"],
        &member_fingers(&mirror.cascode_units(), 2),
        &[["NM", "NG", "C1"], ["OUT", "NG", "C2"]],
        "VSS",
    )?);
    for prefix in ["DL", "DR"] {
        spice.extend(dummy_lines(mirror.mirror(), prefix, mirror.dummies() as usize, "VSS")?);
    }
    let beside_each = 2 * mirror.dummies() as usize * mirror.cascode_units().len();
    spice.extend(dummy_lines(mirror.cascode(), "D2U", beside_each, "VSS")?);
    spice.extend(r2.spice.iter().cloned());

    let mut groups = vec![
        group("mirror", "cascode_mirror", "mirror row, unit order as the cascode row", mirror.mirror(), &members, MemberNet::Drain, &mirror_units, mirror.dummies()),
        cascodes.group("cascode", "cascode_mirror", "cascode row, one island over each mirror unit", mirror.cascode(), MemberNet::Drain, &mirror.cascode_units(), Vec::new(), mirror.dummies(), true),
    ];
    groups.extend(r2.groups.iter().cloned());
    let mut rings = vec![Ring { name: "mirror_ring".into(), tap: "ptap".into(), net: "VSS".into(), encloses: vec!["mirror".into(), "cascode".into()] }];
    rings.extend(r2.rings.iter().cloned());
    let manifest = Manifest { cell: cell.into(), kit: crate::layout::tech::KIT.into(), groups, arrays: r2.arrays.clone(), rings };
    let description = format!(
        "mirror: {}; cascodes: {}; R2: {} rppd units of {} x {} um in series",
        describe_plain(mirror.mirror()),
        describe_plain(mirror.cascode()),
        sizes.resistor_units[1],
        um(sizes.resistor_w),
        um(sizes.resistor_l)
    );
    CellView::assemble(layout, spice, &["NG", "NM", "OUT", "VSS"], manifest, &description)
}
