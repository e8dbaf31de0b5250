import os
import shutil
import subprocess
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "logic"
SOURCES = [
    "benches/logic/run",
    "benches/logic/sequencer_bench.sv",
    "benches/logic/reset_test.sv",
    "rtl/touna_seq.sv",
    "model/touna_analog.sv",
    "model/touna.sv",
]


def run_with(sequencer_bench=None, reset_test=None):
    """The run script on a copy of its sources, with a case in place of a bench."""
    with tempfile.TemporaryDirectory() as folder:
        project = Path(folder) / "project"
        for source in SOURCES:
            (project / source).parent.mkdir(parents=True, exist_ok=True)
            shutil.copy(ROOT / source, project / source)
        if sequencer_bench:
            shutil.copy(CASES / sequencer_bench, project / "benches/logic/sequencer_bench.sv")
        if reset_test:
            shutil.copy(CASES / reset_test, project / "benches/logic/reset_test.sv")
        environment = dict(os.environ, SIGNOFF_DIR=str(Path(folder) / "out"))
        result = subprocess.run(["bash", str(project / "benches/logic/run")], cwd=folder, env=environment,
                                capture_output=True, text=True, timeout=120)
        return result.returncode, result.stdout, result.stderr


def figures(text):
    return [line for line in text.splitlines() if line.startswith(("failures", "x_outputs"))]


class RunScript(unittest.TestCase):
    def test_known_answer(self):
        code, out, err = run_with("known_sequencer_bench.sv", "known_reset_test.sv")
        self.assertEqual(code, 0, err)
        self.assertEqual(figures(out), ["failures = 2", "x_outputs = 1"])
        self.assertIn("MISS PD in RAMP: RAMP_EN did not rise", out)

    def test_compile_failure(self):
        code, out, err = run_with("garbled_bench.sv", "known_reset_test.sv")
        self.assertNotEqual(code, 0)
        self.assertEqual(figures(out), [])
        self.assertIn("does not compile", err)

    def test_missing_figure(self):
        code, out, err = run_with("silent_bench.sv", "known_reset_test.sv")
        self.assertNotEqual(code, 0)
        self.assertEqual(figures(out), [])

    def test_missing_reset_figure(self):
        code, out, err = run_with("known_sequencer_bench.sv", "silent_reset_test.sv")
        self.assertNotEqual(code, 0)
        self.assertEqual(figures(out), [])

    def test_figure_twice(self):
        code, out, err = run_with("twice_bench.sv", "known_reset_test.sv")
        self.assertNotEqual(code, 0)
        self.assertEqual(figures(out), [])

    def test_figure_garbled(self):
        code, out, err = run_with("word_bench.sv", "known_reset_test.sv")
        self.assertNotEqual(code, 0)
        self.assertEqual(figures(out), [])

    def test_run_failure(self):
        code, out, err = run_with("fatal_bench.sv", "known_reset_test.sv")
        self.assertNotEqual(code, 0)
        self.assertEqual(figures(out), [])
        self.assertIn("failed to run", err)


if __name__ == "__main__":
    unittest.main()
