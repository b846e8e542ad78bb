# IBIS-AMI receiver model through pyibis-ami

import math
import re
import subprocess
from ctypes import byref, c_double, c_long
from pathlib import Path

import numpy as np
from pyibisami.ami.model import AMIModel, AMIModelInitializer, ami_params_string
from pyibisami.ami.parser import parse_ami_file_contents

from .measure import as_vector

ROOT = Path(__file__).resolve().parent.parent
LIBRARY = ROOT / "model/swetra_rx.so"
ROOT_NAME = "swetra_rx"
BLOCK_SAMPLES = 4096
NAME = re.compile(r"^[A-Za-z_][A-Za-z0-9_]*$")
DECISIONS = re.compile(r"\(decisions (\d+)\)")


# check inputs

def _positive(name, value):
    if value is None or isinstance(value, bool):
        raise ValueError(f"{name} must be a number, got {value!r}")
    try:
        number = float(value)
    except (TypeError, ValueError) as error:
        raise ValueError(f"{name} must be a number, got {value!r}") from error
    if not math.isfinite(number) or number <= 0:
        raise ValueError(f"{name} must be positive and finite, got {value!r}")
    return number


def _values(values):
    if not isinstance(values, dict) or not values:
        raise ValueError("values must be a non-empty dict of parameter names and numbers")
    checked = {}
    for name, value in values.items():
        if not isinstance(name, str) or not NAME.match(name):
            raise ValueError(f"{name!r} is not a parameter name")
        if isinstance(value, (bool, np.bool_)) or not isinstance(value, (int, float, np.integer,
                                                                         np.floating)):
            raise ValueError(f"parameter {name} must be a number, got {value!r}")
        if isinstance(value, (int, np.integer)):
            checked[name] = int(value)
        elif not math.isfinite(value):
            raise ValueError(f"parameter {name} must be finite, got {value!r}")
        else:
            checked[name] = float(value)
    return checked


def _unit_interval(values):
    if "ui_ps" not in values:
        raise ValueError("values lack ui_ps")
    return 1e-12 * _positive("ui_ps", values["ui_ps"])


# drive the model

def parameter_string(values):
    return ami_params_string({"root_name": ROOT_NAME, **_values(values)})


def load(path=LIBRARY):
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path} does not exist; build it with 'make model'")
    return AMIModel(str(path))


def _message(model):
    text = model.msg
    return text.decode(errors="replace") if isinstance(text, bytes) else str(text)


def init(model, impulse, step_s, values):
    """Impulse response at the slicer input from the channel's, per sample."""
    impulse = as_vector("impulse", impulse)
    step_s = _positive("step_s", step_s)
    checked = _values(values)
    initializer = AMIModelInitializer(
        {"root_name": ROOT_NAME, **checked},
        channel_response=(c_double * impulse.size)(*impulse),
        row_size=impulse.size,
        num_aggressors=0,
        sample_interval=c_double(step_s),
        bit_time=c_double(_unit_interval(checked)),
    )
    model.initialize(initializer)

    # AMIModel drops AMI_Init's return value, and a failed AMI_Init leaves no memory handle.
    if not model._ami_mem_handle:
        raise RuntimeError(f"AMI_Init failed: {_message(model)}")
    return np.array(model.initOut)


def getwave(model, wave, step_s, values):
    """Slicer-input waveform with kick and the sampling instants, from a pad-level waveform.

    The model starts from idle at the first sample, so the wave's time zero is the
    transmitter's.
    """
    wave = as_vector("wave", wave)
    step_s = _positive("step_s", step_s)
    ui = _unit_interval(values)
    init(model, [1.0], step_s, values)

    # AMIModel.getWave joins whole clock buffers across calls, terminators and stale
    # entries included, so AMI_GetWave is called here block by block.
    outputs, instants = [], []
    decisions = 0
    for start in range(0, wave.size, BLOCK_SAMPLES):
        block = wave[start:start + BLOCK_SAMPLES]
        samples = (c_double * block.size)(*block)
        clocks = (c_double * (int(block.size * step_s / ui) + 4))()
        status = model._amiGetWave(byref(samples), c_long(block.size), byref(clocks),
                                   byref(model._ami_params_out), model._ami_mem_handle)
        if status != 1:
            raise RuntimeError(f"AMI_GetWave failed: {model.ami_params_out}")
        outputs.append(np.array(samples))
        clock_times = np.array(clocks)
        ends = np.flatnonzero(clock_times == -1.0)
        if ends.size == 0:
            raise RuntimeError("AMI_GetWave did not terminate its clock times with -1")
        instants.append(clock_times[:ends[0]] + ui / 2)
        found = DECISIONS.search(model.ami_params_out)
        if not found:
            raise RuntimeError(f"AMI_GetWave gave no decision count: {model.ami_params_out}")
        decisions = int(found.group(1))

    # Every decision must come with its clock time
    times = np.concatenate(instants)
    if times.size != decisions:
        raise RuntimeError(f"{times.size} clock times for {decisions} decisions")
    return np.concatenate(outputs), times


def defaults(path):
    """Default of every input parameter of a .ami file, by name."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path} does not exist; regenerate it with 'make model-ami'")
    errors, _, root, _, _, specific = parse_ami_file_contents(path.read_text())
    if errors:
        raise ValueError(f"{path}: " + "; ".join(errors))
    if root != ROOT_NAME:
        raise ValueError(f"{path} describes {root}, not {ROOT_NAME}")
    values = {}
    for name, parameter in specific.items():
        if getattr(parameter, "pusage", None) != "In":
            continue
        default = parameter.pdefault
        if default is None or isinstance(default, (str, bool)):
            raise ValueError(f"{path}: {name} has no numeric default")
        values[name] = int(default) if parameter.ptype == "Integer" else float(default)
    if not values:
        raise ValueError(f"{path} gives no input parameter")
    return _values(values)


def lane_thresholds(lane_check, parameters, channel, controls, timeout):
    """Thresholds of the twelve slicers from the model's lane driver, one row a setting.

    controls holds (CTLE code, twelve trim words) pairs. Each row is the slicers' thresholds
    in mV after that setting, as lane_check prints them. A run that fails raises
    RuntimeError with lane_check's own message.
    """
    commands = "".join(f"controls 0 {code} " + " ".join(map(str, words)) + "\nthresholds\n"
                       for code, words in controls)
    result = subprocess.run([str(lane_check), str(parameters), str(channel)], input=commands,
                            capture_output=True, text=True, timeout=timeout)
    if result.returncode != 0:
        raise RuntimeError(result.stderr.strip())
    return [line.split()[1:] for line in result.stdout.splitlines()
            if line.startswith("thresholds")]
