// Liberty reader, and the delays of one cell's arcs at the point the Verilog model quotes
use std::path::{Path, PathBuf};

// The delay point: an input transition of index_1 and the first load of index_2 at or above LOAD_PF
pub const TRANSITION_NS: f64 = 0.0531329;
pub const TRANSITION_TOLERANCE: f64 = 1e-6;
pub const LOAD_PF: f64 = 0.005;

#[derive(Debug, Clone)]
pub struct Group {
    pub kind: String,
    pub args: Vec<String>,
    pub line: usize,
    pub attributes: Vec<Attribute>,
    pub groups: Vec<Group>,
}

// A simple attribute holds one value, a complex one its arguments
#[derive(Debug, Clone)]
pub struct Attribute {
    pub name: String,
    pub values: Vec<String>,
    pub line: usize,
}

impl Group {
    pub fn name(&self) -> &str {
        self.args.first().map_or("", |a| a.as_str())
    }

    pub fn groups<'a>(&'a self, kind: &'a str) -> impl Iterator<Item = &'a Group> + 'a {
        self.groups.iter().filter(move |g| g.kind == kind)
    }

    pub fn attribute(&self, name: &str) -> Option<&Attribute> {
        self.attributes.iter().find(|a| a.name == name)
    }

    pub fn value(&self, name: &str) -> Option<&str> {
        self.attribute(name).and_then(|a| a.values.first()).map(|v| v.as_str())
    }
}

#[derive(Debug, Clone, PartialEq)]
enum Token {
    Word(String),
    Text(String),
    Mark(char),
}

impl Token {
    fn describe(&self) -> String {
        match self {
            Token::Word(w) => format!("'{}'", w),
            Token::Text(t) => format!("\"{}\"", t),
            Token::Mark(c) => format!("'{}'", c),
        }
    }
}

const MARKS: &str = "(){}:;,";

// A backslash, then nothing but blanks to the line end
fn continuation(chars: &[char], at: usize) -> Option<usize> {
    if chars.get(at) != Some(&'\\') {
        return None;
    }
    let mut next = at + 1;
    while matches!(chars.get(next), Some(' ' | '\t' | '\r')) {
        next += 1;
    }
    match chars.get(next) {
        Some('\n') => Some(next + 1),
        None => Some(next),
        _ => None,
    }
}

fn tokens(path: &Path, text: &str) -> Result<Vec<(Token, usize)>, String> {
    let chars: Vec<char> = text.chars().collect();
    let mut out = Vec::new();
    let mut line = 1;
    let mut i = 0;
    while i < chars.len() {
        let c = chars[i];
        if c == '\n' {
            line += 1;
            i += 1;
        } else if c.is_whitespace() {
            i += 1;
        } else if let Some(next) = continuation(&chars, i) {
            line += 1;
            i = next;
        } else if c == '/' && chars.get(i + 1) == Some(&'*') {
            let start = line;
            i += 2;
            loop {
                match chars.get(i) {
                    None => return Err(format!("{}:{}: comment is never closed", path.display(), start)),
                    Some('*') if chars.get(i + 1) == Some(&'/') => break,
                    Some('\n') => line += 1,
                    _ => {}
                }
                i += 1;
            }
            i += 2;
        } else if c == '"' {
            let start = line;
            let mut value = String::new();
            i += 1;
            loop {
                match chars.get(i) {
                    None => return Err(format!("{}:{}: string is never closed", path.display(), start)),
                    Some('"') => break,
                    Some('\\') if continuation(&chars, i).is_some() => {
                        line += 1;
                        i = continuation(&chars, i).unwrap();
                        continue;
                    }
                    Some('\\') if chars.get(i + 1) == Some(&'"') => {
                        value.push('"');
                        i += 1;
                    }
                    Some(&other) => {
                        if other == '\n' {
                            line += 1;
                        }
                        value.push(other);
                    }
                }
                i += 1;
            }
            out.push((Token::Text(value), start));
            i += 1;
        } else if MARKS.contains(c) {
            out.push((Token::Mark(c), line));
            i += 1;
        } else {
            let start = i;
            while i < chars.len() {
                let d = chars[i];
                let comment = d == '/' && chars.get(i + 1) == Some(&'*');
                if d.is_whitespace() || MARKS.contains(d) || d == '"' || comment || continuation(&chars, i).is_some() {
                    break;
                }
                i += 1;
            }
            out.push((Token::Word(chars[start..i].iter().collect()), line));
        }
    }
    Ok(out)
}

struct Parser<'a> {
    path: &'a Path,
    tokens: Vec<(Token, usize)>,
    at: usize,
}

impl Parser<'_> {
    fn peek(&self) -> Option<&Token> {
        self.tokens.get(self.at).map(|(t, _)| t)
    }

    fn line(&self) -> usize {
        self.tokens.get(self.at).or(self.tokens.last()).map_or(1, |(_, l)| *l)
    }

    fn error(&self, what: &str) -> String {
        format!("{}:{}: {}", self.path.display(), self.line(), what)
    }

    // A value is a quoted string or a bare word
    fn value(&mut self, after: &str) -> Result<String, String> {
        match self.peek().cloned() {
            Some(Token::Word(v) | Token::Text(v)) => {
                self.at += 1;
                Ok(v)
            }
            Some(other) => Err(self.error(&format!("expected a value after {}, found {}", after, other.describe()))),
            None => Err(self.error(&format!("file ends after {}", after))),
        }
    }

    // Statements up to the closing brace of the group opened at `open`, or to the file end
    fn body(&mut self, group: &mut Group, open: Option<usize>) -> Result<(), String> {
        loop {
            let line = self.line();
            let name = match self.peek().cloned() {
                None => match open {
                    Some(opened) => {
                        return Err(format!("{}:{}: group {} is never closed", self.path.display(), opened, group.kind));
                    }
                    None => return Ok(()),
                },
                Some(Token::Mark('}')) if open.is_some() => {
                    self.at += 1;
                    return Ok(());
                }
                Some(Token::Mark(';')) => {
                    self.at += 1;
                    continue;
                }
                Some(Token::Word(name)) => name,
                Some(other) => return Err(self.error(&format!("expected an attribute or group name, found {}", other.describe()))),
            };
            self.at += 1;

            match self.peek() {
                Some(Token::Mark(':')) => {
                    self.at += 1;
                    let value = self.value(&format!("{} :", name))?;
                    if self.peek() == Some(&Token::Mark(';')) {
                        self.at += 1;
                    }
                    group.attributes.push(Attribute { name, values: vec![value], line });
                }
                Some(Token::Mark('(')) => {
                    self.at += 1;
                    let mut args = Vec::new();
                    loop {
                        match self.peek() {
                            Some(Token::Mark(')')) => break,
                            Some(Token::Mark(',')) => self.at += 1,
                            _ => args.push(self.value(&format!("{} (", name))?),
                        }
                    }
                    self.at += 1;
                    if self.peek() == Some(&Token::Mark('{')) {
                        self.at += 1;
                        let mut inner = Group { kind: name, args, line, attributes: Vec::new(), groups: Vec::new() };
                        self.body(&mut inner, Some(line))?;
                        group.groups.push(inner);
                    } else {
                        if self.peek() == Some(&Token::Mark(';')) {
                            self.at += 1;
                        }
                        group.attributes.push(Attribute { name, values: args, line });
                    }
                }
                Some(other) => return Err(self.error(&format!("expected ':' or '(' after {}, found {}", name, other.describe()))),
                None => return Err(self.error(&format!("file ends after {}", name))),
            }
        }
    }
}

// The whole file as one unnamed group around its top-level statements
pub fn parse(path: &Path, text: &str) -> Result<Group, String> {
    let mut parser = Parser { path, tokens: tokens(path, text)?, at: 0 };
    let mut top = Group { kind: String::new(), args: Vec::new(), line: 1, attributes: Vec::new(), groups: Vec::new() };
    parser.body(&mut top, None)?;
    Ok(top)
}

// A number with its text as printed, so that a delay can be copied to the last digit
#[derive(Debug, Clone, PartialEq)]
pub struct Number {
    pub text: String,
    pub value: f64,
}

fn number(text: &str) -> Result<Number, String> {
    let text = text.trim();
    let value: f64 = text.parse().map_err(|_| format!("'{}' is no number", text))?;
    if !value.is_finite() {
        return Err(format!("'{}' is not finite", text));
    }
    Ok(Number { text: text.to_string(), value })
}

fn numbers(values: &[String]) -> Result<Vec<Number>, String> {
    values.iter().flat_map(|v| v.split(',')).map(number).collect()
}

#[derive(Debug, Clone, Copy, PartialEq)]
pub enum Sense {
    Negative,
    Positive,
    Non,
}

impl Sense {
    // The Verilog path operator
    pub fn path(self) -> &'static str {
        match self {
            Sense::Negative => "-=>",
            Sense::Positive => "+=>",
            Sense::Non => "=>",
        }
    }
}

// One table entry at the delay point, with the index values it sits at
#[derive(Debug, Clone, PartialEq)]
pub struct Entry {
    pub delay: String,
    pub transition: String,
    pub load: String,
}

#[derive(Debug, Clone)]
pub struct Arc {
    pub input: String,
    pub sense: Sense,
    pub rise: Entry,
    pub fall: Entry,
}

#[derive(Debug, Clone)]
pub struct CellTiming {
    pub output: String,
    pub inputs: Vec<String>,
    pub arcs: Vec<Arc>,
}

#[derive(Debug)]
pub struct Library {
    pub path: PathBuf,
    pub name: String,
    library: Group,
}

pub fn read(path: &Path) -> Result<Library, String> {
    let text = std::fs::read_to_string(path).map_err(|e| format!("{}: {}", path.display(), e))?;
    let top = parse(path, &text)?;
    let mut libraries = top.groups("library");
    let library = libraries.next().ok_or_else(|| format!("{}: holds no library group", path.display()))?;
    if let Some(other) = libraries.next() {
        return Err(format!("{}:{}: a second library group, after the one at line {}", path.display(), other.line, library.line));
    }
    let at = |line: usize| format!("{}:{}", path.display(), line);

    // Delays are copied as printed, so the units must be those of the model's timescale and of LOAD_PF
    if let Some(unit) = library.attribute("time_unit")
        && unit.values.first().map(|v| v.trim()) != Some("1ns")
    {
        return Err(format!("{}: time_unit is {}, but the Verilog model's timescale is 1ns", at(unit.line), unit.values.join(", ")));
    }
    let unit = library
        .attribute("capacitive_load_unit")
        .ok_or_else(|| format!("{}: library {} has no capacitive_load_unit", at(library.line), library.name()))?;
    let scale = unit.values.first().map(|v| number(v));
    let picofarad = matches!(scale, Some(Ok(Number { value, .. })) if value == 1.0)
        && unit.values.len() == 2
        && unit.values[1].trim().eq_ignore_ascii_case("pf");
    if !picofarad {
        return Err(format!("{}: capacitive_load_unit is ({}), and restick reads loads in units of 1 pF only", at(unit.line), unit.values.join(", ")));
    }

    Ok(Library { path: path.to_path_buf(), name: library.name().to_string(), library: library.clone() })
}

struct Table {
    index_1: Vec<Number>,
    index_2: Vec<Number>,
    values: Vec<Vec<Number>>,
}

impl Library {
    fn at(&self, line: usize) -> String {
        format!("{}:{}", self.path.display(), line)
    }

    fn template(&self, name: &str) -> Option<&Group> {
        self.library.groups("lu_table_template").find(|t| t.name() == name)
    }

    // The index comes from the table, or else from its template
    fn index(&self, table: &Group, name: &str) -> Result<Vec<Number>, String> {
        let template = self.template(table.name());
        let attribute = table
            .attribute(name)
            .or_else(|| template.and_then(|t| t.attribute(name)))
            .ok_or_else(|| format!("{}: {} table has no {}, nor has its template", self.at(table.line), table.kind, name))?;
        let index = numbers(&attribute.values).map_err(|e| format!("{}: {} of {}: {}", self.at(attribute.line), name, table.kind, e))?;
        if index.is_empty() || index.windows(2).any(|w| w[0].value >= w[1].value) {
            return Err(format!("{}: {} of {} does not ascend", self.at(attribute.line), name, table.kind));
        }
        Ok(index)
    }

    fn table(&self, table: &Group) -> Result<Table, String> {
        if let Some(template) = self.template(table.name()) {
            let variables = [template.value("variable_1"), template.value("variable_2")];
            if variables != [Some("input_net_transition"), Some("total_output_net_capacitance")] {
                return Err(format!(
                    "{}: template {} does not have variable_1 input_net_transition and variable_2 total_output_net_capacitance",
                    self.at(template.line),
                    template.name()
                ));
            }
        }
        let index_1 = self.index(table, "index_1")?;
        let index_2 = self.index(table, "index_2")?;
        let values = table.attribute("values").ok_or_else(|| format!("{}: {} table has no values", self.at(table.line), table.kind))?;
        if values.values.len() != index_1.len() {
            return Err(format!(
                "{}: values of {} has {} rows, but index_1 has {} values",
                self.at(values.line),
                table.kind,
                values.values.len(),
                index_1.len()
            ));
        }
        let mut rows = Vec::new();
        for (index, row) in values.values.iter().enumerate() {
            let row = numbers(std::slice::from_ref(row)).map_err(|e| format!("{}: values of {}, row {}: {}", self.at(values.line), table.kind, index + 1, e))?;
            if row.len() != index_2.len() {
                return Err(format!(
                    "{}: values of {}, row {} has {} numbers, but index_2 has {} values",
                    self.at(values.line),
                    table.kind,
                    index + 1,
                    row.len(),
                    index_2.len()
                ));
            }
            rows.push(row);
        }
        Ok(Table { index_1, index_2, values: rows })
    }

    fn entry(&self, timing: &Group, kind: &str) -> Result<Entry, String> {
        let mut found = timing.groups(kind);
        let group = found.next().ok_or_else(|| format!("{}: timing group has no {} table", self.at(timing.line), kind))?;
        if let Some(second) = found.next() {
            return Err(format!("{}: a second {} table in the timing group at line {}", self.at(second.line), kind, timing.line));
        }
        let table = self.table(group)?;
        let row = table
            .index_1
            .iter()
            .position(|i| (i.value - TRANSITION_NS).abs() <= TRANSITION_TOLERANCE * TRANSITION_NS)
            .ok_or_else(|| format!("{}: index_1 of {} has no input transition of {} ns", self.at(group.line), kind, TRANSITION_NS))?;
        let column = table
            .index_2
            .iter()
            .position(|i| i.value >= LOAD_PF)
            .ok_or_else(|| format!("{}: index_2 of {} has no load at or above {} pF", self.at(group.line), kind, LOAD_PF))?;
        Ok(Entry {
            delay: table.values[row][column].text.clone(),
            transition: table.index_1[row].text.clone(),
            load: table.index_2[column].text.clone(),
        })
    }

    // Every input has exactly one timing group on the output, and its arc is listed in input pin order
    pub fn timing(&self, cell_name: &str) -> Result<CellTiming, String> {
        let mut cells = self.library.groups("cell").filter(|c| c.name() == cell_name);
        let cell = cells.next().ok_or_else(|| format!("{}: library {} has no cell {}", self.path.display(), self.name, cell_name))?;
        if let Some(second) = cells.next() {
            return Err(format!("{}: cell {} again, after line {}", self.at(second.line), cell_name, cell.line));
        }

        // pins by direction; one pin group may name several pins
        let mut inputs = Vec::new();
        let mut outputs = Vec::new();
        for pin in cell.groups("pin") {
            let direction = pin.value("direction").ok_or_else(|| format!("{}: pin {} has no direction", self.at(pin.line), pin.args.join(", ")))?;
            for name in &pin.args {
                match direction {
                    "input" => inputs.push(name.clone()),
                    "output" => outputs.push((name.clone(), pin)),
                    "internal" => {}
                    other => return Err(format!("{}: pin {} has direction {}, and the model takes inputs and one output", self.at(pin.line), name, other)),
                }
            }
        }
        let (output, pin) = match outputs.as_slice() {
            [one] => one.clone(),
            [] => return Err(format!("{}: cell {} has no output pin", self.at(cell.line), cell_name)),
            more => return Err(format!("{}: cell {} has {} output pins, and the model has one", self.at(cell.line), cell_name, more.len())),
        };

        // timing groups by related pin
        let mut related: Vec<(&str, &Group)> = Vec::new();
        for timing in pin.groups("timing") {
            let pins = timing.value("related_pin").ok_or_else(|| format!("{}: timing group of pin {} has no related_pin", self.at(timing.line), output))?;
            if let Some(kind) = timing.value("timing_type").filter(|t| *t != "combinational") {
                return Err(format!("{}: timing_type {} on pin {}, and the model has combinational arcs only", self.at(timing.line), kind, output));
            }
            for name in pins.split_whitespace() {
                if !inputs.iter().any(|i| i == name) {
                    return Err(format!("{}: related_pin {} is no input pin of {}", self.at(timing.line), name, cell_name));
                }
                related.push((name, timing));
            }
        }

        let mut arcs = Vec::new();
        for input in &inputs {
            let groups: Vec<&Group> = related.iter().filter(|(name, _)| name == input).map(|(_, g)| *g).collect();
            let timing = match groups.as_slice() {
                [one] => *one,
                [] => return Err(format!("{}: pin {} of {} has no timing group with related_pin {}", self.at(pin.line), output, cell_name, input)),
                more => {
                    let lines: Vec<String> = more.iter().map(|g| g.line.to_string()).collect();
                    return Err(format!(
                        "{}: pin {} of {} has {} timing groups with related_pin {}, at lines {}",
                        self.at(pin.line),
                        output,
                        cell_name,
                        more.len(),
                        input,
                        lines.join(", ")
                    ));
                }
            };
            let sense = match timing.value("timing_sense") {
                Some("negative_unate") => Sense::Negative,
                Some("positive_unate") => Sense::Positive,
                Some("non_unate") => Sense::Non,
                Some(other) => return Err(format!("{}: timing_sense {} of the arc from {} is unknown", self.at(timing.line), other, input)),
                None => return Err(format!("{}: the arc from {} has no timing_sense", self.at(timing.line), input)),
            };
            arcs.push(Arc { input: input.clone(), sense, rise: self.entry(timing, "cell_rise")?, fall: self.entry(timing, "cell_fall")? });
        }
        Ok(CellTiming { output, inputs, arcs })
    }
}

// A Liberty in our characteriser's layout with every table entry distinct. An entry's digits are its
// arc, its table (1 cell_rise, 2 cell_fall, 3 rise_transition, 4 fall_transition), its row and its
// column, so 2.134000 is the second arc's cell_rise at row 3 and column 4, counting from 0.
#[cfg(test)]
pub mod sample {
    pub const INDEX_1: &str = "0.0100000000, 0.0230506000, 0.0531329000, 0.1224745000, 0.2823108000, 0.6507428000, 1.5000000000";
    pub const INDEX_2: &str = "0.0005000000, 0.0011663880, 0.0027209210, 0.0063472980, 0.0148068200, 0.0345409900, 0.0805763800";

    pub fn table(kind: &str, code: &str, index_1: &str, index_2: &str) -> String {
        let columns = index_2.split(',').count();
        let rows: Vec<String> = (0..index_1.split(',').count())
            .map(|row| {
                let entries: Vec<String> = (0..columns).map(|column| format!("{}{}{}000", code, row, column)).collect();
                format!("\"{}\"", entries.join(", "))
            })
            .collect();
        format!(
            "                {} (\"delay_7x7\") {{\n                    index_1(\"{}\");\n                    index_2(\"{}\");\n                    values({});\n                }}\n",
            kind,
            index_1,
            index_2,
            rows.join(", \\\n                        ")
        )
    }

    pub fn arc(input: &str, sense: &str, number: usize, index_1: &str, index_2: &str) -> String {
        let mut s = format!(
            "            timing () {{\n                related_pin : \"{}\";\n                timing_sense : \"{}\";\n                timing_type : \"combinational\";\n",
            input, sense
        );
        for (code, kind) in ["cell_rise", "cell_fall", "rise_transition", "fall_transition"].iter().enumerate() {
            s.push_str(&table(kind, &format!("{}.{}", number, code + 1), index_1, index_2));
        }
        s.push_str("            }\n");
        s
    }

    pub fn library(cell: &str, inputs: &[&str], function: &str, arcs: &[String]) -> String {
        let mut s = String::from(
            "/* restick__tt_025C_1v80: written by a test\n   in our characteriser's layout */\nlibrary (\"restick__tt_025C_1v80\") {\n    time_unit : \"1ns\";\n    capacitive_load_unit(1.0000000000, \"pf\");\n    lu_table_template (\"delay_7x7\") {\n        variable_1 : \"input_net_transition\";\n        variable_2 : \"total_output_net_capacitance\";\n        index_1(\"1, 2, 3, 4, 5, 6, 7\");\n        index_2(\"1, 2, 3, 4, 5, 6, 7\");\n    }\n",
        );
        s.push_str(&format!("    cell (\"{}\") {{\n        area : 6.2560000000;\n", cell));
        for input in inputs {
            s.push_str(&format!("        pin (\"{}\") {{\n            capacitance : 0.0023350000;\n            direction : \"input\";\n        }}\n", input));
        }
        s.push_str(&format!("        pin (\"Y\") {{\n            direction : \"output\";\n            function : \"{}\";\n", function));
        for arc in arcs {
            s.push_str(arc);
        }
        s.push_str("        }\n    }\n}\n");
        s
    }

    // Every input's arc on the usual indexes, numbered from 1 in order
    pub fn plain(cell: &str, function: &str, arcs: &[(&str, &str)]) -> String {
        let inputs: Vec<&str> = arcs.iter().map(|(input, _)| *input).collect();
        let tables: Vec<String> = arcs.iter().enumerate().map(|(n, (input, sense))| arc(input, sense, n + 1, INDEX_1, INDEX_2)).collect();
        library(cell, &inputs, function, &tables)
    }
}

#[cfg(test)]
mod tests {
    use super::sample::*;
    use super::*;

    fn read_text(test: &str, text: &str) -> Result<Library, String> {
        let path = crate::test_folder(&format!("liberty/{}", test)).join("tt.lib");
        std::fs::write(&path, text).unwrap();
        read(&path)
    }

    const OAI21: &str = "!((A1 | A2) & B1)";

    fn oai21() -> String {
        plain("re_oai21_1", OAI21, &[("A1", "negative_unate"), ("A2", "negative_unate"), ("B1", "negative_unate")])
    }

    fn timing_error(test: &str, text: &str) -> String {
        match read_text(test, text).and_then(|l| l.timing("re_oai21_1")) {
            Ok(_) => panic!("{}: no error", test),
            Err(e) => {
                assert!(e.contains("tt.lib"), "{}: {}", test, e);
                e
            }
        }
    }

    #[test]
    fn reads_the_entry_at_the_point() {
        let timing = read_text("point", &oai21()).unwrap().timing("re_oai21_1").unwrap();
        assert_eq!(timing.output, "Y");
        assert_eq!(timing.inputs, ["A1", "A2", "B1"]);
        let b1 = &timing.arcs[2];
        assert_eq!((b1.input.as_str(), b1.sense), ("B1", Sense::Negative));

        // row 2 is 0.0531329 ns and column 3 the first load at or above 0.005 pF
        assert_eq!(b1.rise, Entry { delay: "3.123000".into(), transition: "0.0531329000".into(), load: "0.0063472980".into() });
        assert_eq!(b1.fall.delay, "3.223000");
        assert_eq!(timing.arcs[0].rise.delay, "1.123000");
        assert_eq!(timing.arcs[1].fall.delay, "2.223000");
    }

    // A point inserted below 0.005 pF and below the transition moves the entry, and a load of exactly
    // 0.005 pF is taken itself
    #[test]
    fn inserted_points_move_the_entry() {
        let index_1 = "0.0100000000, 0.0230506000, 0.0400000000, 0.0531329000, 0.1224745000, 0.2823108000, 0.6507428000, 1.5000000000";
        let below = "0.0005000000, 0.0011663880, 0.0027209210, 0.0040000000, 0.0063472980, 0.0148068200, 0.0345409900, 0.0805763800";
        let exact = "0.0005000000, 0.0011663880, 0.0027209210, 0.0050000000, 0.0063472980, 0.0148068200, 0.0345409900, 0.0805763800";
        let arcs = [
            arc("A1", "negative_unate", 1, INDEX_1, below),
            arc("A2", "negative_unate", 2, index_1, INDEX_2),
            arc("B1", "negative_unate", 3, INDEX_1, exact),
        ];
        let timing = read_text("inserted", &library("re_oai21_1", &["A1", "A2", "B1"], OAI21, &arcs)).unwrap().timing("re_oai21_1").unwrap();
        let delays: Vec<(&str, &str)> = timing.arcs.iter().map(|a| (a.rise.delay.as_str(), a.fall.delay.as_str())).collect();
        assert_eq!(delays, [("1.124000", "1.224000"), ("2.133000", "2.233000"), ("3.123000", "3.223000")]);
        assert_eq!(timing.arcs[2].rise.load, "0.0050000000");
        assert_eq!(timing.arcs[1].fall.transition, "0.0531329000");
    }

    // The transition matches within a relative 1e-6, as a writer may print fewer digits
    #[test]
    fn transition_matches_within_tolerance() {
        let near = INDEX_1.replace("0.0531329000", "0.05313292");
        let far = INDEX_1.replace("0.0531329000", "0.0531335");
        let text = oai21().replacen(INDEX_1, &near, 1);
        let timing = read_text("near", &text).unwrap().timing("re_oai21_1").unwrap();
        assert_eq!((timing.arcs[0].rise.delay.as_str(), timing.arcs[0].rise.transition.as_str()), ("1.123000", "0.05313292"));
        let error = timing_error("far", &oai21().replacen(INDEX_1, &far, 1));
        assert!(error.contains("index_1 of cell_rise has no input transition of 0.0531329 ns"), "{}", error);
    }

    #[test]
    fn senses_are_read() {
        let text = plain("re_x", "A", &[("A", "negative_unate"), ("B", "positive_unate"), ("S", "non_unate")]);
        let timing = read_text("senses", &text).unwrap().timing("re_x").unwrap();
        let paths: Vec<&str> = timing.arcs.iter().map(|a| a.sense.path()).collect();
        assert_eq!(paths, ["-=>", "+=>", "=>"]);
    }

    #[test]
    fn faults_are_refused() {
        let text = oai21();
        let last_row = ", \\\n                        \"1.160000, 1.161000, 1.162000, 1.163000, 1.164000, 1.165000, 1.166000\"";
        let two_arcs = library(
            "re_oai21_1",
            &["A1", "A2", "B1"],
            OAI21,
            &[arc("A1", "negative_unate", 1, INDEX_1, INDEX_2), arc("A2", "negative_unate", 2, INDEX_1, INDEX_2)],
        );
        let cases = [
            ("missing_arc", two_arcs, "pin Y of re_oai21_1 has no timing group with related_pin B1"),
            ("garbled", text.replacen("1.123000", "1.12x3000", 1), "values of cell_rise, row 3: '1.12x3000' is no number"),
            ("not_finite", text.replacen("2.201000", "inf", 1), "values of cell_fall, row 1: 'inf' is not finite"),
            ("garbled_index", text.replacen("0.0027209210", "0.00272.9210", 1), "index_2 of cell_rise: '0.00272.9210' is no number"),
            ("short_row", text.replacen(", 1.136000", "", 1), "values of cell_rise, row 4 has 6 numbers, but index_2 has 7 values"),
            ("rows", text.replacen(last_row, "", 1), "values of cell_rise has 6 rows, but index_1 has 7 values"),
            ("no_transition", text.replacen("0.0531329000", "0.0531000000", 1), "index_1 of cell_rise has no input transition of 0.0531329 ns"),
            ("no_load", text.replacen(INDEX_2, "0.0005, 0.001, 0.002, 0.003, 0.004, 0.0045, 0.0049", 1), "index_2 of cell_rise has no load at or above 0.005 pF"),
            ("sense", text.replacen("negative_unate", "rising_edge", 1), "timing_sense rising_edge of the arc from A1 is unknown"),
            ("no_table", text.replacen("cell_fall", "cell_fell", 1), "timing group has no cell_fall table"),
            ("no_output", text.replace("direction : \"output\"", "direction : \"input\""), "cell re_oai21_1 has no output pin"),
            ("no_cell", text.replace("cell (\"re_oai21_1\")", "cell (\"re_oai21_2\")"), "library restick__tt_025C_1v80 has no cell re_oai21_1"),
            ("foreign_pin", text.replacen("related_pin : \"A1\"", "related_pin : \"C1\"", 1), "related_pin C1 is no input pin of re_oai21_1"),
            ("unit", text.replace("\"1ns\"", "\"1ps\""), "time_unit is 1ps"),
        ];
        for (test, faulty, expected) in cases {
            assert_ne!(faulty, text, "{}: the edit changed nothing", test);
            let error = timing_error(test, &faulty);
            assert!(error.contains(expected), "{}: {}", test, error);
        }

        let error = read(Path::new("build/test/liberty/absent.lib")).unwrap_err();
        assert!(error.starts_with("build/test/liberty/absent.lib: "), "{}", error);
    }

    // The duplicate is a second timing group from A2 beside the first
    #[test]
    fn a_second_arc_from_one_input_is_refused() {
        let arcs = [
            arc("A1", "negative_unate", 1, INDEX_1, INDEX_2),
            arc("A2", "negative_unate", 2, INDEX_1, INDEX_2),
            arc("A2", "negative_unate", 3, INDEX_1, INDEX_2),
            arc("B1", "negative_unate", 4, INDEX_1, INDEX_2),
        ];
        let error = timing_error("second_arc", &library("re_oai21_1", &["A1", "A2", "B1"], OAI21, &arcs));
        assert!(error.contains("pin Y of re_oai21_1 has 2 timing groups with related_pin A2, at lines"), "{}", error);
    }

    #[test]
    fn syntax_is_read() {
        let text = "/* a comment\n   over two lines */ library (lib) { /* inside */\n  bare : 1.5 ;\n  quoted : \"a b\"\n  complex (1, \"pf\") ;\n  list (\"1, 2\", \\\n        \"3, 4\");\n  joined : \"one\\\ntwo\";\n  group (x, y) { inner : z; }\n}\n";
        let top = parse(Path::new("t.lib"), text).unwrap();
        let library = top.groups("library").next().unwrap();
        assert_eq!((library.name(), library.line), ("lib", 2));
        assert_eq!(library.value("bare"), Some("1.5"));
        assert_eq!(library.value("quoted"), Some("a b"));
        assert_eq!(library.attribute("complex").unwrap().values, ["1", "pf"]);
        let list = library.attribute("list").unwrap();
        assert_eq!((list.values.clone(), list.line), (vec!["1, 2".to_string(), "3, 4".to_string()], 6));
        assert_eq!(library.value("joined"), Some("onetwo"));
        let group = library.groups("group").next().unwrap();
        assert_eq!((group.args.clone(), group.line, group.value("inner")), (vec!["x".to_string(), "y".to_string()], 10, Some("z")));

        for (bad, expected) in [
            ("library (a) { x : 1 ;", "t.lib:1: group library is never closed"),
            ("library (a) { /* x }", "t.lib:1: comment is never closed"),
            ("library (a) {\n x : \"1 }", "t.lib:2: string is never closed"),
            ("library (a) {\n x 1 ; }", "t.lib:2: expected ':' or '(' after x"),
            ("library (a) { x : ; }", "expected a value after x :"),
        ] {
            let error = parse(Path::new("t.lib"), bad).unwrap_err();
            assert!(error.contains(expected), "{}: {}", bad, error);
        }
    }
}
