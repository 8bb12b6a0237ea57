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


# TRAINING BY THE RTL

def nominal_tables(tmp_path):
    from model import nominal
    from model import tables as model_tables
    path = tmp_path / "tables.json"
    model_tables.save(nominal.build("tt"), path)
    return path


def test_training_on_a_folder_without_a_build_fails(tmp_path):
    from tb.logic import train
    out = tmp_path / "train.json"
    code = train.main(["--tables", str(nominal_tables(tmp_path)), "--out", str(out), "--built", str(tmp_path),
                       "--build-dir", str(tmp_path / "runs")])
    assert code == 1 and not out.exists()


class Folder:
    def __init__(self, path):
        self.folder = path


@pytest.mark.parametrize("trainer", [
    "import sys\nsys.exit(0)\n",
    "import sys\nout = sys.argv[sys.argv.index('--out') + 1]\nopen(out, 'w').write('{\"drv_pu\"')\n",
], ids=["writes nothing", "writes garbage"])
def test_a_training_without_a_readable_result_fails(tmp_path, monkeypatch, trainer):
    script = tmp_path / "train.py"
    script.write_text(trainer)
    monkeypatch.setattr(model_bench, "TRAINER", script)
    with pytest.raises(ModelBenchError):
        model_bench.train(Folder(tmp_path), tmp_path, nominal_tables(tmp_path), "train")


def test_a_failed_build_stops_the_bench(tmp_path, monkeypatch):
    script = tmp_path / "train.py"
    script.write_text("import sys\nsys.exit(1)\n")
    monkeypatch.setattr(model_bench, "TRAINER", script)
    with pytest.raises(ModelBenchError):
        model_bench.compile_logic(Folder(tmp_path))


def status_record(fail=(), timeout=()):
    steps = model_bench.STEPS
    return {"status_flags": {"fail": {step: step in fail for step in steps},
                             "timeout": {step: step in timeout for step in steps}}}


@pytest.mark.parametrize("fail, timeout, flagged", [((), (), 0), (("trim",), (), 1), ((), ("trim",), 1),
                                                    (("gate", "scan"), ("zq",), 0)])
def test_trim_flagged_reads_the_offset_trim_step_only(fail, timeout, flagged):
    assert model_bench.trim_flagged(status_record(fail, timeout)) == flagged


def test_trim_flagged_fails_without_the_step():
    record = status_record()
    del record["status_flags"]["fail"]["trim"]
    with pytest.raises(KeyError):
        model_bench.trim_flagged(record)
