* scopebuffer loop gain from the closed follower, in to the core's out

* ==============================================================================
* closed_loop.sp   Closed-loop transfer from the input gate to out
* ==============================================================================

.include $ROOT/spice/scopebuffer.spice
.param vin_dc = 0.45

VDD    vdd  0    {vdd}
IBIAS  0    ib   10u
VMID   mid  0    {vdd/2}

VSRC   src  0    DC {vin_dc} AC 1
RIN    src  in   1k
XDUT   vdd  0    in ib pad vdd 0 scopebuffer
CL     pad  0    {cload}
RL     pad  mid  100k

.control
set num_threads=1

* H is taken from in, after the source resistor, so that the 1 kOhm and the
* input gate's load on it drop out. xdut.out is the net where fb meets out;
* the macro's layout labels that net out, so the same probe serves both.
save v(in) v(xdut.out)
foreach level 0.15 0.45 0.75
  alter vsrc dc = $level
  ac dec 40 1m 1g

  let h = v(xdut.out) / v(in)
  set dumpname = closed_loop_{$level}.dat
  wrdata $dumpname h
  destroy all
end
.endc

.end
