import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]

# block decks: name, deck, figures it must print, load in A (None: the bench's)
BLOCK_DECKS = [
    ("bias", "benches/model/bias.sp", ["bias_ok_rose", "vin_bias_ok_v", "t_bias_us"], None),
    ("ramp", "benches/model/ramp.sp", ["vref_v", "slope_v_per_us", "t_start_us", "c_ss_pf", "t_ramp_us",
                                        "v_stop_mv", "tau_finish_us"], None),
    ("pass", "benches/model/pass.sp", ["i_pass_max_ma", "r_pass_ohm", "pg_v"], None),
    ("loop_heavy", "benches/loop.sp", ["fc_khz", "pm_deg", "vout_op_v"], 10e-3),
    ("loop_light", "benches/loop.sp", ["fc_khz", "pm_deg", "vout_op_v"], 100e-6),
    ("level", "benches/model/level.sp", ["iq_ua", "vout_v", "vref_v"], None),
    ("powerdown", "benches/pd.sp", ["ipd_ua"], None),
    ("refcheck", "benches/refcheck.sp", ["vref_ok_v"], None),
    ("uvlo", "benches/uvlo.sp", ["vin_rise_v", "vin_fall_v"], None),
    ("pgood", "benches/pgood.sp", ["vout_fall_v", "vout_rise_v"], None),
]
WAKE_DECK = ("wake", "benches/wake.sp", ["t_wake_us", "vout_v"], None)
# The sequencer's steps, and what the wake deck derives from them, never come in a wake-up that stalls.
WAKE_MAY_FAIL = ["t_ramp", "t_handover", "t_ready", "t_ss98", "t_after", "t_ramp_us", "ready_margin_us",
                 "vout_before_ramp", "vout_before_handover", "vout_after_handover", "vout_step_handover_mv",
                 "vout_before_ramp_mv", "t_pgood", "pgood_margin_us", "pgood_lead_us"]
MODEL_SOURCES = ["rtl/touna_seq.sv", "model/touna_analog.sv", "model/touna.sv"]
# the blocks' thresholds, each beside the model's own, which the threshold bench prints as model_ and the name
THRESHOLDS = [("refcheck", "vref_ok_v"), ("uvlo", "vin_rise_v"), ("uvlo", "vin_fall_v"), ("pgood", "vout_fall_v"),
              ("pgood", "vout_rise_v")]

# The model bench's point, at which the sequencer's bench takes its parameters too.
MODEL_VDD_V = 2.7
MODEL_ILOAD_A = 0.01

# the wake benches' timing, in us, and the output band
T_ENABLE_US = 5.0
T_STOP_US = 220.0
FINAL_FROM_US = 210.0
FINAL_TO_US = 220.0
# The model bench reads only the wake-up and the final level, both settled long before READY at 265 us,
# so its transistor run of the wake deck stops at T_STOP_US, which takes a quarter off the bench's longest run.
# A wake-up that never comes still reads 215 us, above the wake row's 200 us.
WAKE_STOP = [("tran 20n 300u", "tran 20n 220u"), ("from=290u to=300u", "from=210u to=220u"),
             ("from=t_enable to=300u", "from=t_enable to=220u")]
BAND = 0.02
BAND_LOW_V = 1.176
BAND_HIGH_V = 1.224
RAMP_SHARE = 0.98
VREF_NOMINAL_V = 0.6
ESR_OHM = 0.01

# the model's own constants
C_OUT_UF = 1.0
STEP_NS = 10.0

# "name = value", and ngspice's measure lines, which add "from= .. to= .."
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S*)((?:\s+\w+=\s*\S+)*)\s*$")
SUBCIRCUIT = re.compile(r"(?im)^\s*\.subckt\s+(\S+)")
CELL_INCLUDE = re.compile(r"(?i)^\s*\.include\s+\$ROOT/cells/(\S+)\.spice\s*$")
ROOT_INCLUDE = re.compile(r"(?i)^\s*\.include\s+\$ROOT/(\S+)\s*$")
ERROR_LINE = re.compile(r"(?i)^\s*error\b.*$")
WORD = re.compile(r"\w+")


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


def check_log(text, may_fail=()):
    """Every ngspice error fails, but for one that names a vector the deck may leave unmeasured."""
    for line in text.splitlines():
        if ERROR_LINE.match(line) and not set(WORD.findall(line)) & set(may_fail):
            raise BenchError("ngspice: " + line.strip())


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
    if vref_v <= 0.0:
        raise BenchError(f"VREF is {vref_v:g} V")
    return (vout_v / (2.0 * vref_v) - 1.0) * 100.0


def final_level(samples, final_from_us=FINAL_FROM_US, final_to_us=FINAL_TO_US):
    """Average output over the final window, as the wake deck's vout_v."""
    window = [(t, v) for t, v in samples if final_from_us <= t <= final_to_us]
    if len(window) < 2:
        raise BenchError("no samples in the final window")
    area = sum((t1 - t0) * (v0 + v1) / 2.0 for (t0, v0), (t1, v1) in zip(window, window[1:]))
    return area / (window[-1][0] - window[0][0])


def last_outside_us(samples, low, high):
    outside = [t for t, v in samples if v < low or v > high]
    return max(outside) if outside else None


def wake_time_us(samples, t_enable_us=T_ENABLE_US, final_from_us=FINAL_FROM_US, final_to_us=FINAL_TO_US,
                 band=BAND, band_low_v=BAND_LOW_V, band_high_v=BAND_HIGH_V):
    """Enable to the last sample outside 2% of the final output or outside the output band, whichever is later.

    An output that never enters the band is outside at the run's last sample, so the figure is the run's end
    less the enable time."""
    if len(samples) < 2:
        raise BenchError("too few samples")
    final = final_level(samples, final_from_us, final_to_us)
    around_final = last_outside_us(samples, (1.0 - band) * final, (1.0 + band) * final)
    in_band = last_outside_us(samples, band_low_v, band_high_v)
    times = [t for t in (around_final, in_band) if t is not None]
    if not times:
        raise BenchError("output never outside the band")
    return max(times) - t_enable_us


def ramp_time_us(samples, t_start_us=T_ENABLE_US, vref_v=VREF_NOMINAL_V, share=RAMP_SHARE):
    """RAMP_EN to the soft-start's first crossing of 98% of VREF, or to the run's end when it never gets there."""
    level = share * vref_v
    if not samples or samples[0][0] > t_start_us or samples[-1][0] <= t_start_us:
        raise BenchError("ramp samples do not span RAMP_EN")
    after = [(t, v) for t, v in samples if t >= t_start_us]
    if after[0][1] >= level:
        raise BenchError("soft-start above 98% of VREF at RAMP_EN")
    for (t0, v0), (t1, v1) in zip(after, after[1:]):
        if v1 >= level:
            return t0 + (level - v0) / (v1 - v0) * (t1 - t0) - t_start_us
    return after[-1][0] - t_start_us


def agreement_pct(model_us, transistor_us):
    if transistor_us <= 0.0:
        raise BenchError("transistor wake-up time is not positive")
    return (model_us - transistor_us) / transistor_us * 100.0


def read_samples(text):
    """The model's samples as (time, VOUT) and (time, the lone ramp's SS), times rising."""
    lines = text.splitlines()
    if not lines or lines[0].split() != ["time_us", "vout_v", "ready", "pd", "ramp_ss_v"]:
        raise BenchError("model samples: unexpected header")
    vout = []
    ramp = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != 5:
            raise BenchError(f"model samples, line {number}: '{line}'")
        try:
            t, v, ss = float(fields[0]), float(fields[1]), float(fields[4])
        except ValueError:
            raise BenchError(f"model samples, line {number}: '{line}'")
        if not all(math.isfinite(x) for x in (t, v, ss)):
            raise BenchError(f"model samples, line {number}: '{line}'")
        if vout and t <= vout[-1][0]:
            raise BenchError(f"model samples, line {number}: time does not rise")
        vout.append((t, v))
        ramp.append((t, ss))
    return vout, ramp


def bias_ok_rises(figure):
    if figure not in (0.0, 1.0):
        raise BenchError(f"bias_ok_rose is {figure:g}, not 0 or 1")
    return int(figure)


def ramp_start_us(figure):
    if figure < 0.0:
        raise BenchError(f"the ramp starts {figure:g} us before RAMP_EN")
    return figure


def hysteresis(deck, rising, falling):
    if falling > rising:
        raise BenchError(f"the {deck} deck's falling threshold {falling:g} V is above its rising threshold {rising:g} V")
    return rising, falling


def model_parameters(figures):
    """The model's parameters, in the order of its parameter list, from the block decks' figures."""
    def figure(deck, name):
        try:
            return figures[deck][name]
        except KeyError:
            raise BenchError(f"no figure {name} from the {deck} deck")

    def positive(deck, name):
        value = figure(deck, name)
        if value <= 0.0:
            raise BenchError(f"{name} from the {deck} deck is {value:g}, not above zero")
        return value

    vin_rise, vin_fall = hysteresis("uvlo", figure("uvlo", "vin_rise_v"), figure("uvlo", "vin_fall_v"))
    vout_rise, vout_fall = hysteresis("pgood", figure("pgood", "vout_rise_v"), figure("pgood", "vout_fall_v"))
    return {
        "VIN_BIAS_OK_V": figure("bias", "vin_bias_ok_v"),
        "T_BIAS_US": figure("bias", "t_bias_us"),
        "BIAS_OK_RISES": bias_ok_rises(figure("bias", "bias_ok_rose")),
        "VREF_OK_V": figure("refcheck", "vref_ok_v"),
        "VIN_UV_RISE_V": vin_rise,
        "VIN_UV_FALL_V": vin_fall,
        "VOUT_PG_FALL_V": vout_fall,
        "VOUT_PG_RISE_V": vout_rise,
        "T_SS_START_US": ramp_start_us(figure("ramp", "t_start_us")),
        "I_RAMP_UA": ramp_current_ua(figure("ramp", "slope_v_per_us"), figure("ramp", "c_ss_pf")),
        "C_SS_PF": figure("ramp", "c_ss_pf"),
        "V_STOP_MV": positive("ramp", "v_stop_mv"),
        "TAU_FINISH_US": positive("ramp", "tau_finish_us"),
        "F_C_LIGHT_KHZ": figure("loop_light", "fc_khz"),
        "F_C_HEAVY_KHZ": figure("loop_heavy", "fc_khz"),
        "PM_LIGHT_DEG": figure("loop_light", "pm_deg"),
        "PM_HEAVY_DEG": figure("loop_heavy", "pm_deg"),
        "ERR_PCT": output_error_pct(figure("level", "vout_v"), figure("level", "vref_v")),
        "IQ_UA": figure("level", "iq_ua"),
        "IPD_UA": figure("powerdown", "ipd_ua"),
        "I_PASS_MAX_MA": figure("pass", "i_pass_max_ma"),
        "R_PASS_OHM": figure("pass", "r_pass_ohm"),
        "C_OUT_UF": C_OUT_UF,
        "STEP_NS": STEP_NS,
    }


def header_with(header, name, value):
    """The header with its one .param line of that name set to the value, or with such a line added."""
    pattern = re.compile(rf"(?i)^\s*\.param\s+{name}\s*=")
    lines = header.splitlines()
    found = [number for number, line in enumerate(lines) if pattern.match(line)]
    if len(found) > 1:
        raise BenchError(f"header: {len(found)} .param {name} lines")
    if found:
        lines[found[0]] = f".param {name}={value}"
    else:
        lines.append(f".param {name}={value}")
    return "\n".join(lines) + "\n"


def write_deck(name, deck_path, load, netlist, header, netlist_path, folder, root=ROOT):
    """The deck as run, in the run's folder, with its included files copied beside it."""
    source = Path(root) / deck_path
    if not source.is_file():
        raise BenchError(f"{name}: no deck {deck_path}")
    if load is not None:
        loaded = folder / f"{name}.header.spice"
        loaded.write_text(header_with(header.read_text(), "iload", load))
        header = loaded
    # ngspice finds no file behind a path with a double slash
    deck = prepare_deck(source.read_text(), netlist, header, netlist_path, folder, root)
    if name == WAKE_DECK[0]:
        for long, short in WAKE_STOP:
            if deck.count(long) != 1:
                raise BenchError(f"{name}: '{long}' is not in {deck_path} once")
            deck = deck.replace(long, short)
    # the loop bench's ESR
    deck = deck.replace("\n", f"\n.param esr={ESR_OHM}\n", 1)
    run = folder / f"{name}.sp"
    run.write_text(deck)
    return run


def run_written_deck(name, run, names, may_fail=()):
    log = run.with_suffix(".log")
    with open(log, "w") as out:
        result = subprocess.run(["ngspice", "-b", run.name], cwd=run.parent, stdout=out,
                                stderr=subprocess.STDOUT)
    text = log.read_text()
    if result.returncode != 0:
        raise BenchError(f"{name}: ngspice exited with {result.returncode}")
    try:
        check_log(text, may_fail)
        return read_figures(text, names)
    except BenchError as error:
        raise BenchError(f"{name}: {error}")


def run_decks(decks, header, env, folder):
    """Each deck in its own ngspice, side by side; the figures by deck name, or the first deck's error."""
    netlist_path = Path(env["SIGNOFF_NETLIST"])
    netlist = netlist_path.read_text()
    # decks share their included copies, so all are written before any runs
    runs = [write_deck(name, deck, load, netlist, header, netlist_path, folder)
            for name, deck, _, load, *_ in decks]
    with ThreadPoolExecutor(max_workers=len(decks)) as pool:
        jobs = [(deck[0], pool.submit(run_written_deck, deck[0], run, deck[2], *deck[4:]))
                for deck, run in zip(decks, runs)]
        return {name: job.result() for name, job in jobs}


def block_parameters(figures, folder):
    """The model's parameters from the block decks' figures, also written to the run's folder."""
    parameters = model_parameters(figures)
    write_parameters(parameters, folder / "parameters.txt")
    return parameters


def write_parameters(parameters, path):
    with open(path, "w") as out:
        for key, value in parameters.items():
            out.write(f"{key} = {value:.6g}\n")


def print_parameters(parameters):
    for key, value in parameters.items():
        print(f"{key.lower()} = {value:.6g}")


def run_bench(top, bench, parameters, folder):
    """One of the model's benches compiled with its parameters and run in the run's folder; its output."""
    build = folder / f"{top}.vvp"
    command = ["iverilog", "-g2012", "-s", top, "-o", str(build)]
    for key, value in {**bench, **parameters}.items():
        command += ["-P", f"{top}.{key}={value:.6g}"]
    command += [str(ROOT / source) for source in MODEL_SOURCES + [f"benches/model/{top}.sv"]]
    output = ""
    for step in (command, ["vvp", "-n", build.name]):
        result = subprocess.run(step, cwd=folder, capture_output=True, text=True)
        with open(folder / "model.log", "a") as log:
            log.write(result.stdout + result.stderr)
        if result.returncode != 0:
            raise BenchError(f"model: {step[0]} exited with {result.returncode} on {top}")
        output = result.stdout
    return output


def run_model(parameters, env, folder):
    """The model's wake-up, its final output and its lone ramp."""
    bench = {
        "VIN_V": float(env["SIGNOFF_VDD"]),
        "DVDD_V": float(env["SIGNOFF_DVDD"]),
        "ILOAD_A": float(env["SIGNOFF_ILOAD"]),
        "T_ENABLE_US": T_ENABLE_US,
        "T_STOP_US": T_STOP_US,
    }
    run_bench("wake_bench", bench, parameters, folder)
    vout, ramp = read_samples((folder / "wake_model.txt").read_text())
    if not vout or vout[-1][0] < T_STOP_US:
        raise BenchError("model samples end before the run's end")
    return wake_time_us(vout), final_level(vout), ramp_time_us(ramp)


def read_model_thresholds(text):
    """The model's thresholds that the threshold bench saw, and its lines for those it never saw."""
    names = ["model_" + name for _, name in THRESHOLDS]
    found = {}
    unseen = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match and match.group(1) in names:
            found.update(read_figures(line, [match.group(1)]))
        elif line.startswith("threshold bench: ") and line.split()[2].rstrip(":") in names:
            unseen[line.split()[2].rstrip(":")] = line
    unaccounted = [name for name in names if name not in found and name not in unseen]
    if unaccounted:
        raise BenchError("threshold bench: not printed: " + ", ".join(unaccounted))
    return found, list(unseen.values())


def run_thresholds(parameters, env, folder):
    bench = {"VIN_V": float(env["SIGNOFF_VDD"]), "DVDD_V": float(env["SIGNOFF_DVDD"])}
    return read_model_thresholds(run_bench("threshold_bench", bench, parameters, folder))


def print_thresholds(figures, model, parameters):
    """Each block's threshold, unless a parameter of that name printed it, and the model's beside it."""
    printed = {key.lower() for key in parameters}
    for deck, name in THRESHOLDS:
        if name not in printed:
            print(f"{name} = {figures[deck][name]:.6g}")
        if "model_" + name in model:
            print(f"model_{name} = {model['model_' + name]:.6g}")


def environment(names):
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError("not set: " + ", ".join(missing))
    return {name: os.environ[name] for name in names}


def model_bench():
    env = environment(["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_DVDD",
                       "SIGNOFF_ILOAD"])
    folder = Path(env["SIGNOFF_DIR"])
    header = Path(env["SIGNOFF_HEADER"])
    figures = run_decks(BLOCK_DECKS + [WAKE_DECK + (WAKE_MAY_FAIL,)], header, env, folder)
    parameters = block_parameters(figures, folder)

    # model and transistors at the same point
    model_us, model_vout_v, model_ramp_us = run_model(parameters, env, folder)
    model_thresholds, unseen = run_thresholds(parameters, env, folder)
    transistors = figures[WAKE_DECK[0]]

    print_parameters(parameters)
    print_thresholds(figures, model_thresholds, parameters)
    print(f"transistor_wake_us = {transistors['t_wake_us']:.6g}")
    print(f"transistor_vout_v = {transistors['vout_v']:.6g}")
    print(f"wake_us = {model_us:.6g}")
    print(f"vout_v = {model_vout_v:.6g}")
    print(f"ramp_time_us = {model_ramp_us:.6g}")
    print(f"wake_err_pct = {agreement_pct(model_us, transistors['t_wake_us']):.6g}")
    for line in unseen:
        print(f"model bench: {line}", file=sys.stderr)


def parameters_at_model_point(path):
    """The block decks at the corner and at the model bench's point; the parameters go to the file named."""
    env = environment(["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"])
    folder = Path(env["SIGNOFF_DIR"])
    header = folder / "model_point.header.spice"
    text = Path(env["SIGNOFF_HEADER"]).read_text()
    header.write_text(header_with(header_with(text, "vdd", MODEL_VDD_V), "iload", MODEL_ILOAD_A))
    parameters = block_parameters(run_decks(BLOCK_DECKS, header, env, folder), folder)
    write_parameters(parameters, path)
    print_parameters(parameters)


def main(arguments):
    if not arguments:
        model_bench()
    elif len(arguments) == 2 and arguments[0] == "parameters":
        parameters_at_model_point(Path(arguments[1]))
    else:
        raise BenchError("usage: model_bench.py [parameters FILE]")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (BenchError, OSError, ValueError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        sys.exit(1)
