Offline runs
============

These runs are too long or too many for CI, or cover the crossings that CI does not run. They are made with
``signoff sim benches/offline.toml BENCH --corner CORNER`` on the schematic (no layout exists yet); ``make headroom``
and ``make linearity`` run the two that the design review asks for. The figures below come from one run of every
bench at the seven corners. The common-mode loop was run again once its bench loaded the core with the trim
banks. The crossings are

- ss_cold_plow: ss, 1.62 V, -40 C, resistors and capacitors low (the constant-gm bias then gives the highest
  overdrives),
- ff_hot_vlow: ff, 1.62 V, 125 C,
- ff_phigh: ff, 1.80 V, 27 C, resistors and capacitors high.

Headroom and linearity
----------------------

``gyrator_headroom`` runs the gyrator core with cmfb, bias and the banks at code 11, with a 100 mV peak, 200 kHz tone
through the terminations, and prints the least VDS - VDSAT of every device of both transconductors and the cmfb over
one period. ``gm_hd3`` drives one transconductor with 51 mV peak differential at 200 kHz into vcm.

.. list-table::
   :header-rows: 1

   * - Corner
     - Least margin (mV)
     - Device
     - Gm HD3 (dBc)
   * - tt
     - 83.6
     - Gm1 M5
     - -63.8
   * - ss_cold
     - 52.9
     - Gm1 M5
     - -56.0
   * - ss_hot
     - 50.6
     - Gm2 Xc5
     - -67.0
   * - ff_cold
     - 83.5
     - Gm1 M5
     - -60.2
   * - ss_cold_plow
     - 64.8
     - Gm1 M5
     - -59.0
   * - ff_hot_vlow
     - -166
     - Gm2 Xc5
     - -66.9
   * - ff_phigh
     - 80.9
     - Gm2 M5
     - -62.3

Every margin holds the 50 mV rule at the four CI corners and at ss_cold_plow, and HD3 holds the -52 dBc budget
everywhere. At ff_hot_vlow the load cascode Xc5 is in triode. M5 and Xc5 share the room between the supply and node
B, which sits at the gate of M5, so that room is VSG(M5) less the 0.115 V source drop. At ff, 1.62 V and 125 C the lvt
VSG is lower than the two saturation voltages plus 100 mV. A cascode bias with an L = 1 um diode (instead of
L = 4 um) was tried and moved the shortfall to M5 at every corner (26 mV at ss_cold with W = 1.2 um). The crossing is
listed as open. The ladder still behaves there: ``ladder_thd`` gives -70.5 dBc and ``ladder_noise`` 86 uV.

The buffer and bias devices are not in ``gyrator_headroom``. Scratch decks of the same kind, not kept in the
repository, gave at least 96 mV in the buffer (output swinging 0.8 to 1.0 V) and at least 160 mV in the bias at all
seven corners.

Block figures
-------------

.. list-table::
   :header-rows: 1

   * - Corner
     - Gm (uS)
     - Gm lag at 1 MHz (deg)
     - Ro (MOhm)
     - Buffer PM (deg)
     - Buffer input noise at 100 kHz (nV/rtHz)
     - CM loop PM (deg)
     - Bias settling (us)
   * - tt
     - 25.21
     - 0.12
     - 73.1
     - 75.3
     - 18.1
     - 84.7
     - 1.13
   * - ss_cold
     - 21.25
     - 0.04
     - 54.5
     - 86.9
     - 17.3
     - 84.2
     - 1.33
   * - ss_hot
     - 21.97
     - -0.42
     - 38.9
     - 79.0
     - 22.9
     - 84.9
     - 1.32
   * - ff_cold
     - 29.23
     - 0.48
     - 71.3
     - 70.6
     - 14.6
     - 84.4
     - 0.97
   * - ss_cold_plow
     - 29.47
     - 0.50
     - 47.3
     - 72.6
     - 14.9
     - 84.0
     - 1.31
   * - ff_hot_vlow
     - 23.41
     - 0.38
     - 21.6
     - 72.6
     - 21.8
     - 85.1
     - 1.19
   * - ff_phigh
     - 21.39
     - -0.15
     - 84.6
     - 81.4
     - 19.4
     - 85.0
     - 1.07

Gm follows 1/R of the resistor corner, which is what the trim takes out at 27 C.

Trim banks
----------

``bank_cap`` measures each bank's capacitance at 1 MHz by AC, with the fixed node loads placed in the deck.

.. list-table::
   :header-rows: 1

   * - Corner
     - C1 at code 11 (pF)
     - cp at code 11 (pF)
     - s on n1 (%)
     - s on cp (%)
     - Largest step (%)
     - 2 pi f Ron C (%)
   * - tt
     - 3.834
     - 15.34
     - 2.97
     - 2.97
     - 2.89
     - 0.11
   * - ss_cold
     - 4.368
     - 17.32
     - 3.01
     - 2.99
     - 2.92
     - 0.12
   * - ss_hot
     - 4.368
     - 17.32
     - 3.01
     - 2.98
     - 2.92
     - 0.17
   * - ff_cold
     - 3.344
     - 13.48
     - 2.92
     - 2.96
     - 2.87
     - 0.06

The largest step of the banks alone is the step from code 0; ``trim_sweep`` reads 2.80 to 2.82% on the ladder. The
MIM area of the four banks is 26,700 um^2.

Ladder at the crossings
-----------------------

.. list-table::
   :header-rows: 1

   * - Crossing
     - Trim code
     - Cutoff error after trim (%)
     - Before trim (%)
     - THD (dBc)
     - Noise (uV)
     - Shape error at code 11 (dB)
   * - ss_cold_plow
     - 31
     - -5.64
     - 35.5
     - -60.3
     - 57.6
     - 0.08
   * - ff_hot_vlow
     - 11
     - -5.02
     - -5.02
     - -70.5
     - 86.2
     - 0.30
   * - ff_phigh
     - 0
     - -0.87
     - -24.7
     - -63.0
     - 74.3
     - 0.27

At ss_cold_plow and ff_phigh the trim returns an end code, so the passive corners crossed with the opposite
transistor corner use up the whole trim range at 27 C. The cutoff still lands inside the 12% row. At -40 C the cutoff
falls by about 6% from its 27 C value at ss, because Gm R falls there (see the pending list).

After the bias core change
--------------------------

These runs follow the wider bias core described in ``failures.rst`` (Gm R over temperature), on the schematic, with
the nominal sample only (``--samples 0``). ``gm_temp`` prints each Gm term and Gm R at -40, 27 and 125 C at the
corner's process and supply.

.. list-table::
   :header-rows: 1

   * - Corner
     - Cutoff after trim, 1 MHz (%)
     - Cutoff after trim, 250 kHz (%)
     - Gm (uS)
     - Gm, 250 kHz range (uS)
     - Least margin (mV)
     - Device
     - Bias settling (us)
   * - tt
     - +0.72
     - -1.03
     - 25.14
     - 6.29
     - 83.3
     - Gm1 M5
     - 1.06
   * - ss_cold
     - -2.76
     - -4.40
     - 21.91
     - 5.48
     - 54.1
     - Gm1 M5
     - 1.20
   * - ss_hot
     - -2.67
     - -3.92
     - 21.49
     - 5.37
     - 52.6
     - Gm2 Xc4
     - 1.24
   * - ff_cold
     - +2.64
     - +2.14
     - 29.72
     - 7.43
     - 84.3
     - Gm1 M5
     - 0.92
   * - ss_cold_plow
     - -2.82
     - -3.31
     - 30.02
     - 7.50
     - 65.7
     - Gm1 M5
     - not run
   * - ff_hot_vlow
     - -6.65
     - -8.74
     - 22.88
     - 5.72
     - -163
     - Gm2 Xc4
     - not run
   * - ff_phigh
     - -1.05
     - -2.52
     - 21.49
     - 5.37
     - 81.2
     - Gm2 M5
     - not run

The 250 kHz column is ``ladder_trim_250k``. Its runs at tt, ss_cold, ss_hot and ff_cold were made after the long
resistors of the transconductor were split into drawn bars, all other runs before. ``gyrator_headroom`` ties the core's range port to 0, so the margins are
those of the 1 MHz range. Before the change the same benches on the same revision gave -6.46% at ss_cold, -0.25% at
ss_hot, -0.83% at ff_cold, -1.07% at tt and -4.05% at ff_hot_vlow in the 1 MHz range, and -8.18% at ss_cold in the
250 kHz range.
