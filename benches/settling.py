"""The loop's settling run: detector, pump, filter, bias and regulator on transistors, with
a behavioural oscillator and dividers fitted to the corner's own block measurements.

The specification lets two runs stand in for the whole transistor loop where that takes
over 30 minutes a corner. This one holds the loop's dynamics; transistor_loop.py's check
run holds the ring, the clock buffer and the divider on transistors for ten reference
cycles. The oscillator here is the band's measured curve f(VCTRL) from the osc bench's
deck, with VREG's unsettled sag on top,

    f = F(VCTRL) (1 + S dVREG),   dVREG = VREG - (VREG_0 - R_dc G_c (VCTRL - VCTRL_0))

and the ring's supply current drawn from sq_ldo's VREG as the ring deck of
regulator_step.py measured it,

    I = I_0 + G_v (VREG - VREG_0) + G_c (VCTRL - VCTRL_0)

with VCTRL taken through the lag of sq_vco's V-to-I converter in both, so that sq_ldo's
own transistors give VREG's recovery that the model fits as two lags.
"""

import numpy as np

import cosim
import oscillator
import pump

TABLE_STEP = 5e-3            # VCTRL between points of the oscillator's table
MAX_STEP = 100e-12           # no ring to resolve; the detector's edges are breakpoints
REQUIRED = ("ring_current", "conductance", "current_slope", "vreg_sensitivity",
            "settled_resistance", "loaded_vreg")


class SettlingError(ValueError):
    pass


def oscillator_table(blocks, band, vdd, step=TABLE_STEP):
    """d_osc's control and frequency arrays: the model's curve of band over 0 to VDD."""
    control = np.round(np.arange(0.0, vdd + step / 2, step), 6)
    frequency = np.array([blocks.frequency(band, value) for value in control])
    if not (np.all(np.isfinite(frequency)) and np.all(frequency > 0)):
        raise SettlingError(f"band {band}'s curve is not a positive frequency over 0 to {vdd:g} V")
    if np.any(np.diff(frequency) <= 0):
        raise SettlingError(f"band {band}'s curve does not rise with VCTRL over 0 to {vdd:g} V")
    return control, frequency


def ring_stand_in(blocks, band, vctrl):
    """The lines of the ring's current and the oscillator's effective control.

    sq_vco follows VCTRL through its V-to-I converter's lag, which a buffered RC gives
    here, and the ring's current and frequency follow that lagged control. d_osc reads
    one control voltage, so the sag enters as a VCTRL of equal effect at the lock point,
    S F(VCTRL_0) / K(VCTRL_0) volts of VCTRL a volt of VREG."""
    regulator = blocks.regulator
    if regulator is None:
        raise SettlingError("the blocks carry no regulator measurement")
    missing = [name for name in REQUIRED if name not in regulator]
    if missing:
        raise SettlingError(f"the regulator measurement lacks {', '.join(missing)}")
    if blocks.control_lag is None:
        raise SettlingError("the blocks carry no control lag of the ring")
    values = {name: float(regulator[name]) for name in REQUIRED}
    if not all(np.isfinite(value) for value in values.values()):
        raise SettlingError("a regulator figure is not finite")
    gain = blocks.gain(band, vctrl)
    if not gain > 0:
        raise SettlingError(f"band {band} has no positive gain at {vctrl:.4f} V")
    weight = values["vreg_sensitivity"] * blocks.frequency(band, vctrl) / gain
    vreg0 = values["loaded_vreg"]
    settled = (f"({vreg0:.7g}-{values['settled_resistance'] * values['current_slope']:.6g}"
               f"*(v(vctrl_lag)-{vctrl:.6g}))")
    return f"""Bcopy vctrl_copy 0 v=v(VCTRL)
Rlag vctrl_copy vctrl_lag 1k
Clag vctrl_lag 0 {blocks.control_lag / 1e3:.6g}
Bring VREG 0 i={values['ring_current']:.7g}+{values['conductance']:.6g}*(v(VREG)-{vreg0:.7g})+{values['current_slope']:.6g}*(v(vctrl_lag)-{vctrl:.6g})
Beff vco_ctrl 0 v=v(vctrl_lag)+{weight:.6g}*(v(VREG)-{settled})"""


def divider():
    """A 4-bit down counter on the oscillator that reloads 8 + P when it reaches 1.

    FB is the reload state retimed, one oscillator cycle wide. P is read at the reload
    edge, before the word of that FB edge is back through its buffers, so the word
    loaded after FB edge j divides the cycle from FB edge j+1, as in sq_fbdiv. Its digital
    nodes are named apart from the modulator's (d_fb, d_p2..d_p0 in cosim.lines())."""
    return """abridge_p [P2 P1 P0] [d_pr2 d_pr1 d_pr0] to_digital
ac0 d_next0 d_osc NULL NULL d_c0 NULL count_one
ac1 d_next1 d_osc NULL NULL d_c1 NULL count_zero
ac2 d_next2 d_osc NULL NULL d_c2 NULL count_one
ac3 d_next3 d_osc NULL NULL d_c3 NULL count_zero
.model count_one d_dff ic=1 clk_delay=10p rise_delay=10p fall_delay=10p
.model count_zero d_dff ic=0 clk_delay=10p rise_delay=10p fall_delay=10p
aload [~d_c3 ~d_c2 ~d_c1 d_c0] d_load gate_and
adown1 [d_c1 d_c0] d_down1 gate_xnor
aborrow2 [~d_c1 ~d_c0] d_borrow2 gate_and
adown2 [d_c2 d_borrow2] d_down2 gate_xor
aborrow3 [~d_c2 ~d_c1 ~d_c0] d_borrow3 gate_and
adown3 [d_c3 d_borrow3] d_down3 gate_xor
aload0 [d_load d_pr0] d_load0 gate_and
aload1 [d_load d_pr1] d_load1 gate_and
aload2 [d_load d_pr2] d_load2 gate_and
anext0 [d_load0 ~d_c0] d_next0 gate_or
anext1 [d_load1 d_down1] d_next1 gate_or
anext2 [d_load2 d_down2] d_next2 gate_or
anext3 [d_load d_down3] d_next3 gate_or
afb d_load d_osc NULL NULL d_fbdiv NULL count_zero
.model gate_and d_and rise_delay=10p fall_delay=10p
.model gate_or d_or rise_delay=10p fall_delay=10p
.model gate_xor d_xor rise_delay=10p fall_delay=10p
.model gate_xnor d_xnor rise_delay=10p fall_delay=10p
* FB leaves through a kit buffer, as the last 2/3 cell's inverter drives it
adac_fb [d_fbdiv] [fb_dac] to_analog
Xfb fb_dac 0 0 vdd vdd FB sky130_fd_sc_hd__buf_2"""


def deck(env, blocks, band, vctrl, stop, ref_delay, pfd_on, max_step=MAX_STEP):
    """The settling run's deck, from VCTRL and the C1 node at vctrl."""
    corner = env["SIGNOFF_CORNER"]
    vdd = float(env["SIGNOFF_VDD"])
    control, frequency = oscillator_table(blocks, band, vdd)

    def rows(values):
        text = [f"{value:.9g}" for value in values]
        return "\n".join("+ " + " ".join(text[start:start + 12]) for start in range(0, len(text), 12))

    return f"""* sinquad settling run, {corner}, band {band}: behavioural oscillator and dividers
.include {env['SIGNOFF_HEADER']}
.include {env['SIGNOFF_NETLIST']}
.include {oscillator.pdk_path('libs.ref', 'sky130_fd_sc_hd', 'spice', 'sky130_fd_sc_hd.spice')}

{cosim.loop_sources(vdd, ref_delay, pfd_on)}

* PUMP CODE OF THE BAND
{pump.code_pins(blocks.code(band), vdd)}

* BIAS, REGULATOR, DETECTOR, PUMP AND FILTER ON TRANSISTORS, wired as in sq_core
xbias vdd 0 vdd ib_cp ib_ldo ib_vco vref vmid sq_bias
xldo vdd 0 vdd vref ib_ldo VREG sq_ldo
xpfd vdd 0 REF FB pfd_en up upb dn dnb sq_pfd
xcp vdd 0 up upb dn dnb ib_cp 0 vmid VCTRL pc1 pc0 sq_cp
xlf VCTRL 0 sq_lf
* the ring's bias sink, loaded as in the regulator's load-step deck
Rvco vdd ib_vco 100k
cw_ref_150um REF 0 15f
cw_fb_200um FB 0 20f
cw_vctrl_100um VCTRL 0 10f
cw_vreg_200um VREG 0 20f
cw_vmid_150um vmid 0 15f
cw_vref_100um vref 0 10f
cw_ib_cp_150um ib_cp 0 15f
cw_ib_ldo_50um ib_ldo 0 5f
cw_up_30um up 0 3f
cw_upb_30um upb 0 3f
cw_dn_30um dn 0 3f
cw_dnb_30um dnb 0 3f
* sq_div23's P inputs and their wire
Cp2 P2 0 7f
Cp1 P1 0 7f
Cp0 P0 0 7f

* BEHAVIOURAL RING, CLOCK BUFFER AND DIVIDER
{ring_stand_in(blocks, band, vctrl)}
aosc vco_ctrl d_osc oscillator
.model oscillator d_osc duty_cycle=0.5 init_phase=0 rise_delay=10p fall_delay=10p
+ cntl_array=[
{rows(control)}
+ ] freq_array=[
{rows(frequency)}
+ ]
{divider()}

.ic v(VCTRL)={vctrl:.5f} v(xlf.zero)={vctrl:.5f} v(vctrl_lag)={vctrl:.5f}

{cosim.loop_control(stop, max_step)}
"""
