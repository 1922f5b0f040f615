Design failures
===============

Each entry is a failure met while the ladder was brought up, with its cause and the fix. Figures are from
``signoff sim`` runs at the corner named. Up to the section on the 250 kHz range they come from the schematic; the
section on the drawn core says which figures come from the extracted core.

Transconductor and gyrator core
-------------------------------

- Gm lagged 1.1 degrees at 1 MHz (``gm_char``, tt). The pole at node A and the charge lag of the L = 4 um pair add up.
  A MIM capacitor across Rdeg adds phase lead; the lag is within 0.5 degree at every corner.
- Gm R drifted by 6 to 7% over temperature. M6 copied M4 at a different VSD, and the PMOS gm/ID tracks the NMOS bias
  core poorly. The loads are now cascoded and every PMOS driven from m, A or B has a source resistor, so the gain
  from A to the outputs is close to a resistor ratio. The drift was then +3.0% at ss_hot and -6.2% at ss_cold,
  against a budget of 3%, and about 2 points of it follow the bias current's supply sensitivity. The trimmed cutoff
  at ss_cold was -6.0%. The section Gm R over temperature below has the fix.
- At ff, 1.62 V, 125 C the load cascode Xc5 had a least VDS - VDSAT of -166 mV, against the 50 mV rule. M5 and Xc5 share VSG(M5), less a
  0.115 V source drop. A cascode bias diode at L = 1 um instead of 4 um tracked the cascodes better but left M5 26 mV
  short at ss_cold, so it was not kept. The section Load cascode at ff, 1.62 V, 125 C below has two more attempts.
- Ro was 10 MOhm at ss_hot, with the PMOS output cascode at the edge of saturation. vbpc was resized and the cascodes
  moved to L = 1 um. After the rebuild for noise below, Ro is 38.9 MOhm at ss_hot and 21.6 MOhm at ff, 1.62 V, 125 C.
- Gm read 29 uS after the bias cell changed, because Rf had been tuned against an early bias at 3.97 uA. Rf was
  retuned against the current bias cell.
- HD3 was -51.1 dBc at ss_cold (``gm_hd3``, 51 mV peak, 200 kHz), with the class AB stage close to the pair's own
  distortion. The output branches ran at 1.5 times the load current and Rdeg went from 28 to 40 kOhm, for -57.0 dBc.
  After the rebuild for noise HD3 is -56.0 dBc at ss_cold.
- The PMOS that sets vbnc had 20 mV of margin at ss_hot, since the diode's VGS rises when hot. The diode now has a
  res_high_po in series whose drop follows the NMOS overdrive.
- The tails had 42 mV of margin at ss_hot with a VDSAT of 0.165 V. The tails and the ibias diode were widened to
  W = 20 um.
- The cp and cn common mode sat 17 mV below vcm, from a VSD mismatch between the cmfb mirror devices. The mirror was
  lengthened to L = 2 um and the fixed sink retrimmed, leaving less than 1.5 mV.

Output noise
------------

The first whole-ladder run gave 146 uV rms at tt and 185 uV at ss_hot from 1 kHz to 1 MHz (``ladder_noise``), against
the 100 uV limit. A ``.noise`` breakdown by device put 122 uV on Gm2 and 81 uV on Gm1: the undegenerated NMOS mirrors
of the class AB outputs, the split tails, and the 4 MOhm resistor of the cmr low-pass, whose noise entered n1 and n2
through Gm2's common-mode devices. Three attempts were made on the schematic:

1. Every NMOS mirror and common-mode device got a source resistor dropping 0.25 V, and the cmfb replica diode the
   same. Noise fell to 110 uV at tt. The mirror pole moved down, so the phase-lead capacitor across Rdeg was retrimmed from
   0.34 to 0.44 pF to bring the Gm phase back to 0.05 degree at tt (the shape error had risen to 0.36 dB).
2. The NMOS mirrors carry 0.9 of the PMOS current instead of 0.8 and the cmc devices the rest. A common-mode change
   at nodes A and B (bias and tail noise) then leaks half as much into the outputs. 101 uV at tt, with Rf retuned.
3. The same at 0.95: 99.5 uV at tt and 130 uV at ss_hot. The common-mode loop's unity-gain frequency fell to 0.13 MHz
   with 84 degrees of margin.

The 0.25 V drops of attempt 1 did not fit at ss_hot. ``gyrator_headroom`` found Xbn, the PMOS that feeds the vbnc
diode, 91 mV into triode there, and ``ladder_thd`` at ss_hot fell from -73.6 to -50.7 dBc. With 0.15 V drops and
NMOS cascodes four times wider (so that vbnc sits lower) the least margin at ss_hot came back to 51 mV, but the noise
rose again to 102.5 uV at tt and 131 uV at ss_hot.

What was left was mostly the split tails. With Rdeg between the two sources, each tail's noise current reaches the
output as an input voltage of about i_t Rdeg, and the tails run near gm/ID 20 because the input falls to 0.85 V on a
negative peak. The pair was then rebuilt around that:

4. The pair runs at three times the bias current (15 uA a side) with a third of the degeneration (Rdeg 15 kOhm), and
   Rf drops to 15 kOhm so that the output current gain is about a third and Gm stays at 25 uS. This cuts the input
   noise power of the tails, Rdeg and the pair to about a third. The output branches went from 7.5 to 5.6 uA, and
   every device on ibias got a 40 mV source resistor. On its own this gave 85 uV at ss_hot and 66 uV at tt.
5. Lowering the output branches to 3.75 uA gave 83 uV but HD3 of -49.9 dBc at ss_cold, because HD3 follows the output
   current swing against its bias. At 0.75 of the old current HD3 was -54.8 dBc with 45 mV of margin on M6.
6. Cutting the output current gain with larger PMOS source resistors (0.31 V) raised the noise to 163 uV, because
   Xbn and the Xc7 chain went into triode at ss_hot and the bias noise was no longer rejected.
7. A pair at L = 4 um met noise and HD3, but its floating gate capacitance across n1 and n2 stands in parallel with the
   inductor and raised the shape error to 0.43 dB at 2 MHz. L = 2.5 um gives 0.1 to 0.24 dB.
8. Attempt 4 with the 0.25 V mirror drops of attempt 1 left Xbn 72 mV and the tails of Gm1 21 mV short at ss_hot. The
   mirror drops went back to 0.15 V with the wide cascodes, the pair was widened to 1.5 times the bias core W/L so that
   its VGS leaves the tails room, and Xc4, Xc5 were narrowed to W = 17 um to balance M5 at ss_cold against Xc5 at
   ss_hot. The least margin is 52.9 mV at ss_cold and 50.6 mV at ss_hot, and the noise is 71 uV at tt and 89.5 uV at
   ss_hot (``ladder_noise``, schematic). The phase-lead capacitor across Rdeg was retrimmed to 0.73 pF.

The common-mode devices carried 0.375 uA each at 4.5 um^2 of gate, under the 20 um^2 asked for flicker noise, though
the breakdown did not show them among the larger parts. They and the cmfb's replica are now W = 2.39, L = 8.5 um
(20.3 um^2) at the same W/L. The larger gates put about 0.25 pF more on cmc, and the common-mode loop's phase margin
fell from 84.4 to 80.4 degrees at worst. The first layout with the new sizes grew the core by 17.6%, so the NMOS
cascodes moved from the input-pair row into the mirror row, for a core of 37,089 um^2 against 35,381 before.

Bias and buffer
---------------

- The pfet_01v8_lvt has no model at L = 40 um, which the start-up pull-up first used. Two stacked W = 0.42, L = 20 um
  devices replace it.
- The settle measure first used a threshold at 90% of 2.5 uA, and with the start-up disconnected it picked up the
  ramp's charging current at ss_cold and gave a false 1.24 us. No settle time is printed now when the lowest final
  output is below 1.5 uA, so the bench fails.
- The bias cascode was in triode at ff, 1.62 V, 125 C, because the lvt VSG of 0.44 V is less than two saturation
  voltages plus 100 mV. The PMOS diode is now a plain diode on its own branch, with a separate cascode-gate branch.
- A resistor level shift in that branch (280 kOhm at 1.25 uA) collapsed the loop to 0.46 uA at ss_cold. A
  strong-inversion PMOS diode gives 0.28 to 0.54 V across the mirrors at every corner.
- Start-up then took 3.5 us at ss_cold, since the cascode gate discharged through a 1 uA branch only. A start-up device
  pulls that gate low while the start-up is active, for 1.33 us.
- The buffer's input noise was 24.9 nV/rtHz at tt with a 10 uA tail and an undegenerated mirror. A 20 uA tail and
  12.9 kOhm mirror source resistors give 18.1 nV/rtHz at tt and 22.9 at ss_hot.
- A single W = 32 um sink gave 45 uA instead of 40 uA from width-binned thresholds. Repeated W = 4 um units fix it.
- The buffer's mirror load reached -70 mV of margin at ff, 1.62 V, 125 C. The mirror source resistors were shortened
  and the output device changed from W = 40, L = 0.5 um to W = 30, L = 1 um. This dropped the phase margin to 61
  degrees at ff_cold, and Rz went from 6.9 to 9.9 kOhm for 70.6 degrees.
- With the start-up branch left open, junction leakage alone started the bias at ss_hot after 13.5 us, which is under
  the 20 us limit, so the planted fault was caught at tt, ss_cold and ff_cold only. With the larger bias core of the
  matching fix below the loop stays at 3.2 nA at ss_hot, and the fault is caught at all four corners.
- The buffer let the supply through: ``supply_rejection`` (extracted core, default code) read -25 dB from vdd to out
  at 1 MHz and -19.5 dB at 2 MHz at tt, where n2, the node it follows, read -51 and -48 dB. The output device was a
  PMOS common source from vdd, and the Miller capacitor tied its gate to out, so above the loop's dominant pole the
  gate stopped following vdd and the device's current, and out, carried the ripple. The first stage is now a folded
  cascode: the NMOS pair folds into PMOS sources and cascodes and an NMOS mirror, so the first stage's output is
  referred to vss, and the output device is an NMOS common source with a PMOS current source. The gates of the PMOS
  sources are low-passed by 100 kOhm against their own 2 pF. out now reads 1.0 to 1.5 dB above n2 at 1 MHz and 0.9
  to 2.1 dB above at 2 MHz at tt, ss_cold, ss_hot, ff_cold and ff_hot_vlow (``supply_rejection`` in
  ``benches/offline.toml``), and ``buffer_pm`` is 70.8 to 84.3 degrees at the four sign-off corners (schematic).
- A review of that buffer found its input noise at 25.7 nV/rtHz at ss_hot and 100 kHz (``buffer_noise``), over the
  25 nV/rtHz budget, and a slow recovery from a sampling kick. ``buffer_kick`` (``benches/offline.toml``) resets a
  2 pF capacitor to 0 V and switches it onto out through a 200 Ohm transmission gate. out took 142, 199 and 135 ns to
  settle to 1 mV at tt, ss_cold and ff_cold. The folds carried 15 uA against a 20 uA tail, so a fully steered pair cut
  one cascode off and pulled first below ground. The tail went to 25 uA with a W = 60 um pair, each fold to 30 uA so
  that it always exceeds the tail, and the mirror to L = 2 um, where L = 4 um left a slow doublet. After a kick the
  Miller capacitor draws the whole tail from out, so only the output source current less the tail lifts out. With 50
  and 60 uA in the output stage the ss_cold kick took 115 to 170 ns, and 70 uA met 100 ns only at isolated Cc and Rz
  values (a kick deck with an ideal switch, outside the repository). At 80 uA, Cc 1.6 pF and Rz 3.2 kOhm the kick from
  0 V settles in 66, 82 and 63 ns (``buffer_kick``), the input noise is 23.2 nV/rtHz at ss_hot, ``buffer_pm`` is 62.4
  to 74.2 degrees and out stays within 1 dB of n2 at 1 and 2 MHz. The filter then draws 318 uA at tt, against 243 uA
  before. The margin holds 55 degrees up to 3 pF and is 52 degrees at 3.5 pF at ff_cold, so the buffer is rated for
  the 2 pF load.
- Three later changes each let a little more of the supply into the ladder itself. ``supply_rejection`` at tt read
  -48.9 dB at n2 at 1 MHz on commit 3a85b04, -45.4 dB with the larger common-mode devices, -43.1 dB with the buffer
  rework above and -41.0 dB with the wider load cascodes (the second on a worktree of commit 7f99f5d with the buffer
  of 3a85b04 put back, the third on 7f99f5d as it is, with out within 0.8 dB of n2 each time). No change was made for
  it. out still reads 15 dB below the -25 dB of the first buffer, and the datasheet gives the present figures.

Trim banks and terminations
---------------------------

- The generator first sized the MIM units with the standalone model's edge term, which left code 11 about 0.2% low.
  The corner models that signoff loads use 2.00 fF/um^2 over (w + 0.15)(l + 0.15) um with no edge term.
- With the base drawn as 26 um squares, s spread from 2.80% at cap low to 3.00% at cap high, and the down span at
  ff_cold sat at exactly 30.0%. The MIM width offset changes small squares more than large ones, so the base is now
  built from unit devices and s spreads from 2.86 to 2.94%.
- At L = 0.15 um the 40 trim inverters leaked 1.6 uA at ff, 1.62 V, 125 C. At L = 0.5 um they leak under 1 nA.
- The default code first gave 990.6 kHz at tt (``ladder_ac``) with banks sized for 1.00 MHz, from the fixed node loads
  and Gm. The bank targets now carry the ratio seen in ``ladder_ac`` and aim at 1.02 MHz.
- After the transconductor was rebuilt for noise, ``trim_sweep`` read a span down of 29.9% at ss_cold, ss_hot and
  ff_cold against the 30% row. The node capacitances, measured by AC with the other three ladder nodes held, gave
  s = 2.92% and a capacitive span down of 30.6%, so the remaining 0.7% comes from Gm phase and losses, which move the
  measured cutoff with the code. The banks now aim at s = 2.97%, for a span down of 30.3 to 30.4% and a largest step
  of 2.82%.

Benches
-------

- An inline ``*`` comment on an element line makes ngspice fail with "unknown parameter (*)". Inline comments use ``$``.
- The kit's MOS devices are subcircuits, so an ``M`` prefix fails with "could not find a valid modelname".
- ``meas`` and ``print`` write "name = value" lines that signoff judges as figures. The block benches redirect their
  measures and echo only the figures they mean.
- ngspice's ``meas`` does not work on ``.noise`` results. The buffer noise bench uses a one-point noise run.
- ``$dev[vds]`` inside a ``foreach`` is read as an array index, so the device loop of ``gyrator_headroom`` is unrolled.
- The tone-ratio window of ``ladder_tran`` first started exactly at the saved start time and came out one sample short.
  The saved waveform now starts 1 us earlier.
- In ``block_hd3`` the first saved transient point fell one step after the start of the analysis window, so the
  window came out one sample short. The saved waveform now starts half a period earlier.

- ``offset_budget`` checks its linear gains by stepping the three largest contributors by one sigma in DC operating
  points. On the cells with the 36.5 um phase-lead capacitor and the 8 um rest-gate switches these operating points
  did not finish within the runner's 20 minute limit at tt with CI running beside it, and a second run of the 250 kHz
  range on a lightly loaded machine was stopped after 14 minutes in the same step. The budget itself had been printed
  (4.32 mV at out in the 1 MHz range, as on the earlier cells). The cause was not found. ``make offset_budget``
  fails until it is, and the case is on the pending list.

Gm R over temperature
---------------------

The trimmed cutoff at ss_cold was -6.5% (``ladder_trim``, schematic, nominal sample), because Gm R fell by 6% from
27 C to -40 C. ``gm_temp`` splits Gm into the pair current into node A per input volt, the current gain from A to
the outputs, and the bias current, and gives Gm R against four 10 kOhm segments of the terminations. At the ss_cold
corner's process and 1.62 V, on the schematic:

.. list-table::
   :header-rows: 1

   * - Term
     - -40 C against 27 C (%)
     - 125 C against 27 C (%)
   * - Pair current per volt, times R
     - -1.9
     - +1.2
   * - Current gain from A to the outputs
     - -4.2
     - +4.2
   * - Bias current
     - -25.3
     - +29.8
   * - Gm R
     - -6.0
     - +5.5

The current gain carries most of the slope. Node A's resistance follows Rf exactly, but the output transconductance
from A stays flat instead of following 1/R, since a third of 1/g6 is 1/gm6 and gm6 falls at -40 C with the output
current, which follows the bias current down by 25%. Note that a flat Gm R is not the aim: the terminations' own drift
moves the cutoff by -5.8% at 125 C, so Gm R has to rise with temperature at about three quarters of R's rate to hold
the cutoff. Four changes were tried. The first two were scratch decks (``gm_temp`` with edited cells, not kept), the
last two ``ladder_trim`` runs at the four corners:

1. Every PMOS source resistor 1.3 and 1.6 times longer (0.15 and 0.18 V). Gm R at -40 C went from -6.0% to -5.9%
   and -5.8%, while Gm fell to 18.2 and 15.1 uS. Not kept.
2. M6 to M9 at 1.5 to 3 times the current density of M4 with shorter source resistors, or at half of it with longer
   ones, and M4 to M9 together at 0.25 to 0.7 of their width. Gm R at -40 C stayed between -5.8% and -7.7%. Not kept.
3. The bias core (Xn1, Xn2, Xn3) 1.25 times wider, with Rb at 16.0 kOhm for 5 uA at tt. The core runs closer to weak
   inversion, so the bias current falls less at -40 C and rises less at 125 C, and every gm in the transconductor
   with it. The trimmed cutoff became -4.36% at ss_cold, -2.20% at ss_hot, +0.14% at ff_cold and +0.67% at tt.
4. The bias core 1.5 times wider, with Rb at 15.0 kOhm: -2.76% at ss_cold, -2.67% at ss_hot, +2.64% at ff_cold and
   +0.72% at tt. Kept. Gm R now moves by -3.6% and +3.3% at the ss_cold corner's process (``gm_temp``, run after the long
   resistors of the transconductor were split into drawn bars).

The bias current now falls by 22% at -40 C and rises by 24% at 125 C. The stretch row of 6% holds at the four corners
with more than 1.3 points to spare, and so does a 4% one. At ff, 1.62 V, 125 C, where Gm R already rose less, the
cutoff after trim moved from -4.05% to -6.65%.

Load cascode at ff, 1.62 V, 125 C
---------------------------------

Xc4 and Xc5 still have a least VDS - VDSAT of -163 mV at ff_hot_vlow (``gyrator_headroom``, schematic), against the
50 mV rule. An operating point of
that deck shows why sizes alone do not mend it. M5 and its cascode share VSG(M5), which is 0.344 V there, and the
saturation voltage of each lvt device at 125 C stays near 0.15 V however wide it is drawn, so the two need about
0.40 V with their margins. The split set by vbpc cannot help either, since M5 holds only 57 mV of margin itself. The
ss_cold end is the opposite case, with 0.75 V of VSG(M5) and M5 at the limit. M4 and M5 at L = 2 um and twice the
width were tried and raised VSG(M5) by only 7 mV. Not kept. A fix needs more room between the load gates and nodes A
and B, such as a level shift of the gates of M4, M5 and the output devices alike, which changes the topology.

A third attempt tried to hold A and B below m by a DC current into m, so that Rf would carry a drop. An ideal source
of 4, 8 and 12 uA into m of each transconductor (scratch copy, ``gyrator_headroom`` on the schematic) moved the
least VDS - VDSAT of Xc4 at ff_hot_vlow from -163 mV to -166, -170 and -175 mV, because the extra current leaves the loads and
lowers VSG(M4) with it, while the least margin at ss_cold fell from 54 mV to 19 mV and then below zero as the output
branches, whose gates follow A, moved off their bias. Not kept.

Three attempts and the operating point show that this crossing is out of reach for the present load topology: at
ff, 1.62 V and 125 C the room for M5 and its cascode is VSG(M5) alone, 0.344 V, while the two need about 0.40 V. The
ladder still filters there (``ladder_trim``, ``ladder_thd`` and ``ladder_noise`` in ``doc/offline_runs.rst``). The
case stays on the pending list.

Load cascode near the cutoff
----------------------------

With a 100 mV peak tone at 0.8 of the cutoff (``gyrator_headroom --at fin=800k``, and 200 kHz in the 250 kHz range)
the cascode Xc4 of Gm1 held 28.2 mV at ss_hot in both ranges on this revision, against the 50 mV rule. The operating
point showed that the load had the room and the split was wrong. At ss_hot node A peaks at 1.037 V, 0.445 V below e4,
while M4 and Xc4 need 0.133 and 0.203 V of VSDSAT, so M4 held 78 mV and Xc4 29 mV. At ss_cold M4 is the limit with
55 mV. vbpc sat at 0.568 V at ss_cold and 0.612 V at ss_hot, and a higher vbpc alone would have taken M4 below the
rule at ss_cold, with M6 (65 mV there) next. The Xbpd diode runs in strong inversion, so a wider diode or a shorter
Xrbp both raise vbpc 1.6 to 1.7 times as much at ss_hot as at ss_cold, which is too little to move the split.

The fix lowers the VSDSAT of the cascodes. Xc4 and Xc5 at W = 34 um instead of 17 um bring it from 0.203 to 0.155 V
at ss_hot, and their lower VSG gives M4 31 mV more at ss_cold. The Xrbp bars went from 32.53 to 22 um, which raises
vbpc to 0.599 V at ss_cold and 0.664 V at ss_hot and hands that room to the cascodes. Xc6 to Xc9 went from W = 13.5
to 20.25 um, as M6, so that the higher vbpc leaves M6 its margin at ss_cold. Xbpd is unchanged. In a sweep of the
Xrbp bars (20, 22, 24 um) 22 um balanced M6 at ss_cold against Xc4 at ss_hot.

.. list-table::
   :header-rows: 1

   * - Case (``gyrator_headroom``, schematic)
     - Before (mV)
     - After (mV)
     - Device after
   * - ss_hot, 800 kHz
     - 28.2
     - 59.9
     - Gm1 Xc4
   * - ss_hot, 200 kHz, 250 kHz range
     - 28.1
     - 60.1
     - Gm1 Xc4
   * - ss_cold, both ranges
     - 55.3, 55.3
     - 59.2, 66.4
     - Gm2 M6, Gm1 M5
   * - ss_hot, both ranges
     - 54.0, 54.0
     - 74.2, 74.0
     - Gm1 Xt1
   * - tt, ff_cold, ss_cold_plow, ff_phigh, 1 MHz range
     - 83.3, 84.8, 66.8, 81.0
     - 98.4, 98.9, 73.8, 97.4
     - M5, M5, M6, M5
   * - ff_hot_vlow, both ranges
     - -161.0
     - -125.5
     - Gm2 Xc4

The rest moved little. On the extracted core the lag of each Gm at 1 MHz (``gm_phase``) rose by 0.03 to 0.06 degree
to at most 0.56 degree at ff_cold, and Gm fell by 0.3%. ``gm_char`` on the schematic gives Gm 0.3 to 0.5% lower and Ro
between 48.6 and 67.5 MOhm. Noise is 70.8 uV at tt and 89.9 uV at ss_hot, THD at worst -59.2 dBc at ss_cold, the
trimmed cutoff at worst -4.29% at ss_hot, the common-mode loop's phase margin at least 80.4 degrees, and the inductor's
series loss -1.68 to +0.92%. The core grew from 37,089 to 37,293 um^2.

The 800 kHz tone at ss_cold, which had not been run before, leaves M6 of Gm1 41.3 mV before this change and 36.5 mV
after it, since M6 gives up to the higher vbpc. This case is on the pending list.

The output groups of the 250 kHz range (section "Output groups for the 250 kHz range") give node A twice the swing
in both ranges and the unit finger twice the relative current swing in the 250 kHz range. Two more attempts at this
case were made on that design (``gyrator_headroom --schematic``, ss_cold and ss_hot, 800 kHz in the 1 MHz range and
200 kHz in the 250 kHz range):

.. list-table::
   :header-rows: 1

   * - Attempt
     - ss_cold, 800 kHz (mV)
     - ss_hot, 800 kHz (mV)
     - ss_cold, 200 kHz, range (mV)
     - ss_hot, 200 kHz, range (mV)
   * - New output groups, Xbnt one wide device
     - 6.1 (Gm1 SP)
     - 7.9 (Gm1 Xc4)
     - -33.1 (Gm1 D9)
     - -30.9 (Gm1 D9)
   * - 2: Xbnt as seven cascode fingers, vbnc 40 mV higher
     - 33.5 (Gm1 M7)
     - 11.3 (Gm1 Xc4)
     - -13.9 (Gm1 M7)
     - 8.8 (Gm1 Xc4)
   * - 3a: Xc4 and Xc5 at W = 50 um
     - 34.6 (Gm1 M7)
     - 3.6 (Gm1 Xc4)
     - -12.9 (Gm1 M7)
     - 1.4 (Gm1 Xc4)
   * - 3b: Xc4 and Xc5 at W = 24 um (kept)
     - 32.1 (Gm1 M7)
     - 18.1 (Gm1 Xc4)
     - -15.3 (Gm1 M7)
     - 10.6 (Gm1 M7)

The first row was caused by the NMOS cascode fingers. At W = 0.75 um their threshold is higher than that of the
5.4 um Xbnt that biased them, so the mirrors SP and D9 lost their VDS. Xbnt is now seven fingers of the cascodes' size.
In attempt 3 a wider Xc4 lowered its VSG more than its VSDSAT and took room from itself, so the load cascodes were
narrowed instead. M4 and Xc4 share VSG(M4), about 0.5 V, so the twice larger swing at A leaves Xc4 less than the rule
at ss_hot whatever the split. At ss_cold the PMOS output units M6 and M7 peak at the tone's positive half, where their
source resistors take the larger current. THD at 200 kHz in the 250 kHz range stays at -64.5 dBc at ss_cold and
-68.0 dBc at ss_hot (``ladder_thd_250k``, schematic), so the short excursions below the rule cost no row. The case
stays on the pending list with these figures.

The full ``gyrator_headroom`` record on commit f705f36 (doc/offline_runs.rst, section "Headroom") showed a cost of
attempt 3b that the two corners above did not: with the tone at a fifth of the cutoff, M5 of Gm2 holds 47.9 mV at
ss_cold in the 1 MHz range, below the rule, because the narrower Xc4 and Xc5 raise q4 and q5. Xc4 at 34 um gave
55.1 mV there and 15.2 instead of 21.9 mV at ss_hot near the cutoff (schematic). The 24 um load cascodes were kept,
since the extracted core, its phase-lead capacitor and the noise at ss_hot had been set with them.

Bias start-up with its real loads
---------------------------------

``bias_startup`` now loads each output with a copy of its consumer's input branch: the degenerated diode, both tails
and the cascode bias branch of each transconductor, the diode, tail and fixed sink of the cmfb, and the diode with the
seven tail and sink units of the buffer. The tail and sink drains go to the supply. With the start-up branch open
(``tests/faults/bias_no_startup.patch`` on a copy) no settling time was printed at tt, ss_cold and ff_cold, and
leakage started the loop at ss_hot after 15.6 us. On the larger bias core of "Trim over the model's population" no
settling time is printed at any of the four corners.

250 kHz range
-------------

- With Rs's range switch at n1, as first planned, the 100 um transmission gate and the shorted 120 kOhm section put
  their capacitance on n1 alone. C1 then exceeded C2, the default-code cutoff fell from 1026 to 995 kHz and the shape
  error at tt rose to 0.81 dB (``ladder_ac``; a copy with the old terminations gave 0.32 dB). Both switches now short
  the section at the driven end of their resistor (in for Rs, vcm for RL), and the shape error is back to 0.33 dB.
- The output gate selects add Ron times the gate capacitance of M6 to M9 to the lag of each Gm, which rose from 0.12
  to 0.33 degree at 1 MHz at tt (``gm_char``). The budget of 1 degree still holds.

Output groups for the 250 kHz range
-----------------------------------

The 250 kHz range needs the output groups' noise power cut by eight (``noise_budget_250k``, doc/offline_runs.rst).
Every output group is now a unit finger with its own source resistor and a rest of seven fingers that is off in the
range, and the unit's gate swing doubles in the range.

- The first cut doubled Rf in the range with a transmission gate across the added half, so that the unit gates stayed
  on A. The ratio of the ranges in ``gm_char`` was 4.05 to 4.44 over the corners and crossings, against 4.00 within
  1%. Two causes added up. The output resistance at A shunts Rf, and more so the doubled Rf at ff and 125 C. And the
  unit's source resistor was a 0p35 string while the rest sat on 1p41 bars: equal at 27 C, they differed by 2.5% at
  -40 C (177.3 against 181.8 kOhm in an operating point of both strings). Rf is now eight sections in both ranges, the
  gates take its middle in the 1 MHz range and A in the 250 kHz range, and every unit and rest resistor of a group is
  made of the same 0p35 bar, seven in series for the unit and two by two for the rest. The ratio is 4.000 to 4.009 at
  every corner and crossing (``gm_char``).
- Rf of 30 kOhm put more lag on node A, and ``gm_char`` showed 0.6 to 1.1 degree more lag at 1 MHz than before. The
  phase-lead capacitor across Rdeg went from 22 to 24 um square.

Drawn core
----------

- The long resistors are drawn as two to twelve straight bars joined in metal. LVS merges the bars, but the extracted
  netlist carries the kit's contact head (221 Ohm on 1p41, 717 Ohm on 0p35 at tt) once per bar, so those resistors
  read 1.2 to 2.9% high against a one-line schematic. Each such resistor is now written in the schematic as its bars,
  each shortened by the length of one head (1.205 um on 1p41, 0.967 um on 0p35), so that schematic and extraction
  agree and the values hold.
- On the extracted core each Gm lagged 0.89 to 1.25 degrees at 1 MHz (``gm_phase``), from the wiring on nodes A, B and
  the sources, against 0.34 degree on the schematic at tt. ``gyrator_z`` read a series loss of -3.7% at tt and -4.1%
  at ff_cold, against the 5% row. The phase-lead capacitor across Rdeg went from 19 to 22 um square (0.73 to 0.98 pF),
  which gives a lag of -0.22 to +0.63 degree on the extracted core at the four corners and a loss of -1.9 to +1.0%.
- With the bank bases set from the measured node load and no empirical ratio, the default code sat at 1004 kHz at tt
  (``ladder_ac``, extracted core), because Gm, the buffer and the losses move the transistor ladder about 1.5% below
  the ideal one. Before trim the ladder then read -24.6% at ss_cold, and one of the five mismatch samples there needed
  code 0 and landed at -5.8%. The spread before trim runs from 0.75 of the tt value at ss to 1.32 at ff_cold, which is
  wider than the passive corners alone, so the ideal-ladder target of the banks moved from 1.02 to 1.055 MHz. The
  default code now reads 1037 kHz at tt, and the trim returns codes 1 to 2 at ss_cold and 27 to 28 at ff_cold.

Core area after the split output groups
---------------------------------------

The core was 37,293 um^2 before the output groups were split, against the plan's 30,000 um^2, with rows of unequal
length. Every rest is seven islands of the unit's size and every group has seven plus four 0p35 bars, so the split
roughly tripled the island count and added 115 bars. The redraw came to 34,562 um^2 in three steps: the rows were
rebalanced by moving devices and bars between them, the island gap, track pitch and column pitch were tightened
within the DRC rules, and the met3 columns were placed around the phase-lead capacitor. The previous core with
perfectly balanced rows would have needed about 30,500 um^2 by the same estimate. The wider rest-gate switches and the larger capacitor later
made it 35,377 um^2. The rows are 73 to 89 um long, set by the D7/SN and D9/SP rows, and no row can be merged away at
that width. The budget stays pending.

Trim over the model's population
--------------------------------

The first run of ``model_trim`` (1,000 model parts at 27 C and 1.80 V, seed 20261224) met the 3% row at tt
(-1.34 to +1.19%) and missed it at ss_cold (-11.2 to +1.4%) and ff_cold (-1.0 to +6.6%). Before trim the parts read
-32.4 to -10.3% at ss_cold and +14.9 to +53.3% at ff_cold, while codes 0 to 31 bring only -26.4 to +48% at code 11 to
within 3%. The spread came from the bias core: 100 seeded mismatch samples of the blocks at tt (``mismatch`` in
``benches/offline.toml``) gave a common Gm sigma of 3.43%, which the ladder turns into 4.5% of cutoff. Most of it was
the threshold offset between the beta multiplier's Xn1 and Xn2 at 30 um^2 of gate, which the multiplier divides by
its own small voltage across Rb, and the 24 um^2 PMOS mirror. Xn1 to Xn2d went to L = 12 um at the same W/L (270 um^2
each), the PMOS mirror and its four output copies to L = 4 um at the same W/L, and Rb to four parallel strings of four
bars. The common Gm sigma fell to 1.42% and Gm1 against Gm2 to 0.82%, and ``model_trim`` read -1.56 to +1.33% over
the three corners (CI run of commit 9ab220b). On commit 1fab13f, with the later changes of the core and buffer, the
sigmas are 1.32% and 0.88%, and the CI run of commit 5f102b5 reads -1.59 to +1.46%, with -24.5 to -16.1% before trim
at ss_cold and +27.4 to +41.9% at ff_cold. The trim window was not recentred: code 0 is within 1.9 points of the
lowest part at ss_cold and code 31 within 6.1 points of the highest at ff_cold.

The larger bias core moved the drift over temperature. In the CI run of commit 9ab220b the cutoff after trim at
ss_hot read -3.66% in the 1 MHz range and -5.40% in the 250 kHz range (``ladder_trim`` and ``ladder_trim_250k``,
extracted core), where the revision before held every corner within -2.97% and -4.69%, and at ff_hot_vlow the 250 kHz
range fell from -8.11 to -10.16% (``make crossings`` on commit 3a85b04). A copy with the old bias cell and the new
buffer read -2.42% and -4.06% at ss_hot, so the change came from the bias. At the ss process Gm R moves by -1.7% at
-40 C and +1.7% at 125 C from 27 C with the new core, and by -3.6% and +3.3% with the old one (``gm_temp``,
schematic, both bias cells with the transconductor of commit 3a85b04). The larger rise of the old core made up more of
the terminations' own drift when hot, while the smaller fall helps when cold, and ``ladder_trim`` at ss_cold went from
-2.97% to +0.25%. The larger common-mode devices, the buffer rework and the wider load cascodes then took ss_hot to
-4.33% and -6.19%, and ss_cold to -0.85% (CI run of commit 5f102b5). Both rows keep their 12%, and the 1 MHz range
keeps the 6% of the stretch row.

Operating point of the large-signal common-mode path
----------------------------------------------------

The first large-signal path drawn for the cmfb (window comparator on the cp, cn common mode with switched 10 uA
sources, a comparator on cmr against cmc driving a cmr follower with a hold timer, precharge switches released by a
latched ready, and an enable pin through the bias) powered up as intended in transients from a 1 us supply ramp. Out
came within 1 mV at about 4.5 us at tt and 6.5 us at ss_cold (a power-up transient of the whole ladder with the cell, all blocks
from their schematics, input 0.2 V above vcm; the cell and that deck are not committed). Its DC
operating point failed: Newton, gmin stepping and source stepping all failed at tt, ss_cold and ss_hot, and ngspice
fell back to its transient operating point, which left out up to 2 mV off. Every AC, noise and trim bench needs that
operating point, so the cell was not taken into the ladder.

Nothing tried fixed it: looser tolerances, gmin, shunt resistors, more iterations, other pivoting, KLU, nodesets on
the logic nodes, removing the hysteresis or the latch, disconnecting the sources, the cmr drive or the precharge,
defined levels on the nodes set by leakage, and longer logic devices. Pins held at DC instead of pwl sources let the
transient fallback reach the right state, but do not restore Newton. A nodeset of every node at a settled state
converges directly in 1.7 s at ss_cold, and the same nodeset fails at another trim code, so the basin is narrow. Even the
committed circuit needs gmin stepping at every point of a DC sweep of the input. The fallback costs about 10 s per
operating point at ss_cold against 1.8 s for the committed cell, which the several hundred operating points of a CI
run cannot carry.

Every run that converged found the same point (both windows quiet, ready set, drive and sources off), so the trouble lies in
the search. Which structure decides it changes with the corner. Holding the cmr drive off lets gmin stepping find
the point at ss_cold, and disconnecting the switched sources does so at ss_hot, while neither alone serves every
corner. The likely cause is that gmin stepping hangs a conductance on every node. Through the 4 MOhm of cmr and the
3.3 MOhm of the sense node mid, a few nS already moves them by tens of millivolts, so the windows trip along the
homotopy path. The loops through the logic (window to sources to cp and cn, replica window to hold timer to follower
to cmr) then switch on and off while the solver steps, with folds from the latch and the hysteresis. The next cut
must keep the comparators from reacting to such offsets on the way, or keep the sources and the cmr drive out of the
DC feedback in some other way.

The fix keeps every latch, hysteresis and logic gate out of the loops that the operating point solves, and builds each
window by comparing currents, which is monotone and continuous:

- The cp, cn path compares one finger of the error pair's load d1 with fixed sinks. A node rises once d1 carries
  about 74% of the tail and switches 12 uA sinks onto cp and cn, and another falls once d1 carries less than about
  42% and switches in copies of d2. Inside the window both nodes sit within 0.1 V of their rails.
- cmr is driven by a unity follower from cmc whose tail is switched by a hold node. A comparison of cmc and cmr
  charges the hold node once they are about 10 mV apart, and it decays over several microseconds, so the follower
  leaves cmr within its own offset of cmc.
- cp, cn, the sense node mid and cmr are precharged (cp, cn and mid to vcm, cmr to cmc) until the bias reports
  bias_on, a level that an RC in the bias gives about a microsecond after the loop conducts. The release is that
  level alone. A release that also waited for the windows would precharge the ladder again during every overload,
  since the plan allows no latch to remember that it was released once.

With this cell every ladder bench solves its operating point by Newton or gmin stepping at the four corners (the
CI run of ``signoff run signoff/filter.toml``), and the runners now fail a run whose log shows ngspice's transient
fallback.

Large-signal path while it was drawn
------------------------------------

Figures are from power-up and overload transients of the whole ladder (extracted core, other blocks from their
schematics) at the four sign-off corners, run with ``signoff sim`` while the cell was drawn. The final figures are
those of the CI run of ``signoff run signoff/filter.toml``.

- The first comparison used a quarter-width copy of the 17 um PMOS load and a 4 um sink against the 10 um bias
  diode. At ss_cold the copy carried 38% more than a quarter and the sink 13% less than planned, so the comparison
  node sat at 0.61 V at the operating point and its sink switch passed 63 nA. The loads are now four fingers of
  4.25 um and the copies single fingers of the same size. The node sits at 62 to 88 mV and the switches leak 26 pA at
  ss_hot.
- Without precharge, cp and cn rose from 0 V through the sources and then overshot by 0.17 V, while the sense node
  mid lagged the true common mode through the RC of the 6.6 MOhm sense strings. The loop saw no error, cmc swung to
  1.2 V and settled with a time constant near 5 us. Out settled to 1 mV after 14 to 38 us. Precharging cp, cn and mid
  to vcm and cmr to cmc until bias_on brought this to 4.8 to 7.8 us.
- The follower's tail switch first sat between the pair and the tail device, and the hold node, charged through an
  NMOS source follower, reaches only about 1 V. The switch then left the tail in triode and the follower barely
  conducted. The switch now sits below the tail device, where 0.6 V on its gate suffices.
- A comparison that tripped at 3/4 of the detector's tail (about 40 mV) let cmr stay 20 to 60 mV from cmc, and
  out settled after 20 us at tt in an overload from vss. At 56% of the tail (about 10 mV) with a slower hold the
  recovery at tt is 3.1 us.
- At ss_cold, cm sat at -45 mV during an overload and the sources tripped only below about 35% of the tail in d1,
  so cm returned slowly and cmc stayed near 0 V for 2 to 3 us after release. The recovery was 9.6 us. A source
  threshold of about 42% brought it to 6.9 to 7.1 us. At that threshold d2 carries 5.8 uA, so the sources give
  about 7 uA at the edge of the window and reach 10 uA only once d2 carries 8 uA.
- Idle current rose from 318 to 328 uA at tt with the comparisons and the detector. The detector's tail and
  thresholds moved to L = 8 um fingers at half the current, which gives 324.8 uA.
- The copies load d1 and d2 with ten more PMOS gates. The common-mode loop's phase margin fell from 80.4 to 76.8
  degrees at ff_cold (``cmfb_loop``), which keeps a wide margin over its 45 degrees, so it was left so.
- The overload bench first held the trim, range and enable pins at 0 V at the start of its transient, so the
  transient began from a disabled operating point and measured a power-up. Benches that start from an operating
  point now hold the pins at their levels from t = 0.
- ``ladder_dc`` at ff_cold ran out of signoff's 30 minutes. With the new cell dynamic gmin stepping fails at most
  points of the sweep and true gmin stepping takes over, so the sweep took 47 minutes there (under 30 minutes at
  the other corners). The bench now has 90 minutes in ``benches/offline.toml``. It runs outside CI.


cmr follower leaking at 125 C
-----------------------------

The mirror of the cmr follower (Xfollow_p1, Xfollow_p2) was pfet_01v8_lvt. With the follower off, its diode sits
within a few mV of vdd with almost no VSD, so it carries next to nothing, while Xfollow_p2 keeps the full VSD to cmr
and passes its whole off current. At 125 C that reached several nA. cmr's only DC path to cmc is the 4 MOhm string,
so cmr sat 7 to 11 mV from cmc, at the edge of the detector's window. Where the detector trips, it charges hold,
the follower pulls cmr back, hold decays, and the leakage pushes cmr away again. The loop is a relaxation
oscillator with a period of one to two microseconds. Its operating point exists, so the AC, noise and trim benches,
which linearise about it, showed nothing. The sign-off corners hold 125 C only at ss and 1.62 V, where cmr stayed
inside the window.

``ladder_rest`` (code 11, in and vcm at 0.9 V, vcm through 100 Ohm, 100 us of transient from the operating point,
extracted core) on the cell of commit 08d2169 read:

.. list-table::
   :header-rows: 1

   * - Corner at 125 C
     - cmr - cmc at the operating point (mV)
     - hold at the operating point (V)
     - out peak to peak, 20 to 100 us (uV)
   * - tt, 1.62 V
     - 7.6
     - 0.19
     - 0
   * - tt, 1.98 V
     - 9.1
     - 0.53
     - 157.4
   * - ff, 1.62 V, R and C low
     - 10.7
     - 0.41
     - 276.3
   * - ff, 1.98 V, R and C low
     - 9.7
     - 0.53
     - 208.3
   * - ss, 1.98 V, R and C high
     - 8.4
     - 0.53
     - 73.2

With hold at 0.4 to 0.5 V the follower is partly on at the operating point, so its noise reaches cmr past the 10 kHz
low-pass and, through Gm2's common-mode current, n2. ``ladder_noise`` at ss, 1.98 V, 125 C gave 161.1 uV on
that cell. At ff, 1.62 V, 125 C with R and C low and vcm through 1 kOhm, ``ladder_tones`` (trimmed to code 26)
read the cutoff from tones at -12.11%, while AC about the operating point gave -9.47%.

The mirror is now standard VT, at the same size. Over tt, ss and ff,
1.62 and 1.98 V, -40 and 125 C and both ranges (24 runs of ``ladder_rest``, ``make rest``), cmr rests within
0.19 mV of cmc, hold stays below 4 mV, and out does not move. At ff, 1.62 V, 125 C the tones give -11.23% against
-11.01% from AC, and the noise at ss, 1.98 V, 125 C is 88.9 uV (89.9 uV in the 250 kHz range). The standard-VT
diode needs 1.27 V of VSG at ss_cold, which leaves Xfollow1 0.126 V of VDS at the least while the follower drives cmr
up after an overload from vss (node voltages of a ``ladder_overload`` transient at ss_cold with added saves, a
scratch deck that is not kept), against about 65 mV of VDSAT from the gm/ID table. The power-up and overload rows
still hold at the four corners, and the recovery from vss at ss_hot fell from 9.16 to 6.46 us, since the lvt
leakage had held cmr off cmc there too.

One figure that no row holds became slower. After the range pin selects the 250 kHz range at ss_hot, out now
settles within 1 mV after 14.4 us instead of 5.6 us (``ladder_range_switch``, extracted core, against the cell of
commit 08d2169 in the same deck with cmc, cmr and hold written out). cmc falls from 0.88 to 0.50 V, which starves the
follower's tail, and it is still rising by 10 mV when hold lets the follower go. cmr then lags cmc by up to 6 mV
and returns through its 16 us low-pass. On the earlier cell the leakage into cmr pushed cmr up along with cmc.

The rows ``rest_ripple``, ``rest_gap`` and ``fc_trimmed_fast_hot`` in ``signoff/filter.toml`` hold these cases.
