import io
import re
import subprocess
import sys
import tempfile
import unittest
from contextlib import redirect_stdout
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "model"))

from model_bench import (BenchError, agreement_pct, check_log, final_level, header_with, model_parameters,
                         output_error_pct, prepare_deck, print_thresholds, ramp_current_ua, ramp_time_us,
                         read_figures, read_model_thresholds, read_samples, wake_time_us, write_deck)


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


def block_figures():
    """Figures of every block deck, each a value that no other figure has."""
    return {
        "bias": {"bias_ok_rose": 1.0, "vin_bias_ok_v": 0.91, "t_bias_us": 0.12},
        "ramp": {"vref_v": 0.599, "slope_v_per_us": 0.005, "t_start_us": 2.3, "c_ss_pf": 36.0, "t_ramp_us": 110.0,
                 "v_stop_mv": 3.4, "tau_finish_us": 8.7},
        "pass": {"i_pass_max_ma": 171.0, "r_pass_ohm": 2.9, "pg_v": 0.4},
        "loop_heavy": {"fc_khz": 1234.0, "pm_deg": 61.0, "vout_op_v": 1.201},
        "loop_light": {"fc_khz": 21.0, "pm_deg": 83.0, "vout_op_v": 1.199},
        "level": {"iq_ua": 123.0, "vout_v": 1.206, "vref_v": 0.6},
        "powerdown": {"ipd_ua": 0.042},
        "refcheck": {"vref_ok_v": 0.41},
        "uvlo": {"vin_rise_v": 2.57, "vin_fall_v": 2.43},
        "pgood": {"vout_fall_v": 1.117, "vout_rise_v": 1.138},
    }


def parameter_names(path):
    """Names of a module's parameter list, in order."""
    text = (ROOT / path).read_text()
    header = text[text.index("#(") + 2:text.index(");")]
    return re.findall(r"parameter\s+(?:real|bit)\s+(\w+)", header)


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

    def test_empty(self):
        with self.assertRaises(BenchError):
            read_figures("t_wake_us = \n", ["t_wake_us"])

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

    def test_error_that_may_fail(self):
        log = ("Error: measure  t_ready  when(WHEN) : out of interval\n"
               "Error: RHS \"(t_ready - t_regulated)*1e6\" invalid\n"
               "Error: &ready_margin_us: no such variable.\n")
        check_log(log, ["t_ready", "ready_margin_us"])
        with self.assertRaises(BenchError):
            check_log(log, ["t_ready"])
        with self.assertRaises(BenchError):
            check_log("Error: measure  t_ready_late  when(WHEN) : out of interval\n", ["t_ready"])


class Parameters(unittest.TestCase):
    def test_ramp_current(self):
        self.assertAlmostEqual(ramp_current_ua(0.006, 34.0), 0.204, places=9)

    def test_output_error_sign(self):
        self.assertAlmostEqual(output_error_pct(1.2036), 0.3, places=9)
        self.assertAlmostEqual(output_error_pct(1.1964), -0.3, places=9)
        self.assertAlmostEqual(output_error_pct(1.2, 0.5), 20.0, places=9)
        with self.assertRaises(BenchError):
            output_error_pct(1.2, 0.0)

    def test_agreement(self):
        self.assertAlmostEqual(agreement_pct(110.0, 100.0), 10.0, places=9)
        self.assertAlmostEqual(agreement_pct(95.0, 100.0), -5.0, places=9)
        with self.assertRaises(BenchError):
            agreement_pct(100.0, 0.0)

    def test_known_answer(self):
        parameters = model_parameters(block_figures())
        expected = {
            "VIN_BIAS_OK_V": 0.91,
            "T_BIAS_US": 0.12,
            "BIAS_OK_RISES": 1,
            "VREF_OK_V": 0.41,
            "VIN_UV_RISE_V": 2.57,
            "VIN_UV_FALL_V": 2.43,
            "VOUT_PG_FALL_V": 1.117,
            "VOUT_PG_RISE_V": 1.138,
            "T_SS_START_US": 2.3,
            "I_RAMP_UA": 0.18,
            "C_SS_PF": 36.0,
            "V_STOP_MV": 3.4,
            "TAU_FINISH_US": 8.7,
            "F_C_LIGHT_KHZ": 21.0,
            "F_C_HEAVY_KHZ": 1234.0,
            "PM_LIGHT_DEG": 83.0,
            "PM_HEAVY_DEG": 61.0,
            "ERR_PCT": 0.5,
            "IQ_UA": 123.0,
            "IPD_UA": 0.042,
            "I_PASS_MAX_MA": 171.0,
            "R_PASS_OHM": 2.9,
            "C_OUT_UF": 1.0,
            "STEP_NS": 10.0,
        }
        self.assertEqual(list(parameters), list(expected))
        for key, value in expected.items():
            self.assertAlmostEqual(parameters[key], value, places=9, msg=key)

    def test_error_sign_below(self):
        figures = block_figures()
        figures["level"]["vout_v"] = 1.14
        self.assertAlmostEqual(model_parameters(figures)["ERR_PCT"], -5.0, places=9)

    def test_bias_ok_never_rose(self):
        figures = block_figures()
        figures["bias"] = {"bias_ok_rose": 0.0, "vin_bias_ok_v": 2.7, "t_bias_us": 20.0}
        self.assertEqual(model_parameters(figures)["BIAS_OK_RISES"], 0)

    def test_bias_ok_rose_garbled(self):
        for value in (0.5, 2.0, -1.0):
            figures = block_figures()
            figures["bias"]["bias_ok_rose"] = value
            with self.assertRaises(BenchError):
                model_parameters(figures)

    def test_negative_ramp_start(self):
        figures = block_figures()
        figures["ramp"]["t_start_us"] = -0.4
        with self.assertRaises(BenchError):
            model_parameters(figures)

    def test_stop_and_finish_above_zero(self):
        for name in ("v_stop_mv", "tau_finish_us"):
            for value in (0.0, -2.0):
                figures = block_figures()
                figures["ramp"][name] = value
                with self.assertRaises(BenchError, msg=name):
                    model_parameters(figures)

    def test_hysteresis_inverted(self):
        for deck, rising, falling in (("uvlo", "vin_rise_v", "vin_fall_v"), ("pgood", "vout_rise_v", "vout_fall_v")):
            figures = block_figures()
            figures[deck][rising], figures[deck][falling] = figures[deck][falling], figures[deck][rising]
            with self.assertRaisesRegex(BenchError, f"the {deck} deck's falling threshold"):
                model_parameters(figures)

    def test_no_hysteresis(self):
        figures = block_figures()
        figures["uvlo"]["vin_fall_v"] = figures["uvlo"]["vin_rise_v"]
        parameters = model_parameters(figures)
        self.assertEqual(parameters["VIN_UV_FALL_V"], parameters["VIN_UV_RISE_V"])

    def test_missing_figure(self):
        for deck in block_figures():
            figures = block_figures()
            del figures[deck]
            with self.assertRaises(BenchError, msg=deck):
                model_parameters(figures)
        figures = block_figures()
        del figures["loop_heavy"]["pm_deg"]
        with self.assertRaises(BenchError):
            model_parameters(figures)

    def test_one_order_everywhere(self):
        order = list(model_parameters(block_figures()))
        self.assertEqual(parameter_names("model/touna.sv"), order)
        self.assertEqual(parameter_names("model/touna_analog.sv"), order)
        self.assertEqual(parameter_names("benches/logic/sequencer_bench.sv"), order)
        self.assertEqual(parameter_names("benches/model/wake_bench.sv")[-len(order):], order)
        self.assertEqual(parameter_names("benches/model/threshold_bench.sv")[-len(order):], order)


class WakeTime(unittest.TestCase):
    def test_settles_inside(self):
        # ramp from 10 us to 111 us crosses 98% at 108.98 us; the last sample below is at 108.5 us
        self.assertAlmostEqual(wake_time_us(ramp_samples(10.0, 111.0, 1.2)), 103.5, places=6)

    def test_settles_off_level(self):
        # 1.140 V is within 2% of itself but never inside 1.176 V
        self.assertAlmostEqual(wake_time_us(ramp_samples(10.0, 111.0, 1.14)), 295.0, places=6)
        self.assertAlmostEqual(wake_time_us(ramp_samples(10.0, 111.0, 1.25)), 295.0, places=6)

    def test_never_enters(self):
        self.assertAlmostEqual(wake_time_us(ramp_samples(10.0, 111.0, 0.3)), 295.0, places=6)
        self.assertAlmostEqual(wake_time_us(ramp_samples(10.0, 111.0, 0.0)), 295.0, places=6)

    def test_later_of_the_two(self):
        # ramps from 10 us to 111 us cross 98% of their final output at 108.98 us
        # 1.19 V: 1.176 V comes later, at 109.81 us, and the last sample below it is at 109.5 us
        self.assertAlmostEqual(wake_time_us(ramp_samples(10.0, 111.0, 1.19)), 109.5 - 5.0, places=6)
        # 1.21 V: 1.176 V comes earlier, at 108.17 us, so the last sample below 98% sets it, at 108.5 us
        self.assertAlmostEqual(wake_time_us(ramp_samples(10.0, 111.0, 1.21)), 108.5 - 5.0, places=6)

    def test_latest_excursion_either_order(self):
        high_then_low = ramp_samples(10.0, 110.0, 1.2)
        low_then_high = ramp_samples(10.0, 110.0, 1.2)
        for samples, early, late in ((high_then_low, 1.3, 1.1), (low_then_high, 1.1, 1.3)):
            samples[300] = (samples[300][0], early)
            samples[400] = (samples[400][0], late)
            self.assertAlmostEqual(wake_time_us(samples), samples[400][0] - 5.0, places=6)

    def test_excursion_outside_one_band_only(self):
        # final 1.21 V: 1.23 V is within 2% of it but above 1.224 V; 1.18 V is inside 1.176 V but below 98%
        for level in (1.23, 1.18):
            samples = ramp_samples(10.0, 110.0, 1.21)
            samples[400] = (samples[400][0], level)
            self.assertAlmostEqual(wake_time_us(samples), 200.0 - 5.0, places=6)

    def test_final_level(self):
        self.assertAlmostEqual(final_level(ramp_samples(10.0, 110.0, 1.14)), 1.14, places=9)

    def test_no_final_window(self):
        with self.assertRaises(BenchError):
            wake_time_us(ramp_samples(10.0, 110.0, 1.2, t_stop=200.0))

    def test_never_outside(self):
        with self.assertRaises(BenchError):
            wake_time_us([(t, 1.2) for t, _ in ramp_samples(10.0, 110.0, 1.2)])

    def test_too_few(self):
        with self.assertRaises(BenchError):
            wake_time_us([(295.0, 1.2)])


class RampTime(unittest.TestCase):
    def test_known_answer(self):
        # RAMP_EN at 5 us, ramp of 0.6 V from 7 us to 107 us: 0.588 V at 105 us
        samples = ramp_samples(7.0, 107.0, 0.6)
        self.assertAlmostEqual(ramp_time_us(samples), 100.0, places=6)

    def test_never_there(self):
        samples = ramp_samples(7.0, 307.0, 0.6)
        self.assertAlmostEqual(ramp_time_us(samples), 295.0, places=6)
        samples = ramp_samples(7.0, 107.0, 0.55)
        self.assertAlmostEqual(ramp_time_us(samples), 295.0, places=6)

    def test_high_at_start(self):
        with self.assertRaises(BenchError):
            ramp_time_us([(t, 0.6) for t, _ in ramp_samples(7.0, 107.0, 0.6)])

    def test_does_not_span(self):
        with self.assertRaises(BenchError):
            ramp_time_us([(t, v) for t, v in ramp_samples(7.0, 107.0, 0.6) if t > 5.0])
        with self.assertRaises(BenchError):
            ramp_time_us([(t, v) for t, v in ramp_samples(7.0, 107.0, 0.6) if t < 5.0])


class Samples(unittest.TestCase):
    def test_known_answer(self):
        text = "time_us vout_v ready pd ramp_ss_v\n0.02 0.0 0 1 0.0\n0.04 0.5 0 0 0.01\n"
        self.assertEqual(read_samples(text), ([(0.02, 0.0), (0.04, 0.5)], [(0.02, 0.0), (0.04, 0.01)]))

    def test_garbled(self):
        for text in ("time vout\n0.02 0.0\n",
                     "time_us vout_v ready pd\n0.02 0.0 0 1\n",
                     "time_us vout_v ready pd ramp_ss_v\n0.02 x 0 1 0.0\n",
                     "time_us vout_v ready pd ramp_ss_v\n0.02 0.0 0 1\n",
                     "time_us vout_v ready pd ramp_ss_v\n0.02 nan 0 1 0.0\n",
                     "time_us vout_v ready pd ramp_ss_v\n0.04 0.0 0 1 0.0\n0.04 0.1 0 1 0.0\n",
                     ""):
            with self.assertRaises(BenchError, msg=text):
                read_samples(text)


class BiasDeck(unittest.TestCase):
    """The bias deck's measures on stand-in waveforms of VIN, the enable pin and the buffered BIAS_OK."""

    def run_control(self, okbuf):
        deck = (ROOT / "benches/model/bias.sp").read_text()
        control = deck[deck.index(".control"):deck.index(".endc") + len(".endc")]
        text = "\n".join([
            "bias deck measures on stand-in waveforms",
            ".param vdd=2.7 dvdd=1.2",
            "VIN vin 0 pwl(0 0 40u {vdd})",
            "VDD dvdd 0 {dvdd}",
            "VEN enpin 0 pwl(0 {dvdd} 60u {dvdd} 60.003u 0 80u 0 80.003u {dvdd})",
            f"VOK okbuf 0 pwl({okbuf})",
            "RVIN vin 0 1k", "RDVDD dvdd 0 1k", "REN enpin 0 1k", "ROK okbuf 0 1k",
            control, ".end", ""])
        with tempfile.TemporaryDirectory() as folder:
            (Path(folder) / "bias.sp").write_text(text)
            result = subprocess.run(["ngspice", "-b", "bias.sp"], cwd=folder, capture_output=True, text=True,
                                    timeout=120)
        return result.stdout + result.stderr

    def test_rose(self):
        # BIAS_OK rises at 20 us (VIN 1.35 V), falls at 60.1 us and rises again at 80.2 us
        log = self.run_control("0 0 20u 0 20.001u 1.2 60.1u 1.2 60.101u 0 80.2u 0 80.201u 1.2")
        check_log(log)
        figures = read_figures(log, ["bias_ok_rose", "vin_bias_ok_v", "t_bias_us", "t_off_us"])
        self.assertEqual(figures["bias_ok_rose"], 1.0)
        self.assertAlmostEqual(figures["vin_bias_ok_v"], 1.35, places=3)
        self.assertAlmostEqual(figures["t_bias_us"], 0.2, places=2)
        self.assertAlmostEqual(figures["t_off_us"], 0.1, places=2)

    def test_never_rose(self):
        log = self.run_control("0 0 100u 0")
        check_log(log)
        figures = read_figures(log, ["bias_ok_rose", "vin_bias_ok_v", "t_bias_us"])
        self.assertEqual(figures, {"bias_ok_rose": 0.0, "vin_bias_ok_v": 2.7, "t_bias_us": 20.0})
        parameters = model_parameters({**block_figures(), "bias": figures})
        self.assertEqual(parameters["BIAS_OK_RISES"], 0)

    def test_rose_once_only(self):
        # no rise after the second enable: the measure fails, and so does the deck
        log = self.run_control("0 0 20u 0 20.001u 1.2 60.1u 1.2 60.101u 0 100u 0")
        with self.assertRaises(BenchError):
            check_log(log)
            read_figures(log, ["bias_ok_rose", "vin_bias_ok_v", "t_bias_us"])


class ModelThresholds(unittest.TestCase):
    LINES = ["model_vin_rise_v = 2.57001", "model_vin_fall_v = 2.43", "model_vref_ok_v = 0.410005",
             "model_vout_rise_v = 1.138", "model_vout_fall_v = 1.11698"]

    def test_known_answer(self):
        found, unseen = read_model_thresholds("\n".join(self.LINES + ["threshold_bench.sv:284: $finish called"]))
        self.assertEqual(found, {"model_vin_rise_v": 2.57001, "model_vin_fall_v": 2.43, "model_vref_ok_v": 0.410005,
                                 "model_vout_rise_v": 1.138, "model_vout_fall_v": 1.11698})
        self.assertEqual(unseen, [])

    def test_never_seen(self):
        line = "threshold bench: model_vin_rise_v: UV_OK never rose on the slow VIN ramp"
        found, unseen = read_model_thresholds("\n".join(self.LINES[1:] + [line]))
        self.assertNotIn("model_vin_rise_v", found)
        self.assertEqual(unseen, [line])

    def test_not_printed(self):
        with self.assertRaisesRegex(BenchError, "model_vout_fall_v"):
            read_model_thresholds("\n".join(self.LINES[:-1]))

    def test_garbled(self):
        with self.assertRaises(BenchError):
            read_model_thresholds("\n".join(self.LINES[1:] + ["model_vin_rise_v = nan"]))

    def test_printed_beside_the_blocks(self):
        line = "threshold bench: model_vin_rise_v: UV_OK never rose on the slow VIN ramp"
        found, _ = read_model_thresholds("\n".join(self.LINES[1:] + [line]))
        figures = block_figures()
        with redirect_stdout(io.StringIO()) as out:
            print_thresholds(figures, found, model_parameters(figures))
        lines = out.getvalue().splitlines()
        # the parameter VREF_OK_V already prints vref_ok_v; the model's rising input threshold was never seen
        self.assertEqual(lines, ["model_vref_ok_v = 0.410005", "vin_rise_v = 2.57", "vin_fall_v = 2.43",
                                 "model_vin_fall_v = 2.43", "vout_fall_v = 1.117", "model_vout_fall_v = 1.11698",
                                 "vout_rise_v = 1.138", "model_vout_rise_v = 1.138"])


class PrepareDeck(unittest.TestCase):
    def test_missing_deck(self):
        with tempfile.TemporaryDirectory() as root, tempfile.TemporaryDirectory() as folder:
            header = Path(folder) / "header.spice"
            header.write_text("* tt\n")
            with self.assertRaisesRegex(BenchError, "uvlo: no deck benches/uvlo.sp"):
                write_deck("uvlo", "benches/uvlo.sp", None, "", header, Path(folder) / "n.spice", Path(folder),
                           root=root)

    def test_header_value(self):
        header = "* tt\n.temp 27\n.param vdd=2.7\n.param iload=0.01\n"
        self.assertIn(".param iload=0.0001\n", header_with(header, "iload", 1e-4))
        self.assertNotIn("iload=0.01", header_with(header, "iload", 1e-4))
        self.assertIn(".param vdd=3.3\n", header_with(header, "vdd", 3.3))
        self.assertNotIn("vdd=2.7", header_with(header, "vdd", 3.3))

    def test_header_value_added(self):
        header = "* tt\n.param vdd=3.3\n.param dvdd=1.2\n"
        out = header_with(header, "iload", 0.01)
        self.assertEqual(out.splitlines()[-1], ".param iload=0.01")
        self.assertIn(".param dvdd=1.2", out)

    def test_header_value_twice(self):
        with self.assertRaises(BenchError):
            header_with("* tt\n.param iload=0.01\n.param iload=0.02\n", "iload", 1e-4)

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
