use super::devices::Channel;
use super::Report;
use crate::layout::geom::um;
use crate::views::intent::{Group, MemberNet};

pub(super) fn is_member(c: &Channel, g: &Group, i: usize) -> bool {
    if c.flavour.model() != g.model {
        return false;
    }
    match g.member_net {
        MemberNet::Gate => c.gate == g.gates[i],
        MemberNet::Drain => c.gate == g.gates[i] && c.sides.contains(&g.drains[i]),
        MemberNet::Source => c.gate == g.gates[i] && c.sides.iter().any(|s| s == g.source_of(i)),
    }
}

pub(super) fn sizes(report: &mut Report, g: &Group, found: &[Vec<usize>], channels: &[Channel]) {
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
pub(super) fn weighted(fingers: &[&Channel]) -> (i128, i128, i128) {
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
