import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]

# block decks: name, deck, figures it must print, load in A (None: the bench's)
BLOCK_DECKS = [
    ("bias", "benches/model/bias.sp", ["vin_bias_ok_v", "t_bias_us"], None),
    ("ramp", "benches/model/ramp.sp", ["vref_v", "slope_v_per_us", "t_start_us", "c_ss_pf", "t_ramp_us"], None),
    ("pass", "benches/model/pass.sp", ["i_pass_max_ma", "r_pass_ohm", "pg_v"], None),
    ("loop_heavy", "benches/loop.sp", ["fc_khz", "pm_deg", "vout_op_v"], 10e-3),
    ("loop_light", "benches/loop.sp", ["fc_khz", "pm_deg", "vout_op_v"], 100e-6),
    ("level", "benches/model/level.sp", ["iq_ua", "vout_v", "vref_v"], None),
    ("powerdown", "benches/pd.sp", ["ipd_ua"], None),
]
WAKE_DECK = ("wake", "benches/wake.sp", ["t_wake_us", "vout_v"], None)
MODEL_SOURCES = ["rtl/touna_seq.sv", "model/touna_analog.sv", "model/touna.sv", "benches/model/wake_bench.sv"]

# the wake benches' timing, in us
T_ENABLE_US = 5.0
FINAL_FROM_US = 290.0
FINAL_TO_US = 300.0
BAND = 0.02
VREF_NOMINAL_V = 0.6
ESR_OHM = 0.01

# "name = value", and ngspice's measure lines, which add "from= .. to= .."
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S*)((?:\s+\w+=\s*\S+)*)\s*$")
SUBCIRCUIT = re.compile(r"(?im)^\s*\.subckt\s+(\S+)")
CELL_INCLUDE = re.compile(r"(?i)^\s*\.include\s+\$ROOT/cells/(\S+)\.spice\s*$")
ROOT_INCLUDE = re.compile(r"(?i)^\s*\.include\s+\$ROOT/(\S+)\s*$")
PARAM_LOAD = re.compile(r"(?i)^\s*\.param\s+iload\s*=")
ERROR_LINE = re.compile(r"(?im)^\s*error\b.*$")


class BenchError(Exception):
    pass


def read_figures(text, names):
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match or match.group(1) not in names:
            continue
        name, value = match.group(1), match.group(2)
        try:
            number = float(value)
        except ValueError:
            raise BenchError(f"{name}: '{value}' is not a number")
        if not math.isfinite(number):
            raise BenchError(f"{name}: '{value}' is not a finite number")
        found[name] = number
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError("not printed: " + ", ".join(missing))
    return found


def check_log(text):
    match = ERROR_LINE.search(text)
    if match:
        raise BenchError("ngspice: " + match.group(0).strip())


def prepare_deck(deck, netlist, header_path, netlist_path, folder, root=ROOT):
    """The deck with the cells of the netlist in place of its own copies, as signoff runs its decks."""
    defined = set(SUBCIRCUIT.findall(netlist))
    lines = deck.splitlines()
    if not lines:
        raise BenchError("empty deck")
    out = [lines[0], f".include {header_path}", f".include {netlist_path}"]
    for line in lines[1:]:
        cell = CELL_INCLUDE.match(line)
        if cell and cell.group(1) in defined:
            continue
        include = ROOT_INCLUDE.match(line)
        if include:
            source = Path(root) / include.group(1)
            copy = Path(folder) / source.name
            copy.write_text(source.read_text().replace("$ROOT", str(root)))
            out.append(f".include {copy}")
            continue
        out.append(line.replace("$ROOT", str(root)))
    return "\n".join(out) + "\n"


def ramp_current_ua(slope_v_per_us, c_ss_pf):
    # pF times V/us is uA
    return c_ss_pf * slope_v_per_us


def output_error_pct(vout_v, vref_v=VREF_NOMINAL_V):
    return (vout_v / (2.0 * vref_v) - 1.0) * 100.0


def wake_time_us(samples, t_enable_us=T_ENABLE_US, final_from_us=FINAL_FROM_US,
                 final_to_us=FINAL_TO_US, band=BAND):
    """Enable to the last sample outside the band around the final output, as the wake bench measures it."""
    if len(samples) < 2:
        raise BenchError("too few samples")
    window = [(t, v) for t, v in samples if final_from_us <= t <= final_to_us]
    if len(window) < 2:
        raise BenchError("no samples in the final window")
    area = sum((t1 - t0) * (v0 + v1) / 2.0 for (t0, v0), (t1, v1) in zip(window, window[1:]))
    final = area / (window[-1][0] - window[0][0])
    if final <= 0.0:
        raise BenchError("no output at the end of the run")
    outside = [t for t, v in samples if v < (1.0 - band) * final or v > (1.0 + band) * final]
    if not outside:
        raise BenchError("output never outside the band")
    return max(outside) - t_enable_us


def agreement_pct(model_us, transistor_us):
    if transistor_us <= 0.0:
        raise BenchError("transistor wake-up time is not positive")
    return (model_us - transistor_us) / transistor_us * 100.0


def read_samples(text):
    lines = text.splitlines()
    if not lines or lines[0].split() != ["time_us", "vout_v", "ready", "pd"]:
        raise BenchError("model samples: unexpected header")
    samples = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != 4:
            raise BenchError(f"model samples, line {number}: '{line}'")
        try:
            samples.append((float(fields[0]), float(fields[1])))
        except ValueError:
            raise BenchError(f"model samples, line {number}: '{line}'")
    return samples


def model_parameters(figures, temp_c):
    ramp = figures["ramp"]
    return {
        "TEMP_C": temp_c,
        "VIN_BIAS_OK_V": figures["bias"]["vin_bias_ok_v"],
        "T_BIAS_US": figures["bias"]["t_bias_us"],
        "T_SS_START_US": max(ramp["t_start_us"], 0.0),
        "I_RAMP_UA": ramp_current_ua(ramp["slope_v_per_us"], ramp["c_ss_pf"]),
        "C_SS_PF": ramp["c_ss_pf"],
        "F_C_LIGHT_KHZ": figures["loop_light"]["fc_khz"],
        "F_C_HEAVY_KHZ": figures["loop_heavy"]["fc_khz"],
        "PM_LIGHT_DEG": figures["loop_light"]["pm_deg"],
        "PM_HEAVY_DEG": figures["loop_heavy"]["pm_deg"],
        "ERR_PCT": output_error_pct(figures["level"]["vout_v"], figures["level"]["vref_v"]),
        "IQ_UA": figures["level"]["iq_ua"],
        "IPD_UA": figures["powerdown"]["ipd_ua"],
        "I_PASS_MAX_MA": figures["pass"]["i_pass_max_ma"],
        "R_PASS_OHM": figures["pass"]["r_pass_ohm"],
    }


def header_with_load(header, load):
    lines = header.splitlines()
    loads = [number for number, line in enumerate(lines) if PARAM_LOAD.match(line)]
    if len(loads) != 1:
        raise BenchError("header: no single .param iload line")
    lines[loads[0]] = f".param iload={load}"
    return "\n".join(lines) + "\n"


def run_deck(name, deck_path, names, load, netlist, env, folder):
    header = Path(env["SIGNOFF_HEADER"])
    if load is not None:
        header = folder / f"{name}.header.spice"
        header.write_text(header_with_load(Path(env["SIGNOFF_HEADER"]).read_text(), load))
    # ngspice finds no file behind a path with a double slash
    deck = prepare_deck((ROOT / deck_path).read_text(), netlist, header, Path(env["SIGNOFF_NETLIST"]), folder)
    # the loop bench's ESR
    deck = deck.replace("\n", f"\n.param esr={ESR_OHM}\n", 1)
    run = folder / f"{name}.sp"
    run.write_text(deck)
    log = folder / f"{name}.log"
    with open(log, "w") as out:
        result = subprocess.run(["ngspice", "-b", run.name], cwd=folder, stdout=out,
                                stderr=subprocess.STDOUT)
    text = log.read_text()
    if result.returncode != 0:
        raise BenchError(f"{name}: ngspice exited with {result.returncode}")
    try:
        check_log(text)
        return read_figures(text, names)
    except BenchError as error:
        raise BenchError(f"{name}: {error}")


def run_model(parameters, env, folder):
    build = folder / "wake_model.vvp"
    command = ["iverilog", "-g2012", "-o", str(build)]
    command += ["-P", f"wake_bench.VIN_V={float(env['SIGNOFF_VDD'])}",
                "-P", f"wake_bench.DVDD_V={float(env['SIGNOFF_DVDD'])}",
                "-P", f"wake_bench.ILOAD_A={float(env['SIGNOFF_ILOAD'])}"]
    for key, value in parameters.items():
        command += ["-P", f"wake_bench.{key}={value:.6g}"]
    command += [str(ROOT / source) for source in MODEL_SOURCES]
    for step in (command, ["vvp", "-n", build.name]):
        result = subprocess.run(step, cwd=folder, capture_output=True, text=True)
        with open(folder / "model.log", "a") as log:
            log.write(result.stdout + result.stderr)
        if result.returncode != 0:
            raise BenchError(f"model: {step[0]} exited with {result.returncode}")
    return wake_time_us(read_samples((folder / "wake_model.txt").read_text()))


def environment():
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_DVDD",
             "SIGNOFF_ILOAD", "SIGNOFF_TEMP"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError("not set: " + ", ".join(missing))
    return {name: os.environ[name] for name in names}


def main():
    env = environment()
    folder = Path(env["SIGNOFF_DIR"])
    netlist = Path(env["SIGNOFF_NETLIST"]).read_text()

    # block simulations
    figures = {}
    for name, deck, names, load in BLOCK_DECKS:
        figures[name] = run_deck(name, deck, names, load, netlist, env, folder)
    parameters = model_parameters(figures, float(env["SIGNOFF_TEMP"]))
    with open(folder / "parameters.txt", "w") as out:
        for key, value in parameters.items():
            out.write(f"{key} = {value:.6g}\n")

    # model and transistors at the same point
    model_us = run_model(parameters, env, folder)
    name, deck, names, load = WAKE_DECK
    transistor_us = run_deck(name, deck, names, load, netlist, env, folder)["t_wake_us"]

    for key, value in parameters.items():
        print(f"{key.lower()} = {value:.6g}")
    print(f"transistor_wake_us = {transistor_us:.6g}")
    print(f"wake_us = {model_us:.6g}")
    print(f"wake_err_pct = {agreement_pct(model_us, transistor_us):.6g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, OSError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        sys.exit(1)
