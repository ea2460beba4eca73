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

use std::path::{Path, PathBuf};
use std::process::ExitCode;

const USAGE: &str = "usage:
  restick build CELL                 lay out cells/CELL.cdl into build/
  restick verilog CELL               write build/verilog/CELL.v
  restick stub-liberty CELL...       write build/lib/restick_stub.lib (no timing)
  restick variants CELL...           write the width sweep's CDL and cells.toml into build/widths/cells
  restick peer-bench CELL...         write build/bench/peer_CELL.sp, each cell beside its kit peer
  restick forms CELL...              every form of each cell with its least breaks and output regions
                                     (with --time only the written and best forms, and the times)
options: --cells DIR (default cells), --build DIR (default build), --time (forms: time the engine and brute force)";

struct Options {
    cells: PathBuf,
    build: PathBuf,
    time: bool,
    words: Vec<String>,
}

fn options(args: Vec<String>) -> Result<Options, String> {
    let mut o = Options { cells: PathBuf::from("cells"), build: PathBuf::from("build"), time: false, words: Vec::new() };
    let mut it = args.into_iter();
    while let Some(a) = it.next() {
        match a.as_str() {
            "--cells" => o.cells = PathBuf::from(it.next().ok_or("--cells needs a folder")?),
            "--build" => o.build = PathBuf::from(it.next().ok_or("--build needs a folder")?),
            "--time" => o.time = true,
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

fn build(o: &Options, name: &str) -> Result<(), String> {
    let started = std::time::Instant::now();
    let (cell, spec) = load(o, name)?;
    let work = o.build.join(name);
    for dir in [&work, &o.build.join("gds"), &o.build.join("lef")] {
        create(dir)?;
    }
    clear_problems(&work)?;
    let built = layout::build(&cell, &spec, &work, &mut |line| eprintln!("restick: {}", line))?;
    let outputs = vec![spec.output.clone()];
    mag::write(&built.layout, &cell.ports, &outputs, &work.join(format!("{}.mag", name)))?;
    gds::write(&built.layout, &o.build.join("gds").join(format!("{}.gds", name)))?;
    lef::write(&built.layout, &cell.ports, &outputs, &o.build.join("lef").join(format!("{}.lef", name)))?;
    let gates: Vec<String> = built.order.down.placed.iter().map(|p| built.down.edges[p.edge].gate.clone()).collect();
    let summary = format!(
        "# Written by restick build\ncell = \"{}\"\n{}drive = {}\npull_down = \"{}\"\npull_up = \"{}\"\nstages = {:?}\nwidth_um = {:.3}\narea_um2 = {:.4}\ngates = {:?}\nnfet_row = {:?}\npfet_row = {:?}\nbreaks = {}\noutput_regions = {}\nforms = {}\nslot_pitches_um = \"{}\"\nwidened_slots = {}\nsplit_slots = {}\nli1_squares = {}\nlicons = {}\nlicons_short = {}\ncontacts = {:?}\norders_tried = {}\n",
        name,
        spec.peer.as_ref().map(|p| format!("peer = \"{}\"\n", p)).unwrap_or_default(),
        spec.drive,
        built.read_back.pull_down,
        built.read_back.pull_up,
        built.read_back.stages.iter().map(|s| s.output.as_str()).collect::<Vec<_>>(),
        built.layout.width as f64 / 1000.0,
        built.layout.width as f64 * rules::HEIGHT as f64 / 1e6,
        gates,
        layout::strip_nets(&built.down, &built.order.down),
        layout::strip_nets(&built.up, &built.order.up),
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
    let dir = o.build.join("verilog");
    create(&dir)?;
    let path = dir.join(format!("{}.v", name));
    std::fs::write(&path, views::verilog(&spec, &cell.ports)).map_err(|e| format!("{}: {}", path.display(), e))
}

fn area_of(o: &Options, name: &str) -> Result<f64, String> {
    let path = o.build.join(name).join("summary.toml");
    let text = std::fs::read_to_string(&path).map_err(|e| format!("{}: {} (build the cell first)", path.display(), e))?;
    let table: toml::Table = toml::from_str(&text).map_err(|e| format!("{}: {}", path.display(), e))?;
    table
        .get("area_um2")
        .and_then(|v| v.as_float())
        .ok_or_else(|| format!("{}: no area_um2", path.display()))
}

fn stub_liberty(o: &Options, names: &[String]) -> Result<(), String> {
    let mut loaded = Vec::new();
    for name in names {
        let (cell, spec) = load(o, name)?;
        loaded.push((cell, spec, area_of(o, name)?));
    }
    let cells: Vec<views::StubCell> =
        loaded.iter().map(|(c, s, a)| views::StubCell { spec: s, ports: &c.ports, area_um2: *a }).collect();
    let dir = o.build.join("lib");
    create(&dir)?;
    let path = dir.join("restick_stub.lib");
    std::fs::write(&path, views::stub_liberty(&cells)).map_err(|e| format!("{}: {}", path.display(), e))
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

fn run(args: Vec<String>) -> Result<(), String> {
    let o = options(args)?;
    let (command, rest) = o.words.split_first().ok_or_else(|| USAGE.to_string())?;
    match (command.as_str(), rest) {
        ("build", [name]) => build(&o, name),
        ("verilog", [name]) => verilog(&o, name),
        ("stub-liberty", names) if !names.is_empty() => stub_liberty(&o, names),
        ("variants", names) if !names.is_empty() => variants(&o, names),
        ("forms", names) if !names.is_empty() => forms_report(&o, names),
        ("peer-bench", names) if !names.is_empty() => peer_bench(&o, names),
        _ => Err(USAGE.to_string()),
    }
}

fn main() -> ExitCode {
    match run(std::env::args().skip(1).collect()) {
        Ok(()) => ExitCode::SUCCESS,
        Err(e) => {
            eprintln!("restick: {}", e);
            ExitCode::FAILURE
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
        Options { cells: folder.join("cells"), build: folder.join("build"), time: false, words: Vec::new() }
    }

    const OAI21_TOML: &str = "[re_oai21_1]\nfunction = \"!((A1 | A2) & B1)\"\npeer = \"sky130_fd_sc_hd__o21ai_1\"\ndrive = 1\n";

    fn oai21_cdl() -> String {
        std::fs::read_to_string(root().join("cells/re_oai21_1.cdl")).unwrap()
    }

    #[test]
    fn two_builds_are_byte_equal() {
        let folder = test_folder("repeat");
        let mut files = Vec::new();
        for run in ["first", "second"] {
            let o = Options { cells: root().join("cells"), build: folder.join(run), time: false, words: Vec::new() };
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
        assert!(run(vec!["build".into(), "re_nokit_1".into()]).unwrap_err().contains("re_nokit_1"));
        assert!(run(vec!["--fast".into()]).unwrap_err().contains("unknown option"));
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
            let o = cells_folder(&format!("ports/{}", test), OAI21_TOML, "re_oai21_1", &cdl);
            for command in [build as fn(&Options, &str) -> Result<(), String>, verilog] {
                let error = command(&o, "re_oai21_1").unwrap_err();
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
                .unwrap_err();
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
        let o = cells_folder("verilog_function", &toml, "re_oai21_1", &oai21_cdl());
        let error = verilog(&o, "re_oai21_1").unwrap_err();
        assert!(error.contains("re_oai21_1.cdl:2:") && error.contains("differs"), "{}", error);
        assert!(!o.build.join("verilog/re_oai21_1.v").exists());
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
            let error = build(&o, "re_oai21_1").unwrap_err();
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
        let cdl = std::fs::read_to_string(root().join("cells/re_aoi221_1.cdl")).unwrap();
        let kit_order = cdl
            .replace("MP2 pc C1 pa", "MP2 Y C1 pb")
            .replace("MP3 Y B1 pc", "MP3 pb B1 pa")
            .replace("MP4 Y B2 pc", "MP4 pb B2 pa");
        assert_ne!(kit_order, cdl);
        let toml = "[re_aoi221_1]\nfunction = \"!(A1 & A2 | B1 & B2 | C1)\"\npeer = \"sky130_fd_sc_hd__a221oi_1\"\ndrive = 1\n";
        let o = cells_folder("not_best", toml, "re_aoi221_1", &kit_order);
        let error = build(&o, "re_aoi221_1").unwrap_err();
        assert!(error.contains("re_aoi221_1.cdl:3:") && error.contains("not in its best form"), "{}", error);
        assert!(error.contains("As written it needs 1 breaks") && error.contains("the form below needs 0"), "{}", error);

        // the form to write puts C1 between the two pairs again
        let c1 = error.lines().find(|l| l.starts_with("MP2 ")).unwrap();
        assert!(!c1.contains(" Y ") && !c1.contains("VPWR"), "{}", c1);
        assert!(!o.build.join("gds/re_aoi221_1.gds").exists());
    }
}
