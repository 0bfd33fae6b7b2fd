import math
import subprocess
from pathlib import Path

import numpy as np

import loop
from mash import LATENCY, MODULUS, read_p, settled_words

SPREAD = 0.005
TRIANGLE_CYCLES = 3125        # 32 kHz at 100 MHz
AVERAGE_CYCLES = 100          # the average frequency is over 1 us
RESOLUTION = 100e3            # analyser bandwidth, Hz at -3 dB
HOP = 25                      # divides the triangle


# DIVIDER SEQUENCE

def triangle(count, cycles=TRIANGLE_CYCLES):
    """0 to 1 and back over cycles, one value a divider cycle."""
    position = np.arange(count) % cycles
    half = cycles / 2
    return np.where(position < half, position / half, (cycles - position) / half)


def words(n0, profile, spread=SPREAD):
    """Integer and 24-bit fraction words of N0 (1 - spread tri) for each cycle."""
    return [divmod(round(n0 * (1 - spread * value) * MODULUS), MODULUS) for value in profile]


def mash_ratios(words):
    """mash11 with the words changing from cycle to cycle, word k entering on the
    k-th edge after reset, so its first LATENCY ratios are 8."""
    ratios = settled_ratios(words)[:max(len(words) - LATENCY, 0)]
    return np.concatenate((np.full(min(len(words), LATENCY), 8.0), ratios))


def settled_ratios(words):
    """The same once the pipeline has filled, ratio k from word k."""
    return np.array(settled_words(list(words)), dtype=float)


def python_ratios(n0, count, spread=SPREAD):
    """The triangle profile written here in Python, through the MASH."""
    return settled_ratios(words(n0, triangle(count), spread))


# RUNS

def run(blocks, n0, ratios, band=None):
    """The loop from its lock point at N0, the band as the search would choose."""
    frequency = n0 / blocks.ref_period
    band = loop.nearest_band(blocks, frequency) if band is None else band
    start = loop.lock_vctrl(blocks, band, frequency)
    return band, loop.run(blocks, band, ratios, start)


def spread_pct(record, n0, ref_period, skip=TRIANGLE_CYCLES, cycles=AVERAGE_CYCLES):
    """Peak-to-peak fall of the oscillator's average frequency, in percent of N0 x fref."""
    frequency = loop.running_mean(record.frequency[skip:], cycles)
    if frequency.size < TRIANGLE_CYCLES:
        raise ValueError("the record holds less than one triangle after the skip")
    return float((frequency.max() - frequency.min()) * ref_period / n0 * 100)


def envelope(record, n0, skip=TRIANGLE_CYCLES):
    """Oscillator phase at each REF edge against a carrier at N0 x fref, as a unit phasor."""
    phase = record.phase[skip:] - n0 * np.arange(skip, record.phase.size)
    return np.exp(2j * np.pi * phase)


def analyser(signal, sample_period, average, resolution=RESOLUTION):
    """Mean power a swept analyser with a Gaussian filter of the given -3 dB bandwidth
    sees at each frequency, for a signal sampled every sample_period. The filter's
    centre moves over the first average samples, which must be whole triangles so
    that every part of the sweep counts once. A unit tone reads 1 at its frequency."""
    sigma = math.sqrt(math.log(2)) / (2 * math.pi * resolution / 2) / sample_period
    half = int(math.ceil(4 * sigma))
    length = 2 * half + 1
    if signal.size < average + length:
        raise ValueError("the record is too short for the analyser's filter")
    window = np.exp(-0.5 * ((np.arange(length) - half) / sigma) ** 2)
    size = 1 << int(math.ceil(math.log2(8 * length)))
    starts = range(0, average, HOP)
    power = np.zeros(size)
    for start in starts:
        power += np.abs(np.fft.fft(signal[start:start + length] * window, size)) ** 2
    power /= len(starts) * window.sum() ** 2
    frequency = np.fft.fftfreq(size, sample_period)
    order = np.argsort(frequency)
    return frequency[order], power[order]


def peak_drop_db(spread_record, plain_record, n0, ref_period):
    """Peak of the spread spectrum below the unspread peak at the analyser's bandwidth."""
    average = 2 * TRIANGLE_CYCLES
    spread_peak = analyser(envelope(spread_record, n0), ref_period, average)[1].max()
    plain_peak = analyser(envelope(plain_record, n0), ref_period, average)[1].max()
    return float(10 * math.log10(plain_peak / spread_peak))


def figures(blocks, n0, ratios=None, periods=4):
    """spread_pct, peak_drop_db and the VCTRL range at N0."""
    count = periods * TRIANGLE_CYCLES
    if ratios is None:
        ratios = python_ratios(n0, count)
    ratios = np.asarray(ratios, dtype=float)[:count]
    if ratios.size < count:
        raise ValueError(f"{ratios.size} divider ratios, {count} needed")
    band, spread = run(blocks, n0, ratios)
    _, plain = run(blocks, n0, settled_ratios(words(n0, np.zeros(count))), band)
    vctrl = loop.running_mean(spread.vctrl[TRIANGLE_CYCLES:])
    return {
        "band": band,
        "spread_pct": spread_pct(spread, n0, blocks.ref_period),
        "peak_drop_db": peak_drop_db(spread, plain, n0, blocks.ref_period),
        "vctrl_min": float(vctrl.min()),
        "vctrl_max": float(vctrl.max()),
        "record": spread,
    }


# RTL PROFILE

WARM_UP = 64                  # sq_tri forms its step in 49 cycles after reset


def rtl_top(n0, count):
    ratio = round(n0 * MODULUS)
    return f"""`timescale 1ns/1ps
module spread_top;
    logic        clk_fb = 1'b0;
    logic        rst_n;
    logic        run = 1'b0;
    logic [3:0]  n_int;
    logic [23:0] fraction;
    logic [2:0]  p;
    integer      out;

    sq_tri triangle (.clk_fb(clk_fb), .rst_n(rst_n), .active(1'b1), .run(run),
                     .ratio(28'd{ratio}), .n_int(n_int), .fraction(fraction));
    sq_mash11 modulator (.clk_fb(clk_fb), .rst_n(rst_n), .n_int(n_int), .fraction(fraction), .p(p));

    always #5 clk_fb = ~clk_fb;

    initial begin
        out = $fopen("p.txt", "w");
        rst_n = 1'b0;
        #2 rst_n = 1'b1;
        repeat ({WARM_UP}) @(posedge clk_fb);
        #1 run = 1'b1;
        repeat ({count}) begin
            @(posedge clk_fb);
            #1 $fdisplay(out, "%0d", p);
        end
        $fclose(out);
        $finish;
    end
endmodule
"""


def rtl_ratios(n0, count, folder, rtl=None):
    """Divider ratios 8 + p from sq_tri and sq_mash11 in Icarus, the spread on from the
    first recorded cycle."""
    rtl = Path(rtl or Path(__file__).resolve().parents[1] / "rtl").resolve()
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "spread_top.sv").write_text(rtl_top(n0, count))
    (folder / "p.txt").unlink(missing_ok=True)
    sources = [str(folder / "spread_top.sv"), str(rtl / "sq_tri.sv"), str(rtl / "sq_mash11.sv")]
    for command in (["iverilog", "-g2012", "-o", "spread.vvp", *sources], ["vvp", "-n", "spread.vvp"]):
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
        if result.returncode != 0:
            raise RuntimeError(f"{command[0]} failed: {result.stderr.strip() or result.stdout.strip()}")
    values = read_p(folder / "p.txt")
    if len(values) != count:
        raise RuntimeError(f"{len(values)} p values from the RTL, {count} expected")
    return np.array(values, dtype=float) + 8
