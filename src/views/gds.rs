use gds21::{GdsBoundary, GdsElement, GdsLibrary, GdsPoint, GdsStruct, GdsTextElem};

use super::CellView;
use crate::layout::geom::Rect;
use crate::layout::tech::{self, Layer};

impl CellView {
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
