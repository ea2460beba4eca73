use std::collections::BTreeMap;
use std::path::{Path, PathBuf};
use std::process::Command;

pub struct Model {
    pub values: BTreeMap<String, String>,
    pub file: PathBuf,
}

impl Model {
    pub fn int(&self, name: &str) -> Result<i64, String> {
        let text = self.values.get(name).ok_or_else(|| format!("{}: no value for {}", self.file.display(), name))?;
        text.parse().map_err(|_| format!("{}: {} = {} is not an integer", self.file.display(), name, text))
    }

    // z3 leaves out constants that no assertion constrains; those read as false
    pub fn bool(&self, name: &str) -> Result<bool, String> {
        match self.values.get(name).map(|s| s.as_str()) {
            Some("true") => Ok(true),
            Some("false") | None => Ok(false),
            Some(other) => Err(format!("{}: {} = {} is not a Boolean", self.file.display(), name, other)),
        }
    }
}

pub fn parse_model(file: &Path, text: &str) -> Result<Model, String> {
    let mut values = BTreeMap::new();
    for (index, line) in text.lines().enumerate() {
        let mut words = line.split_whitespace();
        match (words.next(), words.next(), words.next()) {
            (Some(name), Some(value), None) => {
                values.insert(name.to_string(), value.to_string());
            }
            _ => return Err(format!("{}:{}: cannot read '{}'", file.display(), index + 1, line)),
        }
    }
    Ok(Model { values, file: file.to_path_buf() })
}

pub fn python() -> String {
    std::env::var("RESTICK_PYTHON").unwrap_or_else(|_| "build/venv/bin/python".to_string())
}

pub fn runner() -> String {
    std::env::var("RESTICK_SMT").unwrap_or_else(|_| "python/restick_smt.py".to_string())
}

// Runs the z3 runner; unsat, unknown or an exhausted rlimit are errors that name the problem file
pub fn solve(problem: &Path, rlimit: u64) -> Result<Model, String> {
    let model_path = problem.with_extension("model");
    let _ = std::fs::remove_file(&model_path);
    let output = Command::new(python())
        .arg(runner())
        .arg(problem)
        .arg(&model_path)
        .arg("--rlimit")
        .arg(rlimit.to_string())
        .output()
        .map_err(|e| format!("{}: cannot start the z3 runner {} {}: {}", problem.display(), python(), runner(), e))?;
    if !output.status.success() {
        let stderr = String::from_utf8_lossy(&output.stderr);
        return Err(format!(
            "{}: z3 runner failed ({}): {}",
            problem.display(),
            output.status,
            stderr.trim()
        ));
    }
    let text = std::fs::read_to_string(&model_path).map_err(|e| format!("{}: {}", model_path.display(), e))?;
    parse_model(&model_path, &text)
}

#[cfg(test)]
mod tests {
    use super::*;

    fn problem(name: &str, text: &str) -> PathBuf {
        let dir = PathBuf::from("build/test/smt");
        std::fs::create_dir_all(&dir).unwrap();
        let path = dir.join(name);
        std::fs::write(&path, text).unwrap();
        path
    }

    #[test]
    fn runner_solves_and_minimises() {
        let p = problem("sat.smt2", "(declare-const x Int)\n(assert (> x 2))\n(minimize x)\n");
        let model = solve(&p, 100_000).unwrap();
        assert_eq!(model.int("x").unwrap(), 3);
    }

    #[test]
    fn runner_fails_on_unsat() {
        let p = problem("unsat.smt2", "(declare-const x Int)\n(assert (> x 2))\n(assert (< x 1))\n");
        let error = solve(&p, 100_000).err().unwrap();
        assert!(error.contains("unsat.smt2") && error.contains("unsat"), "{}", error);
    }

    #[test]
    fn runner_fails_on_exhausted_rlimit() {
        let p = problem("limit.smt2", "(declare-const x Int)\n(assert (> x 2))\n(minimize x)\n");
        let error = solve(&p, 5).err().unwrap();
        assert!(error.contains("limit.smt2") && error.contains("unknown"), "{}", error);
    }

    #[test]
    fn runner_fails_on_garbled_problem() {
        let p = problem("garbled.smt2", "(declare-const x Int\n");
        assert!(solve(&p, 100_000).err().unwrap().contains("garbled.smt2"));
    }

    #[test]
    fn garbled_model_line_fails() {
        assert!(parse_model(Path::new("m.model"), "x 1 2\n").is_err());
        assert!(parse_model(Path::new("m.model"), "x 1\n").unwrap().bool("x").is_err());
    }
}
