=============================
scopebuffer design review
=============================

1. Findings
===========

The plan was reviewed by reading only, against the specification, before any circuit was drawn. The findings DR1 to DR7 were fixed in the plan. A second reading of the plan later gave the cases R1 to R4, and each was checked by the shortest simulation that could show it. A review of the whole circuit at its first landing gave RV1 to RV6, and a review of the extracted design and of the plan beyond the specification gave RV7 to RV12 and B1 to B4. B1 concerns the off and unbuffered modes, which were built after the review and are covered by their own benches and rows. A review of the retuned design with its modes and of the plan for the drawn macro gave RV13 to RV15 and M1 to M5. M3 and M4 concern the top cell, which is now drawn. A review of the drawn macro and of the plan for a quiet, integrable macro gave RV16 to RV18 and L1 to L5. L3 to L5 concern the low-power mode, which is not built yet, and are left out of the table until it is. A reading of the datasheet against runs at ss with 1.98 V and with mismatch gave RV19. The table below gives each finding with its severity, the fix or the reason for none, and the bench, row or test that covers it.

The entries DR1 to B4 quote the whole run at commit 14d7f8a, in which every bench simulated the extracted core with the bias tree, mode_ctrl and the pad network as schematics. The entries RV13 to M5 quote the whole run at commit b154e38, in which every bench simulated all four drawn blocks from their extractions, and the entries RV16 to L2 the whole run named in the README, section 1. "Dev run" marks a single ``signoff sim`` or ``make`` run outside CI, named where it is quoted.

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
     - idle bench at tt: second-stage tail 0.384 V to 0.385 V; n1 within 1.5 mV of vref2. phase_margin row: 57.92 deg at ff_hot, 150 pF.
   * - DR2
     - high
     - An 80 um² lvt pair alone gives 1.72 mV of offset sigma, and one 30-seed run in five would fail 2 mV.
     - Pair of four 90/1 units a side (360 um²), folding sinks of 144 um², PMOS mirror of 80 um², all drawn in common centroid (R3).
     - offset_sigma row, 30 seeds at tt: 0.893 mV on the extraction (1.009 mV in the whole run at commit fb7ad8c, with every sample different). The model's table of offset terms at tt: pair 0.81 mV, PMOS mirror 0.73 mV (5/4 a side since B4), folding sinks 0.24 mV, the rest under 0.08 mV, 1.12 mV in all (1.04 mV to 1.25 mV over the corners).
   * - DR3
     - high
     - At in = 0.75 V and ss_cold the first-stage tail is left 0.13 V to 0.18 V. At in = 0.15 V and ff_hot the folding nodes must stay below 0.33 V while low-noise sinks need more.
     - Pair well on vdd, tail at Vdsat 0.11 V, cascode bias set so the folding nodes sit one sink Vdsat plus 0.07 V up. Loop and noise benches run at 0.15 V, 0.45 V and 0.75 V.
     - idle bench at three levels: first-stage tail 0.545 V at tt, in = 0.75 V (0.222 V at ss_cold), pair 0.381 V at tt, in = 0.15 V (0.193 V at ff_hot), folding node 0.374 V to 0.378 V at tt. The ss_cold and ff_hot figures come from the dev run ``signoff sim signoff/scopebuffer.toml idle --corner ss_cold,ff_hot`` on the design of commit fb7ad8c, with the holds on n1 and nd1 at L = 0.35 um.
   * - DR4
     - medium
     - The gain margin rests on the Rs·CL zero. With CL straight on out the plan expected only 4 dB to 8 dB.
     - Rs is in every loop bench through pad_network (80 Ohm, 70 Ohm since B1, 68 Ohm drawn at 14/19.6 with its heads since M2), and a res_generic_po Rs of 80 Ohm (w = 4 um, l = 6.73 um) in the core-alone bench.
     - gain_margin row: 23.0 dB at tt and 21.4 dB at ff_hot into 20 pF, 25.1 dB and 22.8 dB into 150 pF. core_phase_margin row in ``signoff/core.toml``: 58.6 deg at ff_hot, 150 pF. The model gives C2 at n2 of 60.6 fF to 66.7 fF with the extracted wiring. With Rs cut, dev run ``make cm2-sweep CORNER=tt`` before the modes were added: 14.0 dB at 150 pF, so the margin does not hang on Rs alone in this circuit.
   * - DR5
     - high
     - The paper's equation 33 puts the phase margin 5 to 9 degrees high, so a model built on it misses the model row.
     - The model's margin is to come from a nodal small-signal solve, with equation 33 printed beside it.
     - model_pm row: 0.41 deg to 0.74 deg at the five corners, worst at ff_hot (model 58.86 deg, transistors 58.11 deg, in = 0.15 V, 150 pF). Equation 33, printed beside it, gives 82.4 deg to 84.3 deg over the corners and levels. tests/test_model.py solves a two-pole loop whose margin has a closed form to within 0.05 deg.
   * - DR6
     - medium
     - gm1 = 150 uS does not come from an 80/1 pair at 7.5 uA, and gm2 = 250 uS at 10 uA is beyond weak inversion at 85 C.
     - Pair of 360/1 a side at 18 uA of tail (gm1 near 180 uS at tt), second-stage tail of 31 uA, 40 uA since the retune for 3 MHz (RV7).
     - gbw row: 3.91 MHz at tt, 3.18 MHz at ss_hot, 150 pF. The model at in = 0.45 V gives gm1 of 161 uS at ss_hot to 208 uS at ff_cold and gm2 of 247 uS at ss_hot to 339 uS at ff_cold.
   * - DR7
     - medium
     - A 100 Ohm Rs of res_generic_po reaches 122 Ohm at res high and 85 C, and the 8.4 uA load drops 1.02 mV.
     - Rs of 80 Ohm nominal (w = 4 um, l = 6.73 um), shortened to 70 Ohm (l = 5.75 um) when the output switch was added in series (B1), and drawn as 1.4 squares of 14 um by 19.6 um whose two heads add 1.5 Ohm to 5.2 Ohm (M2).
     - transfer_offset row, no mismatch: 0.397 mV at tt and in = 0.45 V, of which the drop of the 4.5 uA load across the model's 73.4 Ohm of Rs and switch is 0.33 mV, and 0.295 mV to 0.574 mV over the corners. The model gives Rs with the output switch of 59.0 Ohm (ff_cold, 0.15 V) to 103.7 Ohm (ss_hot, 0.75 V) and an Rs drop at 0.15 V of 0.50 mV to 0.61 mV.
   * - R1
     - high
     - With gmt as the mirror's output cascode and kt = 2, Cm2 was to carry no current and give the inner loop no damping.
     - The mirror now drains straight into n2. gmt is a common-gate NMOS from nt into n2 with its own 10 uA sink under nt, and a matching 10 uA PMOS source into n2.
     - Dev runs at tt, 150 pF, on the schematic of the time. Before the change, raising Cm2 from 2 fF to 1.2 pF lowered the gain margin from 27.3 dB to 23.5 dB. After it, ``make cm2-sweep`` gave 27.6, 29.2 and 31.7 dB for 2 fF, 1.2 pF and 2.45 pF (design notes, section 3). On the retuned, extracted core before the modes were added it gave 23.3, 25.8 and 26.7 dB.
   * - R2
     - medium
     - An inner loop pushed unstable at 20 pF can lift the phase through +180 deg, so a search for -180 deg finds no crossing and both margin rows pass, while no transient ran at 20 pF.
     - The step and startup benches hold a 20 pF and a 150 pF copy and report the slower, and an edge still moving at the end of its window is reported as unsettled. The gain-margin search counts crossings of every odd multiple of 180 deg, rising or falling.
     - settle row at every corner with both loads (worst 0.594 us at ss_hot). tests/test_loopgain.py holds a rising-crossing case with a known margin.
   * - R3
     - medium
     - The plan draws the sinks and both mirrors as interdigitated pairs, whose centroids sit one pitch apart, so a gradient becomes offset that no simulation shows.
     - Rule for the layout: the input pair, the folding sinks, the PMOS mirror and the second-stage mirror are common-centroid arrays with dummies, and the layout script checks that the centroids of each pair coincide.
     - ``make gds`` prints the centroids of the five pairs (input pair, folding sinks, PMOS mirror, second-stage pair and mirror), all within 5 nm. tests/test_layout.py: an ABBA row passes and an ABAB row fails by one unit pitch. The fault pair_row_interdigitated in ``signoff/core.toml`` is caught (the script exits with "centroids differ").
   * - R4
     - medium
     - The top cell and core had no feedback wire that a bench could open, so the loop could not be measured on the extracted core.
     - core has separate fb and out pins. scopebuffer_open brings both out and scopebuffer joins them, ahead of Rs.
     - The loop bench opens the loop at fb in scopebuffer_open.
   * - RV1
     - high
     - The start-up figure measured the pin and each bias net against its own final value, so a buffer that powers up into a still but wrong state passed the 20 us row.
     - The pin must end within 2 mV of its input and each bias net within 0.3 mV (the tighter of 1% of its voltage and about 1% of its branch current) of a copy in the same deck that is powered from the start. Otherwise the figure is the whole run of 60 us.
     - startup row: 3.14 us at worst (ss_cold, where the wake timer sets it), pin_error_mv 0.57 at worst (ss_hot). tests/test_startup.py with the stuck-pin and stuck-bias cases in tests/cases/.
   * - RV2
     - medium
     - The start-up bench held the 100 kOhm load at a fixed 0.9 V while vdd ramped, so the pin back-drove vdd through the PMOS clamp.
     - 200 kOhm to vdd and 200 kOhm to ground on each load copy.
     - startup row at five corners, 1.06 us to 3.14 us.
   * - RV3
     - low
     - The folding sinks carry exactly the tail current, so a fully steered pair turns one NMOS cascode off, while the comment said the opposite.
     - The comment now says so. The sinks were not enlarged, since the noise row had 2.9 nV/rtHz of margin at 85 C (3.5 nV/rtHz since the retune) and more sink current would also cut the headroom of the PMOS cascode above n1 (RV5).
     - spice/first_stage.spice; step row at every corner.
   * - RV4
     - medium
     - The rising edge into 150 pF overshoots by 42 mV to 89 mV, and no figure printed it.
     - The step bench prints the overshoot of each edge and load, the worst in mV and as a share of the edge. The retune for 3 MHz added a minimum-current hold on gm3 and a shorter, wider gmf (B3), and the project row overshoot now holds 80 mV at every corner.
     - overshoot row: 37.0 mV (7.4%) at ss_cold to 74.4 mV (14.9%) at ff_hot, rising edge, 150 pF. tests/test_step.py.
   * - RV5
     - low
     - The tightest headroom, the Vsd of the PMOS cascode above n1, was not printed.
     - The idle bench prints pcas2_vsd_v (pm2 minus n1) and nd1_v at the three input levels.
     - idle bench: pcas2_vsd_v 0.361 V to 0.368 V at tt and 0.161 V to 0.168 V at ff_hot, nd1_v 0.773 V to 0.794 V at tt and 1.086 V to 1.108 V at ff_hot. The ff_hot figures come from the dev run of DR3.
   * - RV6
     - low
     - loop_post.py printed its errors on stdout, and the pending list quoted a figure from another run than the README's.
     - Every post script reports through waveform.report_lines, with the error on stderr, exit status 1 and no figure. The pending list quotes the run of the README, section 1.
     - tests/test_loopgain.py (a garbled dump fails with nothing on stdout); signoff/pending.
   * - RV7
     - high
     - The stretch row gbw_3m stood unmet at 1.68 MHz with no attempt recorded.
     - Retuned for 3 MHz in three recorded attempts, each with the model's pole table: second-stage tail at 40 uA, gm3 at 20/0.25, gmf at 220/0.35 and 55 uA, first-stage mirror at 5/4, Cm1 of 5.5 pF, and a minimum-current hold on gm3. A project row gbw_150p now holds 3 MHz as a guarantee.
     - gbw_3m and gbw_150p rows: 3.18 MHz at ss_hot to 5.75 MHz at ff_cold, 150 pF. Design notes, section 8.
   * - RV8
     - medium
     - The datasheet's pin leakage and supply rejection came from dev runs, and no row used the pin and psrr benches.
     - Project rows pin_leakage (85 C, magnitude over 0.15 V to 0.75 V, at most 0.5 nA), psrr_1k (at least 50 dB) and psrr_100k (at least 20 dB) at every corner. The datasheet quotes the whole run.
     - pin_leakage 0.242 nA at worst (ff), with the output switch closed. psrr_1k 59.6 dB and psrr_100k 31.5 dB at worst (ss_hot).
   * - RV9
     - low
     - model/nodal.py reached the loop-gain arithmetic of benches/ by inserting a path at import time.
     - benches, scripts, model and layout are packages. The loop post script, the model and the plots import ``benches.loopgain``, and pytest.ini puts the project's root on the path, so no file edits sys.path.
     - pytest: tests/test_loopgain.py and tests/test_model.py import the shared code as a package.
   * - RV10
     - low
     - The model stopped with a traceback, not its own error, when SIGNOFF_DIR named a file.
     - The model bench checks each input first (run folder, header, netlist, corner, supply and temperature, ngspice, the operating point's devices) and gives one error line on stderr and exit status 1.
     - tests/test_model_inputs.py, a case each, with inputs in tests/cases/.
   * - RV11
     - low
     - The core's bounding box was about half empty, because every row was flush right against the channel.
     - Rows of one well stand side by side in tiers, the MIM array sits beside the channel in as many columns as keep the box smallest, and the script reads every size from the schematic. Cm1 is six units so that the array fills the core's height.
     - core.area_um2: 20,390 um² with the off-mode hold switches (19,882 um² before them), from 34,780 um². tests/test_layout.py (box fill above 45%, a retuned schematic drawn with no edit).
   * - RV12
     - medium
     - No figure gave the DC transfer error over the input range.
     - A transfer bench sweeps in from 0.15 V to 0.75 V with the pin loaded by 100 kOhm to vdd/2 and fits a least-squares line through pin minus in. Project rows transfer_offset, gain_error and inl at every corner.
     - transfer_offset 0.295 mV to 0.574 mV, gain_error -806 ppm to -579 ppm, inl 11.9 uV at worst (ss_hot). tests/test_transfer.py with known answers and bad-data cases.
   * - B1
     - high
     - The off mode holds n1 at vdd, which charges Cm1 to vdd minus out, so at wake the inner loops drag out far below in. A pin joined to the core at once follows out down.
     - An lvt output switch from out to x with a soft switch of one to a few kOhm ahead of it, so the pin is joined first through the soft switch and fully only once it is at the core's level. A wake timer from two MIM ramps charged from zero by bias-tree currents of about 0.3 uA, the soft one on half the capacitance, so the delays track I1/Cm1. Holds on n1, nd1, n2, ib_hold, ibias and the bias tree's PMOS feeder while off. A bypass switch from in to x, driven from the output switch's gate, so the handover is make-before-break. Rs shortened to 70 Ohm to keep Rs plus the closed switch within 55 Ohm to 110 Ohm. Design notes, section 9.
     - wake bench at every corner: wake 6.81 us at worst (ss_cold), wake_excursion 5.70 mV, sleep_excursion 22.9 mV and handover_excursion 21.1 mV at worst (ff_hot), core_margin 1.73 us at least (ff_hot). off rows: off_iq 2.92 nA at tt and 0.601 uA at ff_hot, off_leakage 0.081 nA at tt and 1.80 nA at ff_hot. bypass rows: bypass_resistance 0.524 kOhm (ss_hot), input_current 0.0051 nA (ff_hot). Faults output_switch_pmos_gate (caught by wake_excursion, 372.2 mV at ff_hot) and bypass_on_oswb (caught by input_current, 2130 nA at ss_hot). tests/test_wake.py.
   * - B2
     - high
     - Moving both TCFC poles 1.8 times needs gm2 gm3/C2 3.2 times higher, more than current alone gives.
     - C2 cut with gm3 at L = 0.25 um, a narrower second-stage pair and n2 on met4 (14.4 fF of wiring, 14.9 fF with the off-mode hold switch). Cm1 chosen from the model for 55 deg or more at the fast corners. The product reached 3.6 times at ff_hot.
     - gbw, gbw_3m and phase_margin rows: 3.18 MHz at ss_hot, 57.92 deg at ff_hot and 60.3 deg at ff_cold into 150 pF. The model's pole table at every corner (``make poles``).
   * - B3
     - medium
     - Halving Cm1 doubles the slew, and the rising-edge overshoot was expected to grow.
     - A minimum-current hold on gm3 (an lvt follower into n2, biased by a replica stack at 2.5 uA) and gmf at 220/0.35, so n1 moves less. Each attempt's overshoot is recorded in the design notes, section 8.
     - overshoot row: below the figure of the run before the retune at every corner (tt 52.9 mV against 65.1 mV, ss_cold 37.0 against 40.6, ss_hot 54.8 against 67.8, ff_cold 47.7 against 59.3, ff_hot 74.4 against 88.7).
   * - B4
     - medium
     - The noise budget was already spent, and a shorter mirror L at its width raises its noise.
     - Budget of 27.5 nV/rtHz. Mirror W and L scaled down together to 5/4 a side.
     - noise_100k row: 26.5 nV/rtHz at worst (ss, 85 C). offset_sigma row: 0.893 mV at tt.
   * - RV13
     - medium
     - No bench measured the supply current in the unbuffered mode.
     - The bypass bench's unbuffered copy has its own supply, and the largest current from it over the seven levels is held to the off mode's limits by the project rows bypass_iq_tt (100 nA at tt) and bypass_iq (2 uA).
     - bypass_iq_tt 3.11 nA at tt, bypass_iq 0.613 uA at worst (ff_hot).
   * - RV14
     - high
     - With the pin shorted to a rail while buffered, 6.5 mA to 12.3 mA ran through wiring that no row bounded and that was good for under 1 mA, and Rs of 4 um by 5.75 um would take about 10 mW.
     - A short bench and the project row short_circuit (at most 15 mA). The whole pin path is drawn for 15 mA by the technology LEF's DC densities (M1), and Rs is 14 um by 19.6 um, about a 20 K rise at 15 mA. The datasheet, section 8.3, states the current and why a short may last indefinitely as far as the wiring goes.
     - short_circuit row: 12.66 mA at worst (ff_cold, pin to vss). Fault gm3_width_typo: 31.7 mA at ff_cold, caught. Design notes, section 10.1.
   * - RV15
     - low
     - The two timer MIMs were 35 um and 25 um squares, so the ratio of the delays depended on their perimeters.
     - Both ramps are built from identical 25 um units, one for the soft switch and two for the output switch, drawn as separate instances and checked against the schematic by the layout script.
     - mode_ctrl's own bench: the output switch closes 1.92 to 1.95 times the soft switch's delay. Fault timer_ramps_swapped, caught by LVS. tests/test_mode_ctrl_layout.py.
   * - M1
     - high
     - Inside the drawn core, gm3's and gmf's drains rose through single via1 and via2 cuts and 0.29 um to 0.4 um strips, good for 0.29 mA to 0.84 mA against 12.3 mA.
     - The core script marks each column of gm3 and gmf with its share of 15 mA, draws a met1 strip for it on a widened column where needed, wide met2 tracks with via1 arrays and met3 columns with via2 arrays for out, vdd and vss, prints the tightest item of each kind and exits non-zero where one carries less. The pad network's script does the same for the switches, x, Rs's heads and pad. li1 and licon have no entry, and every li1 run lies under an mcon at each licon row. Every row was rerun on the new extraction.
     - The core's tightest items: a 2.68 um met1 strip at 7.5 mA of 7.5 mA, 5.36 um met2 tracks and 2.21 um met3 columns at 15.0 mA of 15.0 mA, 16 via1 per gmf column at 1.36 mA of 4.64 mA. The pad network's: 0.29 um met2 at 0.36 mA of 0.81 mA, six via2 per column at 1.07 mA of 2.88 mA. tests/test_layout.py and tests/test_pad_network.py. Design notes, sections 10.2 and 10.4.
   * - M2
     - high
     - Rs's contact heads are in no simulation, and about 11 contacts a head would take Rs plus the switch to about 143 Ohm at ss_hot.
     - Two rows of 41 contacts a head (82, in ``spice/rs_heads.spice``, which a test holds equal to the drawn count). The pad network's bench adds 2 rcp1 / 82 at the corner to the simulated body and switch, and the model and the error budget add the same.
     - rs_min and rs_max rows of ``signoff/pad_network.toml``: 59.14 Ohm (ff_cold) to 106.09 Ohm (ss_hot), against 55 Ohm to 110 Ohm. Fault rs_heads_one_row: 111.3 Ohm at ss_hot, caught. The model's rs_ohm: 58.7 Ohm to 105.7 Ohm. Design notes, section 10.3.
   * - M3
     - medium
     - The flat macro's closed-loop margin would mix a method bias with the wiring's effect, and an ideal source breaks the bench rule.
     - ``benches/closed_loop.sp`` drives in through 1 kOhm, takes H from in to the core's out, which the top cell labels out where fb joins it, and computes L = H/(1-H). The same bench gives the project row closed_loop_phase_margin on the four extracted leaves and macro_phase_margin on the flat macro, each at least 51 deg. ``make agreement`` runs it beside the Tian probe at every corner, load and level.
     - closed_loop_phase_margin 57.86 deg and macro_phase_margin 57.78 deg at worst (ff_hot, 150 pF). In the dev run ``make agreement`` the method read 0.44 deg to 0.90 deg above the probe and the macro 0.03 deg to 0.09 deg below the leaves. Fault fb_after_switch: 40.32 deg at ff_hot, caught. Design notes, section 11.4.
   * - M4
     - medium
     - The top cell's wiring could pass over n2, and the mode rows were never run on the drawn top.
     - Every leaf brings its ports to the edge facing the channel, and no wire of the top cell enters a leaf's box, which the layout script checks before it writes the GDS. ``make top-wiring`` prints the capacitance that the top adds to each bias, mode and inner net, and ``make macro-wake`` runs the wake bench on the flat macro at ss_cold and ff_hot.
     - tests/test_scopebuffer_layout.py. Top wiring on n2 0.00 fF, n1 0.17 fF and nt -0.15 fF; ib_soft 7.8 fF (0.62% of its ramp) and ib_timer 9.1 fF (0.36%). Wake on the flat macro 7.67 us (ss_cold) and 6.49 us (ff_hot), core_margin 2.973 us and 2.012 us, within 0.02 us of the leaves. Design notes, sections 11.3 and 11.5.
   * - M5
     - medium
     - Two planned leaf rows could not fail: the bias tree's current ratios and mode_ctrl's delay ratio are fixed by construction.
     - bias_tree's row is the time from run rising until every branch is within 1% of its final current into the core's diode loads, and mode_ctrl's is the soft switch's absolute closing time from a bench current at the timer's value, in a window of 1.9 us to 7.5 us derived from core_margin and the wake row.
     - bias_start 0.251 us to 0.289 us against 0.237 us on the schematic at tt, soft_close 3.20 us to 3.63 us, 8.6% to 13% above the schematic (the schematic figures from dev runs with --schematic), so the drawing moves both. Faults reference_unit_at_end (the bias tree's centroid check) and timer_ramps_swapped, caught.
   * - RV16
     - high
     - At wake, n2 rose with n1 still at vdd, gm3 pulled the isolated out and fb to 0 V in nanoseconds, stail followed and the pair's gates pulled in down: 152 mV to 217 mV behind 1 kOhm at the cold corners on the flat macro, 128 mV at tt in the project's own kick bench on the schematic.
     - stail is held at vss in off mode, so the pair is off while n2 and out move at wake. The first-stage tail's gate sits behind a 1 MOhm lvt PMOS, so the tail comes up after the folding sinks. The bypass switch is driven from a fast copy of the output switch's command and the output switch's gate drivers are slow, so the bypass opens before the output switch conducts and closes as it starts to open. Project row wake_input_kick, at most 10 mV at every corner.
     - Row wake_input_kick: 4.59 mV at worst (ss_cold, byp high, in at 0.75 V, 20 pF), 1.56 mV to 4.59 mV over the 40 runs. Fault osw_drivers_fast (the drivers at logic sizes): caught at 19.0 mV (ff_hot, byp high, in at 0.15 V, 20 pF), 12 of 40 runs outside. Design notes, sections 12.1 and 12.2.
   * - RV17
     - high
     - The abstract's vss was one 7 um by 3 um met3 box under vdd's met4, so no chip grid could reach it, and power was never connected in any run.
     - vdd and vss are 3 um met4 strips along the full height of the left and right edges, each good for 20.4 mA, with a met5 obstruction over the core. ``flow/chip_top.tcl`` places the macro in a 400 um by 450 um die, powers it with pdngen and routes it; its counts are project rows in ``signoff/macro.toml``.
     - Rows chip_pin_access, chip_route_violations, chip_open_nets, chip_power_pins and chip_antenna: 0 each. Fault vss_met3_box (vss back to the old box): caught by chip_power_pins at 1. tests/test_scopebuffer_layout.py holds both supplies on met4 along two sides, wide enough for 15 mA. Design notes, sections 12.3 and 12.4.
   * - RV18
     - low
     - The pending list carried the closed-loop method's frequency agreement as if it bounded something.
     - The plan now says that the agreement bounds nothing, and the entry left the pending list.
     - signoff/pending.
   * - L1
     - high
     - With byp high the 100 kOhm load's current through the source moves in by about 8 mV for good at the handover, which a kick measured from the pre-edge mean would count.
     - The kick is the departure beyond the span between in's mean before each en edge and its mean at the end of the edge's window, after the last switch event.
     - ``benches/kick.sp``. Design notes, section 12.2.
   * - L2
     - high
     - A 1 ns step only after the en edges would miss the soft switch and the output switch closing.
     - The step is held to 1 ns over the whole run, and the deck prints the longest step in the 0.5 us after every crossing of en, run, osw_soft, osw and bsw and gives no figure above 1 ns. Dev runs at 0.5 ns moved the worst figure by 0.105 mV.
     - kick_step_ns of the kick bench. Design notes, section 12.2.
   * - RV19
     - low
     - The datasheet called the Verilog model's wake delays a late bound, yet ss at 1.98 V and mismatch close the switches later.
     - The datasheet names them nominal and sends logic to the wake row's 20 us.
     - Datasheet, section 13.5.
