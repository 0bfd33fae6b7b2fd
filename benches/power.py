"""Power in lock: sq_core on transistors over 20 reference cycles from the loop's own lock
point, and sq_logic's routed netlist with the activity of a locked, spreading loop."""

import argparse
import math
import os
import re
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "tb"))

import cosim  # noqa: E402
import loop_measure  # noqa: E402
import power_activity  # noqa: E402
import transistor_loop as loop_bench  # noqa: E402
from mash import mash11  # noqa: E402
from quad import environment  # noqa: E402

CYCLES = 20
STEP = "5p"                   # the check run's own steps
NAMES = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_VDD")

# ANALOG
CORE = ROOT / "spice" / "sq_core.spice"
METERED = "sq_core_metered"
REGULATOR = "sq_ldo"          # drives VREG, so the ring's share is taken out of its own
RECORD = "power.dat"

# LOGIC
FLOW_RESULTS = ROOT / "build" / "flow" / "results" / "sky130hd" / "sq_logic" / "base"
ROUTED = FLOW_RESULTS / "6_final.v"
PARASITICS = FLOW_RESULTS / "6_final.spef"
SYNTHESISED = ROOT / "build" / "logic" / "sq_logic.v"
LIBERTY = ("sky130A", "libs.ref", "sky130_fd_sc_hd", "lib", "sky130_fd_sc_hd__tt_025C_1v80.lib")
# PCLK runs at the logic bench's 40 MHz with the bus idle; FB is locked to REF on average.
CLOCKS = {"clk_ref": 10.0, "clk_fb": 10.0, "pclk": 25.0}          # ns
GROUPS = ("Sequential", "Combinational", "Clock", "Macro", "Pad")
UNANNOTATED_LIMIT = 0.01


class PowerError(RuntimeError):
    pass


# METERED CORE
# A 0 V source sits in series with every block's VDD, and with the VREG input of every
# block that the regulator feeds, inside a copy of sq_core written here at run time.

def logical_lines(text):
    """SPICE lines with their continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise PowerError("a continuation line opens the netlist")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def core_parts(text, name="sq_core"):
    """Ports, instances (name, nodes, subcircuit) and other element lines of a subcircuit."""
    lines = logical_lines(text)
    heads = [index for index, line in enumerate(lines)
             if line.lower().split()[:2] == [".subckt", name.lower()]]
    if len(heads) != 1:
        raise PowerError(f"{len(heads)} definitions of {name}")
    head = heads[0]
    ends = next((index for index in range(head + 1, len(lines))
                 if lines[index].lower().startswith(".ends")), None)
    if ends is None:
        raise PowerError(f"{name} has no .ends")
    ports = lines[head].split()[2:]
    instances, others = [], []
    for line in lines[head + 1:ends]:
        fields = line.split()
        if fields[0].lower().startswith("x"):
            instances.append((fields[0], fields[1:-1], fields[-1]))
        else:
            others.append(line)
    if not instances:
        raise PowerError(f"{name} holds no instance")
    return ports, instances, others


def block_name(subcircuit):
    return subcircuit.lower().removeprefix("sq_")


def metered_core(text, regulator=REGULATOR):
    """The metered copy of sq_core and its meters (source, block, net)."""
    ports, instances, others = core_parts(text)
    upper = {port.upper() for port in ports}
    if not {"VDD", "VREG"} <= upper:
        raise PowerError("sq_core has no VDD or VREG port")
    if not any(subcircuit.lower() == regulator for _, _, subcircuit in instances):
        raise PowerError(f"sq_core holds no {regulator}")
    lines = [f".subckt {METERED} {' '.join(ports)}"]
    meters = []
    for instance, nodes, subcircuit in instances:
        metered = []
        for node in nodes:
            net = node.lower()
            feeds = net == "vdd" or (net == "vreg" and subcircuit.lower() != regulator)
            if feeds:
                meter_node = f"meter_{net}_{instance.lower()}"
                source = f"vmeter_{net}_{instance.lower()}"
                if source not in [meter["source"] for meter in meters]:
                    lines.append(f"{source} {node} {meter_node} 0")
                    meters.append({"source": source, "block": block_name(subcircuit), "net": net})
                node = meter_node
            metered.append(node)
        lines.append(f"{instance} {' '.join(metered)} {subcircuit}")
    if not any(meter["net"] == "vdd" for meter in meters):
        raise PowerError("no block of sq_core takes VDD")
    lines += others + [".ends"]
    return "\n".join(lines) + "\n", meters


def vectors(meters):
    return ["v(vdd)", "v(VREG)", "i(Vdd)"] + [f"i(v.xcore.{meter['source']})" for meter in meters]


def metered_control(stop, meters):
    """The check run's transient, which also saves and writes the supplies and meters."""
    text = cosim.loop_control(stop, loop_bench.MAX_STEP, STEP)
    save, end = "save v(REF) v(FB) v(VCTRL)\n", "quit\n"
    if text.count(save) != 1 or text.count(end) != 1:
        raise PowerError("the loop decks' control block has changed its save or quit line")
    names = " ".join(vectors(meters))
    text = text.replace(save, f"{save}save {names}\n")
    return text.replace(end, f"wrdata {RECORD} {names}\n{end}")


# MEASUREMENT

def read_power_record(path, meters):
    """Time, the supplies (vdd, vreg), the supply source's current (supply) and each
    meter's current from the power record."""
    names = ["vdd", "vreg", "supply"] + [meter["source"] for meter in meters]
    try:
        return loop_measure.read_wrdata(path, names)
    except loop_measure.RecordError as error:
        raise PowerError(str(error)) from error


def cycle_window(time_axis, ref, vdd, cycles=CYCLES, period=loop_bench.REF_PERIOD):
    """First REF edge of the record and the edge cycles later."""
    edges = loop_measure.rising_edges(time_axis, ref, vdd / 2)
    if edges.size < cycles + 1:
        raise PowerError(f"{edges.size} REF edges in the record, {cycles + 1} needed")
    start, stop = float(edges[0]), float(edges[cycles])
    if abs(stop - start - cycles * period) > 0.01 * period:
        raise PowerError(f"{cycles} REF cycles span {(stop - start) * 1e9:.4g} ns")
    return start, stop


def average_power(time_axis, voltage, current, start, stop):
    try:
        return loop_measure.window_mean(time_axis, voltage * current, start, stop)
    except loop_measure.RecordError as error:
        raise PowerError(str(error)) from error


def meter_powers(time_axis, columns, meters, start, stop):
    return {meter["source"]: average_power(time_axis, columns[meter["net"]],
                                           columns[meter["source"]], start, stop)
            for meter in meters}


def block_powers(meters, powers, regulator=block_name(REGULATOR)):
    """Each block's power (W). The regulator's is its VDD power less what it delivers on
    VREG, which is charged to the blocks that draw it."""
    blocks = {}
    for meter in meters:
        blocks[meter["block"]] = blocks.get(meter["block"], 0.0) + powers[meter["source"]]
    if regulator not in blocks:
        raise PowerError(f"no meter on the regulator {regulator}")
    blocks[regulator] -= sum(powers[meter["source"]] for meter in meters if meter["net"] == "vreg")
    for block, power in blocks.items():
        if not math.isfinite(power) or power <= 0:
            raise PowerError(f"{block} takes {power * 1e3:.4g} mW, so a meter or the record is wrong")
    return blocks


# ANALOG RUN

def analog_power(env, folder, log=print):
    """Block powers over CYCLES reference cycles from the check run's start, and the run's
    lock figures."""
    vdd = float(env["SIGNOFF_VDD"])
    try:
        cosim.stage(folder)
    except cosim.CosimError as error:
        raise PowerError(str(error)) from error
    started = time.monotonic()
    try:
        preset = loop_bench.measure_presets(env, folder, log=log)
    except (RuntimeError, ValueError, OSError) as error:
        raise PowerError(f"presets: {error}") from error
    presets_minutes = (time.monotonic() - started) / 60

    # start as the check run starts: a pre-run finds the FB edge that REF leads
    started = time.monotonic()
    loop_bench.ngspice(folder, "check_prerun",
                       loop_bench.deck(env, preset, loop_bench.CHECK_PRERUN, 2e-9,
                                       loop_bench.CHECK_PRERUN))
    ref_delay, pfd_on = loop_bench.reference_timing(folder, vdd, loop_bench.CHECK_SETTLE)
    stop = float(f"{ref_delay + (CYCLES + 0.5) * loop_bench.REF_PERIOD:.4e}")

    core_text, meters = metered_core(CORE.read_text())
    core_path = Path(folder, f"{METERED}.spice")
    core_path.write_text(core_text)
    loop_bench.ngspice(folder, "power",
                       loop_bench.deck(env, preset, stop, ref_delay, pfd_on, STEP, loop_bench.MAX_STEP,
                                       core=METERED, includes=(core_path,),
                                       control=metered_control(stop, meters)))
    time_axis, columns = loop_bench.read_record(folder, stop)

    # the loop must count as in lock over the window
    try:
        lock = loop_measure.check_figures(
            time_axis, columns["ref"], columns["fb"], columns["vctrl"], vdd, loop_bench.N0,
            loop_bench.REF_PERIOD, ref_delay + loop_bench.INVERTER_DELAY, CYCLES,
            mash11(loop_bench.N0, 400), loop_bench.N0 / loop_bench.REF_PERIOD)
    except loop_measure.RecordError as error:
        raise PowerError(f"lock over the window: {error}") from error
    if lock["count_diff"] != 0 or lock["mash_errors"] != 0:
        raise PowerError(f"the loop miscounts over the window (count {lock['count_diff']}, "
                         f"{lock['mash_errors']} modulator errors), so it is not in lock")

    start, end = cycle_window(time_axis, columns["ref"], vdd)
    record_time, record = read_power_record(Path(folder, RECORD), meters)
    powers = meter_powers(record_time, record, meters, start, end)
    # The REF receiver, the kit buffers that carry P into sq_fbdiv and the other bench
    # sources are not the IP's. They hang on the same supply outside every meter, so they
    # are left out of the total and printed apart.
    supplied = -average_power(record_time, record["vdd"], record["supply"], start, end)
    metered = sum(powers[meter["source"]] for meter in meters if meter["net"] == "vdd")
    return {"blocks": block_powers(meters, powers), "preset": preset, "window": (start, end),
            "bench_sources": supplied - metered,
            "vreg": loop_measure.window_mean(record_time, record["vreg"], start, end),
            "frequency_error_ppm": lock["frequency_error_ppm"],
            "run_minutes": (time.monotonic() - started) / 60, "presets_minutes": presets_minutes}


# LOGIC

def logic_netlist(synthesised=False):
    """The routed netlist and its parasitics, or for development the synthesised one."""
    if synthesised:
        if not SYNTHESISED.is_file():
            raise PowerError(f"{SYNTHESISED} is missing; make synth writes it")
        return SYNTHESISED, None
    for path in (ROUTED, PARASITICS):
        if not path.is_file():
            raise PowerError(f"{path} is missing: the stock flow's routed netlist and its "
                             "parasitics are needed")
    return ROUTED, PARASITICS


def braced(path):
    text = str(path)
    if any(character in text for character in "{}"):
        raise PowerError(f"{text}: a path with braces cannot be given to the timer")
    return "{" + text + "}"


def sta_script(liberty, netlist, parasitics, vcd, scope):
    lines = [f"read_liberty {braced(liberty)}", f"read_verilog {braced(netlist)}",
             "link_design sq_logic"]
    if parasitics is not None:
        lines.append(f"read_spef {braced(parasitics)}")
    lines += [f"create_clock -name {name} -period {period:g} [get_ports {name}]"
              for name, period in CLOCKS.items()]
    lines += [f"read_vcd -scope {scope} {braced(vcd)}", "report_activity_annotation",
              "report_power -digits 6"]
    return "\n".join(lines) + "\n"


def parse_report_power(text):
    """Group and total powers (W) of OpenSTA's report_power, each as internal, switching,
    leakage and total."""
    lines = text.splitlines()
    header = next((index for index, line in enumerate(lines)
                   if line.split()[:5] == ["Group", "Internal", "Switching", "Leakage", "Total"]), None)
    if header is None or header + 1 >= len(lines) or "(Watts)" not in lines[header + 1]:
        raise PowerError("no report_power table in Watts")
    rows = {}
    for line in lines[header + 2:]:
        fields = line.split()
        if not fields or set(line.strip()) <= {"-"}:
            continue
        if fields[0] not in (*GROUPS, "Total"):
            if fields[0].endswith("%") and "Total" in rows:
                break
            raise PowerError(f"report_power: unexpected line {line.strip()!r}")
        if fields[0] in rows:
            raise PowerError(f"report_power: {fields[0]} twice")
        try:
            values = [float(field) for field in fields[1:5]]
        except ValueError:
            raise PowerError(f"report_power: unparsed row {line.strip()!r}") from None
        if len(values) != 4 or not all(math.isfinite(value) and value >= 0 for value in values):
            raise PowerError(f"report_power: row {line.strip()!r} does not hold four powers")
        rows[fields[0]] = dict(zip(("internal", "switching", "leakage", "total"), values))
        if fields[0] == "Total":
            break
    missing = [name for name in (*GROUPS, "Total") if name not in rows]
    if missing:
        raise PowerError(f"report_power: no {', '.join(missing)} row")
    total = rows["Total"]
    parts = total["internal"] + total["switching"] + total["leakage"]
    groups = sum(rows[name]["total"] for name in GROUPS)
    for name, value in (("its parts", parts), ("the groups", groups)):
        if not math.isclose(value, total["total"], rel_tol=1e-3, abs_tol=1e-12):
            raise PowerError(f"report_power: total {total['total']:.6g} W is not the sum of "
                             f"{name}, {value:.6g} W")
    if total["total"] <= 0:
        raise PowerError("report_power: no power")
    return rows


def parse_annotation(text):
    """Pins annotated from the VCD and pins left unannotated."""
    found = {}
    for key in ("vcd", "unannotated"):
        match = re.search(rf"^{key}\s+(\d+)\s*$", text, re.MULTILINE)
        if not match:
            raise PowerError(f"report_activity_annotation: no {key} count")
        found[key] = int(match.group(1))
    if found["vcd"] == 0:
        raise PowerError("no pin was annotated from the VCD")
    return found["vcd"], found["unannotated"]


def logic_power(folder, netlist, parasitics, vcd, scope):
    """Power of sq_logic (W) from OpenSTA at the kit's typical Liberty, with its report."""
    liberty = Path(os.environ.get("PDK_ROOT", ""), *LIBERTY)
    if not liberty.is_file():
        raise PowerError(f"{liberty}: no such Liberty file")
    script = Path(folder, "power.tcl")
    script.write_text(sta_script(liberty, netlist, parasitics, vcd, scope))
    try:
        run = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)], cwd=folder,
                             capture_output=True, text=True, timeout=600)
    except FileNotFoundError:
        raise PowerError("sta is not on the path") from None
    except subprocess.TimeoutExpired:
        raise PowerError("sta was still running after 600 s") from None
    output = run.stdout + run.stderr
    Path(folder, "power.log").write_text(output)
    errors = [line for line in output.splitlines() if line.startswith("Error")]
    if run.returncode != 0 or errors:
        raise PowerError(f"sta failed ({run.returncode}): {' '.join(errors[:2])}, see {folder}/power.log")
    annotated, unannotated = parse_annotation(output)
    if unannotated > UNANNOTATED_LIMIT * (annotated + unannotated):
        raise PowerError(f"{unannotated} of {annotated + unannotated} pins have no activity "
                         "from the VCD")
    return parse_report_power(output), annotated


# MAIN

def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--synthesised", action="store_true",
                        default=os.environ.get("SINQUAD_POWER_SYNTHESISED") == "1",
                        help="take the logic's synthesised netlist without parasitics "
                             "(also SINQUAD_POWER_SYNTHESISED=1; development only, the routed "
                             "one signs off)")
    args = parser.parse_args(argv)
    started = time.monotonic()
    env = environment("power", NAMES)
    folder = Path(env["SIGNOFF_DIR"]).resolve()
    logic_folder = folder / "logic"
    try:
        netlist, parasitics = logic_netlist(args.synthesised)
        # the gate-level run goes beside the analog one
        activity = power_activity.start(logic_folder, netlist)
        try:
            analog = analog_power(env, folder)
        except BaseException as error:
            activity.kill()
            activity.wait()
            # the loop bench's runs stop with their own prefix
            if isinstance(error, SystemExit) and isinstance(error.code, str):
                raise SystemExit(f"power: {error.code}") from error
            raise
        result = power_activity.finish(activity, logic_folder)
        logic, annotated = logic_power(logic_folder, netlist, parasitics, result["vcd"],
                                       f"{power_activity.TOP}/core")
    except (PowerError, power_activity.ActivityError, loop_measure.RecordError) as error:
        raise SystemExit(f"power: {error}") from error

    blocks = {name: power * 1e3 for name, power in analog["blocks"].items()}
    blocks["logic"] = logic["Total"]["total"] * 1e3
    analog_mw = sum(power for name, power in blocks.items() if name != "logic")
    total = analog_mw + blocks["logic"]
    start, end = analog["window"]
    figures = {"total_mw": total, "analog_mw": analog_mw, "logic_mw": blocks["logic"]}
    for name, power in blocks.items():
        figures[f"{name}_mw"] = power
        figures[f"{name}_share_pct"] = 100 * power / total
    figures.update({
        "preset_band": analog["preset"]["band"], "preset_vctrl_v": analog["preset"]["vctrl"],
        "vreg_v": analog["vreg"], "window_start_ns": start * 1e9, "window_ns": (end - start) * 1e9,
        "frequency_error_ppm": analog["frequency_error_ppm"],
        "bench_sources_mw": analog["bench_sources"] * 1e3,
        "logic_internal_mw": logic["Total"]["internal"] * 1e3,
        "logic_switching_mw": logic["Total"]["switching"] * 1e3,
        "logic_leakage_mw": logic["Total"]["leakage"] * 1e3,
        "logic_clock_group_mw": logic["Clock"]["total"] * 1e3,
        "logic_annotated_pins": annotated,
        "logic_window_us": result["window_stop_us"] - result["window_start_us"],
        "logic_fb_mhz": result["fb_edges"] / (result["window_stop_us"] - result["window_start_us"]),
        "logic_lock_us": result["lock_us"],
        "presets_minutes": analog["presets_minutes"], "run_minutes": analog["run_minutes"],
    })
    view = "routed netlist with its parasitics" if parasitics else \
        "synthesised netlist without parasitics (development)"
    figures["note"] = (f"analog: sq_core on transistors over {CYCLES} REF cycles from the check "
                       f"run's start; the REF receiver, the P buffers and the other bench sources "
                       f"are not the IP's and are left out; logic: {view} ({netlist}), "
                       f"{power_activity.WINDOW * 1e6:g} us in SPREAD, PCLK at "
                       f"{1e3 / CLOCKS['pclk']:g} MHz and idle")
    figures["bench_minutes"] = (time.monotonic() - started) / 60
    print(loop_measure.format_figures(figures))
    return 0


if __name__ == "__main__":
    sys.exit(main())
