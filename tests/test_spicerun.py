import subprocess
import sys

import pytest

import spicerun


def test_wait_with_usage_gives_the_child_its_own_cpu():
    busy = subprocess.Popen([sys.executable, "-c", "import time\nend = time.process_time() + 0.4\n"
                             "while time.process_time() < end: pass"])
    idle = subprocess.Popen([sys.executable, "-c", "import time; time.sleep(0.4)"])
    idle_code, idle_seconds = spicerun.wait_with_usage(idle, 30)
    busy_code, busy_seconds = spicerun.wait_with_usage(busy, 30)
    assert busy_code == 0 and idle_code == 0
    assert 0.35 < busy_seconds < 0.8
    assert idle_seconds < 0.2


def test_wait_with_usage_times_out_and_gives_the_exit_code():
    slow = subprocess.Popen([sys.executable, "-c", "import time; time.sleep(30)"])
    assert spicerun.wait_with_usage(slow, 0.3) == (None, None)
    failing = subprocess.Popen([sys.executable, "-c", "raise SystemExit(3)"])
    assert spicerun.wait_with_usage(failing, 30)[0] == 3


def test_wait_with_usage_without_a_bound_waits_for_the_child():
    busy = subprocess.Popen([sys.executable, "-c", "import time\nend = time.process_time() + 0.4\n"
                             "while time.process_time() < end: pass\nraise SystemExit(4)"])
    code, seconds = spicerun.wait_with_usage(busy, None)
    assert code == 4 and busy.returncode == 4
    assert 0.35 < seconds < 0.8


def test_run_without_a_bound_runs_the_deck_and_still_fails_a_bad_one(tmp_path, monkeypatch):
    monkeypatch.setattr(spicerun, "RUN_CPU_SECONDS", {})
    deck = tmp_path / "divider.sp"
    deck.write_text("divider\nr1 a b 1k\nr2 b 0 1k\nv1 a 0 1\n.control\nset num_threads=1\nop\n"
                    "print v(b)\n.endc\n.end\n")
    seconds = spicerun.run(str(deck), str(tmp_path / "divider.log"), None)
    assert spicerun.RUN_CPU_SECONDS["divider"] == seconds and seconds >= 0
    assert "v(b) = 5.000000e-01" in (tmp_path / "divider.log").read_text()
    bad = tmp_path / "broken.sp"
    bad.write_text("broken\nx1 a 0 nothing_here\n.control\nset num_threads=1\nop\n.endc\n.end\n")
    with pytest.raises(spicerun.SimulationError):
        spicerun.run(str(bad), str(tmp_path / "broken.log"), None)


def test_run_keeps_the_cpu_of_each_deck_and_fails_a_bad_one(tmp_path, monkeypatch):
    monkeypatch.setattr(spicerun, "RUN_CPU_SECONDS", {})
    deck = tmp_path / "divider.sp"
    deck.write_text("divider\nr1 a b 1k\nr2 b 0 1k\nv1 a 0 1\n.control\nset num_threads=1\nop\n"
                    "print v(b)\n.endc\n.end\n")
    seconds = spicerun.run(str(deck), str(tmp_path / "divider.log"), 60)
    assert spicerun.RUN_CPU_SECONDS["divider"] == seconds and seconds >= 0
    # a deck run again adds its time to the first run's
    again = spicerun.run(str(deck), str(tmp_path / "divider.log"), 60)
    assert spicerun.RUN_CPU_SECONDS["divider"] == pytest.approx(seconds + again)
    bad = tmp_path / "broken.sp"
    bad.write_text("broken\nx1 a 0 nothing_here\n.control\nset num_threads=1\nop\n.endc\n.end\n")
    with pytest.raises(spicerun.SimulationError):
        spicerun.run(str(bad), str(tmp_path / "broken.log"), 60)


# every fatal line voids the run, a singular operating point among them, however it was resolved
def test_fatal_line_voids_any_singular_matrix():
    resolved = ["Warning: singular matrix:  check node xdco.net_1\n", "\n",
                "Note: Starting dynamic gmin stepping\n", "Note: Dynamic gmin stepping completed\n"]
    assert spicerun.fatal_line(resolved).startswith("Warning: singular matrix")
    assert spicerun.fatal_line(["doAnalyses: TRAN:  Timestep too small\n"]) is not None
    assert spicerun.fatal_line(["Error: no such vector v(x)\n"]) is not None
    assert spicerun.fatal_line(["Note: Dynamic gmin stepping completed\n", "time = 1e-9\n"]) is None
