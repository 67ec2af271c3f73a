//! One row of fingers that share diffusion, with dummy islands at both ends.
//!
//! The matched groups describe a row as a sequence of units, each an even number
//! of fingers of one device with source diffusion at both ends, so that
//! neighbouring units share a source. Drains and the common source are gathered
//! on Metal2 straps over the diffusion; gates are gathered on Metal1 bars above
//! and below the row.

use crate::layout::geom::Rect;
use crate::layout::{spread, Layout};
use crate::layout::mos::{Mos, MosKind};
use crate::layout::tech::*;
use crate::Error;

/// Diffusion from the gate to the far side of a contact column (Cnt.f, Cnt.a, Cnt.c).
const END: i64 = CNT_F + CNT_A + CNT_C;
/// Diffusion between two gates that carries a contact column.
const SHARED: i64 = 2 * CNT_F + CNT_A;
/// Metal1 of a contact column reaches this far past the contact, which also holds a Via1 (V1.c).
const COLUMN_SIDE: i64 = 50;
/// Offset of the gate contact above the diffusion. It keeps the gate bar 0.27 um clear of the
/// contact columns below it, beyond M1.e, and the contact 0.3 um off Activ (Cnt.e).
const GATE_CONTACT: i64 = 300;
/// Tall enough for two Via1 stacked across the strap (V1.b, Mn.c1).
const STRAP_MAX: i64 = 2 * V1_A + V1_B + 2 * MN_C1;

#[derive(Clone, Debug)]
pub struct RowNets {
    pub source: String,
    pub gates: Vec<String>,
    pub drains: Vec<String>,
    pub rail: String,
}

#[derive(Clone, Debug)]
pub struct Row {
    pub layout: Layout,
    /// Gate bars on Metal1, by net.
    pub gate_bars: Vec<(String, Rect)>,
    /// Source and drain straps on Metal2, by net.
    pub straps: Vec<(String, Rect)>,
    /// Metal1 bars of the dummy islands, left then right, to be run out to the ring.
    pub dummy_bars: Vec<Rect>,
    /// Channel of each finger, by device index; dummies are not listed.
    pub channels: Vec<(usize, Rect)>,
    pub dummy_channels: Vec<Rect>,
    /// Every Activ of the row, dummies included.
    pub diffusion: Rect,
}

fn contact_column(layout: &mut Layout, x: i64, w: i64, net: &str) -> Result<Rect, Error> {
    let ys = spread(0, w, CNT_A, CNT_B, CNT_C);
    if ys.is_empty() {
        return Err(Error::new(format!("a finger {w} nm wide holds no contact")));
    }
    for y in &ys {
        layout.add(CONT, Rect::new(x, *y, x + CNT_A, y + CNT_A), Some(net))?;
    }
    let column = Rect::new(x - COLUMN_SIDE, ys[0] - M1_C1, x + CNT_A + COLUMN_SIDE, ys[ys.len() - 1] + CNT_A + M1_C1);
    layout.add(METAL1, column, Some(net))?;
    Ok(column)
}

/// Gate poly of one finger, with its contacts on top (`up`) or below, and the contacted pad's extent.
fn gate(layout: &mut Layout, x: i64, l: i64, w: i64, up: bool, net: &str) -> Result<Rect, Error> {
    let reach = GATE_CONTACT + CNT_A + CNT_D;
    let poly = if up { Rect::new(x, -GAT_C, x + l, w + reach) } else { Rect::new(x, -reach, x + l, w + GAT_C) };
    layout.add(GATPOLY, poly, Some(net))?;
    let y = if up { w + GATE_CONTACT } else { -GATE_CONTACT - CNT_A };
    for cx in spread(x, x + l, CNT_A, CNT_B, CNT_D) {
        layout.add(CONT, Rect::new(cx, y, cx + CNT_A, y + CNT_A), Some(net))?;
    }
    Ok(Rect::new(x, y - M1_C1, x + l, y + CNT_A + M1_C1))
}

/// Draw a row. `units` lists (device index, finger count); each count must be even.
pub fn draw<K: MosKind>(name: &str, device: &Mos<K>, units: &[(usize, u32)], dummies: u32, nets: &RowNets) -> Result<Row, Error> {
    let (w, l) = (device.w_finger(), device.l());
    let mut layout = Layout::new(name);
    if units.iter().any(|(_, f)| f % 2 != 0 || *f == 0) {
        return Err(Error::new(format!("{name}: every unit of a row needs an even, non-zero finger count")));
    }
    if units.iter().any(|(d, _)| *d >= nets.drains.len() || *d >= nets.gates.len()) {
        return Err(Error::new(format!("{name}: a unit names a device that has no nets")));
    }
    let gate_nets: Vec<&String> = {
        let mut seen: Vec<&String> = Vec::new();
        for g in &nets.gates {
            if !seen.contains(&g) {
                seen.push(g);
            }
        }
        seen
    };
    if gate_nets.len() > 2 {
        return Err(Error::new(format!("{name}: a row can gather at most two gate nets")));
    }
    let upper = gate_nets[0].clone();

    // fingers, left to right
    let mut fingers: Vec<usize> = Vec::new();
    for (d, f) in units {
        fingers.extend(std::iter::repeat_n(*d, *f as usize));
    }
    let count = fingers.len() as i64;
    let pitch = l + SHARED;
    let gate_x = |k: i64| END + k * pitch;
    let length = gate_x(count - 1) + l + END;
    let diffusion_main = Rect::new(0, 0, length, w);
    layout.add(ACTIV, diffusion_main, None)?;

    let mut channels = Vec::new();
    let mut gate_pads: Vec<(String, Rect)> = Vec::new();
    for (k, d) in fingers.iter().enumerate() {
        let x = gate_x(k as i64);
        let net = &nets.gates[*d];
        let pad = gate(&mut layout, x, l, w, *net == upper, net)?;
        gate_pads.push((net.clone(), pad));
        channels.push((*d, Rect::new(x, 0, x + l, w)));
    }

    // diffusion nets: source at each unit end, the unit's drain between
    let mut region_nets = vec![nets.source.clone()];
    for (d, f) in units {
        for j in 1..=*f {
            region_nets.push(if j % 2 == 1 { nets.drains[*d].clone() } else { nets.source.clone() });
        }
    }
    let mut columns: Vec<(String, Rect)> = Vec::new();
    for (r, net) in region_nets.iter().enumerate() {
        let x = if r == 0 { CNT_C } else { gate_x(r as i64 - 1) + l + CNT_F };
        columns.push((net.clone(), contact_column(&mut layout, x, w, net)?));
    }

    // gate bars
    let mut gate_bars = Vec::new();
    for net in &gate_nets {
        let pads: Vec<&Rect> = gate_pads.iter().filter(|(n, _)| n == *net).map(|(_, r)| r).collect();
        let bar = pads.iter().skip(1).fold(*pads[0], |a, r| a.union(r));
        layout.add(METAL1, bar, Some(net))?;
        gate_bars.push(((*net).clone(), bar));
    }

    // dummy islands
    let mut dummy_bars = Vec::new();
    let mut dummy_channels = Vec::new();
    let mut diffusion = diffusion_main;
    if dummies > 0 {
        let island = END + dummies as i64 * l + (dummies as i64 - 1) * SHARED + END;
        for left in [true, false] {
            let x0 = if left { -ACT_B - island } else { length + ACT_B };
            let rect = Rect::new(x0, 0, x0 + island, w);
            layout.add(ACTIV, rect, None)?;
            diffusion = diffusion.union(&rect);
            let mut cols = Vec::new();
            for r in 0..=dummies as i64 {
                let x = if r == 0 { x0 + CNT_C } else { x0 + END + (r - 1) * pitch + l + CNT_F };
                cols.push(contact_column(&mut layout, x, w, &nets.rail)?);
            }
            let mut bar = cols.iter().skip(1).fold(cols[0], |a, c| a.union(c));
            for k in 0..dummies as i64 {
                let x = x0 + END + k * pitch;
                let pad = gate(&mut layout, x, l, w, true, &nets.rail)?;
                dummy_channels.push(Rect::new(x, 0, x + l, w));
                bar = bar.union(&pad);
            }
            let bar = Rect::new(bar.x0, w + GATE_CONTACT - M1_C1, bar.x1, w + GATE_CONTACT + CNT_A + M1_C1);
            layout.add(METAL1, bar, Some(&nets.rail))?;
            for c in &cols {
                layout.add(METAL1, Rect::new(c.x0, c.y1 - M1_C1, c.x1, bar.y1), Some(&nets.rail))?;
            }
            dummy_bars.push(bar);
        }
    }

    // straps
    let mut strap_nets: Vec<String> = vec![nets.source.clone()];
    for d in &nets.drains {
        if !strap_nets.contains(d) {
            strap_nets.push(d.clone());
        }
    }
    let straps = straps(&mut layout, name, w, &strap_nets, &columns)?;

    Ok(Row { layout, gate_bars, straps, dummy_bars, channels, dummy_channels, diffusion })
}

/// Horizontal Metal2 straps over diffusion `w` tall, one a net from the bottom up, each in an equal
/// band and joined by Via1 to every contact column of its net.
fn straps(layout: &mut Layout, name: &str, w: i64, nets: &[String], columns: &[(String, Rect)]) -> Result<Vec<(String, Rect)>, Error> {
    let tracks = nets.len() as i64;
    let slot = w / tracks;
    let height = (slot - 2 * MN_E).min(STRAP_MAX);
    let height = height - height.rem_euclid(2 * GRID);
    if height < V1_A + 2 * MN_C1 {
        return Err(Error::new(format!(
            "{name}: fingers {} um wide leave no room for {tracks} Metal2 straps",
            crate::layout::geom::um(w)
        )));
    }
    let first = columns.iter().map(|(_, c)| c.x0).min().expect("a row has columns");
    let last = columns.iter().map(|(_, c)| c.x1).max().expect("a row has columns");
    let mut straps = Vec::new();
    for (i, net) in nets.iter().enumerate() {
        let centre = slot * i as i64 + slot / 2;
        let centre = centre - centre.rem_euclid(GRID);
        let strap = Rect::new(first, centre - height / 2, last, centre + height / 2);
        layout.add(METAL2, strap, Some(net))?;
        for (n, col) in columns {
            if n == net {
                vias_across(layout, col.center().x, &strap, net)?;
            }
        }
        straps.push((net.clone(), strap));
    }
    Ok(straps)
}

/// As many Via1 as fit across a horizontal Metal2 strap, centred on x.
pub fn vias_across(layout: &mut Layout, x: i64, strap: &Rect, net: &str) -> Result<(), Error> {
    for y in spread(strap.y0, strap.y1, V1_A, V1_B, MN_C1) {
        layout.add(VIA1, via_at(x, y + V1_A / 2), Some(net))?;
    }
    Ok(())
}

/// A Via1 centred on (x, y), snapped down to the grid.
pub fn via_at(x: i64, y: i64) -> Rect {
    let x0 = x - V1_A / 2;
    let y0 = y - V1_A / 2;
    let x0 = x0 - x0.rem_euclid(GRID);
    let y0 = y0 - y0.rem_euclid(GRID);
    Rect::new(x0, y0, x0 + V1_A, y0 + V1_A)
}

/// One unit of a row of islands: `fingers` fingers of member `device` on diffusion of its own,
/// its regions in the other order when `flip`.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct Unit {
    pub device: usize,
    pub fingers: u32,
    pub flip: bool,
}

/// Nets of a row of islands, by member.
#[derive(Clone, Debug)]
pub struct IslandNets {
    pub gates: Vec<String>,
    pub drains: Vec<String>,
    pub sources: Vec<String>,
    pub rail: String,
    /// Metal2 straps from the bottom of the row up: every diffusion net, the rail among them where there are dummies.
    /// An empty list draws no strap and leaves the contact columns on Metal1, to be reached from above.
    pub tracks: Vec<String>,
}

/// Where the islands of a row stand.
#[derive(Clone, Debug)]
pub enum Placement {
    /// Side by side at the least spacing, the first unit's island starting at x = 0.
    Packed,
    /// Each unit's island centred on its own x, in nm.
    Centred(Vec<i64>),
}

/// Dummy islands of a row of islands, each one finger of the row's device with every terminal on the rail.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Dummies {
    /// This many at each end of the row.
    Ends(u32),
    /// This many on each side of every unit.
    EachUnit(u32),
}

fn island_width(fingers: u32, l: i64) -> i64 {
    2 * END + fingers as i64 * l + (fingers as i64 - 1) * SHARED
}

/// Draw one island at `x0`: its diffusion, gates and contact columns. Returns the gate pads,
/// the columns by net and the channels.
fn island(
    layout: &mut Layout,
    x0: i64,
    l: i64,
    w: i64,
    regions: &[String],
    gates: &[(String, bool)],
) -> Result<(Vec<(String, Rect)>, Vec<(String, Rect)>, Vec<Rect>), Error> {
    let fingers = gates.len() as i64;
    let pitch = l + SHARED;
    layout.add(ACTIV, Rect::new(x0, 0, x0 + island_width(fingers as u32, l), w), None)?;
    let mut pads = Vec::new();
    let mut channels = Vec::new();
    for (k, (net, up)) in gates.iter().enumerate() {
        let x = x0 + END + k as i64 * pitch;
        pads.push((net.clone(), gate(layout, x, l, w, *up, net)?));
        channels.push(Rect::new(x, 0, x + l, w));
    }
    let mut columns = Vec::new();
    for (r, net) in regions.iter().enumerate() {
        let x = if r == 0 { x0 + CNT_C } else { x0 + END + (r as i64 - 1) * pitch + l + CNT_F };
        columns.push((net.clone(), contact_column(layout, x, w, net)?));
    }
    Ok((pads, columns, channels))
}

/// Draw a row in which every unit and every dummy stands on diffusion of its own, so that members
/// whose sources differ can be interleaved. Dummy gates are contacted below the row and tied,
/// with their diffusion, to the rail's strap.
pub fn draw_islands<K: MosKind>(
    name: &str,
    device: &Mos<K>,
    units: &[Unit],
    placement: &Placement,
    dummies: Dummies,
    nets: &IslandNets,
) -> Result<Row, Error> {
    let (w, l) = (device.w_finger(), device.l());
    let mut layout = Layout::new(name);
    let members = nets.gates.len();
    if nets.drains.len() != members || nets.sources.len() != members {
        return Err(Error::new(format!("{name}: every member needs a gate, a drain and a source")));
    }
    if units.is_empty() || units.iter().any(|u| u.device >= members || u.fingers == 0) {
        return Err(Error::new(format!("{name}: every unit needs fingers and a member that has nets")));
    }
    let upper = nets.gates[units[0].device].clone();
    let count = match dummies {
        Dummies::Ends(n) | Dummies::EachUnit(n) => n as i64,
    };
    if count > 0 && units.iter().any(|u| nets.gates[u.device] != upper) {
        return Err(Error::new(format!("{name}: a row of islands with dummies carries one gate net, as the dummies take the space below it")));
    }

    // x of every island, units and dummies, left to right
    let unit_width = |u: &Unit| island_width(u.fingers, l);
    let dummy_width = island_width(1, l);
    let step = dummy_width + ACT_B;
    let mut islands: Vec<(i64, Option<usize>)> = Vec::new();
    match (placement, dummies) {
        (Placement::Packed, Dummies::Ends(n)) => {
            let mut x = -(n as i64) * step;
            for _ in 0..n {
                islands.push((x, None));
                x += step;
            }
            for (k, u) in units.iter().enumerate() {
                islands.push((x, Some(k)));
                x += unit_width(u) + ACT_B;
            }
            for _ in 0..n {
                islands.push((x, None));
                x += step;
            }
        }
        (Placement::Packed, Dummies::EachUnit(_)) => {
            return Err(Error::new(format!("{name}: dummies beside every unit need the units' centres")));
        }
        (Placement::Centred(centres), _) => {
            if centres.len() != units.len() {
                return Err(Error::new(format!("{name}: {} centres for {} units", centres.len(), units.len())));
            }
            for (k, (u, centre)) in units.iter().zip(centres).enumerate() {
                let x0 = centre - unit_width(u) / 2;
                let x0 = x0 - x0.rem_euclid(GRID);
                let (before, after) = match dummies {
                    Dummies::EachUnit(n) => (n as i64, n as i64),
                    Dummies::Ends(n) if k == 0 && units.len() == 1 => (n as i64, n as i64),
                    Dummies::Ends(n) if k == 0 => (n as i64, 0),
                    Dummies::Ends(n) if k + 1 == units.len() => (0, n as i64),
                    Dummies::Ends(_) => (0, 0),
                };
                for d in (1..=before).rev() {
                    islands.push((x0 - d * step, None));
                }
                islands.push((x0, Some(k)));
                for d in 0..after {
                    islands.push((x0 + unit_width(u) + ACT_B + d * step, None));
                }
            }
        }
    }
    for pair in islands.windows(2) {
        let width = pair[0].1.map_or(dummy_width, |k| unit_width(&units[k]));
        if pair[1].0 < pair[0].0 + width + ACT_B {
            return Err(Error::new(format!("{name}: islands at {} and {} nm are closer than Act.b", pair[0].0, pair[1].0)));
        }
    }

    // islands
    let mut channels = Vec::new();
    let mut dummy_channels = Vec::new();
    let mut unit_pads = Vec::new();
    let mut columns = Vec::new();
    for (x0, unit) in &islands {
        match unit {
            Some(k) => {
                let u = &units[*k];
                let (source, drain) = (&nets.sources[u.device], &nets.drains[u.device]);
                let mut regions: Vec<String> =
                    (0..=u.fingers).map(|j| if j % 2 == 0 { source.clone() } else { drain.clone() }).collect();
                if u.flip {
                    regions.reverse();
                }
                let net = &nets.gates[u.device];
                let gates = vec![(net.clone(), *net == upper); u.fingers as usize];
                let (pads, cols, chans) = island(&mut layout, *x0, l, w, &regions, &gates)?;
                unit_pads.extend(pads);
                columns.extend(cols);
                channels.extend(chans.into_iter().map(|c| (u.device, c)));
            }
            None => {
                let rail = &nets.rail;
                let (pads, cols, chans) =
                    island(&mut layout, *x0, l, w, &[rail.clone(), rail.clone()], &[(rail.clone(), false)])?;
                let pad = pads[0].1;
                let bar = cols.iter().fold(pad, |a, (_, c)| a.union(&Rect::new(c.x0, pad.y0, c.x1, pad.y1)));
                layout.add(METAL1, bar, Some(rail))?;
                for (_, c) in &cols {
                    layout.add(METAL1, Rect::new(c.x0, bar.y0, c.x1, c.y0 + M1_C1), Some(rail))?;
                }
                columns.extend(cols);
                dummy_channels.extend(chans);
            }
        }
    }

    // gate bars, the first member's above the row and another below
    let mut gate_bars: Vec<(String, Rect)> = Vec::new();
    for (net, pad) in &unit_pads {
        match gate_bars.iter_mut().find(|(n, _)| n == net) {
            Some((_, bar)) => *bar = bar.union(pad),
            None => gate_bars.push((net.clone(), *pad)),
        }
    }
    if gate_bars.len() > 2 {
        return Err(Error::new(format!("{name}: a row can gather at most two gate nets")));
    }
    for (net, bar) in &gate_bars {
        layout.add(METAL1, *bar, Some(net))?;
    }

    // straps
    let straps = if nets.tracks.is_empty() {
        Vec::new()
    } else {
        if let Some((net, _)) = columns.iter().find(|(net, _)| !nets.tracks.contains(net)) {
            return Err(Error::new(format!("{name}: diffusion net {net} has no Metal2 track")));
        }
        straps(&mut layout, name, w, &nets.tracks, &columns)?
    };

    let diffusion = crate::layout::geom::bounds(layout.on(ACTIV).map(|s| &s.rect)).expect("a row has diffusion");
    Ok(Row { layout, gate_bars, straps, dummy_bars: Vec::new(), channels, dummy_channels, diffusion })
}

impl Row {
    pub fn shift(&mut self, dx: i64, dy: i64) {
        for s in &mut self.layout.shapes {
            s.rect = s.rect.shift(dx, dy);
        }
        let moved = |r: &mut Rect| *r = r.shift(dx, dy);
        self.gate_bars.iter_mut().for_each(|(_, r)| moved(r));
        self.straps.iter_mut().for_each(|(_, r)| moved(r));
        self.dummy_bars.iter_mut().for_each(moved);
        self.channels.iter_mut().for_each(|(_, r)| moved(r));
        self.dummy_channels.iter_mut().for_each(moved);
        moved(&mut self.diffusion);
    }

    pub fn strap(&self, net: &str) -> Option<Rect> {
        self.straps.iter().find(|(n, _)| n == net).map(|(_, r)| *r)
    }

    pub fn gate_bar(&self, net: &str) -> Option<Rect> {
        self.gate_bars.iter().find(|(n, _)| n == net).map(|(_, r)| *r)
    }
}
