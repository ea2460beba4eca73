// The routing problem as SMT-LIB2 text: the pieces that may be drawn, the clashes between them, and what
// the cell needs of its li1 (every net joined, every region contacted, every pin on a track crossing)
use super::clashes::{self, Allowed, Clash, Rule};
use super::shapes::{self, a, d, k, o, x, Kind, Piece, Square};
use super::{regions, without_row, Grid, Request};
use crate::place::{Placement, Slot, Strip};
use crate::rules::{RAIL_HIGH, RAIL_LOW, ROW_Y};
use std::collections::BTreeMap;
use std::fmt::Write;

// A diffusion region that needs li1, with the squares where it may take licons and the most its fullest column holds
#[derive(Clone, Debug)]
pub struct Stack {
    pub net: String,
    pub strip: Strip,
    pub spots: Vec<Square>,
    pub full: usize,
}

pub struct Encoding {
    pub text: String,
    pub nets: Vec<String>,
    pub pieces: Vec<Piece>,
    pub stacks: Vec<Stack>,
    pub pins: Vec<String>,
}

struct Text(String);

impl Text {
    fn line(&mut self, line: &str) {
        self.0.push_str(line);
        self.0.push('\n');
    }

    fn declare(&mut self, name: &str, sort: &str) {
        writeln!(self.0, "(declare-const {} {})", name, sort).unwrap();
    }

    fn assert(&mut self, term: &str) {
        writeln!(self.0, "(assert {})", term).unwrap();
    }

    fn comment(&mut self, text: &str) {
        writeln!(self.0, "\n; {}", text).unwrap();
    }
}

fn or(terms: &[String]) -> String {
    format!("(or {})", terms.join(" "))
}

// Checks that the request fits the grid's gates and split slots
fn check(grid: &Grid, request: &Request) -> Result<(), String> {
    let slots = grid.gates + 1;
    if request.down.len() != slots || request.up.len() != slots || request.gates.len() != grid.gates {
        return Err(format!("routing request has {} gates but {} and {} slots", grid.gates, request.down.len(), request.up.len()));
    }
    for (strip, list) in [("nfet", &request.down), ("pfet", &request.up)] {
        if list.first().is_some_and(Slot::is_broken) || list.last().is_some_and(Slot::is_broken) {
            return Err(format!("the {} strip breaks at the cell's end", strip));
        }
    }
    if request.splits() != grid.splits {
        return Err(format!("the strips break at slots {:?} but the grid splits slots {:?}", request.splits(), grid.splits));
    }
    if let Some(k) = grid.place.padless() {
        return Err(format!("gate {} of {} has no place for its polysilicon pad", k + 1, request.gates[k]));
    }
    Ok(())
}

struct Writer<'a> {
    grid: &'a Grid,
    request: &'a Request,
    nets: Vec<String>,
    text: Text,
}

impl Writer<'_> {
    fn id(&self, net: &str) -> usize {
        self.nets.iter().position(|m| m == net).unwrap() + 1
    }

    fn all(&self) -> std::ops::RangeInclusive<usize> {
        1..=self.nets.len()
    }

    fn rail_net(&self, row: usize) -> Option<usize> {
        match row {
            RAIL_LOW => Some(self.id(&self.request.ground)),
            RAIL_HIGH => Some(self.id(&self.request.power)),
            _ => None,
        }
    }

    fn same_net(&self, first: Square, second: Square) -> String {
        or(&self.all().map(|n| format!("(and {} {})", x(first, n), x(second, n))).collect::<Vec<_>>())
    }

    // one net a square at most, and the rails fixed to their nets
    fn squares(&mut self) {
        self.text.comment("squares: one net each at most, the rails fixed");
        for at in shapes::all_squares(self.grid) {
            let each: Vec<String> = self.all().map(|n| x(at, n)).collect();
            for name in &each {
                self.text.declare(name, "Bool");
            }
            self.text.declare(&o(at), "Bool");
            self.text.declare(&d(at), "Int");
            self.text.assert(&format!("(= {} {})", o(at), or(&each)));
            self.text.assert(&format!("((_ at-most 1) {})", each.join(" ")));
            if let Some(n) = self.rail_net(at.1) {
                self.text.assert(&x(at, n));
            }
        }
    }

    // segments, drawn exactly where both squares carry one net
    fn segments(&mut self, pieces: &[Piece]) {
        self.text.comment("segments: drawn where both squares carry one net");
        for p in pieces.iter().filter(|p| p.kind == Kind::Segment) {
            self.text.declare(&p.present, "Bool");
            self.text.assert(&format!("(= {} {})", p.present, self.same_net(p.owner, p.other.unwrap())));
        }
    }

    // pieces with no definition of their own need the net of their square
    fn needs(&mut self, pieces: &[Piece], kind: fn(&Kind) -> bool, what: &str) {
        self.text.comment(what);
        for p in pieces.iter().filter(|p| kind(&p.kind)) {
            self.text.declare(&p.present, "Bool");
            self.text.assert(&format!("(=> {} {})", p.present, p.needs.as_ref().unwrap()));
        }
    }

    // one pad a gate or a group of strapped fingers, and poly.2 between the pads of every two
    fn pads(&mut self) {
        let pads = &self.grid.place.pads;
        self.text.comment("polysilicon pads: one a gate or strapped fingers, poly.2 between any two");
        for (gate, options) in pads.iter().enumerate().filter(|(_, options)| !options.is_empty()) {
            let names: Vec<String> = (0..options.len()).map(|p| a(gate, p)).collect();
            self.text.assert(&or(&names));
            self.text.assert(&format!("((_ at-most 1) {})", names.join(" ")));
        }
        for first in 0..pads.len() {
            for second in first + 1..pads.len() {
                for (p, pa) in pads[first].iter().enumerate() {
                    for (q, pb) in pads[second].iter().enumerate() {
                        if Placement::pads_clash(pa, pb) {
                            self.text.assert(&format!("(not (and {} {}))", a(first, p), a(second, q)));
                        }
                    }
                }
            }
        }
    }

    // a licon on a contact square needs its net there and li1 0.08 um past it on both sides in one direction
    fn licons(&mut self, stacks: &[Stack]) {
        let columns = self.grid.columns.len();
        self.text.comment("diffusion licons: li.5 round each, at least one a region");
        for stack in stacks {
            let n = self.id(&stack.net);
            for &(i, j) in &stack.spots {
                let side = |s: &str| shapes::enclosure(s, (i, j));
                let vertical = format!("(and (or {} {}) (or {} {}))", side("u"), shapes::u((i, j)), side("d"), shapes::u((i, j - 1)));
                let left = if i > 0 { shapes::h((i - 1, j)) } else { "false".into() };
                let right = if i + 1 < columns { shapes::h((i, j)) } else { "false".into() };
                let horizontal = format!("(and (or {} {}) (or {} {}))", side("l"), left, side("r"), right);
                self.text.declare(&k((i, j)), "Bool");
                self.text.assert(&format!("(=> {} (and {} (or {} {})))", k((i, j)), x((i, j), n), vertical, horizontal));
            }
            self.text.assert(&or(&stack.spots.iter().map(|s| k(*s)).collect::<Vec<_>>()));
        }
    }

    // Where each net's distances count down to: the contacts of its first region, the pad of its first
    // gate for a net on no diffusion, and the rails for the supplies
    fn roots(&self, stacks: &[Stack]) -> Result<BTreeMap<Square, (usize, String)>, String> {
        let mut roots: BTreeMap<Square, (usize, String)> = BTreeMap::new();
        let mut seen = Vec::new();
        for stack in stacks {
            let n = self.id(&stack.net);
            if seen.contains(&n) {
                continue;
            }
            seen.push(n);
            if !self.request.gates.contains(&stack.net) && stack.net != self.request.ground && stack.net != self.request.power {
                for at in &stack.spots {
                    roots.insert(*at, (n, k(*at)));
                }
            }
        }
        let pads = &self.grid.place.pads;
        for (gate, net) in self.request.gates.iter().enumerate() {
            let n = self.id(net);
            if roots.values().any(|(r, _)| *r == n) {
                continue;
            }
            let mut by_square: BTreeMap<Square, Vec<String>> = BTreeMap::new();
            for (p, pad) in pads[gate].iter().enumerate() {
                by_square.entry((self.grid.index(pad.anchor.0), pad.anchor.1)).or_default().push(a(gate, p));
            }
            for (at, names) in by_square {
                if roots.contains_key(&at) {
                    return Err(format!("the pad square {:?} of {} is already the root of another net", at, net));
                }
                roots.insert(at, (n, or(&names)));
            }
        }
        for i in 0..self.grid.columns.len() {
            roots.insert((i, RAIL_LOW), (self.id(&self.request.ground), "true".to_string()));
            roots.insert((i, RAIL_HIGH), (self.id(&self.request.power), "true".to_string()));
        }
        for net in &self.nets {
            if !roots.values().any(|(r, _)| *r == self.id(net)) {
                return Err(format!("net {} reaches no diffusion and no gate", net));
            }
        }
        Ok(roots)
    }

    // every square of a net steps down in distance to a root of that net
    fn connectivity(&mut self, roots: &BTreeMap<Square, (usize, String)>) {
        self.text.comment("connectivity: every square steps down in distance to a root of its net");
        let (columns, rows) = (self.grid.columns.len(), ROW_Y.len());
        for (i, j) in shapes::all_squares(self.grid) {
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
            for n in self.all() {
                let mut ways: Vec<String> = next.iter().map(|s| format!("(and {} (< {} {}))", x(*s, n), d(*s), d((i, j)))).collect();
                match roots.get(&(i, j)) {
                    Some((r, _)) if *r == n && roots[&(i, j)].1 == "true" => continue,
                    Some((r, condition)) if *r == n => ways.push(condition.clone()),
                    _ => {}
                }
                self.text.assert(&format!("(or (not {}) {})", x((i, j), n), ways.join(" ")));
            }
        }
    }

    // a pin needs a tab on a square of its net
    fn pins(&mut self, pieces: &[Piece]) -> Result<(), String> {
        self.text.comment("pins: a tab over one li1 track crossing each");
        let tabs: Vec<&Piece> = pieces.iter().filter(|p| matches!(p.kind, Kind::Tab(..))).collect();
        for pin in &self.request.pins {
            if tabs.is_empty() {
                return Err(format!("pin {} has no track crossing in reach", pin));
            }
            let n = self.id(pin);
            self.text.assert(&or(&tabs.iter().map(|t| format!("(and {} {})", t.present, x(t.owner, n))).collect::<Vec<_>>()));
        }
        Ok(())
    }

    fn allowed(&self, allowed: &Allowed) -> String {
        match allowed {
            Allowed::Never => "false".to_string(),
            Allowed::Segment(segment) => segment.clone(),
            Allowed::OneNet(first, second) => self.same_net(*first, *second),
            Allowed::RailNet(owner, row) => x(*owner, self.rail_net(*row).unwrap()),
            Allowed::Fillers(fillers) => or(fillers),
        }
    }

    fn clashes(&mut self, pieces: &[Piece], clashes: &[Clash]) {
        for rule in [Rule::Merge, Rule::Spacing] {
            self.text.comment(rule.describe());
            for c in clashes.iter().filter(|c| c.rule == rule) {
                let line = format!("(or (not {}) (not {}) {})", pieces[c.first].present, pieces[c.second].present, self.allowed(&c.allowed));
                self.text.assert(&line);
            }
        }
    }

    // li.6: a square joins a neighbour of its net, or lies under a pad's li1, which has the area alone
    fn area(&mut self) {
        self.text.comment("li.6: no lone square");
        let mut pad_at: BTreeMap<Square, Vec<String>> = BTreeMap::new();
        for (gate, options) in self.grid.place.pads.iter().enumerate() {
            for (p, pad) in options.iter().enumerate() {
                pad_at.entry((self.grid.index(pad.anchor.0), pad.anchor.1)).or_default().push(a(gate, p));
            }
        }
        let columns = self.grid.columns.len();
        for (i, j) in shapes::all_squares(self.grid) {
            if self.rail_net(j).is_some() {
                continue;
            }
            let mut joins = vec![shapes::u((i, j)), shapes::u((i, j - 1))];
            joins.extend(pad_at.get(&(i, j)).cloned().unwrap_or_default());
            if i > 0 {
                joins.push(shapes::h((i - 1, j)));
            }
            if i + 1 < columns {
                joins.push(shapes::h((i, j)));
            }
            self.text.assert(&format!("(=> {} {})", o((i, j)), or(&joins)));
        }
    }

    // First the licons short of full stacks, then the li1 drawn; z3 takes the two objectives in turn. A
    // stack on one column counts its licons one by one, which z3 minimises far faster than the counts
    // that a region on two columns needs.
    fn objectives(&mut self, pieces: &[Piece], stacks: &[Stack]) {
        self.text.comment("objectives: licons short of full stacks, then li1 area");
        for stack in stacks {
            let licons: Vec<String> = stack.spots.iter().map(|s| k(*s)).collect();
            if stack.spots.len() == stack.full {
                for licon in &licons {
                    self.text.line(&format!("(assert-soft {} :weight 1 :id licons)", licon));
                }
                continue;
            }
            for count in 2..=stack.full {
                self.text.line(&format!("(assert-soft ((_ at-least {}) {}) :weight 1 :id licons)", count, licons.join(" ")));
            }
        }
        let inner: Vec<Square> = shapes::all_squares(self.grid).into_iter().filter(|at| self.rail_net(at.1).is_none()).collect();
        for at in inner {
            self.text.line(&format!("(assert-soft (not {}) :weight 4 :id cost)", o(at)));
        }
        for p in pieces.iter().filter(|p| matches!(p.kind, Kind::Enclosure | Kind::Tab(..))) {
            self.text.line(&format!("(assert-soft (not {}) :weight 1 :id cost)", p.present));
        }
    }
}

// The regions that need li1 as licon stacks, by net and strip, with their spots
fn stacks(grid: &Grid, request: &Request, nets: &[String]) -> Vec<Stack> {
    let mut out = Vec::new();
    for (strip, net, spots) in regions(grid, request) {
        if !nets.contains(&net) {
            continue;
        }
        let mut per_column: BTreeMap<usize, usize> = BTreeMap::new();
        for (i, _) in &spots {
            *per_column.entry(*i).or_default() += 1;
        }
        let full = per_column.values().copied().max().unwrap_or(0);
        out.push(Stack { net, strip, spots, full });
    }
    out
}

pub fn write(grid: &Grid, request: &Request) -> Result<Encoding, String> {
    check(grid, request)?;
    let nets: Vec<String> = request.routed().into_iter().collect();
    let all_regions = regions(grid, request);
    let listed: Vec<(String, Vec<Square>)> = all_regions.iter().map(|(_, net, spots)| (net.clone(), spots.clone())).collect();
    if let Some(net) = without_row(&listed, &request.routed()) {
        return Err(format!("net {} has a diffusion region with no row for a contact", net));
    }
    let stacks = stacks(grid, request, &nets);

    let mut w = Writer { grid, request, nets: nets.clone(), text: Text(String::new()) };
    w.text.line(&format!("; restick routing problem of {}, slot pitches {} um", grid.place.name, grid.place.summary()));
    if !grid.splits.is_empty() {
        w.text.line(&format!("; split slots {:?}", grid.splits));
    }

    // the pieces that may be drawn
    let gate_nets: Vec<usize> = request.gates.iter().map(|g| w.id(g)).collect();
    let spots: Vec<(Square, usize)> = stacks.iter().flat_map(|s| s.spots.iter().map(|at| (*at, w.id(&s.net)))).collect();
    let mut pieces = shapes::squares(grid);
    pieces.extend(shapes::poly_pads(grid, &gate_nets));
    pieces.extend(shapes::segments(grid));
    pieces.extend(shapes::enclosures(grid, &spots));
    pieces.extend(shapes::tabs(grid));
    let clashes = clashes::clashes(&pieces, grid.place.width);

    // the problem text
    w.squares();
    w.needs(&pieces, |k| *k == Kind::PolyPad, "li1 over the polysilicon pads, on their anchor squares");
    w.pads();
    w.segments(&pieces);
    w.needs(&pieces, |k| *k == Kind::Enclosure, "li.5 tabs round the contact squares");
    w.licons(&stacks);
    let roots = w.roots(&stacks)?;
    w.needs(&pieces, |k| matches!(k, Kind::Tab(..)), "pin tabs");
    w.pins(&pieces)?;
    w.clashes(&pieces, &clashes);
    w.area();
    w.connectivity(&roots);
    w.objectives(&pieces, &stacks);
    Ok(Encoding { text: w.text.0, nets, pieces, stacks, pins: request.pins.clone() })
}
