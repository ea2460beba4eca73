use crate::geometry::{li1_by_net, CellLayout, Layer};
use crate::graph::find;
use crate::rules::{Rect, HEIGHT, NSDM_TOP, NWELL_BOTTOM, NWELL_OVERHANG, POLY_BOTTOM, RAIL_MET1};
use lef21::*;
use rust_decimal::Decimal;
use std::collections::BTreeMap;
use std::path::Path;

fn um(value: i64) -> Decimal {
    Decimal::new(value, 3)
}

// Areas in nm2, printed in um2 to six places, which hold any area on the 5 nm grid exactly
fn um2(value: i64) -> Decimal {
    Decimal::new(value, 6)
}

// Gate and diffusion area of each net, in nm2
#[derive(Debug, Default)]
pub struct Antenna {
    pub gate: BTreeMap<String, i64>,
    pub diffusion: BTreeMap<String, i64>,
}

fn inside(r: &Rect, x: i64, y: i64) -> bool {
    r.x0 <= x && x <= r.x1 && r.y0 <= y && y <= r.y1
}

// One diffusion layer cut on every edge of its rectangles, the poly and the contacts: a piece under poly is
// gate, and the others join into regions, each on the net of the contacts that it holds. Coordinates are
// doubled so that a piece's centre stays on the integer grid.
fn strip_areas(layout: &CellLayout, diff: Layer, contact: Layer, antenna: &mut Antenna) -> Result<(), String> {
    let of = |layer: Layer| layout.shapes.iter().filter(move |s| s.layer == layer);
    let diffusion: Vec<Rect> = of(diff).map(|s| s.rect).collect();
    let poly: Vec<(&Rect, &str)> = of(Layer::Poly).map(|s| (&s.rect, s.net.as_str())).collect();
    let contacts: Vec<(&Rect, &str)> = of(contact).map(|s| (&s.rect, s.net.as_str())).collect();
    let mut xs: Vec<i64> = Vec::new();
    let mut ys: Vec<i64> = Vec::new();
    for r in diffusion.iter().chain(poly.iter().map(|p| p.0)).chain(contacts.iter().map(|c| c.0)) {
        xs.extend([r.x0, r.x1]);
        ys.extend([r.y0, r.y1]);
    }
    xs.sort();
    xs.dedup();
    ys.sort();
    ys.dedup();
    let (columns, rows) = (xs.len().saturating_sub(1), ys.len().saturating_sub(1));
    let centre = |i: usize, j: usize| (xs[i] + xs[i + 1], ys[j] + ys[j + 1]);
    let doubled = |r: &Rect| Rect::new(2 * r.x0, 2 * r.y0, 2 * r.x1, 2 * r.y1);
    let diffusion: Vec<Rect> = diffusion.iter().map(doubled).collect();
    let poly: Vec<(Rect, &str)> = poly.iter().map(|(r, n)| (doubled(r), *n)).collect();

    // gate pieces to their poly net; open pieces joined to their neighbours
    let index = |i: usize, j: usize| j * columns + i;
    let mut open = vec![false; columns * rows];
    let mut parent: Vec<usize> = (0..columns * rows).collect();
    for j in 0..rows {
        for i in 0..columns {
            let (x, y) = centre(i, j);
            if !diffusion.iter().any(|r| inside(r, x, y)) {
                continue;
            }
            let area = (xs[i + 1] - xs[i]) * (ys[j + 1] - ys[j]);
            let mut over: Vec<&str> = poly.iter().filter(|(r, _)| inside(r, x, y)).map(|(_, n)| *n).collect();
            over.sort();
            over.dedup();
            match over.as_slice() {
                [] => open[index(i, j)] = true,
                [net] => *antenna.gate.entry(net.to_string()).or_default() += area,
                _ => return Err(format!("{}: poly of {} overlaps over {:?} at ({}, {})", layout.name, over.join(" and "), diff, xs[i], ys[j])),
            }
        }
    }
    for j in 0..rows {
        for i in 0..columns {
            for (a, b) in [(i + 1, j), (i, j + 1)] {
                if a < columns && b < rows && open[index(i, j)] && open[index(a, b)] {
                    let (p, q) = (find(&mut parent, index(i, j)), find(&mut parent, index(a, b)));
                    parent[p] = q;
                }
            }
        }
    }

    // each region's net from its contacts
    let mut nets: BTreeMap<usize, &str> = BTreeMap::new();
    for (r, net) in &contacts {
        let (x0, x1) = (xs.binary_search(&r.x0).unwrap(), xs.binary_search(&r.x1).unwrap());
        let (y0, y1) = (ys.binary_search(&r.y0).unwrap(), ys.binary_search(&r.y1).unwrap());
        for j in y0..y1 {
            for i in x0..x1 {
                if !open[index(i, j)] {
                    return Err(format!("{}: the {:?} of {} at ({}, {}) is not wholly on open diffusion", layout.name, contact, net, r.x0, r.y0));
                }
                let root = find(&mut parent, index(i, j));
                match nets.insert(root, net) {
                    Some(other) if other != *net => {
                        return Err(format!("{}: one {:?} region holds contacts of {} and {}", layout.name, diff, other, net))
                    }
                    _ => {}
                }
            }
        }
    }
    for j in 0..rows {
        for i in 0..columns {
            if open[index(i, j)]
                && let Some(net) = nets.get(&find(&mut parent, index(i, j)))
            {
                *antenna.diffusion.entry(net.to_string()).or_default() += (xs[i + 1] - xs[i]) * (ys[j + 1] - ys[j]);
            }
        }
    }
    Ok(())
}

pub fn antenna_areas(layout: &CellLayout) -> Result<Antenna, String> {
    let mut antenna = Antenna::default();
    strip_areas(layout, Layer::Ndiff, Layer::NdiffContact, &mut antenna)?;
    strip_areas(layout, Layer::Pdiff, Layer::PdiffContact, &mut antenna)?;
    Ok(antenna)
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

pub fn macro_of(layout: &CellLayout, ports: &[String], outputs: &[String]) -> Result<LefMacro, String> {
    let width = layout.width;
    let li1 = li1_by_net(layout);
    let antenna = antenna_areas(layout)?;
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
                let mut p = pin(name, direction.clone(), LefPinUse::Signal, None, vec![rects("li1", &shapes)]);
                let gate = antenna.gate.get(name).copied().unwrap_or(0);
                let diffusion = antenna.diffusion.get(name).copied().unwrap_or(0);
                if direction == LefPinDirection::Input && gate == 0 {
                    return Err(format!("{}: input {} drives no gate", layout.name, name));
                }
                if direction != LefPinDirection::Input && diffusion == 0 {
                    return Err(format!("{}: output {} reaches no diffusion", layout.name, name));
                }
                for (key, area) in [("ANTENNAGATEAREA", gate), ("ANTENNADIFFAREA", diffusion)] {
                    if area > 0 {
                        p.antenna_attrs.push(LefPinAntennaAttr { key: key.to_string(), val: um2(area), layer: None });
                    }
                }
                p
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
    Ok(LefMacro {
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
    })
}

pub fn write(layout: &CellLayout, ports: &[String], outputs: &[String], path: &Path) -> Result<(), String> {
    let library = LefLibrary {
        version: Some(Decimal::new(58, 1)),
        bus_bit_chars: Some(('[', ']')),
        divider_char: Some('/'),
        macros: vec![macro_of(layout, ports, outputs)?],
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
    use crate::geometry::Shape;

    fn shape(layer: Layer, x0: i64, y0: i64, x1: i64, y1: i64, net: &str) -> Shape {
        Shape { layer, rect: Rect::new(x0, y0, x1, y1), net: net.into() }
    }

    // An inverter's strips: A's gate at x 0.47 to 0.62, Y's contacts on the right, the rails' on the left
    fn inverter(extra: Vec<Shape>) -> CellLayout {
        let mut shapes = vec![
            shape(Layer::Ndiff, 135, 235, 955, 885, ""),
            shape(Layer::Pdiff, 135, 1485, 955, 2485, ""),
            shape(Layer::Poly, 470, 105, 620, 2615, "A"),
            shape(Layer::Poly, 410, 1025, 680, 1295, "A"),
            shape(Layer::NdiffContact, 215, 475, 385, 645, "VGND"),
            shape(Layer::NdiffContact, 705, 475, 875, 645, "Y"),
            shape(Layer::PdiffContact, 215, 1900, 385, 2070, "VPWR"),
            shape(Layer::PdiffContact, 705, 1900, 875, 2070, "Y"),
            shape(Layer::Li1, 705, 475, 875, 2070, "Y"),
            shape(Layer::Li1, 100, 1000, 270, 1330, "A"),
        ];
        shapes.extend(extra);
        CellLayout { name: "re_test_1".into(), width: 1380, shapes, pins: Vec::new() }
    }

    fn areas(layout: &CellLayout) -> Vec<(String, i64, i64)> {
        let antenna = antenna_areas(layout).unwrap();
        let nets: std::collections::BTreeSet<&String> = antenna.gate.keys().chain(antenna.diffusion.keys()).collect();
        nets.into_iter()
            .map(|n| (n.clone(), antenna.gate.get(n).copied().unwrap_or(0), antenna.diffusion.get(n).copied().unwrap_or(0)))
            .collect()
    }

    #[test]
    fn inverter_areas_by_hand() {
        // gate: 0.15 x (0.65 + 1.00) = 0.2475 um2; Y: 0.335 x 0.65 + 0.335 x 1.00 = 0.55275 um2;
        // each rail: 0.335 x 0.65 or 0.335 x 1.00, the pad in the channel over no diffusion
        let found = areas(&inverter(Vec::new()));
        let expected = vec![
            ("A".to_string(), 247_500, 0),
            ("VGND".to_string(), 0, 217_750),
            ("VPWR".to_string(), 0, 335_000),
            ("Y".to_string(), 0, 552_750),
        ];
        assert_eq!(found, expected);
    }

    #[test]
    fn overlapping_diffusion_counts_once_and_uncontacted_regions_none() {
        // a second nfet rectangle over the first adds nothing where they overlap, and the region past B's
        // gate holds no contact, so it is on no net
        let extra = vec![shape(Layer::Ndiff, 600, 235, 1200, 885, ""), shape(Layer::Poly, 1000, 105, 1150, 1000, "B")];
        let found = areas(&inverter(extra));
        assert_eq!(found[1], ("B".to_string(), 97_500, 0));
        // Y: 0.38 x 0.65 between the gates and 0.335 x 1.00 in the pfet strip
        assert_eq!(found[4], ("Y".to_string(), 0, 247_000 + 335_000));
    }

    #[test]
    fn refuses_shorts_and_contacts_off_open_diffusion() {
        let shorted = inverter(vec![shape(Layer::NdiffContact, 705, 700, 875, 870, "VGND")]);
        let error = antenna_areas(&shorted).unwrap_err();
        assert!(error.contains("holds contacts of VGND and Y") || error.contains("holds contacts of Y and VGND"), "{}", error);
        let crossed = inverter(vec![shape(Layer::Poly, 500, 300, 590, 400, "B")]);
        let error = antenna_areas(&crossed).unwrap_err();
        assert!(error.contains("poly of A and B overlaps"), "{}", error);
        let on_gate = inverter(vec![shape(Layer::NdiffContact, 600, 700, 770, 870, "Y")]);
        let error = antenna_areas(&on_gate).unwrap_err();
        assert!(error.contains("not wholly on open diffusion"), "{}", error);
    }

    #[test]
    fn pins_carry_their_antenna_areas() {
        let layout = inverter(Vec::new());
        let ports: Vec<String> = ["A", "VGND", "VNB", "VPB", "VPWR", "Y"].iter().map(|p| p.to_string()).collect();
        let path = crate::test_folder("lef/antenna").join("re_test_1.lef");
        write(&layout, &ports, &["Y".into()], &path).unwrap();
        let text = std::fs::read_to_string(&path).unwrap();
        let pin = |name: &str| text.split(&format!("PIN {} ", name)).nth(1).unwrap().split("END ").next().unwrap().to_string();
        assert!(pin("A").contains("ANTENNAGATEAREA 0.247500 ") && !pin("A").contains("ANTENNADIFFAREA"), "{}", text);
        assert!(pin("Y").contains("ANTENNADIFFAREA 0.552750 ") && !pin("Y").contains("ANTENNAGATEAREA"), "{}", text);
        assert_eq!(text.matches("ANTENNA").count(), 2, "{}", text);

        // an input on no gate, or an output on no diffusion, is a fault of the layout
        let error = write(&layout, &ports, &["A".into()], &path).unwrap_err();
        assert!(error.contains("output A reaches no diffusion"), "{}", error);
        let mut ports_b = ports.clone();
        ports_b.push("B".into());
        let error = write(&layout, &ports_b, &["Y".into()], &path).unwrap_err();
        assert!(error.contains("input B drives no gate"), "{}", error);
    }

    #[test]
    fn macro_line_has_no_semicolon() {
        let layout = inverter(Vec::new());
        let path = crate::test_folder("lef/macro_line").join("re_test_1.lef");
        write(&layout, &["A".into(), "VGND".into(), "VPWR".into(), "Y".into()], &["Y".into()], &path).unwrap();
        let text = std::fs::read_to_string(&path).unwrap();
        assert!(text.contains("MACRO re_test_1\n"), "{}", text);
        assert!(!text.contains("MACRO re_test_1 ;"));
        assert!(text.contains("SIZE 1.380 BY 2.720"));
    }
}
