=============================
scopebuffer design review
=============================

1. Findings
===========

The plan was reviewed by reading only, against the specification, before any circuit was drawn. The findings DR1 to DR7 were fixed in the plan. A second reading of the plan later gave the cases R1 to R4, and each was checked by the shortest simulation that could show it. A review of the whole circuit at its first landing gave RV1 to RV6. The table below gives each finding with its severity, the fix or the reason for none, and the bench, row or test that covers it.

Unless a row says otherwise, figures come from the whole run of ``make signoff`` named in the README, section 1, in which every bench simulates the extracted core. "Dev run" marks a single ``signoff sim`` or ``make`` run outside CI, named where it is quoted.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 30 26

   * - no.
     - severity
     - failing case
     - fix
     - covered by, figure
   * - DR1
     - high
     - An NMOS second-stage pair between n1 = vref2 and n2 = Vgs(gm3) cannot be biased: its source falls below 0 V at ss_cold, and at ff_hot gm3 is overdriven and the pair steers fully.
     - lvt PMOS pair with its tail at vdd, n1 against vref2 from a pfet_01v8 replica of gmf, NMOS mirror into n2. gmt is a separate common-gate device (R1).
     - idle bench: second-stage tail 0.480 V at tt (dev run ``signoff sim ... idle --corner tt``); n1 within 1 mV of vref2. phase_margin row: 60.0 deg at ff_hot, 150 pF.
   * - DR2
     - high
     - An 80 um² lvt pair alone gives 1.72 mV of offset sigma, and one 30-seed run in five would fail 2 mV.
     - Pair of four 90/1 units a side (360 um²), folding sinks of 144 um², PMOS mirror of 80 um², all drawn in common centroid (R3).
     - offset_sigma row, 30 seeds at tt: 0.776 mV on the extraction, 1.05 mV on the schematic (dev run ``signoff sim ... offset --corner tt --schematic``). The model's table of offset terms at tt: pair 0.81 mV, PMOS mirror 0.38 mV, folding sinks 0.24 mV, the rest under 0.08 mV, 0.93 mV in all (0.90 mV to 0.99 mV over the corners).
   * - DR3
     - high
     - At in = 0.75 V and ss_cold the first-stage tail is left 0.13 V to 0.18 V. At in = 0.15 V and ff_hot the folding nodes must stay below 0.33 V while low-noise sinks need more.
     - Pair well on vdd, tail at Vdsat 0.11 V, cascode bias set so the folding nodes sit one sink Vdsat plus 0.07 V up. Loop and noise benches run at 0.15 V, 0.45 V and 0.75 V.
     - idle bench at three levels: first-stage tail 0.545 V at tt (0.222 V at ss_cold, in = 0.75 V), pair 0.381 V at tt (0.193 V at ff_hot, in = 0.15 V), folding node 0.374 V at tt.
   * - DR4
     - medium
     - The gain margin rests on the Rs·CL zero. With CL straight on out the plan expected only 4 dB to 8 dB.
     - Rs of 80 Ohm is in every loop bench through pad_network, and a res_generic_po Rs of the same size in the core-alone bench.
     - gain_margin row: 23.5 dB at tt, 20.0 dB at ff_hot, 150 pF. core_phase_margin row in ``signoff/core.toml``: 60.3 deg at ff_hot, 150 pF. The model gives C2 at n2 of 118 fF to 127 fF with the extracted wiring, under the 150 fF of the fix. With Rs cut, dev run ``make cm2-sweep CORNER=tt``: 16.2 dB at 150 pF, so the margin does not hang on Rs alone in this circuit.
   * - DR5
     - high
     - The paper's equation 33 puts the phase margin 5 to 9 degrees high, so a model built on it misses the model row.
     - The model's margin is to come from a nodal small-signal solve, with equation 33 printed beside it.
     - model_pm row: 0.21 deg to 0.39 deg at the five corners, worst at ff_hot (model 60.42 deg, transistors 60.03 deg). Equation 33, printed beside it, gives 85.4 deg to 86.5 deg. tests/test_model.py solves a two-pole loop whose margin has a closed form to within 0.05 deg.
   * - DR6
     - medium
     - gm1 = 150 uS does not come from an 80/1 pair at 7.5 uA, and gm2 = 250 uS at 10 uA is beyond weak inversion at 85 C.
     - Pair of 360/1 a side at 18 uA of tail (gm1 near 180 uS at tt), second-stage tail of 31 uA.
     - gbw row: 2.06 MHz at tt, 1.68 MHz at ss_hot, 150 pF. The model at in = 0.45 V gives gm1 of 161 uS at ss_hot to 208 uS at ff_cold and gm2 of 223 uS at ss_hot to 295 uS at ff_cold.
   * - DR7
     - medium
     - A 100 Ohm Rs of res_generic_po reaches 122 Ohm at res high and 85 C, and the 8.4 uA load drops 1.02 mV.
     - Rs of 80 Ohm nominal (w = 4 um, l = 6.73 um).
     - offset bench without mismatch, dev run ``signoff sim ... offset --corner tt --samples 0``: 0.391 mV at in = 0.45 V, of which the Rs drop of the 4.5 uA load is 0.36 mV. The model's error budget gives Rs of 67.4 Ohm (ff_cold) to 100.6 Ohm (ss_hot) and an Rs drop at 0.15 V of 0.57 mV to 0.66 mV.
   * - R1
     - high
     - With gmt as the mirror's output cascode and kt = 2, Cm2 was to carry no current and give the inner loop no damping.
     - The mirror now drains straight into n2. gmt is a common-gate NMOS from nt into n2 with its own 10 uA sink under nt, and a matching 10 uA PMOS source into n2.
     - Dev runs at tt, 150 pF. Before the change, raising Cm2 from 2 fF to 1.2 pF lowered the gain margin from 27.3 dB to 23.5 dB. After it, ``make cm2-sweep`` gives 27.6, 29.2 and 31.7 dB for 2 fF, 1.2 pF and 2.45 pF. See the design notes, section 3.
   * - R2
     - medium
     - An inner loop pushed unstable at 20 pF can lift the phase through +180 deg, so a search for -180 deg finds no crossing and both margin rows pass, while no transient ran at 20 pF.
     - The step and startup benches hold a 20 pF and a 150 pF copy and report the slower, and an edge still moving at the end of its window is reported as unsettled. The gain-margin search counts crossings of every odd multiple of 180 deg, rising or falling.
     - settle row at every corner with both loads (worst 1.004 us at ss_hot). tests/test_loopgain.py holds a rising-crossing case with a known margin.
   * - R3
     - medium
     - The plan draws the sinks and both mirrors as interdigitated pairs, whose centroids sit one pitch apart, so a gradient becomes offset that no simulation shows.
     - Rule for the layout: the input pair, the folding sinks, the PMOS mirror and the second-stage mirror are common-centroid arrays with dummies, and the layout script checks that the centroids of each pair coincide.
     - ``make gds`` prints the centroids of the five pairs (input pair, folding sinks, PMOS mirror, second-stage pair and mirror), all within 5 nm. tests/test_layout.py: an ABBA row passes and an ABAB row fails by one unit pitch. The fault pair_row_interdigitated in ``signoff/core.toml`` is caught.
   * - R4
     - medium
     - The top cell and core had no feedback wire that a bench could open, so the loop could not be measured on the extracted core.
     - core has separate fb and out pins. scopebuffer_open brings both out and scopebuffer joins them, ahead of Rs.
     - The loop bench opens the loop at fb in scopebuffer_open.
   * - RV1
     - high
     - The start-up figure measured the pin and each bias net against its own final value, so a buffer that powers up into a still but wrong state passed the 20 us row.
     - The pin must end within 2 mV of its input and each bias net within 0.3 mV (the tighter of 1% of its voltage and about 1% of its branch current) of a copy in the same deck that is powered from the start. Otherwise the figure is the whole run of 60 us.
     - startup row: 1.23 us at worst, pin_error_mv 0.53 at worst (ss_hot). tests/test_startup.py with the stuck-pin and stuck-bias cases in tests/cases/.
   * - RV2
     - medium
     - The start-up bench held the 100 kOhm load at a fixed 0.9 V while vdd ramped, so the pin back-drove vdd through the PMOS clamp.
     - 200 kOhm to vdd and 200 kOhm to ground on each load copy.
     - startup row at five corners, 1.14 us to 1.23 us.
   * - RV3
     - low
     - The folding sinks carry exactly the tail current, so a fully steered pair turns one NMOS cascode off, while the comment said the opposite.
     - The comment now says so. The sinks were not enlarged, since the noise row has 2.9 nV/rtHz of margin at 85 C and more sink current would also cut the headroom of the PMOS cascode above n1 (RV5).
     - spice/first_stage.spice; step row at every corner.
   * - RV4
     - medium
     - The rising edge into 150 pF overshoots by 42 mV to 89 mV, and no figure printed it.
     - The step bench prints the overshoot of each edge and load, the worst in mV and as a share of the edge. No change of the circuit was made in this round.
     - step bench: 40.6 mV (8.1%) at ss_cold to 88.7 mV (17.8%) at ff_hot, rising edge, 150 pF. tests/test_step.py.
   * - RV5
     - low
     - The tightest headroom, the Vsd of the PMOS cascode above n1, was not printed.
     - The idle bench prints pcas2_vsd_v (pm2 minus n1) and nd1_v at the three input levels.
     - idle bench, dev runs of ``signoff sim ... idle``: pcas2_vsd_v 0.413 V to 0.419 V at tt and 0.218 V to 0.224 V at ff_hot, nd1_v 0.762 V to 0.782 V at tt and 1.059 V to 1.080 V at ff_hot.
   * - RV6
     - low
     - loop_post.py printed its errors on stdout, and the pending list quoted a figure from another run than the README's.
     - Every post script reports through waveform.report_lines, with the error on stderr, exit status 1 and no figure. The pending list quotes the run of the README, section 1.
     - tests/test_loopgain.py (a garbled dump fails with nothing on stdout); signoff/pending.
