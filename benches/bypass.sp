* scopebuffer bypass switch resistance and input current

* ==============================================================================
* bypass.sp   Bypass resistance and the input's load in each mode
* ==============================================================================

.include $ROOT/spice/scopebuffer.spice

VDD    vdd    0       {vdd}
VMID   mid    0       {vdd/2}

* unbuffered, en low and byp high, on its own supply
VDDU   vddu   0       {vdd}
IBU    0      ibu     10u
VSU    srcu   0       0.45
RSU    srcu   inu     1k
XU     vddu   0       inu ibu padu 0 vddu scopebuffer
CLU    padu   0       150p
RLU    padu   mid     100k

* buffered with byp high
IBH    0      ibh     10u
VSH    srch   0       0.45
RSH    srch   inh     1k
XH     vdd    0       inh ibh padh vdd vdd scopebuffer
CLH    padh   0       150p
RLH    padh   mid     100k

* buffered with byp low
IBL    0      ibl     10u
VSL    srcl   0       0.45
RSL    srcl   inl     1k
XL     vdd    0       inl ibl padl vdd 0 scopebuffer
CLL    padl   0       150p
RLL    padl   mid     100k

* operating-point witness
* At a true DC solution CW sits at 1 V. A transient fallback starts it from
* zero, and with a time constant of 1000 s it stays far below.
VW     wsrc   0       1
RW     wsrc   witness 1g
CW     witness 0      1u

.control
set num_threads=1

* The resistance is taken at DC as the drop from in to x over the current in
* RSU. A small-signal figure would be wrong: in and x move together, and the
* switch's gm then adds a current that is not its conductance. The default
* tolerance is kept, because a tighter one drives the operating point into
* the transient fallback at ff_cold.
* Each level is checked for the witness and for buffered pins within 5 mV of
* in, and a level that fails leaves bypass_kohm and in_leak_na unprinted. The
* switch states are left to the rows: a bypass switch that stays open reads
* as a huge resistance, one that closes while buffered as input current.
* Maxima are carried in variables, since each analysis opens a new plot.
set bypass_max = 0
set leak_max   = 0
set iq_max     = 0
set failed     = 0
foreach level 0.15 0.25 0.35 0.45 0.55 0.65 0.75
  alter vsu dc = $level
  alter vsh dc = $level
  alter vsl dc = $level
  echo "in_v = $level"

  op
  let follow_h = abs(v(padh) - v(inh))
  let follow_l = abs(v(padl) - v(inl))
  if v(witness) > 0.999 & follow_h < 5m & follow_l < 5m
    let leak_h   = -i(vsh) * 1e9
    let leak_l   = -i(vsl) * 1e9
    let leak_new = max($leak_max, max(abs(leak_h), abs(leak_l)))
    set leak_max = "$&leak_new"
    echo "in_current_byp_high_na = $&leak_h"
    echo "in_current_byp_low_na = $&leak_l"

    * under 1 nA through RSU, or a negative reading, is an open switch
    let switch_i   = (v(srcu) - v(inu)) / 1k
    let switch_ohm = 1e15
    if abs(switch_i) > 1n
      let switch_ohm = (v(inu) - v(xu.xopen.xpad.x)) / switch_i
    end
    if switch_ohm < 0
      let switch_ohm = 1e15
    end
    let ohm_new    = max($bypass_max, switch_ohm)
    set bypass_max = "$&ohm_new"
    echo "bypass_level_ohm = $&switch_ohm"

    * supply current of the unbuffered copy
    let iq_u   = -i(vddu) * 1e9
    let iq_new = max($iq_max, iq_u)
    set iq_max = "$&iq_new"
    echo "bypass_level_iq_na = $&iq_u"
  else
    echo "error: at in = $level V the operating point is no true DC solution, or a buffered pin is more than 5 mV from in"
    set failed = 1
  end
end

if $failed = 0
  let bypass_kohm = $bypass_max / 1k
  echo "bypass_kohm = $&bypass_kohm"
  echo "in_leak_na = $leak_max"
  echo "bypass_iq_na = $iq_max"
end
.endc

.end
