# scopebuffer

scopebuffer is a low-noise unity-gain output buffer and pad driver for a SKY130 microcontroller. It copies an on-chip DAC or reference voltage of 0.15 V to 0.75 V through an ESD-protected analog pin onto up to 150 pF of board capacitance and 100 kOhm to mid-supply. The amplifier has three gain stages stabilised by Transconductance with Capacitances Feedback Compensation (TCFC) and runs from 1.62 V to 1.98 V on the 1.8 V devices, from -40 C to 85 C, with no trim.

```
              ibias (10 uA in)
                  |
            +-----------+   one bias current for each bias point of the core
            | bias_tree |-------------------------------------------------+
            +-----------+                                                 |
                               Cm1 11.25 pF (n1 -- out)                   |
                 +---------------------||-----------------------+         |
                 |                Cm2 1.2 pF (nt -- out)        |         |
                 |            +--------||-------------------+   |         |
  in ---+ +------+------+     |   second_stage              |   |         |
        | | first_stage |-n1->|   lvt PMOS pair n1 / vref2, |   |         |
  fb ---+ |  PMOS input |     |   NMOS mirror into n2,      |   |         |
  (= out) |  folded     |     |   gmt: common gate nt -> n2 |   |         |
          |  cascode    |     |   with its own sink at nt   |   |         |
          +------+------+     +-------------n2--------------+   |         |
                 | n1                        |                  |         |
                 |                    +------+-------+          |         |
                 +------------------->| output_stage |---out----+--[Rs 80]--+-- pad
                                      | NMOS gm3 (n2)|                       |
                                      | PMOS gmf (n1)|          gate-off clamps
                                      +--------------+          (pad_network)
```

## 1. Results

The figures below come from one whole run of `signoff run signoff/scopebuffer.toml` on the schematic netlists of bias_tree, core and pad_network, with junction areas and estimated wire loads, at the five corners of the specification. The run was made on 2026-12-24 on the design of the commit "Output stage: gmf and its replica four times wider to cut the rising-edge overshoot". Each figure is the worst over the corners, input levels and loads that the row covers. The core is not drawn yet, so no figure is from an extracted layout.

| row | limit | worst figure | where | source |
|---|---|---|---|---|
| settle_tt, 0.2 V to 0.7 V step to 0.1% | at most 4 us | 0.821 us | tt, 150 pF | schematic |
| settle, every corner, 20 pF and 150 pF | at most 4 us | 0.967 us | ss_hot, 150 pF | schematic |
| phase_margin | at least 50 deg | 60.5 deg | ff_hot, 150 pF | schematic |
| gain_margin | at least 10 dB | 24.9 dB | ff_hot, 150 pF | schematic |
| startup, 10 us supply ramp | at most 20 us | 1.22 us | ff_hot | schematic |
| noise_100k at 85 C | at most 30 nV/rtHz | 26.7 nV/rtHz | ss, 1.62 V, 85 C | schematic |
| dc_gain | at least 90 dB | 106.0 dB | ss_hot | schematic |
| offset_sigma, 30 seeds | at most 2 mV | 1.05 mV | tt | schematic |
| gbw into 150 pF | at least 1.5 MHz | 1.76 MHz | ss_hot | schematic |
| iq | at most 220 uA | 163 uA | tt | schematic |
| model_pm | at most 5 deg | not measured | | the model is not built |
| noise_1k (stretch) | at most 150 nV/rtHz | 97.7 nV/rtHz | ss_cold | schematic |
| gbw_3m (stretch) | at least 3 MHz | 1.76 MHz, missed | ss_hot | schematic |

The verdict of that run is SIGNOFF OPEN: every failure stands in `signoff/pending`, which also lists the parts not built yet (the TCFC model, the drawn core and its configuration, the planted faults).

The next table gives the worst figure of each loop and step row at each corner from the same run. The noise row runs each corner's process and supply at 85 C.

| corner | settle (us) | PM (deg) | GM (dB) | GBW (MHz) | DC gain (dB) | noise at 100 kHz, 85 C (nV/rtHz) |
|---|---|---|---|---|---|---|
| tt, 1.80 V, 27 C | 0.821 | 64.1 | 27.9 | 2.15 | 112.6 | 25.4 |
| ss_cold, 1.62 V, -40 C | 0.810 | 67.8 | 29.2 | 1.86 | 110.3 | 26.7 |
| ss_hot, 1.62 V, 85 C | 0.967 | 65.2 | 27.8 | 1.76 | 106.0 | 26.7 |
| ff_cold, 1.98 V, -40 C | 0.676 | 62.4 | 27.7 | 2.78 | 117.2 | 24.3 |
| ff_hot, 1.98 V, 85 C | 0.771 | 60.5 | 24.9 | 2.43 | 106.3 | 24.3 |

The step and loop gain at tt are plotted below. `make plots` (which needs matplotlib) makes them by running both benches at tt through `signoff sim`.

![step response at tt](doc/plots/step_tt.png)

![loop gain at tt](doc/plots/loop_tt.png)

## 2. Ports

The top cell `scopebuffer` in `spice/scopebuffer.spice` has the ports below. `scopebuffer_open` is the same circuit with the feedback wire left open as the pins `fb` and `out`, for the loop bench only.

| port | type | range | description |
|---|---|---|---|
| vdd | supply | 1.62 V to 1.98 V | analog supply |
| vss | ground | 0 V | ground and substrate |
| in | input | 0.15 V to 0.75 V | DAC or reference voltage |
| ibias | input | 10 uA into the pin | bias current from the chip's bias generator |
| pad | output | 0.15 V to 0.75 V | the analog pin, 20 pF to 150 pF and 100 kOhm to vdd/2 |

## 3. Blocks

Each block is one hand-written SPICE subcircuit under `spice/`. The core (`core.spice`) holds the three stages with Cm1 and Cm2 and has separate `fb` and `out` pins, so that the loop can be opened at the sense point ahead of Rs in the schematic and, later, in the extracted layout.

| block | file | function | current at tt |
|---|---|---|---|
| bias_tree | bias_tree.spice | NMOS reference at ibias and one current per bias point, built from identical 2 um units | 10 uA reference, 32.5 uA of branches |
| first_stage | first_stage.spice | pfet_01v8_lvt pair, four 90/1 units a side, well on vdd; NMOS folding sinks; wide-swing PMOS cascode mirror to n1 | 39 uA |
| second_stage | second_stage.spice | lvt PMOS pair with n1 against vref2; NMOS mirror into n2; gmt as a common-gate NMOS from nt into n2 with a constant sink, Cm2 on nt | 41 uA |
| output_stage | output_stage.spice | NMOS gm3 driven from n2 and pfet_01v8 gmf driven from n1, push-pull | 40 uA (gm3 45 uA with the load) |
| pad_network | pad_network.spice | Rs of 80 Ohm res_generic_po from out to pad, gate-off clamps at pad and out | leakage |

## 4. Use

The project needs `signoff`, the sign-off tool installed on the design machines, together with ngspice, the sky130A kit under `$PDK_ROOT`, Python 3 with numpy and pytest, and make. Only a run whose last line is SIGNOFF PASS is signed off; SIGNOFF OPEN means that every failure is on the pending list.

A fresh machine is set up and runs the main job (the whole sign-off of every configuration in `signoff/`) with

```
make deps signoff
```

and passes the tests (the pending list, the measurement tests and then the whole sign-off) with

```
make deps test
```

`.ci/run` runs the second command. One bench at one corner runs with `make sim BENCH=step CORNER=tt`.

## 5. Benches

Every bench is a plain ngspice deck under `benches/` that includes `spice/scopebuffer.spice`, drives `in` through 1 kOhm with 10 ns edges, feeds ibias from a 10 uA source and loads the pin with the board capacitance and 100 kOhm to vdd/2. Settling, start-up and loop figures are computed by the Python scripts beside the decks, whose known-answer tests are under `tests/`.

| bench | analysis | figures |
|---|---|---|
| step | transient, 0.2 V to 0.7 V and back, 20 pF and 150 pF copies | settle_us (slowest edge and load), each edge, slew |
| loop | AC with a Tian probe at the sense point, in = 0.15 V, 0.45 V, 0.75 V | pm_deg, gm_db, gbw_mhz, dc_gain_db, f180_mhz |
| noise | .noise with a noiseless source resistor, three input levels | en_1k_nv, en_100k_nv |
| offset | op and transient under the kit's mismatch models | vos_mv |
| idle | settled transient at three input levels | iq_ua, headroom voltages of the tails, pair, folding nodes, n1, n2 and nt |
| startup | supply ramp 0 to vdd in 10 us, 20 pF and 150 pF copies | time_us, settling time of each bias net |

## 6. Layout

The core is not drawn yet. When it is, a klayout.db script draws the three stages with Cm1 and Cm2, and Magic and netgen check it before the extracted core replaces the schematic in every bench. The input pair, the folding sinks, the PMOS cascode mirror and the second-stage NMOS mirror must each be a common-centroid array (ABBA or two-dimensional) with dummies at its ends, because an interdigitated ABAB row leaves the two centroids one pitch apart and turns a process gradient into offset that no simulation shows. The script must check that the centroids of the two devices of each pair coincide.

## 7. Documents

`doc/design_review.rst` keeps the table of review findings and how each is covered. `doc/design_notes.rst` records each design failure met so far with its cause and fix.
