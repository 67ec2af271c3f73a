//! Matched groups. A group owns one device description and draws every member from it,
//! so two members of a group cannot differ in size.

use std::marker::PhantomData;

use crate::layout::geom::Rect;
use crate::layout::{Direction, Layout};
use crate::layout::mos::{Mos, MosKind};
use crate::layout::row::{self, vias_across, RowNets};
use crate::layout::tap::{GuardRing, NTap, PTap};
use crate::layout::tech::*;
use crate::Error;

/// Clearance between the row and the inside of its ring.
const RING_CLEARANCE: i64 = 1000;
const RING_WIDTH: i64 = 600;

/// One row A B B A.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct Abba;

#[derive(Clone, Copy, Debug)]
pub struct CommonCentroid<P, K: MosKind> {
    device: Mos<K>,
    dummies: u32,
    pattern: PhantomData<P>,
}

impl<K: MosKind> CommonCentroid<Abba, K> {
    /// Two devices equal to `device`, each split into two groups of fingers, with `dummies` dummy gates at each row end.
    pub fn new(device: Mos<K>, dummies: u32) -> Result<Self, Error> {
        if device.fingers() % 4 != 0 {
            return Err(Error::new(format!(
                "A B B A needs a finger count per device that is a multiple of 4 (two even groups), not {}",
                device.fingers()
            )));
        }
        Ok(CommonCentroid { device, dummies, pattern: PhantomData })
    }

    pub fn units(&self) -> Vec<(usize, u32)> {
        let half = self.device.fingers() / 2;
        vec![(0, half), (1, half), (1, half), (0, half)]
    }

    pub fn device(&self) -> &Mos<K> {
        &self.device
    }

    pub fn dummies(&self) -> u32 {
        self.dummies
    }
}

/// N devices in one row, two fingers a unit, the first half A B A B ... mirrored in the second.
#[derive(Clone, Copy, Debug)]
pub struct Interdigitated<K: MosKind, const N: usize> {
    device: Mos<K>,
    dummies: u32,
}

impl<K: MosKind, const N: usize> Interdigitated<K, N> {
    pub fn new(device: Mos<K>, dummies: u32) -> Result<Self, Error> {
        if N < 2 {
            return Err(Error::new("an interdigitated group needs at least two devices"));
        }
        if device.fingers() % 4 != 0 {
            return Err(Error::new(format!(
                "a mirrored interdigitation needs a finger count per device that is a multiple of 4, not {}",
                device.fingers()
            )));
        }
        Ok(Interdigitated { device, dummies })
    }

    pub fn units(&self) -> Vec<(usize, u32)> {
        let per_device = (self.device.fingers() / 2) as usize;
        let half: Vec<(usize, u32)> = (0..N * per_device / 2).map(|i| (i % N, 2)).collect();
        let mut all = half.clone();
        all.extend(half.iter().rev());
        all
    }

    pub fn device(&self) -> &Mos<K> {
        &self.device
    }

    pub fn dummies(&self) -> u32 {
        self.dummies
    }
}

/// Names and nets of the members of a group.
#[derive(Clone, Debug)]
pub struct Members {
    pub names: Vec<String>,
    pub gates: Vec<String>,
    pub drains: Vec<String>,
    pub source: String,
    pub rail: String,
}

/// What a drawn group tells the rest of the cell.
#[derive(Clone, Debug)]
pub struct DrawnGroup {
    pub layout: Layout,
    pub channels: Vec<(usize, Rect)>,
    pub dummy_channels: Vec<Rect>,
    pub ring_hole: Rect,
    pub spice: Vec<String>,
}

/// Draw a matched row in a closed guard ring of the rail, and label every net of the group.
pub fn draw_in_ring<K: MosKind>(
    name: &str,
    device: &Mos<K>,
    units: &[(usize, u32)],
    dummies: u32,
    members: &Members,
) -> Result<DrawnGroup, Error> {
    let nets = RowNets {
        source: members.source.clone(),
        gates: members.gates.clone(),
        drains: members.drains.clone(),
        rail: members.rail.clone(),
    };
    let drawn = row::draw(name, device, units, dummies, &nets)?;
    let ringed = ring_rows::<K>(name, vec![(drawn, 0)], &members.rail)?;
    let (mut layout, drawn, bottom, hole) = (ringed.layout, &ringed.rows[0], ringed.sides[0], ringed.hole);

    // ports
    for (net, bar) in &drawn.gate_bars {
        if *net != members.rail {
            layout.add_port(net, Direction::Input, METAL1, *bar)?;
        }
    }
    for (net, strap) in &drawn.straps {
        if *net != members.rail {
            layout.add_port(net, Direction::Inout, METAL2, *strap)?;
        }
    }
    let rail_direction = if K::P_TYPE { Direction::Power } else { Direction::Ground };
    layout.add_port(&members.rail, rail_direction, METAL1, bottom)?;

    // netlist
    let names: Vec<&str> = members.names.iter().map(String::as_str).collect();
    let fingers: Vec<u32> = (0..names.len()).map(|i| units.iter().filter(|(d, _)| *d == i).map(|(_, f)| f).sum()).collect();
    let terminals: Vec<[&str; 3]> =
        (0..names.len()).map(|i| [members.drains[i].as_str(), members.gates[i].as_str(), members.source.as_str()]).collect();
    let mut spice = member_lines(device, &names, &fingers, &terminals, &members.rail)?;
    for prefix in ["DL", "DR"] {
        spice.extend(dummy_lines(device, prefix, dummies as usize, &members.rail)?);
    }

    Ok(DrawnGroup { layout, channels: drawn.channels.clone(), dummy_channels: drawn.dummy_channels.clone(), ring_hole: hole, spice })
}

/// Member of each unit along a row, the first half mirrored in the second, so that every member's
/// units have their centroid at the row's centre. Counts are units by member; one member may have
/// an odd count, and its odd unit stands at the centre.
pub fn symmetric_sequence(counts: &[u32]) -> Result<Vec<usize>, Error> {
    let odd: Vec<usize> = (0..counts.len()).filter(|&i| counts[i] % 2 == 1).collect();
    if odd.len() > 1 {
        return Err(Error::new(format!(
            "unit counts {counts:?} have more than one odd count, so no order is symmetric about the centre"
        )));
    }
    if counts.iter().all(|&c| c == 0) {
        return Err(Error::new("a group needs at least one unit"));
    }
    let half: Vec<u32> = counts.iter().map(|c| c / 2).collect();
    let slots: u32 = half.iter().sum();
    let mut placed = vec![0u32; counts.len()];
    let mut order = Vec::new();
    for k in 1..=slots {
        // the member furthest behind its even share
        let pick = (0..counts.len())
            .filter(|&i| placed[i] < half[i])
            .max_by(|&a, &b| {
                let behind = |i: usize| half[i] as i64 * k as i64 - placed[i] as i64 * slots as i64;
                behind(a).cmp(&behind(b)).then(b.cmp(&a))
            })
            .expect("a slot is left");
        placed[pick] += 1;
        order.push(pick);
    }
    let mut all = order.clone();
    all.extend(odd.iter().copied());
    all.extend(order.iter().rev());
    Ok(all)
}

/// N members on a row of islands, one finger a unit, in a symmetric order. Members may differ in
/// source, which a shared-diffusion row cannot carry.
#[derive(Clone, Copy, Debug)]
pub struct Islands<K: MosKind, const N: usize> {
    device: Mos<K>,
    dummies: u32,
}

impl<K: MosKind, const N: usize> Islands<K, N> {
    pub fn new(device: Mos<K>, dummies: u32) -> Result<Self, Error> {
        if N < 2 {
            return Err(Error::new("a group on islands needs at least two devices"));
        }
        if device.fingers() % 2 != 0 {
            return Err(Error::new(format!(
                "{}: a symmetric order of single-finger units needs an even finger count per device, not {}",
                K::MODEL,
                device.fingers()
            )));
        }
        Ok(Islands { device, dummies })
    }

    pub fn units(&self) -> Vec<row::Unit> {
        let order = symmetric_sequence(&[self.device.fingers(); N]).expect("even counts");
        flipped(&order, 1)
    }

    pub fn device(&self) -> &Mos<K> {
        &self.device
    }

    pub fn dummies(&self) -> u32 {
        self.dummies
    }
}

/// Units of `fingers` each in the given member order, those of the right half reversed so that the
/// row reads the same from either end.
fn flipped(order: &[usize], fingers: u32) -> Vec<row::Unit> {
    let n = order.len();
    order.iter().enumerate().map(|(k, &device)| row::Unit { device, fingers, flip: 2 * k + 1 > n }).collect()
}

/// A mirror and its cascode: two members on each of two rows, the mirror row on shared diffusion
/// (sources on the rail) and the cascode row one island per unit, each standing over its own
/// mirror unit, in the same member order.
#[derive(Clone, Copy, Debug)]
pub struct CascodeMirror<K: MosKind> {
    mirror: Mos<K>,
    cascode: Mos<K>,
    dummies: u32,
}

impl<K: MosKind> CascodeMirror<K> {
    pub fn new(mirror: Mos<K>, cascode: Mos<K>, dummies: u32) -> Result<Self, Error> {
        let (m, c) = (mirror.fingers(), cascode.fingers());
        if c % 2 != 0 || m % c != 0 || (m / c) % 2 != 0 {
            return Err(Error::new(format!(
                "{}: a cascode mirror needs an even cascode finger count that divides the mirror's into even units, not {m} mirror and {c} cascode fingers",
                K::MODEL
            )));
        }
        if dummies == 0 {
            return Err(Error::new(format!("{}: a cascode mirror needs end dummies on both rows", K::MODEL)));
        }
        Ok(CascodeMirror { mirror, cascode, dummies })
    }

    /// Member of each unit, mirror and cascode alike.
    pub fn order(&self) -> Vec<usize> {
        symmetric_sequence(&[self.cascode.fingers(); 2]).expect("even counts")
    }

    /// Mirror units: (member, fingers), on shared diffusion.
    pub fn mirror_units(&self) -> Vec<(usize, u32)> {
        let per_unit = self.mirror.fingers() / self.cascode.fingers();
        self.order().into_iter().map(|d| (d, per_unit)).collect()
    }

    pub fn cascode_units(&self) -> Vec<row::Unit> {
        flipped(&self.order(), 1)
    }

    pub fn mirror(&self) -> &Mos<K> {
        &self.mirror
    }

    pub fn cascode(&self) -> &Mos<K> {
        &self.cascode
    }

    pub fn dummies(&self) -> u32 {
        self.dummies
    }
}

/// A ratio of two unit counts, numerator to denominator.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct Ratio(pub u32, pub u32);

/// Members of one unit device whose sizes stand in integer ratios to a reference member, every
/// unit one finger on an island of its own, in a symmetric order.
#[derive(Clone, Debug)]
pub struct Ratioed<K: MosKind> {
    unit: Mos<K>,
    ratios: Vec<Ratio>,
    units: Vec<u32>,
    dummies: u32,
}

impl<K: MosKind> Ratioed<K> {
    /// `reference` units for the first member, and each further member at its ratio to it.
    pub fn new(unit: Mos<K>, reference: u32, ratios: &[Ratio], dummies: u32) -> Result<Self, Error> {
        if unit.fingers() != 1 {
            return Err(Error::new(format!("{}: a ratioed unit is one finger, not {}", K::MODEL, unit.fingers())));
        }
        if reference == 0 {
            return Err(Error::new(format!("{}: the reference member needs at least one unit", K::MODEL)));
        }
        let mut units = vec![reference];
        for Ratio(num, den) in ratios {
            if *num == 0 || *den == 0 {
                return Err(Error::new(format!("{}: a ratio of {num}:{den} has a zero term", K::MODEL)));
            }
            if (reference * num) % den != 0 {
                return Err(Error::new(format!(
                    "{}: {reference} reference units at {num}:{den} is no whole number of units",
                    K::MODEL
                )));
            }
            units.push(reference * num / den);
        }
        symmetric_sequence(&units).map_err(|e| Error::new(format!("{}: {e}", K::MODEL)))?;
        Ok(Ratioed { unit, ratios: ratios.to_vec(), units, dummies })
    }

    pub fn counts(&self) -> &[u32] {
        &self.units
    }

    pub fn ratios(&self) -> &[Ratio] {
        &self.ratios
    }

    pub fn units(&self) -> Vec<row::Unit> {
        flipped(&symmetric_sequence(&self.units).expect("checked in new"), 1)
    }

    pub fn unit(&self) -> &Mos<K> {
        &self.unit
    }

    pub fn dummies(&self) -> u32 {
        self.dummies
    }
}

/// Rows stacked in one guard ring of the rail, with their implants, wells and rail ties.
#[derive(Clone, Debug)]
pub struct Ringed {
    pub layout: Layout,
    pub rows: Vec<row::Row>,
    /// Bottom, top, left, right.
    pub sides: [Rect; 4],
    pub hole: Rect,
}

impl Ringed {
    pub fn shift(&mut self, dx: i64, dy: i64) {
        self.layout.shift(dx, dy);
        for r in &mut self.rows {
            r.shift(dx, dy);
        }
        for side in &mut self.sides {
            *side = side.shift(dx, dy);
        }
        self.hole = self.hole.shift(dx, dy);
    }
}

/// Space between the stacked rows' outlines.
const ROW_GAP: i64 = 1000;

/// Stack `rows` (each moved by its x offset) bottom to top inside a closed ring of the rail.
pub fn ring_rows<K: MosKind>(name: &str, rows: Vec<(row::Row, i64)>, rail: &str) -> Result<Ringed, Error> {
    let mut layout = Layout::new(name);
    let mut placed: Vec<row::Row> = Vec::new();
    let mut top: Option<i64> = None;
    for (mut r, dx) in rows {
        let bottom = r.layout.bbox().y0;
        let dy = top.map_or(0, |t| t + ROW_GAP - bottom);
        r.shift(dx, dy);
        top = Some(r.layout.bbox().y1);
        layout.shapes.extend(r.layout.shapes.iter().cloned());
        placed.push(r);
    }
    if K::P_TYPE {
        for r in &placed {
            layout.add(PSD, r.diffusion.grow(PSD_I1), None)?;
        }
    }

    let hole = layout.bbox().grow(RING_CLEARANCE);
    let hole = Rect::new(
        hole.x0 - hole.x0.rem_euclid(GRID),
        hole.y0 - hole.y0.rem_euclid(GRID),
        hole.x1 + (GRID - hole.x1.rem_euclid(GRID)) % GRID,
        hole.y1 + (GRID - hole.y1.rem_euclid(GRID)) % GRID,
    );
    let sides = if K::P_TYPE {
        GuardRing::<NTap>::new(RING_WIDTH)?.draw(&mut layout, hole, rail)?
    } else {
        GuardRing::<PTap>::new(RING_WIDTH)?.draw(&mut layout, hole, rail)?
    };
    let [bottom, top_side, left, right] = sides;
    let outer = Rect::new(left.x0, bottom.y0, right.x1, top_side.y1);
    layout.add(THICKGATEOX, outer.grow(TGO_A), None)?;
    if K::P_TYPE {
        layout.add(NWELL, outer.grow(NW_E1), None)?;
    }

    for r in &placed {
        // dummies to the ring
        for (i, bar) in r.dummy_bars.iter().enumerate() {
            let run = if i == 0 { Rect::new(left.x0, bar.y0, bar.x1, bar.y1) } else { Rect::new(bar.x0, bar.y0, right.x1, bar.y1) };
            layout.add(METAL1, run, Some(rail))?;
        }

        // a strap on the rail is tied to the ring at both ends
        for (net, strap) in &r.straps {
            if net == rail {
                layout.add(METAL2, Rect::new(left.x0, strap.y0, right.x1, strap.y1), Some(net))?;
                for side in [left, right] {
                    vias_across(&mut layout, side.center().x, strap, net)?;
                }
            }
        }
    }
    Ok(Ringed { layout, rows: placed, sides, hole })
}

/// Netlist lines of the members of a group: each member whole, from its units' fingers.
pub fn member_lines<K: MosKind>(
    device: &Mos<K>,
    names: &[&str],
    fingers: &[u32],
    terminals: &[[&str; 3]],
    body: &str,
) -> Result<Vec<String>, Error> {
    let mut lines = Vec::new();
    for ((name, f), [d, g, s]) in names.iter().zip(fingers).zip(terminals) {
        lines.push(device.with_fingers(*f)?.spice(name, d, g, s, body));
    }
    Ok(lines)
}

/// Netlist lines of `count` single-finger dummies named `{prefix}{k}`, every terminal on the rail.
pub fn dummy_lines<K: MosKind>(device: &Mos<K>, prefix: &str, count: usize, rail: &str) -> Result<Vec<String>, Error> {
    let single = device.with_fingers(1)?;
    Ok((1..=count).map(|k| single.spice(&format!("{prefix}{k}"), rail, rail, rail, rail)).collect())
}
