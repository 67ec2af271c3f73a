//! The four-bit trim-fuse bank: four `fuse_bit`s side by side, bottoms level, with the bias mirror
//! that feeds them at the left.
//!
//! The mirror's diode MBD takes the 10 uA of IBIAS, and each of its equal sinks MB0 to MB3 draws
//! 10 uA from the diode MPD of one bit, on PG0 to PG3, as the bit's bench does alone. From the
//! bottom up: the bottom edge with F0 to F3, the CLK and READ buses on Metal2, the VSS trunk on
//! Metal2; the band of the mirror and the bits; the PG0 to PG3 buses and the VDD trunk on Metal2,
//! and the top edge with Q0 to Q3. Every bit meets the buses and the trunks in the same way: F,
//! READ and CLK on Metal3 columns down from its bottom edge, PG on a Metal3 column in the space to
//! its left down from its own bus, Q on a Metal3 column in the space to its right up to the top
//! edge, and Metal1 straps from its rings to the trunks.

use crate::cells::ota::{check_spacing, merged_manifest, via_array, Placed};
use crate::cells::{self, OtaSizes};
use crate::design::fuse::{BANK_BITS, BANK_PORTS, BIAS_UNITS, PORTS as BIT_PORTS};
use crate::layout::geom::{grid_floor, Point, Rect};
use crate::layout::matched::{dummy_lines, member_lines, ring_rows, Ratio, Ratioed};
use crate::layout::mos::HvNmos;
use crate::layout::route;
use crate::layout::row;
use crate::layout::tech::{Layer, METAL1, METAL2, METAL3, METAL4};
use crate::layout::{Direction, Layout};
use crate::views::intent::{Manifest, MemberNet, Ring};
use crate::views::CellView;
use crate::Error;

use super::shared::{at, centre, describe_plain, member_fingers, middle, need, IslandMembers};

/// Space between neighbouring bits, and between the mirror and the first bit, outline to outline.
pub const GAP: i64 = 4_000;
/// Distance of the Q column from the outline on its left, and of the PG column from the outline
/// on its right, in each space.
const COLUMN_IN: i64 = 1_000;
/// Width of the VDD and VSS trunks, and of a Metal1 strap from a ring to a trunk.
const TRUNK: i64 = 3_000;
const STRAP: i64 = 2_000;
/// Width of the READ, CLK and PG buses, and the pitch of the buses and trunks.
const BUS: i64 = 500;
const PITCH: i64 = 1_200;
/// Height of the band of vias where a strap meets a trunk: two rows.
const VIA_BAND: i64 = 700;
/// Length of a port on the end of its wire.
const PORT_LENGTH: i64 = 1_000;
/// A ring side is taken as one facing the channel when it lies this near the outline.
const NEAR_EDGE: i64 = 3_000;

/// Nets of the mirror's members: the diode's drain, then each sink's.
const MIRROR_NETS: [&str; 5] = ["IBIAS", "PG0", "PG1", "PG2", "PG3"];
const MIRROR_NAMES: [&str; 5] = ["MBD", "MB0", "MB1", "MB2", "MB3"];
/// Pitch of the PG wires where they leave the mirror.
const RISER_PITCH: i64 = 800;

/// The bias mirror: MBD and MB0 to MB3 as a ratioed group of one hv NMOS unit on islands, all
/// members equal, in a p+ ring on VSS. Its ports are the Metal2 straps of IBIAS and PG0 to PG3 and
/// the ring's bottom side.
fn bias_mirror(sizes: &OtaSizes) -> Result<CellView, Error> {
    let cell = "fuse_bank";
    let group = Ratioed::<HvNmos>::new(sizes.fuse.bias, BIAS_UNITS, &[Ratio(1, 1); BANK_BITS], sizes.dummies)?;
    let members = IslandMembers { names: &MIRROR_NAMES, gates: &["IBIAS"; 5], drains: &MIRROR_NETS, sources: &["VSS"; 5], rail: "VSS" };
    let units = group.units();
    let mut tracks = vec!["VSS"];
    tracks.extend(MIRROR_NETS);
    let drawn = row::draw_islands(cell, group.unit(), &units, &row::Placement::Packed, row::Dummies::Ends(group.dummies()), &members.nets(&tracks))?;
    let dx = -middle(&drawn.diffusion);
    let ringed = ring_rows::<HvNmos>(cell, vec![(drawn, dx)], "VSS")?;
    let mut layout = ringed.layout.clone();
    let r = &ringed.rows[0];

    // the diode's gate to its drain, on the axis
    let bar = need(r.gate_bar("IBIAS"), cell, "IBIAS bar")?;
    let diode = need(r.strap("IBIAS"), cell, "IBIAS strap")?;
    route::join(&mut layout, "IBIAS", (METAL1, at(bar, 0)), (METAL2, at(diode, 0)))?;
    for net in MIRROR_NETS {
        let direction = if net == "IBIAS" { Direction::Input } else { Direction::Output };
        layout.add_port(net, direction, METAL2, need(r.strap(net), cell, &format!("{net} strap"))?)?;
    }
    layout.add_port("VSS", Direction::Ground, METAL1, ringed.sides[0])?;

    let terminals: Vec<[&str; 3]> = MIRROR_NETS.iter().map(|d| [*d, "IBIAS", "VSS"]).collect();
    let mut spice = member_lines(group.unit(), members.names, &member_fingers(&units, MIRROR_NETS.len()), &terminals, "VSS")?;
    for prefix in ["BIAS_DL", "BIAS_DR"] {
        spice.extend(dummy_lines(group.unit(), prefix, group.dummies() as usize, "VSS")?);
    }
    let counts = group.counts().to_vec();
    let ratio_text = counts.iter().map(|c| c.to_string()).collect::<Vec<_>>().join(":");
    let groups = vec![members.group(
        "bias",
        "ratioed",
        &format!("MBD:MB0:MB1:MB2:MB3 = {ratio_text}, single-finger islands, mirrored"),
        group.unit(),
        MemberNet::Drain,
        &units,
        counts.clone(),
        group.dummies(),
        false,
    )];
    let rings = vec![Ring { name: "bias_ring".into(), tap: "ptap".into(), net: "VSS".into(), encloses: vec!["bias".into()] }];
    let manifest = Manifest { cell: cell.into(), kit: crate::layout::tech::KIT.into(), groups, arrays: Vec::new(), rings };
    let description = format!("bias mirror MBD:MB0:MB1:MB2:MB3 = {ratio_text} units of {}", describe_plain(group.unit()));
    let mut ports = vec!["VSS"];
    ports.extend(MIRROR_NETS);
    CellView::assemble(layout, spice, &ports, manifest, &description)
}

/// Every net of a drawing, once each.
fn nets_of(layout: &Layout) -> Vec<String> {
    let mut nets: Vec<String> = layout.shapes.iter().filter_map(|s| s.net.clone()).collect();
    nets.extend(layout.labels.iter().map(|(n, _, _)| n.clone()));
    nets.sort();
    nets.dedup();
    nets
}

/// The bank's net on each port of bit `k`, in the order of the bit's subcircuit.
fn bit_nets(k: usize) -> Vec<(&'static str, String)> {
    BIT_PORTS
        .iter()
        .map(|&port| {
            let net = match port {
                "IBIAS" => format!("PG{k}"),
                "F" | "Q" => format!("{port}{k}"),
                _ => port.to_string(),
            };
            (port, net)
        })
        .collect()
}

/// The schematic's instance of bit `k`.
fn bit_instance(k: usize) -> String {
    let nets: Vec<String> = bit_nets(k).into_iter().map(|(_, net)| net).collect();
    format!("X{k} {} fuse_bit", nets.join(" "))
}

/// Bit `k` placed: its ports on the bank's nets, every inner net named as the schematic's
/// instance X`k` names it once flattened, and its groups, arrays and rings named for the bit.
fn placed_bit(bit: &CellView, k: usize) -> Placed {
    let ports = bit_nets(k);
    let owned: Vec<(String, String)> = nets_of(&bit.layout)
        .into_iter()
        .map(|net| {
            let to = ports.iter().find(|(p, _)| *p == net).map(|(_, to)| to.clone()).unwrap_or_else(|| format!("X{k}_{net}"));
            (net, to)
        })
        .collect();
    let map: Vec<(&str, &str)> = owned.iter().map(|(a, b)| (a.as_str(), b.as_str())).collect();
    let mut placed = Placed::new(bit.clone(), &map);
    let prefix = |name: &str| format!("x{k}_{name}");
    for g in &mut placed.manifest.groups {
        g.name = prefix(&g.name);
        g.devices.iter_mut().for_each(|d| *d = format!("X{k}.{d}"));
    }
    for a in &mut placed.manifest.arrays {
        a.name = prefix(&a.name);
    }
    for r in &mut placed.manifest.rings {
        r.name = prefix(&r.name);
        r.encloses.iter_mut().for_each(|n| *n = prefix(n));
    }
    placed
}

/// The span of a strap from the middle of a side.
fn strap_span(side: &Rect) -> (i64, i64) {
    let x = grid_floor((side.x0 + side.x1) / 2);
    (x - STRAP / 2, x + STRAP / 2)
}

/// Horizontal Metal1 ring sides of `net` within NEAR_EDGE of the top (or the bottom) of a placed
/// cell, with no Metal1 between a strap from their middle and that edge: the sides that a strap to
/// a trunk above (or below) can start from.
fn edge_sides(placed: &Placed, net: &str, top: bool) -> Vec<Rect> {
    let outline = placed.bbox();
    let metal1: Vec<Rect> = placed.layout.on(METAL1).map(|s| s.rect).collect();
    placed
        .layout
        .shapes
        .iter()
        .filter(|s| s.layer == METAL1 && s.net.as_deref() == Some(net))
        .map(|s| s.rect)
        .filter(|r| r.width() > 5 * r.height() && r.width() > STRAP + 1_000)
        .filter(|r| if top { r.y1 > outline.y1 - NEAR_EDGE } else { r.y0 < outline.y0 + NEAR_EDGE })
        .filter(|r| {
            let (x0, x1) = strap_span(r);
            !metal1.iter().any(|m| m.x0 < x1 && x0 < m.x1 && if top { m.y1 > r.y1 } else { m.y0 < r.y0 })
        })
        .collect()
}

/// A Metal1 strap from the middle of a ring side to a Metal2 trunk, with vias where they overlap.
/// Nothing of another net may lie on Metal1 in the strap's way.
fn strap_to_trunk(layout: &mut Layout, net: &str, side: Rect, trunk: Rect) -> Result<(), Error> {
    let (x0, x1) = strap_span(&side);
    let (y0, y1) = if trunk.y0 >= side.y1 { (side.y0, trunk.y1) } else { (trunk.y0, side.y1) };
    let strap = Rect::new(x0, y0, x1, y1);
    if let Some(other) = layout.on(METAL1).find(|s| s.net.as_deref() != Some(net) && s.rect.x0 < strap.x1 && strap.x0 < s.rect.x1 && s.rect.y0 < strap.y1 && strap.y0 < s.rect.y1) {
        return Err(Error::new(format!("fuse_bank: a strap of {net} would cross {:?} at {:?}", other.net, other.rect)));
    }
    layout.add(METAL1, strap, Some(net))?;
    // two rows of vias across the middle of the trunk: an array of more than three rows and
    // columns would need the wider spacing of V1.b1
    let y = grid_floor((trunk.y0 + trunk.y1) / 2);
    let overlap = Rect::new(strap.x0, y - VIA_BAND / 2, strap.x1, y + VIA_BAND / 2);
    via_array(layout, overlap, 1, 2, net)?;
    Ok(())
}

pub fn fuse_bank(sizes: &OtaSizes) -> Result<CellView, Error> {
    let bit = cells::fuse_bit(sizes)?;
    let mirror_view = bias_mirror(sizes)?;
    let mut mirror = Placed::new(mirror_view.clone(), &[]);

    // the channel below the band: CLK bus, READ bus, VSS trunk, from the bottom edge up
    let clk_y = PITCH;
    let read_y = clk_y + PITCH;
    let vss_y0 = read_y + PITCH;
    let band = grid_floor(vss_y0 + TRUNK + PITCH);

    // the band: the mirror, then the bits, a space before each
    mirror.shift(-mirror.bbox().x0, band - mirror.bbox().y0);
    let mut bits = Vec::new();
    let mut x = mirror.bbox().x1;
    for k in 0..BANK_BITS {
        let mut p = placed_bit(&bit, k);
        p.shift(x + GAP - p.bbox().x0, band - p.bbox().y0);
        x = p.bbox().x1;
        bits.push(p);
    }
    let right = x + GAP;
    let top_of_band = bits.iter().map(|p| p.bbox().y1).chain([mirror.bbox().y1]).max().unwrap_or(band);

    // the channel above the band: the PG buses, bit 0's lowest, the VDD trunk, and the top edge
    let pg_y = |k: usize| top_of_band + PITCH * (k as i64 + 1);
    let vdd = Rect::new(0, pg_y(BANK_BITS), right, pg_y(BANK_BITS) + TRUNK);
    let top = vdd.y1 + PITCH;
    let vss = Rect::new(0, vss_y0, right, vss_y0 + TRUNK);

    let mut layout = Layout::new("fuse_bank");
    for p in bits.iter().chain([&mirror]) {
        layout.shapes.extend(p.layout.shapes.iter().cloned());
        layout.labels.extend(p.layout.labels.iter().cloned());
    }
    let bus = |y: i64, x0: i64, x1: i64| Rect::new(x0, y - BUS / 2, x1, y - BUS / 2 + BUS);
    layout.add(METAL2, vss, Some("VSS"))?;
    layout.add(METAL2, vdd, Some("VDD"))?;
    // each PG leaves its strap in the mirror's right half, clear of the diode's wire on the axis,
    // and runs on its own bus to the space left of its bit
    let mut pg_starts = Vec::new();
    for (k, p) in bits.iter().enumerate() {
        let net = format!("PG{k}");
        let strap = mirror.port(&net)?.1;
        let start = Point::new(grid_floor(strap.x1 - route::PAD - RISER_PITCH * (BANK_BITS - 1 - k) as i64), centre(&strap).y);
        let column = p.bbox().x0 - COLUMN_IN;
        layout.add(METAL2, bus(pg_y(k), start.x - BUS / 2, column + BUS / 2), Some(&net))?;
        layout.add_label(&net, METAL2, bus(pg_y(k), column - PORT_LENGTH, column))?;
        pg_starts.push((net, start));
    }
    let last_bit_x = bits.iter().map(|p| p.port("CLK").map(|(_, r)| r.x1)).collect::<Result<Vec<_>, _>>()?.into_iter().max().unwrap_or(0);
    layout.add(METAL2, bus(read_y, 0, last_bit_x + BUS), Some("READ"))?;
    layout.add(METAL2, bus(clk_y, 0, last_bit_x + BUS), Some("CLK"))?;

    let mut ports: Vec<(String, Direction, Layer, Rect)> = Vec::new();
    let stub_v = |x: i64, y0: i64, y1: i64| Rect::new(x - route::WIRE / 2, y0, x - route::WIRE / 2 + route::WIRE, y1);
    for (k, p) in bits.iter().enumerate() {
        // F down to the bottom edge, READ and CLK down to their buses
        let (_, f) = p.port(&format!("F{k}"))?;
        let fx = centre(&f).x;
        layout.add(METAL3, stub_v(fx, 0, f.y1), Some(&format!("F{k}")))?;
        ports.push((format!("F{k}"), Direction::Inout, METAL3, stub_v(fx, 0, PORT_LENGTH)));
        for (net, y) in [("READ", read_y), ("CLK", clk_y)] {
            let (_, r) = p.port(net)?;
            let cx = centre(&r).x;
            layout.add(METAL3, stub_v(cx, y - route::WIRE / 2, r.y1), Some(net))?;
            route::stack(&mut layout, Point::new(cx, y), 2, 3, net)?;
        }

        // PG from its bus down the space on the left into the bit's IBIAS stub
        let net = format!("PG{k}");
        let (_, ib) = p.port(&net)?;
        let column = p.bbox().x0 - COLUMN_IN;
        route::join(&mut layout, &net, (METAL2, Point::new(column, pg_y(k))), (METAL4, centre(&ib)))?;

        // Q from the bit's stub up the space on the right to the top edge
        let name = format!("Q{k}");
        let (_, q) = p.port(&name)?;
        let column = p.bbox().x1 + COLUMN_IN;
        route::join(&mut layout, &name, (METAL3, Point::new(column, top - route::WIRE / 2)), (METAL4, centre(&q)))?;
        layout.add(METAL3, stub_v(column, top - PORT_LENGTH, top), Some(&name))?;
        ports.push((name, Direction::Output, METAL3, stub_v(column, top - PORT_LENGTH, top)));

        // rings to the trunks
        let vdd_sides = edge_sides(p, "VDD", true);
        let vss_sides = edge_sides(p, "VSS", false);
        if vdd_sides.is_empty() || vss_sides.is_empty() {
            return Err(Error::new(format!("fuse_bank: bit {k} has no ring side on VDD at its top or on VSS at its bottom")));
        }
        for side in vdd_sides {
            strap_to_trunk(&mut layout, "VDD", side, vdd)?;
        }
        for side in vss_sides {
            strap_to_trunk(&mut layout, "VSS", side, vss)?;
        }
    }

    // the mirror: each PG up to its bus, IBIAS out to the left edge, its ring down to the VSS trunk
    for (k, (net, start)) in pg_starts.iter().enumerate() {
        route::join(&mut layout, net, (METAL2, *start), (METAL2, Point::new(start.x, pg_y(k))))?;
    }
    let (_, ibias) = mirror.port("IBIAS")?;
    let ib_point = Point::new(grid_floor(ibias.x0 + route::PAD), centre(&ibias).y);
    route::stack(&mut layout, ib_point, 2, 4, "IBIAS")?;
    let half = route::WIRE / 2;
    layout.add(METAL4, Rect::new(0, ib_point.y - half, ib_point.x + half, ib_point.y - half + route::WIRE), Some("IBIAS"))?;
    let (_, ring) = mirror.port("VSS")?;
    strap_to_trunk(&mut layout, "VSS", ring, vss)?;
    check_spacing(&layout)?;

    let stub_h = |x0: i64, x1: i64, y: i64, width: i64| Rect::new(x0, y - width / 2, x1, y - width / 2 + width);
    ports.push(("IBIAS".into(), Direction::Input, METAL4, stub_h(0, PORT_LENGTH, ib_point.y, route::WIRE)));
    ports.push(("READ".into(), Direction::Input, METAL2, stub_h(0, PORT_LENGTH, read_y, BUS)));
    ports.push(("CLK".into(), Direction::Input, METAL2, stub_h(0, PORT_LENGTH, clk_y, BUS)));
    ports.push(("VDD".into(), Direction::Power, METAL2, Rect::new(0, vdd.y0, PORT_LENGTH, vdd.y1)));
    ports.push(("VSS".into(), Direction::Ground, METAL2, Rect::new(0, vss.y0, PORT_LENGTH, vss.y1)));
    for (net, direction, layer, rect) in &ports {
        layout.add_port(net, *direction, *layer, *rect)?;
    }
    if layout.bbox().y1 > top || layout.bbox().x1 > right {
        return Err(Error::new("fuse_bank: a shape lies outside the outline"));
    }

    // the schematic: the mirror's devices and one instance of fuse_bit for each bit
    let mut devices = mirror_view.devices.clone();
    devices.extend((0..BANK_BITS).map(bit_instance));
    let placed: Vec<&Placed> = [&mirror].into_iter().chain(bits.iter()).collect();
    let manifest = merged_manifest("fuse_bank", &placed)?;
    let description = format!("four fuse_bit instances and the {}", mirror_view.description);
    let mut view = CellView::assemble(layout, devices, &BANK_PORTS, manifest, &description)?;
    view.subcircuits.push(bit.spice());
    Ok(view)
}
