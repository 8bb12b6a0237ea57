import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from tb.logic import run  # noqa: E402

TRIALS = ["normal", "no_strobe"]
CLEAN = "units: checks = 111\nunits: failures = 0\ntrain_normal: failures = 0\ntrain_no_strobe: failures = 0\n" \
        "failures = 0\n"


def test_every_unit_run_passes():
    assert run.rtl_unit_outcome(0, CLEAN, TRIALS) == {"rtl_units": True, "rtl_train_normal": True,
                                                      "rtl_train_no_strobe": True}


def test_a_failed_check_fails_its_own_case():
    text = CLEAN.replace("units: failures = 0", "FAIL 16:4 order\nunits: failures = 1")
    outcome = run.rtl_unit_outcome(1, text, TRIALS)
    assert outcome["rtl_units"] is False
    assert outcome["rtl_train_normal"] is True


def test_a_training_that_did_not_report_fails():
    text = CLEAN.replace("train_no_strobe: failures = 0\n", "train_no_strobe: simulation did not report\n")
    outcome = run.rtl_unit_outcome(2, text, TRIALS)
    assert outcome["rtl_train_no_strobe"] is False
    assert outcome["rtl_units"] is True


def test_a_unit_bench_with_no_checks_fails():
    outcome = run.rtl_unit_outcome(2, CLEAN.replace("checks = 111", "checks = 0"), TRIALS)
    assert outcome["rtl_units"] is False


@pytest.mark.parametrize("returncode, text", [(0, ""), (1, CLEAN), (0, "garbled\n"), (-9, CLEAN)])
def test_output_that_disagrees_or_is_missing_cannot_pass(returncode, text):
    with pytest.raises(run.BenchError):
        run.rtl_unit_outcome(returncode, text, TRIALS)


# LISTED MISSES

def test_a_listed_case_that_fails_is_a_miss_and_others_still_fail():
    listed = {"floor": "known reason"}
    lines, failures, misses = run.tally({"floor": False, "other": False, "third": True}, listed)
    assert (failures, misses) == (1, 1)
    assert lines[0] == "case floor: MISS, listed: known reason"
    assert lines[1] == "case other: FAIL"
    assert lines[2] == "case third: pass"


def test_a_listed_case_that_passes_fails_the_bench():
    lines, failures, misses = run.tally({"floor": True}, {"floor": "known reason"})
    assert (failures, misses) == (1, 0)
    assert "passed" in lines[0]


def test_every_listed_miss_is_a_case_of_the_bench():
    assert set(run.LISTED_MISSES) <= set(run.case_names("cases"))
