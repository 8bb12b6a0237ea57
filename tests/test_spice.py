import pytest

from tb import spice


def echo_log(tmp_path, text):
    folder = tmp_path
    (folder / "deck.log").write_text(text)
    return type("Folder", (), {"folder": folder})()


def test_echoed_rows_known_answer(tmp_path):
    corner = echo_log(tmp_path, "Note: Starting dynamic gmin stepping\nTRIP 0 -6.6e-02 -6.5e-02\nTRIP 8 0.012 0.0125\n")
    rows = spice.echoed_rows(corner, "deck", "TRIP", 2, [0, 8])
    assert rows == {0: [-0.066, -0.065], 8: [0.012, 0.0125]}


@pytest.mark.parametrize("text", ["TRIP 0 -0.066 -0.065\n", "TRIP 0 -0.066 -0.065\nTRIP 8 0.012\n",
                                  "TRIP 0 -0.066 -0.065\nTRIP 8 0.012 nan\n",
                                  "TRIP 0 -0.066 -0.065\nTRIP 8 0.012 0.013\nTRIP 8 0.012 0.013\n", ""])
def test_echoed_rows_refuse_a_missing_or_garbled_row(tmp_path, text):
    with pytest.raises(spice.DeckError):
        spice.echoed_rows(echo_log(tmp_path, text), "deck", "TRIP", 2, [0, 8])


# TABLE FIGURES

@pytest.mark.parametrize("text, ok", [(" time v(a)\n 0 0.1\n 1.0e-09 0.2\n 2.0e-09 0.3\n", True),
                                      (" time v(a)\n 0 0.1\n 1.0e-09 0.2\n", False),
                                      (" time v(a)\n 0 0.1\n 1.0e-09 garbage\n 2.0e-09\n", True),
                                      (" time v(a)\n 0 0.1\n x 0.2\n", False), ("", False)])
def test_a_record_must_reach_the_end_of_the_run(tmp_path, text, ok):
    record = tmp_path / "deck.dat"
    record.write_text(text)
    if ok:
        spice.ends_at(record, 2e-9)
    else:
        with pytest.raises(spice.DeckError):
            spice.ends_at(record, 2e-9)


def test_a_missing_record_fails(tmp_path):
    with pytest.raises(spice.DeckError):
        spice.ends_at(tmp_path / "absent.dat", 1e-9)


@pytest.mark.parametrize("bounds, answer", [((-0.0664, -0.0658), -0.0661), ((0.0923, 0.0929), 0.0926)])
def test_bisection_known_answer(bounds, answer):
    assert spice.bisected(bounds, 0.16, "test") == pytest.approx(answer)


@pytest.mark.parametrize("bounds", [(-0.16, -0.1597), (0.1597, 0.16), (0.02, 0.01)])
def test_bisection_that_never_left_its_range_fails(bounds):
    with pytest.raises(spice.DeckError):
        spice.bisected(bounds, 0.16, "test")


# RECEIVER TRIM RAMP


# MERGED UNITS

CELLS = """.subckt odt_leg pad gate vss
Nswitch1 pad gate common vss nmos_lvt nfin=36 l=20n
Nswitch2 pad gate common vss nmos_lvt nfin=36 l=20n
Nswitch3 pad gate common vss nmos_lvt nfin=36 l=20n
Rbase common vss {270*rspread}
.ends
.subckt odt pad gate vss
Xleg1 pad gate vss odt_leg
Xleg2 pad gate vss odt_leg
Xleg3 pad other vss odt_leg
.ends
"""


def test_merged_units_join_equal_devices_and_instances():
    merged = spice.merged_units(CELLS).splitlines()
    assert "Nswitch1 pad gate common vss nmos_lvt nfin=36 l=20n m=3" in merged
    assert not any(line.startswith(("Nswitch2", "Nswitch3", "Xleg2")) for line in merged)
    # two equal legs become one instance of a copy with every element doubled; the leg wired apart stays
    assert "Xleg1 pad gate vss odt_leg__x2" in merged
    assert "Xleg3 pad other vss odt_leg" in merged
    copy = merged[merged.index(".subckt odt_leg__x2 pad gate vss"):]
    assert copy == [".subckt odt_leg__x2 pad gate vss", "Nswitch1 pad gate common vss nmos_lvt nfin=36 l=20n m=6",
                    "Rbase common vss {270*rspread} m=2", ".ends"]


def test_merged_units_keep_a_device_wired_apart():
    crossed = CELLS.replace("Nswitch2 pad gate", "Nswitch2 pad other")
    merged = spice.merged_units(crossed)
    assert "Nswitch1 pad gate common vss nmos_lvt nfin=36 l=20n m=2" in merged
    assert "Nswitch2 pad other common vss nmos_lvt nfin=36 l=20n\n" in merged


def test_merged_units_keep_sampled_and_commented_units():
    sampled = CELLS.replace("nfin=36 l=20n\nNswitch2", "nfin=36 l=20n delvtrand=0.01\nNswitch2")
    assert "m=3" not in spice.merged_units(sampled)
    commented = CELLS.replace("l=20n\n", "l=20n $ switch\n")
    assert "m=3" not in spice.merged_units(commented)


def test_merged_units_only_in_the_named_cells():
    merged = spice.merged_units(CELLS, ["odt"])
    assert "Xleg1 pad gate vss odt_leg__x2" in merged
    assert "nfin=36 l=20n\nNswitch2" in merged
    assert "__x" not in spice.merged_units(CELLS, ["odt_leg"])


def test_merged_units_leave_instances_of_sampled_cells():
    sampled = CELLS.replace("nfin=36 l=20n\nNswitch2", "nfin=36 l=20n delvtrand=0.01\nNswitch2")
    assert "__x" not in spice.merged_units(sampled)


def test_merged_units_refuse_a_source_in_a_copy():
    with pytest.raises(spice.DeckError):
        spice.merged_units(CELLS.replace("Rbase common vss", "Vbase common vss"))


@pytest.mark.parametrize("cells, names", [(CELLS, ["slicer"]), (CELLS + CELLS, ["odt"]),
                                          (CELLS.rsplit(".ends", 1)[0], None)])
def test_merged_units_refuse_missing_or_repeated_cells(cells, names):
    with pytest.raises(spice.DeckError):
        spice.merged_units(cells, names)


def test_merged_units_multiply_nested_instances_once():
    cells = """.subckt leaf a vss size=1
Nleaf a a vss vss nmos_rvt nfin={size} l=20n
.ends
.subckt mid a vss
Xinner1 a vss leaf size=2
Ckeep a vss 1f
.ends
.subckt top a vss
Xmid1 a vss mid
Xmid2 a vss mid
Xmid3 a vss mid
.ends
"""
    merged = spice.merged_units(cells).splitlines()
    assert "Xmid1 a vss mid__x3" in merged
    start = merged.index(".subckt mid__x3 a vss")
    assert merged[start:start + 4] == [".subckt mid__x3 a vss", "Xinner1 a vss leaf__x3 size=2", "Ckeep a vss 1f m=3",
                                       ".ends"]
    start = merged.index(".subckt leaf__x3 a vss size=1")
    assert merged[start + 1] == "Nleaf a a vss vss nmos_rvt nfin={size} l=20n m=3"
    with pytest.raises(spice.DeckError):
        spice.merged_units(cells.replace("Xinner1 a vss leaf", "Xinner1 a vss nowhere"))


def test_merged_units_keep_devices_with_their_own_multiplier():
    cells = CELLS.replace("nfin=36 l=20n\n", "m=2 nfin=36 l=20n\n")
    merged = spice.merged_units(cells)
    assert merged.count("m=2 nfin=36 l=20n\n") == 3
    # the copy of a leg multiplies a multiplier in the middle of a line in place
    legs = cells.replace("Xleg3 pad other", "Xleg3 pad gate")
    assert "Nswitch1 pad gate common vss nmos_lvt m=6 nfin=36 l=20n" in spice.merged_units(legs)
