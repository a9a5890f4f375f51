* scopebuffer supply rejection at the pin

* ==============================================================================
* psrr.sp   Supply rejection of the follower into 150 pF
* ==============================================================================

.include $ROOT/spice/scopebuffer.spice

VDD    vdd  0    DC {vdd} AC 1
IBIAS  0    ib   10u

* The load's mid-supply is a separate board supply in this test, so it stays
* at a fixed vdd/2 and carries none of the ripple.
VMID   mid  0    {vdd/2}

VSRC   src  0    0.45
RIN    src  in   1k
XDUT   vdd  0    in ib pad vdd 0 scopebuffer
CL     pad  0    150p
RL     pad  mid  100k

.control
set num_threads=1

save v(vdd) v(pad)
ac dec 20 10 100meg

* rejection in dB, positive where the pin moves less than the supply
let psrr_db = db(v(vdd) / v(pad))
meas ac psrr_1k_db   find psrr_db at=1k
meas ac psrr_100k_db find psrr_db at=100k
meas ac psrr_1m_db   find psrr_db at=1meg

set wr_singlescale
set wr_vecnames
wrdata psrr.dat psrr_db
.endc

.end
