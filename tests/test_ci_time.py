# -------------------------------------------------------------------------
# test_ci_time.py: the CI log's time table
# -------------------------------------------------------------------------
import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TOOL = ROOT / "tools" / "ci_time.py"


def table(*folders):
    return subprocess.run([sys.executable, str(TOOL), *map(str, folders)], capture_output=True, text=True)


def run_folder(path, log, seconds):
    path.mkdir(parents=True)
    (path / "run.sp").write_text("deck\n")
    (path / "run.log").write_text(log)
    os.utime(path / "run.sp", (1000, 1000))
    os.utime(path / "run.log", (1000 + seconds, 1000 + seconds))


def test_command_figures_and_deck_wall_time(tmp_path):
    run_folder(tmp_path / "spec" / "macro" / "tt_sample_1", "macro_stage_core_s = 100\nmacro_core_s = 600\nmacro_cycles = 300\n", 5)
    run_folder(tmp_path / "spec" / "macro" / "tt_sample_2", "macro_core_s = 1200\nmacro_cycles = 300\n", 5)
    run_folder(tmp_path / "spec" / "ota1" / "tt", "gain_db = 69\n", 90)
    result = table(tmp_path)
    assert result.returncode == 0
    rows = {line.split()[0]: line.split() for line in result.stdout.splitlines()[2:]}
    assert rows["macro"][1:5] == ["2", "30.0", "20.0", "600"]
    assert rows["ota1"][1:4] == ["1", "1.5", "1.5"]
    assert rows["total"][1] == "31.5"


def test_missing_folder_fails(tmp_path):
    assert table(tmp_path / "absent").returncode == 1
    assert table().returncode != 0
