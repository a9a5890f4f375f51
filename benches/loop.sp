* scopebuffer loop gain at the sense point (Tian probe)

.include $ROOT/spice/scopebuffer.spice
.param vin_dc = 0.45

* Two identical copies share one AC run: copy v takes the voltage injection,
* copy i the current injection.  The ideal supply keeps them apart.
VDD    vdd 0 {vdd}

* copy v
IBIASV 0 ibv 10u
VINV   srcv 0 {vin_dc}
RINV   srcv inv 1k
XDUTV  vdd 0 inv ibv padv fbv outv scopebuffer_open
VPRBV  fbv outv DC 0 AC 1
IPRBV  0 fbv DC 0 AC 0
CLV    padv 0 {cload}
RLV    padv mid 100k

* copy i
IBIASI 0 ibi 10u
VINI   srci 0 {vin_dc}
RINI   srci ini 1k
XDUTI  vdd 0 ini ibi padi fbi outi scopebuffer_open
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

  let tian = 2*(i(vprbv)*v(fbi) - v(fbv)*i(vprbi)) + v(fbv) + i(vprbi)
  let loopgain = -1/(1 - 1/tian)
  let tdb = db(loopgain)
  let tph = cph(loopgain)*180/pi

  * unity crossing and phase margin
  meas ac fc_hz when tdb=0 fall=1
  meas ac ph_c find tph at=fc_hz
  let pm = 180 + ph_c

  * phase crossover above fc; with none below 1 GHz the margin at 1 GHz is given
  let freq = real(frequency)
  let above = freq gt fc_hz
  let cross = above * (tph le -180)
  let fmask = freq*cross + 1e12*(1 - cross)
  let f180 = vecmin(fmask)
  if f180 lt 1e12
    meas ac f180 when tph=-180 fall=1
    meas ac t180 find tdb at=f180
    let gmargin = -t180
  else
    let gmargin = -tdb[length(tdb)-1]
    echo "note: no -180 deg crossing below 1 GHz at in = $level V"
  end

  let gbw = fc_hz/1e6
  let f180_mhz = f180/1e6
  echo "in_v = $level"
  echo "pm_deg = $&pm"
  echo "gm_db = $&gmargin"
  echo "gbw_mhz = $&gbw"
  let gain0 = tdb[0]
  echo "dc_gain_db = $&gain0"
  echo "f180_mhz = $&f180_mhz"
  destroy all
end
.endc

.end
