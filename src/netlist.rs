use rust_decimal::Decimal;
use std::fmt;
use std::path::{Path, PathBuf};
use std::str::FromStr;

#[derive(Clone, Copy, PartialEq, Eq, Debug, PartialOrd, Ord, Hash)]
pub enum Polarity {
    N,
    P,
}

impl fmt::Display for Polarity {
    fn fmt(&self, f: &mut fmt::Formatter) -> fmt::Result {
        match self {
            Polarity::N => write!(f, "nfet"),
            Polarity::P => write!(f, "pfet"),
        }
    }
}

pub const NFET_MODEL: &str = "sky130_fd_pr__nfet_01v8";
pub const SPECIAL_NFET_MODEL: &str = "sky130_fd_pr__special_nfet_01v8";
pub const PFET_MODEL: &str = "sky130_fd_pr__pfet_01v8_hvt";

// The combined models bin nfet_01v8 from 0.42 um and special_nfet_01v8 below it, at L = 0.15 um.
// A narrower nfet is written special_nfet_01v8, as the kit's netlist and Magic's extraction name it.
pub fn special_nfet_below() -> Decimal {
    Decimal::new(42, 2)
}

pub fn model(polarity: Polarity, width: Decimal) -> &'static str {
    match polarity {
        Polarity::P => PFET_MODEL,
        Polarity::N if width < special_nfet_below() => SPECIAL_NFET_MODEL,
        Polarity::N => NFET_MODEL,
    }
}

#[derive(Clone, Debug, PartialEq)]
pub struct Device {
    pub name: String,
    pub polarity: Polarity,
    pub drain: String,
    pub gate: String,
    pub source: String,
    pub body: String,
    pub width: Decimal,
    pub length: Decimal,
    pub line: usize,
}

#[derive(Clone, Debug)]
pub struct Subckt {
    pub name: String,
    pub ports: Vec<String>,
    pub devices: Vec<Device>,
    pub file: PathBuf,
    pub line: usize,
}

impl Subckt {
    pub fn devices_of(&self, polarity: Polarity) -> Vec<&Device> {
        self.devices.iter().filter(|d| d.polarity == polarity).collect()
    }
}

fn fail(path: &Path, line: usize, message: &str) -> String {
    format!("{}:{}: {}", path.display(), line, message)
}

// Joins '+' continuation lines and drops comments, keeping the first line number of each card
fn cards(text: &str) -> Vec<(usize, String)> {
    let mut out: Vec<(usize, String)> = Vec::new();
    for (index, raw) in text.lines().enumerate() {
        let line = raw.trim();
        if line.is_empty() || line.starts_with('*') {
            continue;
        }
        if let Some(rest) = line.strip_prefix('+') {
            if let Some(last) = out.last_mut() {
                last.1.push(' ');
                last.1.push_str(rest.trim());
                continue;
            }
        }
        out.push((index + 1, line.to_string()));
    }
    out
}

// Lengths are kept as exact decimals in um, so 0.1504 never rounds to 0.15
fn parse_length(path: &Path, line: usize, key: &str, value: &str) -> Result<Decimal, String> {
    let lower = value.to_ascii_lowercase();
    let (digits, scale) = if let Some(d) = lower.strip_suffix("um") {
        (d, Decimal::ONE)
    } else if let Some(d) = lower.strip_suffix('u') {
        (d, Decimal::ONE)
    } else if let Some(d) = lower.strip_suffix('n') {
        (d, Decimal::new(1, 3))
    } else {
        (lower.as_str(), Decimal::ONE)
    };
    let number = Decimal::from_str(digits)
        .map_err(|_| fail(path, line, &format!("{}={} is not a length", key, value)))?;
    if number <= Decimal::ZERO {
        return Err(fail(path, line, &format!("{}={} must be positive", key, value)));
    }
    Ok((number * scale).normalize())
}

pub fn parse_cdl(path: &Path, text: &str) -> Result<Vec<Subckt>, String> {
    let mut cells: Vec<Subckt> = Vec::new();
    let mut open: Option<Subckt> = None;
    for (line, card) in cards(text) {
        let words: Vec<&str> = card.split_whitespace().collect();
        let head = words[0].to_ascii_uppercase();
        if head == ".SUBCKT" {
            if open.is_some() {
                return Err(fail(path, line, ".SUBCKT inside another .SUBCKT"));
            }
            if words.len() < 2 {
                return Err(fail(path, line, ".SUBCKT without a name"));
            }
            open = Some(Subckt {
                name: words[1].to_string(),
                ports: words[2..].iter().map(|w| w.to_string()).collect(),
                devices: Vec::new(),
                file: path.to_path_buf(),
                line,
            });
        } else if head == ".ENDS" {
            match open.take() {
                Some(cell) => {
                    if let Some(name) = words.get(1) {
                        if *name != cell.name {
                            return Err(fail(path, line, &format!(".ENDS {} closes {}", name, cell.name)));
                        }
                    }
                    cells.push(cell)
                }
                None => return Err(fail(path, line, ".ENDS without .SUBCKT")),
            }
        } else if head.starts_with('M') {
            let cell = open
                .as_mut()
                .ok_or_else(|| fail(path, line, "device outside .SUBCKT"))?;
            let positional: Vec<&str> = words.iter().skip(1).filter(|w| !w.contains('=')).copied().collect();
            if positional.len() != 5 {
                return Err(fail(path, line, "a transistor needs drain, gate, source, body and model"));
            }
            let polarity = match positional[4] {
                NFET_MODEL | SPECIAL_NFET_MODEL => Polarity::N,
                PFET_MODEL => Polarity::P,
                other => {
                    return Err(fail(
                        path,
                        line,
                        &format!("model {} is not {}, {} or {}", other, NFET_MODEL, SPECIAL_NFET_MODEL, PFET_MODEL),
                    ))
                }
            };
            let mut width = None;
            let mut length = None;
            for word in words.iter().filter(|w| w.contains('=')) {
                let (key, value) = word.split_once('=').unwrap();
                match key.to_ascii_lowercase().as_str() {
                    "w" => width = Some(parse_length(path, line, key, value)?),
                    "l" => length = Some(parse_length(path, line, key, value)?),
                    "m" | "mult" | "nf" => {
                        if value != "1" {
                            return Err(fail(path, line, &format!("{} must be 1; draw fingers as devices", word)));
                        }
                    }
                    _ => return Err(fail(path, line, &format!("unknown parameter {}", word))),
                }
            }
            let device = Device {
                name: words[0].to_string(),
                polarity,
                drain: positional[0].to_string(),
                gate: positional[1].to_string(),
                source: positional[2].to_string(),
                body: positional[3].to_string(),
                width: width.ok_or_else(|| fail(path, line, "missing w="))?,
                length: length.ok_or_else(|| fail(path, line, "missing l="))?,
                line,
            };
            let named = model(device.polarity, device.width);
            if positional[4] != named {
                return Err(fail(
                    path,
                    line,
                    &format!(
                        "{} w={} must be written {}, because the combined models bin special_nfet_01v8 below {} um and nfet_01v8 from it",
                        positional[4],
                        device.width,
                        named,
                        special_nfet_below()
                    ),
                ));
            }
            if cell.devices.iter().any(|d| d.name == device.name) {
                return Err(fail(path, line, &format!("device {} named twice", device.name)));
            }
            cell.devices.push(device);
        } else {
            return Err(fail(path, line, &format!("cannot read '{}'", card)));
        }
    }
    if let Some(cell) = open {
        return Err(fail(path, cell.line, &format!(".SUBCKT {} has no .ENDS", cell.name)));
    }
    if cells.is_empty() {
        return Err(fail(path, 1, "no .SUBCKT"));
    }
    Ok(cells)
}

pub fn read_cdl(path: &Path) -> Result<Vec<Subckt>, String> {
    let text = std::fs::read_to_string(path).map_err(|e| format!("{}: {}", path.display(), e))?;
    parse_cdl(path, &text)
}

pub fn read_cell(path: &Path, name: &str) -> Result<Subckt, String> {
    read_cdl(path)?
        .into_iter()
        .find(|c| c.name == name)
        .ok_or_else(|| format!("{}: no .SUBCKT {}", path.display(), name))
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn reads_continuation_and_units() {
        let text = ".SUBCKT inv A VGND VNB VPB VPWR Y\nMN0 Y A VGND VNB sky130_fd_pr__nfet_01v8\n+ w=650n l=0.15u\n.ENDS\n";
        let cells = parse_cdl(Path::new("t.cdl"), text).unwrap();
        assert_eq!(cells[0].devices[0].width, Decimal::new(65, 2));
        assert_eq!(cells[0].devices[0].length, Decimal::new(15, 2));
    }

    #[test]
    fn garbled_line_names_file_and_line() {
        let text = ".SUBCKT x A Y\nMN0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15\nR1 A Y 100\n.ENDS\n";
        let error = parse_cdl(Path::new("bad.cdl"), text).unwrap_err();
        assert!(error.starts_with("bad.cdl:3:"), "{}", error);
    }

    #[test]
    fn short_device_and_missing_ends_fail() {
        let error = parse_cdl(Path::new("s.cdl"), ".SUBCKT x A\nMN0 Y A VGND sky130_fd_pr__nfet_01v8 w=1 l=0.15\n.ENDS\n").unwrap_err();
        assert!(error.starts_with("s.cdl:2:"), "{}", error);
        let error = parse_cdl(Path::new("e.cdl"), ".SUBCKT x A\n").unwrap_err();
        assert!(error.starts_with("e.cdl:1:"), "{}", error);
        let error = parse_cdl(Path::new("w.cdl"), ".SUBCKT x A\nMN0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=abc l=0.15\n.ENDS\n").unwrap_err();
        assert!(error.contains("w.cdl:2:") && error.contains("not a length"), "{}", error);
    }

    #[test]
    fn unknown_model_fails() {
        let error = parse_cdl(Path::new("m.cdl"), ".SUBCKT x A\nMN0 Y A VGND VNB nokit_nfet w=1 l=0.15\n.ENDS\n").unwrap_err();
        assert!(error.contains("m.cdl:2:") && error.contains("nokit_nfet"), "{}", error);
    }

    fn nfet(model: &str, width: &str) -> Result<Vec<Subckt>, String> {
        parse_cdl(Path::new("n.cdl"), &format!(".SUBCKT x A Y\n* narrow\nMN0 Y A VGND VNB {} w={} l=0.15\n.ENDS\n", model, width))
    }

    #[test]
    fn narrow_nfet_is_special_nfet() {
        for (model, width) in [(SPECIAL_NFET_MODEL, "0.36"), (SPECIAL_NFET_MODEL, "0.415"), (NFET_MODEL, "0.42"), (NFET_MODEL, "420n")] {
            let cells = nfet(model, width).unwrap_or_else(|e| panic!("{} w={}: {}", model, width, e));
            assert_eq!(cells[0].devices[0].polarity, Polarity::N);
            assert_eq!(super::model(Polarity::N, cells[0].devices[0].width), model);
        }
        for (model, width, named) in [(NFET_MODEL, "0.415", SPECIAL_NFET_MODEL), (NFET_MODEL, "0.36", SPECIAL_NFET_MODEL), (SPECIAL_NFET_MODEL, "0.42", NFET_MODEL), (SPECIAL_NFET_MODEL, "0.65", NFET_MODEL)] {
            let error = nfet(model, width).unwrap_err();
            assert!(error.starts_with("n.cdl:3:") && error.contains(&format!("must be written {}", named)), "{}", error);
        }
        assert_eq!(model(Polarity::P, Decimal::new(36, 2)), PFET_MODEL);
    }

    #[test]
    fn missing_file_names_the_file() {
        let error = read_cdl(Path::new("cells/no_such_cell.cdl")).unwrap_err();
        assert!(error.contains("cells/no_such_cell.cdl"), "{}", error);
    }
}
