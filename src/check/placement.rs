use super::devices::Channel;
use super::{count, verdict, Report};
use crate::layout::geom::um;
use crate::layout::tech::GRID;
use crate::views::intent::Group;

/// Largest distance in nm between an edge of a gate and the mirror image of its partner about
/// the middle of the row, the k-th gate from one end paired with the k-th from the other.
pub(super) fn asymmetry(spans: &[(i64, i64)]) -> i64 {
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
pub(super) fn placement(report: &mut Report, g: &Group, row: (usize, usize), gates: &[&Channel]) {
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
                GRID
            );
            (figures, worst == 0 && off == 0)
        }
        None => ("no gates".to_string(), false),
    };
    report.lines.push(format!("placement {} row {} of {}: {figures}: {}", g.name, row.0 + 1, row.1, verdict(ok)));
    if !ok {
        report.miss(format!("placement {}", g.name));
    }
}
