import math
import os
import sys
from pathlib import Path

# figure and the instance paths whose noise sources it sums
SHARES = [
    ("vn_ota_uvrms", ["xdut.xota"]),
    ("vn_reference_uvrms", ["rref"]),
    ("vn_divider_uvrms", ["xdut.xpass.xr1a", "xdut.xpass.xr1b", "xdut.xpass.xr2a", "xdut.xpass.xr2b"]),
]
TOTAL = "onoise_total"
RAW_FILE = "noise_totals.raw"


class SharesError(Exception):
    pass


def read_raw(text):
    """Names and values of a one-point ASCII raw file, as ngspice writes it."""
    lines = text.splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:") + 1
        values_at = lines.index("Values:") + 1
    except (StopIteration, ValueError, IndexError):
        raise SharesError("raw file: no header")
    if points != 1:
        raise SharesError(f"raw file: {points} points, not 1")
    names = []
    for number, line in enumerate(lines[start:start + count], start=start + 1):
        fields = line.split("\t")
        if len(fields) != 4:
            raise SharesError(f"raw file, line {number}: '{line}'")
        name = fields[2]
        if name.startswith("v(") and name.endswith(")"):
            name = name[2:-1]
        names.append(name)
    values = []
    for number, line in enumerate(lines[values_at:], start=values_at + 1):
        if not line.strip():
            continue
        try:
            values.append(float(line.split("\t")[-1]))
        except ValueError:
            raise SharesError(f"raw file, line {number}: '{line}'")
    if len(values) != count:
        raise SharesError(f"raw file: {len(values)} values for {count} names")
    return list(zip(names, values))


def sources(totals):
    """Each noise source's output total, keyed by its device's instance path.

    ngspice gives each device a total beside its sources, named as their common prefix; for the
    kit's OSDI models that total also holds an input-referred term and reads far too high, so only
    the sources are summed."""
    named = [(name[len(TOTAL) + 1:], value) for name, value in totals if name.startswith(TOTAL + "_")]
    names = {name for name, _ in named}
    found = []
    for name, value in named:
        if any(other.startswith(name + "_") for other in names):
            continue
        owners = [device for device in names if name.startswith(device + "_")]
        if not owners:
            raise SharesError(f"no device for the source '{name}'")
        device = max(owners, key=len)
        # subcircuit devices are named TYPE.PATH.NAME
        path = device.split(".", 1)[1] if "." in device else device
        found.append((path, name[len(device) + 1:], value))
    return found


def share(found, prefixes):
    picked = [value for path, _, value in found
              if any(path == prefix or path.startswith(prefix + ".") for prefix in prefixes)]
    if not picked:
        raise SharesError("no noise source under " + ", ".join(prefixes))
    total = math.sqrt(sum(value * value for value in picked))
    if total <= 0.0:
        raise SharesError("no noise from " + ", ".join(prefixes))
    return total


def figures(totals):
    table = dict(totals)
    if TOTAL not in table:
        raise SharesError(f"no {TOTAL}")
    found = sources(totals)
    result = {name: share(found, prefixes) * 1e6 for name, prefixes in SHARES}
    vn_sum = math.sqrt(sum(value * value for _, _, value in found))
    result["vn_sum_uvrms"] = vn_sum * 1e6
    result["vn_sum_ratio"] = vn_sum / table[TOTAL]
    return result


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise SharesError("SIGNOFF_DIR is not set")
    path = Path(folder) / RAW_FILE
    try:
        text = path.read_text()
    except OSError:
        raise SharesError(f"cannot read {path}")
    for name, value in figures(read_raw(text)).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except SharesError as error:
        print(f"noise shares: {error}", file=sys.stderr)
        sys.exit(1)
