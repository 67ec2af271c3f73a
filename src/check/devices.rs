use std::collections::BTreeMap;

use super::gds::{Flat, Layer};
use super::geometry::{covered, intersect, joined, less, overlap_area, touches_any, Index, Sets};
use crate::layout::geom::{um, Rect};
use crate::layout::mos::{HvNmos, HvPmos, MosKind};

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Flavour {
    Nmos,
    Pmos,
}

impl Flavour {
    pub(super) fn model(self) -> &'static str {
        match self {
            Flavour::Nmos => HvNmos::MODEL,
            Flavour::Pmos => HvPmos::MODEL,
        }
    }
}

/// One gate finger over diffusion.
#[derive(Clone, Debug)]
pub(super) struct Channel {
    pub(super) rect: Rect,
    /// Current flows along x (a vertical gate).
    pub(super) along_x: bool,
    pub(super) flavour: Flavour,
    pub(super) gate: String,
    /// Diffusion before and after the gate along the current.
    pub(super) sides: [String; 2],
}

impl Channel {
    pub(super) fn width(&self) -> i64 {
        if self.along_x { self.rect.height() } else { self.rect.width() }
    }

    pub(super) fn length(&self) -> i64 {
        if self.along_x { self.rect.width() } else { self.rect.height() }
    }

    /// Extent along the row and across it.
    pub(super) fn along(&self) -> (i64, i64) {
        if self.along_x { (self.rect.x0, self.rect.x1) } else { (self.rect.y0, self.rect.y1) }
    }

    pub(super) fn across(&self) -> (i64, i64) {
        if self.along_x { (self.rect.y0, self.rect.y1) } else { (self.rect.x0, self.rect.x1) }
    }

    pub(super) fn on(&self, net: &str) -> bool {
        self.gate == net && self.sides.iter().all(|s| s == net)
    }
}

#[derive(Clone, Debug)]
pub(super) struct TapPiece {
    pub(super) rect: Rect,
    pub(super) p_plus: bool,
    pub(super) net: String,
}

/// The body of one rppd unit, GatPoly under SalBlock, and the nets of its two heads.
#[derive(Clone, Debug)]
pub(super) struct Body {
    pub(super) rect: Rect,
    /// The strip runs along y, so the current does too and the row runs along x.
    pub(super) vertical: bool,
    /// Heads below and above the body, or left and right of it.
    pub(super) heads: [String; 2],
}

impl Body {
    pub(super) fn width(&self) -> i64 {
        if self.vertical { self.rect.width() } else { self.rect.height() }
    }

    pub(super) fn length(&self) -> i64 {
        if self.vertical { self.rect.height() } else { self.rect.width() }
    }

    /// Extent along the row and across it.
    pub(super) fn along(&self) -> (i64, i64) {
        if self.vertical { (self.rect.x0, self.rect.x1) } else { (self.rect.y0, self.rect.y1) }
    }

    pub(super) fn across(&self) -> (i64, i64) {
        if self.vertical { (self.rect.y0, self.rect.y1) } else { (self.rect.x0, self.rect.x1) }
    }

    pub(super) fn on(&self, net: &str) -> bool {
        self.heads.iter().all(|h| h == net)
    }

    pub(super) fn at(&self) -> String {
        format!("({}, {}) um", um(self.rect.x0), um(self.rect.y0))
    }
}

/// Nets without a label are named from their node, with a leading tilde.
pub(super) fn labelled(net: &str) -> bool {
    !net.starts_with('~')
}

/// The extracted cell: devices, tap diffusion and net counts.
pub(super) struct Cell {
    pub(super) channels: Vec<Channel>,
    pub(super) bodies: Vec<Body>,
    pub(super) taps: Vec<TapPiece>,
    pub(super) nets: usize,
    pub(super) labelled: usize,
}

/// The layers that extraction reads, each binned for overlap queries.
struct Layers {
    activ: Index,
    poly: Index,
    resistor: Index,
    cont: Index,
    metals: Vec<Index>,
    vias: Vec<Index>,
    psd: Index,
    nsd: Index,
    salblock: Index,
    nwell: Index,
    tgo: Index,
}

impl Layers {
    fn new(flat: &Flat) -> Self {
        let of = |layer: Layer| Index::new(flat.shapes.iter().filter(|(l, _)| *l == layer).map(|(_, r)| *r).collect());
        Layers {
            activ: of(Layer::Activ),
            poly: of(Layer::GatPoly),
            resistor: of(Layer::PolyRes),
            cont: of(Layer::Cont),
            metals: (1..=5).map(|n| of(Layer::Metal(n))).collect(),
            vias: (1..=4).map(|n| of(Layer::Via(n))).collect(),
            psd: of(Layer::PSd),
            nsd: of(Layer::NSd),
            salblock: of(Layer::SalBlock),
            nwell: of(Layer::NWell),
            tgo: of(Layer::ThickGateOx),
        }
    }
}

/// An rppd unit as drawn: its body, whether the strip runs along y, and its two heads.
struct Unit {
    body: Rect,
    vertical: bool,
    heads: [Rect; 2],
}

/// The rppd unit on GatPoly strip `p`, if SalBlock crosses it.
fn rppd_unit(layers: &Layers, p: usize, strip: &Rect) -> Result<Option<Unit>, String> {
    let (poly, salblock) = (&layers.poly, &layers.salblock);
    let under: Vec<Rect> = salblock.overlapping(strip).into_iter().map(|s| intersect(strip, &salblock.rects[s])).collect();
    let Some(body) = crate::layout::geom::bounds(under.iter()) else { return Ok(None) };
    let at = format!("({}, {}) um", um(body.x0), um(body.y0));
    if !covered(&body, salblock) {
        return Err(format!("has an rppd body at {at} whose SalBlock over the GatPoly is not one rectangle"));
    }
    let vertical = body.x0 == strip.x0 && body.x1 == strip.x1;
    if !vertical && (body.y0 != strip.y0 || body.y1 != strip.y1) {
        return Err(format!("has SalBlock at {at} that does not cross the GatPoly under it"));
    }

    // another GatPoly over the body, or beside it along the current, would widen it
    let widened = poly.near(&body).into_iter().filter(|&q| q != p).any(|q| {
        let other = &poly.rects[q];
        let side = if vertical {
            (other.x1 == body.x0 || other.x0 == body.x1) && other.y1.min(body.y1) > other.y0.max(body.y0)
        } else {
            (other.y1 == body.y0 || other.y0 == body.y1) && other.x1.min(body.x1) > other.x0.max(body.x0)
        };
        overlap_area(other, &body) > 0 || side
    });
    if widened {
        return Err(format!("has an rppd body at {at} drawn from more than one GatPoly rectangle"));
    }

    if touches_any(strip, &layers.activ) {
        return Err(format!("has an rppd unit at {at} over Activ"));
    }
    if !covered(strip, &layers.psd) {
        return Err(format!("has an rppd unit at {at} that is not inside pSD"));
    }
    if touches_any(strip, &layers.nsd) {
        return Err(format!("has an rppd unit at {at} under nSD, which makes it an rhigh"));
    }
    if !covered(&body, &layers.resistor) {
        return Err(format!("has an rppd body at {at} that PolyRes does not cover"));
    }
    if touches_any(&body, &layers.cont) {
        return Err(format!("has a Cont on the rppd body at {at}"));
    }

    let heads = if vertical {
        [Rect::new(strip.x0, strip.y0, strip.x1, body.y0), Rect::new(strip.x0, body.y1, strip.x1, strip.y1)]
    } else {
        [Rect::new(strip.x0, strip.y0, body.x0, strip.y1), Rect::new(body.x1, strip.y0, strip.x1, strip.y1)]
    };
    let sides = if vertical { ["below", "above"] } else { ["left of", "right of"] };
    for (head, side) in heads.iter().zip(sides) {
        if head.is_empty() {
            return Err(format!("has an rppd unit at {at} with no head {side} its body"));
        }
        if !touches_any(head, &layers.cont) {
            return Err(format!("has an rppd unit at {at} with no Cont on the head {side} its body"));
        }
    }
    Ok(Some(Unit { body, vertical, heads }))
}

/// Every rppd unit, and PolyRes over no other GatPoly than their bodies.
fn rppd_units(layers: &Layers) -> Result<Vec<Unit>, String> {
    let mut units = Vec::new();
    for (p, strip) in layers.poly.rects.iter().enumerate() {
        if let Some(unit) = rppd_unit(layers, p, strip)? {
            units.push(unit);
        }
    }
    let bodies = Index::new(units.iter().map(|u| u.body).collect());
    for r in &layers.resistor.rects {
        for p in layers.poly.overlapping(r) {
            if !covered(&intersect(r, &layers.poly.rects[p]), &bodies) {
                return Err(format!("has PolyRes at ({}, {}) um over GatPoly that is no rppd body", um(r.x0), um(r.y0)));
            }
        }
    }
    Ok(units)
}

/// Gates over diffusion, each with whether its current runs along x.
fn gates(layers: &Layers) -> Result<Vec<(Rect, bool)>, String> {
    let mut gates: Vec<(Rect, bool)> = Vec::new();
    for arect in &layers.activ.rects {
        for p in layers.poly.overlapping(arect) {
            let prect = &layers.poly.rects[p];
            let channel = intersect(arect, prect);
            let vertical = prect.y0 <= arect.y0 && prect.y1 >= arect.y1;
            let horizontal = prect.x0 <= arect.x0 && prect.x1 >= arect.x1;
            if vertical == horizontal {
                return Err(format!(
                    "has GatPoly at ({}, {}) um that {} the Activ under it",
                    um(channel.x0),
                    um(channel.y0),
                    if vertical { "covers the whole of" } else { "ends inside" }
                ));
            }
            if let Some((other, _)) = gates.iter().find(|(g, _)| overlap_area(g, &channel) > 0) {
                if *other != channel {
                    return Err(format!("has gates that overlap at ({}, {}) um", um(channel.x0), um(channel.y0)));
                }
                continue;
            }
            gates.push((channel, vertical));
        }
    }
    Ok(gates)
}

/// Every conducting shape as a node, numbered layer after layer: diffusion pieces, GatPoly
/// wires, Cont, Metal1 to Metal5 and Via1 to Via4.
struct Nodes {
    pieces: Index,
    poly_wires: Index,
    offsets: Vec<usize>,
    sets: Sets,
}

impl Nodes {
    fn new(layers: &Layers, gates: &Index, bodies: &Index) -> Self {
        // diffusion pieces: Activ less every gate
        let pieces = Index::new(layers.activ.rects.iter().flat_map(|a| less(a, gates)).collect());
        // an rppd body joins nothing, so its heads are two nodes
        let poly_wires = Index::new(layers.poly.rects.iter().flat_map(|p| less(p, bodies)).collect());
        let mut offsets = Vec::new();
        let mut total = 0;
        let counts = [pieces.rects.len(), poly_wires.rects.len(), layers.cont.rects.len()]
            .into_iter()
            .chain(layers.metals.iter().map(|m| m.rects.len()))
            .chain(layers.vias.iter().map(|v| v.rects.len()));
        for count in counts {
            offsets.push(total);
            total += count;
        }
        Nodes { pieces, poly_wires, offsets, sets: Sets::new(total) }
    }

    fn piece(&self, i: usize) -> usize {
        self.offsets[0] + i
    }

    fn poly(&self, i: usize) -> usize {
        self.offsets[1] + i
    }

    fn cont(&self, i: usize) -> usize {
        self.offsets[2] + i
    }

    fn metal(&self, n: usize, i: usize) -> usize {
        self.offsets[2 + n] + i
    }

    fn via(&self, n: usize, i: usize) -> usize {
        self.offsets[7 + n] + i
    }

    fn total(&self) -> usize {
        self.sets.parent.len()
    }

    /// Join touching shapes of one layer, then contacts and vias to what they land on.
    fn connect(&mut self, layers: &Layers, gates: &Index) -> Result<(), String> {
        let mut within: Vec<(usize, &Index)> = vec![(self.piece(0), &self.pieces), (self.poly(0), &self.poly_wires)];
        within.extend((1..=5).map(|n| (self.metal(n, 0), &layers.metals[n - 1])));
        let mut pairs = Vec::new();
        for (k, index) in within {
            for (i, r) in index.rects.iter().enumerate() {
                for j in index.near(r) {
                    if j > i && joined(r, &index.rects[j]) {
                        pairs.push((k + i, k + j));
                    }
                }
            }
        }

        for (i, c) in layers.cont.rects.iter().enumerate() {
            if touches_any(c, gates) {
                return Err(format!("has a Cont on a gate over diffusion at ({}, {}) um", um(c.x0), um(c.y0)));
            }
            let on_poly = self.poly_wires.overlapping(c);
            let on_piece = self.pieces.overlapping(c);
            if !on_poly.is_empty() && !on_piece.is_empty() {
                return Err(format!("has a Cont on both GatPoly and Activ at ({}, {}) um", um(c.x0), um(c.y0)));
            }
            pairs.extend(on_poly.into_iter().map(|p| (self.cont(i), self.poly(p))));
            pairs.extend(on_piece.into_iter().map(|p| (self.cont(i), self.piece(p))));
            pairs.extend(layers.metals[0].overlapping(c).into_iter().map(|m| (self.cont(i), self.metal(1, m))));
        }
        for n in 1..=4 {
            for (i, v) in layers.vias[n - 1].rects.iter().enumerate() {
                pairs.extend(layers.metals[n - 1].overlapping(v).into_iter().map(|m| (self.via(n, i), self.metal(n, m))));
                pairs.extend(layers.metals[n].overlapping(v).into_iter().map(|m| (self.via(n, i), self.metal(n + 1, m))));
            }
        }

        for (a, b) in pairs {
            self.sets.join(a, b);
        }
        Ok(())
    }
}

/// Net names from the labels, by the root node of each named net.
fn names(flat: &Flat, layers: &Layers, nodes: &mut Nodes) -> Result<BTreeMap<usize, String>, String> {
    let mut names: BTreeMap<usize, String> = BTreeMap::new();
    for label in &flat.labels {
        let metal = &layers.metals[label.metal - 1];
        let spot = Rect { x0: label.at.x, y0: label.at.y, x1: label.at.x, y1: label.at.y };
        let under = metal.near(&spot);
        let Some(&first) = under.first() else {
            return Err(format!(
                "has label {} at ({}, {}) um on no Metal{}",
                label.text,
                um(label.at.x),
                um(label.at.y),
                label.metal
            ));
        };
        let root = nodes.sets.find(nodes.metal(label.metal, first));
        if let Some(old) = names.get(&root) {
            if *old != label.text {
                return Err(format!("joins labels {old} and {} on one net", label.text));
            }
        }
        names.insert(root, label.text.clone());
    }
    let mut seen: BTreeMap<&str, usize> = BTreeMap::new();
    for (root, text) in &names {
        if seen.insert(text, *root).is_some() {
            return Err(format!("has label {text} on two nets that are not connected"));
        }
    }
    Ok(names)
}

/// The name of every node's net: its label, or its root node after a tilde.
struct Nets {
    roots: Vec<usize>,
    names: BTreeMap<usize, String>,
}

impl Nets {
    fn of(&self, node: usize) -> String {
        let root = self.roots[node];
        self.names.get(&root).cloned().unwrap_or_else(|| format!("~{root}"))
    }
}

/// The net of the diffusion on one side of a gate, along its current.
fn side_net(rect: &Rect, vertical: bool, before: bool, nodes: &Nodes, nets: &Nets) -> Result<String, String> {
    let at = format!("({}, {}) um", um(rect.x0), um(rect.y0));
    let edge = match (vertical, before) {
        (true, true) => Rect { x0: rect.x0, y0: rect.y0, x1: rect.x0, y1: rect.y1 },
        (true, false) => Rect { x0: rect.x1, y0: rect.y0, x1: rect.x1, y1: rect.y1 },
        (false, true) => Rect { x0: rect.x0, y0: rect.y0, x1: rect.x1, y1: rect.y0 },
        (false, false) => Rect { x0: rect.x0, y0: rect.y1, x1: rect.x1, y1: rect.y1 },
    };
    let pieces = &nodes.pieces;
    let mut found: Vec<String> = pieces
        .near(&edge)
        .into_iter()
        .filter(|&i| joined(&pieces.rects[i], &edge) && overlap_area(&pieces.rects[i], rect) == 0)
        .filter(|&i| {
            let r = &pieces.rects[i];
            if vertical { r.y1.min(edge.y1) > r.y0.max(edge.y0) } else { r.x1.min(edge.x1) > r.x0.max(edge.x0) }
        })
        .map(|i| nets.of(nodes.piece(i)))
        .collect();
    found.sort();
    found.dedup();
    match found.as_slice() {
        [one] => Ok(one.clone()),
        [] => Err(format!("has a gate at {at} with no diffusion on one side")),
        _ => Err(format!("has a gate at {at} with diffusion of several nets on one side")),
    }
}

/// A transistor for every gate: its flavour from the implant and well, and its three nets.
fn transistors(gates: &[(Rect, bool)], layers: &Layers, nodes: &Nodes, nets: &Nets) -> Result<Vec<Channel>, String> {
    let mut channels = Vec::new();
    for (rect, vertical) in gates {
        let at = format!("({}, {}) um", um(rect.x0), um(rect.y0));
        if !covered(rect, &layers.tgo) {
            return Err(format!("has a gate at {at} outside ThickGateOx, which is no 3.3 V device"));
        }
        let in_psd = touches_any(rect, &layers.psd);
        let in_nwell = touches_any(rect, &layers.nwell);
        let flavour = if !in_psd && !in_nwell {
            Flavour::Nmos
        } else if covered(rect, &layers.psd) && covered(rect, &layers.nwell) {
            Flavour::Pmos
        } else {
            return Err(format!("has a gate at {at} that is neither hv NMOS nor hv PMOS (pSD or NWell covers part of it)"));
        };
        channels.push(Channel {
            rect: *rect,
            along_x: *vertical,
            flavour,
            gate: nets.of(nodes.poly(nodes.poly_wires.overlapping(rect)[0])),
            sides: [side_net(rect, *vertical, true, nodes, nets)?, side_net(rect, *vertical, false, nodes, nets)?],
        });
    }
    Ok(channels)
}

/// Tap diffusion: pieces beside no gate, p+ outside NWell or n+ inside it.
fn taps(layers: &Layers, gates: &Index, nodes: &Nodes, nets: &Nets) -> Vec<TapPiece> {
    let mut taps = Vec::new();
    for (i, r) in nodes.pieces.rects.iter().enumerate() {
        if !gates.near(r).is_empty() {
            continue;
        }
        let p_plus = touches_any(r, &layers.psd);
        let in_nwell = touches_any(r, &layers.nwell);
        if p_plus == in_nwell {
            continue;
        }
        taps.push(TapPiece { rect: *r, p_plus, net: nets.of(nodes.piece(i)) });
    }
    taps
}

pub(super) fn extract(flat: &Flat) -> Result<Cell, String> {
    let layers = Layers::new(flat);
    // rppd units before the gates, so that a unit over Activ is named as one
    let units = rppd_units(&layers)?;
    let body_index = Index::new(units.iter().map(|u| u.body).collect());
    let gates = gates(&layers)?;
    let gate_index = Index::new(gates.iter().map(|(r, _)| *r).collect());

    let mut nodes = Nodes::new(&layers, &gate_index, &body_index);
    nodes.connect(&layers, &gate_index)?;
    let names = names(flat, &layers, &mut nodes)?;
    let roots: Vec<usize> = (0..nodes.total()).map(|i| nodes.sets.find(i)).collect();
    let mut distinct = roots.clone();
    distinct.sort_unstable();
    distinct.dedup();
    let nets = Nets { roots, names };

    let channels = transistors(&gates, &layers, &nodes, &nets)?;
    let bodies = units
        .iter()
        .map(|u| {
            let net = |head: &Rect| {
                let wires = &nodes.poly_wires;
                let piece = wires.near(head).into_iter().find(|&i| wires.rects[i] == *head).expect("a head is a piece of its strip");
                nets.of(nodes.poly(piece))
            };
            Body { rect: u.body, vertical: u.vertical, heads: [net(&u.heads[0]), net(&u.heads[1])] }
        })
        .collect();
    let taps = taps(&layers, &gate_index, &nodes, &nets);
    Ok(Cell { channels, bodies, taps, nets: distinct.len(), labelled: nets.names.len() })
}
