use super::devices::Channel;
use super::sizes::weighted;
use super::{verdict, Report, CENTROID_LIMIT};
use crate::views::intent::Group;

pub(super) fn centroid(report: &mut Report, g: &Group, found: &[Vec<usize>], channels: &[Channel]) {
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
