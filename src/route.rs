//! Wires between the parts of a cell: vias stacked from one metal to another, Metal3 running
//! along y and Metal4 along x, each of one net.

use crate::geom::{Point, Rect};
use crate::layout::Layout;
use crate::tech::*;
use crate::Error;

/// Width of a Metal3 or Metal4 wire.
pub const WIRE: i64 = 300;
/// Landing pad of a stacked via on a metal that it passes through; 0.4 um square meets Mn.d.
pub const PAD: i64 = 400;

/// Metal by level, Metal1 being 1.
pub fn metal(level: usize) -> Result<Layer, Error> {
    METALS.get(level.wrapping_sub(1)).copied().ok_or_else(|| Error::new(format!("no Metal{level} in the stack")))
}

/// The level of a routing metal.
pub fn level(layer: Layer) -> Result<usize, Error> {
    METALS
        .iter()
        .position(|m| *m == layer)
        .map(|i| i + 1)
        .ok_or_else(|| Error::new(format!("{} is no routing metal", layer.name)))
}

fn square(at: Point, size: i64) -> Rect {
    let x0 = at.x - size / 2;
    let y0 = at.y - size / 2;
    let x0 = x0 - x0.rem_euclid(GRID);
    let y0 = y0 - y0.rem_euclid(GRID);
    Rect::new(x0, y0, x0 + size, y0 + size)
}

/// Vias at `at` from metal level `from` up to `to`, with a pad on every metal between them. The
/// metals at both ends must hold the vias themselves: a strap, a bar or the end of a wire.
pub fn stack(layout: &mut Layout, at: Point, from: usize, to: usize, net: &str) -> Result<(), Error> {
    let (low, high) = (from.min(to), from.max(to));
    for level in low..high {
        if level > low {
            layout.add(metal(level)?, square(at, PAD), Some(net))?;
        }
        layout.add(VIAS[level - 1], square(at, VN_A), Some(net))?;
    }
    Ok(())
}

/// Metal3 from `a` up or down to `b` (same x), or Metal4 across (same y).
fn run(layout: &mut Layout, a: Point, b: Point, net: &str) -> Result<(), Error> {
    let half = WIRE / 2;
    if a.x == b.x {
        let wire = Rect::new(a.x - half, a.y.min(b.y) - half, a.x + half, a.y.max(b.y) + half);
        layout.add(METAL3, snap(wire), Some(net))
    } else if a.y == b.y {
        let wire = Rect::new(a.x.min(b.x) - half, a.y - half, a.x.max(b.x) + half, a.y + half);
        layout.add(METAL4, snap(wire), Some(net))
    } else {
        Err(Error::new(format!("{}: a run of {net} must be straight", layout.name)))
    }
}

fn snap(r: Rect) -> Rect {
    let down = |v: i64| v - v.rem_euclid(GRID);
    Rect::new(down(r.x0), down(r.y0), down(r.x1), down(r.y1))
}

/// Join a point on one metal to a point on another: Metal3 along y from the first point, then
/// Metal4 along x into the second. Each end is stacked up from its own metal.
pub fn join(layout: &mut Layout, net: &str, from: (Layer, Point), to: (Layer, Point)) -> Result<(), Error> {
    let (a, b) = (from.1, to.1);
    for (layer, at) in [from, to] {
        if at.x % GRID != 0 || at.y % GRID != 0 {
            return Err(Error::new(format!("{}: a wire of {net} ends at ({}, {}) nm, off the grid", layout.name, at.x, at.y)));
        }
        let _ = level(layer)?;
    }
    if a.x == b.x {
        stack(layout, a, level(from.0)?, 3, net)?;
        stack(layout, b, level(to.0)?, 3, net)?;
        return run(layout, a, b, net);
    }
    let corner = Point::new(a.x, b.y);
    stack(layout, a, level(from.0)?, 3, net)?;
    if corner != a {
        run(layout, a, corner, net)?;
    }
    stack(layout, corner, 3, 4, net)?;
    run(layout, corner, b, net)?;
    stack(layout, b, level(to.0)?, 4, net)
}
