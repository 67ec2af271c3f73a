use crate::Error;
use crate::layout::Direction;
use crate::layout::matched::{dummy_lines, member_lines, ring_rows, Ratioed};
use crate::layout::mos::HvNmos;
use crate::layout::route;
use crate::layout::row;
use crate::layout::tech::{METAL1, METAL2};
use crate::views::CellView;
use crate::views::intent::{Manifest, MemberNet, Ring};
use super::OtaSizes;
use super::shared::{at, describe_plain, IslandMembers, member_fingers, middle, need};

/// Tail M3, IBIAS diode MB1 and bias sink MB2 as whole numbers of one single-finger unit, every unit
/// on an island of its own in one symmetric row, in a p+ ring on VSS.
pub fn ota_tail(sizes: &OtaSizes) -> Result<CellView, Error> {
    let cell = "ota_tail";
    let tail = Ratioed::<HvNmos>::new(sizes.tail_unit, sizes.tail_reference, &sizes.tail_ratios, sizes.dummies)?;
    let members = IslandMembers {
        names: &["MB1", "M3", "MB2"],
        gates: &["IBIAS", "IBIAS", "IBIAS"],
        drains: &["IBIAS", "T", "PB2"],
        sources: &["VSS", "VSS", "VSS"],
        rail: "VSS",
    };
    let units = tail.units();
    let drawn = row::draw_islands(
        cell,
        tail.unit(),
        &units,
        &row::Placement::Packed,
        row::Dummies::Ends(tail.dummies()),
        &members.nets(&["VSS", "T", "PB2", "IBIAS"]),
    )?;
    let mut ringed = ring_rows::<HvNmos>(cell, vec![(drawn, 0)], "VSS")?;
    let r = &ringed.rows[0];

    // the diode's gate to its drain
    let bar = need(r.gate_bar("IBIAS"), cell, "IBIAS bar")?;
    let strap = need(r.strap("IBIAS"), cell, "IBIAS strap")?;
    let x = middle(&bar);
    route::join(&mut ringed.layout, "IBIAS", (METAL1, at(bar, x)), (METAL2, at(strap, x)))?;

    let r = &ringed.rows[0];
    let mut layout = ringed.layout.clone();
    layout.add_port("IBIAS", Direction::Input, METAL1, bar)?;
    for net in ["T", "PB2"] {
        layout.add_port(net, Direction::Inout, METAL2, need(r.strap(net), cell, net)?)?;
    }
    layout.add_port("VSS", Direction::Ground, METAL1, ringed.sides[0])?;

    let counts = tail.counts().to_vec();
    let mut spice = member_lines(
        tail.unit(),
        members.names,
        &member_fingers(&units, 3),
        &[["IBIAS", "IBIAS", "VSS"], ["T", "IBIAS", "VSS"], ["PB2", "IBIAS", "VSS"]],
        "VSS",
    )?;
    for prefix in ["DL", "DR"] {
        spice.extend(dummy_lines(tail.unit(), prefix, tail.dummies() as usize, "VSS")?);
    }
    let ratio = counts.iter().map(|c| c.to_string()).collect::<Vec<_>>().join(":");
    let manifest = Manifest {
        cell: cell.into(),
        kit: crate::layout::tech::KIT.into(),
        groups: vec![members.group(
            "tail",
            "ratioed",
            &format!("MB1:M3:MB2 = {ratio}, single-finger islands, mirrored"),
            tail.unit(),
            MemberNet::Drain,
            &units,
            counts.clone(),
            tail.dummies(),
            false,
        )],
        arrays: Vec::new(),
        rings: vec![Ring { name: "tail_ring".into(), tap: "ptap".into(), net: "VSS".into(), encloses: vec!["tail".into()] }],
    };
    let description = format!("MB1:M3:MB2 = {ratio} units of {}", describe_plain(tail.unit()));
    CellView::assemble(layout, spice, &["IBIAS", "T", "PB2", "VSS"], manifest, &description)
}
