//! How far the device diffusion of a drawn layout lies from the ties of its well, for LU.a and
//! LU.b in SG13G2 Layout Rules, section 7.2.2.
//!
//! Implant and well follow the derived layers of section 4.2. The library draws neither nSD:block
//! nor PWell:block, so N+ is Activ outside pSD and PWell is everything outside NWell, and those two
//! layers are not read. The kit's KLayout deck derives the same layers but checks LU.b only, and
//! flags only N+ diffusion that lies wholly beyond the grown ties. It was not run for comparison.

use std::cmp::Ordering;
use std::collections::BinaryHeap;
use std::fmt;

use crate::layout::geom::{um, Point, Rect};
use crate::layout::Layout;
use crate::layout::tech::{Layer, ACTIV, CONT, GATPOLY, LU_A, LU_B, NSD, NWELL, PSD};
use crate::Error;

/// The search stops once no unexplored part of the diffusion can lie more than this (nm) beyond the
/// farthest point found.
const SETTLE: f64 = 1.0;

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Rule {
    /// P+ Activ inside NWell to an NWell tie.
    LuA,
    /// N+ Activ inside PWell to a substrate tie.
    LuB,
}

impl Rule {
    pub fn name(self) -> &'static str {
        match self {
            Rule::LuA => "LU.a",
            Rule::LuB => "LU.b",
        }
    }

    pub fn limit(self) -> i64 {
        match self {
            Rule::LuA => LU_A,
            Rule::LuB => LU_B,
        }
    }

    fn diffusion(self) -> &'static str {
        match self {
            Rule::LuA => "P+ Activ in NWell",
            Rule::LuB => "N+ Activ in PWell",
        }
    }

    fn tie(self) -> &'static str {
        match self {
            Rule::LuA => "NWell tie",
            Rule::LuB => "substrate tie",
        }
    }
}

/// The point of one rule's diffusion that lies farthest from the ties serving it.
#[derive(Clone, Debug, PartialEq)]
pub struct Reach {
    pub rule: Rule,
    /// On the 1 nm database grid.
    pub at: Point,
    /// From `at` to the nearest tie, in nm.
    pub distance: f64,
    /// No point of the diffusion lies farther than this from every tie, in nm. It exceeds
    /// `distance` by less than 2 nm.
    pub bound: f64,
    /// Activ of the tie nearest to `at`.
    pub tie: Rect,
}

impl Reach {
    /// The whole diffusion is proven within the limit. A layout closer than 2 nm to the limit can
    /// fail, because the search never passes a point it has not bounded.
    pub fn passed(&self) -> bool {
        self.bound <= self.rule.limit() as f64
    }
}

impl fmt::Display for Reach {
    fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
        let t = &self.tie;
        write!(
            f,
            "{}: {} at ({}, {}) um lies {:.3} um from the {} at ({}, {}; {}, {}) um, limit {} um",
            self.rule.name(),
            self.rule.diffusion(),
            um(self.at.x),
            um(self.at.y),
            self.distance / 1000.0,
            self.rule.tie(),
            um(t.x0),
            um(t.y0),
            um(t.x1),
            um(t.y1),
            um(self.rule.limit())
        )
    }
}

/// Both latch-up rules of one layout. A rule is None where the layout holds none of its diffusion.
#[derive(Clone, Debug, PartialEq)]
pub struct TieReach {
    pub cell: String,
    /// LU.b, None without N+ Activ in PWell.
    pub substrate: Option<Reach>,
    /// LU.a, None without P+ Activ in NWell.
    pub well: Option<Reach>,
}

impl TieReach {
    pub fn check(&self) -> Result<(), Error> {
        let failed: Vec<String> =
            [&self.substrate, &self.well].into_iter().flatten().filter(|r| !r.passed()).map(|r| r.to_string()).collect();
        if failed.is_empty() {
            Ok(())
        } else {
            Err(Error::new(format!("{}: {}", self.cell, failed.join("; "))))
        }
    }
}

impl fmt::Display for TieReach {
    fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
        for (rule, reach) in [(Rule::LuB, &self.substrate), (Rule::LuA, &self.well)] {
            match reach {
                Some(r) => writeln!(f, "{}: {r}", self.cell)?,
                None => writeln!(f, "{}: {}: no {}, nothing to judge", self.cell, rule.name(), rule.diffusion())?,
            }
        }
        Ok(())
    }
}

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
enum Region {
    NPlusPWell,
    PPlusNWell,
    PPlusPWell,
    NPlusNWell,
}

fn overlaps(a: &Rect, b: &Rect) -> bool {
    a.x0 < b.x1 && b.x0 < a.x1 && a.y0 < b.y1 && b.y0 < a.y1
}

/// Overlapping, or sharing an edge of some length.
fn touches(a: &Rect, b: &Rect) -> bool {
    let across = a.x1.min(b.x1) - a.x0.max(b.x0);
    let up = a.y1.min(b.y1) - a.y0.max(b.y0);
    (across > 0 && up >= 0) || (across >= 0 && up > 0)
}

/// Whether the centre of [x0, x1] x [y0, y1] lies inside any of `rects`, in doubled coordinates.
fn covers(rects: &[&Rect], x0: i64, x1: i64, y0: i64, y1: i64) -> bool {
    let (cx, cy) = (x0 + x1, y0 + y1);
    rects.iter().any(|r| 2 * r.x0 < cx && cx < 2 * r.x1 && 2 * r.y0 < cy && cy < 2 * r.y1)
}

/// Split one Activ rectangle along every pSD and NWell edge that crosses it, and join runs of
/// equal region along x.
fn regions(activ: &Rect, psd: &[Rect], nwell: &[Rect]) -> Vec<(Region, Rect)> {
    let psd: Vec<&Rect> = psd.iter().filter(|r| overlaps(r, activ)).collect();
    let nwell: Vec<&Rect> = nwell.iter().filter(|r| overlaps(r, activ)).collect();
    let mut xs = vec![activ.x0, activ.x1];
    let mut ys = vec![activ.y0, activ.y1];
    for r in psd.iter().chain(&nwell) {
        xs.extend([r.x0, r.x1].into_iter().filter(|x| activ.x0 < *x && *x < activ.x1));
        ys.extend([r.y0, r.y1].into_iter().filter(|y| activ.y0 < *y && *y < activ.y1));
    }
    xs.sort_unstable();
    xs.dedup();
    ys.sort_unstable();
    ys.dedup();

    let mut pieces = Vec::new();
    for row in ys.windows(2) {
        let (y0, y1) = (row[0], row[1]);
        let mut run: Option<(Region, i64, i64)> = None;
        for column in xs.windows(2) {
            let (x0, x1) = (column[0], column[1]);
            let region = match (covers(&psd, x0, x1, y0, y1), covers(&nwell, x0, x1, y0, y1)) {
                (false, false) => Region::NPlusPWell,
                (true, true) => Region::PPlusNWell,
                (true, false) => Region::PPlusPWell,
                (false, true) => Region::NPlusNWell,
            };
            run = match run {
                Some((r, start, _)) if r == region => Some((r, start, x1)),
                Some((r, start, end)) => {
                    pieces.push((r, Rect::new(start, y0, end, y1)));
                    Some((region, x0, x1))
                }
                None => Some((region, x0, x1)),
            };
        }
        if let Some((r, start, end)) = run {
            pieces.push((r, Rect::new(start, y0, end, y1)));
        }
    }
    pieces
}

/// Group Activ rectangles into islands of connected diffusion.
fn islands(activ: &[Rect]) -> Vec<usize> {
    let mut parent: Vec<usize> = (0..activ.len()).collect();
    fn root(parent: &mut [usize], mut i: usize) -> usize {
        while parent[i] != i {
            parent[i] = parent[parent[i]];
            i = parent[i];
        }
        i
    }
    for i in 0..activ.len() {
        for j in i + 1..activ.len() {
            if touches(&activ[i], &activ[j]) {
                let (a, b) = (root(&mut parent, i), root(&mut parent, j));
                parent[a] = b;
            }
        }
    }
    (0..activ.len()).map(|i| root(&mut parent, i)).collect()
}

/// A tie piece and the Activ rectangle it was cut from.
#[derive(Clone, Copy, Debug)]
struct Tie {
    piece: Rect,
    activ: Rect,
}

fn distance(rect: &Rect, x: f64, y: f64) -> f64 {
    let dx = (rect.x0 as f64 - x).max(x - rect.x1 as f64).max(0.0);
    let dy = (rect.y0 as f64 - y).max(y - rect.y1 as f64).max(0.0);
    dx.hypot(dy)
}

fn nearest(ties: &[Tie], x: f64, y: f64) -> (f64, usize) {
    ties.iter()
        .enumerate()
        .map(|(i, t)| (distance(&t.piece, x, y), i))
        .min_by(|a, b| a.0.total_cmp(&b.0))
        .expect("ties are checked before the search")
}

/// A part of the diffusion still to be searched, ordered by how far its points can lie from the ties.
struct Cell {
    bound: f64,
    x0: f64,
    y0: f64,
    x1: f64,
    y1: f64,
}

impl PartialEq for Cell {
    fn eq(&self, other: &Self) -> bool {
        self.bound.total_cmp(&other.bound) == Ordering::Equal
    }
}

impl Eq for Cell {}

impl PartialOrd for Cell {
    fn partial_cmp(&self, other: &Self) -> Option<Ordering> {
        Some(self.cmp(other))
    }
}

impl Ord for Cell {
    fn cmp(&self, other: &Self) -> Ordering {
        self.bound.total_cmp(&other.bound)
    }
}

/// Farthest point of `diffusion` from the nearest of `ties`.
///
/// The diffusion is searched by branch and bound rather than sampled on a fixed grid. Distance to
/// the ties changes no faster than position, so no point of a cell lies farther than its centre's
/// distance plus its half-diagonal. Cells are halved until none can beat the best point by more
/// than SETTLE.
fn farthest(rule: Rule, diffusion: &[Rect], ties: &[Tie]) -> Reach {
    let mut best = (f64::NEG_INFINITY, 0.0, 0.0);
    let visit = |x: f64, y: f64, best: &mut (f64, f64, f64)| {
        let (d, _) = nearest(ties, x, y);
        if d > best.0 {
            *best = (d, x, y);
        }
        d
    };
    let mut heap = BinaryHeap::new();

    // corners, then each piece whole
    for r in diffusion {
        for (x, y) in [(r.x0, r.y0), (r.x1, r.y0), (r.x0, r.y1), (r.x1, r.y1)] {
            visit(x as f64, y as f64, &mut best);
        }
    }
    for r in diffusion {
        let (x0, y0, x1, y1) = (r.x0 as f64, r.y0 as f64, r.x1 as f64, r.y1 as f64);
        let d = visit((x0 + x1) / 2.0, (y0 + y1) / 2.0, &mut best);
        heap.push(Cell { bound: d + (x1 - x0).hypot(y1 - y0) / 2.0, x0, y0, x1, y1 });
    }

    // halve the most promising cell along its longer side
    let mut bound = best.0;
    while let Some(cell) = heap.pop() {
        if cell.bound <= best.0 + SETTLE {
            bound = bound.max(cell.bound);
            break;
        }
        let halves = if cell.x1 - cell.x0 >= cell.y1 - cell.y0 {
            let mid = (cell.x0 + cell.x1) / 2.0;
            [(cell.x0, cell.y0, mid, cell.y1), (mid, cell.y0, cell.x1, cell.y1)]
        } else {
            let mid = (cell.y0 + cell.y1) / 2.0;
            [(cell.x0, cell.y0, cell.x1, mid), (cell.x0, mid, cell.x1, cell.y1)]
        };
        for (x0, y0, x1, y1) in halves {
            let d = visit((x0 + x1) / 2.0, (y0 + y1) / 2.0, &mut best);
            let reach = d + (x1 - x0).hypot(y1 - y0) / 2.0;
            if reach > best.0 + SETTLE {
                heap.push(Cell { bound: reach, x0, y0, x1, y1 });
            }
        }
    }
    let bound = bound.max(best.0);

    // report a point on the database grid; every piece has integer edges, so it stays inside
    let at = Point::new(best.1.round() as i64, best.2.round() as i64);
    let (distance, tie) = nearest(ties, at.x as f64, at.y as f64);
    Reach { rule, at, distance, bound: bound.max(distance), tie: ties[tie].activ }
}

/// Measure LU.a and LU.b on a flat layout.
///
/// A tie is an island of connected Activ that carries at least one Cont wholly inside it and that no
/// GatPoly crosses. An island under GatPoly is a transistor's diffusion whatever its implant, so a
/// tie abutted to a device is not counted and its rule fails rather than passes. Every part of an
/// island in the right implant and well serves as a tie.
pub fn tie_reach(layout: &Layout) -> Result<TieReach, Error> {
    let name = &layout.name;
    let read: [Layer; 6] = [ACTIV, PSD, NWELL, GATPOLY, CONT, NSD];
    for s in layout.shapes.iter().filter(|s| read.contains(&s.layer)) {
        if s.rect.is_empty() {
            return Err(Error::new(format!("{name}: {} shape {:?} is empty or inverted", s.layer.name, s.rect)));
        }
    }
    let rects = |layer: Layer| -> Vec<Rect> { layout.on(layer).map(|s| s.rect).collect() };
    let (activ, psd, nwell, gates, cuts) = (rects(ACTIV), rects(PSD), rects(NWELL), rects(GATPOLY), rects(CONT));
    if activ.is_empty() {
        return Err(Error::new(format!("{name}: no Activ, so there is nothing to measure")));
    }

    // the kit permits drawn nSD only in Rhigh resistors, where it equals pSD, so over Activ it is refused
    if let Some(s) = layout.on(NSD).find(|s| activ.iter().any(|a| overlaps(a, &s.rect))) {
        return Err(Error::new(format!("{name}: drawn nSD {:?} over Activ is not supported", s.rect)));
    }

    // islands that are ties
    let island = islands(&activ);
    let mut gated = vec![false; activ.len()];
    let mut contacted = vec![false; activ.len()];
    for (a, root) in activ.iter().zip(&island) {
        gated[*root] |= gates.iter().any(|g| overlaps(a, g));
        contacted[*root] |= cuts.iter().any(|c| a.contains(c));
    }
    let is_tie = |root: usize| contacted[root] && !gated[root];

    // pieces by region
    let mut n_plus = Vec::new();
    let mut p_plus = Vec::new();
    let mut substrate_ties = Vec::new();
    let mut well_ties = Vec::new();
    for (a, root) in activ.iter().zip(&island) {
        for (region, piece) in regions(a, &psd, &nwell) {
            let tie = Tie { piece, activ: *a };
            match region {
                Region::NPlusPWell => n_plus.push(piece),
                Region::PPlusNWell => p_plus.push(piece),
                Region::PPlusPWell if is_tie(*root) => substrate_ties.push(tie),
                Region::NPlusNWell if is_tie(*root) => well_ties.push(tie),
                _ => {}
            }
        }
    }
    if n_plus.is_empty() && p_plus.is_empty() {
        return Err(Error::new(format!("{name}: no N+ Activ in PWell and no P+ Activ in NWell, nothing to judge")));
    }

    let measure = |rule: Rule, diffusion: &[Rect], ties: &[Tie]| -> Result<Option<Reach>, Error> {
        if diffusion.is_empty() {
            return Ok(None);
        }
        if ties.is_empty() {
            let r = diffusion[0];
            return Err(Error::new(format!(
                "{name}: {}: {} at ({}, {}) um has no {} at all",
                rule.name(),
                rule.diffusion(),
                um(r.x0),
                um(r.y0),
                rule.tie()
            )));
        }
        Ok(Some(farthest(rule, diffusion, ties)))
    };
    Ok(TieReach {
        cell: name.clone(),
        substrate: measure(Rule::LuB, &n_plus, &substrate_ties)?,
        well: measure(Rule::LuA, &p_plus, &well_ties)?,
    })
}
