import re

import pytest

from tb import zq

CLOCK = "Vck ck_source 0 pulse(0 {vdd} 100p 20p 20p 2480p 25n)"

LOG = """Circuit: zq table
Doing analysis at TEMP = 25.000000 and TNOM = 27.000000
ZQ polarity 1
ZQ offset -3.125e-04
No. of Data Rows : 310
ZQ resolution 5e-05
"""


def test_parse_known_answer():
    values = zq.parse_zq(LOG)
    assert values["offset"] == pytest.approx(-312.5e-6, rel=1e-9)
    assert values["resolution"] == pytest.approx(50e-6, rel=1e-9)
    assert values["polarity"] == 1


def test_parse_keeps_the_offset_sign_and_order_free():
    swapped = "ZQ resolution 0.0002\nZQ offset 0.0021\nZQ polarity 1\n"
    assert zq.parse_zq(swapped) == {"offset": 2.1e-3, "resolution": 2e-4, "polarity": 1}


def test_parse_reads_an_inverted_comparator():
    values = zq.parse_zq(LOG.replace("ZQ polarity 1", "ZQ polarity -1"))
    assert values["polarity"] == -1 and isinstance(values["polarity"], int)
    assert values["offset"] == pytest.approx(-312.5e-6, rel=1e-9)


@pytest.mark.parametrize("text", [
    LOG.replace("ZQ resolution 5e-05\n", ""),
    LOG.replace("ZQ offset -3.125e-04\n", ""),
    LOG.replace("5e-05", "none"),
    LOG.replace("-3.125e-04", "-3.1.25e-04"),
    LOG.replace("ZQ offset", "ZQ ofset"),
    LOG + "ZQ offset 1e-3\n",
    LOG.replace("5e-05", "0"),
    LOG.replace("ZQ polarity 1\n", ""),
    LOG.replace("ZQ polarity 1", "ZQ polarity 0"),
    LOG.replace("ZQ polarity 1", "ZQ polarity 0.5"),
    LOG.replace("ZQ polarity 1", "ZQ polarity +"),
    LOG + "ZQ polarity -1\n",
    "",
])
def test_parse_refuses_missing_or_garbled_lines(text):
    with pytest.raises(zq.ZqError):
        zq.parse_zq(text)


def test_largest_offset_is_four_sigma():
    assert zq.LARGEST == pytest.approx(4 * zq.SIGMA)
    assert 1e-3 < zq.SIGMA < 1.5e-3


def test_table_deck_keeps_the_bench_circuit_and_replaces_its_control(tmp_path):
    class Corner:
        header = tmp_path / "header.spice"
        netlist = tmp_path / "cells.spice"
    bench = f"title\nVvdd vdd 0 {{vdd}}\n{CLOCK}\n.control\nprint bench_only\n.endc\n.end\n"
    cells = tmp_path / "zq_table_cells.spice"
    deck = zq.table_deck(Corner, bench, cells)
    assert deck.splitlines()[:3] == ["zq table", f".include {Corner.header}", f".include {cells}"]
    assert "Vvdd vdd 0 {vdd}" in deck
    assert "bench_only" not in deck and "echo ZQ offset $trip" in deck and "echo ZQ polarity $polarity" in deck
    with pytest.raises(zq.ZqError):
        zq.table_deck(Corner, f"title\nVvdd vdd 0 {{vdd}}\n{CLOCK}\n.end\n", cells)


CELLS = """.subckt other a b
Ninput_p001 a b b b pmos_rvt nfin=1 l=20n
Ninput_p002 a b b b pmos_rvt nfin=1 l=20n
.ends
.subckt zq_cal zq cmp vdd vss
Ntail tail ckb vdd vdd pmos_rvt nfin=12 l=20n
Ninput_p001 sense_p gate_p tail vdd pmos_rvt nfin=1 l=20n
Ninput_p002 sense_p gate_p tail vdd pmos_rvt nfin=1 l=20n
Ninput_p003 sense_p gate_p tail vdd pmos_rvt nfin=1 l=20n
Ninput_n001 sense_n gate_n tail vdd pmos_rvt nfin=1 l=20n
Ninput_n002 sense_n gate_n tail vdd pmos_rvt nfin=1 l=20n
Nlatch_np01 out_p out_n vss vss nmos_rvt nfin=1 l=20n
.ends
"""


def test_merged_units_join_each_run_of_equal_units_inside_zq_cal_only():
    merged = zq.merged_units(CELLS).splitlines()
    assert merged == [
        ".subckt other a b",
        "Ninput_p001 a b b b pmos_rvt nfin=1 l=20n",
        "Ninput_p002 a b b b pmos_rvt nfin=1 l=20n",
        ".ends",
        ".subckt zq_cal zq cmp vdd vss",
        "Ntail tail ckb vdd vdd pmos_rvt nfin=12 l=20n",
        "Ninput_p001 sense_p gate_p tail vdd pmos_rvt nfin=1 l=20n m=3",
        "Ninput_n001 sense_n gate_n tail vdd pmos_rvt nfin=1 l=20n m=2",
        "Nlatch_np01 out_p out_n vss vss nmos_rvt nfin=1 l=20n",
        ".ends",
    ]


def test_merged_units_keep_a_unit_wired_apart_on_its_own():
    crossed = CELLS.replace("Ninput_p002 sense_p gate_p", "Ninput_p002 sense_n gate_p")
    merged = zq.merged_units(crossed)
    assert "Ninput_p001 sense_p gate_p tail vdd pmos_rvt nfin=1 l=20n m=2" in merged
    assert "Ninput_p002 sense_n gate_p tail vdd pmos_rvt nfin=1 l=20n\n" in merged
    sampled = CELLS.replace("nfin=1 l=20n\nNinput_p002", "nfin=1 l=20n delvtrand=0.01\nNinput_p002")
    assert "m=3" not in zq.merged_units(sampled)


@pytest.mark.parametrize("cells", [
    CELLS.replace(".subckt zq_cal", ".subckt zq_cal_s0"),
    CELLS + CELLS.split(".ends\n", 1)[1],
    CELLS.rsplit(".ends", 1)[0],
])
def test_merged_units_refuse_cells_without_one_whole_zq_cal(cells):
    with pytest.raises(zq.ZqError):
        zq.merged_units(cells)


def test_clock_period_reads_the_pulse_period():
    assert zq.clock_period(f"x\n{CLOCK}\n") == pytest.approx(25e-9, rel=1e-9)
    assert zq.clock_period("Vck a 0 pulse(0 1 0 1p 1p 1n 10000p)\n") == pytest.approx(10e-9, rel=1e-9)
    assert zq.clock_period("Vck a 0 pulse(0 1 0 1p 1p 1n 2.5e-8)\n") == pytest.approx(25e-9, rel=1e-9)


@pytest.mark.parametrize("bench", [
    "title\nVvdd vdd 0 {vdd}\n.control\n.endc\n",
    f"title\n{CLOCK}\n{CLOCK}\n.control\n.endc\n",
    "title\nVck ck_source 0 pulse(0 {vdd} 100p 20p 20p 2480p)\n.control\n.endc\n",
    "title\nVck ck_source 0 pulse(0 {vdd} 100p 20p 20p 2480p 25q)\n.control\n.endc\n",
    "title\nVck ck_source 0 pulse(0 {vdd} 100p 20p 20p 2480p 10n)\n.control\n.endc\n",
    "title\nVck ck_source 0 pulse(0 {vdd} 100p 20p 20p 2480p 50n)\n.control\n.endc\n",
])
def test_table_deck_refuses_a_clock_off_the_logic_spacing(tmp_path, bench):
    class Corner:
        header = tmp_path / "header.spice"
        netlist = tmp_path / "cells.spice"
    with pytest.raises(zq.ZqError):
        zq.table_deck(Corner, bench, tmp_path / "cells.spice")


def test_bench_clock_keeps_the_logic_spacing():
    assert zq.clock_period(zq.BENCH.read_text()) == pytest.approx(zq.SPACING, rel=1e-9)


# BLOCK BENCH ON MERGED UNITS

BLOCK_LOG = "\n".join(f"{name} = {index + 1}.5e+00" for index, name in enumerate(zq.BLOCK_FIGURES)) + """
Reset re-loads circuit
fall_delay          =  9.121585e-11 targ=  2.520127e-08 trig=  2.511005e-08
second              =  1.087440e-07
vvdd#branch = -7.0e-06
"""


def test_block_figures_keep_every_printed_value_in_order():
    figures = zq.block_figures(BLOCK_LOG)
    assert [name for name, _ in figures[:len(zq.BLOCK_FIGURES)]] == list(zq.BLOCK_FIGURES)
    assert figures[0] == ("offset_mv", 1.5)
    assert figures[-2:] == [("fall_delay", pytest.approx(9.121585e-11)), ("second", pytest.approx(1.08744e-07))]
    assert all(name != "vvdd#branch" for name, _ in figures)


@pytest.mark.parametrize("text", [
    BLOCK_LOG.replace("bracket_ok = ", "bracket_ok : "),
    BLOCK_LOG.replace("delay_ps = ", "delay_ps = none "),
    "",
])
def test_block_figures_refuse_a_figure_missing_or_garbled(text):
    with pytest.raises(zq.ZqError):
        zq.block_figures(text)


def test_block_deck_keeps_the_whole_bench_on_the_given_cells(tmp_path):
    class Corner:
        header = tmp_path / "header.spice"
    cells = tmp_path / "blk_zq_cal_cells.spice"
    bench = f"blk title\nVvdd vdd 0 {{vdd}}\n{CLOCK}\n.control\nprint bench_only\n.endc\n.end\n"
    deck = zq.block_deck(Corner, bench, cells).splitlines()
    assert deck[:3] == ["blk title", f".include {Corner.header}", f".include {cells}"]
    assert deck[3:] == bench.splitlines()[1:]
    with pytest.raises(zq.ZqError):
        zq.block_deck(Corner, "blk title\n.end\n", cells)


def test_block_figures_are_what_the_bench_prints():
    text = zq.BENCH.read_text()
    printed = {word for line in re.findall(r"^\s*print (.+)$", text, re.M) for word in line.split()}
    measured = set(re.findall(r"^\s*meas tran (\w+)", text, re.M))
    assert printed | measured == set(zq.BLOCK_FIGURES)
