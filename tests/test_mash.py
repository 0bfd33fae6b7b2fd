import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
import mash  # noqa: E402

SOURCES = [os.path.join(ROOT, "tb", "sq_mash11_tb.sv"), os.path.join(ROOT, "rtl", "sq_mash11.sv")]
CHANNELS = [9.2, 9.37, 9.375, 10.0, 10.0625, 10.123, 10.4]


@pytest.fixture(scope="module")
def testbench(tmp_path_factory):
    binary = tmp_path_factory.mktemp("mash") / "sq_mash11_tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), *SOURCES], check=True)
    return binary


def run_rtl(testbench, folder, n0, count):
    n_int, fraction = mash.split(n0)
    path = folder / f"p_{n0}.txt"
    subprocess.run(["vvp", "-n", str(testbench), f"+n_int={n_int}", f"+fraction={fraction}",
                    f"+count={count}", f"+out={path}"], check=True, capture_output=True)
    return path


# RTL AGAINST THE MODEL

@pytest.mark.parametrize("n0", CHANNELS)
def test_rtl_equals_model(testbench, tmp_path, n0):
    p_values = mash.read_p(run_rtl(testbench, tmp_path, n0, 4096))
    assert len(p_values) == 4096
    assert mash.first_mismatch(p_values, n0) is None


def test_check_command_accepts_rtl(testbench, tmp_path):
    path = run_rtl(testbench, tmp_path, 9.37, 256)
    assert mash.main(["9.37", "--check", str(path)]) == 0


# MEAN AND RANGE
# Judged on the cycles after the pipeline has filled.

@pytest.mark.parametrize("n0", CHANNELS)
def test_mean_over_65536_cycles(testbench, tmp_path, n0):
    count = 1 << 16
    p_values = mash.read_p(run_rtl(testbench, tmp_path, n0, mash.LATENCY + count))
    assert p_values[:mash.LATENCY] == [0] * mash.LATENCY
    mean = 8 + sum(p_values[mash.LATENCY:]) / count
    assert abs(mean - n0) <= 2 ** -16


@pytest.mark.parametrize("n0", [9.2, 10.4])
def test_ratio_stays_within_8_to_12(testbench, tmp_path, n0):
    p_values = mash.read_p(run_rtl(testbench, tmp_path, n0, mash.LATENCY + (1 << 16)))
    ratios = [8 + p for p in p_values[mash.LATENCY:]]
    assert min(ratios) >= 8 and max(ratios) <= 12
    assert min(ratios) == int(n0) - 1 and max(ratios) == int(n0) + 2


def test_model_words():
    assert mash.split(9.37) == (9, 6207570)
    assert mash.split(10.4) == (10, 6710886)
    with pytest.raises(ValueError):
        mash.split(8.5)


def test_integer_channel_is_idle():
    ratios = mash.mash11(10.0, 1000)
    assert ratios[:mash.LATENCY] == [8] * mash.LATENCY
    assert set(ratios[mash.LATENCY:]) == {10}


def test_start_state_by_hand():
    # 3/8 from acc1 = 9/16 and acc2 = 1/4: acc1 15/16, 5/16 (carry), 11/16 and acc2
    # 19/16 (carry), 8/16, 19/16 (carry), so N = 9 + 1, 9 + 1 - 1, 9 + 1
    assert mash.settled(9.375, 3) == [10, 9, 10]
    assert mash.settled(9.375, 3, n_int=9, fraction=0) == [9, 9, 9]


def test_settled_sequence_follows_the_pipeline():
    assert mash.settled(9.37, 1000 - mash.LATENCY) == mash.mash11(9.37, 1000)[mash.LATENCY:]


# WRONG OR MISSING INPUT

def test_missing_file_fails(tmp_path):
    with pytest.raises(mash.SequenceError):
        mash.read_p(tmp_path / "absent.txt")
    assert mash.main(["9.37", "--check", str(tmp_path / "absent.txt")]) == 1


@pytest.mark.parametrize("text", ["", "1\n2\nx\n", "1\n9\n", "1\n-1\n", "1 2\n"])
def test_malformed_file_fails(tmp_path, text):
    path = tmp_path / "p.txt"
    path.write_text(text)
    with pytest.raises(mash.SequenceError):
        mash.read_p(path)
    assert mash.main(["9.37", "--check", str(path)]) == 1


def test_altered_sequence_fails(testbench, tmp_path):
    path = run_rtl(testbench, tmp_path, 9.37, 512)
    p_values = mash.read_p(path)
    p_values[300] = (p_values[300] + 1) % 5
    path.write_text("".join(f"{p}\n" for p in p_values))
    assert mash.first_mismatch(p_values, 9.37) == 300
    assert mash.main(["9.37", "--check", str(path)]) == 1


def test_sequence_of_another_channel_fails(testbench, tmp_path):
    path = run_rtl(testbench, tmp_path, 9.38, 256)
    assert mash.main(["9.37", "--check", str(path)]) == 1


def test_testbench_without_output_file_fails(testbench):
    result = subprocess.run(["vvp", "-n", str(testbench), "+n_int=9", "+fraction=0", "+count=4"],
                            capture_output=True)
    assert result.returncode != 0
