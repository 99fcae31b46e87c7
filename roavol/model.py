"""Distortion of nfet switches sampling onto capacitors, after the paper on track-and-hold distortion (Yu, Sen and Leung)."""

import math
from dataclasses import dataclass, field

import numpy as np
from scipy.integrate import solve_ivp

INPUT = "input"
GROUND = "ground"

# Bitmasks of the probing tones, lower orders first
MASKS = (1, 2, 4, 3, 5, 6, 7)


class ModelError(ValueError):
    pass


@dataclass(frozen=True)
class Switch:
    """One nfet switch in triode, linearised at its bias.

    The conductance at zero drain-source voltage is k (overdrive - body u) +
    curvature u^2 / 2, where u is the channel level above the bias and body is
    1 + dVt/dVs. The curvature, which the paper leaves out, comes from the
    diffusion resistance and the mobility. It is scaled with the overdrive
    along the gate ramp, so that the channel still cuts off at zero overdrive.
    """

    k: float
    overdrive: float
    body: float
    vhigh: float
    fall: float
    curvature: float = 0.0

    def __post_init__(self):
        for name in ("k", "overdrive", "body", "vhigh"):
            value = getattr(self, name)
            if not math.isfinite(value) or value <= 0:
                raise ModelError(f"switch {name} is {value}, not a positive number")
        if not math.isfinite(self.fall) or self.fall < 0:
            raise ModelError(f"switch fall is {self.fall}, not a number of zero or more")
        if not math.isfinite(self.curvature):
            raise ModelError(f"switch curvature is {self.curvature}, not a number")
        if self.overdrive >= self.vhigh:
            raise ModelError(f"switch overdrive {self.overdrive} V is not under its gate level {self.vhigh} V")

    @property
    def conductance(self):
        return self.k * self.overdrive

    @property
    def slope(self):
        """Fall rate of the gate in V/s, infinite for a step."""
        return math.inf if self.fall == 0 else self.vhigh / self.fall

    @property
    def ramp(self):
        """Time from the start of the overdrive ramp to the cut-off."""
        return 0.0 if self.fall == 0 else self.overdrive / self.slope

    def scaled(self, factor):
        return Switch(self.k * factor, self.overdrive, self.body, self.vhigh, self.fall, self.curvature * factor)


@dataclass(frozen=True)
class Tones:
    """The input: one tone for harmonics, two for intermodulation."""

    amplitude: float
    frequency: float
    frequency2: float = 0.0
    amplitude2: float = 0.0

    def __post_init__(self):
        if not math.isfinite(self.amplitude) or self.amplitude <= 0:
            raise ModelError(f"amplitude is {self.amplitude}, not a positive number")
        if not math.isfinite(self.frequency) or self.frequency <= 0:
            raise ModelError(f"frequency is {self.frequency}, not a positive number")
        for name in ("frequency2", "amplitude2"):
            value = getattr(self, name)
            if not math.isfinite(value) or value < 0:
                raise ModelError(f"{name} is {value}, not a positive number (or 0 for the default)")
        if self.frequency2 == self.frequency:
            raise ModelError("the two tones of the intermodulation test are at the same frequency")

    @property
    def second(self):
        """The second tone of the intermodulation test, by default 0.1 % above the first."""
        return self.frequency2 or self.frequency * 1.001

    @property
    def tone_amplitude(self):
        """Amplitude of each of the two tones, by default the single-tone amplitude."""
        return self.amplitude2 or self.amplitude


@dataclass
class Network:
    """Capacitive nodes joined by switches.

    A terminal is a node number, INPUT or GROUND. The first switch whose near side
    is INPUT and whose gate falls is the one that samples. Its near side is taken as
    its source, so its cut-off instant follows the input.
    """

    capacitance: np.ndarray
    switches: list = field(default_factory=list)
    readout: np.ndarray = None

    def add(self, near, far, switch, falls):
        self.switches.append((near, far, switch, falls))

    @property
    def nodes(self):
        return self.capacitance.shape[0]

    @property
    def sampler(self):
        for near, far, switch, falls in self.switches:
            if near == INPUT and falls and switch.fall > 0:
                return switch
        return None


def _splits(mask):
    """Ordered pairs of non-empty disjoint masks whose union is mask."""
    pairs = []
    part = (mask - 1) & mask
    while part:
        pairs.append((part, mask ^ part))
        part = (part - 1) & mask
    return pairs


SPLITS = {mask: _splits(mask) for mask in MASKS}
BITS = {mask: [bit for bit in (1, 2, 4) if mask & bit] for mask in MASKS}
ORDER = {mask: bin(mask).count("1") for mask in MASKS}


class _Probe:
    """Harmonic probing of a network with three tones of symbolic amplitude.

    Each signal is kept as its multilinear coefficients: value[mask] holds the
    coefficient of the product of the amplitudes in mask.
    """

    def __init__(self, network, omegas):
        self.network = network
        self.omegas = np.asarray(omegas, dtype=float)
        self.inverse = np.linalg.inv(network.capacitance)
        self.sampler = network.sampler
        falling = [switch for _, _, switch, falls in network.switches if falls and switch.fall > 0]
        if self.sampler is not None and len(falling) > 1:
            raise ModelError("a network with a sampling switch may have no other falling gate")
        self.start = min([-switch.ramp for switch in falling], default=0.0)

    def frequency(self, mask):
        return sum(self.omegas[index] for index, bit in enumerate((1, 2, 4)) if mask & bit)

    def terminal(self, where, state, s, mask):
        if where == GROUND:
            return 0j
        if where == INPUT:
            if ORDER[mask] != 1:
                return 0j
            index = (1, 2, 4).index(mask)
            return np.exp(1j * self.omegas[index] * s)
        return state[mask][where]

    def overdrive(self, switch, falls, s):
        if s is None or not falls or switch.fall == 0:
            return switch.overdrive
        return min(switch.overdrive, -switch.slope * s)

    def currents(self, state, s, shifted, frozen=None, held=False):
        """Node currents for every mask; frozen names a mask whose own value is left out."""
        total = {mask: np.zeros(self.network.nodes, dtype=complex) for mask in MASKS}
        for near, far, switch, falls in self.network.switches:
            overdrive = self.overdrive(switch, falls, None if held else s)
            sampling = shifted and switch is self.sampler
            near_value = {mask: self.terminal(near, state, s, mask) for mask in MASKS}
            far_value = {mask: self.terminal(far, state, s, mask) for mask in MASKS}
            for mask in MASKS:
                if mask == frozen:
                    near_own = near_value[mask] if near == INPUT else 0j
                    difference = near_own - (far_value[mask] if far == INPUT else 0j)
                else:
                    difference = near_value[mask] - far_value[mask]
                squares = sum(near_value[a] * near_value[b] - far_value[a] * far_value[b] for a, b in SPLITS[mask])
                current = switch.k * overdrive * difference - 0.5 * switch.k * switch.body * squares
                # The cube's coefficient is 6 times the product, against the law's 1/6
                if ORDER[mask] == 3:
                    cubes = near_value[1] * near_value[2] * near_value[4] - far_value[1] * far_value[2] * far_value[4]
                    current += switch.curvature * overdrive / switch.overdrive * cubes

                # Cut-off frame: the gate ramp is shifted by the input at the cut-off
                if sampling:
                    current += switch.k * switch.body * sum(
                        near_value[mask ^ bit] - far_value[mask ^ bit] for bit in BITS[mask] if mask ^ bit)
                if isinstance(far, int):
                    total[mask][far] += current
                if isinstance(near, int):
                    total[mask][near] -= current
        return total

    def admittance(self, s):
        matrix = np.zeros((self.network.nodes, self.network.nodes))
        for near, far, switch, falls in self.network.switches:
            conductance = switch.k * self.overdrive(switch, falls, s)
            for a, b in ((near, far), (far, near)):
                if isinstance(a, int):
                    matrix[a, a] += conductance
                    if isinstance(b, int):
                        matrix[a, b] -= conductance
        return matrix

    def steady(self, s):
        """Values at s in the steady state with every gate held on."""
        state = {mask: np.zeros(self.network.nodes, dtype=complex) for mask in MASKS}
        admittance = self.admittance(None)
        for mask in MASKS:
            drive = self.currents(state, s, shifted=False, frozen=mask, held=True)[mask]
            matrix = 1j * self.frequency(mask) * self.network.capacitance + admittance
            state[mask] = np.linalg.solve(matrix, drive)
        return state

    def jump(self, state):
        """Charge moved by the shift of the ramp's corner with the input, third order.

        The corner of the overdrive ramp moves with the input at the cut-off. To third
        order its effect is an impulse of conductance at the corner.
        """
        switch = self.sampler
        near, far = next((n, f) for n, f, sw, _ in self.network.switches if sw is switch)
        charge = np.zeros(self.network.nodes, dtype=complex)
        s = self.start
        for bit in (1, 2, 4):
            difference = self.terminal(near, state, s, bit) - self.terminal(far, state, s, bit)
            moved = -switch.k * switch.body**2 / switch.slope * difference
            if isinstance(far, int):
                charge[far] += moved
            if isinstance(near, int):
                charge[near] -= moved
        state[7] = state[7] + self.inverse @ charge
        return state

    def tracked(self):
        """Node values at the cut-off, s = 0, for every mask."""
        state = self.steady(self.start)
        if self.start == 0.0:
            return state
        if self.sampler is not None:
            state = self.jump(state)
        nodes = self.network.nodes

        def derivative(s, flat):
            values = {mask: flat[i * nodes:(i + 1) * nodes] for i, mask in enumerate(MASKS)}
            currents = self.currents(values, s, shifted=self.sampler is not None)
            return np.concatenate([self.inverse @ currents[mask] for mask in MASKS])

        flat = np.concatenate([state[mask] for mask in MASKS])
        solution = solve_ivp(derivative, (self.start, 0.0), flat, method="DOP853", rtol=1e-10, atol=1e-13)
        if not solution.success:
            raise ModelError(f"time-varying kernels did not converge: {solution.message}")
        end = solution.y[:, -1]
        return {mask: end[i * nodes:(i + 1) * nodes] for i, mask in enumerate(MASKS)}


def _read(values, readout):
    return {mask: complex(readout @ values[mask]) for mask in MASKS}


def _sample(tracked, probe, delay):
    """Output at the signal-dependent cut-off t = -delay x(t), to third order.

    tracked holds the output for a cut-off at any fixed instant, which is a
    time-invariant system, so its derivatives are j times the frequency.
    """
    first = {mask: 1j * probe.frequency(mask) * tracked[mask] for mask in MASKS}
    second = {mask: (1j * probe.frequency(mask)) ** 2 * tracked[mask] for mask in MASKS}
    instant = {bit: -delay for bit in (1, 2, 4)}
    for mask in (3, 5, 6):
        instant[mask] = delay**2 * 1j * probe.frequency(mask)

    sampled = {}
    for mask in MASKS:
        value = tracked[mask] + sum(first[a] * instant[b] for a, b in SPLITS[mask])
        if ORDER[mask] == 3:
            for bit in (1, 2, 4):
                others = [other for other in (1, 2, 4) if other != bit]
                value += second[bit] * instant[others[0]] * instant[others[1]]
        sampled[mask] = value
    return sampled


@dataclass(frozen=True)
class Kernels:
    """Multilinear output coefficients of one probe, whole and in parts."""

    omegas: tuple
    continuous: dict
    tracked: dict
    total: dict

    def part(self, name):
        if name == "continuous":
            return self.continuous
        if name == "time_varying":
            return {mask: self.tracked[mask] - self.continuous[mask] for mask in MASKS}
        if name == "sampling":
            return {mask: self.total[mask] - self.tracked[mask] for mask in MASKS}
        if name == "total":
            return self.total
        raise ModelError(f"unknown part {name}")

    def combine(self, other, scale, order_sign=False):
        """These kernels plus scale times other's, with other's odd orders negated if order_sign is set.

        order_sign suits another side driven with the opposite input.
        """
        def add(mine, theirs):
            return {mask: mine[mask] + scale * theirs[mask] * ((-1) ** ORDER[mask] if order_sign else 1)
                    for mask in MASKS}
        return Kernels(self.omegas, add(self.continuous, other.continuous), add(self.tracked, other.tracked),
                       add(self.total, other.total))

    def delayed(self, delay):
        """The same kernels for an output taken delay seconds later."""
        factor = {mask: np.exp(1j * sum(w for w, bit in zip(self.omegas, (1, 2, 4)) if mask & bit) * delay)
                  for mask in MASKS}
        return Kernels(self.omegas, *({mask: part[mask] * factor[mask] for mask in MASKS}
                                      for part in (self.continuous, self.tracked, self.total)))


def probe(network, omegas):
    """Kernels of a network at the three probing frequencies (rad/s)."""
    probing = _Probe(network, omegas)
    continuous = _read(probing.steady(0.0), network.readout)
    tracked = _read(probing.tracked(), network.readout) if probing.start < 0 else continuous
    total = tracked
    if probing.sampler is not None:
        total = _sample(tracked, probing, probing.sampler.body / probing.sampler.slope)
    return Kernels(tuple(omegas), continuous, tracked, total)


def single_network(switch, capacitance):
    """One switch from the input onto one capacitor to ground."""
    if not math.isfinite(capacitance) or capacitance <= 0:
        raise ModelError(f"capacitance is {capacitance}, not a positive number")
    network = Network(np.array([[capacitance]]), readout=np.array([1.0]))
    network.add(INPUT, 0, switch, falls=True)
    return network


def bottom_plate_network(input_switch, vcm_switch, capacitance, bottom, top):
    """Bottom-plate pair while the Vcm switch opens, read as the charge held on the top plate.

    Node 0 is the bottom plate and node 1 the top plate. The output is the top-plate
    voltage after the bottom plate is driven to a fixed level, sign changed, so that
    it follows the input with a gain of about C/(C + top).
    """
    for name, value in (("capacitance", capacitance), ("bottom", bottom), ("top", top)):
        if not math.isfinite(value) or value < 0 or (name == "capacitance" and value == 0):
            raise ModelError(f"{name} capacitance is {value}, not a positive number")
    if bottom == 0 and top == 0:
        raise ModelError("the bottom and top plates have no capacitance to ground, so the pair floats")
    matrix = np.array([[capacitance + bottom, -capacitance], [-capacitance, capacitance + top]])
    network = Network(matrix, readout=np.array([capacitance / (capacitance + top), -1.0]))
    network.add(INPUT, 0, input_switch, falls=False)
    network.add(GROUND, 1, vcm_switch, falls=True)
    return network


@dataclass(frozen=True)
class Figures:
    """Distortion ratios (linear, relative to the fundamental)."""

    hd2: float
    hd3: float
    im2: float
    im3: float

    def db(self):
        return {name: (20 * math.log10(value) if value > 0 else None)
                for name, value in (("hd2_db", self.hd2), ("hd3_db", self.hd3), ("im2_db", self.im2),
                                    ("im3_db", self.im3))}


PARTS = ("continuous", "time_varying", "sampling")


@dataclass(frozen=True)
class Result:
    total: Figures
    parts: dict
    gain: complex

    def as_dict(self):
        out = dict(self.total.db())
        for name in PARTS:
            out[name] = self.parts[name].db()
        out["gain"] = abs(self.gain)
        out["gain_phase_deg"] = math.degrees(np.angle(self.gain))
        return out


PROBES = ("harmonic", "im3", "im2")


def probes(tones):
    """The three probes: harmonics, the difference pair for IM3 and the sum pair for IM2."""
    w1 = 2 * math.pi * tones.frequency
    w2 = 2 * math.pi * tones.second
    return {"harmonic": (w1, w1, w1), "im3": (w1, w1, -w2), "im2": (w1, w2, w2)}


def figures(kernels, tones):
    """Whole and per-part figures from the kernels of the three probes.

    A probe left out of kernels leaves its figures at nan, which db() gives as None.
    """
    amplitude, pair = tones.amplitude, tones.tone_amplitude
    absent = math.nan

    def of(name):
        values = {"hd2": absent, "hd3": absent, "im2": absent, "im3": absent}
        if "harmonic" in kernels:
            hd, fundamental = kernels["harmonic"].part(name), abs(kernels["harmonic"].total[1])
            values["hd2"] = amplitude / 2 * abs(hd[3] / 2) / fundamental
            values["hd3"] = amplitude**2 / 4 * abs(hd[7] / 6) / fundamental
        if "im3" in kernels:
            im, fundamental_pair = kernels["im3"].part(name), abs(kernels["im3"].total[1])
            values["im3"] = 0.75 * pair**2 * abs(im[7] / 6) / fundamental_pair
            if "im2" in kernels:
                values["im2"] = pair * abs(kernels["im2"].part(name)[3] / 2) / fundamental_pair
        return Figures(**values)

    gain = kernels["harmonic"].total[1] if "harmonic" in kernels else complex(absent)
    return Result(of("total"), {name: of(name) for name in PARTS}, gain)


def single(switch, capacitance, tones):
    """One switch into a capacitor (sections II to V of the paper)."""
    network = single_network(switch, capacitance)
    return figures({name: probe(network, omegas) for name, omegas in probes(tones).items()}, tones)


def _bottom_plate_kernels(input_switch, vcm_switch, capacitance, bottom, top, omegas, readout, skew):
    if readout not in ("driven", "hold"):
        raise ModelError(f"unknown readout {readout} (driven or hold)")
    kernels = probe(bottom_plate_network(input_switch, vcm_switch, capacitance, bottom, top), omegas)
    if readout == "driven":
        return kernels

    # Second opening: the input switch onto the bottom plate with the top plate floating
    load = bottom + capacitance * top / (capacitance + top)
    second = probe(single_network(input_switch, load), omegas)
    # Each gate starts to fall one ramp before its cut-off
    gap = skew + input_switch.ramp - vcm_switch.ramp
    return kernels.combine(second.delayed(gap), top / (capacitance + top))


def bottom_plate(input_switch, vcm_switch, capacitance, bottom, top, tones, readout="driven", skew=0.0):
    """The bottom-plate pair of section VI, single-ended."""
    kernels = {name: _bottom_plate_kernels(input_switch, vcm_switch, capacitance, bottom, top, omegas, readout, skew)
               for name, omegas in probes(tones).items()}
    return figures(kernels, tones)


def _wanted(tones, wanted):
    table = probes(tones)
    unknown = [name for name in wanted if name not in table]
    if unknown:
        raise ModelError(f"unknown probe {', '.join(unknown)} (known: {', '.join(table)})")
    return {name: omegas for name, omegas in table.items() if name in wanted}


def differential(kernels_of, tones, mismatch, wanted=PROBES):
    """Two sides driven in opposite sense, with k of side p and side n apart by mismatch.

    kernels_of(scale, omegas) gives one side's kernels with every switch's k scaled.
    wanted names the probes to run, so that a caller needing only the harmonics
    or only IM3 saves the others.
    """
    if not math.isfinite(mismatch) or mismatch <= 0 or mismatch >= 1:
        raise ModelError(f"mismatch is {mismatch}, but the even orders of a pair need a mismatch above 0 and under 1")
    kernels = {}
    for name, omegas in _wanted(tones, wanted).items():
        positive = kernels_of(1 + mismatch / 2, omegas)
        negative = kernels_of(1 - mismatch / 2, omegas)
        kernels[name] = positive.combine(negative, -1.0, order_sign=True)
    return figures(kernels, tones)


def single_differential(switch, capacitance, tones, mismatch):
    return differential(lambda scale, omegas: probe(single_network(switch.scaled(scale), capacitance), omegas),
                        tones, mismatch)


def bottom_plate_differential(input_switch, vcm_switch, capacitance, bottom, top, tones, mismatch,
                              readout="driven", skew=0.0, wanted=PROBES):
    def kernels_of(scale, omegas):
        return _bottom_plate_kernels(input_switch.scaled(scale), vcm_switch.scaled(scale), capacitance, bottom, top,
                                     omegas, readout, skew)
    return differential(kernels_of, tones, mismatch, wanted)


def _channel(switch, level, near, far, physical):
    """Current from near to far for a gate overdrive level over the bias."""
    k, body = switch.k, switch.body
    bend = switch.curvature * level / switch.overdrive * (near**3 - far**3) / 6
    if not physical:
        return k * (level * (near - far) - 0.5 * body * (near**2 - far**2)) + bend
    low, high = sorted((near, far))
    top = min(high, level / body)
    if top <= low:
        return 0.0
    integral = level * (top - low) - 0.5 * body * (top**2 - low**2)
    return k * integral * (1 if near > far else -1) + (bend if level > 0 else 0.0)


def phase_steps(network, amplitude, frequency, points=16, physical=False):
    """Held output of a network over one period of input phase, by direct solution.

    This checks the kernels. Each point starts in steady tracking, runs through the
    gate ramp and stops where the sampling switch cuts off, or at the end of the
    ramp for a network without one. Without physical, the channel current is the
    polynomial that the kernels expand, stopped where the input-side conductance
    reaches zero. With physical, it is the integral of the conductance clipped at
    zero, which is exact for this device law, stopped where the channel is cut at
    both ends.
    """
    omega = 2 * math.pi * frequency
    inverse = np.linalg.inv(network.capacitance)
    probing = _Probe(network, (omega, omega, omega))
    rates = np.linalg.eigvals(inverse @ probing.admittance(None))
    tau = 1 / min(rates.real)
    start = probing.start - 40 * tau
    sampler = network.sampler
    switches = [(near, far, switch, falls and switch.fall > 0) for near, far, switch, falls in network.switches]

    def level(switch, falls, t):
        return min(switch.overdrive, -switch.slope * t) if falls else switch.overdrive

    record = []
    for n in range(points):
        phase = 2 * math.pi * n / points

        def signal(t):
            return amplitude * math.cos(omega * t + phase)

        def value(where, t, nodes):
            return signal(t) if where == INPUT else 0.0 if where == GROUND else nodes[where]

        def derivative(t, nodes):
            currents = np.zeros(network.nodes)
            for near, far, switch, falls in switches:
                current = _channel(switch, level(switch, falls, t), value(near, t, nodes), value(far, t, nodes),
                                   physical)
                if isinstance(far, int):
                    currents[far] += current
                if isinstance(near, int):
                    currents[near] -= current
            return inverse @ currents

        def cutoff(t, nodes):
            for near, far, switch, falls in switches:
                if switch is sampler:
                    edge = signal(t) if not physical else min(signal(t), value(far, t, nodes))
                    return level(switch, True, t) - switch.body * edge
            return -t
        cutoff.terminal = True
        cutoff.direction = -1

        steady = probing.steady(start)[1]
        initial = amplitude * np.real(steady * np.exp(1j * phase))
        end = 2 * amplitude * (sampler.body / sampler.slope if sampler else 0) + 10 * tau
        solution = solve_ivp(derivative, (start, end), initial, method="DOP853", rtol=1e-12, atol=1e-15,
                             events=cutoff, max_step=tau)
        if not solution.success:
            raise ModelError(f"phase step {n} did not converge: {solution.message}")
        if not len(solution.t_events[0]):
            raise ModelError(f"phase step {n} never reached the cut-off")
        record.append(float(network.readout @ solution.y_events[0][0]))
    return np.array(record)


@dataclass(frozen=True)
class Bias:
    """A switch linearised from its device table, with the figures it came from."""

    switch: Switch
    threshold: float
    model_threshold: float
    body_slope: float
    model_body_slope: float
    resistance: float
    load: float

    def as_dict(self):
        return {"k_a_per_v2": self.switch.k, "overdrive_v": self.switch.overdrive,
                "threshold_v": self.threshold, "model_threshold_v": self.model_threshold,
                "body_slope": self.body_slope, "model_body_slope": self.model_body_slope,
                "curvature_s_per_v2": self.switch.curvature, "on_resistance_ohm": self.resistance,
                "output_capacitance_f": self.load}


def bias(table, vg, level, fall, contact=0.0):
    """The switch of a device table with its gate at vg and its channel at level.

    k is the slope of the on-conductance with the gate and body follows from its
    slope with the channel level, so that the linear law gives the measured
    conductance and both slopes exactly. The threshold of this law is then
    vg - level - overdrive, which lies under the device's own threshold because
    the diffusion resistance and the mobility bend the conductance at the top.
    contact is a series resistance in ohms, such as the contacts of a layout,
    folded into the conductance and its slopes.
    """
    if not math.isfinite(contact) or contact < 0:
        raise ModelError(f"contact resistance is {contact}, not a number of zero or more")
    channel = table.conductance(vg, level)
    if channel <= 0 or table.slope_gate(vg, level) <= 0:
        raise ModelError(f"the switch is not on at vg = {vg} V and {level} V (conductance {channel:.3g} S)")
    share = 1 / (1 + contact * channel)
    conductance = channel * share
    k = table.slope_gate(vg, level) * share**2
    slope = table.slope_channel(vg, level)
    curvature = table.curvature(vg, level) * share**2 - 2 * contact * slope**2 * share**3
    switch = Switch(k=k, overdrive=conductance / k, body=-slope * share**2 / k, vhigh=vg, fall=fall,
                    curvature=curvature)
    return Bias(switch=switch, threshold=table.threshold(vg, level), model_threshold=vg - level - conductance / k,
                body_slope=table.at("vth", vg, level, dy=1), model_body_slope=switch.body - 1,
                resistance=1 / conductance, load=table.drain_capacitance(vg, level))
