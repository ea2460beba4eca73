// The pieces of li1 that a routing may draw, each with the literal that draws it and the squares whose net it carries
use super::Grid;
use crate::rules::{Rect, LI_ENCLOSURE, LI_WIDTH, PIN_TRACK_ROWS, RAIL_HIGH, RAIL_LOW, ROW_Y, TRACK_PITCH, TRACK_X0};

// A grid square by column and row
pub type Square = (usize, usize);

// Literals of the problem
pub fn x(square: Square, net: usize) -> String {
    format!("x_{}_{}_{}", square.0, square.1, net)
}

pub fn o(square: Square) -> String {
    format!("o_{}_{}", square.0, square.1)
}

pub fn d(square: Square) -> String {
    format!("d_{}_{}", square.0, square.1)
}

pub fn h(square: Square) -> String {
    format!("h_{}_{}", square.0, square.1)
}

pub fn u(square: Square) -> String {
    format!("u_{}_{}", square.0, square.1)
}

pub fn k(square: Square) -> String {
    format!("k_{}_{}", square.0, square.1)
}

pub fn a(gate: usize, option: usize) -> String {
    format!("a_{}_{}", gate, option)
}

#[derive(Clone, Debug, PartialEq)]
pub enum Kind {
    Square,
    Rail,
    Segment,
    PolyPad,
    Enclosure,
    Tab(i64, i64),
}

#[derive(Clone, Debug)]
pub struct Piece {
    pub rect: Rect,
    pub present: String,
    pub owner: Square,
    pub other: Option<Square>,
    pub kind: Kind,
    // the literal that drawing this piece needs: the net of its owner, where the piece has no definition of its own
    pub needs: Option<String>,
}

impl Piece {
    pub fn owners(&self) -> Vec<Square> {
        std::iter::once(self.owner).chain(self.other).collect()
    }

    pub fn on_rail(&self) -> bool {
        self.owners().iter().all(|(_, j)| *j == RAIL_LOW || *j == RAIL_HIGH)
    }
}

pub fn square(grid: &Grid, at: Square) -> Rect {
    Rect::around(grid.xs[at.0], ROW_Y[at.1], LI_WIDTH / 2, LI_WIDTH / 2)
}

pub fn all_squares(grid: &Grid) -> Vec<Square> {
    (0..grid.columns.len()).flat_map(|i| (0..ROW_Y.len()).map(move |j| (i, j))).collect()
}

// Every square of the grid; those of the two rail rows stand for the rails
pub fn squares(grid: &Grid) -> Vec<Piece> {
    all_squares(grid)
        .into_iter()
        .map(|at| {
            let kind = if at.1 == RAIL_LOW || at.1 == RAIL_HIGH { Kind::Rail } else { Kind::Square };
            Piece { rect: square(grid, at), present: o(at), owner: at, other: None, kind, needs: None }
        })
        .collect()
}

// li1 between two neighbouring squares, drawn exactly when both carry one net
pub fn segments(grid: &Grid) -> Vec<Piece> {
    let mut out = Vec::new();
    for at in all_squares(grid) {
        let (i, j) = at;
        let mut join = |next: Square, present: String| {
            out.push(Piece {
                rect: square(grid, at).union(&square(grid, next)),
                present,
                owner: at,
                other: Some(next),
                kind: Kind::Segment,
                needs: None,
            })
        };
        if i + 1 < grid.columns.len() {
            join((i + 1, j), h(at));
        }
        if j + 1 < ROW_Y.len() {
            join((i, j + 1), u(at));
        }
    }
    out
}

// The li1 over each option of each gate's polysilicon pad, joined to its anchor square
pub fn poly_pads(grid: &Grid, gate_nets: &[usize]) -> Vec<Piece> {
    let mut out = Vec::new();
    for (gate, options) in grid.place.pads.iter().enumerate() {
        for (option, pad) in options.iter().enumerate() {
            let anchor = (grid.index(pad.anchor.0), pad.anchor.1);
            out.push(Piece {
                rect: pad.li,
                present: a(gate, option),
                owner: anchor,
                other: None,
                kind: Kind::PolyPad,
                needs: Some(x(anchor, gate_nets[gate])),
            });
        }
    }
    out
}

// li.5: li1 0.08 um past a licon on both sides in one direction, here four tabs round each contact square
pub fn enclosures(grid: &Grid, spots: &[(Square, usize)]) -> Vec<Piece> {
    let mut out = Vec::new();
    for (at, net) in spots {
        let sq = square(grid, *at);
        let sides = [
            ("u", Rect::new(sq.x0, sq.y1, sq.x1, sq.y1 + LI_ENCLOSURE)),
            ("d", Rect::new(sq.x0, sq.y0 - LI_ENCLOSURE, sq.x1, sq.y0)),
            ("l", Rect::new(sq.x0 - LI_ENCLOSURE, sq.y0, sq.x0, sq.y1)),
            ("r", Rect::new(sq.x1, sq.y0, sq.x1 + LI_ENCLOSURE, sq.y1)),
        ];
        for (side, rect) in sides {
            out.push(Piece {
                rect,
                present: enclosure(side, *at),
                owner: *at,
                other: None,
                kind: Kind::Enclosure,
                needs: Some(x(*at, *net)),
            });
        }
    }
    out
}

pub fn enclosure(side: &str, at: Square) -> String {
    format!("p{}_{}_{}", side, at.0, at.1)
}

// Pins: a tab from an inner square over a crossing of the li1 tracks near it, wide enough for a whole mcon.
// A tab carries the net of its square, so one tab serves whichever pin that square's net is.
pub fn tabs(grid: &Grid) -> Vec<Piece> {
    let widest = grid.place.width - TRACK_X0;
    let mut out = Vec::new();
    let mut track_x = TRACK_X0;
    while track_x <= widest {
        for track_y in PIN_TRACK_ROWS {
            let via = Rect::around(track_x, track_y, LI_WIDTH / 2, LI_WIDTH / 2);
            for at in all_squares(grid).into_iter().filter(|(_, j)| *j != RAIL_LOW && *j != RAIL_HIGH) {
                let near = (grid.xs[at.0] - track_x).abs() <= TRACK_PITCH / 2 && (ROW_Y[at.1] - track_y).abs() <= LI_WIDTH;
                if near {
                    out.push(Piece {
                        rect: square(grid, at).union(&via),
                        present: format!("t_{}", out.len()),
                        owner: at,
                        other: None,
                        kind: Kind::Tab(track_x, track_y),
                        needs: Some(o(at)),
                    });
                }
            }
        }
        track_x += TRACK_PITCH;
    }
    out
}
