* scopebuffer off-mode supply current and pin leakage

* ==============================================================================
* off.sp   Supply current and pin leakage with en and byp low
* ==============================================================================

.include $ROOT/spice/scopebuffer.spice

* Each copy has its own supply, so that each current is read alone.
VMID   mid    0       {vdd/2}

* bias generator left running
VDDB   vddb   0       {vdd}
IBB    0      ibb     10u
VSB    srcb   0       0.45
RSB    srcb   inb     1k
XB     vddb   0       inb ibb padb 0 0 scopebuffer
CLB    padb   0       150p
RLB    padb   mid     100k

* bias generator stopped
VDDZ   vddz   0       {vdd}
IBZ    0      ibz     0
VSZ    srcz   0       0.45
RSZ    srcz   inz     1k
XZ     vddz   0       inz ibz padz 0 0 scopebuffer
CLZ    padz   0       150p
RLZ    padz   mid     100k

* pin swept by the bench
VDDP   vddp   0       {vdd}
IBP    0      ibp     10u
VSP    srcp   0       0.45
RSP    srcp   inp     1k
XP     vddp   0       inp ibp pad 0 0 scopebuffer
VPAD   pad    0       0

* operating-point witness
* At a true DC solution CW sits at 1 V. A transient fallback starts it from
* zero, and with a time constant of 1000 s it stays far below.
VW     wsrc   0       1
RW     wsrc   witness 1g
CW     witness 0      1u

.control
set num_threads=1

* ------------------------------------------------------------------------------
* Supply current
* ------------------------------------------------------------------------------
* The currents are taken only if the witness shows a true DC solution and both
* copies hold the off state. Otherwise no figure is printed and the rows fail.
op
let vtop    = v(vddb)
let osw_b   = v(xb.xopen.osw)
let bsw_b   = v(xb.xopen.bsw)
let n1_b    = v(xb.xopen.xcore.n1)
let n2_b    = v(xb.xopen.xcore.n2)
let ibias_b = v(ibb)
let osw_z   = v(xz.xopen.osw)
let bsw_z   = v(xz.xopen.bsw)
let n1_z    = v(xz.xopen.xcore.n1)
let n2_z    = v(xz.xopen.xcore.n2)
echo "off_n1_v = $&n1_b"
echo "off_n2_v = $&n2_b"
echo "off_ibias_v = $&ibias_b"

let high = vtop - 0.1
if v(witness) > 0.999 & osw_b < 0.1 & bsw_b < 0.1 & n1_b > high & n2_b < 0.1 & ibias_b < 0.1 & osw_z < 0.1 & bsw_z < 0.1 & n1_z > high & n2_z < 0.1
  let iq_bias_na   = -i(vddb) * 1e9
  let iq_nobias_na = -i(vddz) * 1e9
  let off_iq_na    = max(iq_bias_na, iq_nobias_na)
  echo "off_iq_ib10u_na = $&iq_bias_na"
  echo "off_iq_ib0_na = $&iq_nobias_na"
  echo "off_iq_na = $&off_iq_na"
else
  echo "error: the operating point is no true DC solution or not the off state"
end

* ------------------------------------------------------------------------------
* Pin leakage, 0 V to vdd
* ------------------------------------------------------------------------------
* 13 points, since each costs about 0.3 s. The leakage peaks at the two ends.
let vstep = vtop / 12
dc vpad 0 $&vtop $&vstep
let points  = length(v(pad))
let witness_v = vecmin(v(witness))
if points = 13 & witness_v > 0.999
  let leak_na     = abs(i(vpad)) * 1e9
  let off_leak_na = vecmax(leak_na)
  let leak_0_na   = leak_na[0]
  let leak_vdd_na = leak_na[12]
  echo "off_leak_0v_na = $&leak_0_na"
  echo "off_leak_vdd_na = $&leak_vdd_na"
  echo "off_leak_na = $&off_leak_na"
else
  echo "error: the pin sweep has $&points points, witness at $&witness_v V"
end
.endc

.end
