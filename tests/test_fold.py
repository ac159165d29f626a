"""Folding of the extracted core's parallel devices: known answers, and inputs that must fail."""

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches"))

import fold  # noqa: E402

NFET = "sky130_fd_pr__nfet_01v8"
MIM = "sky130_fd_pr__cap_mim_m3_1"


def core(*lines):
    return "\n".join([".subckt dco_core a b c vss", *lines, ".ends", ".subckt other x y",
                      f"X9 x y x y {NFET} w=1 l=0.15", ".ends"])


def instances(text):
    body = text.split(".subckt other")[0]
    return [line.split() for line in body.split("\n") if line.startswith("X")]


def parameters(words):
    return dict(word.split("=") for word in words if "=" in word)


def test_fingers_in_either_orientation_fold_with_mean_junctions():
    text, before, after = fold.fold(core(
        f"X1 a g b vss {NFET} ad=0.3 pd=2.0 as=0.6 ps=4.0 w=1.68 l=0.15",
        f"X2 b g a vss {NFET} ad=0.9 pd=6.0 as=0.3 ps=2.0 w=1.68 l=0.15",
        "C1 a b 1e-15",
    ), "dco_core")
    assert (before, after) == (2, 1)
    (words,) = instances(text)
    assert words[1:6] == ["a", "g", "b", "vss", NFET]
    values = parameters(words)
    # X2 seen from a: its source (a) area 0.3 is the drain side, its drain (b) area 0.9 the source side
    assert float(values["ad"]) == pytest.approx((0.3 + 0.3) / 2)
    assert float(values["as"]) == pytest.approx((0.6 + 0.9) / 2)
    assert float(values["pd"]) == pytest.approx((2.0 + 2.0) / 2)
    assert float(values["ps"]) == pytest.approx((4.0 + 6.0) / 2)
    assert values["m"] == "2" and values["mult"] == "2"
    assert "C1 a b 1e-15" in text


def test_other_width_gate_or_cell_stays_apart():
    text, before, after = fold.fold(core(
        f"X1 a g b vss {NFET} w=1.68 l=0.15",
        f"X2 a g b vss {NFET} w=2.5 l=0.15",
        f"X3 a h b vss {NFET} w=1.68 l=0.15",
        f"X4 a b {MIM} w=2.45 l=2.45",
        f"X5 b a {MIM} w=2.45 l=2.45",
        f"X6 a b {MIM} w=2.45 l=2.45",
    ), "dco_core")
    assert (before, after) == (6, 5)
    mims = [words for words in instances(text) if MIM in words]
    # a capacitor's plates are not interchangeable, so only X4 and X6 fold
    assert [parameters(words).get("m") for words in mims] == ["2", None]
    # the other cell is left alone
    assert f"X9 x y x y {NFET} w=1 l=0.15" in text


def test_total_width_and_area_are_kept():
    lines = [f"X{k} {'a' if k % 2 else 'b'} g {'b' if k % 2 else 'a'} vss {NFET} ad={0.1 * k} as={0.2 * k} "
             f"pd=1 ps=2 w=1.68 l=0.15" for k in range(1, 9)]
    text, before, after = fold.fold(core(*lines), "dco_core")
    (words,) = instances(text)
    values = parameters(words)
    count = int(values["m"])
    assert count == 8
    total = sum(0.1 * k + 0.2 * k for k in range(1, 9))
    assert (float(values["ad"]) + float(values["as"])) * count == pytest.approx(total)


@pytest.mark.parametrize("line", [
    f"X1 a g b vss {NFET} w=1.68 l=0.15 m=2",
    f"X1 a g b vss {NFET} w=1.68 l=0.15 ad",
    f"X1 a g b vss {NFET} w=1.68",
    f"X1 a g b {NFET} w=1.68 l=0.15",
    f"X1 a g b vss {NFET} w=1.68 l=0.15 ad=x",
    f"X1 a g b vss {NFET} w=1.68 l=0.15 nrd=2",
])
def test_garbled_instance_fails(line):
    with pytest.raises(fold.FoldError):
        fold.fold(core(line, f"X2 a g b vss {NFET} w=1.68 l=0.15 ad=1"), "dco_core")


def test_missing_cell_or_empty_cell_fails(tmp_path):
    with pytest.raises(fold.FoldError):
        fold.fold(".subckt other a b\n.ends\n", "dco_core")
    with pytest.raises(fold.FoldError):
        fold.fold(".subckt dco_core a b\nC1 a b 1f\n.ends\n", "dco_core")
    with pytest.raises(fold.FoldError):
        fold.fold(".subckt dco_core a b\n" + f"X1 a b {MIM} w=1 l=1\n", "dco_core")
    path = tmp_path / "cells.spice"
    path.write_text(".subckt other a b\n.ends\n")
    with pytest.raises(fold.FoldError):
        fold.folded_netlist(path, tmp_path)


def test_schematic_core_is_used_as_it_is(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(".subckt cap_bank node vss\n.ends\n.subckt dco_core a b\nxbank a b cap_bank\n.ends\n")
    assert fold.folded_netlist(path, tmp_path) == str(path)


def test_folded_file_names_its_source(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(core(f"X1 a g b vss {NFET} w=1 l=0.15", f"X2 b g a vss {NFET} w=1 l=0.15") + "\n")
    target = fold.folded_netlist(path, tmp_path)
    text = open(target).read()
    assert text.startswith(f"* {path} with the parallel devices of dco_core folded (2 instances into 1)")
    assert "m=2 mult=2" in text
