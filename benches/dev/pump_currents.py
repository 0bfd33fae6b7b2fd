"""sq_bias and sq_cp on transistors: up and down currents by code, VCTRL and temperature end, and Icp x R1."""

import argparse
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))

import pump_code  # noqa: E402
from pump import PumpError, parse_results  # noqa: E402

CORNERS = {"tt_27C_1v80": 1.80, "ss_125C_1v71": 1.71, "ff_n40C_1v89": 1.89}
ENDS = (-40, 125)
VCTRL_POINTS = (0.45, 0.85, 1.25)
CODES = (0, 3)
SERIES_OHMS = 10
FILTER_FREQUENCY = 100e6                # R1 C1 is about 0.5 us, so C1 is a short here
MISMATCH_LIMIT = 0.02
LEAKAGE_LIMIT = 1e-9

# signoff's own start-up lines, without which ngspice reads the kit's netlists differently
SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""


# DECK

def deck(corner, temperature, build, codes=CODES, vctrl_points=VCTRL_POINTS):
    vdd = CORNERS[corner]
    runs = []

    # held sides, one operating point each
    for code in codes:
        for index, vctrl in enumerate(vctrl_points):
            for side, up, dn in (("up", 1, 0), ("dn", 0, 1)):
                runs.append(f"""alterparam code1={code >> 1}
alterparam code0={code & 1}
alterparam vc={vctrl}
alterparam up={up}
alterparam dn={dn}
reset
op
echo RESULT {side}_{code}_{index} $&i(vset)
echo RESULT supply_{side}_{code}_{index} $&i(vdd_cp)""")

    # both sides off, for leakage
    for index, vctrl in enumerate(vctrl_points):
        runs.append(f"""alterparam code1=1
alterparam code0=1
alterparam vc={vctrl}
alterparam up=0
alterparam dn=0
reset
op
echo RESULT leak_{index} $&i(vset)
echo RESULT bias_supply $&i(vdd_bias)
echo RESULT ib_cp $&i(vib)""")

    # R1 from the filter's real part at one frequency
    runs.append(f"""ac lin 1 {FILTER_FREQUENCY:g} {FILTER_FREQUENCY:g}
let conductance = real(-i(vlf))
let susceptance = imag(-i(vlf))
echo RESULT filter_conductance $&conductance
echo RESULT filter_susceptance $&susceptance""")
    control = "\n\n".join(runs)

    return f"""* sq_bias and sq_cp at {corner}, {temperature} C
.include {ROOT / 'build' / 'corner' / (corner + '.spice')}
.temp {temperature}
.include {build / 'sc_hd.spice'}
.include {build / 'sq_bias.spice'}
.include {build / 'sq_cp.spice'}
.include {build / 'sq_lf.spice'}
.param vc=0.85 up=0 dn=0 code1=0 code0=0

* SUPPLIES AND ENABLE
Vdd vdd 0 {vdd}
Vdd_bias vdd_bias 0 {vdd}
Vdd_cp vdd_cp 0 {vdd}
Ven en_src 0 {vdd}
Xen en_src 0 0 vdd vdd en sky130_fd_sc_hd__buf_2

* STATIC DRIVES THROUGH KIT CELLS
Vup up_src 0 {{up*{vdd}}}
Xup1 up_src 0 0 vdd vdd up sky130_fd_sc_hd__buf_2
Xup2 up 0 0 vdd vdd upb sky130_fd_sc_hd__inv_2
Vdn dn_src 0 {{dn*{vdd}}}
Xdn1 dn_src 0 0 vdd vdd dn sky130_fd_sc_hd__buf_2
Xdn2 dn 0 0 vdd vdd dnb sky130_fd_sc_hd__inv_2
Vhold hold_src 0 0
Xhold hold_src 0 0 vdd vdd hold sky130_fd_sc_hd__buf_2
Vcode1 code1_src 0 {{code1*{vdd}}}
Xcode1 code1_src 0 0 vdd vdd pc1 sky130_fd_sc_hd__buf_2
Vcode0 code0_src 0 {{code0*{vdd}}}
Xcode0 code0_src 0 0 vdd vdd pc0 sky130_fd_sc_hd__buf_2

* BIAS, OTHER SINKS TIED TO THE SUPPLY
Xbias vdd_bias 0 en ib_cp_pin ib_ldo ib_vco vref vmid sq_bias
Vib ib_cp ib_cp_pin 0
Rldo vdd ib_ldo 10k
Rvco vdd ib_vco 10k

* DEVICE UNDER TEST, VCTRL HELD THROUGH A SMALL RESISTOR
Xcp vdd_cp 0 up upb dn dnb ib_cp hold vmid vctrl pc1 pc0 sq_cp
Vset vset 0 {{vc}}
Rset vctrl vset {SERIES_OHMS}

* FILTER ALONE
Vlf lf 0 dc 0.85 ac 1
Xlf lf 0 sq_lf

* WIRES BETWEEN BLOCKS
cw_vctrl_100um vctrl 0 10f
cw_vmid_150um vmid 0 15f
cw_ib_cp_150um ib_cp 0 15f

.control
set num_threads=1
set numdgt=10

{control}

echo RESULT done 1
quit
.endc
.end
"""


# RESULTS

def held_currents(values, codes=CODES, count=len(VCTRL_POINTS)):
    """Up and down currents by (code, point), both positive, from the held source's current.

    Vset's current flows into its positive node, so an up current reads positive and a down
    current negative; a side that pushes the wrong way fails."""
    currents = {}
    for code in codes:
        for index in range(count):
            up = values[f"up_{code}_{index}"]
            dn = -values[f"dn_{code}_{index}"]
            if up <= 0 or dn <= 0:
                raise PumpError(f"code {code}, point {index}: up {up:.4g} A, down {dn:.4g} A, "
                                "a side pushes the wrong way")
            currents[code, index] = (up, dn)
    return currents


def mismatch(i_up, i_dn):
    """Up minus down over their mean."""
    return 2 * (i_up - i_dn) / (i_up + i_dn)


def filter_resistance(conductance, susceptance, frequency=FILTER_FREQUENCY):
    """R1 from the filter's admittance far above its zero, where C1 is a short.

    Y = s C2 + 1 / (R1 + 1 / (s C1)), so the real part is 1 / (R1 (1 + 1 / (omega R1 C1)^2)),
    1/R1 within 1e-5 at 100 MHz with R1 C1 near 0.5 us. Both parts must be positive, as they
    are for R1 + C1 beside C2."""
    if not (conductance > 0 and susceptance > 0):
        raise PumpError(f"filter admittance {conductance:.4g} + j {susceptance:.4g} S "
                        "is not R1 + C1 beside C2")
    return 1 / conductance


def code_ratio(currents, codes=CODES):
    """Current at the highest code over the lowest, against (6 + code) units, from the
    mean of up and down at every point."""
    low, high = min(codes), max(codes)
    means = {code: sum(sum(currents[code, index]) / 2 for index in range(len(VCTRL_POINTS)))
             for code in (low, high)}
    return means[high] / means[low], pump_code.units(high) / pump_code.units(low)


def worst(values):
    """The value of largest magnitude, its sign kept."""
    return max(values, key=abs)


# RUN

def measure(corner, temperature, folder, build):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    path = folder / "pump.spice"
    path.write_text(deck(corner, temperature, build))
    started = time.monotonic()
    with open(folder / "pump.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, stdout=log,
                                stderr=subprocess.STDOUT)
    seconds = time.monotonic() - started
    text = (folder / "pump.log").read_text()
    if result.returncode != 0:
        raise PumpError(f"ngspice exited {result.returncode}, see {folder}/pump.log")
    errors = [line for line in text.splitlines() if line.lstrip().lower().startswith("error")]
    if errors:
        raise PumpError(f"ngspice: {errors[0].strip()}, see {folder}/pump.log")

    count = len(VCTRL_POINTS)
    names = ["done", "bias_supply", "ib_cp", "filter_conductance", "filter_susceptance"]
    names += [f"{kind}_{code}_{index}" for code in CODES for index in range(count)
              for kind in ("up", "dn", "supply_up", "supply_dn")]
    names += [f"leak_{index}" for index in range(count)]
    values = parse_results(text, names)
    currents = held_currents(values)
    r1 = filter_resistance(values["filter_conductance"], values["filter_susceptance"])
    return {
        "currents": currents,
        "r1": r1,
        "ib_cp": values["ib_cp"],
        "leakage": worst([values[f"leak_{index}"] for index in range(count)]),
        "bias_supply": -values["bias_supply"],
        "pump_supply": max(-values[f"supply_{side}_{code}_{index}"] for side in ("up", "dn")
                           for code in CODES for index in range(count)),
        "seconds": seconds,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", choices=sorted(CORNERS), action="append")
    parser.add_argument("--build", default=str(ROOT / "build"),
                        help="folder of the leaf netlists and sc_hd.spice")
    parser.add_argument("--folder", default=".")
    parser.add_argument("--temperature", type=float, action="append",
                        help="C, in place of both ends")
    args = parser.parse_args(argv)
    corners = args.corner or list(CORNERS)
    ends = tuple(args.temperature or ENDS)
    build = Path(args.build).resolve()

    results = {}
    for corner in corners:
        for temperature in ends:
            results[corner, temperature] = measure(
                corner, temperature, Path(args.folder, f"{corner}_{temperature:g}C"), build)

    failed = False
    print("| corner | end | code | VCTRL | up (uA) | down (uA) | mismatch |")
    print("|---|---|---|---|---|---|---|")
    for (corner, temperature), result in results.items():
        for code in CODES:
            for index, vctrl in enumerate(VCTRL_POINTS):
                up, dn = result["currents"][code, index]
                error = mismatch(up, dn)
                failed |= abs(error) > MISMATCH_LIMIT
                print(f"| {corner} | {temperature:g} C | {code} | {vctrl:.2f} V | {up * 1e6:.2f} "
                      f"| {dn * 1e6:.2f} | {100 * error:+.2f}% |")

    print()
    print("| corner | end | IB_CP (uA) | R1 (kOhm) | Icp x R1 at code 0 (mV) | code 3 over 0 | "
          "leakage (pA) | pump supply (uA) | bias supply (uA) |")
    print("|---|---|---|---|---|---|---|---|---|")
    products = {}
    for (corner, temperature), result in results.items():
        up, dn = result["currents"][0, VCTRL_POINTS.index(0.85)]
        products[corner, temperature] = (up + dn) / 2 * result["r1"]
        ratio, wanted = code_ratio(result["currents"])
        failed |= abs(result["leakage"]) > LEAKAGE_LIMIT
        print(f"| {corner} | {temperature:g} C | {result['ib_cp'] * 1e6:.3f} | "
              f"{result['r1'] / 1e3:.3f} | {products[corner, temperature] * 1e3:.2f} | "
              f"{ratio:.4f} ({wanted:.4f}) | {result['leakage'] * 1e12:.1f} | "
              f"{result['pump_supply'] * 1e6:.1f} | {result['bias_supply'] * 1e6:.1f} |")

    print()
    if ends == ENDS:
        print("| corner | Icp at 125 C over -40 C | Icp x R1 at 125 C over -40 C |")
        print("|---|---|---|")
        for corner in corners:
            cold, hot = (results[corner, end] for end in ENDS)
            index = VCTRL_POINTS.index(0.85)
            icp = [sum(result["currents"][0, index]) / 2 for result in (cold, hot)]
            print(f"| {corner} | {icp[1] / icp[0]:.3f} | "
                  f"{products[corner, 125] / products[corner, -40]:.3f} |")
    for temperature in ends:
        spread = [products[corner, temperature] for corner in corners]
        print(f"Icp x R1 at {temperature:g} C over corners: {min(spread) * 1e3:.2f} to "
              f"{max(spread) * 1e3:.2f} mV, {100 * (max(spread) / min(spread) - 1):.2f}%")
    minutes = sum(result["seconds"] for result in results.values()) / 60
    print(f"minutes = {minutes:.2f}")
    print("result = " + ("FAIL" if failed else "pass"))
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
