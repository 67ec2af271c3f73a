use std::collections::{BTreeMap, HashMap};

use super::devices::{labelled, Body};
use super::dummies::{sizes_line, Ends};
use super::geometry::Sets;
use super::{count, verdict, Report, DUMMY_REACH};
use crate::layout::geom::{um, Rect};
use crate::views::intent::{Array, Wiring};

/// How the units of an array are joined between its ends, as drawn.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub(super) enum Joined {
    Series,
    Parallel,
    /// Some units do not reach both ends.
    Open,
    Mixed,
}

impl Joined {
    pub(super) fn phrase(self) -> &'static str {
        match self {
            Joined::Series => "in series",
            Joined::Parallel => "in parallel",
            Joined::Open => "with a chain that does not reach both ends",
            Joined::Mixed => "neither in series nor in parallel",
        }
    }
}

/// Bodies joined through unlabelled nets, kept where every labelled head is on an end of the
/// array. A component that reaches another labelled net belongs to another device. Where one end
/// is the rail, a component with every head on the rail is a dummy, and is left out.
pub(super) fn array_bodies(a: &Array, bodies: &[Body]) -> Vec<Vec<usize>> {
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
            named.iter().all(|h| a.ends.contains(h)) && named.iter().any(|h| **h != a.rail)
        })
        .collect()
}

/// How the components are joined, and their bodies in order: along the chain from the first
/// end when drawn in series, else along the row.
pub(super) fn joined_as(a: &Array, components: &[Vec<usize>], bodies: &[Body]) -> (Joined, Vec<usize>) {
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
pub(super) fn chain_order(chain: &[usize], ends: [&str; 2], bodies: &[Body]) -> Option<Vec<usize>> {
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
pub(super) fn array(report: &mut Report, a: &Array, components: &[Vec<usize>], bodies: &[Body]) -> Vec<Rect> {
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

pub(super) fn unit_sizes(report: &mut Report, a: &Array, order: &[usize], bodies: &[Body]) {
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
pub(super) fn body_band(units: &[usize], bodies: &[Body]) -> Vec<usize> {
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
pub(super) fn unit_row(report: &mut Report, a: &Array, order: &[usize], band: &[usize], bodies: &[Body]) -> (usize, usize) {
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
pub(super) fn array_dummies(report: &mut Report, a: &Array, band: &[usize], first: usize, last: usize, bodies: &[Body]) -> Ends {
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
pub(super) fn array_dummy_sizes(report: &mut Report, a: &Array, vertical: bool, ends: &Ends, bodies: &[Body]) {
    let sizes = ends.clone().map(|list| list.iter().map(|&i| (bodies[i].width(), bodies[i].length())).collect());
    let sides = if vertical { ["left", "right"] } else { ["bottom", "top"] };
    sizes_line(report, &a.name, sides, &sizes, ("units", a.w_nm, a.l_nm), &a.name);
}
