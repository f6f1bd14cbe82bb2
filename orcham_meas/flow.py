"""Figures of the routed logic from the OpenROAD flow's reports."""

import argparse
import math
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

from . import MeasureError
from .waves import figure

TIMING_CORNERS = ("slow", "fast")
CORNER_NAMES = ("setup_slack_ns", "hold_slack_ns", "max_slew_violations",
                "max_capacitance_violations", "max_fanout_violations",
                "cell_area_um2", "antenna_violations")
COUNT_NAMES = ("max_slew_violations", "max_capacitance_violations", "max_fanout_violations")


def read_text(path):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"no report {path}")
    return path.read_text()


def route_drc_count(text):
    """Violations in a TritonRoute DRC report, each a 'violation type:' line and indented details."""
    count = 0
    for line in text.splitlines():
        if line.startswith("violation type:"):
            count += 1
        elif line.strip() and not line[0].isspace():
            raise MeasureError(f"unread line in the routing DRC report: {line}")
    return count


def layout_drc_count(text):
    """Items of a KLayout report database."""
    try:
        root = ElementTree.fromstring(text)
    except ElementTree.ParseError as error:
        raise MeasureError(f"garbled KLayout report: {error}") from None
    if root.tag != "report-database":
        raise MeasureError(f"not a KLayout report database: {root.tag}")
    items = root.find("items")
    if items is None:
        raise MeasureError("KLayout report database has no items section")
    return len(items.findall("item"))


def read_figures(text, names):
    """'name value' lines written by flow/figures.tcl. Every name must appear once."""
    values = {}
    for line in text.splitlines():
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != 2:
            raise MeasureError(f"unread figure line: {line}")
        name, value = fields
        if name in values:
            raise MeasureError(f"figure {name} given twice")
        try:
            number = float(value)
        except ValueError:
            raise MeasureError(f"figure {name} is not a number: {value}") from None
        if not math.isfinite(number) or abs(number) >= 1e29:
            raise MeasureError(f"figure {name} has no finite value: {value}")
        values[name] = number
    missing = [name for name in names if name not in values]
    if missing:
        raise MeasureError("figures missing: " + " ".join(missing))
    return values


def worst(corners, name):
    """The least value of a figure over the corners."""
    return min(values[name] for values in corners.values())


def report(route_drc, layout_drc, corners, typical):
    """Print the flow's figures; corners maps a corner name to its figures."""
    counts = sum(values[name] for values in corners.values() for name in COUNT_NAMES)
    antennas = max(values["antenna_violations"] for values in corners.values())
    figure("route_drc_violations", route_drc)
    figure("layout_drc_violations", layout_drc)
    figure("antenna_violations", antennas)
    figure("electrical_violations", counts)
    figure("violations", route_drc + layout_drc + antennas + counts)
    for corner, values in corners.items():
        figure(f"setup_slack_{corner}_ns", values["setup_slack_ns"])
        figure(f"hold_slack_{corner}_ns", values["hold_slack_ns"])
    figure("setup_slack_ns", worst(corners, "setup_slack_ns"))
    figure("hold_slack_ns", worst(corners, "hold_slack_ns"))
    figure("power_uw", typical["power_w"] * 1e6)
    figure("leakage_power_uw", typical["leakage_power_w"] * 1e6)
    figure("area_um2", typical["cell_area_um2"])


def main(argv=None):
    parser = argparse.ArgumentParser(prog="orcham_meas.flow")
    parser.add_argument("--reports", required=True, help="the flow's reports folder")
    parser.add_argument("--figures", required=True, help="folder of figures_CORNER.txt")
    args = parser.parse_args(argv)
    reports, figures = Path(args.reports), Path(args.figures)
    try:
        route_drc = route_drc_count(read_text(reports / "5_route_drc.rpt"))
        layout_drc = layout_drc_count(read_text(reports / "6_drc.lyrdb"))
        corners = {corner: read_figures(read_text(figures / f"figures_{corner}.txt"), CORNER_NAMES)
                   for corner in TIMING_CORNERS}
        typical = read_figures(read_text(figures / "figures_typical.txt"),
                               CORNER_NAMES + ("power_w", "leakage_power_w"))
        report(route_drc, layout_drc, corners, typical)
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
