//! Matched groups. A group owns one device description and draws every member from it,
//! so two members of a group cannot differ in size.

use std::marker::PhantomData;

use crate::geom::Rect;
use crate::layout::{Direction, Layout};
use crate::mos::{Mos, MosKind};
use crate::row::{self, vias_across, RowNets};
use crate::tap::{GuardRing, NTap, PTap};
use crate::tech::*;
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
    let mut layout = drawn.layout.clone();
    layout.name = name.to_string();

    if K::P_TYPE {
        layout.add(PSD, drawn.diffusion.grow(PSD_I1), None)?;
    }

    let hole = layout.bbox().grow(RING_CLEARANCE);
    let hole = Rect::new(
        hole.x0 - hole.x0.rem_euclid(GRID),
        hole.y0 - hole.y0.rem_euclid(GRID),
        hole.x1 + (GRID - hole.x1.rem_euclid(GRID)) % GRID,
        hole.y1 + (GRID - hole.y1.rem_euclid(GRID)) % GRID,
    );
    let sides = if K::P_TYPE {
        GuardRing::<NTap>::new(RING_WIDTH)?.draw(&mut layout, hole, &members.rail)?
    } else {
        GuardRing::<PTap>::new(RING_WIDTH)?.draw(&mut layout, hole, &members.rail)?
    };
    let [bottom, _top, left, right] = sides;
    let outer = Rect::new(left.x0, bottom.y0, right.x1, sides[1].y1);
    layout.add(THICKGATEOX, outer.grow(TGO_A), None)?;
    if K::P_TYPE {
        layout.add(NWELL, outer.grow(NW_E1), None)?;
    }

    // dummies to the ring
    for (i, bar) in drawn.dummy_bars.iter().enumerate() {
        let run = if i == 0 { Rect::new(left.x0, bar.y0, bar.x1, bar.y1) } else { Rect::new(bar.x0, bar.y0, right.x1, bar.y1) };
        layout.add(METAL1, run, Some(&members.rail))?;
    }

    // a source on the rail is tied to the ring at both ends of its strap
    for (net, strap) in &drawn.straps {
        if *net == members.rail {
            let run = Rect::new(left.x0, strap.y0, right.x1, strap.y1);
            layout.add(METAL2, run, Some(net))?;
            for side in [left, right] {
                vias_across(&mut layout, side.center().x, strap, net)?;
            }
        }
    }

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
    let mut spice = Vec::new();
    for (i, member) in members.names.iter().enumerate() {
        let fingers: u32 = units.iter().filter(|(d, _)| *d == i).map(|(_, f)| f).sum();
        let whole = device.with_fingers(fingers)?;
        spice.push(whole.spice(member, &members.drains[i], &members.gates[i], &members.source, &members.rail));
    }
    let single = device.with_fingers(1)?;
    for side in ["L", "R"] {
        for k in 1..=dummies {
            let r = &members.rail;
            spice.push(single.spice(&format!("D{side}{k}"), r, r, r, r));
        }
    }

    Ok(DrawnGroup { layout, channels: drawn.channels, dummy_channels: drawn.dummy_channels, ring_hole: hole, spice })
}
