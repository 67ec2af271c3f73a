//! One bit of the trim-fuse read path drawn whole from its signed-off cells: `fuse_read` on the
//! left and `fuse_comparator` on the right, bottoms level, with F, READ, REF and CLK on Metal3
//! columns in the space between them.

use crate::cells::ota::{check_spacing, merged_manifest, Placed};
use crate::cells::shared::centre;
use crate::cells::{self, OtaSizes};
use crate::design::fuse::PORTS;
use crate::layout::geom::{grid_floor, Point, Rect};
use crate::layout::route;
use crate::layout::tech::{Layer, METAL1, METAL3, METAL4};
use crate::layout::{Direction, Layout};
use crate::views::CellView;
use crate::Error;

/// Space between the two cells, outline to outline, which holds the four columns.
pub const GAP: i64 = 4_000;
/// Column pitch in the space, and the first column's distance from the read path's outline.
const COLUMN_PITCH: i64 = 800;
const FIRST_COLUMN: i64 = 800;
/// Length of a port on a column at the bottom edge.
const PORT_LENGTH: i64 = 1_000;
/// Most of a ring's side that a supply strap across the space covers.
const STRAP: i64 = 2_000;

/// The tallest Metal1 side of a ring on `net`, the rightmost or the leftmost.
fn ring_side(placed: &Placed, net: &str, rightmost: bool) -> Result<Rect, Error> {
    let sides = placed
        .layout
        .shapes
        .iter()
        .filter(|s| s.layer == METAL1 && s.net.as_deref() == Some(net) && s.rect.height() > 5 * s.rect.width() && s.rect.height() > 3_000)
        .map(|s| s.rect);
    let found = if rightmost { sides.max_by_key(|r| r.x1) } else { sides.min_by_key(|r| r.x0) };
    found.ok_or_else(|| Error::new(format!("fuse_bit: no ring side on {net} in {}", placed.cell)))
}

/// A Metal1 strap across the space between two ring sides of one net, where they face each other.
fn strap(layout: &mut Layout, net: &str, left: Rect, right: Rect) -> Result<(), Error> {
    let y0 = left.y0.max(right.y0);
    let y1 = left.y1.min(right.y1);
    if y1 - y0 < STRAP {
        return Err(Error::new(format!("fuse_bit: the ring sides on {net} face each other over {} nm only", y1 - y0)));
    }
    let y = grid_floor((y0 + y1) / 2);
    layout.add(METAL1, Rect::new(left.x1, y - STRAP / 2, right.x0, y + STRAP / 2), Some(net))
}

pub fn fuse_bit(sizes: &OtaSizes) -> Result<CellView, Error> {
    let mut read = Placed::new(cells::fuse_read(sizes)?, &[]);
    let mut comparator = Placed::new(cells::fuse_comparator(sizes)?, &[]);
    read.shift(-read.bbox().x0, -read.bbox().y0);
    comparator.shift(read.bbox().x1 + GAP - comparator.bbox().x0, -comparator.bbox().y0);

    let mut layout = Layout::new("fuse_bit");
    for p in [&read, &comparator] {
        layout.shapes.extend(p.layout.shapes.iter().cloned());
        layout.labels.extend(p.layout.labels.iter().cloned());
    }
    let bottom = 0;
    let space = read.bbox().x1;
    let column = |k: i64| grid_floor(space + FIRST_COLUMN + k * COLUMN_PITCH);
    let stub = |x: i64| Rect::new(x - route::WIRE / 2, bottom, x - route::WIRE / 2 + route::WIRE, bottom + PORT_LENGTH);

    // F, READ and REF: from the read path's stubs along Metal4 to a column each, then up or down
    // along the column and across on Metal4 into the comparator's stubs. F and READ also run down
    // to the bottom edge, where the bank reaches them.
    let mut ports: Vec<(&str, Direction, Layer, Rect)> = Vec::new();
    for (k, net) in ["F", "READ", "REF"].iter().enumerate() {
        let x = column(k as i64);
        let from = read.port(net)?.1;
        let to = centre(&comparator.port(net)?.1);
        let y = centre(&from).y;
        layout.add(METAL4, Rect::new(from.x0, from.y0, x + route::WIRE / 2, from.y1), Some(net))?;
        if *net == "REF" {
            route::join(&mut layout, net, (METAL4, Point::new(x, y)), (METAL4, to))?;
            layout.add_label(net, METAL3, Rect::new(x - route::WIRE / 2, y.min(to.y), x + route::WIRE / 2, y.max(to.y)))?;
        } else {
            route::join(&mut layout, net, (METAL3, Point::new(x, bottom + route::WIRE / 2)), (METAL4, Point::new(x, y)))?;
            route::join(&mut layout, net, (METAL3, Point::new(x, y)), (METAL4, to))?;
            let direction = if *net == "READ" { Direction::Input } else { Direction::Inout };
            ports.push((net, direction, METAL3, stub(x)));
        }
    }

    // CLK: from the comparator's stub to its own column and down to the bottom edge
    let x = column(3);
    let to = centre(&comparator.port("CLK")?.1);
    route::join(&mut layout, "CLK", (METAL3, Point::new(x, bottom + route::WIRE / 2)), (METAL4, to))?;
    ports.push(("CLK", Direction::Input, METAL3, stub(x)));

    // supplies: the rings of the two cells joined across the space
    strap(&mut layout, "VDD", ring_side(&read, "VDD", true)?, ring_side(&comparator, "VDD", false)?)?;
    strap(&mut layout, "VSS", ring_side(&read, "VSS", true)?, ring_side(&comparator, "VSS", false)?)?;
    check_spacing(&layout)?;

    let (ibias_layer, ibias) = read.port("IBIAS")?;
    ports.push(("IBIAS", Direction::Input, ibias_layer, ibias));
    let (q_layer, q) = comparator.port("Q")?;
    ports.push(("Q", Direction::Output, q_layer, q));
    let (vdd_layer, vdd) = read.port("VDD")?;
    ports.push(("VDD", Direction::Power, vdd_layer, vdd));
    let (vss_layer, vss) = read.port("VSS")?;
    ports.push(("VSS", Direction::Ground, vss_layer, vss));
    for (net, direction, layer, rect) in ports {
        layout.add_port(net, direction, layer, rect)?;
    }

    let manifest = merged_manifest("fuse_bit", &[&read, &comparator])?;
    let devices = [&read, &comparator].iter().flat_map(|p| p.devices.iter().cloned()).collect();
    CellView::assemble(layout, devices, &PORTS, manifest, "one bit of the trim-fuse read path, drawn from fuse_read and fuse_comparator")
}
