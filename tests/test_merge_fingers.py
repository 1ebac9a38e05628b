"""Merge of the extracted core's parallel fingers."""

import importlib.util
import pathlib

import pytest

SPEC = importlib.util.spec_from_file_location(
    "merge_fingers", pathlib.Path(__file__).parents[1] / "layout" / "merge_fingers.py")
merge_fingers = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(merge_fingers)

HEAD = ".subckt core a b g vss\n"


def devices(text):
    return [line.split() for line in text.splitlines() if line.startswith("X")]


def params(fields):
    return dict(field.split("=") for field in fields[6:])


def test_two_fingers_one_turned_merge_with_their_geometry():
    text = (HEAD +
            "X0 a g b vss sg13_hv_nmos ad=1p pd=4u as=3p ps=8u w=10u l=1u pre_layout=0\n"
            "X1 b g a vss sg13_hv_nmos ad=3p pd=8u as=1p ps=4u w=10u l=1u pre_layout=0\n"
            "Cw0 a vss 1e-15\n.ends\n")
    merged = merge_fingers.merge(text)
    [device] = devices(merged)
    assert device[1:6] == ["a", "g", "b", "vss", "sg13_hv_nmos"]
    values = params(device)
    assert values["m"] == "2"
    # the turned finger's drain is net b, so its as (1p) is a's drain area
    assert float(values["ad"]) == pytest.approx(1e-12)
    assert float(values["as"]) == pytest.approx(3e-12)
    assert float(values["pd"]) == pytest.approx(4e-6)
    assert float(values["ps"]) == pytest.approx(8e-6)
    assert values["w"] == "10u" and values["l"] == "1u"
    assert "Cw0 a vss 1e-15" in merged


def test_explicit_unit_multiplier_is_not_written_twice():
    text = (HEAD +
            "X0 a g b vss sg13_hv_nmos ad=1p pd=4u as=1p ps=4u w=10u l=1u m=1 ng=1\n"
            "X1 a g b vss sg13_hv_nmos ad=1p pd=4u as=1p ps=4u w=10u l=1u m=1\n.ends\n")
    [device] = devices(merge_fingers.merge(text))
    assert [field for field in device if field.startswith("m=")] == ["m=2"]
    assert not [field for field in device if field.startswith("ng=")]


def test_unequal_geometry_averages_to_the_sum_over_m():
    text = (HEAD +
            "X0 a g b vss sg13_hv_pmos ad=1p pd=4u as=2p ps=6u w=4u l=2u\n"
            "X1 a g b vss sg13_hv_pmos ad=3p pd=8u as=2p ps=6u w=4u l=2u\n"
            "X2 a g b vss sg13_hv_pmos ad=2p pd=6u as=5p ps=9u w=4u l=2u\n.ends\n")
    [device] = devices(merge_fingers.merge(text))
    values = params(device)
    assert values["m"] == "3"
    assert 3 * float(values["ad"]) == pytest.approx(6e-12)
    assert 3 * float(values["as"]) == pytest.approx(9e-12)
    assert 3 * float(values["ps"]) == pytest.approx(21e-6)


def test_devices_that_differ_stay_apart():
    text = (HEAD +
            "X0 a g b vss sg13_hv_nmos ad=1p pd=4u as=1p ps=4u w=10u l=1u\n"
            "X1 a b b vss sg13_hv_nmos ad=1p pd=4u as=1p ps=4u w=10u l=1u\n"
            "X2 a g b vss sg13_hv_nmos ad=1p pd=4u as=1p ps=4u w=10u l=2u\n"
            "X3 a g b vss sg13_hv_pmos ad=1p pd=4u as=1p ps=4u w=10u l=1u\n"
            "X4 a g vss vss sg13_hv_nmos ad=1p pd=4u as=1p ps=4u w=10u l=1u\n"
            "X5 a vss cap_cmim w=5u l=5u\n"
            "X6 a vss cap_cmim w=5u l=5u\n.ends\n")
    merged = merge_fingers.merge(text)
    assert len([d for d in devices(merged) if "m=1" in d]) == 5
    assert merged.count("cap_cmim w=5u l=5u") == 2


@pytest.mark.parametrize("body", [
    "X0 a g b vss sg13_hv_nmos ad=1p pd=4u as=1p ps=4u w=10u\n.ends\n",
    "X0 a g b vss sg13_hv_nmos ad=1p pd=4u as=1p ps=4u w=10u l=1u m=2\n.ends\n",
    "X0 a g b vss sg13_hv_nmos ad=1q pd=4u as=1p ps=4u w=10u l=1u\n.ends\n",
    "X0 a g b vss sg13_hv_nmos ad= pd=4u as=1p ps=4u w=10u l=1u\n.ends\n",
    "X0 a g b vss sg13_hv_nmos ad=1p pd=4u as=1p ps=4u w=10u l=1u\n",
])
def test_garbled_or_cut_netlists_fail(body):
    with pytest.raises(merge_fingers.NetlistError):
        merge_fingers.merge(HEAD + body)


def test_missing_input_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        merge_fingers.main(["merge_fingers.py", str(tmp_path / "none.spice"),
                            str(tmp_path / "out.spice")])
