# ==============================================================================
# cm2_sweep.py   Loop margins against Cm2, with and without Rs
# ==============================================================================
# Each variant is a copy of the project under build/cm2_sweep with XCM2 resized
# (and, for the no-Rs cases, Rs cut to a 0.2-square sliver, which leaves the
# output switch's 2 Ohm to 18 Ohm in place) and its core redrawn
# from the resized schematic; the loop bench then runs on its extraction at one
# corner through signoff sim.

import os
import re
import shutil
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
WORK = os.path.join(ROOT, "build", "cm2_sweep")
SIDES_UM = [1, 24.5, 35]
CAP_FF_PER_UM2 = 2.0


def resize(path, pattern, replacement):
    with open(path) as handle:
        text, count = re.subn(pattern, replacement, handle.read(), flags=re.M)
    if count != 1:
        sys.exit(f"cm2_sweep: no single line matches {pattern} in {os.path.basename(path)}")
    with open(path, "w") as handle:
        handle.write(text)


def variant(name, side, keep_rs):
    folder = os.path.join(WORK, name)
    shutil.rmtree(folder, ignore_errors=True)
    for part in ("spice", "benches", "signoff", "layout"):
        shutil.copytree(os.path.join(ROOT, part), os.path.join(folder, part))

    resize(os.path.join(folder, "spice", "core.spice"),
           r"^(XCM2\s+nt out sky130_fd_pr__cap_mim_m3_1) w=\S+ l=\S+", rf"\1 w={side} l={side}")
    if not keep_rs:
        resize(os.path.join(folder, "spice", "pad_network.spice"),
               r"^(XRS\s+x\s+pad\s+sky130_fd_pr__res_generic_po) w=\S+ l=\S+", r"\1 w=40 l=0.2")
    return folder


def main():
    corner = sys.argv[1] if len(sys.argv) > 1 else "tt"
    print(f"{'Rs':>4s} {'Cm2 pF':>7s}  loop figures at {corner}")
    for keep_rs in (True, False):
        for side in SIDES_UM:
            name = f"{'rs' if keep_rs else 'nors'}_{side}"
            folder = variant(name, side, keep_rs)
            os.makedirs(os.path.join(folder, "build", "gds"), exist_ok=True)
            drawn = subprocess.run([sys.executable, "layout/core.py", "build/gds/core.gds"],
                                   cwd=folder, capture_output=True, text=True)
            if drawn.returncode != 0:
                print(drawn.stdout + drawn.stderr)
                sys.exit(f"cm2_sweep: layout failed for {name}")
            result = subprocess.run(["signoff", "sim", "signoff/scopebuffer.toml", "loop",
                                     "--corner", corner],
                                    cwd=folder, capture_output=True, text=True)
            lines = [line for line in result.stdout.splitlines() if line.startswith("loop ")]
            if result.returncode != 0 or len(lines) != 2:
                print(result.stdout + result.stderr)
                sys.exit(f"cm2_sweep: loop bench failed for {name}")
            cm2_pf = side * side * CAP_FF_PER_UM2 / 1000
            for line in lines:
                figures = re.sub(r"in_v=\S+, |dc_gain_db=\S+, ", "", line)
                print(f"{'yes' if keep_rs else 'no':>4s} {cm2_pf:7.3f}  {figures}")


if __name__ == "__main__":
    main()
