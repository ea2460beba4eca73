use crate::place::{self, Pad};
use crate::route::Routing;
use crate::rules::{
    Rect, CONTACT, GATE_LENGTH, HEIGHT, HVTP_BOTTOM, NFET_ROWS, NPC_ENCLOSURE, NSDM_TOP, NWELL_BOTTOM, NWELL_OVERHANG, POLY_BOTTOM,
    POLY_TOP, RAIL_LI, RAIL_MET1, ROW_Y, SITE, TRACK_X0,
};
use std::collections::BTreeMap;

#[derive(Clone, Copy, Debug, PartialEq, Eq, PartialOrd, Ord)]
pub enum Layer {
    Nwell,
    Ndiff,
    Pdiff,
    Poly,
    NdiffContact,
    PdiffContact,
    PolyContact,
    Li1,
    Mcon,
    Met1,
    Nsdm,
    Psdm,
    Hvtp,
    Npc,
    StdCell,
    Boundary,
}

#[derive(Clone, Copy, Debug, PartialEq, Eq, PartialOrd, Ord)]
pub enum PinLayer {
    Li1,
    Met1,
    Nwell,
    Pwell,
}

#[derive(Clone, Debug, PartialEq, Eq, PartialOrd, Ord)]
pub struct Pin {
    pub name: String,
    pub layer: PinLayer,
    pub rect: Rect,
}

#[derive(Clone, Debug, PartialEq, Eq, PartialOrd, Ord)]
pub struct Shape {
    pub layer: Layer,
    pub rect: Rect,
    pub net: String,
}

#[derive(Clone, Debug)]
pub struct CellLayout {
    pub name: String,
    pub width: i64,
    pub shapes: Vec<Shape>,
    pub pins: Vec<Pin>,
}

// Draws a routed placement: wells and implants at the kit's heights, the diffusion of every device's width,
// the gate lines with the pads the routing chose, the contacts and li1 it placed, and the pins
pub fn draw(name: &str, gates: &[String], routing: &Routing, pins: &[String]) -> Result<CellLayout, String> {
    let place = &routing.grid.place;
    let width = place.width;
    let mut shapes: Vec<Shape> = Vec::new();
    let mut add = |layer: Layer, rect: Rect, net: &str| shapes.push(Shape { layer, rect, net: net.to_string() });
    if gates.len() != place.gates.len() || routing.pads.len() != gates.len() {
        return Err(format!("{}: {} gate nets and {} pads for {} gate lines", name, gates.len(), routing.pads.len(), place.gates.len()));
    }
    let taken: Vec<Option<&Pad>> = routing.pads.iter().enumerate().map(|(k, p)| p.map(|p| &place.pads[k][p])).collect();
    let chosen: Vec<&Pad> = taken.iter().flatten().copied().collect();

    // wells, implants and markers, at the kit's heights so neighbours merge; psdm steps up round a raised pad
    let mut notches = Vec::new();
    for pad in chosen.iter().filter(|p| p.raised) {
        let notch = place::psdm_notch(&pad.licon, &place.pdiff, width)
            .ok_or_else(|| format!("{}: psdm cannot step round the raised pad at {:?}", name, pad.licon))?;
        notches.push(notch);
    }
    let psdm = place::psdm_rects(width, HEIGHT + NWELL_OVERHANG, &notches);
    for pad in chosen.iter().filter(|p| p.raised) {
        if !place::psdm_clear(&pad.licon, &psdm) {
            return Err(format!("{}: the raised pad at {:?} is under licon.9 from psdm", name, pad.licon));
        }
    }
    add(Layer::Nwell, Rect::new(-NWELL_OVERHANG, NWELL_BOTTOM, width + NWELL_OVERHANG, HEIGHT + NWELL_OVERHANG), "VPB");
    add(Layer::Hvtp, Rect::new(0, HVTP_BOTTOM, width, HEIGHT), "");
    add(Layer::Nsdm, Rect::new(0, -NWELL_OVERHANG, width, NSDM_TOP), "");
    for r in psdm {
        add(Layer::Psdm, r, "");
    }
    add(Layer::StdCell, Rect::new(0, 0, width, HEIGHT), "");
    add(Layer::Boundary, Rect::new(0, 0, width, HEIGHT), "");

    // supply rails
    add(Layer::Li1, Rect::new(0, -RAIL_LI, width, RAIL_LI), "VGND");
    add(Layer::Li1, Rect::new(0, HEIGHT - RAIL_LI, width, HEIGHT + RAIL_LI), "VPWR");
    add(Layer::Met1, Rect::new(0, -RAIL_MET1, width, RAIL_MET1), "VGND");
    add(Layer::Met1, Rect::new(0, HEIGHT - RAIL_MET1, width, HEIGHT + RAIL_MET1), "VPWR");
    let mut rail_x = TRACK_X0;
    while rail_x + CONTACT / 2 <= width {
        add(Layer::Mcon, Rect::around(rail_x, 0, CONTACT / 2, CONTACT / 2), "VGND");
        add(Layer::Mcon, Rect::around(rail_x, HEIGHT, CONTACT / 2, CONTACT / 2), "VPWR");
        rail_x += SITE;
    }

    // diffusion as placed, one rectangle a device
    for r in &place.ndiff {
        add(Layer::Ndiff, *r, "");
    }
    for r in &place.pdiff {
        add(Layer::Pdiff, *r, "");
    }

    // gate lines with the pads the routing chose, and one npc band over every pad
    for (k, net) in gates.iter().enumerate() {
        let gx = place.gates[k];
        add(Layer::Poly, Rect::new(gx - GATE_LENGTH / 2, POLY_BOTTOM, gx + GATE_LENGTH / 2, POLY_TOP), net);
        if let Some(pad) = taken[k] {
            add(Layer::Poly, pad.poly, net);
            add(Layer::PolyContact, pad.licon, net);
        }
    }
    // npc across the whole cell at the pad row, as the kit draws it, so that neighbours' bands merge; a raised
    // pad's npc runs on to the cell edge beyond it, so that two raised pads back to back merge too
    let reach = NPC_ENCLOSURE;
    add(Layer::Npc, Rect::new(0, place::PAD_Y - CONTACT / 2 - reach, width, place::PAD_Y + CONTACT / 2 + reach), "");
    for pad in chosen.iter().filter(|p| p.raised) {
        let (x0, x1) = if pad.licon.x0 > width / 2 { (pad.licon.x0 - reach, width) } else { (0, pad.licon.x1 + reach) };
        add(Layer::Npc, Rect::new(x0, pad.licon.y0 - reach, x1, pad.licon.y1 + reach), "");
    }

    // diffusion contacts and li1, as the routing placed them
    for (column, row, net) in &routing.contacts {
        let layer = if NFET_ROWS.contains(row) { Layer::NdiffContact } else { Layer::PdiffContact };
        add(layer, Rect::around(routing.xs[*column], ROW_Y[*row], CONTACT / 2, CONTACT / 2), net);
    }
    for (rect, net) in &routing.shapes {
        add(Layer::Li1, *rect, net);
    }

    // pins on the track crossings that the routing covered, supplies on their rails and wells
    let mut pin_shapes = Vec::new();
    for net in pins {
        let (_, px, py) = routing
            .pins
            .iter()
            .find(|(name, _, _)| name == net)
            .ok_or_else(|| format!("{}: pin {} covers no li1 track crossing", name, net))?;
        pin_shapes.push(Pin { name: net.clone(), layer: PinLayer::Li1, rect: Rect::around(*px, *py, CONTACT / 2, CONTACT / 2) });
    }
    pin_shapes.push(Pin { name: "VGND".into(), layer: PinLayer::Met1, rect: Rect::new(0, -RAIL_MET1, width, RAIL_MET1) });
    pin_shapes.push(Pin { name: "VPWR".into(), layer: PinLayer::Met1, rect: Rect::new(0, HEIGHT - RAIL_MET1, width, HEIGHT + RAIL_MET1) });
    pin_shapes.push(Pin { name: "VPB".into(), layer: PinLayer::Nwell, rect: Rect::around(TRACK_X0, HEIGHT, CONTACT / 2, CONTACT / 2) });
    pin_shapes.push(Pin { name: "VNB".into(), layer: PinLayer::Pwell, rect: Rect::around(TRACK_X0, 0, CONTACT / 2, CONTACT / 2) });

    shapes.sort();
    shapes.dedup();
    Ok(CellLayout { name: name.to_string(), width, shapes, pins: pin_shapes })
}

// Merged li1 of each net, for LEF
pub fn li1_by_net(layout: &CellLayout) -> BTreeMap<String, Vec<Rect>> {
    let mut out: BTreeMap<String, Vec<Rect>> = BTreeMap::new();
    for s in layout.shapes.iter().filter(|s| s.layer == Layer::Li1) {
        out.entry(s.net.clone()).or_default().push(s.rect);
    }
    out
}

