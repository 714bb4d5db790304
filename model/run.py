import math
import os
import shutil
import subprocess

import numpy as np

from measure.edges import hold_deviation, lock_time, reference_offset

SOURCES = [os.path.join(os.path.dirname(os.path.abspath(__file__)), name)
           for name in ("gavel_hold.sv", "top.sv")]
SCALARS = ("icp_up", "icp_dn", "leak", "r1", "c1", "c2", "env_assert", "env_release",
           "env_delay", "env_release_delay", "pfd_reset", "carrier_hz", "q")
TABLES = ("vco", "slicer")
RECORDS = ("clk.txt", "ref.txt", "hold.txt", "release.txt", "up.txt", "dn.txt")
POSITIVE = ("icp_up", "icp_dn", "r1", "c1", "c2", "env_assert", "pfd_reset", "carrier_hz", "q")
MAX_POINTS = 64
SCENARIO = {"amplitude": 1.5, "t_on": 1e-6, "t_pause": 0.0, "pause_len": 0.0, "t_stop": 20e-6,
            "vctrl0": 0.0, "hold_error": 0.0, "dt": 1e-9}

LOCK_RUN = 30e-6
HOLD_PAUSE_START = 15e-6
HOLD_PAUSE = 250e-6
HOLD_AMPLITUDE = 1.5
HOLD_TAIL = 0.5e-6


class ModelError(RuntimeError):
    """A parameter file, scenario or model run that gives no figure."""


# PARAMETERS

def read_params(path):
    """Scalars as floats and the two tables as (n, 2) arrays, checked.

    The file holds one item a line, `name value` in SI units, with `#`
    comments: icp_up, icp_dn, leak, r1, c1, c2, env_assert, env_release,
    env_delay, env_release_delay, pfd_reset, carrier_hz and q once each, and the tables as
    several `vco <vctrl_V> <f_Hz>` and `slicer <amp_V> <delay_s>` lines in
    increasing voltage and amplitude.
    """
    try:
        lines = open(path).read().splitlines()
    except OSError as error:
        raise ModelError(f"{path}: {error}") from error
    params = {}
    tables = {name: [] for name in TABLES}
    for number, line in enumerate(lines, 1):
        words = line.split("#", 1)[0].split()
        if not words:
            continue
        where = f"{path}:{number}"
        name = words[0]
        if name in SCALARS:
            if len(words) != 2:
                raise ModelError(f"{where}: {name} takes one value")
            if name in params:
                raise ModelError(f"{where}: {name} given twice")
            params[name] = number_of(words[1], where)
        elif name in TABLES:
            if len(words) != 3:
                raise ModelError(f"{where}: a {name} line takes two values")
            tables[name].append([number_of(word, where) for word in words[1:]])
        else:
            raise ModelError(f"{where}: unknown item {name!r}")

    missing = [name for name in SCALARS if name not in params]
    if missing:
        raise ModelError(f"{path}: missing {', '.join(missing)}")
    for name in POSITIVE:
        if params[name] <= 0:
            raise ModelError(f"{path}: {name} must be positive")
    if params["env_delay"] < 0:
        raise ModelError(f"{path}: env_delay must not be negative")
    if params["env_release"] < params["env_assert"]:
        raise ModelError(f"{path}: env_release below env_assert")

    for name, least in (("vco", 2), ("slicer", 1)):
        table = np.array(tables[name], float).reshape(-1, 2)
        if not least <= len(table) <= MAX_POINTS:
            raise ModelError(f"{path}: {len(table)} {name} lines, {least} to {MAX_POINTS} needed")
        if np.any(np.diff(table[:, 0]) <= 0):
            raise ModelError(f"{path}: the {name} table does not increase")
        params[name] = table
    if np.any(params["vco"][:, 1] <= 0):
        raise ModelError(f"{path}: a vco frequency is not positive")
    if np.any(params["slicer"][:, 0] <= 0) or np.any(params["slicer"][:, 1] < 0):
        raise ModelError(f"{path}: a slicer amplitude or delay is out of range")
    return params


def number_of(word, where):
    try:
        value = float(word)
    except ValueError:
        raise ModelError(f"{where}: {word!r} is not a number") from None
    if not math.isfinite(value):
        raise ModelError(f"{where}: {word!r} is not finite")
    return value


def control_for(table, frequency):
    """VCTRL of the first table segment that holds the frequency."""
    for (v0, f0), (v1, f1) in zip(table[:-1], table[1:]):
        if (f0 - frequency) * (f1 - frequency) <= 0 and f1 != f0:
            return v0 + (v1 - v0) * (frequency - f0) / (f1 - f0)
    raise ModelError(f"{frequency:g} Hz is outside the vco table")


# RUN

def run(params_path, folder, **scenario):
    """Compile and run the model for one scenario; the records as arrays.

    The scenario items, with their defaults in SCENARIO: amplitude (V peak),
    t_on (carrier start, s), t_pause (pause start), pause_len (0 for none),
    t_stop, vctrl0 (both filter capacitors start at it), hold_error (signed
    fraction of frequency stepped onto both capacitors when HOLD asserts) and
    dt (time step of the coil, filter and VCO updates).

    The folder receives the compiled model, the two tables, the tool logs and
    the records: clk.txt and ref.txt (rising edges, s), hold.txt and
    release.txt (time and new level of HOLD and of its retimed copy in the
    PFD) and up.txt, dn.txt (pulse start and width, s).
    """
    params = read_params(params_path)
    unknown = set(scenario) - set(SCENARIO)
    if unknown:
        raise ModelError(f"unknown scenario items {sorted(unknown)}")
    settings = dict(SCENARIO, **scenario)
    for name, value in settings.items():
        if not math.isfinite(value):
            raise ModelError(f"scenario {name} is not finite")
    if not (settings["amplitude"] > 0 and settings["dt"] > 0 and settings["pause_len"] >= 0):
        raise ModelError("scenario amplitude, dt and pause_len must be positive")
    if not abs(settings["hold_error"]) < 1:
        raise ModelError("scenario hold_error must be a fraction")
    if settings["pause_len"] == 0:
        settings["t_pause"] = max(settings["t_pause"], settings["t_on"])
    if not 0 <= settings["t_on"] <= settings["t_pause"] or settings["t_stop"] <= settings["t_on"]:
        raise ModelError("scenario times out of order")

    folder = os.path.abspath(folder)
    os.makedirs(folder, exist_ok=True)
    for name in RECORDS:
        if os.path.exists(os.path.join(folder, name)):
            os.remove(os.path.join(folder, name))
    for name in TABLES:
        np.savetxt(os.path.join(folder, f"{name}.tab"), params[name], fmt="%.12e")
    compiled = os.path.join(folder, "gavel_hold.vvp")
    tool("iverilog", ["-g2012", "-o", compiled] + SOURCES, folder)

    values = {name: params[name] for name in SCALARS}
    values.update(settings)
    arguments = [f"+{name}={value:.17g}" for name, value in values.items()]
    arguments += [f"+{name}_table={name}.tab" for name in TABLES]
    output = tool("vvp", ["-n", compiled] + arguments, folder)
    if "model finished" not in output:
        raise ModelError(f"vvp ended without finishing the run:\n{output[-2000:]}")

    return {"clk": record(folder, "clk.txt", 1), "ref": record(folder, "ref.txt", 1),
            "hold": record(folder, "hold.txt", 2), "release": record(folder, "release.txt", 2),
            "up": record(folder, "up.txt", 2),
            "dn": record(folder, "dn.txt", 2), "params": params}


def tool(name, arguments, folder):
    path = shutil.which(name)
    if path is None:
        raise ModelError(f"{name} not found")
    result = subprocess.run([path] + arguments, cwd=folder, capture_output=True, text=True)
    output = result.stdout + result.stderr
    with open(os.path.join(folder, f"{name}.log"), "w") as log:
        log.write(output)
    if result.returncode != 0:
        raise ModelError(f"{name} failed with status {result.returncode}:\n{output[-2000:]}")
    return output


def record(folder, name, columns):
    path = os.path.join(folder, name)
    if os.path.exists(path) and os.path.getsize(path) == 0:
        return np.zeros(0) if columns == 1 else np.zeros((0, columns))
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise ModelError(f"{path}: {error}") from error
    data = data.reshape(-1, columns)
    return data[:, 0] if columns == 1 else data


# FIGURES

def lock_time_us(params_path, folder, amplitude):
    """Lock time from carrier start at 1 us with the filter discharged."""
    t_on = 1e-6
    result = run(params_path, folder, amplitude=amplitude, t_on=t_on, t_stop=t_on + LOCK_RUN, vctrl0=0.0)
    clk = result["clk"]
    if clk.size == 0:
        raise ModelError("no output edges")
    return lock_time(clk, result["params"]["carrier_hz"], t_on) * 1e6


def hold250_dev_pct(params_path, folder, hold_error):
    """Largest |f8/f64 - 1| in percent through a 250 us pause.

    The filter starts at the VCTRL of the carrier frequency and the carrier
    rings up from 0; the 64 cycles before the pause must be locked.
    """
    params = read_params(params_path)
    carrier_hz = params["carrier_hz"]
    pause_end = HOLD_PAUSE_START + HOLD_PAUSE
    result = run(params_path, folder, amplitude=HOLD_AMPLITUDE, t_on=0.0, t_pause=HOLD_PAUSE_START,
                 pause_len=HOLD_PAUSE, t_stop=pause_end + HOLD_TAIL,
                 vctrl0=control_for(params["vco"], carrier_hz), hold_error=hold_error)
    clk = result["clk"]
    if clk.size == 0:
        raise ModelError("no output edges")
    reference_offset(clk, HOLD_PAUSE_START, carrier_hz)
    return hold_deviation(clk, HOLD_PAUSE_START, pause_end)[0]
