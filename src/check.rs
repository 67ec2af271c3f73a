//! The intent check: reads a cell's GDS and its manifest, and proves centroids, dummies, rppd arrays and rings.

use std::collections::{BTreeMap, HashMap};
use std::path::Path;

use crate::layout::geom::{um, Rect};
use crate::views::intent::{Array, Group, Manifest, MemberNet, Ring, Wiring};
use crate::Error;

/// Centroids of the members of a group must agree within one grid step.
pub const CENTROID_LIMIT: i64 = 5;
/// A dummy must lie within this edge-to-edge distance of the gate or rppd body before it in its row.
pub const DUMMY_REACH: i64 = 2000;

mod devices;
mod gds;
mod geometry;

use devices::{extract, labelled, Body, Channel, Flavour, TapPiece};
use gds::read_gds;
use geometry::{joined, Index, Sets};

/// What the check found and decided, line by line.
#[derive(Clone, Debug, Default)]
pub struct Report {
    pub cell: String,
    pub lines: Vec<String>,
    /// Decisions that failed, by name.
    pub misses: Vec<String>,
}

impl Report {
    pub fn passed(&self) -> bool {
        self.misses.is_empty()
    }

    pub fn verdict(&self) -> String {
        if self.passed() {
            format!("check {}: pass", self.cell)
        } else {
            format!("check {}: FAIL ({})", self.cell, self.misses.join(", "))
        }
    }
}

fn verdict(ok: bool) -> &'static str {
    if ok { "pass" } else { "FAIL" }
}

fn count(n: usize, one: &str, many: &str) -> String {
    format!("{n} {}", if n == 1 { one } else { many })
}

/// Read both files and make every decision. An input that cannot be checked is an error.
pub fn check(gds: &Path, manifest: &Path) -> Result<Report, Error> {
    let fault = |file: &Path, reason: String| Error::new(format!("{}: {reason}", file.display()));
    let intent = Manifest::load(manifest)?;
    let flat = read_gds(gds).map_err(|r| fault(gds, r))?;
    let cell = extract(&flat).map_err(|r| fault(gds, r))?;
    let mut report = Report { cell: intent.cell.clone(), ..Default::default() };
    report.lines.push(format!("check {}: {} against {}", intent.cell, gds.display(), manifest.display()));
    let nmos = cell.channels.iter().filter(|c| c.flavour == Flavour::Nmos).count();
    report.lines.push(format!(
        "read: {} transistors ({nmos} hv NMOS, {} hv PMOS), {}, {} nets, {} labelled",
        cell.channels.len(),
        cell.channels.len() - nmos,
        count(cell.bodies.len(), "rppd body", "rppd bodies"),
        cell.nets,
        cell.labelled
    ));

    // members of every group, before any decision
    let mut members: Vec<Vec<Vec<usize>>> = Vec::new();
    for g in &intent.groups {
        let mut found = Vec::new();
        for (i, device) in g.devices.iter().enumerate() {
            let list: Vec<usize> = (0..cell.channels.len()).filter(|&c| is_member(&cell.channels[c], g, i)).collect();
            if list.is_empty() {
                return Err(fault(
                    manifest,
                    format!(
                        "group {}: {} ({} {} on {}) has no {} channel in {}",
                        g.name,
                        device,
                        match g.member_net {
                            MemberNet::Gate => "gate",
                            MemberNet::Drain => "drain",
                            MemberNet::Source => "source",
                        },
                        g.member_nets()[i],
                        g.gates[i],
                        g.model,
                        gds.display()
                    ),
                ));
            }
            found.push(list);
        }
        members.push(found);
    }

    // bodies of every array
    let mut resistors: Vec<Vec<Vec<usize>>> = Vec::new();
    for a in &intent.arrays {
        let components = array_bodies(a, &cell.bodies);
        if components.is_empty() {
            return Err(fault(
                manifest,
                format!("array {}: {} has no rppd body between {} and {} in {}", a.name, a.device, a.ends[0], a.ends[1], gds.display()),
            ));
        }
        resistors.push(components);
    }

    // what each ring must hold, by the name of the group or array
    let mut held: HashMap<&str, Vec<Rect>> = HashMap::new();
    for (g, found) in intent.groups.iter().zip(&members) {
        sizes(&mut report, g, found, &cell.channels);
        centroid(&mut report, g, found, &cell.channels);
        let rows = parts(found, &cell.channels);
        pattern(&mut report, g, found, &rows);
        let counted = dummies(&mut report, g, &rows, &cell.channels);
        let gate_rows = row_gates(&rows, &counted);
        for (k, gates) in gate_rows.iter().enumerate() {
            let gates: Vec<&Channel> = gates.iter().map(|&c| &cell.channels[c]).collect();
            placement(&mut report, g, (k, gate_rows.len()), &gates);
        }
        held.insert(&g.name, found.iter().flatten().chain(counted.iter().flatten().flatten()).map(|&c| cell.channels[c].rect).collect());
    }
    for (a, components) in intent.arrays.iter().zip(&resistors) {
        held.insert(&a.name, array(&mut report, a, components, &cell.bodies));
    }
    for r in &intent.rings {
        let devices: Vec<Rect> = r.encloses.iter().flat_map(|name| held[name.as_str()].iter().copied()).collect();
        ring(&mut report, r, &devices, &cell.taps);
    }
    report.lines.push(report.verdict());
    Ok(report)
}

fn is_member(c: &Channel, g: &Group, i: usize) -> bool {
    if c.flavour.model() != g.model {
        return false;
    }
    match g.member_net {
        MemberNet::Gate => c.gate == g.gates[i],
        MemberNet::Drain => c.gate == g.gates[i] && c.sides.contains(&g.drains[i]),
        MemberNet::Source => c.gate == g.gates[i] && c.sides.iter().any(|s| s == g.source_of(i)),
    }
}

fn sizes(report: &mut Report, g: &Group, found: &[Vec<usize>], channels: &[Channel]) {
    // printed figures in micrometres, to a tenth of a nanometre
    let fixed = |v: f64| v / 1000.0;
    let direction = channels[found[0][0]].along_x;
    for (i, (device, list)) in g.devices.iter().zip(found).enumerate() {
        let fingers: Vec<&Channel> = list.iter().map(|&c| &channels[c]).collect();
        let (area, sx, sy) = weighted(&fingers);
        let lo = fingers.iter().map(|c| c.along().0).min().unwrap_or(0);
        let hi = fingers.iter().map(|c| c.along().1).max().unwrap_or(0);
        let mut wrong = Vec::new();
        if fingers.len() != g.member_fingers(i) as usize {
            wrong.push(format!("{} fingers, the manifest says {}", fingers.len(), g.member_fingers(i)));
        }
        if fingers.iter().any(|c| c.width() != g.w_finger_nm || c.length() != g.l_nm) {
            wrong.push(format!("fingers are not {} x {} um", um(g.w_finger_nm), um(g.l_nm)));
        }
        if fingers.iter().any(|c| c.along_x != direction) {
            wrong.push("gates of the group run in two directions".to_string());
        }
        let terminals = |c: &Channel| {
            let (a, b) = (&c.sides[0], &c.sides[1]);
            let source = g.source_of(i);
            (*a == g.drains[i] && b == source) || (*b == g.drains[i] && a == source)
        };
        if let Some(c) = fingers.iter().find(|c| !terminals(c)) {
            wrong.push(format!(
                "a finger at ({}, {}) um has diffusion on {} and {}, not {} and {}",
                um(c.rect.x0),
                um(c.rect.y0),
                c.sides[0],
                c.sides[1],
                g.drains[i],
                g.source_of(i)
            ));
        }
        let w = fingers[0].width();
        let l = fingers[0].length();
        let mut line = format!(
            "member {} {device}: {} fingers of {} x {} um, {:.2} um2, centroid ({:.4}, {:.4}) um, fingers from {:.3} to {:.3} um",
            g.name,
            fingers.len(),
            um(w),
            um(l),
            area as f64 * 1e-6,
            fixed(sx as f64 / (2.0 * area as f64)),
            fixed(sy as f64 / (2.0 * area as f64)),
            fixed(lo as f64),
            fixed(hi as f64),
        );
        if !wrong.is_empty() {
            line.push_str(&format!(": FAIL ({})", wrong.join(", ")));
            report.misses.push(format!("member {} {device}", g.name));
        }
        report.lines.push(line);
    }
}

/// The fingers' total area, and the sums of area times twice the centre in x and in y.
fn weighted(fingers: &[&Channel]) -> (i128, i128, i128) {
    let mut area = 0i128;
    let mut sx = 0i128;
    let mut sy = 0i128;
    for c in fingers {
        area += c.rect.area();
        sx += c.rect.area() * (c.rect.x0 + c.rect.x1) as i128;
        sy += c.rect.area() * (c.rect.y0 + c.rect.y1) as i128;
    }
    (area, sx, sy)
}

fn centroid(report: &mut Report, g: &Group, found: &[Vec<usize>], channels: &[Channel]) {
    let sums: Vec<(i128, i128, i128)> = found
        .iter()
        .map(|list| weighted(&list.iter().map(|&c| &channels[c]).collect::<Vec<_>>()))
        .collect();
    let (a0, x0, y0) = sums[0];
    // offsets as exact fractions: (s_m a_0 - s_0 a_m) / (2 a_m a_0)
    let mut worst = [(0i128, 1i128); 2];
    for &(am, xm, ym) in &sums[1..] {
        let den = 2 * am * a0;
        for (axis, (sm, s0)) in [(xm, x0), (ym, y0)].into_iter().enumerate() {
            let num = sm * a0 - s0 * am;
            let (wn, wd) = worst[axis];
            if num.abs() * wd > wn.abs() * den {
                worst[axis] = (num, den);
            }
        }
    }
    let ok = worst.iter().all(|(n, d)| n.abs() <= CENTROID_LIMIT as i128 * d);
    let nm = |(n, d): (i128, i128)| n as f64 / d as f64;
    report.lines.push(format!(
        "centroid {}: offset x {:.1} nm, y {:.1} nm (limit {CENTROID_LIMIT} nm): {}",
        g.name,
        nm(worst[0]),
        nm(worst[1]),
        verdict(ok)
    ));
    if !ok {
        report.misses.push(format!("centroid {}", g.name));
    }
}

/// A run of member gates along one band, with no other gate between them and none further
/// apart than the dummy reach.
struct Part {
    /// The row runs along y (horizontal gates).
    up: bool,
    /// Every gate of the band in order along the row, and the run's first and last place in it.
    band: Vec<usize>,
    first: usize,
    last: usize,
}

fn gap(channels: &[Channel], before: usize, after: usize) -> i64 {
    channels[after].along().0 - channels[before].along().1
}

fn parts(found: &[Vec<usize>], channels: &[Channel]) -> Vec<Part> {
    let all: Vec<usize> = found.iter().flatten().copied().collect();
    let mut rows: BTreeMap<(bool, i64, i64), Vec<usize>> = BTreeMap::new();
    for &c in &all {
        let ch = &channels[c];
        let (a, b) = ch.across();
        rows.entry((!ch.along_x, a, b)).or_default().push(c);
    }
    let mut out = Vec::new();
    for ((up, a, b), list) in rows {
        let mut band: Vec<usize> = (0..channels.len())
            .filter(|&c| {
                let ch = &channels[c];
                let (p, q) = ch.across();
                ch.along_x == !up && p < b && a < q
            })
            .collect();
        band.sort_by_key(|&c| channels[c].along());
        let places: Vec<usize> = (0..band.len()).filter(|&k| list.contains(&band[k])).collect();
        let mut first = places[0];
        for pair in places.windows(2) {
            if pair[1] != pair[0] + 1 || gap(channels, band[pair[0]], band[pair[1]]) > DUMMY_REACH {
                out.push(Part { up, band: band.clone(), first, last: pair[0] });
                first = pair[1];
            }
        }
        out.push(Part { up, band, first, last: *places.last().expect("a row has members") });
    }
    out
}

/// Dummies counted at the low and the high end of a part or an array, each list from the inside out.
type Ends = [Vec<usize>; 2];

/// Counts the dummies at both ends of every part of every row and checks their sizes; returns
/// the dummies counted, part by part.
fn dummies(report: &mut Report, g: &Group, parts: &[Part], channels: &[Channel]) -> Vec<Ends> {
    let mut counted = Vec::new();
    for (k, part) in parts.iter().enumerate() {
        let mut ends: Ends = [Vec::new(), Vec::new()];
        for (end, step) in [(0usize, -1i64), (1, 1)] {
            let mut at = if end == 0 { part.first } else { part.last } as i64;
            loop {
                let next = at + step;
                if next < 0 || next >= part.band.len() as i64 {
                    break;
                }
                let (here, there) = (part.band[at as usize], part.band[next as usize]);
                let apart = if step < 0 { gap(channels, there, here) } else { gap(channels, here, there) };
                if apart > DUMMY_REACH || !channels[there].on(&g.rail) {
                    break;
                }
                ends[end].push(there);
                at = next;
            }
        }
        let ok = ends.iter().all(|list| list.len() >= g.end_dummies as usize);
        let (low, high) = if part.up { ("bottom", "top") } else { ("left", "right") };
        report.lines.push(format!(
            "dummies {} row {} of {}: {low} {}, {high} {} (need {}): {}",
            g.name,
            k + 1,
            parts.len(),
            ends[0].len(),
            ends[1].len(),
            g.end_dummies,
            verdict(ok)
        ));
        if !ok && !report.misses.contains(&format!("dummies {}", g.name)) {
            report.misses.push(format!("dummies {}", g.name));
        }
        dummy_sizes(report, g, (k, parts.len()), part.up, &ends, channels);
        counted.push(ends);
    }
    counted
}

/// Sizes at one end with their counts, in the order the walk met them.
fn tally(sizes: &[(i64, i64)]) -> String {
    let mut seen: Vec<((i64, i64), usize)> = Vec::new();
    for size in sizes {
        match seen.iter_mut().find(|(s, _)| s == size) {
            Some((_, n)) => *n += 1,
            None => seen.push((*size, 1)),
        }
    }
    if seen.is_empty() {
        return "none".into();
    }
    let each: Vec<String> = seen.iter().map(|((w, l), n)| format!("{n} of {} x {} um", um(*w), um(*l))).collect();
    each.join(" and ")
}

/// Every counted dummy of a part must have exactly the channel of the group's fingers.
fn dummy_sizes(report: &mut Report, g: &Group, row: (usize, usize), up: bool, ends: &Ends, channels: &[Channel]) {
    let sizes: Vec<Vec<(i64, i64)>> =
        ends.iter().map(|list| list.iter().map(|&c| (channels[c].width(), channels[c].length())).collect()).collect();
    let ok = sizes.iter().flatten().all(|&size| size == (g.w_finger_nm, g.l_nm));
    let (low, high) = if up { ("bottom", "top") } else { ("left", "right") };
    report.lines.push(format!(
        "dummy sizes {} row {} of {}: {low} {}, {high} {}, fingers {} x {} um: {}",
        g.name,
        row.0 + 1,
        row.1,
        tally(&sizes[0]),
        tally(&sizes[1]),
        um(g.w_finger_nm),
        um(g.l_nm),
        verdict(ok)
    ));
    let miss = format!("dummy sizes {}", g.name);
    if !ok && !report.misses.contains(&miss) {
        report.misses.push(miss);
    }
}

/// The gates of each row, from the outermost dummy counted at its low end to the outermost at
/// its high end, with every gate of the band between them. Rows come in the order of `parts`.
fn row_gates(parts: &[Part], counted: &[Ends]) -> Vec<Vec<usize>> {
    let mut rows: Vec<(&[usize], usize, usize)> = Vec::new();
    for (part, ends) in parts.iter().zip(counted) {
        let (from, to) = (part.first - ends[0].len(), part.last + ends[1].len());
        match rows.iter_mut().find(|(band, _, _)| *band == part.band.as_slice()) {
            Some((_, low, high)) => {
                *low = (*low).min(from);
                *high = (*high).max(to);
            }
            None => rows.push((&part.band, from, to)),
        }
    }
    rows.into_iter().map(|(band, from, to)| band[from..=to].to_vec()).collect()
}

/// Largest distance in nm between an edge of a gate and the mirror image of its partner about
/// the middle of the row, the k-th gate from one end paired with the k-th from the other.
fn asymmetry(spans: &[(i64, i64)]) -> i64 {
    let mut sorted = spans.to_vec();
    sorted.sort_unstable();
    let Some((&(first, _), &(_, last))) = sorted.first().zip(sorted.last()) else { return 0 };
    let twice = first + last;
    let n = sorted.len();
    (0..n)
        .map(|k| {
            let ((lo, hi), (mirror_lo, mirror_hi)) = (sorted[k], sorted[n - 1 - k]);
            (mirror_lo - (twice - hi)).abs().max((mirror_hi - (twice - lo)).abs())
        })
        .max()
        .unwrap_or(0)
}

/// The gates of one row must mirror about its middle and lie on the grid. A row without gates
/// cannot be judged, so it fails.
fn placement(report: &mut Report, g: &Group, row: (usize, usize), gates: &[&Channel]) {
    let spans: Vec<(i64, i64)> = gates.iter().map(|c| c.along()).collect();
    let extent = spans.iter().map(|s| s.0).min().zip(spans.iter().map(|s| s.1).max());
    let (figures, ok) = match extent {
        Some((low, high)) => {
            let worst = asymmetry(&spans);
            let off = gates.iter().filter(|c| !c.rect.on_grid()).count();
            let figures = format!(
                "{} from {} to {} um, largest asymmetry {worst} nm, {off} off the {} nm grid",
                count(gates.len(), "gate", "gates"),
                um(low),
                um(high),
                t::GRID
            );
            (figures, worst == 0 && off == 0)
        }
        None => ("no gates".to_string(), false),
    };
    report.lines.push(format!("placement {} row {} of {}: {figures}: {}", g.name, row.0 + 1, row.1, verdict(ok)));
    let miss = format!("placement {}", g.name);
    if !ok && !report.misses.contains(&miss) {
        report.misses.push(miss);
    }
}

/// The members along each part, one letter a finger, against the manifest's sequence.
fn pattern(report: &mut Report, g: &Group, found: &[Vec<usize>], parts: &[Part]) {
    let letter = |c: usize| {
        let member = found.iter().position(|list| list.contains(&c)).expect("parts hold members only");
        (b'A' + member as u8) as char
    };
    let drawn: Vec<String> = parts
        .iter()
        .map(|part| part.band[part.first..=part.last].iter().map(|&c| letter(c)).collect())
        .collect();
    let drawn = drawn.join("/");
    if drawn == g.sequence {
        report.lines.push(format!("pattern {}: {drawn} drawn as in the manifest: pass", g.name));
    } else {
        report.lines.push(format!("pattern {}: drawn {drawn}, the manifest has {}: FAIL", g.name, g.sequence));
        report.misses.push(format!("pattern {}", g.name));
    }
}

/// How the units of an array are joined between its ends, as drawn.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
enum Joined {
    Series,
    Parallel,
    /// Some units do not reach both ends.
    Open,
    Mixed,
}

impl Joined {
    fn phrase(self) -> &'static str {
        match self {
            Joined::Series => "in series",
            Joined::Parallel => "in parallel",
            Joined::Open => "with a chain that does not reach both ends",
            Joined::Mixed => "neither in series nor in parallel",
        }
    }
}

/// Bodies joined through unlabelled nets, kept where every labelled head is on an end of the
/// array. A component that reaches another labelled net belongs to another device.
fn array_bodies(a: &Array, bodies: &[Body]) -> Vec<Vec<usize>> {
    let mut sets = Sets::new(bodies.len());
    let mut first_on: HashMap<&str, usize> = HashMap::new();
    for (i, b) in bodies.iter().enumerate() {
        for head in b.heads.iter().filter(|h| !labelled(h)) {
            match first_on.get(head.as_str()) {
                Some(&j) => sets.join(i, j),
                None => {
                    first_on.insert(head, i);
                }
            }
        }
    }
    let mut components: BTreeMap<usize, Vec<usize>> = BTreeMap::new();
    for i in 0..bodies.len() {
        components.entry(sets.find(i)).or_default().push(i);
    }
    components
        .into_values()
        .filter(|c| {
            let named: Vec<&String> = c.iter().flat_map(|&i| bodies[i].heads.iter()).filter(|h| labelled(h)).collect();
            !named.is_empty() && named.iter().all(|h| a.ends.contains(h))
        })
        .collect()
}

/// How the components are joined, and their bodies in order: along the chain from the first
/// end when drawn in series, else along the row.
fn joined_as(a: &Array, components: &[Vec<usize>], bodies: &[Body]) -> (Joined, Vec<usize>) {
    let ends = [a.ends[0].as_str(), a.ends[1].as_str()];
    let mut order: Vec<usize> = components.iter().flatten().copied().collect();
    order.sort_by_key(|&i| (bodies[i].along(), bodies[i].across()));
    let between = |i: usize| {
        let [h0, h1] = &bodies[i].heads;
        (h0 == ends[0] && h1 == ends[1]) || (h0 == ends[1] && h1 == ends[0])
    };
    if components.iter().all(|c| c.len() == 1 && between(c[0])) {
        // a single unit between the ends is drawn either way
        let joined = if order.len() == 1 && a.wiring == Wiring::Series { Joined::Series } else { Joined::Parallel };
        return (joined, order);
    }
    if let [chain] = components {
        if let Some(path) = chain_order(chain, ends, bodies) {
            return (Joined::Series, path);
        }
    }
    let reaches = |c: &Vec<usize>| ends.iter().all(|e| c.iter().any(|&i| bodies[i].heads.iter().any(|h| h == e)));
    let joined = if components.iter().all(reaches) { Joined::Mixed } else { Joined::Open };
    (joined, order)
}

/// The bodies of a chain from the first end to the second, where the chain is a simple path:
/// each end on one head, and every other net on two.
fn chain_order(chain: &[usize], ends: [&str; 2], bodies: &[Body]) -> Option<Vec<usize>> {
    let mut degree: HashMap<&str, usize> = HashMap::new();
    for &i in chain {
        let [h0, h1] = &bodies[i].heads;
        if h0 == h1 {
            return None;
        }
        for head in [h0, h1] {
            *degree.entry(head.as_str()).or_default() += 1;
        }
    }
    let simple = degree.iter().all(|(net, n)| *n == if ends.contains(net) { 1 } else { 2 });
    if !simple || ends.iter().any(|e| !degree.contains_key(e)) {
        return None;
    }
    let mut order: Vec<usize> = Vec::new();
    let mut net = ends[0];
    while net != ends[1] {
        let next = *chain.iter().find(|&&i| !order.contains(&i) && bodies[i].heads.iter().any(|h| h == net))?;
        net = bodies[next].heads.iter().find(|h| *h != net).expect("heads differ");
        order.push(next);
    }
    Some(order)
}

/// The decisions of one array. Returns the bodies that its ring must hold: units and counted dummies.
fn array(report: &mut Report, a: &Array, components: &[Vec<usize>], bodies: &[Body]) -> Vec<Rect> {
    let (joined, order) = joined_as(a, components, bodies);
    unit_sizes(report, a, &order, bodies);
    let wanted = match a.wiring {
        Wiring::Series => Joined::Series,
        Wiring::Parallel => Joined::Parallel,
    };
    let ok = joined == wanted && order.len() == a.units as usize;
    report.lines.push(format!(
        "wiring {}: {} between {} and {} {}, the manifest has {} {}: {}",
        a.name,
        count(order.len(), "unit", "units"),
        a.ends[0],
        a.ends[1],
        joined.phrase(),
        a.units,
        wanted.phrase(),
        verdict(ok)
    ));
    if !ok {
        report.misses.push(format!("wiring {}", a.name));
    }

    let band = body_band(&order, bodies);
    let (first, last) = unit_row(report, a, &order, &band, bodies);
    let counted = array_dummies(report, a, &band, first, last, bodies);
    array_dummy_sizes(report, a, bodies[band[first]].vertical, &counted, bodies);
    order.iter().chain(counted.iter().flatten()).map(|&i| bodies[i].rect).collect()
}

fn unit_sizes(report: &mut Report, a: &Array, order: &[usize], bodies: &[Body]) {
    let wrong: Vec<String> = order
        .iter()
        .enumerate()
        .filter(|(_, &i)| bodies[i].width() != a.w_nm || bodies[i].length() != a.l_nm)
        .map(|(k, &i)| format!("{}_{} at {} is {} x {} um", a.device, k + 1, bodies[i].at(), um(bodies[i].width()), um(bodies[i].length())))
        .collect();
    let first = &bodies[order[0]];
    let equal = order.iter().all(|&i| bodies[i].width() == first.width() && bodies[i].length() == first.length());
    let mut drawn = count(order.len(), "unit", "units");
    if equal {
        drawn.push_str(&format!(" of {} x {} um", um(first.width()), um(first.length())));
    }
    let mut line = format!("sizes {}: {drawn}, the manifest has {} x {} um: {}", a.name, um(a.w_nm), um(a.l_nm), verdict(wrong.is_empty()));
    if !wrong.is_empty() {
        line.push_str(&format!(" ({})", wrong.join(", ")));
        report.misses.push(format!("sizes {}", a.name));
    }
    report.lines.push(line);
}

/// Bodies in the row of the units, in order along it: strips of the first unit's direction that
/// overlap the units along the current.
fn body_band(units: &[usize], bodies: &[Body]) -> Vec<usize> {
    let vertical = bodies[units[0]].vertical;
    let mine: Vec<&Body> = units.iter().map(|&i| &bodies[i]).filter(|b| b.vertical == vertical).collect();
    let low = mine.iter().map(|b| b.across().0).min().expect("the first unit is its own");
    let high = mine.iter().map(|b| b.across().1).max().expect("the first unit is its own");
    let mut band: Vec<usize> = (0..bodies.len())
        .filter(|&i| {
            let (p, q) = bodies[i].across();
            bodies[i].vertical == vertical && p < high && low < q
        })
        .collect();
    band.sort_by_key(|&i| bodies[i].along());
    band
}

/// The units must stand side by side, with no other body between them and none further apart
/// than the dummy reach. Returns the places of the outermost units in the band.
fn unit_row(report: &mut Report, a: &Array, order: &[usize], band: &[usize], bodies: &[Body]) -> (usize, usize) {
    let name = |i: usize| format!("{}_{}", a.device, order.iter().position(|&u| u == i).expect("a unit") + 1);
    let places: Vec<usize> = (0..band.len()).filter(|&k| order.contains(&band[k])).collect();
    let (first, last) = (places[0], *places.last().expect("a row has units"));
    let mut wrong = Vec::new();
    if places.len() < order.len() {
        wrong.push("the current of the units runs along x and along y".to_string());
    }
    if let Some(k) = (first..=last).find(|k| !places.contains(k)) {
        wrong.push(format!("a body at {} stands between them", bodies[band[k]].at()));
    }
    let widest = places.windows(2).map(|pair| (bodies[band[pair[1]]].along().0 - bodies[band[pair[0]]].along().1, pair[0], pair[1])).max_by_key(|(gap, _, _)| *gap);
    if let Some((gap, here, there)) = widest.filter(|(gap, _, _)| *gap > DUMMY_REACH) {
        wrong.push(format!("{} and {} are {} um apart", name(band[here]), name(band[there]), um(gap)));
    }
    let units = count(order.len(), "unit", "units");
    if wrong.is_empty() {
        report.lines.push(format!("row {}: {units} in one row, no other body between them: pass", a.name));
    } else {
        report.lines.push(format!("row {}: {units}: FAIL ({})", a.name, wrong.join(", ")));
        report.misses.push(format!("row {}", a.name));
    }
    (first, last)
}

/// Counts the dummies at both ends of the row of an array; returns the dummies counted.
fn array_dummies(report: &mut Report, a: &Array, band: &[usize], first: usize, last: usize, bodies: &[Body]) -> Ends {
    let mut ends: Ends = [Vec::new(), Vec::new()];
    for (end, step) in [(0usize, -1i64), (1, 1)] {
        let mut at = if end == 0 { first } else { last } as i64;
        loop {
            let next = at + step;
            if next < 0 || next >= band.len() as i64 {
                break;
            }
            let (here, there) = (&bodies[band[at as usize]], &bodies[band[next as usize]]);
            let apart = if step < 0 { here.along().0 - there.along().1 } else { there.along().0 - here.along().1 };
            if apart > DUMMY_REACH || !there.on(&a.rail) {
                break;
            }
            ends[end].push(band[next as usize]);
            at = next;
        }
    }
    let ok = ends.iter().all(|list| list.len() >= a.end_dummies as usize);
    let (low, high) = if bodies[band[first]].vertical { ("left", "right") } else { ("bottom", "top") };
    report.lines.push(format!(
        "dummies {}: {low} {}, {high} {} (need {}): {}",
        a.name,
        ends[0].len(),
        ends[1].len(),
        a.end_dummies,
        verdict(ok)
    ));
    if !ok {
        report.misses.push(format!("dummies {}", a.name));
    }
    ends
}

/// Every counted dummy body of an array must have exactly the size of its units.
fn array_dummy_sizes(report: &mut Report, a: &Array, vertical: bool, ends: &Ends, bodies: &[Body]) {
    let sizes: Vec<Vec<(i64, i64)>> =
        ends.iter().map(|list| list.iter().map(|&i| (bodies[i].width(), bodies[i].length())).collect()).collect();
    let ok = sizes.iter().flatten().all(|&size| size == (a.w_nm, a.l_nm));
    let (low, high) = if vertical { ("left", "right") } else { ("bottom", "top") };
    report.lines.push(format!(
        "dummy sizes {}: {low} {}, {high} {}, units {} x {} um: {}",
        a.name,
        tally(&sizes[0]),
        tally(&sizes[1]),
        um(a.w_nm),
        um(a.l_nm),
        verdict(ok)
    ));
    if !ok {
        report.misses.push(format!("dummy sizes {}", a.name));
    }
}

fn ring(report: &mut Report, r: &Ring, rects: &[Rect], pieces: &[TapPiece]) {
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
fn holes_and_inside(part: &[Rect], devices: &[Rect]) -> (usize, usize) {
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

#[cfg(test)]
mod tests {
    use super::*;

    fn channel(x: i64, y: i64, gate: &str, sides: [&str; 2]) -> Channel {
        Channel {
            rect: Rect::new(x, y, x + 1000, y + 2000),
            along_x: true,
            flavour: Flavour::Nmos,
            gate: gate.into(),
            sides: [sides[0].into(), sides[1].into()],
        }
    }

    fn group(members: usize) -> Group {
        let names: Vec<String> = (0..members).map(|i| format!("M{i}")).collect();
        Group {
            name: "trio".into(),
            kind: "interdigitated".into(),
            pattern: "ABC".into(),
            model: "sg13_hv_nmos".into(),
            devices: names.clone(),
            gates: names.iter().map(|n| format!("G{n}")).collect(),
            drains: names.iter().map(|n| format!("D{n}")).collect(),
            source: "S".into(),
            sources: Vec::new(),
            member_net: MemberNet::Gate,
            sequence: "ABC"[..members].into(),
            w_finger_nm: 2000,
            l_nm: 1000,
            fingers: 1,
            units: Vec::new(),
            rail: "VSS".into(),
            end_dummies: 1,
        }
    }

    #[test]
    fn centroid_reports_the_worst_member_in_either_order() {
        for xs in [[0, 5, 10], [0, 10, 5]] {
            let channels: Vec<Channel> = xs.iter().map(|&x| channel(x, 0, "G", ["S", "D"])).collect();
            let mut report = Report::default();
            centroid(&mut report, &group(3), &[vec![0], vec![1], vec![2]], &channels);
            assert_eq!(report.lines[0], "centroid trio: offset x 10.0 nm, y 0.0 nm (limit 5 nm): FAIL", "{xs:?}");
        }
        let channels: Vec<Channel> = [0, 5, -5].iter().map(|&y| channel(0, y, "G", ["S", "D"])).collect();
        let mut report = Report::default();
        centroid(&mut report, &group(3), &[vec![0], vec![1], vec![2]], &channels);
        assert_eq!(report.lines[0], "centroid trio: offset x 0.0 nm, y 5.0 nm (limit 5 nm): pass");
    }

    #[test]
    fn dummy_walk_stops_at_the_first_gate_off_the_rail() {
        // D D X M M, where X has its gate on the rail and one side on a signal
        let channels = vec![
            channel(0, 0, "VSS", ["VSS", "VSS"]),
            channel(1500, 0, "VSS", ["VSS", "VSS"]),
            channel(3000, 0, "VSS", ["VSS", "OUT"]),
            channel(4500, 0, "GM0", ["S", "DM0"]),
            channel(6000, 0, "GM1", ["S", "DM1"]),
            channel(7500, 0, "VSS", ["VSS", "VSS"]),
        ];
        let mut report = Report::default();
        let counted = dummies(&mut report, &group(2), &parts(&[vec![3], vec![4]], &channels), &channels);
        assert_eq!(report.lines[0], "dummies trio row 1 of 1: left 0, right 1 (need 1): FAIL");
        assert_eq!(counted, [[vec![], vec![5]]]);
    }

    #[test]
    fn a_row_parts_at_a_gap_or_a_foreign_gate() {
        let rail = || channel(0, 0, "VSS", ["VSS", "VSS"]);
        let at = |x: i64, c: Channel| Channel { rect: Rect::new(x, 0, x + 1000, 2000), ..c };
        let a = || channel(0, 0, "GM0", ["S", "DM0"]);
        let b = || channel(0, 0, "GM1", ["S", "DM1"]);
        // D A B . . . B A D: 3 um between the halves
        let split = vec![at(0, rail()), at(1500, a()), at(3000, b()), at(7000, b()), at(8500, a()), at(10000, rail())];
        let found = [vec![1, 4], vec![2, 3]];
        let mut report = Report::default();
        dummies(&mut report, &group(2), &parts(&found, &split), &split);
        assert_eq!(report.lines, [
            "dummies trio row 1 of 2: left 1, right 0 (need 1): FAIL",
            "dummy sizes trio row 1 of 2: left 1 of 2 x 1 um, right none, fingers 2 x 1 um: pass",
            "dummies trio row 2 of 2: left 0, right 1 (need 1): FAIL",
            "dummy sizes trio row 2 of 2: left none, right 1 of 2 x 1 um, fingers 2 x 1 um: pass"
        ]);
        pattern(&mut report, &Group { sequence: "AB/BA".into(), ..group(2) }, &found, &parts(&found, &split));
        assert_eq!(report.lines[4], "pattern trio: AB/BA drawn as in the manifest: pass");

        // the same halves 2 um apart with a gate of another net between them
        let foreign = vec![at(0, rail()), at(1500, a()), at(3000, b()), at(4500, channel(0, 0, "BIAS", ["S", "X"])), at(6000, b()), at(7500, a()), at(9000, rail())];
        let mut report = Report::default();
        dummies(&mut report, &group(2), &parts(&[vec![1, 5], vec![2, 4]], &foreign), &foreign);
        let counts: Vec<&String> = report.lines.iter().filter(|l| l.starts_with("dummies ")).collect();
        assert_eq!(counts.len(), 2);
        assert!(counts.iter().all(|l| l.ends_with("FAIL")), "{:?}", report.lines);

        // a narrower dummy inside the band and within reach counts
        let narrow = Channel { rect: Rect::new(4500, 500, 5500, 1500), ..rail() };
        let row = vec![at(0, rail()), at(1500, a()), at(3000, b()), narrow];
        let mut report = Report::default();
        dummies(&mut report, &group(2), &parts(&[vec![1], vec![2]], &row), &row);
        assert_eq!(report.lines[0], "dummies trio row 1 of 1: left 1, right 1 (need 1): pass");
        assert_eq!(report.lines[1], "dummy sizes trio row 1 of 1: left 1 of 2 x 1 um, right 1 of 1 x 1 um, fingers 2 x 1 um: FAIL");
        pattern(&mut report, &Group { sequence: "BA".into(), ..group(2) }, &[vec![1], vec![2]], &parts(&[vec![1], vec![2]], &row));
        assert_eq!(report.lines[2], "pattern trio: drawn AB, the manifest has BA: FAIL");
    }

    #[test]
    fn a_dummy_one_nm_narrower_than_the_fingers_fails() {
        let dummy = |x: i64, w: i64| Channel { rect: Rect::new(x, 0, x + 1000, w), ..channel(0, 0, "VSS", ["VSS", "VSS"]) };
        let channels = vec![
            dummy(0, 2000),
            dummy(1500, 1999),
            channel(3000, 0, "GM0", ["S", "DM0"]),
            channel(4500, 0, "GM1", ["S", "DM1"]),
            dummy(6000, 1999),
        ];
        let mut report = Report::default();
        let counted = dummies(&mut report, &Group { end_dummies: 2, ..group(2) }, &parts(&[vec![2], vec![3]], &channels), &channels);
        assert_eq!(counted, [[vec![1, 0], vec![4]]]);
        assert_eq!(
            report.lines[1],
            "dummy sizes trio row 1 of 1: left 1 of 1.999 x 1 um and 1 of 2 x 1 um, right 1 of 1.999 x 1 um, fingers 2 x 1 um: FAIL"
        );
        assert_eq!(report.misses, ["dummies trio", "dummy sizes trio"]);

        // rows that run up, and a part with no dummy at one end
        let mut report = Report::default();
        dummy_sizes(&mut report, &group(2), (1, 3), true, &[vec![0], vec![]], &channels);
        assert_eq!(report.lines[0], "dummy sizes trio row 2 of 3: bottom 1 of 2 x 1 um, top none, fingers 2 x 1 um: pass");
        assert!(report.misses.is_empty());

        let a = resistors(Wiring::Parallel, 1);
        let bodies = vec![unit(0, ["VSS", "VSS"]), Body { rect: Rect::new(2000, 0, 3000, 3999), ..unit(0, ["VSS", "VSS"]) }];
        let mut report = Report::default();
        array_dummy_sizes(&mut report, &a, true, &[vec![0], vec![1]], &bodies);
        assert_eq!(report.lines[0], "dummy sizes r1: left 1 of 1 x 4 um, right 1 of 1 x 3.999 um, units 1 x 4 um: FAIL");
        assert_eq!(report.misses, ["dummy sizes r1"]);
    }

    fn placed(xs: &[i64]) -> Vec<Channel> {
        xs.iter().map(|&x| channel(x, 0, "G", ["S", "D"])).collect()
    }

    fn placement_line(channels: &[Channel]) -> (String, Vec<String>) {
        let mut report = Report::default();
        placement(&mut report, &group(2), (0, 1), &channels.iter().collect::<Vec<_>>());
        (report.lines[0].clone(), report.misses)
    }

    #[test]
    fn placement_fails_one_nm_off_the_mirror_or_the_grid() {
        let (line, misses) = placement_line(&placed(&[0, 1500, 3000, 4500]));
        assert_eq!(line, "placement trio row 1 of 1: 4 gates from 0 to 5.5 um, largest asymmetry 0 nm, 0 off the 5 nm grid: pass");
        assert!(misses.is_empty());

        let (line, misses) = placement_line(&placed(&[0, 1501, 3000, 4500]));
        assert_eq!(line, "placement trio row 1 of 1: 4 gates from 0 to 5.5 um, largest asymmetry 1 nm, 1 off the 5 nm grid: FAIL");
        assert_eq!(misses, ["placement trio"]);

        // mirrored along the row, but one channel 1 nm off the grid across it
        let mut channels = placed(&[0, 1500, 3000, 4500]);
        channels[2].rect.y1 += 1;
        let (line, _) = placement_line(&channels);
        assert_eq!(line, "placement trio row 1 of 1: 4 gates from 0 to 5.5 um, largest asymmetry 0 nm, 1 off the 5 nm grid: FAIL");
    }

    #[test]
    fn placement_reports_the_worst_pair_in_either_order() {
        // the second gate 5 nm and the third 10 nm to the right, then the other way round
        for xs in [[0, 1505, 3010, 4500, 6000, 7500], [0, 1510, 3005, 4500, 6000, 7500]] {
            let (line, _) = placement_line(&placed(&xs));
            assert!(line.ends_with("6 gates from 0 to 8.5 um, largest asymmetry 10 nm, 0 off the 5 nm grid: FAIL"), "{xs:?}: {line}");
            let mut backwards: Vec<(i64, i64)> = xs.iter().map(|&x| (x, x + 1000)).collect();
            backwards.reverse();
            assert_eq!(asymmetry(&backwards), 10, "{xs:?}");
        }
    }

    #[test]
    fn placement_of_one_gate_passes_and_of_none_fails() {
        let (line, _) = placement_line(&placed(&[500]));
        assert_eq!(line, "placement trio row 1 of 1: 1 gate from 0.5 to 1.5 um, largest asymmetry 0 nm, 0 off the 5 nm grid: pass");
        let (line, misses) = placement_line(&[]);
        assert_eq!(line, "placement trio row 1 of 1: no gates: FAIL");
        assert_eq!(misses, ["placement trio"]);
        assert_eq!(asymmetry(&[]), 0);
    }

    #[test]
    fn a_row_in_two_parts_is_placed_from_its_outer_dummies() {
        let rail = |x: i64| channel(x, 0, "VSS", ["VSS", "VSS"]);
        // D D A B X B A D, where X is a foreign gate that parts the row
        let channels = vec![
            rail(0),
            rail(1500),
            channel(3000, 0, "GM0", ["S", "DM0"]),
            channel(4500, 0, "GM1", ["S", "DM1"]),
            channel(6000, 0, "BIAS", ["S", "X"]),
            channel(7500, 0, "GM1", ["S", "DM1"]),
            channel(9000, 0, "GM0", ["S", "DM0"]),
            rail(10_500),
        ];
        let rows = parts(&[vec![2, 6], vec![3, 5]], &channels);
        let counted = dummies(&mut Report::default(), &group(2), &rows, &channels);
        assert_eq!(row_gates(&rows, &counted), [vec![0, 1, 2, 3, 4, 5, 6, 7]]);
    }

    #[test]
    fn a_member_with_a_turned_gate_or_a_stray_source_misses() {
        let a = channel(0, 0, "GM0", ["S", "DM0"]);
        let b = channel(1500, 0, "GM1", ["DM1", "S"]);
        let mut report = Report::default();
        sizes(&mut report, &group(2), &[vec![0], vec![1]], &[a.clone(), b.clone()]);
        assert!(report.misses.is_empty(), "{:?}", report.lines);

        let turned = Channel { rect: Rect::new(1500, 0, 3500, 1000), along_x: false, ..b.clone() };
        let mut report = Report::default();
        sizes(&mut report, &group(2), &[vec![0], vec![1]], &[a.clone(), turned]);
        assert_eq!(report.misses, ["member trio M1"]);
        assert!(report.lines[1].ends_with("FAIL (gates of the group run in two directions)"), "{}", report.lines[1]);

        let stray = Channel { sides: ["DM1".into(), "X".into()], ..b };
        let mut report = Report::default();
        sizes(&mut report, &group(2), &[vec![0], vec![1]], &[a, stray]);
        assert_eq!(report.misses, ["member trio M1"]);
        assert!(report.lines[1].contains("has diffusion on DM1 and X, not DM1 and S"), "{}", report.lines[1]);
    }

    #[test]
    fn a_ring_closed_only_at_a_corner_is_open() {
        let device = Rect::new(2000, 2000, 3000, 3000);
        let closed = [
            Rect::new(0, 0, 5000, 500),
            Rect::new(0, 4500, 5000, 5000),
            Rect::new(0, 500, 500, 4500),
            Rect::new(4500, 500, 5000, 4500),
        ];
        assert_eq!(holes_and_inside(&closed, &[device]), (1, 1));
        // the right side moved out so that it meets the bottom only at a corner
        let cornered = [closed[0], Rect::new(0, 4500, 5500, 5000), closed[2], Rect::new(5000, 500, 5500, 4500)];
        assert_eq!(holes_and_inside(&cornered, &[device]), (0, 0));
        // a strap across the hole makes two holes
        let strapped = [closed[0], closed[1], closed[2], closed[3], Rect::new(500, 3500, 4500, 3700)];
        assert_eq!(holes_and_inside(&strapped, &[device]).0, 2);
    }

    #[test]
    fn an_open_part_inside_a_closed_ring_does_not_hide_it() {
        let tap = |r: Rect| TapPiece { rect: r, p_plus: true, net: "VSS".into() };
        let closed = vec![
            tap(Rect::new(0, 0, 10_000, 500)),
            tap(Rect::new(0, 9500, 10_000, 10_000)),
            tap(Rect::new(0, 500, 500, 9500)),
            tap(Rect::new(9500, 500, 10_000, 9500)),
        ];
        let open = vec![tap(Rect::new(1500, 1500, 8500, 2000)), tap(Rect::new(1500, 2000, 2000, 8000)), tap(Rect::new(8000, 2000, 8500, 8000))];
        let ring_spec = Ring { name: "r".into(), tap: "ptap".into(), net: "VSS".into(), encloses: vec!["g".into()] };
        let device = channel(4500, 4000, "G", ["S", "D"]).rect;
        for taps in [[closed.clone(), open.clone()].concat(), [open, closed].concat()] {
            let mut report = Report::default();
            ring(&mut report, &ring_spec, &[device], &taps);
            assert_eq!(report.lines[0], "ring r: ptap on VSS, 1 hole, 1 of 1 devices inside: pass");
        }
    }

    #[test]
    fn the_ring_is_the_part_that_holds_the_most_devices() {
        let inner = |x: i64| Channel { rect: Rect::new(x + 2000, 2000, x + 3000, 3000), ..channel(0, 0, "G", ["S", "D"]) };
        let loop_at = |x: i64| {
            vec![
                TapPiece { rect: Rect::new(x, 0, x + 5000, 500), p_plus: true, net: "VSS".into() },
                TapPiece { rect: Rect::new(x, 4500, x + 5000, 5000), p_plus: true, net: "VSS".into() },
                TapPiece { rect: Rect::new(x, 500, x + 500, 4500), p_plus: true, net: "VSS".into() },
                TapPiece { rect: Rect::new(x + 4500, 500, x + 5000, 4500), p_plus: true, net: "VSS".into() },
            ]
        };
        let ring_spec = Ring { name: "r".into(), tap: "ptap".into(), net: "VSS".into(), encloses: vec!["g".into()] };
        // one loop holds two devices, the other one; either listed first
        for first in [0, 20_000] {
            let second = 20_000 - first;
            let mut taps = loop_at(first);
            taps.extend(loop_at(second));
            let devices = [inner(0).rect, inner(20_000).rect, Rect::new(21_000, 1000, 21_500, 1500)];
            let mut report = Report::default();
            ring(&mut report, &ring_spec, &devices, &taps);
            assert_eq!(report.lines[0], "ring r: ptap on VSS, 1 hole, 2 of 3 devices inside: FAIL", "first loop at {first}");
        }
    }

    fn unit(x: i64, heads: [&str; 2]) -> Body {
        Body { rect: Rect::new(x, 0, x + 1000, 4000), vertical: true, heads: [heads[0].into(), heads[1].into()] }
    }

    fn resistors(wiring: Wiring, units: u32) -> Array {
        Array {
            name: "r1".into(),
            model: "rppd".into(),
            device: "R1".into(),
            ends: vec!["PB1".into(), "PB2".into()],
            wiring,
            w_nm: 1000,
            l_nm: 4000,
            units,
            rail: "VSS".into(),
            end_dummies: 1,
        }
    }

    fn joined_of(a: &Array, bodies: &[Body]) -> (Joined, Vec<usize>) {
        joined_as(a, &array_bodies(a, bodies), bodies)
    }

    #[test]
    fn a_serpentine_is_read_from_the_first_end_in_either_order() {
        let chain = vec![unit(0, ["PB1", "~1"]), unit(2000, ["~2", "~1"]), unit(4000, ["~2", "PB2"])];
        let series = resistors(Wiring::Series, 3);
        assert_eq!(joined_of(&series, &chain), (Joined::Series, vec![0, 1, 2]));
        let backwards: Vec<Body> = chain.iter().rev().cloned().collect();
        assert_eq!(joined_of(&series, &backwards), (Joined::Series, vec![2, 1, 0]));
        // the ends swapped in the manifest read the chain from the other side
        let swapped = Array { ends: vec!["PB2".into(), "PB1".into()], ..series.clone() };
        assert_eq!(joined_of(&swapped, &chain), (Joined::Series, vec![2, 1, 0]));

        let parallel = vec![unit(0, ["PB1", "PB2"]), unit(2000, ["PB2", "PB1"]), unit(4000, ["PB1", "PB2"])];
        assert_eq!(joined_of(&series, &parallel).0, Joined::Parallel);
        let single = vec![unit(0, ["PB1", "PB2"])];
        assert_eq!(joined_of(&series, &single).0, Joined::Series);
        assert_eq!(joined_of(&resistors(Wiring::Parallel, 1), &single).0, Joined::Parallel);

        let open = vec![unit(0, ["PB1", "~1"]), unit(2000, ["~2", "~1"]), unit(4000, ["~2", "~3"])];
        assert_eq!(joined_of(&series, &open).0, Joined::Open);
        let branched = vec![unit(0, ["PB1", "~1"]), unit(2000, ["~1", "PB2"]), unit(4000, ["~1", "PB2"])];
        assert_eq!(joined_of(&series, &branched).0, Joined::Mixed);
        let shorted = vec![unit(0, ["PB1", "PB1"]), unit(2000, ["PB1", "PB2"])];
        assert_eq!(joined_of(&series, &shorted).0, Joined::Open);
    }

    #[test]
    fn a_chain_that_reaches_another_label_is_left_out() {
        let a = resistors(Wiring::Series, 2);
        let bodies = vec![unit(0, ["PB1", "~1"]), unit(2000, ["~1", "PB2"]), unit(4000, ["PB1", "~5"]), unit(6000, ["~5", "OUT"])];
        assert_eq!(array_bodies(&a, &bodies), vec![vec![0, 1]]);
        let dummies = vec![unit(0, ["VSS", "VSS"]), unit(2000, ["PB1", "PB2"])];
        assert_eq!(array_bodies(&a, &dummies), vec![vec![1]]);
    }

    #[test]
    fn sizes_name_every_unit_off_the_manifest_in_either_order() {
        let a = resistors(Wiring::Parallel, 3);
        let long = Body { rect: Rect::new(2000, 0, 3000, 4005), ..unit(0, ["PB1", "PB2"]) };
        let short = Body { rect: Rect::new(4000, 0, 5000, 3995), ..unit(0, ["PB1", "PB2"]) };
        for (bodies, names) in [
            (vec![unit(0, ["PB1", "PB2"]), long.clone(), short.clone()], ["R1_2 at (2, 0) um is 1 x 4.005 um", "R1_3 at (4, 0) um is 1 x 3.995 um"]),
            (vec![unit(0, ["PB1", "PB2"]), short, long], ["R1_2 at (4, 0) um is 1 x 3.995 um", "R1_3 at (2, 0) um is 1 x 4.005 um"]),
        ] {
            let mut report = Report::default();
            unit_sizes(&mut report, &a, &[0, 1, 2], &bodies);
            assert_eq!(report.lines[0], format!("sizes r1: 3 units, the manifest has 1 x 4 um: FAIL ({})", names.join(", ")));
            assert_eq!(report.misses, ["sizes r1"]);
        }
        let exact = vec![unit(0, ["PB1", "PB2"]), unit(2000, ["PB1", "PB2"])];
        let mut report = Report::default();
        unit_sizes(&mut report, &a, &[0, 1], &exact);
        assert_eq!(report.lines[0], "sizes r1: 2 units of 1 x 4 um, the manifest has 1 x 4 um: pass");
    }

    #[test]
    fn a_row_of_units_names_its_widest_gap_in_either_order() {
        let a = resistors(Wiring::Parallel, 3);
        // gaps of 2.5 um and 3 um between the units, either first
        for (xs, named) in [([0, 3500, 7500], "R1_2 and R1_3 are 3 um apart"), ([0, 4000, 7500], "R1_1 and R1_2 are 3 um apart")] {
            let bodies: Vec<Body> = xs.iter().map(|&x| unit(x, ["PB1", "PB2"])).collect();
            let mut report = Report::default();
            let band = body_band(&[0, 1, 2], &bodies);
            unit_row(&mut report, &a, &[0, 1, 2], &band, &bodies);
            assert_eq!(report.lines[0], format!("row r1: 3 units: FAIL ({named})"), "{xs:?}");
        }
        // 2 um apart is within reach, a foreign body between them is not
        let bodies = vec![unit(0, ["PB1", "PB2"]), unit(3000, ["PB1", "PB2"])];
        let mut report = Report::default();
        unit_row(&mut report, &a, &[0, 1], &body_band(&[0, 1], &bodies), &bodies);
        assert_eq!(report.lines[0], "row r1: 2 units in one row, no other body between them: pass");
        let bodies = vec![unit(0, ["PB1", "PB2"]), Body { rect: Rect::new(1500, 1000, 2000, 3000), ..unit(0, ["X", "Y"]) }, unit(3000, ["PB1", "PB2"])];
        let mut report = Report::default();
        unit_row(&mut report, &a, &[0, 2], &body_band(&[0, 2], &bodies), &bodies);
        assert_eq!(report.lines[0], "row r1: 2 units: FAIL (a body at (1.5, 1) um stands between them)");
    }

    #[test]
    fn the_dummy_walk_of_an_array_stops_at_the_first_body_off_the_rail() {
        let a = resistors(Wiring::Parallel, 2);
        // D D X U U D, where X has one head on the rail
        let bodies = vec![
            unit(0, ["VSS", "VSS"]),
            unit(2000, ["VSS", "VSS"]),
            unit(4000, ["VSS", "OUT"]),
            unit(6000, ["PB1", "PB2"]),
            unit(8000, ["PB1", "PB2"]),
            unit(10_000, ["VSS", "VSS"]),
        ];
        let band = body_band(&[3, 4], &bodies);
        let mut report = Report::default();
        let counted = array_dummies(&mut report, &a, &band, 3, 4, &bodies);
        assert_eq!(report.lines[0], "dummies r1: left 0, right 1 (need 1): FAIL");
        assert_eq!(counted, [vec![], vec![5]]);
        // turned a quarter, the row runs up
        let turned: Vec<Body> = bodies
            .iter()
            .map(|b| Body { rect: Rect::new(0, b.rect.x0, 4000, b.rect.x1), vertical: false, heads: b.heads.clone() })
            .collect();
        let mut report = Report::default();
        array_dummies(&mut report, &Array { end_dummies: 0, ..a }, &body_band(&[3, 4], &turned), 3, 4, &turned);
        assert_eq!(report.lines[0], "dummies r1: bottom 0, top 1 (need 0): pass");
    }
}
