use crate::expr::{self, Expr};
use serde::Deserialize;
use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

#[derive(Deserialize, Debug, Clone)]
#[serde(deny_unknown_fields)]
struct RawCell {
    function: String,
    #[serde(default)]
    peer: Option<String>,
    drive: u32,
    #[serde(default)]
    output: Option<String>,
    #[serde(default)]
    internal: BTreeMap<String, String>,
    #[serde(default)]
    sized: Option<Sizing>,
    #[serde(default)]
    form: Option<FormChoice>,
}

// The sizing loop's problem for one cell: its gate order, each strip as drawn and the site count
#[derive(Deserialize, Debug, Clone, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct Sizing {
    pub gates: Vec<String>,
    pub nfet_strip: String,
    pub pfet_strip: String,
    pub sites: i64,
}

// The sizing loop's choice of a form that is not the engine's best: the form's read-back, the arc that
// needs it and the report that says so. Width variants of the cell carry it too.
#[derive(Deserialize, Debug, Clone, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct FormChoice {
    pub pull_down: String,
    pub pull_up: String,
    pub arc: String,
    pub report: PathBuf,
}

// A kit peer's gates left to right and its stack signature, read from the kit's layout by bench/peer_orders.py
#[derive(Deserialize, Debug, Clone, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct PeerOrder {
    pub peer: String,
    // absent where the kit's two rows give different gate sequences
    #[serde(default)]
    pub gates: Option<Vec<String>>,
    #[serde(default)]
    pub nfet_gates: Option<Vec<String>>,
    #[serde(default)]
    pub pfet_gates: Option<Vec<String>>,
    pub stacks: Vec<String>,
}

// The entry of the peer orders file for a kit cell, None where the file has none
pub fn peer_order(path: &Path, peer: &str) -> Result<Option<PeerOrder>, String> {
    let text = std::fs::read_to_string(path).map_err(|e| format!("{}: {}", path.display(), e))?;
    let table: BTreeMap<String, PeerOrder> = toml::from_str(&text).map_err(|e| format!("{}: {}", path.display(), e))?;
    let found: Vec<&PeerOrder> = table.values().filter(|p| p.peer == peer).collect();
    if found.len() > 1 {
        return Err(format!("{}: {} entries name the peer {}", path.display(), found.len(), peer));
    }
    Ok(found.first().map(|p| (*p).clone()))
}

#[derive(Debug, Clone)]
pub struct CellSpec {
    pub name: String,
    pub function: Expr,
    pub function_text: String,
    // the kit cell it is held against; test cases may have none
    pub peer: Option<String>,
    pub drive: u32,
    pub output: String,
    // signals between stages, each as a function of the inputs (S_N = !S)
    pub internal: BTreeMap<String, Expr>,
    pub sized: Option<Sizing>,
    pub form: Option<FormChoice>,
}

impl CellSpec {
    pub fn inputs(&self) -> Vec<String> {
        self.function.vars().into_iter().collect()
    }
}

// Internal signals are named like inputs, are no input, output or supply, and read only inputs
fn internal_signals(cell: &RawCell, function: &Expr, output: &str) -> Result<BTreeMap<String, Expr>, String> {
    let inputs = function.vars();
    let mut out = BTreeMap::new();
    for (name, text) in &cell.internal {
        if !identifier(name) {
            return Err(format!("internal signal '{}' must match [A-Za-z][A-Za-z0-9_]*", name));
        }
        if inputs.contains(name) || name == output || ["VGND", "VNB", "VPB", "VPWR"].contains(&name.as_str()) {
            return Err(format!("internal signal {} is also an input, the output or a supply", name));
        }
        let expr = expr::parse(text).map_err(|e| format!("internal signal {}: {}", name, e))?;
        if let Some(other) = expr.vars().iter().find(|v| !inputs.contains(*v)) {
            return Err(format!("internal signal {} = {} reads {}, which is no input of {}", name, text, other, cell.function));
        }
        out.insert(name.clone(), expr);
    }
    Ok(out)
}

// Cell names become file names, Verilog modules and GDS cells, so they keep to [A-Za-z][A-Za-z0-9_]*
pub fn check_name(name: &str) -> Result<(), String> {
    if identifier(name) { Ok(()) } else { Err(format!("cell name '{}' must match [A-Za-z][A-Za-z0-9_]*", name)) }
}

fn identifier(name: &str) -> bool {
    let mut chars = name.chars();
    chars.next().is_some_and(|c| c.is_ascii_alphabetic()) && chars.all(|c| c.is_ascii_alphanumeric() || c == '_')
}

pub fn read_cells(path: &Path) -> Result<BTreeMap<String, CellSpec>, String> {
    let text = std::fs::read_to_string(path).map_err(|e| format!("{}: {}", path.display(), e))?;
    let raw: BTreeMap<String, RawCell> =
        toml::from_str(&text).map_err(|e| format!("{}: {}", path.display(), e))?;
    let mut out = BTreeMap::new();
    for (name, cell) in raw {
        check_name(&name).map_err(|e| {
            let line = text.lines().position(|l| l.trim_start().starts_with('[') && l.contains(name.as_str())).map_or(1, |i| i + 1);
            format!("{}:{}: {}", path.display(), line, e)
        })?;
        let function = expr::parse(&cell.function).map_err(|e| format!("{}: [{}] {}", path.display(), name, e))?;
        let output = cell.output.clone().unwrap_or_else(|| "Y".to_string());
        let internal = internal_signals(&cell, &function, &output).map_err(|e| format!("{}: [{}] {}", path.display(), name, e))?;
        if let Some(sized) = &cell.sized {
            if sized.sites < 1 {
                return Err(format!("{}: [{}.sized] sites = {} is no site count", path.display(), name, sized.sites));
            }
        }
        out.insert(
            name.clone(),
            CellSpec {
                name,
                function,
                function_text: cell.function,
                peer: cell.peer,
                drive: cell.drive,
                output,
                internal,
                sized: cell.sized,
                form: cell.form,
            },
        );
    }
    Ok(out)
}

pub fn cell_spec(path: &Path, name: &str) -> Result<CellSpec, String> {
    read_cells(path)?
        .remove(name)
        .ok_or_else(|| format!("{}: no [{}]", path.display(), name))
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn a_peer_order_is_found_by_its_kit_cell() {
        let folder = crate::test_folder("config/peer_orders");
        let path = folder.join("peer_orders.toml");
        let entry = |cell: &str, peer: &str| format!("[{}]\npeer = \"{}\"\ngates = [\"A\", \"B\"]\nstacks = [\"n A 0\", \"n B 0\"]\n\n", cell, peer);
        std::fs::write(&path, entry("re_one", "kit_one") + &entry("re_two", "kit_two")).unwrap();
        let found = peer_order(&path, "kit_two").unwrap().unwrap();
        assert_eq!((found.peer.as_str(), found.gates.unwrap().len()), ("kit_two", 2));
        assert_eq!(peer_order(&path, "nokit").unwrap(), None);

        std::fs::write(&path, entry("re_one", "kit_one") + &entry("re_two", "kit_one")).unwrap();
        assert!(peer_order(&path, "kit_one").unwrap_err().contains("2 entries"));
        std::fs::write(&path, "[re_one]\npeer = \"kit_one\"\ngates = 3\n").unwrap();
        assert!(peer_order(&path, "kit_one").is_err());
        assert!(peer_order(&folder.join("absent.toml"), "kit_one").unwrap_err().contains("absent.toml"));
    }

    fn read(test: &str, text: &str) -> Result<BTreeMap<String, CellSpec>, String> {
        let path = crate::test_folder(&format!("config/{}", test)).join("cells.toml");
        std::fs::write(&path, text).unwrap();
        read_cells(&path)
    }

    const MUX: &str = "[re_mux2i_1]\nfunction = \"!(S & A1 | !S & A0)\"\npeer = \"sky130_fd_sc_hd__mux2i_1\"\ndrive = 1\n";

    #[test]
    fn internal_signals_are_read() {
        let cells = read("internal", &format!("{}internal = {{ S_N = \"!S\" }}\n", MUX)).unwrap();
        let spec = &cells["re_mux2i_1"];
        assert_eq!(spec.internal["S_N"].to_string(), "!S");
        assert_eq!(spec.inputs(), vec!["A0", "A1", "S"]);
    }

    #[test]
    fn bad_internal_signals_are_refused() {
        let cases = [
            ("input", "S = \"!A0\"", "also an input"),
            ("output", "Y = \"!S\"", "also an input, the output"),
            ("supply", "VPWR = \"!S\"", "supply"),
            ("unknown", "S_N = \"!T\"", "reads T"),
            ("itself", "S_N = \"!S_N\"", "reads S_N"),
            ("garbled", "S_N = \"!(S\"", "expected ')'"),
            ("name", "\"1S\" = \"!S\"", "must match"),
        ];
        for (test, line, expected) in cases {
            let error = read(&format!("bad_{}", test), &format!("{}internal = {{ {} }}\n", MUX, line)).unwrap_err();
            assert!(error.contains("[re_mux2i_1]") && error.contains(expected), "{}: {}", test, error);
        }
    }

    #[test]
    fn sized_entries_are_read_and_checked() {
        let entry = "\n[re_mux2i_1.sized]\ngates = [\"S\", \"A0\", \"S_N\", \"A1\", \"S\"]\n\
                     nfet_strip = \"S_N S VGND A0 nb S_N Y A1 na S VGND\"\npfet_strip = \"VPWR S pb A0 Y S_N pa A1 VPWR S S_N\"\nsites = 8\n";
        let cells = read("sized", &format!("{}{}", MUX, entry)).unwrap();
        let sized = cells["re_mux2i_1"].sized.clone().unwrap();
        assert_eq!((sized.gates.len(), sized.sites), (5, 8));
        assert_eq!(cells["re_mux2i_1"].form, None);

        let form = "\n[re_mux2i_1.form]\npull_down = \"A1 & S | A0 & S_N\"\npull_up = \"S_N & A1 | S & A0\"\narc = \"a0_fall_yrise\"\n";
        let error = read("form_no_report", &format!("{}{}{}", MUX, entry, form)).unwrap_err();
        assert!(error.contains("missing field `report`"), "{}", error);
        let cells = read("form", &format!("{}{}{}report = \"reports/sizing/re_mux2i_1.md\"\n", MUX, entry, form)).unwrap();
        assert_eq!(cells["re_mux2i_1"].form.as_ref().map(|f| f.arc.as_str()), Some("a0_fall_yrise"));

        let error = read("sized_unknown", &format!("{}{}order = 2\n", MUX, entry)).unwrap_err();
        assert!(error.contains("unknown field `order`"), "{}", error);
        let error = read("sized_no_strip", &format!("{}{}", MUX, entry.replace("nfet_strip", "# nfet_strip"))).unwrap_err();
        assert!(error.contains("missing field `nfet_strip`"), "{}", error);
        let error = read("sized_zero", &format!("{}{}", MUX, entry.replace("sites = 8", "sites = 0"))).unwrap_err();
        assert!(error.contains("[re_mux2i_1.sized] sites = 0"), "{}", error);
    }
}
