# ------------------------------------------------------------------------------
# parameters.py    Lane parameters of one corner for the model
# ------------------------------------------------------------------------------

import dataclasses
import json
import pathlib

import numpy as np

UI    = 500e-12
CODES = 64


@dataclasses.dataclass
class LaneParameters:
    corner:      str
    ui:          float          # s
    step:        float          # s, pulse sample spacing
    victim:      np.ndarray     # V at the slicer input for one 40 uA bit, from its start
    aggressors:  tuple          # two such arrays, victim slicer input for one aggressor bit
    curve_in:    np.ndarray     # V, linear slicer-input level
    curve_out:   np.ndarray     # V, the same level through the LA's limiting
    decision:    np.ndarray     # s, D0 decision after the bench I clock's rising zero, each code
    skew:        np.ndarray     # s, each code's D0 E90 D180 E270 decision against 0, 250, 500, 750 ps
    noise:       float          # V rms at the slicer input for 2 uA rms at the photodiode
    jitter:      float          # s rms random jitter
    trim_step:   float          # V at the comparator input for one trim code
    trim_shift:  float          # s, worst decision shift over trim codes -32, -1, 0, +31
    offsets:     tuple          # V, comparator offsets D0 E90 D180 E270 before trim
    railed_us:   float          # lit start, offset loop railed while it slews
    settle_us:   float          # offset loop settled after a start
    inl_deg:     float          # interpolator INL at the decision, degrees of 1 GHz
    sampler_noise: float        # V rms, comparator's own input noise
    clock_bias:  tuple          # V, settled duty-cycle loop bias of the I' and Q' buffers
    provenance:  str            # runs or assumptions behind the values

    def as_dict(self):
        fields = {}
        for field in dataclasses.fields(self):
            value = getattr(self, field.name)
            if isinstance(value, np.ndarray):
                value = value.tolist()
            elif isinstance(value, tuple):
                value = [item.tolist() if isinstance(item, np.ndarray) else item for item in value]
            fields[field.name] = value
        return fields

    def save(self, path):
        """JSON with one field a line, numbers to seven digits."""
        fields = [f" {json.dumps(name)}: {json.dumps(rounded(value))}" for name, value in self.as_dict().items()]
        pathlib.Path(path).write_text("{\n" + ",\n".join(fields) + "\n}\n")


def rounded(value):
    if isinstance(value, list):
        return [rounded(item) for item in value]
    if isinstance(value, float):
        return float(f"{value:.7g}")
    return value


ARRAYS  = ("victim", "curve_in", "curve_out", "decision", "skew")
TUPLES  = ("offsets", "clock_bias")
SCALARS = ("ui", "step", "noise", "jitter", "trim_step", "trim_shift", "railed_us", "settle_us",
           "inl_deg", "sampler_noise")
TEXTS   = ("corner", "provenance")


def from_dict(fields):
    names = {field.name for field in dataclasses.fields(LaneParameters)}
    if set(fields) != names:
        missing, extra = names - set(fields), set(fields) - names
        raise ValueError(f"lane parameters: missing {sorted(missing)}, unknown {sorted(extra)}")

    values = dict(fields)
    try:
        for name in ARRAYS:
            values[name] = np.asarray(values[name], dtype=float)
        values["aggressors"] = tuple(np.asarray(item, dtype=float) for item in values["aggressors"])
        for name in TUPLES:
            values[name] = tuple(float(item) for item in values[name])
        for name in SCALARS:
            if isinstance(values[name], (bool, str)):
                raise TypeError(name)
            values[name] = float(values[name])
    except (TypeError, ValueError) as error:
        raise ValueError(f"lane parameters: a value is not a number ({error})") from None
    for name in TEXTS:
        if not isinstance(values[name], str):
            raise ValueError(f"lane parameters: {name} must be text")
    if values["victim"].ndim != 1 or any(item.shape != values["victim"].shape for item in values["aggressors"]):
        raise ValueError("lane parameters: victim and aggressor pulses need one length")

    parameters = LaneParameters(**values)
    check(parameters)
    return parameters


def load(path):
    return from_dict(json.loads(pathlib.Path(path).read_text()))


def check(parameters):
    if parameters.decision.shape != (CODES,):
        raise ValueError(f"lane parameters: {CODES} decision phases needed")
    if np.shape(parameters.skew) != (CODES, 4):
        raise ValueError(f"lane parameters: four sampler skews at each of {CODES} codes needed")
    if np.any(parameters.skew[:, 0] != 0):
        raise ValueError("lane parameters: the skews are taken against D0, so D0's own is zero")
    if len(parameters.aggressors) != 2 or len(parameters.offsets) != 4:
        raise ValueError("lane parameters: two aggressors and four offsets needed")
    if len(parameters.clock_bias) != 2 or not all(0 < level < 2.5 for level in parameters.clock_bias):
        raise ValueError("lane parameters: two clock loop biases inside the supply needed")
    if parameters.curve_in.shape != parameters.curve_out.shape or np.any(np.diff(parameters.curve_in) <= 0):
        raise ValueError("lane parameters: the LA curve needs rising inputs and one output each")
    arrays = [parameters.victim, *parameters.aggressors, parameters.curve_out, parameters.decision,
              parameters.skew]
    if not all(np.all(np.isfinite(array)) for array in arrays):
        raise ValueError("lane parameters: a value is not finite")
    if parameters.step <= 0 or parameters.ui <= 0 or parameters.noise < 0 or parameters.jitter < 0:
        raise ValueError("lane parameters: step, UI, noise and jitter must be positive")
    if parameters.sampler_noise < 0 or parameters.railed_us < 0 or parameters.settle_us < 0:
        raise ValueError("lane parameters: sampler noise and loop times must be positive")
    if abs(parameters.ui / parameters.step - round(parameters.ui / parameters.step)) > 1e-6:
        raise ValueError("lane parameters: the pulse step must divide the UI")
    if np.any((parameters.decision < 0) | (parameters.decision >= 1e-9)):
        raise ValueError("lane parameters: decision phases lie modulo one clock period")
    if not isinstance(parameters.provenance, str) or not parameters.provenance:
        raise ValueError("lane parameters: provenance missing")


# ------------------------------------------------------------------------------
# Synthetic corner
# ------------------------------------------------------------------------------

# A second-order pulse of 250 mV with 5 % crosstalk, an ideal 15.625 ps code
# and a tanh limiter at 200 mV. For tests and bench development only.
def synthetic(corner="synthetic"):
    step  = 5e-12
    times = np.arange(0, 8 * UI, step)

    def pulse(height, delay, width):
        return height * np.exp(-0.5 * ((times - delay) / width) ** 2)

    victim     = pulse(0.250, 450e-12, 160e-12)
    aggressors = (pulse(0.012, 500e-12, 120e-12), pulse(-0.010, 520e-12, 120e-12))
    curve_in   = np.linspace(-1.0, 1.0, 401)
    curve_out  = 0.2 * np.tanh(curve_in / 0.2)
    decision   = (180e-12 + np.arange(CODES) * 1e-9 / CODES) % 1e-9

    parameters = LaneParameters(
        corner=corner, ui=UI, step=step, victim=victim, aggressors=aggressors,
        curve_in=curve_in, curve_out=curve_out, decision=decision,
        skew=np.zeros((CODES, 4)), noise=0.0125, jitter=3e-12, trim_step=2e-3,
        trim_shift=2e-12, offsets=(0.0, 0.0, 0.0, 0.0), railed_us=11.0, settle_us=40.0,
        inl_deg=0.0, sampler_noise=0.5e-3, clock_bias=(0.9, 0.9),
        provenance="synthetic corner for tests")
    check(parameters)
    return parameters
