use crate::geometry::{CellLayout, Layer, PinLayer};
use crate::rules::{Rect, HEIGHT};
use std::collections::BTreeMap;
use std::fmt::Write;
use std::path::Path;

// Magic's sky130A layer of each shape; implants, hvtp and npc follow from the device types
fn magic_layer(layer: Layer) -> Option<&'static str> {
    Some(match layer {
        Layer::Nwell => "nwell",
        Layer::Ndiff => "ndiff",
        Layer::Pdiff => "pdiff",
        Layer::Poly => "poly",
        Layer::NdiffContact => "ndiffc",
        Layer::PdiffContact => "pdiffc",
        Layer::PolyContact => "polycont",
        Layer::Li1 => "locali",
        Layer::Mcon => "viali",
        Layer::Met1 => "metal1",
        _ => return None,
    })
}

// Units of 5 nm, as magscale 1 2 gives
fn box_text(r: &Rect) -> String {
    format!("{} {} {} {}", r.x0 / 5, r.y0 / 5, r.x1 / 5, r.y1 / 5)
}

fn overlap(a: &Rect, b: &Rect) -> Option<Rect> {
    let r = Rect { x0: a.x0.max(b.x0), y0: a.y0.max(b.y0), x1: a.x1.min(b.x1), y1: a.y1.min(b.y1) };
    (r.x0 < r.x1 && r.y0 < r.y1).then_some(r)
}

pub fn text(layout: &CellLayout, ports: &[String], outputs: &[String]) -> String {
    let mut sections: BTreeMap<usize, (&str, Vec<Rect>)> = BTreeMap::new();
    let rank = |name: &str| ["nwell", "pwell", "ndiff", "pdiff", "poly", "scnmos", "scpmoshvt", "locali", "metal1", "ndiffc", "pdiffc", "polycont", "viali"]
        .iter()
        .position(|n| *n == name)
        .unwrap();
    for shape in &layout.shapes {
        if let Some(name) = magic_layer(shape.layer) {
            sections.entry(rank(name)).or_insert((name, Vec::new())).1.push(shape.rect);
        }
    }

    // transistors where poly crosses diffusion
    for shape in layout.shapes.iter().filter(|s| s.layer == Layer::Poly) {
        for diff in layout.shapes.iter().filter(|s| matches!(s.layer, Layer::Ndiff | Layer::Pdiff)) {
            if let Some(gate) = overlap(&shape.rect, &diff.rect) {
                let name = if diff.layer == Layer::Ndiff { "scnmos" } else { "scpmoshvt" };
                sections.entry(rank(name)).or_insert((name, Vec::new())).1.push(gate);
            }
        }
    }
    let mut s = String::new();
    writeln!(s, "magic\ntech sky130A\nmagscale 1 2\ntimestamp 0").unwrap();
    for (_, (name, rects)) in sections {
        writeln!(s, "<< {} >>", name).unwrap();
        for r in rects {
            writeln!(s, "rect {}", box_text(&r)).unwrap();
        }
    }
    writeln!(s, "<< labels >>").unwrap();
    for pin in &layout.pins {
        let layer = match pin.layer {
            PinLayer::Li1 => "locali",
            PinLayer::Met1 => "metal1",
            PinLayer::Nwell => "nwell",
            PinLayer::Pwell => "pwell",
        };
        let number = ports.iter().position(|p| *p == pin.name).map_or(0, |i| i + 1);
        let (class, direction) = match pin.name.as_str() {
            "VGND" | "VNB" => ("ground", "bidirectional"),
            "VPWR" | "VPB" => ("power", "bidirectional"),
            name if outputs.iter().any(|o| o == name) => ("signal", "output"),
            _ => ("signal", "input"),
        };
        writeln!(s, "flabel {} s {} 0 FreeSans 200 0 0 0 {}", layer, box_text(&pin.rect), pin.name).unwrap();
        writeln!(s, "port {} nsew {} {}", number, class, direction).unwrap();
    }
    writeln!(s, "<< properties >>").unwrap();
    writeln!(s, "string FIXED_BBOX 0 0 {} {}", layout.width / 5, HEIGHT / 5).unwrap();
    writeln!(s, "string LEFclass CORE\nstring LEFsite unithd\nstring LEFsymmetry X Y R90").unwrap();
    writeln!(s, "<< end >>").unwrap();
    s
}

pub fn write(layout: &CellLayout, ports: &[String], outputs: &[String], path: &Path) -> Result<(), String> {
    std::fs::write(path, text(layout, ports, outputs)).map_err(|e| format!("{}: {}", path.display(), e))
}
