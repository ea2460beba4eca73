use crate::place::{Placement, Slot, Strip};
use crate::rules::{
    gap, Column, Rect, LI_ENCLOSURE, LI_SPACE, LI_WIDTH, PIN_TRACK_ROWS, RAIL_HIGH, RAIL_LI, RAIL_LOW, ROW_Y, TRACK_PITCH, TRACK_X0,
};
use crate::smt::{self, SolveError};
use std::collections::{BTreeMap, BTreeSet};
use std::fmt::Write;
use std::path::Path;

// Slots where a strip breaks
pub fn broken(slots: &[Slot]) -> BTreeSet<usize> {
    slots.iter().enumerate().filter(|(_, slot)| slot.is_broken()).map(|(s, _)| s).collect()
}

// What the routing needs to know of a cell's nets: nets on each diffusion slot, gate nets, pins
#[derive(Clone, Debug)]
pub struct Request {
    pub gates: Vec<String>,
    pub down: Vec<Slot>,
    pub up: Vec<Slot>,
    pub pins: Vec<String>,
    pub ground: String,
    pub power: String,
}

impl Request {
    // Slots where either strip breaks, which take a second contact column
    pub fn splits(&self) -> BTreeSet<usize> {
        broken(&self.down).union(&broken(&self.up)).copied().collect()
    }

    // Nets that need li1: supplies, pins, gates and nets seen on more than one diffusion region
    pub fn routed(&self) -> BTreeSet<String> {
        let mut count: BTreeMap<&str, usize> = BTreeMap::new();
        for n in self.down.iter().chain(&self.up).flat_map(Slot::regions) {
            *count.entry(n).or_default() += 1;
        }
        let mut routed: BTreeSet<String> = BTreeSet::new();
        routed.insert(self.ground.clone());
        routed.insert(self.power.clone());
        routed.extend(self.pins.iter().cloned());
        routed.extend(self.gates.iter().cloned());
        routed.extend(count.iter().filter(|(_, c)| **c > 1).map(|(n, _)| n.to_string()));
        routed
    }
}

// The routing grid of one placement: its columns left to right with their places
#[derive(Clone, Debug)]
pub struct Grid {
    pub columns: Vec<Column>,
    pub gates: usize,
    pub splits: BTreeSet<usize>,
    pub xs: Vec<i64>,
    pub place: Placement,
}

impl Grid {
    pub fn of(place: &Placement) -> Grid {
        Grid {
            columns: place.columns.iter().map(|(c, _)| *c).collect(),
            gates: place.gates.len(),
            splits: place.splits.clone(),
            xs: place.columns.iter().map(|(_, x)| *x).collect(),
            place: place.clone(),
        }
    }

    pub fn index(&self, column: Column) -> usize {
        self.columns.iter().position(|c| *c == column).unwrap()
    }

    pub fn rows(&self, column: Column, strip: Strip) -> &[usize] {
        self.place.rows.get(&(column, strip)).map(|r| r.as_slice()).unwrap_or(&[])
    }
}

#[derive(Clone, Debug)]
pub struct Routing {
    pub grid: Grid,
    pub nets: Vec<String>,
    pub cells: Vec<Vec<usize>>,
    pub xs: Vec<i64>,
    pub pads: Vec<usize>,
    pub shapes: Vec<(Rect, String)>,
    pub contacts: Vec<(usize, usize, String)>,
    pub pins: Vec<(String, i64, i64)>,
    pub li_squares: usize,
}

impl Routing {
    pub fn net(&self, column: usize, row: usize) -> Option<&str> {
        match self.cells[column][row] {
            0 => None,
            n => Some(&self.nets[n - 1]),
        }
    }
}

fn x(i: usize, j: usize, net: usize) -> String {
    format!("x_{}_{}_{}", i, j, net)
}

fn o(i: usize, j: usize) -> String {
    format!("o_{}_{}", i, j)
}

fn d(i: usize, j: usize) -> String {
    format!("d_{}_{}", i, j)
}

fn a(gate: usize, option: usize) -> String {
    format!("a_{}_{}", gate, option)
}

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
enum Owner {
    Square(usize, usize),
}

// A piece of li1 that the routing may draw: its rectangle, the literal that draws it and whose net it carries
#[derive(Clone, Debug)]
struct Piece {
    rect: Rect,
    present: String,
    owner: Owner,
    other: Option<Owner>,
    kind: Kind,
}

#[derive(Clone, Debug, PartialEq)]
enum Kind {
    Square,
    Segment,
    Pad,
    PolyPad,
    Rail,
    Tab(String, i64, i64),
}

// li.3 as Magic checks it: a clash when both gaps are under the spacing (touching shapes merge)
fn clash(a: &Rect, b: &Rect) -> bool {
    let (dx, dy) = gap(a, b);
    dx < LI_SPACE && dy < LI_SPACE
}

// Overlap of two spans; negative where they stand apart
fn overlap(a0: i64, a1: i64, b0: i64, b1: i64) -> i64 {
    a1.min(b1) - a0.max(b0)
}

// Shapes that overlap or share an edge of some length merge into one; a corner alone does not join them
fn joined(a: &Rect, b: &Rect) -> bool {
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
fn fills(filler: &Rect, a: &Rect, b: &Rect) -> bool {
    let gap = between(a, b);
    let covers = filler.x0 <= gap.x0 && filler.x1 >= gap.x1 && filler.y0 <= gap.y0 && filler.y1 >= gap.y1;
    covers && joined(filler, a) && joined(filler, b)
}

pub struct Encoding {
    pub text: String,
    pub nets: Vec<String>,
    pieces: Vec<Piece>,
    contacts: Vec<(usize, usize, usize)>,
}

fn square(grid: &Grid, i: usize, j: usize) -> Rect {
    Rect::around(grid.xs[i], ROW_Y[j], LI_WIDTH / 2, LI_WIDTH / 2)
}

// Diffusion regions with the squares where each may take a contact: a broken slot has one region on each
// contact column, and a strip that runs on through a split slot may take its contact on either column
pub fn regions(grid: &Grid, request: &Request) -> Vec<(String, Vec<(usize, usize)>)> {
    let mut out = Vec::new();
    for (list, strip) in [(&request.down, Strip::N), (&request.up, Strip::P)] {
        let spots = |columns: &[Column]| -> Vec<(usize, usize)> {
            columns.iter().flat_map(|c| grid.rows(*c, strip).iter().map(move |j| (grid.index(*c), *j))).collect()
        };
        for (slot, nodes) in list.iter().enumerate() {
            let (left, split) = (Column::Contact(slot), Column::Split(slot));
            match nodes {
                Slot::Through(net) if grid.splits.contains(&slot) => out.push((net.clone(), spots(&[left, split]))),
                Slot::Through(net) => out.push((net.clone(), spots(&[left]))),
                Slot::Broken(left_net, right_net) => {
                    out.push((left_net.clone(), spots(&[left])));
                    out.push((right_net.clone(), spots(&[split])));
                }
            }
        }
    }
    out
}

// A net that needs li1 on a diffusion region where no contact row fits
fn without_row<'a>(regions: &'a [(String, Vec<(usize, usize)>)], routed: &BTreeSet<String>) -> Option<&'a str> {
    regions.iter().find(|(net, spots)| routed.contains(net) && spots.is_empty()).map(|(net, _)| net.as_str())
}

// Why a placement cannot be routed, where that shows before solving: a routed region with no contact row,
// or no choice of pads that keeps poly.2
pub fn unroutable(grid: &Grid, request: &Request) -> Option<String> {
    if let Some(net) = without_row(&regions(grid, request), &request.routed()) {
        return Some(format!("a region of {} has no contact row", net));
    }
    if grid.place.pads.iter().any(|p| p.is_empty()) || !grid.place.pads_possible() {
        return Some("no choice of polysilicon pads keeps poly.2".to_string());
    }
    None
}

pub fn write(grid: &Grid, request: &Request) -> Result<Encoding, String> {
    let slots = grid.gates + 1;
    if request.down.len() != slots || request.up.len() != slots || request.gates.len() != grid.gates {
        return Err(format!(
            "routing request has {} gates but {} and {} slots",
            grid.gates,
            request.down.len(),
            request.up.len()
        ));
    }
    for (strip, list) in [("nfet", &request.down), ("pfet", &request.up)] {
        if list.first().is_some_and(Slot::is_broken) || list.last().is_some_and(Slot::is_broken) {
            return Err(format!("the {} strip breaks at the cell's end", strip));
        }
    }
    if request.splits() != grid.splits {
        return Err(format!("the strips break at slots {:?} but the grid splits slots {:?}", request.splits(), grid.splits));
    }
    let rows = ROW_Y.len();
    let columns = grid.columns.len();

    let nets: Vec<String> = request.routed().into_iter().collect();
    let id = |n: &str| nets.iter().position(|m| m == n).unwrap() + 1;
    let all: Vec<usize> = (1..=nets.len()).collect();

    let mut fixed: BTreeMap<(usize, usize), usize> = BTreeMap::new();
    for i in 0..columns {
        fixed.insert((i, RAIL_LOW), id(&request.ground));
        fixed.insert((i, RAIL_HIGH), id(&request.power));
    }

    let mut s = String::new();
    writeln!(s, "; restick routing problem of {}, slot pitches {} um", grid.place.name, grid.place.summary()).unwrap();
    if !grid.splits.is_empty() {
        writeln!(s, "; split slots {:?}", grid.splits).unwrap();
    }
    for i in 0..columns {
        for j in 0..rows {
            for n in &all {
                writeln!(s, "(declare-const {} Bool)", x(i, j, *n)).unwrap();
            }
            writeln!(s, "(declare-const {} Bool)\n(declare-const {} Int)", o(i, j), d(i, j)).unwrap();
            let each: Vec<String> = all.iter().map(|n| x(i, j, *n)).collect();
            writeln!(s, "(assert (= {} (or {})))", o(i, j), each.join(" ")).unwrap();
            writeln!(s, "(assert ((_ at-most 1) {}))", each.join(" ")).unwrap();
            if let Some(n) = fixed.get(&(i, j)) {
                writeln!(s, "(assert {})", x(i, j, *n)).unwrap();
            }
        }
    }

    // every piece of li1 that may be drawn
    let mut pieces: Vec<Piece> = Vec::new();
    for i in 0..columns {
        for j in 0..rows {
            let kind = if j == RAIL_LOW || j == RAIL_HIGH { Kind::Rail } else { Kind::Square };
            pieces.push(Piece { rect: square(grid, i, j), present: o(i, j), owner: Owner::Square(i, j), other: None, kind });
        }
    }

    // polysilicon pads: one of each gate's options, its li1 joined to its anchor square, poly.2 between every two
    let pads = &grid.place.pads;
    let mut pad_roots: BTreeMap<usize, Vec<((usize, usize), String)>> = BTreeMap::new();
    for (k, gate) in request.gates.iter().enumerate() {
        if pads[k].is_empty() {
            return Err(format!("gate {} of {} has no place for its polysilicon pad", k + 1, gate));
        }
        let n = id(gate);
        let names: Vec<String> = (0..pads[k].len()).map(|p| a(k, p)).collect();
        for (p, pad) in pads[k].iter().enumerate() {
            let anchor = (grid.index(pad.anchor.0), pad.anchor.1);
            writeln!(s, "(declare-const {} Bool)\n(assert (=> {} {}))", names[p], names[p], x(anchor.0, anchor.1, n)).unwrap();
            pieces.push(Piece { rect: pad.li, present: names[p].clone(), owner: Owner::Square(anchor.0, anchor.1), other: None, kind: Kind::PolyPad });
            pad_roots.entry(n).or_default().push((anchor, names[p].clone()));
        }
        writeln!(s, "(assert (or {}))\n(assert ((_ at-most 1) {}))", names.join(" "), names.join(" ")).unwrap();
    }
    for k in 0..pads.len() {
        for m in k + 1..pads.len() {
            for (p, pa) in pads[k].iter().enumerate() {
                for (q, pb) in pads[m].iter().enumerate() {
                    if Placement::pads_clash(pa, pb) {
                        writeln!(s, "(assert (not (and {} {})))", a(k, p), a(m, q)).unwrap();
                    }
                }
            }
        }
    }
    let same_net = |a: (usize, usize), b: (usize, usize)| -> String {
        let terms: Vec<String> = all.iter().map(|n| format!("(and {} {})", x(a.0, a.1, *n), x(b.0, b.1, *n))).collect();
        format!("(or {})", terms.join(" "))
    };
    for i in 0..columns {
        for j in 0..rows {
            if i + 1 < columns {
                let rect = square(grid, i, j).union(&square(grid, i + 1, j));
                let name = format!("h_{}_{}", i, j);
                writeln!(s, "(declare-const {} Bool)\n(assert (= {} {}))", name, name, same_net((i, j), (i + 1, j))).unwrap();
                pieces.push(Piece {
                    rect,
                    present: name,
                    owner: Owner::Square(i, j),
                    other: Some(Owner::Square(i + 1, j)),
                    kind: Kind::Segment,
                });
            }
            if j + 1 < rows {
                let rect = square(grid, i, j).union(&square(grid, i, j + 1));
                let name = format!("u_{}_{}", i, j);
                writeln!(s, "(declare-const {} Bool)\n(assert (= {} {}))", name, name, same_net((i, j), (i, j + 1))).unwrap();
                pieces.push(Piece {
                    rect,
                    present: name,
                    owner: Owner::Square(i, j),
                    other: Some(Owner::Square(i, j + 1)),
                    kind: Kind::Segment,
                });
            }
        }
    }

    // diffusion regions: a broken slot has one region on each contact column, and a strip that runs
    // on through a split slot may take its contact on either column
    let regions = regions(grid, request);
    if let Some(net) = without_row(&regions, &request.routed()) {
        return Err(format!("net {} has a diffusion region with no row for a contact", net));
    }

    // contacts: a licon on a contact square needs li1 0.08 um past it on both sides in one direction
    let mut contacts: Vec<(usize, usize, usize)> = Vec::new();
    let mut terminals: BTreeMap<usize, Vec<Vec<String>>> = BTreeMap::new();
    let mut roots: BTreeMap<(usize, usize), (usize, String)> = BTreeMap::new();
    for (net, spots) in regions {
        if !nets.contains(&net) {
            continue;
        }
        let n = id(&net);
        let mut options = Vec::new();
        for &(i, j) in &spots {
            let k = format!("k_{}_{}", i, j);
            contacts.push((i, j, n));
            let sq = square(grid, i, j);
            let mut pad = |side: &str, rect: Rect| -> String {
                let name = format!("p{}_{}_{}", side, i, j);
                writeln!(s, "(declare-const {} Bool)\n(assert (=> {} {}))", name, name, x(i, j, n)).unwrap();
                pieces.push(Piece {
                    rect,
                    present: name.clone(),
                    owner: Owner::Square(i, j),
                    other: None,
                    kind: Kind::Pad,
                });
                name
            };
            let up = pad("u", Rect::new(sq.x0, sq.y1, sq.x1, sq.y1 + LI_ENCLOSURE));
            let down = pad("d", Rect::new(sq.x0, sq.y0 - LI_ENCLOSURE, sq.x1, sq.y0));
            let left = pad("l", Rect::new(sq.x0 - LI_ENCLOSURE, sq.y0, sq.x0, sq.y1));
            let right = pad("r", Rect::new(sq.x1, sq.y0, sq.x1 + LI_ENCLOSURE, sq.y1));
            let vertical = format!("(and (or {} u_{}_{}) (or {} u_{}_{}))", up, i, j, down, i, j - 1);
            let horizontal = format!(
                "(and (or {} {}) (or {} {}))",
                left,
                if i > 0 { format!("h_{}_{}", i - 1, j) } else { "false".into() },
                right,
                if i + 1 < columns { format!("h_{}_{}", i, j) } else { "false".into() }
            );
            writeln!(s, "(declare-const {} Bool)\n(assert (=> {} (and {} (or {} {}))))", k, k, x(i, j, n), vertical, horizontal).unwrap();
            options.push(k);
        }
        let first = !terminals.contains_key(&n);
        terminals.entry(n).or_default().push(options);
        if first && !request.gates.contains(&net) && net != request.ground && net != request.power {
            for (i, j) in spots {
                roots.insert((i, j), (n, format!("k_{}_{}", i, j)));
            }
        }
    }
    // a gate net that reaches no diffusion has its root at the pad of its first gate, wherever that pad is
    for (n, anchors) in &pad_roots {
        if roots.values().any(|(r, _)| r == n) {
            continue;
        }
        // the first gate of the net is the first in the list, with its options in order
        let first_gate = request.gates.iter().position(|g| id(g) == *n).unwrap();
        let mut by_square: BTreeMap<(usize, usize), Vec<String>> = BTreeMap::new();
        for (at, name) in anchors.iter().take(pads[first_gate].len()) {
            by_square.entry(*at).or_default().push(name.clone());
        }
        for (at, names) in by_square {
            if roots.contains_key(&at) {
                return Err(format!("the pad square {:?} of {} is already the root of another net", at, nets[n - 1]));
            }
            roots.insert(at, (*n, format!("(or {})", names.join(" "))));
        }
    }
    for i in 0..columns {
        roots.insert((i, RAIL_LOW), (id(&request.ground), "true".to_string()));
        roots.insert((i, RAIL_HIGH), (id(&request.power), "true".to_string()));
    }
    for net in &nets {
        if !roots.values().any(|(r, _)| *r == id(net)) {
            return Err(format!("net {} reaches no diffusion and no gate", net));
        }
    }
    for list in terminals.values() {
        for options in list {
            writeln!(s, "(assert (or {}))", options.join(" ")).unwrap();
        }
    }

    // pins: a tab that covers one li1 track crossing with a whole mcon
    let widest = grid.place.width - TRACK_X0;
    let mut tabs: BTreeMap<usize, Vec<String>> = BTreeMap::new();
    for pin in &request.pins {
        let n = id(pin);
        let mut t = 0;
        let mut track_x = TRACK_X0;
        while track_x <= widest {
            for track_y in PIN_TRACK_ROWS {
                let via = Rect::around(track_x, track_y, LI_WIDTH / 2, LI_WIDTH / 2);
                for i in 0..columns {
                    for j in 1..rows - 1 {
                        let sq = square(grid, i, j);
                        let near = (grid.xs[i] - track_x).abs() <= TRACK_PITCH / 2 && (ROW_Y[j] - track_y).abs() <= LI_WIDTH;
                        if !near {
                            continue;
                        }
                        let fixed_here = fixed.get(&(i, j));
                        if fixed_here.is_some() && fixed_here != Some(&n) {
                            continue;
                        }
                        let name = format!("t_{}_{}", n, t);
                        t += 1;
                        writeln!(s, "(declare-const {} Bool)\n(assert (=> {} {}))", name, name, x(i, j, n)).unwrap();
                        pieces.push(Piece {
                            rect: sq.union(&via),
                            present: name.clone(),
                            owner: Owner::Square(i, j),
                            other: None,
                            kind: Kind::Tab(pin.clone(), track_x, track_y),
                        });
                        tabs.entry(n).or_default().push(name);
                    }
                }
            }
            track_x += TRACK_PITCH;
        }
        let list = tabs.get(&n).ok_or_else(|| format!("pin {} has no track crossing in reach", pin))?;
        writeln!(s, "(assert (or {}))", list.join(" ")).unwrap();
    }

    // li.3 between every two pieces that could be drawn. Pieces that share an edge carry one net.
    // Pieces closer than li.3 that do not touch may stand together only where their squares are
    // neighbours of one net and a third piece fills the whole gap between them, sharing an edge
    // with both; the segment between the squares alone can leave a notch where the pieces reach past it.
    let net_of = |owner: Owner, n: usize| match owner {
        Owner::Square(i, j) => x(i, j, n),
    };
    let bridge = |a: Owner, b: Owner| -> Option<String> {
        let (Owner::Square(i, j), Owner::Square(k, l)) = (a, b);
        if j == l && (i + 1 == k || k + 1 == i) {
            Some(format!("h_{}_{}", i.min(k), j))
        } else if i == k && (j + 1 == l || l + 1 == j) {
            Some(format!("u_{}_{}", i, j.min(l)))
        } else {
            None
        }
    };
    let rail = |o: Owner| {
        let Owner::Square(_, j) = o;
        j == RAIL_LOW || j == RAIL_HIGH
    };
    for a in 0..pieces.len() {
        for b in a + 1..pieces.len() {
            let (pa, pb) = (&pieces[a], &pieces[b]);
            if !clash(&pa.rect, &pb.rect) {
                continue;
            }
            let owners_a: Vec<Owner> = std::iter::once(pa.owner).chain(pa.other).collect();
            let owners_b: Vec<Owner> = std::iter::once(pb.owner).chain(pb.other).collect();
            if owners_a.iter().any(|o| owners_b.contains(o)) {
                continue;
            }
            if owners_a.iter().chain(&owners_b).all(|o| rail(*o)) {
                continue;
            }
            let bridged = owners_a.iter().flat_map(|oa| owners_b.iter().filter_map(move |ob| bridge(*oa, *ob))).next();

            // the rails are li1 across the whole cell, so a piece of the rail's net that reaches into the rail
            // merges with it, however far the rail square of another column stands
            let on_rail = |rail_piece: &Piece, other: &Piece| {
                let Owner::Square(_, j) = rail_piece.owner;
                let bar = Rect::new(0, ROW_Y[j] - RAIL_LI, grid.place.width, ROW_Y[j] + RAIL_LI);
                let net = if j == RAIL_LOW { id(&request.ground) } else { id(&request.power) };
                let all_rail = |p: &Piece| std::iter::once(p.owner).chain(p.other).all(rail);
                (all_rail(rail_piece) && !all_rail(other) && other.rect.y0 < bar.y1 && other.rect.y1 > bar.y0)
                    .then(|| net_of(other.owner, net))
            };
            let allowed = if let Some(same) = on_rail(pa, pb).or_else(|| on_rail(pb, pa)) {
                same
            } else if joined(&pa.rect, &pb.rect) {
                match bridged {
                    Some(segment) => segment,
                    None => {
                        let same: Vec<String> =
                            all.iter().map(|n| format!("(and {} {})", net_of(pa.owner, *n), net_of(pb.owner, *n))).collect();
                        format!("(or {})", same.join(" "))
                    }
                }
            } else if let Some(segment) = bridged {
                let fillers: Vec<&str> = pieces
                    .iter()
                    .enumerate()
                    .filter(|(c, pc)| *c != a && *c != b && fills(&pc.rect, &pa.rect, &pb.rect))
                    .map(|(_, pc)| pc.present.as_str())
                    .collect();

                // a segment between the two owners that fills the gap is the only filler needed, because any
                // other filler would put one net on both owners and so draw that segment too
                match fillers.len() {
                    _ if fillers.contains(&segment.as_str()) => segment,
                    0 => "false".to_string(),
                    _ => format!("(or {})", fillers.join(" ")),
                }
            } else {
                "false".to_string()
            };
            writeln!(s, "(assert (or (not {}) (not {}) {}))", pa.present, pb.present, allowed).unwrap();
        }
    }

    // li.6: a square joins a neighbour of its net, or lies under a pad's li1, which has the area alone
    let mut pad_at: BTreeMap<(usize, usize), Vec<String>> = BTreeMap::new();
    for (k, options) in pads.iter().enumerate() {
        for (p, pad) in options.iter().enumerate() {
            pad_at.entry((grid.index(pad.anchor.0), pad.anchor.1)).or_default().push(a(k, p));
        }
    }
    for i in 0..columns {
        for j in 1..rows - 1 {
            if fixed.contains_key(&(i, j)) {
                continue;
            }
            let mut joins = vec![format!("u_{}_{}", i, j), format!("u_{}_{}", i, j - 1)];
            joins.extend(pad_at.get(&(i, j)).cloned().unwrap_or_default());
            if i > 0 {
                joins.push(format!("h_{}_{}", i - 1, j));
            }
            if i + 1 < columns {
                joins.push(format!("h_{}_{}", i, j));
            }
            writeln!(s, "(assert (=> {} (or {})))", o(i, j), joins.join(" ")).unwrap();
        }
    }

    // connectivity: each square steps down in distance to a root of its net
    for i in 0..columns {
        for j in 0..rows {
            let mut next = Vec::new();
            if j > 0 {
                next.push((i, j - 1));
            }
            if j + 1 < rows {
                next.push((i, j + 1));
            }
            if i > 0 {
                next.push((i - 1, j));
            }
            if i + 1 < columns {
                next.push((i + 1, j));
            }
            for n in &all {
                let mut ways: Vec<String> =
                    next.iter().map(|(a, b)| format!("(and {} (< {} {}))", x(*a, *b, *n), d(*a, *b), d(i, j))).collect();
                match roots.get(&(i, j)) {
                    Some((r, condition)) if r == n => {
                        if condition == "true" {
                            continue;
                        }
                        ways.push(condition.clone());
                    }
                    _ => {}
                }
                writeln!(s, "(assert (or (not {}) {}))", x(i, j, *n), ways.join(" ")).unwrap();
            }
        }
    }

    // least li1
    for i in 0..columns {
        for j in 1..rows - 1 {
            if !fixed.contains_key(&(i, j)) {
                writeln!(s, "(assert-soft (not {}) :weight 4 :id cost)", o(i, j)).unwrap();
            }
        }
    }
    for p in pieces.iter().filter(|p| matches!(p.kind, Kind::Pad | Kind::Tab(..))) {
        writeln!(s, "(assert-soft (not {}) :weight 1 :id cost)", p.present).unwrap();
    }
    Ok(Encoding { text: s, nets, pieces, contacts })
}

pub fn read(grid: &Grid, encoding: &Encoding, model: &smt::Model) -> Result<Routing, String> {
    let nets = &encoding.nets;
    let mut cells = vec![vec![0usize; ROW_Y.len()]; grid.columns.len()];
    let mut squares = 0;
    for (i, column) in cells.iter_mut().enumerate() {
        for (j, cell) in column.iter_mut().enumerate() {
            for n in 1..=nets.len() {
                if model.bool(&x(i, j, n))? {
                    *cell = n;
                }
            }
            if *cell != 0 && j != RAIL_LOW && j != RAIL_HIGH {
                squares += 1;
            }
        }
    }
    let net_name = |owner: Owner| -> String {
        let n = match owner {
            Owner::Square(i, j) => cells[i][j],
        };
        if n == 0 { String::new() } else { nets[n - 1].clone() }
    };
    let mut shapes = Vec::new();
    let mut pins = Vec::new();
    for p in &encoding.pieces {
        let present = p.present == "true" || model.bool(&p.present)?;
        if !present || p.kind == Kind::Rail {
            continue;
        }
        shapes.push((p.rect, net_name(p.owner)));
        if let Kind::Tab(pin, tx, ty) = &p.kind {
            if !pins.iter().any(|(name, _, _): &(String, i64, i64)| name == pin) {
                pins.push((pin.clone(), *tx, *ty));
            }
        }
    }
    let mut pads = Vec::new();
    for (k, options) in grid.place.pads.iter().enumerate() {
        let mut chosen = Vec::new();
        for p in 0..options.len() {
            if model.bool(&a(k, p))? {
                chosen.push(p);
            }
        }
        match chosen[..] {
            [p] => pads.push(p),
            _ => return Err(format!("the model gives gate {} {} pads", k + 1, chosen.len())),
        }
    }
    let mut contacts = Vec::new();
    for (i, j, n) in &encoding.contacts {
        if model.bool(&format!("k_{}_{}", i, j))? {
            contacts.push((*i, *j, nets[n - 1].clone()));
        }
    }
    Ok(Routing {
        grid: grid.clone(),
        nets: nets.to_vec(),
        cells,
        xs: grid.xs.clone(),
        pads,
        shapes,
        contacts,
        pins,
        li_squares: squares,
    })
}

pub fn solve(grid: &Grid, request: &Request, file: &Path, runner: &mut smt::Runner, rlimit: u64) -> Result<Routing, SolveError> {
    let encoding = write(grid, request).map_err(|e| SolveError::other(format!("{}: {}", file.display(), e)))?;
    std::fs::write(file, &encoding.text).map_err(|e| SolveError::other(format!("{}: {}", file.display(), e)))?;
    let model = runner.solve(file, rlimit)?;
    read(grid, &encoding, &model).map_err(SolveError::other)
}

// Text picture of the li1 grid, top row first; each net is shown by one letter
pub fn picture(routing: &Routing) -> String {
    let letters: Vec<char> = "abcdefghijklmnopqrstuvwxyz".chars().collect();
    let mut s = String::new();
    for (n, net) in routing.nets.iter().enumerate() {
        writeln!(s, "{} = {}", letters[n % 26], net).unwrap();
    }
    let heads: Vec<String> = routing
        .grid
        .columns
        .iter()
        .map(|c| match c {
            Column::Left => "L".to_string(),
            Column::Right => "R".to_string(),
            Column::Contact(k) => format!("c{}", k),
            Column::Split(k) => format!("s{}", k),
            Column::Gate(k) => format!("g{}", k),
            Column::Cross(k) => format!("x{}", k),
        })
        .collect();
    writeln!(s, "      {}", heads.iter().map(|h| format!("{:>4}", h)).collect::<String>()).unwrap();
    for j in (0..ROW_Y.len()).rev() {
        let row: String = (0..routing.xs.len())
            .map(|i| {
                let contact = routing.contacts.iter().any(|(a, b, _)| *a == i && *b == j);
                let letter = |n: usize| letters[(n - 1) % 26];
                match (routing.net(i, j), routing.cells[i][j]) {
                    (None, _) => "   .".to_string(),
                    (Some(_), n) if contact => format!("  [{}", letter(n).to_ascii_uppercase()),
                    (Some(_), n) => format!("   {}", letter(n)),
                }
            })
            .collect();
        writeln!(s, "{:>5} {}", ROW_Y[j], row).unwrap();
    }
    s
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::place::{self, RowSpec};
    use crate::rules::{CHANNEL_ROW, NFET_ROWS, PFET_ROWS};

    // A grid for a request with one width a strip, at the given pitches and site count
    fn grid_of(request: &Request, nfet: i64, pfet: i64, tight: bool, pitches: &[i64], sites: i64) -> Grid {
        let n = request.gates.len();
        let down = RowSpec { slots: request.down.clone(), widths: vec![nfet; n] };
        let up = RowSpec { slots: request.up.clone(), widths: vec![pfet; n] };
        let routed = request.routed();
        let spec = place::CellSpec { name: "test", gates: &request.gates, down: &down, up: &up, routed: &routed };
        let end = if tight { place::End::Tight } else { place::End::Wide };
        let shape = place::Vector { left: end, right: end, tight_splits: tight, pitches: pitches.to_vec() };
        Grid::of(&Placement::new(&spec, &shape, sites).unwrap())
    }

    fn full(request: &Request, pitches: &[i64], sites: i64) -> Grid {
        grid_of(request, 650, 1000, true, pitches, sites)
    }

    fn list(v: &[&str]) -> Vec<String> {
        v.iter().map(|s| s.to_string()).collect()
    }

    fn through(v: &[&str]) -> Vec<Slot> {
        v.iter().map(|s| Slot::Through(s.to_string())).collect()
    }

    // re_oai21_1 in the order A1 A2 B1
    fn request() -> Request {
        Request {
            gates: list(&["A1", "A2", "B1"]),
            down: through(&["na", "VGND", "na", "Y"]),
            up: through(&["VPWR", "pa", "Y", "VPWR"]),
            pins: list(&["A1", "A2", "B1", "Y"]),
            ground: "VGND".into(),
            power: "VPWR".into(),
        }
    }

    fn solve_encoding(name: &str, grid: &Grid, encoding: &Encoding) -> Result<Routing, smt::SolveError> {
        let file = crate::test_folder(&format!("route/{}", name)).join("route.smt2");
        std::fs::write(&file, &encoding.text).unwrap();
        let model = smt::solve(&file, 400_000_000)?;
        Ok(read(grid, encoding, &model).unwrap())
    }

    fn solve_with(name: &str, pitches: &[i64], extra: &dyn Fn(&Encoding, &Grid) -> String) -> Result<Routing, smt::SolveError> {
        let grid = full(&request(), pitches, 5);
        let mut encoding = write(&grid, &request()).unwrap();
        encoding.text.push_str(&extra(&encoding, &grid));
        solve_encoding(name, &grid, &encoding)
    }

    // na on the contact column c1 and VGND on the gate column g1, in the same row
    fn neighbours(encoding: &Encoding, grid: &Grid) -> String {
        let net = |n: &str| encoding.nets.iter().position(|m| m == n).unwrap() + 1;
        let c1 = grid.index(Column::Contact(1));
        let g1 = grid.index(Column::Gate(1));
        format!("(assert {})\n(assert {})\n", x(c1, 2, net("na")), x(g1, 2, net("VGND")))
    }

    #[test]
    fn clash_is_li3() {
        let a = Rect::new(0, 0, 170, 170);
        assert!(clash(&a, &Rect::new(335, 0, 505, 170)));
        assert!(!clash(&a, &Rect::new(340, 0, 510, 170)));
        assert!(!clash(&a, &Rect::new(0, 340, 170, 510)));
        assert!(clash(&a, &Rect::new(165, 165, 335, 335)));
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

    #[test]
    fn two_nets_in_neighbouring_columns_are_refused() {
        // slot 1 is at 0.42 um, so c1 and g1 stand 0.21 um apart and their squares 0.04 um apart
        solve_with("neighbours_free", &[420, 680], &|_, _| String::new()).unwrap();
        let error = solve_with("neighbours_narrow", &[420, 680], &neighbours).err().unwrap();
        assert_eq!(error.failure, smt::Failure::Unsat, "{}", error.message);
    }

    #[test]
    fn squares_a_full_spacing_apart_are_left_free() {
        // widening slot 1 puts c1 0.34 um from g1, exactly li.3 apart, so no clause ties the two squares
        let pair = |pitches: &[i64]| {
            let grid = full(&request(), pitches, 5);
            let (c1, g1) = (grid.index(Column::Contact(1)), grid.index(Column::Gate(1)));
            let text = write(&grid, &request()).unwrap().text;
            let head = format!("(assert (or (not {}) (not {}) ", o(g1, 2), o(c1, 2));
            text.lines().find(|l| l.starts_with(&head)).map(|l| l.contains(&format!("h_{}_2", g1)))
        };
        assert_eq!(pair(&[420, 420]), Some(true));
        assert_eq!(pair(&[680, 420]), None);
    }

    // With every nfet at 0.36 um the nfet strip has one contact row. A tab of B1 on the contact
    // column beside B1's gate, reaching up to a track crossing, once stood 0.10 um from B1's
    // polysilicon pad with only a narrower segment between them (li.3 in Magic's DRC).
    #[test]
    fn tab_beside_a_pad_leaves_no_notch() {
        let narrow = request();
        let grid = grid_of(&narrow, 360, 1000, true, &[680, 680], 6);
        let mut encoding = write(&grid, &narrow).unwrap();
        let (c2, g3) = (grid.index(Column::Contact(2)), grid.index(Column::Gate(3)));
        let pad = encoding
            .pieces
            .iter()
            .find(|p| p.kind == Kind::PolyPad && p.owner == Owner::Square(g3, CHANNEL_ROW))
            .unwrap()
            .rect;
        let tab = encoding
            .pieces
            .iter()
            .find(|p| {
                matches!(&p.kind, Kind::Tab(pin, _, _) if pin == "B1")
                    && p.owner == Owner::Square(c2, CHANNEL_ROW)
                    && p.rect.y1 > ROW_Y[CHANNEL_ROW] + LI_WIDTH / 2
                    && pad.x0 - p.rect.x1 > 0
                    && clash(&p.rect, &pad)
            })
            .cloned()
            .unwrap();
        let on_line = encoding.pieces.iter().find(|p| p.kind == Kind::PolyPad && p.rect == pad).unwrap().present.clone();
        encoding.text.push_str(&format!("(assert {})\n(assert {})\n", tab.present, on_line));

        // the tab may stand there only with li1 filling the whole gap; with no such filler it is barred
        let gap = Rect::new(tab.rect.x1, tab.rect.y0.max(pad.y0), pad.x0, tab.rect.y1.min(pad.y1));
        match solve_encoding("tab_beside_pad", &grid, &encoding) {
            Ok(routing) => {
                let covered = routing
                    .shapes
                    .iter()
                    .any(|(r, net)| net == "B1" && r.x0 <= gap.x0 && r.x1 >= gap.x1 && r.y0 <= gap.y0 && r.y1 >= gap.y1);
                assert!(covered, "the gap {:?} between B1's tab and pad is left open", gap);
            }
            Err(e) => assert_eq!(e.failure, smt::Failure::Unsat, "{}", e.message),
        }
    }

    // With B1's pfet at 0.70 um a crossing column stands between two contact columns, so a drop to the
    // VPWR rail stands closer than li.3 to the rail square two columns away. The rail is li1 across the
    // cell, so the drop is barred only for another net, never outright.
    #[test]
    fn a_drop_to_the_rail_merges_with_it() {
        let grid = grid_of(&request(), 650, 1000, true, &[420, 420], 4);
        let mut narrow = request();
        narrow.gates = list(&["A1", "A2", "B1"]);
        let n = narrow.gates.len();
        let down = RowSpec { slots: narrow.down.clone(), widths: vec![650; n] };
        let up = RowSpec { slots: narrow.up.clone(), widths: vec![1000, 1000, 700] };
        let needs_li1 = narrow.routed();
        let spec = place::CellSpec { name: "narrow", gates: &narrow.gates, down: &down, up: &up, routed: &needs_li1 };
        let shape = place::Vector { left: place::End::Tight, right: place::End::Tight, tight_splits: true, pitches: vec![420, 475] };
        let crossing = Grid::of(&Placement::new(&spec, &shape, 4).unwrap());
        assert!(crossing.columns.iter().any(|c| matches!(c, Column::Cross(_))));
        for (g, r) in [(&grid, &request()), (&crossing, &narrow)] {
            let text = write(g, r).unwrap().text;
            let barred = text.lines().filter(|l| l.contains("_7) (not u_") && l.contains("_6) false))")).count();
            assert_eq!(barred, 0, "a drop to the VPWR rail is barred outright");
            let power = format!("_{})", r.routed().iter().position(|n| n == "VPWR").unwrap() + 1);
            assert!(text.lines().any(|l| l.contains("_7) (not u_") && l.ends_with(&format!("{})", power))), "no clause ties a drop to the rail's net");
        }
    }

    #[test]
    fn routing_reaches_every_terminal_and_pin() {
        let routing = solve_with("plain", &[680, 420], &|_, _| String::new()).unwrap();
        for pin in ["A1", "A2", "B1", "Y"] {
            assert!(routing.pins.iter().any(|(p, _, _)| p == pin), "{} has no pin", pin);
        }
        let mut contacts: Vec<&str> = routing.contacts.iter().map(|(_, _, n)| n.as_str()).collect();
        contacts.sort();
        contacts.dedup();
        assert_eq!(contacts, vec!["VGND", "VPWR", "Y", "na"]);
    }

    #[test]
    fn request_of_wrong_size_fails() {
        let mut r = request();
        r.down.pop();
        assert!(write(&full(&request(), &[420, 420], 4), &r).is_err());
    }

    // Y = !((A | C) & B) with the nfet row broken at slot 2 and the pfet row running on through it:
    // nfet Y A n1 B VGND | n1 C Y, pfet pa A VPWR B Y C pa
    fn broken_request() -> Request {
        Request {
            gates: list(&["A", "B", "C"]),
            down: vec![
                Slot::Through("Y".into()),
                Slot::Through("n1".into()),
                Slot::Broken("VGND".into(), "n1".into()),
                Slot::Through("Y".into()),
            ],
            up: through(&["pa", "VPWR", "Y", "pa"]),
            pins: list(&["A", "B", "C", "Y"]),
            ground: "VGND".into(),
            power: "VPWR".into(),
        }
    }

    #[test]
    fn break_in_one_row_gives_each_region_its_own_terminal() {
        let request = broken_request();
        assert_eq!(request.splits(), [2].into_iter().collect());
        let grid = grid_of(&request, 650, 1000, false, &[420, 980], 6);
        let encoding = write(&grid, &request).unwrap();
        let (c2, s2) = (grid.index(Column::Contact(2)), grid.index(Column::Split(2)));

        // n1 and pa lie on two regions each, so both need li1
        for net in ["n1", "pa", "Y", "VGND"] {
            assert!(encoding.nets.contains(&net.to_string()), "{} is not routed", net);
        }
        let net_at = |i: usize, j: usize| -> Vec<&str> {
            encoding.contacts.iter().filter(|(a, b, _)| *a == i && *b == j).map(|(_, _, n)| encoding.nets[n - 1].as_str()).collect()
        };
        for j in [1, 2] {
            assert_eq!(net_at(c2, j), vec!["VGND"]);
            assert_eq!(net_at(s2, j), vec!["n1"]);
        }
        for j in [4, 5, 6] {
            assert_eq!(net_at(c2, j), vec!["Y"]);
            assert_eq!(net_at(s2, j), vec!["Y"]);
        }

        // the two nfet regions are separate terminals, and the pfet region takes its contact on either column
        let k = |i: usize, rows: &[usize]| rows.iter().map(|j| format!("k_{}_{}", i, j)).collect::<Vec<_>>().join(" ");
        assert!(encoding.text.contains(&format!("(assert (or {}))\n", k(c2, &[1, 2]))));
        assert!(encoding.text.contains(&format!("(assert (or {}))\n", k(s2, &[1, 2]))));
        assert!(encoding.text.contains(&format!("(assert (or {} {}))\n", k(c2, &[4, 5, 6]), k(s2, &[4, 5, 6]))));
    }

    #[test]
    fn break_needs_a_split_grid_and_an_inner_slot() {
        let request = broken_request();
        let mut unbroken = broken_request();
        unbroken.down[2] = Slot::Through("VGND".into());
        let error = write(&full(&unbroken, &[420, 420], 5), &request).err().unwrap();
        assert!(error.contains("slots {2}"), "{}", error);
        let mut end = broken_request();
        end.down[3] = Slot::Broken("Y".into(), "n1".into());
        let error = write(&full(&request, &[420, 940], 5), &end).err().unwrap();
        assert!(error.contains("cell's end"), "{}", error);
    }

    // Squares of one net that are neighbours are always joined by a segment, so a walk over them follows li1
    fn joined_by_li1(routing: &Routing, from: (usize, usize), to: (usize, usize)) -> bool {
        let net = routing.cells[from.0][from.1];
        let mut seen = BTreeSet::from([from]);
        let mut next = vec![from];
        while let Some((i, j)) = next.pop() {
            if (i, j) == to {
                return true;
            }
            let around = [(i.wrapping_sub(1), j), (i + 1, j), (i, j.wrapping_sub(1)), (i, j + 1)];
            for (a, b) in around {
                if a < routing.cells.len() && b < ROW_Y.len() && routing.cells[a][b] == net && seen.insert((a, b)) {
                    next.push((a, b));
                }
            }
        }
        false
    }

    #[test]
    fn broken_request_routes_and_joins_both_regions() {
        let request = broken_request();
        let splits = request.splits();
        let mut routed = None;
        let n = request.gates.len();
        let (down, up) = (RowSpec { slots: request.down.clone(), widths: vec![650; n] }, RowSpec { slots: request.up.clone(), widths: vec![1000; n] });
        let needs_li1 = request.routed();
        let spec = place::CellSpec { name: "broken", gates: &request.gates, down: &down, up: &up, routed: &needs_li1 };
        let least = place::least_sites(&spec);
        let candidates: Vec<(i64, place::Vector)> =
            (least..least + 3).flat_map(|sites| place::vectors(&spec, sites, 4).into_iter().map(move |v| (sites, v))).collect();
        assert_eq!(splits, [2].into_iter().collect());
        for (option, (sites, shape)) in candidates.iter().enumerate() {
            let grid = Grid::of(&Placement::new(&spec, shape, *sites).unwrap());
            if let Some(why) = unroutable(&grid, &request) {
                eprintln!("{} sites {:?}: {}", sites, shape, why);
                continue;
            }
            let encoding = write(&grid, &request).unwrap();
            eprintln!("{} sites {:?}", sites, shape);
            match solve_encoding(&format!("broken_{}", option), &grid, &encoding) {
                Ok(r) => {
                    routed = Some(r);
                    break;
                }
                Err(e) => assert_eq!(e.failure, smt::Failure::Unsat, "{}", e.message),
            }
        }
        let routing = routed.expect("no placement routes the broken request");
        let grid = &routing.grid;
        let nfet = |net: &str, column: Column| {
            routing.contacts.iter().find(|(i, j, n)| n == net && *i == grid.index(column) && NFET_ROWS.contains(j)).map(|(i, j, _)| (*i, *j))
        };
        let left = nfet("n1", Column::Contact(1)).expect("n1 has no contact left of the break");
        let right = nfet("n1", Column::Split(2)).expect("n1 has no contact right of the break");
        assert!(joined_by_li1(&routing, left, right), "li1 does not join the two regions of n1");
        assert!(nfet("VGND", Column::Contact(2)).is_some(), "VGND has no contact left of the break");
        let y = routing.contacts.iter().find(|(_, j, n)| n == "Y" && PFET_ROWS.contains(j)).expect("Y has no pfet contact");
        assert!([grid.index(Column::Contact(2)), grid.index(Column::Split(2))].contains(&y.0));
        let picture = picture(&routing);
        assert!(picture.lines().any(|l| l.contains("c2") && l.contains("s2")), "{}", picture);
    }
}
