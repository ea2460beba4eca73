use crate::checker;
use crate::config::CellSpec;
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
use std::fmt::Write;
use std::ops::RangeInclusive;
use std::path::Path;

pub const ORDER_RLIMIT: u64 = 20_000_000;
pub const ROUTE_RLIMIT: u64 = 400_000_000;
// Orders of equal breaks and output regions that are routed before the narrowest is kept, and
// orders of one break count that may fail to route before the search moves to more breaks
pub const ORDER_TRIES: usize = 6;
// Orders tried in all, over every break count
pub const ORDER_LIMIT: usize = 4 * ORDER_TRIES;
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

// The best order not yet tried that has at least the given number of breaks
fn next_order(problem: &Problem, tried: &[Order], least_breaks: usize, file: &Path, runner: &mut Runner) -> Result<Order, SolveError> {
    if least_breaks == 0 {
        return order::solve(problem, tried, file, runner, ORDER_RLIMIT);
    }
    let mut text = order::write(problem, tried).map_err(|e| SolveError::other(format!("{}: {}", file.display(), e)))?;
    writeln!(text, "(assert (>= breaks {}))", least_breaks).unwrap();
    std::fs::write(file, text).map_err(|e| SolveError::other(format!("{}: {}", file.display(), e)))?;
    let model = runner.solve(file, ORDER_RLIMIT)?;
    order::read(problem, &model).map_err(SolveError::other)
}

// The form as written must score as well as the best form the function allows
fn check_forms(
    cell: &Subckt,
    spec: &CellSpec,
    work: &Path,
    runner: &mut Runner,
    progress: &mut dyn FnMut(&str),
) -> Result<(graph::ReadBack, usize), String> {
    let read_back = graph::read_back(cell, spec)?;
    let (scored, count) = forms::check_written(cell, spec, &read_back, &work.join("forms"), runner, ORDER_RLIMIT)?;
    let written = forms::key(&scored.order);
    progress(&format!(
        "{}: best of {} forms as written, {} breaks, {} output regions, {} split slots",
        cell.name, count, written.0, written.1, written.2
    ));
    Ok((read_back, count))
}

// Orders tried so far, and how many of them have the current break count
struct Orders<'a> {
    problem: &'a Problem<'a>,
    tried: Vec<Order>,
    least_breaks: usize,
    breaks_now: usize,
    orders_now: usize,
}

impl<'a> Orders<'a> {
    fn new(problem: &'a Problem<'a>) -> Orders<'a> {
        Orders { problem, tried: Vec::new(), least_breaks: 0, breaks_now: 0, orders_now: 0 }
    }

    // The next order to lay out, or None once the search is over: enough orders tried after one was laid
    // out, no order left, or none left as good as the best layout's
    fn next(&mut self, attempt: usize, file: &Path, best: Option<&Order>, runner: &mut Runner) -> Result<Option<Order>, String> {
        if best.is_some() && self.orders_now == ORDER_TRIES {
            return Ok(None);
        }
        let found = match next_order(self.problem, &self.tried, self.least_breaks, file, runner) {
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

        // orders of one break count, counted so that a count whose orders all fail gives way to the next
        if found.breaks != self.breaks_now {
            (self.breaks_now, self.orders_now) = (found.breaks, 0);
        }
        self.orders_now += 1;
        if self.orders_now == ORDER_TRIES {
            self.least_breaks = found.breaks + 1;
        }
        Ok(Some(found))
    }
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

// Site counts to try, from the least up to SITE_TRIES past it, and narrower than the best layout so far
fn site_counts(
    place_spec: &place::CellSpec,
    found: &Order,
    attempt: usize,
    best_width: Option<i64>,
    progress: &mut dyn FnMut(&str),
) -> RangeInclusive<i64> {
    let least_sites = place::least_sites(place_spec);
    progress(&format!(
        "{}: order {} gates {} breaks {} output regions {}, least pitches {} um, {} sites at least",
        place_spec.name,
        attempt,
        place_spec.gates.join(" "),
        found.breaks,
        found.output_regions,
        place::least_pitches(place_spec, true).iter().map(|p| format!("{:.3}", *p as f64 / 1000.0)).collect::<Vec<_>>().join(" "),
        least_sites
    ));
    let most_sites = match best_width {
        Some(width) => (width / SITE - 1).min(least_sites + SITE_TRIES),
        None => least_sites + SITE_TRIES,
    };
    least_sites..=most_sites
}

// The first routing over the site counts, with the shapes refused before solving
struct Sites {
    routing: Option<Routing>,
    problems: usize,
    skipped: Vec<String>,
}

impl Sites {
    fn failure(mut self, file: &Path, gates: &[String], breaks: usize, sites: &RangeInclusive<i64>) -> String {
        self.skipped.sort();
        self.skipped.dedup();
        format!(
            "{}: gates {} with {} breaks: no routing in {} to {} sites ({} problems solved, {} shapes refused before solving{}{})",
            file.display(),
            gates.join(" "),
            breaks,
            sites.start(),
            sites.end(),
            self.problems,
            self.skipped.len(),
            if self.skipped.is_empty() { "" } else { ", the first: " },
            self.skipped.first().cloned().unwrap_or_default()
        )
    }
}

// The build's runner, and the routing problems it found unsat with their nets renamed: mirrored orders
// of a symmetric function give problems that differ only in names, and those are not solved twice
struct Routes {
    runner: Runner,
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
        let result = route::solve(grid, request, file, &mut self.runner, ROUTE_RLIMIT);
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
// slot adds diffusion, and with it capacitance, to the nets on either side. A tighter shape is kept even where
// its contacts hold fewer licons: re_aoi211_1's tighter shape gives up four more, and is still the faster
// against a211oi_1 with capacitance alone and with our contacts' resistance extracted too.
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
    tighter.sort_by_key(|p| (p.widened(), p.span));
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

// One runner solves every problem of the build. An unsat order or route is normal here, so finish
// checks only that the runner's exit code agrees with its answers.
pub fn build(cell: &Subckt, spec: &CellSpec, work: &Path, progress: &mut dyn FnMut(&str)) -> Result<Built, String> {
    let runner = Runner::start().map_err(|e| format!("{}: {}", cell.name, e))?;
    let mut routes = Routes { runner, unsat: BTreeSet::new(), solved: 0, repeated: 0 };
    let (read_back, forms) = check_forms(cell, spec, work, &mut routes.runner, progress)?;
    let widths = device_widths(cell)?;
    let down = Graph::of(cell, Polarity::N);
    let up = Graph::of(cell, Polarity::P);
    let problem = Problem { down: &down, up: &up, output: &spec.output };
    let mut pins: Vec<String> = spec.inputs();
    pins.push(spec.output.clone());

    let mut orders = Orders::new(&problem);
    let mut best: Option<(Order, Routing, CellLayout)> = None;
    let mut failures = Vec::new();
    for attempt in 0..ORDER_LIMIT {
        let file = work.join(format!("order{}.smt2", attempt));
        let Some(found) = orders.next(attempt, &file, best.as_ref().map(|(o, _, _)| o), &mut routes.runner)? else {
            break;
        };

        let rows = Rows::of(&down, &up, &found, &widths, &pins);
        let place_spec = rows.spec(&cell.name);
        let sites = site_counts(&place_spec, &found, attempt, best.as_ref().map(|(_, _, l)| l.width), progress);

        let first = route_sites(&place_spec, &rows.request, work, attempt, sites.clone(), &mut routes)?;
        let routing = match first.routing {
            Some(r) => tighten(&place_spec, &rows.request, work, attempt, r, &mut routes)?,
            None => {
                failures.push(first.failure(&file, &rows.gates, found.breaks, &sites));
                continue;
            }
        };

        let layout = draw(&cell.name, attempt, &rows, &routing, progress)?;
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
    progress(&format!(
        "{}: {} routing problems solved, {} more known unsat as an earlier problem with its nets renamed",
        cell.name, routes.solved, routes.repeated
    ));
    routes.runner.finish().map_err(|e| format!("{}: {}", cell.name, e))?;
    let count = orders.tried.len();
    match best {
        Some((order, routing, layout)) => Ok(Built { order, routing, layout, down, up, tried: count, forms, read_back }),
        None => Err(format!("{}: no order could be laid out:\n  {}", cell.name, failures.join("\n  "))),
    }
}
