"""Power bench: the analog core after ready, and the routed modulator with its clock tree and wires."""

import os
import re
import subprocess
import sys
from pathlib import Path

from figures import log_figure

ROOT = Path(__file__).resolve().parents[1]
KIT_CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"


def core_subcircuit():
    """The huastep subcircuit alone; the leaf blocks come from the sign-off netlist."""
    text = (ROOT / "blocks/huastep.spice").read_text()
    match = re.search(r"^\.subckt huastep .*?^\.ends huastep$", text, re.M | re.S)
    if not match:
        raise SystemExit("power: no huastep subcircuit in blocks/huastep.spice")
    return match.group(0) + "\n"


def supplies(analog, analog_vdd, vmon, vref, logic):
    """Power by supply: the logic draws from VDD alone; the parts must add up to the analog figure."""
    if abs(analog_vdd + vmon + vref - analog) > 1e-3 * max(1.0, abs(analog)):
        raise ValueError(f"power: VDD {analog_vdd}, VMON {vmon} and VREF {vref} uW do not add up to {analog} uW")
    vdd = analog_vdd + logic
    return {"analog_uw": analog, "logic_uw": logic, "vdd_uw": vdd, "vmon_uw": vmon,
            "vref_uw": vref, "total_uw": vdd + vmon + vref}


def kit_cells_used(kit_text, *netlists):
    """The kit's subcircuits that the netlists instantiate, so ngspice parses a few cells, not the library."""
    blocks = {match.group(1): match.group(0) for match in
              re.finditer(r"^\.subckt (\S+).*?^\.ends\b.*?$", kit_text, re.M | re.S | re.I)}
    names = sorted({name for text in netlists for name in re.findall(r"\b(sky130_fd_sc_hd__\w+)", text)})
    missing = [name for name in names if name not in blocks]
    if not names or missing:
        raise ValueError(f"power: kit cells {missing or 'none'} not found")
    return "".join(blocks[name] + "\n" for name in names)


def simulate(folder, decks):
    """The decks at once, one ngspice each; the log of each, or exit if any failed."""
    runs = {deck: subprocess.Popen(["ngspice", "-b", deck], cwd=folder, stdout=subprocess.PIPE,
                                   stderr=subprocess.STDOUT, text=True) for deck in decks}
    logs = {deck: run.communicate()[0] for deck, run in runs.items()}
    for deck, log in logs.items():
        (folder / (Path(deck).stem + ".log")).write_text(log)
    for deck, run in runs.items():
        if run.returncode != 0 or re.search(r"^Error", logs[deck], re.M):
            raise SystemExit(f"power: ngspice failed on {deck}; see {folder}")
    return logs


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"])
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    cells = ROOT / "build/flow/ddpm_mod_routed.spice"
    for needed in (header, netlist, cells, KIT_CELLS, ROOT / "build/cosim/ddpm_cosim.so"):
        if not needed.is_file():
            raise SystemExit(f"power: missing {needed}")

    (folder / "header.spice").write_text(header.read_text())
    (folder / "netlist.spice").write_text(netlist.read_text())
    (folder / "core.spice").write_text(core_subcircuit())
    (folder / "monitor.inc").write_text((ROOT / "bench/monitor.inc").read_text().replace("$ROOT", str(ROOT)))
    (folder / "ddpm_mod_routed.spice").write_text(cells.read_text())
    for deck in ("power_analog.sp", "power_logic.sp"):
        (folder / deck).write_text((ROOT / "bench" / deck).read_text())
    try:
        used = kit_cells_used(KIT_CELLS.read_text(), cells.read_text(), (ROOT / "bench/power_logic.sp").read_text())
    except ValueError as error:
        raise SystemExit(str(error)) from None
    (folder / "sc_hd.spice").write_text(f"* cells of {KIT_CELLS} that the routed netlist and the deck use\n" + used)

    logs = simulate(folder, ["power_analog.sp", "power_logic.sp"])
    analog_log, logic_log = logs["power_analog.sp"], logs["power_logic.sp"]
    parts = [log_figure(analog_log, name) for name in ("analog_uw", "analog_vdd_uw", "vmon_uw", "vref_uw")]
    logic = log_figure(logic_log, "logic_uw")
    slots = log_figure(logic_log, "stream_slots")
    # code 128 in fine mode: 128 high slots in a fine period, less a little for the edges
    if not 120 <= slots <= 130:
        raise SystemExit(f"power: the cells sent {slots:.1f} high slots in a fine period, not 128")
    for name, value in supplies(*parts, logic).items():
        print(f"{name} = {value:.3f}")


if __name__ == "__main__":
    sys.exit(main())
