import pytest

from tb import model_bench
from tb.model_bench import ModelBenchError


def test_impedances_from_currents():
    # 0.25 V across 40 ohm is 6.25 mA; 50 ohm is 5 mA
    text = "PU 0.00625\nODT -0.005\nPD -6.25e-3\n"
    ohms = model_bench.parse_impedances(text, 0.5)
    assert ohms["pu_ohm"] == pytest.approx(40.0)
    assert ohms["pd_ohm"] == pytest.approx(40.0)
    assert ohms["odt_ohm"] == pytest.approx(50.0)


def test_pull_up_and_pull_down_are_not_swapped():
    ohms = model_bench.parse_impedances("PU 0.005\nPD -0.00625\nODT -0.00625\n", 0.5)
    assert ohms["pu_ohm"] == pytest.approx(50.0)
    assert ohms["pd_ohm"] == pytest.approx(40.0)


@pytest.mark.parametrize("text", [
    "PU 0.00625\nPD -0.00625\n",                       # no ODT line
    "PU -0.00625\nPD -0.00625\nODT -0.005\n",          # pull-up drawing current
    "PU 0.00625\nPD 0.00625\nODT -0.005\n",            # pull-down pushing current
    "PU 0.00625\nPD -0.00625\nODT -0.005 mA\n",        # garbled
    "PU 0.00625\nPU 0.00625\nPD -0.00625\nODT -0.005\n",  # printed twice
])
def test_bad_impedance_output_fails(text):
    with pytest.raises(ModelBenchError):
        model_bench.parse_impedances(text, 0.5)


def test_codes_outside_six_bits_fail():
    with pytest.raises(ModelBenchError):
        model_bench.tie(64)
    assert model_bench.tie(5) == "0 0 0 vtie 0 vtie"
