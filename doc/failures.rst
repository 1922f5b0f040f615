Design failures
===============

Each entry is a failure met while the first cut of the ladder was brought up, with its cause and the fix. Figures are
from ``signoff sim`` runs of the schematic (no layout exists yet), at the corner named.

Transconductor and gyrator core
-------------------------------

- Gm lagged 1.1 degrees at 1 MHz (``gm_char``, tt). The pole at node A and the charge lag of the L = 4 um pair add up.
  A MIM capacitor across Rdeg adds phase lead; the lag is within 0.5 degree at every corner.
- Gm R drifted by 6 to 7% over temperature. M6 copied M4 at a different VSD, and the PMOS gm/ID tracks the NMOS bias
  core poorly. The loads are now cascoded and every PMOS driven from m, A or B has a source resistor, so the gain
  from A to the outputs is close to a resistor ratio. The drift is +3.0% at ss_hot and -6.2% at ss_cold, against a
  budget of 3%, and about 2 points of it follow the bias current's supply sensitivity. Still open.
- Ro was 10 MOhm at ss_hot, with the PMOS output cascode at the edge of saturation. vbpc was resized and the cascodes
  moved to L = 1 um. Ro is now 25 MOhm at ss_hot, above the 20 MOhm floor of the loss budget.
- Gm read 29 uS after the bias cell changed, because Rf had been tuned against an early bias at 3.97 uA. Rf was
  retuned against the current bias cell.
- HD3 was -51.1 dBc at ss_cold (``gm_hd3``, 51 mV peak, 200 kHz), with the class AB stage close to the pair's own
  distortion. The output branches run at 1.5 times the load current and Rdeg went from 28 to 40 kOhm; HD3 is -57.0 dBc.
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
   same. Noise fell to 110 uV at tt. The mirror pole moved down, so the lead capacitor across Rdeg was retrimmed from
   0.34 to 0.44 pF to bring the Gm phase back to 0.05 degree at tt (the shape error had risen to 0.36 dB).
2. The NMOS mirrors carry 0.9 of the PMOS current instead of 0.8 and the cmc devices the rest. A common-mode change
   at nodes A and B (bias and tail noise) then leaks half as much into the outputs. 101 uV at tt, with Rf retuned.
3. The same at 0.95: 99.5 uV at tt and 130 uV at ss_hot. The common-mode loop's unity-gain frequency fell to 0.13 MHz
   with 84 degrees of margin.

The 0.25 V drops of attempt 1 did not fit at ss_hot. ``gyrator_headroom`` found Xbn, the PMOS that feeds the vbnc
diode, 91 mV into triode there, and ``ladder_thd`` at ss_hot fell from -73.6 to -50.7 dBc. The drops are now 0.15 V,
and the NMOS cascodes and the vbnc diode are four times wider, so that vbnc sits lower. The least margin at ss_hot is
51 mV, Ro at ss_hot rose to 25 MOhm, and the noise is 102.5 uV at tt and 131 uV at ss_hot.

What is left is mostly the split tails. With Rdeg between the two sources, each tail's noise current reaches the
output as an input voltage of about i_t Rdeg, and the tails run near gm/ID 20 because the input falls to 0.85 V on a
negative peak and VGS + VDSAT(tail) must stay under 0.80 V at ss_cold.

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
- With the start-up branch left open, junction leakage alone starts the bias at ss_hot after 13.5 us, which is under
  the 20 us limit. The planted fault is therefore caught at tt, ss_cold and ff_cold only.

Trim banks and terminations
---------------------------

- The generator first sized the MIM units with the standalone model's edge term, which left code 11 about 0.2% low.
  The corner models that signoff loads use 2.00 fF/um^2 over (w + 0.15)(l + 0.15) um with no edge term.
- With the base drawn as 26 um squares, s spread from 2.80% at cap low to 3.00% at cap high, and the down span at
  ff_cold sat at exactly 30.0%. The MIM width offset changes small squares more than large ones, so the base is now
  built from unit devices and s spreads from 2.86 to 2.94%.
- At L = 0.15 um the 40 trim inverters leaked 1.6 uA at ff, 1.62 V, 125 C. At L = 0.5 um they leak under 1 nA.
- The default code first gave 990.6 kHz at tt (``ladder_ac``) with banks sized for 1.00 MHz, from the fixed node loads
  and Gm. The bank targets now carry that ratio and aim at 1.02 MHz; ``ladder_ac`` gives 1.019 MHz.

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
