import math
import subprocess
import sys

import pytest

from conftest import ROOT

sys.path.insert(0, str(ROOT / "tb"))
import lock_time  # noqa: E402
import synthetic_blocks  # noqa: E402

BLOCKS = ROOT / "tests" / "cases" / "logic_blocks_tt.json"


def bench(*arguments):
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "logic.py"), *arguments],
                            capture_output=True, text=True, timeout=600)
    figures = dict(line.split(" = ") for line in result.stdout.splitlines() if " = " in line)
    return result, figures


# LOCK TIME

def test_lock_time_at_a_fractional_channel():
    result = lock_time.lock_time(BLOCKS, 9.37)
    assert 15 < result["lock_us"] < 40
    assert result["band"] == 13 and result["cal_fail"] == 0


def test_lock_time_past_the_fastest_band():
    result = lock_time.lock_time(BLOCKS, 13.0)
    assert math.isinf(result["lock_us"]) and result["cal_fail"] == 1 and result["band"] == 0


def test_lock_time_command(capsys):
    assert lock_time.main([str(BLOCKS), "9.37", "--seed", "2"]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[0].startswith("lock_us = ") and 15 < float(lines[0].split(" = ")[1]) < 40


def test_lock_time_missing_blocks_fails(tmp_path):
    with pytest.raises(lock_time.LockTimeError):
        lock_time.lock_time(tmp_path / "absent.json", 9.37)
    assert lock_time.main([str(tmp_path / "absent.json"), "9.37"]) == 1


def test_lock_time_garbled_blocks_fails(tmp_path):
    path = tmp_path / "blocks.json"
    path.write_text(BLOCKS.read_text()[:2000])
    with pytest.raises(lock_time.LockTimeError):
        lock_time.lock_time(path, 9.37)


# COMMAND BENCH

def test_bench_runs_a_case(tmp_path):
    result, figures = bench("--folder", str(tmp_path), "--case", "out_of_range_writes")
    assert result.returncode == 0
    assert figures["cases"] == "2" and figures["failures"] == "0"
    assert float(figures["bench_minutes"]) > 0


def test_bench_lists_a_failed_case(tmp_path):
    # Every band twice as slow as the synthetic set: the search cannot reach 9.37.
    slow = tmp_path / "slow.json"
    synthetic_blocks.blocks(fastest=0.59e9).save(slow)
    result, figures = bench("--folder", str(tmp_path / "run"), "--blocks", str(slow),
                            "--case", "cold_9.37")
    assert result.returncode == 0
    assert figures["cases"] == "2" and figures["failures"] == "1"
    assert "failed case cold_9.37: cal_fail raised" in result.stdout


def test_bench_without_blocks_cannot_run(tmp_path):
    result, _ = bench("--folder", str(tmp_path), "--blocks", str(tmp_path / "absent.json"))
    assert result.returncode != 0


def test_synthetic_blocks_file_is_current(tmp_path):
    path = tmp_path / "blocks.json"
    synthetic_blocks.blocks().save(path)
    assert path.read_text() == BLOCKS.read_text()
