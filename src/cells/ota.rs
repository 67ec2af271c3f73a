//! The folded-cascode OTA drawn whole from its signed-off cells.
//!
//! The cells are copied in flat, each with its nets renamed to the OTA's. From the bottom up:
//! `ota_tail`; `ota_trim_dac`; `ota_pair` with `ota_bias` to its left; `ota_fold`; and
//! `ota_mirror` turned over, so that its cascode row faces the fold cascodes. The DAC, the pair,
//! the fold and the mirror's rows share one vertical axis, about which the two branches of every
//! differential path are wired as mirror images.

use std::collections::BTreeMap;

use crate::cells::{self, OtaSizes};
use crate::layout::geom::{grid_floor, Point, Rect};
use crate::views::intent::Manifest;
use crate::layout::{Direction, Layout, Shape};
use crate::layout::route::{self, land, riser};
use crate::layout::tech::{Layer, GRID, METAL1, METAL2, METAL3, METAL4, VIAS, VN_A, VN_B};
use crate::views::CellView;
use crate::Error;

/// Space between cells, outline to outline; an outline takes in the cell's n-well.
pub const CELL_SPACE: i64 = 3_000;
/// Space between the p+ rings of the pair and of R1, both on VSS.
pub const RING_SPACE: i64 = 2_000;

/// Current density of a wire and current of a via, half the process specification's
/// maximum for Metal2 to Metal5 (2 mA/um) and for Via1 to Via4 (0.4 mA).
pub const WIRE_MA_PER_UM: f64 = 1.0;
pub const VIA_MA: f64 = 0.2;
/// Width of the supply trunks, set by their drop rather than by electromigration: 0.3 mA over
/// 100 um of Metal3 2 um wide drops about 1 mV.
pub const TRUNK: i64 = 2_000;

/// Width of a wire that carries `current` (A): the current at WIRE_MA_PER_UM, never below
/// the routing width, rounded up to the grid.
pub fn width_for(current: f64) -> Result<i64, Error> {
    if !current.is_finite() || current < 0.0 {
        return Err(Error::new(format!("a wire cannot carry {current} A")));
    }
    let nm = current * 1e3 / WIRE_MA_PER_UM * 1e3;
    let steps = (nm / GRID as f64 - 1e-9).ceil() as i64;
    Ok((steps * GRID).max(route::WIRE))
}

/// Vias that a junction carrying `current` (A) needs at VIA_MA each.
pub fn vias_for(current: f64) -> Result<usize, Error> {
    if !current.is_finite() || current < 0.0 {
        return Err(Error::new(format!("a via cannot carry {current} A")));
    }
    Ok(((current * 1e3 / VIA_MA - 1e-9).ceil() as usize).max(1))
}

/// Largest current of each wire between the cells, in A.
#[derive(Clone, Debug)]
pub struct WireCurrents {
    pub by_net: BTreeMap<String, f64>,
}

impl WireCurrents {
    /// From the sized currents. The pair can steer the whole tail into one fold node, and a fold
    /// cascode then carries its whole fold source.
    pub fn new(sizes: &OtaSizes, supply: f64) -> Self {
        let c = &sizes.currents;
        let mut by_net = BTreeMap::new();
        for (net, current) in [
            ("T", c.tail),
            ("F1", c.tail),
            ("F2", c.tail),
            ("NG", c.fold),
            ("OUT", c.fold),
            ("PB1", c.replica),
            ("PB2", c.replica),
            ("IBIAS", c.reference),
            ("INP", 0.0),
            ("INN", 0.0),
            ("TRIM0", 0.0),
            ("TRIM1", 0.0),
            ("TRIM2", 0.0),
            ("TRIM3", 0.0),
            ("VDD", supply),
            ("VSS", supply),
        ] {
            by_net.insert(net.to_string(), current);
        }
        WireCurrents { by_net }
    }

    fn of(&self, net: &str) -> Result<f64, Error> {
        self.by_net.get(net).copied().ok_or_else(|| Error::new(format!("ota: no current is known for net {net}")))
    }
}

/// Highest supply current that the specification allows, which sizes the supply wires.
pub const SUPPLY_LIMIT: f64 = 400e-6;

/// A cell placed in a larger one: its drawing with nets renamed, and its ports as places to wire to.
pub(super) struct Placed {
    pub(super) cell: String,
    pub(super) layout: Layout,
    pub(super) ports: Vec<(String, Layer, Rect)>,
    pub(super) manifest: Manifest,
    pub(super) devices: Vec<String>,
}

/// The manifest of a cell drawn from `placed`: their groups, arrays and rings, validated.
pub(super) fn merged_manifest(cell: &str, placed: &[&Placed]) -> Result<Manifest, Error> {
    let mut manifest = Manifest { cell: cell.into(), kit: crate::layout::tech::KIT.into(), groups: Vec::new(), arrays: Vec::new(), rings: Vec::new() };
    for p in placed {
        manifest.groups.extend(p.manifest.groups.iter().cloned());
        manifest.arrays.extend(p.manifest.arrays.iter().cloned());
        manifest.rings.extend(p.manifest.rings.iter().cloned());
    }
    manifest.validate()?;
    Ok(manifest)
}

/// A cell's name less the block's prefix, which names its groups, rings and dummies in the block.
fn short_name(cell: &str) -> &str {
    cell.trim_start_matches("ota_").trim_start_matches("fuse_")
}

fn renamed(map: &[(&str, &str)], net: &str) -> String {
    map.iter().find(|(from, _)| *from == net).map(|(_, to)| to.to_string()).unwrap_or_else(|| net.to_string())
}

impl Placed {
    pub(super) fn new(view: CellView, map: &[(&str, &str)]) -> Self {
        let rename = |n: &str| renamed(map, n);
        let mut layout = view.layout.clone();
        for shape in &mut layout.shapes {
            shape.net = shape.net.as_deref().map(rename);
        }
        let ports = view.layout.ports.iter().map(|p| (rename(&p.name), p.layer, p.rect)).collect();
        layout.ports.clear();
        for (name, _, _) in &mut layout.labels {
            *name = rename(name);
        }
        let mut manifest = view.manifest.clone();
        let short = short_name(view.name()).to_string();
        let named = |n: &str| if n.starts_with(&short) { n.to_string() } else { format!("{short}_{n}") };
        for g in &mut manifest.groups {
            g.name = named(&g.name);
            for list in [&mut g.gates, &mut g.drains, &mut g.sources] {
                list.iter_mut().for_each(|n| *n = rename(n));
            }
            if !g.source.is_empty() {
                g.source = rename(&g.source);
            }
            g.rail = rename(&g.rail);
        }
        for a in &mut manifest.arrays {
            a.name = named(&a.name);
            a.ends.iter_mut().for_each(|n| *n = rename(n));
            a.rail = rename(&a.rail);
        }
        for r in &mut manifest.rings {
            r.name = named(&r.name);
            r.encloses.iter_mut().for_each(|n| *n = named(n));
            r.net = rename(&r.net);
        }
        let cell = view.name().to_string();
        let devices = view.devices.iter().map(|line| device_line(line, &cell, &rename)).collect();
        Placed { cell, layout, ports, manifest, devices }
    }

    pub(super) fn bbox(&self) -> Rect {
        self.layout.bbox()
    }

    pub(super) fn shift(&mut self, dx: i64, dy: i64) {
        self.layout.shift(dx, dy);
        for (_, _, r) in &mut self.ports {
            *r = r.shift(dx, dy);
        }
    }

    /// Turn the cell over about a horizontal line, keeping its outline in place.
    fn flip(&mut self) {
        let b = self.bbox();
        let over = |r: &Rect| Rect::new(r.x0, b.y0 + b.y1 - r.y1, r.x1, b.y0 + b.y1 - r.y0);
        for s in &mut self.layout.shapes {
            s.rect = over(&s.rect);
        }
        for (_, _, r) in &mut self.layout.labels {
            *r = over(r);
        }
        for (_, _, r) in &mut self.ports {
            *r = over(r);
        }
    }

    pub(super) fn port(&self, net: &str) -> Result<(Layer, Rect), Error> {
        self.ports
            .iter()
            .find(|(n, _, _)| n == net)
            .map(|(_, l, r)| (*l, *r))
            .ok_or_else(|| Error::new(format!("{} has no port on {net}", self.cell)))
    }

    /// Horizontal sides of a ring on `net` drawn in Metal1 as high as the side its port is on
    /// and within its span, lowest first. A side drawn in pieces is given as their hull.
    pub(super) fn ring_sides(&self, net: &str, port: &Rect) -> Vec<Rect> {
        let mut levels: BTreeMap<(i64, i64), Rect> = BTreeMap::new();
        let pieces = self
            .layout
            .shapes
            .iter()
            .filter(|s| s.layer == METAL1 && s.net.as_deref() == Some(net))
            .map(|s| s.rect)
            .filter(|r| r.height() == port.height() && r.x0 >= port.x0 && r.x1 <= port.x1 && 10 * r.width() >= port.width());
        for r in pieces {
            levels.entry((r.y0, r.y1)).and_modify(|hull| *hull = hull.union(&r)).or_insert(r);
        }
        levels.into_values().collect()
    }

    /// Vertical sides of the ring whose bottom side is `bottom`, left first.
    pub(super) fn ring_columns(&self, net: &str, bottom: &Rect) -> Vec<Rect> {
        let mut sides: Vec<Rect> = self
            .layout
            .shapes
            .iter()
            .filter(|s| s.layer == METAL1 && s.net.as_deref() == Some(net))
            .map(|s| s.rect)
            .filter(|r| r.width() == bottom.height() && r.height() > r.width() && (r.x0 == bottom.x0 || r.x1 == bottom.x1))
            .collect();
        sides.sort_by_key(|r| (r.x0, std::cmp::Reverse(r.height())));
        sides.dedup_by_key(|r| r.x0);
        sides
    }
}

/// A device line of a cell with its nets renamed. Dummies, whose terminals are all on one
/// net, take the cell's name so that names stay unique in the OTA.
fn device_line(line: &str, cell: &str, rename: &dyn Fn(&str) -> String) -> String {
    let tokens: Vec<&str> = line.split_whitespace().collect();
    let model = tokens.iter().position(|t| ["sg13_hv_nmos", "sg13_hv_pmos", "rppd"].contains(t)).unwrap_or(tokens.len());
    let nets: Vec<String> = tokens[1..model].iter().map(|n| rename(n)).collect();
    let shorted = nets.iter().all(|n| *n == nets[0]);
    let name = if shorted { format!("X{}_{}", short_name(cell).to_ascii_uppercase(), &tokens[0][1..]) } else { tokens[0].to_string() };
    let mut out = vec![name];
    out.extend(nets);
    out.extend(tokens[model..].iter().map(|t| t.to_string()));
    out.join(" ")
}

fn mid(lo: i64, hi: i64) -> i64 {
    grid_floor((lo + hi) / 2)
}

fn centre_y(r: &Rect) -> i64 {
    mid(r.y0, r.y1)
}

/// Vias from Metal `from` to Metal `to` over the whole of `region`, with a pad of the region on
/// each metal between. The metals at both ends must cover the region.
pub(super) fn via_array(layout: &mut Layout, region: Rect, from: usize, to: usize, net: &str) -> Result<usize, Error> {
    let margin = 60;
    let below = route::metal(from.min(to))?;
    if !layout.on(below).any(|s| s.net.as_deref() == Some(net) && s.rect.contains(&region)) {
        return Err(Error::new(format!("ota: vias of {net} in {region:?} stand on no {} of their net", below.name)));
    }
    let fit = |lo: i64, hi: i64| -> Vec<i64> { crate::layout::spread(lo, hi, VN_A, VN_B, margin) };
    let xs = fit(region.x0, region.x1);
    let ys = fit(region.y0, region.y1);
    if xs.is_empty() || ys.is_empty() {
        return Err(Error::new(format!("ota: no room for a via of {net} in {region:?}")));
    }
    // a place already holding a via of a level to be drawn, or too near one, is left out on every level
    let levels = &VIAS[from.min(to) - 1..from.max(to) - 1];
    let clear = |at: &Rect| {
        levels.iter().all(|via| layout.on(*via).all(|s| s.rect.x0 >= at.x1 + VN_B || at.x0 >= s.rect.x1 + VN_B || s.rect.y0 >= at.y1 + VN_B || at.y0 >= s.rect.y1 + VN_B))
    };
    let places: Vec<Rect> =
        xs.iter().flat_map(|&x| ys.iter().map(move |&y| Rect::new(x, y, x + VN_A, y + VN_A))).filter(|r| clear(r)).collect();
    if places.is_empty() {
        return Err(Error::new(format!("ota: every place for a via of {net} in {region:?} is taken")));
    }
    for level in from.min(to)..from.max(to) {
        if level > from.min(to) {
            layout.add(route::metal(level)?, region, Some(net))?;
        }
        for r in &places {
            layout.add(VIAS[level - 1], *r, Some(net))?;
        }
    }
    Ok(places.len())
}

/// The OTA laid out whole. `devices` of the view are the cells' lines, renamed.
pub fn ota(sizes: &OtaSizes) -> Result<CellView, Error> {
    let currents = WireCurrents::new(sizes, SUPPLY_LIMIT);
    let mut pair = Placed::new(cells::ota_pair(sizes)?, &[("D1", "F1"), ("D2", "F2"), ("TAIL", "T")]);
    let mut fold = Placed::new(
        cells::ota_fold(sizes)?,
        &[("G", "PB1"), ("GC", "PB2"), ("D4", "F1"), ("D5", "F2"), ("D6", "NG"), ("D7", "OUT")],
    );
    let mut tail = Placed::new(cells::ota_tail(sizes)?, &[]);
    let mut mirror = Placed::new(cells::ota_mirror(sizes)?, &[]);
    let mut bias = Placed::new(cells::ota_bias(sizes)?, &[]);
    let mut dac = Placed::new(cells::ota_trim_dac(sizes)?, &[]);

    // axis of each cell's rows, from a gate bar that spans the rows symmetrically
    let axis = |p: &Placed, bar: &str| -> Result<i64, Error> {
        let (_, r) = p.port(bar)?;
        Ok(r.x0 + r.x1)
    };
    let fold_axis2 = axis(&fold, "PB1")?;
    if fold_axis2 % (2 * GRID) != 0 {
        return Err(Error::new("ota: the fold's axis is off the grid"));
    }
    let x_axis = fold_axis2 / 2;

    // bottom up: tail, the trim DAC, then pair and bias, then fold, then the mirror turned over
    tail.shift(x_axis - axis(&tail, "IBIAS")? / 2, -tail.bbox().y0);
    dac.shift(x_axis - axis(&dac, "F1")? / 2, tail.bbox().y1 + CELL_SPACE - dac.bbox().y0);
    let band = dac.bbox().y1 + CELL_SPACE;
    pair.shift(x_axis - axis(&pair, "INP")? / 2, band - pair.bbox().y0);
    bias.shift(pair.bbox().x0 - RING_SPACE - bias.bbox().x1, band - bias.bbox().y0);
    let fold_y = pair.bbox().y1.max(bias.bbox().y1) + CELL_SPACE;
    fold.shift(0, fold_y - fold.bbox().y0);
    mirror.flip();
    mirror.shift(x_axis - axis(&mirror, "NM")? / 2, fold.bbox().y1 + CELL_SPACE - mirror.bbox().y0);
    for (p, bar) in [(&tail, "IBIAS"), (&dac, "F1"), (&pair, "INP"), (&mirror, "NM")] {
        if axis(p, bar)? != fold_axis2 {
            return Err(Error::new(format!("ota: {} is off the fold's axis", p.cell)));
        }
    }

    let mut layout = Layout::new("ota");
    for p in [&tail, &dac, &pair, &bias, &fold, &mirror] {
        layout.shapes.extend(p.layout.shapes.iter().cloned());
        layout.labels.extend(p.layout.labels.iter().cloned());
    }
    let width = |net: &str| -> Result<i64, Error> { width_for(currents.of(net)?) };
    let vias = |net: &str| -> Result<usize, Error> { vias_for(currents.of(net)?) };

    // pair drains to the fold nodes, mirror images about the axis; both wires span the same
    // heights so that they differ only in where their vias land
    let d1 = pair.port("F1")?.1;
    let d2 = pair.port("F2")?.1;
    let d4 = fold.port("F1")?.1;
    let d5 = fold.port("F2")?.1;
    // as far out as both straps of the pair allow, up to 14 um
    let reach = |r: &Rect| (x_axis - r.x0).min(r.x1 - x_axis);
    let fold_offset = grid_floor((reach(&d1).min(reach(&d2)) - 1_000).min(14_000));
    if fold_offset < 11_000 {
        return Err(Error::new(format!("ota: the pair's drain straps reach only {} nm from the axis", fold_offset + 1_000)));
    }
    let on = |layer: Layer, r: &Rect, x: i64| (layer, Point::new(x, centre_y(r)));
    let (left, right) = (x_axis - fold_offset, x_axis + fold_offset);
    route::matched_pair(
        &mut layout,
        [("F1", on(METAL2, &d1, left), on(METAL2, &d4, left)), ("F2", on(METAL2, &d2, right), on(METAL2, &d5, right))],
        width("F1")?.max(width("F2")?),
        vias("F1")?.max(vias("F2")?),
    )?;

    // the DAC's sign switches to the fold nodes: their straps run out to the same offsets and
    // up to the pair's drain straps, mirror images as above
    let s1 = dac.port("F1")?.1;
    let s2 = dac.port("F2")?.1;
    let mut reach_out = |strap: &Rect, x: i64, net: &str| -> Result<Rect, Error> {
        let out = Rect::new(strap.x0.min(x - 500), strap.y0, strap.x1.max(x + 500), strap.y1);
        layout.add(METAL2, out, Some(net))?;
        Ok(out)
    };
    let s1 = reach_out(&s1, left, "F1")?;
    let s2 = reach_out(&s2, right, "F2")?;
    route::matched_pair(
        &mut layout,
        [("F1", on(METAL2, &s1, left), on(METAL2, &d1, left)), ("F2", on(METAL2, &s2, right), on(METAL2, &d2, right))],
        width("F1")?.max(width("F2")?),
        vias("F1")?.max(vias("F2")?),
    )?;

    // fold cascodes to the mirror: NG onto the cascode gate bar, OUT onto its strap above an
    // OUT drain, so that each lands through one Via1 and one Via2
    let d6 = fold.port("NG")?.1;
    let d7 = fold.port("OUT")?.1;
    let ng_bar = mirror.port("NG")?.1;
    let out_strap = mirror.port("OUT")?.1;
    let cascode_offset = out_drain_offset(&mirror, x_axis, &out_strap)?;
    let (left, right) = (x_axis - cascode_offset, x_axis + cascode_offset);
    route::matched_pair(
        &mut layout,
        [("NG", on(METAL2, &d6, left), on(METAL1, &ng_bar, left)), ("OUT", on(METAL2, &d7, right), on(METAL2, &out_strap, right))],
        width("NG")?.max(width("OUT")?),
        vias("NG")?.max(vias("OUT")?),
    )?;

    // tail node, one wire each side of the axis
    let tail_strap = pair.port("T")?.1;
    let t_strap = tail.port("T")?.1;
    let (left, right) = (x_axis - 10_000, x_axis + 10_000);
    route::matched_pair(
        &mut layout,
        [("T", on(METAL2, &t_strap, left), on(METAL2, &tail_strap, left)), ("T", on(METAL2, &t_strap, right), on(METAL2, &tail_strap, right))],
        width("T")?,
        vias("T")?,
    )?;

    // inputs and IBIAS to the bottom edge
    let bottom = 0;
    let mut edge_ports: Vec<(&str, Direction, Rect)> = Vec::new();
    for (net, x, (layer, bar)) in [
        ("INP", x_axis - 6_000, pair.port("INP")?),
        ("INN", x_axis + 6_000, pair.port("INN")?),
        ("IBIAS", x_axis - 20_000, tail.port("IBIAS")?),
    ] {
        let wire = riser(&mut layout, net, x, bottom + width(net)? / 2, centre_y(&bar), width(net)?)?;
        land(&mut layout, net, on(layer, &bar, x), vias(net)?)?;
        edge_ports.push((net, Direction::Input, Rect::new(wire.x0, bottom, wire.x1, bottom + 1_000)));
    }

    // trim bits down past the tail, each from its gate bar a little left of the bar's middle
    for net in ["TRIM0", "TRIM1", "TRIM2", "TRIM3"] {
        let (layer, bar) = dac.port(net)?;
        let x = mid(bar.x0, bar.x1) - crate::cells::TRIM_RISER_OFFSET;
        let wire = riser(&mut layout, net, x, bottom + width(net)? / 2, centre_y(&bar), width(net)?)?;
        land(&mut layout, net, on(layer, &bar, x), vias(net)?)?;
        edge_ports.push((net, Direction::Input, Rect::new(wire.x0, bottom, wire.x1, bottom + 1_000)));
    }

    // output from its strap to the top edge, clear of the cascode wires
    let top = mirror.bbox().y1;
    let out_x = x_axis + 22_000;
    let wire = riser(&mut layout, "OUT", out_x, centre_y(&out_strap), top - width("OUT")? / 2, width("OUT")?)?;
    land(&mut layout, "OUT", on(METAL2, &out_strap, out_x), vias("OUT")?)?;
    edge_ports.push(("OUT", Direction::Output, Rect::new(wire.x0, top - 1_000, wire.x1, top)));

    // bias lines: PB1 up the bias's own riser to the fold sources' gates; PB2 from the bias
    // sink's strap past R1's end, which its riser meets, to the fold cascodes' gates
    let (_, pb1_bar) = bias.port("PB1")?;
    let pb1_x = riser_x(&bias, "PB1", &pb1_bar)?;
    let g_bar = fold.port("PB1")?.1;
    riser(&mut layout, "PB1", pb1_x, centre_y(&pb1_bar), centre_y(&g_bar), width("PB1")?)?;
    land(&mut layout, "PB1", on(METAL1, &g_bar, pb1_x), vias("PB1")?)?;

    // and from the fold sources' gates down to the DAC's feed
    let feed_bar = dac.port("PB1")?.1;
    let feed_x = mid(feed_bar.x0, feed_bar.x1) + 1_000;
    riser(&mut layout, "PB1", feed_x, centre_y(&feed_bar), centre_y(&g_bar), width("PB1")?)?;
    land(&mut layout, "PB1", on(METAL1, &feed_bar, feed_x), vias("PB1")?)?;
    land(&mut layout, "PB1", on(METAL1, &g_bar, feed_x), vias("PB1")?)?;

    let pb2_x = bias_resistor_end(&bias, "PB2")?;
    let sink = tail.port("PB2")?.1;
    let gc_bar = fold.port("PB2")?.1;
    land(&mut layout, "PB2", on(METAL2, &sink, pb2_x), vias("PB2")?)?;
    let gc_x = grid_floor(pb2_x.clamp(gc_bar.x0 + 1_000, gc_bar.x1 - 1_000));
    if gc_x == pb2_x {
        riser(&mut layout, "PB2", pb2_x, centre_y(&sink), centre_y(&gc_bar), width("PB2")?)?;
    } else {
        // a fold narrower than the bias's reach: across in Metal4 over the fold sources' gate bar
        let across = centre_y(&g_bar);
        let half = width("PB2")? / 2;
        riser(&mut layout, "PB2", pb2_x, centre_y(&sink), across, width("PB2")?)?;
        layout.add(METAL4, Rect::new(pb2_x.min(gc_x) - half, across - half, pb2_x.max(gc_x) + half, across + half), Some("PB2"))?;
        for x in [pb2_x, gc_x] {
            route::stack(&mut layout, Point::new(x, across), 3, 4, "PB2")?;
        }
        riser(&mut layout, "PB2", gc_x, across, centre_y(&gc_bar), width("PB2")?)?;
    }
    land(&mut layout, "PB2", on(METAL1, &gc_bar, gc_x), vias("PB2")?)?;

    // VSS: the pair's ring to the DAC's and the DAC's to the tail's, R1's ring to the tail's,
    // and a trunk from the mirror's ring to the bottom edge past the tail's
    let tail_vss = tail.port("VSS")?.1;
    let tail_sides = tail.ring_sides("VSS", &tail_vss);
    let (tail_bottom, tail_top) = (tail_sides[0], *tail_sides.last().expect("ring"));
    let pair_vss = pair.port("VSS")?.1;
    let pair_bottom = pair.ring_sides("VSS", &pair_vss)[0];
    let dac_vss = dac.port("VSS")?.1;
    let dac_sides = dac.ring_sides("VSS", &dac_vss);
    let (dac_bottom, dac_top) = (dac_sides[0], *dac_sides.last().expect("ring"));
    for x in [dac_bottom.x0 + 1_000, dac_bottom.x1 - 1_000] {
        layout.add(METAL1, Rect::new(x - 500, tail_top.y0, x + 500, dac_bottom.y1), Some("VSS"))?;
    }
    for x in [dac_top.x0 + 1_000, dac_top.x1 - 1_000] {
        layout.add(METAL1, Rect::new(x - 500, dac_top.y0, x + 500, pair_bottom.y1), Some("VSS"))?;
    }
    let r1_bottom = bias_ring_bottom(&bias, "VSS")?;
    let x = mid(r1_bottom.x0.max(tail_top.x0), r1_bottom.x1.min(tail_top.x1));
    layout.add(METAL1, Rect::new(x - 500, tail_top.y0, x + 500, r1_bottom.y1), Some("VSS"))?;

    let mirror_vss = mirror.port("VSS")?.1;
    let mirror_sides = mirror.ring_sides("VSS", &mirror_vss);
    let mirror_facing = mirror_sides[0];
    let trunk_x = grid_floor(tail_top.x1.min(mirror_facing.x1) - 8_500);
    let half = TRUNK / 2;
    layout.add(METAL3, Rect::new(trunk_x - half, bottom, trunk_x + half, mirror_facing.y1), Some("VSS"))?;
    for side in [mirror_facing, tail_top, tail_bottom] {
        via_array(&mut layout, Rect::new(trunk_x - half, side.y0, trunk_x + half, side.y1), 1, 3, "VSS")?;
    }
    edge_ports.push(("VSS", Direction::Ground, Rect::new(trunk_x - half, bottom, trunk_x + half, bottom + 1_000)));

    // VDD: the bias's n-well ring to the fold's, and the fold's left side out to the edge
    let fold_vdd = fold.port("VDD")?.1;
    let fold_bottom = fold.ring_sides("VDD", &fold_vdd)[0];
    let bias_vdd = bias.port("VDD")?.1;
    let bias_top = *bias.ring_sides("VDD", &bias_vdd).last().expect("ring");
    for x in [bias_top.x0 + 1_000, bias_top.x1 - 1_000] {
        layout.add(METAL1, Rect::new(x - 500, bias_top.y0, x + 500, fold_bottom.y1), Some("VDD"))?;
    }
    let well_vdd = dac.port("VDD")?.1;
    let well_top = *dac.ring_sides("VDD", &well_vdd).last().expect("ring");
    let x = mid(well_top.x0, well_top.x1) - 2_000;
    layout.add(METAL1, Rect::new(x - 500, well_top.y0, x + 500, fold_bottom.y1), Some("VDD"))?;
    // both sides of the fold's ring fed alike, joined by a Metal4 rail over its top side, so
    // that each side's Metal1 carries half the fold sources' current
    let columns = fold.ring_columns("VDD", &fold_bottom);
    let (fold_left, fold_right) = (columns[0], *columns.last().expect("ring"));
    if fold_left == fold_right || fold_left.x0 + fold_right.x1 != fold_axis2 {
        return Err(Error::new("ota: the sides of the fold's ring are not mirror images about the axis"));
    }
    let left = fold.bbox().x0;
    let rail = Rect::new(fold_left.x0, fold_left.y1 - TRUNK, fold_right.x1, fold_left.y1);
    layout.add(METAL4, rail, Some("VDD"))?;
    for side in [fold_left, fold_right] {
        via_array(&mut layout, side, 1, 3, "VDD")?;
        layout.add(METAL3, side, Some("VDD"))?;
        via_array(&mut layout, Rect::new(side.x0, rail.y0, side.x1, rail.y1), 3, 4, "VDD")?;
    }
    let pad = Rect::new(left, mid(fold_left.y0, fold_left.y1) - 5_000, fold_left.x1, mid(fold_left.y0, fold_left.y1) + 5_000);
    layout.add(METAL3, pad, Some("VDD"))?;
    edge_ports.push(("VDD", Direction::Power, Rect::new(left, pad.y0, left + 1_000, pad.y1)));

    for (net, direction, rect) in edge_ports {
        layout.add_port(net, direction, METAL3, rect)?;
    }

    // inner nets named once each, on a strap or bar of their own
    for (net, layer, rect) in [
        ("F1", METAL2, d1),
        ("F2", METAL2, d2),
        ("T", METAL2, tail_strap),
        ("NG", METAL1, ng_bar),
        ("NM", mirror.port("NM")?.0, mirror.port("NM")?.1),
        ("PB1", METAL1, pb1_bar),
        ("PB2", METAL2, sink),
    ] {
        layout.add_label(net, layer, rect)?;
    }
    check_spacing(&layout)?;

    let cells = [&pair, &fold, &tail, &mirror, &bias, &dac];
    let manifest = merged_manifest("ota", &cells)?;
    let devices = cells.iter().flat_map(|p| p.devices.iter().cloned()).collect();
    CellView::assemble(layout, devices, &crate::design::ota::PORTS, manifest, "folded-cascode OTA, drawn from ota_pair, ota_fold, ota_tail, ota_mirror, ota_bias and ota_trim_dac")
}

/// Offset from the axis of an OUT drain under the mirror's OUT strap, the nearest to the axis.
fn out_drain_offset(mirror: &Placed, axis: i64, strap: &Rect) -> Result<i64, Error> {
    mirror
        .layout
        .shapes
        .iter()
        .filter(|s| s.layer == METAL1 && s.net.as_deref() == Some("OUT") && s.rect.x0 > axis && s.rect.height() > s.rect.width())
        .filter(|s| s.rect.y0 <= strap.y0 && s.rect.y1 >= strap.y1)
        .map(|s| mid(s.rect.x0, s.rect.x1) - axis)
        .min()
        .ok_or_else(|| Error::new("ota: no OUT drain under the mirror's OUT strap"))
}

/// x of the Metal3 riser of the bias cell that meets the bar `bar` of `net`.
fn riser_x(bias: &Placed, net: &str, bar: &Rect) -> Result<i64, Error> {
    bias.layout
        .shapes
        .iter()
        .filter(|s| s.layer == METAL3 && s.net.as_deref() == Some(net) && s.rect.height() > s.rect.width())
        .filter(|s| s.rect.x0 >= bar.x0 && s.rect.x1 <= bar.x1 && s.rect.y0 <= bar.y1 && s.rect.y1 >= bar.y0)
        .map(|s| mid(s.rect.x0, s.rect.x1))
        .next()
        .ok_or_else(|| Error::new(format!("ota: no Metal3 riser meets the {net} bar of ota_bias")))
}

/// x of the Metal3 riser on R1's end of `net`, the rightmost one.
fn bias_resistor_end(bias: &Placed, net: &str) -> Result<i64, Error> {
    bias.layout
        .shapes
        .iter()
        .filter(|s| s.layer == METAL3 && s.net.as_deref() == Some(net) && s.rect.height() > s.rect.width())
        .map(|s| mid(s.rect.x0, s.rect.x1))
        .max()
        .ok_or_else(|| Error::new(format!("ota: no Metal3 riser of R1 on {net}")))
}

/// Bottom side of the p+ ring of R1 in the bias cell.
fn bias_ring_bottom(bias: &Placed, net: &str) -> Result<Rect, Error> {
    let (_, port) = bias.port(net)?;
    let width = port.width().max(port.height());
    bias.layout
        .shapes
        .iter()
        .filter(|s| s.layer == METAL1 && s.net.as_deref() == Some(net) && s.rect.width() > s.rect.height())
        .map(|s| s.rect)
        .filter(|r| r.width() >= width.min(10_000))
        .min_by_key(|r| (r.y0, -r.width()))
        .ok_or_else(|| Error::new(format!("ota: no bottom side of R1's ring on {net}")))
}

/// Shapes of different nets on one metal must keep the metal's spacing. This catches a wire
/// drawn across another before the kit's deck is run.
pub fn check_spacing(layout: &Layout) -> Result<(), Error> {
    for metal in [METAL1, METAL2, METAL3, crate::layout::tech::METAL4] {
        let space = if metal == METAL1 { crate::layout::tech::M1_B } else { crate::layout::tech::MN_B };
        let mut shapes: Vec<&Shape> = layout.on(metal).filter(|s| s.net.is_some()).collect();
        shapes.sort_by_key(|s| s.rect.x0);
        for (i, a) in shapes.iter().enumerate() {
            for b in &shapes[i + 1..] {
                if b.rect.x0 >= a.rect.x1 + space {
                    break;
                }
                if a.net == b.net {
                    continue;
                }
                let apart_x = b.rect.x0 - a.rect.x1;
                let apart_y = (b.rect.y0 - a.rect.y1).max(a.rect.y0 - b.rect.y1);
                if apart_x < space && apart_y < space {
                    return Err(Error::new(format!(
                        "ota: {} of {} at {:?} and of {} at {:?} are closer than {} nm",
                        metal.name,
                        a.net.as_deref().unwrap_or(""),
                        a.rect,
                        b.net.as_deref().unwrap_or(""),
                        b.rect,
                        space
                    )));
                }
            }
        }
    }
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::layout::tech::{VIA1, VIA2};

    #[test]
    fn a_via_array_keeps_clear_of_vias_already_there() {
        let mut layout = Layout::new("t");
        let side = Rect::new(0, 0, 600, 10_000);
        layout.add(METAL1, side, Some("VDD")).unwrap();
        let all = via_array(&mut layout.clone(), side, 1, 3, "VDD").unwrap();
        layout.add(VIA1, Rect::new(205, 4_905, 395, 5_095), Some("VDD")).unwrap();
        let some = via_array(&mut layout, side, 1, 3, "VDD").unwrap();
        assert!(some < all && some > 0, "{some} of {all}");
        assert_eq!(layout.on(VIA2).count(), some);

        // no Metal1 of the net under the region
        let mut bare = Layout::new("t");
        bare.add(METAL1, side, Some("VSS")).unwrap();
        assert!(via_array(&mut bare, side, 1, 3, "VDD").is_err());
    }
}
