# ------------------------------------------------------------------------------
# test_cpu_watch.py    CPU seconds and wall time of run folders
# ------------------------------------------------------------------------------

import os
import pathlib
import subprocess
import sys
import time

import pytest

ROOT    = pathlib.Path(__file__).resolve().parent.parent
WATCHER = ROOT / "tools" / "cpu_watch.tcl"

# Burn CPU, then idle, so the watcher sees the final count
BURN = ("import time, sys\n"
        "begin = time.process_time()\n"
        "while time.process_time() - begin < float(sys.argv[1]):\n"
        "    pass\n"
        "time.sleep(1.2)\n")


def burn(seconds, cwd, environment=None):
    return subprocess.Popen([sys.executable, "-c", BURN, str(seconds)], cwd=cwd,
                            env={**os.environ, **(environment or {})})


def table(path):
    lines = path.read_text().splitlines()
    assert lines[0] == "folder\tcpu_s\twall_s\tstart_s\tprocesses"
    rows = {}
    for line in lines[1:]:
        folder, cpu, wall, start, processes = line.split("\t")
        assert float(start) >= 0
        rows[folder] = (float(cpu), float(wall), int(processes))
    return rows


def watch(tmp_path, jobs, patterns=()):
    runs = tmp_path / "runs"
    stop = tmp_path / "stop"
    out  = tmp_path / "table.tsv"
    watcher = subprocess.Popen(["tclsh", str(WATCHER), str(stop), str(out), str(runs), *patterns])
    time.sleep(0.3)
    for process in [start() for start in jobs]:
        process.wait()
    stop.touch()
    assert watcher.wait(timeout=20) == 0
    return table(out)


# ------------------------------------------------------------------------------
# Known loads
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("first, second", [(1.0, 0.4), (0.4, 1.0)])
def test_each_folder_gets_its_own_seconds(tmp_path, first, second):
    deck = tmp_path / "runs" / "spec" / "pi" / "tt"
    command = tmp_path / "runs" / "spec" / "lane" / "ss_hot"
    deck.mkdir(parents=True)
    command.mkdir(parents=True)
    rows = watch(tmp_path, [
        lambda: burn(first, deck),
        lambda: burn(second, tmp_path, {"SIGNOFF_DIR": str(command)}),
        lambda: burn(0.6, tmp_path)])

    assert set(rows) == {"spec/pi/tt", "spec/lane/ss_hot"}
    assert rows["spec/pi/tt"][0] == pytest.approx(first, abs=0.15)
    assert rows["spec/lane/ss_hot"][0] == pytest.approx(second, abs=0.15)
    for cpu, wall, processes in rows.values():
        assert wall >= cpu - 0.6
        assert processes == 1


def test_processes_of_one_folder_add_up(tmp_path):
    folder = tmp_path / "runs" / "spec" / "slicer" / "tt"
    folder.mkdir(parents=True)
    rows = watch(tmp_path, [lambda: burn(0.5, folder), lambda: burn(0.7, folder)])
    cpu, _, processes = rows["spec/slicer/tt"]
    assert cpu == pytest.approx(1.2, abs=0.2)
    assert processes == 2


def test_copies_are_found_by_pattern(tmp_path):
    copy = tmp_path / "copies" / "signoff-x1" / "main"
    deck = copy / "build" / "signoff" / "tabrec" / "spec" / "tia_ac" / "tt"
    deck.mkdir(parents=True)
    (tmp_path / "runs").mkdir()
    rows = watch(tmp_path, [lambda: burn(0.8, deck), lambda: burn(0.3, copy)],
                 [str(tmp_path / "copies" / "signoff-*")])
    assert rows["signoff-x1/main/build/signoff/tabrec/spec/tia_ac/tt"][0] == pytest.approx(0.8, abs=0.15)
    assert rows["signoff-x1/main"][0] == pytest.approx(0.3, abs=0.15)


# ------------------------------------------------------------------------------
# Bad calls
# ------------------------------------------------------------------------------

def test_missing_root_fails(tmp_path):
    result = subprocess.run(["tclsh", str(WATCHER), str(tmp_path / "stop"), str(tmp_path / "table.tsv"),
                             str(tmp_path / "none")], capture_output=True, text=True)
    assert result.returncode != 0
    assert "no folder" in result.stderr
    assert not (tmp_path / "table.tsv").exists()


def test_wrong_arguments_fail(tmp_path):
    result = subprocess.run(["tclsh", str(WATCHER), str(tmp_path)], capture_output=True, text=True)
    assert result.returncode != 0
    assert "usage" in result.stderr


def test_relative_pattern_fails(tmp_path):
    result = subprocess.run(["tclsh", str(WATCHER), str(tmp_path / "stop"), str(tmp_path / "table.tsv"),
                             str(tmp_path), "copies/signoff-*"], capture_output=True, text=True)
    assert result.returncode != 0
    assert "absolute" in result.stderr
