//! Second methods beside the sign-off figures: the table signoff wrote, and decks at a corner.

use crate::ngspice::Corner;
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
        } else if line.trim() == ".include views/spice/ota.spice" {
            cell = true;
            format!(".include {netlist}")
        } else {
            line.replace("{vdd}", &corner.vdd.to_string())
        };
        out.push_str(&line);
        out.push('\n');
    }
    if !(mos && res && cell) {
        return Err(Error::new("deck lacks the typical .lib lines or the include of views/spice/ota.spice"));
    }
    Ok(out)
}
