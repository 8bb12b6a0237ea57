import pytest

from tb.blocks import cpu_seconds


def stat_line(pid, name, parent, user, system):
    fields = ["S", str(parent)] + ["0"] * 9 + [str(user), str(system)] + ["0"] * 8
    return f"{pid} ({name}) " + " ".join(fields) + "\n"


def fake_proc(tmp_path, processes):
    for pid, name, parent, user, system in processes:
        (tmp_path / str(pid)).mkdir()
        (tmp_path / str(pid) / "stat").write_text(stat_line(pid, name, parent, user, system))
    return tmp_path


def test_known_answer_two_levels_up(tmp_path):
    proc = fake_proc(tmp_path, [(300, "python3", 200, 7, 3), (200, "sh", 100, 1, 1), (100, "ngspice", 1, 250, 40)])
    assert cpu_seconds.ngspice_cpu_seconds(300, proc, tick=100) == pytest.approx(2.9)


def test_user_and_system_each_count(tmp_path):
    proc = fake_proc(tmp_path, [(100, "ngspice", 1, 40, 250)])
    assert cpu_seconds.ngspice_cpu_seconds(100, proc, tick=100) == pytest.approx(2.9)
    assert cpu_seconds.ngspice_cpu_seconds(100, proc, tick=50) == pytest.approx(5.8)


def test_name_with_spaces_and_parentheses(tmp_path):
    proc = fake_proc(tmp_path, [(300, "a (b) c", 100, 0, 0), (100, "ngspice", 1, 120, 0)])
    assert cpu_seconds.ngspice_cpu_seconds(300, proc, tick=100) == pytest.approx(1.2)


def test_no_ngspice_above_fails(tmp_path):
    proc = fake_proc(tmp_path, [(300, "python3", 200, 7, 3), (200, "sh", 1, 1, 1)])
    with pytest.raises(ValueError):
        cpu_seconds.ngspice_cpu_seconds(300, proc, tick=100)


@pytest.mark.parametrize("text", ["", "100 ngspice S 1 0", "100 (ngspice) S 1 0 0\n"])
def test_garbled_stat_fails(tmp_path, text):
    (tmp_path / "100").mkdir()
    (tmp_path / "100" / "stat").write_text(text)
    with pytest.raises(ValueError):
        cpu_seconds.ngspice_cpu_seconds(100, tmp_path, tick=100)


def test_missing_process_fails(tmp_path):
    with pytest.raises(OSError):
        cpu_seconds.ngspice_cpu_seconds(100, tmp_path, tick=100)
