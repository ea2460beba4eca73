mod clashes;
mod problem;
mod shapes;

use crate::place::{Placement, Slot, Strip};
use crate::rules::{Column, Rect, RAIL_HIGH, RAIL_LOW, ROW_Y};
use crate::smt::{self, SolveError};
pub use problem::{write, Encoding};
use shapes::{a, k, x, Kind, Square};
use std::collections::{BTreeMap, BTreeSet};
use std::fmt::Write;
use std::path::Path;

// The problem text with every net but the supplies renamed in the order it first appears, gates first:
// two requests that differ only in their nets' names, as mirrored orders of a symmetric function do,
// give the same text and so the same answer
pub fn renamed_problem(grid: &Grid, request: &Request) -> Result<String, String> {
    let mut names: BTreeMap<String, String> = BTreeMap::new();
    names.insert(request.ground.clone(), request.ground.clone());
    names.insert(request.power.clone(), request.power.clone());
    let seen = |net: &String, names: &mut BTreeMap<String, String>| {
        let next = format!("n{:03}", names.len());
        names.entry(net.clone()).or_insert(next).clone()
    };
    let rename = |slots: &[Slot], names: &mut BTreeMap<String, String>| -> Vec<Slot> {
        slots
            .iter()
            .map(|slot| match slot {
                Slot::Through(net) => Slot::Through(seen(net, names)),
                Slot::Broken(left, right) => Slot::Broken(seen(left, names), seen(right, names)),
            })
            .collect()
    };
    let gates: Vec<String> = request.gates.iter().map(|g| seen(g, &mut names)).collect();
    let down = rename(&request.down, &mut names);
    let up = rename(&request.up, &mut names);
    let mut pins: Vec<String> = request.pins.iter().map(|p| seen(p, &mut names)).collect();
    pins.sort();
    let renamed = Request { gates, down, up, pins, ground: request.ground.clone(), power: request.power.clone() };
    Ok(write(grid, &renamed)?.text)
}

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

// The licons that one diffusion contact took, against the most its fullest column holds, and for a
// stack short of that, what each empty row of the column carries instead
#[derive(Clone, Debug, PartialEq)]
pub struct Contact {
    pub net: String,
    pub strip: Strip,
    pub columns: Vec<Column>,
    pub licons: usize,
    pub full: usize,
    pub given_up: Vec<String>,
}

impl Contact {
    pub fn label(&self) -> String {
        let columns: Vec<String> = self.columns.iter().map(|c| c.label()).collect();
        let strip = match self.strip {
            Strip::N => "nfet",
            Strip::P => "pfet",
        };
        format!("{} {} {}", columns.join("+"), strip, self.net)
    }
}

#[derive(Clone, Debug)]
pub struct Routing {
    pub grid: Grid,
    pub nets: Vec<String>,
    pub cells: Vec<Vec<usize>>,
    pub xs: Vec<i64>,
    // the option each gate took, None for a gate strapped to its left neighbour's pad
    pub pads: Vec<Option<usize>>,
    pub shapes: Vec<(Rect, String)>,
    pub contacts: Vec<(usize, usize, String)>,
    pub stacks: Vec<Contact>,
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

    pub fn licons(&self) -> usize {
        self.stacks.iter().map(|s| s.licons).sum()
    }

    // licons short of full stacks, over every diffusion contact
    pub fn short(&self) -> usize {
        self.stacks.iter().map(|s| s.full.saturating_sub(s.licons)).sum()
    }
}

// Diffusion regions with the squares where each may take a contact: a broken slot has one region on each
// contact column, and a strip that runs on through a split slot may take its contact on either column
pub fn regions(grid: &Grid, request: &Request) -> Vec<(Strip, String, Vec<Square>)> {
    let mut out = Vec::new();
    for (list, strip) in [(&request.down, Strip::N), (&request.up, Strip::P)] {
        let spots = |columns: &[Column]| -> Vec<Square> {
            columns.iter().flat_map(|c| grid.rows(*c, strip).iter().map(move |j| (grid.index(*c), *j))).collect()
        };
        for (slot, nodes) in list.iter().enumerate() {
            let (left, split) = (Column::Contact(slot), Column::Split(slot));
            match nodes {
                Slot::Through(net) if grid.splits.contains(&slot) => out.push((strip, net.clone(), spots(&[left, split]))),
                Slot::Through(net) => out.push((strip, net.clone(), spots(&[left]))),
                Slot::Broken(left_net, right_net) => {
                    out.push((strip, left_net.clone(), spots(&[left])));
                    out.push((strip, right_net.clone(), spots(&[split])));
                }
            }
        }
    }
    out
}

// A net that needs li1 on a diffusion region where no contact row fits
fn without_row<'a>(regions: &'a [(String, Vec<Square>)], routed: &BTreeSet<String>) -> Option<&'a str> {
    regions.iter().find(|(net, spots)| routed.contains(net) && spots.is_empty()).map(|(net, _)| net.as_str())
}

// Why a placement cannot be routed, where that shows before solving: a routed region with no contact row,
// or no choice of pads that keeps poly.2
pub fn unroutable(grid: &Grid, request: &Request) -> Option<String> {
    let listed: Vec<(String, Vec<Square>)> = regions(grid, request).into_iter().map(|(_, net, spots)| (net, spots)).collect();
    if let Some(net) = without_row(&listed, &request.routed()) {
        return Some(format!("a region of {} has no contact row", net));
    }
    if grid.place.padless().is_some() || !grid.place.pads_possible() {
        return Some("no choice of polysilicon pads keeps poly.2".to_string());
    }
    None
}

pub fn read(grid: &Grid, encoding: &Encoding, model: &smt::Model) -> Result<Routing, String> {
    let nets = &encoding.nets;
    let mut cells = vec![vec![0usize; ROW_Y.len()]; grid.columns.len()];
    let mut squares = 0;
    for (i, column) in cells.iter_mut().enumerate() {
        for (j, cell) in column.iter_mut().enumerate() {
            for n in 1..=nets.len() {
                if model.bool(&x((i, j), n))? {
                    *cell = n;
                }
            }
            if *cell != 0 && j != RAIL_LOW && j != RAIL_HIGH {
                squares += 1;
            }
        }
    }
    let net_name = |at: Square| -> String {
        let n = cells[at.0][at.1];
        if n == 0 { String::new() } else { nets[n - 1].clone() }
    };
    let mut shapes = Vec::new();
    let mut pins = Vec::new();
    for p in &encoding.pieces {
        if p.kind == Kind::Rail || !model.bool(&p.present)? {
            continue;
        }
        let net = net_name(p.owner);
        if let Kind::Tab(tx, ty) = p.kind {
            if encoding.pins.contains(&net) && !pins.iter().any(|(name, _, _): &(String, i64, i64)| *name == net) {
                pins.push((net.clone(), tx, ty));
            }
        }
        shapes.push((p.rect, net));
    }
    let mut pads = Vec::new();
    for (gate, options) in grid.place.pads.iter().enumerate() {
        let mut chosen = Vec::new();
        for p in 0..options.len() {
            if model.bool(&a(gate, p))? {
                chosen.push(p);
            }
        }
        match (chosen.as_slice(), grid.place.straps.contains(&gate)) {
            ([p], false) => pads.push(Some(*p)),
            ([], true) => pads.push(None),
            _ => return Err(format!("the model gives gate {} {} pads", gate + 1, chosen.len())),
        }
    }

    // licons of every stack, and what took the rows of a stack left short
    let mut contacts = Vec::new();
    let mut stacks = Vec::new();
    for stack in &encoding.stacks {
        let mut taken = Vec::new();
        for at in &stack.spots {
            if model.bool(&k(*at))? {
                contacts.push((at.0, at.1, stack.net.clone()));
                taken.push(*at);
            }
        }
        let mut columns: Vec<usize> = taken.iter().map(|(i, _)| *i).collect();
        columns.dedup();
        let mut given_up = Vec::new();
        if taken.len() < stack.full {
            for at in stack.spots.iter().filter(|at| columns.contains(&at.0) && !taken.contains(at)) {
                let what = match net_name(*at) {
                    net if net.is_empty() => "no li1".to_string(),
                    net if net == stack.net => format!("{} without a licon", net),
                    net => net,
                };
                given_up.push(format!("row {} of {} carries {}", at.1, grid.columns[at.0].label(), what));
            }
        }
        stacks.push(Contact {
            net: stack.net.clone(),
            strip: stack.strip,
            columns: columns.iter().map(|i| grid.columns[*i]).collect(),
            licons: taken.len(),
            full: stack.full,
            given_up,
        });
    }
    Ok(Routing { grid: grid.clone(), nets: nets.to_vec(), cells, xs: grid.xs.clone(), pads, shapes, contacts, stacks, pins, li_squares: squares })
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
    let heads: Vec<String> = routing.grid.columns.iter().map(|c| c.label()).collect();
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
    use crate::rules::{CHANNEL_ROW, LI_WIDTH, NFET_ROWS, PFET_ROWS};

    // A grid for a request with one width a strip, at the given pitches and site count
    fn grid_of(request: &Request, nfet: i64, pfet: i64, tight: bool, pitches: &[i64], sites: i64) -> Grid {
        let n = request.gates.len();
        let down = RowSpec { slots: request.down.clone(), widths: vec![nfet; n] };
        let up = RowSpec { slots: request.up.clone(), widths: vec![pfet; n] };
        let routed = request.routed();
        let spec = place::CellSpec { name: "test", gates: &request.gates, down: &down, up: &up, routed: &routed };
        let end = if tight { place::End::Tight } else { place::End::Wide };
        let shape = place::Vector { left: end, right: end, tight_splits: tight, wide_sides: BTreeSet::new(), pitches: pitches.to_vec() };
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

    // A request whose strips run on through every slot
    fn unbroken(gates: &[&str], down: &[&str], up: &[&str], pins: &[&str]) -> Request {
        Request { gates: list(gates), down: through(down), up: through(up), pins: list(pins), ground: "VGND".into(), power: "VPWR".into() }
    }

    // re_oai21_1 in the order A1 A2 B1
    fn request() -> Request {
        unbroken(&["A1", "A2", "B1"], &["na", "VGND", "na", "Y"], &["VPWR", "pa", "Y", "VPWR"], &["A1", "A2", "B1", "Y"])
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
        format!("(assert {})\n(assert {})\n", x((c1, 2), net("na")), x((g1, 2), net("VGND")))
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
            let head = format!("(assert (or (not {}) (not {}) ", shapes::o((g1, 2)), shapes::o((c1, 2)));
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
            .find(|p| p.kind == Kind::PolyPad && p.owner == (g3, CHANNEL_ROW))
            .unwrap()
            .rect;
        let tab = encoding
            .pieces
            .iter()
            .find(|p| {
                matches!(p.kind, Kind::Tab(..))
                    && p.owner == (c2, CHANNEL_ROW)
                    && p.rect.y1 > ROW_Y[CHANNEL_ROW] + LI_WIDTH / 2
                    && pad.x0 - p.rect.x1 > 0
                    && clashes::close(&p.rect, &pad)
            })
            .cloned()
            .unwrap();
        let on_line = encoding.pieces.iter().find(|p| p.kind == Kind::PolyPad && p.rect == pad).unwrap().present.clone();
        let b1 = encoding.nets.iter().position(|n| n == "B1").unwrap() + 1;
        encoding.text.push_str(&format!("(assert {})\n(assert {})\n(assert {})\n", tab.present, x(tab.owner, b1), on_line));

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
        let shape = place::Vector { left: place::End::Tight, right: place::End::Tight, tight_splits: true, wide_sides: BTreeSet::new(), pitches: vec![420, 475] };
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

    // A 0.65 um nfet strip runs from 0.235 to 0.885 um. Licons at 0.275-0.445 um (row 1) and 0.615-0.785 um
    // (row 2) keep licon.5a 0.04 um below and 0.10 um above, 0.17 um apart; a third would reach 1.125 um.
    // A 1.00 um pfet strip runs from 1.485 to 2.485 um and holds licons at 1.535, 1.875 and 2.215 um
    // (rows 4 to 6), 0.05 um above its bottom and 0.10 um under its top; a fourth would start at 2.555 um.
    // Wide ends keep licon.5c in x, so the end contacts of an inverter hold every row too.
    #[test]
    fn full_strips_hold_two_and_three_licons() {
        let inverter = unbroken(&["A"], &["VGND", "Y"], &["VPWR", "Y"], &["A", "Y"]);
        let grid = grid_of(&inverter, 650, 1000, false, &[], 3);
        let routing = solve_encoding("stacks", &grid, &write(&grid, &inverter).unwrap()).unwrap();
        let rows = |net: &str, strip: Strip| -> Vec<usize> {
            let contact = routing.stacks.iter().find(|c| c.net == net && c.strip == strip).unwrap();
            assert_eq!(contact.licons, contact.full, "{:?}", contact);
            routing.contacts.iter().filter(|(_, j, n)| n == net && (strip == Strip::N) == NFET_ROWS.contains(j)).map(|(_, j, _)| *j).collect()
        };
        assert_eq!(rows("VGND", Strip::N), vec![1, 2]);
        assert_eq!(rows("Y", Strip::N), vec![1, 2]);
        assert_eq!(rows("VPWR", Strip::P), vec![4, 5, 6]);
        assert_eq!(rows("Y", Strip::P), vec![4, 5, 6]);
        assert_eq!((routing.licons(), routing.short()), (10, 0));
    }

    // re_oai21_1 as built, in the order B1 A2 A1 with B1's pfet at 0.70 um: na must pass VGND's contact
    // on slot 2 in the nfet strip, so VGND keeps one of its two licons there and the build names na
    #[test]
    fn a_stack_gives_way_to_a_net_that_needs_its_row() {
        let request = unbroken(&["B1", "A2", "A1"], &["Y", "na", "VGND", "na"], &["VPWR", "Y", "pa", "VPWR"], &["A1", "A2", "B1", "Y"]);
        let down = RowSpec { slots: request.down.clone(), widths: vec![650; 3] };
        let up = RowSpec { slots: request.up.clone(), widths: vec![700, 1000, 1000] };
        let routed = request.routed();
        let spec = place::CellSpec { name: "re_oai21_1", gates: &request.gates, down: &down, up: &up, routed: &routed };
        let shape = place::Vector { left: place::End::Tight, right: place::End::Tight, tight_splits: true, wide_sides: BTreeSet::new(), pitches: vec![475, 420] };
        let grid = Grid::of(&Placement::new(&spec, &shape, 4).unwrap());
        let encoding = write(&grid, &request).unwrap();
        let routing = solve_encoding("given_up", &grid, &encoding).unwrap();
        let vgnd = routing.stacks.iter().find(|c| c.net == "VGND" && c.columns == vec![Column::Contact(2)]).unwrap();
        assert_eq!((vgnd.licons, vgnd.full), (1, 2), "{:?}", vgnd);
        assert_eq!(vgnd.given_up, vec!["row 2 of c2 carries na".to_string()]);
        assert!(routing.short() >= 1);
        for contact in routing.stacks.iter().filter(|c| c.licons < c.full) {
            assert_eq!(contact.given_up.len(), contact.full - contact.licons, "{:?}", contact);
        }
    }

    // re_aoi211_1's orders A2 A1 B1 C1 and A1 A2 B1 C1 mirror each other's pull-down only in names; C1 B1 A1 A2
    // with the pins in another order is the mirror image; a pin fewer is another problem
    #[test]
    fn renamed_problems_match_where_only_names_differ() {
        let first = unbroken(&["A1", "A2", "B1", "C1"], &["Y", "n1", "VGND", "Y", "VGND"], &["pb", "pa", "pb", "pc", "Y"], &["A1", "A2", "B1", "C1", "Y"]);
        let swapped = unbroken(&["A2", "A1", "B1", "C1"], &["Y", "m1", "VGND", "Y", "VGND"], &["q2", "q1", "q2", "q3", "Y"], &["Y", "C1", "B1", "A2", "A1"]);
        let grid = full(&first, &[420, 420, 420], 5);
        let text = |r: &Request| renamed_problem(&grid, r).unwrap();
        assert_eq!(text(&first), text(&swapped));
        assert_ne!(write(&grid, &first).unwrap().text, write(&grid, &swapped).unwrap().text);
        let mut fewer = first.clone();
        fewer.pins.retain(|p| p != "C1");
        assert_ne!(text(&first), text(&fewer));
        let mut other_supply = first.clone();
        other_supply.down[2] = Slot::Through("Y".into());
        assert_ne!(text(&first), text(&other_supply));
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
            encoding.stacks.iter().filter(|s| s.spots.contains(&(i, j))).map(|s| s.net.as_str()).collect()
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

    // Y crosses the channel at a 0.42 um slot between B and C, each with a split slot on its far side
    fn crossing_request() -> Request {
        Request {
            gates: list(&["A", "B", "C", "D"]),
            down: vec![
                Slot::Through("VGND".into()),
                Slot::Broken("a1".into(), "a2".into()),
                Slot::Through("Y".into()),
                Slot::Broken("a3".into(), "a4".into()),
                Slot::Through("VGND".into()),
            ],
            up: through(&["VPWR", "b1", "Y", "b2", "VPWR"]),
            pins: list(&["A", "B", "C", "D", "Y"]),
            ground: "VGND".into(),
            power: "VPWR".into(),
        }
    }

    // With B's and C's pads jogged 0.13 um away from the crossing into their split slots, li1 crosses the
    // channel in the middle of the 0.42 um slot; with either pad on its line li.3 refuses the crossing
    #[test]
    fn a_crossing_at_the_contact_pitch_needs_both_pads_off_it() {
        let request = crossing_request();
        let grid = grid_of(&request, 650, 1000, true, &[940, 420, 940], 8);
        let c2 = grid.index(Column::Contact(2));
        let y = |encoding: &Encoding| encoding.nets.iter().position(|n| n == "Y").unwrap() + 1;
        let option = |gate: usize, what: &str| grid.place.pads[gate].iter().position(|p| p.what == what).unwrap();
        let solve_case = |name: &str, b: &str, c: &str| {
            let mut encoding = write(&grid, &request).unwrap();
            let net = y(&encoding);
            for row in [2, CHANNEL_ROW, 4] {
                encoding.text.push_str(&format!("(assert {})\n", x((c2, row), net)));
            }
            encoding.text.push_str(&format!("(assert {})\n(assert {})\n", a(1, option(1, b)), a(2, option(2, c))));
            solve_encoding(name, &grid, &encoding)
        };
        let off = |side: &str| format!("jogged 0.130 um {} into the split slot", side);
        let routing = solve_case("crossing_off", &off("left"), &off("right")).unwrap();
        assert_eq!(routing.net(c2, CHANNEL_ROW), Some("Y"));
        assert_eq!(grid.place.pitches[1], 420);
        for (name, b, c) in [("crossing_b_on", "on its line".to_string(), off("right")), ("crossing_c_on", off("left"), "on its line".to_string())] {
            let error = solve_case(name, &b, &c).err().unwrap();
            assert_eq!(error.failure, smt::Failure::Unsat, "{}", error.message);
        }
        // 0.06 um off the line is still too near
        let near = "jogged 0.060 um left into the split slot";
        let error = solve_case("crossing_b_near", near, &off("right")).err().unwrap();
        assert_eq!(error.failure, smt::Failure::Unsat, "{}", error.message);
    }

    // li.3 between a jogged pad's li1 and a square of another net across the split slot, at 0.17 um and 0.165 um
    #[test]
    fn a_jogged_pad_keeps_li_3_to_the_far_side() {
        let pad = Rect::around(1000, 1160, LI_WIDTH / 2, 165);
        let square = |gap: i64| Rect::around(1000 + LI_WIDTH + gap, 1040, LI_WIDTH / 2, LI_WIDTH / 2);
        assert!(!clashes::close(&pad, &square(170)));
        assert!(clashes::close(&pad, &square(165)));
        assert!(clashes::close(&square(165), &pad));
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
