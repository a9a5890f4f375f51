=====================================
scopebuffer analog output buffer
=====================================

1. Description
==============

scopebuffer is a low-noise unity-gain buffer and pad driver for a SKY130 microcontroller. It copies an on-chip DAC or reference voltage of 0.15 V to 0.75 V through an ESD-protected analog pin onto 20 pF to 150 pF of board capacitance with 100 kOhm to mid-supply. The amplifier has three gain stages stabilised by Transconductance with Capacitances Feedback Compensation (TCFC), runs from 1.62 V to 1.98 V on the 1.8 V devices from -40 C to 85 C, and needs no trim. Its unity-gain frequency into 150 pF is 3.18 MHz or more, its input noise 26.6 nV/rtHz or less at 100 kHz and 85 C, and it settles a 0.5 V step into 150 pF to 0.1% in 0.62 us at worst. Two logic inputs select the buffered mode, an off mode with the pin at high impedance that draws 2.9 nA at tt, and an unbuffered mode that joins the input to the pin through a switch of 0.52 kOhm or less. Waking and sleeping move the DAC node by under 5 mV behind 1 kOhm. With the pin shorted to a rail while buffered it drives 12.7 mA at most, and every wire of the pin path is drawn for 15 mA.

Unless a table says otherwise, every figure comes from one run of ``.ci/run`` on a clean clone, with an empty HOME, made on 2026-12-25 on the design of commit 0b2635f ("Kick bench: one copy a run, byp and the input level as the row's parameters, and KLU for the transient"). In that run the whole macro was drawn by its scripts, every bench of ``signoff/scopebuffer.toml`` simulated the Magic extractions of the four blocks (capacitance only), ``signoff/macro.toml`` simulated the macro extracted flat and ran the chip-side flow of section 13.4, and all six configurations ended in SIGNOFF PASS. Figures from single dev runs name their command, and figures read from a waveform file of a whole run are marked as dev analyses of that file. Sections 7 and 11 and the pin table of section 8 come from the model and pin benches of the same run.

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
                                                                    +--[soft switch]----+--- x ---[Rs 68]---+--- pad
                                                                                        |    |              |
      in ---------------------------------------------------------------[bypass switch]-+    |       primary clamps
                                                                                             |
                                                                                    secondary clamps

3. Pins
=======

The macro ``scopebuffer`` has the pins below, in the order of its subcircuit in ``spice/scopebuffer.spice``. Side and position are those of the LEF abstract, ``lef/scopebuffer.lef``, in um from the macro's lower left corner, and every pin is drawn on the boundary with its label.

.. list-table::
   :header-rows: 1

   * - pin
     - type
     - range
     - description
     - side, metal
     - position, um
   * - vdd
     - supply
     - 1.62 V to 1.98 V
     - analog supply
     - left and right, met4
     - x 0 to 3 and x 215.685 to 218.685, y 0 to 295.040
   * - vss
     - ground
     - 0 V
     - ground and substrate
     - left and right, met4
     - x 4 to 7 and x 211.685 to 214.685, full height, broken where vdd crosses (y 62.695 to 65.195 on the left, 144.950 to 149.150 on both sides)
   * - in
     - input
     - 0.15 V to 0.75 V
     - DAC or reference voltage, 360 um² of gate
     - left, met2
     - y 131.850 to 132.250
   * - ibias
     - input
     - 10 uA into the pin
     - bias current from the chip's bias generator, held near vss while stopped
     - left, met2
     - y 130.950 to 131.350
   * - en
     - logic input
     - vss or vdd
     - high selects the buffered mode, low the off or unbuffered mode (section 9)
     - right, met2
     - y 122.250 to 122.650
   * - byp
     - logic input
     - vss or vdd
     - with en low, high selects the unbuffered mode and low the off mode
     - right, met2
     - y 121.350 to 121.750
   * - pad
     - output
     - 0.15 V to 0.75 V
     - the analog pin, 20 pF to 150 pF and 100 kOhm to vdd/2
     - bottom, met2
     - x 68.990 to 74.490

vdd and vss each carry the short-circuit current of section 8.3, and pad's 5.5 um met2 is drawn for it. Each supply is offered as a 3 um met4 strip on both the left and the right side, good for 20.4 mA by the DC density of met4, and section 13 gives how a chip's grid joins them.

4. Application
==============

A DAC or reference drives ``in``, and ``pad`` is bonded to an analog pin of the package. ``en`` and ``byp`` come from the chip's logic on the same vdd. The loop senses ``out`` ahead of the output switch and the 68 Ohm series resistor Rs, so the board capacitance sits behind Rs, whose zero with the load holds the gain margin. The load current through Rs and the switch is an error at the pin (section 7). The buffer needs its 10 uA at ``ibias`` before it starts (section 5, start-up). In the unbuffered mode the DAC itself drives the pin and carries the board load's current (section 9).

5. Electrical characteristics
=============================

The table gives every row of the specification and every row that the project adds over the five corners: tt (1.80 V, 27 C), ss_cold and ss_hot (1.62 V, -40 C and 85 C, passives high), ff_cold and ff_hot (1.98 V, -40 C and 85 C, passives low). The rows of the modes are given in section 9. Typical is tt, minimum and maximum are over the corners, input levels (0.15 V, 0.45 V, 0.75 V) and loads (20 pF, 150 pF) that the row covers. The noise rows and the pin leakage run each corner's process and supply at 85 C. Source "extracted" means all four drawn blocks from their extractions, "flat macro" the whole macro extracted flat, and "project row" marks a guarantee beyond the specification, judged in the same run. The closed-loop method reads 0.48 deg to 1.04 deg above the Tian probe of the phase-margin row at the same corner, load and level (design notes, section 11.4), and 0.79 deg above it at the worst case, ff_hot into 150 pF, so its 51 deg stands for about the probe's 50 deg.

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
     - 0.407
     - 0.510
     - 0.616
     - at most 4
     - extracted
   * - phase margin, deg
     - follower, 20 pF and 150 pF
     - 56.98
     - 61.2
     - 74.8
     - at least 50
     - extracted
   * - gain margin, dB
     - follower, 20 pF and 150 pF
     - 21.1
     - 22.7
     - 28.2
     - at least 10
     - extracted
   * - core phase margin, deg
     - core alone, bench bias currents, res_generic_po Rs
     - 57.8
     - 61.9
     - 74.9
     - at least 50
     - extracted
   * - start-up, us
     - 10 us supply ramp with en tied to vdd, from vdd at 90%
     - 1.10
     - 1.89
     - 4.00
     - at most 20
     - extracted
   * - noise at 100 kHz, nV/rtHz
     - 85 C, 150 pF, source noiseless
     - 22.5
     - 25.1
     - 26.6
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
     - 30 fixed seeds at tt, in = 0.45 V, a low draw, 0.882 mV over 300 seeds (section 7)
     -
     - 0.5983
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
     - 0.417
     - 0.566
     - 0.751
     - at most 5
     - model against extracted
   * - noise at 1 kHz, nV/rtHz (stretch)
     - 150 pF
     - 76.6
     - 90.1
     - 101.5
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
     - 33.2
     - 51.2
     - 69.76
     - at most 80
     - project row
   * - phase margin by the closed-loop method, deg
     - in through 1 kOhm, L = H/(1-H) with H from in to the core's out, 20 pF and 150 pF
     - 57.77
     - 61.8
     - 75.5
     - at least 51
     - project row
   * - the same on the flat macro, deg
     - the whole macro extracted flat (``signoff/macro.toml``)
     - 57.68
     - 61.8
     - 75.4
     - at least 51
     - project row, flat macro
   * - pin leakage, nA
     - pad network alone, output switch closed, 85 C, 0.15 V to 0.75 V, magnitude
     - 0.215
     - 0.247
     - 0.295
     - at most 0.5
     - project row
   * - supply rejection at 1 kHz, dB
     - 150 pF, in = 0.45 V, load's mid-supply fixed
     - 59.58
     - 72.8
     - 75.7
     - at least 50
     - project row
   * - supply rejection at 100 kHz, dB
     - the same
     - 31.7
     - 33.3
     - 35.7
     - at least 20
     - project row
   * - DC offset at 0.45 V, mV
     - least-squares line over 0.15 V to 0.75 V, 100 kOhm to vdd/2, no mismatch
     - 0.285
     - 0.386
     - 0.562
     - -0.5 to 1.5
     - project row
   * - gain error, ppm
     - slope of that line less one
     - -772
     - -657
     - -560
     - -1500 to 0
     - project row
   * - integral nonlinearity, uV
     - largest distance from that line
     - 0.24
     - 0.77
     - 11.9
     - at most 50
     - project row
   * - short-circuit current, mA
     - pin shorted to vss (in at 0.75 V) or to vdd (in at 0.15 V) while buffered, larger magnitude
     - 6.58
     - 9.73
     - 12.66
     - at most 15
     - project row
   * - supply current, unbuffered mode, nA
     - en low, byp high, 0.15 V to 0.75 V, bias generator running
     - 0.306
     - 3.24
     - 558
     - at most 100 at tt, 2000
     - project row

The DC offset, gain error and nonlinearity come from the transfer bench, which sweeps in from 0.15 V to 0.75 V with the pin loaded by 150 pF and 100 kOhm to vdd/2. It has no mismatch, so its offset is the systematic part plus the drop of the load current across Rs and the output switch, and the mismatch adds the offset sigma above. The gain error is mostly that resistance against the 100 kOhm load.

The rising edge into 150 pF overshoots its final value, as the next table gives from the step bench of the same run. The other edges overshoot by 7.6 mV or less, the most on the falling edge into 150 pF at ff_cold.

.. list-table::
   :header-rows: 1

   * - corner
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - overshoot, rising edge into 150 pF, mV
     - 51.2
     - 33.2
     - 53.4
     - 45.5
     - 69.76
   * - as a share of the 0.5 V step, %
     - 10.2
     - 6.6
     - 10.7
     - 9.1
     - 14.0
   * - rising slew into 150 pF, V/us
     - 2.54
     - 1.93
     - 2.15
     - 3.04
     - 3.05

During the rise n1 falls so that gmf can source the charge of 150 pF, and the second-stage pair steers fully and pulls n2 down. A minimum-current hold keeps n2 at the level where gm3 carries about 5 uA, so gm3 takes over within tens of nanoseconds once the first stage brings n1 back at I1/Cm1.

Start-up ends with the pin within 0.56 mV of its input at every corner (ss_hot at worst), and every bias net within 0.3 mV of a copy that was powered from the start. en is tied to vdd in the start-up bench, so the wake timer of section 9 runs during the ramp and the pin is first joined to the core through the soft switch. In the whole run at commit 14d7f8a the pin sat 5 mV to 10 mV from its input across the soft switch until the output switch closed, and the start-up time at every corner was set by the output switch's closing (dev analysis of that run's startup.dat). The closing also kicked the bias nets for a moment (0.44 mV on ib_tail2 at ss_cold), which is why most of them settled at the same time as the pin. The start-up time at ss_cold is 4.00 us against 3.14 us in that run, as the timer ramps grew with the drawn mode_ctrl.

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
     - 13.4
   * - ss_cold
     - 67.8
     - 32.4
     - 12.3
   * - ss_hot
     - 59.6
     - 31.7
     - 11.6
   * - ff_cold
     - 75.7
     - 35.7
     - 15.8
   * - ff_hot
     - 74.1
     - 34.5
     - 14.4

The rejection follows the loop gain, because gmf couples vdd straight into out. In the whole run at commit 14d7f8a, whose figures at 1 kHz, 100 kHz and 1 MHz lie within 0.3 dB of these, it fell to between -0.9 dB and 0.4 dB at 5.0 MHz to 7.9 MHz (dev analysis of that run's psrr.dat, 20 points a decade), where the pin follows the supply and at four corners moves slightly more than it, and it rises again above that as the 150 pF takes over.

6. Typical curves
=================

The curves are at tt and were made by ``make plots`` (``scripts/plots.py``), which runs each bench through ``signoff sim`` on the extracted blocks, on the design of the run named in section 1. The step into 20 pF and 150 pF shows both edges with their overshoot.

.. image:: plots/step_tt.png

The loop gain at in = 0.45 V into 20 pF and 150 pF shows the margins of section 5.

.. image:: plots/loop_tt.png

The input-referred noise at in = 0.45 V is shown at 27 C and 85 C.

.. image:: plots/noise_tt.png

Supply rejection against frequency, into 150 pF:

.. image:: plots/psrr_tt.png

7. Error budget
===============

The TCFC model (``model/``, run by the model bench at each corner) gives the budget of a 0.5 V step into 150 pF with 100 kOhm to vdd/2. Offset is three sigma of the model's sum of the matched pairs' threshold mismatch, from the kit's mismatch constants and the gains at the operating point. Noise is the input-referred rms from 10 Hz to the closed-loop -3 dB frequency of the source-to-pin gain, at the corner's own temperature. Gain error is 1/T(0) of the model's loop gain at the worst input level. The Rs drop is the load current through Rs, both of its contact heads (2 rcp1 / N at the corner, N = 82 from ``spice/rs_heads.spice``) and the closed output switch at 0.15 V and 0.75 V. Settling is the slew at I1/Cm1 plus the linear settling of the model's closed loop to 0.1%.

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
     - 108
     - 81
     - 111
     - 98
     - 137
   * - noise bandwidth, MHz
     - 6.10
     - 5.19
     - 4.92
     - 8.09
     - 7.19
   * - gain error, ppm
     - 3.9
     - 4.2
     - 8.1
     - 2.6
     - 11.6
   * - Rs drop at 0.15 V, mV
     - 0.56
     - 0.55
     - 0.62
     - 0.50
     - 0.56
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
     - 0.30
     - 0.34

The offset dominates the static error, and the Rs drop adds at most 0.62 mV at the bottom of the range, of which the heads give 0.03 mV at ss. The model's settling is 0.1 us to 0.2 us shorter than the step bench's (section 5), because it leaves out the rising edge's overshoot and the recovery of the cascode that a steered pair turns off, and its slew rate of I1/Cm1 is higher than the step bench's, which includes the load current and the time that gmf takes to source it. The transistors' offset over the row's 30 seeds is 0.5983 mV against the model's 1.119 mV at tt, a low draw, since 300 seeds gave 0.882 mV in a dev run and the ten blocks of 30 among them 0.598 mV to 1.07 mV (design notes, section 12.7). The whole runs at commits fb7ad8c and 14d7f8a gave 1.009 mV and 0.893 mV on other extractions of the core, each with its own set of mismatch draws, while the model's sum stayed at 1.119 mV. The PMOS mirror's term rose from 0.38 mV to 0.73 mV when its W and L were scaled down together to 5/4.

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
     - 2.2
   * - pad network (Rs and the output switch)
     - 1.1
     - 1.1
   * - first-stage tail, output stage and the rest
     - 0.5
     - 0.6
   * - total
     - 86.4
     - 22.6

8. Pad network
==============

The pad network joins the core's out to x through the output switch, an lvt transmission gate (NMOS 280/0.15, PMOS 20/0.35), in parallel with the soft switch, an lvt NMOS of 2/0.5 and one to a few kOhm. Rs, a res_generic_po of w = 14 um and l = 19.6 um (68 Ohm at tt) with two rows of 41 contacts at each head, runs from x to the pin. The bypass switch, an lvt NMOS of 10/0.15, joins in to x and never to the pin, so an ESD current at the pin reaches it only through Rs. Gate-off MOS clamps sit at the pin (primary) and at x (secondary, behind Rs), each in its own double guard ring. The loop senses out, ahead of the switches.

8.1 Series resistance
---------------------

Rs sets the gain margin with the pin load, so the loop is designed for Rs, both contact heads and the closed output switch between 55 Ohm and 110 Ohm. No simulation holds the heads, since the kit models res_generic_po by its sheet resistance and extraction is capacitance only. The pad network's own bench therefore adds 2 rcp1 / 82 to the simulated body and switch, where rcp1 is the kit's per-contact resistance at the corner, and the model bench and the error budget of section 7 add the same. The table gives the pad network's rows (``signoff/pad_network.toml``) from the run of section 1.

.. list-table::
   :header-rows: 1

   * - corner
     - body, Ohm
     - both heads, Ohm
     - switch at 0.15 V and 0.75 V, Ohm
     - total, Ohm
   * - tt
     - 67.75
     - 3.54
     - 2.79 to 6.08
     - 74.08 to 77.38
   * - ss_cold
     - 73.90
     - 5.22
     - 2.67 to 17.94
     - 81.79 to 97.06
   * - ss_hot
     - 82.55
     - 5.22
     - 4.21 to 18.33
     - 91.97 to 106.09
   * - ff_cold
     - 55.78
     - 1.49
     - 1.86 to 2.92
     - 59.14 to 60.20
   * - ff_hot
     - 62.31
     - 1.49
     - 2.80 to 4.62
     - 66.60 to 68.42

The PMOS half barely conducts below 0.75 V, and the switch is highest at ss and 0.75 V, where the NMOS has only 0.87 V of gate drive. The heads add 34 uV of static pin error at 0.15 V at ss, and 0.019 mV of offset and -52 ppm of gain error at ss_hot to the transfer figures of section 5, which come from a bench without them (dev analysis of the pad network's figures).

8.2 Leakage and capacitance
---------------------------

The leakage and capacitance come from ``benches/pin.sp``, which drives the pin of the pad network alone with the output switch closed, the bypass switch open and the output stage absent, at 85 C at every corner in the same run (row pin_leakage). Out is left to the switch's own junctions, so the capacitance includes the output switch. Leakage is positive where current flows out of the pin. The slow and fast corners differ only in process and supply, so ss_cold and ss_hot, and ff_cold and ff_hot, give the same figures at 85 C.

.. list-table::
   :header-rows: 1

   * - corner, 85 C
     - leakage at 0.15 V, nA
     - at 0.45 V, nA
     - at 0.75 V, nA
     - pin capacitance, pF
   * - tt
     - -0.172
     - -0.217
     - -0.247
     - 0.820
   * - ss
     - -0.153
     - -0.187
     - -0.215
     - 0.839
   * - ff
     - -0.175
     - -0.260
     - -0.295
     - 0.800

At 85 C the pin sinks current at every level, 0.30 nA at most, which is under 0.04 uV across Rs and the switch. The drawn Rs, its wider body and the clamps' guard rings raised the pin capacitance from 0.67 pF to 0.70 pF on the schematic to 0.80 pF to 0.84 pF.

8.3 Short circuit
-----------------

With the pin shorted to vss while buffered, the loop still holds out at in, so the pin current is in over Rs and the closed switch. Shorted to vdd, gm3 saturates with n2 near vdd. Neither current is limited in the output stage. The next table gives the short bench of the same run (row short_circuit, at most 15 mA). The bench sees the body of Rs without its heads, so it leaves out 1.5 Ohm to 5.2 Ohm and reads slightly high.

.. list-table::
   :header-rows: 1

   * - corner
     - pin to vss, in = 0.75 V, mA
     - pin to vdd, in = 0.15 V, mA
   * - tt
     - 9.73
     - 6.53
   * - ss_cold
     - 6.58
     - 5.47
   * - ss_hot
     - 7.22
     - 4.33
   * - ff_cold
     - 12.66
     - 9.47
   * - ff_hot
     - 11.16
     - 7.53

Every wire and cut of the pin path, from gm3 and gmf with their vdd and vss through out, the output switch, x, Rs and its heads to pad, is drawn for 15 mA by the DC current densities of the kit's standard-cell technology LEF at 90 C junction (met1 and met2 2.8 mA/um, met3 6.8 mA/um, 0.36 mA an mcon, 0.29 mA a via1, 0.48 mA a via2), and the layout scripts print and check the tightest item of each kind. li1 and licon have no entry there. Their runs lie under an mcon at every row of licons, so no li1 run carries more than one row's share. The narrowest wires are a 2.68 um met1 strip on each source column of gm3 at 7.5 mA of its 7.5 mA and, in the pad network, the 0.29 um met2 on each output-switch column at 0.36 mA of 0.81 mA. A short may therefore last indefinitely as far as the wiring goes, because those densities are lifetime figures for direct current. The buffer then dissipates up to 1.98 V times 15 mA, 30 mW, of which Rs takes about 19 mW, a rise of about 20 K over its 274 um² of poly (an estimate, not a simulation), so the chip's package must hold the junction at 90 C or less for the densities to apply.

8.4 ESD
-------

In the microcontroller the pin reaches pad through the kit's analog pad with ESD (the analog ESD pad of the SKY130 I/O library), whose large diodes to the I/O rails take the zap. The primary clamps at pad sit in parallel with those diodes, ahead of Rs. The secondary pair at x, behind Rs, is the local protection in the pattern of the I/O library's local-ESD input buffer, a series poly resistor with gate-off clamps behind it, and the bypass switch and the output switch join the pin only through Rs. No ESD zap was simulated, and the clamps are sized for leakage, capacitance and the short-circuit current, not for a zap, so their ESD robustness is not shown.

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
     - high impedance, 0.125 nA at tt and 1.81 nA at ff_hot over 0 V to vdd
     - 2.90 nA at tt, 0.506 uA at ff_hot
   * - low
     - high
     - unbuffered
     - joined to in through the bypass switch and Rs
     - 3.24 nA at tt, 0.558 uA at ff_hot (rows bypass_iq_tt and bypass_iq), with the core and bias tree stopped as in the off mode

In the off and unbuffered modes the holds put n1 and nd1 at vdd, n2, stail and ib_hold at vss, ibias near vss and the bias tree's PMOS feeder at vdd, so every current source of the core is off. A bias generator left running is sunk to vss at ibias, which then sits at 7 mV to 16 mV, and adds at most 0.26 nA to the current from vdd (off bench). byp acts only while the output switch is open, so it has no effect in the buffered mode once the wake is complete.

When en rises, stop falls and run rises within a few gate delays, and the core and bias tree start while both switches to the pin are still open. Two currents of about 0.3 uA from the bias tree charge two ramps from zero, built from identical 25 um MIM units, one for the soft switch and two for the output switch, so the ratio of the delays is set by the unit count. Each ramp is squared by a long inverter of the same size. The soft switch therefore closes first, 3.35 us to 4.02 us after en rises in the wake bench, and brings the pin to the core's level through one to a few kOhm. The output switch closes about as long again after it: with both ramps fed at 0.278 uA in mode_ctrl's own bench it closes 1.92 to 1.95 times the soft switch's delay, 6.26 us to 7.02 us after en rises, and in the kick bench, from the timer's own current, 6.36 us to 7.56 us. The pin is within 0.1% of in 7.71 us after en rises at worst (row wake). The timer currents and the core's slew I1/Cm1 are both a bias current into a capacitor, so the delays track the core's recovery over the corners. When the soft switch closes, the isolated core has been within 0.1% of in for at least 1.45 us (row core_margin).

With byp high the bypass switch is closed until the output switch is commanded closed. It is driven from close, a fast copy of that command, while the output switch's own gate drivers give edges of about 50 ns, so the bypass switch opens before the output switch conducts. The soft switch is closed by then and keeps the pin on the core, and its overlap with the bypass switch during the wake makes the handover make-before-break.

When en falls, the soft and output switches open at once, the output switch over its slow edge, and with byp high the bypass switch closes as the output switch starts to open. A few gate delays after both switches are open, stop rises and run falls, and the holds stop the core and the bias tree. The ramps are held at vss while en is low, so every wake starts from zero.

The mode rows are project rows in ``signoff/scopebuffer.toml`` and are guarantees at every corner, except off_iq_tt and off_leakage_tt, which hold the tighter limits at tt only. The next table gives each at every corner, with the soft switch's closing time (switch_close, the same for every copy of the wake bench) beside them. The wake figures take the worst of the eight copies (byp low and high, in = 0.15 V and 0.75 V, 20 pF and 150 pF) and the kick the worst of its eight runs over the same cases. The excursions and the kick are defined in the README, section 5.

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
     - 2.90
     - 0.292
     - 8.68
     - 0.857
     - 506
   * - off_leakage_tt and off_leakage, pin current with en and byp low, 0 V to vdd, nA
     - at most 1 at tt, 20 at every corner
     - 0.125
     - 0.057
     - 0.391
     - 0.130
     - 1.81
   * - bypass_iq_tt and bypass_iq, supply current with en low and byp high, nA
     - at most 100 at tt, 2000 at every corner
     - 3.24
     - 0.306
     - 9.55
     - 0.950
     - 558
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
     - 0.0057
     - 0.00075
     - 0.0057
   * - wake, en rising to the pin within 0.1% of in, us
     - at most 20
     - 6.94
     - 7.71
     - 7.27
     - 6.52
     - 6.49
   * - wake_excursion, byp low, mV
     - at most 50
     - 0.74
     - 1.46
     - 2.33
     - 0.63
     - 1.14
   * - sleep_excursion, byp low, mV
     - at most 50
     - 1.32
     - 3.60
     - 0.84
     - 3.76
     - 1.95
   * - handover_excursion, byp high, mV
     - at most 50
     - 4.62
     - 4.27
     - 5.68
     - 4.27
     - 5.10
   * - core_margin, us
     - at least 0.5
     - 2.76
     - 1.45
     - 2.49
     - 2.70
     - 2.57
   * - wake_input_kick, in behind 1 kOhm, mV
     - at most 10
     - 3.23
     - 4.59
     - 2.40
     - 4.54
     - 3.84
   * - soft switch closing after en rises, us
     -
     - 3.57
     - 4.02
     - 3.74
     - 3.37
     - 3.35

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

Rs (68 Ohm at tt, 72 Ohm with its heads) adds about as much again, and a source of 1 kOhm as in the benches adds 7.5 mV at 0.15 V and tt. The DAC carries up to 8.4 uA of load current, which it sinks at 0.15 V and 1.98 V.

In off mode the first stage's common source is held at vss, and at wake the first-stage tail comes up behind a gate resistor after its folding sinks, so the input pair is off while the core's out moves and in, the DAC node, is barely disturbed. Behind 1 kOhm it departs by at most 4.59 mV beyond the span of its settled levels through a wake and a sleep (row wake_input_kick, section 13.6). The pin itself is not joined to the core until the soft switch closes, and with byp low it moves by 2.33 mV at most at wake (row wake_excursion).

At sleep the output switch opens over its slow edge while the core still drives out, so the core takes up most of its channel charge, and the pin moves by at most 3.76 mV (row sleep_excursion, ff_cold).

Every figure of this section comes from the same run, directly or as a dev analysis of its wake.dat where so marked, with all four blocks extracted.

10. Layout and area
===================

The macro is drawn by ``layout/scopebuffer.py``, which places the four blocks as cells and draws only the wires between them, the supply strips and the ports. Every block is drawn by its own klayout.db script (``layout/core.py``, ``layout/bias_tree.py``, ``layout/mode_ctrl.py`` and ``layout/pad_network.py``), each with the row, ring, track, channel and MIM functions of ``layout/toolkit.py``. Each block and the macro pass KLayout's and Magic's DRC with zero errors and netgen's LVS, and every bench of ``signoff/scopebuffer.toml`` simulates the blocks' Magic extractions, while ``signoff/macro.toml`` simulates the macro extracted flat. The table gives each bounding box from the area figures of the run of section 1.

.. list-table::
   :header-rows: 1

   * - block
     - size
     - area, um²
     - matching and checks
   * - core
     - 199.7 um by 130.8 um
     - 26,117
     - common-centroid input pair, folding sinks, PMOS mirror and second-stage pairs with dummies, centroids checked; pin path drawn for 15 mA and checked
   * - bias_tree
     - 69.2 um by 38.7 um
     - 2,679
     - each mirror family one row of 2/2 units with a dummy at each end, the reference's units spread through it, every branch's centroid checked against the reference's
   * - mode_ctrl
     - 82.1 um by 106.8 um
     - 8,762
     - logic in the core's row style, three identical 25 um MIM units (one on the soft ramp, two on the main), checked against the schematic
   * - pad_network
     - 59.2 um by 55.2 um
     - 3,267
     - switches with straps over every column, Rs with two rows of 41 contacts a head, each clamp in a double guard ring, pin path drawn for 15 mA and checked
   * - sum of the blocks
     -
     - 40,825
     -
   * - scopebuffer, the macro
     - 218.69 um by 295.04 um
     - 64,521
     - no top wire in any block's box; short-circuit path from the pin to the supply strips checked against 15 mA

10.1 Macro
----------

The core sits on top. Below it the bias tree stands over the pad network on the left, and mode_ctrl on the right. Every block brings its ports to the edge that faces the channel between the core and this row, so no wire of the top cell enters a block and n1, n2 and nt carry no top wiring. In the channel each net has one met4 track and met3 drops to its pins, the pad network's ports rising past the bias tree's left edge. vdd, vss and out take 3.2 um tracks with via3 arrays of 40 cuts or more, and the tracks of ib_soft and ib_timer keep 2 um from their neighbours, because the timer ramps sit on them. The top cell adds 8.2 fF to ib_soft (0.66% of its ramp's MIM), 9.5 fF to ib_timer (0.38%), 12 fF to 18 fF to each of the core's bias lines and 20 fF to 35 fF to each mode line, and nothing to n1, n2 or nt beyond 0.01 fF (``make top-wiring``, a dev run on the design of the README's run).

vdd and vss are 3 um met4 strips on the left and right edges, vdd outside, and both carry the 15 mA of a short by the DC densities of section 8.3. The vss strip is carried under each vdd line that crosses it by a 3 um met3 jumper with 49 via3 cuts at each end. in, ibias, en and byp leave at the ends of their tracks, and pad below the pad network, each in met2 under the strips. A box of the kit's met5 fill-block layer over the core gives the LEF its met5 obstruction there (section 13.3). The macro's area is 7.5% over the 0.06 mm² that the plan budgeted, because the quiet wake's gate resistor and bypass logic grew the core and mode_ctrl.

.. image:: plots/scopebuffer_layout.png

10.2 Views delivered
--------------------

Section 13.1 lists the views delivered with the macro.

10.3 Blocks
-----------

The core's rows of each well stand side by side in tiers beside one routing channel, with the MIM array of Cm1 and Cm2 (3,374 um²) on its other side. n2 runs on met4 to its own column, and its wiring is 20.9 fF in the core's extraction in the run of section 1. The output stage's wiring is drawn for the short-circuit current of section 8.3, whose wider tracks and columns took the core from 20,390 um² to 24,517 um², and the quiet wake's tail resistor and stail hold took it to 26,117 um².

.. image:: plots/core_layout.png

The bias tree's NMOS family is one row of twelve units with the four reference units at slots 1, 4, 7 and 10, and its lvt PMOS family one row of seven about the feeder diode. Two-unit branches share the reference's centroid within 5 nm, and one-unit branches lie within half a pitch (1.66 um) in the NMOS row and two pitches (6.64 um) in the PMOS row.

.. image:: plots/bias_tree_layout.png

mode_ctrl's logic sits in rows of its own devices in tap rings, with the three MIM units of the timer on one vss bottom plate.

.. image:: plots/mode_ctrl_layout.png

The pad network's output switch (left, below), Rs (middle) and the clamps in their double rings lie between the 3 um met3 buses of out, x and pad.

.. image:: plots/pad_network_layout.png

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
     - 69.5
     - 72.6
     - 72.2
     - 67.2
     - 66.5
   * - Cm1 and Cm2, pF
     - 5.63, 1.22
     - 6.33, 1.37
     - 6.33, 1.37
     - 4.96, 1.07
     - 4.96, 1.07
   * - Rs with both heads and the output switch, Ohm
     - 74.5
     - 82.7
     - 93.6
     - 59.0
     - 66.7
   * - phase margin, model, deg
     - 62.1
     - 66.2
     - 63.0
     - 60.7
     - 57.7
   * - phase margin, transistors, deg
     - 61.6
     - 65.8
     - 62.5
     - 60.0
     - 57.0
   * - phase margin, equation 33, deg
     - 83.1
     - 83.8
     - 83.0
     - 83.2
     - 82.6

C2 rose by about 6 fF at every corner against the whole run at commit 14d7f8a, the n2 wiring that the redrawn output stage added (section 10). Equation 33 lies about 20 degrees high, because it keeps only the first non-dominant pole and its zero. The model bench also lists every pole and zero that takes phase at the crossover (``make poles CORNER=ff_hot``). At ff_hot the crossover is at 4.63 MHz. The TCFC pole at n2 (8.1 MHz) takes 30 deg, the pole pair that gmt's gate net shares with n2 (11.6 MHz) 44 deg, and the zero pair on that net (9.6 MHz) gives 51 deg back. The roots of the first stage's cascode bias lines from 9.6 MHz to 15.4 MHz take 11 deg in all, the pole and zero on nd1 (19.0 MHz and 30.9 MHz) 5 deg, and those above 90 MHz 10 deg. The zero of Rs with the pin load returns 16 deg at 16.3 MHz, and 15 deg at 15.0 MHz at tt. The design notes, section 8, give the table of the retune.

13. Integration
===============

13.1 Views
----------

The IP is delivered as the views below. GDS and extracted netlists are built, never committed.

.. list-table::
   :header-rows: 1

   * - view
     - file
     - made by
   * - SPICE
     - ``spice/*.spice``, top cell ``scopebuffer`` in ``spice/scopebuffer.spice``
     - written by hand, one block a file
   * - GDS
     - ``build/gds/scopebuffer.gds`` with the four blocks' GDS beside it
     - ``make gds``, from the scripts in ``layout/``
   * - LEF abstract
     - ``lef/scopebuffer.lef``
     - ``make lef``, Magic with ``scripts/lef_write.tcl``; the committed copy is held equal to the build by ``signoff/macro.toml``
   * - Verilog behavioural model
     - ``verilog/scopebuffer.v``
     - written by hand, checked by ``make verilog`` in Icarus Verilog
   * - extracted netlist, flat
     - ``build/signoff/macro/netlists/scopebuffer.spice``
     - ``signoff run signoff/macro.toml`` (Magic, capacitance only)
   * - error and noise model
     - ``model/``
     - the TCFC model of section 12

13.2 Supplies and pins
----------------------

The pins, their layers and their positions are given in section 3. vdd and vss must each be joined to the chip's grid on at least one of their two strips, with at least seven via4 cuts (2.49 mA each) for the 15 mA of a pin shorted while buffered. In normal operation each carries the quiescent current of section 11 (194.7 uA at tt). The signal pins are met2 stubs of 0.4 um at the boundary, in and ibias 0.5 um apart on the left and en and byp on the right, and pad is 5.5 um wide for the short-circuit current. The abstract gives each input its gate area (in 360 um², ibias 48 um², en 1.35 um², byp 0.225 um²) and in, ibias and pad their diffusion areas, so a chip's antenna check sees the macro's gates.

13.3 Keep-outs
--------------

No chip wiring may run over the core, which holds n2, the net on which the gain margin rests. The LEF obstructs met1 to met4 over the whole macro and met5 over the core (x 9.5 um to 209.185 um, y 154.75 um to 285.54 um), so a chip's met5 straps may cross the macro only below y = 154.75 um, where they meet the supply strips.

13.4 The macro in a chip-side flow
----------------------------------

``flow/chip_top.tcl`` places the macro from its abstract in a 400 um by 450 um test die with OpenROAD and the SKY130 high-density standard-cell library, with one buf_2 driving each of en and byp and the five signal pins on the die edges. vdd and vss are joined by OpenROAD's power-grid generator: the platform's met1, met4 and met5 core grid, with a met5 blockage over the macro from 140 um above its lower edge, and via4 from the met5 straps onto the macro's met4 strips. Global and detailed routing follow, then the antenna check. The command bench ``python3 -m flow.bench`` counts the figures below from OpenROAD's own logs and reports, and each is a project row of ``signoff/macro.toml`` at 0. The counts are those of the run of section 1, and the fault vss_met3_box, vss drawn back to one met3 box under vdd's met4, gives chip_power_pins = 1 there.

.. list-table::
   :header-rows: 1

   * - row
     - figure
     - count
   * - chip_pin_access
     - macro signal pins with no access point
     - 0
   * - chip_route_violations
     - violations after detailed routing
     - 0
   * - chip_open_nets
     - open nets, signal and supply
     - 0
   * - chip_power_pins
     - macro supply pins that the grid does not reach
     - 0
   * - chip_antenna
     - antenna violations on nets that reach a macro pin
     - 0

In a dev run of the same script each supply received ten via4 cuts, five on each strip, which carry 24.9 mA against 15 mA. The router's pin access covers the five signal pins, and the supply pins are judged by the grid's reach.

13.5 Verilog model
------------------

``verilog/scopebuffer.v`` models the macro for the chip's logic simulation. Its ports follow the LEF abstract in order and direction, and vdd and vss are present only when ``USE_POWER_PINS`` is defined. in, ibias and pad are SystemVerilog real ports, so the model is compiled as SystemVerilog (``iverilog -g2012``), while en and byp are logic. ibias is not modelled. A real has no high-impedance state, so an open pin reads HIGH_Z, far outside the rails. en and byp count as high only at 1, and with the power pins the pin is open unless vdd is 1 and vss is 0. The next table gives the pin in each state of the model.

.. list-table::
   :header-rows: 1

   * - state
     - pin
   * - off, en and byp low
     - HIGH_Z
   * - unbuffered, en low and byp high
     - in
   * - buffered, before the soft switch closes
     - HIGH_Z with byp low, in with byp high
   * - buffered, from the soft switch's closing to the wake
     - in + UNSETTLED_V, or in with byp high until the output switch closes
   * - buffered, after the wake
     - in
   * - unpowered
     - HIGH_Z

Every delay is counted from en rising and restarts at every wake, and every switch opens as en falls. The parameters are the latest nominal figures of section 9 at the five corners of section 5. At ss with 1.98 V, and with mismatch, the chip closes its switches and settles the pin later than these, so logic that must not use the pin before it is valid waits for the wake row's 20 us. The next table gives the parameters.

.. list-table::
   :header-rows: 1

   * - parameter
     - value
     - figure
   * - SOFT_CLOSE_US
     - 4.02 us
     - soft switch closing after en rises, latest of the five corners, nominal (section 9)
   * - SWITCH_CLOSE_US
     - 7.56 us
     - output switch closing after en rises, latest of the five corners, nominal (the kick bench, section 9)
   * - WAKE_US
     - 7.71 us
     - row wake, latest of the five corners, nominal
   * - UNSETTLED_V
     - 10 mV
     - marks the pin as not yet settled, and is no bound. The gap across the soft switch exceeds it at ss_hot and ff_hot.
   * - HIGH_Z
     - -1e9 V
     - open pin

``make verilog`` runs the testbench ``verilog/scopebuffer_tb.v`` in Icarus Verilog with and without the power pins. It drives four copies through the wake bench's sequence (en high from 1 us to 22 us, byp low and high, in = 0.15 V and 0.75 V) and two copies with en high from time zero, applies an en pulse of 2 us and, with the power pins, a loss of vdd, and checks the pin at 62 points (50 without the power pins). The test suite also runs it against 17 wrong copies of the model, with each delay doubled, halved or its edges swapped, en, byp or the bypass logic inverted, and the supply ignored, and every copy must fail.

13.6 The DAC node at wake and sleep
-----------------------------------

The input is disturbed by at most 4.59 mV behind 1 kOhm through a wake and a sleep (row wake_input_kick, at ss_cold with byp high, in at 0.75 V and 20 pF, in the run of section 1, and 1.56 mV to 4.59 mV over its 40 runs), over the 3 us after the output switch closes and the 3 us after en falls, with byp low and high, in at 0.15 V and 0.75 V and 20 pF and 150 pF, read on steps of at most 1 ns. With byp high the load's current of up to 8 uA moves in through the source resistance at the handover and back at sleep, and the row counts only the departure beyond that step. A comparator or an ADC that shares the DAC node therefore sees no more than this while the buffer wakes or sleeps. The fault osw_drivers_fast, the output switch's drivers at the sizes of the other logic drivers, raises the kick to 19.0 mV in the same run.

