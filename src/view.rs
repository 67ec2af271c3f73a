//! The views of a cell: SPICE, GDS, LEF and the intent manifest, all from one drawing.

use std::collections::BTreeMap;

use gds21::{GdsBoundary, GdsElement, GdsLibrary, GdsPoint, GdsStruct, GdsTextElem};
use lef21::{
    LefDecimal, LefGeometry, LefLayerGeometries, LefLibrary, LefMacro, LefMacroClass, LefPin, LefPinDirection,
    LefPinUse, LefPoint, LefPort, LefShape,
};

use crate::geom::{Rect, um};
use crate::intent::Manifest;
use crate::layout::{Direction, Layout};
use crate::matched::DrawnGroup;
use crate::tech::{self, Layer};
use crate::Error;

#[derive(Clone, Debug)]
pub struct CellView {
    pub layout: Layout,
    /// Port order of the .subckt line.
    pub ports: Vec<String>,
    pub devices: Vec<String>,
    pub manifest: Manifest,
    pub description: String,
}

/// A view file: folder under the build, file name and contents.
pub type ViewFile = (&'static str, String, Vec<u8>);

impl CellView {
    pub fn new(drawn: DrawnGroup, ports: &[&str], manifest: Manifest, description: &str) -> Result<Self, Error> {
        Self::assemble(drawn.layout, drawn.spice, ports, manifest, description)
    }

    /// A cell from its drawing with ports labelled, its netlist lines and its manifest.
    pub fn assemble(
        mut layout: Layout,
        devices: Vec<String>,
        ports: &[&str],
        manifest: Manifest,
        description: &str,
    ) -> Result<Self, Error> {
        layout.normalise();
        let ports: Vec<String> = ports.iter().map(|s| s.to_string()).collect();
        let labelled: Vec<&String> = layout.ports.iter().map(|p| &p.name).collect();
        for p in &ports {
            if !labelled.contains(&p) {
                return Err(Error::new(format!("{}: port {p} is not labelled in the layout", layout.name)));
            }
        }
        for p in &labelled {
            if !ports.contains(p) {
                return Err(Error::new(format!("{}: label {p} is not a port of the netlist", layout.name)));
            }
        }
        Ok(CellView { layout, ports, devices, manifest, description: description.to_string() })
    }

    pub fn name(&self) -> &str {
        &self.layout.name
    }

    pub fn spice(&self) -> String {
        let mut out = String::new();
        out.push_str(&format!("* {} ({})\n", self.name(), self.description));
        out.push_str("* written by spar build from the typed description; dummies are shorted devices on the rail\n");
        out.push_str(&format!(".subckt {} {}\n", self.name(), self.ports.join(" ")));
        for line in &self.devices {
            out.push_str(line);
            out.push('\n');
        }
        out.push_str(".ends\n");
        out
    }

    pub fn gds(&self) -> GdsLibrary {
        let mut cell = GdsStruct::new(self.name());
        for shape in &self.layout.shapes {
            cell.elems.push(boundary(shape.layer, &shape.rect));
        }
        for port in &self.layout.ports {
            let (pin, _) = tech::pin_of(port.layer).expect("ports lie on routing metal");
            cell.elems.push(boundary(pin, &port.rect));
            let text = tech::text_of(port.layer).expect("ports lie on routing metal");
            let at = port.rect.center();
            for layer in [pin, text] {
                cell.elems.push(GdsElement::GdsTextElem(GdsTextElem {
                    string: port.name.clone(),
                    layer: layer.number,
                    texttype: layer.datatype,
                    xy: GdsPoint::new(at.x as i32, at.y as i32),
                    ..Default::default()
                }));
            }
        }
        for (name, layer, rect) in &self.layout.labels {
            let text = tech::text_of(*layer).expect("labels lie on routing metal");
            let at = rect.center();
            cell.elems.push(GdsElement::GdsTextElem(GdsTextElem {
                string: name.clone(),
                layer: text.number,
                texttype: text.datatype,
                xy: GdsPoint::new(at.x as i32, at.y as i32),
                ..Default::default()
            }));
        }
        let mut lib = GdsLibrary::new(self.name());
        lib.structs.push(cell);
        lib
    }

    pub fn lef(&self) -> Result<String, Error> {
        let bbox = self.layout.bbox();
        let mut mac = LefMacro::new(self.name());
        mac.class = Some(LefMacroClass::Block { tp: None });
        mac.origin = Some(LefPoint::new(dec(0), dec(0)));
        mac.size = Some((dec(bbox.width()), dec(bbox.height())));
        mac.symmetry = None;

        let mut by_net: BTreeMap<String, BTreeMap<&'static str, Vec<Rect>>> = BTreeMap::new();
        let mut obs: BTreeMap<&'static str, Vec<Rect>> = BTreeMap::new();
        for shape in &self.layout.shapes {
            let Some((_, lef_layer)) = tech::pin_of(shape.layer) else { continue };
            match &shape.net {
                Some(net) if self.ports.contains(net) => {
                    by_net.entry(net.clone()).or_default().entry(lef_layer).or_default().push(shape.rect)
                }
                _ => obs.entry(lef_layer).or_default().push(shape.rect),
            }
        }
        for name in &self.ports {
            let port = self.layout.ports.iter().find(|p| &p.name == name).expect("checked in new");
            let (direction, use_) = match port.direction {
                Direction::Input => (LefPinDirection::Input, LefPinUse::Analog),
                Direction::Output => (LefPinDirection::Output { tristate: false }, LefPinUse::Analog),
                Direction::Inout => (LefPinDirection::Inout, LefPinUse::Analog),
                Direction::Power => (LefPinDirection::Inout, LefPinUse::Power),
                Direction::Ground => (LefPinDirection::Inout, LefPinUse::Ground),
            };
            let layers = by_net.get(name).cloned().unwrap_or_default();
            let mut pin = LefPin { name: name.clone(), ..Default::default() };
            pin.direction = Some(direction);
            pin.use_ = Some(use_);
            pin.ports = vec![LefPort { class: None, layers: layers.iter().map(|(l, r)| geometries(l, r)).collect() }];
            mac.pins.push(pin);
        }
        mac.obs = obs.iter().map(|(l, r)| geometries(l, r)).collect();

        let mut lib = LefLibrary::new();
        lib.version = Some(LefDecimal::new(58, 1));
        lib.macros.push(mac);
        let text = lib.to_string().map_err(|e| Error::new(format!("{}: LEF not written: {e:?}", self.name())))?;
        // lef21 0.2 ends the MACRO line with a semicolon, which its own reader and others refuse
        let wrong = format!("MACRO {} ; ", self.name());
        if !text.contains(&wrong) {
            return Err(Error::new(format!("{}: LEF writer output has changed, check the MACRO line", self.name())));
        }
        Ok(text.replacen(&wrong, &format!("MACRO {}", self.name()), 1))
    }

    /// Every view as (folder, file name, contents), made in memory.
    pub fn files(&self) -> Result<Vec<ViewFile>, Error> {
        let mut gds = Vec::new();
        self.gds().write(&mut gds).map_err(|e| Error::new(format!("{}: GDS not written: {e:?}", self.name())))?;
        let name = self.name();
        Ok(vec![
            ("spice", format!("{name}.spice"), self.spice().into_bytes()),
            ("lef", format!("{name}.lef"), self.lef()?.into_bytes()),
            ("intent", format!("{name}.toml"), self.manifest.to_toml()?.into_bytes()),
            ("gds", format!("{name}.gds"), gds),
        ])
    }

    /// Area of the drawing in um^2.
    pub fn area_um2(&self) -> f64 {
        self.layout.bbox().area() as f64 * 1e-6
    }

    pub fn size_text(&self) -> String {
        let b = self.layout.bbox();
        format!("{} um x {} um", um(b.width()), um(b.height()))
    }
}

fn dec(nm: i64) -> LefDecimal {
    LefDecimal::new(nm, 3)
}

fn boundary(layer: Layer, r: &Rect) -> GdsElement {
    GdsElement::GdsBoundary(GdsBoundary {
        layer: layer.number,
        datatype: layer.datatype,
        xy: GdsPoint::vec(&[
            (r.x0 as i32, r.y0 as i32),
            (r.x1 as i32, r.y0 as i32),
            (r.x1 as i32, r.y1 as i32),
            (r.x0 as i32, r.y1 as i32),
            (r.x0 as i32, r.y0 as i32),
        ]),
        ..Default::default()
    })
}

fn geometries(layer: &str, rects: &[Rect]) -> LefLayerGeometries {
    LefLayerGeometries {
        layer_name: layer.to_string(),
        geometries: rects
            .iter()
            .map(|r| LefGeometry::Shape(LefShape::Rect(LefPoint::new(dec(r.x0), dec(r.y0)), LefPoint::new(dec(r.x1), dec(r.y1)))))
            .collect(),
        ..Default::default()
    }
}
