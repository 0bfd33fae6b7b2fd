"""Model header for a corner, in the form that signoff writes for its own runs."""

import argparse
import os
import sys

CORNERS = {
    "tt_27C_1v80": ("tt", 1.80, 27, "typical", "typical"),
    "ss_125C_1v71": ("ss", 1.71, 125, "high", "high"),
    "ff_n40C_1v89": ("ff", 1.89, -40, "low", "low"),
}

PROCESSES = ("tt", "ss", "ff", "sf", "fs")
LEVELS = {"typical": "nom", "high": "high", "low": "low"}

MODEL_FILES = [
    "parameters_fet_{process}.spice",
    "parameters_res_{resn}.spice",
    "parameters_cap_{capn}.spice",
    "models_global.spice",
    "models_fet.spice",
    "models_bjt.spice",
    "models_diodes.spice",
    "models_resistors.spice",
    "models_capacitors.spice",
]


def header(corner, temp=None):
    process, vdd, corner_temp, res, cap = CORNERS[corner]
    return crossing(corner, process, vdd, corner_temp if temp is None else temp, res, cap)


def crossing(name, process, vdd, temp, res, cap):
    """Header for any process, supply, temperature and passive corner, under its own name."""
    if process not in PROCESSES:
        raise ValueError(f"process {process!r} is not one of {', '.join(PROCESSES)}")
    for part, level in (("res", res), ("cap", cap)):
        if level not in LEVELS:
            raise ValueError(f"{part} {level!r} is not one of {', '.join(LEVELS)}")
    # The kit's legacy rescap files pair typical with typical only.
    if (res == "typical") != (cap == "typical"):
        raise ValueError(f"res {res} with cap {cap}: the kit has no rescap file for a typical "
                         "passive beside a low or high one")
    combined = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "combined")
    lines = [f"* {name}"]
    lines += [f".param {parameter}={value}" for parameter, value in (
        ("MC_MM_SWITCH", 0), ("MC_PR_SWITCH", 0), ("corner_factor", 1),
        ("process_mc_factor", 1), ("mismatch_factor", 1))]
    for model in MODEL_FILES:
        model = model.format(process=process, resn=LEVELS[res], capn=LEVELS[cap])
        lines.append(f".include {combined}/continuous/{model}")
    lines.append(f".include {combined}/corners/{process}.spice")
    lines.append(f".include {combined}/corners/{process}/specialized_cells.spice")
    lines.append(f".include {combined}/rescap/res_{res}__cap_{cap}.spice")
    lines.append(f".include {combined}/rescap/res_{res}__cap_{cap}__lin.spice")
    lines.append(f".temp {temp}")
    lines.append(f".param vdd={vdd}")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="A named corner, optionally at another temperature, or a crossing under a "
                    "new name with --process, --vdd, --res, --cap and its temperature.")
    parser.add_argument("corner")
    parser.add_argument("temp", nargs="?", type=float)
    parser.add_argument("--process", choices=PROCESSES)
    parser.add_argument("--vdd", type=float)
    parser.add_argument("--res", choices=LEVELS)
    parser.add_argument("--cap", choices=LEVELS)
    args = parser.parse_args(argv)
    given = [args.process, args.vdd, args.res, args.cap]
    if not any(value is not None for value in given):
        if args.corner not in CORNERS:
            parser.error(f"{args.corner} is not a named corner; a crossing needs --process, "
                         "--vdd, --res, --cap and a temperature")
        sys.stdout.write(header(args.corner, args.temp))
        return 0
    if any(value is None for value in given) or args.temp is None:
        parser.error("a crossing needs --process, --vdd, --res, --cap and a temperature")
    try:
        sys.stdout.write(crossing(args.corner, args.process, args.vdd, args.temp, args.res, args.cap))
    except ValueError as error:
        parser.error(str(error))
    return 0


if __name__ == "__main__":
    sys.exit(main())
