# Build folder lock
import subprocess
import sys

import pytest

from yagelib import spice

HOLDER = "import sys; from yagelib.spice import hold_folder; hold_folder(sys.argv[1]); print('held', flush=True); sys.stdin.read()"


def hold_elsewhere(folder):
    process = subprocess.Popen([sys.executable, "-c", HOLDER, str(folder)], stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                               text=True)
    assert process.stdout.readline().strip() == "held"
    return process


def test_second_process_in_one_build_fails_and_leaves_the_first_ones_workers(tmp_path):
    # Start a holder, then mark one of its workers
    holder = hold_elsewhere(tmp_path / "runs")
    marker = tmp_path / "runs" / "worker0" / "point0.txt"
    marker.parent.mkdir(parents=True)
    marker.write_text("the first process's point")

    try:
        with pytest.raises(spice.BusyError, match="another process runs ngspice in .*runs"):
            spice.Runner(None, tmp_path, 2)
        print("a second process was refused")
        assert marker.read_text() == "the first process's point"
    finally:
        holder.communicate("")

    # Take the folder once the holder has ended
    runner = spice.Runner(None, tmp_path, 2)
    assert [folder.name for folder in runner.folders] == ["worker0", "worker1"]
    assert not marker.exists()


def test_one_process_takes_one_build_twice(tmp_path):
    first = spice.Runner(None, tmp_path, 1)
    second = spice.Runner(None, tmp_path, 1)
    assert first.folders == second.folders
    print("one process held its folder for two runners")


def test_other_build_folders_are_free(tmp_path):
    holder = hold_elsewhere(tmp_path / "one" / "runs")
    try:
        runner = spice.Runner(None, tmp_path / "two", 1)
        assert runner.folders[0].is_dir()
    finally:
        holder.communicate("")
