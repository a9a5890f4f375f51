* scopebuffer pad network series resistance in buffered mode

* ==============================================================================
* pad_rs.sp   Rs with its heads plus the closed output switch
* ==============================================================================

.include $ROOT/spice/pad_network.spice
.include $ROOT/spice/rs_heads.spice

VDD    vdd    0       {vdd}

* buffered: output and soft switches closed, bypass open
* out stands in for the core at each level, and the pin draws a test current
* of the size of the load's at 0.15 V.
VOUT   out    0       0.45
ITEST  pad    0       10u
VSRC   src    0       0.45
RIN    src    in      1k
XPAD   out    pad     in vdd 0 vdd vdd 0 0 pad_network

* kit values of the heads at this corner
* The contacts are in no simulation, so each head is taken as rcp1 over its
* contact count.
VRCP   rcp    0       {rcp1}
VHEADS heads  0       {rs_head_contacts}

.control
set num_threads=1

* The drop is under 1 mV, so the tolerance is tightened for this run.
option reltol=1e-6
save v(out) v(pad) v(xpad.x) i(vout) v(rcp) v(heads)

dc vout 0.15 0.75 50m
let current     = -i(vout)
let heads_ohm   = 2 * v(rcp) / v(heads)
let switch_ohm  = (v(out) - v(xpad.x)) / current
let body_ohm    = (v(xpad.x) - v(pad)) / current
let total_ohm   = switch_ohm + body_ohm + heads_ohm[0]

* A current far from the test current means the source did not drive the pin.
if vecmax(abs(current - 10u)) > 0.1u
  echo "error: the current through the switch is not the test current"
else
  let rcp1_ohm     = v(rcp)[0]
  let contacts     = v(heads)[0]
  let heads_total  = heads_ohm[0]
  let switch_min   = vecmin(switch_ohm)
  let switch_max   = vecmax(switch_ohm)
  let body_min     = vecmin(body_ohm)
  let body_max     = vecmax(body_ohm)
  let rs_min       = vecmin(total_ohm)
  let rs_max       = vecmax(total_ohm)
  echo "rcp1_ohm = $&rcp1_ohm"
  echo "head_contacts = $&contacts"
  echo "heads_ohm = $&heads_total"
  echo "switch_min_ohm = $&switch_min"
  echo "switch_max_ohm = $&switch_max"
  echo "body_min_ohm = $&body_min"
  echo "body_max_ohm = $&body_max"
  let switch_low   = switch_ohm[0]
  let switch_high  = switch_ohm[length(switch_ohm) - 1]
  echo "switch_015_ohm = $&switch_low"
  echo "switch_075_ohm = $&switch_high"
  echo "rs_min_ohm = $&rs_min"
  echo "rs_max_ohm = $&rs_max"
end
.endc

.end
