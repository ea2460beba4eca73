#!/usr/bin/env python3
"""Solve restick SMT-LIB2 problems with z3, in turn, and write each model as 'name value' lines."""

import argparse
import sys

import z3

SEED = 7
EXIT_SAT, EXIT_UNSAT, EXIT_UNKNOWN, EXIT_INPUT, EXIT_RLIMIT = 0, 1, 2, 3, 4
STATUS = {EXIT_SAT: "sat", EXIT_UNSAT: "unsat", EXIT_UNKNOWN: "unknown", EXIT_INPUT: "input", EXIT_RLIMIT: "rlimit"}


def value_text(value):
    if z3.is_true(value):
        return "true"
    if z3.is_false(value):
        return "false"
    if z3.is_int_value(value):
        return str(value.as_long())
    if z3.is_rational_value(value) and value.denominator_as_long() == 1:
        return str(value.numerator_as_long())
    raise ValueError(f"unexpected value {value}")


def rlimit_ran_out(solver, reason, rlimit):
    # z3's optimiser reported an exhausted rlimit as "canceled", and with an rlimit of a few steps
    # as "unknown"; the step count tells that case apart from a real unknown
    if reason in ("canceled", "max. resource limit exceeded", "resource limits reached"):
        return True
    if reason != "unknown":
        return False
    statistics = solver.statistics()
    count = statistics.get_key_value("rlimit count") if "rlimit count" in statistics.keys() else 0
    return count >= rlimit


def solve(problem, model_path, rlimit):
    # a context of its own, so that each problem starts from the same state and its own step count
    solver = z3.Optimize(ctx=z3.Context())
    try:
        with open(problem, encoding="utf-8") as handle:
            text = handle.read()
        solver.from_string(text)
    except (OSError, z3.Z3Exception) as error:
        print(f"restick_smt: {problem}: cannot read the problem: {error}", file=sys.stderr)
        return EXIT_INPUT

    result = solver.check()
    if result == z3.unsat:
        print(f"restick_smt: {problem}: unsat", file=sys.stderr)
        return EXIT_UNSAT
    if result != z3.sat:
        reason = solver.reason_unknown()
        if rlimit_ran_out(solver, reason, rlimit):
            print(f"restick_smt: {problem}: the rlimit of {rlimit} steps ran out ({reason})", file=sys.stderr)
            return EXIT_RLIMIT
        print(f"restick_smt: {problem}: unknown ({reason}) within rlimit {rlimit}", file=sys.stderr)
        return EXIT_UNKNOWN

    model = solver.model()
    lines = []
    for declaration in model.decls():
        lines.append(f"{declaration.name()} {value_text(model[declaration])}")
    for index, objective in enumerate(solver.objectives()):
        lines.append(f"objective{index} {value_text(model.eval(objective, model_completion=True))}")
    lines.sort()
    with open(model_path, "w", encoding="utf-8") as handle:
        handle.write("\n".join(lines) + "\n")
    return EXIT_SAT


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("files", nargs="+", metavar="PROBLEM MODEL", help="pairs of a problem file and its model file")
    parser.add_argument("--rlimit", type=int, required=True, help="z3 resource limit of each problem, in z3's own steps")
    args = parser.parse_args()
    if args.rlimit <= 0 or len(args.files) % 2:
        print("restick_smt: needs a positive rlimit and pairs of problem and model files", file=sys.stderr)
        return EXIT_INPUT

    # fixed seeds, so the same problem gives the same model on any machine
    z3.set_param("smt.random_seed", SEED)
    z3.set_param("sat.random_seed", SEED)
    z3.set_param("rlimit", args.rlimit)

    # one status line a problem on standard output; the exit code is that of the first failure
    first_failure = EXIT_SAT
    for problem, model_path in zip(args.files[0::2], args.files[1::2]):
        code = solve(problem, model_path, args.rlimit)
        print(f"{STATUS[code]} {problem}", flush=True)
        if first_failure == EXIT_SAT:
            first_failure = code
    return first_failure


if __name__ == "__main__":
    sys.exit(main())
