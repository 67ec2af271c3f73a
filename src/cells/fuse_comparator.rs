use std::collections::BTreeMap;

use crate::Error;
use crate::design::ota::{Device, Part};
use crate::layout::{Direction, Layout};
use crate::layout::geom::{bounds, grid_floor, Point, Rect};
use crate::layout::matched::{dummy_lines, ring_rows, Abba, CommonCentroid, Members};
use crate::layout::mos::{HvNmos, HvPmos, Mos, MosKind};
use crate::layout::route::{self, land, riser, PAD, WIRE};
use crate::layout::row;
use crate::layout::tech::{Layer, ACTIV, ACT_B, METAL1, METAL2, METAL3, METAL4, MN_B, VN_A, VN_B};
use crate::views::CellView;
use crate::views::intent::{Manifest, MemberNet, Ring};
use super::shared::{describe_plain, group, middle, names, need, WELL_SPACE};
use super::OtaSizes;

/// Ports of `fuse_comparator`, in the order of its subcircuit.
pub const PORTS: [&str; 7] = ["VDD", "VSS", "F", "REF", "READ", "CLK", "Q"];

/// Where a device's gate is reached from Metal3: above its left or right contact column, above the
/// middle of the gate, or at an x of its own.
#[derive(Clone, Copy, Debug)]
enum Reach {
    Left,
    Right,
    Gate,
    At(i64),
}

impl Reach {
    fn mirrored(self) -> Reach {
        match self {
            Reach::Left => Reach::Right,
            Reach::Right => Reach::Left,
            Reach::Gate => Reach::Gate,
            Reach::At(x) => Reach::At(-x),
        }
    }
}

/// A device on an island of its own: its name in the bit's netlist, the centre of its island, whether
/// its drain is the left column, and where its gate is reached, taken in mirror image when `mirror`.
#[derive(Clone, Copy, Debug)]
struct Spot {
    name: &'static str,
    centre: i64,
    drain_left: bool,
    gates: &'static [Reach],
    mirror: bool,
}

const fn spot(name: &'static str, centre: i64, drain_left: bool, gates: &'static [Reach]) -> Spot {
    Spot { name, centre, drain_left, gates, mirror: false }
}

// Every NMOS stands under the PMOS that shares its gate, with the columns that carry the gate's via
// stacks above one another, so that the gate's riser runs straight from one row to the other. A
// column that carries a drain has no gate stack above it: its riser passes the gate's level there.

/// The comparator's left half: the PMOS row, then the NMOS row. The right half is its mirror image
/// about x = 0, the tail MCT stands on the axis, and the input pair lies centred above.
const COMPARATOR_P: [Spot; 2] = [spot("MI1P", -7_130, true, &[Reach::Right]), spot("MC3", -3_390, true, &[Reach::At(-4_410)])];
const COMPARATOR_N: [Spot; 4] = [
    spot("MI1N", -7_130, true, &[Reach::Right]),
    spot("MR3", -5_550, false, &[Reach::Left]),
    spot("MN1", -3_970, false, &[Reach::Left]),
    spot("MR1", -790, true, &[Reach::At(-880)]),
];
const TAIL: Spot = spot("MCT", 0, false, &[Reach::At(-880), Reach::At(880)]);
const PARTNERS: [(&str, &str); 6] = [("MI1P", "MI2P"), ("MC3", "MC4"), ("MI1N", "MI2N"), ("MR3", "MR4"), ("MN1", "MN2"), ("MR1", "MR2")];

/// The clock gate to the left of the comparator, the READ hold to the left of the clock gate, and
/// the latch and the output to the comparator's right. MT1 and MT2 carry READ and RH on both
/// columns, so their gates, and those of the devices stacked with them, are reached from a riser
/// of their own beside the island.
const LEFT_P: [Spot; 7] = [
    spot("MK1", -18_730, false, &[Reach::Left]),
    spot("MH4", -17_150, true, &[Reach::At(-16_180)]),
    spot("MH3", -15_550, true, &[Reach::Gate]),
    spot("MT2", -13_950, false, &[Reach::At(-14_920)]),
    spot("MH1", -12_370, true, &[Reach::Right]),
    spot("MG2", -10_790, false, &[Reach::Left]),
    spot("MG1", -9_210, true, &[Reach::Left]),
];
const LEFT_N: [Spot; 7] = [
    spot("MK2", -18_730, false, &[Reach::Left]),
    spot("MT1", -17_150, true, &[Reach::At(-16_180)]),
    spot("MH6", -15_550, false, &[Reach::Gate]),
    spot("MH5", -13_950, false, &[Reach::At(-14_920)]),
    spot("MH2", -12_370, true, &[Reach::Right]),
    spot("MG4", -10_790, false, &[Reach::Left]),
    spot("MG3", -9_210, false, &[Reach::Left]),
];
const RIGHT_P: [Spot; 6] = [
    spot("MLA2", 9_460, false, &[Reach::Left]),
    spot("MLA1", 11_540, true, &[Reach::Left]),
    spot("MLB2", 13_370, false, &[Reach::Left]),
    spot("MLB1", 14_950, true, &[Reach::Left]),
    spot("MOP", 16_530, false, &[Reach::Left]),
    spot("MCAP", 19_860, false, &[Reach::Gate]),
];
const RIGHT_N: [Spot; 5] = [
    spot("MLA4", 9_210, false, &[Reach::Left]),
    spot("MLA3", 11_290, false, &[Reach::Left]),
    spot("MLB4", 13_370, false, &[Reach::Left]),
    spot("MLB3", 14_950, false, &[Reach::Left]),
    spot("MON", 16_530, false, &[Reach::Left]),
];

/// Facing columns of neighbouring islands joined in Metal1: the net, the two devices, and the one
/// whose column carries the net's riser (none for a node inside a NAND stack).
const BRIDGES: [(&str, &str, &str, Option<&str>); 10] = [
    ("NK1", "MH4", "MH3", None),
    ("NK2", "MH6", "MH5", None),
    ("ENB", "MG2", "MG1", Some("MG2")),
    ("QI", "MLA2", "MLA1", Some("MLA2")),
    ("QB", "MLB2", "MLB1", Some("MLB2")),
    ("NG", "MG4", "MG3", None),
    ("O1", "MN1", "MR1", Some("MN1")),
    ("O2", "MR2", "MN2", Some("MN2")),
    ("NA", "MLA4", "MLA3", None),
    ("NB", "MLB4", "MLB3", None),
];

/// Metal4 tracks between the two rings, from the top down, and the nets that share each. O1 and O2
/// lie on either side of X1 and X2, and the last track carries a second run of ENB along O2.
const TRACKS: [&[&str]; 6] = [&["CLKB", "RHB", "S1B"], &["RH", "ENB", "QB"], &["O1", "QI", "READ"], &["X1", "X2", "S2B"], &["O2", "Q", "CLK"], &[]];
const TRACK_PITCH: i64 = WIRE + MN_B;

/// A column's via stack stands this far below the column's top.
const COLUMN_TAP: i64 = 400;

/// A device as drawn: its nets, its contact columns left to right, its gate bar and the x of each of
/// its gate's via stacks.
#[derive(Clone, Debug)]
struct Drawn {
    name: String,
    gate: String,
    columns: Vec<(String, Rect)>,
    bar: Rect,
    reach: Vec<i64>,
}

impl Drawn {
    fn shift(&mut self, dy: i64) {
        self.columns.iter_mut().for_each(|(_, r)| *r = r.shift(0, dy));
        self.bar = self.bar.shift(0, dy);
    }

    fn column(&self, net: &str) -> Option<Rect> {
        self.columns.iter().find(|(n, _)| n == net).map(|(_, r)| *r)
    }
}

fn mirrored(spot: &Spot) -> Result<Spot, Error> {
    let partner = PARTNERS
        .iter()
        .find(|(a, _)| *a == spot.name)
        .map(|(_, b)| *b)
        .ok_or_else(|| Error::new(format!("fuse_comparator: {} has no partner", spot.name)))?;
    Ok(Spot { name: partner, centre: -spot.centre, drain_left: !spot.drain_left, gates: spot.gates, mirror: !spot.mirror })
}

/// One device on its island, centred on its spot, with the top of its diffusion at y = 0.
fn island<K: MosKind>(cell: &str, device: &Mos<K>, nets: &[String], spot: &Spot) -> Result<(row::Row, Drawn), Error> {
    let (drain, gate, source, body) = (&nets[0], &nets[1], &nets[2], &nets[3]);
    let island_nets = row::IslandNets {
        gates: vec![gate.clone()],
        drains: vec![drain.clone()],
        sources: vec![source.clone()],
        rail: body.clone(),
        tracks: Vec::new(),
    };
    let unit = [row::Unit { device: 0, fingers: device.fingers(), flip: spot.drain_left }];
    let placement = row::Placement::Centred(vec![spot.centre]);
    let mut drawn = row::draw_islands(cell, device, &unit, &placement, row::Dummies::Ends(0), &island_nets)?;
    drawn.shift(0, -drawn.diffusion.y1);

    let top = drawn.diffusion.y1;
    let mut columns: Vec<(String, Rect)> = drawn
        .layout
        .on(METAL1)
        .filter(|s| s.rect.y1 <= top)
        .map(|s| (s.net.clone().unwrap_or_default(), s.rect))
        .collect();
    columns.sort_by_key(|(_, r)| r.x0);
    let bar = need(drawn.gate_bar(gate), cell, &format!("gate bar of {}", spot.name))?;
    let reach = spot
        .gates
        .iter()
        .map(|g| if spot.mirror { g.mirrored() } else { *g })
        .map(|g| match g {
            Reach::Left => middle(&columns[0].1),
            Reach::Right => middle(&columns[columns.len() - 1].1),
            Reach::Gate => middle(&bar),
            Reach::At(x) => x,
        })
        .collect();
    Ok((drawn, Drawn { name: spot.name.into(), gate: gate.clone(), columns, bar, reach }))
}

/// The devices of one row on islands of their own, gathered as one row.
fn draw_row(cell: &str, devices: &[Device], spots: &[Spot]) -> Result<(row::Row, Vec<Drawn>), Error> {
    let mut layout = Layout::new(cell);
    let mut channels = Vec::new();
    let mut drawn = Vec::new();
    for spot in spots {
        let device = devices
            .iter()
            .find(|d| d.name == spot.name)
            .ok_or_else(|| Error::new(format!("{cell}: the bit has no device {}", spot.name)))?;
        let (one, placed) = match &device.part {
            Part::Pmos(m) => island::<HvPmos>(cell, m, &device.nets, spot)?,
            Part::Nmos(m) => island::<HvNmos>(cell, m, &device.nets, spot)?,
            Part::Rppd { .. } => return Err(Error::new(format!("{cell}: {} is no transistor", spot.name))),
        };
        layout.shapes.extend(one.layout.shapes.iter().cloned());
        channels.extend(one.channels.iter().cloned());
        drawn.push(placed);
    }
    let mut islands: Vec<Rect> = layout.on(ACTIV).map(|s| s.rect).collect();
    islands.sort_by_key(|r| r.x0);
    if let Some(pair) = islands.windows(2).find(|pair| pair[1].x0 < pair[0].x1 + ACT_B) {
        return Err(Error::new(format!("{cell}: islands at {} and {} nm are closer than Act.b", pair[0].x0, pair[1].x0)));
    }
    let diffusion = need(bounds(islands.iter()), cell, "diffusion")?;
    let row = row::Row { layout, gate_bars: Vec::new(), straps: Vec::new(), dummy_bars: Vec::new(), channels, dummy_channels: Vec::new(), diffusion };
    Ok((row, drawn))
}

/// Metal1 from each rail column down into the bottom side of its ring.
fn tie(layout: &mut Layout, drawn: &[Drawn], rail: &str, bottom: &Rect) -> Result<(), Error> {
    for column in drawn.iter().flat_map(|d| d.columns.iter()).filter(|(n, _)| n == rail).map(|(_, r)| r) {
        layout.add(METAL1, Rect::new(column.x0, bottom.y0, column.x1, column.y1), Some(rail))?;
    }
    Ok(())
}

/// A point where a wire leaves the metal below it for Metal3.
type Tap = (Layer, Point);

/// One net's wire: a via stack at every tap, and a Metal3 riser from each tap to the net's Metal4
/// track. Without a track the taps must stand on one x and a single riser joins them. A tap on
/// Metal3 lands nothing and only carries its riser that far.
fn wire(layout: &mut Layout, net: &str, taps: &[Tap], track: Option<i64>) -> Result<Option<Rect>, Error> {
    let cell = layout.name.clone();
    for tap in taps.iter().filter(|(layer, _)| *layer != METAL3) {
        land(layout, net, *tap, 1)?;
    }
    let mut by_x: BTreeMap<i64, Vec<i64>> = BTreeMap::new();
    for (_, at) in taps {
        by_x.entry(at.x).or_default().push(at.y);
    }
    let Some(y) = track else {
        let [(x, ys)] = &by_x.into_iter().collect::<Vec<_>>()[..] else {
            return Err(Error::new(format!("{cell}: {net} has no track, and its taps stand on more than one x")));
        };
        let (low, high) = (ys.iter().min().copied().unwrap_or(0), ys.iter().max().copied().unwrap_or(0));
        riser(layout, net, *x, low, high, WIRE)?;
        return Ok(None);
    };
    let half = WIRE / 2;
    let mut groups: Vec<Vec<i64>> = Vec::new();
    for (x, ys) in &by_x {
        let low = ys.iter().copied().chain([y]).min().unwrap_or(y);
        let high = ys.iter().copied().chain([y]).max().unwrap_or(y);
        if low == high {
            let half = PAD / 2;
            layout.add(METAL3, Rect::new(x - half, y - half, x + half, y + half), Some(net))?;
        } else {
            riser(layout, net, *x, low, high, WIRE)?;
        }
        match groups.last_mut() {
            Some(group) if x - group[group.len() - 1] < VN_A + VN_B => group.push(*x),
            _ => groups.push(vec![*x]),
        }
    }

    // risers nearer than two Via3 allow meet in Metal3 and share one via halfway between them
    for group in &groups {
        let (left, right) = (group[0], group[group.len() - 1]);
        if right > left {
            layout.add(METAL3, Rect::new(left - half, y - half, right + half, y + half), Some(net))?;
        }
        route::stack(layout, Point::new(grid_floor((left + right) / 2), y), 3, 4, net)?;
    }
    let (first, last) = (*by_x.keys().next().unwrap_or(&0), *by_x.keys().last().unwrap_or(&0));
    let span = Rect::new(first - half, y - half, last + half, y + half);
    layout.add(METAL4, span, Some(net))?;
    Ok(Some(span))
}

/// The clocked comparator, READ hold, clock gate, latch and output inverter of one trim-fuse bit. In
/// an n-well ring on VDD: a row of single PMOS, and above it the input pair MC1, MC2 as A B B A on
/// shared diffusion. Below, in a p+ ring on VSS: a row of single NMOS. The comparator's devices
/// stand mirror-symmetric about the axis of the pair, the clock gate and the READ hold to their left
/// and the latch to their right, and every wire between the rows runs on Metal4 tracks between the
/// rings.
pub fn fuse_comparator(sizes: &OtaSizes) -> Result<CellView, Error> {
    let cell = "fuse_comparator";
    let bit = &sizes.fuse;
    let devices: Vec<Device> = bit.comparator_devices()?;

    // rows of single devices
    let mut spots_p = vec![TAIL];
    let mut spots_n = Vec::new();
    for (half, spots) in [(&COMPARATOR_P[..], &mut spots_p), (&COMPARATOR_N[..], &mut spots_n)] {
        for s in half {
            spots.push(*s);
            spots.push(mirrored(s)?);
        }
    }
    spots_p.extend(LEFT_P.iter().chain(&RIGHT_P));
    spots_n.extend(LEFT_N.iter().chain(&RIGHT_N));
    let (row_p, drawn_p) = draw_row(cell, &devices, &spots_p)?;
    let (row_n, mut drawn_n) = draw_row(cell, &devices, &spots_n)?;
    let mut drawn_names: Vec<&str> = drawn_p.iter().chain(&drawn_n).map(|d| d.name.as_str()).chain(["MC1", "MC2"]).collect();
    let mut wanted: Vec<&str> = devices.iter().map(|d| d.name.as_str()).collect();
    drawn_names.sort_unstable();
    wanted.sort_unstable();
    if drawn_names != wanted {
        return Err(Error::new(format!("{cell}: the drawn devices {drawn_names:?} are not the bit's {wanted:?} from MG1 on")));
    }

    // input pair
    let pair = CommonCentroid::<Abba, HvPmos>::new(bit.input, sizes.dummies)?;
    let members = Members {
        names: names(&["MC1", "MC2"]),
        gates: names(&["F", "REF"]),
        drains: names(&["X1", "X2"]),
        source: "TS".into(),
        rail: "VDD".into(),
    };
    let pair_nets = row::RowNets { source: "TS".into(), gates: members.gates.clone(), drains: members.drains.clone(), rail: "VDD".into() };
    let pair_row = row::draw(cell, pair.device(), &pair.units(), pair.dummies(), &pair_nets)?;
    let dx = -middle(&pair_row.diffusion);

    // rings, the NMOS below the n-well
    let well = ring_rows::<HvPmos>(cell, vec![(row_p, 0), (pair_row, dx)], "VDD")?;
    let mut ring = ring_rows::<HvNmos>(cell, vec![(row_n, 0)], "VSS")?;
    let dy = grid_floor(well.layout.bbox().y0 - WELL_SPACE - ring.layout.bbox().y1);
    ring.shift(0, dy);
    drawn_n.iter_mut().for_each(|d| d.shift(dy));
    let gap = (ring.layout.bbox().y1, well.layout.bbox().y0);
    let mut layout = well.layout.clone();
    layout.shapes.extend(ring.layout.shapes.iter().cloned());
    let pair_row = &well.rows[1];
    tie(&mut layout, &drawn_p, "VDD", &well.sides[0])?;
    tie(&mut layout, &drawn_n, "VSS", &ring.sides[0])?;

    // gate bars out to their via stacks
    for d in drawn_p.iter().chain(&drawn_n) {
        for x in &d.reach {
            let bar = Rect::new(d.bar.x0.min(x - WIRE / 2), d.bar.y0, d.bar.x1.max(x + WIRE / 2), d.bar.y1);
            layout.add(METAL1, bar, Some(&d.gate))?;
        }
    }

    // facing columns joined
    let find = |name: &str| drawn_p.iter().chain(&drawn_n).find(|d| d.name == name);
    let mut bridges = BTreeMap::new();
    for (net, left, right, _) in BRIDGES {
        let (a, b) = (need(find(left).and_then(|d| d.column(net)), cell, left)?, need(find(right).and_then(|d| d.column(net)), cell, right)?);
        let low = a.y0.max(b.y0);
        let bridge = Rect::new(a.x0, low, b.x1, low + WIRE);
        layout.add(METAL1, bridge, Some(net))?;
        bridges.insert(net, bridge);
    }

    // taps: every gate stack, and every column that is on no rail and not joined to another's riser
    let mut taps: BTreeMap<String, Vec<Tap>> = BTreeMap::new();
    for d in drawn_p.iter().chain(&drawn_n) {
        for x in &d.reach {
            taps.entry(d.gate.clone()).or_default().push((METAL1, Point::new(*x, middle_y(&d.bar))));
        }
        for (net, column) in &d.columns {
            let joined = BRIDGES.iter().find(|(n, a, b, _)| n == net && (*a == d.name || *b == d.name));
            let riser_here = joined.is_none_or(|(_, _, _, carrier)| *carrier == Some(d.name.as_str()));
            if net != "VDD" && net != "VSS" && riser_here {
                // a column too short for the usual tap, as the tail's, is tapped at its middle on a
                // pad of Metal1 that meets M1.d and V1.c1
                let y = if column.height() < 2 * COLUMN_TAP {
                    let y = middle_y(column);
                    let x = middle(column);
                    layout.add(METAL1, Rect::new(x - route::PAD / 2, y - route::PAD / 2, x + route::PAD / 2, y + route::PAD / 2), Some(net))?;
                    y
                } else {
                    column.y1 - COLUMN_TAP
                };
                taps.entry(net.clone()).or_default().push((METAL1, Point::new(middle(column), y)));
            }
        }
    }

    // the pair's straps and gate bars
    let strap = |net: &str| need(pair_row.strap(net), cell, &format!("{net} strap"));
    let source_of = |name: &str, net: &str| need(find(name).and_then(|d| d.column(net)), cell, &format!("{net} column of {name}"));
    let (x1, x2, ts) = (middle(&source_of("MC3", "X1")?), middle(&source_of("MC4", "X2")?), middle(&source_of("MCT", "TS")?));
    for (net, x) in [("X1", x1), ("X2", x2), ("TS", ts)] {
        taps.entry(net.into()).or_default().push((METAL2, Point::new(x, middle_y(&strap(net)?))));
    }
    let f_bar = need(pair_row.gate_bar("F"), cell, "F bar")?;
    let ref_bar = need(pair_row.gate_bar("REF"), cell, "REF bar")?;
    // F at the first finger of MC1, REF at the first finger of MC2, both clear of the X1 riser
    let f_x = grid_floor(f_bar.x0 + 500);
    let ref_x = grid_floor(ref_bar.x0 + 500);
    taps.entry("F".into()).or_default().push((METAL1, Point::new(f_x, middle_y(&f_bar))));
    taps.entry("REF".into()).or_default().push((METAL1, Point::new(ref_x, middle_y(&ref_bar))));

    // X1's riser runs on to the height of X2's strap, so that the two wires are mirror images
    taps.entry("X1".into()).or_default().push((METAL3, Point::new(x1, middle_y(&strap("X2")?))));

    // wires
    let top = grid_floor((gap.0 + gap.1) / 2 + (TRACKS.len() as i64 - 1) * TRACK_PITCH / 2);
    let track = |k: usize| top - k as i64 * TRACK_PITCH;
    let mut track_of: BTreeMap<&str, i64> = BTreeMap::new();
    for (k, nets) in TRACKS.iter().enumerate() {
        for net in *nets {
            track_of.insert(net, track(k));
        }
    }
    track_of.insert("F", middle_y(&f_bar));
    track_of.insert("REF", middle_y(&ref_bar));
    let mut spans = BTreeMap::new();
    for (net, list) in &taps {
        let track = track_of.get(net.as_str()).copied();
        if let Some(span) = wire(&mut layout, net, list, track)? {
            spans.insert(net.clone(), span);
        }
    }

    // ENB along the whole of O2, as its first run lies along the whole of O1, so that the clock's
    // edges couple into both outputs alike
    let o2 = need(spans.get("O2").copied(), cell, "O2 track")?;
    let y = track(TRACKS.len() - 1);
    let run = Rect::new(o2.x0, y - WIRE / 2, o2.x1, y + WIRE / 2);
    let crossing: Vec<i64> = layout
        .on(METAL3)
        .filter(|s| s.net.as_deref() == Some("ENB") && s.rect.x0 >= run.x0 && s.rect.x1 <= run.x1 && s.rect.y0 < run.y0 && s.rect.y1 > run.y1)
        .map(|s| middle(&s.rect))
        .collect();
    if crossing.is_empty() {
        return Err(Error::new(format!("{cell}: no riser of ENB crosses its run along O2")));
    }
    layout.add(METAL4, run, Some("ENB"))?;
    for x in crossing {
        route::stack(&mut layout, Point::new(x, y), 3, 4, "ENB")?;
    }
    super::ota::check_spacing(&layout)?;

    // ports at the edges
    let outline = layout.bbox();
    let mut ports = Vec::new();
    for (net, left) in [("F", true), ("REF", true), ("READ", true), ("CLK", true), ("Q", false)] {
        let span = need(spans.get(net).copied(), cell, &format!("{net} track"))?;
        let stub = if left { Rect::new(outline.x0, span.y0, span.x1, span.y1) } else { Rect::new(span.x0, span.y0, outline.x1, span.y1) };
        layout.add(METAL4, stub, Some(net))?;
        let pin = if left { Rect::new(outline.x0, span.y0, outline.x0 + 1_000, span.y1) } else { Rect::new(outline.x1 - 1_000, span.y0, outline.x1, span.y1) };
        let direction = if net == "Q" { Direction::Output } else { Direction::Input };
        ports.push((net, direction, pin));
    }
    for (net, direction, pin) in ports {
        layout.add_port(net, direction, METAL4, pin)?;
    }
    layout.add_port("VDD", Direction::Power, METAL1, well.sides[0])?;
    layout.add_port("VSS", Direction::Ground, METAL1, ring.sides[0])?;

    // inner nets
    for net in ["TS", "X1", "X2"] {
        layout.add_label(net, METAL2, strap(net)?)?;
    }
    for net in ["CLKB", "RH", "RHB", "ENB", "O1", "O2", "S1B", "S2B", "QI", "QB"] {
        layout.add_label(net, METAL4, need(spans.get(net).copied(), cell, &format!("{net} track"))?)?;
    }
    for net in ["NK1", "NK2", "NG", "NA", "NB"] {
        layout.add_label(net, METAL1, bridges[net])?;
    }

    // netlist: the bit's devices from MG1 on, then the pair's dummies
    let mut spice: Vec<String> = devices.iter().map(Device::spice).collect();
    for prefix in ["DL", "DR"] {
        spice.extend(dummy_lines(pair.device(), prefix, pair.dummies() as usize, "VDD")?);
    }

    let manifest = Manifest {
        cell: cell.into(),
        kit: crate::layout::tech::KIT.into(),
        groups: vec![group("pair", "common_centroid", "ABBA", pair.device(), &members, MemberNet::Gate, &pair.units(), pair.dummies())],
        arrays: Vec::new(),
        rings: vec![Ring { name: "well".into(), tap: "ntap".into(), net: "VDD".into(), encloses: vec!["pair".into()] }],
    };
    let description = format!(
        "input pair MC1, MC2 {} as A B B A; tail {}; latch pull-ups {} on QI and {} on QB; MCAP {}",
        describe_plain(pair.device()),
        describe_plain(&bit.tail),
        describe_plain(&bit.weak_p),
        describe_plain(&bit.strong_p),
        describe_plain(&bit.cap)
    );
    CellView::assemble(layout, spice, &PORTS, manifest, &description)
}

fn middle_y(r: &Rect) -> i64 {
    grid_floor((r.y0 + r.y1) / 2)
}
