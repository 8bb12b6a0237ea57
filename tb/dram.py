"""DRAM bench model: PRBS patterns and the PWL waveforms of its drivers."""

import numpy as np

UI = 156.25e-12
EDGE = 25e-12
DRIVER_OHM = 40.0
ODT_OHM = 40.0
PAD_F = 150e-15

# PRBS polynomials x^n + x^m + 1
TAPS = {7: (7, 6), 15: (15, 14)}


def prbs(order, count, seed=1):
    """Fibonacci LFSR, output taken from the last stage."""
    if order not in TAPS:
        raise ValueError(f"no PRBS-{order} polynomial")
    if not 0 < seed < (1 << order):
        raise ValueError("seed must be a non-zero state")
    first, second = TAPS[order]
    state = seed
    bits = np.empty(count, dtype=np.int8)
    for index in range(count):
        new = ((state >> (first - 1)) ^ (state >> (second - 1))) & 1
        bits[index] = state & 1
        state = ((state << 1) | new) & ((1 << order) - 1)
    return bits


def bit_pwl(bits, start, high, low=0.0, ui=UI, edge=EDGE):
    """Corner points of an NRZ waveform whose bit k starts at start + k*ui."""
    points = [(0.0, low)]
    level = low
    for index, bit in enumerate(bits):
        target = high if bit else low
        if target != level:
            t = start + index * ui
            points.append((t, level))
            points.append((t + edge, target))
            level = target
    if level != low:
        t = start + len(bits) * ui
        points.append((t, level))
        points.append((t + edge, low))
    return points


def strobe_pwl(windows, high, ui=UI, edge=EDGE, invert=False):
    """RDQS leg that toggles with period 2*ui inside each (start, cycles) window.

    The true leg idles low and rises at the start of each window, so each rising edge is aligned with the
    start of an even bit; the complement idles high.
    """
    idle, active = (high, 0.0) if invert else (0.0, high)
    points = [(0.0, idle)]
    for start, cycles in windows:
        for cycle in range(cycles):
            for half, level in ((0, active), (1, idle)):
                t = start + (2 * cycle + half) * ui
                points.append((t, idle if level == active else active))
                points.append((t + edge, level))
    return points


def pwl_text(points, name, node, ref="0"):
    """A PWL voltage source, points in seconds and volts, continued with '+' lines."""
    cleaned = []
    last_t = -1.0
    for t, v in points:
        if t <= last_t:
            t = last_t + 1e-15
        cleaned.append(f"{t * 1e12:.3f}p {v:.6g}")
        last_t = t
    lines = [f"{name} {node} {ref} pwl("]
    for index in range(0, len(cleaned), 6):
        lines.append("+ " + " ".join(cleaned[index:index + 6]))
    lines.append("+ )")
    return "\n".join(lines)


def driver_text(name, pwl_points, pad, ref="0"):
    """The DRAM's 40 ohm driver: an ideal PWL behind its own output resistance."""
    return "\n".join([
        pwl_text(pwl_points, f"V{name}", f"{name}_src", ref),
        f"R{name} {name}_src {pad} {DRIVER_OHM:g}",
    ])


def receiver_text(name, pad):
    """The DRAM's write-side pad and 40 ohm ODT to VSS."""
    return "\n".join([
        f"C{name} {pad} 0 {PAD_F:.4g}",
        f"R{name} {pad} 0 {ODT_OHM:g}",
    ])
