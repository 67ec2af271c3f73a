use crate::Error;
use crate::design::fuse::{DIODE_UNITS, REFERENCE_UNITS, REFERENCE_W, SOURCE_UNITS};
use crate::layout::Direction;
use crate::layout::geom::{grid_floor, um, Point, Rect};
use crate::layout::matched::{dummy_lines, member_lines, ring_rows, Islands, Ratioed};
use crate::layout::mos::{HvNmos, HvPmos};
use crate::layout::route;
use crate::layout::row;
use crate::layout::rppd::{Rppd, RppdArray};
use crate::layout::tech::{METAL1, METAL2, METAL3, METAL4};
use crate::views::CellView;
use crate::views::intent::{Manifest, MemberNet, Ring, Wiring};
use super::shared::{at, describe_plain, join_rings, member_fingers, middle, need, place_beside, IslandMembers, RING_SPACE, WELL_SPACE};
use super::{reduced, OtaSizes};

/// Ports of `fuse_read`, in the order of its subcircuit.
pub const PORTS: [&str; 6] = ["VDD", "VSS", "IBIAS", "READ", "F", "REF"];

/// The select pair's drains are reached this far either side of the axis, and its sources
/// F and REF twice as far.
const DRAIN_OFFSET: i64 = 1_500;
const SOURCE_OFFSET: i64 = 2 * DRAIN_OFFSET;
/// Pitch of the Metal4 tracks that carry READ, F and REF out to the right edge.
const TRACK_PITCH: i64 = 700;
/// Length of a port on the end of its track.
const PORT_LENGTH: i64 = 1_000;

/// The read path of one fuse bit. The read sources MPD, MPF and MPR are units of one hv PMOS on
/// islands in a symmetric order in an n-well ring on VDD, and below them the select pair MSF, MSR
/// stands on the same axis in a p+ ring on VSS, with the reference RREF in a p+ ring of its own
/// to the right. READ, F and REF leave at the right edge and IBIAS at the left, on Metal4.
pub fn fuse_read(sizes: &OtaSizes) -> Result<CellView, Error> {
    let cell = "fuse_read";
    let fuse = &sizes.fuse;

    // read sources
    let ratio = reduced(SOURCE_UNITS, DIODE_UNITS);
    let sources = Ratioed::<HvPmos>::new(fuse.source, DIODE_UNITS, &[ratio, ratio], sizes.dummies)?;
    let source_members = IslandMembers {
        names: &["MPD", "MPF", "MPR"],
        gates: &["IBIAS"; 3],
        drains: &["IBIAS", "SF", "SR"],
        sources: &["VDD"; 3],
        rail: "VDD",
    };
    let source_units = sources.units();
    let high = row::draw_islands(
        cell,
        sources.unit(),
        &source_units,
        &row::Placement::Packed,
        row::Dummies::Ends(sources.dummies()),
        &source_members.nets(&["VDD", "SF", "SR", "IBIAS"]),
    )?;
    let dx = -middle(&high.diffusion);
    let mut well = ring_rows::<HvPmos>(cell, vec![(high, dx)], "VDD")?;

    // select pair
    let select = Islands::<HvNmos, 2>::new(fuse.select, sizes.dummies)?;
    let select_members = IslandMembers { names: &["MSF", "MSR"], gates: &["READ"; 2], drains: &["SF", "SR"], sources: &["F", "REF"], rail: "VSS" };
    let select_units = select.units();
    let low = row::draw_islands(
        cell,
        select.device(),
        &select_units,
        &row::Placement::Packed,
        row::Dummies::Ends(select.dummies()),
        &select_members.nets(&["VSS", "F", "REF", "SF", "SR"]),
    )?;
    let dx = -middle(&low.diffusion);
    let mut ringed = ring_rows::<HvNmos>(cell, vec![(low, dx)], "VSS")?;

    // reference to the right, its ring joined to the select pair's
    let reference = RppdArray::new(Rppd::new(REFERENCE_W, fuse.reference_l)?, REFERENCE_UNITS, Wiring::Series, sizes.dummies)?;
    let mut rref = reference.block("rref", "RREF", ["REF", "VSS"], "VSS")?;
    place_beside(&mut ringed, &mut rref, RING_SPACE);
    join_rings(&mut ringed.layout, &ringed.sides, &rref, "VSS")?;

    // sources above, with room for the tracks between the rings
    let (nmos, pmos) = (ringed.layout.bbox(), well.layout.bbox());
    let gap = WELL_SPACE.max(4 * TRACK_PITCH);
    well.shift(0, grid_floor(nmos.y1 + gap - pmos.y0));
    ringed.layout.shapes.extend(well.layout.shapes.iter().cloned());
    let mut layout = ringed.layout.clone();
    let outline = layout.bbox();
    let (low, high) = (&ringed.rows[0], &well.rows[0]);

    // the diode's gate to its drain, on the axis
    let bar = need(high.gate_bar("IBIAS"), cell, "IBIAS bar")?;
    let diode = need(high.strap("IBIAS"), cell, "IBIAS strap")?;
    route::join(&mut layout, "IBIAS", (METAL1, at(bar, 0)), (METAL2, at(diode, 0)))?;

    // sources' drains down to the select pair, as mirror images
    let sf = need(high.strap("SF"), cell, "SF strap")?;
    let sr = need(high.strap("SR"), cell, "SR strap")?;
    let end = |strap: Rect, x: i64| (METAL2, at(strap, x));
    let drains = [
        ("SF", end(need(low.strap("SF"), cell, "select SF strap")?, -DRAIN_OFFSET), end(sf, -DRAIN_OFFSET)),
        ("SR", end(need(low.strap("SR"), cell, "select SR strap")?, DRAIN_OFFSET), end(sr, DRAIN_OFFSET)),
    ];
    route::matched_pair(&mut layout, drains, route::WIRE, 1)?;

    // tracks between the rings; READ runs between F and REF so that it couples into both alike
    let first = grid_floor(nmos.y1 + (gap - 2 * TRACK_PITCH) / 2);
    let track = |k: i64| first + k * TRACK_PITCH;
    let right = outline.x1 - route::WIRE / 2;
    let read_bar = need(low.gate_bar("READ"), cell, "READ bar")?;
    let f_strap = need(low.strap("F"), cell, "F strap")?;
    let ref_strap = need(low.strap("REF"), cell, "REF strap")?;
    let mut wires = vec![
        ("F", (METAL2, at(f_strap, -SOURCE_OFFSET)), (METAL4, Point::new(right, track(0)))),
        ("READ", (METAL1, at(read_bar, 0)), (METAL4, Point::new(right, track(1)))),
    ];

    // REF: one riser from the reference's end up to its track, landed on the select pair's strap
    let head = need(rref.terminals_of("REF", METAL1).first().copied(), cell, "reference end on REF")?;
    let head = at(head, middle(&head));
    route::riser(&mut layout, "REF", SOURCE_OFFSET, head.y, track(2), route::WIRE)?;
    route::land(&mut layout, "REF", (METAL2, at(ref_strap, SOURCE_OFFSET)), 1)?;
    wires.push(("REF", (METAL3, Point::new(SOURCE_OFFSET, head.y)), (METAL1, head)));
    wires.push(("REF", (METAL3, Point::new(SOURCE_OFFSET, track(2))), (METAL4, Point::new(right, track(2)))));

    // IBIAS out to the left edge above its bar
    let ibias_track = grid_floor(bar.y1 + TRACK_PITCH);
    let left = outline.x0 + route::WIRE / 2;
    wires.push(("IBIAS", (METAL1, at(bar, bar.x0 + TRACK_PITCH)), (METAL4, Point::new(left, ibias_track))));
    for (net, from, to) in wires {
        route::join(&mut layout, net, from, to)?;
    }
    super::ota::check_spacing(&layout)?;

    // ports at the edges, and the sources' drains by name
    let stub = |x0: i64, x1: i64, y: i64| Rect::new(x0, y - route::WIRE / 2, x1, y + route::WIRE / 2);
    let right_end = right + route::WIRE / 2;
    for (k, net) in ["F", "READ", "REF"].iter().enumerate() {
        let direction = if *net == "READ" { Direction::Input } else { Direction::Inout };
        layout.add_port(net, direction, METAL4, stub(right_end - PORT_LENGTH, right_end, track(k as i64)))?;
    }
    let left_end = left - route::WIRE / 2;
    layout.add_port("IBIAS", Direction::Input, METAL4, stub(left_end, left_end + PORT_LENGTH, ibias_track))?;
    layout.add_port("VDD", Direction::Power, METAL1, well.sides[1])?;
    layout.add_port("VSS", Direction::Ground, METAL1, ringed.sides[0])?;
    layout.add_label("SF", METAL2, sf)?;
    layout.add_label("SR", METAL2, sr)?;

    // netlist, in the order of the bit's schematic
    let mut spice = member_lines(
        sources.unit(),
        source_members.names,
        &member_fingers(&source_units, 3),
        &[["IBIAS", "IBIAS", "VDD"], ["SF", "IBIAS", "VDD"], ["SR", "IBIAS", "VDD"]],
        "VDD",
    )?;
    spice.extend(member_lines(
        select.device(),
        select_members.names,
        &member_fingers(&select_units, 2),
        &[["SF", "READ", "F"], ["SR", "READ", "REF"]],
        "VSS",
    )?);
    let (units, dummies) = rref.spice.split_at(REFERENCE_UNITS as usize);
    spice.extend(units.iter().cloned());
    for prefix in ["DL", "DR"] {
        spice.extend(dummy_lines(sources.unit(), prefix, sources.dummies() as usize, "VDD")?);
    }
    for prefix in ["D2L", "D2R"] {
        spice.extend(dummy_lines(select.device(), prefix, select.dummies() as usize, "VSS")?);
    }
    spice.extend(dummies.iter().cloned());

    let counts = sources.counts().to_vec();
    let ratio_text = counts.iter().map(|c| c.to_string()).collect::<Vec<_>>().join(":");
    let mut groups = vec![
        source_members.group(
            "sources",
            "ratioed",
            &format!("MPD:MPF:MPR = {ratio_text}, single-finger islands, mirrored"),
            sources.unit(),
            MemberNet::Drain,
            &source_units,
            counts.clone(),
            sources.dummies(),
            false,
        ),
        select_members.group(
            "select",
            "interdigitated",
            "single-finger islands, ABBA",
            select.device(),
            MemberNet::Drain,
            &select_units,
            Vec::new(),
            select.dummies(),
            false,
        ),
    ];
    groups.extend(rref.groups.iter().cloned());
    let mut rings = vec![
        Ring { name: "well".into(), tap: "ntap".into(), net: "VDD".into(), encloses: vec!["sources".into()] },
        Ring { name: "ring".into(), tap: "ptap".into(), net: "VSS".into(), encloses: vec!["select".into()] },
    ];
    rings.extend(rref.rings.iter().cloned());
    let manifest = Manifest { cell: cell.into(), kit: crate::layout::tech::KIT.into(), groups, arrays: rref.arrays.clone(), rings };
    let description = format!(
        "sources MPD:MPF:MPR = {ratio_text} units of {}; select pair {}; RREF {} rppd units of {} x {} um in series",
        describe_plain(sources.unit()),
        describe_plain(select.device()),
        REFERENCE_UNITS,
        um(REFERENCE_W),
        um(fuse.reference_l)
    );
    CellView::assemble(layout, spice, &PORTS, manifest, &description)
}
