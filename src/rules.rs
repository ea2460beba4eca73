// Rules of the kit and the routing grid, in nm

// Template of sky130_fd_sc_hd
pub const HEIGHT: i64 = 2720;
pub const SITE: i64 = 460;
pub const NDIFF_BOTTOM: i64 = 235;
pub const PDIFF_TOP: i64 = 2485;
pub const POLY_BOTTOM: i64 = 105; // poly.8 endcap of 0.13 below the nfet strip
pub const POLY_TOP: i64 = 2615;
pub const GATE_LENGTH: i64 = 150;
pub const CONTACT: i64 = 170; // licon.1, ct.1
pub const NPC_ENCLOSURE: i64 = 100; // licon.15
// the rails' li1, 0.17 um across each cell edge
pub const RAIL_LI: i64 = 85;
pub const RAIL_MET1: i64 = 240;
pub const NWELL_BOTTOM: i64 = 1305;
pub const NWELL_OVERHANG: i64 = 190;
pub const HVTP_BOTTOM: i64 = 1250;
pub const NSDM_TOP: i64 = 1015;
pub const PSDM_BOTTOM: i64 = 1355;

// Diffusion, polysilicon and contacts
pub const DIFF_SPACE: i64 = 270; // difftap.3
pub const DIFF_PAST_GATE: i64 = 250; // poly.7
pub const POLY_TO_DIFF: i64 = 75; // poly.4
pub const POLY_SPACE: i64 = 210; // poly.2
pub const ENCLOSE_TIGHT: i64 = 40; // licon.5a
pub const ENCLOSE_WIDE: i64 = 60; // licon.5c, on both sides in one direction
pub const PAD_HALF_X: i64 = CONTACT / 2 + 50; // licon.8
pub const PAD_HALF_Y: i64 = CONTACT / 2 + 80; // licon.8a, taken in y
pub const LI_PAD_HALF_Y: i64 = CONTACT / 2 + 80; // li.5, taken in y
pub const PC_TO_DIFF: i64 = 190; // licon.14
pub const PC_TO_PDIFF: i64 = 235; // licon.9 with psdm.5a, as Magic measures it
pub const PC_TO_PSDM: i64 = 110; // licon.9
pub const PSDM_PAST_PDIFF: i64 = 125; // psdm.5a

// li1
pub const LI_WIDTH: i64 = 170; // li.1
pub const LI_SPACE: i64 = 170; // li.3
pub const LI_ENCLOSURE: i64 = 80; // li.5

// Cell edges
pub const EDGE_MARGIN: i64 = DIFF_SPACE / 2; // to the next cell's diffusion
// A pad keeps half of poly.2 to the cell edge and its li1 half of li.3, so that two cells side by side keep both
pub const POLY_TO_EDGE: i64 = POLY_SPACE / 2;
pub const LI_TO_EDGE: i64 = LI_SPACE / 2;

// Routing rows: the two rails, two contact rows in the nfet strip, a row of li1 in the channel
// under the polysilicon pads, and three contact rows in the pfet strip. Neighbouring rows keep li.3
// between their squares; pads, tabs and squares of neighbouring columns are held apart pair by pair.
pub const ROW_Y: [i64; 8] = [0, 360, 700, 1040, 1620, 1960, 2300, 2720];
pub const RAIL_LOW: usize = 0;
pub const RAIL_HIGH: usize = 7;
pub const CHANNEL_ROW: usize = 3;
pub const NFET_ROWS: [usize; 2] = [1, 2];
pub const PFET_ROWS: [usize; 3] = [4, 5, 6];

// li1 tracks of sky130hd
pub const TRACK_X0: i64 = 230;
pub const TRACK_PITCH: i64 = 460;
pub const PIN_TRACK_ROWS: [i64; 6] = [510, 850, 1190, 1530, 1870, 2210];

// Routing columns
#[derive(Clone, Copy, Debug, PartialEq, Eq, PartialOrd, Ord)]
pub enum Column {
    Left,
    Contact(usize),
    Split(usize),
    Gate(usize),
    Cross(usize),
    Right,
}

impl Column {
    pub fn label(&self) -> String {
        match self {
            Column::Left => "L".to_string(),
            Column::Right => "R".to_string(),
            Column::Contact(k) => format!("c{}", k),
            Column::Split(k) => format!("s{}", k),
            Column::Gate(k) => format!("g{}", k),
            Column::Cross(k) => format!("x{}", k),
        }
    }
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

// Gaps between two rectangles in x and in y, 0 along an axis where they overlap
pub fn gap(a: &Rect, b: &Rect) -> (i64, i64) {
    let dx = (a.x0 - b.x1).max(b.x0 - a.x1).max(0);
    let dy = (a.y0 - b.y1).max(b.y0 - a.y1).max(0);
    (dx, dy)
}
