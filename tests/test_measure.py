import numpy as np
import pytest

from tb import dram
from tb import measure
from tb.measure import MeasureError

UI = 156.25e-12


def nrz(bits, levels=(0.0, 0.2), ui=UI, rise=0.5 * UI, step=0.5e-12):
    """NRZ waveform with linear transitions of the given duration centred on the bit boundaries."""
    t = np.arange(0, len(bits) * ui, step)
    v = np.full_like(t, levels[0])
    position = t / ui
    for index, bit in enumerate(bits):
        v[(position >= index) & (position < index + 1)] = levels[bit]
    ramp = rise / ui
    for index in range(1, len(bits)):
        if bits[index] != bits[index - 1]:
            near = np.abs(position - index) < ramp / 2
            fraction = (position[near] - index) / ramp + 0.5
            v[near] = levels[bits[index - 1]] + (levels[bits[index]] - levels[bits[index - 1]]) * fraction
    return t, v


# WAVEFORM FILES

def write(path, text):
    path.write_text(text)
    return path


def test_reads_named_columns(tmp_path):
    data = measure.read_wrdata(write(tmp_path / "w.txt", "time v(a) i(vdd)\n0 0.1 -1e-3\n1e-12 0.2 -2e-3\n2e-12 0.3 0\n"),
                               required=["v(a)"])
    assert np.allclose(data["v(a)"], [0.1, 0.2, 0.3])
    assert np.allclose(data["i(vdd)"], [-1e-3, -2e-3, 0])


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        measure.read_wrdata(tmp_path / "absent.txt")


@pytest.mark.parametrize("text", [
    "time v(a)\n0 0.1\n1e-12 garbage\n2e-12 0.3\n",
    "time v(a)\n0 0.1\n1e-12 0.2 0.5\n2e-12 0.3\n",
    "time v(a)\n0 0.1\n2e-12 0.2\n1e-12 0.3\n",
    "time v(a)\n0 0.1\n1e-12 nan\n2e-12 0.3\n",
    "time v(a)\n",
    "v(a) v(b)\n0 0.1\n1e-12 0.2\n2e-12 0.3\n",
])
def test_garbled_file_fails(tmp_path, text):
    with pytest.raises(MeasureError):
        measure.read_wrdata(write(tmp_path / "w.txt", text))


def test_missing_column_fails(tmp_path):
    with pytest.raises(MeasureError):
        measure.read_wrdata(write(tmp_path / "w.txt", "time v(a)\n0 0\n1e-12 0\n2e-12 0\n"), required=["v(q0)"])


# EDGES AND NIBBLES

def test_crossings_keep_direction():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    v = np.array([0.0, 1.0, 0.0, 1.0, 0.0])
    assert np.allclose(measure.crossings(t, v, 0.25, "rise"), [0.25, 2.25])
    assert np.allclose(measure.crossings(t, v, 0.25, "fall"), [1.75, 3.75])


def test_nibbles_sampled_on_the_falling_edge():
    # q changes on rck's rising edge; sampling on the rising edge would read the old nibble
    vdd, period, step = 0.7, 625e-12, 1e-12
    nibbles = [[1, 0, 0, 1], [0, 1, 1, 1], [1, 1, 0, 0]]
    t = np.arange(0, 4 * period, step)
    phase = (t % period) / period
    rck = np.where(phase < 0.5, vdd, 0.0)
    which = np.clip((t // period).astype(int) - 1, 0, len(nibbles) - 1)
    q = [np.where(t >= period, vdd * np.array([n[bit] for n in nibbles])[which], 0.0) for bit in range(4)]
    bits = measure.decode_nibbles(t, rck, q, vdd, window=(period, 4 * period))
    assert list(bits) == [b for n in nibbles for b in n]


def test_sampling_outside_the_record_fails():
    with pytest.raises(MeasureError):
        measure.sample(np.array([0.0, 1.0]), np.array([0.0, 1.0]), [1.5])


# BIT COMPARISON

def test_known_shift_and_flipped_bit():
    sent = dram.prbs(7, 254)
    received = np.concatenate(([0, 1, 1], sent)).astype(np.int8)
    received[3 + 100] ^= 1
    assert measure.compare_bits(sent, received, 3) == (1, 254)
    errors, count = measure.compare_bits(sent, received, 2)
    assert count == 254 and errors > 60


def test_short_record_counts_only_the_overlap():
    sent = dram.prbs(7, 254)
    assert measure.compare_bits(sent, sent[:200], 0) == (0, 200)


def test_nothing_to_compare_fails():
    with pytest.raises(MeasureError):
        measure.compare_bits([1, 0], [1, 0], 5)


# CONDITIONED EYE

def conditioned_case():
    # previous 1 selects 0.15 V, previous 0 selects 0.10 V
    bits = np.array([1, 0, 1, 0])
    previous = np.array([1, 1, 0, 0])
    values = np.array([0.18, 0.13, 0.125, 0.09])
    return values, bits, previous


def test_conditioned_height_known_answer():
    values, bits, previous = conditioned_case()
    height = measure.conditioned_height(values, bits, previous, (0.10, 0.15), np.zeros(4))
    assert height == pytest.approx(0.020, abs=1e-6)


def test_swapped_thresholds_close_the_eye():
    values, bits, previous = conditioned_case()
    assert measure.conditioned_height(values, bits, previous, (0.15, 0.10), np.zeros(4)) < 0


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_group_in_either_order(order):
    values, bits, previous = conditioned_case()
    wide = np.array([0.19, 0.12, 0.145, 0.07])
    both = np.concatenate((values, wide)) if order == (0, 1) else np.concatenate((wide, values))
    groups = np.repeat(order, 4)
    height = measure.conditioned_height(both, np.tile(bits, 2), np.tile(previous, 2), (0.10, 0.15), groups)
    assert height == pytest.approx(0.020, abs=1e-6)


def test_constant_pattern_fails():
    with pytest.raises(MeasureError):
        measure.conditioned_height([0.2, 0.2], [1, 1], [1, 1], (0.1, 0.1), [0, 0])


def test_eye_width_known_answer():
    # transitions of half a UI and a threshold at a quarter of the swing leave 1 - 0.5/2 = 0.75 UI
    bits = dram.prbs(7, 127)
    t, v = nrz(bits)
    centres = (np.arange(1, len(bits) - 1) + 0.5) * UI
    chosen = bits[1:-1]
    previous = bits[:-2]
    height = measure.conditioned_height(measure.sample(t, v, centres), chosen, previous, (0.05, 0.05),
                                        np.arange(len(chosen)) % 2)
    assert height == pytest.approx(0.10, abs=1e-3)
    width = measure.eye_width(t, v, centres, chosen, previous, (0.05, 0.05), np.arange(len(chosen)) % 2, UI)
    assert width == pytest.approx(0.75, abs=0.02)


def test_closed_eye_has_no_width():
    bits = dram.prbs(7, 127)
    t, v = nrz(bits)
    centres = (np.arange(1, len(bits) - 1) + 0.5) * UI
    width = measure.eye_width(t, v, centres, bits[1:-1], bits[:-2], (0.25, 0.25), np.zeros(len(centres)), UI)
    assert width == 0.0


# ENERGY

def test_energy_of_a_known_current():
    t = np.linspace(0, 10e-9, 1001)
    amps = np.full_like(t, 2e-3)
    assert measure.energy(t, 0.5, amps, 0.0, 10e-9) == pytest.approx(10e-12, rel=1e-9)
    assert measure.energy(t, 0.5, amps, 2.5e-9, 7.5e-9) == pytest.approx(5e-12, rel=1e-9)


def test_energy_of_a_triangle_between_samples():
    t = np.array([0.0, 1e-9, 2e-9])
    amps = np.array([0.0, 4e-3, 0.0])
    assert measure.energy(t, 1.0, amps, 0.0, 2e-9) == pytest.approx(4e-12, rel=1e-9)
    assert measure.energy(t, 1.0, amps, 0.5e-9, 1e-9) == pytest.approx(1.5e-12, rel=1e-9)


def test_energy_window_outside_the_record_fails():
    t = np.linspace(0, 1e-9, 11)
    with pytest.raises(MeasureError):
        measure.energy(t, 0.5, np.ones_like(t), 0.0, 2e-9)
