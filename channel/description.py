# ==============================================================================
# description.py  -  bench channel and launch fixture, one description
# ==============================================================================
"""Physical description of the bench channel and of the launch fixture.

Every block is a 4-port held as a block ABCD matrix over frequency, with
ports ordered input p, input n, output p, output n. The Touchstone files and
the SPICE ladder are both generated from the values in this file.

The coupled line is a symmetric stripline pair in a homogeneous dielectric,
so its even and odd modes travel at one velocity. Its dielectric is a set of
Debye poles, one a decade, so G = w C tan(d) with tan(d) between 0.018 and
0.022 from 10 MHz to 20 GHz, and the permittivity falls with frequency as
causality asks (4.25 at 10 MHz, 3.84 at 20 GHz). A constant tan(d) with a
constant C would be non-causal and shift the pulse against any SPICE model.
The ladder realises each pole as a series R-C branch, so the ladder and the
Touchstone files share the same dielectric exactly. The conductor impedance
is R_dc + r_skin sqrt(f) (1 + j), the skin term carrying its internal
inductance.
"""
from dataclasses import dataclass

import numpy as np

C_LIGHT = 299792458.0
Z_REF   = 50.0          # port reference, per side


# ------------------------------------------------------------------------------
# Dielectric
# ------------------------------------------------------------------------------
EPS_1GHZ    = 4.0       # relative permittivity at 1 GHz
TAN_DELTA   = 0.02      # loss tangent at 1 GHz
DEBYE_POLES = 10.0 ** np.arange(6.5, 11.0, 1.0)     # Hz


def _debye_shape(freq_hz):
    """Sum of unit Debye terms, one per pole."""
    freq_hz = np.asarray(freq_hz, dtype=float)
    return np.sum(1.0 / (1.0 + 1j * freq_hz[..., None] / DEBYE_POLES), axis=-1)


def _dielectric_constants():
    """eps_inf and the step of each pole for EPS_1GHZ and TAN_DELTA at 1 GHz.

    eps(f) = eps_inf + step * shape(f) with a real step, so the two targets
    fix both numbers.
    """
    shape = _debye_shape(1e9)
    step = -EPS_1GHZ * TAN_DELTA / shape.imag
    eps_inf = EPS_1GHZ - step * shape.real
    return eps_inf, step


EPS_INF, DEBYE_STEP = _dielectric_constants()


def permittivity(freq_hz):
    """Complex relative permittivity, eps' - j eps''."""
    return EPS_INF + DEBYE_STEP * _debye_shape(freq_hz)


# ------------------------------------------------------------------------------
# Coupled line
# ------------------------------------------------------------------------------
@dataclass(frozen=True)
class CoupledLine:
    z_odd:   float      # ohm, single-ended odd mode at 1 GHz
    z_even:  float      # ohm, single-ended even mode at 1 GHz
    r_dc:    float      # ohm/m per conductor
    r_skin:  float      # ohm/m per conductor at 1 Hz, rises as sqrt(f)
    length:  float      # m

    # per unit length matrices at the high-frequency limit of the dielectric
    @property
    def velocity_inf(self):
        return C_LIGHT / np.sqrt(EPS_INF)

    @property
    def modal_l(self):
        """Odd and even inductance per metre, from the 1 GHz impedances."""
        v_1ghz = C_LIGHT / np.sqrt(EPS_1GHZ)
        return np.array([self.z_odd, self.z_even]) / v_1ghz

    @property
    def modal_c_inf(self):
        """Odd and even capacitance per metre at eps_inf."""
        return 1.0 / (self.modal_l * self.velocity_inf ** 2)

    @property
    def l_matrix(self):
        l_odd, l_even = self.modal_l
        return 0.5 * np.array([[l_even + l_odd, l_even - l_odd],
                               [l_even - l_odd, l_even + l_odd]])

    @property
    def c_to_ground_inf(self):
        return self.modal_c_inf[1]

    @property
    def c_mutual_inf(self):
        c_odd, c_even = self.modal_c_inf
        return 0.5 * (c_odd - c_even)

    @property
    def delay(self):
        """Delay at the 1 GHz permittivity, s."""
        return self.length * np.sqrt(EPS_1GHZ) / C_LIGHT

    def series_z(self, freq_hz):
        """Per conductor series impedance without the external inductance."""
        return self.r_dc + self.r_skin * np.sqrt(freq_hz) * (1 + 1j)

    def abcd(self, freq_hz):
        freq_hz = np.asarray(freq_hz, dtype=float)
        omega = 2 * np.pi * freq_hz
        scale = permittivity(freq_hz) / EPS_INF
        z_modes = [self.series_z(freq_hz) + 1j * omega * l for l in self.modal_l]
        y_modes = [1j * omega * c * scale for c in self.modal_c_inf]
        return _modal_line(z_modes, y_modes, self.length)


# ------------------------------------------------------------------------------
# Block ABCD matrices, shape (F, 4, 4)
# ------------------------------------------------------------------------------
MODES = np.array([[1.0, 1.0], [-1.0, 1.0]]) / np.sqrt(2)     # columns odd, even


def _modal_line(z_modes, y_modes, length):
    """Coupled symmetric line from per-mode series Z and shunt Y per metre."""
    count = len(np.atleast_1d(z_modes[0]))
    a = np.zeros((count, 2, 2), complex)
    b = np.zeros((count, 2, 2), complex)
    c = np.zeros((count, 2, 2), complex)
    for index, (z, y) in enumerate(zip(z_modes, y_modes)):
        gamma_l = np.sqrt(z * y) * length
        zc = np.sqrt(z / y)
        outer = np.outer(MODES[:, index], MODES[:, index])
        a += np.cosh(gamma_l)[:, None, None] * outer
        b += (zc * np.sinh(gamma_l))[:, None, None] * outer
        c += (np.sinh(gamma_l) / zc)[:, None, None] * outer
    return _blocks(a, b, c, a)


def _blocks(a, b, c, d):
    return np.concatenate([np.concatenate([a, b], axis=2),
                           np.concatenate([c, d], axis=2)], axis=1)


def lossless_pair(freq_hz, z_odd, z_even, delay):
    freq_hz = np.asarray(freq_hz, dtype=float)
    omega = 2 * np.pi * freq_hz
    z_modes = [1j * omega * z * delay for z in (z_odd, z_even)]
    y_modes = [1j * omega * delay / z for z in (z_odd, z_even)]
    return _modal_line(z_modes, y_modes, 1.0)


def series_z(z_matrix):
    """Series 2x2 impedance per frequency, shape (F, 2, 2)."""
    unit = np.broadcast_to(np.eye(2), z_matrix.shape).astype(complex)
    return _blocks(unit, z_matrix, np.zeros_like(unit), unit)


def shunt_y(y_matrix):
    unit = np.broadcast_to(np.eye(2), y_matrix.shape).astype(complex)
    return _blocks(unit, np.zeros_like(unit), y_matrix, unit)


def coupled_inductors(freq_hz, inductance, coupling):
    omega = 2 * np.pi * np.asarray(freq_hz, dtype=float)
    mutual = coupling * inductance
    matrix = np.array([[inductance, mutual], [mutual, inductance]])
    return series_z(1j * omega[:, None, None] * matrix)


def open_stubs(freq_hz, z0, delay):
    omega = 2 * np.pi * np.asarray(freq_hz, dtype=float)
    y = 1j * np.tan(omega * delay) / z0
    return shunt_y(y[:, None, None] * np.eye(2))


def shunt_caps(freq_hz, capacitance):
    omega = 2 * np.pi * np.asarray(freq_hz, dtype=float)
    return shunt_y((1j * omega * capacitance)[:, None, None] * np.eye(2))


def cascade(*blocks):
    total = blocks[0]
    for block in blocks[1:]:
        total = total @ block
    return total


def abcd_to_s(abcd, z0=Z_REF):
    """4-port S matrix, ports input p, input n, output p, output n.

    The waves at each port are a, b with V = (a + b) sqrt(z0) and
    I = (a - b) / sqrt(z0), I flowing into the port.
    """
    count = abcd.shape[0]
    a, b = abcd[:, :2, :2], abcd[:, :2, 2:]
    c, d = abcd[:, 2:, :2], abcd[:, 2:, 2:]
    root = np.sqrt(z0)
    unit = np.broadcast_to(np.eye(2), (count, 2, 2))
    left = _blocks(root * unit, -(a * root + b / root),
                   -unit / root, -(c * root + d / root))
    right = _blocks(-root * unit, a * root - b / root,
                    -unit / root, c * root - d / root)
    return np.linalg.solve(left, right)


# ------------------------------------------------------------------------------
# Bench channel
# ------------------------------------------------------------------------------
LINE = CoupledLine(z_odd=50.0, z_even=62.0, r_dc=12.0, r_skin=5.94e-3, length=1.0)

STUB_Z0        = 50.0       # via stub, open, per side
STUB_DELAY     = 40e-12
PACKAGE_Z_ODD  = 40.0       # package trace
PACKAGE_Z_EVEN = 55.0
PACKAGE_DELAY  = 60e-12
BOND_L         = 1.0e-9     # bond wire, per side
BOND_K         = 0.3


def channel_abcd(freq_hz):
    return cascade(LINE.abcd(freq_hz),
                   open_stubs(freq_hz, STUB_Z0, STUB_DELAY),
                   lossless_pair(freq_hz, PACKAGE_Z_ODD, PACKAGE_Z_EVEN, PACKAGE_DELAY),
                   coupled_inductors(freq_hz, BOND_L, BOND_K))


# ------------------------------------------------------------------------------
# Launch fixture
# ------------------------------------------------------------------------------
CONNECTOR_C  = 0.2e-12      # per side
CONNECTOR_L  = 0.3e-9       # per side
FIXTURE_LINE = CoupledLine(z_odd=50.0, z_even=62.0, r_dc=12.0, r_skin=5.94e-3, length=0.04)


def fixture_abcd(freq_hz):
    return cascade(shunt_caps(freq_hz, CONNECTOR_C),
                   coupled_inductors(freq_hz, CONNECTOR_L, 0.0),
                   FIXTURE_LINE.abcd(freq_hz))


def measured_abcd(freq_hz):
    return cascade(fixture_abcd(freq_hz), channel_abcd(freq_hz))


# ------------------------------------------------------------------------------
# Differential figures
# ------------------------------------------------------------------------------
def sdd(s):
    """Differential block [[sdd11, sdd12], [sdd21, sdd22]] of a 1->3 4-port."""
    m = np.array([[1, -1, 0, 0], [0, 0, 1, -1]]) / np.sqrt(2)
    return m @ s @ m.T


def dc_loss_db(line=LINE):
    """SDD21 at DC, 100 ohm differential source and load, both conductors in the loop."""
    return 20 * np.log10(4 * Z_REF / (4 * Z_REF + 2 * line.r_dc * line.length))
