use crate::Error;
use crate::design::trim::{FEED_UNITS, LOAD_UNITS, PORTS, REFERENCE_UNITS, WEIGHTS};
use crate::layout::Direction;
use crate::layout::geom::{bounds, grid_floor, Rect};
use crate::layout::matched::{dummy_lines, member_lines, ring_rows, Abba, CommonCentroid, Members, Ratioed};
use crate::layout::mos::{HvNmos, HvPmos};
use crate::layout::route;
use crate::layout::row::{self, vias_across};
use crate::layout::tech::{ACTIV, METAL1, METAL2};
use crate::views::CellView;
use crate::views::intent::{Manifest, MemberNet, Ring};
use super::shared::{at, describe_plain, group, IslandMembers, member_fingers, middle, names, need, strap_to_strap, WELL_SPACE};
use super::{reduced, OtaSizes};

/// Centre-to-centre pitch of the switch islands.
const SWITCH_PITCH: i64 = 3_060;
/// A switch's gate is reached this far left of its island's centre and its lower strap this far right.
pub const RISER_OFFSET: i64 = 500;

/// Bit switches ST0 to ST2 and the sign decode's pull-down MTI, by (name, gate, lower track, upper track).
const SWITCHES: [(&str, &str, &str, &str); 4] =
    [("ST0", "TRIM0", "TD0", "TN"), ("ST1", "TRIM1", "TD1", "TN"), ("ST2", "TRIM2", "TD2", "TN"), ("MTI", "TRIM3", "VSS", "TRIM3B")];

/// Centre of switch island `k`, the four standing symmetric about x = 0.
pub fn switch_centre(k: usize) -> i64 {
    (2 * k as i64 - 3) * SWITCH_PITCH / 2
}

/// The switches side by side as one row: the bit switches' sources joined along their upper
/// straps, and MTI's source strap kept out of the row's straps, so that it is tied to the ring
/// at its own end only.
fn switch_row(cell: &str, sizes: &OtaSizes) -> Result<(row::Row, Rect), Error> {
    let device = &sizes.trim.switch;
    let unit = [row::Unit { device: 0, fingers: device.fingers(), flip: false }];
    let mut layout = crate::layout::Layout::new(cell);
    let (mut gate_bars, mut straps, mut channels, mut dummy_channels) = (Vec::new(), Vec::new(), Vec::new(), Vec::new());
    let mut mti_source = None;
    for (k, (_, gate, lower, upper)) in SWITCHES.iter().enumerate() {
        let source = if k < 3 { *upper } else { *lower };
        let drain = if k < 3 { *lower } else { *upper };
        let nets = row::IslandNets {
            gates: names(&[gate]),
            drains: names(&[drain]),
            sources: names(&[source]),
            rail: "VSS".into(),
            tracks: names(&[lower, upper]),
        };
        let mut island = row::draw_islands(cell, device, &unit, &row::Placement::Packed, row::Dummies::Ends(0), &nets)?;
        let dx = grid_floor(switch_centre(k) - middle(&island.diffusion));
        island.shift(dx, 0);
        layout.shapes.extend(island.layout.shapes.iter().cloned());
        gate_bars.extend(island.gate_bars.iter().cloned());
        for (net, strap) in &island.straps {
            if k == 3 && net == "VSS" {
                mti_source = Some(*strap);
            } else {
                straps.push((net.clone(), *strap));
            }
        }
        channels.extend(island.channels.iter().map(|(_, c)| (k, *c)));
        dummy_channels.extend(island.dummy_channels.iter().cloned());
    }

    // the bit switches' sources in one strap
    let tn: Vec<Rect> = straps.iter().filter(|(n, _)| n == "TN").map(|(_, r)| *r).collect();
    let joined = bounds(tn.iter()).ok_or_else(|| Error::new(format!("{cell}: no TN strap")))?;
    layout.add(METAL2, joined, Some("TN"))?;
    straps.retain(|(n, _)| n != "TN");
    straps.push(("TN".into(), joined));

    let diffusion = bounds(layout.on(ACTIV).map(|s| &s.rect)).expect("switches have diffusion");
    let mti_source = mti_source.ok_or_else(|| Error::new(format!("{cell}: no source strap of MTI")))?;
    Ok((row::Row { layout, gate_bars, straps, dummy_bars: Vec::new(), channels, dummy_channels, diffusion }, mti_source))
}

/// The offset-trim DAC. In one p+ ring on VSS, from the bottom up: the reference MTR and the binary
/// sinks MT0 to MT2 as units of one device on islands in a symmetric order; the bit switches ST0 to
/// ST2 and the sign decode's pull-down MTI; and the sign switches STP, STN as A B B A. Beside it, in
/// an n-well ring on VDD, the feed MTF of the reference and the decode's load MTL, mirrored from PB1.
pub fn ota_trim_dac(sizes: &OtaSizes) -> Result<CellView, Error> {
    let cell = "ota_trim_dac";
    let dac = &sizes.trim;

    // sinks
    let ratios: Vec<_> = WEIGHTS.iter().map(|w| reduced(*w, REFERENCE_UNITS)).collect();
    let sinks = Ratioed::<HvNmos>::new(dac.sink, REFERENCE_UNITS, &ratios, sizes.dummies)?;
    let sink_members = IslandMembers {
        names: &["MTR", "MT0", "MT1", "MT2"],
        gates: &["TREF"; 4],
        drains: &["TREF", "TD0", "TD1", "TD2"],
        sources: &["VSS"; 4],
        rail: "VSS",
    };
    let sink_units = sinks.units();
    let low = row::draw_islands(
        cell,
        sinks.unit(),
        &sink_units,
        &row::Placement::Packed,
        row::Dummies::Ends(sinks.dummies()),
        &sink_members.nets(&["VSS", "TD0", "TD1", "TD2", "TREF"]),
    )?;

    // switches
    let (switches, mti_source) = switch_row(cell, sizes)?;

    // sign switches
    let sign = CommonCentroid::<Abba, HvNmos>::new(dac.sign, sizes.dummies)?;
    let sign_members = Members {
        names: names(&["STP", "STN"]),
        gates: names(&["TRIM3", "TRIM3B"]),
        drains: names(&["F1", "F2"]),
        source: "TN".into(),
        rail: "VSS".into(),
    };
    let sign_nets = row::RowNets {
        source: sign_members.source.clone(),
        gates: sign_members.gates.clone(),
        drains: sign_members.drains.clone(),
        rail: "VSS".into(),
    };
    let high = row::draw(cell, sign.device(), &sign.units(), sign.dummies(), &sign_nets)?;

    let centred = |r: &row::Row| -middle(&r.diffusion);
    let (dx_low, dx_high) = (centred(&low), centred(&high));
    let before = switches.diffusion;
    let mut ringed = ring_rows::<HvNmos>(cell, vec![(low, dx_low), (switches, 0), (high, dx_high)], "VSS")?;
    let after = ringed.rows[1].diffusion;
    let mti_source = mti_source.shift(after.x0 - before.x0, after.y0 - before.y0);

    // feed and load in an n-well ring to the right, bottoms level
    let feed = Ratioed::<HvPmos>::new(dac.feed, FEED_UNITS, &[reduced(LOAD_UNITS, FEED_UNITS)], sizes.dummies)?;
    let feed_members = IslandMembers {
        names: &["MTF", "MTL"],
        gates: &["PB1", "PB1"],
        drains: &["TREF", "TRIM3B"],
        sources: &["VDD", "VDD"],
        rail: "VDD",
    };
    let feed_units = feed.units();
    let feed_row = row::draw_islands(
        cell,
        feed.unit(),
        &feed_units,
        &row::Placement::Packed,
        row::Dummies::Ends(feed.dummies()),
        &feed_members.nets(&["VDD", "TREF", "TRIM3B"]),
    )?;
    let mut well = ring_rows::<HvPmos>(cell, vec![(feed_row, 0)], "VDD")?;
    let (nmos, pmos) = (ringed.layout.bbox(), well.layout.bbox());
    well.shift(grid_floor(nmos.x1 + WELL_SPACE - pmos.x0), grid_floor(nmos.y0 - pmos.y0));
    ringed.layout.shapes.extend(well.layout.shapes.iter().cloned());

    let mut layout = ringed.layout.clone();
    let (sink_row, switch_row, sign_row) = (&ringed.rows[0], &ringed.rows[1], &ringed.rows[2]);
    let feed_row = &well.rows[0];

    // MTI's source to the ring's right side
    let right = ringed.sides[3];
    let tie = Rect::new(mti_source.x0, mti_source.y0, right.x1, mti_source.y1);
    layout.add(METAL2, tie, Some("VSS"))?;
    vias_across(&mut layout, right.center().x, &tie, "VSS")?;

    let mut wires = Vec::new();

    // the reference diode, on the axis
    let tref_bar = need(sink_row.gate_bar("TREF"), cell, "TREF bar")?;
    let tref_strap = need(sink_row.strap("TREF"), cell, "TREF strap")?;
    wires.push(("TREF", (METAL1, at(tref_bar, 0)), (METAL2, at(tref_strap, 0))));

    // sink drains up to their switches, bit switches' sources up to the sign pair
    for (k, net) in ["TD0", "TD1", "TD2"].iter().enumerate() {
        wires.push(strap_to_strap(sink_row, switch_row, cell, net, switch_centre(k) + RISER_OFFSET)?);
    }
    wires.push(strap_to_strap(switch_row, sign_row, cell, "TN", 0)?);

    // sign decode: TRIM3 from MTI's gate to STP's, TRIM3B from MTI's drain to STN's gate
    let mti = switch_centre(3);
    let mti_bar = need(switch_row.gate_bar("TRIM3"), cell, "MTI gate bar")?;
    let stp_bar = need(sign_row.gate_bar("TRIM3"), cell, "STP gate bar")?;
    let stn_bar = need(sign_row.gate_bar("TRIM3B"), cell, "STN gate bar")?;
    let decode = need(switch_row.strap("TRIM3B"), cell, "MTI drain strap")?;
    wires.push(("TRIM3", (METAL1, at(mti_bar, mti - RISER_OFFSET)), (METAL1, at(stp_bar, stp_bar.x1 - 600))));
    wires.push(("TRIM3B", (METAL2, at(decode, mti + RISER_OFFSET)), (METAL1, at(stn_bar, stn_bar.x1 - 600))));

    // feed to the reference diode, load to the decode
    let feed_left = feed_row.diffusion.x0;
    let feed_tref = need(feed_row.strap("TREF"), cell, "feed TREF strap")?;
    let feed_load = need(feed_row.strap("TRIM3B"), cell, "load strap")?;
    wires.push(("TRIM3B", (METAL2, at(feed_load, feed_left + 1_500)), (METAL2, at(decode, mti + RISER_OFFSET))));
    wires.push(("TREF", (METAL2, at(feed_tref, feed_left + 2_500)), (METAL2, at(tref_strap, tref_strap.x1 - 1_000))));
    for (net, from, to) in wires {
        route::join(&mut layout, net, from, to)?;
    }
    super::ota::check_spacing(&layout)?;

    // ports and inner nets
    for (k, (_, gate, _, _)) in SWITCHES.iter().enumerate() {
        let bar = switch_row
            .gate_bars
            .iter()
            .find(|(n, r)| n == gate && r.x0 <= switch_centre(k) && r.x1 >= switch_centre(k))
            .map(|(_, r)| *r);
        layout.add_port(gate, Direction::Input, METAL1, need(bar, cell, gate)?)?;
    }
    for net in ["F1", "F2"] {
        layout.add_port(net, Direction::Inout, METAL2, need(sign_row.strap(net), cell, net)?)?;
    }
    layout.add_port("PB1", Direction::Input, METAL1, need(feed_row.gate_bar("PB1"), cell, "PB1 bar")?)?;
    layout.add_port("VSS", Direction::Ground, METAL1, ringed.sides[0])?;
    layout.add_port("VDD", Direction::Power, METAL1, well.sides[0])?;
    for (net, strap) in [("TREF", tref_strap), ("TN", need(sign_row.strap("TN"), cell, "TN")?), ("TRIM3B", decode)] {
        layout.add_label(net, METAL2, strap)?;
    }
    for net in ["TD0", "TD1", "TD2"] {
        layout.add_label(net, METAL2, need(switch_row.strap(net), cell, net)?)?;
    }

    // netlist
    let sink_counts = sinks.counts().to_vec();
    let mut spice = member_lines(
        sinks.unit(),
        sink_members.names,
        &member_fingers(&sink_units, 4),
        &[["TREF", "TREF", "VSS"], ["TD0", "TREF", "VSS"], ["TD1", "TREF", "VSS"], ["TD2", "TREF", "VSS"]],
        "VSS",
    )?;
    for (name, gate, lower, upper) in SWITCHES {
        let (drain, source) = if name == "MTI" { (upper, lower) } else { (lower, upper) };
        spice.push(dac.switch.spice(name, drain, gate, source, "VSS"));
    }
    let per_member = sign.device().fingers();
    spice.extend(member_lines(sign.device(), &["STP", "STN"], &[per_member; 2], &[["F1", "TRIM3", "TN"], ["F2", "TRIM3B", "TN"]], "VSS")?);
    spice.extend(member_lines(
        feed.unit(),
        feed_members.names,
        &member_fingers(&feed_units, 2),
        &[["TREF", "PB1", "VDD"], ["TRIM3B", "PB1", "VDD"]],
        "VDD",
    )?);
    for (device_prefix, count) in [("DL", sinks.dummies()), ("DR", sinks.dummies())] {
        spice.extend(dummy_lines(sinks.unit(), device_prefix, count as usize, "VSS")?);
    }
    for prefix in ["D2L", "D2R"] {
        spice.extend(dummy_lines(sign.device(), prefix, sign.dummies() as usize, "VSS")?);
    }
    for prefix in ["D3L", "D3R"] {
        spice.extend(dummy_lines(feed.unit(), prefix, feed.dummies() as usize, "VDD")?);
    }

    let ratio = |counts: &[u32]| counts.iter().map(|c| c.to_string()).collect::<Vec<_>>().join(":");
    let feed_counts = feed.counts().to_vec();
    let manifest = Manifest {
        cell: cell.into(),
        kit: crate::layout::tech::KIT.into(),
        groups: vec![
            sink_members.group(
                "sinks",
                "ratioed",
                &format!("MTR:MT0:MT1:MT2 = {}, single-finger islands, mirrored", ratio(&sink_counts)),
                sinks.unit(),
                MemberNet::Drain,
                &sink_units,
                sink_counts.clone(),
                sinks.dummies(),
                false,
            ),
            group("sign", "common_centroid", "ABBA", sign.device(), &sign_members, MemberNet::Drain, &sign.units(), sign.dummies()),
            feed_members.group(
                "feed",
                "ratioed",
                &format!("MTF:MTL = {}, single-finger islands, mirrored", ratio(&feed_counts)),
                feed.unit(),
                MemberNet::Drain,
                &feed_units,
                feed_counts,
                feed.dummies(),
                false,
            ),
        ],
        arrays: Vec::new(),
        rings: vec![
            Ring { name: "ring".into(), tap: "ptap".into(), net: "VSS".into(), encloses: vec!["sinks".into(), "sign".into()] },
            Ring { name: "well".into(), tap: "ntap".into(), net: "VDD".into(), encloses: vec!["feed".into()] },
        ],
    };
    let description = format!(
        "sinks MTR:MT0:MT1:MT2 = {} units of {}; switches {}; sign pair {}; feed MTF:MTL = {} units of {}",
        ratio(&sink_counts),
        describe_plain(sinks.unit()),
        describe_plain(&dac.switch),
        describe_plain(sign.device()),
        ratio(feed.counts()),
        describe_plain(feed.unit())
    );
    CellView::assemble(layout, spice, &PORTS, manifest, &description)
}
