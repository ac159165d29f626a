import pytest

import rows_missed

OUTPUT = """loop tt: locked=1, tie_pp_ps=19.6
row lock_typical, met on the schematic: 1 (at least 1) at tt
row model_agreement, missed on the schematic: 58.33 % (at most 20) at tt
row power, met: 8.33 mW (at most 14) at tt
Not a sign-off. Schematic of bias; runs in build/x
"""
PENDING = """hasten:spec:model_agreement       missed at tt after three attempts
dco_core_layout                   the core is not drawn yet
"""


def test_rows_and_their_status():
    assert rows_missed.rows(OUTPUT) == {"lock_typical": "met", "model_agreement": "missed", "power": "met"}


def test_listed_miss_passes_and_unlisted_fails():
    keys = rows_missed.pending_keys(PENDING)
    lines, ok = rows_missed.verdict(rows_missed.rows(OUTPUT), keys, set())
    assert ok and lines == ["model_agreement: missed, listed in signoff/pending"]
    lines, ok = rows_missed.verdict(rows_missed.rows(OUTPUT.replace("power, met", "power, missed")), keys, set())
    assert not ok and "power: missed, not listed in signoff/pending" in lines


def test_project_keys_and_wildcards():
    assert not rows_missed.listed("dco_core_layout", ["dco_core_layout"])
    assert rows_missed.listed("flow_violations", ["hasten:spec:flow_*"])
    assert rows_missed.listed("power", ["*:spec:power"])
    assert not rows_missed.listed("power", ["hasten:pending:power"])
    assert not rows_missed.listed("power", ["other:spec:power"])


def test_stretch_miss_gates_nothing_and_unmeasured_always_fails():
    statuses = {"cold_lock_stretch": "missed", "lock_typical": "met"}
    stretch = rows_missed.stretch_rows('[[spec]]\nname = "cold_lock_stretch"\nstretch = true\n[[spec]]\nname = "relock"\n')
    assert stretch == {"cold_lock_stretch"}
    assert rows_missed.verdict(statuses, [], stretch)[1]
    assert not rows_missed.verdict({"lock_typical": "not measured"}, ["hasten:spec:lock_typical"], set())[1]


@pytest.mark.parametrize("text", ["", "loop tt: crashed\n", "row power, fine: 8 mW\n"])
def test_garbled_or_empty_output_fails(text):
    with pytest.raises(rows_missed.OutputError):
        rows_missed.rows(text)


def test_main_on_files(tmp_path, capsys):
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff" / "pending").write_text(PENDING)
    (tmp_path / "signoff" / "hasten.toml").write_text('name = "hasten"\n')
    output = tmp_path / "out.txt"
    output.write_text(OUTPUT)
    assert rows_missed.main([str(output), "--root", str(tmp_path)]) == 0
    assert "model_agreement: missed, listed" in capsys.readouterr().out
    (tmp_path / "signoff" / "pending").write_text("")
    assert rows_missed.main([str(output), "--root", str(tmp_path)]) == 1
    with pytest.raises(OSError):
        rows_missed.main([str(tmp_path / "absent.txt"), "--root", str(tmp_path)])
