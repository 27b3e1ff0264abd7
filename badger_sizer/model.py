import math
from dataclasses import dataclass, fields, replace

import numpy as np

from .network import GROUND, INPUT, Network

TWO_PI = 2 * math.pi
BUFFER_S = 1e3      # ideal buffer between cascaded sections, as the thesis's buffered outputs


class ModelError(Exception):
    pass


# THESIS BIQUAD

@dataclass(frozen=True)
class Biquad:
    """The biquad of the FM receiver thesis, equation 3.4.9, values per side."""
    gm1: float
    gm2: float
    gm3: float
    gm4: float
    gm5: float
    c1: float
    c2: float
    c3: float = 0.0

    @property
    def pole_hz(self):
        return math.sqrt(self.gm2 * self.gm3 / (self.c1 * (self.c2 + self.c3))) / TWO_PI

    @property
    def pole_q(self):
        return math.sqrt((self.c2 + self.c3) / self.c1) * math.sqrt(self.gm2 * self.gm3) / self.gm4

    @property
    def zero_hz(self):
        return math.sqrt(self.gm1 * self.gm3 / (self.c1 * self.c2)) / TWO_PI

    @property
    def zero_q(self):
        # equation 3.4.13 is this with C1 = C2
        if self.gm5 == 0:
            return math.inf
        return TWO_PI * self.zero_hz * self.c2 / self.gm5

    @property
    def hf_gain(self):
        return self.c2 / (self.c2 + self.c3)

    def general_response(self, freq, va, vb, vc):
        """Equation 3.3.2 in the numbering of equation 3.4.9.

        va drives gm1, vb drives gm5 and vc the bottom plate of C2. va alone gives a low-pass, vb alone a
        band-pass and vc alone a high-pass.
        """
        s = TWO_PI * 1j * np.asarray(freq, dtype=float)
        numerator = s ** 2 * vc + s * self.gm5 / self.c2 * vb + self.gm1 * self.gm3 / (self.c1 * self.c2) * va
        denominator = (s ** 2 + s * self.gm4 / (self.c2 + self.c3)
                       + self.gm2 * self.gm3 / (self.c1 * (self.c2 + self.c3)))
        return self.hf_gain * numerator / denominator

    def response(self, freq):
        """Equation 3.4.9 with ideal integrators: one input, gm5 inverted."""
        return self.general_response(freq, 1, -1, 1)

    def network(self, sections=1, a0=None, pole_hz=None):
        """Sections driven as in figure 3.4.5 (Va = Vb = Vc), each after an ideal buffer."""
        network = Network(section_nodes(sections))
        values = dict(gm1=self.gm1, gm2=self.gm2, gm3=self.gm3, gm4=self.gm4, gm5=self.gm5)
        out = add_sections(network, INPUT, sections, values, self.c1, self.c2, self.c3,
                           dict(a0=a0, pole_hz=pole_hz))
        return network, out


def section_nodes(sections):
    nodes = ["x0", "out0"]
    for index in range(1, sections):
        nodes += [f"b{index}", f"x{index}", f"out{index}"]
    return nodes


def add_sections(network, source, sections, gm, c1, c2, c3, part, poles_hz=None, gx=None, gout=None):
    """Cascaded biquads from node source, each after the first behind an ideal buffer; returns the output.

    poles_hz gives a transconductor its own second pole in place of the common one, negative for a lead.
    gx and gout are conductances of nodes X and out besides those of the transconductors.
    """
    poles_hz = poles_hz or {}

    def own(name):
        return {**part, "pole_hz": poles_hz[name]} if name in poles_hz else part

    for index in range(sections):
        if index:
            source = f"b{index}"
            network.vccs(source, f"out{index - 1}", BUFFER_S)
            network.conductance(source, GROUND, BUFFER_S)
        x, out = f"x{index}", f"out{index}"
        network.capacitor(x, GROUND, c1)
        network.transconductor(f"gm1.{index}", x, source, gm["gm1"], **own("gm1"))
        network.transconductor(f"gm2.{index}", x, out, gm["gm2"], sign=-1, **own("gm2"))
        network.capacitor(out, source, c2)
        network.capacitor(out, GROUND, c3)
        network.transconductor(f"gm3.{index}", out, x, gm["gm3"], **own("gm3"))
        network.transconductor(f"gm4.{index}", out, out, gm["gm4"], sign=-1, **own("gm4"))
        if gx is not None:
            network.conductance(x, GROUND, gx)
        if gout is not None:
            network.conductance(out, GROUND, gout)
        if np.any(np.asarray(gm.get("gm5", 0.0)) != 0):
            network.transconductor(f"gm5.{index}", out, source, gm["gm5"], sign=-1, **part)
    return f"out{sections - 1}"


def thesis_values(pole_hz, zero_hz, pole_q, zero_q, c):
    """Equations 3.4.16 to 3.4.19, with C1 = C2 = C and no C3."""
    gm23 = TWO_PI * c * pole_hz
    gm1 = gm23 * (zero_hz / pole_hz) ** 2
    gm4 = gm23 / pole_q
    gm5 = 0.0 if math.isinf(zero_q) else gm23 * zero_hz / pole_hz / zero_q
    return Biquad(gm1, gm23, gm23, gm4, gm5, c, c)


# INTEGRATOR

def integrator_gm(unity_hz, c):
    """Transconductance whose integrator on c has unity gain at unity_hz (annex A.3.4.1)."""
    return TWO_PI * c * unity_hz


def integrator_unity_hz(gm, c):
    return gm / (TWO_PI * c)


def integrator_gain(gm, c, freq):
    return gm / (TWO_PI * c * np.asarray(freq, dtype=float))


def integrator_response(freq, a0, tau1, tau2):
    """Equation 3.4.3, the non-ideal integrator."""
    s = TWO_PI * 1j * np.asarray(freq, dtype=float)
    return a0 * (1 - s * tau2) / (1 + s * tau1)


def integrator_taus(gm, c, a0, pole_hz=None):
    """tau1 = C / go (equation 3.4.2 with go = gm / A0) and the excess phase of a second pole as tau2."""
    return c * a0 / gm, (0.0 if pole_hz is None else 1 / (TWO_PI * pole_hz))


def integrator_q(freq, tau1, tau2):
    """Equation 3.4.4."""
    omega = TWO_PI * np.asarray(freq, dtype=float)
    inverse = 1 / (omega * tau1) - omega * tau2
    with np.errstate(divide="ignore"):
        return 1 / inverse


def degraded_pole_q(pole_q, integrator_q_value):
    """Equation 3.4.5, two integrators of the same quality in the loop."""
    return 1 / (1 / pole_q + 2 / integrator_q_value)


def required_integrator_q(pole_q, relative_error):
    """Equation 3.4.6."""
    return 2 * pole_q / relative_error


def fitted_biquad(freq, response):
    """Pole and zero of the form of equation 3.3.1 fitted by least squares to a complex response.

    Returns (pole_hz, pole_q, zero_hz, zero_q, k), zero_q negative for zeros in the right half-plane.
    """
    s = TWO_PI * 1j * np.asarray(freq, dtype=float)
    h = np.asarray(response, dtype=complex)
    # h (s2 + b1 s + b0) = k s2 + n1 s + n0, linear in b1, b0, k, n1, n0
    columns = np.stack([h * s, h, -s ** 2, -s, -np.ones_like(s)], axis=-1)
    target = -h * s ** 2
    rows = np.concatenate([columns.real, columns.imag])
    values = np.concatenate([target.real, target.imag])
    scale = np.abs(rows).max(axis=0)
    solution, *_ = np.linalg.lstsq(rows / scale, values, rcond=None)
    b1, b0, k, n1, n0 = solution / scale
    if b0 <= 0 or n0 / k <= 0:
        raise ModelError(f"the response has no complex pole or zero pair to fit (b0 {b0:.3g}, n0/k {n0 / k:.3g})")
    pole = math.sqrt(b0)
    zero = math.sqrt(n0 / k)
    zero_q = math.inf if n1 == 0 else zero * k / n1
    return pole / TWO_PI, pole / b1, zero / TWO_PI, zero_q, k


# THE FILTER

@dataclass(frozen=True)
class Filter:
    """Drive node D, integration nodes X and out, values per side of the fully differential block.

    Capacitances cx, c3 and cd are everything else to ground at X, out and D: transistor, wiring and load.
    """
    gm1: object
    gm2: object
    gm3: object
    gm4: object
    c1: object
    c2: object
    cx: object
    c3: object
    cd: object
    gmd: object
    gl: object
    a0: object = None               # DC gain of every filter transconductor, None for ideal
    pole_hz: object = None          # second pole of every filter transconductor
    noise_factor: object = 3.2      # filter transconductor, pair and load
    drive_noise_factor: object = 3.0
    load_noise_factor: object = 3.0
    coupling_hz: object = None      # corner of the input AC coupling, None for DC coupling
    coupling_c: object = 2e-12      # coupling capacitor, its bias conductance sets the corner
    gate_c: object = 0.0            # drive input capacitance behind the coupling capacitor
    sections: int = 1
    poles_hz: dict = None           # second pole of each filter transconductor by name, negative for a lead
    gx: object = None               # conductance of node X besides gm / a0, measured
    gout: object = None             # conductance of node out likewise

    def scaled(self, **factors):
        return replace(self, **{name: getattr(self, name) * factor for name, factor in factors.items()})

    def frequency_scaled(self, factor):
        """Every gm / C ratio times factor, which moves the whole response up in frequency by factor."""
        conductances = ("gm1", "gm2", "gm3", "gm4", "gmd", "gl")
        changes = {name: getattr(self, name) * factor for name in conductances}
        if self.pole_hz is not None:
            changes["pole_hz"] = self.pole_hz * factor
        if self.poles_hz is not None:
            changes["poles_hz"] = {name: pole * factor for name, pole in self.poles_hz.items()}
        for name in ("gx", "gout"):
            if getattr(self, name) is not None:
                changes[name] = getattr(self, name) * factor
        if self.coupling_hz is not None:
            changes["coupling_hz"] = self.coupling_hz * factor
        return replace(self, **changes)

    def network(self):
        nodes = (["g"] if self.coupling_hz is not None else []) + ["d"] + section_nodes(self.sections)
        network = Network(nodes)

        gate = INPUT
        if self.coupling_hz is not None:
            gate = "g"
            bias = TWO_PI * np.asarray(self.coupling_hz) * np.asarray(self.coupling_c)
            network.capacitor(INPUT, gate, self.coupling_c)
            network.capacitor(gate, GROUND, self.gate_c)
            network.conductance(gate, GROUND, bias)
            network.noise_current("bias", gate, bias)
        network.transconductor("drive", "d", gate, self.gmd, noise_factor=self.drive_noise_factor)
        network.transconductor("load", "d", "d", self.gl, sign=-1, noise_factor=self.load_noise_factor)
        network.capacitor("d", GROUND, self.cd)

        values = dict(gm1=self.gm1, gm2=self.gm2, gm3=self.gm3, gm4=self.gm4)
        part = dict(a0=self.a0, pole_hz=self.pole_hz, noise_factor=self.noise_factor)
        out = add_sections(network, "d", self.sections, values, np.asarray(self.c1) + np.asarray(self.cx),
                           self.c2, self.c3, part, self.poles_hz, self.gx, self.gout)
        return network, out

    def solve(self, freq):
        network, out = self.network()
        return network.solve(freq), out

    def response(self, freq):
        solution, out = self.solve(freq)
        return solution.response(out)

    def drive_response(self, freq):
        solution, _ = self.solve(freq)
        return solution.response("d")

    def input_noise(self, freq, temp_c):
        """Input-referred differential noise density, V/sqrt(Hz): the two halves are independent."""
        solution, out = self.solve(freq)
        return np.sqrt(2 * solution.input_noise(out, temp_c))

    def noise_contributions(self, freq, temp_c):
        """Each source's share of the input-referred differential noise PSD, V2/Hz."""
        solution, out = self.solve(freq)
        gain = np.abs(solution.response(out)) ** 2
        return {name: 2 * psd / gain for name, psd in solution.noise_contributions(out, temp_c).items()}

    @property
    def ideal_biquad(self):
        """The biquad of equation 3.5.1 seen from node D, with C3 and the X parasitic."""
        return Biquad(self.gm1, self.gm2, self.gm3, self.gm4, 0.0, self.c1 + self.cx, self.c2, self.c3)


def filter_fields():
    return [field.name for field in fields(Filter)]
