* ==============================================================================
* pad_network.spice   Output and bypass switches, Rs and pad clamps
* ==============================================================================
* Rs is part of the loop's stability: its zero with the pin load sets the gain
* margin. The loop sees Rs plus the output switch, held between 55 Ohm and
* 110 Ohm.
*
* Multi-finger devices are 10 um fingers with even nf, drain strips on the
* first node (nf/2 of them) and one more source strip, each strip 0.29 um
* long.

.subckt pad_network out pad in vdd vss osw_soft osw oswb bsw

* output switch, core out to x
* 2 Ohm to 18 Ohm over the corners and 0.15 V to 0.75 V, so that Rs sets the
* spread; the worst case is ss at 0.75 V, where the NMOS has 0.87 V of Vgs
XMON   out  osw  x    vss  sky130_fd_pr__nfet_01v8_lvt w=280 l=0.15 nf=28 ad=40.6 as=43.5 pd=288.12 ps=308.7
* The PMOS barely conducts below 0.75 V, so it is kept narrow to spare out.
XMOP   out  oswb x    vdd  sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16

* soft switch, a few kOhm ahead of the output switch
* It brings the pin to the core's level at wake. Joining a pin held at vdd/2
* straight to the core pushed out up by the full difference, n1 followed it
* through Cm1 into its clamps, and the pin then fell 50 mV below in.
XMOS   out  osw_soft x   vss  sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Rs, x to the pin
* 1.4 squares: body 68 Ohm at tt, 56 Ohm at res low and -40 C, 82 Ohm at res
* high and 85 C. Each head holds rs_head_contacts contacts, two rows of 41 at
* 14 um, so both heads add 1.5 Ohm to 5.2 Ohm from rcp1, and the body, heads
* and switch stay about 4 Ohm inside 55 Ohm to 110 Ohm at both ends.
* 14 um wide for the pin shorted while buffered: 15 mA puts about 19 mW in
* the body, which over 274 um2 of poly on 0.4 um of field oxide is a rise of
* about 20 K. At 4 um by 5.75 um, 12.3 mA put 10 mW on 23 um2, over 100 K.
XRS    x    pad  sky130_fd_pr__res_generic_po w=14 l=19.6

* bypass switch, in to x
* It joins x and never the pad, so an ESD current at the pin reaches it only
* through Rs. NMOS alone: an lvt PMOS adds nothing below 0.75 V at ss_cold and
* leaks about 1 uA from x at ff_hot once the pin reaches vdd in off mode.
* 0.52 kOhm at 0.75 V and ss.
XMBN   in   bsw  x    vss  sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58

* primary clamps at the pin, gates held off
XMCN   pad  vss  vss  vss  sky130_fd_pr__nfet_01v8 w=40 l=0.5 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
XMCP   pad  vdd  vdd  vdd  sky130_fd_pr__pfet_01v8 w=80 l=0.5 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9

* secondary clamps at x, behind Rs
XMSN   x    vss  vss  vss  sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMSP   x    vdd  vdd  vdd  sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58

.ends pad_network
