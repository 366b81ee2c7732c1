import shutil
import sys
import tempfile
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
from datasheet import (by_corner, deck_parameter, instances, meas_figure, provenance, read_model,  # noqa: E402
                       read_power, read_values, read_waves, samples, spread, worst)

CASES = Path(__file__).resolve().parent / "cases"
VALUES = CASES / "datasheet_values.csv"
MODEL = CASES / "fake_model_run"
POWER = CASES / "fake_power_run"


class Values(unittest.TestCase):
    def setUp(self):
        self.lines = read_values(VALUES)

    def test_spread(self):
        # least at ss_cold and greatest at ff_hot for code 16, the other way round for code 22
        self.assertEqual(spread(by_corner(self.lines, "trip_fast", code=16)), (-3.5, -0.2, 2.25))
        self.assertEqual(spread(by_corner(self.lines, "trip_fast", code=22)), (-6.0, 1.0, 4.5))
        self.assertEqual(spread(by_corner(self.lines, "flag_delay")), (2.0, 2.1, 2.2))
        with self.assertRaises(ValueError):
            spread({"ss_cold": 1.0, "ff_hot": 2.0})

    def test_worst(self):
        self.assertEqual(worst([-8.0, 3.0]), -8.0)
        self.assertEqual(worst([3.0, -8.0]), -8.0)
        self.assertEqual(worst([8.0, -3.0]), 8.0)
        self.assertEqual(worst([-3.0, 8.0]), 8.0)

    def test_samples_and_statistic(self):
        self.assertEqual(samples(self.lines, "trip_typical", code=22), [4.0, -8.0, -2.0])
        offset = [line for line in self.lines if line["row"] == "offset"][0]
        self.assertEqual((offset["statistic"], offset["count"], offset["at"]), ("sigma", 3, {"vcm": 0.6}))

    def test_missing_figure(self):
        with self.assertRaises(ValueError):
            by_corner(self.lines, "trip_fast", code=29)
        with self.assertRaises(ValueError):
            by_corner(self.lines, "powerup_hold")

    def test_missing_or_garbled(self):
        text = VALUES.read_text()
        garbled = {
            "unknown corner": text.replace("ss_cold code=16", "nokit code=16"),
            "no number": text.replace(",2.25,", ",abc,"),
            "not finite": text.replace(",2.25,", ",nan,"),
            "missing field": text.replace("flag_delay,tt,2.1,us,schematic", "flag_delay,tt,2.1,us"),
            "bad header": text.replace("row,where", "name,where"),
            "unparsed place": text.replace("tt code=22 sample 1", "tt code 22 sample 1"),
            "empty": "row,where,value,unit,netlist\n",
        }
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "values.csv"
            with self.assertRaises(ValueError):
                read_values(path)
            for name, content in garbled.items():
                with self.subTest(name):
                    path.write_text(content)
                    with self.assertRaises(ValueError):
                        read_values(path)
            path.write_text(text.replace("tt code=22 sample 3", "tt code=22 sample 4"))
            with self.assertRaises(ValueError):
                samples(read_values(path), "trip_typical", code=22)


class Logs(unittest.TestCase):
    def test_meas(self):
        log = "tready              =  3.415721e-05\nfall = 2e-06 at= 1e-06\n"
        self.assertAlmostEqual(meas_figure(log, "tready"), 3.415721e-05)
        with self.assertRaises(ValueError):
            meas_figure(log, "tpor")
        with self.assertRaises(ValueError):
            meas_figure(log + "tready = 1e-05\n", "tready")

    def test_deck_parameter(self):
        deck = ".param phase=0.37\n.param slope={1.62/20u}\n.param share={phase}\n.param tpor={1.5/slope + share*16u}\n"
        self.assertAlmostEqual(deck_parameter(deck, "tpor"), 1.5 / (1.62 / 20e-6) + 0.37 * 16e-6, delta=1e-12)
        self.assertAlmostEqual(deck_parameter(".param tpor=2u\n", "tpor"), 2e-6)
        self.assertAlmostEqual(deck_parameter(".param r=1meg\n", "r"), 1e6)
        with self.assertRaises(ValueError):
            deck_parameter(".param tpor={max(1u, 2u)}\n", "tpor")
        with self.assertRaises(ValueError):
            deck_parameter(".param tstop=64u\n", "tpor")

    def test_instances(self):
        deck = (".subckt huastep vmon vdd\nxcore a b core\n.ends\nxdut vmon vref\n+ huastep\n"
                "xlat a b c latch w=1\nXmp1 d g s b sky130_fd_pr__pfet_01v8 w=2\n")
        self.assertEqual(instances(deck), {"huastep", "latch", "sky130_fd_pr__pfet_01v8"})


class Model(unittest.TestCase):
    def test_read(self):
        model = read_model(MODEL)
        self.assertEqual(model["ss_cold"]["figures"], {"inl_lsb": -0.333, "settle_mv": 1.1, "agree_mv": 4.2})
        self.assertEqual(model["tt"]["parameters"]["ron_high"], (2100.0, "ohm"))
        self.assertEqual(model["ff_hot"]["inl"][0], (128, 1800.0, 0.0))
        self.assertEqual(len(model["tt"]["inl"]), 10)

    def test_missing_or_garbled(self):
        with tempfile.TemporaryDirectory() as folder:
            copy = Path(folder) / "model"
            cases = {
                "no corner": lambda: shutil.rmtree(copy / "ff_hot"),
                "no settle": lambda: (copy / "tt" / "command.log").write_text("inl_lsb = 0.208\nagree_mv = 3.1\n"),
                "no number": lambda: (copy / "tt" / "command.log").write_text("inl_lsb = 0.208\nsettle_mv = x\nagree_mv = 3\n"),
                "inl peak": lambda: (copy / "tt" / "command.log").write_text("inl_lsb = 0.5\nsettle_mv = 1\nagree_mv = 3\n"),
                "no inl": lambda: (copy / "tt" / "inl.csv").unlink(),
                "garbled inl": lambda: (copy / "tt" / "inl.csv").write_text("code,level_mv,inl_lsb\n128,1800,abc\n"),
                "codes fall": lambda: (copy / "tt" / "inl.csv").write_text("code,level_mv,inl_lsb\n140,1970,0.208\n128,1800,0\n"),
                "short line": lambda: (copy / "tt" / "parameters.csv").write_text("name,value,unit\nron_high,2100\n"),
                "repeated name": lambda: (copy / "tt" / "parameters.csv").write_text("name,value,unit\nr,1,ohm\nr,2,ohm\n"),
            }
            for name, spoil in cases.items():
                with self.subTest(name):
                    shutil.rmtree(copy, ignore_errors=True)
                    shutil.copytree(MODEL, copy)
                    read_model(copy)
                    spoil()
                    with self.assertRaises(ValueError):
                        read_model(copy)


class Power(unittest.TestCase):
    def test_read(self):
        power = read_power(POWER)
        self.assertEqual((power["vdd_uw"], power["vmon_uw"], power["vref_uw"], power["total_uw"]), (33.0, 9.1, 2.3, 44.4))

    def test_no_split(self):
        with tempfile.TemporaryDirectory() as folder:
            (Path(folder) / "tt").mkdir()
            (Path(folder) / "tt" / "command.log").write_text("analog_uw = 23.5\nlogic_uw = 20.9\ntotal_uw = 44.4\n")
            with self.assertRaisesRegex(ValueError, "vdd_uw"):
                read_power(folder)
            with self.assertRaises(ValueError):
                read_power(Path(folder) / "none")


class Sources(unittest.TestCase):
    def test_stamp(self):
        with tempfile.TemporaryDirectory() as folder:
            run = Path(folder) / "huastep.sim.step"
            run.mkdir()
            with self.assertRaises(ValueError):
                provenance(run)
            stamp = Path(folder) / "huastep.sim.step.head"
            stamp.write_text("0123456789abcdef0123456789abcdef01234567\n")
            source = provenance(run)
            self.assertEqual((source["commit"], source["clean"]), ("0123456789abcdef0123456789abcdef01234567", True))
            stamp.write_text("0123456789abcdef0123456789abcdef01234567\n M bench/step.sp\n")
            self.assertEqual((provenance(run)["clean"], provenance(run)["changed"]), (False, 1))
            stamp.write_text("HEAD\n")
            with self.assertRaises(ValueError):
                provenance(run)

    def test_checkout(self):
        import hashlib
        import subprocess
        with tempfile.TemporaryDirectory() as folder:
            root = Path(folder)
            (root / "bench").mkdir()
            (root / "bench" / "step.sp").write_text("step\n")
            run = root / "build" / "signoff" / "huastep"
            run.mkdir(parents=True)
            (run / "report.json").write_text("{}")
            for command in (["init", "-q"], ["add", "bench"], ["-c", "user.name=test", "-c", "user.email=test@example.com",
                                                                 "commit", "-q", "-m", "one"]):
                subprocess.run(["git", "-C", folder, *command], check=True, capture_output=True)
            (root / ".gitignore").write_text("build/\n")
            digest = hashlib.sha256(b"step\n").hexdigest()
            source = provenance(run, {"bench/step.sp": digest, "build/layout/core.gds": "0" * 64})
            self.assertEqual((len(source["commit"]), source["clean"], source["changed"]), (40, False, 1))
            with self.assertRaises(ValueError):
                provenance(run, {"bench/step.sp": "0" * 64})
            with self.assertRaises(ValueError):
                provenance(run, {"bench/missing.sp": digest})
            with self.assertRaises(ValueError):
                provenance(run)

    def test_waves(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "step_wave.txt"
            rows = "\n".join(f" {i * 1e-7:e} {i * 0.01:e} 1.8" for i in range(60))
            path.write_text(" time vmon bo_n\n" + rows + "\n")
            waves = read_waves(path, ["vmon", "bo_n"])
            self.assertAlmostEqual(waves["vmon"][59], 0.59)
            with self.assertRaises(ValueError):
                read_waves(path, ["vdac"])
            path.write_text(" time vmon bo_n\n" + rows.replace("1.8", "x", 1) + "\n")
            with self.assertRaises(ValueError):
                read_waves(path, ["vmon"])


if __name__ == "__main__":
    unittest.main()
