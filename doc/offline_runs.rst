Offline runs
============

These runs are too long or too many for CI, or cover corners that CI does not run. The sections on the noise budget,
headroom, block figures, Gm phase, the output offset, the mismatch table and the 250 kHz range in motion were run on
commits 471639f to 6f82da6, which hold the output groups split into a unit and a rest of seven fingers; each names its
commit. The sections on the trim banks, the node capacitance, the terminations, the two sections on the
crossings, the supply rejection, the buffer recovery and start-up, overload and standby come from earlier commits,
before the split, and were not run again; their figures describe that design. Every run takes the nominal sample only
(``--samples 0``) except for the output offset and the mismatch table. The ladder benches simulate the gyrator core as
extracted from ``build/gds/gyrator_core.gds`` and the other blocks from their schematics. ``gm_char`` and ``gm_hd3``
run one transconductor from its schematic, and ``gyrator_headroom``, ``noise_budget`` and ``offset_budget`` run with
``--schematic`` because they name devices by their schematic names.

The crossings are

- ss_cold_plow: ss, 1.62 V, -40 C, resistors and capacitors low (the constant-gm bias then gives the highest
  overdrives),
- ff_hot_vlow: ff, 1.62 V, 125 C,
- ff_phigh: ff, 1.80 V, 27 C, resistors and capacitors high.

``make crossings`` runs ``gyrator_headroom`` in both ranges, ``gm_char`` and the ladder benches at the three
crossings, and ``make linearity`` runs ``gm_hd3`` at ss_cold and ff_cold. The runs on commit 1fab13f were made with
``signoff sim`` and a list of corners, each bench with its own ``--out`` folder, since every run empties its output
folder first. No run failed, and the set took about five minutes with eight simulations at a time.

The trimmed cutoff, peaking, THD and noise at the four CI corners are not repeated here. CI judges them on the
extracted core in ``signoff run signoff/filter.toml``. The buffer, common-mode loop and bias benches
(``buffer_loop``, ``buffer_noise``, ``cmfb_loop``, ``bias_startup``) were not run for this record.

Noise budget of the 250 kHz range
---------------------------------

``noise_budget`` (``benches/offline.toml``) trims at 27 C and 1.80 V, runs ``.noise`` from 1 kHz to 1 MHz at the
trimmed code, and adds ngspice's integrated contribution of every device into groups. It runs on the schematic core
(``--schematic``), whose devices keep their names, and fails when the groups do not add up to the total within 1%.
``noise_budget_250k`` does the same in the 250 kHz range. The first columns come from the output stage in which the
gates moved to a quarter tap of Rf in the range (commit ca4e8c8), the second from commit 471639f, which holds the
present scheme. Figures are in uV rms.

.. list-table::
   :header-rows: 1

   * - Group
     - 250 kHz, tt, before
     - 250 kHz, tt, after
     - 250 kHz, ss_hot, before
     - 250 kHz, ss_hot, after
     - 1 MHz, ss_hot, before
     - 1 MHz, ss_hot, after
   * - Gm2 NMOS outputs
     - 106.1
     - 39.2
     - 127.3
     - 47.8
     - 42.4
     - 42.6
   * - Gm2 PMOS outputs
     - 87.8
     - 30.9
     - 108.5
     - 38.9
     - 37.0
     - 36.9
   * - Gm1 NMOS outputs
     - 51.3
     - 18.9
     - 58.0
     - 22.0
     - 21.6
     - 21.7
   * - Gm1 PMOS outputs
     - 38.3
     - 13.3
     - 45.7
     - 16.4
     - 18.3
     - 18.2
   * - Terminations
     - 29.5
     - 29.6
     - 36.1
     - 36.2
     - 24.9
     - 24.7
   * - Gm2 loads and Rf
     - 27.3
     - 15.0
     - 34.0
     - 19.3
     - 24.8
     - 24.6
   * - Gm2 input pair and tails
     - 22.7
     - 20.3
     - 28.2
     - 26.0
     - 29.3
     - 29.1
   * - Bias
     - 21.1
     - 3.3
     - 27.5
     - 4.5
     - 10.3
     - 11.4
   * - Buffer
     - 17.9
     - 17.9
     - 23.5
     - 23.5
     - 23.1
     - 23.1
   * - Gm2 range switches
     - 15.1
     - 1.9
     - 21.9
     - 3.2
     - 6.3
     - 5.5
   * - Gm1 loads and Rf
     - 14.9
     - 8.4
     - 18.4
     - 10.6
     - 20.5
     - 20.6
   * - Gm1 input pair and tails
     - 12.4
     - 11.8
     - 15.0
     - 14.9
     - 24.4
     - 24.4
   * - Common-mode loop
     - 13.4
     - 11.1
     - 13.8
     - 11.0
     - 3.9
     - 3.9
   * - Gm1 range switches
     - 8.2
     - 1.0
     - 11.8
     - 1.7
     - 5.2
     - 4.6
   * - Others (bench resistors, banks, cascode bias)
     - 1.1
     - 1.0
     - 1.3
     - 1.3
     - 1.7
     - 1.7
   * - Total
     - 163.73
     - 72.17
     - 198.45
     - 89.15
     - 88.36
     - 88.31

Before the change the output groups of the two transconductors made 86% of the range's noise power at tt and 85% at
ss_hot, and their source resistors more than half of that. Everything else added up to 61 uV at tt and 77 uV at
ss_hot, of which 58.6 and 72.9 uV would remain without the tap switches. A cut of the output power by four would have
left 117 uV at ss_hot, and a cut by eight about 97 uV, so the range needed at least eight with the rest of the
budget lowered as well. The output noise current is about 4kT times the output stage's effective transconductance,
whatever its degeneration, so for a given Gm it falls only as the gate swing rises. The chosen scheme gives the range
an eighth of every output group at the same current density with twice the gate swing, an eighth of the noise power.
The output groups' power fell by 7.7 at tt and 7.4 at ss_hot. The bias, the loads and the switches also fell, because
their noise reached the outputs as common-mode current, which the four-times larger terminations had turned into
voltage. The main range is unchanged at ss_hot.

Headroom
--------

``gyrator_headroom`` runs the gyrator core with cmfb, bias and the banks at code 11, with a 100 mV peak tone through
the terminations, and prints the least VDS - VDSAT of every device of both transconductors and the cmfb over one
period, with the device that sets it (``worst device`` in its log). It runs on the schematic, whose devices keep their
names; a unit finger stands for its group, since unit and rest run at the same density and voltages. The tone is at a
fifth of the cutoff (200 kHz, and 50 kHz in the 250 kHz range) and at 0.8 of it (800 kHz and 200 kHz). These runs were
made on commit f705f36 (``signoff sim benches/offline.toml gyrator_headroom --schematic`` with ``--at range_pin`` and
``--at fin``). The rule is 50 mV.

.. list-table::
   :header-rows: 1

   * - Corner
     - 1 MHz range, 200 kHz (mV)
     - Device
     - 1 MHz range, 800 kHz (mV)
     - Device
     - 250 kHz range, 50 kHz (mV)
     - Device
     - 250 kHz range, 200 kHz (mV)
     - Device
   * - tt
     - 73.9
     - Gm2 M5
     - 72.7
     - Gm1 M5
     - 69.3
     - Gm2 M7
     - 28.4
     - Gm1 M7
   * - ss_cold
     - 47.9
     - Gm2 M5
     - 33.9
     - Gm1 M7
     - 27.8
     - Gm2 M6
     - -14.3
     - Gm1 M7
   * - ss_hot
     - 60.8
     - Gm1 Xbn
     - 21.9
     - Gm1 Xc4
     - 64.3
     - Gm1 Xbn
     - 11.9
     - Gm1 M7
   * - ff_cold
     - 77.9
     - Gm2 M5
     - 77.4
     - Gm1 M5
     - 68.4
     - Gm2 M6
     - 48.8
     - Gm1 M7

At the crossings, with the tone at a fifth of the cutoff, ss_cold_plow gives 59.0 mV (Gm2 M5) and 41.3 mV (Gm2 M7) in
the two ranges, ff_phigh 73.2 mV (Gm2 M5) and 69.5 mV (Gm2 M6), and ff_hot_vlow -147.1 mV and -150.0 mV (Gm2 Xc5).

Node A swings twice as much as before the output groups were split, in both ranges, and the unit finger that carries
the 250 kHz range swings twice as far from its bias as the whole group in the 1 MHz range. The cases below the rule
are on the pending list (``failures.rst``, section "Load cascode near the cutoff"):

- The unit output devices M6 and M7 at ss_cold in the 250 kHz range, at both tones, and at ss_cold_plow.
- Near the cutoff, M7 of Gm1 at ss_cold and the load cascode Xc4 at ss_hot in the 1 MHz range.
- At a fifth of the cutoff in the 1 MHz range, M5 of Gm2 at ss_cold with 47.9 mV. The narrower load cascodes of
  attempt 3b raised the VSG of Xc4 and took this room from M5: with Xc4 at 34 um the same run gave 55.1 mV at ss_cold,
  and 15.2 mV instead of 21.9 mV at ss_hot, 800 kHz (schematic, not kept).
- At ff_hot_vlow the load cascode is in triode, as before (``failures.rst``, "Load cascode at ff, 1.62 V, 125 C").

THD stays far from its limit in every one of these cases: -59.5 dBc worst in the 1 MHz range (ss_cold) and -57.0 dBc
in the 250 kHz range (ss_hot), from the CI run of f705f36. ``gm_hd3`` (``make linearity``) was not run on this
revision. The buffer and bias devices are not in ``gyrator_headroom``.

Block figures
-------------

``gm_char`` drives one transconductor (schematic) differentially into outputs held at vcm and reads Gm at 1 kHz, its
lag at 1 MHz (250 kHz in the 250 kHz range), Ro and the supply current, with the bias from the kit's bias cell. It was
run on commit f705f36 at the four corners and the three crossings.

.. list-table::
   :header-rows: 1

   * - Corner
     - Gm (uS)
     - Gm, 250 kHz range (uS)
     - Ratio of the ranges
     - Lag at 1 MHz (deg)
     - Lag at 250 kHz, 250 kHz range (deg)
     - Ro (MOhm)
     - Supply current (uA)
   * - tt
     - 24.82
     - 6.206
     - 3.9998
     - -1.99
     - -0.47
     - 45.5
     - 62.8
   * - ss_cold
     - 21.95
     - 5.487
     - 3.9997
     - -3.14
     - -0.71
     - 32.1
     - 43.0
   * - ss_hot
     - 21.48
     - 5.367
     - 4.0028
     - -3.17
     - -0.21
     - 20.9
     - 64.2
   * - ff_cold
     - 28.64
     - 7.159
     - 3.9997
     - -1.06
     - -0.26
     - 48.9
     - 62.0
   * - ss_cold_plow
     - 29.73
     - 7.434
     - 3.9996
     - -1.25
     - -0.22
     - 26.4
     - 63.6
   * - ff_hot_vlow
     - 21.67
     - 5.424
     - 3.9946
     - -1.49
     - 0.13
     - 13.9
     - 71.9
   * - ff_phigh
     - 20.98
     - 5.243
     - 4.0020
     - -3.02
     - -0.76
     - 54.9
     - 50.8

The ratio of the ranges is 4.000 within 0.14% at every corner and crossing, because both of its factors are ratios of
resistors and fingers. On the schematic the transconductor leads by up to 3.2 degree, because the phase-lead
capacitor across Rdeg is set on the extracted core (next section), which adds the wiring's lag.

Gm phase on the extracted core
------------------------------

``gm_phase`` holds the four ladder nodes at vcm, drives one pair differentially at 1 MHz and reads the current into
the other pair, for Gm1 and Gm2 of the gyrator core in turn. It was run on the extracted core of commit f705f36 at
the four corners and the three crossings. The budget is 1 degree at 1 MHz.

.. list-table::
   :header-rows: 1

   * - Corner
     - Gm (uS)
     - Gm1 lag (deg)
     - Gm2 lag (deg)
   * - tt
     - 25.03
     - 0.03
     - 0.03
   * - ss_cold
     - 22.29
     - -0.92
     - -0.92
   * - ss_hot
     - 21.83
     - -0.75
     - -0.74
   * - ff_cold
     - 28.74
     - 0.64
     - 0.65
   * - ss_cold_plow
     - 29.87
     - 0.41
     - 0.42
   * - ff_hot_vlow
     - 21.78
     - 0.81
     - 0.81
   * - ff_phigh
     - 21.28
     - -0.68
     - -0.68

Each Gm stays between a lead of 0.92 degree and a lag of 0.81 degree. The phase-lead capacitor (36.5 by 24 um) was set
on this extraction to balance that spread against the inductor's loss (-2.13 to +3.23%, ``gyrator_z``) and the main
range's noise at ss_hot. In the 250 kHz range the lag at 250 kHz is 0.56 degree on average over the 40 samples of
``mismatch`` below (extracted core).

Floating inductor
-----------------

``gyrator_z`` drives n1 with n2 held at vcm and reads the impedance of the floating inductor, with the core, cmfb,
bias and banks at code 11 in the 1 MHz range. It was run from ``signoff/gyrator_core.toml`` on the extracted core.
The loss is the real part of the impedance as a share of its reactance at 1 MHz, judged by the 5% row
``inductor_loss``.

.. list-table::
   :header-rows: 1

   * - Corner
     - Loss at 1 MHz (%)
     - L at 1 MHz (mH)
     - L at 100 kHz (mH)
   * - tt
     - -0.77
     - 12.57
     - 12.43
   * - ss_cold
     - 0.24
     - 18.86
     - 18.54
   * - ss_hot
     - 0.97
     - 19.43
     - 19.17
   * - ff_cold
     - -1.93
     - 7.90
     - 7.83

The loss holds the row at every corner, with -1.93% at ff_cold as the largest. It falls as the Gm lag of the
previous section rises, and turns negative at tt and ff_cold, where the lag is largest.

Trim banks
----------

``bank_cap`` measures each bank's capacitance at 1 MHz by AC over all 32 codes, on the schematic of ``cap_trim``. The
deck places its own stand-in loads of 150 fF on n1 and n2 and 100 fF on cp and cn, so the figures are whole-node
capacitances against those loads, not against the extracted ones (next section).

.. list-table::
   :header-rows: 1

   * - Corner
     - C1 at code 11 (pF)
     - cp at code 11 (pF)
     - s on n1 (%)
     - s on cp (%)
     - Largest step (%)
     - Smallest step (%)
     - 2 pi f Ron C on n1 (%)
     - 2 pi f Ron C on cp (%)
   * - tt
     - 3.746
     - 15.00
     - 3.00
     - 2.99
     - 2.96
     - 1.55
     - 0.10
     - 0.10
   * - ss_cold
     - 4.268
     - 16.94
     - 3.04
     - 3.01
     - 3.00
     - 1.56
     - 0.12
     - 0.11
   * - ss_hot
     - 4.268
     - 16.94
     - 3.04
     - 3.01
     - 3.00
     - 1.56
     - 0.16
     - 0.15
   * - ff_cold
     - 3.266
     - 13.19
     - 2.95
     - 2.98
     - 2.91
     - 1.54
     - 0.06
     - 0.05

The largest step of the banks alone is 2.997% at ss_cold and 2.995% at ss_hot, just inside 3%. The trim step row of
CI is judged on the ladder by ``trim_sweep``, which was not run for this record. The smallest step stays above 1.5%,
so every bank rises with the code. ``tools/cap_trim.py`` gives a MIM area of 26,139 um^2 for the four banks.

Node capacitance
----------------

``node_cap`` holds the four ladder nodes at their operating level, drives one at a time at 1 MHz and subtracts a
second bank at the same code, which leaves the fixed capacitance of everything else on the node. It was run at tt
from ``benches/offline.toml``, with the extracted core in the ladder.

.. list-table::
   :header-rows: 1

   * - Node
     - Fixed capacitance (fF)
   * - n1
     - 174.4
   * - n2
     - 217.5
   * - cp
     - 182.4
   * - cn
     - 177.6

Each node carries 24 to 82 fF more than the stand-in load of ``bank_cap``.

Ladder at the crossings
-----------------------

``ladder_trim``, ``ladder_thd`` and ``ladder_noise`` trim at 27 C and 1.80 V on the corner's process and then run at
the corner with that code, in the 1 MHz range, on the extracted core (``make crossings``). The cutoff before trim is
read at the default code 11.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Trim code
     - Cutoff error after trim (%)
     - Before trim (%)
     - Peaking (dB)
     - THD (dBc)
     - Noise, 1 kHz to 1 MHz (uV)
   * - ss_cold_plow
     - 31
     - -0.43
     - +43.0
     - 0.017
     - -62.0
     - 57.3
   * - ff_hot_vlow
     - 11
     - -6.84
     - -6.84
     - 0.016
     - -68.0
     - 85.8
   * - ff_phigh
     - 0
     - +0.93
     - -23.4
     - 0.006
     - -63.5
     - 73.5

The cutoff after trim lands inside the 12% row at all three crossings, and peaking, THD and noise hold the limits of
their rows. At ss_cold_plow the trim returns the end code 31, so the passive corner crossed with the opposite
transistor corner uses up the whole trim range at 27 C. At ff_hot_vlow the cutoff after trim is -6.84%, beyond the
6% of the stretch row (which is judged at the CI corners only), because Gm R rises less with temperature there than
the terminations need (``failures.rst``, "Gm R over temperature").

250 kHz range at the crossings
------------------------------

``ladder_trim_250k`` and ``ladder_noise_250k`` are the same benches with the range pin at 1 and the trim tone of the
range, on the extracted core (``make crossings``). ``ladder_noise_250k`` was also run at tt and ss_hot before it
joined CI with the range's noise row.

.. list-table::
   :header-rows: 1

   * - Corner
     - Trim code
     - Cutoff error after trim (%)
     - Before trim (%)
     - Peaking (dB)
     - Noise, 1 kHz to 1 MHz (uV)
   * - ss_cold_plow
     - 30
     - -1.14
     - +38.6
     - 0.030
     - 135.1
   * - ff_hot_vlow
     - 10
     - -7.49
     - -9.44
     - 0.027
     - 190.9
   * - ff_phigh
     - 0
     - -0.81
     - -24.3
     - 0.019
     - 171.7
   * - tt
     - 12
     - not run
     - not run
     - not run
     - 163.1
   * - ss_hot
     - 2
     - not run
     - not run
     - not run
     - 197.6

The cutoff after trim lands inside the 12% row and peaking under 0.5 dB at the three crossings. At ff_hot_vlow the
cutoff after trim is -7.49%, beyond 6% for the same reason as in the 1 MHz range. The trim returns the end code 0 at
ff_phigh and code 30 at ss_cold_plow.

The noise of the 250 kHz range is 135 to 198 uV over the same band, above the 100 uV that the 1 MHz range is held
to. No row judges the noise of this range. There is no THD bench for the range, so THD was not measured.

Output offset
-------------

With the input at vcm, n1 and n2 sit at vcm as long as the two transconductors are balanced. A mismatch leaves a DC
current at a transconductor's outputs, which the terminations turn into a voltage at n2, and the buffer adds its own
offset at out. Offsets are taken against vcm. The ``offset`` bench reads them from the operating point at the default
code, which gives the same values as the mean of a 10 us window of a settled transient (``supply``) to 0.1 uV.

``make offset`` runs ``offset`` with 20 seeded mismatch samples at tt, ss_cold and ss_hot in both ranges on the
extracted core, and ``tools/offset_stats.py`` gives mean, sigma about the mean and 3 sigma. Sample k has seed k at
every corner, so the drift from ss_cold to ss_hot compares the same parts. It was run on commit d9769aa, whose cmr
follower has a standard-VT mirror. On commit f705f36 the same run gave sigmas of 3.33 to 3.56 mV in the 1 MHz range
and 4.04 to 4.35 mV in the 250 kHz range. The follower is off at the operating point, so its own mismatch does not
reach out. The samples are most likely other parts, since the mirror's two devices now draw their mismatch from
another model, which moves the draws of the devices that follow them. With 20 samples a sigma is known to about 16%.

.. list-table::
   :header-rows: 1

   * - Corner
     - Range
     - out mean (mV)
     - out sigma (mV)
     - out 3 sigma (mV)
     - out least to greatest (mV)
     - n2 sigma (mV)
   * - tt
     - 1 MHz
     - -0.96
     - 3.30
     - 9.89
     - -5.60 to 5.21
     - 2.82
   * - ss_cold
     - 1 MHz
     - -0.59
     - 3.33
     - 9.99
     - -5.84 to 5.75
     - 2.74
   * - ss_hot
     - 1 MHz
     - -1.25
     - 3.52
     - 10.57
     - -5.82 to 5.21
     - 3.00
   * - tt
     - 250 kHz
     - 1.10
     - 4.60
     - 13.79
     - -7.86 to 10.13
     - 4.43
   * - ss_cold
     - 250 kHz
     - 1.52
     - 4.75
     - 14.24
     - -7.62 to 10.72
     - 4.43
   * - ss_hot
     - 250 kHz
     - 0.92
     - 4.86
     - 14.59
     - -8.64 to 10.08
     - 4.70

From ss_cold to ss_hot (-40 to 125 C) a part's out moves by -0.66 mV on average, with a sigma of 0.65 mV and at most
1.53 mV, in the 1 MHz range, and by -0.60 mV with a sigma of 0.44 mV and at most 1.87 mV in the 250 kHz range.

``offset_budget`` finds what sets the sigma. It settles the schematic ladder at the default code and takes the DC
gain to out from a source in series with every MOSFET gate, which stands for a threshold shift, and from every
``res_high_po`` section, for a shift of its value, each sized to one sigma of the kit's own mismatch coefficients in
the continuous models that signoff's header includes. A rest of seven fingers, written with m = 7, counts as seven
draws. The contributions add root-sum-square within each group. Contributions at tt, schematic, in mV, from
``offset_budget`` and ``offset_budget_250k`` on the cells of commit 4e7be35, whose phase-lead capacitor (33 by 24 um)
and rest-gate switches (4 um) were later enlarged, with the bench of commit b5a26dc. On the final cells the bench
printed the same 1 MHz figures, but its check of the three largest gains in DC operating points did not finish within
its 20 minute limit, so that run gives no figure (``failures.rst``, section "Benches").

.. list-table::
   :header-rows: 1

   * - Group
     - 1 MHz range
     - 250 kHz range
   * - Gm1 PMOS outputs
     - 2.67
     - 3.69
   * - Gm2 PMOS outputs
     - 2.40
     - 3.30
   * - buffer
     - 1.74
     - 1.74
   * - Gm1 loads
     - 0.98
     - 0.97
   * - Gm1 NMOS outputs
     - 0.82
     - 0.92
   * - Gm2 NMOS outputs
     - 0.74
     - 0.82
   * - Gm1 input pair
     - 0.72
     - 0.72
   * - bias
     - 0.22
     - 0.11
   * - total at out
     - 4.32
     - 5.52
   * - total at n2
     - 3.95
     - 5.24

The threshold mismatch of the PMOS output devices M6 to M9 (pfet_01v8_lvt, 10.89 mV um) sets 69% of the variance in
the 1 MHz range and 80% in the 250 kHz range, and their source resistors add little. The buffer's offset comes next in
the 1 MHz range. The budget reads 29% (1 MHz) and 37% (250 kHz) above the sampled sigma at tt, and read 24% and 27%
above it before the change.

Before the output groups were split (commit 560ea6c, same bench and 20 samples) the sigma of out was 3.39, 3.42 and
3.57 mV at tt, ss_cold and ss_hot in the 1 MHz range and 11.41, 11.33 and 11.64 mV in the 250 kHz range, and the
budget read 4.19 and 14.52 mV. The range now keeps one of eight fingers with twice its gate swing, so its offset from
the output groups is 4/sqrt(8), about 1.4 times the main range's, as finding 30 of the design review has it. The
1 MHz range stays at 3.3 to 3.5 mV against the 3 mV aimed at. Halving the output devices' threshold sigma would
need four times their gate area, with four times their capacitance on xa, ra and A, and stays pending.

Terminations at DC
------------------

``termination_dc`` pushes 1 uA into in (n1 held at vcm) and into n2 (vcm held) and reads Rs and RL in both states of
the range pin, on the schematic of ``terminations``.

.. list-table::
   :header-rows: 1

   * - Corner
     - Rs, range 0 (kOhm)
     - RL, range 0 (kOhm)
     - Rs, range 1 (kOhm)
     - RL, range 1 (kOhm)
   * - tt
     - 40.03
     - 40.03
     - 160.0
     - 160.0
   * - ss_cold
     - 44.10
     - 44.12
     - 175.7
     - 175.7
   * - ss_hot
     - 47.91
     - 47.99
     - 191.4
     - 191.4
   * - ff_cold
     - 33.43
     - 33.43
     - 133.7
     - 133.7
   * - ss_cold_plow
     - 33.09
     - 33.12
     - 131.6
     - 131.6
   * - ff_hot_vlow
     - 42.72
     - 42.79
     - 170.8
     - 170.8
   * - ff_phigh
     - 45.91
     - 45.90
     - 183.5
     - 183.5

Each switch conducts at range 0 and is open at range 1, and the ratio of the two states is 4.00 at every corner. The
switches add at most 0.26% to the 1 MHz range's value (RL at ss_hot).

Mismatch of the block parameters
--------------------------------

``mismatch`` (``benches/offline.toml``) measures at 27 C and 1.80 V, in both ranges, the figures of each part that
move the cutoff: Gm1 and Gm2 with their lag at the tone, from the core bench of ``benches/blocks.py`` (extracted
core), and Rs and RL at DC. It was run on commit f705f36 at tt with 40 seeded mismatch samples
(``signoff sim benches/offline.toml mismatch --corner tt --samples 40``). ``model/population.py`` takes its sigmas
from this table, and ``model_trim`` with them keeps the trimmed population within -1.46 to +1.39% at tt, ss_cold and
ff_cold.

.. list-table::
   :header-rows: 1

   * - Figure
     - 1 MHz range: mean
     - Sigma
     - 250 kHz range: mean
     - Sigma
   * - Common Gm, sqrt(Gm1 Gm2) (uS)
     - 25.01
     - 0.303 (1.21%)
     - 6.185
     - 0.0759 (1.23%)
   * - Gm1 / Gm2
     - 0.9992
     - 0.0082
     - 0.9992
     - 0.0085
   * - Lag of Gm1 at the tone (degree)
     - 0.037
     - 0.085
     - 0.562
     - 0.023
   * - Lag of Gm2 at the tone (degree)
     - 0.040
     - 0.084
     - 0.564
     - 0.026
   * - Rs (kOhm)
     - 40.04
     - 0.053 (0.13%)
     - 160.0
     - 0.092 (0.06%)
   * - RL (kOhm)
     - 40.04
     - 0.053 (0.13%)
     - 160.0
     - 0.109 (0.07%)

Before the output groups were split, 100 samples on commit 1fab13f gave a common Gm sigma of 1.32% and 1.28% and a
Gm1 / Gm2 sigma of 0.0088 and 0.0103 in the two ranges. The unit finger did not widen the spread of Gm in the range.

Supply rejection
----------------

``supply_rejection`` puts a 1 V AC source in vdd of the whole filter at the default code, on the extracted core, and
reads the gain to out and to n2. It was run on commit 1fab13f at the four CI corners and at ff_hot_vlow
(``signoff sim benches/offline.toml supply_rejection --corner tt,ss_cold,ss_hot,ff_cold,ff_hot_vlow``).

.. list-table::
   :header-rows: 1

   * - Corner
     - out at 1 MHz (dB)
     - n2 at 1 MHz (dB)
     - out at 2 MHz (dB)
     - n2 at 2 MHz (dB)
   * - tt
     - -40.6
     - -41.0
     - -39.2
     - -39.4
   * - ss_cold
     - -40.4
     - -40.8
     - -40.2
     - -40.5
   * - ss_hot
     - -40.2
     - -40.7
     - -40.2
     - -40.7
   * - ff_cold
     - -42.3
     - -42.6
     - -38.2
     - -38.5
   * - ff_hot_vlow
     - -39.9
     - -40.5
     - -39.0
     - -39.5

out stays within 0.62 dB of n2 at both frequencies at every corner run. Before the buffer was rebuilt it read -25 dB
at 1 MHz and -19.5 dB at 2 MHz at tt, against -51 and -48 dB at n2. n2 itself now takes more of the supply than on
commit 3a85b04 (-48.9 dB at 1 MHz at tt), as ``failures.rst`` records under "Bias and buffer". No row judges this figure; ``make datasheet`` runs it again at the four CI
corners for the datasheet.

Buffer recovery from a sampling kick
------------------------------------

``buffer_kick`` drives the buffer from 20 kOhm at vcm, as n2 does, resets a 2 pF capacitor to 0, 0.8 or 1.62 V and
switches it onto out at 2 us through a transmission gate of about 200 Ohm. It reads the time until out stays within
1 mV of its final value, and the largest excursions. It runs the bias and buffer from their schematics. It was run on
commit 7f99f5d (``signoff sim benches/offline.toml buffer_kick --corner tt,ss_cold,ff_cold --at preset=0,0.8,1.62``).
The bias and buffer have since gained their enable devices, which sit on gate nodes only, and this table was not run
again on them; ``make datasheet`` runs the kick on the present cells. The buffer of commit 3a85b04 was run the same way on a copy.

.. list-table::
   :header-rows: 1

   * - Corner
     - From 0 V (ns)
     - From 0.8 V (ns)
     - From 1.62 V (ns)
     - Commit 3a85b04, from 0 / 0.8 / 1.62 V (ns)
   * - tt
     - 66.3
     - 24.6
     - 37.6
     - 141.5 / 56.0 / 62.6
   * - ss_cold
     - 82.5
     - 8.0
     - 47.9
     - 198.6 / 15.2 / 97.0
   * - ff_cold
     - 63.2
     - 29.3
     - 31.6
     - 134.8 / 47.1 / 44.2

From 0 V out first falls by about 0.73 V and then overshoots its final value by 134 to 181 mV. ss_hot was not run
here; ``make datasheet`` runs all four CI corners.

250 kHz range in motion
-----------------------

The range switch, the overload in the range and the supply current were run on commit d9769aa, the power-up in the
range on commit f705f36 (extracted core).

- ``ladder_range_switch`` settles the filter in one range with the input 0.2 V above vcm, moves the range pin with a
  10 ns edge and reads when out stays within 1 mV of the other range's operating point. Out settles 1.1 to 2.2 us
  after the pin selects the 1 MHz range and 4.1 to 14.4 us after it selects the 250 kHz range, at the four CI corners
  (worst ss_hot). cmc moves by 0.24 V (-40 C) to 0.37 V (125 C) between the ranges, because CN and CP are not split, and the cmr
  follower carries cmr along with it. At ss_hot cmc is still rising when the follower lets go, and cmr follows the
  last 10 mV through its low-pass (``failures.rst``, "cmr follower leaking at 125 C").
- ``ladder_overload_250k`` holds in at vdd or vss for 120 us in the range. Out is back within 1 mV after 12.5 to
  35.8 us (worst ss_hot from vdd), against 8.8 to 43.2 us before the output groups were split.
- ``ladder_powerup`` with ``--at range_pin=1 --at window=60u`` gives 8.8 to 16.0 us after the supply ramp, 10.3 to
  22.5 us after enable and 7.8 to 29.5 us after the trim load. The range's upward common-mode current from the output
  stage is an eighth of the main range's, so the tail of the trim load is slow at ss_cold. The rows of 10 us hold the
  1 MHz range only. The previous output stage did not settle within 30 us in the range at tt and ss_cold (schematic,
  commit ca4e8c8).
- ``supply`` draws 286.5 uA at tt in the range, against 330.3 uA in the 1 MHz range, since seven of eight output
  fingers are off.

Start-up, overload and standby
------------------------------

These runs take the cells of commit 1d9da24, with the large-signal common-mode path, the precharge and the enable
pin. ``ladder_powerup`` and ``ladder_overload`` are the CI benches (extracted core, other blocks from their
schematics).

At the three crossings (``signoff sim benches/offline.toml ladder_powerup ladder_overload --corner
ss_cold_plow,ff_hot_vlow,ff_phigh --samples 0``) every figure holds the 10 us of the rows:

.. list-table::
   :header-rows: 1

   * - Crossing
     - Settled after the ramp (us)
     - After enable (us)
     - After the trim load (us)
     - Recovery from vdd / vss (us)
     - Switch leakage (nA)
   * - ss_cold_plow
     - 5.56
     - 3.89
     - 2.22
     - 4.63 / 4.69
     - 0.0000003
   * - ff_hot_vlow
     - 5.12
     - 2.98
     - 1.80
     - 1.93 / 3.74
     - 0.069
   * - ff_phigh
     - 6.82
     - 4.43
     - 1.97
     - 4.29 / 4.02
     - 0.0004

Over five mismatch samples at tt (``--corner tt --samples 5``) the settling after the ramp reads 5.57 to 6.46 us,
after enable 3.47 to 4.55 us, after the trim load 1.60 to 2.51 us, and the recovery 2.79 to 3.14 us from vdd and
2.85 to 3.14 us from vss. cmr - cmc at release is -0.49 to +0.42 mV, and 5 us after the release of an overload
it is 1.4 to 10.0 mV. The switches leak at most 0.36 pA.

With ``enable`` low the supply current at ff and 125 C (``signoff sim benches/offline.toml supply --corner
ff_hot_vlow,ff_hot_vhigh``) is 690 nA at 1.62 V and 727 nA at 1.98 V, which is junction and subthreshold leakage of
the whole macro. The CI row holds 1 uA at tt alone.

In the 250 kHz range (``signoff sim benches/offline.toml ladder_overload_250k --corner tt,ss_cold,ss_hot,ff_cold
--at range_pin=1 --at window=120u``) out returns within 1 mV in 16.4 / 34.0 us from vdd / vss at tt, 33.2 / 17.9 us
at ss_cold, 8.8 / 43.2 us at ss_hot and 14.6 / 22.8 us at ff_cold. Before the large-signal path it took 93 us at
ss_cold. The ladder's own time constants are four times longer in this range, and no row holds it.


At rest and at 125 C
--------------------

These runs were made on commit d9769aa, whose cmr follower has a standard-VT mirror (extracted core, other blocks
from their schematics).

``make rest`` runs ``ladder_rest`` at code 11 with in and vcm at 0.9 V, vcm through 100 Ohm, at tt, ss (R and C
high) and ff (R and C low), at 1.62 and 1.98 V and at -40 and 125 C, in both ranges (24 runs). cmr less cmc at the
operating point is 0.0007 to 0.011 mV at -40 C and 0.024 to 0.184 mV at 125 C, largest at 1.98 V in the 250 kHz
range. The hold node of the cmr drive sits at 3.5 mV at the most, so the follower is off, and out moves by nothing
that ngspice resolves (0 uV peak to peak from 20 to 100 us) in every run.

``ladder_tones`` at ff, 1.62 V, 125 C with R and C low (``--corner ff_cold --at temp=125 --at vdd=1.62``) trims to
code 26 at 27 C and 1.80 V and reads the cutoff from tones at 0.92 to 1.04 of the AC cutoff against a 20 kHz tone:

.. list-table::
   :header-rows: 1

   * - vcm source
     - Cutoff from tones (%)
     - Cutoff from AC (%)
   * - 100 Ohm
     - -11.62
     - -11.43
   * - 1 kOhm
     - -11.23
     - -11.01

The two readings differ by about 0.2%, mostly because the tones take the gain at 20 kHz as their reference and the
AC sweep the gain at 1 kHz, which sits 0.02 dB lower. At the same point the tone gains and the AC response agree
within 0.01 dB.

``ladder_trim`` at ff_hot_vlow (ff, 1.62 V, 125 C, typical R and C, ``benches/offline.toml``) trims to code 10 and
gives -10.83% after trim (-12.78% at code 11). The section on the ladder at the crossings above, with -6.84% there,
comes from an earlier design. ``ladder_powerup`` at ff_cold with ``--at code=26``, the code that ff_cold's passives
trim to, settles within 1 mV 4.79 us after the supply ramp, 3.06 us after enable and 4.24 us after the code is
loaded 5 us after the ramp.
