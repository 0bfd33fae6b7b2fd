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
     - Not built yet (sq_lockdet and its cocotb cases).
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
     - Not built yet (sq_bandsearch, the model's lock-time sweep).
   * - DR-4
     - Five bits of 3% steps span 1.93, while the ring's speed moves 2.1 to
       2.7 times from slow-cold to fast-hot.
     - Blocks osc_low, osc_high, osc_overlap
     - Six bits spanning at least 2.8 at VMID, centred between slow-cold and
       fast-hot.
     - First-cut figures at tt in the README. The osc bench is not built yet.
   * - DR-5
     - The first loop values crossed over at 1.65 to 2.75 MHz, not 1.5 MHz,
       and the MASH term grew to 22 ps.
     - Risks jitter and its stretch
     - R1 8.4 kOhm, C1 57 pF, C2 4.3 pF re-derived from the measured K_vco.
     - First-cut crossover and phase margin at tt in the README. The model
       bench is not built yet.
   * - DR-6
     - At N0 = 9.2 the down-spread reaches 0.9149 GHz, below bands sized for
       0.92 GHz.
     - Risks spread
     - Bands cover 0.91 to 1.04 GHz (osc_low holds 0.91 GHz).
     - Not built yet (osc bench, model spread).
   * - DR-7
     - A 0.3 mW regulator has no loop gain at 10 MHz, and the pass device's
       output resistance into the ring gives only 17 dB of rejection.
     - Risks supply_jitter
     - Pass PMOS with L of at least 0.5 um, gate drive referenced to VDD, at
       least 300 pF on VREG.
     - ``benches/dev/bias_ldo*.spice``: rejection at 10 MHz at tt and
       ss_125C_1v71 with a resistive ring load. The supply bench is not built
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
     - Not built yet (logic bench case).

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
     - Still open. A first check on the tt ring (band 14, VREG held at
       1.28 V) gives 0.882 to 0.998 GHz over VCTRL at -40 C and 0.825 to
       0.908 GHz at 125 C, so a band that holds 0.937 GHz cold cannot reach
       it hot. The case is the row temperature_hold of
       ``signoff/sinquad.toml``, on the osc bench, which is not built yet,
       so the row stands in the pending list.
   * - R2-2
     - During band search at /15 a trial band near 0.75 GHz gives FB at
       50 MHz, exactly REF/2, so the watchdog samples a constant level, resets
       the sequencer, and the same trial repeats for ever.
     - Blocks lock on some parts
     - Watchdog observes REF/16 with a timeout of 32 FB cycles.
     - Not built yet (logic case sweeping the trial frequency through
       0.75 GHz). Pending as ``watchdog_alias``.
   * - R2-3
     - After REF is lost the watchdog resets the sequencer, which stops the
       oscillator and so the watchdog's own clock. The reset request can then
       never clear.
     - Blocks recovery after loss of REF
     - Clear the watchdog's request in the REF domain after a few returned
       REF edges.
     - Not built yet (logic case with FB stopping whenever en_vco is low).
       Pending as ``watchdog_restart``.
   * - R2-4
     - No bench starts bias and regulator from cold, so lock_time rests on an
       assumed 5 us, and a bias cell resting at zero current would pass.
     - Risks lock_time
     - Ramp VDD and EN from discharged nodes with sq_bias, sq_ldo and sq_vco
       on transistors at each corner, and use that time in lock_time.
     - ``benches/dev/bias_ldo_start.spice`` at the three corners with a
       resistive ring load. The model bench is not built yet. Pending as
       ``cold_start``.
