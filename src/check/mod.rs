//! The intent check: reads a cell's GDS and its manifest, and proves centroids, dummies, rppd arrays and rings.

use std::collections::HashMap;
use std::path::Path;

use crate::layout::geom::Rect;
use crate::views::intent::{Manifest, MemberNet};
use crate::Error;

/// Centroids of the members of a group must agree within one grid step.
pub const CENTROID_LIMIT: i64 = 5;
/// A dummy must lie within this edge-to-edge distance of the gate or rppd body before it in its row.
pub const DUMMY_REACH: i64 = 2000;

mod arrays;
mod centroid;
mod devices;
mod dummies;
mod gds;
mod geometry;
mod placement;
mod rings;
mod rows;
mod sizes;

use arrays::{array, array_bodies};
use centroid::centroid;
use devices::{extract, Channel, Flavour};
use dummies::dummies;
use gds::read_gds;
use placement::placement;
use rings::ring;
use rows::{parts, pattern, row_gates};
use sizes::{is_member, sizes};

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

    /// Name a failed decision once, however many of its lines fail.
    fn miss(&mut self, decision: String) {
        if !self.misses.contains(&decision) {
            self.misses.push(decision);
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

#[cfg(test)]
mod tests;
