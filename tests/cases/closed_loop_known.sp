* ==============================================================================
* closed_loop_known.sp   Followers of known loop gain for the closed-loop method
* ==============================================================================
* Each copy is out = A (in - out) with A = g1 Z1 g2 Z2, Z1 = R1 || C1 and
* Z2 = R2 || C2k, driven through 1 kOhm into a 10 pF gate load.  H is taken at
* in, after the resistor, so the source pole must drop out.  The three copies
* differ in C2 alone: 0.25 pF, 0.5 pF and 1 pF.

.subckt follower src out c2=0.5p
RIN  src in  1k
CIN  in  0   10p
G1   0   a   in out 1m
R1   a   0   100k
C1   a   0   10p
G2   0   out a  0   0.2m
R2   out 0   10k
C2   out 0   {c2}
.ends follower

VSRC src 0 DC 0.45 AC 1
X1   src out1 follower c2=0.25p
X2   src out2 follower c2=0.5p
X3   src out3 follower c2=1p

.control
set num_threads=1
ac dec 40 1m 1g
let h1 = v(out1) / v(x1.in)
let h2 = v(out2) / v(x2.in)
let h3 = v(out3) / v(x3.in)
wrdata closed_loop_0.15.dat h1
wrdata closed_loop_0.45.dat h2
wrdata closed_loop_0.75.dat h3
.endc

.end
