=========================
scopebuffer design notes
=========================

1. Design
=========

scopebuffer is a three-stage follower. A PMOS-input folded cascode drives n1, which carries Cm1 to out and drives both the second stage and the feed-forward PMOS gmf. The second stage compares n1 with vref2, a replica of gmf's gate voltage at its quiescent current, and drives n2, the gate of the NMOS gm3. Cm2 runs from out to nt, and gmt, a common-gate NMOS, passes the Cm2 current into n2. Rs of 80 Ohm sits between the sense point out and the pin.

These notes record each failure met while sizing the first cut, with its cause and fix, in the order it was met. Figures name the run that made them. All runs are on the schematic.

2. Failures and fixes
=====================

2.1 Mirror output out of saturation under gmt
---------------------------------------------

In the first cut gmt was the cascode of the second-stage mirror output, and its gate bias left the mirror output device in triode, so the mirror ratio and the second-stage gain collapsed. The gate of gmt was then set by a long, weak diode (1/16) that holds nt one sink Vdsat above vss. The same diode now biases gmt in its new place (2.4).

2.2 Bias ratios off by up to 16%
--------------------------------

The bias tree first used single devices of 2 um to 8 um width at L = 2 um. The operating point at tt gave 2.09 uA where 2.5 uA was meant and 4.70 uA for 5 uA, and at ss_cold the first-stage tail ran at 11.8 uA instead of 15 uA (dev runs of the operating point at in = 0.45 V and 0.75 V). The cause is the narrow-width effect of the kit's models, which shifts the threshold of a 2 um device against an 8 um one. A device with nf = 4 did not fix it either: 2.21 uA where 2.5 uA was meant. Every device of the bias tree is now the same 2 um by 2 um unit, repeated, and the sinks under gmt are four such units. The currents in the core rose with the fix, so the folding sinks were resized.

2.3 Cm2 working against the inner loop
--------------------------------------

Section 3 gives the runs. With gmt as the mirror cascode, a larger Cm2 lowered the gain margin. gmt is now a separate common-gate device with its own sink.

2.4 Input noise above 30 nV/rtHz at 85 C
----------------------------------------

With folding sinks of 15/6 at gm/Id 8.4, the noise bench gave 32.5 nV/rtHz to 35.5 nV/rtHz at 100 kHz and 85 C (dev runs of ``signoff sim ... noise`` at tt and ss_hot). The sinks gave 19 nV/rtHz each (14 nV/rtHz thermal, 13 nV/rtHz flicker), about 70% of the noise power, and the kit's model gives them about three times the channel noise of the textbook 2/3 gm. The pair itself gave 10.4 nV/rtHz. The sinks were made longer and narrower (gm/Id near 6 and a larger area, 144 um²), which lowers both their thermal and their flicker noise referred to the input. The NMOS cascode bias diode was lengthened from 8 um to 12 um to lift the folding nodes by the added sink Vdsat. Then the first-stage tail and sinks were raised from 16 uA to 18 uA and Cm1 from 10 pF to 11.25 pF, which keeps the bandwidth and lowers every input-referred term by about 9%. The whole run gives 26.7 nV/rtHz at worst (ss, 1.62 V, 85 C).

2.5 Gain-bandwidth close to its limit at ss_hot
-----------------------------------------------

With the first bias tree the loop bench gave 1.57 MHz at ss_hot against 1.5 MHz, because the first-stage tail ran short (2.2). After the bias fix and the noise change of 2.4 the whole run gives 1.76 MHz at ss_hot.

2.6 Loop measurement
--------------------

The first loop bench measured the margins with ngspice's meas inside the deck. A failed meas keeps its old value, and a search for the -180 deg crossing cannot see a phase that rises through +180 deg (design review, R2). The bench now writes the probe data, and ``benches/loopgain.py`` computes the return ratio, the unity-gain frequency, the phase margin and every odd-multiple-of-180 crossing above it. Its tests compare the result with closed-form loops and with a two-stage transconductor loop in ngspice whose loop gain is known.

3. The TCFC second stage
========================

In the plan gmt was the output cascode of the second-stage NMOS mirror, with kt = gm2/gmt = 2. Half of gm2's signal then reaches n2 through gmt. The loop bench at tt and 150 pF on that circuit gave the figures below over the three input levels (dev runs).

.. list-table::
   :header-rows: 1

   * - Cm2
     - phase margin (deg)
     - gain margin (dB)
   * - 2 fF
     - 69.3 to 70.4
     - 27.3
   * - 0.29 pF
     - 68.3 to 69.5
     - not recorded
   * - 1.2 pF
     - 65.6 to 67.0
     - 23.4 to 23.7
   * - 2.45 pF
     - 62.4 to 64.0
     - not recorded

Cm2 therefore took phase margin and gave no gain margin back. The phase of the inner nodes in the same bench showed why the simple picture does not hold either: at 10 MHz n1 lags out by 86 deg at about the same magnitude, so nt does not sit at out and Cm2 does carry current. The runs above show that this current did not damp the loop.

The mirror now drains straight into n2, and gmt is a common-gate NMOS from nt into n2 that carries a constant 10 uA from its own sink under nt. A PMOS source of 10 uA from the tail's diode feeds n2, so the pair stays balanced. gmt then passes only the Cm2 current into n2. ``make cm2-sweep CORNER=tt`` gives the margins below at 150 pF, at the worst of the three input levels.

.. list-table::
   :header-rows: 1

   * - Cm2
     - gain margin with Rs (dB)
     - gain margin with Rs cut (dB)
     - phase margin with Rs (deg)
   * - 2 fF
     - 27.6
     - 14.8
     - 67.6
   * - 1.2 pF
     - 29.2
     - 16.2
     - 64.1
   * - 2.45 pF
     - 31.7
     - 18.1
     - 61.8

Cm2 now adds gain margin, with Rs and without it, at the cost of a few degrees of phase margin. Cm2 stays at 1.2 pF. The gain margin without Rs is well above what the plan expected (4 dB to 8 dB) in both circuits, because gmf's feed-forward path and the push-pull output already damp the output pole pair.

2.7 Overshoot on the rising edge
--------------------------------

With gmf of 40/0.5 the rising 0.2 V to 0.7 V edge into 150 pF overshot by 93 mV at tt, while every other edge stayed within 7 mV (dev runs of the step deck). During the rise n1 falls by about 0.2 V so that gmf can source the 200 uA that 150 pF takes, the second-stage pair steers fully and n2 falls to 35 mV. gm3 stays off until the first stage has brought n1 back, at I1/Cm1, and out runs on meanwhile. gmf and its replica were made four times wider (160/0.5 and 20/0.5) at the same currents, so n1 moves less. The overshoot fell to 67 mV at tt, 43 mV at ss_cold and 88 mV at ff_hot, and both margins rose slightly. Folding sinks 20% stronger than the tail took off a further 6 mV to 9 mV but cost noise margin, so they were not kept.

4. Behaviour seen and left as it is
===================================

The rising edge into 150 pF still overshoots by 43 mV to 88 mV (2.7). Settling to 0.1% takes 0.82 us at tt against 4 us.

During the supply ramp of the startup bench the pin sits about 12 mV above its final value and recovers about 0.2 us after the ramp ends (dev run of the startup bench at tt). The bench holds the 100 kOhm load at a fixed vdd/2 throughout the ramp.
