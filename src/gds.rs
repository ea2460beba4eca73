use crate::geometry::{CellLayout, Layer, PinLayer};
use crate::rules::Rect;
use gds21::{GdsBoundary, GdsDateTime, GdsDateTimes, GdsElement, GdsLibrary, GdsPoint, GdsStruct, GdsTextElem, GdsUnits};
use std::path::Path;

pub fn layer(layer: Layer) -> (i16, i16) {
    match layer {
        Layer::Nwell => (64, 20),
        Layer::Ndiff | Layer::Pdiff => (65, 20),
        Layer::Poly => (66, 20),
        Layer::NdiffContact | Layer::PdiffContact | Layer::PolyContact => (66, 44),
        Layer::Li1 => (67, 20),
        Layer::Mcon => (67, 44),
        Layer::Met1 => (68, 20),
        Layer::Nsdm => (93, 44),
        Layer::Psdm => (94, 20),
        Layer::Hvtp => (78, 44),
        Layer::Npc => (95, 20),
        Layer::StdCell => (81, 4),
        Layer::Boundary => (235, 4),
    }
}

// Pin shape and label layers
pub fn pin_layers(layer: PinLayer) -> ((i16, i16), (i16, i16)) {
    match layer {
        PinLayer::Li1 => ((67, 16), (67, 5)),
        PinLayer::Met1 => ((68, 16), (68, 5)),
        PinLayer::Nwell => ((64, 16), (64, 5)),
        PinLayer::Pwell => ((122, 16), (64, 59)),
    }
}

fn boundary((layer, datatype): (i16, i16), r: &Rect) -> GdsElement {
    let p = |x: i64, y: i64| GdsPoint::new(x as i32, y as i32);
    GdsElement::GdsBoundary(GdsBoundary {
        layer,
        datatype,
        xy: vec![p(r.x0, r.y0), p(r.x1, r.y0), p(r.x1, r.y1), p(r.x0, r.y1), p(r.x0, r.y0)],
        ..Default::default()
    })
}

// A fixed date keeps two builds of the same sources byte-equal
fn fixed_dates() -> GdsDateTimes {
    let date = GdsDateTime { year: 100, month: 1, day: 1, hour: 0, minute: 0, second: 0 };
    GdsDateTimes { modified: date.clone(), accessed: date }
}

pub fn write(layout: &CellLayout, path: &Path) -> Result<(), String> {
    let mut cell = GdsStruct::new(layout.name.clone());
    cell.dates = fixed_dates();
    for shape in &layout.shapes {
        cell.elems.push(boundary(layer(shape.layer), &shape.rect));
    }
    for pin in &layout.pins {
        let (shape_layer, (text_layer, text_type)) = pin_layers(pin.layer);
        cell.elems.push(boundary(shape_layer, &pin.rect));
        cell.elems.push(GdsElement::GdsTextElem(GdsTextElem {
            string: pin.name.clone(),
            layer: text_layer,
            texttype: text_type,
            xy: GdsPoint::new(((pin.rect.x0 + pin.rect.x1) / 2) as i32, ((pin.rect.y0 + pin.rect.y1) / 2) as i32),
            ..Default::default()
        }));
    }
    let mut library = GdsLibrary::new(layout.name.clone());
    library.dates = fixed_dates();
    library.units = GdsUnits::new(1e-3, 1e-9);
    library.structs.push(cell);
    library.save(path).map_err(|e| format!("{}: {:?}", path.display(), e))
}
