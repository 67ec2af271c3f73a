use std::collections::BTreeMap;

use super::devices::TapPiece;
use super::geometry::{joined, Index, Sets};
use super::{verdict, Report};
use crate::layout::geom::Rect;
use crate::views::intent::Ring;

pub(super) fn ring(report: &mut Report, r: &Ring, rects: &[Rect], pieces: &[TapPiece]) {
    let p_plus = r.tap == "ptap";
    let taps: Vec<Rect> = pieces.iter().filter(|t| t.p_plus == p_plus && t.net == r.net).map(|t| t.rect).collect();
    let mut sets = Sets::new(taps.len());
    for i in 0..taps.len() {
        for j in i + 1..taps.len() {
            if joined(&taps[i], &taps[j]) {
                sets.join(i, j);
            }
        }
    }
    let mut parts: BTreeMap<usize, Vec<Rect>> = BTreeMap::new();
    for (i, t) in taps.iter().enumerate() {
        parts.entry(sets.find(i)).or_default().push(*t);
    }

    // a part that closes around every device passes; else the one with the most inside
    let mut best: Option<(bool, usize, usize, i128, usize)> = None;
    for part in parts.into_values() {
        let outline = crate::layout::geom::bounds(part.iter()).expect("a part has a piece");
        let held = rects.iter().filter(|d| outline.contains(d)).count();
        if held == 0 {
            continue;
        }
        let (holes, inside) = holes_and_inside(&part, &rects);
        let closes = holes == 1 && inside == rects.len();
        let better = match &best {
            None => true,
            Some((c, i, h, area, _)) => {
                (closes, inside, held, -outline.area()) > (*c, *i, *h, -*area)
            }
        };
        if better {
            best = Some((closes, inside, held, outline.area(), holes));
        }
    }
    let (holes, inside) = best.map_or((0, 0), |(_, inside, _, _, holes)| (holes, inside));
    let ok = holes == 1 && inside == rects.len();
    report.lines.push(format!(
        "ring {}: {} on {}, {holes} hole{}, {inside} of {} devices inside: {}",
        r.name,
        r.tap,
        r.net,
        if holes == 1 { "" } else { "s" },
        rects.len(),
        verdict(ok)
    ));
    if !ok {
        report.misses.push(format!("ring {}", r.name));
    }
}

/// Holes of a merged set of rectangles, found by flood fill on the grid of their own edges,
/// and how many devices lie inside a hole. Empty cells join across corners, so diffusion
/// that touches only at a corner does not close a loop.
pub(super) fn holes_and_inside(part: &[Rect], devices: &[Rect]) -> (usize, usize) {
    let outline = crate::layout::geom::bounds(part.iter()).expect("a part has a piece");
    let mut xs = vec![outline.x0 - 1, outline.x1 + 1];
    let mut ys = vec![outline.y0 - 1, outline.y1 + 1];
    for r in part.iter().chain(devices.iter().filter(|d| outline.contains(d))) {
        xs.extend([r.x0, r.x1]);
        ys.extend([r.y0, r.y1]);
    }
    xs.sort_unstable();
    xs.dedup();
    ys.sort_unstable();
    ys.dedup();
    let (nx, ny) = (xs.len() - 1, ys.len() - 1);
    let index = Index::new(part.to_vec());
    let mut filled = vec![false; nx * ny];
    for i in 0..nx {
        for j in 0..ny {
            let cell = Rect::new(xs[i], ys[j], xs[i + 1], ys[j + 1]);
            filled[i * ny + j] = !index.overlapping(&cell).is_empty();
        }
    }

    // label empty regions; region 0 reaches the frame
    let mut region = vec![usize::MAX; nx * ny];
    let mut regions = 0;
    for start in 0..nx * ny {
        if filled[start] || region[start] != usize::MAX {
            continue;
        }
        let mut stack = vec![start];
        region[start] = regions;
        while let Some(k) = stack.pop() {
            let (i, j) = ((k / ny) as i64, (k % ny) as i64);
            for di in -1..=1 {
                for dj in -1..=1 {
                    let (a, b) = (i + di, j + dj);
                    if a < 0 || b < 0 || a >= nx as i64 || b >= ny as i64 {
                        continue;
                    }
                    let n = a as usize * ny + b as usize;
                    if !filled[n] && region[n] == usize::MAX {
                        region[n] = regions;
                        stack.push(n);
                    }
                }
            }
        }
        regions += 1;
    }
    let holes = regions.saturating_sub(1);
    let inside = devices
        .iter()
        .filter(|d| {
            if !outline.contains(d) || !index.overlapping(d).is_empty() {
                return false;
            }
            let i = xs.binary_search(&d.x0).expect("device edges are grid lines");
            let j = ys.binary_search(&d.y0).expect("device edges are grid lines");
            let r = region[i * ny + j];
            r != usize::MAX && r != 0
        })
        .count();
    (holes, inside)
}
