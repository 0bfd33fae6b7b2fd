import dataclasses
import math

import pytest

import filter_design
import loop
from test_model_loop import scratch_blocks

ICP, KVCO, N = 100e-6, 150e6, 10.0
T = 10e-9


def linear_blocks(r1, c1, c2, lag=None, kvco=KVCO, n=N, **changes):
    """One band whose frequency is N / T at VMID and rises kvco a volt."""
    vctrl = [0.45, 0.85, 1.25]
    curves = {band: (vctrl, [n / T * 0.97 ** (band - 10) + kvco * (v - 0.85) for v in vctrl])
              for band in (10, 11)}
    return scratch_blocks(r1=r1, c1=c1, c2=c2, curves=curves, control_lag=lag,
                          i_up=ICP, i_dn=ICP, **changes)


@pytest.mark.parametrize("lag", [None, 5e-9, 12e-9])
@pytest.mark.parametrize("crossover, margin", [(1.5e6, 55.0), (1.0e6, 50.0), (2.2e6, 62.0)])
def test_the_sampled_loop_crosses_over_where_asked(lag, crossover, margin):
    r1, c1, c2 = filter_design.design(ICP, KVCO, N, crossover, margin, T, lag)
    found, phase = loop.margins(linear_blocks(r1, c1, c2, lag), 10, 0.85)
    assert found == pytest.approx(crossover, rel=2e-3)
    assert phase == pytest.approx(margin, abs=0.05)


def test_known_spacing_for_45_degrees():
    # with no sample-and-hold to speak of, 45 deg of lead puts the pole tan(67.5 deg)^2 = 5.83
    # times the zero, so C1 = 4.83 C2, and zero and pole straddle the crossover evenly
    r1, c1, c2 = filter_design.design(ICP, KVCO, N, 1.5e6, 45.0, 1e-15)
    assert c1 / c2 == pytest.approx(math.tan(math.radians(67.5)) ** 2 - 1, rel=1e-6)
    assert c1 / c2 == pytest.approx(4.828, abs=1e-3)
    zero = 1 / (2 * math.pi * r1 * c1)
    pole = (c1 + c2) / (2 * math.pi * r1 * c1 * c2)
    assert zero < 1.5e6 < pole
    assert math.sqrt(zero * pole) == pytest.approx(1.5e6, rel=1e-9)
    # |L| = 1 at the crossover: C = Icp Kvco sqrt(b) / (N wc^2)
    wc = 2 * math.pi * 1.5e6
    assert c1 + c2 == pytest.approx(ICP * KVCO * math.tan(math.radians(67.5)) / (N * wc ** 2),
                                    rel=1e-6)


def test_twice_the_loop_gain_takes_twice_the_capacitance():
    base = filter_design.design(ICP, KVCO, N, 1.5e6, 55.0, T, 5e-9)
    for doubled in (filter_design.design(2 * ICP, KVCO, N, 1.5e6, 55.0, T, 5e-9),
                    filter_design.design(ICP, 2 * KVCO, N, 1.5e6, 55.0, T, 5e-9)):
        assert doubled[0] == pytest.approx(base[0] / 2, rel=1e-9)
        assert doubled[1] == pytest.approx(2 * base[1], rel=1e-9)
        assert doubled[2] == pytest.approx(2 * base[2], rel=1e-9)
    halved = filter_design.design(ICP, KVCO, 2 * N, 1.5e6, 55.0, T, 5e-9)
    assert halved[1] == pytest.approx(base[1] / 2, rel=1e-9)


def test_the_lag_and_the_hold_widen_the_spacing():
    plain = filter_design.design(ICP, KVCO, N, 1.5e6, 55.0, 1e-15)
    held = filter_design.design(ICP, KVCO, N, 1.5e6, 55.0, T)
    lagged = filter_design.design(ICP, KVCO, N, 1.5e6, 55.0, T, 10e-9)
    ratios = [c1 / c2 for _, c1, c2 in (plain, held, lagged)]
    assert ratios[0] < ratios[1] < ratios[2]
    # each degree asked of the margin widens it the same way as a degree of lag
    wc = 2 * math.pi * 1.5e6
    extra = 180 * 1.5e6 * T + math.degrees(math.atan(wc * 10e-9))
    by_margin = filter_design.design(ICP, KVCO, N, 1.5e6, 55.0 + extra, 1e-15)
    assert by_margin[1] / by_margin[2] == pytest.approx(ratios[2], rel=1e-6)


def test_a_design_without_the_lag_misses_its_margin_in_a_lagged_loop():
    r1, c1, c2 = filter_design.design(ICP, KVCO, N, 1.5e6, 55.0, T)
    _, phase = loop.margins(linear_blocks(r1, c1, c2, lag=10e-9), 10, 0.85)
    assert 55.0 - phase == pytest.approx(math.degrees(math.atan(2 * math.pi * 1.5e6 * 10e-9)), abs=0.3)


@pytest.mark.parametrize("change", [{"icp": 0.0}, {"kvco": -150e6}, {"n": float("nan")},
                                    {"crossover": None}, {"phase_margin": "55"},
                                    {"ref_period": 0.0}, {"control_lag": -1e-9},
                                    {"phase_margin": 88.0}, {"phase_margin": -5.0}])
def test_a_bad_or_impossible_request_fails(change):
    values = {"icp": ICP, "kvco": KVCO, "n": N, "crossover": 1.5e6, "phase_margin": 55.0,
              "ref_period": T, "control_lag": 5e-9, **change}
    with pytest.raises(ValueError):
        filter_design.design(**values)


# FROM A RECORD

def test_record_gives_the_pump_of_the_band_code():
    pump = {code: [(6 + code) * 15e-6] * 2 for code in range(4)}
    blocks = dataclasses.replace(linear_blocks(5e3, 80e-12, 6e-12, lag=6e-9), i_up=None, i_dn=None,
                                 pump_currents=pump, pump_table=[3, 0, 0, 0])
    strong = filter_design.from_blocks(blocks, 10, 1.5e6, 55.0)
    weak = filter_design.from_blocks(blocks, 10, 1.5e6, 55.0, code=0)
    assert strong[1] / weak[1] == pytest.approx(9 / 6, rel=1e-9)
    assert strong == pytest.approx(filter_design.design(135e-6, KVCO, N, 1.5e6, 55.0, T, 6e-9),
                                   rel=1e-6)
    found, phase = loop.margins(dataclasses.replace(blocks, r1=strong[0], c1=strong[1], c2=strong[2]),
                                10, 0.85)
    assert (found, phase) == (pytest.approx(1.5e6, rel=2e-3), pytest.approx(55.0, abs=0.05))


def test_command_prints_the_filter_and_its_check(tmp_path, capsys):
    path = tmp_path / "blocks.json"
    linear_blocks(5e3, 80e-12, 6e-12, lag=6e-9).save(path)
    assert filter_design.main(["--blocks", str(path), "--band", "10", "--crossover", "1.5e6",
                               "--margin", "55"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["model_crossover_mhz"]) == pytest.approx(1.5, rel=2e-3)
    assert float(printed["model_phase_margin_deg"]) == pytest.approx(55.0, abs=0.05)
    assert filter_design.main(["--blocks", str(tmp_path / "none.json"), "--band", "10",
                               "--crossover", "1.5e6", "--margin", "55"]) == 1
    with pytest.raises(SystemExit):
        filter_design.main(["--crossover", "1.5e6", "--margin", "55", "--icp", "1e-4"])
