// Placement of one cell before routing: the pitch of every slot, the gate lines, the diffusion drawn
// for each device's width, the contact rows that diffusion holds and the polysilicon pads each gate may take.
// Every piece has a fixed place here; the routing problem only chooses among them.
use crate::rules::{
    gap, Column, Rect, CHANNEL_ROW, CONTACT, DIFF_PAST_GATE, DIFF_SPACE, EDGE_MARGIN, ENCLOSE_TIGHT, ENCLOSE_WIDE, GATE_LENGTH,
    LI_PAD_HALF_Y, LI_SPACE, LI_TO_EDGE, LI_WIDTH, NDIFF_BOTTOM, NFET_ROWS, PAD_HALF_X, PAD_HALF_Y, PC_TO_DIFF, PC_TO_PDIFF, PC_TO_PSDM,
    PDIFF_TOP, PFET_ROWS, POLY_BOTTOM, POLY_SPACE, POLY_TO_DIFF, POLY_TO_EDGE, POLY_TOP, PSDM_BOTTOM, PSDM_PAST_PDIFF, ROW_Y, SITE,
};
use crate::graph::{VGND, VPWR};
use std::collections::{BTreeMap, BTreeSet};

// Half the gate, licon.11a 0.05 inside areaid.standardc and half the licon: a gate line to a diffusion contact
pub const GATE_TO_CONTACT: i64 = GATE_LENGTH / 2 + 50 + CONTACT / 2;
// poly.1a 0.15 plus poly.2 0.21: two gate lines with no diffusion contact between them
pub const PITCH_OPEN: i64 = 360;
// a diffusion contact between two gate lines
pub const PITCH_CONTACT: i64 = 2 * GATE_TO_CONTACT;
// a width step: poly.7 0.25 past the wider gate and poly.4 0.075 clear of the narrower gate line
pub const PITCH_STEP: i64 = GATE_LENGTH + DIFF_PAST_GATE + POLY_TO_DIFF;
// two polysilicon pads on their gate lines: a pad 0.27 um wide and poly.2 between them
pub const PITCH_PADS: i64 = 2 * PAD_HALF_X + POLY_SPACE;
// li1 across the channel between two pads on their lines: three li1 widths and li.3 twice
pub const PITCH_CROSS: i64 = 2 * LI_WIDTH + 2 * LI_SPACE;
// From a pad's centre to li1 that crosses the channel beside it
pub const CROSS_OFFSET: i64 = PITCH_CROSS / 2;

// The pad row in the channel: licon.14 0.19 above the full nfet strip and licon.9 0.11 below the kit's psdm edge
pub const PAD_Y: i64 = 1160;
// A raised pad: its licon 0.235 um under a pfet strip narrowed to 0.70 um, with li1 0.17 um above the channel row's
pub const RAISED_PAD_Y: i64 = 1465;
// The row of li1 squares beside a raised pad, which the pad's li1 joins
pub const RAISED_ANCHOR_ROW: usize = 4;
// Outward jogs of an end pad: just enough for a neighbour's pad on its line at 0.42 um, or over the end contact
pub const END_JOGS: [i64; 2] = [PITCH_PADS - PITCH_CONTACT, GATE_TO_CONTACT];
// li.3 from a pad's li1 to li1 crossing the channel in the middle of a slot at the contact pitch
pub const CROSS_CLEAR: i64 = LI_WIDTH + LI_SPACE - PITCH_CONTACT / 2;
// Jogs of a pad into a split slot beside its gate: for a neighbour's pad on its line at 0.42 um, for li1
// crossing the slot on the other side at 0.42 um, and over the split slot's near contact column. A pad
// that jogs further would leave its gate line, because a pad is 0.27 um wide and a line 0.15 um.
pub const SPLIT_JOGS: [i64; 3] = [PITCH_PADS - PITCH_CONTACT, CROSS_CLEAR, GATE_TO_CONTACT];

#[derive(Clone, Copy, Debug, PartialEq, Eq, PartialOrd, Ord)]
pub enum Strip {
    N,
    P,
}

// The nets of one diffusion slot: one where the strip runs on, two where it breaks
#[derive(Clone, Debug, PartialEq, Eq)]
pub enum Slot {
    Through(String),
    Broken(String, String),
}

impl Slot {
    pub fn is_broken(&self) -> bool {
        matches!(self, Slot::Broken(..))
    }

    pub fn regions(&self) -> Vec<&str> {
        match self {
            Slot::Through(net) => vec![net],
            Slot::Broken(left, right) => vec![left, right],
        }
    }
}

// What placement needs of one row: the nets of each slot, the width of each device left to right
#[derive(Clone, Debug)]
pub struct RowSpec {
    pub slots: Vec<Slot>,
    pub widths: Vec<i64>,
}

#[derive(Clone, Debug)]
pub struct CellSpec<'a> {
    pub name: &'a str,
    pub gates: &'a [String],
    pub down: &'a RowSpec,
    pub up: &'a RowSpec,
    // nets that need li1, so that any slot holding one needs a diffusion contact
    pub routed: &'a BTreeSet<String>,
}

impl CellSpec<'_> {
    fn broken(&self, slot: usize) -> bool {
        self.down.slots[slot].is_broken() || self.up.slots[slot].is_broken()
    }

    fn contact_in(&self, slot: usize) -> bool {
        [self.down, self.up].iter().any(|r| r.slots[slot].regions().iter().any(|n| self.routed.contains(*n)))
    }

    fn stepped(&self, slot: usize) -> bool {
        [self.down, self.up].iter().any(|r| r.widths[slot - 1] != r.widths[slot])
    }

    // Fingers of one input side by side share one pad on a strap across the slot between them
    pub fn straps(&self) -> BTreeSet<usize> {
        (1..self.gates.len()).filter(|d| self.gates[*d] == self.gates[d - 1]).collect()
    }
}

// A polysilicon pad that a gate may take, with the li1 over it and the grid square that li1 joins
#[derive(Clone, Debug, PartialEq)]
pub struct Pad {
    pub licon: Rect,
    pub poly: Rect,
    pub li: Rect,
    pub anchor: (Column, usize),
    pub raised: bool,
    pub what: String,
}

#[derive(Clone, Debug)]
pub struct Placement {
    pub name: String,
    pub width: i64,
    pub gates: Vec<i64>,
    pub pitches: Vec<i64>,
    pub least: Vec<i64>,
    pub columns: Vec<(Column, i64)>,
    pub ndiff: Vec<Rect>,
    pub pdiff: Vec<Rect>,
    // contact rows of each contact column in each strip, from the diffusion drawn
    pub rows: BTreeMap<(Column, Strip), Vec<usize>>,
    pub pads: Vec<Vec<Pad>>,
    // gates that take no pad of their own, because a poly strap in the pad row joins them to the gate on their left
    pub straps: BTreeSet<usize>,
    pub splits: BTreeSet<usize>,
    // from cell edge to cell edge, less the slack at the right end
    pub span: i64,
}

fn um(nm: i64) -> String {
    format!("{:.3}", nm as f64 / 1000.0)
}

pub fn strip_rect(strip: Strip, x0: i64, x1: i64, width: i64) -> Rect {
    match strip {
        Strip::N => Rect::new(x0, NDIFF_BOTTOM, x1, NDIFF_BOTTOM + width),
        Strip::P => Rect::new(x0, PDIFF_TOP - width, x1, PDIFF_TOP),
    }
}

// Euclidean distance between two rectangles, 0 where they touch or overlap
pub fn distance(a: &Rect, b: &Rect) -> f64 {
    let (dx, dy) = gap(a, b);
    ((dx * dx + dy * dy) as f64).sqrt()
}

// Whether the union of the rectangles covers the target whole
pub fn covered(target: &Rect, rects: &[Rect]) -> bool {
    let mut xs: Vec<i64> = vec![target.x0, target.x1];
    for r in rects {
        for x in [r.x0, r.x1] {
            if x > target.x0 && x < target.x1 {
                xs.push(x);
            }
        }
    }
    xs.sort();
    xs.dedup();
    xs.windows(2).all(|w| {
        let mut spans: Vec<(i64, i64)> = rects.iter().filter(|r| r.x0 <= w[0] && r.x1 >= w[1]).map(|r| (r.y0, r.y1)).collect();
        spans.sort();
        let mut reach = target.y0;
        for (y0, y1) in spans {
            if y0 > reach {
                break;
            }
            reach = reach.max(y1);
        }
        reach >= target.y1
    })
}

fn grow(r: &Rect, x: i64, y: i64) -> Rect {
    Rect::new(r.x0 - x, r.y0 - y, r.x1 + x, r.y1 + y)
}

// A licon on diffusion needs licon.5a on every side and licon.5c on both sides in one direction
pub fn enclosed(licon: &Rect, diff: &[Rect]) -> bool {
    covered(&grow(licon, ENCLOSE_TIGHT, ENCLOSE_TIGHT), diff)
        && (covered(&grow(licon, ENCLOSE_WIDE, ENCLOSE_TIGHT), diff) || covered(&grow(licon, ENCLOSE_TIGHT, ENCLOSE_WIDE), diff))
}

fn strip_rows(strip: Strip) -> &'static [usize] {
    match strip {
        Strip::N => &NFET_ROWS,
        Strip::P => &PFET_ROWS,
    }
}

pub fn rows_at(strip: Strip, x: i64, diff: &[Rect]) -> Vec<usize> {
    strip_rows(strip).iter().copied().filter(|j| enclosed(&Rect::around(x, ROW_Y[*j], CONTACT / 2, CONTACT / 2), diff)).collect()
}

// How a cell ends on one side. Tight: the end contact keeps licon.5a in x where a row keeps licon.5c in y in
// both strips. Wide: licon.5c in x, which leaves every row that licon.5a allows in y. Crossing: the outer
// gate stands far enough in for li1 to cross the channel between its pad on its line and the cell edge.
#[derive(Clone, Copy, Debug, PartialEq, Eq, PartialOrd, Ord)]
pub enum End {
    Tight,
    Wide,
    Crossing,
}

// One side of a broken slot: the slot, and false for the contact left of the break or true for the one right of it
pub type SplitSide = (usize, bool);

// One candidate shape of a cell: how each side ends, whether broken slots take tight contacts where they fit
// (less the sides listed as wide), and the pitches
#[derive(Clone, Debug, PartialEq, Eq, PartialOrd, Ord)]
pub struct Vector {
    pub left: End,
    pub right: End,
    pub tight_splits: bool,
    pub wide_sides: BTreeSet<SplitSide>,
    pub pitches: Vec<i64>,
}

fn tight_fits(widths: &[(Strip, i64)]) -> bool {
    let fits = |strip: Strip, width: i64| {
        let diff = [strip_rect(strip, -1000, 1000, width)];
        strip_rows(strip).iter().any(|j| covered(&grow(&Rect::around(0, ROW_Y[*j], CONTACT / 2, CONTACT / 2), ENCLOSE_TIGHT, ENCLOSE_WIDE), &diff))
    };
    widths.iter().all(|(s, w)| fits(*s, *w))
}

pub struct Ends {
    // enclosure in x of the end contacts, and the outer gates' distance to the cell edge
    pub left: i64,
    pub right: i64,
    pub left_offset: i64,
    pub right_offset: i64,
    // enclosure in x of the contacts left and right of each broken slot
    pub splits: BTreeMap<usize, (i64, i64)>,
}

// From the outer gate line to the cell edge: the contact, its enclosure and half of difftap.3
pub fn end_offset(enclosure: i64) -> i64 {
    GATE_TO_CONTACT + CONTACT / 2 + enclosure + EDGE_MARGIN
}

// The outer gate where li1 may cross between its pad and the cell edge, li.3 from the next cell's li1
pub const CROSSING_OFFSET: i64 = LI_TO_EDGE + LI_WIDTH / 2 + CROSS_OFFSET;

// From gate line to gate line across a broken slot: a contact and its enclosure on each side of difftap.3
pub fn split_pitch(left: i64, right: i64) -> i64 {
    2 * (GATE_TO_CONTACT + CONTACT / 2) + left + right + DIFF_SPACE
}

// Whether each end can take the tight contact, and each side of each broken slot
fn tight_ends(cell: &CellSpec) -> (bool, bool, BTreeMap<usize, (bool, bool)>) {
    let n = cell.gates.len();
    let both = |d: usize| vec![(Strip::N, cell.down.widths[d]), (Strip::P, cell.up.widths[d])];
    let mut splits = BTreeMap::new();
    for slot in 1..n {
        if cell.broken(slot) {
            let (mut left, mut right) = (Vec::new(), Vec::new());
            for (strip, row) in [(Strip::N, cell.down), (Strip::P, cell.up)] {
                if row.slots[slot].is_broken() {
                    left.push((strip, row.widths[slot - 1]));
                    right.push((strip, row.widths[slot]));
                }
            }
            splits.insert(slot, (tight_fits(&left), tight_fits(&right)));
        }
    }
    (tight_fits(&both(0)), tight_fits(&both(n - 1)), splits)
}

// Every side of every broken slot
pub fn split_sides(cell: &CellSpec) -> BTreeSet<SplitSide> {
    (1..cell.gates.len()).filter(|k| cell.broken(*k)).flat_map(|k| [(k, false), (k, true)]).collect()
}

pub fn ends(cell: &CellSpec, left: End, right: End, tight_splits: bool, wide_sides: &BTreeSet<SplitSide>) -> Ends {
    let (tl, tr, ts) = tight_ends(cell);
    let side = |end: End, tight: bool| match end {
        End::Tight if tight => (ENCLOSE_TIGHT, end_offset(ENCLOSE_TIGHT)),
        End::Crossing => (ENCLOSE_WIDE, CROSSING_OFFSET.max(end_offset(ENCLOSE_WIDE))),
        _ => (ENCLOSE_WIDE, end_offset(ENCLOSE_WIDE)),
    };
    let (l, lo) = side(left, tl);
    let (r, ro) = side(right, tr);
    let enclosure = |side: SplitSide, fits: bool| if tight_splits && fits && !wide_sides.contains(&side) { ENCLOSE_TIGHT } else { ENCLOSE_WIDE };
    let splits = ts.iter().map(|(k, (a, b))| (*k, (enclosure((*k, false), *a), enclosure((*k, true), *b)))).collect();
    Ends { left: l, right: r, left_offset: lo, right_offset: ro, splits }
}

// The least pitch of every inner slot, from what the slot holds and the widths on either side
pub fn least_pitches(cell: &CellSpec, tight_splits: bool, wide_sides: &BTreeSet<SplitSide>) -> Vec<i64> {
    let ends = ends(cell, End::Tight, End::Tight, tight_splits, wide_sides);
    (1..cell.gates.len())
        .map(|slot| {
            if let Some((left, right)) = ends.splits.get(&slot) {
                return split_pitch(*left, *right);
            }
            let base = if cell.contact_in(slot) { PITCH_CONTACT } else { PITCH_OPEN };
            if cell.stepped(slot) { base.max(PITCH_STEP) } else { base }
        })
        .collect()
}

pub fn least_sites(cell: &CellSpec) -> i64 {
    let none = BTreeSet::new();
    let ends = ends(cell, End::Tight, End::Tight, true, &none);
    let span: i64 = least_pitches(cell, true, &none).iter().sum::<i64>() + ends.left_offset + ends.right_offset;
    (span + SITE - 1) / SITE
}

// The shapes that fit a site count: each end tight, wide or crossing, and each slot at its least pitch or
// widened so that two pads sit on their lines or li1 crosses between them. The roomiest come first, because
// a shape that fails to route at a site count leaves little hope for a tighter one at the same count; then
// the one with the most room at its ends and broken slots, then the fewest widened slots. A broken slot
// may take a wide contact on one side and a tight one on the other. Shapes that give the same placement are
// listed once.
pub fn vectors(cell: &CellSpec, sites: i64, limit: usize) -> Vec<Vector> {
    let all_ends = [End::Tight, End::Wide, End::Crossing];
    let sides: Vec<SplitSide> = split_sides(cell).into_iter().collect();
    let mut split_choices: Vec<(bool, BTreeSet<SplitSide>)> = vec![(false, BTreeSet::new())];
    for mask in 0..(1usize << sides.len()) {
        split_choices.push((true, sides.iter().enumerate().filter(|(i, _)| mask >> i & 1 == 1).map(|(_, s)| *s).collect()));
    }
    let mut out: Vec<(i64, i64, i64, Vector)> = Vec::new();
    let mut seen = BTreeSet::new();
    for left in all_ends {
        for right in all_ends {
            for (tight_splits, wide_sides) in &split_choices {
                let tight_splits = *tight_splits;
                let ends = ends(cell, left, right, tight_splits, wide_sides);
                let key = (ends.left, ends.right, ends.left_offset, ends.right_offset, ends.splits.clone());
                if !seen.insert(key) {
                    continue;
                }
                let room = sites * SITE - ends.left_offset - ends.right_offset;
                let least = least_pitches(cell, tight_splits, wide_sides);
                let straps = cell.straps();
                let choices: Vec<Vec<i64>> = least
                    .iter()
                    .enumerate()
                    .map(|(k, p)| {
                        let mut c = vec![*p];
                        if !ends.splits.contains_key(&(k + 1)) && !straps.contains(&(k + 1)) {
                            c.extend([PITCH_PADS, PITCH_CROSS].into_iter().filter(|w| w > p));
                        }
                        c
                    })
                    .collect();
                let mut pick = vec![0usize; choices.len()];
                loop {
                    let pitches: Vec<i64> = pick.iter().enumerate().map(|(k, i)| choices[k][*i]).collect();
                    let sum: i64 = pitches.iter().sum();
                    if sum <= room {
                        let widened = pick.iter().filter(|i| **i > 0).count();
                        let span = sum + ends.left_offset + ends.right_offset;
                        let split_room: i64 = ends.splits.values().map(|(a, b)| a + b).sum();
                        let end_room = ends.left_offset + ends.right_offset + split_room;
                        let shape = Vector { left, right, tight_splits, wide_sides: wide_sides.clone(), pitches };
                        out.push((-span, -end_room, widened as i64, shape));
                    }
                    let mut k = 0;
                    while k < pick.len() {
                        pick[k] += 1;
                        if pick[k] < choices[k].len() {
                            break;
                        }
                        pick[k] = 0;
                        k += 1;
                    }
                    if k == pick.len() {
                        break;
                    }
                }
            }
        }
    }
    out.sort();
    out.into_iter().take(limit).map(|(_, _, _, v)| v).collect()
}

// The rows and pitches of a request, checked against each other; the least pitch of every inner slot
fn checked_pitches(cell: &CellSpec, shape: &Vector) -> Result<Vec<i64>, String> {
    let n = cell.gates.len();
    if n == 0 {
        return Err(format!("{}: no gates to place", cell.name));
    }
    for (strip, row) in [("nfet", cell.down), ("pfet", cell.up)] {
        if row.slots.len() != n + 1 || row.widths.len() != n {
            return Err(format!("{}: the {} row has {} slots and {} widths for {} gates", cell.name, strip, row.slots.len(), row.widths.len(), n));
        }
    }
    let least = least_pitches(cell, shape.tight_splits, &shape.wide_sides);
    if shape.pitches.len() != least.len() {
        return Err(format!("{}: {} pitches given for {} inner slots", cell.name, shape.pitches.len(), least.len()));
    }
    for (k, (p, l)) in shape.pitches.iter().zip(&least).enumerate() {
        if p < l {
            return Err(format!("{}: slot {} is {} um apart, under its least pitch of {} um", cell.name, k + 1, um(*p), um(*l)));
        }
    }
    Ok(least)
}

// Gate lines from the left end's offset, refused where they and the right end pass the site count
fn gate_lines(cell: &CellSpec, pitches: &[i64], ends: &Ends, sites: i64) -> Result<Vec<i64>, String> {
    let mut gates = vec![ends.left_offset];
    for p in pitches {
        gates.push(gates[gates.len() - 1] + p);
    }
    let need = gates[gates.len() - 1] + ends.right_offset;
    if need > sites * SITE {
        return Err(format!(
            "{}: the gates need {} um with their end contacts, more than {} sites ({} um)",
            cell.name,
            um(need),
            sites,
            um(sites * SITE)
        ));
    }
    Ok(gates)
}

// Contact columns beside the end gates, in the middle of each inner slot and two at a broken slot, the
// gate columns, and li1-only columns at the cell edges where there is room
fn contact_columns(gates: &[i64], splits: &BTreeSet<usize>, width: i64) -> Vec<(Column, i64)> {
    let n = gates.len();
    let mut columns: Vec<(Column, i64)> = Vec::new();
    let first = gates[0] - GATE_TO_CONTACT;
    let last = gates[n - 1] + GATE_TO_CONTACT;
    columns.push((Column::Contact(0), first));
    for d in 0..n {
        columns.push((Column::Gate(d + 1), gates[d]));
    }
    for slot in 1..n {
        let (a, b) = (gates[slot - 1], gates[slot]);
        if splits.contains(&slot) {
            columns.push((Column::Contact(slot), a + GATE_TO_CONTACT));
            columns.push((Column::Split(slot), b - GATE_TO_CONTACT));
        } else {
            columns.push((Column::Contact(slot), a + (b - a) / 2 / 5 * 5));
        }
    }
    columns.push((Column::Contact(n), last));
    let edge_column = LI_TO_EDGE + LI_WIDTH / 2;
    if first - edge_column >= 60 {
        columns.push((Column::Left, edge_column));
    }
    if width - edge_column - last >= 60 {
        columns.push((Column::Right, width - edge_column));
    }
    columns
}

// Each device's width, reaching poly.7 past its gate where its neighbour is narrower
fn diffusion(cell: &CellSpec, gates: &[i64], columns: &[(Column, i64)], ends: &Ends) -> BTreeMap<Strip, Vec<Rect>> {
    let n = gates.len();
    let x_of = |c: Column| columns.iter().find(|(k, _)| *k == c).map(|(_, x)| *x).unwrap();
    let (first, last) = (x_of(Column::Contact(0)), x_of(Column::Contact(n)));
    let mut diff: BTreeMap<Strip, Vec<Rect>> = BTreeMap::new();
    for (strip, row) in [(Strip::N, cell.down), (Strip::P, cell.up)] {
        let mut rects = Vec::new();
        for d in 0..n {
            let w = row.widths[d];
            let left = if d == 0 {
                first - CONTACT / 2 - ends.left
            } else if row.slots[d].is_broken() {
                x_of(Column::Split(d)) - CONTACT / 2 - ends.splits[&d].1
            } else if row.widths[d - 1] < w {
                gates[d - 1] + GATE_LENGTH / 2 + POLY_TO_DIFF
            } else {
                gates[d - 1]
            };
            let right = if d == n - 1 {
                last + CONTACT / 2 + ends.right
            } else if row.slots[d + 1].is_broken() {
                x_of(Column::Contact(d + 1)) + CONTACT / 2 + ends.splits[&(d + 1)].0
            } else if row.widths[d + 1] < w {
                gates[d + 1] - GATE_LENGTH / 2 - POLY_TO_DIFF
            } else {
                gates[d + 1]
            };
            rects.push(strip_rect(strip, left, right, w));
        }
        diff.insert(strip, rects);
    }
    diff
}

// The contact rows of each contact column in each strip, from the diffusion drawn
fn contact_rows(columns: &[(Column, i64)], diff: &BTreeMap<Strip, Vec<Rect>>) -> BTreeMap<(Column, Strip), Vec<usize>> {
    let mut rows = BTreeMap::new();
    for (c, x) in columns {
        if matches!(c, Column::Contact(_) | Column::Split(_)) {
            for strip in [Strip::N, Strip::P] {
                rows.insert((*c, strip), rows_at(strip, *x, &diff[&strip]));
            }
        }
    }
    rows
}

// Where a pad's li1 and its anchor square each stick out of the other on two sides, their union has two
// inside corners, which li.1 measures across
fn inside_corners(li: &Rect, square: &Rect) -> Option<i64> {
    let covers = |a0: i64, a1: i64, b0: i64, b1: i64| (a0 <= b0 && a1 >= b1) || (b0 <= a0 && b1 >= a1);
    if covers(li.x0, li.x1, square.x0, square.x1) || covers(li.y0, li.y1, square.y0, square.y1) {
        return None;
    }
    let dx = li.x1.min(square.x1) - li.x0.max(square.x0);
    let dy = li.y1.min(square.y1) - li.y0.max(square.y0);
    Some(((dx * dx + dy * dy) as f64).sqrt() as i64)
}

// A pad's li1, run on across its anchor square where their inside corners would stand under li.1 (the
// 0.13 um jog into a split slot, 0.08 um off its anchor column, would leave 0.158 um)
fn joined_li(li: Rect, square: &Rect) -> Rect {
    match inside_corners(&li, square) {
        Some(gap) if gap < LI_WIDTH => Rect::new(li.x0.min(square.x0), li.y0, li.x1.max(square.x1), li.y1),
        _ => li,
    }
}

impl Placement {
    // The placement of a cell at the given pitches and site count; refuses a pitch under its slot's least
    pub fn new(cell: &CellSpec, shape: &Vector, sites: i64) -> Result<Placement, String> {
        let least = checked_pitches(cell, shape)?;
        let ends = ends(cell, shape.left, shape.right, shape.tight_splits, &shape.wide_sides);
        let width = sites * SITE;
        let gates = gate_lines(cell, &shape.pitches, &ends, sites)?;
        let need = gates[gates.len() - 1] + ends.right_offset;
        let splits: BTreeSet<usize> = ends.splits.keys().copied().collect();
        let columns = contact_columns(&gates, &splits, width);
        let diff = diffusion(cell, &gates, &columns, &ends);
        let rows = contact_rows(&columns, &diff);
        let mut placement = Placement {
            name: cell.name.to_string(),
            width,
            gates,
            pitches: shape.pitches.clone(),
            least,
            columns,
            ndiff: diff[&Strip::N].clone(),
            pdiff: diff[&Strip::P].clone(),
            rows,
            pads: Vec::new(),
            straps: cell.straps(),
            splits,
            span: need,
        };
        placement.pads = (0..placement.gates.len()).map(|d| placement.pad_options(d)).collect();
        placement.add_cross_columns();
        placement.columns.sort_by_key(|(c, x)| (*x, *c));
        Ok(placement)
    }

    // li1 that crosses the channel beside a raised end pad
    fn add_cross_columns(&mut self) {
        let n = self.gates.len();
        let mut cross = Vec::new();
        if n >= 2 {
            if self.pads[0].iter().any(|p| p.raised) {
                cross.push((Column::Cross(1), self.gates[1] - CROSS_OFFSET));
            }
            if self.pads[n - 1].iter().any(|p| p.raised) {
                cross.push((Column::Cross(n - 1), self.gates[n - 2] + CROSS_OFFSET));
            }
        }
        for (c, x) in cross {
            // two gates with raised pads at both ends share their one inner slot, and keep one crossing column
            if self.columns.iter().all(|(k, y)| *k != c && (x - y).abs() >= 30) {
                self.columns.push((c, x));
            }
        }
    }

    #[cfg(test)]
    pub fn x(&self, column: Column) -> Option<i64> {
        self.columns.iter().find(|(c, _)| *c == column).map(|(_, x)| *x)
    }

    fn diff(&self) -> Vec<Rect> {
        self.ndiff.iter().chain(&self.pdiff).copied().collect()
    }

    // The gates that share gate d's pad: d and the fingers strapped to it on its right
    pub fn fingers(&self, d: usize) -> std::ops::RangeInclusive<usize> {
        let mut last = d;
        while self.straps.contains(&(last + 1)) {
            last += 1;
        }
        d..=last
    }

    // The pads a gate may take: on its line in the channel row, or at an end of the cell jogged outward,
    // or raised over a narrowed pfet and jogged outward onto the end contact column. Fingers strapped
    // together take one pad on the line of any of them, its poly drawn as one rectangle with the strap,
    // and never a raised one, because the strap stays in the channel row.
    fn pad_options(&self, d: usize) -> Vec<Pad> {
        if self.straps.contains(&d) {
            return Vec::new();
        }
        let n = self.gates.len();
        let fingers = self.fingers(d);
        let (first, last) = (*fingers.start(), *fingers.end());
        let strap = (last > first).then(|| {
            Rect::new(self.gates[first] - GATE_LENGTH / 2, PAD_Y - PAD_HALF_Y, self.gates[last] + GATE_LENGTH / 2, PAD_Y + PAD_HALF_Y)
        });
        let channel = |x: i64, what: String, anchor: Column| {
            let poly = Rect::around(x, PAD_Y, PAD_HALF_X, PAD_HALF_Y);
            let column = self.columns.iter().find(|(c, _)| *c == anchor).map_or(x, |(_, at)| *at);
            let square = Rect::around(column, ROW_Y[CHANNEL_ROW], LI_WIDTH / 2, LI_WIDTH / 2);
            Pad {
                licon: Rect::around(x, PAD_Y, CONTACT / 2, CONTACT / 2),
                poly: strap.map_or(poly, |s| Rect::new(poly.x0.min(s.x0), poly.y0, poly.x1.max(s.x1), poly.y1)),
                li: joined_li(Rect::around(x, PAD_Y, LI_WIDTH / 2, LI_PAD_HALF_Y), &square),
                anchor: (anchor, CHANNEL_ROW),
                raised: false,
                what,
            }
        };
        let strapped = if strap.is_some() { "strapped, " } else { "" };
        let mut list = Vec::new();
        for e in fingers.clone() {
            let what = if strap.is_some() { format!("strapped, on the line of finger {}", e - first + 1) } else { "on its line".into() };
            list.push(channel(self.gates[e], what, Column::Gate(e + 1)));
        }
        let mut sides = Vec::new();
        if first == 0 {
            sides.push((-1, Column::Contact(0), first));
        }
        if last == n - 1 {
            sides.push((1, Column::Contact(n), last));
        }

        // into a split slot, where no li1 crosses the channel
        let mut split_sides = Vec::new();
        if first > 0 && self.splits.contains(&first) {
            split_sides.push((-1, Column::Split(first), first));
        }
        if last < n - 1 && self.splits.contains(&(last + 1)) {
            split_sides.push((1, Column::Contact(last + 1), last));
        }
        for (sign, near, beside) in split_sides {
            let g = self.gates[beside];
            for jog in SPLIT_JOGS {
                let anchor = if jog < CROSS_CLEAR { Column::Gate(beside + 1) } else { near };
                let toward = if sign < 0 { "left" } else { "right" };
                list.push(channel(g + sign * jog, format!("{}jogged {} um {} into the split slot", strapped, um(jog), toward), anchor));
            }
        }

        for (sign, end, outer) in sides {
            let g = self.gates[outer];
            for jog in END_JOGS {
                let anchor = if jog == GATE_TO_CONTACT { end } else { Column::Gate(outer + 1) };
                list.push(channel(g + sign * jog, format!("{}jogged {} um outward", strapped, um(jog)), anchor));
            }
            if strap.is_some() {
                continue;
            }
            let x = g + sign * GATE_TO_CONTACT;
            list.push(Pad {
                licon: Rect::around(x, RAISED_PAD_Y, CONTACT / 2, CONTACT / 2),
                poly: Rect::around(x, RAISED_PAD_Y, PAD_HALF_X, PAD_HALF_Y),
                li: Rect::around(x, RAISED_PAD_Y, LI_WIDTH / 2, LI_PAD_HALF_Y),
                anchor: (end, RAISED_ANCHOR_ROW),
                raised: true,
                what: "raised and jogged outward".into(),
            });
        }
        list.into_iter().filter(|p| self.pad_fits(d, p)).collect()
    }

    pub fn pad_fits(&self, d: usize, pad: &Pad) -> bool {
        self.pad_refused(d, pad).is_none()
    }

    // The first rule that a pad of gate d breaks: poly.2 to every other gate line, its own line under it,
    // its distance to the cell edges, licon.14 to all diffusion, licon.9 with psdm.5a to p-diffusion, poly.4
    // to diffusion, and for a raised pad room for psdm to step round it
    pub fn pad_refused(&self, d: usize, pad: &Pad) -> Option<&'static str> {
        let own = self.fingers(d);
        let line = |x: i64| Rect::new(x - GATE_LENGTH / 2, POLY_BOTTOM, x + GATE_LENGTH / 2, POLY_TOP);
        let lines_clear = self.gates.iter().enumerate().filter(|(e, _)| !own.contains(e)).all(|(_, x)| distance(&line(*x), &pad.poly) >= POLY_SPACE as f64);
        if !lines_clear {
            return Some("poly.2 to another gate line");
        }
        if !own.clone().any(|e| pad.poly.x0 <= line(self.gates[e]).x1 && pad.poly.x1 >= line(self.gates[e]).x0) {
            return Some("off its own gate line");
        }
        let edges = pad.poly.x0 >= POLY_TO_EDGE
            && pad.poly.x1 <= self.width - POLY_TO_EDGE
            && pad.li.x0 >= LI_TO_EDGE
            && pad.li.x1 <= self.width - LI_TO_EDGE;
        if !edges {
            return Some("half of poly.2 or li.3 to the cell edge");
        }
        let diff = self.diff();
        if !diff.iter().all(|r| distance(r, &pad.licon) >= PC_TO_DIFF as f64) {
            return Some("licon.14");
        }
        if !diff.iter().all(|r| distance(r, &pad.poly) >= POLY_TO_DIFF as f64) {
            return Some("poly.4");
        }
        if !self.pdiff.iter().all(|r| distance(r, &pad.licon) >= PC_TO_PDIFF as f64) {
            return Some("licon.9 with psdm.5a");
        }
        if pad.raised && psdm_notch(&pad.licon, &self.pdiff, self.width).is_none() {
            return Some("no room for psdm to step round a raised pad");
        }
        None
    }

    // The first gate with no pad to take that is not strapped to its left neighbour's
    pub fn padless(&self) -> Option<usize> {
        (0..self.pads.len()).find(|d| self.pads[*d].is_empty() && !self.straps.contains(d))
    }

    // Whether two gates' pads keep poly.2
    pub fn pads_clash(a: &Pad, b: &Pad) -> bool {
        distance(&a.poly, &b.poly) < POLY_SPACE as f64
    }

    // Whether some choice of one pad a gate keeps poly.2 between every two, found by search before solving
    pub fn pads_possible(&self) -> bool {
        // a strapped gate has no options and takes None
        fn walk(pads: &[Vec<Pad>], straps: &BTreeSet<usize>, chosen: &mut Vec<Option<usize>>) -> bool {
            let d = chosen.len();
            if d == pads.len() {
                return true;
            }
            if straps.contains(&d) {
                chosen.push(None);
                let found = walk(pads, straps, chosen);
                chosen.pop();
                return found;
            }
            for o in 0..pads[d].len() {
                let clear = chosen.iter().enumerate().all(|(e, p)| p.is_none_or(|p| !Placement::pads_clash(&pads[e][p], &pads[d][o])));
                if clear {
                    chosen.push(Some(o));
                    if walk(pads, straps, chosen) {
                        return true;
                    }
                    chosen.pop();
                }
            }
            false
        }
        walk(&self.pads, &self.straps, &mut Vec::new())
    }

    pub fn summary(&self) -> String {
        self.pitches.iter().map(|p| um(*p)).collect::<Vec<_>>().join(" ")
    }

    // Slots drawn wider than their least pitch
    pub fn widened(&self) -> usize {
        self.pitches.iter().zip(&self.least).filter(|(p, l)| p > l).count()
    }

    // Room taken by the end contacts and the broken slots, which grows with their enclosures
    pub fn contact_room(&self) -> i64 {
        let inner: i64 = self.pitches.iter().enumerate().filter(|(k, _)| !self.splits.contains(&(k + 1))).map(|(_, p)| p).sum();
        self.span - inner
    }

    // Slots drawn wider than their least pitch where either strip holds a net other than a supply
    pub fn widened_on_signals(&self, cell: &CellSpec) -> usize {
        let signal = |slot: usize| {
            [cell.down, cell.up].iter().any(|row| row.slots[slot].regions().iter().any(|n| *n != VGND && *n != VPWR))
        };
        self.pitches.iter().zip(&self.least).enumerate().filter(|(k, (p, l))| p > l && signal(k + 1)).count()
    }
}

// psdm steps up round a raised pad at a right or left end: licon.9 0.11 above and beside its licon, and
// psdm.5a 0.125 beyond every p-diffusion below that step. The rectangle is the part of psdm that gives way,
// from the cell edge inward; None where the p-diffusion leaves no room.
pub fn psdm_notch(licon: &Rect, pdiff: &[Rect], width: i64) -> Option<Rect> {
    let top = licon.y1 + PC_TO_PSDM;
    let right = licon.x0 > width / 2;
    let rect = if right {
        Rect::new(licon.x0 - PC_TO_PSDM, PSDM_BOTTOM, width, top)
    } else {
        Rect::new(0, PSDM_BOTTOM, licon.x1 + PC_TO_PSDM, top)
    };
    let overlaps = |a: &Rect, b: &Rect| a.x0 < b.x1 && b.x0 < a.x1 && a.y0 < b.y1 && b.y0 < a.y1;
    let fits = pdiff.iter().all(|p| !overlaps(&grow(p, PSDM_PAST_PDIFF, PSDM_PAST_PDIFF), &rect));
    if fits { Some(rect) } else { None }
}

// psdm of a cell drawn as rectangles, with the notches taken out
pub fn psdm_rects(width: i64, top: i64, notches: &[Rect]) -> Vec<Rect> {
    let mut out = Vec::new();
    let left = notches.iter().filter(|n| n.x0 == 0).map(|n| n.x1).max();
    let right = notches.iter().filter(|n| n.x1 == width).map(|n| n.x0).min();
    let (a, b) = (left.unwrap_or(0), right.unwrap_or(width));
    out.push(Rect::new(a, PSDM_BOTTOM, b, top));
    for n in notches {
        out.push(Rect::new(n.x0, n.y1, n.x1, top));
    }
    out
}

// licon.9, which neither deck checks against psdm: every raised licon 0.11 um or more from every psdm rectangle
pub fn psdm_clear(licon: &Rect, psdm: &[Rect]) -> bool {
    psdm.iter().all(|p| distance(p, licon) >= PC_TO_PSDM as f64)
}

#[cfg(test)]
mod tests {
    use super::*;

    fn list(v: &[&str]) -> Vec<String> {
        v.iter().map(|s| s.to_string()).collect()
    }

    fn through(v: &[&str]) -> Vec<Slot> {
        v.iter().map(|s| Slot::Through(s.to_string())).collect()
    }

    // re_oai21_1 in the order A1 A2 B1: nfet na A1 VGND A2 na B1 Y, pfet VPWR A1 pa A2 Y B1 VPWR
    struct Oai {
        gates: Vec<String>,
        down: RowSpec,
        up: RowSpec,
        routed: BTreeSet<String>,
    }

    fn oai(nfets: [i64; 3], pfets: [i64; 3]) -> Oai {
        Oai {
            gates: list(&["A1", "A2", "B1"]),
            down: RowSpec { slots: through(&["na", "VGND", "na", "Y"]), widths: nfets.to_vec() },
            up: RowSpec { slots: through(&["VPWR", "pa", "Y", "VPWR"]), widths: pfets.to_vec() },
            routed: list(&["A1", "A2", "B1", "Y", "VGND", "VPWR", "na"]).into_iter().collect(),
        }
    }

    impl Oai {
        fn spec(&self) -> CellSpec<'_> {
            CellSpec { name: "re_oai21_1", gates: &self.gates, down: &self.down, up: &self.up, routed: &self.routed }
        }
    }

    fn tight(pitches: &[i64]) -> Vector {
        Vector { left: End::Tight, right: End::Tight, tight_splits: true, wide_sides: BTreeSet::new(), pitches: pitches.to_vec() }
    }

    #[test]
    fn least_pitch_follows_what_the_slot_holds() {
        assert_eq!((PITCH_OPEN, PITCH_CONTACT, PITCH_STEP, PITCH_PADS, PITCH_CROSS), (360, 420, 475, 480, 680));
        let full = oai([650; 3], [1000; 3]);
        assert_eq!(least_pitches(&full.spec(), true, &BTreeSet::new()), vec![420, 420]);
        // a step in the pfet strip between A2 and B1
        let narrow = oai([650; 3], [1000, 1000, 700]);
        assert_eq!(least_pitches(&narrow.spec(), true, &BTreeSet::new()), vec![420, 475]);
        // pa between the two series pfets needs no contact, but VGND in the nfet strip does
        let mut open = oai([650; 3], [1000; 3]);
        open.down.slots[1] = Slot::Through("n0".into());
        assert_eq!(least_pitches(&open.spec(), true, &BTreeSet::new()), vec![360, 420]);
        assert_eq!(least_sites(&narrow.spec()), 4);
    }

    #[test]
    fn a_width_step_at_0_42_um_is_refused_and_at_0_475_um_drawn() {
        let cell = oai([650, 650, 645], [1000; 3]);
        let error = Placement::new(&cell.spec(), &tight(&[420, 420]), 5).unwrap_err();
        assert!(error.contains("re_oai21_1") && error.contains("slot 2") && error.contains("0.475"), "{}", error);
        let error = Placement::new(&cell.spec(), &tight(&[420, 470]), 5).unwrap_err();
        assert!(error.contains("under its least pitch"), "{}", error);
        let placed = Placement::new(&cell.spec(), &tight(&[420, 475]), 5).unwrap();

        // the wider A2 nfet reaches poly.7 past its gate and stops poly.4 short of B1's gate line
        let (a2, b1) = (placed.gates[1], placed.gates[2]);
        let a2_diff = placed.ndiff[1];
        assert_eq!(a2_diff.y1 - a2_diff.y0, 650);
        assert_eq!(a2_diff.x1 - (a2 + GATE_LENGTH / 2), DIFF_PAST_GATE);
        assert_eq!((b1 - GATE_LENGTH / 2) - a2_diff.x1, POLY_TO_DIFF);
        let b1_diff = placed.ndiff[2];
        assert_eq!((b1_diff.y0, b1_diff.y1), (NDIFF_BOTTOM, NDIFF_BOTTOM + 645));
        assert!(b1_diff.x0 <= a2);

        // the contact between them keeps to the narrower height: row 2 needs 0.59 um of nfet inside the strip
        assert_eq!(placed.rows[&(Column::Contact(2), Strip::N)], vec![1, 2]);
        assert_eq!(Placement::new(&oai([650, 650, 590], [1000; 3]).spec(), &tight(&[420, 475]), 5).unwrap().rows[&(Column::Contact(2), Strip::N)], vec![1, 2]);
        let low = oai([650, 650, 585], [1000; 3]);
        let placed = Placement::new(&low.spec(), &tight(&[420, 475]), 5).unwrap();
        assert_eq!(placed.rows[&(Column::Contact(2), Strip::N)], vec![1]);
        assert_eq!(placed.rows[&(Column::Contact(1), Strip::N)], vec![1, 2]);
    }

    // licon.1, licon.2 and licon.5a in y: n licons fit a strip of width w where 0.34 n - 0.17 + 0.08 <= w
    fn licons_allowed(width: i64) -> usize {
        ((width - 2 * ENCLOSE_TIGHT + CONTACT) / (2 * CONTACT)) as usize
    }

    // Every width of each strip on the 0.005 um grid, at an inner contact where x holds licon.5c with room to
    // spare. The pfet rows sit 0.10 um under the strip's top so that li1 0.08 um past the top licon keeps li.3
    // from the VPWR rail, so a pfet strip 0.04 to 0.055 um short of a whole number of licon pitches holds one
    // licon fewer than the rules allow.
    #[test]
    fn contact_rows_hold_what_the_licon_rules_allow() {
        assert_eq!((licons_allowed(585), licons_allowed(590), licons_allowed(929), licons_allowed(930)), (1, 2, 2, 3));
        let mut short = Vec::new();
        for (strip, least, most) in [(Strip::N, 360, 650), (Strip::P, 420, 1000)] {
            for width in (least..=most).step_by(5) {
                let rows = rows_at(strip, 0, &[strip_rect(strip, -1000, 1000, width)]).len();
                assert!(rows <= licons_allowed(width), "{:?} {} nm: {} rows", strip, width, rows);
                if rows < licons_allowed(width) {
                    short.push(format!("{:?} {}", strip, width));
                }
            }
        }
        assert_eq!(rows_at(Strip::N, 0, &[strip_rect(Strip::N, -1000, 1000, 650)]), vec![1, 2]);
        assert_eq!(rows_at(Strip::P, 0, &[strip_rect(Strip::P, -1000, 1000, 1000)]), vec![4, 5, 6]);
        let listed = crate::listed("open:layout:pfet-licon-rows");
        match (short.is_empty(), listed) {
            (true, false) => {}
            (false, true) => eprintln!("listed miss: {} widths hold a licon fewer than the rules allow: {}", short.len(), short.join(", ")),
            (false, false) => panic!("{} widths hold a licon fewer than the rules allow: {}", short.len(), short.join(", ")),
            (true, true) => panic!("every width holds what the rules allow, so open:layout:pfet-licon-rows must leave signoff/pending"),
        }
    }

    #[test]
    fn a_cell_that_cannot_fit_its_site_count_is_named() {
        let cell = oai([650; 3], [1000, 1000, 700]);
        let error = Placement::new(&cell.spec(), &tight(&[420, 475]), 3).unwrap_err();
        assert!(error.contains("re_oai21_1") && error.contains("3 sites"), "{}", error);
        assert!(Placement::new(&cell.spec(), &tight(&[420, 475]), 4).is_ok());
        assert!(vectors(&cell.spec(), 3, 10).is_empty());
    }

    #[test]
    fn two_pads_on_their_lines_clash_at_0_42_um_and_not_with_one_jogged_outward() {
        let cell = oai([650; 3], [1000; 3]);
        let placed = Placement::new(&cell.spec(), &tight(&[420, 420]), 4).unwrap();
        let on_line = |d: usize| placed.pads[d].iter().find(|p| p.what == "on its line").unwrap().clone();
        assert!(Placement::pads_clash(&on_line(0), &on_line(1)));
        assert!(Placement::pads_clash(&on_line(1), &on_line(0)));
        let jogged = placed.pads[0].iter().find(|p| p.what == "jogged 0.060 um outward").unwrap();
        assert!(!Placement::pads_clash(jogged, &on_line(1)));
        assert!(!Placement::pads_clash(&on_line(1), jogged));
        assert_eq!(on_line(1).poly.x0 - jogged.poly.x1, POLY_SPACE);

        // the middle gate has its line only, and some choice keeps poly.2 everywhere
        assert_eq!(placed.pads[1].len(), 1);
        assert!(placed.pads_possible());
        // at 0.48 um both pads may sit on their lines
        let wide = Placement::new(&cell.spec(), &tight(&[480, 420]), 4).unwrap();
        let on = |d: usize| wide.pads[d].iter().find(|p| p.what == "on its line").unwrap().clone();
        assert!(!Placement::pads_clash(&on(0), &on(1)));
    }

    #[test]
    fn a_pad_rises_only_over_a_pfet_narrowed_enough() {
        let full = oai([650; 3], [1000; 3]);
        let placed = Placement::new(&full.spec(), &tight(&[420, 420]), 4).unwrap();
        assert!(placed.pads.iter().flatten().all(|p| !p.raised));
        let narrow = oai([650; 3], [1000, 1000, 700]);
        let placed = Placement::new(&narrow.spec(), &tight(&[420, 475]), 4).unwrap();
        let raised = placed.pads[2].iter().find(|p| p.raised).expect("B1 at 0.70 um has no raised pad");
        // licon.9 with psdm.5a to the narrowed pfet, exactly
        let pdiff_bottom = placed.pdiff.iter().map(|r| r.y0).max().unwrap();
        assert_eq!(pdiff_bottom - raised.licon.y1, PC_TO_PDIFF);
        assert!(placed.pads[0].iter().all(|p| !p.raised) && placed.pads[1].iter().all(|p| !p.raised));
        // 0.005 um wider and it stays in the row
        let wider = oai([650; 3], [1000, 1000, 705]);
        let placed = Placement::new(&wider.spec(), &tight(&[420, 475]), 4).unwrap();
        assert!(placed.pads[2].iter().all(|p| !p.raised));
    }

    #[test]
    fn psdm_steps_round_a_raised_pad_at_licon_9() {
        let narrow = oai([650; 3], [1000, 1000, 700]);
        let placed = Placement::new(&narrow.spec(), &tight(&[420, 475]), 4).unwrap();
        let raised = placed.pads[2].iter().find(|p| p.raised).unwrap();
        let notch = psdm_notch(&raised.licon, &placed.pdiff, placed.width).unwrap();
        let psdm = psdm_rects(placed.width, 2910, &[notch]);
        assert!(psdm_clear(&raised.licon, &psdm));
        // psdm.5a round every p-diffusion
        for p in &placed.pdiff {
            assert!(covered(&grow(p, PSDM_PAST_PDIFF, PSDM_PAST_PDIFF), &psdm), "{:?} is not enclosed", p);
        }
        // a psdm edge just inside and just outside 0.11 um, beside the licon and above it
        let licon = raised.licon;
        let beside = |gap: i64| vec![Rect::new(0, PSDM_BOTTOM, licon.x0 - gap, 2910)];
        assert!(psdm_clear(&licon, &beside(110)));
        assert!(!psdm_clear(&licon, &beside(105)));
        let above = |gap: i64| vec![Rect::new(0, licon.y1 + gap, placed.width, 2910)];
        assert!(psdm_clear(&licon, &above(110)));
        assert!(!psdm_clear(&licon, &above(105)));
        // a p-diffusion too close below the step leaves no room
        let low = vec![Rect::new(licon.x0 - 300, licon.y1 + 200, placed.width, 2485)];
        assert!(psdm_notch(&licon, &low, placed.width).is_none());
        let high = vec![Rect::new(licon.x0 - 300, licon.y1 + 235, placed.width, 2485)];
        assert!(psdm_notch(&licon, &high, placed.width).is_some());
    }

    #[test]
    fn a_broken_strip_leaves_difftap_3_and_keeps_poly_7() {
        let (gates, down, up, routed) = split_cell();
        let cell = CellSpec { name: "broken", gates: &gates, down: &down, up: &up, routed: &routed };
        assert_eq!(least_pitches(&cell, true, &BTreeSet::new()), vec![420, split_pitch(ENCLOSE_TIGHT, ENCLOSE_TIGHT)]);
        assert_eq!(split_pitch(ENCLOSE_TIGHT, ENCLOSE_TIGHT), 940);
        let placed = Placement::new(&cell, &tight(&[420, 940]), 6).unwrap();
        let x = |c: Column| placed.x(c).unwrap();
        assert_eq!(x(Column::Split(2)) - x(Column::Contact(2)), 520);
        let (left, right) = (placed.ndiff[1], placed.ndiff[2]);
        assert_eq!(right.x0 - left.x1, DIFF_SPACE);
        assert_eq!(left.x1 - x(Column::Contact(2)), CONTACT / 2 + ENCLOSE_TIGHT);
        // the pfet strip runs on through the split slot
        assert!(placed.pdiff[1].x1 >= placed.pdiff[2].x0);
        for (diff, gate) in placed.ndiff.iter().zip(&placed.gates).chain(placed.pdiff.iter().zip(&placed.gates)) {
            assert!(gate - GATE_LENGTH / 2 - diff.x0 >= DIFF_PAST_GATE && diff.x1 - gate - GATE_LENGTH / 2 >= DIFF_PAST_GATE);
        }
        // the broken ends take tight contacts in row 2 only, wide ones in both rows
        assert_eq!(placed.rows[&(Column::Contact(2), Strip::N)], vec![2]);
        let wide = Vector { left: End::Wide, right: End::Wide, tight_splits: false, wide_sides: BTreeSet::new(), pitches: vec![420, 980] };
        let placed = Placement::new(&cell, &wide, 6).unwrap();
        assert_eq!(placed.rows[&(Column::Contact(2), Strip::N)], vec![1, 2]);
        // the split slot is never widened, though either side may take a wide contact alone
        let pitches: BTreeSet<i64> = vectors(&cell, 8, 100).iter().map(|v| v.pitches[1]).collect();
        assert_eq!(pitches, [940, 960, 980].into_iter().collect());

        // a wide contact on the right of the break only: rows 1 and 2 there, row 2 alone on the left
        let right_wide = Vector { left: End::Tight, right: End::Tight, tight_splits: true, wide_sides: [(2, true)].into_iter().collect(), pitches: vec![420, 960] };
        assert_eq!(least_pitches(&cell, true, &right_wide.wide_sides), vec![420, 960]);
        let placed = Placement::new(&cell, &right_wide, 6).unwrap();
        assert_eq!(placed.rows[&(Column::Contact(2), Strip::N)], vec![2]);
        assert_eq!(placed.rows[&(Column::Split(2), Strip::N)], vec![1, 2]);
        let x = |c: Column| placed.x(c).unwrap();
        assert_eq!(placed.ndiff[1].x1 - x(Column::Contact(2)), CONTACT / 2 + ENCLOSE_TIGHT);
        assert_eq!(x(Column::Split(2)) - placed.ndiff[2].x0, CONTACT / 2 + ENCLOSE_WIDE);
        assert_eq!(placed.ndiff[2].x0 - placed.ndiff[1].x1, DIFF_SPACE);
        assert!(Placement::new(&cell, &right_wide.clone_with(&[420, 940]), 6).unwrap_err().contains("under its least pitch"));
    }

    impl Vector {
        fn clone_with(&self, pitches: &[i64]) -> Vector {
            Vector { pitches: pitches.to_vec(), ..self.clone() }
        }
    }

    // Y = !((A | C) & B): nfet Y A n1 B VGND | n1 C Y, pfet pa A VPWR B Y C pa, the nfet strip broken at slot 2
    fn split_cell() -> (Vec<String>, RowSpec, RowSpec, BTreeSet<String>) {
        let gates = list(&["A", "B", "C"]);
        let down = RowSpec {
            slots: vec![Slot::Through("Y".into()), Slot::Through("n1".into()), Slot::Broken("VGND".into(), "n1".into()), Slot::Through("Y".into())],
            widths: vec![650; 3],
        };
        let up = RowSpec { slots: through(&["pa", "VPWR", "Y", "pa"]), widths: vec![1000; 3] };
        let routed: BTreeSet<String> = list(&["A", "B", "C", "Y", "VGND", "VPWR", "n1", "pa"]).into_iter().collect();
        (gates, down, up, routed)
    }

    fn pad_at(x: i64) -> Pad {
        Pad {
            licon: Rect::around(x, PAD_Y, CONTACT / 2, CONTACT / 2),
            poly: Rect::around(x, PAD_Y, PAD_HALF_X, PAD_HALF_Y),
            li: Rect::around(x, PAD_Y, LI_WIDTH / 2, LI_PAD_HALF_Y),
            anchor: (Column::Gate(2), CHANNEL_ROW),
            raised: false,
            what: "test".into(),
        }
    }

    #[test]
    fn a_pad_and_its_anchor_square_keep_li_1_at_their_inside_corners() {
        let (gates, down, up, routed) = split_cell();
        let cell = CellSpec { name: "split", gates: &gates, down: &down, up: &up, routed: &routed };
        let placed = Placement::new(&cell, &tight(&[420, 940]), 6).unwrap();
        let square_at = |p: &Pad| Rect::around(placed.x(p.anchor.0).unwrap(), ROW_Y[p.anchor.1], LI_WIDTH / 2, LI_WIDTH / 2);
        let mut offsets = BTreeSet::new();
        for pad in placed.pads.iter().flatten() {
            let square = square_at(pad);
            offsets.insert((pad.licon.x0 + pad.licon.x1) / 2 - (square.x0 + square.x1) / 2);
            if let Some(gap) = inside_corners(&pad.li, &square) {
                assert!(gap >= LI_WIDTH, "{}: {} nm across the inside corners", pad.what, gap);
            }
        }
        assert!(offsets.contains(&80) && offsets.contains(&-80) && offsets.contains(&60), "{:?}", offsets);

        // the 0.13 um jog runs its li1 on over the anchor square, which would otherwise be 0.158 um across
        let b = placed.gates[1];
        let jogged = placed.pads[1].iter().find(|p| p.what.contains("0.130")).unwrap();
        assert_eq!(jogged.li.x1, square_at(jogged).x1);
        assert_eq!(jogged.li.x0, b + 130 - LI_WIDTH / 2);
        let bare = |offset: i64| Rect::around(offset, PAD_Y, LI_WIDTH / 2, LI_PAD_HALF_Y);
        let square = Rect::around(0, ROW_Y[CHANNEL_ROW], LI_WIDTH / 2, LI_WIDTH / 2);
        assert_eq!(inside_corners(&bare(80), &square), Some(158));
        assert_eq!(inside_corners(&square, &bare(-80)), Some(158));
        assert_eq!(inside_corners(&bare(60), &square), Some(170));
        assert_eq!(inside_corners(&bare(65), &square), Some(167));
        assert_eq!(inside_corners(&bare(0), &square), None);
        // li1 runs on over the square just past li.1, and stays as drawn at it
        assert_eq!(joined_li(bare(65), &square), Rect::new(square.x0, bare(65).y0, bare(65).x1, bare(65).y1));
        assert_eq!(joined_li(bare(-65), &square), Rect::new(bare(-65).x0, bare(-65).y0, square.x1, bare(-65).y1));
        assert_eq!(joined_li(bare(60), &square), bare(60));
    }

    // B stands left of the split slot and C right of it: each may jog its pad into the slot, never away
    // from it, and no jog leaves its line or comes within poly.2 of the other gate line
    #[test]
    fn pads_jog_into_a_split_slot() {
        let (gates, down, up, routed) = split_cell();
        let cell = CellSpec { name: "split", gates: &gates, down: &down, up: &up, routed: &routed };
        let placed = Placement::new(&cell, &tight(&[420, 940]), 6).unwrap();
        let (b, c) = (placed.gates[1], placed.gates[2]);
        let jogs = |d: usize, g: i64| -> Vec<i64> {
            placed.pads[d].iter().filter(|p| p.what.contains("split slot")).map(|p| (p.licon.x0 + p.licon.x1) / 2 - g).collect()
        };
        assert_eq!(jogs(1, b), vec![60, 130, 210]);
        assert_eq!(jogs(2, c), vec![-60, -130, -210]);
        assert!(jogs(0, placed.gates[0]).is_empty());
        assert_eq!(CROSS_CLEAR, 130);
        for pad in placed.pads[1].iter().filter(|p| p.what.contains("0.210")) {
            assert_eq!(pad.anchor.0, Column::Contact(2));
        }
        for pad in placed.pads[2].iter().filter(|p| p.what.contains("0.060")) {
            assert_eq!(pad.anchor.0, Column::Gate(3));
        }
    }

    // A pad jogged into the split slot, 0.005 um inside and 0.005 um past each rule that bounds the jog.
    // licon.8 and licon.8a fix the pad's size round its licon and move with it, so they bound no jog.
    #[test]
    fn a_jogged_pad_keeps_its_line_and_poly_2() {
        let (gates, down, up, routed) = split_cell();
        let cell = CellSpec { name: "split", gates: &gates, down: &down, up: &up, routed: &routed };
        let placed = Placement::new(&cell, &tight(&[420, 940]), 6).unwrap();
        let b = placed.gates[1];

        // its own line: the pad's poly must still reach the gate line
        assert_eq!(placed.pad_refused(1, &pad_at(b + 210)), None);
        assert_eq!(placed.pad_refused(1, &pad_at(b + 215)), Some("off its own gate line"));
        let c = placed.gates[2];
        assert_eq!(placed.pad_refused(2, &pad_at(c - 210)), None);
        assert_eq!(placed.pad_refused(2, &pad_at(c - 215)), Some("off its own gate line"));

        // poly.2 to the line across the slot, with that line moved in so that it binds before the own line
        let mut near = placed.clone();
        near.gates[2] = b + 210 + PAD_HALF_X + POLY_SPACE + GATE_LENGTH / 2;
        assert_eq!(near.pad_refused(1, &pad_at(b + 210)), None);
        near.gates[2] -= 5;
        assert_eq!(near.pad_refused(1, &pad_at(b + 210)), Some("poly.2 to another gate line"));
        // and to A's line on the other side, 0.42 um away
        assert_eq!(placed.pad_refused(1, &pad_at(b - 60)), Some("poly.2 to another gate line"));

        // poly.2 to the far gate's pad jogged towards it
        let far = |gap: i64| pad_at(b + 210 + 2 * PAD_HALF_X + gap);
        assert!(!Placement::pads_clash(&pad_at(b + 210), &far(POLY_SPACE)));
        assert!(Placement::pads_clash(&pad_at(b + 210), &far(POLY_SPACE - 5)));
        assert!(Placement::pads_clash(&far(POLY_SPACE - 5), &pad_at(b + 210)));
    }

    // Y = !(A & B) with both pfets narrowed: both outer gates may raise their pads, and the one inner slot
    // keeps one crossing column
    #[test]
    fn two_gates_with_raised_pads_keep_one_crossing_column() {
        let gates = list(&["A", "B"]);
        let down = RowSpec { slots: through(&["Y", "n1", "VGND"]), widths: vec![650; 2] };
        let up = RowSpec { slots: through(&["VPWR", "Y", "VPWR"]), widths: vec![700; 2] };
        let routed: BTreeSet<String> = list(&["A", "B", "Y", "VGND", "VPWR"]).into_iter().collect();
        let cell = CellSpec { name: "nand2", gates: &gates, down: &down, up: &up, routed: &routed };
        let placed = Placement::new(&cell, &tight(&[480]), 5).unwrap();
        assert!(placed.pads[0].iter().any(|p| p.raised) && placed.pads[1].iter().any(|p| p.raised));
        let crossings: Vec<&(Column, i64)> = placed.columns.iter().filter(|(c, _)| matches!(c, Column::Cross(_))).collect();
        assert_eq!(crossings.len(), 1, "{:?}", placed.columns);
        let mut names: Vec<Column> = placed.columns.iter().map(|(c, _)| *c).collect();
        names.sort();
        names.dedup();
        assert_eq!(names.len(), placed.columns.len());
    }

    // re_aoi21_2 in the order A2 A1 A1 A2 B1 B1 at 0.42 um: the A1 and B1 fingers share one pad each on a
    // strap, which may sit on either finger's line or, at the end, jog outward, while two pads on
    // neighbouring lines 0.42 um apart would break poly.2
    #[test]
    fn strapped_fingers_share_one_pad() {
        let gates = list(&["A2", "A1", "A1", "A2", "B1", "B1"]);
        let down = RowSpec { slots: through(&["VGND", "na", "Y", "nb", "VGND", "Y", "VGND"]), widths: vec![650; 6] };
        let up = RowSpec { slots: through(&["pa", "VPWR", "pa", "VPWR", "pa", "Y", "pa"]), widths: vec![1000; 6] };
        let routed: BTreeSet<String> = list(&["A1", "A2", "B1", "Y", "pa", "VGND", "VPWR"]).into_iter().collect();
        let cell = CellSpec { name: "re_aoi21_2", gates: &gates, down: &down, up: &up, routed: &routed };
        assert_eq!(cell.straps(), [2, 5].into_iter().collect());
        let placed = Placement::new(&cell, &tight(&[420; 5]), 7).unwrap();
        assert_eq!(placed.straps, [2, 5].into_iter().collect());
        assert!(placed.pads[2].is_empty() && placed.pads[5].is_empty());
        assert_eq!(placed.fingers(1), 1..=2);
        assert_eq!(placed.fingers(3), 3..=3);
        let strap = &placed.pads[1];
        assert!(strap.iter().any(|p| p.what == "strapped, on the line of finger 2"), "{:?}", strap);
        for pad in strap {
            assert!(pad.poly.x0 <= placed.gates[1] - GATE_LENGTH / 2 && pad.poly.x1 >= placed.gates[2] + GATE_LENGTH / 2, "{:?}", pad);
            assert!(!pad.raised);
        }
        assert!(placed.pads[4].iter().any(|p| p.what.starts_with("strapped, jogged")), "{:?}", placed.pads[4]);
        assert!(placed.pads_possible());
        // the same gates without straps: A1 and B1 on neighbouring lines need pads of their own
        let apart = list(&["A2", "A1", "C1", "A2", "B1", "D1"]);
        let cell = CellSpec { name: "apart", gates: &apart, down: &down, up: &up, routed: &routed };
        assert!(cell.straps().is_empty());
        let placed = Placement::new(&cell, &tight(&[420; 5]), 7).unwrap();
        assert!(!placed.pads_possible());
        // a strapped slot is never widened for pads
        let cell = CellSpec { name: "re_aoi21_2", gates: &gates, down: &down, up: &up, routed: &routed };
        assert!(vectors(&cell, 9, 1000).iter().all(|v| v.pitches[1] == 420 && v.pitches[4] == 420));
    }

    #[test]
    fn a_garbled_placement_request_is_refused() {
        let cell = oai([650; 3], [1000; 3]);
        let error = Placement::new(&cell.spec(), &tight(&[420]), 5).unwrap_err();
        assert!(error.contains("1 pitches given for 2 inner slots"), "{}", error);
        let error = Placement::new(&cell.spec(), &tight(&[420, 420, 420]), 5).unwrap_err();
        assert!(error.contains("3 pitches given"), "{}", error);
        let mut short = oai([650; 3], [1000; 3]);
        short.up.widths.pop();
        let error = Placement::new(&short.spec(), &tight(&[420, 420]), 5).unwrap_err();
        assert!(error.contains("pfet row has 4 slots and 2 widths for 3 gates"), "{}", error);
        let mut extra = oai([650; 3], [1000; 3]);
        extra.down.slots.push(Slot::Through("Y".into()));
        let error = Placement::new(&extra.spec(), &tight(&[420, 420]), 5).unwrap_err();
        assert!(error.contains("nfet row has 5 slots"), "{}", error);
        let none: Vec<String> = Vec::new();
        let empty = RowSpec { slots: vec![Slot::Through("Y".into())], widths: vec![] };
        let routed = BTreeSet::new();
        let bare = CellSpec { name: "bare", gates: &none, down: &empty, up: &empty, routed: &routed };
        assert!(Placement::new(&bare, &tight(&[]), 5).unwrap_err().contains("no gates"));
    }

    #[test]
    fn roomier_shapes_come_first() {
        let cell = oai([650; 3], [1000; 3]);
        let list = vectors(&cell.spec(), 5, 100);
        let none = BTreeSet::new();
        let span = |v: &Vector| v.pitches.iter().sum::<i64>() + ends(&cell.spec(), v.left, v.right, true, &none).left_offset
            + ends(&cell.spec(), v.left, v.right, true, &none).right_offset;
        assert!(list.windows(2).all(|w| span(&w[0]) >= span(&w[1])));
        assert!(list.iter().all(|v| span(v) <= 5 * SITE));
        assert!(list.iter().any(|v| v.pitches == vec![420, 420]));
    }

    #[test]
    fn covered_needs_the_whole_target() {
        let rects = [Rect::new(0, 0, 100, 100), Rect::new(100, 0, 200, 50)];
        assert!(covered(&Rect::new(10, 10, 190, 50), &rects));
        assert!(!covered(&Rect::new(10, 10, 190, 55), &rects));
        assert!(!covered(&Rect::new(10, 10, 190, 50), &rects[..1]));
        assert!(!covered(&Rect::new(10, 10, 20, 20), &[]));
        // licon.5a on every side, and licon.5c on two opposite sides
        let licon = Rect::new(0, 0, 170, 170);
        assert!(enclosed(&licon, &[Rect::new(-60, -40, 230, 210)]));
        assert!(enclosed(&licon, &[Rect::new(-40, -60, 210, 230)]));
        assert!(!enclosed(&licon, &[Rect::new(-40, -40, 210, 210)]));
        assert!(!enclosed(&licon, &[Rect::new(-60, -35, 230, 210)]));
    }
}
