import argparse
import os
import sys
from pathlib import Path

from . import MeasureError, codes, coupling, drift, energy, extraction, kickback, model, samples, search, threshold
from .waves import figure, read_table, signal


def bench_file(name):
    folder = os.environ.get("SIGNOFF_DIR", ".")
    return Path(name) if os.path.isabs(name) else Path(folder) / name


def supply_vdd(value):
    if value is not None:
        return value
    if "SIGNOFF_VDD" not in os.environ:
        raise MeasureError("no supply voltage: give --vdd or set SIGNOFF_VDD")
    return float(os.environ["SIGNOFF_VDD"])


def run_search(args):
    vdd = supply_vdd(args.vdd)
    table = read_table(bench_file(args.file))
    time = signal(table, "time")
    sw3, sw4 = signal(table, "v(sw3)"), signal(table, "v(sw4)")
    match, match_b = signal(table, "v(match)"), signal(table, "v(match_b)")
    expected = (search.expected_from(args.expect) if args.expect
                else search.alternating(args.searches))

    decided = search.decisions(time, sw4, match, match_b, vdd)
    stopped = search.stopped_after(bench_file(args.stopped))
    if stopped is not None:
        # the deck ended the run at its first wrong decision, so only the count is given
        # and every row on delay or power fails for want of a value
        if len(decided) != stopped + 1:
            raise MeasureError(f"the run stopped after search {stopped} but holds {len(decided)} fires")
        figure("correct_decisions", search.count_correct(search.padded(decided, len(expected)), expected))
        print(f"the run stopped at the wrong decision of search {stopped}, so the searches after it "
              "count as wrong and neither delay nor power is given", file=sys.stderr)
        return
    delays = search.decision_delays(time, sw4, match, match_b, vdd, expected)
    start, stop = search.power_window(time, sw3, vdd, len(expected), args.period)
    row = search.supply_power(time, [(vdd, signal(table, "i(vrow)"))], start, stop)
    drivers = search.supply_power(time, [(vdd, signal(table, "i(vio)"))], start, stop)

    figure("correct_decisions", search.count_correct(decided, expected))
    timed = sum(delay is not None for delay in delays)
    figure("timed_fires", timed)
    if timed:
        figure("delay_ns", search.worst_delay(delays) * 1e9)
    else:
        # no delay figure at all, so every row on delay_ns fails for want of a value
        print("no fire reached the right state, so delay_ns is not given", file=sys.stderr)
    figure("power_uw", (row + drivers) * 1e6)
    figure("row_power_uw", row * 1e6)
    figure("driver_power_uw", drivers * 1e6)
    wrong = [index for index, (got, want) in enumerate(zip(decided, expected)) if got != want]
    if wrong:
        print("wrong searches: " + " ".join(str(index) for index in wrong))


def run_drift(args):
    vdd = supply_vdd(args.vdd)
    values = []
    for name in args.file:
        table = read_table(bench_file(name))
        value = drift.drift_mv(signal(table, "time"), signal(table, "fg"), signal(table, "sw2"),
                               signal(table, "sw3"), vdd, args.interval)
        figure(f"{Path(name).stem}_mv", value)
        values.append(value)
    figure("drift_mv", drift.largest(values))


def run_threshold(args):
    vdd = supply_vdd(args.vdd)
    path = bench_file(args.log)
    if not path.is_file():
        raise MeasureError(f"no log {path}")
    trials, step, trim_step = threshold.read_log(path.read_text())
    flip = threshold.flip_point(trials)
    figure("flip_v", flip)
    figure("trim_ratio", trim_step / step)
    figure("error_mv", threshold.error_mv(flip, vdd, step, trim_step))


def run_model(args):
    folder, header, netlist, vdd = model.environment()
    model.bench(Path.cwd(), folder, header, netlist, vdd, figure)


def run_codes(args):
    rows = ["| R | Corner | Samples | Mean (mV) | Sigma (mV) | abs(mean) + 3 sigma (mV) | Worst sample (mV) |",
            "|---|---|---|---|---|---|---|"]
    for code in args.codes:
        for corner in args.corners:
            errors = codes.sample_errors(Path(args.runs) / f"r{code}.{corner}", corner)
            mean, sigma, bound = samples.error_statistics(list(errors.values()))
            worst = max(errors.values(), key=abs)
            rows.append(f"| {code} | {corner} | {len(errors)} | {mean:+.2f} | {sigma:.2f} | {bound:.2f} | {worst:+.2f} |")
    print("\n".join(rows))


def run_kickback(args):
    vdd = supply_vdd(args.vdd)
    runs = {}
    for side in ("below", "above"):
        for shot in ("hold", "fire"):
            table = read_table(bench_file(f"{args.prefix}_{side}_{shot}.txt"))
            runs[side, shot] = {name: signal(table, name)
                                for name in ("time", "fg", "inv_out", "inv_ref", "track", "sw1", "sw4")}
    figures = kickback.kickback(runs, vdd)
    for name in ("kick_out_mv", "amplify_gain", "kickback_mv", "isolation_ns"):
        figure(name, figures[name])


ENERGY_BLOCKS = (("plate drivers", "i(vdrivers)"), ("core", "i(vcore)"), ("latch", "i(vlatch)"),
                 ("phase inputs", "i(vphase)"), ("output loads", "i(vloads)"))


def run_split_row(args):
    source = Path(args.source)
    if not source.is_file():
        raise MeasureError(f"no netlist {source}")
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(energy.split_extracted(source.read_text()))


def run_reduce(args):
    source = Path(args.source)
    if not source.is_file():
        raise MeasureError(f"no netlist {source}")
    text, moved = extraction.ground_quiet_coupling(source.read_text())
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    print(f"{moved} coupling capacitors moved to ground")


def run_coupling(args):
    path = Path(args.netlist or os.environ.get("SIGNOFF_NETLIST", ""))
    if not path.is_file():
        raise MeasureError(f"no netlist to read: {path}")
    terms = coupling.coupling(path.read_text(), args.node, args.lines)
    figure(f"{args.node}_coupling_ff", sum(value for _, value in terms))
    for net, value in terms[:3]:
        print(f"{args.node} to {net}: {value:.4f} fF")


def run_energy(args):
    vdd = supply_vdd(args.vdd)
    table = read_table(bench_file(args.file))
    time = signal(table, "time")
    wires = {name: signal(table, f"v({name})") for name in ("sw1", "sw3", "sw4")}
    currents = {block: signal(table, vector) for block, vector in ENERGY_BLOCKS}
    start, stop = search.power_window(time, wires["sw3"], vdd, args.searches, args.period)
    split = energy.energy_split(time, wires, currents, vdd, start, stop)
    blocks = [block for block, _ in ENERGY_BLOCKS]
    for block in blocks:
        total = sum(split[block, kind] for kind in energy.TICKS)
        figure(block.replace(" ", "_") + "_pj", total / args.searches * 1e12)
    row = sum(split[block, kind] for block in blocks[:3] for kind in energy.TICKS)
    figure("row_pj", row / args.searches * 1e12)
    figure("row_power_uw", row / (stop - start) * 1e6)
    print(energy.table(split, args.searches, blocks))


def parser():
    top = argparse.ArgumentParser(prog="orcham_meas")
    verbs = top.add_subparsers(dest="verb", required=True)

    verb = verbs.add_parser("search", help="decisions, delay and power of a search run")
    verb.add_argument("--file", default="search.txt")
    verb.add_argument("--vdd", type=float)
    verb.add_argument("--expect", help="expected decisions as a string of 0 and 1")
    verb.add_argument("--searches", type=int, default=32)
    verb.add_argument("--period", type=float, default=10e-6)
    verb.add_argument("--stopped", default="search_stopped.txt",
                      help="file in which the deck names the search where it stopped, if it did")
    verb.set_defaults(run=run_search)

    verb = verbs.add_parser("drift", help="floating-node drift over one refresh interval")
    verb.add_argument("--file", action="append", required=True)
    verb.add_argument("--vdd", type=float)
    verb.add_argument("--interval", type=float, default=160e-6)
    verb.set_defaults(run=run_drift)

    verb = verbs.add_parser("threshold", help="threshold error from the trim trials")
    verb.add_argument("--log", default="run.log")
    verb.add_argument("--vdd", type=float)
    verb.set_defaults(run=run_threshold)

    verb = verbs.add_parser("codes", help="threshold error statistics per reference distance and corner")
    verb.add_argument("--runs", required=True, help="folder of signoff sim runs named rCODE.CORNER")
    verb.add_argument("--codes", nargs="+", type=int, required=True)
    verb.add_argument("--corners", nargs="+", required=True)
    verb.set_defaults(run=run_codes)

    verb = verbs.add_parser("model", help="model parameters from the core and its step against the row's")
    verb.set_defaults(run=run_model)

    verb = verbs.add_parser("kickback", help="latch kickback on inv_out, referred to fg")
    verb.add_argument("--prefix", default="kick")
    verb.add_argument("--vdd", type=float)
    verb.set_defaults(run=run_kickback)

    verb = verbs.add_parser("split-row", help="copy of the extracted tile with one supply for each block")
    verb.add_argument("--source", default="build/extracted/orcham_row.spice")
    verb.add_argument("--out", required=True)
    verb.set_defaults(run=run_split_row)

    verb = verbs.add_parser("reduce", help="extraction with the quiet nets' coupling moved to ground")
    verb.add_argument("--source", default="build/extracted/orcham_row.spice")
    verb.add_argument("--out", required=True)
    verb.set_defaults(run=run_reduce)

    verb = verbs.add_parser("coupling", help="capacitance from one net to a set of lines in an extraction")
    verb.add_argument("--netlist", help="extracted netlist (default $SIGNOFF_NETLIST)")
    verb.add_argument("--node", default="fg")
    verb.add_argument("--lines", nargs="+", required=True, help="net names, with * and ? as wildcards")
    verb.set_defaults(run=run_coupling)

    verb = verbs.add_parser("energy", help="supply energy of a search by tick and by block")
    verb.add_argument("--file", default="energy.txt")
    verb.add_argument("--vdd", type=float)
    verb.add_argument("--searches", type=int, default=32)
    verb.add_argument("--period", type=float, default=10e-6)
    verb.set_defaults(run=run_energy)
    return top


def main(argv=None):
    args = parser().parse_args(argv)
    try:
        args.run(args)
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
