import math
import os
import re
import resource
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

from kobnfc import blocks, measure, model
from kobnfc.post import InputError, figure

ROOT = blocks.ROOT
DOUBLER_DECK = os.path.join(ROOT, "benches", "doubler.sp")

# the operating point of the model_pce row
VDD = 1.4
ILOAD = 0.001

PARAMETERS = ("ron_n_ohm", "ron_p_ohm", "qgate_n_pc", "qgate_p_pc", "holdoff_n_ns", "holdoff_p_ns",
              "lockout_n_ns", "lockout_p_ns", "iq_ua", "cin_pf", "jitter_ps")


class BenchError(Exception):
    pass


def doubler_deck(header, netlist, vdd, iload):
    """The doubler bench as a deck of its own, with the cells that the netlist lacks from cells/."""
    with open(DOUBLER_DECK) as handle:
        lines = handle.read().splitlines()
    with open(netlist) as handle:
        netlist_text = handle.read()
    cells = [netlist] + blocks.missing_cells(netlist_text)
    if not re.search(r"(?im)^\.subckt\s+kobnfc_doubler\s", netlist_text):
        cells.append(blocks.TOP_CELL)

    body = []
    for line in lines[1:]:
        words = line.split()
        if words[:1] == [".include"] and words[1].endswith("kobnfc_doubler.spice"):
            continue
        if words[:2] == [".include", "tank.inc"]:
            line = f".include {os.path.join(ROOT, 'benches', 'tank.inc')}"
        if words[:1] == [".end"]:
            continue
        body.append(line)

    text = [lines[0] + ", model bench", f".include {header}"]
    text += [f".include {path}" for path in cells]
    text += body
    # the row's operating point, after the deck's own defaults
    text += [f".param vdd={vdd:g}", f".param iload={iload:g}", ".end"]
    return "\n".join(text) + "\n"


def transistor_run(folder, header, netlist, vdd=VDD, iload=ILOAD):
    """One run of the doubler bench and its post step; the post step's figures as a dict."""
    os.makedirs(folder, exist_ok=True)
    deck = os.path.join(folder, "doubler.sp")
    with open(deck, "w") as handle:
        handle.write(doubler_deck(header, netlist, vdd, iload))
    blocks.simulate(deck)

    # blocks.simulate logs to ngspice.log, so the post step is pointed at it
    done = subprocess.run([sys.executable, "-m", "kobnfc.post", "doubler", folder,
                           os.path.join(folder, "ngspice.log")], cwd=ROOT,
                          capture_output=True, text=True)
    with open(os.path.join(folder, "post.log"), "w") as handle:
        handle.write(done.stdout + done.stderr)
    if done.returncode:
        raise BenchError(f"the doubler post step failed: {(done.stderr or done.stdout).strip()}")
    return post_figures(done.stdout)


def post_figures(text):
    """The doubler post step's figures; every line that looks like a figure must read as one."""
    figures = {}
    for line in text.splitlines():
        match = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)\s*", line)
        if match:
            try:
                figures[match[1]] = float(match[2])
            except ValueError:
                raise BenchError(f"the doubler post step printed {line!r}") from None
    for name in ("pce_pct", "vout_ratio", "reverse_pct", "ripple_mv"):
        if not math.isfinite(figures.get(name, math.nan)):
            raise BenchError(f"the doubler post step printed no finite {name}")
    return figures


def compare(parameters_path, transistor, vdd=VDD, iload=ILOAD):
    """The model at the row's operating point, against the transistor figures."""
    parameters = model.load_parameters(parameters_path)
    doubler = model.active_doubler(parameters, iload=iload)
    result, transient = model.steady_state(doubler, vdd=vdd, iload=iload)
    spread = model.jittered(doubler, transient, vdd, iload, parameters.jitter)
    return result, spread, abs(result.pce_pct - transistor["pce_pct"])


def main():
    setting = blocks.environment()
    header = os.path.abspath(setting["header"])
    netlist = os.path.abspath(setting["netlist"])
    folder = os.path.abspath(setting["dir"])
    parameters_path = os.path.join(folder, "blocks.json")

    # the transistor run takes longer than the block simulations, so both go at once
    with ThreadPoolExecutor(max_workers=1) as pool:
        run = pool.submit(transistor_run, os.path.join(folder, "doubler"), header, netlist)
        parameters = blocks.measure_blocks(setting, parameters_path)
        transistor = run.result()
    result, spread, error = compare(parameters_path, transistor)

    figure("pce_error_pp", error, 3)
    figure("model_pce_pct", result.pce_pct, 3)
    figure("transistor_pce_pct", transistor["pce_pct"], 3)
    figure("model_vout_ratio", result.vout_ratio, 5)
    figure("transistor_vout_ratio", transistor["vout_ratio"], 5)
    figure("model_ripple_mv", 1e3 * result.ripple, 2)
    figure("transistor_ripple_mv", transistor["ripple_mv"], 2)
    figure("model_reverse_pct", result.reverse_pct, 3)
    figure("transistor_reverse_pct", transistor["reverse_pct"], 3)
    figure("model_jitter_pce_pct", spread["pce_pct"], 3)
    for name in ("conduction", "gate", "quiescent", "reverse", "input_capacitance"):
        figure(f"model_loss_{name}_uw", 1e6 * result.losses[name], 2)
    for name in PARAMETERS:
        figure(name, parameters[name], 4)
    for kind in ("on", "off"):
        for side in ("n", "p"):
            for overdrive in model.OVERDRIVES:
                figure(f"delay_{kind}_{side}_{overdrive}mv_ns", parameters[f"delay_{kind}_{side}_ns"][overdrive], 3)
    for kind in ("on", "off"):
        for side in ("n", "p"):
            for code in model.CODES:
                figure(f"offset_{kind}_{side}_{code}_mv", parameters[f"offset_{kind}_{side}_mv"][code], 2)
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"model bench: {used.ru_utime + used.ru_stime:.0f} s of simulator CPU")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (InputError, BenchError, blocks.SimulationError, measure.MeasureError,
            model.ParameterError, model.ModelError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        sys.exit(1)
