"""Gate-level activity of sq_logic in a locked, spreading loop, for the power estimate.

Run as a script it builds the netlist with the kit's functional cell models and runs
the cocotb test below in a process of its own; cocotb imports it as the test module."""

import json
import os
import re
import subprocess
import sys
from pathlib import Path

import cocotb

sys.path.insert(0, str(Path(__file__).resolve().parent))

from logic_cases import BLOCKS, check, cold_start  # noqa: E402
from logic_run import RTL, recorded  # noqa: E402
from loop_harness import ROOT, SPREAD, Harness, value  # noqa: E402

N0 = 9.37
WINDOW = 10.24e-6              # 1024 reference cycles in SPREAD
SPREAD_SETTLE = 2e-6           # the triangle under way before the window opens
SPREAD_LIMIT = 5e-6
TOP = "sq_logic_power"
VCD = "window.vcd"
# Flip-flops switch 100 ps after their clock. The cells' combinational models have
# no delay, so a clock buffer adds none and every flop of a domain sees the same edge.
UNIT_DELAY = "#0.1"
PORTS = {"clk_ref": 1, "clk_fb": 1, "rst_n": 1, "pclk": 1, "psel": 1, "penable": 1,
         "pwrite": 1, "paddr": 4, "pwdata": 16}
OUTPUTS = {"prdata": 16, "pready": 1, "p": 3, "band": 6, "pc": 2, "en_bias": 1, "en_ldo": 1,
           "en_vco": 1, "pfd_en": 1, "hold": 1, "qdiv_rstb": 1, "lock": 1, "lol": 1,
           "cal_fail": 1}


class ActivityError(RuntimeError):
    pass


def cell_models():
    folder = Path(os.environ.get("PDK_ROOT", ""), "sky130A", "libs.ref", "sky130_fd_sc_hd", "verilog")
    models = [folder / "primitives.v", folder / "sky130_fd_sc_hd.v"]
    for path in models:
        if not path.is_file():
            raise ActivityError(f"{path}: no such cell model (is PDK_ROOT set?)")
    return models


# WRAPPER
# The harness reads the sequencer's state as dut.seq.state, which a flattened netlist
# need not hold (the stock flow's synthesis merges its top bit with cal_fail). The RTL
# runs beside the netlist on the same inputs and gives the state, and every output of
# the two is compared on its own domain's clock edge, before either has moved, once
# reset is released (before it the netlist's unknowns reach further than the RTL's).
REF_OUTPUTS = ("band", "pc", "en_bias", "en_ldo", "en_vco", "pfd_en", "hold", "qdiv_rstb", "lock",
               "lol", "cal_fail")
FB_OUTPUTS = ("p",)
PCLK_OUTPUTS = ("pready", "prdata")


def gate_netlist(text):
    """The netlist with its module renamed, so that the RTL's sq_logic can sit beside it."""
    text, count = re.subn(r"^(\s*)module\s+sq_logic\b", r"\1module sq_logic_gates", text,
                          flags=re.MULTILINE)
    if count != 1:
        raise ActivityError(f"{count} modules named sq_logic in the netlist")
    return text


def wrapper():
    def width(bits):
        return f"[{bits - 1}:0] " if bits > 1 else ""

    def compare(clock, names):
        gates = ", ".join(names)
        rtl = ", ".join(f"rtl_{name}" for name in names)
        return (f"    always @(posedge {clock})\n"
                f"        if (rst_n === 1'b1 && {{{gates}}} !== {{{rtl}}}) begin\n"
                f"            if (mismatches < 5)\n"
                f"                $display(\"{clock} at %t: netlist %b, RTL %b\", $realtime,\n"
                f"                         {{{gates}}}, {{{rtl}}});\n"
                f"            mismatches = mismatches + 1;\n"
                f"        end")

    inputs = "\n".join(f"    reg {width(bits)}{name};" for name, bits in PORTS.items())
    outputs = "\n".join(f"    wire {width(bits)}{name}, rtl_{name};" for name, bits in OUTPUTS.items())
    gates = ",\n".join(f"        .{name}({name})" for name in (*PORTS, *OUTPUTS))
    rtl = ",\n".join(f"        .{name}({name})" for name in PORTS)
    rtl += ",\n" + ",\n".join(f"        .{name}(rtl_{name})" for name in OUTPUTS)
    return f"""`default_nettype wire
`timescale 1ns / 1ps

module {TOP};
{inputs}
{outputs}
    reg dump = 0;
    integer mismatches = 0;

    sq_logic_gates core (
{gates}
    );

    sq_logic shadow (
{rtl}
    );

    sq_power_state seq (.state(shadow.state));

{compare("clk_ref", REF_OUTPUTS)}
{compare("clk_fb", FB_OUTPUTS)}
{compare("pclk", PCLK_OUTPUTS)}

    // the cells' pins, which the timer reads by instance and pin name
    always @(posedge dump) begin
        $dumpfile("{VCD}");
        $dumpvars(2, core);
    end
    always @(negedge dump) $dumpflush;
endmodule

module sq_power_state (input [3:0] state);
endmodule
"""


# COCOTB TEST

async def spread_window(dut, harness, window):
    _, release = await cold_start(dut, harness, N0, spread=True)
    lock_at, _ = harness.first("lock", 1)
    check(lock_at is not None, "no lock within 60 us")
    await harness.run(SPREAD_LIMIT, until=lambda h: h.last.get("state") == SPREAD)
    check(harness.last["state"] == SPREAD, f"state {harness.last['state']} after lock, not SPREAD")
    spread_at, _ = harness.first("state", SPREAD)
    await harness.run(SPREAD_SETTLE)

    # the window opens and closes on REF edges
    await harness.run(harness.blocks.ref_period, until=lambda h: True)
    start, ref_start, fb_start = harness.time, harness.ref_edges, harness.fb_edges
    before = value(dut.mismatches)
    dut.dump.value = 1
    await harness.run(window)
    dut.dump.value = 0
    stop = harness.time
    check(harness.first("lol", 1, after=start)[0] is None, "lol in the window")
    left = [level for when, name, level, _ in harness.events
            if name == "state" and start <= when <= stop]
    check(not left and harness.last["state"] == SPREAD, f"the window left SPREAD: {left}")
    check(harness.last["lock"] == 1, "lock low in the window")
    mismatches = value(dut.mismatches)
    check(mismatches == 0, f"the netlist's outputs differ from the RTL's on {mismatches} "
                           f"clock edges, {mismatches - before} of them in the window")
    return dict(lock_us=(lock_at - release) * 1e6, spread_us=(spread_at - release) * 1e6,
                window_start_us=start * 1e6, window_stop_us=stop * 1e6,
                ref_edges=harness.ref_edges - ref_start, fb_edges=harness.fb_edges - fb_start,
                band=harness.last["band"])


@cocotb.test()
async def activity(dut):
    window = float(os.environ.get("POWER_WINDOW", WINDOW))
    harness = Harness(dut, BLOCKS, seed=1, start_delay=0.0)
    await recorded("spread_window", os.environ["POWER_RESULT"],
                   spread_window(dut, harness, window))


# BUILD AND RUN

def build(folder, netlist):
    from cocotb_tools.runner import get_runner
    netlist = Path(netlist)
    if not netlist.is_file():
        raise ActivityError(f"{netlist}: no such netlist")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    top, gates = folder / f"{TOP}.v", folder / "sq_logic_gates.v"
    gates.write_text(gate_netlist(netlist.read_text()))
    top.write_text(wrapper())
    icarus = get_runner("icarus")
    icarus.build(sources=[*RTL, *cell_models(), top, gates], hdl_toplevel=TOP, build_dir=folder,
                 build_args=["-g2012"], defines={"FUNCTIONAL": 1, "UNIT_DELAY": UNIT_DELAY},
                 timescale=("1ns", "1ps"), always=True, log_file=folder / "build.log")
    return icarus


def start(folder, netlist, window=WINDOW):
    """The activity run as a process of its own, to be finished by finish()."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for name in ("result.json", VCD):
        Path(folder, name).unlink(missing_ok=True)
    env = dict(os.environ)
    env["POWER_WINDOW"] = repr(window)
    env["PYTHONPATH"] = os.pathsep.join(filter(None, [str(ROOT / "tb"), env.get("PYTHONPATH")]))
    env["COCOTB_REWRITE_ASSERTION_FILES"] = "power_activity.py"
    log = open(folder / "run.log", "w")
    process = subprocess.Popen([sys.executable, __file__, str(folder), str(netlist)], env=env,
                               stdout=log, stderr=subprocess.STDOUT)
    log.close()
    return process


def finish(process, folder, timeout=900):
    """The test's result with the window's VCD; raises ActivityError when either is missing."""
    folder = Path(folder)
    try:
        process.wait(timeout=timeout)
    except subprocess.TimeoutExpired:
        process.kill()
        process.wait()
        raise ActivityError(f"the activity run was still going after {timeout} s") from None
    try:
        result = json.loads(Path(folder, "result.json").read_text())
    except (OSError, ValueError):
        tail = " ".join(Path(folder, "run.log").read_text().strip().splitlines()[-3:]) \
            if Path(folder, "run.log").is_file() else ""
        raise ActivityError(f"no result from the activity run (exit {process.returncode}): {tail}") from None
    if not result.get("passed"):
        raise ActivityError(f"activity run: {result.get('reason') or 'failed'}")
    if process.returncode != 0:
        raise ActivityError(f"activity run exited with {process.returncode}, see {folder}/run.log")
    vcd = Path(folder, VCD)
    if not vcd.is_file() or vcd.stat().st_size == 0:
        raise ActivityError(f"{vcd}: no VCD of the window")
    figures = dict(result["figures"], vcd=str(vcd))
    return figures


def main():
    folder, netlist = Path(sys.argv[1]).resolve(), Path(sys.argv[2]).resolve()
    try:
        icarus = build(folder, netlist)
    except ActivityError as error:
        print(f"power_activity: {error}", file=sys.stderr)
        return 1
    # The runner turns dumping off unless it dumps the whole run itself, and vvp
    # keeps the last format it is given.
    os.environ["SIM_CMD_SUFFIX"] = "-vcd"
    env = {"POWER_RESULT": str(folder / "result.json")}
    env.update({name: os.environ[name] for name in
                ("PYTHONPATH", "COCOTB_REWRITE_ASSERTION_FILES", "POWER_WINDOW")})
    icarus.test(test_module="power_activity", hdl_toplevel=TOP, test_dir=folder, build_dir=folder,
                extra_env=env, results_xml=str(folder / "result.xml"), log_file=folder / "test.log")
    return 0


if __name__ == "__main__":
    sys.exit(main())
