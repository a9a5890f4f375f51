# ==============================================================================
# poles.py   Poles and zeros of the loop gain at its crossover
# ==============================================================================
# The loop is broken at fb, as in the loop bench, and fb is driven as the
# source u. With x the voltages of every other node,
#
#     (G + sC) x = -(g + sc) u,      T(s) = -v_out / u
#
# The poles are the generalized eigenvalues of the pencil G + sC, and the
# zeros those of the bordered (Rosenbrock) pencil
#
#     | G + sC   g + sc |
#     | e_out'   0      |
#
# so that T(s) = T(0) prod(1 - s/z) / prod(1 - s/p). A root is named by the
# net with the largest participation |l_k r_k| of its left and right
# eigenvectors, which is the net whose admittance moves the root most.

import math
from dataclasses import dataclass

import numpy as np
import scipy.linalg

from benches.loopgain import MeasurementError, margins

from . import ModelError, nodal, parameters, tcfc

LEVEL      = "0.45"             # input level of the table
DRIVE      = "fb"
SENSE      = "out"
REFERENCE  = 2 * math.pi * 1e6  # rad/s; scales C to the order of G
INFINITE   = 1e9                # |s| / REFERENCE above which a root is at infinity
NEGLIGIBLE = 0.5                # deg at the crossover, below which a root above it is dropped
DOUBLET    = 0.05               # relative distance at which a pole and a zero cancel
TOLERANCE  = 0.25               # deg between the table and the nodal loop


# ------------------------------------------------------------------------------
# Broken loop
# ------------------------------------------------------------------------------

@dataclass
class BrokenLoop:
    nets: list             # every node but the driven one
    conductances: np.ndarray
    capacitances: np.ndarray
    drive_conductance: np.ndarray   # g, the column of fb
    drive_capacitance: np.ndarray   # c
    sense: int             # position of out in nets

    def transfer(self, omega):
        """T(j omega) = -v_out / u, solved directly."""
        matrix = self.conductances + 1j * omega * self.capacitances
        right = -(self.drive_conductance + 1j * omega * self.drive_capacitance)
        try:
            return -scipy.linalg.solve(matrix, right)[self.sense]
        except (np.linalg.LinAlgError, ValueError) as error:
            raise ModelError(f"the broken loop has no solution at {omega / 2 / math.pi:.3g} Hz: {error}") from None


def broken_loop(circuit, drive=DRIVE, sense=SENSE):
    for net in (drive, sense):
        if net not in circuit.index:
            raise ModelError(f"the loop has no net {net} to break it at")
    keep = [circuit.index[net] for net in circuit.nodes if net != drive]
    column = circuit.index[drive]
    nets = [circuit.nodes[index] for index in keep]
    return BrokenLoop(nets,
                      circuit.conductances[np.ix_(keep, keep)],
                      circuit.capacitances[np.ix_(keep, keep)],
                      circuit.conductances[keep, column],
                      circuit.capacitances[keep, column],
                      nets.index(sense))


# ------------------------------------------------------------------------------
# Roots
# ------------------------------------------------------------------------------

@dataclass
class Root:
    kind: str              # pole or zero
    value: complex         # rad/s
    shares: list           # (net, participation), largest first

    @property
    def net(self):
        return self.shares[0][0]

    def lag(self, omega):
        """Phase in degrees that the root takes from T(j omega), a lead negative."""
        angle = math.degrees(np.angle(1 - 1j * omega / self.value))
        return angle if self.kind == "pole" else -angle


def eigen(conductances, capacitances, kind, nets):
    """Finite roots of the pencil conductances + s capacitances, with participation over nets."""
    try:
        values, left, right = scipy.linalg.eig(conductances, -capacitances * REFERENCE, left=True,
                                               right=True, homogeneous_eigvals=True)
    except (np.linalg.LinAlgError, ValueError) as error:
        raise ModelError(f"the {kind} pencil has no eigenvalues: {error}") from None
    alpha, beta = values
    roots = []
    for k in np.nonzero(np.abs(alpha) < INFINITE * np.abs(beta))[0]:
        value = alpha[k] / beta[k] * REFERENCE
        if abs(value) < 1e-12 * REFERENCE:
            raise ModelError(f"the broken loop has a {kind} at DC")
        weight = np.abs(left[:len(nets), k] * right[:len(nets), k])
        weight /= weight.sum()
        shares = [(nets[j], float(weight[j])) for j in np.argsort(-weight)]
        roots.append(Root(kind, complex(value), shares))
    return sorted(roots, key=lambda root: (abs(root.value), root.value.imag))


def poles(loop):
    return eigen(loop.conductances, loop.capacitances, "pole", loop.nets)


def zeros(loop):
    size = len(loop.nets)
    conductances = np.zeros((size + 1, size + 1))
    capacitances = np.zeros((size + 1, size + 1))
    conductances[:size, :size] = loop.conductances
    conductances[:size, size] = loop.drive_conductance
    conductances[size, loop.sense] = 1
    capacitances[:size, :size] = loop.capacitances
    capacitances[:size, size] = loop.drive_capacitance
    return eigen(conductances, capacitances, "zero", loop.nets)


def dc_gain(loop):
    gain = loop.transfer(0.0)
    if not np.isfinite(gain) or gain == 0:
        raise ModelError(f"the broken loop has a DC gain of {gain}")
    return float(gain.real)


def phase(roots, omega, gain):
    """Phase of T(j omega) in degrees from its roots and its DC gain."""
    return (0.0 if gain > 0 else 180.0) - sum(root.lag(omega) for root in roots)


def check(roots, omega, gain, loop_phase, tolerance=TOLERANCE):
    """The roots account for the loop's own phase at omega, or the table is refused."""
    table = phase(roots, omega, gain)
    error = (table - loop_phase + 180) % 360 - 180
    if abs(error) > tolerance:
        raise ModelError(f"the poles and zeros give {table:.2f} deg at {omega / 2 / math.pi / 1e6:.4g} MHz "
                         f"where the nodal loop has {loop_phase:.2f} deg; a root is missing or spurious")
    return error


# ------------------------------------------------------------------------------
# Doublets and conjugate pairs
# ------------------------------------------------------------------------------

@dataclass
class Row:
    roots: list            # a real root, a conjugate pair, or a doublet

    @property
    def kind(self):
        return self.roots[0].kind

    @property
    def frequency(self):
        return abs(self.roots[0].value) / (2 * math.pi)

    @property
    def quality(self):
        """Q of a conjugate pair, None otherwise."""
        if len(self.roots) != 2 or self.roots[0].value.imag == 0:
            return None
        return abs(self.roots[0].value) / (2 * abs(self.roots[0].value.real))

    @property
    def right_half(self):
        return self.roots[0].value.real > 0

    def lag(self, omega):
        return sum(root.lag(omega) for root in self.roots)


def conjugate(roots, index):
    """Position of the root's conjugate partner in roots, or None for a real root."""
    value = roots[index].value
    if abs(value.imag) <= 1e-9 * abs(value):
        return None
    others = [k for k in range(len(roots)) if k != index]
    return min(others, key=lambda k: abs(roots[k].value - value.conjugate()))


def clusters(roots):
    """Positions of each real root, each conjugate pair, and each two real roots taken together."""
    real = [[k] for k in range(len(roots)) if conjugate(roots, k) is None]
    pairs = {tuple(sorted((k, conjugate(roots, k)))) for k in range(len(roots)) if conjugate(roots, k) is not None}
    twos = [[first[0], second[0]] for n, first in enumerate(real) for second in real[n + 1:]]
    return real + [list(pair) for pair in sorted(pairs)] + twos


def distance(first, second):
    """Largest relative difference between the coefficients of prod(s - root) of two root groups."""
    one, other = np.poly([root.value for root in first]), np.poly([root.value for root in second])
    return float(np.max(np.abs(one[1:] - other[1:]) / np.abs(one[1:])))


def cancel(pole_list, zero_list, tolerance=DOUBLET):
    """Pole and zero groups within tolerance of each other, those on one net first, then nearest first.

    Two real roots are matched only against a conjugate pair, which is how a
    doublet splits when its two roots nearly coincide. A bias net makes a
    pole and a zero on itself, and it keeps them both even where another
    net's root sits closer.
    """
    candidates = []
    for poles_at in clusters(pole_list):
        for zeros_at in clusters(zero_list):
            complex_pair = conjugate(pole_list, poles_at[0]) is not None or \
                           conjugate(zero_list, zeros_at[0]) is not None
            if len(poles_at) != len(zeros_at) or (len(poles_at) == 2 and not complex_pair):
                continue
            group = ([pole_list[k] for k in poles_at], [zero_list[k] for k in zeros_at])
            candidates.append((group[0][0].net != group[1][0].net, distance(*group), group))

    doublets, used = [], set()
    for _, gap, (poles_in, zeros_in) in sorted(candidates, key=lambda item: item[:2]):
        members = {id(root) for root in poles_in + zeros_in}
        if gap <= tolerance and not members & used:
            doublets.append(Row(poles_in + zeros_in))
            used |= members
    return doublets


def rows(roots):
    """Real roots alone and conjugates together, in order of frequency."""
    found, used = [], set()
    for index, root in enumerate(roots):
        if index in used:
            continue
        partner = conjugate(roots, index)
        members = [index] if partner is None or partner in used else [index, partner]
        used.update(members)
        found.append(Row([roots[k] for k in members]))
    return sorted(found, key=lambda row: row.frequency)


# ------------------------------------------------------------------------------
# Table
# ------------------------------------------------------------------------------

@dataclass
class Table:
    crossover: float       # Hz
    gain: float            # T(0)
    listed: list           # rows
    cancelled: list        # doublets, a row each
    dropped: list          # rows

    @property
    def omega(self):
        return 2 * math.pi * self.crossover

    def roots(self):
        return [root for row in self.listed + self.cancelled + self.dropped for root in row.roots]

    def lag(self, part):
        return sum(row.lag(self.omega) for row in part)


def table(circuit, crossover):
    """Poles and zeros of the loop broken at fb, the doublets cancelled and the far ones dropped."""
    loop = broken_loop(circuit)
    omega = 2 * math.pi * crossover
    pole_list, zero_list = poles(loop), zeros(loop)

    doublets = cancel(pole_list, zero_list)
    paired = {id(root) for row in doublets for root in row.roots}
    listed, dropped = [], []
    for row in rows([root for root in pole_list + zero_list if id(root) not in paired]):
        far = row.frequency > crossover and abs(row.lag(omega)) < NEGLIGIBLE
        (dropped if far else listed).append(row)
    return Table(crossover, dc_gain(loop), listed, doublets, dropped)


def hierarchical(blocks, instances):
    """Each block's inner nets under its instance, with dots as in the schematic (xcore.x1.nd1)."""
    names, owner = {}, {}
    for block_name, block in blocks.items():
        instance = instances[block_name]
        for local, full in block.names.items():
            if owner.setdefault(local, block_name) != block_name:
                raise ModelError(f"the net {local} is inside both {owner[local]} and {block_name}, "
                                 f"and the nodal model would join them")
            prefix = full[:len(full) - len(local)].replace("_", ".")
            names[local] = f"{instance}.{prefix}{local}"
    return names


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

def describe(row, omega, names):
    kind = row.kind + (" pair" if row.quality else "") + (" rhp" if row.right_half else "")
    quality = f"{row.quality:.2f}" if row.quality else "-"
    shares = [(names.get(net, net), share) for net, share in row.roots[0].shares]
    following = ", ".join(f"{net} {share:.2f}" for net, share in shares[1:3] if share >= 0.05)
    return (f"note: {kind:<15} {row.frequency / 1e6:>11.4g} {quality:>6} {row.lag(omega):>7.2f}  "
            f"{shares[0][0]:<16} {shares[0][1]:>5.2f}  {following}")


def figures(table_rows, omega):
    """pz_<kind>_<net>_hz and _deg for every listed row, a count added where a net repeats."""
    lines, seen = [], {}
    for row in table_rows:
        stem = f"pz_{row.kind}_{row.roots[0].net}"
        seen[stem] = seen.get(stem, 0) + 1
        if seen[stem] > 1:
            stem += f"_{seen[stem]}"
        lines += [f"{stem}_hz = {row.frequency:.4g}", f"{stem}_deg = {row.lag(omega):.3f}"]
        if row.quality:
            lines.append(f"{stem}_q = {row.quality:.3f}")
    return lines


def report(blocks, circuit, stage, cload, instances, corner):
    """The table at one operating point into cload, with the paper's closed form beside it."""
    frequency, gain = nodal.tian_probe(circuit)
    try:
        crossover = margins(frequency, gain)["fc_hz"]
    except MeasurementError as error:
        raise ModelError(f"the nodal loop has no crossover for the pole table: {error}") from None
    _, at_crossover = nodal.tian_probe(circuit, np.array([crossover]))
    loop_phase = math.degrees(np.angle(at_crossover[0]))
    found = table(circuit, crossover)
    error = check(found.roots(), found.omega, found.gain, loop_phase)
    names = hierarchical(blocks, instances)

    dropped_roots = [root for row in found.dropped for root in row.roots]
    lines = [f"note: poles and zeros of the loop gain at {corner}, in = {LEVEL} V into {cload * 1e12:g} pF, "
             f"the loop broken at {DRIVE} and sensed at {SENSE}; nets as named in scopebuffer_open",
             f"note: deg is the phase each takes at the crossover, {crossover / 1e6:.4g} MHz, a lead negative",
             f"note: {'kind':<15} {'MHz':>11} {'Q':>6} {'deg':>7}  {'net':<16} {'share':>5}  next"]
    lines += [describe(row, found.omega, names) for row in found.listed]
    lines += [f"note: {len(found.cancelled)} doublets cancelled, each a pole group within {DOUBLET:.0%} of a zero "
              f"group, {found.lag(found.cancelled):.2f} deg in all",
              f"note: {sum(root.kind == 'pole' for root in dropped_roots)} poles and "
              f"{sum(root.kind == 'zero' for root in dropped_roots)} zeros above the crossover under "
              f"{NEGLIGIBLE} deg each dropped, {found.lag(found.dropped):.2f} deg in all",
              f"note: phase at the crossover {loop_phase + error:.2f} deg from the roots, "
              f"{loop_phase:.2f} deg from the nodal loop's Tian probe"]
    lines += [f"pz_crossover_mhz = {crossover / 1e6:.4f}",
              f"pz_listed_deg = {found.lag(found.listed):.3f}",
              f"pz_cancelled_deg = {found.lag(found.cancelled):.3f}",
              f"pz_dropped_deg = {found.lag(found.dropped):.3f}",
              f"pz_doublets = {len(found.cancelled)}",
              f"pz_dropped_roots = {len(dropped_roots)}",
              f"pz_phase_error_deg = {error:.4f}"]
    lines += figures(found.listed, found.omega)

    # --------------------------------------------------------------------------
    # Closed form of the paper at the same operating point
    # --------------------------------------------------------------------------
    megahertz = 1 / (2 * math.pi * 1e6)
    lines += ["note: the paper's closed form from the same stage parameters: GBW (25), first non-dominant "
              "pole (30), left-half-plane zero (32), second frequency factor (19) and phase margin (33)",
              f"tcfc_gbw_mhz = {tcfc.omega0(stage.gm1, stage.cm1) * megahertz:.4f}",
              f"tcfc_pole_mhz = {tcfc.nondominant_pole(stage.gm2, stage.gmt, stage.cm2) * megahertz:.4f}",
              f"tcfc_zero_mhz = {tcfc.lhp_zero(stage.gm2, stage.gmt, stage.cm2) * megahertz:.4f}",
              f"tcfc_omega2_mhz = "
              f"{tcfc.omega2(stage.gm2, stage.gmt, stage.cm2, stage.c2, stage.gm3, cload) * megahertz:.4f}",
              f"tcfc_pm_deg = {parameters.paper_estimate(stage):.2f}"]
    return lines
