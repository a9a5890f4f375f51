* ==============================================================================
* bias_tree.spice   Bias current tree fed by the ibias pin
* ==============================================================================
* Every device is one 2 um by 2 um unit at 2.5 uA. Wider single devices came
* out up to 16% off their ratio from the narrow-width effect, so ratios are
* made by repeating units.

.subckt bias_tree ibias vdd vss run stop ib_tail1 ib_tail2 ib_ref2 ib_pcas ib_sink ib_ncas ib_gmt ib_nt ib_hold ib_soft ib_timer

* reference diode, 10 uA
* L = 2 um keeps the ratios at 0.14 V of overdrive
XMRA   ibias    ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMRB   ibias    ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMRC   ibias    ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMRD   ibias    ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* 5 uA, first-stage tail diode
XMS1A  ib_tail1 ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMS1B  ib_tail1 ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* 5 uA, second-stage tail diode
XMS2A  ib_tail2 ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMS2B  ib_tail2 ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* 5 uA, vref2 replica
XMS3A  ib_ref2  ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMS3B  ib_ref2  ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* 2.5 uA, first-stage PMOS cascode bias
XMS4   ib_pcas  ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* 2.5 uA into the PMOS feeder
XMS5   pfeed    ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* PMOS feeder
* lvt, so that the sources keep 0.5 V of compliance at 1.62 V
XMPF   pfeed    pfeed vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* 5 uA, first-stage sink diode
XMP1A  ib_sink  pfeed vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP1B  ib_sink  pfeed vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* 2.5 uA, first-stage NMOS cascode bias
XMP2   ib_ncas  pfeed vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* 2.5 uA, gate bias of gmt
XMP3   ib_gmt   pfeed vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* 2.5 uA, sink under gmt
XMP4   ib_nt    pfeed vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* 2.5 uA, gm3 hold replica
XMP5   ib_hold  pfeed vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* about 0.3 uA each, the two wake-timer ramps of mode_ctrl
* one unit at eight times its length, since a full unit would need eight times
* the MIM for the same delay
XMP6   ib_timer pfeed vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP7   ib_soft  pfeed vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58

* off-mode holds
* ibias is held near vss and takes the bias generator's 10 uA, so a generator
* left running neither floats the reference nor pushes current into the core.
XMOFF  ibias    stop  vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMOFFP pfeed    run   vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* Left alone, ib_hold settles near 0.37 V and the lvt hold follower then
* carries about 0.3 uA from vdd into n2 at ff_hot.
XMOFFH ib_hold  stop  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends bias_tree
