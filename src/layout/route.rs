//! Wires between the parts of a cell: vias stacked from one metal to another, Metal3 running
//! along y and Metal4 along x, each of one net.

use crate::layout::geom::{Point, Rect};
use crate::layout::Layout;
use crate::layout::tech::*;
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

/// One end of a wire: a point on a metal of the wire's own net.
pub type End = (Layer, Point);

/// Metal3 along y at x, `width` wide, from y0 to y1 and half its width past each end.
pub fn riser(layout: &mut Layout, net: &str, x: i64, y0: i64, y1: i64, width: i64) -> Result<Rect, Error> {
    let half = width / 2;
    let r = Rect::new(x - half, y0.min(y1) - half, x - half + width, y0.max(y1) + half);
    layout.add(METAL3, r, Some(net))?;
    Ok(r)
}

/// `count` via stacks side by side along x, centred at the end's point, from its metal up to
/// Metal3. Every via must land on that metal of its own net, or nothing more is drawn.
pub fn land(layout: &mut Layout, net: &str, end: End, count: usize) -> Result<(), Error> {
    let (metal, at) = end;
    let pitch = VN_A + VN_B;
    let first = at.x - crate::layout::geom::grid_floor((count as i64 - 1) * pitch / 2);
    for k in 0..count as i64 {
        let spot = Point::new(first + k * pitch, at.y);
        let via = Rect::new(spot.x - VN_A / 2, spot.y - VN_A / 2, spot.x + VN_A / 2, spot.y + VN_A / 2);
        if !layout.on(metal).any(|s| s.net.as_deref() == Some(net) && s.rect.contains(&via)) {
            return Err(Error::new(format!(
                "{}: a via of {net} at ({}, {}) nm lands on no {} of its net",
                layout.name, spot.x, spot.y, metal.name
            )));
        }
        stack(layout, spot, level(metal)?, 3, net)?;
    }
    Ok(())
}

/// Two wires of a matched pair, each a Metal3 riser from one end to the other, both drawn over
/// the same span (the lowest to the highest of their four ends), so that they differ only in
/// where their vias stand.
pub fn matched_pair(layout: &mut Layout, wires: [(&str, End, End); 2], width: i64, vias: usize) -> Result<[Rect; 2], Error> {
    if wires.iter().any(|(_, a, b)| a.1.x != b.1.x) {
        return Err(Error::new(format!("{}: a matched wire must run straight along y", layout.name)));
    }
    let ys: Vec<i64> = wires.iter().flat_map(|(_, a, b)| [a.1.y, b.1.y]).collect();
    let (low, high) = (*ys.iter().min().expect("four ends"), *ys.iter().max().expect("four ends"));
    let mut drawn = Vec::new();
    for (net, a, b) in wires {
        drawn.push(riser(layout, net, a.1.x, low, high, width)?);
        land(layout, net, a, vias)?;
        land(layout, net, b, vias)?;
    }
    Ok([drawn[0], drawn[1]])
}

#[cfg(test)]
mod tests {
    use super::*;

    fn strap(net: &str) -> Layout {
        let mut layout = Layout::new("t");
        layout.add(METAL2, Rect::new(0, 0, 10_000, 700), Some(net)).unwrap();
        layout
    }

    #[test]
    fn a_via_lands_only_on_its_own_net() {
        let mut layout = strap("F1");
        assert!(land(&mut layout, "F1", (METAL2, Point::new(5_000, 350)), 1).is_ok());
        assert_eq!(layout.on(VIA2).count(), 1);
        assert!(land(&mut layout, "F2", (METAL2, Point::new(7_000, 350)), 1).is_err());
        // one grid step past the end of the strap
        assert!(land(&mut layout, "F1", (METAL2, Point::new(9_910, 350)), 1).is_err());
        assert!(land(&mut layout, "F1", (METAL2, Point::new(9_905, 350)), 1).is_ok());
    }

    #[test]
    fn a_matched_pair_spans_the_same_heights() {
        let mut layout = strap("A");
        layout.add(METAL2, Rect::new(0, 5_000, 10_000, 5_700), Some("A")).unwrap();
        layout.add(METAL2, Rect::new(0, 2_000, 10_000, 2_700), Some("B")).unwrap();
        layout.add(METAL2, Rect::new(0, 8_000, 10_000, 8_700), Some("B")).unwrap();
        let end = |x: i64, y: i64| (METAL2, Point::new(x, y));
        let [a, b] = matched_pair(&mut layout, [("A", end(3_000, 350), end(3_000, 5_350)), ("B", end(7_000, 2_350), end(7_000, 8_350))], WIRE, 1).unwrap();
        assert_eq!((a.y0, a.y1), (b.y0, b.y1));
        assert_eq!((a.y0, a.y1), (350 - WIRE / 2, 8_350 + WIRE / 2));
        assert_eq!(layout.on(VIA2).count(), 4);

        // a wire that bends is refused
        let mut layout = strap("A");
        assert!(matched_pair(&mut layout, [("A", end(3_000, 350), end(3_005, 350)), ("A", end(7_000, 350), end(7_000, 350))], WIRE, 1).is_err());
    }
}
