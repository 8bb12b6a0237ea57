import argparse
import functools
import math
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from model import tables  # noqa: E402
from tb import channel as channel_model  # noqa: E402

UI = 156.25e-12
DRAM_EDGE = 25e-12
PULSE_DT = 1e-12
PULSE_SPAN = 6e-9
FFT_SPAN = 16e-9
DELAY_TABLE_CODES = list(range(0, 256, 7)) + [255]
GENERATED_BY = ("model.nominal: analytic tables from the channel's S21 model and nominal block figures, "
                "never from a transistor run")

# Nominal block figures by corner, typed from the datasheet's block tables. The slicer aperture, the delay line's
# insertion delay, the comparator's offset and resolution, the late-reset spread and the duty-cycle error left
# after trim are assumed values, and the gate latency is the ser4 latency. The lost pulses are the count of the
# strobe's first pulses that the strobe path swallows, as the lane bench's first read deck gives it.
ZQ_SIGMA = 1.25e-3  # the comparator's stated raw-offset sigma at ss

CORNERS = {
    "tt": dict(vdd=0.7, vddq=0.5,
               pu_code=24, pu_step=0.0098, pd_code=25, pd_step=0.0099,
               slicer_zero=0.21e-3, slicer_step=2.19e-3, slicer_ends=(-66.0e-3, 93.4e-3), aperture=8e-12,
               rx_rise=76.3e-12, rx_fall=73.9e-12, line_range=605e-12, line_rise_minus_fall=2.6e-12,
               line_insertion=60e-12, late_reset=(1.9e-9, 2.1e-9), gate_latency=1126e-12,
               zq_offset=1.2e-3, zq_resolution=0.05e-3, rx_dcd=1.0e-12, lost_pulses=1),
    "ss": dict(vdd=0.665, vddq=0.475,
               pu_code=53, pu_step=0.0057, pd_code=52, pd_step=0.0064,
               slicer_zero=0.02e-3, slicer_step=2.03e-3, slicer_ends=(-65.1e-3, 89.3e-3), aperture=10e-12,
               rx_rise=111.3e-12, rx_fall=113.8e-12, line_range=867e-12, line_rise_minus_fall=24.4e-12,
               line_insertion=85e-12, late_reset=(2.5e-9, 2.7e-9), gate_latency=1139e-12,
               zq_offset=1.2e-3, zq_resolution=0.1e-3, rx_dcd=1.0e-12, lost_pulses=1),
    "ff": dict(vdd=0.735, vddq=0.525,
               pu_code=7, pu_step=0.0139, pd_code=8, pd_step=0.0135,
               slicer_zero=0.37e-3, slicer_step=2.42e-3, slicer_ends=(-69.7e-3, 97.6e-3), aperture=6e-12,
               rx_rise=54.4e-12, rx_fall=53.5e-12, line_range=456e-12, line_rise_minus_fall=5.0e-12,
               line_insertion=45e-12, late_reset=(1.4e-9, 1.6e-9), gate_latency=1118e-12,
               zq_offset=1.2e-3, zq_resolution=0.1e-3, rx_dcd=1.0e-12, lost_pulses=0),
}


# CHANNEL

@functools.lru_cache(maxsize=None)
def channels():
    return channel_model.build()


def pulse_responses(channel, amplitude):
    """Near-end victim response to a one-UI pulse launched at t = 0 on the far victim and on each far aggressor.

    The DRAM drives through 40 ohm, so the near-end voltage is S times half the source's swing.
    """
    count = int(round(FFT_SPAN / PULSE_DT))
    f_hz = np.fft.rfftfreq(count, PULSE_DT)
    # the three-line cascade loses precision above about 35 GHz, where the ladder is far past cut-off
    band = f_hz <= 32e9
    s = np.zeros((len(f_hz), 6, 6), complex)
    s[band] = channel.network(f_hz[band], 3).s
    source = (amplitude * UI * np.sinc(f_hz * UI) * np.sinc(f_hz * DRAM_EDGE)
              * np.exp(-2j * math.pi * f_hz * UI / 2))
    keep = int(round(PULSE_SPAN / PULSE_DT))

    def response(far_port):
        return np.fft.irfft(s[:, 1, far_port] * source / 2 / PULSE_DT, count)[:keep]

    high = amplitude / 2 * abs(channel.network([0.0], 3).s[0, 1, 4])
    return {"dt": PULSE_DT, "victim": response(4), "aggressor1": response(3), "aggressor2": response(5),
            "base": 0.0, "high": high}


def step_delay(channel):
    """From the 50 % point of a DRAM edge to the 50 % point at our pad."""
    return channel.step_delay_s()


# BLOCK TABLES

def leg_ohms(code, step):
    """240 ohm at code, conductance rising by step of it per code."""
    codes = np.arange(tables.LEG_CODES)
    conductance = (1.0 + step * (codes - code)) / 240.0
    return 1.0 / conductance


def trim_curve(count, zero, slope, ends):
    """Cubic through the zero-code shift with the given slope there and the given end values."""
    middle = count // 2
    x = np.arange(count) - middle
    low, high = x[0], x[-1]
    rows = np.array([[low ** 2, low ** 3], [high ** 2, high ** 3]], dtype=float)
    wanted = np.array([ends[0] - zero - slope * low, ends[1] - zero - slope * high])
    square, cube = np.linalg.solve(rows, wanted)
    return zero + slope * x + square * x ** 2 + cube * x ** 3


def static_levels(trim_shift):
    """The receiver's port level in cal at each code, as a fraction of vdd, for a port that carries its static
    decision: high where the code leaves the nominal receiver's threshold below zero, half of vdd where it sits
    at zero."""
    return 0.5 - 0.5 * np.sign(np.asarray(trim_shift, dtype=float))


def build(corner="tt"):
    if corner not in CORNERS:
        raise tables.TableError(f"no nominal corner {corner!r} (have {', '.join(CORNERS)})")
    figures = CORNERS[corner]
    vddq = figures["vddq"]
    lines = channels()
    flight = step_delay(lines["chan10"])

    codes = np.array(DELAY_TABLE_CODES)
    rising = flight + figures["rx_rise"] + figures["line_insertion"] + figures["line_range"] * codes / 255
    falling = (flight + figures["rx_fall"] + figures["line_insertion"] + figures["line_range"] * codes / 255
               - figures["line_rise_minus_fall"])

    rx_shift = trim_curve(tables.RX_TRIM_CODES, 0.0, 2.2e-3, (-35e-3, 33e-3))
    data = {
        "corner": corner, "vdd": figures["vdd"], "vddq": vddq, "ui": UI,
        "pulse": pulse_responses(lines["chan10"], vddq),
        "pulse13": pulse_responses(lines["chan13"], vddq),
        "legs": {"pu_ohm": leg_ohms(figures["pu_code"], figures["pu_step"]),
                 "pd_ohm": leg_ohms(figures["pd_code"], figures["pd_step"])},
        "zq": {"offset": figures["zq_offset"], "resolution": figures["zq_resolution"], "sigma": ZQ_SIGMA,
               "largest": 4 * ZQ_SIGMA, "polarity": 1},
        "vref": {"volts": vddq * (0.1 + 0.4 * np.arange(tables.VREF_CODES) / (tables.VREF_CODES - 1))},
        "delay": {"codes": codes, "rising": rising, "falling": falling},
        "slicer": {"trim_shift": trim_curve(tables.SLICER_TRIM_CODES, figures["slicer_zero"], figures["slicer_step"],
                                            figures["slicer_ends"]),
                   "aperture": figures["aperture"]},
        "rx": {"trim_shift": rx_shift, "dcd": figures["rx_dcd"], "static_levels": static_levels(rx_shift)},
        "timing": {"late_reset_min": figures["late_reset"][0], "late_reset_max": figures["late_reset"][1],
                   "gate_latency": figures["gate_latency"], "flight": flight + figures["rx_rise"],
                   "lost_pulses": figures["lost_pulses"]},
        "generated_by": f"{GENERATED_BY} ({corner})",
    }
    return tables.from_dict(tables.to_dict(data))


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the analytic nominal tables of one corner as JSON.")
    parser.add_argument("--corner", default="tt", choices=sorted(CORNERS))
    parser.add_argument("--out", required=True, type=Path)
    args = parser.parse_args(argv)
    tables.save(build(args.corner), args.out)
    print(f"tables = {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
