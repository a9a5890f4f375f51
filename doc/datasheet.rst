=====================================
scopebuffer analog output buffer
=====================================

1. Description
==============

scopebuffer is a low-noise unity-gain buffer and pad driver for a SKY130 microcontroller. It copies an on-chip DAC or reference voltage of 0.15 V to 0.75 V through an ESD-protected analog pin onto 20 pF to 150 pF of board capacitance with 100 kOhm to mid-supply. The amplifier has three gain stages stabilised by Transconductance with Capacitances Feedback Compensation (TCFC), runs from 1.62 V to 1.98 V on the 1.8 V devices from -40 C to 85 C, and needs no trim. Its unity-gain frequency into 150 pF is 3.18 MHz or more, its input noise 26.5 nV/rtHz or less at 100 kHz and 85 C, and it settles a 0.5 V step into 150 pF to 0.1% in 0.59 us at worst. Two logic inputs select the buffered mode, an off mode with the pin at high impedance that draws 2.9 nA at tt, and an unbuffered mode that joins the input to the pin through a switch of 0.52 kOhm or less.

Unless a table says otherwise, every figure comes from the whole run of ``make signoff`` (both configurations in ``signoff/``) made on 2026-12-25 on the design of commit 14d7f8a ("First stage: the n1 and nd1 holds at L = 1 um, since at 0.35 um the off hold's leakage conductance on n1 cost 4 dB of DC gain at ff_hot (98.7 dB now, 95.2 dB before); design notes name the runs of sections 5 and 8 by commit and record the fix; cm2 sweep follows Rs to x"). Only the documents have changed since. In that run every bench simulated the Magic extraction of the drawn core (capacitance only) with the bias tree, mode_ctrl and the pad network as schematics, and both configurations ended in SIGNOFF PASS. Figures from single dev runs name their command, and figures read from a waveform file of the whole run are marked as dev analyses of that file.

2. Block diagram
================

The core holds the three stages with Cm1 and Cm2 and is the drawn cell. The bias tree hands it one current for each bias point and hands mode_ctrl the two currents of its wake timer. mode_ctrl drives the switches of the pad network and the holds that stop the core and the bias tree, and the pad network carries out to the pin.

::

                 ibias (10 uA in)                                       en   byp
                     |                                                   |    |
               +-----------+   ib_soft, ib_timer (about 0.3 uA each)  +-----------+
               | bias_tree |----------------------------------------->| mode_ctrl |
               +-----------+<----------------------------+            +-----------+
                     |                                   |  run, stop     |      |
                     |  one bias current for each        +----------------+      |
                     |  bias point of the core           |  to the holds         |  osw_soft, osw,
                     v                                   v                       |  oswb, bsw
                                   Cm1 5.5 pF (n1 -- out)                        |
                     +---------------------||-----------------------+            |
                     |                Cm2 1.2 pF (nt -- out)        |            |
                     |            +--------||-------------------+   |            |
      in ---+ +------+------+     |   second_stage              |   |            |
            | | first_stage |-n1->|   lvt PMOS pair n1 / vref2, |   |            |
      fb ---+ |  PMOS input |     |   NMOS mirror into n2,      |   |            |
      (= out) |  folded     |     |   gmt: common gate nt -> n2 |   |            |
              |  cascode    |     |   with its own sink at nt   |   |            |
              +------+------+     +-------------n2--------------+   |            |
                     | n1                        |                  |            |
                     |                    +------+-------+          |            |
                     +------------------->| output_stage |---out----+            |
                                          | NMOS gm3 (n2)|          |            |
                                          | PMOS gmf (n1)|          |            v
                                          | gm3 hold     |          |   pad_network switches
                                          +--------------+          |
                                                                    +--[output switch]--+
                                                                    |                   |
                                                                    +--[soft switch]----+--- x ---[Rs 70]---+--- pad
                                                                                        |    |              |
      in ---------------------------------------------------------------[bypass switch]-+    |       primary clamps
                                                                                             |
                                                                                    secondary clamps

3. Pins
=======

The top cell ``scopebuffer`` in ``spice/scopebuffer.spice`` has the pins below.

.. list-table::
   :header-rows: 1

   * - pin
     - type
     - range
     - description
   * - vdd
     - supply
     - 1.62 V to 1.98 V
     - analog supply
   * - vss
     - ground
     - 0 V
     - ground and substrate
   * - in
     - input
     - 0.15 V to 0.75 V
     - DAC or reference voltage
   * - ibias
     - input
     - 10 uA into the pin
     - bias current from the chip's bias generator, held near vss while stopped
   * - en
     - logic input
     - vss or vdd
     - high selects the buffered mode, low the off or unbuffered mode (section 9)
   * - byp
     - logic input
     - vss or vdd
     - with en low, high selects the unbuffered mode and low the off mode
   * - pad
     - output
     - 0.15 V to 0.75 V
     - the analog pin, 20 pF to 150 pF and 100 kOhm to vdd/2

4. Application
==============

A DAC or reference drives ``in``, and ``pad`` is bonded to an analog pin of the package. ``en`` and ``byp`` come from the chip's logic on the same vdd. The loop senses ``out`` ahead of the output switch and the 70 Ohm series resistor Rs, so the board capacitance sits behind Rs, whose zero with the load holds the gain margin. The load current through Rs and the switch is an error at the pin (section 7). The buffer needs its 10 uA at ``ibias`` before it starts (section 5, start-up). In the unbuffered mode the DAC itself drives the pin and carries the board load's current (section 9).

5. Electrical characteristics
=============================

The table gives every row of the specification and every row that the project adds over the five corners: tt (1.80 V, 27 C), ss_cold and ss_hot (1.62 V, -40 C and 85 C, passives high), ff_cold and ff_hot (1.98 V, -40 C and 85 C, passives low). The rows of the modes are given in section 9. Typical is tt, minimum and maximum are over the corners, input levels (0.15 V, 0.45 V, 0.75 V) and loads (20 pF, 150 pF) that the row covers. The noise rows and the pin leakage run each corner's process and supply at 85 C. Source "extracted" means the drawn core from its extraction with the bias tree, mode_ctrl and pad network in schematic, and "project row" marks a guarantee beyond the specification, judged in the same run.

.. list-table::
   :header-rows: 1

   * - parameter
     - conditions
     - min
     - typ
     - max
     - limit
     - source
   * - settling to 0.1%, us
     - 0.2 V to 0.7 V and back from 1 kOhm, 20 pF and 150 pF, slower edge
     - 0.396
     - 0.494
     - 0.594
     - at most 4
     - extracted
   * - phase margin, deg
     - follower, 20 pF and 150 pF
     - 57.92
     - 62.0
     - 75.3
     - at least 50
     - extracted
   * - gain margin, dB
     - follower, 20 pF and 150 pF
     - 21.4
     - 23.0
     - 28.6
     - at least 10
     - extracted
   * - core phase margin, deg
     - core alone, bench bias currents, res_generic_po Rs
     - 58.6
     - 62.6
     - 75.4
     - at least 50
     - extracted
   * - start-up, us
     - 10 us supply ramp with en tied to vdd, from vdd at 90%
     - 1.06
     - 1.37
     - 3.14
     - at most 20
     - extracted
   * - noise at 100 kHz, nV/rtHz
     - 85 C, 150 pF, source noiseless
     - 22.5
     - 25.1
     - 26.5
     - at most 30
     - extracted
   * - open-loop DC gain, dB
     - 150 pF and 100 kOhm
     - 98.7
     - 108.2
     - 116.5
     - at least 90
     - extracted
   * - offset sigma, mV
     - 30 fixed seeds at tt, in = 0.45 V
     -
     - 0.893
     -
     - at most 2
     - extracted
   * - gain-bandwidth, MHz
     - 150 pF
     - 3.18
     - 3.91
     - 5.75
     - at least 1.5
     - extracted
   * - quiescent current, uA
     - bias tree included, in = 0.45 V
     -
     - 194.7
     -
     - at most 220 at tt
     - extracted
   * - model phase-margin error, deg
     - worse of 20 pF and 150 pF, three levels
     - 0.412
     - 0.560
     - 0.744
     - at most 5
     - model against extracted
   * - noise at 1 kHz, nV/rtHz (stretch)
     - 150 pF
     - 76.6
     - 90.1
     - 101.4
     - at most 150
     - extracted, met
   * - gain-bandwidth, MHz (stretch)
     - 150 pF
     - 3.18
     - 3.91
     - 5.75
     - at least 3
     - extracted, met
   * - gain-bandwidth, MHz
     - 150 pF, the stretch row held
     - 3.18
     - 3.91
     - 5.75
     - at least 3
     - project row
   * - overshoot, mV
     - 0.2 V to 0.7 V and back, 20 pF and 150 pF, largest edge
     - 37.0
     - 52.9
     - 74.4
     - at most 80
     - project row
   * - pin leakage, nA
     - pad network alone, output switch closed, 85 C, 0.15 V to 0.75 V, magnitude
     - 0.161
     - 0.194
     - 0.242
     - at most 0.5
     - project row
   * - supply rejection at 1 kHz, dB
     - 150 pF, in = 0.45 V, load's mid-supply fixed
     - 59.6
     - 72.8
     - 75.7
     - at least 50
     - project row
   * - supply rejection at 100 kHz, dB
     - the same
     - 31.5
     - 33.3
     - 35.7
     - at least 20
     - project row
   * - DC offset at 0.45 V, mV
     - least-squares line over 0.15 V to 0.75 V, 100 kOhm to vdd/2, no mismatch
     - 0.295
     - 0.397
     - 0.574
     - -0.5 to 1.5
     - project row
   * - gain error, ppm
     - slope of that line less one
     - -806
     - -683
     - -579
     - -1500 to 0
     - project row
   * - integral nonlinearity, uV
     - largest distance from that line
     - 0.24
     - 0.77
     - 11.9
     - at most 50
     - project row

The DC offset, gain error and nonlinearity come from the transfer bench, which sweeps in from 0.15 V to 0.75 V with the pin loaded by 150 pF and 100 kOhm to vdd/2. It has no mismatch, so its offset is the systematic part plus the drop of the load current across Rs and the output switch, and the mismatch adds the offset sigma above. The gain error is mostly that resistance against the 100 kOhm load.

The rising edge into 150 pF overshoots its final value, as the next table gives from the step bench of the same run. The other edges overshoot by 5.9 mV or less, except the rising edge into 20 pF at ff_hot (9.0 mV).

.. list-table::
   :header-rows: 1

   * - corner
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - overshoot, rising edge into 150 pF, mV
     - 52.9
     - 37.0
     - 54.8
     - 47.7
     - 74.4
   * - as a share of the 0.5 V step, %
     - 10.6
     - 7.4
     - 11.0
     - 9.6
     - 14.9
   * - rising slew into 150 pF, V/us
     - 2.67
     - 2.16
     - 2.26
     - 3.17
     - 3.06

During the rise n1 falls so that gmf can source the charge of 150 pF, and the second-stage pair steers fully and pulls n2 down. A minimum-current hold keeps n2 at the level where gm3 carries about 5 uA, so gm3 takes over within tens of nanoseconds once the first stage brings n1 back at I1/Cm1.

Start-up ends with the pin within 0.57 mV of its input at every corner (ss_hot at worst), and every bias net within 0.3 mV of a copy that was powered from the start. en is tied to vdd in the start-up bench, so the wake timer of section 9 runs during the ramp and the pin is first joined to the core through the soft switch. Until the output switch closes, the pin sits 5 mV to 10 mV from its input across the soft switch, and the start-up time at every corner is set by the output switch's closing (dev analysis of the run's startup.dat). The closing also kicks the bias nets for a moment (0.44 mV on ib_tail2 at ss_cold), which is why most of them settle at the same time as the pin.

Supply rejection comes from ``benches/psrr.sp`` in the same run (150 pF, in = 0.45 V, the load's mid-supply held fixed). The table gives it at every corner.

.. list-table::
   :header-rows: 1

   * - corner
     - 1 kHz, dB
     - 100 kHz, dB
     - 1 MHz, dB
   * - tt
     - 72.8
     - 33.3
     - 13.2
   * - ss_cold
     - 67.7
     - 32.2
     - 12.2
   * - ss_hot
     - 59.6
     - 31.5
     - 11.4
   * - ff_cold
     - 75.7
     - 35.7
     - 15.7
   * - ff_hot
     - 74.0
     - 34.4
     - 14.3

The rejection follows the loop gain, because gmf couples vdd straight into out. It falls to between -0.9 dB and 0.4 dB at 5.0 MHz to 7.9 MHz (dev analysis of the run's psrr.dat, 20 points a decade), where the pin follows the supply and at four corners moves slightly more than it, and it rises again above that as the 150 pF takes over.

6. Typical curves
=================

The curves are at tt and were made by ``make plots`` (``scripts/plots.py``), which runs each bench through ``signoff sim`` on the extracted core. They were made on the circuit of commit fb7ad8c, before the holds on n1 and nd1 went to L = 1 um. At tt that change raised the DC gain by 0.12 dB and moved the other figures of these benches by no more than 0.1 nV/rtHz, 0.01 deg and 0.01 dB, so the curves still agree with the whole run at tt. The step into 20 pF and 150 pF shows both edges with their overshoot.

.. image:: plots/step_tt.png

The loop gain at in = 0.45 V into 20 pF and 150 pF shows the margins of section 5.

.. image:: plots/loop_tt.png

The input-referred noise at in = 0.45 V is shown at 27 C and 85 C.

.. image:: plots/noise_tt.png

Supply rejection against frequency, into 150 pF:

.. image:: plots/psrr_tt.png

7. Error budget
===============

The TCFC model (``model/``, run by the model bench at each corner) gives the budget of a 0.5 V step into 150 pF with 100 kOhm to vdd/2. Offset is three sigma of the model's sum of the matched pairs' threshold mismatch, from the kit's mismatch constants and the gains at the operating point. Noise is the input-referred rms from 10 Hz to the closed-loop -3 dB frequency of the source-to-pin gain, at the corner's own temperature. Gain error is 1/T(0) of the model's loop gain at the worst input level. The Rs drop is the load current through Rs and the closed output switch at 0.15 V and 0.75 V. Settling is the slew at I1/Cm1 plus the linear settling of the model's closed loop to 0.1%.

.. list-table::
   :header-rows: 1

   * - term
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - offset, 3 sigma, mV
     - 3.36
     - 3.74
     - 3.34
     - 3.32
     - 3.13
   * - noise, uV rms
     - 106
     - 80
     - 109
     - 97
     - 136
   * - noise bandwidth, MHz
     - 6.00
     - 5.11
     - 4.83
     - 7.99
     - 7.10
   * - gain error, ppm
     - 3.9
     - 4.2
     - 8.1
     - 2.6
     - 11.6
   * - Rs drop at 0.15 V, mV
     - 0.55
     - 0.53
     - 0.61
     - 0.50
     - 0.57
   * - Rs drop at 0.75 V, mV
     - 0.11
     - 0.05
     - 0.06
     - 0.14
     - 0.16
   * - slew rate, V/us
     - 3.28
     - 2.46
     - 2.81
     - 3.84
     - 4.10
   * - settling, model, us
     - 0.32
     - 0.40
     - 0.39
     - 0.26
     - 0.34

The offset dominates the static error, and the Rs drop adds at most 0.61 mV at the bottom of the range. The model's settling is 0.1 us to 0.2 us shorter than the step bench's (section 5), because it leaves out the rising edge's overshoot and the recovery of the cascode that a steered pair turns off, and its slew rate of I1/Cm1 is higher than the step bench's, which includes the load current and the time that gmf takes to source it. The transistors' offset over 30 seeds is 0.893 mV against the model's 1.119 mV at tt, and a 30-sample sigma carries about 13% of error. The whole run at commit fb7ad8c, with the holds on n1 and nd1 at L = 0.35 um, gave 1.009 mV. Every one of the 30 samples moved between the two runs, while the model's sum stayed at 1.119 mV. The PMOS mirror's term rose from 0.38 mV to 0.73 mV when its W and L were scaled down together to 5/4.

The model's noise terms at tt, 27 C and in = 0.45 V, referred to the input, are listed below. The folding sinks give two thirds of the noise power at 100 kHz.

.. list-table::
   :header-rows: 1

   * - device group
     - 1 kHz, nV/rtHz
     - 100 kHz, nV/rtHz
   * - input pair
     - 30.5
     - 10.4
   * - folding sinks
     - 76.9
     - 18.7
   * - NMOS cascodes
     - 15.6
     - 2.3
   * - PMOS mirror
     - 18.8
     - 6.2
   * - PMOS cascodes
     - 1.4
     - 0.2
   * - second stage
     - 0.3
     - 1.4
   * - bias tree
     - 4.1
     - 2.1
   * - pad network (Rs and the output switch)
     - 1.1
     - 1.1
   * - first-stage tail, output stage and the rest
     - 0.2
     - 0.1
   * - total
     - 86.4
     - 22.5

8. Pad network
==============

The pad network joins the core's out to x through the output switch, an lvt transmission gate (NMOS 280/0.15, PMOS 20/0.35), in parallel with the soft switch, an lvt NMOS of 2/0.5 and one to a few kOhm. Rs, a res_generic_po of w = 4 um and l = 5.75 um (70 Ohm at tt), runs from x to the pin. The bypass switch, an lvt NMOS of 10/0.15, joins in to x and never to the pin, so an ESD current at the pin reaches it only through Rs. Gate-off MOS clamps sit at the pin (primary) and at x (secondary, behind Rs). The loop senses out, ahead of the switches.

Rs sets the gain margin with the pin load, so the loop is designed for Rs plus the closed output switch between 55 Ohm and 110 Ohm. Over the corners and 0.15 V to 0.75 V the two together are 59.5 Ohm to 104.2 Ohm (dev runs of the pad network's sizing), and the model bench of the whole run reads 59.0 Ohm (ff_cold, 0.15 V) to 103.7 Ohm (ss_hot, 0.75 V) at its three levels. The PMOS half barely conducts below 0.75 V, and the switch is highest at ss and 0.75 V, where the NMOS has only 0.87 V of gate drive.

The leakage and capacitance come from ``benches/pin.sp``, which drives the pin of the pad network alone with the output switch closed, the bypass switch open and the output stage absent, at 85 C at every corner in the same run (row pin_leakage). Out is left to the switch's own junctions, so the capacitance includes the output switch. Leakage is positive where current flows out of the pin. The slow and fast corners differ only in process and supply, so ss_cold and ss_hot, and ff_cold and ff_hot, give the same figures at 85 C.

.. list-table::
   :header-rows: 1

   * - corner, 85 C
     - leakage at 0.15 V, nA
     - at 0.45 V, nA
     - at 0.75 V, nA
     - pin capacitance, pF
   * - tt
     - -0.159
     - -0.184
     - -0.194
     - 0.689
   * - ss
     - -0.139
     - -0.153
     - -0.161
     - 0.703
   * - ff
     - -0.162
     - -0.227
     - -0.242
     - 0.672

At 85 C the pin sinks current at every level, 0.24 nA at most, which is under 0.03 uV across Rs and the switch. The capacitance was about 0.07 pF before the output switch was added. No ESD zap was simulated. The clamps are sized for leakage and capacitance only and are not drawn, so their ESD robustness is not shown.

9. Modes
========

en and byp select one of three modes, decoded by mode_ctrl in static CMOS with no clock. The table gives the pin and the supply current of each mode from the whole run.

.. list-table::
   :header-rows: 1

   * - en
     - byp
     - mode
     - pin
     - supply current
   * - high
     - low or high
     - buffered
     - driven by the core through the output switch and Rs
     - 194.7 uA at tt (row iq)
   * - low
     - low
     - off
     - high impedance, 0.081 nA at tt and 1.80 nA at ff_hot over 0 V to vdd
     - 2.92 nA at tt, 0.601 uA at ff_hot
   * - low
     - high
     - unbuffered
     - joined to in through the bypass switch and Rs
     - not measured; the core and bias tree are stopped as in the off mode

In the off and unbuffered modes the holds put n1 and nd1 at vdd, n2 and ib_hold at vss, ibias near vss and the bias tree's PMOS feeder at vdd, so every current source of the core is off. A bias generator left running is sunk to vss at ibias, which then sits at 7 mV to 16 mV, and adds at most 0.24 nA to the current from vdd (off bench). byp acts only while the output switch is open, so it has no effect in the buffered mode once the wake is complete.

When en rises, stop falls and run rises within a few gate delays, and the core and bias tree start while both switches to the pin are still open. Two currents of about 0.3 uA from the bias tree charge two MIMs from zero, 25 um by 25 um for the soft switch and 35 um by 35 um for the output switch, and each ramp is squared by a long inverter of the same size. The soft switch therefore closes first, 3.07 us to 3.52 us after en rises, and brings the pin to the core's level through one to a few kOhm. The output switch closes about as long again after it, 5.82 us to 6.64 us after en rises (dev analysis of the run's wake.dat, where the pin steps as it closes), and the pin is within 0.1% of in 6.81 us after en rises at worst (row wake). The timer currents and the core's slew I1/Cm1 are both a bias current into a capacitor, so the delays track the core's recovery over the corners. When the soft switch closes, the isolated core has been within 0.1% of in for at least 1.73 us (row core_margin).

With byp high the bypass switch is closed until the output switch closes, and it is driven from the output switch's own gate signal. The soft switch and the bypass switch therefore overlap during the wake, and the handover to the core is make-before-break.

When en falls, the soft and output switches open at once, and with byp high the bypass switch closes as the output switch opens. A few gate delays after both switches are open, stop rises and run falls, and the holds stop the core and the bias tree. The ramps are held at vss while en is low, so every wake starts from zero.

The mode rows are project rows in ``signoff/scopebuffer.toml`` and are guarantees at every corner, except off_iq_tt and off_leakage_tt, which hold the tighter limits at tt only. The next table gives each at every corner, with the soft switch's closing time (switch_close, the same for every copy of the wake bench) beside them. The wake figures take the worst of the eight copies (byp low and high, in = 0.15 V and 0.75 V, 20 pF and 150 pF), and the excursions are defined in the README, section 5.

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - off_iq_tt and off_iq, supply current with en and byp low, nA
     - at most 100 at tt, 2000 at every corner
     - 2.92
     - 0.150
     - 8.32
     - 0.746
     - 601
   * - off_leakage_tt and off_leakage, pin current with en and byp low, 0 V to vdd, nA
     - at most 1 at tt, 20 at every corner
     - 0.081
     - 0.0088
     - 0.235
     - 0.074
     - 1.80
   * - bypass_resistance, in to x, 0.15 V to 0.75 V, kOhm
     - at most 1
     - 0.172
     - 0.510
     - 0.524
     - 0.083
     - 0.131
   * - input_current, into in while buffered, nA
     - at most 0.1
     - 0.00076
     - 0.00075
     - 0.0051
     - 0.00075
     - 0.0051
   * - wake, en rising to the pin within 0.1% of in, us
     - at most 20
     - 6.36
     - 6.81
     - 6.63
     - 5.98
     - 5.98
   * - wake_excursion, byp low, mV
     - at most 50
     - 3.96
     - 1.92
     - 3.27
     - 4.33
     - 5.70
   * - sleep_excursion, byp low, mV
     - at most 50
     - 18.3
     - 14.0
     - 15.3
     - 21.4
     - 22.9
   * - handover_excursion, byp high, mV
     - at most 50
     - 16.8
     - 13.5
     - 14.1
     - 19.6
     - 21.1
   * - core_margin, us
     - at least 0.5
     - 2.00
     - 2.44
     - 2.19
     - 1.79
     - 1.73
   * - soft switch closing after en rises, us
     -
     - 3.26
     - 3.52
     - 3.40
     - 3.07
     - 3.07

In the unbuffered mode the DAC drives the pin and its load itself, so the load current (vdd/2 - in)/100 kOhm flows through the bypass switch, Rs and the DAC's own source resistance, and each adds its drop to the pin's error. The next table gives the bypass switch's share, the largest over the seven levels of the bypass bench of bypass_level_ohm times (vdd/2 - in)/100 kOhm. At every corner it is largest at 0.15 V, where the load current is largest.

.. list-table::
   :header-rows: 1

   * - corner
     - bypass switch at 0.15 V, Ohm
     - bypass switch at 0.75 V, Ohm
     - error from the bypass switch, mV
   * - tt
     - 78.6
     - 172.2
     - 0.59
   * - ss_cold
     - 75.6
     - 510.5
     - 0.50
   * - ss_hot
     - 118.9
     - 524.0
     - 0.79
   * - ff_cold
     - 52.5
     - 82.6
     - 0.44
   * - ff_hot
     - 78.8
     - 130.9
     - 0.66

Rs (70 Ohm at tt) adds about as much again, and a source of 1 kOhm as in the benches adds 7.5 mV at 0.15 V and tt. The DAC carries up to 8.4 uA of load current, which it sinks at 0.15 V and 1.98 V.

At wake the input is disturbed for a moment. in, the DAC node behind 1 kOhm, dips for about 10 ns as the isolated core's out is dragged to 0 V through Cm1 and the input pair's common source follows it. With byp low the dip is 36 mV at tt, 38 mV at ss_cold, 35 mV at ss_hot, 45 mV at ff_cold and 73 mV at ff_hot, and with byp high it is 6 mV to 29 mV, since the pin's capacitance then loads in through the bypass switch. in then sits up to 12 mV low (ff_cold, byp low, in = 0.15 V) until the core's out has recovered, about 1 us after en rises. These figures are dev analyses of the run's wake.dat. The pin itself is not joined to the core until the soft switch closes, and with byp low it moves by 5.70 mV at most at wake (row wake_excursion).

At sleep the output switch's channel charge kicks the pin by up to 22.9 mV into 20 pF (row sleep_excursion, ff_hot) and by 1.95 mV (ss_cold) to 3.24 mV (ff_hot) into 150 pF, 2.57 mV at tt (the wake bench's excursion figure of each copy).

Every figure of this section comes from the same whole run, directly or as a dev analysis of its wake.dat where so marked, with the core extracted and bias_tree, mode_ctrl and pad_network as schematics.

10. Layout and area
===================

The core is drawn by ``layout/core.py`` with klayout.db and checked in KLayout and Magic (zero DRC errors) and netgen (LVS match). Its bounding box is 164.5 um by 124.0 um, 20,390 um² (the area figure of ``signoff run signoff/core.toml``), of which the MIM units of Cm1 and Cm2 take 3,374 um² in an array of 49.5 um by 102.5 um. The rows of each well stand side by side in tiers beside one routing channel, with the MIM array on its other side. The input pair (one row in ABBA and one in BAAB), the folding sinks, the PMOS mirror and both second-stage pairs are common-centroid arrays with dummies, and the script checks that the centroids of each pair coincide. The three hold switches of the off mode sit beside the nets that they hold. n2 runs on met4 to its own column, and its wiring is 14.9 fF in the extraction of the same run.

.. image:: plots/core_layout.png

The bias tree, mode_ctrl and the pad network are not drawn. Drawn in the core's row style, the bias tree's 19 units of 2/2 would take about 1,000 um², and the pad network's clamps and Rs about 1,000 um² without the guard rings and spacing that ESD rules call for. Both figures are estimates from device count and area, not layouts, and were made before the modes were added, so they leave out the timer units, the holds and the three switches. mode_ctrl's two timer MIMs alone take 1,850 um².

11. Supply current
==================

The model bench splits the supply current at in = 0.45 V by block: each current from vdd flows through a PMOS on vdd, or in at ibias, which counts to the bias tree. Its total at tt, 194.61 uA, is within 0.2 uA of the idle bench's quiescent current of the same run (194.72 uA), which settles over 2 us at each level. mode_ctrl is static CMOS with its ramps charged, and the model prints no line for it. The current in the off mode is given in section 9.

.. list-table::
   :header-rows: 1

   * - block, uA
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - bias tree, with the 10 uA at ibias
     - 27.9
     - 26.9
     - 27.4
     - 28.3
     - 28.5
   * - first stage
     - 46.0
     - 44.6
     - 45.3
     - 46.8
     - 47.1
   * - second stage
     - 60.0
     - 55.4
     - 58.3
     - 61.6
     - 63.5
   * - output stage, with the gm3 hold
     - 60.7
     - 53.1
     - 58.4
     - 63.7
     - 67.2
   * - quiescent current
     - 194.6
     - 180.0
     - 189.3
     - 200.4
     - 206.4

12. Model
=========

The model solves the follower's loop nodally from every device's operating point at the corner, with the extracted wiring and MIMs, the bias tree, the pad network with its closed output switch and the loads, and compares its phase margin with the transistor loop that it runs itself. The paper's estimate (equation 33 of X. Peng and W. Sansen, "Transconductance With Capacitances Feedback Compensation for Multistage Amplifiers", IEEE JSSC 2005) is printed beside it. The table gives the stage parameters at in = 0.45 V into 150 pF.

.. list-table::
   :header-rows: 1

   * - parameter
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - gm1, uS
     - 176
     - 173
     - 161
     - 208
     - 180
   * - gm2, uS
     - 278
     - 311
     - 247
     - 339
     - 261
   * - gmt, uS (kt)
     - 129 (2.16)
     - 145 (2.15)
     - 111 (2.23)
     - 157 (2.16)
     - 120 (2.18)
   * - gm3 and gmf, uS
     - 1162, 979
     - 1192, 1077
     - 979, 835
     - 1426, 1264
     - 1135, 946
   * - C2 at n2, fF
     - 63.5
     - 66.7
     - 66.2
     - 61.2
     - 60.6
   * - Cm1 and Cm2, pF
     - 5.63, 1.22
     - 6.33, 1.37
     - 6.33, 1.37
     - 4.96, 1.07
     - 4.96, 1.07
   * - Rs with the output switch, Ohm
     - 73.4
     - 80.6
     - 91.8
     - 59.4
     - 67.3
   * - phase margin, model, deg
     - 62.9
     - 66.9
     - 63.7
     - 61.6
     - 58.7
   * - phase margin, transistors, deg
     - 62.4
     - 66.5
     - 63.3
     - 60.9
     - 58.0
   * - phase margin, equation 33, deg
     - 83.1
     - 83.8
     - 83.0
     - 83.2
     - 82.6

Equation 33 lies about 20 degrees high, because it keeps only the first non-dominant pole and its zero. The model bench also lists every pole and zero that takes phase at the crossover (``make poles CORNER=ff_hot``). At ff_hot the crossover is at 4.63 MHz. The TCFC pole at n2 (8.0 MHz) takes 30 deg, the pole pair that gmt's gate net shares with n2 (12.8 MHz) 39 deg, and the zero pair on that net (13.8 MHz) gives 37 deg back. The roots from 16.9 MHz to 47 MHz, on the first stage's cascode bias, nd1 and the first-stage tail bias, give 10 deg back in all, and those above 90 MHz take 9 deg. At tt the zero of Rs with the pin load is listed on its own at 14.5 MHz and returns 16 deg. The design notes, section 8, give the table of the retune.
