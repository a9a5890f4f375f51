=====================================
scopebuffer analog output buffer
=====================================

1. Description
==============

scopebuffer is a low-noise unity-gain buffer and pad driver for a SKY130 microcontroller. It copies an on-chip DAC or reference voltage of 0.15 V to 0.75 V through an ESD-protected analog pin onto 20 pF to 150 pF of board capacitance with 100 kOhm to mid-supply. The amplifier has three gain stages stabilised by Transconductance with Capacitances Feedback Compensation (TCFC), runs from 1.62 V to 1.98 V on the 1.8 V devices from -40 C to 85 C, and needs no trim. Its input noise is 27 nV/rtHz at 100 kHz and 85 C at worst, and it settles a 0.5 V step into 150 pF to 0.1% in 1.0 us at worst.

Unless a table says otherwise, every figure comes from the whole run of ``make signoff`` (both configurations in ``signoff/``) made on 2026-12-24 on the design of the commit "Model: noise terms by device group, offset terms from the kit's mismatch constants, error budget with a python-control step response, supply current by block; the budget reuses the bench's operating points". In that run every bench simulated the Magic extraction of the drawn core (capacitance only) with the bias tree and the pad network as schematics, and both configurations ended in SIGNOFF PASS. Figures from single dev runs name their command.

2. Block diagram
================

The core holds the three stages with Cm1 and Cm2 and is the drawn cell. The bias tree hands it one current for each bias point, and the pad network carries out to the pin.

::

                ibias (10 uA in)
                    |
              +-----------+   one bias current for each bias point of the core
              | bias_tree |-----------------------------------------------+
              +-----------+                                               |
                                 Cm1 11.25 pF (n1 -- out)                 |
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

The table gives every row of the specification over the five corners: tt (1.80 V, 27 C), ss_cold and ss_hot (1.62 V, -40 C and 85 C, passives high), ff_cold and ff_hot (1.98 V, -40 C and 85 C, passives low). Typical is tt, minimum and maximum are over the corners, input levels (0.15 V, 0.45 V, 0.75 V) and loads (20 pF, 150 pF) that the row covers. The noise rows run each corner's process and supply at 85 C. Source "extracted" means the drawn core from its extraction with the bias tree and pad network in schematic.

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
     - 0.695
     - 0.848
     - 1.004
     - at most 4
     - extracted
   * - phase margin, deg
     - follower, 20 pF and 150 pF
     - 60.0
     - 63.9
     - 76.8
     - at least 50
     - extracted
   * - gain margin, dB
     - follower, 20 pF and 150 pF
     - 20.0
     - 23.5
     - 27.4
     - at least 10
     - extracted
   * - core phase margin, deg
     - core alone, bench bias currents, res_generic_po Rs
     - 60.3
     - 64.2
     - 77.0
     - at least 50
     - extracted
   * - start-up, us
     - 10 us supply ramp, from vdd at 90%
     - 1.14
     - 1.14
     - 1.23
     - at most 20
     - extracted
   * - noise at 100 kHz, nV/rtHz
     - 85 C, 150 pF, source noiseless
     - 22.9
     - 25.6
     - 27.1
     - at most 30
     - extracted
   * - open-loop DC gain, dB
     - 150 pF and 100 kOhm
     - 104.8
     - 111.4
     - 122.9
     - at least 90
     - extracted
   * - offset sigma, mV
     - 30 fixed seeds at tt, in = 0.45 V
     -
     - 0.776
     -
     - at most 2
     - extracted
   * - gain-bandwidth, MHz
     - 150 pF
     - 1.68
     - 2.06
     - 2.98
     - at least 1.5
     - extracted
   * - quiescent current, uA
     - bias tree included, in = 0.45 V
     -
     - 163.7
     -
     - at most 220 at tt
     - extracted
   * - model phase-margin error, deg
     - worse of 20 pF and 150 pF, three levels
     - 0.212
     - 0.293
     - 0.389
     - at most 5
     - model against extracted
   * - noise at 1 kHz, nV/rtHz (stretch)
     - 150 pF
     - 75.7
     - 88.5
     - 99.5
     - at most 150
     - extracted, met
   * - gain-bandwidth, MHz (stretch)
     - 150 pF
     - 1.68
     - 2.06
     - 2.98
     - at least 3
     - extracted, missed

The stretch row of 3 MHz is missed at every corner, at best 2.98 MHz at ff_cold. Reaching it at ss_hot would take nearly twice gm1/Cm1, at a cost in phase margin at ff_hot (60.0 deg now) or in first-stage current, and it was not attempted.

The rising edge into 150 pF overshoots its final value, as the next table gives from the step bench of the same run. The other edges overshoot by 4.1 mV or less, except the rising edge into 20 pF at ff_hot (11.2 mV).

.. list-table::
   :header-rows: 1

   * - corner
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - overshoot, rising edge into 150 pF, mV
     - 65.1
     - 40.6
     - 67.8
     - 59.3
     - 88.7
   * - as a share of the 0.5 V step, %
     - 13.0
     - 8.1
     - 13.6
     - 11.9
     - 17.8

During the rise n1 falls so that gmf can source the charge of 150 pF, the second-stage pair steers fully and gm3 turns off until the first stage brings n1 back at I1/Cm1. Start-up ends with the pin within 0.53 mV of its input at every corner (ss_hot at worst), and every bias net within 0.3 mV of a copy that was powered from the start.

Supply rejection was measured by ``benches/psrr.sp`` in dev runs of ``signoff sim signoff/scopebuffer.toml psrr --corner X`` (150 pF, in = 0.45 V, the load's mid-supply held fixed). The table gives it.

.. list-table::
   :header-rows: 1

   * - corner
     - 1 kHz, dB
     - 100 kHz, dB
     - 1 MHz, dB
   * - tt
     - 67.2
     - 27.3
     - 7.3
   * - ss_hot
     - 57.8
     - 25.5
     - 5.6
   * - ff_hot
     - 68.4
     - 28.4
     - 8.3

The rejection follows the loop gain, because gmf couples vdd straight into out. Near 3.5 MHz it falls to about -1 dB, where the pin follows the supply, and it rises again above that as the 150 pF takes over.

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
     - 2.79
     - 2.96
     - 2.77
     - 2.79
     - 2.70
   * - noise, uV rms
     - 100
     - 75
     - 101
     - 94
     - 128
   * - noise bandwidth, MHz
     - 3.36
     - 2.83
     - 2.72
     - 4.47
     - 3.97
   * - gain error, ppm
     - 2.7
     - 3.3
     - 5.7
     - 1.6
     - 5.8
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
     - 1.62
     - 1.22
     - 1.39
     - 1.90
     - 2.16
   * - settling, model, us
     - 0.59
     - 0.69
     - 0.70
     - 0.48
     - 0.58

The offset dominates the static error, and the Rs drop adds at most 0.66 mV at the bottom of the range. The model's settling is 0.1 us to 0.3 us shorter than the step bench's (section 5), because it leaves out the rising edge's overshoot and the recovery of the cascode that a steered pair turns off. The transistors' offset over 30 seeds is 0.776 mV against the model's 0.930 mV at tt; a 30-sample sigma carries about 13% of error.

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
     - 11.3
     - 6.0
   * - second stage
     - 0.3
     - 2.6
   * - bias tree
     - 2.5
     - 4.7
   * - pad network (Rs)
     - 1.2
     - 1.2
   * - the rest
     - 0.9
     - 0.2
   * - total
     - 85.0
     - 23.0

8. Pad network
==============

The pad network is an 80 Ohm res_generic_po series resistor with gate-off MOS clamps at the pin and smaller ones at out. Its leakage and capacitance come from ``benches/pin.sp``, which drives the pin of the pad network alone with the output stage absent, in dev runs of ``signoff sim signoff/scopebuffer.toml pin --corner X``. Leakage is positive where current flows out of the pin.

.. list-table::
   :header-rows: 1

   * - corner
     - leakage at 0.15 V, nA
     - at 0.45 V, nA
     - at 0.75 V, nA
     - pin capacitance, pF
   * - tt
     - 0.004
     - -0.001
     - -0.003
     - 0.071
   * - ss_hot, 85 C
     - -0.053
     - -0.061
     - -0.067
     - 0.078
   * - ff_hot, 85 C, fast
     - -0.106
     - -0.136
     - -0.149
     - 0.065

At 85 C the pin sinks current at every level, 0.15 nA at most, which is 0.015 uV across Rs. No ESD zap was simulated. The clamps are sized for leakage and capacitance only and are not drawn, so their ESD robustness is not shown.

9. Layout and area
==================

The core is drawn by ``layout/core.py`` with klayout.db and checked in KLayout and Magic (zero DRC errors) and netgen (LVS match). Its bounding box is 161.5 um by 215.4 um, 34,780 um² (the lvs figure of ``signoff run signoff/core.toml``), of which the MIM plate of Cm1 and Cm2 takes about 7,900 um². The input pair (two rows, ABBA over BAAB), the folding sinks, the PMOS mirror and both second-stage pairs are common-centroid arrays with dummies, and the script checks that the centroids of each pair coincide.

.. image:: plots/core_layout.png

The bias tree and the pad network are not drawn. Drawn in the core's row style, the bias tree's 18 units of 2/2 would take about 1,000 um², and the pad network's clamps and Rs about 1,000 um² without the guard rings and spacing that ESD rules call for. Both figures are estimates from device count and area, not layouts.

10. Supply current
==================

The model bench splits the supply current at in = 0.45 V by block: each current from vdd flows through a PMOS on vdd, or in at ibias, which counts to the bias tree. Its total at tt, 163.73 uA, equals the idle bench's quiescent current of the same run.

.. list-table::
   :header-rows: 1

   * - block, uA
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - bias tree, with the 10 uA at ibias
     - 25.4
     - 24.7
     - 24.9
     - 25.7
     - 25.9
   * - first stage
     - 46.0
     - 44.6
     - 45.3
     - 46.8
     - 47.1
   * - second stage
     - 50.7
     - 47.0
     - 49.5
     - 52.0
     - 53.6
   * - output stage
     - 41.6
     - 38.0
     - 40.2
     - 43.6
     - 44.4
   * - quiescent current
     - 163.7
     - 154.4
     - 160.0
     - 168.2
     - 171.1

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
     - 247
     - 265
     - 223
     - 295
     - 239
   * - gmt, uS (kt)
     - 129 (1.92)
     - 145 (1.83)
     - 110 (2.02)
     - 157 (1.88)
     - 119 (2.01)
   * - gm3 and gmf, uS
     - 749, 687
     - 799, 783
     - 639, 584
     - 913, 890
     - 712, 643
   * - C2 at n2, fF
     - 122
     - 127
     - 125
     - 119
     - 118
   * - Cm1 and Cm2, pF
     - 11.39, 1.22
     - 12.79, 1.37
     - 12.79, 1.37
     - 10.06, 1.07
     - 10.06, 1.07
   * - phase margin, model, deg
     - 65.2
     - 69.2
     - 66.2
     - 63.8
     - 61.0
   * - phase margin, transistors, deg
     - 65.0
     - 69.0
     - 65.9
     - 63.5
     - 60.6
   * - phase margin, equation 33, deg
     - 85.8
     - 86.1
     - 85.7
     - 85.8
     - 85.6

Equation 33 lies about 20 degrees high, because it keeps only the first non-dominant pole and its zero. At tt the first stage's mirror pole at 6.1 MHz, with its zero an octave above, takes about 9 degrees at 2.15 MHz, the output pole of equation 19 near 23 MHz about 5 degrees, and the rest goes to the folding nodes, Rs and the load, which the nodal solve keeps.
