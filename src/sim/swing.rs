//! The ends of the output swing, from the points that the swing bench prints.

use crate::Error;

/// OUT must lie this close to its target (V) for a point to count as held by the servo.
pub const HELD: f64 = 1e-3;

#[derive(Clone, Debug, PartialEq)]
pub struct Point {
    pub index: usize,
    pub target: f64,
    pub out: f64,
    pub gain_db: f64,
}

impl Point {
    fn meets(&self, min_gain_db: f64) -> bool {
        self.gain_db >= min_gain_db && (self.out - self.target).abs() <= HELD
    }
}

fn number(text: &str, line: &str) -> Result<f64, Error> {
    let value: f64 = text.parse().map_err(|_| Error::new(format!("'{text}' is not a number in '{line}'")))?;
    if value.is_finite() {
        Ok(value)
    } else {
        Err(Error::new(format!("{value} in '{line}'")))
    }
}

fn point(line: &str) -> Result<Point, Error> {
    let garbled = || Error::new(format!("cannot read '{line}' as 'swing point N: target T V, out O V, gain G dB'"));
    let rest = line.strip_prefix("swing point ").ok_or_else(garbled)?;
    let (index, rest) = rest.split_once(": target ").ok_or_else(garbled)?;
    let (target, rest) = rest.split_once(" V, out ").ok_or_else(garbled)?;
    let (out, rest) = rest.split_once(" V, gain ").ok_or_else(garbled)?;
    let gain = rest.strip_suffix(" dB").ok_or_else(garbled)?;
    Ok(Point {
        index: index.parse().map_err(|_| garbled())?,
        target: number(target, line)?,
        out: number(out, line)?,
        gain_db: number(gain, line)?,
    })
}

/// Every point of the log, by index. The count that the bench announced must be there, each index once.
pub fn read_points(log: &str) -> Result<Vec<Point>, Error> {
    let mut count = None;
    let mut points = Vec::new();
    for line in log.lines().map(str::trim) {
        if let Some(n) = line.strip_prefix("swing points ") {
            if count.is_some() {
                return Err(Error::new("the log announces the sweep twice"));
            }
            count = Some(n.parse::<usize>().map_err(|_| Error::new(format!("cannot read the count in '{line}'")))?);
        } else if line.starts_with("swing point ") {
            points.push(point(line)?);
        }
    }
    let count = count.ok_or_else(|| Error::new("the log has no 'swing points' line"))?;
    points.sort_by_key(|p| p.index);
    for (expected, p) in points.iter().enumerate() {
        if p.index != expected {
            return Err(Error::new(format!("point {expected} is missing or repeated")));
        }
    }
    if points.len() != count {
        return Err(Error::new(format!("{} of {count} points in the log", points.len())));
    }
    Ok(points)
}

#[derive(Clone, Debug, PartialEq)]
pub struct Ends {
    pub low: Point,
    pub high: Point,
}

/// The lowest and the highest point reached from the middle of the sweep without passing a point
/// whose gain falls under `min_gain_db` or whose OUT the servo did not hold.
pub fn ends(points: &[Point], min_gain_db: f64) -> Result<Ends, Error> {
    let mut sorted = points.to_vec();
    sorted.sort_by(|a, b| a.target.total_cmp(&b.target));
    if sorted.len() < 2 {
        return Err(Error::new(format!("{} points, too few for a sweep", sorted.len())));
    }
    if let Some(pair) = sorted.windows(2).find(|pair| pair[1].target - pair[0].target < 1e-6) {
        return Err(Error::new(format!("points {} and {} share the target {} V", pair[0].index, pair[1].index, pair[0].target)));
    }

    let centre = (sorted[0].target + sorted[sorted.len() - 1].target) / 2.0;
    let middle = (0..sorted.len())
        .min_by(|&a, &b| (sorted[a].target - centre).abs().total_cmp(&(sorted[b].target - centre).abs()))
        .expect("points exist");
    let m = &sorted[middle];
    if !m.meets(min_gain_db) {
        return Err(Error::new(format!(
            "at the middle of the sweep (target {} V) OUT is {} V and the gain {} dB, so no swing meets {min_gain_db} dB",
            m.target, m.out, m.gain_db
        )));
    }

    let mut low = middle;
    while low > 0 && sorted[low - 1].meets(min_gain_db) {
        low -= 1;
    }
    let mut high = middle;
    while high + 1 < sorted.len() && sorted[high + 1].meets(min_gain_db) {
        high += 1;
    }
    Ok(Ends { low: sorted[low].clone(), high: sorted[high].clone() })
}

#[cfg(test)]
mod tests {
    use super::*;

    fn line(index: usize, target: f64, out: f64, gain: f64) -> String {
        format!("swing point {index}: target {target} V, out {out} V, gain {gain} dB")
    }

    fn log(gains: &[f64]) -> String {
        let mut text = format!("swing points {}\n", gains.len());
        for (i, gain) in gains.iter().enumerate() {
            let target = 0.2 + 0.05 * i as f64;
            text.push_str(&line(i, target, target + 2e-6, *gain));
            text.push('\n');
        }
        text
    }

    fn found(gains: &[f64]) -> (f64, f64) {
        let e = ends(&read_points(&log(gains)).unwrap(), 70.0).unwrap();
        (e.low.target, e.high.target)
    }

    #[test]
    fn reads_the_bench_lines() {
        let text = "noise\nswing points 2\nswing point 1: target 0.25 V, out 0.25022 V, gain 32.272 dB\n\
                    swing point 0: target 0.2 V, out 0.200434 V, gain 22.6786 dB\n";
        let points = read_points(text).unwrap();
        assert_eq!(points[0], Point { index: 0, target: 0.2, out: 0.200434, gain_db: 22.6786 });
        assert_eq!(points[1].gain_db, 32.272);
    }

    #[test]
    fn a_point_just_under_the_row_ends_the_swing() {
        let (low, high) = found(&[60.0, 69.999, 75.0, 80.0, 75.0, 70.0, 60.0]);
        assert!((low - 0.3).abs() < 1e-9 && (high - 0.45).abs() < 1e-9, "{low} {high}");
        let (low, high) = found(&[60.0, 70.0, 75.0, 80.0, 75.0, 69.999, 60.0]);
        assert!((low - 0.25).abs() < 1e-9 && (high - 0.4).abs() < 1e-9, "{low} {high}");
    }

    #[test]
    fn ends_do_not_depend_on_the_order_of_the_lines() {
        let gains = [50.0, 72.0, 80.0, 85.0, 80.0, 74.0, 71.0, 40.0];
        let forward = log(&gains);
        let mut lines: Vec<&str> = forward.lines().collect();
        lines[1..].reverse();
        let backward = lines.join("\n");
        let a = ends(&read_points(&forward).unwrap(), 70.0).unwrap();
        let b = ends(&read_points(&backward).unwrap(), 70.0).unwrap();
        assert_eq!(a, b);
        assert_eq!((a.low.index, a.high.index), (1, 6));
    }

    #[test]
    fn a_passing_point_past_a_failing_one_does_not_count() {
        let (low, high) = found(&[75.0, 60.0, 80.0, 85.0, 80.0, 60.0, 75.0]);
        assert!((low - 0.3).abs() < 1e-9 && (high - 0.4).abs() < 1e-9, "{low} {high}");
    }

    #[test]
    fn a_point_the_servo_did_not_hold_fails() {
        let mut text = log(&[75.0, 80.0, 85.0, 80.0, 75.0]);
        text = text.replace(&line(0, 0.2, 0.2 + 2e-6, 75.0), &line(0, 0.2, 0.2011, 75.0));
        let e = ends(&read_points(&text).unwrap(), 70.0).unwrap();
        assert_eq!((e.low.index, e.high.index), (1, 4));
    }

    #[test]
    fn a_middle_under_the_row_is_an_error() {
        let points = read_points(&log(&[75.0, 80.0, 65.0, 80.0, 75.0])).unwrap();
        assert!(ends(&points, 70.0).unwrap_err().0.contains("no swing"));
    }

    #[test]
    fn missing_or_garbled_logs_fail() {
        assert!(read_points("").is_err());
        assert!(read_points(&log(&[80.0, 80.0]).replace("swing points 2", "swing points 3")).is_err());
        assert!(read_points(&log(&[80.0, 80.0]).replace("gain 80 dB", "gain nan dB")).is_err());
        assert!(read_points(&log(&[80.0, 80.0]).replace("point 1:", "point 0:")).is_err());
        assert!(read_points(&log(&[80.0, 80.0]).replace(", out ", ", output ")).is_err());
        assert!(read_points(&format!("{}swing points 2\n", log(&[80.0, 80.0]))).is_err());
        assert!(ends(&read_points(&log(&[80.0])).unwrap(), 70.0).is_err());
    }
}
