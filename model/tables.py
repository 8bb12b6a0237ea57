import dataclasses
import json
import math
from pathlib import Path

import numpy as np

SLICER_TRIM_CODES = 64
RX_TRIM_CODES = 32
LEG_CODES = 64
VREF_CODES = 64
DELAY_CODES = 256
PULSE_MIN_POINTS = 16
PREAMBLE_PULSES = 4


class TableError(ValueError):
    pass


class Record:
    """A table section, read as attributes or as a mapping."""

    def __getitem__(self, name):
        if name not in self.keys():
            raise KeyError(name)
        return getattr(self, name)

    def keys(self):
        return [field.name for field in dataclasses.fields(self)]


@dataclasses.dataclass(frozen=True, eq=False)
class Pulse(Record):
    dt: float
    victim: np.ndarray  # pad volts above base for a one-UI pulse launched at t = 0 at the DRAM
    aggressor1: np.ndarray
    aggressor2: np.ndarray
    base: float  # idle pad level
    high: float  # settled level of a long run of ones, above base

    @property
    def time(self):
        return np.arange(len(self.victim)) * self.dt


@dataclasses.dataclass(frozen=True, eq=False)
class Legs(Record):
    pu_ohm: np.ndarray
    pd_ohm: np.ndarray


@dataclasses.dataclass(frozen=True, eq=False)
class Zq(Record):
    offset: float
    resolution: float
    sigma: float        # raw offset sigma from the comparator's sizing
    largest: float      # largest offset the design allows, four sigma
    polarity: int       # 1 when cmp is high with the sense input above the reference in swap 0, -1 when low


@dataclasses.dataclass(frozen=True, eq=False)
class Vref(Record):
    volts: np.ndarray


@dataclasses.dataclass(frozen=True, eq=False)
class Delay(Record):
    codes: np.ndarray
    rising: np.ndarray  # DRAM strobe edge to ck at the slicers, seconds
    falling: np.ndarray

    def at(self, code):
        """Rising and falling delay at any code, interpolated between the table's codes."""
        if not 0 <= code < DELAY_CODES:
            raise TableError(f"delay code {code} is outside 0 to {DELAY_CODES - 1}")
        return float(np.interp(code, self.codes, self.rising)), float(np.interp(code, self.codes, self.falling))


@dataclasses.dataclass(frozen=True, eq=False)
class Slicer(Record):
    trim_shift: np.ndarray  # input-referred threshold shift against trim code, volts
    aperture: float


@dataclasses.dataclass(frozen=True, eq=False)
class Rx(Record):
    trim_shift: np.ndarray
    dcd: float  # duty-cycle error that the delay table does not hold, added to falling edges
    static_levels: np.ndarray  # level of the port that the logic's rx_static reads, in cal, a fraction of vdd

    def static_level(self, residual):
        """The port's level in cal for a receiver whose input-referred offset less its trim is residual. The table's
        receiver at code c has the residual -trim_shift[c] and holds static_levels[c]; between two codes the level
        is interpolated, so a decision at half of vdd sits within half a code of the measured one."""
        order = np.argsort(-self.trim_shift, kind="stable")
        return float(np.interp(residual, -self.trim_shift[order], self.static_levels[order]))


@dataclasses.dataclass(frozen=True, eq=False)
class Timing(Record):
    late_reset_min: float
    late_reset_max: float
    gate_latency: float
    flight: float  # DRAM strobe edge to the strobe receiver's output, where the gate acts
    lost_pulses: int  # leading pulses of a strobe burst from rest that pass the gate but never reach ck


@dataclasses.dataclass(frozen=True, eq=False)
class Tables(Record):
    corner: str
    vdd: float
    vddq: float
    ui: float
    pulse: Pulse
    pulse13: Pulse
    legs: Legs
    zq: Zq
    vref: Vref
    delay: Delay
    slicer: Slicer
    rx: Rx
    timing: Timing
    generated_by: str


# FIELD CHECKS

def number(value, where, low=-math.inf, high=math.inf, low_open=False):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise TableError(f"{where}: {value!r} is not a number")
    value = float(value)
    if not math.isfinite(value):
        raise TableError(f"{where}: {value} is not finite")
    if value < low or (low_open and value == low) or value > high:
        raise TableError(f"{where}: {value:.6g} is outside {low:.6g} to {high:.6g}")
    return value


def array(value, where, length=None, minimum=1, low=-math.inf, high=math.inf, low_open=False):
    if not isinstance(value, (list, tuple, np.ndarray)):
        raise TableError(f"{where}: not a list")
    if length is not None and len(value) != length:
        raise TableError(f"{where}: {len(value)} entries, {length} expected")
    if len(value) < minimum:
        raise TableError(f"{where}: {len(value)} entries, at least {minimum} expected")
    return np.array([number(item, f"{where}[{index}]", low, high, low_open) for index, item in enumerate(value)])


def polarity(value, where):
    if number(value, where) not in (1.0, -1.0):
        raise TableError(f"{where}: {value!r} is not 1 or -1")
    return int(value)


def text(value, where):
    if not isinstance(value, str) or not value.strip():
        raise TableError(f"{where}: not a non-empty text")
    return value


def section(data, kind, where):
    if not isinstance(data, dict):
        raise TableError(f"{where}: not an object")
    names = set(kind.__dataclass_fields__)
    missing, unknown = names - set(data), set(data) - names
    if missing:
        raise TableError(f"{where}: missing {', '.join(sorted(missing))}")
    if unknown:
        raise TableError(f"{where}: unknown {', '.join(sorted(unknown))}")
    return data


def parse_pulse(data, where):
    section(data, Pulse, where)
    dt = number(data["dt"], f"{where}.dt", 0.0, low_open=True)
    waves = [array(data[name], f"{where}.{name}", minimum=PULSE_MIN_POINTS)
             for name in ("victim", "aggressor1", "aggressor2")]
    if len({len(wave) for wave in waves}) != 1:
        raise TableError(f"{where}: victim and aggressor responses differ in length")
    return Pulse(dt, *waves, number(data["base"], f"{where}.base"),
                 number(data["high"], f"{where}.high", 0.0, low_open=True))


def parse_delay(data, where):
    section(data, Delay, where)
    codes = array(data["codes"], f"{where}.codes", minimum=2, low=0, high=DELAY_CODES - 1)
    if np.any(codes != np.round(codes)):
        raise TableError(f"{where}.codes: not whole codes")
    if np.any(np.diff(codes) <= 0):
        raise TableError(f"{where}.codes: not strictly increasing")
    rising = array(data["rising"], f"{where}.rising", len(codes), low=0.0, low_open=True)
    falling = array(data["falling"], f"{where}.falling", len(codes), low=0.0, low_open=True)
    return Delay(codes.astype(int), rising, falling)


def from_dict(data):
    section(data, Tables, "tables")
    vddq = number(data["vddq"], "vddq", 0.0, low_open=True)

    legs = section(data["legs"], Legs, "legs")
    zq = section(data["zq"], Zq, "zq")
    vref = section(data["vref"], Vref, "vref")
    slicer = section(data["slicer"], Slicer, "slicer")
    rx = section(data["rx"], Rx, "rx")
    timing = section(data["timing"], Timing, "timing")
    lost = number(timing["lost_pulses"], "timing.lost_pulses", 0.0, PREAMBLE_PULSES)
    if lost != round(lost):
        raise TableError(f"timing.lost_pulses: {lost:.6g} is not a whole count")
    parsed_timing = Timing(*(number(timing[name], f"timing.{name}", 0.0)
                             for name in ("late_reset_min", "late_reset_max", "gate_latency", "flight")), int(lost))
    if parsed_timing.late_reset_min > parsed_timing.late_reset_max:
        raise TableError("timing: late_reset_min exceeds late_reset_max")

    return Tables(
        corner=text(data["corner"], "corner"),
        vdd=number(data["vdd"], "vdd", 0.0, low_open=True),
        vddq=vddq,
        ui=number(data["ui"], "ui", 0.0, low_open=True),
        pulse=parse_pulse(data["pulse"], "pulse"),
        pulse13=parse_pulse(data["pulse13"], "pulse13"),
        legs=Legs(array(legs["pu_ohm"], "legs.pu_ohm", LEG_CODES, low=0.0, low_open=True),
                  array(legs["pd_ohm"], "legs.pd_ohm", LEG_CODES, low=0.0, low_open=True)),
        zq=Zq(number(zq["offset"], "zq.offset"), number(zq["resolution"], "zq.resolution", 0.0),
              number(zq["sigma"], "zq.sigma", 0.0), number(zq["largest"], "zq.largest", 0.0),
              polarity(zq["polarity"], "zq.polarity")),
        vref=Vref(array(vref["volts"], "vref.volts", VREF_CODES, low=0.0, high=vddq)),
        delay=parse_delay(data["delay"], "delay"),
        slicer=Slicer(array(slicer["trim_shift"], "slicer.trim_shift", SLICER_TRIM_CODES),
                      number(slicer["aperture"], "slicer.aperture", 0.0)),
        rx=Rx(array(rx["trim_shift"], "rx.trim_shift", RX_TRIM_CODES), number(rx["dcd"], "rx.dcd"),
              array(rx["static_levels"], "rx.static_levels", RX_TRIM_CODES, low=-0.1, high=1.1)),
        timing=parsed_timing,
        generated_by=text(data["generated_by"], "generated_by"),
    )


def to_dict(value):
    """Plain JSON-ready data from tables, a section, or a mapping holding arrays."""
    if isinstance(value, Record):
        return {name: to_dict(getattr(value, name)) for name in value.keys()}
    if isinstance(value, dict):
        return {name: to_dict(item) for name, item in value.items()}
    if isinstance(value, np.ndarray):
        return value.tolist()
    if isinstance(value, np.generic):
        return value.item()
    return value


# FILES

def refuse_constant(name):
    raise TableError(f"{name} is not a finite number")


def load(path):
    try:
        content = Path(path).read_text()
    except OSError as error:
        raise TableError(f"{path}: {error.strerror or error}") from None
    try:
        data = json.loads(content, parse_constant=refuse_constant)
    except json.JSONDecodeError as error:
        raise TableError(f"{path}: not JSON ({error})") from None
    try:
        return from_dict(data)
    except TableError as error:
        raise TableError(f"{path}: {error}") from None


def save(tables, path):
    """Write the tables as JSON after checking that they read back."""
    data = to_dict(tables)
    from_dict(data)
    Path(path).write_text(json.dumps(data, allow_nan=False))
