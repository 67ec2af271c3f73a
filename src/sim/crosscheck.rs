//! Second methods beside the sign-off figures: the table signoff wrote, and decks at a corner.

use crate::sim::ngspice::Corner;
use crate::Error;

/// One line of the sign-off's values.csv.
#[derive(Clone, Debug, PartialEq)]
pub struct Value {
    pub row: String,
    pub place: String,
    pub value: f64,
    pub unit: String,
    pub netlist: String,
}

fn fields(line: &str) -> Result<Vec<String>, Error> {
    let mut out = Vec::new();
    let mut field = String::new();
    let mut quoted = false;
    let mut chars = line.chars().peekable();
    while let Some(c) = chars.next() {
        match c {
            '"' if quoted && chars.peek() == Some(&'"') => {
                field.push('"');
                chars.next();
            }
            '"' => quoted = !quoted,
            ',' if !quoted => out.push(std::mem::take(&mut field)),
            _ => field.push(c),
        }
    }
    if quoted {
        return Err(Error::new(format!("unclosed quote in '{line}'")));
    }
    out.push(field);
    Ok(out)
}

/// Read values.csv; a missing header, a short line or a value that is not a number is an error.
pub fn read_values(text: &str) -> Result<Vec<Value>, Error> {
    let mut lines = text.lines();
    let header = lines.next().ok_or_else(|| Error::new("values.csv is empty"))?;
    if fields(header)? != ["row", "where", "value", "unit", "netlist"] {
        return Err(Error::new(format!("values.csv: unexpected header '{header}'")));
    }
    let mut values = Vec::new();
    for (n, line) in lines.enumerate() {
        if line.trim().is_empty() {
            continue;
        }
        let f = fields(line)?;
        if f.len() != 5 {
            return Err(Error::new(format!("values.csv:{}: {} fields in '{line}'", n + 2, f.len())));
        }
        let value: f64 = f[2]
            .parse()
            .map_err(|_| Error::new(format!("values.csv:{}: '{}' is not a number", n + 2, f[2])))?;
        if !value.is_finite() {
            return Err(Error::new(format!("values.csv:{}: {value}", n + 2)));
        }
        values.push(Value { row: f[0].clone(), place: f[1].clone(), value, unit: f[3].clone(), netlist: f[4].clone() });
    }
    Ok(values)
}

/// The values of one row at one place on one netlist, in the order signoff wrote them.
pub fn pick(values: &[Value], row: &str, place: &str, netlist: &str) -> Result<Vec<f64>, Error> {
    let found: Vec<f64> = values
        .iter()
        .filter(|v| v.row == row && v.place == place && v.netlist == netlist)
        .map(|v| v.value)
        .collect();
    if found.is_empty() {
        return Err(Error::new(format!("values.csv has no {row} at {place} on the {netlist}")));
    }
    Ok(found)
}

/// A deck written for the typical corner, moved to `corner`, with the cell taken from `netlist`.
pub fn at_corner(template: &str, corner: &Corner, netlist: &str) -> Result<String, Error> {
    let mut lines = template.lines();
    let title = lines.next().ok_or_else(|| Error::new("deck is empty"))?;
    let mut out = format!("{title}\n.temp {}\n", corner.temp);
    let (mut mos, mut res, mut cell) = (false, false, false);
    for line in lines {
        let line = if line.trim() == ".lib cornerMOShv.lib mos_tt" {
            mos = true;
            format!(".lib cornerMOShv.lib mos_{}", corner.process)
        } else if line.trim() == ".lib cornerRES.lib res_typ" {
            res = true;
            format!(".lib cornerRES.lib res_{}", corner.res)
        } else if line.trim().starts_with(".include views/spice/") && line.trim().ends_with(".spice") && !cell {
            cell = true;
            format!(".include {netlist}")
        } else {
            line.replace("{vdd}", &corner.vdd.to_string())
        };
        out.push_str(&line);
        out.push('\n');
    }
    if !(mos && res && cell) {
        return Err(Error::new("deck lacks the typical .lib lines or the include of a cell under views/spice"));
    }
    Ok(out)
}

fn spice_number(text: &str) -> Option<f64> {
    if let Ok(value) = text.parse::<f64>() {
        return Some(value);
    }
    let lower = text.to_ascii_lowercase();
    let scales = [("meg", 1e6), ("f", 1e-15), ("p", 1e-12), ("n", 1e-9), ("u", 1e-6), ("m", 1e-3), ("k", 1e3)];
    scales
        .iter()
        .find_map(|(suffix, scale)| lower.strip_suffix(suffix).and_then(|m| m.parse::<f64>().ok()).map(|m| m * scale))
}

/// Total capacitance in farads of the capacitors that have `net` at one end, in an extracted netlist.
/// Every capacitor line is read, so a garbled one anywhere is an error, and so is a net with none.
pub fn net_capacitance(netlist: &str, net: &str) -> Result<f64, Error> {
    // an extraction with resistance splits a net into NET, NET__1, NET__2 and so on
    let on_net = |node: &str| {
        let node = node.to_ascii_lowercase();
        let net = net.to_ascii_lowercase();
        node == net || node.strip_prefix(&net).and_then(|rest| rest.strip_prefix("__")).is_some_and(|n| !n.is_empty())
    };

    // continuation lines
    let mut statements: Vec<(usize, String)> = Vec::new();
    for (n, line) in netlist.lines().enumerate() {
        match (line.strip_prefix('+'), statements.last_mut()) {
            (Some(rest), Some((_, last))) => {
                last.push(' ');
                last.push_str(rest);
            }
            (Some(_), None) => return Err(Error::new(format!("netlist:{}: continuation with nothing before it", n + 1))),
            (None, _) => statements.push((n + 1, line.to_string())),
        }
    }

    let mut total = 0.0;
    let mut found = 0;
    for (n, line) in &statements {
        let words: Vec<&str> = line.split_whitespace().collect();
        if !words.first().is_some_and(|w| w.starts_with(['c', 'C'])) {
            continue;
        }
        if words.len() != 4 {
            return Err(Error::new(format!("netlist:{n}: capacitor line '{line}' is not NAME NODE NODE VALUE")));
        }
        let value = spice_number(words[3])
            .filter(|v| v.is_finite() && *v >= 0.0)
            .ok_or_else(|| Error::new(format!("netlist:{n}: '{}' is not a capacitance", words[3])))?;
        if on_net(words[1]) != on_net(words[2]) {
            total += value;
            found += 1;
        }
    }
    if found == 0 {
        return Err(Error::new(format!("the netlist has no capacitor on net {net}")));
    }
    Ok(total)
}
