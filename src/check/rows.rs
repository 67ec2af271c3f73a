use std::collections::BTreeMap;

use super::devices::Channel;
use super::dummies::Ends;
use super::{Report, DUMMY_REACH};
use crate::views::intent::Group;

/// A run of member gates along one band, with no other gate between them and none further
/// apart than the dummy reach.
pub(super) struct Part {
    /// The row runs along y (horizontal gates).
    pub(super) up: bool,
    /// Every gate of the band in order along the row, and the run's first and last place in it.
    pub(super) band: Vec<usize>,
    pub(super) first: usize,
    pub(super) last: usize,
}

pub(super) fn gap(channels: &[Channel], before: usize, after: usize) -> i64 {
    channels[after].along().0 - channels[before].along().1
}

pub(super) fn parts(found: &[Vec<usize>], channels: &[Channel]) -> Vec<Part> {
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

/// The gates of each row, from the outermost dummy counted at its low end to the outermost at
/// its high end, with every gate of the band between them. Rows come in the order of `parts`.
pub(super) fn row_gates(parts: &[Part], counted: &[Ends]) -> Vec<Vec<usize>> {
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

/// The members along each part, one letter a finger, against the manifest's sequence.
pub(super) fn pattern(report: &mut Report, g: &Group, found: &[Vec<usize>], parts: &[Part]) {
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
