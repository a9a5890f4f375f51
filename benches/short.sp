* scopebuffer pin shorted to each rail while buffered

* ==============================================================================
* short.sp   Pin current with the pin shorted to vss and to vdd
* ==============================================================================

.include $ROOT/spice/scopebuffer.spice

VDD    vdd    0       {vdd}

* pin shorted to vss, in at the top of its range
IBL    0      ibl     10u
VSL    srcl   0       0.75
RSL    srcl   inl     1k
XL     vdd    0       inl ibl padl vdd 0 scopebuffer
VSHL   padl   0       0

* pin shorted to vdd, in at the bottom of its range
IBH    0      ibh     10u
VSH    srch   0       0.15
RSH    srch   inh     1k
XH     vdd    0       inh ibh padh vdd 0 scopebuffer
VSHH   padh   vdd     0

* operating-point witness
* At a true DC solution CW sits at 1 V. A transient fallback starts it from
* zero, and with a time constant of 1000 s it stays far below.
VW     wsrc   0       1
RW     wsrc   witness 1g
CW     witness 0      1u

.control
set num_threads=1

* Both output switches must be closed, or the copy is not buffered.
op
let osw_l = v(xl.xopen.osw)
let osw_h = v(xh.xopen.osw)
let high  = v(vdd) - 0.1
if v(witness) > 0.999 & osw_l > high & osw_h > high
  let short_vss_ma = i(vshl) * 1e3
  let short_vdd_ma = -i(vshh) * 1e3
  let short_ma     = max(abs(short_vss_ma), abs(short_vdd_ma))
  echo "short_vss_ma = $&short_vss_ma"
  echo "short_vdd_ma = $&short_vdd_ma"
  echo "short_ma = $&short_ma"
  let out_l = v(xl.out)
  let out_h = v(xh.out)
  echo "short_vss_out_v = $&out_l"
  echo "short_vdd_out_v = $&out_h"
else
  echo "error: the operating point is no true DC solution or an output switch is open"
end
.endc

.end
