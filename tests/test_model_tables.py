import json
from pathlib import Path

import numpy as np
import pytest

from model import nominal, tables
from model.tables import TableError

CASE = Path(__file__).resolve().parent / "cases" / "model_triangle_tables.json"


def case_data():
    return json.loads(CASE.read_text())


def write(path, data):
    path.write_text(json.dumps(data))
    return path


def test_case_loads_with_its_figures():
    loaded = tables.load(CASE)
    assert loaded.corner == "case"
    assert loaded.pulse.victim.max() == pytest.approx(0.2)
    assert loaded.pulse["dt"] == loaded.pulse.dt == 6.25e-12
    assert loaded.delay.at(32) == pytest.approx((250e-12 + 78.125e-12, 250e-12 + 78.125e-12))


def test_save_and_load_round_trip(tmp_path):
    original = tables.load(CASE)
    tables.save(original, tmp_path / "copy.json")
    copy = tables.load(tmp_path / "copy.json")
    assert tables.to_dict(copy) == tables.to_dict(original)


def test_missing_file_fails(tmp_path):
    with pytest.raises(TableError):
        tables.load(tmp_path / "absent.json")


def test_text_that_is_not_json_fails(tmp_path):
    (tmp_path / "bad.json").write_text(CASE.read_text()[:-40])
    with pytest.raises(TableError):
        tables.load(tmp_path / "bad.json")


@pytest.mark.parametrize("section, field", [
    (None, "generated_by"), (None, "pulse13"), ("pulse", "high"), ("legs", "pd_ohm"), ("delay", "falling"),
    ("timing", "flight"), ("slicer", "aperture"), ("zq", "polarity"), ("rx", "static_levels"),
])
def test_missing_field_fails(tmp_path, section, field):
    data = case_data()
    del (data if section is None else data[section])[field]
    with pytest.raises(TableError, match=field):
        tables.load(write(tmp_path / "t.json", data))


@pytest.mark.parametrize("change", [
    lambda d: d["zq"].update(offset="1 mV"),                       # garbled number
    lambda d: d["zq"].update(polarity=0),                          # neither polarity
    lambda d: d["zq"].update(polarity=0.5),
    lambda d: d["zq"].update(polarity="-1"),
    lambda d: d["zq"].update(polarity=True),
    lambda d: d["pulse"].update(dt=True),                          # a flag for a number
    lambda d: d["legs"]["pu_ohm"].pop(),                           # 63 codes
    lambda d: d["rx"]["trim_shift"].append(0.0),                   # 33 codes
    lambda d: d["rx"]["static_levels"].pop(),                      # 31 port levels
    lambda d: d["rx"]["static_levels"].__setitem__(3, 1.4),        # past the rail
    lambda d: d["pulse"]["aggressor2"].pop(),                      # responses of unequal length
    lambda d: d["legs"]["pd_ohm"].__setitem__(3, -240.0),          # negative impedance
    lambda d: d["delay"].update(codes=[0, 128, 64, 192, 255]),     # codes out of order
    lambda d: d["delay"].update(codes=[0, 64, 64, 192, 255]),      # repeated code
    lambda d: d["delay"].update(codes=[0, 64.5, 128, 192, 255]),   # not a whole code
    lambda d: d["delay"].update(codes=[0, 64, 128, 192, 256]),     # past 8 bits
    lambda d: d["vref"]["volts"].__setitem__(10, 0.6),             # above vddq
    lambda d: d["timing"].update(late_reset_min=3e-9),             # min above max
    lambda d: d["slicer"].update(spare=1.0),                       # unknown field
    lambda d: d.update(corner=""),                                 # empty text
    lambda d: d.update(pulse=[1, 2, 3]),                           # not an object
])
def test_garbled_field_fails(tmp_path, change):
    data = case_data()
    change(data)
    with pytest.raises(TableError):
        tables.load(write(tmp_path / "t.json", data))


@pytest.mark.parametrize("word", ["NaN", "Infinity", "-Infinity"])
def test_non_finite_value_fails(tmp_path, word):
    text = CASE.read_text().replace('"offset": 0.0', f'"offset": {word}', 1)
    assert word in text
    (tmp_path / "t.json").write_text(text)
    with pytest.raises(TableError):
        tables.load(tmp_path / "t.json")


def test_save_refuses_tables_that_would_not_load(tmp_path):
    data = case_data()
    data["legs"]["pu_ohm"] = data["legs"]["pu_ohm"][:10]
    with pytest.raises(TableError):
        tables.save(data, tmp_path / "t.json")
    assert not (tmp_path / "t.json").exists()


def test_nominal_tables_are_marked_analytic_and_hold_the_datasheet_codes():
    typical = nominal.build("tt")
    assert "analytic" in typical.generated_by and "never from a transistor run" in typical.generated_by
    assert int(np.argmin(abs(typical.legs.pu_ohm - 240))) == 24
    assert int(np.argmin(abs(typical.legs.pd_ohm - 240))) == 25
    # DC level of a long run of ones equals the sum of the cursors, to within the record's truncation
    pulse = typical.pulse
    per_ui = int(round(typical.ui / pulse.dt))
    peak = int(np.argmax(pulse.victim))
    assert pulse.victim[peak % per_ui::per_ui].sum() == pytest.approx(pulse.high, rel=0.01)
    assert 0.12 < pulse.victim.max() < 0.16
    assert pulse.aggressor1.max() < 0.1 * pulse.victim.max()
    with pytest.raises(TableError):
        nominal.build("sf")


@pytest.mark.parametrize("sign", [1, -1])
def test_zq_polarity_reads_either_sign(tmp_path, sign):
    data = case_data()
    data["zq"]["polarity"] = float(sign)
    loaded = tables.load(write(tmp_path / "t.json", data))
    assert loaded.zq.polarity == sign and isinstance(loaded.zq.polarity, int)


def test_nominal_comparator_is_high_with_the_sense_input_above_the_reference():
    assert all(nominal.build(corner).zq.polarity == 1 for corner in ("tt", "ss", "ff"))


def test_nominal_strobe_path_keeps_the_datasheet_range_and_duty_cycle_error():
    slow = nominal.build("ss")
    assert slow.delay.at(255)[0] - slow.delay.at(0)[0] == pytest.approx(867e-12, abs=0.1e-12)
    # receiver falls 2.5 ps later than it rises and the line 24.4 ps earlier
    for code in (0, 100, 255):
        up, down = slow.delay.at(code)
        assert up - down == pytest.approx(24.4e-12 - 2.5e-12, abs=0.01e-12)
    assert np.all(np.diff(slow.delay.rising) > 0)
