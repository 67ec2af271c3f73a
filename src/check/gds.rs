use std::collections::HashMap;
use std::path::Path;

use gds21::{GdsElement, GdsLibrary, GdsPoint, GdsStrans};

use crate::layout::geom::{Point, Rect};
use crate::layout::tech as t;

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub(super) enum Layer {
    Activ,
    GatPoly,
    Cont,
    Metal(usize),
    Via(usize),
    PSd,
    NSd,
    SalBlock,
    NWell,
    ThickGateOx,
    PolyRes,
    Ignored,
}

/// Layers that the check knows, by GDS layer and datatype, from the layer map in `tech`.
/// Anything else is an error.
pub(super) fn layer_of(layer: i16, datatype: i16) -> Option<Layer> {
    use Layer::*;
    let is = |l: t::Layer| l.number == layer && l.datatype == datatype;
    let known = [
        (t::ACTIV, Activ),
        (t::GATPOLY, GatPoly),
        (t::CONT, Cont),
        (t::PSD, PSd),
        (t::NWELL, NWell),
        (t::THICKGATEOX, ThickGateOx),
        (t::POLYRES, PolyRes),
        (t::NSD, NSd),
        (t::SALBLOCK, SalBlock),
        // read past: EXTBlock and prBoundary
        (t::EXTBLOCK, Ignored),
        (t::PR_BOUNDARY, Ignored),
        (t::PR_BOUNDARY_DRAWING, Ignored),
    ];
    if let Some((_, l)) = known.iter().find(|(k, _)| is(*k)) {
        return Some(*l);
    }
    if let Some(n) = t::METALS.iter().position(|m| is(*m)) {
        return Some(Metal(n + 1));
    }
    if let Some(n) = t::VIAS.iter().position(|v| is(*v)) {
        return Some(Via(n + 1));
    }
    // the pin shapes of the metals are read past; their labels are read by `label_metal`
    if datatype == t::PIN_DATATYPE && label_metal(layer, datatype).is_some() {
        return Some(Ignored);
    }
    // filler and nofill of Activ, GatPoly and the metals
    let fillable = [t::ACTIV, t::GATPOLY].iter().chain(t::METALS.iter()).any(|l| l.number == layer);
    if fillable && (datatype == t::FILLER_DATATYPE || datatype == t::NOFILL_DATATYPE) {
        return Some(Ignored);
    }
    None
}

/// Metal of a label layer (pin or text datatype), counted from 1.
pub(super) fn label_metal(layer: i16, datatype: i16) -> Option<usize> {
    if datatype != t::PIN_DATATYPE && datatype != t::TEXT_DATATYPE {
        return None;
    }
    t::METALS.iter().position(|m| m.number == layer).map(|n| n + 1)
}

#[derive(Clone, Debug)]
pub(super) struct Label {
    pub(super) text: String,
    pub(super) metal: usize,
    pub(super) at: Point,
}

#[derive(Clone, Debug, Default)]
pub(super) struct Flat {
    pub(super) shapes: Vec<(Layer, Rect)>,
    pub(super) labels: Vec<Label>,
}

/// Rotation by quarter turns after an optional reflection about x, then a shift.
#[derive(Clone, Copy, Debug)]
pub(super) struct Transform {
    pub(super) m: [[i64; 2]; 2],
    pub(super) dx: i64,
    pub(super) dy: i64,
}

impl Transform {
    pub(super) const IDENTITY: Transform = Transform { m: [[1, 0], [0, 1]], dx: 0, dy: 0 };

    pub(super) fn apply(&self, x: i64, y: i64) -> (i64, i64) {
        (self.m[0][0] * x + self.m[0][1] * y + self.dx, self.m[1][0] * x + self.m[1][1] * y + self.dy)
    }

    /// `self` after `inner`: a point of the child goes through `inner`, then through `self`.
    pub(super) fn then(&self, inner: &Transform) -> Transform {
        let mut m = [[0; 2]; 2];
        for (i, row) in m.iter_mut().enumerate() {
            for (j, v) in row.iter_mut().enumerate() {
                *v = self.m[i][0] * inner.m[0][j] + self.m[i][1] * inner.m[1][j];
            }
        }
        let (dx, dy) = self.apply(inner.dx, inner.dy);
        Transform { m, dx, dy }
    }
}

pub(super) fn strans_transform(strans: &Option<GdsStrans>, at: &GdsPoint, what: &str) -> Result<Transform, String> {
    let mut t = Transform { dx: at.x as i64, dy: at.y as i64, ..Transform::IDENTITY };
    let Some(s) = strans else { return Ok(t) };
    if s.abs_mag || s.abs_angle {
        return Err(format!("{what} uses absolute magnification or angle"));
    }
    if let Some(mag) = s.mag {
        if mag != 1.0 {
            return Err(format!("{what} is magnified by {mag}"));
        }
    }
    let angle = s.angle.unwrap_or(0.0);
    let turns = angle / 90.0;
    if turns.fract() != 0.0 {
        return Err(format!("{what} is rotated by {angle} degrees, not a multiple of 90"));
    }
    let rotation = match (turns as i64).rem_euclid(4) {
        0 => [[1, 0], [0, 1]],
        1 => [[0, -1], [1, 0]],
        2 => [[-1, 0], [0, -1]],
        _ => [[0, 1], [-1, 0]],
    };
    let reflection = if s.reflected { [[1, 0], [0, -1]] } else { [[1, 0], [0, 1]] };
    for (i, row) in t.m.iter_mut().enumerate() {
        for (j, v) in row.iter_mut().enumerate() {
            *v = rotation[i][0] * reflection[0][j] + rotation[i][1] * reflection[1][j];
        }
    }
    Ok(t)
}

pub(super) fn rectangle(xy: &[GdsPoint]) -> Option<Rect> {
    if xy.len() != 5 || xy[0] != xy[4] {
        return None;
    }
    let xs: Vec<i64> = xy[..4].iter().map(|p| p.x as i64).collect();
    let ys: Vec<i64> = xy[..4].iter().map(|p| p.y as i64).collect();
    let r = Rect::new(*xs.iter().min()?, *ys.iter().min()?, *xs.iter().max()?, *ys.iter().max()?);
    if r.is_empty() {
        return None;
    }
    // every corner of the box appears, and every edge is horizontal or vertical
    for k in 0..4 {
        let (a, b) = (&xy[k], &xy[k + 1]);
        if a.x != b.x && a.y != b.y {
            return None;
        }
        if (a.x as i64 != r.x0 && a.x as i64 != r.x1) || (a.y as i64 != r.y0 && a.y as i64 != r.y1) {
            return None;
        }
    }
    let mut corners: Vec<(i32, i32)> = xy[..4].iter().map(|p| (p.x, p.y)).collect();
    corners.sort();
    corners.dedup();
    if corners.len() != 4 {
        return None;
    }
    Some(r)
}

pub(super) fn read_gds(path: &Path) -> Result<Flat, String> {
    let bytes = std::fs::read(path).map_err(|e| format!("cannot be read ({e})"))?;
    let library = GdsLibrary::from_bytes(bytes).map_err(|e| format!("is not a readable GDS ({e:?})"))?;
    let db = library.units.db_unit();
    if (db - 1e-9).abs() > 1e-15 {
        return Err(format!("has a database unit of {db} m, not 1 nm"));
    }
    let by_name: HashMap<&str, &gds21::GdsStruct> = library.structs.iter().map(|s| (s.name.as_str(), s)).collect();
    let mut referenced: Vec<&str> = Vec::new();
    for s in &library.structs {
        for e in &s.elems {
            match e {
                GdsElement::GdsStructRef(r) => referenced.push(&r.name),
                GdsElement::GdsArrayRef(r) => referenced.push(&r.name),
                _ => {}
            }
        }
    }
    let tops: Vec<&gds21::GdsStruct> = library.structs.iter().filter(|s| !referenced.contains(&s.name.as_str())).collect();
    let top = match tops.as_slice() {
        [one] => *one,
        [] => return Err("has no top cell".into()),
        many => {
            let names: Vec<&str> = many.iter().map(|s| s.name.as_str()).collect();
            return Err(format!("has {} top cells ({})", many.len(), names.join(", ")));
        }
    };
    let mut flat = Flat::default();
    flatten(top, &Transform::IDENTITY, &by_name, &mut flat, 0)?;
    Ok(flat)
}

pub(super) fn flatten(
    cell: &gds21::GdsStruct,
    t: &Transform,
    by_name: &HashMap<&str, &gds21::GdsStruct>,
    flat: &mut Flat,
    depth: usize,
) -> Result<(), String> {
    if depth > 64 {
        return Err(format!("nests instances more than 64 deep at {} (a cycle?)", cell.name));
    }
    let child = |name: &str| by_name.get(name).copied().ok_or_else(|| format!("instantiates {name}, which it does not hold"));
    for e in &cell.elems {
        match e {
            GdsElement::GdsBoundary(b) => {
                let layer = layer_of(b.layer, b.datatype)
                    .ok_or_else(|| format!("has a shape on unknown layer {}/{} in {}", b.layer, b.datatype, cell.name))?;
                let r = rectangle(&b.xy).ok_or_else(|| {
                    let p = &b.xy[0];
                    format!(
                        "has a polygon on {}/{} at ({}, {}) in {} that is not a rectangle",
                        b.layer, b.datatype, p.x, p.y, cell.name
                    )
                })?;
                let (x0, y0) = t.apply(r.x0, r.y0);
                let (x1, y1) = t.apply(r.x1, r.y1);
                if layer != Layer::Ignored {
                    flat.shapes.push((layer, Rect::new(x0, y0, x1, y1)));
                }
            }
            GdsElement::GdsPath(p) => {
                if p.width.unwrap_or(0) != 0 {
                    return Err(format!("has a path of width {} on {}/{} in {}", p.width.unwrap_or(0), p.layer, p.datatype, cell.name));
                }
                layer_of(p.layer, p.datatype)
                    .ok_or_else(|| format!("has a path on unknown layer {}/{} in {}", p.layer, p.datatype, cell.name))?;
            }
            GdsElement::GdsTextElem(text) => {
                // ports are labelled in the top cell, so labels of instantiated cells are read past
                if let Some(metal) = label_metal(text.layer, text.texttype).filter(|_| depth == 0) {
                    let (x, y) = t.apply(text.xy.x as i64, text.xy.y as i64);
                    flat.labels.push(Label { text: text.string.clone(), metal, at: Point::new(x, y) });
                } else if label_metal(text.layer, text.texttype).is_none() && layer_of(text.layer, text.texttype).is_none() {
                    return Err(format!("has text {} on unknown layer {}/{}", text.string, text.layer, text.texttype));
                }
            }
            GdsElement::GdsStructRef(r) => {
                let inner = strans_transform(&r.strans, &r.xy, &format!("instance of {} in {}", r.name, cell.name))?;
                flatten(child(&r.name)?, &t.then(&inner), by_name, flat, depth + 1)?;
            }
            GdsElement::GdsArrayRef(a) => {
                let what = format!("array of {} in {}", a.name, cell.name);
                if a.cols <= 0 || a.rows <= 0 {
                    return Err(format!("{what} has {} columns and {} rows", a.cols, a.rows));
                }
                let (o, c, r) = (&a.xy[0], &a.xy[1], &a.xy[2]);
                let step = |p: &GdsPoint, n: i16| -> Result<(i64, i64), String> {
                    let (dx, dy) = ((p.x - o.x) as i64, (p.y - o.y) as i64);
                    if dx % n as i64 != 0 || dy % n as i64 != 0 || (dx != 0 && dy != 0) {
                        return Err(format!("{what} has a step that is not Manhattan on the database grid"));
                    }
                    Ok((dx / n as i64, dy / n as i64))
                };
                let (cx, cy) = step(c, a.cols)?;
                let (rx, ry) = step(r, a.rows)?;
                let target = child(&a.name)?;
                for i in 0..a.cols as i64 {
                    for j in 0..a.rows as i64 {
                        let at = GdsPoint::new((o.x as i64 + i * cx + j * rx) as i32, (o.y as i64 + i * cy + j * ry) as i32);
                        let inner = strans_transform(&a.strans, &at, &what)?;
                        flatten(target, &t.then(&inner), by_name, flat, depth + 1)?;
                    }
                }
            }
            GdsElement::GdsNode(_) => return Err(format!("has a NODE element in {}, which the check does not read", cell.name)),
            GdsElement::GdsBox(_) => return Err(format!("has a BOX element in {}, which the check does not read", cell.name)),
        }
    }
    Ok(())
}
