use super::devices::Channel;
use super::rows::{gap, Part};
use super::{verdict, Report, DUMMY_REACH};
use crate::layout::geom::um;
use crate::views::intent::Group;

/// Dummies counted at the low and the high end of a part or an array, each list from the inside out.
pub(super) type Ends = [Vec<usize>; 2];

/// Counts the dummies at both ends of every part of every row and checks their sizes; returns
/// the dummies counted, part by part.
pub(super) fn dummies(report: &mut Report, g: &Group, parts: &[Part], channels: &[Channel]) -> Vec<Ends> {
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
        if !ok {
            report.miss(format!("dummies {}", g.name));
        }
        dummy_sizes(report, g, (k, parts.len()), part.up, &ends, channels);
        counted.push(ends);
    }
    counted
}

/// Sizes at one end with their counts, in the order the walk met them.
pub(super) fn tally(sizes: &[(i64, i64)]) -> String {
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
pub(super) fn dummy_sizes(report: &mut Report, g: &Group, row: (usize, usize), up: bool, ends: &Ends, channels: &[Channel]) {
    let sizes = ends.clone().map(|list| list.iter().map(|&c| (channels[c].width(), channels[c].length())).collect());
    let (low, high) = if up { ("bottom", "top") } else { ("left", "right") };
    let subject = format!("{} row {} of {}", g.name, row.0 + 1, row.1);
    sizes_line(report, &subject, [low, high], &sizes, ("fingers", g.w_finger_nm, g.l_nm), &g.name);
}

/// The dummy-size line of a part or an array: the sizes met at each end against the size of
/// the fingers or units they end.
pub(super) fn sizes_line(
    report: &mut Report,
    subject: &str,
    sides: [&str; 2],
    sizes: &[Vec<(i64, i64)>; 2],
    (of, w, l): (&str, i64, i64),
    name: &str,
) {
    let ok = sizes.iter().flatten().all(|&size| size == (w, l));
    report.lines.push(format!(
        "dummy sizes {subject}: {} {}, {} {}, {of} {} x {} um: {}",
        sides[0],
        tally(&sizes[0]),
        sides[1],
        tally(&sizes[1]),
        um(w),
        um(l),
        verdict(ok)
    ));
    if !ok {
        report.miss(format!("dummy sizes {name}"));
    }
}
