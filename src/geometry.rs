use crate::route::{Column, Routing, LI_WIDTH, NFET_ROWS, PFET_ROWS, ROW_Y, TRACK_X0};
use std::collections::{BTreeMap, BTreeSet};

// Template of sky130_fd_sc_hd, in nm
pub const HEIGHT: i64 = 2720;
pub const SITE: i64 = 460;
pub const NDIFF_BOTTOM: i64 = 235;
pub const PDIFF_TOP: i64 = 2485;
pub const POLY_BOTTOM: i64 = 105; // poly.8 endcap of 0.13 below the nfet strip
pub const POLY_TOP: i64 = 2615;
pub const GATE_LENGTH: i64 = 150;
pub const CONTACT: i64 = 170; // licon.1, ct.1
pub const DIFF_ENCLOSURE: i64 = 40; // licon.5a
pub const DIFF_ENCLOSURE_SIDE: i64 = 60; // licon.5c, taken across the strip
pub const POLY_PAD_X: i64 = 50; // licon.8
pub const POLY_PAD_Y: i64 = 80; // licon.8a
pub const NPC_ENCLOSURE: i64 = 100; // licon.15
// licon.14 to the nfet strip and licon.9 with psdm.5a to the pfet strip leave 1.160 to 1.165 um
pub const POLY_CONTACT_Y: i64 = 1165;
pub const RAIL_LI: i64 = 85;
pub const RAIL_MET1: i64 = 240;
pub const NWELL_BOTTOM: i64 = 1305;
pub const NWELL_OVERHANG: i64 = 190;
pub const HVTP_BOTTOM: i64 = 1250;
pub const NSDM_TOP: i64 = 1015;
pub const PSDM_BOTTOM: i64 = 1355;
pub const DIFF_SPACE: i64 = 270; // difftap.3
pub const EDGE_MARGIN: i64 = DIFF_SPACE / 2; // to the next cell's diffusion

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
pub struct Rect {
    pub x0: i64,
    pub y0: i64,
    pub x1: i64,
    pub y1: i64,
}

impl Rect {
    pub fn new(x0: i64, y0: i64, x1: i64, y1: i64) -> Rect {
        Rect { x0: x0.min(x1), y0: y0.min(y1), x1: x0.max(x1), y1: y0.max(y1) }
    }

    pub fn around(x: i64, y: i64, half_x: i64, half_y: i64) -> Rect {
        Rect::new(x - half_x, y - half_y, x + half_x, y + half_y)
    }

    pub fn union(&self, other: &Rect) -> Rect {
        Rect::new(self.x0.min(other.x0), self.y0.min(other.y0), self.x1.max(other.x1), self.y1.max(other.y1))
    }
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

pub struct Strips<'a> {
    pub gates: &'a [String],
    pub nfet_width: i64,
    pub pfet_width: i64,
    pub nfet_breaks: &'a BTreeSet<usize>,
    pub pfet_breaks: &'a BTreeSet<usize>,
}

// Rows whose licon fits the strip with licon.5a above and below; across the strip every slot gives licon.5c
pub fn contact_rows(rows: &[usize], low: i64, high: i64) -> Vec<usize> {
    let margin = DIFF_ENCLOSURE + CONTACT / 2;
    rows.iter().copied().filter(|j| ROW_Y[*j] >= low + margin && ROW_Y[*j] <= high - margin).collect()
}

pub fn nfet_rows(width: i64) -> Vec<usize> {
    contact_rows(&NFET_ROWS, NDIFF_BOTTOM, NDIFF_BOTTOM + width)
}

pub fn pfet_rows(width: i64) -> Vec<usize> {
    contact_rows(&PFET_ROWS, PDIFF_TOP - width, PDIFF_TOP)
}

pub fn width_of(routing: &Routing) -> i64 {
    let last = routing.xs[routing.grid.index(Column::Contact(routing.grid.gates))];
    let needed = last + CONTACT / 2 + DIFF_ENCLOSURE_SIDE + EDGE_MARGIN;
    let right = routing.xs[routing.xs.len() - 1] + LI_WIDTH;
    (needed.max(right) + SITE - 1) / SITE * SITE
}

pub fn draw(name: &str, strips: &Strips, routing: &Routing, pins: &[String]) -> Result<CellLayout, String> {
    let width = width_of(routing);
    let grid = &routing.grid;
    let x = |c: Column| routing.xs[grid.index(c)];
    let mut shapes: Vec<Shape> = Vec::new();
    let mut add = |layer: Layer, rect: Rect, net: &str| shapes.push(Shape { layer, rect, net: net.to_string() });

    // wells, implants and markers, at the kit's heights so neighbours merge
    add(Layer::Nwell, Rect::new(-NWELL_OVERHANG, NWELL_BOTTOM, width + NWELL_OVERHANG, HEIGHT + NWELL_OVERHANG), "VPB");
    add(Layer::Hvtp, Rect::new(0, HVTP_BOTTOM, width, HEIGHT), "");
    add(Layer::Nsdm, Rect::new(0, -NWELL_OVERHANG, width, NSDM_TOP), "");
    add(Layer::Psdm, Rect::new(0, PSDM_BOTTOM, width, HEIGHT + NWELL_OVERHANG), "");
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

    // diffusion strips, one rectangle a region
    let reach = CONTACT / 2 + DIFF_ENCLOSURE_SIDE;
    let right = x(Column::Contact(grid.gates)) + reach;
    let ntop = NDIFF_BOTTOM + strips.nfet_width;
    let pbottom = PDIFF_TOP - strips.pfet_width;
    for (layer, y0, y1, breaks) in
        [(Layer::Ndiff, NDIFF_BOTTOM, ntop, strips.nfet_breaks), (Layer::Pdiff, pbottom, PDIFF_TOP, strips.pfet_breaks)]
    {
        let mut start = x(Column::Contact(0)) - reach;
        for slot in breaks {
            if !grid.splits.contains(slot) {
                return Err(format!("{}: a strip breaks at slot {}, which the routing grid does not split", name, slot));
            }
            add(layer, Rect::new(start, y0, x(Column::Contact(*slot)) + reach, y1), "");
            start = x(Column::Split(*slot)) - reach;
        }
        add(layer, Rect::new(start, y0, right, y1), "");
    }

    // gates with their contacts in the middle channel
    for (k, net) in strips.gates.iter().enumerate() {
        let gx = x(Column::Gate(k + 1));
        add(Layer::Poly, Rect::new(gx - GATE_LENGTH / 2, POLY_BOTTOM, gx + GATE_LENGTH / 2, POLY_TOP), net);
        add(Layer::Poly, Rect::around(gx, POLY_CONTACT_Y, CONTACT / 2 + POLY_PAD_X, CONTACT / 2 + POLY_PAD_Y), net);
        add(Layer::PolyContact, Rect::around(gx, POLY_CONTACT_Y, CONTACT / 2, CONTACT / 2), net);
    }
    if !strips.gates.is_empty() {
        let first = x(Column::Gate(1));
        let last = x(Column::Gate(grid.gates));
        let reach = CONTACT / 2 + NPC_ENCLOSURE;
        add(Layer::Npc, Rect::new(first - reach, POLY_CONTACT_Y - reach, last + reach, POLY_CONTACT_Y + reach), "");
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

#[cfg(test)]
mod tests {
    use super::*;
    use crate::route::Grid;

    // poly.7: diffusion reaches 0.25 um past a gate
    const DIFF_PAST_GATE: i64 = 250;

    // The routing adds only li1 and contacts, so the strips are drawn over a grid with nothing routed
    fn unrouted(grid: Grid) -> Routing {
        Routing {
            nets: Vec::new(),
            cells: vec![vec![0; ROW_Y.len()]; grid.columns.len()],
            xs: grid.xs.clone(),
            wide: grid.wide.clone(),
            shapes: Vec::new(),
            contacts: Vec::new(),
            pins: Vec::new(),
            li_squares: 0,
            grid,
        }
    }

    fn strips_of(layout: &CellLayout, layer: Layer) -> Vec<Rect> {
        layout.shapes.iter().filter(|s| s.layer == layer).map(|s| s.rect).collect()
    }

    #[test]
    fn broken_strip_leaves_a_difftap3_gap_and_keeps_poly7() {
        let gates: Vec<String> = ["A", "B", "C"].iter().map(|g| g.to_string()).collect();
        let split: BTreeSet<usize> = [2].into_iter().collect();
        let routing = unrouted(Grid::new(3, &BTreeSet::new(), &split));
        let strips =
            Strips { gates: &gates, nfet_width: 650, pfet_width: 1000, nfet_breaks: &split, pfet_breaks: &BTreeSet::new() };
        let layout = draw("broken", &strips, &routing, &[]).unwrap();
        let at = |c: Column| routing.xs[routing.grid.index(c)];

        // the nfet strip stops 0.145 um past c2 and starts again 0.145 um before s2
        let ndiff = strips_of(&layout, Layer::Ndiff);
        assert_eq!(ndiff.len(), 2);
        let (left, right) = (ndiff[0], ndiff[1]);
        assert_eq!(right.x0 - left.x1, 270);
        assert_eq!(right.x0 - left.x1, DIFF_SPACE);
        assert_eq!(left.x1 - at(Column::Contact(2)), CONTACT / 2 + DIFF_ENCLOSURE_SIDE);
        assert_eq!(at(Column::Split(2)) - right.x0, CONTACT / 2 + DIFF_ENCLOSURE_SIDE);

        // the pfet strip runs on through the split slot
        let pdiff = strips_of(&layout, Layer::Pdiff);
        assert_eq!(pdiff.len(), 1);
        assert_eq!((pdiff[0].x0, pdiff[0].x1), (ndiff[0].x0, ndiff[1].x1));

        // poly.7 on both sides of every gate in every region, the break's ends included
        let gate_lines: Vec<Rect> =
            strips_of(&layout, Layer::Poly).into_iter().filter(|r| r.x1 - r.x0 == GATE_LENGTH).collect();
        assert_eq!(gate_lines.len(), 3);
        for diff in ndiff.iter().chain(&pdiff) {
            for gate in gate_lines.iter().filter(|g| g.x0 < diff.x1 && g.x1 > diff.x0) {
                assert!(gate.x0 - diff.x0 >= DIFF_PAST_GATE && diff.x1 - gate.x1 >= DIFF_PAST_GATE, "{:?} over {:?}", gate, diff);
            }
        }
        assert_eq!(left.x1 - (at(Column::Gate(2)) + GATE_LENGTH / 2), 310);
        assert_eq!((at(Column::Gate(3)) - GATE_LENGTH / 2) - right.x0, 310);
    }

    #[test]
    fn break_on_a_slot_that_is_not_split_is_refused() {
        let gates: Vec<String> = ["A", "B", "C"].iter().map(|g| g.to_string()).collect();
        let routing = unrouted(Grid::new(3, &BTreeSet::new(), &BTreeSet::new()));
        let breaks: BTreeSet<usize> = [1].into_iter().collect();
        let strips = Strips { gates: &gates, nfet_width: 650, pfet_width: 1000, nfet_breaks: &BTreeSet::new(), pfet_breaks: &breaks };
        let error = draw("unsplit", &strips, &routing, &[]).unwrap_err();
        assert!(error.contains("slot 1"), "{}", error);
    }
}
