import json
import re
import sys
import tempfile
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
from flow_check import FlowError, combine, drc_count, parse_figures, parse_variables, routed_drc  # noqa: E402
from routed_spice import NetlistError, build, read_spef  # noqa: E402
from synth_spice import read_cells  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases/flow"

DRC = """violation type: Short
\tsrcs: net:_012_ net:_044_
\tbbox = ( 10.1, 20.2 ) - ( 10.3, 20.4 ) on Layer met1
violation type: Metal Spacing
\tsrcs: net:count[1]
\tcongestion information: capacity 4 usage 5 demand 6
\tbbox = ( 1, 2 ) - ( 3, 4 ) on Layer met2
"""

CHECK = """[INFO ANT-0002] Found 0 net violations.
figure setup_slack_ns 18.99
figure hold_slack_ns 0.138
figure antenna_nets 2
figure unrouted_nets 3
figure cells 254
figure cell_area_um2 3311.5
"""
NAMES = ("setup_slack_ns", "hold_slack_ns", "antenna_nets", "unrouted_nets", "cells", "cell_area_um2")


class Drc(unittest.TestCase):
    def test_count(self):
        self.assertEqual(drc_count(DRC), 2)
        self.assertEqual(drc_count(""), 0)

    def test_garbled(self):
        with self.assertRaises(FlowError):
            drc_count(DRC + "Segmentation fault\n")

    def test_report_against_router(self):
        with tempfile.TemporaryDirectory() as folder:
            reports, logs = Path(folder, "reports"), Path(folder, "logs")
            reports.mkdir()
            logs.mkdir()
            with self.assertRaises(FlowError):
                routed_drc(reports, logs)
            (reports / "5_route_drc.rpt").write_text(DRC)
            with self.assertRaises(FlowError):
                routed_drc(reports, logs)
            (logs / "5_2_route.json").write_text(json.dumps({"detailedroute__route__drc_errors": 2}))
            self.assertEqual(routed_drc(reports, logs), 2)
            (logs / "5_2_route.json").write_text(json.dumps({"detailedroute__route__drc_errors": 0}))
            with self.assertRaises(FlowError):
                routed_drc(reports, logs)
            (logs / "5_2_route.json").write_text("{")
            with self.assertRaises(FlowError):
                routed_drc(reports, logs)


class Check(unittest.TestCase):
    def test_figures(self):
        figures = parse_figures(CHECK, NAMES)
        self.assertEqual(figures["setup_slack_ns"], 18.99)
        self.assertEqual(figures["hold_slack_ns"], 0.138)
        self.assertEqual(figures["unrouted_nets"], 3)

    def test_missing_or_garbled(self):
        for log in (CHECK.replace("figure hold_slack_ns 0.138\n", ""),
                    CHECK.replace("0.138", "1e+30"),
                    CHECK.replace("0.138", "INF"),
                    CHECK + "figure cells 254\n",
                    ""):
            with self.assertRaises(FlowError):
                parse_figures(log, NAMES)

    def test_corners(self):
        slow = parse_figures(CHECK, NAMES)
        fast = dict(slow, setup_slack_ns=19.2, hold_slack_ns=-0.05)
        figures = combine(4, slow, fast)
        self.assertEqual(figures["violations"], 4 + 2 + 3)
        # setup from the slow corner and hold from the fast one, whichever is worse
        self.assertEqual(figures["setup_slack_ns"], 18.99)
        self.assertEqual(figures["hold_slack_ns"], -0.05)
        figures = combine(0, fast, slow)
        self.assertEqual(figures["setup_slack_ns"], 19.2)
        self.assertEqual(figures["hold_slack_ns"], 0.138)
        with self.assertRaises(FlowError):
            combine(0, slow, dict(fast, unrouted_nets=0))

    def test_variables(self):
        text = "SLOW_LIB_FILES: /a/ss.lib\nRESULTS_DIR: /b\n"
        self.assertEqual(parse_variables(text, ("SLOW_LIB_FILES",))["SLOW_LIB_FILES"], "/a/ss.lib")
        with self.assertRaises(FlowError):
            parse_variables(text, ("SLOW_LIB_FILES", "FAST_LIB_FILES"))
        with self.assertRaises(FlowError):
            parse_variables("FAST_LIB_FILES: \n", ("FAST_LIB_FILES",))


class Routed(unittest.TestCase):
    def setUp(self):
        self.verilog = (CASES / "routed.v").read_text()
        self.spef = (CASES / "routed.spef").read_text()
        self.cells = read_cells(CASES / "cells.spice")

    def capacitors(self, text):
        return {words[1]: float(words[3]) for words in map(str.split, text.splitlines())
                if words and words[0].startswith("c") and words[0][1:].isdigit()}

    def test_netlist(self):
        text, count, clock, total = build(self.verilog, self.spef, self.cells, "ddpm_mod", "ddpm_mod_routed")
        self.assertEqual((count, clock), (7, 1))
        self.assertAlmostEqual(total, 9.0e-15)
        self.assertIn("x1 clknet_0_clk n000 por_n vss vss vdd vdd count_0 sky130_fd_sc_hd__dfrtp_1", text)
        self.assertIn("x3 code3 vss vss vdd vdd stream sky130_fd_sc_hd__inv_1", text)
        # the alias joins the inverter's output to the port
        self.assertIn("x6 dec vss vss vdd vdd ready sky130_fd_sc_hd__inv_1", text)
        self.assertIn("x4 vss vss vdd vdd open_4_hi net1 sky130_fd_sc_hd__conb_1", text)
        caps = self.capacitors(text)
        self.assertAlmostEqual(caps["count_0"], 2.5e-15)
        self.assertAlmostEqual(caps["n000"], 0.5e-15)
        self.assertAlmostEqual(caps["ready"], 0.6e-15)
        self.assertAlmostEqual(caps["code3"], 0.3e-15)

    def test_femtofarads(self):
        spef = re.sub(r"^(\*D_NET \S+) (\S+)$", lambda m: f"{m.group(1)} {float(m.group(2)) * 1000:g}",
                      self.spef.replace("*C_UNIT 1 PF", "*C_UNIT 1 FF"), flags=re.M)
        femto, pico = read_spef(spef), read_spef(self.spef)
        self.assertEqual(sorted(femto), sorted(pico))
        for net in pico:
            self.assertAlmostEqual(femto[net] / pico[net], 1)
        self.assertAlmostEqual(read_spef(spef)["count[0]"], 2.5e-15)

    def test_bad_inputs(self):
        bad = [
            (self.verilog, self.spef.replace("*C_UNIT 1 PF", "")),
            (self.verilog, re.sub(r"^\*D_NET \*2 .*$", "", self.spef, flags=re.M)),
            (self.verilog, self.spef.replace("*D_NET stream 0.0010", "*D_NET stream x")),
            (self.verilog, self.spef + "*D_NET elsewhere 0.001\n"),
            (self.verilog.replace(".A(code[3])", ".A(1'b0)"), self.spef),
            (self.verilog.replace("sky130_fd_sc_hd__inv_1 _1_", "sky130_fd_sc_hd__inv_9 _1_"), self.spef),
            (self.verilog.replace(".A(dec),", ""), self.spef),
            (self.verilog.replace("endmodule", ""), self.spef),
            (self.verilog.replace(" output strobe;\n", ""), self.spef),
            ("", self.spef),
        ]
        for verilog, spef in bad:
            with self.assertRaises(NetlistError):
                build(verilog, spef, self.cells, "ddpm_mod", "ddpm_mod_routed")


if __name__ == "__main__":
    unittest.main()
