//! Drawing: the kit's rules, devices, taps and rings, rows, matched groups, rppd arrays and routing,
//! and the flat drawn cell that holds their shapes with their nets and its ports labelled on metal.

pub mod geom;
pub mod matched;
pub mod mos;
pub mod route;
pub mod row;
pub mod rppd;
pub mod tap;
pub mod tech;
pub mod ties;

use crate::layout::geom::{bounds, Rect};
use crate::layout::tech::Layer;
use crate::Error;

#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Shape {
    pub layer: Layer,
    pub rect: Rect,
    /// Net of a conducting shape; None for implants, wells and markers.
    pub net: Option<String>,
}

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Direction {
    Input,
    Output,
    Inout,
    Power,
    Ground,
}

#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Port {
    pub name: String,
    pub direction: Direction,
    /// Metal shape that carries the label and the pin.
    pub layer: Layer,
    pub rect: Rect,
}

#[derive(Clone, Debug, Default)]
pub struct Layout {
    pub name: String,
    pub shapes: Vec<Shape>,
    pub ports: Vec<Port>,
    /// Names of inner nets, as text on the metal's text layer only; they are no ports.
    pub labels: Vec<(String, Layer, Rect)>,
}

impl Layout {
    pub fn new(name: &str) -> Self {
        Layout { name: name.to_string(), ..Default::default() }
    }

    /// Add a shape. An empty or off-grid rectangle is refused, never rounded.
    pub fn add(&mut self, layer: Layer, rect: Rect, net: Option<&str>) -> Result<(), Error> {
        if rect.is_empty() {
            return Err(Error::new(format!("{}: empty {} shape {:?}", self.name, layer.name, rect)));
        }
        if !rect.on_grid() {
            return Err(Error::new(format!(
                "{}: {} shape {:?} is off the {} nm grid",
                self.name,
                layer.name,
                rect,
                tech::GRID
            )));
        }
        self.shapes.push(Shape { layer, rect, net: net.map(str::to_string) });
        Ok(())
    }

    pub fn add_port(&mut self, name: &str, direction: Direction, layer: Layer, rect: Rect) -> Result<(), Error> {
        if tech::pin_of(layer).is_none() {
            return Err(Error::new(format!("{}: port {name} is not on a routing metal", self.name)));
        }
        if !self.shapes.iter().any(|s| s.layer == layer && s.rect.contains(&rect) && s.net.as_deref() == Some(name)) {
            return Err(Error::new(format!("{}: port {name} has no {} of its own net under it", self.name, layer.name)));
        }
        if self.ports.iter().any(|p| p.name == name) {
            return Err(Error::new(format!("{}: port {name} is labelled twice", self.name)));
        }
        self.ports.push(Port { name: name.to_string(), direction, layer, rect });
        Ok(())
    }

    /// Name an inner net in text, so that the intent check can find members by it.
    pub fn add_label(&mut self, name: &str, layer: Layer, rect: Rect) -> Result<(), Error> {
        if tech::text_of(layer).is_none() {
            return Err(Error::new(format!("{}: label {name} is not on a routing metal", self.name)));
        }
        if !self.shapes.iter().any(|s| s.layer == layer && s.rect.contains(&rect) && s.net.as_deref() == Some(name)) {
            return Err(Error::new(format!("{}: label {name} has no {} of its own net under it", self.name, layer.name)));
        }
        self.labels.push((name.to_string(), layer, rect));
        Ok(())
    }

    pub fn bbox(&self) -> Rect {
        bounds(self.shapes.iter().map(|s| &s.rect)).unwrap_or(Rect::new(0, 0, 0, 0))
    }

    pub fn on(&self, layer: Layer) -> impl Iterator<Item = &Shape> {
        self.shapes.iter().filter(move |s| s.layer == layer)
    }

    /// Move every shape, port and label.
    pub fn shift(&mut self, dx: i64, dy: i64) {
        for s in &mut self.shapes {
            s.rect = s.rect.shift(dx, dy);
        }
        for p in &mut self.ports {
            p.rect = p.rect.shift(dx, dy);
        }
        for (_, _, r) in &mut self.labels {
            *r = r.shift(dx, dy);
        }
    }

    /// Move every shape so that the bounding box starts at the origin.
    pub fn normalise(&mut self) {
        let b = self.bbox();
        self.shift(-b.x0, -b.y0);
    }
}

/// Lower-left corners of a row of contacts of `size` at `space`, centred in `[lo, hi]` with `margin` kept at each end.
pub fn spread(lo: i64, hi: i64, size: i64, space: i64, margin: i64) -> Vec<i64> {
    let room = hi - lo - 2 * margin;
    if room < size {
        return Vec::new();
    }
    let count = (room - size) / (size + space) + 1;
    let used = count * size + (count - 1) * space;
    let slack = (room - used) / 2;
    let start = lo + margin + slack - slack.rem_euclid(tech::GRID);
    (0..count).map(|i| start + i * (size + space)).collect()
}

/// A drawn part of a cell before it is placed: its shapes (no port labels), the metal where each
/// of its nets can be reached, its netlist lines and its intent.
#[derive(Clone, Debug, Default)]
pub struct Block {
    pub layout: Layout,
    /// Metal shapes by net, where the cell may label a port or attach a wire.
    pub terminals: Vec<(String, Layer, Rect)>,
    pub spice: Vec<String>,
    pub groups: Vec<crate::views::intent::Group>,
    pub arrays: Vec<crate::views::intent::Array>,
    pub rings: Vec<crate::views::intent::Ring>,
}

impl Block {
    /// Move every shape and terminal.
    pub fn shift(&mut self, dx: i64, dy: i64) {
        self.layout.shift(dx, dy);
        for (_, _, r) in &mut self.terminals {
            *r = r.shift(dx, dy);
        }
    }

    /// Terminals of one net on one layer.
    pub fn terminals_of(&self, net: &str, layer: Layer) -> Vec<Rect> {
        self.terminals.iter().filter(|(n, l, _)| n == net && *l == layer).map(|(_, _, r)| *r).collect()
    }
}
