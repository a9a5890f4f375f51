* scopebuffer pin leakage and capacitance of the pad network

* ==============================================================================
* pin.sp   Pin leakage and capacitance with the output stage absent
* ==============================================================================

.include $ROOT/spice/pad_network.spice

VDD    vdd  0    {vdd}

* pin driven by the bench, buffered mode: output switch closed, bypass open
* out is left to the switch's own junctions, in sits at 0.45 V behind 1 kOhm.
VPIN   pad  0    DC 0.45 AC 1
VSRC   src  0    0.45
RIN    src  in   1k
XPAD   out  pad  in vdd 0 vdd vdd 0 0 pad_network

.control
set num_threads=1

* Leakage is i(vpin), positive where current flows out of the pin into the
* source.
dc vpin 0.15 0.75 5m
let pin_na = i(vpin) * 1e9
let magnitude_na = abs(pin_na)
meas dc leak_015_na find pin_na at=0.15
meas dc leak_045_na find pin_na at=0.45
meas dc leak_075_na find pin_na at=0.75
meas dc leak_na max magnitude_na

* capacitance at 1 MHz, where Rs and the clamps' conductance are negligible
ac lin 1 1meg 1meg
let admittance = -i(vpin) / v(pad)
let pin_cap_pf = imag(admittance) / (2 * pi * real(frequency)) * 1e12
echo "pin_cap_pf = $&pin_cap_pf"
.endc

.end
