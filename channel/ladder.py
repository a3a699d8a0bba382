# ==============================================================================
# ladder.py  -  SPICE ladder of the bench channel
# ==============================================================================
"""Coupled RLGC ladder of the bench channel with lossless T lines for the delay.

The line is cut into SEGMENTS. Each holds, per conductor, its DC resistance
and a Foster chain of parallel R-L sections fitted to the skin impedance,
then the dielectric's Debye poles as series R-C branches to ground and
between the conductors, then a coupled pair of lossless T lines that carries
the segment's L, C and delay. Half a segment of T line sits at each end, so
the lumped loss is centred in its share of the line. The pair is written as
three T lines (p and n over a common node, the common node over ground),
which is exact for a symmetric pair whose modes travel at one velocity. The
via stub, package trace and coupled bond wires follow the line.

No share of the line's L and C is kept lumped beside the T lines. A trial
that kept 20 % lumped, with 24 segments, put SDD21 2.5 dB off at 1 GHz
through the periodic mismatch, where this ladder is within 0.35 dB.
"""
from dataclasses import dataclass

import numpy as np
from scipy.optimize import nnls

from channel import description as desc

SKIN_POLES    = 10.0 ** np.arange(6.0, 10.6, 0.5)   # Hz, candidates
SKIN_FIT_BAND = (1e6, 5e9)                         # Hz
SEGMENTS      = 24


# ------------------------------------------------------------------------------
# Skin impedance fit
# ------------------------------------------------------------------------------
def fit_skin(line):
    """(poles, R per metre) of Foster R-L sections fitted to r_skin sqrt(f) (1 + j).

    Real and imaginary errors are both weighed against the resistance the
    line carries at that frequency, so the fit works hardest where the skin
    term sets the loss.
    """
    freq = np.logspace(*np.log10(SKIN_FIT_BAND), 400)
    target = line.r_skin * np.sqrt(freq) * (1 + 1j)
    basis = (1j * freq[:, None] / SKIN_POLES) / (1 + 1j * freq[:, None] / SKIN_POLES)
    weight = 1.0 / (line.r_dc + target.real)
    matrix = np.vstack([basis.real * weight[:, None], basis.imag * weight[:, None]])
    vector = np.concatenate([target.real * weight, target.imag * weight])
    resistance, _ = nnls(matrix, vector)
    used = resistance > 0
    return SKIN_POLES[used], resistance[used]


def skin_impedance(freq_hz, poles, resistance):
    ratio = 1j * np.asarray(freq_hz, dtype=float)[:, None] / poles
    return np.sum(resistance * ratio / (1 + ratio), axis=1)


# ------------------------------------------------------------------------------
# Element values of one segment
# ------------------------------------------------------------------------------
@dataclass(frozen=True)
class Segment:
    r_dc:        float          # per conductor
    skin_r:      np.ndarray
    skin_poles:  np.ndarray
    skin_l:      np.ndarray
    debye_c_ground: np.ndarray
    debye_r_ground: np.ndarray
    debye_c_mutual: np.ndarray
    debye_r_mutual: np.ndarray
    z_odd_inf:   float
    z_even_inf:  float
    t_delay:     float


def segment(line=desc.LINE, segments=SEGMENTS):
    length = line.length / segments
    poles, resistance = fit_skin(line)
    skin_r = resistance * length
    share = desc.DEBYE_STEP / desc.EPS_INF
    debye_c_ground = np.full(len(desc.DEBYE_POLES), line.c_to_ground_inf * length * share)
    debye_c_mutual = np.full(len(desc.DEBYE_POLES), line.c_mutual_inf * length * share)
    l_odd, l_even = line.modal_l
    c_odd, c_even = line.modal_c_inf
    return Segment(
        r_dc=line.r_dc * length,
        skin_poles=poles,
        skin_r=skin_r,
        skin_l=skin_r / (2 * np.pi * poles),
        debye_c_ground=debye_c_ground,
        debye_r_ground=1.0 / (2 * np.pi * desc.DEBYE_POLES * debye_c_ground),
        debye_c_mutual=debye_c_mutual,
        debye_r_mutual=1.0 / (2 * np.pi * desc.DEBYE_POLES * debye_c_mutual),
        z_odd_inf=np.sqrt(l_odd / c_odd),
        z_even_inf=np.sqrt(l_even / c_even),
        t_delay=length / line.velocity_inf)


def tail_abcd(freq_hz):
    return desc.cascade(desc.open_stubs(freq_hz, desc.STUB_Z0, desc.STUB_DELAY),
                        desc.lossless_pair(freq_hz, desc.PACKAGE_Z_ODD, desc.PACKAGE_Z_EVEN,
                                           desc.PACKAGE_DELAY),
                        desc.coupled_inductors(freq_hz, desc.BOND_L, desc.BOND_K))


# ------------------------------------------------------------------------------
# Ladder response, for checks against the description
# ------------------------------------------------------------------------------
def _branch_admittance(freq_hz, capacitance, resistance):
    s = 2j * np.pi * np.asarray(freq_hz, dtype=float)[:, None]
    return np.sum(s * capacitance / (1 + s * capacitance * resistance), axis=1)


def ladder_abcd(freq_hz, segments=SEGMENTS):
    """The ladder as written to SPICE: half T, (Z, Y, T) repeated, half T last."""
    seg = segment(segments=segments)
    freq_hz = np.asarray(freq_hz, dtype=float)

    # series and shunt of one segment
    z_conductor = seg.r_dc + skin_impedance(freq_hz, seg.skin_poles, seg.skin_r)
    y_ground = _branch_admittance(freq_hz, seg.debye_c_ground, seg.debye_r_ground)
    y_mutual = _branch_admittance(freq_hz, seg.debye_c_mutual, seg.debye_r_mutual)
    y_matrix = np.empty((len(freq_hz), 2, 2), complex)
    y_matrix[:, 0, 0] = y_matrix[:, 1, 1] = y_ground + y_mutual
    y_matrix[:, 0, 1] = y_matrix[:, 1, 0] = -y_mutual
    lumped = desc.cascade(desc.series_z(z_conductor[:, None, None] * np.eye(2)),
                          desc.shunt_y(y_matrix))

    # segments between T lines
    def pair(delay):
        return desc.lossless_pair(freq_hz, seg.z_odd_inf, seg.z_even_inf, delay)

    total = pair(seg.t_delay / 2)
    step = lumped @ pair(seg.t_delay)
    for _ in range(segments - 1):
        total = total @ step
    total = desc.cascade(total, lumped, pair(seg.t_delay / 2))
    return total @ tail_abcd(freq_hz)


# ------------------------------------------------------------------------------
# SPICE text
# ------------------------------------------------------------------------------
COMMON_HOLD = 1e6       # ohm, common node of a T line pair to ground


def _pair(lines, name, a_p, a_n, b_p, b_n, common, z_odd, z_even, delay):
    """Coupled lossless pair as three T lines over the common nodes.

    A lossless T line fixes only port voltage differences at DC, so the
    common node gets COMMON_HOLD to ground, or the operating point is
    singular whenever the far end has no DC path (a capacitive termination).
    """
    c_a, c_b = common
    lines.append(f"R{name}c  {c_a} 0  {COMMON_HOLD:g}")
    lines.append(f"T{name}p  {a_p} {c_a} {b_p} {c_b}  Z0={z_odd:.6g} TD={delay:.6g} rel=10")
    lines.append(f"T{name}n  {a_n} {c_a} {b_n} {c_b}  Z0={z_odd:.6g} TD={delay:.6g} rel=10")
    lines.append(f"T{name}c  {c_a} 0 {c_b} 0  Z0={(z_even - z_odd) / 2:.6g} TD={delay:.6g} rel=10")


def _series(lines, seg, name, start, end):
    node = f"{name}r"
    lines.append(f"R{name}dc  {start} {node}  {seg.r_dc:.6g}")
    for j in range(len(seg.skin_r)):
        after = end if j == len(seg.skin_r) - 1 else f"{name}s{j}"
        lines.append(f"R{name}s{j}  {node} {after}  {seg.skin_r[j]:.6g}")
        lines.append(f"L{name}s{j}  {node} {after}  {seg.skin_l[j]:.6g}")
        node = after


def spice_text(name="bench_channel", segments=SEGMENTS):
    seg = segment(segments=segments)
    line = desc.LINE
    out = [
        "* " + "=" * 78,
        "* channel.spice  -  bench channel as a coupled RLGC ladder",
        "* " + "=" * 78,
        "* Written by python3 -m channel.build from channel/description.py.",
        f".subckt {name} ip in op on",
        "",
        f"* {line.length:g} m line, {segments} segments, T lines carry the delay",
    ]
    _pair(out, "in", "ip", "in", "p0", "n0", ("c0a", "c0b"),
          seg.z_odd_inf, seg.z_even_inf, seg.t_delay / 2)
    for k in range(segments):
        out.append("")
        out.append(f"* segment {k + 1}")
        for side in ("p", "n"):
            _series(out, seg, f"{side}{k}", f"{side}{k}", f"{side}{k}x")
        for j in range(len(seg.debye_c_ground)):
            for side in ("p", "n"):
                out.append(f"Rd{k}{side}{j}  {side}{k}x d{k}{side}{j}  {seg.debye_r_ground[j]:.6g}")
                out.append(f"Cd{k}{side}{j}  d{k}{side}{j} 0  {seg.debye_c_ground[j]:.6g}")
            out.append(f"Rd{k}m{j}  p{k}x d{k}m{j}  {seg.debye_r_mutual[j]:.6g}")
            out.append(f"Cd{k}m{j}  d{k}m{j} n{k}x  {seg.debye_c_mutual[j]:.6g}")
        delay = seg.t_delay / 2 if k == segments - 1 else seg.t_delay
        _pair(out, f"{k}", f"p{k}x", f"n{k}x", f"p{k + 1}", f"n{k + 1}",
              (f"c{k + 1}a", f"c{k + 1}b"), seg.z_odd_inf, seg.z_even_inf, delay)

    end_p, end_n = f"p{segments}", f"n{segments}"
    out += [
        "",
        "* via stub, open",
        f"Tstubp  {end_p} 0 stubp 0  Z0={desc.STUB_Z0:.6g} TD={desc.STUB_DELAY:.6g} rel=10",
        f"Tstubn  {end_n} 0 stubn 0  Z0={desc.STUB_Z0:.6g} TD={desc.STUB_DELAY:.6g} rel=10",
        "",
        "* package trace",
    ]
    _pair(out, "pkg", end_p, end_n, "bondp", "bondn", ("pkga", "pkgb"),
          desc.PACKAGE_Z_ODD, desc.PACKAGE_Z_EVEN, desc.PACKAGE_DELAY)
    out += [
        "",
        "* bond wire",
        f"Lbondp  bondp op  {desc.BOND_L:.6g}",
        f"Lbondn  bondn on  {desc.BOND_L:.6g}",
        f"Kbond  Lbondp Lbondn  {desc.BOND_K:.6g}",
        "",
        f".ends {name}",
        "",
    ]
    return "\n".join(out)
