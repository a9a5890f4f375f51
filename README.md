# scopebuffer

scopebuffer is a low-noise unity-gain output buffer and pad driver for a SKY130 microcontroller. It copies an on-chip DAC or reference voltage of 0.15 V to 0.75 V through an ESD-protected analog pin onto up to 150 pF of board capacitance and 100 kOhm to mid-supply. The amplifier has three gain stages stabilised by Transconductance with Capacitances Feedback Compensation (TCFC) and runs from 1.62 V to 1.98 V on the 1.8 V devices, from -40 C to 85 C, with no trim. Two logic inputs select the buffered mode, an off mode with the pin at high impedance, and an unbuffered mode in which the input is switched straight through to the pin.

```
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
```

The macro is drawn and delivered as SPICE, a GDS built by the layout scripts, a LEF abstract, a Verilog model and the flat extracted netlist. It is 218.69 um by 295.04 um (0.0645 mm²), with the blocks placed as below between vdd and vss strips on met4 along the left and right edges, which a chip's met5 grid reaches below the core. Every port lies on the boundary: in and ibias on the left, en and byp on the right, pad at the bottom, and vdd and vss on both sides.

```
  vdd vss                                                           vss vdd   met4 strips, full height
  |   |+---------------------------------------------------------------+|   |
  |   ||  core: three stages, Cm1 and Cm2 (199.7 x 130.8 um)           ||   |  met5 obstructed over the core
  |   ||  ports at its bottom edge                                     ||   |
  |   |+---------------------------------------------------------------+|   |
  |   ||  channel: one met4 track a net, met3 drops; no wire enters a block   |
  |   |+-----------------------------+  +------------------------------+|   |
  in -||  bias_tree (69.2 x 38.7 um)  |  |                              ||- en
  ibias|+-----------------------------+  |  mode_ctrl (82.1 x 106.8 um) ||- byp
  |   ||  pad_network (59.2 x 55.2 um)|  |  logic and wake timer MIMs   ||   |
  |   |+--------------+--------------+  +------------------------------+|   |
  |   |               |                                                 |   |
                     pad
```

The datasheet, `doc/datasheet.rst`, gives the electrical characteristics with minimum, typical and maximum over the corners, the typical curves, the error budget, the pad network, the modes, the area and the supply current by block.

## 1. Results

The figures below come from one run of `.ci/run` on a clean clone, with ../shared beside it and an empty HOME, on 2026-12-25, on the design of commit 0b2635f ("Kick bench: one copy a run, byp and the input level as the row's parameters, and KLU for the transient"). The whole macro is drawn by the scripts in `layout/`: the core, the bias tree, mode_ctrl, the pad network and the top cell that joins them. Each passed DRC in KLayout and Magic and LVS in netgen. Every bench of `signoff/scopebuffer.toml` simulated the four blocks' Magic extractions (capacitance only), and `signoff/macro.toml` simulated the whole macro extracted flat and ran the chip-side OpenROAD flow on the committed LEF. Each figure is the worst over the five corners of the specification, the input levels and the loads that the row covers. All six configurations ended in SIGNOFF PASS, and the whole CI run, with its 463 tests and one listed expected failure, took 1,039 s on 8 cores. The run before it, at commit caef9fe with the kick bench's four copies in one deck, gave the same figure for every other row of every configuration and took 2,699 s (design notes, section 12.2).

| row | limit | worst figure | margin | where | source |
|---|---|---|---|---|---|
| settle_tt, 0.2 V to 0.7 V step to 0.1% | at most 4 us | 0.510 us | 3.49 us | tt | extracted |
| settle, every corner, 20 pF and 150 pF | at most 4 us | 0.616 us | 3.38 us | ss_hot | extracted |
| phase_margin | at least 50 deg | 56.98 deg | 6.98 deg | ff_hot, 150 pF | extracted |
| gain_margin | at least 10 dB | 21.09 dB | 11.09 dB | ff_hot, 20 pF | extracted |
| startup, 10 us supply ramp | at most 20 us | 4.00 us | 16.0 us | ss_cold | extracted |
| noise_100k at 85 C | at most 30 nV/rtHz | 26.6 nV/rtHz | 3.4 nV/rtHz | ss, 1.62 V, 85 C | extracted |
| dc_gain | at least 90 dB | 98.7 dB | 8.7 dB | ff_hot | extracted |
| offset_sigma, 30 seeds | at most 2 mV | 0.598 mV | 1.40 mV | tt | extracted |
| gbw into 150 pF | at least 1.5 MHz | 3.18 MHz | 1.68 MHz | ss_hot | extracted |
| iq | at most 220 uA | 194.7 uA | 25.3 uA | tt | extracted |
| core_phase_margin, core alone | at least 50 deg | 57.79 deg | 7.79 deg | ff_hot, 150 pF | extracted core |
| model_pm | at most 5 deg | 0.751 deg | 4.25 deg | ff_hot | model against extracted |
| noise_1k (stretch) | at most 150 nV/rtHz | 101.5 nV/rtHz | 48.5 nV/rtHz | ss_cold | extracted |
| gbw_3m (stretch) | at least 3 MHz | 3.18 MHz | 0.18 MHz | ss_hot | extracted |

The project's own rows hold what the datasheet guarantees beyond the specification, at every corner of the same run. Those of `signoff/scopebuffer.toml` judge the whole buffer on its four extracted blocks, each drawn leaf has one row on the block alone in its own configuration, and `signoff/macro.toml` holds the flat macro's phase margin and the counts of the chip-side flow.

| project row | limit | worst figure | where |
|---|---|---|---|
| gbw_150p, unity-gain frequency into 150 pF | at least 3 MHz | 3.18 MHz | ss_hot |
| overshoot, largest step edge | at most 80 mV | 69.76 mV | ff_hot, rising into 150 pF |
| closed_loop_phase_margin, closed-loop method on the four blocks | at least 51 deg | 57.77 deg | ff_hot, 150 pF |
| macro_phase_margin (flat macro), the same method | at least 51 deg | 57.68 deg | ff_hot, 150 pF |
| pin_leakage at 85 C | at most 0.5 nA | 0.295 nA | ff |
| psrr_1k | at least 50 dB | 59.58 dB | ss_hot |
| psrr_100k | at least 20 dB | 31.7 dB | ss_hot |
| transfer_offset at 0.45 V, no mismatch | -0.5 mV to 1.5 mV | 0.285 mV to 0.562 mV | ff_cold, ss_hot |
| gain_error | -1500 ppm to 0 | -772 ppm to -560 ppm | ss_hot, ff_cold |
| inl | at most 50 uV | 11.9 uV | ss_hot |
| short_circuit, pin shorted to vss or vdd while buffered | at most 15 mA | 12.66 mA | ff_cold, pin to vss |
| off_iq_tt, supply current in off mode | at most 100 nA at tt | 2.90 nA | tt |
| off_iq | at most 2 uA | 0.506 uA | ff_hot |
| off_leakage_tt, pin current in off mode, 0 V to vdd | at most 1 nA at tt | 0.125 nA | tt |
| off_leakage | at most 20 nA | 1.81 nA | ff_hot |
| bypass_resistance, in to x | at most 1 kOhm | 0.524 kOhm | ss_hot |
| input_current while buffered | at most 0.1 nA | 0.0057 nA | ff_hot |
| bypass_iq_tt, supply current in the unbuffered mode | at most 100 nA at tt | 3.24 nA | tt |
| bypass_iq | at most 2 uA | 0.558 uA | ff_hot |
| wake, en rising to the pin within 0.1% | at most 20 us | 7.711 us | ss_cold |
| wake_excursion | at most 50 mV | 2.33 mV | ss_hot |
| sleep_excursion | at most 50 mV | 3.76 mV | ff_cold |
| handover_excursion | at most 50 mV | 5.68 mV | ss_hot |
| core_margin | at least 0.5 us | 1.450 us | ss_cold |
| wake_input_kick, in behind 1 kOhm through a wake and a sleep | at most 10 mV | 4.59 mV | ss_cold, byp high, in at 0.75 V, 20 pF |
| bias_start (bias_tree alone), run rising to every branch within 1% | at most 1 us | 0.289 us | ss_hot |
| soft_close (mode_ctrl alone), en rising to the soft switch closing | 1.9 us to 7.5 us | 3.21 us to 3.65 us | ff_cold, ss_cold |
| rs_min and rs_max (pad_network alone), Rs with both heads and the closed switch | 55 Ohm to 110 Ohm | 59.1 Ohm to 106.1 Ohm | ff_cold, ss_hot |
| chip_pin_access (macro), macro signal pins without an access point | at most 0 | 0 | chip-side flow |
| chip_route_violations (macro), violations after detailed routing | at most 0 | 0 | chip-side flow |
| chip_open_nets (macro), signal and power nets left open | at most 0 | 0 | chip-side flow |
| chip_power_pins (macro), macro supply pins that the grid does not reach | at most 0 | 0 | chip-side flow |
| chip_antenna (macro), antenna violations on nets that reach a macro pin | at most 0 | 0 | chip-side flow |

The chip-side flow does not depend on the corner, and signoff ran it at each of the five corners with the same counts.

Every row of every configuration is met. `signoff/pending` holds no row of a configuration, only a find outside the project's files and a listed miss of the project's own tests. The find is a looseness of signoff's lef check, for which a test of the committed LEF stands in. The miss is the core's fill test, which holds the core's rings, MIMs and wide met2 to 45% of its box and reads 43.7% since the tail's gate resistor and stail's off-mode hold were drawn; the test is marked as an expected failure and fails CI if it passes. Thirteen faults are injected, and each is caught. The next table gives each with the figure that caught it in the same run.

| fault | configuration | slip | caught by |
|---|---|---|---|
| cascode_on_wrong_fold | core | the n1-side NMOS cascode drawn with its source on f1 | LVS, unmatched nets f1 and f2 |
| pair_row_interdigitated | core | an input-pair row drawn interdigitated, not common-centroid | the layout script, "centroids differ" |
| reference_unit_at_end | bias_tree | a reference unit drawn in the array's end slot | the layout script, "centroids differ" |
| timer_ramps_swapped | mode_ctrl | the single timer unit drawn on the main ramp and the pair on the soft ramp | LVS, the MIM areas differ |
| rs_heads_one_row | pad_network | Rs's heads drawn with one row of contacts | rs_max, 111.3 Ohm at ss_hot |
| tail_width_halved | scopebuffer | the first-stage tail typed at half its width | noise_100k, 54.7 nV/rtHz at ss, 85 C (15 of 15 values outside) |
| cm1_two_units | scopebuffer | Cm1 drawn from two of its six units | phase_margin, 29.94 deg at ff_hot, 150 pF (25 of 30 outside) |
| gm3_width_typo | scopebuffer | gm3 typed ten times too wide | short_circuit, 31.7 mA at ff_cold (5 of 5 outside) |
| output_switch_pmos_gate | scopebuffer | the oswb inverter driven from osw0, so the switch's PMOS half is gated in phase with its NMOS | wake_excursion, 349 mV at ff_hot (5 of 5 outside) |
| bypass_on_oswb | scopebuffer | the bypass decoder driven from oswb, not osw | input_current, 2130 nA at ss_hot (5 of 5 outside) |
| osw_drivers_fast | scopebuffer | the output switch's gate drivers typed at the sizes of the other logic drivers | wake_input_kick, 19.0 mV at ff_hot, byp high, in at 0.15 V, 20 pF (12 of 40 outside) |
| fb_after_switch | macro | fb joined at the pad, after the output switch and Rs, in the top cell | macro_phase_margin, 40.14 deg at ff_hot, 150 pF (15 of 30 outside) |
| vss_met3_box | macro | the abstract's vss drawn back to one met3 box under vdd's met4 | chip_power_pins, 1 at every corner |

The next table gives the worst figure of each loop and step row at each corner from the same run. The noise row runs each corner's process and supply at 85 C. The overshoot is that of the rising edge into 150 pF, past its final value.

| corner | settle (us) | overshoot (mV) | PM (deg) | GM (dB) | GBW (MHz) | DC gain (dB) | noise at 100 kHz, 85 C (nV/rtHz) | model PM error (deg) |
|---|---|---|---|---|---|---|---|---|
| tt, 1.80 V, 27 C | 0.510 | 51.2 | 61.2 | 22.7 | 3.91 | 108.2 | 25.1 | 0.57 |
| ss_cold, 1.62 V, -40 C | 0.551 | 33.2 | 65.2 | 24.3 | 3.35 | 107.6 | 26.6 | 0.42 |
| ss_hot, 1.62 V, 85 C | 0.616 | 53.4 | 62.2 | 23.1 | 3.18 | 101.8 | 26.6 | 0.49 |
| ff_cold, 1.98 V, -40 C | 0.407 | 45.5 | 59.3 | 22.4 | 5.09 | 111.8 | 23.9 | 0.68 |
| ff_hot, 1.98 V, 85 C | 0.448 | 69.76 | 56.98 | 21.1 | 4.45 | 98.7 | 23.9 | 0.75 |

Against the whole run at commit b154e38, before the quiet wake and the supply strips, the phase margins fell by up to 0.2 deg (57.16 deg to 56.98 deg at ff_hot into 150 pF), the gain margins by up to 0.3 dB, the rising-edge overshoot at ff_hot fell from 74.95 mV to 69.76 mV, and the slowest settling rose from 0.593 us to 0.616 us (ss_hot). The quiet wake's devices in the first stage (the tail's gate resistor and stail's hold, design notes, section 12.1) are the only changes to the core's circuit between the runs, and n2's wiring is unchanged at 20.9 fF. The same changes lengthened the wake from 7.665 us to 7.711 us and cut core_margin from 1.99 us to 1.45 us, and the slow output-switch edges cut the sleep and handover excursions from 23.9 mV and 21.7 mV to 3.76 mV and 5.68 mV. offset_sigma fell from 1.024 mV to 0.598 mV with the same 30 seeds, because the seeds draw every device afresh once the extracted core's devices are numbered differently. In dev runs with 300 seeds the design gave 0.882 mV against 0.960 mV before the quiet wake, so the row's figure is a low draw (design notes, section 12.7).

The step and loop gain at tt are plotted below. `make plots` (which needs matplotlib) makes them, with the noise and supply-rejection curves of the datasheet, by running the benches at tt through `signoff sim`. The plots in `doc/plots/` were made that way on the design of the CI run above, with all four blocks extracted, and their margins and overshoots are those of the run at tt.

![step response at tt](doc/plots/step_tt.png)

![loop gain at tt](doc/plots/loop_tt.png)

## 2. Ports

The top cell `scopebuffer` in `spice/scopebuffer.spice` has the ports below, and the drawn macro places them on its boundary as the datasheet, section 3, gives from the LEF. `scopebuffer_open` is the same circuit with the feedback wire left open as the pins `fb` and `out`, for the loop bench only.

| port | type | range | description |
|---|---|---|---|
| vdd | supply | 1.62 V to 1.98 V | analog supply |
| vss | ground | 0 V | ground and substrate |
| in | input | 0.15 V to 0.75 V | DAC or reference voltage |
| ibias | input | 10 uA into the pin | bias current from the chip's bias generator, held near vss when stopped |
| en | logic input | vss or vdd | high: buffered; low: off or unbuffered, as byp selects |
| byp | logic input | vss or vdd | with en low, high joins in to the pin through the bypass switch and low leaves the pin at high impedance |
| pad | output | 0.15 V to 0.75 V | the analog pin, 20 pF to 150 pF and 100 kOhm to vdd/2 |

## 3. Blocks

Each block is one hand-written SPICE subcircuit under `spice/`. The core (`core.spice`) holds the three stages with Cm1 and Cm2 and has separate `fb` and `out` pins, so that the loop can be opened at the sense point ahead of the output switch and Rs, in the schematic and in the extracted layout.

| block | file | function | current at tt |
|---|---|---|---|
| bias_tree | bias_tree.spice | NMOS reference at ibias and one current per bias point, built from identical 2 um units; two long units feed the wake timer; holds on ibias, the PMOS feeder and ib_hold | 10 uA reference, 35 uA of branches |
| first_stage | first_stage.spice | pfet_01v8_lvt pair, four 90/1 units a side, well on vdd; NMOS folding sinks; wide-swing PMOS cascode mirror (5/4 a side) to n1; the tail's gate behind a 1 MOhm lvt PMOS (0.42/18) so that the tail starts after the sinks; holds on n1, nd1 and stail | 46 uA |
| second_stage | second_stage.spice | lvt PMOS pair with n1 against vref2 at a 40 uA tail; NMOS mirror into n2; gmt as a common-gate NMOS from nt into n2 with a constant sink, Cm2 on nt; hold on n2 | 60 uA |
| output_stage | output_stage.spice | NMOS gm3 (20/0.25) driven from n2 and pfet_01v8 gmf (220/0.35) driven from n1, push-pull; a minimum-current hold on gm3 from its own replica bias (ib_hold) | 55 uA and 2.5 uA of hold bias |
| mode_ctrl | mode_ctrl.spice | static CMOS decoder of en and byp with no clock; wake timer from two ramps of identical 25 um MIM units (one for the soft switch, two for the output switch) charged from zero while en is high; drivers of the soft, output and bypass switches, the output switch's slowed to about 50 ns edges and the bypass switch's taken from a fast copy of the output switch's command; run and stop for the holds | leakage only |
| pad_network | pad_network.spice | lvt output switch (NMOS 280/0.15, PMOS 20/0.35) and soft switch (lvt NMOS 2/0.5) from out to x; lvt NMOS bypass switch (10/0.15) from in to x; Rs of 68 Ohm res_generic_po (w = 14 um, l = 19.6 um, two rows of 41 contacts a head) from x to pad; secondary clamps at x and primary clamps at pad, gates held off | leakage |

In the off mode the holds put n1 and nd1 at vdd, n2, stail and ib_hold at vss, ibias near vss and the bias tree's PMOS feeder at vdd, so every current source of the core is off. The soft switch joins the pin at wake through one to a few kOhm, and the output switch closes only once the pin has reached the core's level (design notes, section 9). The bypass switch opens before the output switch conducts, and the input pair stays off while the core's out moves at wake, so in moves by under 5 mV behind 1 kOhm (design notes, section 12.1). Rs with both contact heads plus the closed switches is 59.1 Ohm to 106.1 Ohm over the corners and 0.15 V to 0.75 V (rows rs_min and rs_max of `signoff/pad_network.toml` in the CI run of section 1), inside the 55 Ohm to 110 Ohm that the loop is designed for. No extraction holds the heads, so the pad network's bench and the model add them from the kit's per-contact resistance and the drawn count in `spice/rs_heads.spice`.

## 4. Use

The project needs `signoff`, the sign-off tool installed on the design machines, together with ngspice, Magic, netgen, KLayout, OpenROAD with the flow scripts' sky130hd platform under `$FLOW_HOME`, Icarus Verilog, the sky130A kit under `$PDK_ROOT`, Python 3 with numpy, scipy, control (python-control), pytest and the klayout module, and make. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is on the pending list.

A fresh machine is set up and runs the main job (the layout, then the whole sign-off of every configuration in `signoff/`) with

```
make deps signoff
```

and passes the tests (the pending list, the measurement and layout tests, then the layout and the whole sign-off) with

```
make deps test
```

`.ci/run` runs the second command and prints its wall time: 1,039 s on 8 cores for the run of section 1 (463 tests and one listed expected failure, six configurations SIGNOFF PASS). `make gds` draws `build/gds/core.gds`, `bias_tree.gds`, `mode_ctrl.gds`, `pad_network.gds` and, from them, the macro `scopebuffer.gds`, and each script prints its matching and current-density checks and exits non-zero where one fails. `make lef` writes the macro's LEF abstract to `build/lef/scopebuffer.lef` with Magic, and `lef/scopebuffer.lef` is its committed copy. `make agreement`, `make top-wiring` and `make macro-wake` repeat the dev runs of the design notes, section 11. `make verilog` runs the Verilog model's testbench in Icarus Verilog with and without the power pins, and `make chip-flow` runs the chip-side OpenROAD flow on the committed LEF. One bench at one corner runs with `make sim BENCH=step CORNER=tt`, and `python3 scripts/layout_png.py` draws the layout pictures from the built GDS.

## 5. Benches

Every bench is a plain ngspice deck under `benches/` that includes `spice/scopebuffer.spice`, drives `in` through 1 kOhm with 10 ns edges, feeds ibias from a 10 uA source and loads the pin with the board capacitance and 100 kOhm to vdd/2. Outside the mode benches (off, bypass and wake) en is tied to vdd and byp to vss. Settling, start-up, loop, transfer and wake figures are computed by the Python scripts beside the decks, whose known-answer tests are under `tests/`. Inner nets of the core are probed by their flat names in the extraction (x1_stail, not x1.stail).

| bench | analysis | figures |
|---|---|---|
| step | transient, 0.2 V to 0.7 V and back, 20 pF and 150 pF copies | settle_us (slowest edge and load), each edge, slew, overshoot of each edge and load (overshoot_mv, overshoot_pct) |
| loop | AC with a Tian probe at the sense point, in = 0.15 V, 0.45 V, 0.75 V | pm_deg, gm_db, gbw_mhz, dc_gain_db, f180_mhz |
| closed_loop | AC on the closed follower, in driven through 1 kOhm, H from in to the core's out (labelled out in the top cell), L = H/(1-H), three levels; also in `signoff/macro.toml` on the flat macro | pm_deg and gbw_mhz only, since L's low-frequency end is set by the input pair's common-mode gain (rows closed_loop_phase_margin and macro_phase_margin) |
| noise | .noise with a noiseless source resistor, three input levels | en_1k_nv, en_100k_nv |
| offset | op and transient under the kit's mismatch models | vos_mv |
| idle | settled transient at three input levels | iq_ua, headroom voltages of the tails, pair, folding nodes, n1, n2, nt, the n1-side PMOS cascode (pcas2_vsd_v) and nd1 |
| startup | supply ramp 0 to vdd in 10 us, 20 pF and 150 pF copies, load split 200 kOhm to vdd and 200 kOhm to ground | time_us, settling time of each bias net, pin_error_mv against v(in), bias_error_mv against a copy on a fixed supply |
| core_loop | the core alone in `signoff/core.toml`: bias from bench currents, Tian probe at fb, res_generic_po Rs (w = 4 um, l = 6.73 um) to the load | pm_deg and the other loop figures |
| model | command bench, `python3 -m model.bench` (section 7) | pm_error_deg, the model's and the transistors' margins, stage parameters, noise and offset terms, error budget, supply current by block |
| pin | the pad network alone with the output switch closed and the bypass switch open, pin swept 0.15 V to 0.75 V, AC at 0.45 V | leak_na, the largest magnitude over the sweep (row pin_leakage, run at 85 C), the leakage at three levels, pin_cap_pf |
| psrr | AC on vdd, follower into 150 pF, the load's mid-supply held fixed | psrr_1k_db (row psrr_1k), psrr_100k_db (row psrr_100k), psrr_1m_db |
| transfer | .dc sweep of in from 0.15 V to 0.75 V in 20 mV steps, 150 pF and 100 kOhm to vdd/2 | offset_mv at 0.45 V (row transfer_offset), gain_error_ppm (row gain_error) and inl_uv (row inl), from a least-squares line through pin minus in |
| off | op with en and byp low, one copy with the bias generator's 10 uA present and one with it at 0, each pin on 150 pF and 100 kOhm; .dc sweep of a third copy's pin from 0 V to vdd in 13 points | off_iq_na, the larger vdd current of the two copies (rows off_iq_tt and off_iq); off_leak_na, the largest pin current magnitude over the sweep (rows off_leakage_tt and off_leakage); n1, n2 and ibias in the off state |
| bypass | op at seven levels from 0.15 V to 0.75 V, three copies: unbuffered on its own supply, buffered with byp high and buffered with byp low, each pin on 150 pF and 100 kOhm | bypass_level_ohm, the drop from in to x over the current through the 1 kOhm source, at each level; bypass_kohm, the largest (row bypass_resistance); in_leak_na, the largest input current of the buffered copies (row input_current); bypass_iq_na, the largest supply current of the unbuffered copy (rows bypass_iq_tt and bypass_iq) |
| short | op, buffered, one copy with the pin shorted to vss and in at 0.75 V, one with the pin shorted to vdd and in at 0.15 V | short_vss_ma, short_vdd_ma, short_ma, the larger magnitude (row short_circuit), and out in each copy |
| bias_start | the bias tree alone in `signoff/bias_tree.toml`: ibias at 10 uA, run and stop from 10 ns edges through 2 kOhm, each branch through a 0 V source into the core's diode and the gates that it drives | start_us, run rising until every branch is within 1% of its final current (row bias_start) |
| mode_timer | mode_ctrl alone in `signoff/mode_ctrl.toml`: en from a 10 ns edge, both ramps fed at 0.278 uA, the switch gates loaded by the pad network | soft_close_us (row soft_close), switch_close_us, switch_ratio |
| pad_rs | the pad network alone in `signoff/pad_network.toml`: switches closed as when buffered, 10 uA through out to pad at 0.15 V to 0.75 V | body, switch and heads in Ohm, rs_min_ohm and rs_max_ohm (rows rs_min and rs_max), with both heads added as 2 rcp1 / N from `spice/rs_heads.spice` |
| wake | transient of 27 us, en high from 1 us to 22 us with 10 ns edges, eight copies: byp low and high, in = 0.15 V and 0.75 V, 20 pF and 150 pF | wake_us (row wake), wake_excursion_mv, sleep_excursion_mv, handover_excursion_mv and core_margin_us (rows of the same names), and for each copy its wake, core settling, soft-switch closing time and both excursions |
| kick | transient of 15.2 us at steps of at most 1 ns, en high from 0.6 us to 12.2 us, one copy a run with byp low or high, in = 0.15 V or 0.75 V and 20 pF or 150 pF as the row's parameters, in behind 1 kOhm with nothing else on it, on KLU | kick_mv, the largest departure of in beyond its span (row wake_input_kick), kick_rise_mv and kick_fall_mv of each edge, osw_close_us, the output switch's closing time, kick_step_ns, the longest step in the 0.5 us after any crossing of en, run, osw_soft, osw or bsw |
| chip_flow | command bench `python3 -m flow.bench` in `signoff/macro.toml`: OpenROAD places the committed LEF in a 400 um by 450 um die, powers it with pdngen and routes it (`flow/chip_top.tcl`) | pins_no_access, route_violations, open_nets, power_pins_unreached and macro_antenna, each counted from OpenROAD's logs and reports (rows chip_pin_access, chip_route_violations, chip_open_nets, chip_power_pins and chip_antenna) |

The start-up figure is the whole run (60 us, so the row fails) unless each pin ends within 2 mV of its input and each bias net within 0.3 mV of the copy that was powered from the start.

The off bench prints no current unless an operating-point witness shows a true DC solution and both copies hold the off state (output and bypass switches open, n1 at vdd, n2 and ibias at vss). The bypass bench prints bypass_kohm and in_leak_na only if every level has a true DC solution with both buffered pins within 5 mV of in. A bypass switch that stays open reads as 1e15 Ohm, and one that closes while buffered shows as input current.

The wake figures are defined as follows. Every time is counted from en rising through vdd/2. The pin's start, final and end values are its means over the 0.5 us before en rises, the 1 us before en falls and the last 0.5 us of the run, and its band is 0.1% of in over that same 1 us.

| figure | definition |
|---|---|
| wake_us | the pin's last entry into its band around the final value, slowest copy; a pin still outside as en falls counts as the whole 21 us |
| wake_excursion_mv | byp low, en rising: the pin beyond the span from its start to its final value |
| sleep_excursion_mv | byp low, en falling: the pin beyond the span from its final value to vdd/2 |
| handover_excursion_mv | byp high, both edges: the pin beyond the span from its start to its final value, and from its final to its end value |
| core_margin_us | the soft switch's closing (its gate through vdd/2) less the isolated core's last entry into the band, smallest over the copies; the core is judged up to the last sample 10 ns before the gate passes 10% of vdd |
| switch_close_*_us | the soft switch's closing time of each copy |

The deck steps at 20 ns or less and tightens reltol to 1e-4, because the band is only 0.15 mV at 0.15 V.

The kick figure is defined on in itself. Each edge of en is judged from the edge to the end of its window, which is 3 us after the output switch closes at wake and 3 us after en falls at sleep. Its span runs from in's mean over the 0.5 us before the edge to its mean over the last 0.5 us of the window, after the last switch event that the edge causes, so the permanent step of the load current through the source with byp high is not counted. kick_mv is the largest departure of in's maximum or minimum beyond that span, read by ngspice's meas on its own points, over both edges, and the row takes the worst over the eight runs at each corner. The deck prints no kick_mv if any crossing is missing, a window is out of place or a step after a crossing exceeds 1 ns.

The rows of the pin, psrr, transfer, off, bypass, short, wake and kick benches are the project's own, in `signoff/scopebuffer.toml`, and hold at every corner like those of the specification. They cover figures that the datasheet guarantees. The transfer bench has no mismatch, so its offset is the systematic part plus the drop of the load current across Rs and the output switch, and the gain error is mostly that resistance against the 100 kOhm load. Neither sees Rs's contact heads, which the model's error budget adds. Note that under the sign-off's HSPICE-compatible ngspice behaviour every point of a .dc sweep is solved from scratch, which is why the sweep takes 20 mV steps. pin_cap_pf and psrr_1m_db feed no row. The short bench sees the body of Rs without its heads, so it leaves out 1.5 Ohm to 5.2 Ohm of series resistance and its current reads slightly high.

The figures of the mode, kick and short benches in the same run are given below. The off current and leakage are for en and byp low, the unbuffered current for en low and byp high, and the wake and kick figures take the worst copy.

| corner | off_iq (nA) | off_leakage (nA) | bypass_resistance (kOhm) | input_current (nA) | bypass_iq (nA) | wake (us) | wake_excursion (mV) | sleep_excursion (mV) | handover_excursion (mV) | core_margin (us) | wake_input_kick (mV) | short_circuit (mA) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 2.90 | 0.125 | 0.172 | 0.00076 | 3.24 | 6.94 | 0.74 | 1.32 | 4.62 | 2.76 | 3.23 | 9.73 |
| ss_cold | 0.292 | 0.057 | 0.510 | 0.00075 | 0.306 | 7.71 | 1.46 | 3.60 | 4.27 | 1.45 | 4.59 | 6.58 |
| ss_hot | 8.68 | 0.391 | 0.524 | 0.0057 | 9.55 | 7.27 | 2.33 | 0.84 | 5.68 | 2.49 | 2.40 | 7.22 |
| ff_cold | 0.857 | 0.130 | 0.083 | 0.00075 | 0.950 | 6.52 | 0.63 | 3.76 | 4.27 | 2.70 | 4.54 | 12.66 |
| ff_hot | 506 | 1.81 | 0.131 | 0.0057 | 558 | 6.49 | 1.14 | 1.95 | 5.10 | 2.57 | 3.84 | 11.16 |

## 6. Layout

`layout/core.py` draws the core with klayout.db, in 199.7 um by 130.8 um (26,117 um², the area figure of `signoff run signoff/core.toml` in the CI run of section 1), with the drawing functions of `layout/toolkit.py`. It reads every width, length and unit count from `spice/core.spice` and the files that it includes, and draws the nets and the device patterns itself, so LVS still compares two descriptions of the circuit. A device without nf is split into fingers no wider than 10 um (15 um in the input pair), so a retuned schematic needs no edit of the script unless a device is added or moves to another net.

Each stage's devices sit in rows of MOS segments inside their own tap ring. The gm3 hold follower and its replica, on nfet_01v8_lvt, have a row of their own under the lvtn layer. Rows of one well stand side by side in tiers, in the order of the script, as far as the tier's width allows (one to two times the widest row, whichever gives the smallest box), and each run of PMOS tiers lies in one n-well on vdd. Source and drain columns rise in met1 to met2 tracks above their tier, gate bars drop to met2 tracks below it, and each track runs right to its net's met3 column in one channel. Cm1 (top plates on n1) and Cm2 (top plate on nt) share one met3 bottom plate, out, right of the channel, in as many unit columns as keep the bounding box smallest. Cm2's unit sits in the top row near gmt, and the met4 straps run in the gaps between units.

n2 is wired apart from the other nets, because the gain margin rests on its capacitance. Each n2 contact carries a via stack to a met4 line, which runs to a met4 column at the channel's near edge, a blank column from the next. The rows on n2 sit nearest the channel in their tiers, and the NMOS tier on n2 lies directly above the PMOS tier on n2. Its wiring is 20.9 fF in the core's extraction in the run of section 1, summed over the capacitors on n2, up from 14.9 fF before the output wiring was drawn for the short-circuit current.

The off-mode switches are placed beside the nets that they hold. XMHS (stail to vss, gate stop) ends the NMOS cascode row, and the tail's gate resistor XMTF stands between the tail's diode and the tail in their row, its net tg taking a channel column of its own. XMHN2 (n2 to vss, gate stop) ends the NMOS row on n2 at the channel, right of gmt, and its n2 contact joins gmt's met4 line. XMHN1 and XMHND (n1 and nd1 to vdd, gate run) share one diffusion at the end of the PMOS cascode row, which already carries the n1 and nd1 tracks, with their source column on vdd between them. run and stop have channel columns and labels like the other ports. Drawn at L = 0.35 um, the switches added 0.6 fF of wiring to n2, 2.3 fF to n1 and 2.0 fF to nd1. At L = 1 um the extraction of the whole run at commit 14d7f8a had 0.04 fF more on n1 and 0.09 fF more on nd1 than that of commit fb7ad8c.

The pin path (gm3, gmf, out and their vdd and vss) is drawn for the 15 mA of the short_circuit row by the DC current densities of the kit's standard-cell technology LEF. The script marks each column of gm3 and gmf with the current that it carries in a short and gives it a met1 strip for that current, on a widened diffusion column where the strip would crowd its neighbours (gm3's drain column is 5.46 um wide). Each such strip rises to a met2 track as wide as its tier's current needs, with a via1 array across it, and each track ends in a via2 array on a met3 column wide enough for 15 mA. The script prints the narrowest wire and the fewest cuts of each kind with the current that they carry, and exits non-zero where one carries less (design notes, section 10.2).

The matched pairs are drawn as follows.

| matched pair | arrangement | fingers |
|---|---|---|
| input pair XMA / XMB | one row in ABBA and one in BAAB, side by side or stacked as the widths allow, a dummy at each end | each unit of the schematic in an even number of fingers |
| folding sinks XMN1 / XMN2 | ABBA, outer units facing inward, dummies | two a side |
| PMOS mirror XMM1 / XMM2 | ABBA, dummies | two a side |
| second-stage pair XM21 / XM22 | ABBA on one diffusion, dummies | two units a side, each in an even number of fingers |
| second-stage mirror XM24 / XM25 | ABBA, dummies | two a side |

The script computes the centroid of each device of every pair from the gates that it drew, prints both, and exits non-zero where they differ by more than 5 nm. Every finger of 7 um or more keeps the model bin of the schematic's wide device. Magic and netgen check the GDS through `signoff run signoff/core.toml`, and the extraction replaces the schematic core in every bench of `signoff/scopebuffer.toml`. The sign-off run's DRC does not report licon.15 of the kit's KLayout deck (npc enclosing each poly contact by 0.1 um), so `tests/test_poly_contacts.py` checks it in every block and in the macro.

![core layout](doc/plots/core_layout.png)

The bias tree, mode_ctrl and the pad network are drawn by `layout/bias_tree.py`, `layout/mode_ctrl.py` and `layout/pad_network.py`, which import the row, ring, track, channel and MIM functions of `layout/toolkit.py`, as `layout/core.py` does, and place and wire their own devices. Their sizes, from the area figures of their configurations in the same run, are given below.

| block | size | area | matching and checks |
|---|---|---|---|
| core | 199.7 um by 130.8 um | 26,117 um² | common-centroid pairs with dummies, pin path for 15 mA |
| bias_tree | 69.2 um by 38.7 um | 2,679 um² | each mirror family one row of 2/2 units with a dummy at each end, the reference's units spread through it, every branch's centroid checked against the reference's |
| mode_ctrl | 82.1 um by 106.8 um | 8,762 um² | logic in the core's row style, three identical 25 um MIM units (one on the soft ramp, two on the main), their sizes checked against the schematic |
| pad_network | 59.2 um by 55.2 um | 3,267 um² | switches with straps over every column, Rs with two rows of 41 contacts a head, each clamp in a double guard ring, the pin path for 15 mA |

`layout/scopebuffer.py` draws the macro from the four blocks' GDS. The core sits on top, the bias tree over the pad network on the left of the lower row and mode_ctrl on its right. Each block brings its ports to the edge that faces the channel between the core and that row, so no wire of the top cell enters a block, and n1, n2 and nt see no top wiring, which the script checks before it writes the GDS. Each net has one met4 track in the channel, ordered so that no two drops meet, and vdd, vss and out take 3.2 um tracks with via3 arrays for the 15 mA of a short. vdd and vss are 3 um met4 strips along the full height of the left and right edges, vdd outside and vss inside. Where a vdd line crosses a vss strip, the strip is carried under it by a 3 um met3 jumper with a via3 array of 49 cuts at each end. The ports leave in met2 under the strips, and the script prints every item of the short-circuit path from the pin to the strips against 15 mA. A box of the kit's met5 fill-block layer over the core becomes a met5 obstruction in the LEF, so a chip's met5 grid keeps off the core while no met5 is drawn. The macro is 218.69 um by 295.04 um, 64,521 um² (the area figure of `signoff run signoff/macro.toml` in the CI run of section 1), 7.5% over the plan's 0.06 mm², because the quiet wake's devices grew the core and mode_ctrl (design notes, section 12.6). Its flat extraction passes LVS against `spice/scopebuffer.spice`.

![macro layout](doc/plots/scopebuffer_layout.png)

`scripts/layout_png.py` generates the pictures of all four blocks and of the macro from the GDS, and the datasheet, section 10, shows them.

## 7. Model

`model/` is the TCFC error and noise model, on numpy, scipy and python-control. The command bench `python3 -m model.bench` (the bench model of `signoff/scopebuffer.toml`) simulates the follower's operating point and the transistor loop at the corner through `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST`, so the extracted blocks and their wiring enter the model. Rs's contact heads, which no extraction holds, are added as 2 rcp1 / N from the kit's per-contact resistance at the corner and the drawn count in `spice/rs_heads.spice`. It solves the loop nodally from every device's small-signal parameters, the MIMs, the bias tree, the pad network with its closed output switch and the loads, with the mode lines held at AC ground, and prints pm_error_deg, the worse of 20 pF and 150 pF at the three input levels, with the paper's equation 33 beside it. It also prints the named stage parameters (gm1, gm2, gmt, gm3, gmf, kt, the output resistances and node capacitances, and Rs with its contact heads and the output switch), the input-referred noise of each device group, the offset of each matched pair from the kit's mismatch constants, the error budget of a 0.5 V step into 150 pF, and the supply current of each block. At in = 0.45 V into 150 pF it lists every pole and zero of the loop gain that takes phase at the crossover, each with the net that it lives on and the degrees that it takes there, and prints the paper's closed-form pole, zero and phase margin beside them (design notes, section 7). `make poles CORNER=ff_hot` runs the bench at one corner and prints the table from its log.

## 8. Documents

`doc/datasheet.rst` is the datasheet. `doc/design_review.rst` keeps the table of review findings and how each is covered. `doc/design_notes.rst` records each design failure met so far with its cause and fix.
