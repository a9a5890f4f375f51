* ==============================================================================
* loop_tian_known.sp   Two-pole loop of known gain for the Tian probe
* ==============================================================================
* The loop is fb -> g1 -> a -> g2 -> out -> probe -> fb; g1 inverts, g2 does not.
* The receiver fb loads out with CIN, so the true loop gain is
* g1 Z1 g2 (Z2 || 1/(s CIN)), with Z1 = R1 || C1 and Z2 = R2 || C2.

* copy v
G1V  av 0 fbv 0 1m
R1V  av 0 100k
C1V  av 0 10p
G2V  0 outv av 0 0.2m
R2V  outv 0 10k
C2V  outv 0 0.1p
CINV fbv 0 0.4p
VPV  fbv outv DC 0 AC 1
IPV  0 fbv DC 0 AC 0

* copy i
G1I  ai 0 fbi 0 1m
R1I  ai 0 100k
C1I  ai 0 10p
G2I  0 outi ai 0 0.2m
R2I  outi 0 10k
C2I  outi 0 0.1p
CINI fbi 0 0.4p
VPI  fbi outi DC 0 AC 0
IPI  0 fbi DC 0 AC 1

.control
set num_threads=1
ac dec 40 1k 1g
wrdata loop_known.dat i(vpv) v(fbv) v(fbi) i(vpi)
.endc

.end
