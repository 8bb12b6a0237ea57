#!/usr/bin/env python3
import argparse
import dataclasses
import math
import os
import sys
from pathlib import Path

# Pin BLAS to one thread before numpy loads because the batched 6x6 algebra gains nothing from more.
for variable in ("OMP_NUM_THREADS", "OPENBLAS_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(variable, "1")

import numpy as np
import skrf
from scipy.optimize import brentq

# TERMINATIONS AND TARGETS
PORT_OHM = 40.0
PAD_FARAD = 150e-15
NYQUIST_HZ = 3.2e9
UI_S = 156.25e-12
EDGE_S = 25e-12
LOSS_TARGETS_DB = (10.0, 13.0)
FEXT_TARGET_DB = -30.0

# Skin and dielectric loss are each two RL or RC cells at fixed corners, weighted by a
# least-squares fit of sqrt(f) and f over 0.3 to 10 GHz.
SKIN_CORNERS_HZ = (1.0e9, 6.0e9)
SKIN_WEIGHTS = (2.057, 0.705)
DIELECTRIC_CORNERS_HZ = (1.0e9, 6.0e9)
DIELECTRIC_WEIGHTS = (1.800, 8.025)


@dataclasses.dataclass
class Segment:
    name: str
    length_mm: float
    sections: int
    z0_ohm: float
    delay_ps_per_mm: float
    rdc_ohm_per_mm: float
    skin_ohm_per_mm: float  # extra series R at 3.2 GHz
    tan_delta: float
    kl: float  # inductive coupling to a neighbour
    kc: float  # mutual over self capacitance


SEGMENTS = (
    Segment("ctrl_pkg", 6.0, 4, 45.0, 7.0, 0.15, 0.30, 0.015, 0.12, 0.06),
    Segment("board", 25.0, 17, 40.0, 6.5, 0.03, 0.12, 0.020, 0.10, 0.05),
    Segment("dram_pkg", 4.0, 3, 45.0, 7.0, 0.25, 0.30, 0.015, 0.12, 0.06),
)


def sig(value):
    return float(f"{value:.6g}")


# LADDER ELEMENTS
@dataclasses.dataclass
class Series:
    rdc: float
    inductance: float
    skin_r: tuple
    skin_l: tuple
    kl: float


@dataclasses.dataclass
class Shunt:
    capacitance: float
    mutual: float
    dielectric_r: tuple
    dielectric_c: tuple


def cell_shape(f_hz, corners):
    x2 = (np.asarray(f_hz) / np.asarray(corners)) ** 2
    return x2 / (1 + x2)


class Channel:
    def __init__(self, segments, loss_scale, coupling_scale, name="chan"):
        self.segments = segments
        self.loss_scale = loss_scale
        self.coupling_scale = coupling_scale
        self.name = name
        self.series = []
        shunt_halves = []

        skin_at_nyquist = np.dot(SKIN_WEIGHTS, cell_shape(NYQUIST_HZ, SKIN_CORNERS_HZ))
        dielectric_at_nyquist = np.dot(DIELECTRIC_WEIGHTS, cell_shape(NYQUIST_HZ, DIELECTRIC_CORNERS_HZ))

        for segment in segments:
            dx = segment.length_mm / segment.sections
            td = segment.delay_ps_per_mm * 1e-12 * dx
            inductance = segment.z0_ohm * td
            capacitance = td / segment.z0_ohm

            skin_total = segment.skin_ohm_per_mm * dx * loss_scale / skin_at_nyquist
            skin_r = tuple(sig(w * skin_total) for w in SKIN_WEIGHTS)
            skin_l = tuple(sig(r / (2 * math.pi * fc)) for r, fc in zip(skin_r, SKIN_CORNERS_HZ))

            g_nyquist = 2 * math.pi * NYQUIST_HZ * capacitance * segment.tan_delta * loss_scale
            conductance = [w * g_nyquist / dielectric_at_nyquist for w in DIELECTRIC_WEIGHTS]

            kl = min(segment.kc + (segment.kl - segment.kc) * coupling_scale, 0.7)
            for _ in range(segment.sections):
                self.series.append(Series(sig(segment.rdc_ohm_per_mm * dx), sig(inductance),
                                          skin_r, skin_l, sig(kl)))
                shunt_halves.append((capacitance, segment.kc * capacitance, conductance))

        # merge half shunts at each ladder node
        self.shunts = []
        for node in range(len(self.series) + 1):
            parts = [shunt_halves[i] for i in (node - 1, node) if 0 <= i < len(shunt_halves)]
            capacitance = sum(p[0] for p in parts) / 2
            mutual = sum(p[1] for p in parts) / 2
            dielectric_r, dielectric_c = [], []
            for k, fc in enumerate(DIELECTRIC_CORNERS_HZ):
                g = sum(p[2][k] for p in parts) / 2
                dielectric_r.append(sig(1 / g) if g > 0 else math.inf)
                dielectric_c.append(sig(g / (2 * math.pi * fc)))
            self.shunts.append(Shunt(sig(capacitance), sig(mutual), tuple(dielectric_r), tuple(dielectric_c)))

    # FIGURES
    def dc_ohm(self):
        return sum(s.rdc for s in self.series)

    def flight_s(self):
        return sum(math.sqrt(s.inductance * (a.capacitance + b.capacitance) / 2)
                   for s, a, b in zip(self.series, self.shunts, self.shunts[1:]))

    # NETWORK ANALYSIS
    def abcd(self, f_hz, lines):
        w = 2j * math.pi * np.asarray(f_hz, dtype=float)[:, None, None]
        eye = np.eye(lines)
        neighbours = np.eye(lines, k=1) + np.eye(lines, k=-1)
        count = len(f_hz)

        def shunt_matrix(shunt):
            y = w * shunt.capacitance * eye
            if lines > 1:
                y = y - w * shunt.mutual * neighbours
            for r, c in zip(shunt.dielectric_r, shunt.dielectric_c):
                if c == 0:
                    continue
                y = y + eye * (w * c / (1 + w * r * c))
            return y

        def series_matrix(series):
            z = series.rdc * eye + w * series.inductance * (eye + (series.kl * neighbours if lines > 1 else 0))
            for r, l in zip(series.skin_r, series.skin_l):
                if r == 0:
                    continue
                z = z + eye * (w * l * r / (r + w * l))
            return z

        identity = np.broadcast_to(np.eye(lines), (count, lines, lines))
        zero = np.zeros((count, lines, lines), complex)
        total = np.broadcast_to(np.eye(2 * lines, dtype=complex), (count, 2 * lines, 2 * lines)).copy()
        for index, shunt in enumerate(self.shunts):
            stage = np.block([[identity, zero], [shunt_matrix(shunt), identity]])
            total = total @ stage
            if index < len(self.series):
                stage = np.block([[identity, series_matrix(self.series[index])], [zero, identity]])
                total = total @ stage
        return total

    def network(self, f_hz, lines=3):
        f_hz = np.asarray(f_hz, dtype=float)
        abcd = self.abcd(f_hz, lines)
        n = lines
        a, b, c, d = abcd[:, :n, :n], abcd[:, :n, n:], abcd[:, n:, :n], abcd[:, n:, n:]
        b_inv = np.linalg.inv(b)
        y = np.block([[d @ b_inv, c - d @ b_inv @ a], [-b_inv, b_inv @ a]])

        # pads at every port
        y = y + 2j * math.pi * f_hz[:, None, None] * PAD_FARAD * np.eye(2 * n)
        frequency = skrf.Frequency.from_f(f_hz, unit="Hz")
        return skrf.Network(frequency=frequency, y=y, z0=PORT_OHM, name=self.name)

    def victim_s21(self, f_hz, lines=3):
        s = self.network(f_hz, lines).s
        return s[:, 4, 1] if lines == 3 else s[:, 1, 0]

    def fext(self, f_hz):
        s = self.network(f_hz, 3).s
        return s[:, 4, 0], s[:, 4, 2]

    def loss_db(self, f_hz=NYQUIST_HZ):
        return -20 * np.log10(abs(self.victim_s21([f_hz])[0]))

    def fext_db(self, f_hz=NYQUIST_HZ):
        first, third = self.fext([f_hz])
        return 20 * np.log10(max(abs(first[0]), abs(third[0])))

    # TIME DOMAIN
    def pulse_response(self, amplitude=0.5, ui=UI_S, edge=EDGE_S, start=50e-12, dt=0.25e-12,
                       span=8e-9, f_max=60e9, lines=3):
        count = int(round(span / dt))
        f_hz = np.fft.rfftfreq(count, dt)
        s21 = np.zeros(len(f_hz), complex)
        # S21 is zeroed above f_max, where the ladder is far past cut-off and the cascade loses precision
        band = f_hz <= f_max
        s21[band] = self.victim_s21(f_hz[band], lines)

        # trapezoid source with ui between the 50 % points
        centre = start + edge / 2 + ui / 2
        source = amplitude * ui * np.sinc(f_hz * ui) * np.sinc(f_hz * edge) * np.exp(-2j * math.pi * f_hz * centre)
        far = np.fft.irfft(s21 * source / 2 / dt, count)
        return np.arange(count) * dt, far

    def step_delay_s(self):
        time, far = self.pulse_response(amplitude=1.0, ui=4e-9, start=0.0)
        final = abs(self.victim_s21([0.0])[0]) / 2
        return time[np.argmax(far >= final / 2)] - EDGE_S / 2

    def cursors(self, amplitude=0.5, ui=UI_S):
        dt = 0.25e-12
        time, far = self.pulse_response(amplitude=amplitude, ui=ui, dt=dt)
        peak = int(np.argmax(far))
        step = int(round(ui / dt))
        dc = amplitude / 2 * abs(self.victim_s21([0.0])[0])
        return {
            "peak_ps": time[peak] * 1e12,
            "pre_mv": far[peak - step] * 1e3,
            "main_mv": far[peak] * 1e3,
            "h1_mv": far[peak + step] * 1e3,
            "h2_mv": far[peak + 2 * step] * 1e3,
            "dc_mv": dc * 1e3,
        }

    # SPICE
    def spice(self, base):
        lines = [f"* {base} ladder, {len(self.series)} sections, loss scale {self.loss_scale:.4g}, "
                 f"coupling scale {self.coupling_scale:.4g}",
                 f"* loss {self.loss_db():.3f} dB, fext {self.fext_db():.2f} dB at 3.2 GHz "
                 "between 40 ohm ports with 150 fF pads (pads not included)",
                 ""]
        lines += self._subckt(f"{base}_3", 3)
        lines.append("")
        lines += self._subckt(f"{base}_1", 1)
        return "\n".join(lines) + "\n"

    def _subckt(self, name, count):
        last = len(self.series)
        if count == 1:
            ports = ["n", "f"]

            def node(line, index):
                return "n" if index == 0 else "f" if index == last else f"x{index}"
        else:
            ports = [f"n{i}" for i in (1, 2, 3)] + [f"f{i}" for i in (1, 2, 3)]

            def node(line, index):
                return f"n{line}" if index == 0 else f"f{line}" if index == last else f"x{line}_{index}"

        out = [f".subckt {name} {' '.join(ports)}"]
        line_ids = range(1, count + 1)
        for index, shunt in enumerate(self.shunts):
            # SHUNT
            for line in line_ids:
                here = node(line, index)
                neighbours = sum(1 for other in (line - 1, line + 1) if other in line_ids)
                ground = shunt.capacitance - neighbours * shunt.mutual
                out.append(f"Cg{line}_{index} {here} 0 {sig(ground):.6g}")
                for k, (r, c) in enumerate(zip(shunt.dielectric_r, shunt.dielectric_c)):
                    if math.isinf(r):
                        continue
                    inner = f"d{line}_{index}_{k}"
                    out.append(f"Rd{line}_{index}_{k} {here} {inner} {r:.6g}")
                    out.append(f"Cd{line}_{index}_{k} {inner} 0 {c:.6g}")
            for line in line_ids:
                if line + 1 in line_ids:
                    out.append(f"Cm{line}{line + 1}_{index} {node(line, index)} {node(line + 1, index)} "
                               f"{shunt.mutual:.6g}")
            if index == last:
                break

            # SERIES
            series = self.series[index]
            for line in line_ids:
                tag = f"{line}_{index}"
                cells = [(r, l) for r, l in zip(series.skin_r, series.skin_l) if r > 0]
                out.append(f"R{tag} {node(line, index)} a{tag} {series.rdc:.6g}")
                out.append(f"L{tag} a{tag} {f'b{tag}_0' if cells else node(line, index + 1)} "
                           f"{series.inductance:.6g}")
                for k, (r, l) in enumerate(cells):
                    far = node(line, index + 1) if k == len(cells) - 1 else f"b{tag}_{k + 1}"
                    out.append(f"Rs{tag}_{k} b{tag}_{k} {far} {r:.6g}")
                    out.append(f"Ls{tag}_{k} b{tag}_{k} {far} {l:.6g}")
            for line in line_ids:
                if line + 1 in line_ids:
                    out.append(f"K{line}{line + 1}_{index} L{line}_{index} L{line + 1}_{index} {series.kl:.6g}")
        out.append(f".ends {name}")
        return out


# FITTING
# The loss fit scales skin and tan_delta of every segment together, and the crosstalk fit scales
# kl - kc (which sets the far-end coupling) with kc held.
def fit(segments, loss_db, fext_db=FEXT_TARGET_DB, name="chan"):
    minimum = Channel(segments, 0.0, 1.0).loss_db()
    if loss_db <= minimum + 0.1:
        raise ValueError(f"{loss_db} dB is below the lossless ladder's {minimum:.2f} dB")

    loss_scale, coupling_scale = 1.0, 1.0
    coupling_top = min((0.7 - s.kc) / (s.kl - s.kc) for s in segments if s.kl > s.kc)
    for _ in range(8):
        loss_scale = brentq(lambda s: Channel(segments, s, coupling_scale).loss_db() - loss_db,
                            0.0, 1000.0, xtol=1e-6)

        def fext_error(k):
            return Channel(segments, loss_scale, k).fext_db() - fext_db

        if fext_error(coupling_top) < 0:
            raise ValueError(f"far-end crosstalk cannot reach {fext_db} dB with kl below 0.7")
        coupling_scale = brentq(fext_error, 0.0, coupling_top, xtol=1e-6)

        channel = Channel(segments, loss_scale, coupling_scale, name)
        if abs(channel.loss_db() - loss_db) < 0.002 and abs(channel.fext_db() - fext_db) < 0.01:
            return channel
    raise ValueError("loss and crosstalk fit did not converge")


def variant_name(loss_db):
    return "chan" + f"{loss_db:g}".replace(".", "p")


def build(loss_targets=LOSS_TARGETS_DB, fext_db=FEXT_TARGET_DB, segments=SEGMENTS):
    return {variant_name(loss): fit(segments, loss, fext_db, variant_name(loss)) for loss in loss_targets}


# COMMAND LINE
LIMITS = {
    "length_mm": (0.0, 500.0),
    "sections": (1, 200),
    "z0_ohm": (5.0, 200.0),
    "delay_ps_per_mm": (1.0, 20.0),
    "rdc_ohm_per_mm": (0.0, 10.0),
    "skin_ohm_per_mm": (0.0, 100.0),
    "tan_delta": (0.0, 0.5),
    "kl": (0.0, 0.7),
    "kc": (0.0, 0.45),
}


def override(segments, text):
    try:
        key, value = text.split("=", 1)
        segment_name, field = key.strip().split(".", 1)
    except ValueError:
        raise ValueError(f"'{text}' is not segment.field=value") from None
    by_name = {s.name: s for s in segments}
    if segment_name not in by_name:
        raise ValueError(f"no segment '{segment_name}' (have {', '.join(by_name)})")
    if field not in LIMITS:
        raise ValueError(f"no field '{field}' (have {', '.join(LIMITS)})")
    try:
        number = int(value) if field == "sections" else float(value)
    except ValueError:
        raise ValueError(f"{key} = '{value}' is not a number") from None
    low, high = LIMITS[field]
    if not (math.isfinite(number) and low <= number <= high) or (field == "length_mm" and number == 0):
        raise ValueError(f"{key} = {value} is outside {low} to {high}")
    return tuple(dataclasses.replace(s, **{field: number}) if s.name == segment_name else s for s in segments)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Generate the coupled channel ladders as SPICE subcircuits.")
    parser.add_argument("--out-dir", required=True, type=Path)
    parser.add_argument("--loss-db", type=float, nargs="+", default=list(LOSS_TARGETS_DB),
                        help="victim loss at 3.2 GHz, one variant each")
    parser.add_argument("--fext-db", type=float, default=FEXT_TARGET_DB)
    parser.add_argument("--set", action="append", default=[], metavar="SEGMENT.FIELD=VALUE")
    args = parser.parse_args(argv)

    try:
        segments = SEGMENTS
        for text in args.set:
            segments = override(segments, text)
        for loss in args.loss_db:
            if not (math.isfinite(loss) and 0 < loss < 60):
                raise ValueError(f"loss {loss} dB must lie between 0 and 60")
        if not (math.isfinite(args.fext_db) and -80 < args.fext_db < -10):
            raise ValueError(f"crosstalk {args.fext_db} dB must lie between -80 and -10")
        channels = build(args.loss_db, args.fext_db, segments)
    except ValueError as error:
        parser.exit(2, f"channel.py: error: {error}\n")

    args.out_dir.mkdir(parents=True, exist_ok=True)
    for base, channel in channels.items():
        path = args.out_dir / f"channel_{base[4:]}db.sp"
        path.write_text(channel.spice(base))
        figures = channel.cursors()
        print(f"{base}_file = {path}")
        print(f"{base}_loss_db = {channel.loss_db():.3f}")
        print(f"{base}_fext_db = {channel.fext_db():.2f}")
        print(f"{base}_loss_scale = {channel.loss_scale:.4g}")
        print(f"{base}_coupling_scale = {channel.coupling_scale:.4g}")
        print(f"{base}_dc_ohm = {channel.dc_ohm():.3f}")
        print(f"{base}_flight_ps = {channel.flight_s() * 1e12:.1f}")
        print(f"{base}_step_delay_ps = {channel.step_delay_s() * 1e12:.1f}")
        for key, value in figures.items():
            print(f"{base}_{key} = {value:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
