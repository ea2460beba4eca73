mod brute;
mod cases;
mod checker;
mod config;
mod expr;
mod forms;
mod gds;
mod geometry;
mod graph;
mod layout;
mod lef;
mod liberty;
mod mag;
mod netlist;
mod order;
mod place;
mod peer;
mod route;
mod rules;
mod smt;
mod variant;
mod views;

use layout::BuildError;
use std::path::{Path, PathBuf};
use std::process::ExitCode;

const USAGE: &str = "usage:
  restick build CELL                 lay out cells/CELL.cdl into build/
  restick verilog CELL --liberty FILE
                                     write build/verilog/CELL.v, with a specify block of delays from FILE
  restick variants CELL...           write the width sweep's CDL and cells.toml into build/widths/cells
  restick peer-bench CELL...         write build/bench/peer_CELL.sp, each cell beside its kit peer
  restick forms CELL...              every form of each cell with its least breaks and output regions
                                     (with --time only the written and best forms, and the times)
  restick screen CELL --out DIR      write every form of the cell as DIR/formK.cdl, and DIR/forms.toml
options: --cells DIR (default cells), --build DIR (default build), --time (forms: time the engine and brute force),
  --ceiling N (build: try no order wider than N sites), --any-form (build: lay out the form as written, for the sizing loop),
  --liberty FILE (verilog, required: the tt Liberty that the delays are read from),
  --peer-orders FILE (build: the kit peers' gate orders, default cells/peer_orders.toml)
build exits with code 3 when every order tried was unsat at every site count tried, and 1 on any other failure";

struct Options {
    cells: PathBuf,
    build: PathBuf,
    time: bool,
    ceiling: Option<i64>,
    any_form: bool,
    out: Option<PathBuf>,
    liberty: Option<PathBuf>,
    peer_orders: PathBuf,
    words: Vec<String>,
}

impl Options {
    fn new(cells: PathBuf, build: PathBuf) -> Options {
        let peer_orders = PathBuf::from("cells/peer_orders.toml");
        Options { cells, build, time: false, ceiling: None, any_form: false, out: None, liberty: None, peer_orders, words: Vec::new() }
    }
}

fn options(args: Vec<String>) -> Result<Options, String> {
    let mut o = Options::new(PathBuf::from("cells"), PathBuf::from("build"));
    let mut it = args.into_iter();
    while let Some(a) = it.next() {
        match a.as_str() {
            "--cells" => o.cells = PathBuf::from(it.next().ok_or("--cells needs a folder")?),
            "--build" => o.build = PathBuf::from(it.next().ok_or("--build needs a folder")?),
            "--out" => o.out = Some(PathBuf::from(it.next().ok_or("--out needs a folder")?)),
            "--liberty" => o.liberty = Some(PathBuf::from(it.next().ok_or("--liberty needs a file")?)),
            "--peer-orders" => o.peer_orders = PathBuf::from(it.next().ok_or("--peer-orders needs a file")?),
            "--time" => o.time = true,
            "--any-form" => o.any_form = true,
            "--ceiling" => {
                let count = it.next().ok_or("--ceiling needs a site count")?;
                let sites: u32 = count.parse().map_err(|_| format!("--ceiling {} is no site count", count))?;
                o.ceiling = Some(i64::from(sites));
            }
            "-h" | "--help" => return Err(USAGE.to_string()),
            s if s.starts_with('-') => return Err(format!("unknown option {}\n{}", s, USAGE)),
            _ => o.words.push(a),
        }
    }
    Ok(o)
}

fn create(path: &Path) -> Result<(), String> {
    std::fs::create_dir_all(path).map_err(|e| format!("{}: {}", path.display(), e))
}

const SUPPLIES: [&str; 4] = ["VGND", "VNB", "VPB", "VPWR"];

// The port list holds the function's inputs, its output and the four supplies, each exactly once
fn check_ports(cell: &netlist::Subckt, spec: &config::CellSpec) -> Result<(), String> {
    let at = format!("{}:{}: .SUBCKT {}", cell.file.display(), cell.line, cell.name);
    let mut wanted: Vec<String> = spec.inputs();
    wanted.push(spec.output.clone());
    wanted.extend(SUPPLIES.iter().map(|s| s.to_string()));
    let mut seen = std::collections::BTreeSet::new();
    for port in &cell.ports {
        if !seen.insert(port) {
            return Err(format!("{}: port {} is listed twice", at, port));
        }
        if !wanted.contains(port) {
            return Err(format!("{}: port {} is neither an input nor the output of {}, nor a supply", at, port, spec.function_text));
        }
    }
    let missing: Vec<&String> = wanted.iter().filter(|w| !cell.ports.contains(w)).collect();
    if !missing.is_empty() {
        let names: Vec<&str> = missing.iter().map(|m| m.as_str()).collect();
        return Err(format!("{}: port list lacks {}", at, names.join(" ")));
    }
    Ok(())
}

fn load(o: &Options, name: &str) -> Result<(netlist::Subckt, config::CellSpec), String> {
    config::check_name(name)?;
    let spec = config::cell_spec(&o.cells.join("cells.toml"), name)?;
    let cell = netlist::read_cell(&o.cells.join(format!("{}.cdl", name)), name)?;
    check_ports(&cell, &spec)?;
    Ok((cell, spec))
}

// The problems and models of an earlier build go first, so that the folder holds this build's alone
fn clear_problems(work: &Path) -> Result<(), String> {
    for folder in [work.to_path_buf(), work.join("forms")] {
        let Ok(entries) = std::fs::read_dir(&folder) else { continue };
        for entry in entries {
            let path = entry.map_err(|e| format!("{}: {}", folder.display(), e))?.path();
            if path.extension().is_some_and(|e| e == "smt2" || e == "model") {
                std::fs::remove_file(&path).map_err(|e| format!("{}: {}", path.display(), e))?;
            }
        }
    }
    Ok(())
}

fn build(o: &Options, name: &str) -> Result<(), BuildError> {
    let started = std::time::Instant::now();
    let (cell, spec) = load(o, name)?;
    let work = o.build.join(name);
    for dir in [&work, &o.build.join("gds"), &o.build.join("lef")] {
        create(dir)?;
    }
    clear_problems(&work)?;
    let peer = match &spec.peer {
        Some(peer) => config::peer_order(&o.peer_orders, peer)?,
        None => None,
    };
    if let (Some(peer), None) = (&spec.peer, &peer) {
        eprintln!("restick: {}: {} has no gate order in {}", name, peer, o.peer_orders.display());
    }
    let search = layout::Search { ceiling: o.ceiling, any_form: o.any_form, peer, ..layout::Search::default() };
    let built = layout::build(&cell, &spec, &search, &work, &mut |line| eprintln!("restick: {}", line))?;
    let outputs = vec![spec.output.clone()];
    mag::write(&built.layout, &cell.ports, &outputs, &work.join(format!("{}.mag", name)))?;
    gds::write(&built.layout, &o.build.join("gds").join(format!("{}.gds", name)))?;
    lef::write(&built.layout, &cell.ports, &outputs, &o.build.join("lef").join(format!("{}.lef", name)))?;
    let gates: Vec<String> = built.order.down.placed.iter().map(|p| built.down.edges[p.edge].gate.clone()).collect();
    let summary = format!(
        "# Written by restick build\ncell = \"{}\"\n{}drive = {}\npull_down = \"{}\"\npull_up = \"{}\"\nstages = {:?}\nwidth_um = {:.3}\nsites = {}\narea_um2 = {:.4}\ngates = {:?}\nnfet_row = {:?}\npfet_row = {:?}\nnfet_strip = \"{}\"\npfet_strip = \"{}\"\nbreaks = {}\noutput_regions = {}\nforms = {}\nslot_pitches_um = \"{}\"\nwidened_slots = {}\nsplit_slots = {}\nli1_squares = {}\nlicons = {}\nlicons_short = {}\ncontacts = {:?}\norders_tried = {}\n",
        name,
        spec.peer.as_ref().map(|p| format!("peer = \"{}\"\n", p)).unwrap_or_default(),
        spec.drive,
        built.read_back.pull_down,
        built.read_back.pull_up,
        built.read_back.stages.iter().map(|s| s.output.as_str()).collect::<Vec<_>>(),
        built.layout.width as f64 / 1000.0,
        built.layout.width / rules::SITE,
        built.layout.width as f64 * rules::HEIGHT as f64 / 1e6,
        gates,
        layout::strip_nets(&built.down, &built.order.down),
        layout::strip_nets(&built.up, &built.order.up),
        built.order.down.strip(&built.down),
        built.order.up.strip(&built.up),
        built.order.breaks,
        built.order.output_regions,
        built.forms,
        built.routing.grid.place.summary(),
        built.routing.grid.place.widened(),
        built.routing.grid.splits.len(),
        built.routing.li_squares,
        built.routing.licons(),
        built.routing.short(),
        built.routing.stacks.iter().map(|c| format!("{} {} of {}", c.label(), c.licons, c.full)).collect::<Vec<_>>(),
        built.tried
    );
    for (file, text) in [("summary.toml", summary), ("route.txt", route::picture(&built.routing))] {
        let path = work.join(file);
        std::fs::write(&path, text).map_err(|e| format!("{}: {}", path.display(), e))?;
    }
    // the time goes to the terminal only, so that two builds still write the same files
    eprintln!(
        "restick: {} built, {:.3} um wide ({} sites), in {:.1} s",
        name,
        built.layout.width as f64 / 1000.0,
        built.layout.width / rules::SITE,
        started.elapsed().as_secs_f64()
    );
    Ok(())
}

fn verilog(o: &Options, name: &str) -> Result<(), String> {
    let (cell, spec) = load(o, name)?;
    graph::read_back(&cell, &spec)?;
    let source = o.liberty.as_ref().ok_or("verilog needs --liberty FILE, the Liberty its delays are read from")?;
    let text = views::verilog(&spec, &cell.ports, &liberty::read(source)?)?;
    let dir = o.build.join("verilog");
    create(&dir)?;
    let path = dir.join(format!("{}.v", name));
    std::fs::write(&path, text).map_err(|e| format!("{}: {}", path.display(), e))
}

fn variants(o: &Options, names: &[String]) -> Result<(), String> {
    let dir = o.build.join("widths").join("cells");
    create(&dir)?;
    let mut specs = String::from("# Generated by restick variants from cells/cells.toml: the width sweep\n");
    for name in names {
        let (cell, spec) = load(o, name)?;
        let text = std::fs::read_to_string(&cell.file).map_err(|e| format!("{}: {}", cell.file.display(), e))?;
        for sweep in variant::Sweep::ALL {
            let path = dir.join(format!("{}.cdl", variant::name(name, sweep)));
            std::fs::write(&path, variant::cdl(&text, &cell, sweep)?).map_err(|e| format!("{}: {}", path.display(), e))?;
            specs.push('\n');
            specs.push_str(&variant::spec_entry(&spec, sweep));
        }
    }
    let path = dir.join("cells.toml");
    std::fs::write(&path, specs).map_err(|e| format!("{}: {}", path.display(), e))
}

fn peer_bench(o: &Options, names: &[String]) -> Result<(), String> {
    let root = std::env::var("PDK_ROOT").map_err(|_| "PDK_ROOT is not set; the bench reads the kit's netlist for each peer's ports".to_string())?;
    let kit = Path::new(&root).join(peer::KIT_NETLIST);
    let kit_text = std::fs::read_to_string(&kit).map_err(|e| format!("{}: {}", kit.display(), e))?;
    let dir = o.build.join("bench");
    create(&dir)?;
    for name in names {
        let (cell, spec) = load(o, name)?;
        let peer = spec.peer.as_deref().ok_or_else(|| format!("{} names no peer in cells.toml", name))?;
        let peer_ports = peer::kit_ports(&kit, &kit_text, peer)?;
        let text = peer::deck(&spec, &cell.ports, &peer_ports)?;
        let path = dir.join(format!("peer_{}.sp", name));
        std::fs::write(&path, text).map_err(|e| format!("{}: {}", path.display(), e))?;
    }
    Ok(())
}

// The engine on every form of each cell, with the brute-force least beside it where rows allow
fn forms_report(o: &Options, names: &[String]) -> Result<(), String> {
    let mut refused = Vec::new();
    for name in names {
        let started = std::time::Instant::now();
        let result = load(o, name).and_then(|(cell, spec)| {
            let read_back = graph::read_back(&cell, &spec)?;
            let mut runner = smt::Runner::start()?;
            let choice = forms::choose(&cell, &spec, &read_back, &o.build.join(name).join("forms"), &mut runner, layout::ORDER_RLIMIT)?;
            runner.finish()?;
            Ok((cell, spec, choice))
        });
        let engine = started.elapsed();
        let (cell, spec, choice) = match result {
            Ok(found) => found,
            Err(e) => {
                println!("{}: refused: {}", name, e);
                refused.push(name.clone());
                continue;
            }
        };
        for (index, scored) in choice.scored.iter().enumerate().filter(|(i, _)| !o.time || *i == 0 || *i == choice.best) {
            let (breaks, regions, splits) = forms::key(&scored.order);
            let gates: Vec<&str> = scored.order.down.placed.iter().map(|p| scored.down.edges[p.edge].gate.as_str()).collect();
            let mark = match (index == 0, index == choice.best) {
                (true, true) => " (written, best)",
                (true, false) => " (written)",
                (false, true) => " (best)",
                _ => "",
            };
            println!("{} form {}{}: {} breaks, {} output regions, {} split slots, gates {}", name, index, mark, breaks, regions, splits, gates.join(" "));
        }
        if !choice.written_is_best() {
            println!("{}", forms::refusal(&cell, &choice));
        }
        if o.time {
            let started = std::time::Instant::now();
            let brute: Result<Vec<_>, String> = choice.scored.iter().map(|s| brute::least(&s.down, &s.up, &spec.output)).collect();
            let brute_time = started.elapsed();
            let brute_text = match brute {
                Ok(least) => {
                    let same = least
                        .iter()
                        .zip(&choice.scored)
                        .filter(|(l, s)| (l.order.breaks, l.order.output_regions, l.split_slots) == forms::key(&s.order))
                        .count();
                    format!("{:.3} s, same counts as the engine on {} of {} forms", brute_time.as_secs_f64(), same, least.len())
                }
                Err(e) => format!("not run ({})", e),
            };
            println!("{} time: {} forms, engine {:.3} s, brute force {}", name, choice.scored.len(), engine.as_secs_f64(), brute_text);
        }
    }
    if refused.is_empty() { Ok(()) } else { Err(format!("refused: {}", refused.join(" "))) }
}

// Every form of the cell as a CDL of its own, with its rank, for the sizing loop to lay out
fn screen(o: &Options, name: &str) -> Result<(), String> {
    let out = o.out.as_ref().ok_or("screen needs --out DIR")?;
    let (cell, spec) = load(o, name)?;
    let read_back = graph::read_back(&cell, &spec)?;
    create(out)?;

    // forms of an earlier screen go first, so that the folder holds this one's alone
    for entry in std::fs::read_dir(out).map_err(|e| format!("{}: {}", out.display(), e))? {
        let path = entry.map_err(|e| format!("{}: {}", out.display(), e))?.path();
        let name = path.file_name().and_then(|n| n.to_str()).unwrap_or("");
        if name == "forms.toml" || (name.starts_with("form") && name.ends_with(".cdl")) {
            std::fs::remove_file(&path).map_err(|e| format!("{}: {}", path.display(), e))?;
        }
    }
    let mut runner = smt::Runner::start()?;
    let choice = forms::choose(&cell, &spec, &read_back, &o.build.join(name).join("screen"), &mut runner, layout::ORDER_RLIMIT)?;
    runner.finish()?;

    // each form's CDL, and its read-back from that file
    let mut read = Vec::new();
    for (index, scored) in choice.scored.iter().enumerate() {
        let file = format!("form{}.cdl", index);
        let path = out.join(&file);
        let text = forms::cdl(&cell, &scored.form, &format!("{} form {}, written by restick screen", name, index));
        std::fs::write(&path, text).map_err(|e| format!("{}: {}", path.display(), e))?;
        let written = netlist::read_cell(&path, name)?;
        let back = graph::read_back(&written, &spec)?;
        read.push((file, back.pull_down.to_string(), back.pull_up.to_string()));
    }

    let best = forms::key(&choice.best().order);
    let mut ranked: Vec<usize> = (0..choice.scored.len()).collect();
    ranked.sort_by_key(|i| (forms::key(&choice.scored[*i].order), *i));
    let mut table = format!("# Generated by restick screen from {}: every form, best first\n", cell.file.display());
    for index in ranked {
        let scored = &choice.scored[index];
        let key = forms::key(&scored.order);
        let gates: Vec<&str> = scored.order.down.placed.iter().map(|p| scored.down.edges[p.edge].gate.as_str()).collect();
        let (file, pull_down, pull_up) = &read[index];
        table.push_str(&format!(
            "\n[[form]]\nindex = {}\nfile = {:?}\nbreaks = {}\noutput_regions = {}\nsplit_slots = {}\ngates = {:?}\npull_down = {:?}\npull_up = {:?}\nwritten = {}\nbest = {}\n",
            index,
            file,
            key.0,
            key.1,
            key.2,
            gates,
            pull_down,
            pull_up,
            index == 0,
            key == best
        ));
        println!(
            "{} form {}{}{}: {} breaks, {} output regions, {} split slots, gates {}, pull-down {}, pull-up {}, {}",
            name,
            index,
            if index == 0 { " (written)" } else { "" },
            if key == best { " (best)" } else { "" },
            key.0,
            key.1,
            key.2,
            gates.join(" "),
            pull_down,
            pull_up,
            out.join(file).display()
        );
    }
    let path = out.join("forms.toml");
    std::fs::write(&path, table).map_err(|e| format!("{}: {}", path.display(), e))
}

fn run(args: Vec<String>) -> Result<(), BuildError> {
    let o = options(args)?;
    let (command, rest) = o.words.split_first().ok_or_else(|| USAGE.to_string())?;
    let owners = [
        (o.ceiling.is_some(), "--ceiling", "build"),
        (o.any_form, "--any-form", "build"),
        (o.out.is_some(), "--out", "screen"),
        (o.liberty.is_some(), "--liberty", "verilog"),
    ];
    for (given, option, owner) in owners {
        if given && command != owner {
            return Err(BuildError::Failed(format!("{} is an option of {} only, not of {}", option, owner, command)));
        }
    }
    let done = match (command.as_str(), rest) {
        ("build", [name]) => return build(&o, name),
        ("verilog", [name]) => verilog(&o, name),
        ("variants", names) if !names.is_empty() => variants(&o, names),
        ("forms", names) if !names.is_empty() => forms_report(&o, names),
        ("screen", [name]) => screen(&o, name),
        ("peer-bench", names) if !names.is_empty() => peer_bench(&o, names),
        _ => Err(USAGE.to_string()),
    };
    Ok(done?)
}

// The sizing loop rejects its point on code 3 alone, so only an unroutable cell gives it
fn exit_code(error: &BuildError) -> u8 {
    match error {
        BuildError::Unroutable { .. } => 3,
        BuildError::Failed(_) => 1,
    }
}

fn main() -> ExitCode {
    match run(std::env::args().skip(1).collect()) {
        Ok(()) => ExitCode::SUCCESS,
        Err(e) => {
            eprintln!("restick: {}", e);
            let code = exit_code(&e);
            if code == 3 {
                eprintln!("restick: exit code 3, as no order was laid out within the search");
            }
            ExitCode::from(code)
        }
    }
}

// Whether a pending list holds a row under this name, as the project's own tests list their misses
#[cfg(test)]
pub fn listed_in(path: &Path, name: &str) -> Result<bool, String> {
    let text = std::fs::read_to_string(path).map_err(|e| format!("{}: {}", path.display(), e))?;
    Ok(text.lines().any(|l| l.split_whitespace().next() == Some(name)))
}

#[cfg(test)]
pub fn listed(name: &str) -> bool {
    listed_in(&Path::new(env!("CARGO_MANIFEST_DIR")).join("signoff/pending"), name).unwrap()
}

// A folder of build/test for one test, emptied first, so no test reads what an earlier run left
#[cfg(test)]
pub fn test_folder(name: &str) -> PathBuf {
    let dir = Path::new("build/test").join(name);
    let _ = std::fs::remove_dir_all(&dir);
    std::fs::create_dir_all(&dir).unwrap_or_else(|e| panic!("{}: {}", dir.display(), e));
    dir
}

#[cfg(test)]
mod tests {
    use super::*;

    fn root() -> &'static Path {
        Path::new(env!("CARGO_MANIFEST_DIR"))
    }

    // A cells folder of one test: cells.toml and one CDL, both given as text
    fn cells_folder(test: &str, toml: &str, name: &str, cdl: &str) -> Options {
        let folder = test_folder(test);
        std::fs::create_dir_all(folder.join("cells")).unwrap();
        std::fs::write(folder.join("cells/cells.toml"), toml).unwrap();
        std::fs::write(folder.join(format!("cells/{}.cdl", name)), cdl).unwrap();
        Options::new(folder.join("cells"), folder.join("build"))
    }

    const OAI21_TOML: &str = "[re_oai21_1]\nfunction = \"!((A1 | A2) & B1)\"\npeer = \"sky130_fd_sc_hd__o21ai_1\"\ndrive = 1\n";

    fn oai21_cdl() -> String {
        std::fs::read_to_string(root().join("cells/re_oai21_1.cdl")).unwrap()
    }

    // The test's own tt Liberty for re_oai21_1, beside its cells folder
    fn with_liberty(mut o: Options) -> Options {
        let arcs = [("A1", "negative_unate"), ("A2", "negative_unate"), ("B1", "negative_unate")];
        let path = o.cells.with_file_name("restick__tt_025C_1v80.lib");
        std::fs::write(&path, liberty::sample::plain("re_oai21_1", "!((A1 | A2) & B1)", &arcs)).unwrap();
        o.liberty = Some(path);
        o
    }

    #[test]
    fn two_builds_are_byte_equal() {
        let folder = test_folder("repeat");
        let mut files = Vec::new();
        for run in ["first", "second"] {
            let o = Options::new(root().join("cells"), folder.join(run));
            build(&o, "re_oai21_1").unwrap();
            let read = |p: PathBuf| std::fs::read(&p).unwrap_or_else(|e| panic!("{}: {}", p.display(), e));
            files.push((
                read(o.build.join("gds/re_oai21_1.gds")),
                read(o.build.join("lef/re_oai21_1.lef")),
                read(o.build.join("re_oai21_1/re_oai21_1.mag")),
            ));
        }
        assert!(files[0] == files[1], "two builds of re_oai21_1 differ");
    }

    #[test]
    fn unknown_cell_and_option_fail() {
        assert!(run(vec!["build".into(), "re_nokit_1".into()]).unwrap_err().to_string().contains("re_nokit_1"));
        assert!(run(vec!["--fast".into()]).unwrap_err().to_string().contains("unknown option"));
        for (words, expected) in [
            (vec!["--ceiling", "5", "verilog", "re_oai21_1"], "--ceiling is an option of build only, not of verilog"),
            (vec!["--any-form", "forms", "re_oai21_1"], "--any-form is an option of build only, not of forms"),
            (vec!["build", "re_oai21_1", "--out", "x"], "--out is an option of screen only, not of build"),
            (vec!["--liberty", "x.lib", "build", "re_oai21_1"], "--liberty is an option of verilog only, not of build"),
        ] {
            let error = run(words.iter().map(|w| w.to_string()).collect()).unwrap_err().to_string();
            assert!(error.contains(expected), "{}", error);
        }
    }

    #[test]
    fn port_list_must_hold_each_port_once() {
        let cases = [
            ("extra", "A1 A2 A3 B1", "port A3"),
            ("twice", "A1 A2 A1 B1", "port A1 is listed twice"),
            ("no_wells", "A1 A2 B1", "lacks VNB VPB"),
        ];
        for (test, inputs, expected) in cases {
            let ports = if test == "no_wells" { format!("{} VGND VPWR Y", inputs) } else { format!("{} VGND VNB VPB VPWR Y", inputs) };
            let cdl = oai21_cdl().replace(".SUBCKT re_oai21_1 A1 A2 B1 VGND VNB VPB VPWR Y", &format!(".SUBCKT re_oai21_1 {}", ports));
            let o = with_liberty(cells_folder(&format!("ports/{}", test), OAI21_TOML, "re_oai21_1", &cdl));
            for error in [build(&o, "re_oai21_1").unwrap_err().to_string(), verilog(&o, "re_oai21_1").unwrap_err()] {
                assert!(error.contains(expected) && error.contains("re_oai21_1.cdl:2:"), "{}: {}", test, error);
            }
        }
    }

    #[test]
    fn cell_names_keep_to_identifiers() {
        for name in ["re-oai21.1", "../esc", "1re", ""] {
            let toml = OAI21_TOML.replace("[re_oai21_1]", &format!("[\"{}\"]", name));
            let o = cells_folder(&format!("names/{}", name.len()), &toml, "re_oai21_1", &oai21_cdl());
            let error = run(vec!["--cells".into(), o.cells.display().to_string(), "--build".into(), o.build.display().to_string(), "build".into(), name.into()])
                .unwrap_err()
                .to_string();
            assert!(error.contains("must match"), "{}: {}", name, error);
            let error = config::read_cells(&o.cells.join("cells.toml")).unwrap_err();
            assert!(error.contains("cells.toml:1:") && error.contains("must match"), "{}: {}", name, error);

            // ../esc once laid out its work folder beside the build folder
            assert!(!o.build.exists() && !o.build.join("../esc").exists(), "{}: files were written", name);
        }
    }

    #[test]
    fn verilog_reads_the_function_back() {
        let toml = OAI21_TOML.replace("!((A1 | A2) & B1)", "!((A1 & A2) | B1)");
        let o = with_liberty(cells_folder("verilog_function", &toml, "re_oai21_1", &oai21_cdl()));
        let error = verilog(&o, "re_oai21_1").unwrap_err();
        assert!(error.contains("re_oai21_1.cdl:2:") && error.contains("differs"), "{}", error);
        assert!(!o.build.join("verilog/re_oai21_1.v").exists());
    }

    #[test]
    fn verilog_takes_its_delays_from_the_liberty() {
        let o = with_liberty(cells_folder("verilog_delays", OAI21_TOML, "re_oai21_1", &oai21_cdl()));
        let liberty = o.liberty.clone().unwrap();
        let words = ["--cells", &o.cells.display().to_string(), "--build", &o.build.display().to_string()]
            .iter()
            .chain(&["verilog", "re_oai21_1", "--liberty", &liberty.display().to_string()])
            .map(|w| w.to_string())
            .collect();
        run(words).unwrap();
        let text = std::fs::read_to_string(o.build.join("verilog/re_oai21_1.v")).unwrap();
        assert!(text.lines().next().unwrap().contains(&liberty.display().to_string()), "{}", text);
        assert!(text.contains(
            "  assign Y = !((A1 | A2) & B1);\n  // cell_rise and cell_fall of restick__tt_025C_1v80 at input transition 0.0531329000 ns and load 0.0063472980 pF\n  specify\n    (A1 -=> Y) = (1.123000, 1.223000);\n    (A2 -=> Y) = (2.123000, 2.223000);\n    (B1 -=> Y) = (3.123000, 3.223000);\n  endspecify\nendmodule\n"
        ), "{}", text);

        // no Liberty, or a Liberty short of an arc, writes no model
        let mut bare = cells_folder("verilog_no_liberty", OAI21_TOML, "re_oai21_1", &oai21_cdl());
        assert!(verilog(&bare, "re_oai21_1").unwrap_err().contains("verilog needs --liberty FILE"));
        let text = std::fs::read_to_string(&liberty).unwrap().replace("related_pin : \"B1\"", "related_pin : \"A2\"");
        let short = bare.cells.with_file_name("short.lib");
        std::fs::write(&short, text).unwrap();
        bare.liberty = Some(short);
        let error = verilog(&bare, "re_oai21_1").unwrap_err();
        assert!(error.contains("short.lib:") && error.contains("2 timing groups with related_pin A2"), "{}", error);
        assert!(!bare.build.join("verilog").exists());
    }

    // Refusals of widths, lengths, the function and a bridge name the file and the line; unequal widths
    // are drawn since the geometry core places each device at its own width, so they are no refusal
    #[test]
    fn refusals_name_file_and_line() {
        let cdl = oai21_cdl();
        let n = "VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15";
        let bridge = cdl.replace(
            &format!("MN0 na A1 VGND {}\nMN1 na A2 VGND {}\nMN2 Y B1 na {}\n", n, n, n),
            &format!("MN0 Y A1 n1 {n}\nMN1 Y A2 n2 {n}\nMN2 n1 B1 n2 {n}\nMN3 n1 A2 VGND {n}\nMN4 n2 A1 VGND {n}\n", n = n),
        );
        let cases = [
            ("length", cdl.replacen("w=0.65 l=0.15", "w=0.65 l=0.1504", 1), "re_oai21_1.cdl:8:", "l=0.1504"),
            ("off_grid", cdl.replacen("w=0.65 l=0.15", "w=0.652 l=0.15", 1), "re_oai21_1.cdl:8:", "off the 0.005 um grid"),
            (
                "narrow",
                cdl.replacen("sky130_fd_pr__nfet_01v8 w=0.65 l=0.15", "sky130_fd_pr__special_nfet_01v8 w=0.355 l=0.15", 1),
                "re_oai21_1.cdl:8:",
                "outside 0.360 to 0.650 um",
            ),
            ("wide", cdl.replacen("w=1.0 l=0.15", "w=1.005 l=0.15", 1), "re_oai21_1.cdl:4:", "outside 0.420 to 1.000 um"),
            ("function", cdl.replace("MN2 Y B1 na", "MN2 Y A1 na"), "re_oai21_1.cdl:2:", "differs"),
            ("bridge", bridge, "re_oai21_1.cdl:2:", "does not reduce"),
        ];
        for (test, text, at, expected) in cases {
            assert_ne!(text, cdl, "{}: the edit changed nothing", test);
            let o = cells_folder(&format!("refusals/{}", test), OAI21_TOML, "re_oai21_1", &text);
            let error = build(&o, "re_oai21_1").unwrap_err().to_string();
            assert!(error.contains(at) && error.contains(expected), "{}: {}", test, error);
        }
    }

    #[test]
    fn a_build_clears_the_problems_of_the_last() {
        let work = crate::test_folder("clear_problems");
        std::fs::create_dir_all(work.join("forms")).unwrap();
        for name in ["route0_5_1.smt2", "route0_5_1.model", "forms/form3.smt2", "summary.toml", "re_x.mag"] {
            std::fs::write(work.join(name), "x").unwrap();
        }
        clear_problems(&work).unwrap();
        let left = |name: &str| work.join(name).exists();
        assert!(!left("route0_5_1.smt2") && !left("route0_5_1.model") && !left("forms/form3.smt2"));
        assert!(left("summary.toml") && left("re_x.mag") && left("forms"));
        clear_problems(&work.join("absent")).unwrap();
    }

    // The kit's pull-up order for re_aoi221_1, C1 next to Y, needs a break where C1 between the pairs needs none
    #[test]
    fn build_refuses_a_form_that_is_not_best() {
        let cdl = std::fs::read_to_string(root().join("tests/fixtures/re_aoi221_1_c1_between.cdl")).unwrap();
        let kit_order = cdl
            .replace("MP2 pc C1 pa", "MP2 Y C1 pb")
            .replace("MP3 Y B1 pc", "MP3 pb B1 pa")
            .replace("MP4 Y B2 pc", "MP4 pb B2 pa");
        assert_ne!(kit_order, cdl);
        let toml = "[re_aoi221_1]\nfunction = \"!(A1 & A2 | B1 & B2 | C1)\"\npeer = \"sky130_fd_sc_hd__a221oi_1\"\ndrive = 1\n";
        let o = cells_folder("not_best", toml, "re_aoi221_1", &kit_order);
        let error = build(&o, "re_aoi221_1").unwrap_err().to_string();
        assert!(error.contains("re_aoi221_1.cdl:3:") && error.contains("not in its best form"), "{}", error);
        assert!(error.contains("As written it needs 1 breaks") && error.contains("the form below needs 0"), "{}", error);

        // the form to write puts C1 between the two pairs again
        let c1 = error.lines().find(|l| l.starts_with("MP2 ")).unwrap();
        assert!(!c1.contains(" Y ") && !c1.contains("VPWR"), "{}", c1);
        assert!(error.contains("[re_aoi221_1.form] entry"), "{}", error);
        assert!(!o.build.join("gds/re_aoi221_1.gds").exists());
    }

    fn summary(o: &Options, name: &str) -> toml::Table {
        let path = o.build.join(name).join("summary.toml");
        toml::from_str(&std::fs::read_to_string(&path).unwrap()).unwrap()
    }

    // The strips of A2 A1 B1 with no break, worked from the CDL's nets
    fn sized(gates: &str, sites: i64) -> String {
        format!(
            "{}\n[re_oai21_1.sized]\ngates = [{}]\nnfet_strip = \"na A2 VGND A1 na B1 Y\"\npfet_strip = \"Y A2 pa A1 VPWR B1 Y\"\nsites = {}\n",
            OAI21_TOML, gates, sites
        )
    }

    // A2 A1 B1 is not the engine's first order, and five sites are one more than the least
    #[test]
    fn a_sized_entry_fixes_the_gates_and_sites() {
        let o = cells_folder("sized/fixed", &sized("\"A2\", \"A1\", \"B1\"", 5), "re_oai21_1", &oai21_cdl());
        build(&o, "re_oai21_1").unwrap();
        let table = summary(&o, "re_oai21_1");
        assert_eq!(table["gates"].as_array().unwrap().iter().map(|g| g.as_str().unwrap()).collect::<Vec<_>>(), ["A2", "A1", "B1"]);
        assert_eq!((table["sites"].as_integer(), table["orders_tried"].as_integer()), (Some(5), Some(1)));

        // below the least count the stored problem does not route, and no other count is tried
        let o = cells_folder("sized/narrow", &sized("\"A2\", \"A1\", \"B1\"", 3), "re_oai21_1", &oai21_cdl());
        let error = build(&o, "re_oai21_1").unwrap_err();
        let text = error.to_string();
        assert!(matches!(error, BuildError::Unroutable { sized: true, .. }) && exit_code(&error) == 3, "{}", text);
        assert!(text.contains("gates A2 A1 B1 with 0 breaks at 3 sites"), "{}", text);

        let mut ceiling = o;
        ceiling.ceiling = Some(6);
        assert!(build(&ceiling, "re_oai21_1").unwrap_err().to_string().contains("--ceiling is refused"));
    }

    #[test]
    fn sized_gates_must_fit_the_cell() {
        let cases = [
            ("short", "\"B1\", \"A2\"", "2 gates are listed for 3 columns"),
            ("foreign", "\"B1\", \"A2\", \"C1\"", "C1 is no gate of the cell"),
            ("twice", "\"B1\", \"A2\", \"A2\"", "A1 is listed 0 times"),
        ];
        for (test, gates, expected) in cases {
            let o = cells_folder(&format!("sized/{}", test), &sized(gates, 4), "re_oai21_1", &oai21_cdl());
            let error = build(&o, "re_oai21_1").unwrap_err();
            assert_eq!(exit_code(&error), 1, "{}", error);
            assert!(error.to_string().contains("[re_oai21_1.sized] gates") && error.to_string().contains(expected), "{}: {}", test, error);
        }
    }

    // Under a ceiling below every order's least count, the search ends after exactly four orders
    #[test]
    fn a_ceiling_below_every_order_is_unroutable() {
        let mut o = cells_folder("ceiling/below", OAI21_TOML, "re_oai21_1", &oai21_cdl());
        o.ceiling = Some(3);
        let error = build(&o, "re_oai21_1").unwrap_err();
        assert_eq!(exit_code(&error), 3, "{}", error);
        let BuildError::Unroutable { tried, .. } = &error else { panic!("{}", error) };
        assert_eq!(tried.len(), layout::ORDER_LIMIT);
        assert_eq!(layout::ORDER_LIMIT, 4);
        assert!(tried.iter().all(|t| t.sites.is_empty()), "{}", error);
        assert!(error.to_string().contains(" with 0 breaks: no site count tried, as the order needs 4 at least"), "{}", error);
    }

    // re_aoi211_1 needs six sites, and every shape tried at its least count of five is unsat; its cells.toml
    // entry goes without the sized table, which would fix the site count
    #[test]
    fn a_ceiling_at_the_least_count_is_unroutable() {
        let toml = "[re_aoi211_1]\nfunction = \"!(A1 & A2 | B1 | C1)\"\npeer = \"sky130_fd_sc_hd__a211oi_1\"\ndrive = 1\n";
        let cdl = std::fs::read_to_string(root().join("cells/re_aoi211_1.cdl")).unwrap();
        let mut o = cells_folder("ceiling/least", toml, "re_aoi211_1", &cdl);
        o.ceiling = Some(5);
        let error = build(&o, "re_aoi211_1").unwrap_err();
        assert_eq!(exit_code(&error), 3, "{}", error);
        let BuildError::Unroutable { tried, .. } = &error else { panic!("{}", error) };
        assert!(tried.len() <= layout::ORDER_LIMIT && tried.iter().any(|t| t.sites == (5..=5)), "{}", error);
    }

    #[test]
    fn screen_writes_every_form() {
        let mut o = Options::new(root().join("cells"), test_folder("screen"));
        o.out = Some(o.build.join("forms"));
        let out = o.out.as_ref().unwrap();

        // a form file of an earlier screen of another cell is gone
        std::fs::create_dir_all(out).unwrap();
        std::fs::write(out.join("form9.cdl"), "* left over\n").unwrap();
        screen(&o, "re_oai21_1").unwrap();
        assert!(!out.join("form9.cdl").exists());
        let table: toml::Table = toml::from_str(&std::fs::read_to_string(out.join("forms.toml")).unwrap()).unwrap();
        let forms = table["form"].as_array().unwrap();
        assert_eq!(forms.len(), 4);
        let key = |f: &toml::Value| ["breaks", "output_regions", "split_slots", "index"].map(|k| f[k].as_integer().unwrap());
        assert!(forms.windows(2).all(|w| key(&w[0]) < key(&w[1])));
        assert_eq!(forms.iter().filter(|f| f["written"].as_bool() == Some(true)).count(), 1);

        // each file is the cell again, and reads back as its entry says
        let (_, spec) = load(&o, "re_oai21_1").unwrap();
        for form in forms {
            let path = out.join(form["file"].as_str().unwrap());
            let cell = netlist::read_cell(&path, "re_oai21_1").unwrap();
            check_ports(&cell, &spec).unwrap();
            let read_back = graph::read_back(&cell, &spec).unwrap();
            assert_eq!(form["pull_up"].as_str(), Some(read_back.pull_up.to_string().as_str()));
            assert_eq!(form["pull_down"].as_str(), Some(read_back.pull_down.to_string().as_str()));
        }
    }
}
