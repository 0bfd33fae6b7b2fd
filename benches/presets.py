"""Lock-point presets of the transistor loop from its own block measurements."""

import math

import numpy as np

REF_PERIOD = 10e-9
SEARCH_DIVIDE = 15
SEARCH_CYCLES = 128
BANDS = 64


class PresetError(RuntimeError):
    pass


# BAND SEARCH
# The same trials and decisions as rtl/sq_bandsearch.sv, with the FB count of
# a trial taken as the whole edges that fit in 128 reference cycles.

def trial_count(frequency):
    return math.floor(frequency * SEARCH_CYCLES * REF_PERIOD / SEARCH_DIVIDE)


def trial_error(frequency, n0):
    """The search's error in units of N: 15 x count / 128 less N0."""
    return SEARCH_DIVIDE * trial_count(frequency) / SEARCH_CYCLES - n0


def search(frequency_at_vmid, n0):
    """Band the search keeps for N0, and its trials as (band, frequency) pairs.

    frequency_at_vmid(band) runs one trial. Frequency falls as the code rises,
    so a trial that runs fast keeps its bit."""
    trials = []

    def trial(band):
        frequency = frequency_at_vmid(band)
        trials.append((band, frequency))
        return trial_error(frequency, n0)

    code, band = 0, 32
    for step in range(6):
        error = trial(band)
        fast = error > 0
        if fast:
            code = band
        if step == 5:
            last, kept = band, abs(error)
            band = (62 if band == 63 else band + 1) if fast else (band - 1) % BANDS
        else:
            band = (band if fast else code) | (16 >> step)
    if abs(trial(band)) >= kept:
        band = last
    return band, trials


# LOCK POINT

def lock_point(points, target):
    """VCTRL and VREG where the band's curve through the measured points gives target.

    points: dicts with vctrl, frequency and vreg, at least three, from one band."""
    if len(points) < 3:
        raise PresetError(f"{len(points)} points, the lock point needs three")
    vctrl = np.array([point["vctrl"] for point in points])
    frequency = np.array([point["frequency"] for point in points])
    vreg = np.array([point["vreg"] for point in points])
    order = np.argsort(vctrl)
    vctrl, frequency, vreg = vctrl[order], frequency[order], vreg[order]
    if np.any(np.diff(frequency) <= 0):
        raise PresetError("the band's frequency does not rise with VCTRL over the points")
    if not frequency[0] <= target <= frequency[-1]:
        raise PresetError(f"{target / 1e9:.4f} GHz lies outside the points' "
                          f"{frequency[0] / 1e9:.4f} to {frequency[-1] / 1e9:.4f} GHz")
    curve = np.polyfit(vctrl, frequency, 2)
    roots = np.roots(curve - np.array([0, 0, target]))
    inside = [root.real for root in roots
              if abs(root.imag) < 1e-9 and vctrl[0] - 1e-9 <= root.real <= vctrl[-1] + 1e-9]
    if len(inside) != 1:
        raise PresetError("the fitted curve does not cross the target once inside the points")
    lock = float(inside[0])
    return lock, float(np.interp(lock, vctrl, vreg))


def predicted_vctrl(vmid, frequency_at_vmid, target, share_per_volt):
    """First guess of the lock point from the VMID trial and a nominal gain as a share per volt."""
    return vmid + (target / frequency_at_vmid - 1) / share_per_volt


def bracket(measure, band, centre, target, span, low=0.45, high=1.25, tries=4):
    """Three points of band at centre and span either side, moved by two spans
    towards the target until their frequencies straddle it.

    measure takes [(band, vctrl)] and returns dicts with vctrl and frequency."""
    for _ in range(tries):
        centre = min(max(centre, low + span), high - span)
        points = measure([(band, centre + offset) for offset in (-span, 0.0, span)])
        frequencies = [point["frequency"] for point in points]
        if min(frequencies) <= target <= max(frequencies):
            return points
        upward = target > max(frequencies)
        if (upward and centre >= high - span) or (not upward and centre <= low + span):
            break
        centre += 2 * span if upward else -2 * span
    raise PresetError(f"band {band} does not reach {target / 1e9:.4f} GHz inside "
                      f"{low:g} to {high:g} V")
