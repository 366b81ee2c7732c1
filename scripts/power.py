"""Power bench: the analog core after ready, and the modulator as its synthesised cells."""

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


def simulate(folder, deck):
    result = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / (Path(deck).stem + ".log")).write_text(log)
    if result.returncode != 0 or re.search(r"^Error", log, re.M):
        raise SystemExit(f"power: ngspice failed on {deck}; see {folder}")
    return log


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"])
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    cells = ROOT / "build/synth/ddpm_mod_cells.spice"
    for needed in (header, netlist, cells, KIT_CELLS, ROOT / "build/cosim/ddpm_cosim.so"):
        if not needed.is_file():
            raise SystemExit(f"power: missing {needed}")

    (folder / "header.spice").write_text(header.read_text())
    (folder / "netlist.spice").write_text(netlist.read_text())
    (folder / "core.spice").write_text(core_subcircuit())
    (folder / "monitor.inc").write_text((ROOT / "bench/monitor.inc").read_text().replace("$ROOT", str(ROOT)))
    (folder / "sc_hd.spice").write_text(f".include {KIT_CELLS}\n")
    (folder / "ddpm_mod_cells.spice").write_text(cells.read_text())
    for deck in ("power_analog.sp", "power_logic.sp"):
        (folder / deck).write_text((ROOT / "bench" / deck).read_text())

    analog = log_figure(simulate(folder, "power_analog.sp"), "analog_uw")
    logic_log = simulate(folder, "power_logic.sp")
    logic = log_figure(logic_log, "logic_uw")
    slots = log_figure(logic_log, "stream_slots")
    # code 128 in fine mode: 128 high slots in a fine period, less a little for the edges
    if not 120 <= slots <= 130:
        raise SystemExit(f"power: the cells sent {slots:.1f} high slots in a fine period, not 128")
    print(f"analog_uw = {analog:.3f}")
    print(f"logic_uw = {logic:.3f}")
    print(f"total_uw = {analog + logic:.3f}")


if __name__ == "__main__":
    sys.exit(main())
