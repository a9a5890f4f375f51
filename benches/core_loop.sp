* scopebuffer core alone, loop gain at fb by Tian probe

* ==============================================================================
* core_loop.sp   Loop gain of the core alone, bias from bench currents
* ==============================================================================

.include $ROOT/spice/core.spice
.param vin_dc = 0.45

* bias currents at the bias tree's values, 2.5 uA a unit
.subckt core_bias vdd ib_tail1 ib_tail2 ib_ref2 ib_pcas ib_sink ib_ncas ib_gmt ib_nt ib_hold
ITAIL1 ib_tail1 0   5u
ITAIL2 ib_tail2 0   5u
IREF2  ib_ref2  0   5u
IPCAS  ib_pcas  0   2.5u
ISINK  vdd ib_sink  5u
INCAS  vdd ib_ncas  2.5u
IGMT   vdd ib_gmt   2.5u
INT    vdd ib_nt    2.5u
IHOLD  vdd ib_hold  2.5u
.ends core_bias

* Two identical copies share one AC run: copy v takes the voltage injection,
* copy i the current injection.
VDD    vdd 0 {vdd}
VMID   mid 0 {vdd/2}

* copy v
VINV   srcv 0 {vin_dc}
RINV   srcv inv 1k
XBV    vdd tv1 tv2 rv2 pcv snv ncv gtv ntv hv core_bias
XDUTV  inv fbv outv vdd 0 vdd 0 tv1 tv2 rv2 pcv snv ncv gtv ntv hv core
VPRBV  fbv outv DC 0 AC 1
IPRBV  0 fbv DC 0 AC 0
XRSV   outv padv sky130_fd_pr__res_generic_po w=4 l=6.73
CLV    padv 0 {cload}
RLV    padv mid 100k

* copy i
VINI   srci 0 {vin_dc}
RINI   srci ini 1k
XBI    vdd ti1 ti2 ri2 pci sni nci gti nti hi core_bias
XDUTI  ini fbi outi vdd 0 vdd 0 ti1 ti2 ri2 pci sni nci gti nti hi core
VPRBI  fbi outi DC 0 AC 0
IPRBI  0 fbi DC 0 AC 1
XRSI   outi padi sky130_fd_pr__res_generic_po w=4 l=6.73
CLI    padi 0 {cload}
RLI    padi mid 100k

.control
set num_threads=1
foreach level 0.15 0.45 0.75
  alter vinv dc = $level
  alter vini dc = $level
  ac dec 40 1m 1g

  set dumpname = loop_{$level}.dat
  wrdata $dumpname i(vprbv) v(fbv) v(fbi) i(vprbi)
  destroy all
end
.endc

.end
