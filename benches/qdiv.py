"""Quadrature spacing of sq_qdiv alone, clocked through kit inverters, one mismatch sample a run."""

import os
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import oscillator  # noqa: E402
import quad  # noqa: E402

FREQUENCY = 1.0e9
EDGE = 100e-12                # source edges ahead of the kit inverters
SOURCE_RESISTANCE = 50
RELEASE = 2.3e-9


def deck(header, netlist, vdd, frequency=FREQUENCY, release=RELEASE):
    step, _, _, stop = quad.timing(frequency, release)
    period = 1 / frequency
    high = period / 2 - EDGE
    return f"""* sq_qdiv clocked through kit inverters, with the serializer load
.include {header}
.include {netlist}
.include {oscillator.pdk_path('libs.ref', 'sky130_fd_sc_hd', 'spice', 'sky130_fd_sc_hd.spice')}

* SUPPLIES
* Vdd feeds sq_qdiv and its clock inverters, Vddl the reset buffer and the load.
Vdd vdd 0 {vdd}
Vddl vddl 0 {vdd}

* CLOCKS
* A differential source with {EDGE * 1e12:g} ps edges, each side through its
* source resistance and a matched pair of kit clock inverters. The first stage is
* clkinv_4, near the size of the clock buffer's split stage: with inv_2 there, its own
* mismatch between CK and CKB took qdiv_spacing to 10.003 ps at ss_125C_1v71.
Vck ck_src 0 pulse({vdd} 0 0 {EDGE:g} {EDGE:g} {high:.6g} {period:.6g})
Vckb ckb_src 0 pulse(0 {vdd} 0 {EDGE:g} {EDGE:g} {high:.6g} {period:.6g})
Rck ck_src ck_in {SOURCE_RESISTANCE}
Rckb ckb_src ckb_in {SOURCE_RESISTANCE}
Xck1 ck_in 0 0 vdd vdd ck_mid sky130_fd_sc_hd__clkinv_4
Xck2 ck_mid 0 0 vdd vdd ck sky130_fd_sc_hd__clkinv_8
Xckb1 ckb_in 0 0 vdd vdd ckb_mid sky130_fd_sc_hd__clkinv_4
Xckb2 ckb_mid 0 0 vdd vdd ckb sky130_fd_sc_hd__clkinv_8
cw_ck_60um ck 0 6f
cw_ckb_60um ckb 0 6f

* QUADRATURE DIVIDER
{quad.reset_source(release, vdd)}
Xqdiv vdd 0 ck ckb rstb i q ib qb sq_qdiv

* SERIALIZER LOAD
{quad.serializer_load()}

{quad.control(step, stop)}
"""


def main():
    env = quad.environment("qdiv")
    started = time.monotonic()
    folder = Path(env["SIGNOFF_DIR"])
    vdd, temp = float(env["SIGNOFF_VDD"]), float(env["SIGNOFF_TEMP"])
    _, start, stop, _ = quad.timing(FREQUENCY, RELEASE)
    try:
        quad.ngspice(folder, "qdiv", deck(env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], vdd), temp,
                     ["phases.txt"])
        figures = quad.measure(folder, vdd, start, stop)
    except (quad.BenchError, quad.phase_measure.PhaseError) as error:
        print(f"qdiv: {error}", file=sys.stderr)
        return 1
    print(f"# {env['SIGNOFF_CORNER']} seed {os.environ.get('SIGNOFF_SEED', 'none')}: "
          f"{figures['cycles']} output cycles, worst spacing {figures['worst_spacing']}")
    quad.print_figures(figures, quad.SPACING_FIGURES + ["err_worst_ps"] + quad.DUTY_FIGURES
                       + ["period_ps"])
    print(f"bench_minutes = {(time.monotonic() - started) / 60:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
