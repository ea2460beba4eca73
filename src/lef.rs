use crate::geometry::{li1_by_net, CellLayout};
use crate::rules::{Rect, HEIGHT, NSDM_TOP, NWELL_BOTTOM, NWELL_OVERHANG, POLY_BOTTOM, RAIL_MET1};
use lef21::*;
use rust_decimal::Decimal;
use std::path::Path;

fn um(value: i64) -> Decimal {
    Decimal::new(value, 3)
}

fn rects(layer: &str, list: &[Rect]) -> LefLayerGeometries {
    LefLayerGeometries {
        layer_name: layer.to_string(),
        geometries: list
            .iter()
            .map(|r| LefGeometry::Shape(LefShape::Rect(LefPoint::new(um(r.x0), um(r.y0)), LefPoint::new(um(r.x1), um(r.y1)))))
            .collect(),
        ..Default::default()
    }
}

fn pin(name: &str, direction: LefPinDirection, use_: LefPinUse, shape: Option<LefPinShape>, layers: Vec<LefLayerGeometries>) -> LefPin {
    LefPin {
        name: name.to_string(),
        direction: Some(direction),
        use_: Some(use_),
        shape,
        ports: vec![LefPort { class: None, layers }],
        ..Default::default()
    }
}

pub fn macro_of(layout: &CellLayout, ports: &[String], outputs: &[String]) -> LefMacro {
    let width = layout.width;
    let li1 = li1_by_net(layout);
    let mut pins = Vec::new();
    for port in ports {
        let p = match port.as_str() {
            "VGND" => pin(port, LefPinDirection::Inout, LefPinUse::Ground, Some(LefPinShape::Abutment),
                vec![rects("met1", &[Rect::new(0, -RAIL_MET1, width, RAIL_MET1)])]),
            "VPWR" => pin(port, LefPinDirection::Inout, LefPinUse::Power, Some(LefPinShape::Abutment),
                vec![rects("met1", &[Rect::new(0, HEIGHT - RAIL_MET1, width, HEIGHT + RAIL_MET1)])]),
            "VPB" => pin(port, LefPinDirection::Inout, LefPinUse::Power, None,
                vec![rects("nwell", &[Rect::new(-NWELL_OVERHANG, NWELL_BOTTOM, width + NWELL_OVERHANG, HEIGHT + NWELL_OVERHANG)])]),
            "VNB" => pin(port, LefPinDirection::Inout, LefPinUse::Ground, None,
                vec![rects("pwell", &[Rect::new(0, POLY_BOTTOM, width, NSDM_TOP)])]),
            name => {
                let direction = if outputs.iter().any(|o| o == name) {
                    LefPinDirection::Output { tristate: false }
                } else {
                    LefPinDirection::Input
                };
                let shapes = li1.get(name).cloned().unwrap_or_default();
                pin(name, direction, LefPinUse::Signal, None, vec![rects("li1", &shapes)])
            }
        };
        pins.push(p);
    }
    let mut blocked: Vec<Rect> = Vec::new();
    for (net, list) in &li1 {
        if !ports.iter().any(|p| p == net) || net == "VGND" || net == "VPWR" {
            blocked.extend(list);
        }
    }
    LefMacro {
        name: layout.name.clone(),
        class: Some(LefMacroClass::Core { tp: None }),
        foreign: Some(LefForeign { cell_name: layout.name.clone(), pt: Some(LefPoint::new(um(0), um(0))), orient: None }),
        origin: Some(LefPoint::new(um(0), um(0))),
        size: Some((um(width), um(HEIGHT))),
        symmetry: Some(vec![LefSymmetry::X, LefSymmetry::Y, LefSymmetry::R90]),
        site: Some("unithd".to_string()),
        pins,
        obs: vec![rects("li1", &blocked)],
        ..Default::default()
    }
}

pub fn write(layout: &CellLayout, ports: &[String], outputs: &[String], path: &Path) -> Result<(), String> {
    let library = LefLibrary {
        version: Some(Decimal::new(58, 1)),
        bus_bit_chars: Some(('[', ']')),
        divider_char: Some('/'),
        macros: vec![macro_of(layout, ports, outputs)],
        ..Default::default()
    };
    let text = library.to_string().map_err(|e| format!("{}: {:?}", path.display(), e))?;

    // lef21 writes "MACRO name ;", which LEF does not allow and OpenROAD's reader refuses
    let text = text.replace(&format!("MACRO {} ; ", layout.name), &format!("MACRO {}", layout.name));
    std::fs::write(path, text).map_err(|e| format!("{}: {}", path.display(), e))
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::geometry::{Layer, Shape};

    #[test]
    fn macro_line_has_no_semicolon() {
        let layout = CellLayout {
            name: "re_test_1".into(),
            width: 920,
            shapes: vec![Shape { layer: Layer::Li1, rect: Rect::new(100, 1000, 270, 1330), net: "A".into() }],
            pins: Vec::new(),
        };
        let path = crate::test_folder("lef/macro_line").join("re_test_1.lef");
        write(&layout, &["A".into(), "VGND".into(), "VPWR".into(), "Y".into()], &["Y".into()], &path).unwrap();
        let text = std::fs::read_to_string(&path).unwrap();
        assert!(text.contains("MACRO re_test_1\n"), "{}", text);
        assert!(!text.contains("MACRO re_test_1 ;"));
        assert!(text.contains("SIZE 0.920 BY 2.720"));
    }
}
