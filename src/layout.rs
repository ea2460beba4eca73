use crate::checker;
use crate::config::{CellSpec, PeerOrder, Sizing};
use crate::forms;
use crate::geometry::{self, CellLayout};
use crate::place::{self, Placement, RowSpec, Slot};
use crate::graph::{self, Graph, VGND, VPWR};
use crate::netlist::{Polarity, Subckt};
use rust_decimal::prelude::ToPrimitive;
use rust_decimal::Decimal;
use crate::order::{self, Order, Problem};
use crate::route::{self, Grid, Request, Routing};
use crate::rules::{GATE_LENGTH, SITE};
use crate::smt::{Failure, Runner, SolveError};
use std::collections::BTreeSet;
use std::ops::RangeInclusive;
use std::path::Path;

pub const ORDER_RLIMIT: u64 = 20_000_000;
pub const ROUTE_RLIMIT: u64 = 400_000_000;
// Orders laid out by one build, in the engine's rank order
pub const ORDER_LIMIT: usize = 4;
// Routing problems solved for one order, over every site count and pitch vector
pub const ROUTE_TRIES: usize = 16;
// Pitch vectors tried at one site count, and site counts tried past the least
pub const VECTOR_TRIES: usize = 4;
pub const SITE_TRIES: i64 = 2;
// Tighter shapes solved at the site count that routed
pub const TIGHTEN_TRIES: usize = 3;

pub const NFET_MIN: i64 = 360;
pub const PFET_MIN: i64 = 420;
pub const NFET_STRIP: i64 = 650;
pub const PFET_STRIP: i64 = 1000;

pub struct Built {
    pub order: Order,
    pub routing: Routing,
    pub layout: CellLayout,
    pub down: Graph,
    pub up: Graph,
    pub tried: usize,
    pub forms: usize,
    pub read_back: graph::ReadBack,
}

// How far a build's search goes; a cell with a sized entry in cells.toml takes that problem instead
pub struct Search {
    // the most sites an order may take, in place of the least count plus SITE_TRIES
    pub ceiling: Option<i64>,
    // the form as written is laid out whatever its rank
    pub any_form: bool,
    pub order_rlimit: u64,
    pub route_rlimit: u64,
    // the kit peer's gates left to right, laid out as one more order where the form is the peer's stack order
    pub peer: Option<PeerOrder>,
}

impl Default for Search {
    fn default() -> Search {
        Search { ceiling: None, any_form: false, order_rlimit: ORDER_RLIMIT, route_rlimit: ROUTE_RLIMIT, peer: None }
    }
}

// One order that did not route, and the site counts it was given
#[derive(Debug)]
pub struct Unrouted {
    pub gates: Vec<String>,
    pub breaks: usize,
    // the counts tried, empty where even the least is past the ceiling
    pub sites: RangeInclusive<i64>,
    pub detail: String,
}

#[derive(Debug)]
pub enum BuildError {
    // every order tried was unsat at every site count tried, or needs more sites than the ceiling
    Unroutable { cell: String, sized: bool, tried: Vec<Unrouted> },
    Failed(String),
}

impl From<String> for BuildError {
    fn from(message: String) -> BuildError {
        BuildError::Failed(message)
    }
}

impl std::fmt::Display for BuildError {
    fn fmt(&self, f: &mut std::fmt::Formatter) -> std::fmt::Result {
        match self {
            BuildError::Failed(message) => write!(f, "{}", message),
            BuildError::Unroutable { cell, sized, tried } => {
                if *sized {
                    write!(f, "{}: the problem of the sized entry in cells.toml does not route", cell)?;
                } else {
                    write!(f, "{}: no order could be laid out. Every order tried was unsat at every site count tried, or needs more sites than the ceiling", cell)?;
                }
                for order in tried {
                    let (least, most) = (order.sites.start(), order.sites.end());
                    let sites = match least.cmp(most) {
                        std::cmp::Ordering::Greater => String::new(),
                        std::cmp::Ordering::Equal => format!(" at {} sites", least),
                        std::cmp::Ordering::Less => format!(" at {} to {} sites", least, most),
                    };
                    write!(f, "\n  gates {} with {} breaks{}: {}", order.gates.join(" "), order.breaks, sites, order.detail)?;
                }
                Ok(())
            }
        }
    }
}

fn nm(value: Decimal) -> Option<i64> {
    let scaled = value * Decimal::from(1000);
    if scaled.fract().is_zero() { scaled.to_i64() } else { None }
}

// Each device's width, on the 0.005 um grid and inside its strip; every refusal names the device's line
fn device_widths(cell: &Subckt) -> Result<Vec<Option<i64>>, String> {
    let at = |line: usize| format!("{}:{}", cell.file.display(), line);
    let mut out = Vec::new();
    for d in &cell.devices {
        let (least, most) = match d.polarity {
            Polarity::N => (NFET_MIN, NFET_STRIP),
            Polarity::P => (PFET_MIN, PFET_STRIP),
        };
        let width = nm(d.width).filter(|w| w % 5 == 0).ok_or_else(|| format!("{}: {} w={} is off the 0.005 um grid", at(d.line), d.name, d.width))?;
        if nm(d.length) != Some(GATE_LENGTH) {
            return Err(format!("{}: {} l={} but every device is drawn at L = 0.15 um exactly", at(d.line), d.name, d.length));
        }
        if width < least || width > most {
            return Err(format!(
                "{}: {} {} w={} is outside {} to {} um",
                at(d.line),
                d.polarity,
                d.name,
                d.width,
                Decimal::new(least, 3),
                Decimal::new(most, 3)
            ));
        }
        out.push(Some(width));
    }
    for polarity in [Polarity::N, Polarity::P] {
        if cell.devices_of(polarity).is_empty() {
            return Err(format!("{}: {} has no {}", at(cell.line), cell.name, polarity));
        }
    }
    Ok(out)
}

pub fn strip_nets(graph: &Graph, row: &order::Row) -> Vec<String> {
    row.regions(graph).into_iter().map(|s| s.to_string()).collect()
}

// The nets of each slot of a row, both of them where the row breaks
fn strip_slots(graph: &Graph, row: &order::Row) -> Vec<Slot> {
    let columns = row.placed.len();
    if columns == 0 {
        return Vec::new();
    }
    let slot = |k: usize| {
        if k == 0 {
            return Slot::Through(row.ends(graph, 0).0.to_string());
        }
        let left = row.ends(graph, k - 1).1.to_string();
        if k < columns && row.breaks[k - 1] {
            Slot::Broken(left, row.ends(graph, k).0.to_string())
        } else {
            Slot::Through(left)
        }
    };
    (0..=columns).map(slot).collect()
}

// The form as written must score as well as the best form the function allows, unless the sizing loop asks for it
fn check_forms(
    cell: &Subckt,
    spec: &CellSpec,
    search: &Search,
    work: &Path,
    runner: &mut Runner,
    progress: &mut dyn FnMut(&str),
) -> Result<(graph::ReadBack, usize), String> {
    let read_back = graph::read_back(cell, spec)?;
    let written = forms::check_written(cell, spec, &read_back, &work.join("forms"), runner, search.order_rlimit)?;
    match &written.beaten {
        Some(choice) => {
            if let Some(line) = forms::permit(cell, spec, &read_back, choice, search.any_form)? {
                progress(&line);
            }
        }
        None => {
            let key = forms::key(&written.scored.order);
            progress(&format!(
                "{}: best of {} forms as written, {} breaks, {} output regions, {} split slots",
                cell.name, written.count, key.0, key.1, key.2
            ));
        }
    }
    Ok((read_back, written.count))
}

// Orders tried so far, best first
struct Orders<'a> {
    problem: &'a Problem<'a>,
    tried: Vec<Order>,
}

impl<'a> Orders<'a> {
    fn new(problem: &'a Problem<'a>) -> Orders<'a> {
        Orders { problem, tried: Vec::new() }
    }

    // The next order to lay out, or None once no order is left or none left as good as the best layout's
    fn next(&mut self, attempt: usize, file: &Path, best: Option<&Order>, runner: &mut Runner, rlimit: u64) -> Result<Option<Order>, String> {
        let found = match order::solve(self.problem, &self.tried, file, runner, rlimit) {
            Ok(o) => o,
            Err(e) if attempt > 0 && e.failure == Failure::Unsat => return Ok(None),
            Err(e) => return Err(e.message),
        };
        checker::check(self.problem.down, self.problem.up, &found, self.problem.output)
            .map_err(|e| format!("{}: checker refuses the solver's order: {}", file.display(), e))?;
        if let Some(best) = best {
            if (found.breaks, found.output_regions) > (best.breaks, best.output_regions) {
                return Ok(None);
            }
        }
        self.tried.push(found.clone());
        Ok(Some(found))
    }
}

// An order problem with every column's gate fixed, solved and checked like any other
fn gates_order(problem: &Problem, text: String, gates: &[String], file: &Path, runner: &mut Runner, rlimit: u64) -> Result<Order, String> {
    std::fs::write(file, text).map_err(|e| format!("{}: {}", file.display(), e))?;
    let model = runner.solve(file, rlimit)?;
    let found = order::read(problem, &model)?;
    checker::check(problem.down, problem.up, &found, problem.output).map_err(|e| format!("{}: checker refuses the solver's order: {}", file.display(), e))?;
    let placed: Vec<&str> = found.down.placed.iter().map(|p| problem.down.edges[p.edge].gate.as_str()).collect();
    if placed != gates {
        return Err(format!("{}: the solver's order has gates {} where {} were asked for", file.display(), placed.join(" "), gates.join(" ")));
    }
    Ok(found)
}

// The sizing loop's order: every column's gate and both strips as stored
fn sized_order(problem: &Problem, gates: &[String], strips: (&str, &str), file: &Path, runner: &mut Runner, rlimit: u64) -> Result<Order, String> {
    let found = gates_order(problem, order::write_fixed(problem, gates, strips)?, gates, file, runner, rlimit)?;
    let drawn = (found.down.strip(problem.down), found.up.strip(problem.up));
    if drawn.0 != strips.0 || drawn.1 != strips.1 {
        return Err(format!("{}: the solver's strips are \"{}\" and \"{}\" where \"{}\" and \"{}\" were asked for", file.display(), drawn.0, drawn.1, strips.0, strips.1));
    }
    Ok(found)
}

// What placement and routing need of one order
struct Rows {
    gates: Vec<String>,
    request: Request,
    down: RowSpec,
    up: RowSpec,
    routed: BTreeSet<String>,
}

impl Rows {
    fn of(down: &Graph, up: &Graph, found: &Order, widths: &[Option<i64>], pins: &[String]) -> Rows {
        let gates: Vec<String> = found.down.placed.iter().map(|p| down.edges[p.edge].gate.clone()).collect();
        let request = Request {
            gates: gates.clone(),
            down: strip_slots(down, &found.down),
            up: strip_slots(up, &found.up),
            pins: pins.to_vec(),
            ground: VGND.to_string(),
            power: VPWR.to_string(),
        };
        let row_widths = |graph: &Graph, row: &order::Row| -> Vec<i64> {
            row.placed.iter().map(|p| widths[graph.edges[p.edge].device].unwrap_or(0)).collect()
        };
        let down_spec = RowSpec { slots: request.down.clone(), widths: row_widths(down, &found.down) };
        let up_spec = RowSpec { slots: request.up.clone(), widths: row_widths(up, &found.up) };
        let routed = request.routed();
        Rows { gates, request, down: down_spec, up: up_spec, routed }
    }

    fn spec<'a>(&'a self, name: &'a str) -> place::CellSpec<'a> {
        place::CellSpec { name, gates: &self.gates, down: &self.down, up: &self.up, routed: &self.routed }
    }
}

// The least site count of an order, said with the order
fn least_sites(place_spec: &place::CellSpec, found: &Order, attempt: usize, progress: &mut dyn FnMut(&str)) -> i64 {
    let least_sites = place::least_sites(place_spec);
    progress(&format!(
        "{}: order {} gates {} breaks {} output regions {}, least pitches {} um, {} sites at least",
        place_spec.name,
        attempt,
        place_spec.gates.join(" "),
        found.breaks,
        found.output_regions,
        place::least_pitches(place_spec, true, &BTreeSet::new()).iter().map(|p| format!("{:.3}", *p as f64 / 1000.0)).collect::<Vec<_>>().join(" "),
        least_sites
    ));
    least_sites
}

// Site counts to try, from the least up to the ceiling, and narrower than the best layout so far
fn site_counts(least_sites: i64, ceiling: Option<i64>, best_width: Option<i64>) -> RangeInclusive<i64> {
    let mut most_sites = ceiling.unwrap_or(least_sites + SITE_TRIES);
    if let Some(width) = best_width {
        most_sites = most_sites.min(width / SITE - 1);
    }
    least_sites..=most_sites
}

// The first routing over the site counts, with the shapes refused before solving
struct Sites {
    routing: Option<Routing>,
    problems: usize,
    skipped: Vec<String>,
}

impl Sites {
    fn failure(mut self, file: &Path, gates: &[String], breaks: usize, sites: RangeInclusive<i64>, least: i64) -> Unrouted {
        self.skipped.sort();
        self.skipped.dedup();
        let detail = if sites.is_empty() {
            format!("no site count tried, as the order needs {} at least ({})", least, file.display())
        } else if *sites.end() < least {
            format!("no shape fits, as the order needs {} sites at least ({})", least, file.display())
        } else {
            format!(
                "no routing, {} problems solved and {} shapes refused before solving{}{} ({})",
                self.problems,
                self.skipped.len(),
                if self.skipped.is_empty() { "" } else { ", the first: " },
                self.skipped.first().cloned().unwrap_or_default(),
                file.display()
            )
        };
        Unrouted { gates: gates.to_vec(), breaks, sites, detail }
    }
}

// The build's runner, and the routing problems it found unsat with their nets renamed: mirrored orders
// of a symmetric function give problems that differ only in names, and those are not solved twice
struct Routes {
    runner: Runner,
    rlimit: u64,
    unsat: BTreeSet<String>,
    solved: usize,
    repeated: usize,
}

impl Routes {
    fn solve(&mut self, grid: &Grid, request: &Request, file: &Path) -> Result<Routing, SolveError> {
        let renamed = route::renamed_problem(grid, request).map_err(|e| SolveError::other(format!("{}: {}", file.display(), e)))?;
        if self.unsat.contains(&renamed) {
            self.repeated += 1;
            let message = format!("{}: unsat, as an earlier problem that differs only in the names of its nets", file.display());
            return Err(SolveError { failure: Failure::Unsat, message });
        }
        self.solved += 1;
        let result = route::solve(grid, request, file, &mut self.runner, self.rlimit);
        if result.as_ref().is_err_and(|e| e.failure == Failure::Unsat) {
            self.unsat.insert(renamed);
        }
        result
    }
}

// Site counts upward from the least, each with the few pitch vectors that fit it, each its own problem
fn route_sites(
    place_spec: &place::CellSpec,
    request: &Request,
    work: &Path,
    attempt: usize,
    sites: RangeInclusive<i64>,
    routes: &mut Routes,
) -> Result<Sites, String> {
    let mut problems = 0;
    let mut skipped = Vec::new();
    'sites: for sites in sites {
        let mut at_count = 0;
        for (v, shape) in place::vectors(place_spec, sites, usize::MAX).iter().enumerate() {
            if problems == ROUTE_TRIES {
                break 'sites;
            }
            if at_count == VECTOR_TRIES {
                break;
            }
            let placement = Placement::new(place_spec, shape, sites)?;
            let grid = Grid::of(&placement);
            if let Some(why) = route::unroutable(&grid, request) {
                skipped.push(format!("{} sites, pitches {}: {}", sites, placement.summary(), why));
                continue;
            }
            problems += 1;
            at_count += 1;
            let route_file = work.join(format!("route{}_{}_{}.smt2", attempt, sites, v));
            match routes.solve(&grid, request, &route_file) {
                Ok(r) => return Ok(Sites { routing: Some(r), problems, skipped }),
                Err(e) if e.failure == Failure::Unsat => continue,
                Err(e) => return Err(e.message),
            }
        }
    }
    Ok(Sites { routing: None, problems, skipped })
}

// At the site count that routed, tighter shapes are tried too, fewest widened slots first: a widened
// slot adds diffusion, and with it capacitance, to the nets on either side. A slot with only the supplies
// in both strips is widened at no cost to speed, so the fewest slots widened on signal nets come first, and
// among those the most widened on supplies. A shape that widens a supply slot has room to spare, and there the
// widest end and split contacts come first, because they hold the most rows (re_mux2i_1's pa and pb pass each
// other in the pfet rows of its split slots). A tighter shape is kept even where
// its contacts hold fewer licons: re_aoi211_1's tighter shape gives up four more, and is still the faster
// against a211oi_1 with capacitance alone and with our contacts' resistance extracted too.
fn tighten_key(place_spec: &place::CellSpec, placement: &Placement) -> (usize, i64, i64, i64) {
    let signals = placement.widened_on_signals(place_spec);
    let supplies = (placement.widened() - signals) as i64;
    let room = if supplies > 0 { placement.contact_room() } else { 0 };
    (signals, -supplies, -room, placement.span)
}

fn tighten(
    place_spec: &place::CellSpec,
    request: &Request,
    work: &Path,
    attempt: usize,
    routed: Routing,
    routes: &mut Routes,
) -> Result<Routing, String> {
    let sites = routed.grid.place.width / SITE;
    let found_span = routed.grid.place.span;
    let mut tighter = Vec::new();
    for shape in place::vectors(place_spec, sites, usize::MAX) {
        let placement = Placement::new(place_spec, &shape, sites)?;
        if placement.span < found_span {
            tighter.push(placement);
        }
    }
    tighter.sort_by_key(|p| tighten_key(place_spec, p));
    let mut solved = 0;
    for (v, placement) in tighter.iter().enumerate() {
        if solved == TIGHTEN_TRIES {
            break;
        }
        let grid = Grid::of(placement);
        if route::unroutable(&grid, request).is_some() {
            continue;
        }
        solved += 1;
        let route_file = work.join(format!("tighter{}_{}_{}.smt2", attempt, sites, v));
        match routes.solve(&grid, request, &route_file) {
            Ok(r) => return Ok(r),
            Err(e) if e.failure == Failure::Unsat => continue,
            Err(e) => return Err(e.message),
        }
    }
    Ok(routed)
}

fn draw(name: &str, attempt: usize, rows: &Rows, routing: &Routing, progress: &mut dyn FnMut(&str)) -> Result<CellLayout, String> {
    let layout = geometry::draw(name, &rows.gates, routing, &rows.request.pins)?;
    progress(&format!(
        "{}: route {} width {} nm, slot pitches {} um, {} split slots, {} li1 squares, {} diffusion licons, {} short of full stacks",
        name,
        attempt,
        layout.width,
        routing.grid.place.summary(),
        routing.grid.splits.len(),
        routing.li_squares,
        routing.licons(),
        routing.short()
    ));
    for contact in routing.stacks.iter().filter(|c| c.licons < c.full) {
        progress(&format!(
            "{}: route {} gives up {} of {} licons at {}: {}",
            name,
            attempt,
            contact.full - contact.licons,
            contact.full,
            contact.label(),
            contact.given_up.join(", ")
        ));
    }
    Ok(layout)
}

// One order over its site counts, narrower than the best layout so far; None where nothing routed
fn lay_out_order(
    strips: &Strips,
    found: &Order,
    attempt: usize,
    search: &Search,
    best_width: Option<i64>,
    work: &Path,
    routes: &mut Routes,
    progress: &mut dyn FnMut(&str),
) -> Result<Result<(Routing, CellLayout), Unrouted>, String> {
    let file = work.join(format!("order{}.smt2", attempt));
    let rows = strips.rows(found);
    let place_spec = rows.spec(&strips.name);
    let least = least_sites(&place_spec, found, attempt, progress);
    let sites = site_counts(least, search.ceiling, best_width);
    let first = route_sites(&place_spec, &rows.request, work, attempt, sites.clone(), routes)?;
    let routing = match first.routing {
        Some(r) => tighten(&place_spec, &rows.request, work, attempt, r, routes)?,
        None => return Ok(Err(first.failure(&file, &rows.gates, found.breaks, sites, least))),
    };
    let layout = draw(&strips.name, attempt, &rows, &routing, progress)?;
    Ok(Ok((routing, layout)))
}

// The order of the peer's gates, where the form is the peer's stack order: the flips and breaks are the
// engine's best for those gates
fn peer_gates(cell: &Subckt, spec: &CellSpec, search: &Search, progress: &mut dyn FnMut(&str)) -> Option<Vec<String>> {
    let peer = search.peer.as_ref()?;
    let Some(gates) = &peer.gates else {
        progress(&format!("{}: the rows of {} give different gate orders, so neither is laid out", cell.name, peer.peer));
        return None;
    };
    let ours = forms::stack_signature(cell, &spec.inputs(), &spec.output);
    let mut theirs = peer.stacks.clone();
    theirs.sort();
    if ours != theirs {
        progress(&format!("{}: the form is not {}'s stack order, so the peer's gate order is not laid out", cell.name, peer.peer));
        return None;
    }
    Some(gates.clone())
}

// The engine's orders in rank order, each over its site counts up to the ceiling, the best layout kept;
// then the peer's gate order, where the form is the peer's stack order, kept if it routes in fewer sites
fn search_orders(strips: &Strips, fifth: Option<Vec<String>>, search: &Search, work: &Path, routes: &mut Routes, progress: &mut dyn FnMut(&str)) -> Result<Laid, BuildError> {
    let problem = strips.problem();
    let mut orders = Orders::new(&problem);
    let mut best: Option<(Order, Routing, CellLayout)> = None;
    let mut failures = Vec::new();
    for attempt in 0..ORDER_LIMIT {
        let file = work.join(format!("order{}.smt2", attempt));
        let Some(found) = orders.next(attempt, &file, best.as_ref().map(|(o, _, _)| o), &mut routes.runner, search.order_rlimit)? else {
            break;
        };
        let best_width = best.as_ref().map(|(_, _, l)| l.width);
        let (routing, layout) = match lay_out_order(strips, &found, attempt, search, best_width, work, routes, progress)? {
            Ok(laid) => laid,
            Err(failure) => {
                failures.push(failure);
                continue;
            }
        };
        let better = match &best {
            None => true,
            Some((o, r, l)) => {
                (found.breaks, found.output_regions, layout.width, routing.short(), routing.li_squares)
                    < (o.breaks, o.output_regions, l.width, r.short(), r.li_squares)
            }
        };
        if better {
            best = Some((found, routing, layout));
        }
    }

    if let Some(gates) = fifth {
        let attempt = ORDER_LIMIT;
        let file = work.join(format!("order{}.smt2", attempt));
        let found = gates_order(&problem, order::write_gates(&problem, &gates)?, &gates, &file, &mut routes.runner, search.order_rlimit)?;
        if orders.tried.contains(&found) {
            progress(&format!("{}: the peer's gate order {} is one of the orders already laid out", strips.name, gates.join(" ")));
        } else {
            // tried up to the best layout's own site count, and kept only where it is narrower
            orders.tried.push(found.clone());
            let best_width = best.as_ref().map(|(_, _, l)| l.width);
            match lay_out_order(strips, &found, attempt, search, best_width.map(|w| w + SITE), work, routes, progress)? {
                Ok((routing, layout)) if best_width.is_none_or(|w| layout.width < w) => {
                    progress(&format!("{}: the peer's gate order {} routes in {} sites and is kept", strips.name, gates.join(" "), layout.width / SITE));
                    best = Some((found, routing, layout));
                }
                Ok((_, layout)) => {
                    progress(&format!("{}: the peer's gate order {} routes in {} sites, no fewer than the order kept", strips.name, gates.join(" "), layout.width / SITE))
                }
                Err(failure) => failures.push(failure),
            }
        }
    }
    let tried = orders.tried.len();
    match best {
        Some((order, routing, layout)) => Ok(Laid { order, routing, layout, tried }),
        None => Err(BuildError::Unroutable { cell: strips.name.clone(), sized: false, tried: failures }),
    }
}

// The sizing loop's problem alone: its gate order at its site count, tightened at that count as any other
fn lay_out_sized(strips: &Strips, sized: &Sizing, search: &Search, work: &Path, routes: &mut Routes, progress: &mut dyn FnMut(&str)) -> Result<Laid, BuildError> {
    let (gates, sites) = (&sized.gates, sized.sites);
    let problem = strips.problem();
    let file = work.join("order0.smt2");
    let found = sized_order(&problem, gates, (&sized.nfet_strip, &sized.pfet_strip), &file, &mut routes.runner, search.order_rlimit)
        .map_err(|e| format!("{}: [{}.sized] {}", strips.name, strips.name, e))?;
    progress(&format!(
        "{}: the sized entry fixes the strips \"{}\" and \"{}\" at {} sites",
        strips.name, sized.nfet_strip, sized.pfet_strip, sites
    ));
    let rows = strips.rows(&found);
    let place_spec = rows.spec(&strips.name);
    let least = least_sites(&place_spec, &found, 0, progress);

    let first = route_sites(&place_spec, &rows.request, work, 0, sites..=sites, routes)?;
    let Some(routed) = first.routing else {
        let failure = first.failure(&file, &rows.gates, found.breaks, sites..=sites, least);
        return Err(BuildError::Unroutable { cell: strips.name.clone(), sized: true, tried: vec![failure] });
    };
    let routing = tighten(&place_spec, &rows.request, work, 0, routed, routes)?;
    let layout = draw(&strips.name, 0, &rows, &routing, progress)?;
    Ok(Laid { order: found, routing, layout, tried: 1 })
}

// Both strips of the cell, with its device widths and pins
struct Strips {
    name: String,
    down: Graph,
    up: Graph,
    output: String,
    widths: Vec<Option<i64>>,
    pins: Vec<String>,
}

impl Strips {
    fn problem(&self) -> Problem<'_> {
        Problem { down: &self.down, up: &self.up, output: &self.output }
    }

    fn rows(&self, found: &Order) -> Rows {
        Rows::of(&self.down, &self.up, found, &self.widths, &self.pins)
    }
}

struct Laid {
    order: Order,
    routing: Routing,
    layout: CellLayout,
    tried: usize,
}

// One runner solves every problem of the build. An unsat order or route is normal here, so finish
// checks only that the runner's exit code agrees with its answers.
pub fn build(cell: &Subckt, spec: &CellSpec, search: &Search, work: &Path, progress: &mut dyn FnMut(&str)) -> Result<Built, BuildError> {
    if let (Some(sized), Some(_)) = (&spec.sized, search.ceiling) {
        return Err(BuildError::Failed(format!(
            "{}: --ceiling is refused for a cell with a sized entry, whose site count is fixed at {}",
            cell.name, sized.sites
        )));
    }
    let runner = Runner::start().map_err(|e| format!("{}: {}", cell.name, e))?;
    let mut routes = Routes { runner, rlimit: search.route_rlimit, unsat: BTreeSet::new(), solved: 0, repeated: 0 };
    let (read_back, forms) = check_forms(cell, spec, search, work, &mut routes.runner, progress)?;
    let widths = device_widths(cell)?;
    let mut pins: Vec<String> = spec.inputs();
    pins.push(spec.output.clone());
    let strips = Strips { name: cell.name.clone(), down: Graph::of(cell, Polarity::N), up: Graph::of(cell, Polarity::P), output: spec.output.clone(), widths, pins };
    if let Some(sized) = &spec.sized {
        order::check_gates(&strips.problem(), &sized.gates)
            .map_err(|e| format!("{}: [{}.sized] gates {}: {}", cell.name, cell.name, sized.gates.join(" "), e))?;
    }

    let laid = match &spec.sized {
        Some(sized) => lay_out_sized(&strips, sized, search, work, &mut routes, progress),
        None => {
            let fifth = peer_gates(cell, spec, search, progress);
            search_orders(&strips, fifth, search, work, &mut routes, progress)
        }
    };
    if matches!(laid, Ok(_) | Err(BuildError::Unroutable { .. })) {
        progress(&format!(
            "{}: {} routing problems solved, {} more known unsat as an earlier problem with its nets renamed",
            cell.name, routes.solved, routes.repeated
        ));
        routes.runner.finish().map_err(|e| format!("{}: {}", cell.name, e))?;
    }
    let Laid { order, routing, layout, tried } = laid?;
    Ok(Built { order, routing, layout, down: strips.down, up: strips.up, tried, forms, read_back })
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::{config, netlist};

    // re_aoi211_1 with C1 next to Y in the pull-up, a form that needs one break
    const AOI211_C1_ON_Y: &str = ".SUBCKT re_aoi211_1 A1 A2 B1 C1 VGND VNB VPB VPWR Y
MP0 pa A1 pb VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
MP1 pa A2 pb VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
MP2 VPWR B1 pa VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
MP3 pb C1 Y VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
MN0 Y A1 na VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
MN1 na A2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
MN2 Y B1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
MN3 Y C1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ENDS re_aoi211_1
";

    // A sized cell is rebuilt as the sizing loop scored it only where the sized problem of each order that the
    // search lays out gives that order again, flips and breaks included. Gates alone leave z3 free to return
    // another order of the same score (here one with the break in another slot), so the entry holds both strips.
    #[test]
    fn a_sized_problem_gives_the_searched_order_again() {
        let folder = crate::test_folder("layout/sized_again");
        let path = folder.join("re_aoi211_1.cdl");
        std::fs::write(&path, AOI211_C1_ON_Y).unwrap();
        let cell = netlist::read_cell(&path, "re_aoi211_1").unwrap();
        let (down, up) = (Graph::of(&cell, Polarity::N), Graph::of(&cell, Polarity::P));
        let problem = Problem { down: &down, up: &up, output: "Y" };
        let mut runner = Runner::start().unwrap();
        let mut orders = Orders::new(&problem);
        let mut differ = Vec::new();
        for attempt in 0..ORDER_LIMIT {
            let file = folder.join(format!("order{}.smt2", attempt));
            let Some(found) = orders.next(attempt, &file, None, &mut runner, ORDER_RLIMIT).unwrap() else { break };
            let gates: Vec<String> = found.down.placed.iter().map(|p| down.edges[p.edge].gate.clone()).collect();
            let strips = (found.down.strip(&down), found.up.strip(&up));
            let again = sized_order(&problem, &gates, (&strips.0, &strips.1), &folder.join(format!("sized{}.smt2", attempt)), &mut runner, ORDER_RLIMIT).unwrap();
            if again != found {
                differ.push(format!("order {} ({})", attempt, gates.join(" ")));
            }
        }
        runner.finish().unwrap();
        assert!(differ.is_empty(), "the sized problem gives another order for {}", differ.join(", "));
    }

    fn peer(cell: &str) -> (Subckt, CellSpec, Search) {
        let root = Path::new(env!("CARGO_MANIFEST_DIR"));
        let folder = if cell.starts_with("case_") { "tests/cases" } else { "cells" };
        let spec = config::cell_spec(&root.join(folder).join("cells.toml"), cell).unwrap();
        let subckt = netlist::read_cell(&root.join(folder).join(format!("{}.cdl", cell)), cell).unwrap();
        let order = config::peer_order(&root.join("cells/peer_orders.toml"), spec.peer.as_ref().unwrap()).unwrap();
        (subckt, spec, Search { peer: order, ..Search::default() })
    }

    // re_mux2i_1 is drawn in mux2i_1's stack order, so the kit's gates are laid out as well; the structural
    // dual of the pull-down stacks S_N next to Y, so they are not
    #[test]
    fn the_peer_gate_order_goes_with_the_peer_stack_order() {
        let mut said = Vec::new();
        let (cell, spec, search) = peer("re_mux2i_1");
        let gates = peer_gates(&cell, &spec, &search, &mut |line| said.push(line.to_string()));
        assert_eq!(gates, Some(["A0", "A1", "S_N", "S", "S"].iter().map(|g| g.to_string()).collect()));
        let (cell, spec, search) = peer("case_mux2i_dual");
        assert_eq!(peer_gates(&cell, &spec, &search, &mut |line| said.push(line.to_string())), None);
        assert!(said.iter().any(|l| l.contains("not sky130_fd_sc_hd__mux2i_1's stack order")), "{:?}", said);

        // a kit cell whose two rows differ gives no order
        let (cell, spec, mut search) = peer("re_mux2i_1");
        if let Some(order) = search.peer.as_mut() {
            order.gates = None;
        }
        assert_eq!(peer_gates(&cell, &spec, &search, &mut |line| said.push(line.to_string())), None);
        assert!(said.iter().any(|l| l.contains("give different gate orders")));
    }

    // re_mux2i_1's sized order: slot 1 holds only the supplies, slot 3 holds Y, slots 2 and 4 break the pfets
    #[test]
    fn tightening_widens_a_supply_slot_before_a_signal_slot() {
        let list = |v: &[&str]| v.iter().map(|s| s.to_string()).collect::<Vec<_>>();
        let through = |v: &[&str]| v.iter().map(|s| Slot::Through(s.to_string())).collect::<Vec<_>>();
        let gates = list(&["S", "S", "A1", "A0", "S_N"]);
        let down = RowSpec { slots: through(&["S_N", "VGND", "na", "Y", "nb", "VGND"]), widths: vec![650; 5] };
        let mut up_slots = through(&["S_N", "VPWR", "", "Y", "", "VPWR"]);
        up_slots[2] = Slot::Broken("pb".into(), "pa".into());
        up_slots[4] = Slot::Broken("pb".into(), "pa".into());
        let up = RowSpec { slots: up_slots, widths: vec![1000; 5] };
        let routed: BTreeSet<String> = list(&["A0", "A1", "S", "S_N", "VGND", "VPWR", "Y", "pa", "pb"]).into_iter().collect();
        let spec = place::CellSpec { name: "re_mux2i_1", gates: &gates, down: &down, up: &up, routed: &routed };
        let shape = |pitches: &[i64], tight: bool| place::Vector {
            left: place::End::Tight,
            right: place::End::Tight,
            tight_splits: tight,
            wide_sides: BTreeSet::new(),
            pitches: pitches.to_vec(),
        };
        let on_supply = Placement::new(&spec, &shape(&[680, 940, 420, 940], true), 9).unwrap();
        let on_signal = Placement::new(&spec, &shape(&[420, 940, 680, 940], true), 9).unwrap();
        assert_eq!((on_supply.widened_on_signals(&spec), on_supply.widened()), (0, 1));
        assert_eq!((on_signal.widened_on_signals(&spec), on_signal.widened()), (1, 1));
        let roomy = Placement::new(&spec, &shape(&[680, 980, 420, 980], false), 9).unwrap();
        assert_eq!(roomy.contact_room() - on_supply.contact_room(), 80);
        for order in [[&on_signal, &on_supply, &roomy], [&roomy, &on_supply, &on_signal]] {
            let mut sorted: Vec<&Placement> = order.to_vec();
            sorted.sort_by_key(|p| tighten_key(&spec, p));
            assert_eq!(sorted.iter().map(|p| p.summary()).collect::<Vec<_>>(), [&roomy, &on_supply, &on_signal].map(|p| p.summary()));
        }
    }

    // A routing problem that runs out of its rlimit was never proved unsat, so the cell is no unroutable one
    #[test]
    fn an_exhausted_rlimit_is_a_failure() {
        let root = Path::new(env!("CARGO_MANIFEST_DIR"));
        let spec = config::cell_spec(&root.join("cells/cells.toml"), "re_oai21_1").unwrap();
        let cell = netlist::read_cell(&root.join("cells/re_oai21_1.cdl"), "re_oai21_1").unwrap();
        let work = crate::test_folder("layout/rlimit");
        let search = Search { route_rlimit: 1000, ..Search::default() };
        match build(&cell, &spec, &search, &work, &mut |_| {}) {
            Err(BuildError::Failed(message)) => assert!(message.contains("route0_4_0.smt2") && message.contains("rlimit"), "{}", message),
            Err(e) => panic!("not a plain failure: {}", e),
            Ok(_) => panic!("routed within 1000 steps"),
        }
    }
}
