* scopebuffer input-referred noise at three input levels

* ==============================================================================
* noise.sp   Input-referred noise of the follower into 150 pF
* ==============================================================================

.include $ROOT/spice/scopebuffer.spice

VDD    vdd  0    {vdd}
VMID   mid  0    {vdd/2}
IBIAS  0    ib   10u

* The source resistor is made noiseless so that the figure is the buffer's own.
VSRC   src  0    DC 0.45 AC 1
RIN    src  in   1k noisy=0
XDUT   vdd  0    in ib pad vdd 0 scopebuffer
CL     pad  0    150p
RL     pad  mid  100k

.control
set num_threads=1

* KLU gives wrong .noise results, so the solver stays SPARSE
option sparse
set wr_singlescale
set wr_vecnames

foreach level 0.15 0.45 0.75
  alter vsrc dc = $level
  noise v(pad) vsrc dec 20 10 10meg
  setplot noise1
  if $level = 0.45
    wrdata noise_0.45.dat inoise_spectrum
  end

  * The grid is uniform in log frequency, so a triangular weight one grid step
  * wide interpolates linearly between the two neighbouring points.  A target
  * off the grid leaves the weights short of 1, and its figure is not printed.
  let position = log10(real(frequency)) * 20
  let near_1k = 1 - abs(position - 60)
  let near_100k = 1 - abs(position - 100)
  let weight_1k = near_1k * (near_1k gt 0)
  let weight_100k = near_100k * (near_100k gt 0)
  let cover_1k = mean(weight_1k) * length(weight_1k)
  let cover_100k = mean(weight_100k) * length(weight_100k)

  echo "in_v = $level"
  if abs(cover_1k - 1) lt 1e-6
    let en_1k_nv = mean(weight_1k * inoise_spectrum) / mean(weight_1k) * 1e9
    echo "en_1k_nv = $&en_1k_nv"
  else
    echo "Error: 1 kHz lies outside the noise sweep"
  end
  if abs(cover_100k - 1) lt 1e-6
    let en_100k_nv = mean(weight_100k * inoise_spectrum) / mean(weight_100k) * 1e9
    echo "en_100k_nv = $&en_100k_nv"
  else
    echo "Error: 100 kHz lies outside the noise sweep"
  end
  destroy all
end
.endc

.end
