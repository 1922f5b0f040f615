Output offset from mismatch
---------------------------

With the input at vcm, n1 and n2 sit at vcm as long as the two transconductors are balanced. A mismatch in a
transconductor leaves a DC current at its outputs, and the terminations turn that current into a voltage at n2,
which the unity-gain buffer carries to out. In the 250 kHz range the terminations are four times larger and each Gm
four times smaller on the same class AB output stage, so the same current error gives four times the offset. The
buffer adds its own offset at out only. Offsets are taken against vcm.

Runs
~~~~

The cells and the ``supply`` bench are those of commit 560ea6c, which this work leaves unchanged. ``offset_budget``
and ``tools/offset_stats.py`` are those of commit 6c28090. Mismatch samples take signoff's seeds, so sample k has
seed k at every corner and in both ranges, and the drift from ss_cold to ss_hot compares the same parts.

.. list-table::
   :header-rows: 1

   * - Run
     - Command
     - Netlist
     - Corners
     - Samples
   * - A
     - ``make offset`` (``supply`` with ``--at range_pin=0,1``, then ``tools/offset_stats.py``)
     - extracted core
     - tt, ss_cold, ss_hot
     - 20 (seeds 1 to 20)
   * - B
     - ``make offset_budget`` (``offset_budget`` and ``offset_budget_250k``)
     - schematic
     - tt, ss_cold, ss_hot
     - nominal
   * - C
     - ``make offset_budget`` (``supply`` with ``--at range_pin=0,1``, then ``tools/offset_stats.py``)
     - schematic
     - tt
     - 20 (seeds 1 to 20)

Run A took 35 minutes with two simulations at a time, and run B with C about 6 minutes.

The offset budget
~~~~~~~~~~~~~~~~~

``benches/offset_budget.py`` settles the schematic ladder at the default code (11) and finds the DC gain to out and
to n2 from a source in series with every MOSFET gate, which stands for a threshold shift, and from a source in series
with every ``res_high_po`` section, which stands for its current times a shift of its value. Each source is sized to
one sigma of the kit's own mismatch, and the contributions add root-sum-square within each group. The groups are
those of ``TRANSCONDUCTOR_GROUPS`` in ``benches/noise_budget.py`` for each transconductor, plus the blocks.

The coefficients are read from the model files that signoff's header includes, the continuous models under
``libs.tech/combined``. There, mismatch is a threshold shift alone (``delvto``, sigma A/sqrt(WL)), and a
``res_high_po`` has a body term and a head term. The binned models under ``libs.tech/ngspice`` and ``libs.ref``
carry other coefficients and also vary toxe and voff, but no sample of signoff uses them.

.. list-table::
   :header-rows: 1

   * - Device
     - Coefficient
     - Example
   * - ``nfet_01v8``
     - 3.356 mV um, times a small geometry factor
     - 0.56 mV for D7 (9 um by 4 um)
   * - ``nfet_01v8_lvt``
     - 5.456 mV um
     - 0.92 mV for M1 (14.1 um by 2.5 um)
   * - ``pfet_01v8``
     - 5.856 mV um
     -
   * - ``pfet_01v8_lvt``
     - 10.89 mV um
     - 2.42 mV for M6 to M9 (20.25 um by 1 um)
   * - ``res_high_po``, body
     - 2.06 % um
     - 0.32 % of the body of one R6 section
   * - ``res_high_po``, head
     - 6.3 % um^0.5, over sqrt(W)
     - 5.3 % of the 221 Ohm head of one R6 section

A noise analysis at 10 mHz gives all the gains at once. Each source is a 1 mOhm probe resistor there, and its
thermal noise at out, divided by that of unit gain, is the gain from its position. The bench then steps the three
largest contributors by one sigma in a DC operating point, and fails if a step differs from its gain by more than
5 %. On every run of B the steps agreed within 0.1 %.

Sensitivity by group
~~~~~~~~~~~~~~~~~~~~

Contributions to out at tt, from run B. A group that adds less than 0.05 mV in both ranges is left out: the common-mode
loop (cmfb), the cascode bias of each transconductor, the range switches, the terminations and the banks. The
terminations carry no DC current with the input at vcm, so their value does not move the offset.

.. list-table::
   :header-rows: 1

   * - Group
     - 1 MHz range (mV)
     - Share of variance
     - 250 kHz range (mV)
     - Share of variance
   * - Gm1 PMOS outputs
     - 2.62
     - 39.0 %
     - 10.41
     - 51.4 %
   * - Gm2 PMOS outputs
     - 2.35
     - 31.5 %
     - 9.34
     - 41.3 %
   * - buffer
     - 1.74
     - 17.1 %
     - 1.74
     - 1.4 %
   * - Gm1 loads
     - 0.99
     - 5.6 %
     - 1.03
     - 0.5 %
   * - Gm1 input pair
     - 0.72
     - 2.9 %
     - 0.76
     - 0.3 %
   * - Gm1 NMOS outputs
     - 0.59
     - 2.0 %
     - 2.35
     - 2.6 %
   * - Gm2 NMOS outputs
     - 0.53
     - 1.6 %
     - 2.11
     - 2.1 %
   * - bias
     - 0.21
     - 0.2 %
     - 0.81
     - 0.3 %
   * - Gm2 loads
     - 0.07
     - 0.0 %
     - 0.29
     - 0.0 %
   * - Gm2 input pair
     - 0.06
     - 0.0 %
     - 0.26
     - 0.0 %
   * - total at out
     - 4.19
     -
     - 14.52
     -
   * - total at n2
     - 3.82
     -
     - 14.42
     -

The two PMOS output groups set sigma in both ranges, with 70 % of the variance in the 1 MHz range and 93 % in the
250 kHz range. Within them the thresholds of M6 to M9 give 2.60 mV (Gm1) and 2.34 mV (Gm2) in the 1 MHz range, and
the source resistors R6 to R9 only 0.32 mV and 0.29 mV. Each PMOS output device moves out by 0.24 to 0.74 V/V of its
threshold in the 1 MHz range and by 0.93 to 2.96 V/V in the 250 kHz range, four times as much. In Gm1 the two devices
that feed cn (M8, and M7 through its NMOS mirror) weigh about three times as much as the two that feed cp (M6, and M9
through its mirror), while the four of Gm2 weigh alike. The NMOS output groups (the mirrors D7 and SN, D9 and SP
with their source resistors) come next in the 250 kHz range, at 2.35 mV and 2.11 mV. The buffer's offset is the second item in the 1 MHz range and
does not scale with the range.

The budget hardly moves with the corner. Its totals at out are 4.12 mV at ss_cold and 4.31 mV at ss_hot in the 1 MHz
range, and 14.13 mV and 14.80 mV in the 250 kHz range.

Sampled offset
~~~~~~~~~~~~~~

Mean, sigma about the mean and 3 sigma over the 20 samples, as ``tools/offset_stats.py`` prints them (run A, extracted
core).

.. list-table::
   :header-rows: 1

   * - Corner
     - Range
     - out mean (mV)
     - out sigma (mV)
     - out 3 sigma (mV)
     - out least to greatest (mV)
     - n2 sigma (mV)
     - n2 3 sigma (mV)
   * - tt
     - 1 MHz
     - -1.38
     - 3.39
     - 10.17
     - -6.71 to 7.34
     - 3.03
     - 9.08
   * - ss_cold
     - 1 MHz
     - -1.19
     - 3.42
     - 10.25
     - -6.90 to 7.39
     - 2.96
     - 8.89
   * - ss_hot
     - 1 MHz
     - -1.63
     - 3.57
     - 10.72
     - -7.14 to 7.59
     - 3.13
     - 9.40
   * - tt
     - 250 kHz
     - -4.86
     - 11.41
     - 34.23
     - -19.19 to 25.68
     - 11.39
     - 34.16
   * - ss_cold
     - 250 kHz
     - -4.41
     - 11.33
     - 33.99
     - -18.59 to 25.28
     - 11.26
     - 33.77
   * - ss_hot
     - 250 kHz
     - -5.62
     - 11.64
     - 34.91
     - -20.51 to 26.04
     - 11.58
     - 34.73

The same parts move little with temperature. From ss_cold to ss_hot (-40 C to 125 C, 1.62 V) out moves by -0.44 mV
on average with a sigma of 0.47 mV and at most 1.39 mV in the 1 MHz range, and by -1.21 mV with a sigma of 1.08 mV
and at most 3.04 mV in the 250 kHz range (run A).

On the schematic core at tt (run C) the sigma of out is 3.57 mV (3 sigma 10.71 mV) in the 1 MHz range and 10.27 mV
(3 sigma 30.82 mV) in the 250 kHz range, and that of n2 is 2.70 mV and 9.55 mV.

Budget against samples
~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Range
     - Budget, schematic (run B)
     - Samples, schematic (run C)
     - Samples, extracted (run A)
   * - 1 MHz
     - 4.19 mV
     - 3.57 mV
     - 3.39 mV
   * - 250 kHz
     - 14.52 mV
     - 10.27 mV
     - 11.41 mV

Twenty samples place the true sigma between 0.79 and 1.37 times the sample sigma with 90 % confidence. The budget
lies inside that interval in the 1 MHz range for both netlists, and in the 250 kHz range for the extracted core, but
3 % above it for the schematic. The first ten samples of run A alone give 13.3 mV in the 250 kHz range and the last
ten 9.8 mV, so the difference is of the size that the sampling leaves. The budget and the samples agree on the ratio
between the ranges (3.5 against 2.9 to 3.4) and on n2 carrying the offset of the 250 kHz range.

What to reduce first
~~~~~~~~~~~~~~~~~~~~

We would reduce the threshold mismatch of the PMOS output devices M6 to M9 first. It sets sigma in both ranges and
almost alone in the 250 kHz range, and the source resistors R6 to R9 add little, so the device itself is the lever.
Halving its sigma (four times the gate area at the same W/L, or a device with a smaller coefficient) would take the
budget at tt from 14.5 mV to about 8.0 mV in the 250 kHz range and from 4.2 mV to about 2.9 mV in the 1 MHz range.
A larger source drop in R6 to R9 also lowers the current error per millivolt of threshold. Either change touches the
headroom of M6 at ss_cold and the lag of node A, which the transconductor's other benches judge. After the PMOS
outputs, the buffer sets the 1 MHz range and the NMOS mirrors the 250 kHz range.
