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

// How a solve ended, as the runner's status line tells it
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Failure {
    Unsat,
    Unknown,
    Rlimit,
    Other,
}

#[derive(Clone, Debug)]
pub struct SolveError {
    pub failure: Failure,
    pub message: String,
}

impl SolveError {
    pub fn other(message: String) -> SolveError {
        SolveError { failure: Failure::Other, message }
    }
}

impl From<SolveError> for String {
    fn from(error: SolveError) -> String {
        error.message
    }
}

// Exit codes of python/restick_smt.py, by status
fn exit_code(status: &str) -> Option<i32> {
    ["sat", "unsat", "unknown", "input", "rlimit"].iter().position(|s| *s == status).map(|code| code as i32)
}

// Runs the z3 runner on one problem; unsat, unknown or an exhausted rlimit are errors that name the file
pub fn solve(problem: &Path, rlimit: u64) -> Result<Model, SolveError> {
    solve_all(&[problem], rlimit).pop().unwrap_or_else(|| Err(SolveError::other(format!("{}: no result", problem.display()))))
}

// One runner process for several problems, so z3 is imported once; one result a problem, in order
pub fn solve_all(problems: &[&Path], rlimit: u64) -> Vec<Result<Model, SolveError>> {
    solve_all_with(&runner(), problems, rlimit)
}

fn solve_all_with(runner: &str, problems: &[&Path], rlimit: u64) -> Vec<Result<Model, SolveError>> {
    let everything = |message: String| problems.iter().map(|_| Err(SolveError::other(message.clone()))).collect();
    if problems.is_empty() {
        return Vec::new();
    }
    let mut command = Command::new(python());
    command.arg(runner);
    for problem in problems {
        let _ = std::fs::remove_file(problem.with_extension("model"));
        command.arg(problem).arg(problem.with_extension("model"));
    }
    let output = match command.arg("--rlimit").arg(rlimit.to_string()).output() {
        Ok(output) => output,
        Err(e) => {
            return everything(format!("{}: cannot start the z3 runner {} {}: {}", problems[0].display(), python(), runner, e));
        }
    };
    let stdout = String::from_utf8_lossy(&output.stdout);
    let stderr = String::from_utf8_lossy(&output.stderr);
    let statuses: Vec<(&str, &str)> = stdout.lines().filter_map(|line| line.split_once(' ')).collect();

    // the runner answers every problem in turn and exits with the code of its first failure; a short
    // answer or another exit code means it stopped on the way
    let first_failure = statuses.iter().map(|(status, _)| exit_code(status)).find(|code| *code != Some(0)).unwrap_or(Some(0));
    let answered = statuses.len() == problems.len() && statuses.iter().zip(problems).all(|((_, path), p)| Path::new(path) == *p);
    if !answered || output.status.code() != first_failure {
        return everything(format!(
            "{}: z3 runner failed ({}) after {} of {} problems: {}",
            problems[0].display(),
            output.status,
            statuses.len(),
            problems.len(),
            stderr.trim()
        ));
    }
    statuses
        .iter()
        .zip(problems)
        .map(|((status, _), problem)| {
            let said: Vec<&str> = stderr.lines().filter(|l| l.contains(&*problem.display().to_string())).collect();
            let said = said.join(" ");
            let failure = |failure: Failure, what: String| Err(SolveError { failure, message: format!("{}: {}: {}", problem.display(), what, said) });
            match *status {
                "sat" => {
                    let model_path = problem.with_extension("model");
                    let text = std::fs::read_to_string(&model_path)
                        .map_err(|e| SolveError::other(format!("{}: {}", model_path.display(), e)))?;
                    parse_model(&model_path, &text).map_err(SolveError::other)
                }
                "unsat" => failure(Failure::Unsat, "unsat".to_string()),
                "unknown" => failure(Failure::Unknown, "unknown".to_string()),
                "rlimit" => failure(Failure::Rlimit, format!("the rlimit of {} steps ran out", rlimit)),
                other => failure(Failure::Other, format!("z3 runner says {}", other)),
            }
        })
        .collect()
}

#[cfg(test)]
mod tests {
    use super::*;

    fn problem(folder: &str, name: &str, text: &str) -> PathBuf {
        let path = crate::test_folder(&format!("smt/{}", folder)).join(name);
        std::fs::write(&path, text).unwrap();
        path
    }

    const MINIMISE: &str = "(declare-const x Int)\n(assert (> x 2))\n(minimize x)\n";

    #[test]
    fn runner_solves_and_minimises() {
        let p = problem("sat", "sat.smt2", MINIMISE);
        let model = solve(&p, 100_000).unwrap();
        assert_eq!(model.int("x").unwrap(), 3);
    }

    #[test]
    fn runner_fails_on_unsat() {
        let p = problem("unsat", "unsat.smt2", "(declare-const x Int)\n(assert (> x 2))\n(assert (< x 1))\n");
        let error = solve(&p, 100_000).err().unwrap();
        assert_eq!(error.failure, Failure::Unsat, "{}", error.message);
        assert!(error.message.contains("unsat.smt2"), "{}", error.message);
    }

    // The folder's name holds the word unsat, which must not make an exhausted rlimit read as unsat
    #[test]
    fn runner_fails_on_exhausted_rlimit() {
        let p = problem("unsat_in_path", "limit.smt2", MINIMISE);
        let error = solve(&p, 5).err().unwrap();
        assert_eq!(error.failure, Failure::Rlimit, "{}", error.message);
        assert!(error.message.contains("limit.smt2") && error.message.contains("rlimit of 5 steps ran out"), "{}", error.message);
    }

    #[test]
    fn runner_tells_unknown_from_rlimit() {
        let text = "(set-option :smt.mbqi false)\n(declare-fun f (Int) Int)\n(declare-const a Int)\n\
                    (assert (forall ((x Int)) (> (f x) x)))\n(assert (> (f a) 3))\n";
        let p = problem("unsat_unknown", "quantified.smt2", text);
        let error = solve(&p, 1_000_000).err().unwrap();
        assert_eq!(error.failure, Failure::Unknown, "{}", error.message);
        assert!(error.message.contains("quantified.smt2") && error.message.contains("unknown"), "{}", error.message);
    }

    #[test]
    fn runner_fails_on_garbled_problem() {
        let p = problem("garbled", "garbled.smt2", "(declare-const x Int\n");
        let error = solve(&p, 100_000).err().unwrap();
        assert_eq!(error.failure, Failure::Other, "{}", error.message);
        assert!(error.message.contains("garbled.smt2"), "{}", error.message);
    }

    // Several problems in one runner: each keeps its own result, in order
    #[test]
    fn one_runner_answers_each_problem() {
        let sat = problem("batch", "first.smt2", MINIMISE);
        let unsat = sat.with_file_name("second.smt2");
        std::fs::write(&unsat, "(declare-const x Int)\n(assert (> x 2))\n(assert (< x 1))\n").unwrap();
        let garbled = sat.with_file_name("third.smt2");
        std::fs::write(&garbled, "(declare-const x Int\n").unwrap();
        let results = solve_all(&[&sat, &unsat, &garbled, &sat], 100_000);
        assert_eq!(results.len(), 4);
        assert_eq!(results[0].as_ref().unwrap().int("x").unwrap(), 3);
        assert_eq!(results[1].as_ref().err().unwrap().failure, Failure::Unsat);
        let error = results[2].as_ref().err().unwrap();
        assert!(error.failure == Failure::Other && error.message.contains("third.smt2"), "{}", error.message);
        assert_eq!(results[3].as_ref().unwrap().int("x").unwrap(), 3);
    }

    // A runner that answers every problem but then exits with a code its answers do not give has failed
    #[test]
    fn runner_exit_must_match_its_answers() {
        let p = problem("exit_code", "p.smt2", MINIMISE);
        let fake = p.with_file_name("fake_runner.py");
        let body = "import sys\nfiles = sys.argv[1:-2]\nfor problem in files[0::2]:\n    open(problem[:-5] + '.model', 'w').write('x 3\\n')\n    print('sat ' + problem)\nsys.exit(int(open(files[0][:-5] + '.code').read()))\n";
        std::fs::write(&fake, body).unwrap();
        for (code, fine) in [("0", true), ("1", false), ("139", false)] {
            std::fs::write(p.with_extension("code"), code).unwrap();
            let results = solve_all_with(&fake.display().to_string(), &[&p, &p], 100_000);
            assert_eq!(results.len(), 2);
            for r in &results {
                match r {
                    Ok(model) => assert!(fine && model.int("x").unwrap() == 3, "exit {} passed", code),
                    Err(e) => assert!(!fine && e.message.contains("z3 runner failed"), "exit {}: {}", code, e.message),
                }
            }
        }
    }

    #[test]
    fn missing_runner_fails_every_problem() {
        let p = problem("no_runner", "p.smt2", MINIMISE);
        let results = solve_all_with("build/test/smt/no_runner/absent.py", &[&p, &p], 100_000);
        assert_eq!(results.len(), 2);
        assert!(results.iter().all(|r| r.as_ref().err().is_some_and(|e| e.failure == Failure::Other)));
    }

    #[test]
    fn garbled_model_line_fails() {
        assert!(parse_model(Path::new("m.model"), "x 1 2\n").is_err());
        assert!(parse_model(Path::new("m.model"), "x 1\n").unwrap().bool("x").is_err());
    }
}
