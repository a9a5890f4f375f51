# ==============================================================================
# closed_loop_agreement.py   Closed-loop method against the Tian probe
# ==============================================================================
# Reads the post.log that signoff sim leaves in each run folder of the loop and
# closed_loop benches, one --out folder for each bench and corner:
#
#   signoff sim signoff/scopebuffer.toml loop --corner C -j 1 --out build/agree/loop_C
#   signoff sim signoff/scopebuffer.toml closed_loop --corner C -j 1 --out build/agree/closed_loop_C
#
# and prints both phase margins and unity-gain frequencies with their
# differences at every corner, load and input level. With --macro it also
# reads the flat macro's closed_loop runs,
#
#   signoff sim signoff/macro.toml closed_loop --corner C -j 1 --out build/agree/macro_C
#
# and prints their margins against the leaves' from the same bench.

import os
import re
import sys

ROOT    = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
LOADS   = ("20p", "150p")
LEVELS  = ("0.15", "0.45", "0.75")
BENCHES = ("loop", "closed_loop")

# expected lead of the closed-loop margin over the probe's, in deg
PM_BAND = (0.3, 1.0)

# the flat macro against the leaves, same bench, in deg
MACRO_BAND = 1.0

FIGURE = re.compile(r"^(\w+) = (\S+)$")


class AgreementError(Exception):
    pass


# ------------------------------------------------------------------------------
# Run folders
# ------------------------------------------------------------------------------

def post_log(folder, bench, corner, load):
    return os.path.join(folder, f"{bench}_{corner}", "spec", bench, f"{corner}_cload_{load}", "post.log")


def read_figures(path):
    """Figures of one post.log by input level: {level: {name: value}}."""
    try:
        with open(path) as handle:
            lines = [line.strip() for line in handle if line.strip()]
    except OSError as error:
        raise AgreementError(f"cannot read {path}: {error.strerror}") from None

    levels = {}
    current = None
    for number, line in enumerate(lines, start=1):
        if line.startswith("note:"):
            continue
        match = FIGURE.match(line)
        if not match:
            raise AgreementError(f"{path} line {number} is no figure: {line}")
        name, text = match.groups()
        if name == "in_v":
            if text in levels:
                raise AgreementError(f"{path} gives in_v = {text} twice")
            current = levels[text] = {}
            continue
        if current is None:
            raise AgreementError(f"{path} line {number} comes before any in_v")
        try:
            current[name] = float(text)
        except ValueError:
            raise AgreementError(f"{path} line {number} is not numeric: {line}") from None

    if sorted(levels) != sorted(LEVELS):
        raise AgreementError(f"{path} holds levels {', '.join(sorted(levels)) or 'none'}, "
                             f"not {', '.join(LEVELS)}")
    for level, figures in levels.items():
        for name in ("pm_deg", "gbw_mhz"):
            if name not in figures:
                raise AgreementError(f"{path} has no {name} at in_v = {level}")
    return levels


def agreement(folder, corners=CORNERS):
    rows = []
    for corner in corners:
        for load in LOADS:
            tian, closed = (read_figures(post_log(folder, bench, corner, load)) for bench in BENCHES)
            for level in LEVELS:
                rows.append({
                    "corner":    corner,
                    "load":      load,
                    "level":     level,
                    "tian_pm":   tian[level]["pm_deg"],
                    "closed_pm": closed[level]["pm_deg"],
                    "tian_fc":   tian[level]["gbw_mhz"],
                    "closed_fc": closed[level]["gbw_mhz"],
                })
    for row in rows:
        row["pm_lead"] = row["closed_pm"] - row["tian_pm"]
        row["fc_error"] = 100 * (row["closed_fc"] / row["tian_fc"] - 1)
        row["inside"] = PM_BAND[0] <= row["pm_lead"] <= PM_BAND[1]
    return rows


# ------------------------------------------------------------------------------
# Table
# ------------------------------------------------------------------------------

def table(rows):
    lines = [f"{'corner':<8s} {'load':>5s} {'in_v':>5s} {'tian_pm':>8s} {'closed_pm':>9s} "
             f"{'lead':>6s} {'tian_fc':>8s} {'closed_fc':>9s} {'fc_err':>7s}",
             f"{'':<8s} {'F':>5s} {'V':>5s} {'deg':>8s} {'deg':>9s} "
             f"{'deg':>6s} {'MHz':>8s} {'MHz':>9s} {'%':>7s}"]
    for row in rows:
        flag = "" if row["inside"] else "  outside"
        lines.append(f"{row['corner']:<8s} {row['load']:>5s} {row['level']:>5s} "
                     f"{row['tian_pm']:8.2f} {row['closed_pm']:9.2f} {row['pm_lead']:+6.2f} "
                     f"{row['tian_fc']:8.4f} {row['closed_fc']:9.4f} {row['fc_error']:+7.2f}{flag}")

    leads = [row["pm_lead"] for row in rows]
    errors = [row["fc_error"] for row in rows]
    outside = [row for row in rows if not row["inside"]]
    lines.append(f"pm lead from {min(leads):+.2f} deg to {max(leads):+.2f} deg, "
                 f"fc from {min(errors):+.2f}% to {max(errors):+.2f}%")
    lines.append(f"outside {PM_BAND[0]} deg to {PM_BAND[1]} deg: {len(outside)} of {len(rows)}")
    return lines


# ------------------------------------------------------------------------------
# Flat macro against the leaves
# ------------------------------------------------------------------------------

def macro_agreement(folder, corners=CORNERS):
    rows = []
    for corner in corners:
        for load in LOADS:
            leaves = read_figures(post_log(folder, "closed_loop", corner, load))
            macro = read_figures(os.path.join(folder, f"macro_{corner}", "spec", "closed_loop",
                                              f"{corner}_cload_{load}", "post.log"))
            for level in LEVELS:
                difference = macro[level]["pm_deg"] - leaves[level]["pm_deg"]
                rows.append({"corner": corner, "load": load, "level": level,
                             "leaves_pm": leaves[level]["pm_deg"], "macro_pm": macro[level]["pm_deg"],
                             "difference": difference, "inside": abs(difference) <= MACRO_BAND})
    return rows


def macro_table(rows):
    lines = [f"{'corner':<8s} {'load':>5s} {'in_v':>5s} {'leaves_pm':>9s} {'macro_pm':>9s} {'diff':>6s}"]
    for row in rows:
        flag = "" if row["inside"] else "  outside"
        lines.append(f"{row['corner']:<8s} {row['load']:>5s} {row['level']:>5s} {row['leaves_pm']:9.2f} "
                     f"{row['macro_pm']:9.2f} {row['difference']:+6.2f}{flag}")
    differences = [row["difference"] for row in rows]
    lines.append(f"macro less leaves from {min(differences):+.2f} deg to {max(differences):+.2f} deg, "
                 f"outside {MACRO_BAND} deg: {sum(not row['inside'] for row in rows)} of {len(rows)}")
    return lines


def main(argv):
    macro = "--macro" in argv
    argv = [word for word in argv if word != "--macro"]
    folder = argv[1] if len(argv) > 1 else os.path.join(ROOT, "build", "agree")
    corners = argv[2].split(",") if len(argv) > 2 else CORNERS
    try:
        rows = agreement(folder, corners)
        macro_rows = macro_agreement(folder, corners) if macro else []
    except AgreementError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print("\n".join(table(rows)))
    if macro:
        print()
        print("\n".join(macro_table(macro_rows)))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
