use crate::Error;
use crate::layout::Block;
use crate::layout::geom::{grid_floor, um, Point, Rect};
use crate::layout::matched::{Members, Ringed};
use crate::layout::mos::{Mos, MosKind};
use crate::layout::row;
use crate::layout::tech::{Layer, METAL1, METAL2};
use crate::views::intent::{Group, MemberNet};

pub(super) fn names(list: &[&str]) -> Vec<String> {
    list.iter().map(|s| s.to_string()).collect()
}

pub(super) fn group<K: MosKind>(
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

/// Members of a group drawn on islands: names and nets, by member.
pub(super) struct IslandMembers<'a> {
    pub(super) names: &'a [&'a str],
    pub(super) gates: &'a [&'a str],
    pub(super) drains: &'a [&'a str],
    pub(super) sources: &'a [&'a str],
    pub(super) rail: &'a str,
}

impl IslandMembers<'_> {
    pub(super) fn nets(&self, tracks: &[&str]) -> row::IslandNets {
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
    pub(super) fn group<K: MosKind>(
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
pub(super) fn member_fingers(units: &[row::Unit], members: usize) -> Vec<u32> {
    (0..members).map(|m| units.iter().filter(|u| u.device == m).map(|u| u.fingers).sum()).collect()
}

/// Centre x of each unit of a shared-diffusion row, from its fingers in order.
pub(super) fn unit_centres(row: &row::Row, units: &[(usize, u32)]) -> Vec<i64> {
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

/// Centre of a rectangle, on the grid.
pub(super) fn centre(r: &Rect) -> Point {
    Point::new(grid_floor((r.x0 + r.x1) / 2), grid_floor((r.y0 + r.y1) / 2))
}

pub(super) fn middle(r: &Rect) -> i64 {
    grid_floor((r.x0 + r.x1) / 2)
}

/// A point on a strap or bar at x, halfway across it.
pub(super) fn at(r: Rect, x: i64) -> Point {
    Point::new(grid_floor(x), grid_floor((r.y0 + r.y1) / 2))
}

pub(super) fn need(found: Option<Rect>, cell: &str, what: &str) -> Result<Rect, Error> {
    found.ok_or_else(|| Error::new(format!("{cell}: no {what}")))
}

/// Ends of a wire: a point on one metal and a point on another, of one net.
pub(super) type Wire<'a> = (&'a str, (Layer, Point), (Layer, Point));

/// A wire at x from a strap of the lower row to the strap of the same net in the upper row.
pub(super) fn strap_to_strap<'a>(low: &row::Row, high: &row::Row, cell: &str, net: &'a str, x: i64) -> Result<Wire<'a>, Error> {
    let from = at(need(low.strap(net), cell, net)?, x);
    let to = at(need(high.strap(net), cell, net)?, x);
    Ok((net, (METAL2, from), (METAL2, to)))
}

/// A wire from a resistor block's end on `net` to a point `back` nm in from the right end of `onto`.
pub(super) fn from_end<'a>(block: &Block, cell: &str, net: &'a str, onto: (Layer, Rect), back: i64) -> Result<Wire<'a>, Error> {
    let end = need(block.terminals_of(net, METAL1).first().copied(), cell, &format!("resistor end on {net}"))?;
    Ok((net, (METAL1, at(end, middle(&end))), (onto.0, at(onto.1, onto.1.x1 - back))))
}

/// Move `block` to the right of the ringed rows, `space` from their outline with the bottoms level,
/// and take in its shapes.
pub(super) fn place_beside(ringed: &mut Ringed, block: &mut Block, space: i64) {
    let mos = ringed.layout.bbox();
    let beside = block.layout.bbox();
    block.shift(grid_floor(mos.x1 + space - beside.x0), grid_floor(mos.y0 - beside.y0));
    ringed.layout.shapes.extend(block.layout.shapes.iter().cloned());
}

/// Space between two p+ rings on one net, outline to outline.
pub(super) const RING_SPACE: i64 = 2_000;
/// Space from an n-well ring's outline to a p+ ring on another net: NWell reaches NW_E1 past the
/// n-well ring, and the p+ ring keeps NW.f1 from it, with room to spare.
pub(super) const WELL_SPACE: i64 = 3_000;

/// Join two p+ rings of one net, side by side, in Metal1 across the space between them.
pub(super) fn join_rings(layout: &mut crate::layout::Layout, sides: &[Rect; 4], other: &Block, net: &str) -> Result<(), Error> {
    let right = sides[3];
    let facing = other
        .terminals_of(net, METAL1)
        .into_iter()
        .filter(|r| r.x0 >= right.x1 && r.height() > r.width())
        .min_by_key(|r| r.x0)
        .ok_or_else(|| Error::new(format!("{}: no ring side on {net} to the right", layout.name)))?;
    let y0 = right.y0.max(facing.y0);
    let y1 = right.y1.min(facing.y1);
    if y1 - y0 < crate::layout::tech::M1_A {
        return Err(Error::new(format!("{}: the rings on {net} do not face each other", layout.name)));
    }
    layout.add(METAL1, Rect::new(right.x1, y0, facing.x0, y0 + (y1 - y0).min(2_000)), Some(net))
}

pub(super) fn describe_plain<K: MosKind>(device: &Mos<K>) -> String {
    format!("{} of {} x {} um by {} um", K::MODEL, device.fingers(), um(device.w_finger()), um(device.l()))
}

pub(super) fn describe<K: MosKind>(role: &str, device: &Mos<K>) -> String {
    format!(
        "{role}: {} of {} x {} um by {} um",
        K::MODEL,
        device.fingers(),
        um(device.w_finger()),
        um(device.l())
    )
}
