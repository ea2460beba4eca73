use crate::expr::{self, Expr};
use serde::Deserialize;
use std::collections::BTreeMap;
use std::path::Path;

#[derive(Deserialize, Debug, Clone)]
#[serde(deny_unknown_fields)]
struct RawCell {
    function: String,
    peer: String,
    drive: u32,
    #[serde(default)]
    output: Option<String>,
}

#[derive(Debug, Clone)]
pub struct CellSpec {
    pub name: String,
    pub function: Expr,
    pub function_text: String,
    pub peer: String,
    pub drive: u32,
    pub output: String,
}

impl CellSpec {
    pub fn inputs(&self) -> Vec<String> {
        self.function.vars().into_iter().collect()
    }
}

// Cell names become file names, Verilog modules and GDS cells, so they keep to [A-Za-z][A-Za-z0-9_]*
pub fn check_name(name: &str) -> Result<(), String> {
    let mut chars = name.chars();
    let good = chars.next().is_some_and(|c| c.is_ascii_alphabetic()) && chars.all(|c| c.is_ascii_alphanumeric() || c == '_');
    if good { Ok(()) } else { Err(format!("cell name '{}' must match [A-Za-z][A-Za-z0-9_]*", name)) }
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
        out.insert(
            name.clone(),
            CellSpec {
                name,
                function,
                function_text: cell.function,
                peer: cell.peer,
                drive: cell.drive,
                output: cell.output.unwrap_or_else(|| "Y".to_string()),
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
