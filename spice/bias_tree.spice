* ==============================================================================
* bias_tree.spice   Bias current tree fed by the ibias pin
* ==============================================================================

.subckt bias_tree ibias vdd vss ib_tail1 ib_tail2 ib_ref2 ib_pcas ib_sink ib_ncas ib_gmt

* reference diode, 10 uA from ibias; L=2 for ratio accuracy at 0.2 V overdrive
XMREF  ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* sinks pulled from PMOS diodes in the core, 2 um of width per 2.5 uA
* 5 uA, first-stage tail diode
XMS1   ib_tail1 ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 5 uA, second-stage tail diode
XMS2   ib_tail2 ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 5 uA, vref2 replica of gmf
XMS3   ib_ref2  ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 2.5 uA, PMOS cascode bias of the first stage
XMS4   ib_pcas  ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 2.5 uA into the PMOS feeder diode below
XMS5   pfeed    ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* PMOS feeder, lvt so that the sources keep 0.5 V of compliance at 1.62 V
XMPF   pfeed pfeed vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* sources pushed into NMOS diodes in the core
* 5 uA, first-stage sink diode
XMP1   ib_sink  pfeed vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 2.5 uA, first-stage NMOS cascode bias
XMP2   ib_ncas  pfeed vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 2.5 uA, gate bias of gmt
XMP3   ib_gmt   pfeed vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends bias_tree
