//! Cells of the folded-cascode OTA.

use crate::geom::{grid_floor, um};
use crate::intent::{Group, Manifest, MemberNet, Ring};
use crate::geom::{Point, Rect};
use crate::layout::{Block, Direction};
use crate::matched::{
    draw_in_ring, dummy_lines, member_lines, ring_rows, Abba, Ringed, CascodeMirror, CommonCentroid, Interdigitated, Islands, Members,
    Ratio, Ratioed,
};
use crate::intent::Wiring;
use crate::route;
use crate::rppd::{Rppd, RppdArray};
use crate::row;
use crate::tech::{Layer, METAL1, METAL2};
use crate::mos::{HvNmos, HvPmos, Mos, MosKind};
use crate::view::CellView;
use crate::Error;

/// Widest finger that a matched group is split into.
pub const MAX_FINGER: i64 = 10_000;

/// Drawn sizes of every OTA cell, in nm.
#[derive(Clone, Copy, Debug)]
pub struct OtaSizes {
    pub pair_w: i64,
    pub pair_l: i64,
    pub fold_w: i64,
    pub fold_l: i64,
    pub dummies: u32,
    pub fold_cascode: Mos<HvPmos>,
    pub mirror: Mos<HvNmos>,
    pub mirror_cascode: Mos<HvNmos>,
    pub replica: Mos<HvPmos>,
    pub replica_cascode: Mos<HvPmos>,
    /// One finger of the tail, the IBIAS diode and the bias sink.
    pub tail_unit: Mos<HvNmos>,
    /// Units of the IBIAS diode MB1, and the ratios of the tail M3 and the bias sink MB2 to it.
    pub tail_reference: u32,
    pub tail_ratios: [Ratio; 2],
    /// Width and length of one rppd unit, and the units of R1 and R2 in series.
    pub resistor_w: i64,
    pub resistor_l: i64,
    pub resistor_units: [u32; 2],
    /// Branch currents of the sizing, which set the widths of the wires between the cells.
    pub currents: Currents,
}

/// Currents of the sized OTA, in A.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Currents {
    pub tail: f64,
    pub fold: f64,
    pub cascode: f64,
    pub replica: f64,
    pub reference: f64,
}

impl Default for OtaSizes {
    /// The sizes that the committed characterisation gives.
    fn default() -> Self {
        let nmos = |w, l, f| Mos::<HvNmos>::new(w, l, f).expect("default size");
        let pmos = |w, l, f| Mos::<HvPmos>::new(w, l, f).expect("default size");
        OtaSizes {
            pair_w: 81_780,
            pair_l: 1_000,
            fold_w: 615_680,
            fold_l: 2_000,
            dummies: 1,
            fold_cascode: pmos(9_070, 1_000, 18),
            mirror: nmos(9_505, 4_000, 24),
            mirror_cascode: nmos(7_550, 1_000, 6),
            replica: pmos(7_700, 2_000, 4),
            replica_cascode: pmos(6_805, 1_000, 2),
            tail_unit: nmos(5_370, 2_000, 1),
            tail_reference: 4,
            tail_ratios: [Ratio(10, 1), Ratio(5, 4)],
            resistor_w: 1_000,
            resistor_l: 8_890,
            resistor_units: [17, 3],
            currents: Currents { tail: 100e-6, fold: 125e-6, cascode: 75e-6, replica: 12.5e-6, reference: 10e-6 },
        }
    }
}

fn reduced(num: u32, den: u32) -> Ratio {
    let gcd = (1..=num.min(den)).rev().find(|d| num % d == 0 && den % d == 0).unwrap_or(1);
    Ratio(num / gcd, den / gcd)
}

impl OtaSizes {
    /// The drawn sizes of a sized OTA.
    pub fn from_design(design: &crate::ota::Design) -> Self {
        use crate::ota::Part;
        let nmos = |name: &str| match &design.device(name).part {
            Part::Nmos(m) => *m,
            _ => panic!("{name} is an hv NMOS"),
        };
        let pmos = |name: &str| match &design.device(name).part {
            Part::Pmos(m) => *m,
            _ => panic!("{name} is an hv PMOS"),
        };
        let resistor = |name: &str| match &design.device(name).part {
            Part::Rppd { w, l, units } => (*w, *l, *units),
            _ => panic!("{name} is an rppd array"),
        };
        let (pair_w, pair_l, _) = design.geometry("M1");
        let (fold_w, fold_l, _) = design.geometry("M4");
        let nm = |m: f64| (m * 1e9).round() as i64;
        let (reference, tail, sink) = design.units;
        let (r_w, r_l, r1) = resistor("R1");
        OtaSizes {
            pair_w: nm(pair_w),
            pair_l: nm(pair_l),
            fold_w: nm(fold_w),
            fold_l: nm(fold_l),
            dummies: 1,
            fold_cascode: pmos("M6"),
            mirror: nmos("M10"),
            mirror_cascode: nmos("M8"),
            replica: pmos("M12"),
            replica_cascode: pmos("M13"),
            tail_unit: nmos("MB1").with_fingers(1).expect("MB1 has fingers"),
            tail_reference: reference,
            tail_ratios: [reduced(tail, reference), reduced(sink, reference)],
            resistor_w: r_w,
            resistor_l: r_l,
            resistor_units: [r1, resistor("R2").2],
            currents: Currents {
                tail: design.sized.i3,
                fold: design.sized.i4,
                cascode: design.sized.i6,
                replica: design.sized.i12,
                reference: design.targets.ibias,
            },
        }
    }

    /// Set one size from `key=value`, lengths in um.
    pub fn set(&mut self, assignment: &str) -> Result<(), Error> {
        let (key, value) = assignment
            .split_once('=')
            .ok_or_else(|| Error::new(format!("'{assignment}' is not KEY=VALUE")))?;
        let length = || crate::geom::parse_um(value);
        let count = || value.parse::<u32>().map_err(|_| Error::new(format!("{key} must be a count, not '{value}'")));
        match key {
            "pair_w" => self.pair_w = length()?,
            "pair_l" => self.pair_l = length()?,
            "fold_w" => self.fold_w = length()?,
            "fold_l" => self.fold_l = length()?,
            "dummies" => self.dummies = count()?,
            "res_w" => self.resistor_w = length()?,
            "res_l" => self.resistor_l = length()?,
            "tail_reference" => self.tail_reference = count()?,
            _ => {
                return Err(Error::new(format!(
                    "no size named '{key}' (pair_w, pair_l, fold_w, fold_l, dummies, res_w, res_l, tail_reference)"
                )))
            }
        }
        Ok(())
    }
}

fn names(list: &[&str]) -> Vec<String> {
    list.iter().map(|s| s.to_string()).collect()
}

fn group<K: MosKind>(
    name: &str,
    kind: &str,
    pattern: &str,
    device: &Mos<K>,
    members: &Members,
    member_net: MemberNet,
    units: &[(usize, u32)],
    dummies: u32,
) -> Group {
    let sequence = units.iter().flat_map(|(d, f)| std::iter::repeat_n((b'A' + *d as u8) as char, *f as usize)).collect();
    Group {
        name: name.to_string(),
        kind: kind.to_string(),
        pattern: pattern.to_string(),
        model: K::MODEL.to_string(),
        devices: members.names.clone(),
        gates: members.gates.clone(),
        drains: members.drains.clone(),
        source: members.source.clone(),
        sources: Vec::new(),
        member_net,
        sequence,
        w_finger_nm: device.w_finger(),
        l_nm: device.l(),
        fingers: device.fingers(),
        units: Vec::new(),
        rail: members.rail.clone(),
        end_dummies: dummies,
    }
}

/// Input pair M1 and M2 as A B B A in a p+ ring tied to VSS.
pub fn ota_pair(sizes: &OtaSizes) -> Result<CellView, Error> {
    let device = Mos::<HvNmos>::split(sizes.pair_w, sizes.pair_l, MAX_FINGER, 4)?;
    let pair = CommonCentroid::<Abba, HvNmos>::new(device, sizes.dummies)?;
    let members = Members {
        names: names(&["M1", "M2"]),
        gates: names(&["INP", "INN"]),
        drains: names(&["D1", "D2"]),
        source: "TAIL".into(),
        rail: "VSS".into(),
    };
    let drawn = draw_in_ring("ota_pair", pair.device(), &pair.units(), pair.dummies(), &members)?;
    let manifest = Manifest {
        cell: "ota_pair".into(),
        kit: crate::tech::KIT.into(),
        arrays: Vec::new(),
        groups: vec![group("pair", "common_centroid", "ABBA", pair.device(), &members, MemberNet::Gate, &pair.units(), pair.dummies())],
        rings: vec![Ring { name: "pair_ring".into(), tap: "ptap".into(), net: "VSS".into(), encloses: vec!["pair".into()] }],
    };
    CellView::new(drawn, &["INP", "INN", "D1", "D2", "TAIL", "VSS"], manifest, &describe("input pair", &device))
}

/// Members of a group drawn on islands: names and nets, by member.
struct IslandMembers<'a> {
    names: &'a [&'a str],
    gates: &'a [&'a str],
    drains: &'a [&'a str],
    sources: &'a [&'a str],
    rail: &'a str,
}

impl IslandMembers<'_> {
    fn nets(&self, tracks: &[&str]) -> row::IslandNets {
        row::IslandNets {
            gates: names(self.gates),
            drains: names(self.drains),
            sources: names(self.sources),
            rail: self.rail.into(),
            tracks: names(tracks),
        }
    }

    /// The manifest's entry. `parted` writes each unit as a row part of its own, for units
    /// that stand apart between dummies of their own.
    #[allow(clippy::too_many_arguments)]
    fn group<K: MosKind>(
        &self,
        name: &str,
        kind: &str,
        pattern: &str,
        device: &Mos<K>,
        member_net: MemberNet,
        units: &[row::Unit],
        ratio: Vec<u32>,
        dummies: u32,
        parted: bool,
    ) -> Group {
        let letters: Vec<String> =
            units.iter().map(|u| std::iter::repeat_n((b'A' + u.device as u8) as char, u.fingers as usize).collect()).collect();
        let shared = self.sources.iter().all(|s| *s == self.sources[0]);
        Group {
            name: name.to_string(),
            kind: kind.to_string(),
            pattern: pattern.to_string(),
            model: K::MODEL.to_string(),
            devices: names(self.names),
            gates: names(self.gates),
            drains: names(self.drains),
            source: if shared { self.sources[0].to_string() } else { String::new() },
            sources: if shared { Vec::new() } else { names(self.sources) },
            member_net,
            sequence: letters.join(if parted { "/" } else { "" }),
            w_finger_nm: device.w_finger(),
            l_nm: device.l(),
            fingers: device.fingers(),
            units: ratio,
            rail: self.rail.to_string(),
            end_dummies: dummies,
        }
    }
}

/// Fingers of each member over a list of units.
fn member_fingers(units: &[row::Unit], members: usize) -> Vec<u32> {
    (0..members).map(|m| units.iter().filter(|u| u.device == m).map(|u| u.fingers).sum()).collect()
}

/// Centre x of each unit of a shared-diffusion row, from its fingers in order.
fn unit_centres(row: &row::Row, units: &[(usize, u32)]) -> Vec<i64> {
    let mut centres = Vec::new();
    let mut k = 0;
    for (_, fingers) in units {
        let first = row.channels[k].1;
        let last = row.channels[k + *fingers as usize - 1].1;
        centres.push((first.x0 + last.x1) / 2);
        k += *fingers as usize;
    }
    centres
}

fn middle(r: &Rect) -> i64 {
    grid_floor((r.x0 + r.x1) / 2)
}

/// A point on a strap or bar at x, halfway across it.
fn at(r: Rect, x: i64) -> Point {
    Point::new(grid_floor(x), grid_floor((r.y0 + r.y1) / 2))
}

fn need(found: Option<Rect>, cell: &str, what: &str) -> Result<Rect, Error> {
    found.ok_or_else(|| Error::new(format!("{cell}: no {what}")))
}

/// Ends of a wire: a point on one metal and a point on another, of one net.
type Wire<'a> = (&'a str, (Layer, Point), (Layer, Point));

/// A wire at x from a strap of the lower row to the strap of the same net in the upper row.
fn strap_to_strap<'a>(low: &row::Row, high: &row::Row, cell: &str, net: &'a str, x: i64) -> Result<Wire<'a>, Error> {
    let from = at(need(low.strap(net), cell, net)?, x);
    let to = at(need(high.strap(net), cell, net)?, x);
    Ok((net, (METAL2, from), (METAL2, to)))
}

/// A wire from a resistor block's end on `net` to a point `back` nm in from the right end of `onto`.
fn from_end<'a>(block: &Block, cell: &str, net: &'a str, onto: (Layer, Rect), back: i64) -> Result<Wire<'a>, Error> {
    let end = need(block.terminals_of(net, METAL1).first().copied(), cell, &format!("resistor end on {net}"))?;
    Ok((net, (METAL1, at(end, middle(&end))), (onto.0, at(onto.1, onto.1.x1 - back))))
}

/// Move `block` to the right of the ringed rows, `space` from their outline with the bottoms level,
/// and take in its shapes.
fn place_beside(ringed: &mut Ringed, block: &mut Block, space: i64) {
    let mos = ringed.layout.bbox();
    let beside = block.layout.bbox();
    block.shift(grid_floor(mos.x1 + space - beside.x0), grid_floor(mos.y0 - beside.y0));
    ringed.layout.shapes.extend(block.layout.shapes.iter().cloned());
}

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
        kit: crate::tech::KIT.into(),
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
        kit: crate::tech::KIT.into(),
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
    let manifest = Manifest { cell: cell.into(), kit: crate::tech::KIT.into(), groups, arrays: r2.arrays.clone(), rings };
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
    let manifest = Manifest { cell: cell.into(), kit: crate::tech::KIT.into(), groups, arrays: r1.arrays.clone(), rings };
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

/// Space between two p+ rings on one net, outline to outline.
const RING_SPACE: i64 = 2_000;
/// Space from an n-well ring's outline to a p+ ring on another net: NWell reaches NW_E1 past the
/// n-well ring, and the p+ ring keeps NW.f1 from it, with room to spare.
const WELL_SPACE: i64 = 3_000;

/// Join two p+ rings of one net, side by side, in Metal1 across the space between them.
fn join_rings(layout: &mut crate::layout::Layout, sides: &[Rect; 4], other: &Block, net: &str) -> Result<(), Error> {
    let right = sides[3];
    let facing = other
        .terminals_of(net, METAL1)
        .into_iter()
        .filter(|r| r.x0 >= right.x1 && r.height() > r.width())
        .min_by_key(|r| r.x0)
        .ok_or_else(|| Error::new(format!("{}: no ring side on {net} to the right", layout.name)))?;
    let y0 = right.y0.max(facing.y0);
    let y1 = right.y1.min(facing.y1);
    if y1 - y0 < crate::tech::M1_A {
        return Err(Error::new(format!("{}: the rings on {net} do not face each other", layout.name)));
    }
    layout.add(METAL1, Rect::new(right.x1, y0, facing.x0, y0 + (y1 - y0).min(2_000)), Some(net))
}

fn describe_plain<K: MosKind>(device: &Mos<K>) -> String {
    format!("{} of {} x {} um by {} um", K::MODEL, device.fingers(), um(device.w_finger()), um(device.l()))
}

fn describe<K: MosKind>(role: &str, device: &Mos<K>) -> String {
    format!(
        "{role}: {} of {} x {} um by {} um",
        K::MODEL,
        device.fingers(),
        um(device.w_finger()),
        um(device.l())
    )
}

/// Every cell that `make` builds, by name.
pub fn all(sizes: &OtaSizes) -> Result<Vec<CellView>, Error> {
    Ok(vec![ota_pair(sizes)?, ota_fold(sizes)?, ota_tail(sizes)?, ota_mirror(sizes)?, ota_bias(sizes)?])
}

/// Make the named cells (every cell when none is named) and write their views under `out`.
/// Every view of every cell is made before the first file is written.
pub fn build(names: &[String], sizes: &OtaSizes, out: &std::path::Path) -> Result<Vec<CellView>, Error> {
    let (views, files) = render(names, sizes, None)?;
    write(&files, out)?;
    Ok(views)
}

pub use crate::view::ViewFile;

/// Every view of the named cells (all when none is named), in memory.
pub fn render(
    names: &[String],
    sizes: &OtaSizes,
    design: Option<&crate::ota::Design>,
) -> Result<(Vec<CellView>, Vec<ViewFile>), Error> {
    let wanted = |n: &str| names.is_empty() || names.iter().any(|m| m == n);
    let drawn: Vec<String> = names.iter().filter(|n| n.as_str() != "ota").cloned().collect();
    let mut views = if names.is_empty() {
        all(sizes)?
    } else {
        drawn.iter().map(|n| by_name(n, sizes)).collect::<Result<Vec<_>, _>>()?
    };
    let mut files = Vec::new();
    for view in &views {
        files.extend(view.files()?);
    }
    if wanted("ota") {
        if let Some(design) = design {
            // the schematic is the sized design's, without the cells' dummies
            let whole = crate::top::ota(sizes)?;
            files.extend(whole.files()?.into_iter().filter(|(folder, _, _)| *folder != "spice"));
            files.push(("spice", "ota.spice".to_string(), design.netlist().into_bytes()));
            views.push(whole);
        } else if !names.is_empty() {
            return Err(Error::new("ota: the schematic needs a sized design"));
        }
    }
    Ok((views, files))
}

pub fn write(files: &[ViewFile], out: &std::path::Path) -> Result<(), Error> {
    for (folder, name, data) in files {
        let dir = out.join(folder);
        std::fs::create_dir_all(&dir)?;
        std::fs::write(dir.join(name), data)?;
    }
    Ok(())
}

pub fn by_name(name: &str, sizes: &OtaSizes) -> Result<CellView, Error> {
    match name {
        "ota_pair" => ota_pair(sizes),
        "ota_fold" => ota_fold(sizes),
        "ota_tail" => ota_tail(sizes),
        "ota_mirror" => ota_mirror(sizes),
        "ota_bias" => ota_bias(sizes),
        _ => Err(Error::new(format!("no cell named {name}"))),
    }
}
