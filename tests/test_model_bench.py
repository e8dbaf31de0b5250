import sys
import tempfile
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches" / "model"))

from model_bench import (BenchError, agreement_pct, check_log, header_with_load, output_error_pct, prepare_deck,
                         ramp_current_ua, read_figures, read_samples, wake_time_us)


def ramp_samples(t_start, t_end, level, t_stop=300.0, step=0.5):
    samples = []
    t = 0.0
    while t <= t_stop + 1e-9:
        if t < t_start:
            v = 0.0
        elif t < t_end:
            v = level * (t - t_start) / (t_end - t_start)
        else:
            v = level
        samples.append((t, v))
        t += step
    return samples


class ReadFigures(unittest.TestCase):
    def test_known_answer(self):
        text = "t_wake              =  1.2e-04\nt_wake_us = 118.2\nvout_v = 1.2003\n"
        self.assertEqual(read_figures(text, ["t_wake_us", "vout_v"]), {"t_wake_us": 118.2, "vout_v": 1.2003})

    def test_measure_line(self):
        text = "vout_v              =  1.199730e+00 from=  2.000000e-05 to=  4.000000e-05\n"
        self.assertEqual(read_figures(text, ["vout_v"]), {"vout_v": 1.19973})

    def test_last_value_wins(self):
        self.assertEqual(read_figures("fc_khz = 10\nfc_khz = 20\n", ["fc_khz"]), {"fc_khz": 20.0})

    def test_missing(self):
        with self.assertRaises(BenchError):
            read_figures("vout_v = 1.2\n", ["t_wake_us", "vout_v"])

    def test_unexpanded(self):
        with self.assertRaises(BenchError):
            read_figures("t_wake_us = $&t_wake_us\n", ["t_wake_us"])

    def test_trailing_words(self):
        with self.assertRaises(BenchError):
            read_figures("vout_v = 1.2 volts at the end\n", ["vout_v"])

    def test_not_finite(self):
        with self.assertRaises(BenchError):
            read_figures("t_wake_us = nan\n", ["t_wake_us"])

    def test_ngspice_error(self):
        with self.assertRaises(BenchError):
            check_log("Doing analysis\nError: measure  t98  (WHEN) : out of interval\n")
        check_log("Warning: model issue\nt98 = 1e-4\n")


class Parameters(unittest.TestCase):
    def test_ramp_current(self):
        self.assertAlmostEqual(ramp_current_ua(0.006, 34.0), 0.204, places=9)

    def test_output_error_sign(self):
        self.assertAlmostEqual(output_error_pct(1.2036), 0.3, places=9)
        self.assertAlmostEqual(output_error_pct(1.1964), -0.3, places=9)

    def test_agreement(self):
        self.assertAlmostEqual(agreement_pct(110.0, 100.0), 10.0, places=9)
        self.assertAlmostEqual(agreement_pct(95.0, 100.0), -5.0, places=9)
        with self.assertRaises(BenchError):
            agreement_pct(100.0, 0.0)


class WakeTime(unittest.TestCase):
    def test_known_answer(self):
        # ramp from 10 us to 111 us crosses 98% at 108.98 us; the last sample below is at 108.5 us
        self.assertAlmostEqual(wake_time_us(ramp_samples(10.0, 111.0, 1.2)), 103.5, places=6)

    def test_latest_excursion_either_order(self):
        high_then_low = ramp_samples(10.0, 110.0, 1.2)
        low_then_high = ramp_samples(10.0, 110.0, 1.2)
        for samples, early, late in ((high_then_low, 1.3, 1.1), (low_then_high, 1.1, 1.3)):
            samples[300] = (samples[300][0], early)
            samples[400] = (samples[400][0], late)
            self.assertAlmostEqual(wake_time_us(samples), samples[400][0] - 5.0, places=6)

    def test_no_final_window(self):
        with self.assertRaises(BenchError):
            wake_time_us(ramp_samples(10.0, 110.0, 1.2, t_stop=200.0))

    def test_no_output(self):
        with self.assertRaises(BenchError):
            wake_time_us(ramp_samples(10.0, 110.0, 0.0))

    def test_samples(self):
        text = "time_us vout_v ready pd\n0.02 0.0 0 1\n0.04 0.5 0 0\n"
        self.assertEqual(read_samples(text), [(0.02, 0.0), (0.04, 0.5)])
        with self.assertRaises(BenchError):
            read_samples("time vout\n0.02 0.0\n")
        with self.assertRaises(BenchError):
            read_samples("time_us vout_v ready pd\n0.02 x 0 1\n")


class PrepareDeck(unittest.TestCase):
    def test_header_load(self):
        header = "* tt\n.temp 27\n.param vdd=2.7\n.param iload=0.01\n"
        self.assertIn(".param iload=0.0001\n", header_with_load(header, 1e-4))
        self.assertNotIn("iload=0.01", header_with_load(header, 1e-4))
        with self.assertRaises(BenchError):
            header_with_load("* tt\n.param vdd=2.7\n", 1e-4)


    def test_cells_replaced_and_levels_copied(self):
        with tempfile.TemporaryDirectory() as root, tempfile.TemporaryDirectory() as folder:
            (Path(root) / "cells").mkdir()
            (Path(root) / "cells" / "touna_core.spice").write_text(".model m d_cosim simulation=\"$ROOT/x.so\"\n")
            deck = ("title\n.include $ROOT/cells/touna_bias.spice\n"
                    ".include $ROOT/cells/touna_core.spice\nR1 a 0 1k\n")
            netlist = ".subckt touna_bias VIN GND\n.ends\n"
            out = prepare_deck(deck, netlist, "/h.spice", "/n.spice", folder, root=root)
            lines = out.splitlines()
            self.assertEqual(lines[:3], ["title", ".include /h.spice", ".include /n.spice"])
            self.assertNotIn("touna_bias", out)
            self.assertIn(f".include {Path(folder) / 'touna_core.spice'}", lines)
            copy = (Path(folder) / "touna_core.spice").read_text()
            self.assertIn(f"{root}/x.so", copy)
            self.assertNotIn("$ROOT", copy)


if __name__ == "__main__":
    unittest.main()
