* ==============================================================================
* pad_network.spice   Output and bypass switches, Rs and pad clamps
* ==============================================================================
* Rs is part of the loop's stability: its zero with the pin load sets the gain
* margin. The loop sees Rs plus the output switch, held between 55 Ohm and
* 110 Ohm.

.subckt pad_network out pad in vdd vss osw_soft osw oswb bsw bswb

* output switch, core out to x
XMON   out  osw  x    vss  sky130_fd_pr__nfet_01v8_lvt w=80 l=0.15 nf=8 ad=23.2 as=23.2 pd=160.58 ps=160.58
XMOP   out  oswb x    vdd  sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 nf=4 ad=11.6 as=11.6 pd=80.58 ps=80.58

* soft switch, a few kOhm ahead of the output switch
* It brings the pin to the core's level at wake. Joining a pin held at vdd/2
* straight to the core pushed out up by the full difference, n1 followed it
* through Cm1 into its clamps, and the pin then fell 50 mV below in.
XMOS   out  osw_soft x   vss  sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Rs, x to the pin
XRS    x    pad  sky130_fd_pr__res_generic_po w=4 l=4.6

* bypass switch, in to x
* It joins x and never the pad, so an ESD current at the pin reaches it only
* through Rs.
XMBN   in   bsw  x    vss  sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMBP   in   bswb x    vdd  sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58

* primary clamps at the pin, gates held off
XMCN   pad  vss  vss  vss  sky130_fd_pr__nfet_01v8 w=40 l=0.5 nf=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMCP   pad  vdd  vdd  vdd  sky130_fd_pr__pfet_01v8 w=80 l=0.5 nf=8 ad=23.2 as=23.2 pd=160.6 ps=160.6

* secondary clamps at x, behind Rs
XMSN   x    vss  vss  vss  sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMSP   x    vdd  vdd  vdd  sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58

.ends pad_network
