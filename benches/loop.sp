* scopebuffer loop gain at the sense point by Tian probe

* ==============================================================================
* loop.sp   Loop gain of the follower at the sense point
* ==============================================================================

.include $ROOT/spice/scopebuffer.spice
.param vin_dc = 0.45

* Two identical copies share one AC run: copy v takes the voltage injection,
* copy i the current injection.  The ideal supply keeps them apart.
VDD    vdd 0 {vdd}

* copy v
IBIASV 0 ibv 10u
VINV   srcv 0 {vin_dc}
RINV   srcv inv 1k
XDUTV  vdd 0 inv ibv padv vdd 0 fbv outv scopebuffer_open
VPRBV  fbv outv DC 0 AC 1
IPRBV  0 fbv DC 0 AC 0
CLV    padv 0 {cload}
RLV    padv mid 100k

* copy i
IBIASI 0 ibi 10u
VINI   srci 0 {vin_dc}
RINI   srci ini 1k
XDUTI  vdd 0 ini ibi padi vdd 0 fbi outi scopebuffer_open
VPRBI  fbi outi DC 0 AC 0
IPRBI  0 fbi DC 0 AC 1
CLI    padi 0 {cload}
RLI    padi mid 100k

VMID   mid 0 {vdd/2}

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
