"""Model bench: block runs of the extracted core at the corner, the real-number model, transistor trips."""

import csv
import math
import os
import re
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from figures import log_figure

ROOT = Path(__file__).resolve().parents[1]
LSB_MV = 14.0625
FINE_CODES = range(128, 235)
TRIP_CODES = (16, 29)
SETTLE_FROM = 24
SOURCES = ["rtl/ddpm_mod.sv", "model/huastep_model.sv", "model/huastep_model_run.sv"]
TB_SOURCES = ["rtl/ddpm_mod.sv", "model/huastep_model.sv", "model/huastep_model_tb.sv"]

# name, unit, deck, figure in its log, scale to the unit
PARAMETERS = [
    ("vref", "V", None, None, None),
    *[(f"r_{mode}_{state}_{level}", "ohm", "model_path", f"r_{mode}_{state}_{level}", 1e3)
      for level in (600, 1100) for mode in ("fine", "fast") for state in ("high", "low")],
    ("c_f", "F", "model_cap", "cf_pf", 1e-12),
    ("t_driver", "s", "model_edges", None, None),
    ("area_fine", "s", "model_edges", "area_n", 1e-12),
    ("area_fast", "s", "model_edges", "area_f", 1e-12),
    ("ratio_1800", "1", "model_path", "ratio_1800", 1.0),
    ("ratio_3300", "1", "model_path", "ratio_3300", 1.0),
    ("r_thevenin", "ohm", "model_path", "rth_kohm", 1e3),
    ("c_div", "F", "model_cap", "cdiv_pf", 1e-12),
    ("gain_600", "1", "model_preamp", "gain_600", 1.0),
    ("gain_1100", "1", "model_preamp", "gain_1100", 1.0),
    ("tau_p", "s", "model_preamp", None, None),
    ("vos_600", "V", "model_comp_600", "vos_mv", 1e-3),
    ("vos_1100", "V", "model_comp_1100", "vos_mv", 1e-3),
    ("t_decide", "s", "model_comp_600", None, None),
]
# figures kept beside the parameters, not read by the model
CHECKS = [
    *[(f"ron_{mode}_{state}_{level}", "ohm", "model_path", f"ron_{mode}_{state}_{level}", 1e3)
      for level in (600, 1100) for mode in ("fine", "fast") for state in ("high", "low")],
    ("tau_fast_step", "s", "model_cap", "tau_fast_us", 1e-6),
    ("area_dds_fine", "s", "model_edges", "area_dds_n", 1e-12),
    ("tau_p_600", "s", "model_preamp", "tau_p_600", 1e-9),
    ("tau_p_1100", "s", "model_preamp", "tau_p_1100", 1e-9),
    ("delay_rise_driver", "s", "model_edges", "delay_rise", 1e-12),
    ("delay_fall_driver", "s", "model_edges", "delay_fall", 1e-12),
    ("t_decide_fall", "s", "model_comp_600", "delay_fall_ns", 1e-9),
    ("t_decide_rise", "s", "model_comp_600", "delay_rise_ns", 1e-9),
]


class BenchError(Exception):
    pass


def endpoint_inl(levels, lsb_mv=LSB_MV):
    """INL in LSB of each code after a line through the first and last codes: [(code, level_mv, inl_lsb)]."""
    if len(levels) < 3:
        raise BenchError("an endpoint fit needs three codes or more")
    codes = sorted(levels)
    if codes != list(range(codes[0], codes[-1] + 1)):
        raise BenchError("the codes of an INL record must be consecutive")
    for code in codes:
        if not math.isfinite(levels[code]):
            raise BenchError(f"level of code {code} is not a number")
    first, last = codes[0], codes[-1]
    step = (levels[last] - levels[first]) / (last - first)
    if step <= 0:
        raise BenchError("the levels do not rise with the code")
    return [(code, levels[code], (levels[code] - levels[first] - step * (code - first)) / lsb_mv) for code in codes]


def worst(values):
    """The value of largest magnitude."""
    if not values:
        raise BenchError("nothing to take the worst of")
    return max(values, key=abs)


def settle_distance(strobes, first=SETTLE_FROM):
    """Largest |vdac - final| in mV from strobe `first` after the step on; the final value is the last strobe's.

    strobes: {index: vdac in V}, indices 1, 2, ... counted from the step.
    """
    indices = sorted(strobes)
    if not indices or indices != list(range(1, indices[-1] + 1)):
        raise BenchError("the strobes after the step must be numbered 1, 2, ...")
    if indices[-1] < 2 * first:
        raise BenchError(f"the record ends at strobe {indices[-1]}, before strobe {2 * first}")
    final = strobes[indices[-1]]
    return max(1000 * abs(strobes[index] - final) for index in indices if index >= first)


def agreement(model_mv, transistor_mv):
    """Largest |model - transistor| trip point (mV) over the codes, and its code."""
    if not model_mv or set(model_mv) != set(transistor_mv):
        raise BenchError(f"model codes {sorted(model_mv)} and transistor codes {sorted(transistor_mv)} differ")
    code = max(model_mv, key=lambda c: abs(model_mv[c] - transistor_mv[c]))
    return abs(model_mv[code] - transistor_mv[code]), code


def at_vmon(vdiv, ratio_1800, ratio_3300):
    """VMON (V) whose divided voltage is vdiv, the ratio a line through its values at 1.8 and 3.3 V."""
    # vdiv = vmon (a + b (vmon - 1.8)), solved in the form that holds for b = 0
    slope = (ratio_3300 - ratio_1800) / 1.5
    linear = ratio_1800 - 1.8 * slope
    return 2 * vdiv / (linear + math.sqrt(linear * linear + 4 * slope * vdiv))


def parse_levels(text):
    """'level CODE VDAC' lines of the model's INL run: {code: vdac in V}; any other line but the simulator's fails."""
    levels = {}
    for line in text.splitlines():
        if line.startswith(("- ", "#")) or not line.strip():
            continue
        match = re.fullmatch(r"level (\d+) (-?\d+\.\d+(?:e[-+]?\d+)?)", line.strip())
        if not match:
            raise BenchError(f"unreadable line of the INL run: {line!r}")
        levels[int(match.group(1))] = float(match.group(2))
    if list(sorted(levels)) != list(FINE_CODES):
        raise BenchError("the INL run did not give every code 128..234")
    return levels


def parse_strobes(text):
    """'strobe INDEX T_US VDAC' lines of the settling run: {index: vdac in V}."""
    strobes = {}
    for line in text.splitlines():
        if line.startswith(("- ", "#")) or not line.strip():
            continue
        match = re.fullmatch(r"strobe (\d+) (-?\d+\.\d+) (-?\d+\.\d+)", line.strip())
        if not match:
            raise BenchError(f"unreadable line of the settling run: {line!r}")
        strobes[int(match.group(1))] = float(match.group(3))
    return strobes


def deck_text(name, extra=""):
    """A deck of bench/ with the run folder's header, netlist and monitor in place of the project's."""
    text = (ROOT / "bench" / f"{name}.sp").read_text()
    title, _, body = text.partition("\n")
    include = ".include blocks/huastep.spice"
    if include not in body:
        raise BenchError(f"bench/{name}.sp does not include blocks/huastep.spice")
    body = body.replace(include, ".include header.spice\n.include netlist.spice\n.include core.spice" + extra)
    return title + "\n" + body.replace("$ROOT/bench/monitor.inc", "monitor.inc")


def simulate(folder, deck):
    """Run one ngspice deck in the folder; its log, or BenchError on any error."""
    start = time.monotonic()
    result = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / (Path(deck).stem + ".log")).write_text(log)
    if result.returncode != 0 or re.search(r"^Error", log, re.M) or re.search(r"^comp: ", log, re.M):
        raise BenchError(f"ngspice failed on {deck}; see {folder}")
    return log, time.monotonic() - start


def simulate_trip(folder, deck):
    """A transistor trip run, which may end without a trip point: its log and time."""
    start = time.monotonic()
    result = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / (Path(deck).stem + ".log")).write_text(log)
    if result.returncode != 0:
        raise BenchError(f"ngspice failed on {deck}; see {folder}")
    return log, time.monotonic() - start


def trip_error(log):
    """err_mv of a transistor trip run, or None where the run ended and the monitor gave no trip point.

    The trip bench stops its run at the events it waits for, prints err_mv when both passes found
    their fall, and a reason ('trip: ...') where the monitor gave none (BO_N not high before the
    ramp, no fall); a run with an ngspice error, or with neither line, failed.
    """
    errors = re.findall(r"^Error: (.*)$", log, re.M)
    if errors:
        raise BenchError(f"the transistor trip run failed: {errors[0]}")
    if re.search(r"^err_mv = ", log, re.M):
        return log_figure(log, "err_mv")
    if re.search(r"^trip: ", log, re.M):
        return None
    raise BenchError("the transistor trip run ended with neither a trip point nor a reason")


def run_binary(binary, args, folder, name):
    result = subprocess.run([str(binary), *args], cwd=folder, capture_output=True, text=True)
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"model run {name} failed; see {folder / (name + '.log')}")
    return result.stdout


def build(folder, top, sources):
    obj = folder / f"obj_{top}"
    command = ["verilator", "--binary", "--timing", "--timescale", "1ns/1fs", "-j", "1", "--top-module", top,
               "--Mdir", str(obj), "-o", top, *[str(ROOT / source) for source in sources]]
    result = subprocess.run(command, capture_output=True, text=True)
    (folder / f"build_{top}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"verilator failed on {top}; see {folder}")
    return obj / top


def core_subcircuit():
    text = (ROOT / "blocks/huastep.spice").read_text()
    match = re.search(r"^\.subckt huastep .*?^\.ends huastep$", text, re.M | re.S)
    if not match:
        raise BenchError("no huastep subcircuit in blocks/huastep.spice")
    return match.group(0) + "\n"


def characterise(folder):
    """Block runs one after another, then the model's binaries: {deck: log}, binaries."""
    logs = {}
    for deck in ("model_path", "model_cap", "model_preamp", "model_edges", "model_comp_600", "model_comp_1100"):
        logs[deck], _ = simulate(folder, f"{deck}.sp")
    return logs, build(folder, "huastep_model_run", SOURCES), build(folder, "huastep_model_tb", TB_SOURCES)


def parameters_from(logs, vref):
    values = {}
    for name, unit, deck, figure, scale in PARAMETERS + CHECKS:
        if figure is not None:
            values[name] = (log_figure(logs[deck], figure) * scale, unit)
    values["vref"] = (vref, "V")
    edges = logs["model_edges"]
    values["t_driver"] = ((log_figure(edges, "delay_rise") + log_figure(edges, "delay_fall")) / 2 * 1e-12, "s")
    values["tau_p"] = ((values["tau_p_600"][0] + values["tau_p_1100"][0]) / 2, "s")
    comp = logs["model_comp_600"]
    values["t_decide"] = ((log_figure(comp, "delay_fall_ns") + log_figure(comp, "delay_rise_ns")) / 2 * 1e-9, "s")
    # the time constants that the model's resistances and capacitance make, beside tau_fast_step
    values["tau_fine_model"] = (values["r_fine_high_600"][0] * values["c_f"][0], "s")
    values["tau_fast_model"] = (values["r_fast_high_600"][0] * values["c_f"][0], "s")
    for name, (value, unit) in values.items():
        if not math.isfinite(value):
            raise BenchError(f"parameter {name} is not a number")
        if unit in ("ohm", "F") and value <= 0:
            raise BenchError(f"parameter {name} = {value} {unit} is not positive")
    for name in ("gain_600", "gain_1100", "tau_p", "t_decide"):
        if values[name][0] <= 0:
            raise BenchError(f"parameter {name} = {values[name][0]} is not positive")
    return values


def write_parameters(folder, values):
    with open(folder / "parameters.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["name", "value", "unit"])
        for name, (value, unit) in values.items():
            writer.writerow([name, f"{value:.6g}", unit])


def plusargs(values):
    return [f"+{name}={values[name][0]:.9e}" for name, *_ in PARAMETERS]


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"])
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    vref = float(os.environ["SIGNOFF_VREF"])
    for needed in (header, netlist, ROOT / "build/cosim/ddpm_cosim.so"):
        if not needed.is_file():
            raise BenchError(f"missing {needed}")
    for tool in ("ngspice", "verilator"):
        if shutil.which(tool) is None:
            raise BenchError(f"no {tool} on the path")

    (folder / "header.spice").write_text(header.read_text())
    (folder / "netlist.spice").write_text(netlist.read_text())
    (folder / "core.spice").write_text(core_subcircuit())
    (folder / "monitor.inc").write_text((ROOT / "bench/monitor.inc").read_text().replace("$ROOT", str(ROOT)))
    for deck in ("model_path", "model_cap", "model_preamp", "model_edges"):
        (folder / f"{deck}.sp").write_text(deck_text(deck))
    for level in (600, 1100):
        (folder / f"model_comp_{level}.sp").write_text(deck_text("model_comp").replace(
            ".param vcm=0.6", f".param vcm={level / 1000}"))
    for code in TRIP_CODES:
        (folder / f"trip_{code}.sp").write_text(deck_text("trip", f"\n.param code={code}"))

    # three processes at most: the two transistor trips, and the block runs then the model's build
    with ThreadPoolExecutor(max_workers=3) as pool:
        trips = {code: pool.submit(simulate_trip, folder, f"trip_{code}.sp") for code in TRIP_CODES}
        blocks = pool.submit(characterise, folder)
        logs, model_binary, tb_binary = blocks.result()
        trip_logs = {code: future.result() for code, future in trips.items()}

    values = parameters_from(logs, vref)
    write_parameters(folder, values)
    args = plusargs(values)

    tb = run_binary(tb_binary, [], folder, "model_tb")
    failures = re.findall(r"^failures = (\d+)$", tb, re.M)
    if failures != ["0"]:
        raise BenchError(f"the model's testbench failed; see {folder / 'model_tb.log'}")

    levels = parse_levels(run_binary(model_binary, [*args, "+run=inl"], folder, "model_inl"))
    record = endpoint_inl({code: 1000 * at_vmon(vdac, values["ratio_1800"][0], values["ratio_3300"][0])
                           for code, vdac in levels.items()})
    with open(folder / "inl.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["code", "level_mv", "inl_lsb"])
        for code, level, inl in record:
            writer.writerow([code, f"{level:.4f}", f"{inl:.5f}"])
    inl = worst([inl for _, _, inl in record])

    settle = settle_distance(parse_strobes(run_binary(model_binary, [*args, "+run=settle"], folder, "model_settle")))

    model_trip, model_exact, model_seconds = {}, {}, {}
    for code in TRIP_CODES:
        start = time.monotonic()
        output = run_binary(model_binary, [*args, "+run=trip", f"+code={code}"], folder, f"model_trip_{code}")
        model_seconds[code] = time.monotonic() - start
        if re.search(r"^no_trip: ", output, re.M):
            model_trip[code] = model_exact[code] = None
        else:
            model_trip[code] = log_figure(output, "err_mv")
            model_exact[code] = log_figure(output, "exact_err_mv")
    transistor_trip = {code: trip_error(log) for code, (log, _) in trip_logs.items()}

    print(f"inl_lsb = {abs(inl):.4f}")
    print(f"settle_mv = {settle:.5f}")
    # a side with no trip point leaves no agreement to measure: the row stays unmeasured
    found = [code for code in TRIP_CODES if model_trip[code] is not None and transistor_trip[code] is not None]
    if len(found) == len(TRIP_CODES):
        agree, _ = agreement(model_trip, transistor_trip)
        print(f"agree_mv = {agree:.3f}")
    for code in TRIP_CODES:
        for side, trips in (("model", model_trip), ("transistor", transistor_trip)):
            if trips[code] is None:
                print(f"trip_{side}_{code}_found = 0")
            else:
                print(f"trip_{side}_{code}_mv = {trips[code]:.3f}")
        if model_exact[code] is not None:
            print(f"trip_model_exact_{code}_mv = {model_exact[code]:.3f}")
    print(f"trip_transistor_s = {trip_logs[16][1]:.1f}")
    print(f"trip_model_s = {model_seconds[16]:.3f}")
    print(f"r_fine_high_kohm = {values['r_fine_high_600'][0] / 1e3:.2f}")
    print(f"r_fast_high_kohm = {values['r_fast_high_600'][0] / 1e3:.2f}")
    print(f"c_f_pf = {values['c_f'][0] / 1e-12:.3f}")
    print(f"gain = {values['gain_600'][0]:.3f}")
    print(f"tau_p_ns = {values['tau_p'][0] / 1e-9:.3f}")
    print(f"vos_mv = {values['vos_600'][0] / 1e-3:.3f}")
    print(f"area_fast_ps = {values['area_fast'][0] / 1e-12:.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, ValueError, KeyError) as error:
        sys.exit(f"model: {error}")
