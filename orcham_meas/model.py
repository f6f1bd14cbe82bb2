import os
import re
import subprocess
from pathlib import Path

from . import MeasureError

ECHO = re.compile(r"^([a-z_]+)\s*(\d*)\s*=\s*(\S+)\s*$")
DISTANCES = (0, 7, 15)
UNITS = 31.5          # unit capacitors on fg: 16 data, 15 reference, half an offset


def read_echoes(text):
    """Every "name = value" or "name index = value" line, keyed by name or (name, index).

    ngspice's own measure lines have the same form, so a key may hold several
    values; need() then refuses it.
    """
    figures = {}
    for line in text.splitlines():
        match = ECHO.match(line.strip())
        if not match:
            continue
        name, index, value = match.groups()
        try:
            number = float(value)
        except ValueError:
            raise MeasureError(f"garbled figure line: {line.strip()!r}") from None
        key = (name, int(index)) if index else name
        figures.setdefault(key, []).append(number)
    return figures


def need(figures, key):
    values = figures.get(key, [])
    if len(values) != 1:
        raise MeasureError(f"expected one figure {key}, found {len(values)}")
    return values[0]


def parasitic_ff(total_ff, data_ff):
    """Cpar of the model, Ctot = 31.5 Cu + Cpar, with Cu the mean data unit."""
    if data_ff <= 0 or total_ff <= 0:
        raise MeasureError(f"capacitances must be positive, got total {total_ff} and data {data_ff}")
    parasitic = total_ff - UNITS * data_ff / 16
    if parasitic < 0:
        raise MeasureError(f"fg's total {total_ff} fF is less than its units")
    return parasitic


def step_errors(model_mv, transistor_mv):
    """Model step minus transistor step at each reference distance."""
    if set(model_mv) != set(transistor_mv) or not model_mv:
        raise MeasureError(f"model distances {sorted(model_mv)} differ from the row's {sorted(transistor_mv)}")
    return {distance: model_mv[distance] - transistor_mv[distance] for distance in model_mv}


def worst(errors):
    """The signed error of largest magnitude."""
    return max(errors.values(), key=abs)


# RUNS

def deck_text(template, header, netlist, root):
    """A template deck with the corner's models and the cells after its title line."""
    title, _, body = template.partition("\n")
    body = body.replace("$ROOT", str(root))
    return f"{title}\n.include {header}\n.include {netlist}\n{body}"


def run(command, log, folder):
    with open(log, "w") as stream:
        status = subprocess.run(command, cwd=folder, stdout=stream, stderr=subprocess.STDOUT).returncode
    text = Path(log).read_text()
    if status != 0:
        raise MeasureError(f"{command[0]} exited with {status}, see {log}")
    return text


def simulate(name, root, folder, header, netlist):
    template = (root / "benches" / "model" / f"{name}.sp").read_text()
    deck = folder / f"{name}.sp"
    deck.write_text(deck_text(template, header, netlist, root))
    text = run(["ngspice", "-b", deck.name], folder / f"{name}.log", folder)
    if re.search(r"^\s*Error\b|simulation interrupted|doAnalyses", text, re.MULTILINE | re.IGNORECASE):
        raise MeasureError(f"ngspice reported an error in {name}, see {folder / (name + '.log')}")
    return read_echoes(text)


def run_model(root, folder, vdd, unit_ff, parasitic_ff_value, offset_mv, leak_pa):
    image = folder / "model_step_tb.vvp"
    run(["iverilog", "-g2012", "-Wall", "-s", "model_step_tb", "-o", str(image),
         str(root / "model" / "orcham_model.sv"), str(root / "benches" / "model" / "model_step_tb.sv")],
        folder / "model_build.log", folder)
    text = run(["vvp", "-n", str(image),
                f"+orcham_vdd={vdd:.6g}", f"+orcham_cu={unit_ff * 1e-15:.6e}",
                f"+orcham_cpar={parasitic_ff_value * 1e-15:.6e}", f"+orcham_voff={offset_mv * 1e-3:.6e}",
                f"+orcham_ileak={leak_pa * 1e-12:.6e}"],
               folder / "model_run.log", folder)
    figures = read_echoes(text)
    return {distance: need(figures, ("model_step_mv", distance)) for distance in DISTANCES}


def bench(root, folder, header, netlist, vdd, print_figure):
    core = simulate("core_ac", root, folder, header, netlist)
    release = simulate("core_release", root, folder, header, netlist)
    row = simulate("row_step", root, folder, header, netlist)

    total = need(core, "total_ff")
    unit = need(core, "data_ff") / 16
    parasitic = parasitic_ff(total, need(core, "data_ff"))
    offset = need(release, "offset_mv")
    leak = need(core, "leak_pa")
    transistor = {distance: need(row, ("row_step_mv", distance)) for distance in DISTANCES}
    model = run_model(root, folder, vdd, unit, parasitic, offset, leak)
    errors = step_errors(model, transistor)

    print_figure("trip_v", need(core, "trip_v"))
    print_figure("cu_ff", unit)
    print_figure("cpar_ff", parasitic)
    print_figure("ctot_ff", total)
    print_figure("voff_mv", offset)
    print_figure("ileak_pa", leak)
    for distance in DISTANCES:
        print_figure(f"row_step_r{distance}_mv", transistor[distance])
        print_figure(f"model_step_r{distance}_mv", model[distance])
    print_figure("step_error_mv", worst(errors))


def environment():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD")
    missing = [name for name in names if name not in os.environ]
    if missing:
        raise MeasureError("not run by signoff: no " + ", ".join(missing))
    return (Path(os.environ["SIGNOFF_DIR"]), os.environ["SIGNOFF_HEADER"],
            os.environ["SIGNOFF_NETLIST"], float(os.environ["SIGNOFF_VDD"]))
