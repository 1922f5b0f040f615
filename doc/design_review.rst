Design review
=============

The plan was reviewed twice before the circuits were drawn up, by reading the specification and the plan and working
cases through them by hand. The first review gave the twelve findings below, the second added three more (13 to 15).
A third review, of the 250 kHz range and the drawn core, gave findings 16 to 19, and the first run of the range gave
finding 20. A fourth review, of the folded-cascode buffer and the larger bias core, gave findings 21 to
24. A fifth review ran the landed design through power-up, overload and the input range and read the plan for the
large-signal common-mode path, and gave findings 25 to 27, 32 and 33. Findings 35 to 37 came from transients of the
first cut of that path and of a trial of its fix. Findings 28 to 31 and 34 concern the noise and offset of the
250 kHz range. A sixth review, of the output groups split into a unit and a rest of seven fingers for that range,
worked cases by hand and gave findings 38 to 43.
Every fix is in the cells and benches of this repository. The last column names the test or run that covers the
case, and what it showed on the schematic is in ``doc/failures.rst`` and in the results table of the README.

.. list-table::
   :header-rows: 1
   :widths: 4 38 8 26 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - With Ro = 2 MOhm and Rcm = 1 MOhm the inductor loses 3% of R and the DC gain drops to -6.3 dB. A trim
       threshold set for the lossless ladder then trims every part about 2.3% high.
     - high
     - Ro of at least 20 MOhm per Gm output and Rcm of at least 5 MOhm. The threshold is the gain at 1 MHz of the
       lossy ladder tuned to 1.00 MHz (``model/ladder.py``), and the last code is chosen by predicted cutoff.
     - ``tests/test_trim.py`` (lossy ladder at -6.3 dB, and the lossless threshold shown to trim it high);
       ``gm_char`` for Ro; ``model_trim`` (the procedure over 1,000 model parts at tt, ss_cold and ff_cold)
   * - 2
     - M4, M5 as pfet_01v8 need 1.3 V of VSG at ss_cold, which leaves the pair's drains at 0.3 V.
     - high
     - pfet_01v8_lvt for M4, M5, every PMOS driven from nodes A and B, and the PMOS devices of the buffer and the cmfb mirror.
     - ``make headroom`` (``gyrator_headroom`` at ss_cold, 52.9 mV of least margin)
   * - 3
     - n1 and n2 carry the signal's common mode, so Gm1's input falls to 0.85 V on a negative peak and a tail
       budget of 0.85 V leaves nothing.
     - high
     - VGS + VDSAT(tail) of at most 0.80 V from the VSB = 0.2 V tables, and 0.67 V for the PMOS output side.
     - ``ladder_thd`` at ss_cold; ``make headroom``
   * - 4
     - The constant-gm bias raises gm/ID by a third at -40 C, so an undegenerated pair gives about -44 dBc of HD3.
     - high
     - Split tails with a res_high_po degeneration resistor between the sources.
     - ``make linearity`` (``gm_hd3`` at ss_cold and ff_cold); ``ladder_thd`` at every corner
   * - 5
     - Any up and down imbalance in Gm2's outputs moves n1, n2 and out by 20 mV per uA, because only the
       terminations hold that node's common mode.
     - medium
     - Gm2's common-mode control follows the cmfb output (through the low-pass of finding 13).
     - ``supply`` prints the offsets of n1, n2 and out from vcm at every corner
   * - 6
     - One inverter per switch connects a unit when its bit is 0, so code 11 carries 20 units.
     - high
     - Two inverters per switch, so a unit is connected when its bit is 1.
     - ``trim_sweep`` (every step_pct above 0)
   * - 7
     - A unit of C1/44 fixes s near 3.0%, and gate capacitance and Gm phase stretch the code-0 step to 3.11%.
     - high
     - Unit and base set from s = 2.90% with the fixed node capacitance counted into the base.
     - ``trim_sweep.step_pct`` at every corner; ``bank_cap`` (offline)
   * - 8
     - In the 250 kHz range the same Ro and Rcm are four times the loss relative to R.
     - medium
     - The loss floors of finding 1 keep it at 2% of R.
     - ``ladder_ac_250k`` at tt (0.28 dB of shape error, extracted core) and ``ladder_trim_250k`` at every corner
   * - 9
     - The res_high_po drift is -5.8% at 125 C, so the 6% stretch row misses at ss_hot.
     - medium
     - Budgeted; the stretch row is printed and gates nothing.
     - ``ladder_trim`` at ss_hot with the stretch row
   * - 10
     - A default-code cutoff of 1.00 MHz leaves 2% of trim range on the slow side.
     - medium
     - The default-code cutoff at tt is placed near 1.02 MHz.
     - ``ladder_trim`` (fc_untrimmed_pct and code at ss_cold and ff_cold)
   * - 11
     - A monotonic response reads a few microdecibels of negative peaking.
     - low
     - Peaking is taken from a sweep that starts at the reference frequency.
     - ``tests/test_measure.py::test_monotonic_response_has_no_peaking``
   * - 12
     - The current table counted the transconductors twice.
     - low
     - The sum is 200 uA.
     - ``supply`` at tt
   * - 13
     - Driving Gm2's common-mode control from the live cmfb output injects the loop's noise into n1 and n2, whose
       common mode is the signal, with a gain near 2 at 1 MHz (about 145 uV rms at out).
     - high
     - Gm2's control is a copy of the cmfb output through a 10 kHz RC low-pass in cmfb, so only its DC part is
       kept. The common-mode devices carry 0.05 of each output current and have source resistors, so what is left
       of their gate noise reaches the outputs with little gain.
     - ``ladder_noise`` at tt and ss_hot (70.9 and 89.2 uV)
   * - 14
     - The headroom budget was set at ss_cold with high resistors, but the constant-gm bias gives the highest
       overdrives with low resistors, where VGS + VDSAT of the tail grows to about 0.91 V.
     - high
     - The tails were sized for that crossing (ss_cold_plow), which is a corner of the offline configuration.
     - ``make headroom`` (``gyrator_headroom`` at ss_cold_plow, 64.8 mV of least margin)
   * - 15
     - ladder_thd and ladder_noise at the default code read THD about 3 dB too good at ff_cold and noise low at
       ss_hot, because the cutoff sits far from 1 MHz there.
     - medium
     - Both benches first call the trim procedure at 27 C and 1.80 V for the same process and mismatch sample.
     - ``ladder_thd`` and ``ladder_noise`` (each prints the code it used, 1 at ss_cold and ss_hot and 28 at ff_cold)
   * - 16
     - With every switch gate driven through two inverters, a PMOS Rf switch conducts at range = 0 (Gm near
       6.3 uS, cutoff near 66 kHz) and the termination gates still short their sections at range = 1.
     - high
     - Each switch has its own polarity. Every cell that holds switches makes NOT range with one local inverter
       and a buffered range with a second one, and a gate that conducts at range = 0 has its NMOS on NOT range.
     - ``gm_char`` prints Gm in both states (25.2 and 6.30 uS at tt, a ratio of 4.00 at every corner);
       ``termination_dc`` prints Rs and RL in both states (40.0 and 160 kOhm at tt); ``ladder_ac`` and
       ``ladder_ac_250k`` at tt
   * - 17
     - A PMOS switch across Rf sections sits below threshold at ss_cold, where node A is near 0.77 V, so the range's
       cutoff moves with the corner, or a switch wide enough for ss_cold loads node A with 0.4 pF.
     - high
     - Gm falls by four by moving the gates of the class AB output devices from node A (B) to the quarter tap of
       Rf through lvt transmission gates, which carry no current. Rf is four sections of 14.95 um a side.
     - ``gm_char`` in both ranges at every corner and at the crossings; ``gyrator_z`` at every corner;
       ``ladder_trim_250k`` (range_fc_trimmed) at every corner
   * - 18
     - M1 and M2, the split tails and the mirror groups share no source or drain net, so a shared-diffusion ABAB
       row needs isolation gates that LVS counts, and a swap of finger positions that keeps the wiring is
       invisible to LVS.
     - low
     - Each finger or stack is its own diffusion island with shorted dummies at group ends; the planted layout
       fault is a wiring slip (a gate strap on the other input).
     - ``signoff run signoff/gyrator_core.toml`` (lvs) and the layout fault
   * - 19
     - The CI estimate counted none of the runs of the range and of the core's configuration.
     - low
     - About 60 bench runs, with the trim searches on single-frequency AC points.
     - the time of ``.ci/run`` on a clean clone
   * - 20
     - With Rs's range switch at n1, as first planned, the switch and the shorted 120 kOhm section added their
       capacitance to n1 alone, so C1 exceeded C2 and the shape error at tt rose from 0.23 to 0.81 dB
       (``ladder_ac``, schematic).
     - medium
     - Each switch shorts the section at the driven end of its resistor (in for Rs, vcm for RL), so the source and
       the reference take that capacitance and n1 and n2 stay alike.
     - ``ladder_ac`` at tt (0.33 dB); ``ladder_thd`` at every corner with the switches in the signal path
   * - 21
     - The buffer's input noise is 25.7 nV/rtHz at ss_hot and 100 kHz, over the 25 nV/rtHz budget, with the input pair
       73% of the noise power.
     - low
     - A 25 uA tail and a W = 60 um pair: 23.2 nV/rtHz at ss_hot.
     - ``buffer_noise`` (offline); ``ladder_noise`` at tt and ss_hot
   * - 22
     - A 2 pF sampling capacitor reset to 0 V and switched onto out through 200 Ohm steers the whole tail into one fold
       source of 15 uA, which cuts its cascode off. out overshoots by 151 mV and settles to 1 mV in 217 ns at ss_cold.
     - low
     - Each fold source carries 30 uA against the 25 uA tail, the output stage 80 uA, and Rz sits near the output
       pole: 66, 82 and 63 ns at tt, ss_cold and ff_cold.
     - ``buffer_kick`` (offline, and in ``make datasheet``)
   * - 23
     - Into 4 pF at ff, 1.62 V, 125 C with low passives the buffer has 54.1 degrees of phase margin, so the ADC side
       cannot add more than about 1.5 pF.
     - low
     - No change. The datasheet rates the buffer for 2 pF, and states that the margin holds 55 degrees up to 3 pF
       and is 52 degrees at 3.5 pF at ff_cold after the rework of finding 22.
     - ``buffer_loop`` into 2 pF at every corner, and with ``--at cload=3p,3.5p`` outside CI
   * - 24
     - The planted start-up fault still carried the old bias lines as context, and its header said that leakage
       starts the loop at ss_hot. With the larger bias core the loop stays at 3.2 nA there.
     - low
     - The patch was remade against the present cell, and its header and the failure notes corrected.
     - the faults check of ``signoff run signoff/filter.toml``
   * - 25
     - After a 1 us supply ramp with the trim pins set and the input 0.2 V above vcm, out was 11 to 18 mV off until
       about 50 us and within 1 mV only after 69 to 110 us. cp and cn start at 0 V and the common-mode loop could
       only sink.
     - high
     - A large-signal path on cp and cn (12 uA sinks, and sources of 7 to 12.5 uA, switched by current comparisons),
       precharge of cp, cn and mid to vcm and of cmr to cmc until bias_on, and a cmr follower. Out settles in 4.8 to
       7.8 us after the ramp, 3.5 to 4.4 us after enable and 2.0 to 3.9 us after a late trim load.
     - ``ladder_powerup`` at every corner (rows powerup_settle, enable_settle, trim_load_settle)
   * - 26
     - With in held at 1.8 V for 20 us at ss_cold, cmc fell to 0.03 V and cmr to 0.30 V, and out needed 61 to 74 us
       to return within 1 mV.
     - high
     - The same path, with the cmr follower switched on by a comparison of cmc and cmr and held on by an RC. Out
       returns in 2.3 to 7.1 us from either rail in the 1 MHz range. The 250 kHz range is reported, 8.8 to 43 us.
     - ``ladder_overload`` at every corner (rows overload_recovery_high and overload_recovery_low); the 250 kHz
       range in ``make datasheet``
   * - 27
     - At ss_cold out clamps at 0.653 and 1.169 V and is linear within 1 mV only from -0.385 to +0.53 V of input,
       and no document stated an input range.
     - medium
     - No change to the circuit. The datasheet gives the linear range and the clamp levels at every corner.
     - ``ladder_dc`` in ``make datasheet``
   * - 28
     - Over ten mismatch samples out less vcm has a sigma of 4.3 mV in the 1 MHz range and 14.4 mV in the 250 kHz
       range (up to +28.7 mV), from Gm2's output imbalance into the terminations.
     - medium
     - ``offset_budget`` finds the threshold mismatch of the PMOS output devices M6 to M9 behind 70% of the
       variance in the 1 MHz range. The range now keeps one of eight output fingers with twice its gate swing, and
       its sigma fell to about 1.3 times the main range's. The 1 MHz range keeps about 4 mV against the 3 mV aimed
       at, which would need four times the output devices' gate area (pending).
     - rows output_offset and range_output_offset over five samples in CI; ``make offset`` (20 samples at tt,
       ss_cold and ss_hot in both ranges) and ``make offset_budget``
   * - 29
     - Cutting the output devices' noise power by four leaves the range's noise at no less than half of today's,
       98.8 uV at ss_hot.
     - high
     - ``noise_budget_250k`` before the change showed the output groups at 85% of the range's power and the rest at
       77 uV at ss_hot, so the cut had to be eight with the rest lowered too. One of eight fingers at the same density
       with twice the gate swing cut the output groups' power by 7.4 to 7.7, and the common-mode noise of the bias,
       loads and switches fell with it.
     - row range_noise at tt and ss_hot; ``noise_budget`` and ``noise_budget_250k`` (doc/offline_runs.rst)
   * - 30
     - A quarter-area finger's random imbalance falls by two, not four, so the range's offset stays about twice the
       main range's.
     - medium
     - Held. The unit finger has an eighth of the group's area, and with a quarter of the Gm its offset is about
       4/sqrt(8) = 1.4 times the main range's, which the budget confirms (5.5 against 4.3 mV at tt).
     - row range_output_offset; ``offset_budget_250k``
   * - 31
     - With the output gates back on node A, the range's 200 kHz THD tone meets the pending M6 case at ss_cold.
     - low
     - Not closed. Node A swings twice as much in both ranges and the unit finger twice its relative current in the
       range, so M7 of Gm1 falls below the 50 mV rule at 200 kHz at ss_cold. THD in the range stays below -64 dBc at
       every corner. Three attempts are recorded and the case is pending.
     - ``gyrator_headroom`` at 800 kHz and, in the range, at 200 kHz at every corner (``make headroom``); row
       range_thd
   * - 34
     - Separate source resistors for four fingers at constant density need about 70,000 um^2 more on the core.
     - medium
     - Every group's unit and rest resistors are 0p35 bars, seven in series for the unit and four two by two for
       the rest, which costs far less than 1p41 bars and keeps the ratio over temperature. The added gate and switch
       load on A, B, xa and xb is taken by a larger phase-lead capacitor. The core is 35,377 um^2 against its
       30,000 um^2 budget (pending).
     - the core's area in ``signoff run signoff/gyrator_core.toml``; ``gm_phase`` on the extracted core; row
       inductor_loss
   * - 32
     - Anti-parallel diodes across cmr's 4 MOhm pass picoamperes at 0.2 V, and a ready signal from the bias alone
       releases at about 3 us with cmr near 0.25 V, which leaves a 60 us tail.
     - high
     - cmr is held at cmc through a transmission gate until bias_on, and afterwards driven by a unity follower of
       cmc when the two part. At release cmr - cmc is -0.4 mV at tt and -1.8 mV at ss_hot. The release level is the
       bias's alone: one that also waited for the windows would precharge the ladder again in every overload, and
       the plan allows no latch.
     - ``ladder_powerup`` prints release_us, release_gap_mv and release_cm_mv at every corner
   * - 33
     - A smooth class AB common-mode stage that gives 10 uA at 0.1 V of error carries at least 1.2 uA at zero error at
       125 C, three times what the small-signal loop can correct upward.
     - medium
     - Windows built by comparing a finger of the error pair's load with fixed sinks, each driving its switches at
       VGS within 0.1 V of zero inside the window. The switched sources pass 26 pA at ss_hot. The noise stays at
       70.27 uV at tt and 89.3 uV at ss_hot, and the loop's phase margin is 76.8 degrees or more.
     - ``ladder_overload`` (row switched_source_leakage), ``ladder_noise`` and ``cmfb_loop`` at every corner where
       they run
   * - 35
     - During an overload from vss at tt the cp, cn common mode moves only 15 mV while cmc falls 229 mV and cmr
       113 mV, so a window on the cp, cn common mode never fires and cmr returns with its 16 us time constant.
     - high
     - The cmr follower's own comparison of cmc and cmr trips near 10 mV and holds the follower on for several
       microseconds, so cmr ends within the follower's offset of cmc. ``ladder_overload`` prints cmr - cmc 5 us
       after release (6.2 and 8.5 mV at tt).
     - ``ladder_overload`` at every corner
   * - 36
     - The first cut of the large-signal path put comparators with a latch and hysteresis inside the loops through
       cp, cn and cmr, and ngspice found no DC operating point at tt, ss_cold and ss_hot.
     - high
     - No latch, hysteresis or logic gate inside those loops. Every comparison is of currents, monotone and
       continuous, and the only logic gate inverts bias_on, which the bias holds at a rail at the operating point.
       The runners fail any run whose log shows the transient fallback.
     - every ladder bench of ``signoff run signoff/filter.toml``; ``tests/test_runner.py``
   * - 37
     - With the cp, cn path in, a cmr follower that lets go 38 to 55 mV from cmc left power-up at 34 to 51 us, and
       the loop's own swing (cmc from 0 to 1.14 V and back with a time constant near 5 us) added more.
     - high
     - The follower is held on after its comparison closes, and cp, cn and mid are precharged, so the loop starts
       near balance. cmr's low-pass and the noise are unchanged.
     - ``ladder_powerup`` at every corner
   * - 38
     - In the range the unit output device of Gm1 swings to 1.47 times its bias at the 200 kHz tone, against 1.23 in
       the 1 MHz range at 800 kHz, and its source resistor takes about 42 mV more, which leaves M6 below zero margin
       at ss_cold.
     - high
     - Confirmed on the schematic: M7 of Gm1 holds -15.3 mV at ss_cold. THD in the range is -64.5 dBc there, so the
       excursion costs no row. Pending with three attempts.
     - ``gyrator_headroom`` at 200 kHz in the range; row range_thd
   * - 39
     - The upward common-mode authority on cp and cn falls eightfold in the range (0.047 uA per output), so a
       common mode left low after power-up or overload closes slowly, and a part at 3.5 sigma of output imbalance
       has none.
     - medium
     - The large-signal path sources 7 uA and more outside its window in both ranges. ``ladder_powerup`` in the range
       settles in 8.7 to 29 us at tt and ss_cold on the schematic, where the previous output stage did not settle
       within 30 us, and the range's overload recovery is reported in the datasheet. No row holds the range's
       start-up.
     - ``ladder_powerup --at range_pin=1``, ``ladder_overload_250k`` (doc/offline_runs.rst, datasheet)
   * - 40
     - CN and CP are not split, so cmc moves by about 200 mV between the ranges, and a range change while running
       would leave out about 53 mV off for 64 us through cmr's low-pass.
     - medium
     - The cmr follower catches the step: out is within 1 mV 4.0 to 5.0 us after the range pin changes at tt and
       ss_cold (schematic core), so CN and CP stay whole.
     - ``ladder_range_switch`` at every corner (``make datasheet``)
   * - 41
     - CN sat on the unit's NMOS cascode, which then ran at 1.4 times the density of its replica Xbnt and lost about
       22 mV of headroom.
     - medium
     - CN and CP moved to the rest's cascode, which carries only their current in the range.
     - ``gyrator_headroom``; ``gm_char``
   * - 42
     - The lvt switches that tie the NMOS rest gates to d7 and d9 leak off the unit diode at ff and 125 C, which
       takes 1.5 to 3% off the range's Gm.
     - medium
     - Regular-threshold switches at L = 0.5 um. The ratio of the ranges at ff, 1.62 V, 125 C went from 4.0085 to
       4.0024.
     - ``gm_char`` at the corners and crossings
   * - 43
     - A narrower Xc4 gains less for the doubled swing at A than M4 loses.
     - low
     - Confirmed in part. Xc4 at 24 um rose from 11.3 to 18.1 mV at ss_hot, 800 kHz, and a wider one fell to 3.6 mV,
       but the full record then showed M5 of Gm2 at 47.9 mV at ss_cold, 200 kHz, against 55.1 mV with 34 um
       (schematic). The 24 um cascodes were kept, since the extracted core and its phase-lead capacitor had been set
       with them, and the case is pending. Recorded in doc/failures.rst.
     - ``gyrator_headroom``
   * - 44
     - At 125 C the idle lvt mirror of the cmr follower leaks up to 9 nA into cmr, and cmr cycles (out up to
       276 uV peak to peak).
     - high
     - Standard-VT mirror.
     - rest_ripple, rest_gap, fc_trimmed_fast_hot
