use std::collections::BTreeMap;

use lef21::{
    LefDecimal, LefGeometry, LefLayerGeometries, LefLibrary, LefMacro, LefMacroClass, LefPin, LefPinDirection,
    LefPinUse, LefPoint, LefPort, LefShape,
};

use super::CellView;
use crate::layout::geom::Rect;
use crate::layout::Direction;
use crate::layout::tech;
use crate::Error;

impl CellView {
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
}

fn dec(nm: i64) -> LefDecimal {
    LefDecimal::new(nm, 3)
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
