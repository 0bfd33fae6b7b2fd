Design review
=============

The plan went through two reviews before design work, both by reading the
requirements and the plan, with no circuit simulation. Each finding below carries
a failing case worked by arithmetic, its severity, the fix taken into the plan,
and the test or run that covers it now. Where that test is not built yet, the
row says so, and the part stands in ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 14 26 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-1
     - Equal FB and REF counts in short windows never hold with the MASH
       running, because each FB edge wanders up to one oscillator period. Lock
       is never asserted and the spread never starts.
     - Blocks lock_time and the logic bench
     - Running difference D of FB and REF counts. Lock when abs(D) <= 1 for
       512 reference cycles, loss of lock when abs(D) reaches 2.
     - ``rtl/sq_lockdet.sv``; the logic bench's cases ``cold_*`` (four
       channels, spread off and on), ``jittered_fb_locks``, ``offset_0.5pct``
       and ``step_1pct_lol`` (rows logic_failures and logic_cases).
   * - DR-2
     - The loop bench judged VCTRL on its raw ripple (16 to 23 mV in perfect
       lock), counted in windows ending near REF edges, and had no end time.
     - Blocks lock_tt and lock_corners
     - VCTRL judged by its 16-cycle running mean, count windows ending half a
       reference period after a REF edge, a count difference of one allowed,
       and a fixed stop time.
     - ``tests/test_loop_measure.py`` (a synthetic locked fractional record
       reads 1; 0.1% offset and 20 mV/us drift read 0) and the ``loop`` bench.
   * - DR-3
     - A plain binary search ends up to a whole band step low. With 4.5% of
       tuning per band, 19 to 26% of targets get a band that cannot reach
       them.
     - Blocks lock_time
     - Seventh trial on the neighbouring band, at least 8% tuning per band,
       cal_fail when the end band misses by more than half its range.
     - ``rtl/sq_bandsearch.sv``; the logic bench's ``band_edge`` and
       ``past_fastest_band``; the model bench's lock_us over ten targets
       across a band step at both ends of the range (row lock_time).
   * - DR-4
     - Five bits of 3% steps span 1.93, while the ring's speed moves 2.1 to
       2.7 times from slow-cold to fast-hot.
     - Blocks osc_low, osc_high, osc_overlap
     - Six bits spanning at least 2.8 at VMID, centred between slow-cold and
       fast-hot.
     - The osc bench at every corner and both temperature ends (rows
       osc_low, osc_high, osc_overlap).
   * - DR-5
     - The first loop values crossed over at 1.65 to 2.75 MHz, not 1.5 MHz,
       and the MASH term grew to 22 ps.
     - Risks jitter and its stretch
     - R1 8.4 kOhm, C1 57 pF, C2 4.3 pF re-derived from the measured K_vco.
     - The model bench prints crossover and phase margin of every band in
       use at VMID and 5.3% either side, at every corner (``doc/model.md``),
       and the jitter at tt.
   * - DR-6
     - At N0 = 9.2 the down-spread reaches 0.9149 GHz, below bands sized for
       0.92 GHz.
     - Risks spread
     - Bands cover 0.91 to 1.04 GHz (osc_low holds 0.91 GHz).
     - Rows osc_low on the osc bench and spread on the model bench.
   * - DR-7
     - A 0.3 mW regulator has no loop gain at 10 MHz, and the pass device's
       output resistance into the ring gives only 17 dB of rejection.
     - Risks supply_jitter
     - Pass PMOS with L of at least 0.5 um, gate drive referenced to VDD, at
       least 300 pF on VREG.
     - ``benches/dev/ldo_ring*.spice``: rejection at 10 MHz with the ring
       as load at the three corners (FL-6). The supply bench is not built
       yet.
   * - DR-8
     - About 450 MOSFETs and 160k to 600k time points a corner had no time
       budget against the 30-minute run limit.
     - Risks lock_* and the CI time
     - A 100 ns timing run first, presets from the lock point, a fixed stop,
       and the specification's two-run fallback.
     - ``doc/loop_timing.md`` and the ``minutes`` of the loop bench.
   * - DR-9
     - With REF stopped the detector and registers on clk_ref freeze with lock
       high and APB reads hung.
     - Minor, no row
     - Watchdog on REF in the FB domain, registers on PCLK.
     - The logic bench's ``ref_stopped``: lol within the watchdog's time and
       registers readable on PCLK.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 14 26 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R2-1
     - A chip reset at -40 C keeps its band while it warms to 125 C. The
       band's tuning left after search error and spread is about 0.7%, which
       a few millivolts of VREG drift or the ring's own drift use up.
     - Risks lock over temperature
     - Widen tuning per band or compensate the ring current, so that the band
       chosen at either temperature end still reaches its target at the other.
     - Row temperature_hold of ``signoff/sinquad.toml`` on the osc bench at
       every corner and both ends, met at all three in CI of cd103be (least
       margin 0.85% at ff_n40C_1v89 and -40 C).
   * - R2-2
     - During band search at /15 a trial band near 0.75 GHz gives FB at
       50 MHz, exactly REF/2, so the watchdog samples a constant level, resets
       the sequencer, and the same trial repeats for ever.
     - Blocks lock on some parts
     - Watchdog observes REF/16 with a timeout of 32 FB cycles.
     - ``rtl/sq_lockdet.sv``; the logic bench's ``trial_through_750mhz``,
       and the fault ``watchdog_ref2`` (a REF/2 watchdog), which that case
       catches.
   * - R2-3
     - After REF is lost the watchdog resets the sequencer, which stops the
       oscillator and so the watchdog's own clock. The reset request can then
       never clear.
     - Blocks recovery after loss of REF
     - Clear the watchdog's request in the REF domain after a few returned
       REF edges.
     - The logic bench's ``ref_restored``, whose harness stops FB whenever
       en_vco is low.
   * - R2-4
     - No bench starts bias and regulator from cold, so lock_time rests on an
       assumed 5 us, and a bias cell resting at zero current would pass.
     - Risks lock_time
     - Ramp VDD and EN from discharged nodes with sq_bias, sq_ldo and sq_vco
       on transistors at each corner, and use that time in lock_time.
     - The model bench's start-up run of sq_bias and sq_ldo at its corner,
       whose time lock_us includes (``doc/model.md``).

Review of the first loop
------------------------

The first closed loop on transistors was reviewed from its netlists, loop deck,
measurements, plots and notes. Each finding is below with what was changed and
the test that now covers it. Figures are in the README's results table, each with
its run; a finding whose test still misses stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 30 32 32

   * - Id
     - Case seen
     - Fix taken
     - Test
   * - FL-1
     - The loop settled 0.3 V above the VCTRL at which its own oscillator
       curve gave the target; later, with the repaired ring, 36.5 mV above.
     - Off band plates held toward VBN by a weak PMOS each (note "sq_vco off
       band capacitors floated below ground"); the osc measurement waits for
       the plates and reads with sq_ldo and sq_ckbuf loading the ring; the
       loop's transient step cut from 40 to 25 ps, which ran the ring 0.3%
       slow (note "Loop settled 36 mV above the osc curve's lock point");
       every oscillator reading waits 40 ns for the ring's bias and VREG
       (note "Oscillator readings 0.5% fast 12 ns after the operating
       point").
     - Own row vctrl_agree on the loop bench at every corner, now from the
       check run: the model, started where the check run started, is fitted
       to its ten FB edges, and the offset that makes it follow them is the
       ring's distance from its curve.
   * - FL-2
     - ss_125C_1v71 still moving at 2.6 us from a hand preset 0.35 V off.
     - The loop bench measures its presets at its corner (the search's trials
       at VMID, the chosen band at three VCTRL points, pump, filter) and stops
       2 us after the model's settling time there; the lock plot starts its
       phase where the record is on frequency.
     - lock_corners; ``tests/test_presets.py`` (the search emulation against
       the RTL's rule, the lock point's fit) and ``tests/test_loop_bench.py``.
   * - FL-3
     - Tuning curve flat above about 1.0 V.
     - V-to-I headroom in sq_vco (note "sq_vco tuning went flat above
       about 1 V"); a smaller fixed share and a 1:12 converter (note "sq_vco
       ring barely starved at the slow corner"). Hot bands still tune only
       4 to 6% above VMID, the gain window of RC-1 is not met, and the 2-bit
       pump code per band is not built.
     - The osc bench prints each band's gain at VMID, 5.3% either side and at
       the ends; the model bench prints crossover and phase margin of every
       band in use. Pending as ``vco_gain_window``.
   * - FL-4
     - A band chosen cold loses its target hot.
     - PTAT plus CTAT IB_VCO in sq_bias, an RC near 150 kHz on IB's mirror in
       sq_vco, VREF flat within 1.2% (notes "Ring frequency followed the PTAT
       reference over temperature", "sq_vco starver bias pumped by the
       ring"); IB_VCO rebalanced towards PTAT with the smaller fixed share;
       the converter's mirror at half length gives the top of the control
       range a little more current. A band's VMID frequency still moves up
       to 3.8% over temperature (pending as ``vco_temp_drift``).
     - temperature_hold on the osc bench at every corner and both ends, met
       in CI of cd103be; the logic bench's ``lol_returns_to_search``.
   * - FL-5
     - 8.3% step where B5 switches.
     - B5 became a capacitor bit of 32 units instead of a wider starver
       diode, so both halves share one temperature coefficient (note "sq_vco
       B5 step moved with corner once the bias was rebalanced"); the step
       where B5 switches is 2.7% at most. Bands 0 and 1 stepped 3.4% at
       ss_125C_1v71 and -40 C in an earlier run; in CI of cd103be no
       adjacent step is above 2.76% at any corner.
     - osc_overlap; the osc bench's step_max_pct.
   * - FL-6
     - Regulator with a loop gain of a few.
     - sq_ldo redrawn: loop gain 47 to 61 dB, VREG 1.24 to 1.30 V, headroom at
       least 0.43 V at 1.71 V, a filtered VREF with a start-up bypass.
     - ``benches/dev/ldo_dc*``, ``ldo_ac*``, ``ldo_ring*`` and ``ldo_step*``
       at the three corners; VREG printed by the osc bench.
   * - FL-7
     - Divider speed judged against a fixed 2.2 GHz.
     - Judged at 1.3 times the fastest band at VMID of its own corner.
     - ``benches/dev/div_corners.py``, every ratio 8 to 15 right at the three
       corners.
   * - FL-8
     - I and QB carry a load that Q and IB do not.
     - Each flip-flop has a dummy input (a transmission gate and the master
       node's gate load), driven by the other flip-flop's unused output, so
       every phase drives exactly one input stage. The drawn sq_qdiv runs each
       output on its own full-width track between two others (11.6 to
       11.9 fF of wire each).
     - The quad bench's mean and sigma of each spacing on the extraction, and
       qdiv_spacing in ``signoff/sq_qdiv.toml``.
   * - FL-9
     - The co-simulation did not load from a path with capitals, and the
       bench reported "not locked".
     - The Icarus image is copied into the run folder under a lowercase name;
       every co-simulating bench fails with its reason when the log shows the
       co-simulator unloaded or its port counts mismatched.
     - ``tests/test_cosim.py``, including a real ngspice run from a folder
       with capitals.
   * - FL-10
     - ``make loop`` exited 1 after a locked run.
     - The main job judges its own run: it fails only when the bench printed
       no figures or an open row is missing from the pending list, prints
       the open rows and copies the plot.
     - The README's two commands in a fresh clone in a folder with capitals
       and an empty HOME.
   * - RC-1
     - Gain spread wider than one filter holds.
     - Tuning as a share of frequency in the osc and model benches; the
       window is not met yet and the pump code per band is not built.
     - Model bench: crossover and phase margin at VMID and 5.3% either side
       of every band in use at every corner. Pending as ``vco_gain_window``.
   * - RC-2
     - Agreement rows measured the preset's offset.
     - The model starts from the same phase error and the same VCTRL offset
       from its lock point as the transistor run has from its settled VCTRL,
       printed beside the figures. The transistor run starts at its own lock
       point, measured at its own time step, and sq_ldo starts at the ring's
       running load (note "Transistor loop overshoots twice as much as the
       model"). The model carries VREG's sag and the ring's lag
       behind VCTRL, both measured at the corner, and the band's curve no
       longer takes the search's VMID trial from near its bracket (notes
       "sq_vco followed VCTRL 10 to 16 ns late" and "The search's VMID trial
       bent the model's curve"). In CI the comparison is with the settling
       run, one of the two runs that stand in for the whole loop; the whole
       loop runs as ``make loop-whole`` outside CI. The converter's mirror
       at half length cut the lag from 15 to 6 ns at ss_125C_1v71.
     - agree_overshoot and agree_settling; ``tests/test_model_response.py``
       on records with known overshoot and settling;
       ``tests/test_loop_bench.py`` on the check run's lock point through
       the model.
   * - RC-3
     - Temperature budget did not close with VREG and VREF counted.
     - The 2% judged on the whole chain with the real sq_bias and sq_ldo at
       every process corner with its resistor corner.
     - temperature_hold, and VREG printed at both temperature ends by the osc
       bench.
   * - RC-4
     - The PTAT share brings VDD ripple and bias noise into the ring.
     - RC of the kit's parts on IB's mirror gate in sq_vco, pole near
       149 kHz. The drawn ring at its resized sizes has no PTAT share: its
       fixed share comes from RF on VREG, so MPF and the RC went.
     - The model bench's jitter with the bias as its own source, and the
       supply bench's vbn_rejection_db: VDD's tone over the tone on the
       ring's NMOS bias line VBN at 10 MHz.
   * - RC-5
     - Block measurements repeated in three benches would take hours.
     - The osc bench searches for the bands that cover the range and steps
       the band code inside one transient a VCTRL level; the loop bench
       measures only the search's trials and the chosen band near its lock
       point; every bench prints its minutes. The whole transistor loop took
       36 to 39 minutes a corner in CI, so two runs stand in its place: a
       settling run with a behavioural oscillator and dividers fitted at the
       corner, and ten reference cycles of the whole loop on transistors.
     - CI's time, recorded in the README and ``doc/loop_timing.md``.

Review of the calibrated loop
-----------------------------

The loop that first calibrated itself and held every corner was reviewed from the netlists of
sq_vco, sq_ldo and sq_bias, the three loop records and the model bench's figures, and the
change that followed was reviewed again by arithmetic (RC3-1 to RC3-3). Every row below is now
judged in CI at both temperature ends of every corner, and in CI of fe5736a each is met. The
plan's pump codes from N0 and from a measured gain were not built, for the reasons given, and
stand in ``signoff/pending`` with the plan's vco_gain_window and vco_temp_drift.

.. list-table::
   :header-rows: 1
   :widths: 6 30 32 32

   * - Id
     - Case seen
     - Fix taken
     - Test or run
   * - R3-1
     - Crossover about 2.1 MHz at tt instead of 1.5 MHz, so the MASH term
       sets the jitter.
     - The filter re-derived with ``model/filter_design.py`` for the new
       ring and pump (R1 5.16 kOhm, C1 86.9 pF, C2 3.7 pF), and the pump
       scaled so that the crossovers of every corner, band and temperature
       end sit around the window's geometric centre (note "Loop filter and
       pump for the ring whose hot gain holds"). The MASH term fell from
       17.9 to 14.6 ps, but the regulator's (13.5 ps) and the ring bias's
       (11.0 ps) rose with the new ring's supply sensitivity, so the jitter
       estimate at tt is 22.8 ps against the 20 ps stretch.
     - The model bench's crossover, phase margin and jitter by source at its
       corner; the jitter row (met) and its stretch row (missed);
       ``tests/test_model_filter.py``.
   * - R3-2, RC3-1
     - The ring's gain falls 2.7 to 1 from -40 to 125 C, because hot the
       switching devices rather than the starving current set its delay,
       more than a PTAT pump can follow.
     - sq_vco's switches kept strong when hot (NMOS at 0.15 um, wider lvt
       PMOS with a standard-threshold PMOS beside it), its fixed share
       halved and a resistor share added (note "sq_vco lost two thirds of
       its gain from -40 to 125 C"): each gain band falls 1.59 to 1.81
       times. The pump is VT ln 8 over a res_high_po of R1's type and width
       in sq_bias, so Icp x R1 rises 1.72 to 1.73 times and moves under 0.5%
       over the corners (note "Pump current from VT ln 8 over R1's
       resistor, with a 2-bit code").
     - gain_temperature (osc bench, 1.81 at worst); loop_crossover_low and
       loop_crossover_high (spur bench, 1.21 to 1.84 MHz against 1.125 to
       1.875) and loop_phase_margin (58.9 deg at least);
       ``benches/dev/pump_currents.py`` and ``benches/dev/pump_start.py``
       at every corner and end.
   * - RC3-2
     - The +-25% window was narrower than the plan's own tolerances.
     - Icp is a voltage over res_high_po, so R1's corner cancels (above).
       sq_cp carries a 2-bit code, (6 + code) units, which sq_logic takes
       from a pump table of one code a quarter of the bank (PUMP_TABLE,
       code 1 from reset), set from the measured gains. No code from N0,
       because a band's VMID gain follows its frequency (403 and 363 MHz/V
       for bands 14 and 27 at tt and -40 C, 1.04 and 0.93 GHz), so
       Icp x K_vco / N already holds over N0. No code written from a gain
       measured by the search, because one FB count of a trial is 1.2% of
       frequency while 0.3 V of VCTRL moves the hot ring by about 7%, so a
       trial reads the gain to about 17%.
     - The loop rows above, with the table's codes in every transistor run
       and in the model; the logic's cases pump_code_by_quarter,
       pump_table_write, cold_9.37_pump_0 and cold_9.37_pump_3;
       ``tests/test_logic_reset.py`` holds the RTL's reset table to the
       model's.
   * - RC3-3
     - The margins cannot be judged from one temperature per corner.
     - The spur bench measures the pump, the filter, the ring's lag and the
       curves of the bands in use at each temperature end, and prints the
       least and greatest crossover and the least phase margin with band,
       point and pump code. The model bench prints its own at its corner.
     - The spur bench at six corner and temperature ends in CI;
       ``tests/test_spur.py``, ``tests/test_model_bench.py``.
   * - R3-3
     - The range's top held by 0.4% at ss_125C_1v71 and 125 C, and sq_ckbuf
       dropped edges above about 1.16 GHz at ss and -40 C.
     - sq_ckbuf's crossing latch removed and its inverter resized (note
       "sq_ckbuf's crossing latch drops clock edges at the slow corner").
       The ring whose hot gain holds (R3-2) lifted the slow hot top to
       3.9% without cutting temperature_hold, which every earlier ring
       change did (note "The range's top holds 0.4% at the slow corner, and
       lifting it breaks temperature_hold").
     - range_margin_top and range_margin_bottom (osc bench, both temperature
       ends, at least 2%); chain_speed, the osc bench's chain-speed run of
       sq_ckbuf, the extracted sq_qdiv and sq_fbdiv with a moving ratio, from
       1.3 times band 0 at VCTRL 1.25 V (``benches/chain_speed.py``,
       ``tests/test_chain_speed.py``).
   * - R3-4
     - CI would not land on two cores once every bench is built.
     - The chain-speed run searches in at most two runs of about 45 s, and
       the benches still share no results.
     - The printed minutes added up with each CI run, and CI of 81d098c on
       two cores with taskset: 64.7 minutes, 125.5 printed minutes; CI of
       aaed893 on eight cores: 26.8 minutes; CI of fe5736a on eight cores:
       37.2 minutes, 170.7 printed minutes; CI of 4d47b51 on six cores:
       43.3 minutes, 163.6 printed minutes (``doc/loop_timing.md``).

Review of the built specification
---------------------------------

With every binding row met, the leaf netlists of sq_bias, sq_ldo, sq_pfd and sq_cp, the
model's start-up and pump decks and the supply bench were read again for faults between the
blocks. Both cases below were run on transistors. Neither needed a change of circuit, and
what CI cannot afford runs as a make target and stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 30 32 32

   * - Id
     - Case seen
     - Fix taken
     - Test or run
   * - R4-1
     - Every bench that holds the ring presets VREG, and from its default
       operating point the supply bench found sq_ldo at 0.95 V and falling,
       so a second state of the regulator with the ring as its load would
       not show.
     - None needed. From a supply ramp with the enables in sq_seq's order,
       no preset and one 20 fC kick, VREG ends within 2 mV of VREF and the
       ring runs at every corner in bands 0 and 63, its first full swing
       1.0 to 1.2 us after EN_LDO. The 0.95 V state came from the supply
       bench's held ring nodes in the operating point, not from sq_ldo.
       MN2's sink turns the pass device on whenever the error amplifier
       lets go, which leaves one state.
     - ``make startup`` (``benches/startup.py``, 12 us, extracted
       sq_qdiv, ``doc/startup.md``). Its row startup_vreg stands pending,
       because six runs of 13 to 87 minutes would take CI past its
       printed minutes, and with it its fault and the start-up time in
       the model's lock time, which still uses the stand-in's longer
       3.9 to 5.3 us.
   * - R4-2
     - The pump's dump node might make each pulse's charge depend on the
       pulses before it, folding MASH noise into the loop's band.
     - None needed. Under 2000 cycles of the MASH pattern at tt the
       charge departs from its straight line by 0.31 and 0.36% of full
       charge at N0 = 9.37 and 10.001, and the time-domain loop gives the same fractional spur
       with the measured curve as with its line. The worst channel's
       jitter is 24.3 ps (N0 = 9.3333). The fractional spur misses its
       own row at -25.3 dBc (N0 = 9.25), from MASH 1-1's short pattern at
       simple fractions and not from the pump (note "MASH 1-1 lines at
       simple fractions").
     - ``make pattern`` (``benches/pump_pattern.py``,
       ``doc/pump_pattern.md``); in CI the model bench at tt takes 300
       cycles at N0 = 9.37 for the curve and runs ``model/channels.py``
       on its channel grid, and the jitter row is the worst channel's;
       frac_spur pending; ``tests/test_pump_pattern.py``,
       ``tests/test_channels.py``.

Review of the fractional channels and the drawn ring
----------------------------------------------------

The drawn ring's extraction was read net by net before any device was resized again. The
floor-plan finding and the jitter at the eighths are taken up here. The other findings of the
same review are not taken up yet.

.. list-table::
   :header-rows: 1
   :widths: 6 30 32 32

   * - Id
     - Case seen
     - Fix taken
     - Test or run
   * - R5-1
     - From a zero start, MASH 1-1 at N0 = 9.375 gives 19 ps.
     - sq_mash11 starts acc1 at 9/16, acc2 at 1/4: worst 23.95 ps.
     - Model bench, every k/16 (note "MASH 1-1 lines at the eighths").
   * - R5-4
     - The drawn ring's nodes carry 37 to 42 fF of wire, split over the
       starvers' source nodes, the rails, the other ring nodes and the
       bank's plates, with spines run to the last bank row so that the
       nodes match, and room left inside the ring for larger devices.
     - The spare room went, each spine ends on its own node's last MIM,
       and the switching devices keep their contacts' metal1 only where
       their straps land. The nodes carry 31 to 37 fF, not the third
       aimed at. Most of what remains lies in the devices' own columns,
       and at the schematic's sizes the ring would reach the range at
       ss_125C_1v71 only below 6.6 fF, so the ring must still be
       resized. vco_range stays pending at -19.9%.
     - ``benches/vco_range.py`` prints each ring node's wire by the net
       at the other end (``tests/test_vco_range.py``); ``signoff sim
       signoff/sq_vco.toml vco`` on the packed drawing; the resized rings
       in ``doc/attempts.md``, attempts 4 and 5.
