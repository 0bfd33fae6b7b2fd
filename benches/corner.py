"""Model header for a corner, in the form that signoff writes for its own runs."""

import os
import sys

CORNERS = {
    "tt_27C_1v80": ("tt", 1.80, 27, "typical", "typical"),
    "ss_125C_1v71": ("ss", 1.71, 125, "high", "high"),
    "ff_n40C_1v89": ("ff", 1.89, -40, "low", "low"),
}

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
    temp = corner_temp if temp is None else temp
    combined = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "combined")
    level = {"typical": "nom", "high": "high", "low": "low"}
    lines = [f"* {corner}"]
    lines += [f".param {name}={value}" for name, value in (
        ("MC_MM_SWITCH", 0), ("MC_PR_SWITCH", 0), ("corner_factor", 1),
        ("process_mc_factor", 1), ("mismatch_factor", 1))]
    for name in MODEL_FILES:
        name = name.format(process=process, resn=level[res], capn=level[cap])
        lines.append(f".include {combined}/continuous/{name}")
    lines.append(f".include {combined}/corners/{process}.spice")
    lines.append(f".include {combined}/corners/{process}/specialized_cells.spice")
    lines.append(f".include {combined}/rescap/res_{res}__cap_{cap}.spice")
    lines.append(f".include {combined}/rescap/res_{res}__cap_{cap}__lin.spice")
    lines.append(f".temp {temp}")
    lines.append(f".param vdd={vdd}")
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    sys.stdout.write(header(*sys.argv[1:2], *(float(t) for t in sys.argv[2:3])))
