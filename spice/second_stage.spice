* ==============================================================================
* second_stage.spice   Second stage with the TCFC transconductor gmt
* ==============================================================================

.subckt second_stage n1 n2 nt vdd vss stop ib_tail2 ib_ref2 ib_gmt ib_nt

* vref2, a pfet_01v8 replica of gmf at one eleventh of its width and current
XMR    ib_ref2 ib_ref2 vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58

* tail and its diode
XMTD   ib_tail2 ib_tail2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* 40 uA, eight times the diode
XMT    s2 ib_tail2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=1 ad=23.2 as=23.2 pd=160.58 ps=160.58

* lvt pair referenced to vdd, n1 against vref2
* 20 uA a side, near 260 uS each; W = 40 um halves their drain area on n2
XM21   d21 n1 s2 vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
XM22   n2 ib_ref2 s2 vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58

* NMOS mirror, both halves of gm2 straight into n2
XM24   d21 d21 vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XM25   n2  d21 vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* gmt, a common-gate buffer from nt into n2
* It carries only the Cm2 current to n2. As the mirror's cascode it also carried
* half of gm2's signal, and a larger Cm2 then lowered the gain margin.
* 10 uA: gmt near 110 uS, its pole with Cm2 near 14 MHz
XM26   n2 ib_gmt nt vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
* gate bias of gmt, nt one sink Vdsat above vss
XMGD   ib_gmt ib_gmt vss vss sky130_fd_pr__nfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58

* constant current through gmt
* 10 uA sink under nt, four units of its diode
XMSD   ib_nt ib_nt vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSKA  nt ib_nt vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSKB  nt ib_nt vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSKC  nt ib_nt vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSKD  nt ib_nt vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* matching 10 uA into n2; 1.8 times the tail diode, its Vsd being twice the diode's
XMTS   n2 ib_tail2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=18 l=1 ad=5.22 as=5.22 pd=36.58 ps=36.58

* off-mode hold, n2 at vss turns gm3 off
* minimum size, since every femtofarad on n2 lowers the output pole
XMHN2  n2 stop vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends second_stage
