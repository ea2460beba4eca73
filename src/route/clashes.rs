// Pairs of li1 pieces that may not both be drawn as they stand, and the rule that bars each
use super::shapes::{h, u, Piece, Square};
use crate::rules::{gap, Rect, LI_SPACE, RAIL_LI, ROW_Y};

#[derive(Clone, Copy, Debug, PartialEq, Eq, PartialOrd, Ord)]
pub enum Rule {
    // li1 shapes that overlap or share an edge merge, so their squares must carry one net
    Merge,
    // li.3: li1 closer than 0.17 um that does not touch is one net only where more li1 fills the whole gap
    Spacing,
}

impl Rule {
    pub fn describe(&self) -> &'static str {
        match self {
            Rule::Merge => "li1 that touches merges into one net",
            Rule::Spacing => "li.3, 0.17 um between li1 that does not touch, unless li1 of one net fills the gap",
        }
    }
}

// What lets both pieces of a clash be drawn
#[derive(Clone, Debug, PartialEq)]
pub enum Allowed {
    Never,
    // the segment between the two owners, which is drawn exactly when both carry one net
    Segment(String),
    // both owners carry one net
    OneNet(Square, Square),
    // the owner carries the net of the rail in this row
    RailNet(Square, usize),
    // one of these pieces fills the gap
    Fillers(Vec<String>),
}

#[derive(Clone, Debug)]
pub struct Clash {
    pub first: usize,
    pub second: usize,
    pub rule: Rule,
    pub allowed: Allowed,
}

// li.3 as Magic checks it: a clash when both gaps are under the spacing (touching shapes merge)
pub fn close(a: &Rect, b: &Rect) -> bool {
    let (dx, dy) = gap(a, b);
    dx < LI_SPACE && dy < LI_SPACE
}

// Overlap of two spans; negative where they stand apart
fn overlap(a0: i64, a1: i64, b0: i64, b1: i64) -> i64 {
    a1.min(b1) - a0.max(b0)
}

// Shapes that overlap or share an edge of some length merge into one; a corner alone does not join them
pub fn joined(a: &Rect, b: &Rect) -> bool {
    let ox = overlap(a.x0, a.x1, b.x0, b.x1);
    let oy = overlap(a.y0, a.y1, b.y0, b.y1);
    ox >= 0 && oy >= 0 && (ox > 0 || oy > 0)
}

// The space between two shapes: the gap along an axis where they stand apart, the common span where not
fn between(a: &Rect, b: &Rect) -> Rect {
    let span = |a0: i64, a1: i64, b0: i64, b1: i64| {
        if a1 <= b0 {
            (a1, b0)
        } else if b1 <= a0 {
            (b1, a0)
        } else {
            (a0.max(b0), a1.min(b1))
        }
    };
    let (x0, x1) = span(a.x0, a.x1, b.x0, b.x1);
    let (y0, y1) = span(a.y0, a.y1, b.y0, b.y1);
    Rect::new(x0, y0, x1, y1)
}

// A filler covers the whole space between two shapes and merges with both, so no notch is left
pub fn fills(filler: &Rect, a: &Rect, b: &Rect) -> bool {
    let gap = between(a, b);
    let covers = filler.x0 <= gap.x0 && filler.x1 >= gap.x1 && filler.y0 <= gap.y0 && filler.y1 >= gap.y1;
    covers && joined(filler, a) && joined(filler, b)
}

// The segment between two neighbouring squares
fn bridge(a: Square, b: Square) -> Option<String> {
    let ((i, j), (k, l)) = (a, b);
    if j == l && (i + 1 == k || k + 1 == i) {
        Some(h((i.min(k), j)))
    } else if i == k && (j + 1 == l || l + 1 == j) {
        Some(u((i, j.min(l))))
    } else {
        None
    }
}

// The rails are li1 across the whole cell, so a piece that reaches into a rail merges with it, however
// far the rail square of another column stands
fn into_rail(rail: &Piece, other: &Piece, width: i64) -> Option<Allowed> {
    let row = rail.owner.1;
    let bar = Rect::new(0, ROW_Y[row] - RAIL_LI, width, ROW_Y[row] + RAIL_LI);
    (rail.on_rail() && !other.on_rail() && other.rect.y0 < bar.y1 && other.rect.y1 > bar.y0).then_some(Allowed::RailNet(other.owner, row))
}

pub fn clash(pieces: &[Piece], first: usize, second: usize, width: i64) -> Option<Clash> {
    let (a, b) = (&pieces[first], &pieces[second]);
    if !close(&a.rect, &b.rect) {
        return None;
    }
    let (owners_a, owners_b) = (a.owners(), b.owners());
    if owners_a.iter().any(|o| owners_b.contains(o)) || (a.on_rail() && b.on_rail()) {
        return None;
    }
    let found = |rule: Rule, allowed: Allowed| Some(Clash { first, second, rule, allowed });
    if let Some(allowed) = into_rail(a, b, width).or_else(|| into_rail(b, a, width)) {
        return found(Rule::Merge, allowed);
    }
    let bridged = owners_a.iter().flat_map(|oa| owners_b.iter().filter_map(move |ob| bridge(*oa, *ob))).next();
    if joined(&a.rect, &b.rect) {
        return match bridged {
            Some(segment) => found(Rule::Merge, Allowed::Segment(segment)),
            None => found(Rule::Merge, Allowed::OneNet(a.owner, b.owner)),
        };
    }
    let Some(segment) = bridged else {
        return found(Rule::Spacing, Allowed::Never);
    };

    // a segment between the two owners that fills the gap is the only filler needed, because any other
    // filler would put one net on both owners and so draw that segment too
    let fillers: Vec<&str> = pieces
        .iter()
        .enumerate()
        .filter(|(c, pc)| *c != first && *c != second && fills(&pc.rect, &a.rect, &b.rect))
        .map(|(_, pc)| pc.present.as_str())
        .collect();
    let allowed = if fillers.contains(&segment.as_str()) {
        Allowed::Segment(segment)
    } else if fillers.is_empty() {
        Allowed::Never
    } else {
        Allowed::Fillers(fillers.iter().map(|f| f.to_string()).collect())
    };
    found(Rule::Spacing, allowed)
}

// Every clash between two pieces of a cell of the given width
pub fn clashes(pieces: &[Piece], width: i64) -> Vec<Clash> {
    let mut out = Vec::new();
    for first in 0..pieces.len() {
        for second in first + 1..pieces.len() {
            out.extend(clash(pieces, first, second, width));
        }
    }
    out
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn clash_is_li3() {
        let a = Rect::new(0, 0, 170, 170);
        assert!(close(&a, &Rect::new(335, 0, 505, 170)));
        assert!(!close(&a, &Rect::new(340, 0, 510, 170)));
        assert!(!close(&a, &Rect::new(0, 340, 170, 510)));
        assert!(close(&a, &Rect::new(165, 165, 335, 335)));
    }

    #[test]
    fn shapes_join_along_an_edge_and_not_at_a_corner() {
        let a = Rect::new(0, 0, 170, 170);
        assert!(joined(&a, &Rect::new(170, 0, 340, 170)));
        assert!(joined(&a, &Rect::new(100, 100, 300, 300)));
        assert!(!joined(&a, &Rect::new(170, 170, 340, 340)));
        assert!(!joined(&a, &Rect::new(175, 0, 345, 170)));
    }

    // A tab 0.10 um beside a polysilicon pad, with a segment under both that stops 0.025 um short
    // of the tab's top: the segment joins them but leaves the notch open, so it is no filler
    #[test]
    fn filler_must_cover_the_whole_gap() {
        let tab = Rect::new(1455, 1080, 1695, 1275);
        let pad = Rect::new(1795, 1000, 1965, 1330);
        let segment = Rect::new(1455, 1080, 1965, 1250);
        assert!(!fills(&segment, &tab, &pad));
        assert!(fills(&Rect::new(1525, 1080, 1965, 1275), &tab, &pad));
        assert!(fills(&Rect::new(1695, 1080, 1795, 1275), &tab, &pad));
        assert!(!fills(&Rect::new(1695, 1080, 1795, 1250), &tab, &pad));
    }
}
