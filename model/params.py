import dataclasses
import json
import math
import numbers
import pathlib

import numpy as np

UI = 625e-12
PERIOD = 2 * UI
STEP = PERIOD / 16


class ParameterError(ValueError):
    pass


@dataclasses.dataclass
class Slice:
    corner: str
    vdd: float
    vddq: float
    ui_s: float
    pulse_time_s: list
    pulse_pad_v: list
    low_v: float
    high_v: float
    launch_s: float
    vref_levels_v: list
    rx_offset_v: float
    rx_overdrive_v: list
    rx_delay_rise_s: list
    rx_delay_fall_s: list
    delay_a_rise_s: list
    delay_a_fall_s: list
    delay_b_rise_s: list
    delay_b_fall_s: list
    ck_s: list
    ckb_s: list
    trim_a: int = None
    trim_b: int = None
    vref_code: int = None
    odt_code: int = None
    pd_code: int = None
    depth: int = None

    def __post_init__(self):
        check(self)

    def to_json(self, path):
        pathlib.Path(path).write_text(json.dumps(dataclasses.asdict(self), indent=1) + "\n")

    @classmethod
    def from_json(cls, path):
        path = pathlib.Path(path)
        if not path.exists():
            raise ParameterError(f"{path} is missing")
        try:
            data = json.loads(path.read_text())
        except (ValueError, UnicodeDecodeError) as error:
            raise ParameterError(f"{path} is not JSON: {error}") from None
        if not isinstance(data, dict):
            raise ParameterError(f"{path} holds no object of slice parameters")
        names = [field.name for field in dataclasses.fields(cls)]
        missing = [name for name in names if name not in data]
        if missing:
            raise ParameterError(f"{path} lacks {', '.join(missing)}")
        unknown = sorted(set(data) - set(names))
        if unknown:
            raise ParameterError(f"{path} holds unknown keys {', '.join(unknown)}")
        try:
            return cls(**data)
        except ParameterError as error:
            raise ParameterError(f"{path}: {error}") from None

    @classmethod
    def nominal(cls):
        """Ideal slice: a clean pulse, step exactly 0.125 UI, interval 0.25 UI at trim 1, no offsets."""
        vddq = 1.8
        low = vddq * 34 / (34 + 60)
        time = np.arange(0, 6e-9, 2.5e-12)
        edge = 0.3 * UI
        arrival = 1e-9

        def step(t):
            phase = np.clip((t - arrival) / edge, 0, 1)
            return 0.5 - 0.5 * np.cos(np.pi * phase)

        pulse = low + (vddq - low) * (step(time) - step(time - UI))
        cell = [0.20 * UI, 0.25 * UI, 0.30 * UI, 0.35 * UI]
        mux = 300e-12
        ck = [mux + code * STEP for code in range(16)]
        return cls(corner="nominal", vdd=1.8, vddq=vddq, ui_s=UI,
                   pulse_time_s=time.tolist(), pulse_pad_v=pulse.tolist(), low_v=low, high_v=vddq, launch_s=0.0,
                   vref_levels_v=[vddq * (0.40 + code * 0.28 / 33) for code in range(64)],
                   rx_offset_v=0.0, rx_overdrive_v=[0.01, 0.1, 0.6],
                   rx_delay_rise_s=[120e-12] * 3, rx_delay_fall_s=[120e-12] * 3,
                   delay_a_rise_s=list(cell), delay_a_fall_s=list(cell),
                   delay_b_rise_s=list(cell), delay_b_fall_s=list(cell),
                   ck_s=ck, ckb_s=[edge + UI for edge in ck],
                   trim_a=1, trim_b=1, vref_code=None, odt_code=None, pd_code=None, depth=None)

    @classmethod
    def single_pole(cls, tau_s):
        """The nominal slice with its one-bit pulse through a single pole of time constant tau_s, the
        simplest lossy channel. A pole near 520 ps gives a pad eye about as wide as the lanes' (0.69 UI)."""
        if not tau_s > 0:
            raise ParameterError(f"time constant {tau_s!r} must be positive")
        slice = cls.nominal()
        time = np.arange(0, 1e-9 + UI + 24 * tau_s, 2.5e-12)
        arrival = 1e-9

        def step(t):
            return 1 - np.exp(-np.maximum(t - arrival, 0) / tau_s)

        pulse = slice.low_v + (slice.high_v - slice.low_v) * (step(time) - step(time - UI))
        return dataclasses.replace(slice, corner=f"single pole {tau_s * 1e12:.0f} ps", pulse_time_s=time.tolist(),
                                   pulse_pad_v=pulse.tolist())


def number(name, value):
    if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value):
        raise ParameterError(f"{name} is {value!r}, not a finite number")
    return float(value)


def table(name, value, length=None):
    if not isinstance(value, (list, tuple, np.ndarray)):
        raise ParameterError(f"{name} is {type(value).__name__}, not a list")
    values = [number(f"{name}[{index}]", item) for index, item in enumerate(value)]
    if length is not None and len(values) != length:
        raise ParameterError(f"{name} has {len(values)} entries, expected {length}")
    return values


def code(name, value, count):
    if value is None:
        return None
    if isinstance(value, bool) or not isinstance(value, numbers.Integral) or not 0 <= value < count:
        raise ParameterError(f"{name} is {value!r}, not a code 0 to {count - 1}")
    return int(value)


def check(slice):
    if not isinstance(slice.corner, str) or not slice.corner:
        raise ParameterError(f"corner is {slice.corner!r}, not a name")
    for name in ("vdd", "vddq", "ui_s", "low_v", "high_v", "launch_s", "rx_offset_v"):
        setattr(slice, name, number(name, getattr(slice, name)))
    for name in ("vdd", "vddq", "ui_s"):
        if getattr(slice, name) <= 0:
            raise ParameterError(f"{name} must be positive")
    if slice.high_v <= slice.low_v:
        raise ParameterError(f"high_v {slice.high_v} is not above low_v {slice.low_v}")

    slice.pulse_time_s = table("pulse_time_s", slice.pulse_time_s)
    slice.pulse_pad_v = table("pulse_pad_v", slice.pulse_pad_v, len(slice.pulse_time_s))
    if len(slice.pulse_time_s) < 4 or np.any(np.diff(slice.pulse_time_s) <= 0):
        raise ParameterError("pulse_time_s must hold at least 4 strictly rising times")
    slice.vref_levels_v = table("vref_levels_v", slice.vref_levels_v, 64)
    if np.any(np.diff(slice.vref_levels_v) <= 0):
        raise ParameterError("vref_levels_v must rise with the code")

    slice.rx_overdrive_v = table("rx_overdrive_v", slice.rx_overdrive_v)
    if not slice.rx_overdrive_v or np.any(np.diff(slice.rx_overdrive_v) <= 0) or slice.rx_overdrive_v[0] <= 0:
        raise ParameterError("rx_overdrive_v must hold positive, strictly rising overdrives")
    for name in ("rx_delay_rise_s", "rx_delay_fall_s"):
        setattr(slice, name, table(name, getattr(slice, name), len(slice.rx_overdrive_v)))
    for name in ("delay_a_rise_s", "delay_a_fall_s", "delay_b_rise_s", "delay_b_fall_s"):
        setattr(slice, name, table(name, getattr(slice, name), 4))
    for name in ("ck_s", "ckb_s"):
        setattr(slice, name, table(name, getattr(slice, name), 16))
    for name in ("rx_delay_rise_s", "rx_delay_fall_s", "delay_a_rise_s", "delay_a_fall_s",
                 "delay_b_rise_s", "delay_b_fall_s"):
        if min(getattr(slice, name)) <= 0:
            raise ParameterError(f"{name} holds a delay that is not positive")

    for name, count in (("trim_a", 4), ("trim_b", 4), ("vref_code", 64), ("odt_code", 128), ("pd_code", 128)):
        setattr(slice, name, code(name, getattr(slice, name), count))
    if slice.depth is not None:
        if isinstance(slice.depth, bool) or not isinstance(slice.depth, numbers.Integral) or not 1 <= slice.depth <= 3:
            raise ParameterError(f"depth is {slice.depth!r}, not a filter depth 1 to 3")
        slice.depth = int(slice.depth)
