"""Where the time of a CI run goes"""

import argparse
import re
import sys
from pathlib import Path

from sections import SectionError, inserted

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = "benchmarks/ci_time.py"

PARTS = [
    ("device tables (make lut)", r"^ci: make lut took (\d+) s$"),
    ("design (make design)", r"^ci: make design took (\d+) s$"),
    ("tests (make test)", r"^=+ .* in ([\d.]+)s(?: \(.*\))? =+$"),
    ("sign-off (make signoff)", r"^ci: signoff run took (\d+) s$"),
    ("whole run", r"^ci: whole run took (\d+) s$"),
]
CHECK = re.compile(r"^(?:PASS|FAIL|OPEN|N/A)\s+(\w+)\s+.*, (\d+) s$")
DURATION = re.compile(r"^([\d.]+)s (call|setup|teardown)\s+(\S.*)$")


class TimeError(Exception):
    pass


def read_log(path):
    """Seconds of each part of the run, of each sign-off check and of the longest tests, from a CI log."""
    path = Path(path)
    if not path.is_file():
        raise TimeError(f"{path}: no such log")
    lines = path.read_text(errors="replace").splitlines()
    parts = {}
    for name, pattern in PARTS:
        found = [re.match(pattern, line.strip()) for line in lines]
        found = [match for match in found if match]
        if len(found) != 1:
            raise TimeError(f"{path}: {len(found)} lines give the time of the {name}, not one")
        parts[name] = float(found[0].group(1))
    checks = {}
    for line in lines:
        match = CHECK.match(line.strip())
        if match:
            checks[match.group(1)] = float(match.group(2))
    if "spec" not in checks:
        raise TimeError(f"{path}: no line gives the time of the sign-off check spec")

    # the block of pytest --durations, when the run printed one
    tests = {}
    heads = [index for index, line in enumerate(lines) if re.search(r"slowest \d+ durations", line)]
    if len(heads) > 1:
        raise TimeError(f"{path}: {len(heads)} blocks of test durations, not one")
    for line in lines[heads[0] + 1:] if heads else []:
        text = line.strip()
        if not text or text.startswith("(") or text.startswith("="):
            break
        match = DURATION.match(text)
        if not match:
            raise TimeError(f"{path}: unreadable line in the test durations: {text[:80]}")
        tests[f"{match.group(3)} ({match.group(2)})"] = float(match.group(1))
    if heads and not tests:
        raise TimeError(f"{path}: the block of test durations is empty")
    return parts, checks, tests


def _mtime(path):
    return path.stat().st_mtime


def read_runs(folder):
    """{bench: [seconds of each run]} from the run folders of a sign-off, each from its deck's netlist to its
    last log, and {fault: (seconds of the build, seconds in all)}."""
    folder = Path(folder)
    spec = folder / "spec"
    if not spec.is_dir():
        raise TimeError(f"{folder}: no spec folder of a sign-off run")
    benches = {}
    for bench in sorted(path for path in spec.iterdir() if path.is_dir()):
        runs = []
        for run in sorted(path for path in bench.iterdir() if path.is_dir()):
            start = run / "cells.spice"
            logs = [run / name for name in ("run.log", "post.log") if (run / name).is_file()]
            if not start.is_file() or not logs:
                raise TimeError(f"{run}: no netlist or no log, so the run's time is unknown")
            runs.append(max(_mtime(log) for log in logs) - _mtime(start))
        if not runs:
            raise TimeError(f"{bench}: no runs")
        benches[bench.name] = runs
    if not benches:
        raise TimeError(f"{spec}: no bench folders")

    if not (folder / "faults").is_dir():
        raise TimeError(f"{folder}: no faults folder, so the run was not a whole sign-off")
    faults = {}
    for fault in sorted(path for path in (folder / "faults").iterdir() if path.is_dir()):
        start, build = fault / "patch.log.cmd", fault / "build.log"
        if not start.is_file() or not build.is_file():
            raise TimeError(f"{fault}: no patch or build log, so the fault's time is unknown")
        last = max(_mtime(path) for path in fault.rglob("*") if path.is_file())
        faults[fault.name] = (_mtime(build) - _mtime(start), last - _mtime(start))
    return benches, faults


def ranked(totals):
    """Names by their total, greatest first, then by name."""
    return sorted(totals, key=lambda name: (-totals[name], name))


def _seconds(value):
    return "-" if value is None else f"{value:.0f} s"


def section(runs):
    """Markdown tables of one or more runs, each a (label, log figures, run folder figures)."""
    labels = [label for label, _, _ in runs]
    head = lambda first, columns: [f"| {first} | " + " | ".join(columns) + " |",
                                   "|---|" + "---|" * len(columns)]
    lines = ["| part | " + " | ".join(labels) + " |", "|---|" + "---|" * len(labels)]
    for name, _ in PARTS:
        lines.append(f"| {name} | " + " | ".join(_seconds(parts[name]) for _, (parts, _, _), _ in runs) + " |")
    for check in ranked({check: max(found[1].get(check, 0) for _, found, _ in runs) for _, found, _ in runs
                         for check in found[1]}):
        lines.append(f"| sign-off check {check} | " +
                     " | ".join(_seconds(checks.get(check)) for _, (_, checks, _), _ in runs) + " |")

    # benches of the sign-off, by processor time
    benches = {}
    for _, _, (found, _) in runs:
        for bench, times in found.items():
            benches[bench] = max(benches.get(bench, 0), sum(times))
    columns = [f"{word} {label}" for label in labels for word in ("runs", "s a run", "s in all")]
    lines += ["", *head("bench", columns)]
    for bench in ranked(benches):
        cells = []
        for _, _, (found, _) in runs:
            times = found.get(bench)
            cells += ["-", "-", "-"] if times is None else [str(len(times)), f"{sum(times) / len(times):.1f}",
                                                            f"{sum(times):.0f}"]
        lines.append(f"| {bench} | " + " | ".join(cells) + " |")
    lines.append("| all benches | " + " | ".join(
        cell for _, _, (found, _) in runs
        for cell in (str(sum(len(times) for times in found.values())), "",
                     f"{sum(sum(times) for times in found.values()):.0f}")) + " |")

    # faults, by their time in all
    faults = {}
    for _, _, (_, found) in runs:
        for fault, (_, whole) in found.items():
            faults[fault] = max(faults.get(fault, 0), whole)
    columns = [f"{word} {label}" for label in labels for word in ("build", "in all")]
    lines += ["", *head("fault", columns)]
    for fault in ranked(faults):
        cells = []
        for _, _, (_, found) in runs:
            build, whole = found.get(fault, (None, None))
            cells += [_seconds(build), _seconds(whole)]
        lines.append(f"| {fault} | " + " | ".join(cells) + " |")

    # the longest tests of the runs that printed them
    tests = {}
    for _, (_, _, found), _ in runs:
        for test, seconds in found.items():
            tests[test] = max(tests.get(test, 0), seconds)
    if tests:
        lines += ["", *head("test", labels)]
        for test in ranked(tests)[:20]:
            lines.append(f"| {test} | " + " | ".join(_seconds(found.get(test)) for _, (_, _, found), _ in runs) + " |")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", nargs=3, action="append", required=True, metavar=("LABEL", "LOG", "SIGNOFF"),
                        help="a label, the CI log and the sign-off folder (build/signoff/NAME) of one run")
    parser.add_argument("--out", default=str(ROOT / "doc" / "performance.md"))
    args = parser.parse_args(argv)
    try:
        runs = []
        for label, log, folder in args.run:
            print(f"ci_time: reading {log} and {folder}")
            runs.append((label, read_log(log), read_runs(folder)))
        out = Path(args.out)
        out.write_text(inserted(out.read_text(), SCRIPT, section(runs)))
    except (TimeError, SectionError, OSError) as error:
        print(f"ci_time: {error}", file=sys.stderr)
        return 2
    print(f"ci_time: wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
