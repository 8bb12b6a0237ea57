import functools
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

for variable in ("OMP_NUM_THREADS", "OPENBLAS_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(variable, "1")

import numpy as np  # noqa: E402
import pytest  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
GENERATOR = ROOT / "tb" / "channel.py"

sys.path.insert(0, str(GENERATOR.parent))
import channel  # noqa: E402

VARIANTS = {"chan10": 10.0, "chan13": 13.0}
THREE = ["n1", "n2", "n3", "f1", "f2", "f3"]

# At a 0.5 ps step the peak agreed within 6e-5 and the rms error over 0 to 3 ns was 2e-5, both as shares of the peak.
PEAK_TOLERANCE = 1e-4
RMS_TOLERANCE = 4e-5


# HELPERS
def ngspice(deck, folder):
    binary = shutil.which("ngspice")
    assert binary, "ngspice is not on PATH"
    path = folder / "deck.sp"
    path.write_text(deck)
    result = subprocess.run([binary, "-b", str(path)], cwd=folder, capture_output=True, text=True, timeout=120)
    log = result.stdout + result.stderr
    assert result.returncode == 0, log
    assert not re.search(r"^\s*error", log, re.IGNORECASE | re.MULTILINE), log
    return log


def figures(log):
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", log, re.MULTILINE)}


def terminated(prefix, subckt, ports, driven, source):
    lines = [f"X{prefix} {' '.join(f'{prefix}_{port}' for port in ports)} {subckt}"]
    for port in ports:
        node = f"{prefix}_{port}"
        lines.append(f"R{node} {node} {prefix}_s 40" if port == driven else f"R{node} {node} 0 40")
        lines.append(f"C{node} {node} 0 150f")
    lines.append(f"V{prefix} {prefix}_s 0 {source}")
    return lines


def deck(paths, body, control):
    text = ["channel check"]
    text += [f".include {path}" for path in paths.values()]
    text += body
    text += [".control", "set num_threads=1", *control, ".endc", ".end"]
    return "\n".join(text) + "\n"


# SHARED RUNS
# Generation and the .ac run are cached helpers called from the tests, not fixtures, so that a
# missing ngspice or netlist fails the test instead of erroring in setup.
@pytest.fixture(scope="module")
def workdir(tmp_path_factory):
    return tmp_path_factory.mktemp("channel")


@functools.cache
def netlists(folder):
    result = subprocess.run([sys.executable, str(GENERATOR), "--out-dir", str(folder / "bench")],
                            capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stderr
    paths = {name: folder / "bench" / f"channel_{name[4:]}db.sp" for name in VARIANTS}
    for path in paths.values():
        assert path.is_file(), f"{path} was not written"
    return paths


@functools.cache
def models():
    return channel.build()


@functools.cache
def ac_figures(folder):
    body, control = [], ["ac lin 1 3.2e9 3.2e9"]
    for name in VARIANTS:
        for tag, driven in (("v", "n2"), ("a1", "n1"), ("a3", "n3")):
            body += terminated(f"{tag}{name}", f"{name}_3", THREE, driven, "dc 0 ac 1")
        body += terminated(f"s{name}", f"{name}_1", ["n", "f"], "n", "dc 0 ac 1")
        control += [f"let loss_{name} = -db(2*v(v{name}_f2))",
                    f"let fext1_{name} = db(2*v(a1{name}_f2))",
                    f"let fext3_{name} = db(2*v(a3{name}_f2))",
                    f"let single_{name} = -db(2*v(s{name}_f))",
                    f"print loss_{name}", f"print fext1_{name}", f"print fext3_{name}", f"print single_{name}"]
    run = folder / "ac"
    run.mkdir(exist_ok=True)
    return figures(ngspice(deck(netlists(folder), body, control), run))


# TESTS
@pytest.mark.parametrize("name", VARIANTS)
def test_loss_at_nyquist(name, workdir):
    spice = ac_figures(workdir)
    model = models()[name]
    assert abs(spice[f"loss_{name}"] - VARIANTS[name]) <= 0.3
    assert abs(spice[f"loss_{name}"] - model.loss_db()) < 0.01

    single = -20 * np.log10(abs(model.victim_s21([3.2e9], lines=1)[0]))
    assert abs(spice[f"single_{name}"] - single) < 0.01


@pytest.mark.parametrize("name", VARIANTS)
@pytest.mark.parametrize("aggressor", ["fext1", "fext3"])
def test_fext_at_nyquist(name, aggressor, workdir):
    assert -33.0 <= ac_figures(workdir)[f"{aggressor}_{name}"] <= -27.0


def test_pulse_matches_model(workdir, tmp_path):
    step = 0.5e-12
    body = []
    for name in VARIANTS:
        body += terminated(f"p{name}", f"{name}_3", THREE, "n2", "pulse(0 0.5 50p 25p 25p 131.25p 10n)")
    probes = " ".join(f"v(p{name}_f2)" for name in VARIANTS)
    control = [f"tran {step} 3n 0 {step}", f"linearize {probes}", f"wrdata pulse.txt {probes}"]
    ngspice(deck(netlists(workdir), body, control), tmp_path)

    data = np.loadtxt(tmp_path / "pulse.txt")
    for column, name in enumerate(VARIANTS):
        time, spice = data[:, 2 * column], data[:, 2 * column + 1]
        model_time, model = models()[name].pulse_response(amplitude=0.5, start=50e-12, dt=0.25e-12)
        expected = np.interp(time, model_time, model)
        peak = expected.max()
        assert abs(spice.max() - peak) <= PEAK_TOLERANCE * peak
        assert abs(time[spice.argmax()] - time[expected.argmax()]) <= step
        assert np.sqrt(np.mean((spice - expected) ** 2)) <= RMS_TOLERANCE * peak


@pytest.mark.parametrize("arguments", [
    ["--loss-db", "-10"],
    ["--loss-db", "0.2"],
    ["--set", "board.tan_delta=-0.02"],
    ["--set", "board.length_mm=abc"],
    ["--set", "via.length_mm=2"],
])
def test_generator_refuses_garbled_parameter(arguments, tmp_path):
    result = subprocess.run([sys.executable, str(GENERATOR), "--out-dir", str(tmp_path), *arguments],
                            capture_output=True, text=True, timeout=120)
    assert result.returncode != 0
    assert "error" in result.stderr
    assert not list(tmp_path.glob("*.sp"))
