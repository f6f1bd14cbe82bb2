#!/usr/bin/env python3
import argparse
import re
import sys
from pathlib import Path

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURE = re.compile(rf"(\w+)=({NUMBER}(?:\.\.{NUMBER})?)")
EXIT = re.compile(r"^exit (\d+) after (\d+) s$")
EXTRACTED = "orcham_core, extracted by Magic"


class RunError(Exception):
    pass


def read_figures(log, bench, corner):
    """Figures of one signoff sim run from its console log, and its run time in seconds."""
    if not log.is_file():
        raise RunError(f"no log {log}")
    lines = log.read_text(errors="replace").splitlines()
    errors = [line for line in lines if line.startswith("SIGNOFF ERROR")]
    if errors:
        raise RunError(errors[0])

    ends = [EXIT.match(line) for line in lines if EXIT.match(line)]
    if len(ends) != 1:
        raise RunError(f"{log}: no exit line, so the run did not finish")
    status, seconds = int(ends[0].group(1)), int(ends[0].group(2))
    if status:
        raise RunError(f"{log}: signoff sim exited with {status}")

    label = f"{bench} {corner}: "
    summaries = [line[len(label):] for line in lines if line.startswith(label)]
    if len(summaries) != 1:
        raise RunError(f"{log}: expected one line of figures, found {len(summaries)}")
    if re.search(r" and \d+ more$", summaries[0]):
        raise RunError(f"{log}: the line of figures is cut short")
    figures = []
    for piece in summaries[0].split(", "):
        match = FIGURE.fullmatch(piece)
        if not match:
            raise RunError(f"{log}: unreadable figure {piece[:80]!r}")
        figures.append((match.group(1), match.group(2)))
    return figures, seconds


def core_source(run_folder, bench, corner):
    """Whether the run simulated the extracted core, its schematic, or no core at all."""
    cells = Path(run_folder) / "spec" / bench / corner / "cells.spice"
    if not cells.is_file():
        raise RunError(f"no cell netlist {cells}")
    text = cells.read_text(errors="replace")
    if EXTRACTED in text:
        return "extracted"
    if re.search(r"^\.subckt (orcham_core|cap_array|az_inverter)\b", text, re.MULTILINE):
        return "schematic"
    return "no core"


def write_table(path, rows):
    lines = ["# Datasheet runs", "",
             "| Bench | Corner | Figure | Value | Core | Run time (s) |",
             "|---|---|---|---|---|---|"]
    for bench, corner, name, value, source, seconds in rows:
        lines.append(f"| {bench} | {corner} | {name} | {value} | {source} | {seconds} |")
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Table of the datasheet runs")
    parser.add_argument("runs", nargs="+", help="runs named BENCH.CORNER")
    parser.add_argument("--logs", default="build/datasheet/logs")
    parser.add_argument("--folders", default="build/datasheet/runs")
    parser.add_argument("--out", default="build/datasheet/figures.md")
    args = parser.parse_args(argv)

    rows, problems = [], []
    for run in args.runs:
        bench, _, corner = run.partition(".")
        if not corner:
            problems.append(f"{run}: not named BENCH.CORNER")
            continue
        try:
            figures, seconds = read_figures(Path(args.logs) / f"{run}.log", bench, corner)
            source = core_source(Path(args.folders) / run, bench, corner)
        except RunError as error:
            problems.append(f"{run}: {error}")
            continue
        rows += [(bench, corner, name, value, source, seconds) for name, value in figures]

    write_table(Path(args.out), rows)
    print(f"{args.out}: {len(args.runs)} runs, {len(problems)} problems")
    for problem in problems:
        print(f"FAILED {problem}", file=sys.stderr)
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
