from pathlib import Path

import pytest

from layout import fold

CASES = Path(__file__).parent / "cases"


def devices(text):
    found = {}
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0][0] in "Xx" and fields[5].startswith("sg13_"):
            params = dict(field.split("=") for field in fields[6:])
            found[fields[0]] = (fields[1:5], {key: fold.number(value, key) for key, value in params.items()
                                              if key != "pre_layout"}, params["pre_layout"])
    return found


@pytest.fixture(scope="module")
def folded():
    return fold.fold((CASES / "fold_fingers.spice").read_text())


def test_counts(folded):
    _, before, after, dropped = folded
    assert (before, after, dropped) == (10, 4, 1)


def test_main_fingers_sum_with_their_own_sides(folded):
    nets, values, pre_layout = devices(folded[0])["X0"]
    assert nets == ["ns", "ng", "nd", "vss"]
    assert values["w"] == pytest.approx(10e-6)
    assert values["ng"] == 4
    assert values["l"] == pytest.approx(0.13e-6)
    assert values["ad"] == pytest.approx(1.925e-12)
    assert values["as"] == pytest.approx(2.65e-12)
    assert values["pd"] == pytest.approx(11.64e-6)
    assert values["ps"] == pytest.approx(17.12e-6)
    assert pre_layout == "0"


def test_replica_stays_apart_from_main(folded):
    nets, values, _ = devices(folded[0])["X4"]
    assert nets == ["rep", "rep", "ns", "vss"]
    assert values["w"] == pytest.approx(5e-6)
    assert values["ng"] == 2
    assert values["ad"] == pytest.approx(1.7e-12)
    assert values["as"] == pytest.approx(0.95e-12)


def test_source_on_bulk(folded):
    nets, values, _ = devices(folded[0])["X8"]
    assert nets == ["n0", "b0", "vss", "vss"]
    assert values["ad"] == pytest.approx(0.68e-12)
    assert values["as"] == pytest.approx(0.38e-12)
    assert values["pd"] == pytest.approx(5.36e-6)
    assert values["ps"] == pytest.approx(2.76e-6)


def test_other_finger_width_is_not_folded(folded):
    _, values, _ = devices(folded[0])["X10"]
    assert values["w"] == pytest.approx(1.25e-6)
    assert values["ng"] == 1


def test_dummy_dropped_and_passives_kept(folded):
    text = folded[0]
    assert "X6 " not in text
    for line in ["X7 ctop n0 cap_cmim l=7.52u w=7.52u", "X9 rpa rpb vss rppd l=10u w=1u",
                 "Cw0 nd ng 1.5e-16", "Rfloat0 net_79_5_n5 0 1e15"]:
        assert line in text.splitlines()
    assert text.splitlines()[1] == ".subckt fold_cell vss nd ng ns rep b0 ctop rpa rpb"


@pytest.mark.parametrize("name, message", [
    ("fold_garbled.spice", "is not a number"),
    ("fold_truncated.spice", "flat .subckt"),
])
def test_refused_files(name, message):
    with pytest.raises(fold.FoldError, match=message):
        fold.fold((CASES / name).read_text())


def one_device(line):
    return f".subckt cell vss nd ng ns\n{line}\n.ends cell\n"


@pytest.mark.parametrize("line, message", [
    ("X0 nd ng ns vss sg13_lv_nmos ad=0.4p pd=2u as=0.4p ps=2u w=0u l=0.13u", "w of 0u"),
    ("X0 nd ng ns vss sg13_lv_nmos ad=0.4p pd=2u ps=2u w=2.5u l=0.13u", "no as"),
    ("X0 nd ng ns vss sg13_lv_nmos ad=0.4p pd=2u as=0.4p ps=2u w=2.5u l=0.13u m=2", "m=2"),
    ("X0 nd ng vss sg13_lv_nmos ad=0.4p pd=2u as=0.4p ps=2u w=2.5u l=0.13u", "four nets"),
    ("X0 nd ng ns vss sg13_lv_nfet ad=0.4p pd=2u as=0.4p ps=2u w=2.5u l=0.13u", "unknown device model"),
    ("M0 nd ng ns vss sg13_lv_nmos ad=0.4p pd=2u as=0.4p ps=2u w=2.5u l=0.13u", "not expected"),
    ("X0 nd ng ns vss sg13_lv_nmos ad= pd=2u as=0.4p ps=2u w=2.5u l=0.13u", "garbled"),
])
def test_refused_devices(line, message):
    with pytest.raises(fold.FoldError, match=message):
        fold.fold(one_device(line))


def test_command_fails_on_a_refused_file(tmp_path, capsys):
    target = tmp_path / "out.spice"
    assert fold.main([str(CASES / "fold_truncated.spice"), str(target)]) == 1
    assert not target.exists()
    assert fold.main([str(CASES / "fold_fingers.spice"), str(target)]) == 0
    assert "10 MOS in, 1 shorted dummies dropped, 4 MOS out" in capsys.readouterr().out


# Names and orientation

@pytest.fixture(scope="module")
def named():
    schematic = (CASES / "fold_schematic.spice").read_text()
    return devices(fold.fold((CASES / "fold_fingers.spice").read_text(), schematic)[0])


def test_schematic_paths_name_the_devices(named):
    assert sorted(named) == ["xa_xm1", "xa_xmr", "xs", "xw"]


def test_schematic_orientation(named):
    nets, values, _ = named["xa_xm1"]
    assert nets == ["nd", "ng", "ns", "vss"]
    assert values["ad"] == pytest.approx(2.65e-12)
    assert values["as"] == pytest.approx(1.925e-12)
    assert named["xa_xmr"][0] == ["rep", "rep", "ns", "vss"]
    assert named["xs"][0] == ["n0", "b0", "vss", "vss"]


def test_device_missing_from_the_schematic():
    schematic = (CASES / "fold_schematic.spice").read_text().replace("XW nd ng ns", "XW nd ng nx")
    with pytest.raises(fold.FoldError, match="0 schematic devices match"):
        fold.fold((CASES / "fold_fingers.spice").read_text(), schematic)
