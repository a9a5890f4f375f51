=====================================
scopebuffer analog output buffer
=====================================

1. Description
==============

scopebuffer is a low-noise unity-gain buffer and pad driver for a SKY130 microcontroller. It copies an on-chip DAC or reference voltage of 0.15 V to 0.75 V through an ESD-protected analog pin onto 20 pF to 150 pF of board capacitance with 100 kOhm to mid-supply. The amplifier has three gain stages stabilised by Transconductance with Capacitances Feedback Compensation (TCFC), runs from 1.62 V to 1.98 V on the 1.8 V devices from -40 C to 85 C, and needs no trim. Its unity-gain frequency into 150 pF is 3.18 MHz or more, its input noise 26.5 nV/rtHz or less at 100 kHz and 85 C, and it settles a 0.5 V step into 150 pF to 0.1% in 0.60 us at worst.

Unless a table says otherwise, every figure comes from the whole run of ``make signoff`` (both configurations in ``signoff/``) made on 2026-12-25 on the design of the commit "Layout: a gate bar over one short gate is widened to enclose its poly contact (licon.8 at gm3's replica, L = 0.25 um)". In that run every bench simulated the Magic extraction of the drawn core (capacitance only) with the bias tree and the pad network as schematics, and both configurations ended in SIGNOFF PASS. Figures from single dev runs name their command.

2. Block diagram
================

The core holds the three stages with Cm1 and Cm2 and is the drawn cell. The bias tree hands it one current for each bias point, and the pad network carries out to the pin.

::

                ibias (10 uA in)
                    |
              +-----------+   one bias current for each bias point of the core
              | bias_tree |-----------------------------------------------+
              +-----------+                                               |
                                 Cm1 5.5 pF (n1 -- out)                   |
                   +---------------------||---------------------+         |
                   |                Cm2 1.2 pF (nt -- out)      |         |
                   |            +--------||-----------------+   |         |
    in ---+ +------+------+     |   second_stage            |   |         |
          | | first_stage |-n1->|   lvt PMOS pair, NMOS     |   |         |
    fb ---+ |  PMOS input |     |   mirror into n2, gmt     |   |         |
    (= out) |  folded     |     |   common gate nt -> n2    |   |         |
            |  cascode    |     +------------n2-------------+   |         |
            +------+------+                   |                 |         |
                   | n1                +------+-------+         |         |
                   +------------------>| output_stage |---out---+--[Rs 80]--+-- pad
                                       | NMOS gm3 (n2)|                       |
                                       | PMOS gmf (n1)|            gate-off clamps
                                       | gm3 hold     |
                                       +--------------+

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
     - bias current from the chip's bias generator
   * - pad
     - output
     - 0.15 V to 0.75 V
     - the analog pin, 20 pF to 150 pF and 100 kOhm to vdd/2

4. Application
==============

A DAC or reference drives ``in``, and ``pad`` is bonded to an analog pin of the package. The loop senses ``out`` ahead of the 80 Ohm series resistor, so the board capacitance sits behind Rs, whose zero with the load holds the gain margin. The load current through Rs is an error at the pin (section 7). The buffer needs its 10 uA at ``ibias`` before it starts (section 5, start-up).

5. Electrical characteristics
=============================

The table gives every row of the specification and every row that the project adds over the five corners: tt (1.80 V, 27 C), ss_cold and ss_hot (1.62 V, -40 C and 85 C, passives high), ff_cold and ff_hot (1.98 V, -40 C and 85 C, passives low). Typical is tt, minimum and maximum are over the corners, input levels (0.15 V, 0.45 V, 0.75 V) and loads (20 pF, 150 pF) that the row covers. The noise rows and the pin leakage run each corner's process and supply at 85 C. Source "extracted" means the drawn core from its extraction with the bias tree and pad network in schematic, and "project row" marks a guarantee beyond the specification, judged in the same run.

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
     - 0.400
     - 0.497
     - 0.595
     - at most 4
     - extracted
   * - phase margin, deg
     - follower, 20 pF and 150 pF
     - 58.4
     - 62.5
     - 75.4
     - at least 50
     - extracted
   * - gain margin, dB
     - follower, 20 pF and 150 pF
     - 21.7
     - 23.3
     - 28.7
     - at least 10
     - extracted
   * - core phase margin, deg
     - core alone, bench bias currents, res_generic_po Rs
     - 58.7
     - 62.7
     - 75.5
     - at least 50
     - extracted
   * - start-up, us
     - 10 us supply ramp, from vdd at 90%
     - 1.06
     - 1.08
     - 1.11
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
     - 98.4
     - 108.2
     - 116.5
     - at least 90
     - extracted
   * - offset sigma, mV
     - 30 fixed seeds at tt, in = 0.45 V
     -
     - 0.991
     -
     - at most 2
     - extracted
   * - gain-bandwidth, MHz
     - 150 pF
     - 3.18
     - 3.90
     - 5.73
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
     - 0.413
     - 0.560
     - 0.742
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
     - 3.90
     - 5.73
     - at least 3
     - extracted, met
   * - gain-bandwidth, MHz
     - 150 pF, the stretch row held
     - 3.18
     - 3.90
     - 5.73
     - at least 3
     - project row
   * - overshoot, mV
     - 0.2 V to 0.7 V and back, 20 pF and 150 pF, largest edge
     - 37.2
     - 51.9
     - 72.8
     - at most 80
     - project row
   * - pin leakage, nA
     - pad network alone, 85 C, 0.15 V to 0.75 V, magnitude
     - 0.067
     - 0.100
     - 0.149
     - at most 0.5
     - project row
   * - supply rejection at 1 kHz, dB
     - 150 pF, in = 0.45 V, load's mid-supply fixed
     - 59.9
     - 73.0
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
     - 0.336
     - 0.435
     - 0.605
     - -0.5 to 1.5
     - project row
   * - gain error, ppm
     - slope of that line less one
     - -928
     - -783
     - -663
     - -1500 to 0
     - project row
   * - integral nonlinearity, uV
     - largest distance from that line
     - 0.13
     - 1.36
     - 13.2
     - at most 50
     - project row

The DC offset, gain error and nonlinearity come from the transfer bench, which sweeps in from 0.15 V to 0.75 V with the pin loaded by 150 pF and 100 kOhm to vdd/2. It has no mismatch, so its offset is the systematic part plus the Rs drop of the load current, and the mismatch adds the offset sigma above. The gain error is mostly Rs against the 100 kOhm load.

The rising edge into 150 pF overshoots its final value, as the next table gives from the step bench of the same run. The other edges overshoot by 5.3 mV or less, except the rising edge into 20 pF at ff_hot (8.3 mV).

.. list-table::
   :header-rows: 1

   * - corner
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - overshoot, rising edge into 150 pF, mV
     - 51.9
     - 37.2
     - 55.4
     - 46.9
     - 72.8
   * - as a share of the 0.5 V step, %
     - 10.4
     - 7.4
     - 11.1
     - 9.4
     - 14.6
   * - rising slew into 150 pF, V/us
     - 2.66
     - 2.16
     - 2.26
     - 3.16
     - 3.05

During the rise n1 falls so that gmf can source the charge of 150 pF, and the second-stage pair steers fully and pulls n2 down. A minimum-current hold keeps n2 at the level where gm3 carries about 5 uA, so gm3 takes over within tens of nanoseconds once the first stage brings n1 back at I1/Cm1. Start-up ends with the pin within 0.60 mV of its input at every corner (ss_hot at worst), and every bias net within 0.3 mV of a copy that was powered from the start.

Supply rejection comes from ``benches/psrr.sp`` in the same run (150 pF, in = 0.45 V, the load's mid-supply held fixed). The table gives it at every corner.

.. list-table::
   :header-rows: 1

   * - corner
     - 1 kHz, dB
     - 100 kHz, dB
     - 1 MHz, dB
   * - tt
     - 73.0
     - 33.3
     - 13.3
   * - ss_cold
     - 68.2
     - 32.2
     - 12.2
   * - ss_hot
     - 59.9
     - 31.5
     - 11.5
   * - ff_cold
     - 75.7
     - 35.7
     - 15.7
   * - ff_hot
     - 74.2
     - 34.4
     - 14.4

The rejection follows the loop gain, because gmf couples vdd straight into out. At tt, ss_hot and ff_hot it falls to between 0.2 dB and 0.8 dB near 5 MHz to 6.3 MHz (read from the run's psrr.dat), where the pin follows the supply, and it rises again above that as the 150 pF takes over.

6. Typical curves
=================

The curves are at tt and were made by ``make plots`` (``scripts/plots.py``), which runs each bench through ``signoff sim`` on the extracted core. The step into 20 pF and 150 pF shows both edges with their overshoot.

.. image:: plots/step_tt.png

The loop gain at in = 0.45 V into 20 pF and 150 pF shows the margins of section 5.

.. image:: plots/loop_tt.png

The input-referred noise at in = 0.45 V is shown at 27 C and 85 C.

.. image:: plots/noise_tt.png

Supply rejection against frequency, into 150 pF:

.. image:: plots/psrr_tt.png

7. Error budget
===============

The TCFC model (``model/``, run by the model bench at each corner) gives the budget of a 0.5 V step into 150 pF with 100 kOhm to vdd/2. Offset is three sigma of the model's sum of the matched pairs' threshold mismatch, from the kit's mismatch constants and the gains at the operating point. Noise is the input-referred rms from 10 Hz to the closed-loop -3 dB frequency of the source-to-pin gain, at the corner's own temperature. Gain error is 1/T(0) of the model's loop gain at the worst input level. The Rs drop is the load current through Rs at 0.15 V and 0.75 V. Settling is the slew at I1/Cm1 plus the linear settling of the model's closed loop to 0.1%.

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
     - 105
     - 79
     - 107
     - 94
     - 134
   * - noise bandwidth, MHz
     - 5.83
     - 4.97
     - 4.71
     - 7.70
     - 6.89
   * - gain error, ppm
     - 3.9
     - 4.2
     - 8.1
     - 2.6
     - 12.0
   * - Rs drop at 0.15 V, mV
     - 0.62
     - 0.59
     - 0.66
     - 0.57
     - 0.63
   * - Rs drop at 0.75 V, mV
     - 0.12
     - 0.05
     - 0.06
     - 0.16
     - 0.18
   * - slew rate, V/us
     - 3.28
     - 2.46
     - 2.81
     - 3.84
     - 4.10
   * - settling, model, us
     - 0.33
     - 0.40
     - 0.39
     - 0.27
     - 0.34

The offset dominates the static error, and the Rs drop adds at most 0.66 mV at the bottom of the range. The model's settling is 0.1 us to 0.2 us shorter than the step bench's (section 5), because it leaves out the rising edge's overshoot and the recovery of the cascode that a steered pair turns off, and its slew rate of I1/Cm1 is higher than the step bench's, which includes the load current and the time that gmf takes to source it. The transistors' offset over 30 seeds is 0.991 mV against the model's 1.119 mV at tt; a 30-sample sigma carries about 13% of error. The PMOS mirror's term rose from 0.38 mV to 0.73 mV when its W and L were scaled down together to 5/4.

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
   * - second stage
     - 0.3
     - 1.4
   * - bias tree
     - 4.1
     - 2.1
   * - pad network (Rs)
     - 1.2
     - 1.2
   * - the rest
     - 1.7
     - 0.3
   * - total
     - 86.4
     - 22.5

8. Pad network
==============

The pad network is an 80 Ohm res_generic_po series resistor with gate-off MOS clamps at the pin and smaller ones at out. Its leakage and capacitance come from ``benches/pin.sp``, which drives the pin of the pad network alone with the output stage absent, at 85 C at every corner in the same run (row pin_leakage). Leakage is positive where current flows out of the pin. The slow and fast corners differ only in process and supply, so ss_cold and ss_hot, and ff_cold and ff_hot, give the same figures at 85 C.

.. list-table::
   :header-rows: 1

   * - corner, 85 C
     - leakage at 0.15 V, nA
     - at 0.45 V, nA
     - at 0.75 V, nA
     - pin capacitance, pF
   * - tt
     - -0.077
     - -0.092
     - -0.100
     - 0.072
   * - ss
     - -0.053
     - -0.061
     - -0.067
     - 0.078
   * - ff
     - -0.106
     - -0.136
     - -0.149
     - 0.065

At 85 C the pin sinks current at every level, 0.15 nA at most, which is 0.015 uV across Rs. No ESD zap was simulated. The clamps are sized for leakage and capacitance only and are not drawn, so their ESD robustness is not shown.

9. Layout and area
==================

The core is drawn by ``layout/core.py`` with klayout.db and checked in KLayout and Magic (zero DRC errors) and netgen (LVS match). Its bounding box is 162.5 um by 122.4 um, 19,882 um² (the area figure of ``signoff run signoff/core.toml``), of which the MIM units of Cm1 and Cm2 take 3,374 um² in an array of 49.5 um by 102.5 um. The rows of each well stand side by side in tiers beside one routing channel, with the MIM array on its other side. The input pair (one row in ABBA and one in BAAB), the folding sinks, the PMOS mirror and both second-stage pairs are common-centroid arrays with dummies, and the script checks that the centroids of each pair coincide. n2 runs on met4 to its own column, and its wiring is 14.4 fF in the extraction of the same run.

.. image:: plots/core_layout.png

The bias tree and the pad network are not drawn. Drawn in the core's row style, the bias tree's 19 units of 2/2 would take about 1,000 um², and the pad network's clamps and Rs about 1,000 um² without the guard rings and spacing that ESD rules call for. Both figures are estimates from device count and area, not layouts.

10. Supply current
==================

The model bench splits the supply current at in = 0.45 V by block: each current from vdd flows through a PMOS on vdd, or in at ibias, which counts to the bias tree. Its total at tt, 194.61 uA, is within 0.2 uA of the idle bench's quiescent current of the same run (194.72 uA), which settles over 2 us at each level.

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

11. Model
=========

The model solves the follower's loop nodally from every device's operating point at the corner, with the extracted wiring and MIMs, the bias tree, the pad network and the loads, and compares its phase margin with the transistor loop that it runs itself. The paper's estimate (equation 33 of X. Peng and W. Sansen, "Transconductance With Capacitances Feedback Compensation for Multistage Amplifiers", IEEE JSSC 2005) is printed beside it. The table gives the stage parameters at in = 0.45 V into 150 pF.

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
     - 62.7
     - 65.8
     - 65.4
     - 60.4
     - 59.8
   * - Cm1 and Cm2, pF
     - 5.63, 1.22
     - 6.33, 1.37
     - 6.33, 1.37
     - 4.96, 1.07
     - 4.96, 1.07
   * - phase margin, model, deg
     - 63.4
     - 67.2
     - 64.1
     - 62.1
     - 59.3
   * - phase margin, transistors, deg
     - 62.9
     - 66.9
     - 63.7
     - 61.5
     - 58.5
   * - phase margin, equation 33, deg
     - 83.1
     - 83.8
     - 83.0
     - 83.2
     - 82.6

Equation 33 lies about 20 degrees high, because it keeps only the first non-dominant pole and its zero. The model bench also lists every pole and zero that takes phase at the crossover (``make poles CORNER=ff_hot``). At ff_hot the crossover is at 4.61 MHz. The TCFC pole at n2 (7.7 MHz) takes 31 deg, the pole pair that gmt's gate net shares with n2 (12.6 MHz) 40 deg, and the zero pair on that net (13.9 MHz) gives 37 deg back. The mirror doublet (21.5 MHz and 32.4 MHz, on the nets of the mirror and its cascode bias) takes 4 deg net, the zero of Rs with the pin load returns 18 deg, and the folding nodes and bias nets above 40 MHz take about 10 deg net. The design notes, section 8, give the table.
