use std::collections::HashMap;

use crate::layout::geom::Rect;

/// Rectangles of one layer, binned for overlap queries.
pub(super) struct Index {
    pub(super) rects: Vec<Rect>,
    pub(super) bins: HashMap<(i64, i64), Vec<usize>>,
}

pub(super) const BIN: i64 = 2000;

impl Index {
    pub(super) fn new(rects: Vec<Rect>) -> Self {
        let mut bins: HashMap<(i64, i64), Vec<usize>> = HashMap::new();
        for (i, r) in rects.iter().enumerate() {
            for bx in r.x0.div_euclid(BIN)..=r.x1.div_euclid(BIN) {
                for by in r.y0.div_euclid(BIN)..=r.y1.div_euclid(BIN) {
                    bins.entry((bx, by)).or_default().push(i);
                }
            }
        }
        Index { rects, bins }
    }

    /// Indices of rectangles that overlap or touch `r`, each once.
    pub(super) fn near(&self, r: &Rect) -> Vec<usize> {
        let mut found = Vec::new();
        for bx in r.x0.div_euclid(BIN)..=r.x1.div_euclid(BIN) {
            for by in r.y0.div_euclid(BIN)..=r.y1.div_euclid(BIN) {
                if let Some(list) = self.bins.get(&(bx, by)) {
                    for &i in list {
                        let o = &self.rects[i];
                        if o.x0 <= r.x1 && r.x0 <= o.x1 && o.y0 <= r.y1 && r.y0 <= o.y1 {
                            found.push(i);
                        }
                    }
                }
            }
        }
        found.sort_unstable();
        found.dedup();
        found
    }

    pub(super) fn overlapping(&self, r: &Rect) -> Vec<usize> {
        self.near(r).into_iter().filter(|&i| overlap_area(&self.rects[i], r) > 0).collect()
    }
}

pub(super) fn overlap_area(a: &Rect, b: &Rect) -> i128 {
    let w = a.x1.min(b.x1) - a.x0.max(b.x0);
    let h = a.y1.min(b.y1) - a.y0.max(b.y0);
    if w > 0 && h > 0 {
        w as i128 * h as i128
    } else {
        0
    }
}

/// Overlap, or a shared edge of positive length. A touch at one corner does not join.
pub(super) fn joined(a: &Rect, b: &Rect) -> bool {
    let w = a.x1.min(b.x1) - a.x0.max(b.x0);
    let h = a.y1.min(b.y1) - a.y0.max(b.y0);
    w >= 0 && h >= 0 && (w > 0 || h > 0)
}

pub(super) fn intersect(a: &Rect, b: &Rect) -> Rect {
    Rect::new(a.x0.max(b.x0), a.y0.max(b.y0), a.x1.min(b.x1), a.y1.min(b.y1))
}

/// `a` less `b`, as up to four rectangles.
pub(super) fn subtract(a: &Rect, b: &Rect) -> Vec<Rect> {
    if overlap_area(a, b) == 0 {
        return vec![*a];
    }
    let mut out = Vec::new();
    if b.y0 > a.y0 {
        out.push(Rect::new(a.x0, a.y0, a.x1, b.y0));
    }
    if b.y1 < a.y1 {
        out.push(Rect::new(a.x0, b.y1, a.x1, a.y1));
    }
    let (y0, y1) = (a.y0.max(b.y0), a.y1.min(b.y1));
    if b.x0 > a.x0 {
        out.push(Rect::new(a.x0, y0, b.x0, y1));
    }
    if b.x1 < a.x1 {
        out.push(Rect::new(b.x1, y0, a.x1, y1));
    }
    out
}

/// What is left of `r` outside every rectangle of `cut`.
pub(super) fn less(r: &Rect, cut: &Index) -> Vec<Rect> {
    let mut rest = vec![*r];
    for i in cut.overlapping(r) {
        rest = rest.iter().flat_map(|p| subtract(p, &cut.rects[i])).collect();
    }
    rest
}

/// Whether the union of `cover` holds all of `r`.
pub(super) fn covered(r: &Rect, cover: &Index) -> bool {
    less(r, cover).is_empty()
}

pub(super) fn touches_any(r: &Rect, index: &Index) -> bool {
    !index.overlapping(r).is_empty()
}

pub(super) struct Sets {
    pub(super) parent: Vec<usize>,
}

impl Sets {
    pub(super) fn new(n: usize) -> Self {
        Sets { parent: (0..n).collect() }
    }

    pub(super) fn find(&mut self, mut i: usize) -> usize {
        while self.parent[i] != i {
            self.parent[i] = self.parent[self.parent[i]];
            i = self.parent[i];
        }
        i
    }

    pub(super) fn join(&mut self, a: usize, b: usize) {
        let (a, b) = (self.find(a), self.find(b));
        if a != b {
            self.parent[a.max(b)] = a.min(b);
        }
    }
}
