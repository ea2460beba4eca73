mod checker;
mod config;
mod expr;
mod gds;
mod geometry;
mod graph;
mod layout;
mod lef;
mod mag;
mod netlist;
mod order;
mod route;
mod smt;
mod views;

use std::path::{Path, PathBuf};
use std::process::ExitCode;

const USAGE: &str = "usage:
  restick build CELL                 lay out cells/CELL.cdl into build/
  restick verilog CELL               write build/verilog/CELL.v
  restick stub-liberty CELL...       write build/lib/restick_stub.lib (no timing)
options: --cells DIR (default cells), --build DIR (default build)";

struct Options {
    cells: PathBuf,
    build: PathBuf,
    words: Vec<String>,
}

fn options(args: Vec<String>) -> Result<Options, String> {
    let mut o = Options { cells: PathBuf::from("cells"), build: PathBuf::from("build"), words: Vec::new() };
    let mut it = args.into_iter();
    while let Some(a) = it.next() {
        match a.as_str() {
            "--cells" => o.cells = PathBuf::from(it.next().ok_or("--cells needs a folder")?),
            "--build" => o.build = PathBuf::from(it.next().ok_or("--build needs a folder")?),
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

fn load(o: &Options, name: &str) -> Result<(netlist::Subckt, config::CellSpec), String> {
    let spec = config::cell_spec(&o.cells.join("cells.toml"), name)?;
    let cell = netlist::read_cell(&o.cells.join(format!("{}.cdl", name)), name)?;
    for port in spec.inputs().iter().chain([&spec.output]) {
        if !cell.ports.contains(port) {
            return Err(format!("{}: port {} of the function is not a port of the CDL", name, port));
        }
    }
    Ok((cell, spec))
}

fn build(o: &Options, name: &str) -> Result<(), String> {
    let (cell, spec) = load(o, name)?;
    let work = o.build.join(name);
    for dir in [&work, &o.build.join("gds"), &o.build.join("lef")] {
        create(dir)?;
    }
    let built = layout::build(&cell, &spec, &work, &mut |line| eprintln!("restick: {}", line))?;
    let outputs = vec![spec.output.clone()];
    mag::write(&built.layout, &cell.ports, &outputs, &work.join(format!("{}.mag", name)))?;
    gds::write(&built.layout, &o.build.join("gds").join(format!("{}.gds", name)))?;
    lef::write(&built.layout, &cell.ports, &outputs, &o.build.join("lef").join(format!("{}.lef", name)))?;
    let gates: Vec<String> = built.order.down.placed.iter().map(|p| built.down.edges[p.edge].gate.clone()).collect();
    let summary = format!(
        "# Written by restick build\ncell = \"{}\"\npeer = \"{}\"\ndrive = {}\npull_down = \"{}\"\npull_up = \"{}\"\nwidth_um = {:.3}\narea_um2 = {:.4}\ngates = {:?}\nnfet_row = {:?}\npfet_row = {:?}\nbreaks = {}\noutput_regions = {}\nwidened_slots = {}\nli1_squares = {}\norders_tried = {}\n",
        name,
        spec.peer,
        spec.drive,
        built.read_back.pull_down,
        built.read_back.pull_up,
        built.layout.width as f64 / 1000.0,
        built.layout.width as f64 * geometry::HEIGHT as f64 / 1e6,
        gates,
        layout::strip_nets(&built.down, &built.order.down),
        layout::strip_nets(&built.up, &built.order.up),
        built.order.breaks,
        built.order.output_regions,
        built.routing.wide.len(),
        built.routing.li_squares,
        built.tried
    );
    for (file, text) in [("summary.toml", summary), ("route.txt", route::picture(&built.routing))] {
        let path = work.join(file);
        std::fs::write(&path, text).map_err(|e| format!("{}: {}", path.display(), e))?;
    }
    eprintln!("restick: {} built, {:.3} um wide", name, built.layout.width as f64 / 1000.0);
    Ok(())
}

fn verilog(o: &Options, name: &str) -> Result<(), String> {
    let (cell, spec) = load(o, name)?;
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

fn run(args: Vec<String>) -> Result<(), String> {
    let o = options(args)?;
    let (command, rest) = o.words.split_first().ok_or_else(|| USAGE.to_string())?;
    match (command.as_str(), rest) {
        ("build", [name]) => build(&o, name),
        ("verilog", [name]) => verilog(&o, name),
        ("stub-liberty", names) if !names.is_empty() => stub_liberty(&o, names),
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

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn two_builds_are_byte_equal() {
        let root = Path::new(env!("CARGO_MANIFEST_DIR"));
        let mut files = Vec::new();
        for run in ["first", "second"] {
            let o = Options {
                cells: root.join("cells"),
                build: PathBuf::from("build/test/repeat").join(run),
                words: Vec::new(),
            };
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
}
