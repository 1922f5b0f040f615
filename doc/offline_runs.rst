Offline runs
============

These runs are too long or too many for CI, or cover corners that CI does not run. The sections on headroom and
linearity, the two sections on the crossings, the output offset, the mismatch table and the supply rejection were run
on commit 1fab13f, which holds the larger bias core, the reworked buffer, the larger common-mode devices and the wider
load cascodes. The sections on block figures, Gm phase, the floating inductor, the trim banks, the node capacitance
and the terminations come from commit 906f684 and were not run again; the bias, the buffer, the common-mode devices
and the load cascodes have changed since. Every run takes the nominal sample only (``--samples 0``) except for the
output offset and the mismatch table. The ladder benches simulate the gyrator core as extracted from ``build/gds/gyrator_core.gds`` and the other
blocks from their schematics. ``gm_char`` and ``gm_hd3`` run one transconductor from its schematic, and
``gyrator_headroom`` runs with ``--schematic`` because it probes devices by their schematic names. Each section names
its bench, its corners and its netlist.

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

Headroom and linearity
----------------------

``gyrator_headroom`` runs the gyrator core with cmfb, bias and the banks at code 11, with a 100 mV peak tone at a
fifth of the cutoff (200 kHz in the 1 MHz range, 50 kHz in the 250 kHz range) through the terminations, and prints
the least VDS - VDSAT of every device of both transconductors and the cmfb over one period, with the device that sets
it (``worst device`` in its log). It runs on the schematic, once with the range pin at 0 and once at 1. ``gm_hd3``
drives one transconductor (schematic) with 51 mV peak differential at 200 kHz into vcm.

.. list-table::
   :header-rows: 1

   * - Corner
     - Least margin, 1 MHz range (mV)
     - Device
     - Least margin, 250 kHz range (mV)
     - Device
     - Gm HD3 (dBc)
   * - tt
     - 98.4
     - Gm1 M5
     - 98.4
     - Gm1 M5
     - -63.4
   * - ss_cold
     - 59.2
     - Gm2 M6
     - 66.4
     - Gm1 M5
     - -56.8
   * - ss_hot
     - 74.2
     - Gm1 Xt1
     - 74.0
     - Gm1 Xt1
     - -66.1
   * - ff_cold
     - 98.9
     - Gm1 M5
     - 98.9
     - Gm1 M5
     - -60.5
   * - ss_cold_plow
     - 73.8
     - Gm2 M6
     - 79.2
     - Gm1 M5
     - -59.4
   * - ff_hot_vlow
     - -125.5
     - Gm2 Xc4
     - -125.5
     - Gm2 Xc5
     - -66.5
   * - ff_phigh
     - 97.4
     - Gm2 M5
     - 97.4
     - Gm2 M5
     - -62.2

HD3 holds the -52 dBc budget at every corner, with -56.8 dBc at ss_cold as the worst. Every margin holds the 50 mV
rule in both ranges at the four CI corners, at ss_cold_plow and at ff_phigh.

Two cases miss the rule:

- At ff_hot_vlow the load cascode Xc4/Xc5 of the transconductor is in triode in both ranges. Its least VDS - VDSAT is
  -125.5 mV, so it is 175.5 mV short of the 50 mV rule. M5 and its cascode share VSG(M5), which is too small for both at
  ff, 1.62 V and 125 C. Three attempts to mend it are recorded in ``failures.rst`` (section "Load cascode at ff,
  1.62 V, 125 C"), and the case stays on the pending list. The ladder still filters there (see the two crossing
  tables below).
- Near the cutoff the inductor carries a larger swing. A first run of the 250 kHz range used the 200 kHz tone of the
  main range, at 0.8 of that range's cutoff, and the cascode Xc4 of Gm1 then held only 26.5 mV at ss_hot (62.5 mV at
  ff_phigh and -185 mV at ff_hot_vlow). The main range with an 800 kHz tone (``--at fin=800k``, ss_hot only) gave
  26.8 mV on the same device, so both ranges alike lose about half of the margin at ss_hot with a full-scale tone near
  the cutoff. Wider load cascodes then brought it to 59.9 mV and 60.1 mV, while the same tone at ss_cold leaves
  the output device M6 of Gm1 36.5 mV (``failures.rst``, section "Load cascode near the cutoff"). That case is on the
  pending list.

The buffer and bias devices are not in ``gyrator_headroom`` and were not checked on this revision.

Block figures
-------------

``gm_char`` runs one transconductor from its schematic with its outputs held at vcm. Gm and Ro are read at 1 kHz,
the lag at 1 MHz in the 1 MHz range and at 250 kHz in the 250 kHz range. A positive lag is a phase lag and a negative
one a lead. The supply current is that of the transconductor alone.

.. list-table::
   :header-rows: 1

   * - Corner
     - Gm (uS)
     - Gm, 250 kHz range (uS)
     - Lag at 1 MHz (deg)
     - Lag at 250 kHz, 250 kHz range (deg)
     - Ro (MOhm)
     - Supply current (uA)
   * - tt
     - 25.14
     - 6.285
     - -0.47
     - -0.23
     - 73.0
     - 60.2
   * - ss_cold
     - 21.90
     - 5.475
     - -0.86
     - -0.32
     - 55.0
     - 39.5
   * - ss_hot
     - 21.52
     - 5.381
     - -1.11
     - -0.41
     - 42.1
     - 62.9
   * - ff_cold
     - 29.68
     - 7.420
     - 0.00
     - -0.09
     - 71.6
     - 58.9
   * - ss_cold_plow
     - 29.98
     - 7.494
     - 0.00
     - -0.08
     - 47.4
     - 59.4
   * - ff_hot_vlow
     - 22.91
     - 5.729
     - -0.18
     - -0.16
     - 24.9
     - 71.6
   * - ff_phigh
     - 21.50
     - 5.375
     - -0.99
     - -0.38
     - 84.6
     - 48.7

Gm follows 1/R of the resistor corner, which is what the trim takes out at 27 C. The ratio of the two ranges is 4.000
at every corner. On the schematic the transconductor leads, because the phase-lead capacitor across Rdeg is sized
for the extracted core (next section). The phase lead reaches 1.11 degree at ss_hot and 0.99 degree at ff_phigh, which is
more than the 1 degree budget in size at ss_hot. The ladders run on the extracted core, where the lag is within budget.

Gm phase on the extracted core
------------------------------

``gm_phase`` holds the four ladder nodes at vcm, drives one pair differentially at 1 MHz and reads the current into
the other pair, for Gm1 and Gm2 of the gyrator core in turn. It was run on the extracted core and again with
``--schematic``. The budget is 1 degree of lag at 1 MHz.

.. list-table::
   :header-rows: 1

   * - Corner
     - Gm, extracted (uS)
     - Gm1 lag, extracted (deg)
     - Gm2 lag, extracted (deg)
     - Gm, schematic (uS)
     - Gm1 and Gm2 lag, schematic (deg)
   * - tt
     - 25.17
     - 0.28
     - 0.29
     - 25.21
     - -0.47
   * - ss_cold
     - 21.93
     - -0.03
     - -0.02
     - 22.00
     - -0.86
   * - ss_hot
     - 21.60
     - -0.22
     - -0.21
     - 21.65
     - -1.11
   * - ff_cold
     - 29.68
     - 0.62
     - 0.63
     - 29.72
     - 0.00

On the extracted core each Gm stays between a lead of 0.22 degree and a lag of 0.63 degree, inside the budget. The
wiring adds 0.6 to 0.9 degree of lag against the schematic, and the two Gm of the core agree within 0.02 degree. Gm
on the extracted core is 0.1 to 0.3% below the schematic.

At the crossings ``gm_phase`` gave, on the extracted core, a lag of 0.62 and 0.63 degree at ss_cold_plow (29.92 uS),
0.61 and 0.62 degree at ff_hot_vlow (22.95 uS) and a lead of 0.15 and 0.14 degree at ff_phigh (21.59 uS), for Gm1 and
Gm2. These four runs were made from ``benches/offline.toml``, which holds the crossing corners, on the same cells and
layout. The schematic lag at the crossings is in the block figures above (``gm_char``, which gives the same lag as
``gm_phase --schematic`` at the four corners).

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

``supply`` settles the whole filter at the default code with the input at vcm and reads the mean levels from 20 to
30 us. It was run from ``signoff/filter.toml`` at tt with five mismatch samples (``--samples 5``), on the extracted
core. Offsets are taken against vcm.

.. list-table::
   :header-rows: 1

   * - Sample
     - out (mV)
     - n1 (mV)
     - n2 (mV)
     - Supply current (uA)
   * - nominal
     - -0.49
     - 0.01
     - 0.01
     - 318.1
   * - 1
     - 4.39
     - 1.50
     - 3.25
     - 319.7
   * - 2
     - 1.39
     - 1.76
     - 0.50
     - 325.5
   * - 3
     - 1.31
     - -0.15
     - -1.37
     - 326.2
   * - 4
     - 0.61
     - -5.65
     - 1.09
     - 309.6
   * - 5
     - -3.73
     - -2.55
     - -3.32
     - 312.4

The output offset spans -3.73 to +4.39 mV over the five samples, with a mean of 0.79 mV and a sigma of 2.92 mV. In
the largest sample n2 reads 3.25 of the 4.39 mV, so most of that offset arises ahead of the buffer. No row judges the
offset.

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
core), and Rs and RL at DC. It was run on commit 1fab13f at tt with 100 seeded mismatch samples
(``signoff sim benches/offline.toml mismatch --corner tt --samples 100``). ``model/population.py`` takes its sigmas
from this table.

.. list-table::
   :header-rows: 1

   * - Figure
     - 1 MHz range: mean
     - Sigma
     - 250 kHz range: mean
     - Sigma
   * - Common Gm, sqrt(Gm1 Gm2) (uS)
     - 25.00
     - 0.329 (1.32%)
     - 6.237
     - 0.0798 (1.28%)
   * - Gm1 / Gm2
     - 1.0016
     - 0.0088
     - 1.0012
     - 0.0103
   * - Lag of Gm1 at the tone (degree)
     - 0.240
     - 0.061
     - -0.104
     - 0.015
   * - Lag of Gm2 at the tone (degree)
     - 0.254
     - 0.060
     - -0.092
     - 0.015
   * - Rs (kOhm)
     - 40.03
     - 0.061 (0.15%)
     - 160.0
     - 0.114 (0.07%)
   * - RL (kOhm)
     - 40.03
     - 0.059 (0.15%)
     - 160.0
     - 0.114 (0.07%)

Before the bias core was enlarged (``failures.rst``, "Trim over the model's population") the same run gave a common
Gm sigma of 3.43% and 1.60% between Gm1 and Gm2.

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

