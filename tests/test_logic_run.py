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

# In place of the model bench's block runs: the parameters of a case, or a failure.
BLOCK_RUNS = """import shutil
import sys
from pathlib import Path

if sys.argv[1:2] != ["parameters"] or len(sys.argv) != 3:
    sys.exit("usage")
source = Path(__file__).with_name("parameters.txt")
if not source.exists():
    sys.exit("the block runs failed")
shutil.copy(source, sys.argv[2])
for line in source.read_text().splitlines():
    key, _, value = line.partition(" = ")
    print(f"{key.lower()} = {value}")
"""


def run_with(sequencer_bench=None, reset_test=None, parameters="parameters.txt", edit_parameters=None):
    """The run script on a copy of its sources, with a case in place of a bench and of the block runs."""
    with tempfile.TemporaryDirectory() as folder:
        project = Path(folder) / "project"
        for source in SOURCES:
            (project / source).parent.mkdir(parents=True, exist_ok=True)
            shutil.copy(ROOT / source, project / source)
        (project / "benches/model").mkdir(parents=True)
        (project / "benches/model/model_bench.py").write_text(BLOCK_RUNS)
        if parameters:
            text = (CASES / parameters).read_text()
            if edit_parameters:
                text = edit_parameters(text)
            (project / "benches/model/parameters.txt").write_text(text)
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
        self.assertIn("model: C_SS_PF 34.15, BIAS_OK_RISES 1, STEP_NS 10", out)
        self.assertIn("c_ss_pf = 34.1548", out)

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


class Parameters(unittest.TestCase):
    def test_block_runs_failed(self):
        code, out, err = run_with("known_sequencer_bench.sv", "known_reset_test.sv", parameters=None)
        self.assertNotEqual(code, 0)
        self.assertEqual(figures(out), [])
        self.assertIn("block runs failed", err)

    def test_garbled_parameter(self):
        for edit in (lambda text: text.replace("C_SS_PF = 34.1548", "C_SS_PF = $&c_ss_pf"),
                     lambda text: text.replace("C_SS_PF = 34.1548", "C_SS_PF = nan"),
                     lambda text: text.replace("C_SS_PF = 34.1548", "C_SS_PF = 34.1548 pF"),
                     lambda text: text.replace("C_SS_PF = 34.1548", "C_SS_PF 34.1548"),
                     lambda text: ""):
            code, out, err = run_with("known_sequencer_bench.sv", "known_reset_test.sv", edit_parameters=edit)
            self.assertNotEqual(code, 0)
            self.assertEqual(figures(out), [])

    def test_parameter_missing(self):
        # the real bench and model have no defaults, so Icarus stops without every parameter
        code, out, err = run_with(edit_parameters=lambda text: text.replace("C_SS_PF = 34.1548\n", ""))
        self.assertNotEqual(code, 0)
        self.assertEqual(figures(out), [])
        self.assertIn("does not compile", err)
        self.assertIn("Missing value for parameter `C_SS_PF`", err)
        self.assertEqual(err.count("Missing value for parameter"), 1, err)

    def test_parameter_unknown(self):
        code, out, err = run_with(edit_parameters=lambda text: text + "C_LOAD_PF = 10\n")
        self.assertNotEqual(code, 0)
        self.assertEqual(figures(out), [])
        self.assertIn("does not compile", err)
        self.assertIn("C_LOAD_PF", err)


if __name__ == "__main__":
    unittest.main()
