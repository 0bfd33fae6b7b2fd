"""The MASH modulator's Icarus image in an ngspice deck, the checks that it ran, and the
sources and transient that the loop decks share."""

import re
import shutil
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
IMAGE = ROOT / "build" / "cosim" / "sq_loop_cosim.vvp"

# ngspice lowercases every deck line, the d_cosim path included, so the image
# is copied into the run folder and named there by a lowercase relative path.
LOCAL_NAME = "sq_loop_cosim.vvp"

FAILURES = (
    (re.compile(r"unable to open input file", re.IGNORECASE), "the co-simulator did not load its image"),
    (re.compile(r"mismatched XSPICE/co-simulator (input|output) counts: (\d+)/(\d+)", re.IGNORECASE),
     "the co-simulator's port counts do not match the deck"),
)


class CosimError(RuntimeError):
    pass


def stage(folder, image=None):
    """Copies the image into the run folder and returns the name the deck uses."""
    image = Path(image or IMAGE)
    if not image.exists():
        raise CosimError(f"{image} is not built")
    shutil.copyfile(image, Path(folder, LOCAL_NAME))
    return LOCAL_NAME


def lines(name=LOCAL_NAME):
    """The modulator between an adc_bridge on FB and kit buffers on P2..P0, with its reset."""
    if name != name.lower() or Path(name).is_absolute():
        raise CosimError(f"d_cosim path {name} would not survive ngspice's lowercasing")
    return f"""Vrst rst_src 0 PWL(0 0 2n 0 2.1n {{vdd}})
Xrst rst_src 0 0 vdd vdd rst_n sky130_fd_sc_hd__buf_2
* XSPICE bridges default to 1 ns of delay, so each is given its own.
abridge [FB rst_n] [d_fb d_rst_n] to_digital
.model to_digital adc_bridge in_low={{vdd/2}} in_high={{vdd/2}} rise_delay=10p fall_delay=10p
amash [d_fb d_rst_n] [d_p2 d_p1 d_p0] mash
.model mash d_cosim simulation="ivlng" sim_args=["{name}"] delay=10p
adac [d_p2 d_p1 d_p0] [p2_dac p1_dac p0_dac] to_analog
.model to_analog dac_bridge out_low=0 out_high={{vdd}} t_rise=20p t_fall=20p
Xp2 p2_dac 0 0 vdd vdd P2 sky130_fd_sc_hd__buf_2
Xp1 p1_dac 0 0 vdd vdd P1 sky130_fd_sc_hd__buf_2
Xp0 p0_dac 0 0 vdd vdd P0 sky130_fd_sc_hd__buf_2"""


def check_log(text, where="ngspice log"):
    """Raises with the reason when the log shows that the modulator never ran."""
    for pattern, reason in FAILURES:
        match = pattern.search(text)
        if match:
            raise CosimError(f"{where}: {reason} ({match.group(0).strip()})")


def loop_sources(vdd, ref_delay, pfd_on):
    """The loop decks' supply, REF with real edges, the detector's enable and the modulator."""
    return f"""* SUPPLY
Vdd vdd 0 {vdd}

* REFERENCE, 100 ps edges through a pad receiver's inverter pair
Vref ref_src 0 PULSE(0 {vdd} {ref_delay:.4e} 100p 100p 4.9n 10n)
Rref ref_src ref_pad 50
Xref1 ref_pad 0 0 vdd vdd ref_n sky130_fd_sc_hd__inv_2
Xref2 ref_n 0 0 vdd vdd REF sky130_fd_sc_hd__inv_4

* DETECTOR ENABLE
* The divider starts from an arbitrary state, so the detector is held off
* until its first FB edge has passed and compares from the second one on.
Vpfd pfd_src 0 PWL(0 0 {pfd_on:.4e} 0 {pfd_on + 100e-12:.4e} {vdd})
Xpfd pfd_src 0 0 vdd vdd pfd_en sky130_fd_sc_hd__buf_2

* MASH 1-1 ON FB
{lines()}"""


def loop_control(stop, max_step, step="5p"):
    """The loop decks' transient: REF, FB and VCTRL into loop.dat, and ngspice's own count."""
    return f""".control
set num_threads=1
option method=trap
* ngspice cuts trtol to 1 where XSPICE devices are present, which doubles the
* points of a run. Here they carry digital words and edges, and in the settling
* run a control voltage that moves over tens of ns, so the usual 7 is kept.
option xtrtol=7
option abstol=1e-10 vntol=1e-5
save v(REF) v(FB) v(VCTRL)
* The maximum step keeps the dac_bridge edges from forcing a step too small,
* and, where the ring is on transistors, sets how true its frequency is.
tran {step} {stop:.4e} 0 {max_step:.4g}
rusage totiter trantime tranpoints traniter
set numdgt=12
wrdata loop.dat v(REF) v(FB) v(VCTRL)
quit
.endc
.end"""
