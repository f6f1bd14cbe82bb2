#!/usr/bin/env python3
import argparse
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

MAIN_FIGURES = {
    "search": ["correct_decisions", "delay_ns", "timed_fires", "power_uw"],
    "search_far": ["correct_decisions", "delay_ns", "timed_fires"],
    "az_dc": ["trip_v", "idd_ua", "gain", "cin_ff", "leak_pa"],
    "latch": ["correct", "delay_ns", "kick_mv"],
    "stability": ["dc_gain", "phase_margin_deg", "unity_gain_mhz"],
    "startup": ["residual_mv", "inject_mv"],
}

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURE = re.compile(rf"(\w+)=({NUMBER}(?:\.\.{NUMBER})?|none)")
ROW = re.compile(r"row (\S+), (met|missed|measured|not measured)(?: on the schematic)?: (.*)")
FINISHED = "Not a sign-off."


class Run:
    def __init__(self, bench, corner):
        self.bench = bench
        self.corner = corner
        self.figures = {}
        self.rows = {}
        self.failure = ""


# CONFIGURATION

def load_config(path, seen=None):
    seen = set() if seen is None else seen
    path = (ROOT / path).resolve()
    if path in seen:
        return [], []
    seen.add(path)
    data = tomllib.loads(path.read_text())
    corners, rows = list(data.get("corner", [])), list(data.get("spec", []))
    included = data.get("include", [])
    for name in [included] if isinstance(included, str) else included:
        more_corners, more_rows = load_config(name, seen)
        corners = more_corners + corners
        rows = more_rows + rows
    return corners, rows


def rows_of(rows, bench):
    return [row for row in rows if row["figure"].rpartition(".")[0] == bench and not row.get("samples")]


# LOG PARSING

def parse_figures(text):
    text = re.sub(r" and \d+ more$", "", text)
    figures = {}
    for piece in text.split(", "):
        match = FIGURE.fullmatch(piece)
        if not match:
            return figures, piece
        figures[match.group(1)] = match.group(2)
    return figures, ""


def read_run(folder, bench, corner, expected_rows):
    run = Run(bench, corner)
    path = folder / f"{bench}.{corner}.log"
    if not path.is_file():
        run.failure = "no log"
        return run
    lines = path.read_text(errors="replace").splitlines()

    errors = [line for line in lines if line.startswith("SIGNOFF ERROR")]
    if errors:
        run.failure = errors[0]
        return run

    label = f"{bench} {corner}: "
    summaries = [line[len(label):] for line in lines if line.startswith(label)]
    if len(summaries) != 1:
        run.failure = "no line of figures" if not summaries else "more than one line of figures"
        return run
    figures, unread_piece = parse_figures(summaries[0])
    if not figures:
        run.failure = "run failed: " + summaries[0][:200]
        return run
    if unread_piece:
        run.failure = "unreadable figure: " + unread_piece[:80]
        return run
    run.figures = figures

    for line in lines:
        match = ROW.fullmatch(line)
        if match:
            run.rows[match.group(1)] = (match.group(2), match.group(3))

    blank = [name for name, value in figures.items() if value == "none"]
    absent = [name for name in MAIN_FIGURES.get(bench, []) if name not in figures]
    unread = [name for name in expected_rows if name not in run.rows]
    unmeasured = [name for name, (status, _) in run.rows.items() if status == "not measured"]
    if blank:
        run.failure = "no value for " + ", ".join(blank)
    elif absent:
        run.failure = "figure not printed: " + ", ".join(absent)
    elif unread:
        run.failure = "row not printed: " + ", ".join(unread)
    elif unmeasured:
        run.failure = "row not measured: " + ", ".join(unmeasured)
    elif not lines[-1].startswith(FINISHED):
        run.failure = "log ends before the run finished"
    return run


# TABLE

def rc_words(corner):
    if "res" not in corner:
        return "nominal"
    return f"{corner['res']} R, {corner['cap']} C"


def row_cell(row, run):
    status, text = run.rows[row["name"]]
    held = row.get("corners")
    if held and run.corner not in held:
        return f"{status} (held at {', '.join(held)})"
    if status == "missed":
        return f"**missed** ({text.split(' (')[0]})"
    return status


def binding_misses(run, rows):
    missed = []
    for row in rows:
        if row.get("stretch") or row.get("corners") and run.corner not in row["corners"]:
            continue
        status, text = run.rows.get(row["name"], ("", ""))
        if status == "missed":
            missed.append(f"{row['name']} missed at {run.corner}: {text}")
    return missed


def write_table(path, benches, corners, known_corners, rows, runs):
    lines = ["# Corner crossings", "", "| Corner | Process | VDD (V) | Temperature (C) | R and C |", "|---|---|---|---|---|"]
    for name in corners:
        corner = known_corners.get(name, {})
        lines.append(f"| {name} | {corner.get('process', '?')} | {corner.get('vdd', '?')} | {corner.get('temp', '?')} | {rc_words(corner)} |")

    for bench in benches:
        bench_rows = rows_of(rows, bench)
        figures = MAIN_FIGURES.get(bench) or sorted({name for run in runs[bench] for name in run.figures})
        header = ["Corner", *figures, *(row["name"] for row in bench_rows), "Result"]
        lines += ["", f"## {bench}", "", "| " + " | ".join(header) + " |", "|---" * len(header) + "|"]
        for run in runs[bench]:
            if run.failure:
                cells = [run.corner, *("" for _ in figures), *("" for _ in bench_rows), f"FAILED: {run.failure}"]
            else:
                misses = binding_misses(run, bench_rows)
                cells = [run.corner, *(run.figures.get(name, "") for name in figures),
                         *(row_cell(row, run) for row in bench_rows), "MISSED" if misses else "ok"]
            lines.append("| " + " | ".join(cell.replace("|", r"\|") for cell in cells) + " |")

    lines += ["", "A row that the configuration holds at named corners only is still judged at every crossing, and its status then names those corners. Such a miss does not fail the table."]
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Table of the corner crossing runs")
    parser.add_argument("--config", default="crossings/crossings.toml")
    parser.add_argument("--logs", default="build/crossings")
    parser.add_argument("--benches", nargs="+", required=True)
    parser.add_argument("--corners", nargs="+", required=True)
    parser.add_argument("--out", default="build/crossings/table.md")
    args = parser.parse_args(argv)

    corner_list, rows = load_config(args.config)
    known_corners = {corner["name"]: corner for corner in corner_list}
    folder = Path(args.logs)
    runs = {bench: [read_run(folder, bench, corner, [row["name"] for row in rows_of(rows, bench)])
                    for corner in args.corners] for bench in args.benches}
    write_table(Path(args.out), args.benches, args.corners, known_corners, rows, runs)

    problems = []
    for bench in args.benches:
        for run in runs[bench]:
            if run.failure:
                problems.append(f"FAILED {bench} at {run.corner}: {run.failure}")
            else:
                problems += [f"MISSED {bench}: {text}" for text in binding_misses(run, rows_of(rows, bench))]
    total = len(args.benches) * len(args.corners)
    print(f"{args.out}: {total} runs, {len(problems)} problems")
    for problem in problems:
        print(problem, file=sys.stderr)
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
