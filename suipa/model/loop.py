"""The lifted K-path loop at slice rate, after "Synthesis of Higher-Order K-Delta-1-Sigma Modulators
for Wideband ADCs" (V. Saxena and R. J. Baker), Sections II to IV.

Voltages are about vcm. Slice n belongs to path k = n mod 8 and starts at the strobe of comparator k.
"""

import math
from dataclasses import dataclass, field, fields, replace

import numpy

PATHS = 8
FS = 50e6
SLICE = 1 / (PATHS * FS)
BOLTZMANN = 1.380649e-23


def _kt_over_c(capacitance, kelvin=300.15, factor=2.4):
    return math.sqrt(factor * BOLTZMANN * kelvin / capacitance)


@dataclass
class Parameters:
    vfs: float = 0.4
    ci1: tuple = (200e-15,) * PATHS
    cf1: float = 1.6e-12
    cg1: float = 6e-15
    ci2: float = 100e-15
    ci3: float = 45e-15
    cf2: float = 450e-15
    f_loop1: float = 430e6
    f_loop2: float = 260e6
    beta1: float = 0.6
    beta2: float = 0.4
    t_state1: float = 1.4e-9
    t_state2: float = 1.4e-9
    t_comparator: float = 0.6e-9
    tau_comparator: float = 60e-12
    t_dac1: float = 0.1e-9
    t_dac2: float = 0.1e-9
    t_enable: float = 0.0
    t_plate1: float = 0.0
    t_plate2: float = 0.0
    delay_state1: float = 0.0
    delay_state2: float = 0.0
    delay_toggle1: float = 0.0
    delay_toggle2: float = 0.0
    departure_share1: float = 1.0
    departure_share2: float = 1.0
    gain1: float = 1000.0
    gain2: float = 1000.0
    offset1: float = 0.0
    offset2: float = 0.0
    comparator_offset: tuple = (0.0,) * PATHS
    noise_rms: float = field(default_factory=lambda: _kt_over_c(200e-15))
    hd2_dbc: float = -80.0
    hd3_dbc: float = -80.0
    supply_to_offset: float = 0.01
    seed: int = 1

    @classmethod
    def ideal(cls, g1=0.00375, a1=0.125, a2=0.1, c1=0.223, f_loop=3 * FS):
        """Published coefficients with ideal op-amps, no noise, offset or distortion.

        Both packets start half a slice before the next strobe, as in the paper's timing, so that the
        settling factor is exp(-pi f_loop / (K fs)).
        """
        cf1 = 1.6e-12
        cf2 = 450e-15
        return cls(ci1=(a1 * cf1,) * PATHS, cf1=cf1, cg1=g1 * cf1, ci2=c1 * cf2, ci3=a2 * cf2, cf2=cf2,
                   f_loop1=f_loop, f_loop2=f_loop, t_state1=SLICE / 2, t_state2=SLICE / 2,
                   t_comparator=SLICE / 2, tau_comparator=0.0, t_dac1=0.0, t_dac2=0.0,
                   gain1=math.inf, gain2=math.inf, offset1=0.0, offset2=0.0,
                   comparator_offset=(0.0,) * PATHS, noise_rms=0.0, hd2_dbc=-math.inf, hd3_dbc=-math.inf,
                   supply_to_offset=0.0)

    @classmethod
    def from_dict(cls, values):
        """Every field must be given, and no other."""
        names = {item.name for item in fields(cls)}
        missing = sorted(names - set(values))
        unknown = sorted(set(values) - names)
        if missing or unknown:
            raise ValueError(f"parameters missing {missing}, unknown {unknown}")
        return cls(**values)

    @property
    def a1(self):
        return tuple(c / self.cf1 for c in self.ci1)

    @property
    def g1(self):
        return self.cg1 / self.cf1

    @property
    def c1(self):
        return self.ci2 / self.cf2

    @property
    def a2(self):
        return self.ci3 / self.cf2

    def check(self):
        for item in fields(self):
            value = getattr(self, item.name)
            values = value if isinstance(value, tuple) else (value,)
            if item.name in ("ci1", "comparator_offset") and (not isinstance(value, tuple) or len(value) != PATHS):
                raise ValueError(f"{item.name} must hold {PATHS} values, not {value!r}")
            for number in values:
                if not isinstance(number, (int, float)) or isinstance(number, bool) or math.isnan(number):
                    raise ValueError(f"{item.name} = {value!r} is not a number")
        positive = ["vfs", "cf1", "cf2", "ci2", "ci3", "f_loop1", "f_loop2", "beta1", "beta2", "gain1", "gain2"]
        for name in positive:
            if not getattr(self, name) > 0:
                raise ValueError(f"{name} must be positive")
        if min(self.ci1) <= 0 or self.cg1 < 0 or self.noise_rms < 0:
            raise ValueError("ci1, cg1 and noise_rms must not be negative")
        return self


# block form of the paper (Eq. 4 to 9)

def cifb_abcd(a1=0.125, a2=0.1, b1=0.125, c1=0.223, c2=7.66, g1=0.00375):
    """Second-order CIFB loop of Fig. 4 with delaying integrators, U = (u, v)."""
    a = numpy.array([[1.0, -g1], [c1, 1.0]])
    b = numpy.array([[b1, -a1], [0.0, -a2]])
    c = numpy.array([[0.0, c2]])
    d = numpy.zeros((1, 2))
    return a, b, c, d


def ksci_abcd(alpha0, gamma0):
    """One K-path integrator (Eq. 8), P in, O out."""
    a = numpy.array([[1.0, 0.0], [1 - alpha0, gamma0]])
    b = numpy.array([[1.0], [0.0]])
    c = numpy.array([[1 - alpha0, gamma0]])
    d = numpy.zeros((1, 1))
    return a, b, c, d


def integrators_abcd(settling):
    """Block-diagonal ABCD_int of every integrator (Eq. 9), settling = [(alpha0, gamma0), ...]."""
    blocks = [ksci_abcd(alpha0, gamma0) for alpha0, gamma0 in settling]
    order = 2 * len(blocks)
    a = numpy.zeros((order, order))
    b = numpy.zeros((order, len(blocks)))
    c = numpy.zeros((len(blocks), order))
    for i, (ai, bi, ci, _) in enumerate(blocks):
        a[2 * i:2 * i + 2, 2 * i:2 * i + 2] = ai
        b[2 * i:2 * i + 2, i:i + 1] = bi
        c[i:i + 1, 2 * i:2 * i + 2] = ci
    return a, b, c, numpy.zeros((len(blocks), len(blocks)))


def kd1s_abcd(loop, integrators):
    """Combination of Eq. 7: A_int + B_int (A - I) C_int, B_int B, C C_int, D."""
    a, b, c, d = loop
    a_int, b_int, c_int, _ = integrators
    identity = numpy.eye(a.shape[0])
    return a_int + b_int @ (a - identity) @ c_int, b_int @ b, c @ c_int, d


def eq3_settling(f_loop, paths=PATHS, fs=FS):
    """alpha0 and gamma0 of Eq. 2 and 3 from the loop unity-gain frequency beta f_un."""
    alpha0 = math.exp(-math.pi * f_loop / (paths * fs))
    gamma0 = (paths / 2 - 1) / (paths / 2) * alpha0
    return alpha0, gamma0


def simulate_abcd(abcd, u):
    """Single-bit modulator on a state-space loop filter; returns v (+-1) and the states before each slice."""
    a, b, c, d = (numpy.asarray(m, dtype=float) for m in abcd)
    u = _checked_signal(u, "u")
    order = a.shape[0]
    rows = [tuple(a[i]) for i in range(order)]
    input_gain = tuple(b[:, 0])
    feedback_gain = tuple(b[:, 1])
    output = tuple(c[0])
    through = d[0, 0]
    x = [0.0] * order
    v = numpy.empty(len(u), dtype=numpy.int8)
    states = numpy.empty((len(u), order))
    for n, un in enumerate(u.tolist()):
        states[n] = x
        y = sum(ci * xi for ci, xi in zip(output, x)) + through * un
        vn = 1 if y > 0 else -1
        v[n] = vn
        x = [sum(aij * xj for aij, xj in zip(row, x)) + bu * un + bv * vn
             for row, bu, bv in zip(rows, input_gain, feedback_gain)]
    return v, states


# settling of one integrator at slice rate

def residue(lead, tau):
    """Unsettled fraction at a strobe of a packet that starts lead seconds before it."""
    if tau == 0:
        return 0.0
    return math.exp(-max(lead, 0.0) / tau)


def integrator_step(settled, unsettled, decay, packets):
    """One slice of an integrator: the unsettled part decays, then each (packet, residue) is added.

    The state sampled at the next strobe is settled - unsettled.
    """
    unsettled *= decay
    for packet, fraction in packets:
        settled += packet
        unsettled += fraction * packet
    return settled, unsettled


def settling_response(packets, fraction, decay):
    """Sampled state after each slice for one packet a slice, all with the same residue."""
    settled = unsettled = 0.0
    sampled = numpy.empty(len(packets))
    for n, packet in enumerate(numpy.asarray(packets, dtype=float).tolist()):
        settled, unsettled = integrator_step(settled, unsettled, decay, ((packet, fraction),))
        sampled[n] = settled - unsettled
    return sampled


def settling_filter(fraction, decay):
    """W(z) = (1 - a) + a (1 - r) z^-1 / (1 - r z^-1) as numerator and denominator in z^-1."""
    return numpy.array([1 - fraction, fraction - decay]), numpy.array([1.0, -decay])


# blocks of one slice

def sampler(vin, params):
    """Static polynomial with the measured HD2 and HD3 at -6 dBFS."""
    amplitude = 0.5 * params.vfs
    h2 = 2 * 10 ** (params.hd2_dbc / 20) / amplitude
    h3 = 4 * 10 ** (params.hd3_dbc / 20) / amplitude ** 2
    return vin + h2 * vin ** 2 + h3 * vin ** 3


def decision_time(overdrive, params):
    overdrive = max(abs(overdrive), 1e-6)
    return max(params.t_comparator + params.tau_comparator * math.log(1e-3 / overdrive), 0.0)


# packet timing, every lead taken from the packet's plate at 1 - 1/e of its move to the next strobe

def state_lead(params, index):
    """Lead of integrator index's state packet, less its calibrated start delay."""
    return getattr(params, f"t_state{index}") - getattr(params, f"delay_state{index}")


def dac_time(overdrive, params):
    """From the strobe to the DACs' move: the decision, or the enable if that comes later (t_enable 0 follows
    the decision)."""
    return max(params.t_enable, decision_time(overdrive, params))


def toggle_lead(overdrive, params, index):
    """Lead of integrator index's toggle: the slice less the DAC's move, its plate and the start delay.

    A DAC that moves before the plate's own ph2 switch is on reaches the plate only with that switch, so
    the move counts from t_plate at the earliest.
    """
    moved = max(dac_time(overdrive, params), getattr(params, f"t_plate{index}"))
    return SLICE - moved - getattr(params, f"t_dac{index}") - getattr(params, f"delay_toggle{index}")


def departure(capacitance_ratio, beta, unsettled, sampled, gain, share=1.0):
    """Change of an integrator's final value when a path leaves its virtual ground at a strobe.

    The virtual ground sits at -share beta E - x/A (E the unsettled part, x the output, share 1 for a
    single-pole loop), and the departing plates keep C times it, so the final value moves by
    (C/CF)(-share beta E - x/A).
    """
    return capacitance_ratio * (-share * beta * unsettled - sampled / gain)


@dataclass
class Result:
    v: numpy.ndarray
    x1: numpy.ndarray
    x2: numpy.ndarray
    s: numpy.ndarray


def _checked_signal(values, name, length=None):
    array = numpy.asarray(values, dtype=float)
    if array.ndim != 1 or len(array) < PATHS:
        raise ValueError(f"{name} must be one sequence of at least {PATHS} slices, not shape {array.shape}")
    if length is not None and len(array) != length:
        raise ValueError(f"{name} holds {len(array)} slices where {length} were expected")
    if not numpy.all(numpy.isfinite(array)):
        raise ValueError(f"{name} holds a value that is not finite")
    return array


def _checked_parameters(params):
    if not isinstance(params, Parameters):
        raise TypeError(f"params must be Parameters, not {type(params).__name__}")
    return params.check()


def _run(params, vin, forced=None, x1_start=0.0, x2_start=0.0, previous=None, ripple=None, overdrives=None,
         x1_held=None, x2_held=None):
    _checked_parameters(params)
    slices = len(vin)
    ripple = numpy.zeros(slices) if ripple is None else _checked_signal(ripple, "ripple", slices)
    overdrives = None if overdrives is None else _checked_signal(overdrives, "overdrives", slices).tolist()
    x1_held = None if x1_held is None else _checked_signal(x1_held, "x1_held", slices).tolist()
    x2_held = None if x2_held is None else _checked_signal(x2_held, "x2_held", slices).tolist()
    history = [-1] * PATHS if previous is None else [int(value) for value in previous]
    if len(history) != PATHS or any(value not in (-1, 1) for value in history):
        raise ValueError(f"previous must hold {PATHS} decisions of +-1")

    vfs = params.vfs
    a1 = params.a1
    g1, c1, a2 = params.g1, params.c1, params.a2
    leave1 = tuple(c / params.cf1 + g1 for c in params.ci1)
    leave2 = c1 + a2
    tau1 = 1 / (2 * math.pi * params.f_loop1)
    tau2 = 1 / (2 * math.pi * params.f_loop2)
    decay1, decay2 = residue(SLICE, tau1), residue(SLICE, tau2)
    state1, state2 = residue(state_lead(params, 1), tau1), residue(state_lead(params, 2), tau2)
    comparator_offset = params.comparator_offset
    noise = numpy.random.default_rng(params.seed).normal(0.0, 1.0, slices) * params.noise_rms
    held = (sampler(vin, params) + noise).tolist()
    offset1 = (params.offset1 + params.supply_to_offset * ripple).tolist()
    offset2 = params.offset2
    gain1, gain2, beta1, beta2 = params.gain1, params.gain2, params.beta1, params.beta2

    v = numpy.empty(slices, dtype=numpy.int8)
    x1_out = numpy.empty(slices)
    x2_out = numpy.empty(slices)
    settled1, unsettled1 = float(x1_start), 0.0
    settled2, unsettled2 = float(x2_start), 0.0
    for n in range(slices):
        k = n % PATHS
        x1 = settled1 - unsettled1
        x2 = settled2 - unsettled2
        x1_out[n] = x1
        x2_out[n] = x2
        input1 = x1 if x1_held is None else x1_held[n]
        input2 = x2 if x2_held is None else x2_held[n]

        # strobe of comparator k
        overdrive = input2 + comparator_offset[k] if overdrives is None else overdrives[n]
        vn = (1 if overdrive > 0 else -1) if forced is None else forced[n]
        v[n] = vn
        old = history[k]
        history[k] = vn

        # path of slice n - 4 leaves both virtual grounds
        # its plates keep C times vg = beta (x - x_final) = -beta E, so the final value moves by -(C/CF) beta E,
        # down while x is still rising; with finite gain vg also holds -x/A, a leak of (C/CF)/A of x a slice
        leaving1 = departure(leave1[(k + 4) % PATHS], beta1, unsettled1, x1, gain1, params.departure_share1)
        leaving2 = departure(leave2, beta2, unsettled2, x2, gain2, params.departure_share2)

        # state packet at the ph2 edge, dac still at the previous bit
        packet1 = a1[k] * (held[n] - vfs * old) - g1 * input2 + (a1[k] + g1) * offset1[n]
        packet2 = c1 * input1 - a2 * vfs * old + (c1 + a2) * offset2

        # toggle when the dacs move
        toggle1 = toggle2 = 0.0
        toggle_residue1 = toggle_residue2 = 0.0
        if vn != old:
            toggle1 = a1[k] * vfs * (old - vn)
            toggle2 = a2 * vfs * (old - vn)
            toggle_residue1 = residue(toggle_lead(overdrive, params, 1), tau1)
            toggle_residue2 = residue(toggle_lead(overdrive, params, 2), tau2)

        # a departure starts at this strobe, one slice before the next
        settled1, unsettled1 = integrator_step(settled1, unsettled1, decay1, (
            (leaving1, decay1), (packet1, state1), (toggle1, toggle_residue1)))
        settled2, unsettled2 = integrator_step(settled2, unsettled2, decay2, (
            (leaving2, decay2), (packet2, state2), (toggle2, toggle_residue2)))
    return v, x1_out, x2_out


def simulate(params, u, ripple=None):
    """Modulator from reset for an input of u FS a slice; ripple is vdd ripple in volts a slice."""
    u = _checked_signal(u, "u")
    _checked_parameters(params)
    v, x1, x2 = _run(params, u * params.vfs, ripple=ripple)
    return Result(v=v, x1=x1, x2=x2, s=path_sum(v, first=-4))


def replay(params, vin, decisions, x1_start, x2_start, previous=None, ripple=None):
    """x1 and x2 at each strobe with the decisions forced, from the given states at the first strobe.

    vin is in volts about vcm, previous the eight decisions before the first slice.
    """
    vin = _checked_signal(vin, "vin")
    decisions = _checked_signal(decisions, "decisions", len(vin))
    if not numpy.isin(decisions, (-1, 1)).all():
        raise ValueError("decisions must be +-1")
    for name, value in (("x1_start", x1_start), ("x2_start", x2_start)):
        if not math.isfinite(value):
            raise ValueError(f"{name} is not finite")
    _, x1, x2 = _run(params, vin, forced=decisions.astype(int).tolist(), x1_start=x1_start, x2_start=x2_start,
                     previous=previous, ripple=ripple)
    return x1, x2


# packet decks

# slices of a packet deck's sequence: a cycle of lifting packets, path 0's measured packet, then three more
DECK_SLICES = 12
MEASURED = 8
DECK_RUNS = {"high": (1, 10e-3), "low": (-1, 10e-3), "still": (1, -10e-3), "slow": (1, 1e-3), "fast": (1, 100e-3)}


@dataclass(frozen=True)
class DeckLevels:
    """State input of a packet deck about vcm: path 0's two samples, the lifting level and the base level."""
    sample: float
    lift: float
    base: float
    ratio: float


# int1 samples vin, int2 samples x1; the departure is referred to that input through CI1/CF1 or CI2/CF2
DECK_LEVELS = {1: DeckLevels(sample=0.36, lift=-0.13, base=-0.4, ratio=0.125),
               2: DeckLevels(sample=0.21, lift=-0.04, base=-0.18, ratio=0.223)}


def deck_figures(start, strobe, final, ratio):
    """The packet deck's figures from the integrator's output in each run, read as the step benches read it."""
    def difference(values, first, second):
        return values[first] - values[second]

    def fraction(first, second):
        step = difference(final, first, second) - difference(start, first, second)
        if step == 0:
            raise ValueError(f"runs {first} and {second} hold the same packet")
        return (difference(final, first, second) - difference(strobe, first, second)) / step

    return {"state_residue": fraction("high", "low"),
            "toggle_residue": fraction("high", "still"),
            "toggle_residue_1mv": fraction("slow", "still"),
            "departure_mv": 1e3 * abs(difference(final, "slow", "fast")) / ratio}


def sequence(params, index, levels=None):
    """The packet deck of integrator index (1 or 2) run through the model's own loop.

    Every path but 0 decides -1 throughout, as in the step benches, and path 0 decides on its run's
    overdrive after a -1. The other integrator's output is held (x2 at vcm for int1, x1 at the state input
    for int2), and noise is left out, as in the deck.
    """
    if index not in (1, 2):
        raise ValueError(f"integrator {index} has no packet deck")
    levels = DECK_LEVELS[index] if levels is None else levels
    quiet = replace(params, noise_rms=0.0)
    state = numpy.full(DECK_SLICES, levels.base)
    state[:MEASURED] = levels.lift
    zeros = numpy.zeros(DECK_SLICES)
    start, strobe, final = {}, {}, {}
    for name, (sign, overdrive) in DECK_RUNS.items():
        inputs = state.copy()
        inputs[MEASURED] = sign * levels.sample
        forced = [-1] * DECK_SLICES
        forced[MEASURED] = 1 if overdrive > 0 else -1
        overdrives = numpy.full(DECK_SLICES, -0.05)
        overdrives[MEASURED] = overdrive
        if index == 1:
            _, output, _ = _run(quiet, inputs, forced=forced, overdrives=overdrives, x2_held=zeros)
        else:
            _, _, output = _run(quiet, zeros, forced=forced, overdrives=overdrives, x1_held=inputs)
        start[name], strobe[name], final[name] = output[MEASURED], output[MEASURED + 1], output[MEASURED + 3]
    return deck_figures(start, strobe, final, levels.ratio)


# calibration against the packet decks

CALIBRATION_LOW = 1.0
CALIBRATION_HIGH = 1.15
CALIBRATION_AIM = (CALIBRATION_LOW + CALIBRATION_HIGH) / 2
# a departure under a twentieth of a millivolt is read as that floor, a tenth of int1's 0.5 mV row
DEPARTURE_FLOOR = 0.05
# a residue under a hundredth of its packet is read as that floor; a deck that overshoots reads a negative
# residue, which the model's exponential can't follow
RESIDUE_FLOOR = 0.01
DELAY_RANGE = (-SLICE, SLICE)


def floor_of(name):
    return DEPARTURE_FLOOR if name == "departure_mv" else RESIDUE_FLOOR


def _ratios(params, index, names, deck):
    figures = sequence(params, index)
    return [floored_ratio(figures[name], deck[name], floor_of(name)) for name in names]


def _delay_for(params, index, field_name, names, deck, ratio, pick, below=False):
    """The delay at which pick(ratios of names) equals ratio, by bisection; a residue grows with its delay.

    The delay returned lies on the side of the crossing that below asks for, so a bound that is met stays met
    in the last digit.
    """
    low, high = DELAY_RANGE

    def value(delay):
        return pick(_ratios(replace(params, **{field_name: delay}), index, names, deck))
    if not value(low) <= ratio <= value(high):
        raise ValueError(f"{field_name}: no delay within {low * 1e9:g} to {high * 1e9:g} ns gives "
                         f"{ratio:g} of the deck")
    for _ in range(60):
        middle = (low + high) / 2
        if value(middle) < ratio:
            low = middle
        else:
            high = middle
    return low if below else high


def start_delay(params, index, packet, deck):
    """Start delay of one packet of integrator index that puts the model's residues for the deck's sequence
    in [1, 1.15] times the deck's, aimed at the middle and never below.

    The toggle's one delay serves the 10 mV and the 1 mV decision, so it aims the mean of their two ratios
    at the middle, kept where neither ratio is below 1 or above 1.15. Where no delay holds both, the toggle
    takes the shortest delay at which neither is below the deck.
    """
    field_name = f"delay_{packet}{index}"
    names = ["state_residue"] if packet == "state" else ["toggle_residue", "toggle_residue_1mv"]
    for name in names:
        if not math.isfinite(deck[name]):
            raise ValueError(f"the deck's {name} = {deck[name]!r} is not a number")
    aimed = _delay_for(params, index, field_name, names, deck, CALIBRATION_AIM,
                       lambda ratios: sum(ratios) / len(ratios))
    floor = _delay_for(params, index, field_name, names, deck, CALIBRATION_LOW, min)
    ceiling = _delay_for(params, index, field_name, names, deck, CALIBRATION_HIGH, max, below=True)
    if floor > ceiling:
        return floor
    return min(max(aimed, floor), ceiling)


def departure_share(params, index, deck):
    """Share of beta E that a departing path of integrator index keeps, aimed like the start delays.

    Share 1 stays if the model's departure for the deck's sequence is already within [1, 1.15] of the deck's;
    a departure under DEPARTURE_FLOOR is read as the floor. The model's departure is proportional to the share.
    """
    kept = sequence(replace(params, **{f"departure_share{index}": 1.0}), index)["departure_mv"]
    if CALIBRATION_LOW <= floored_ratio(kept, deck["departure_mv"]) <= CALIBRATION_HIGH:
        return 1.0
    if not kept > 0:
        raise ValueError(f"int{index} departs with nothing, so no share can reach the deck's departure")
    return CALIBRATION_AIM * max(deck["departure_mv"], DEPARTURE_FLOOR) / kept


def floored_ratio(model, deck, floor=DEPARTURE_FLOOR):
    return max(model, floor) / max(deck, floor)


def calibrate(params, decks, passes=3):
    """Parameters with every packet's start delay and every departing share from its deck.

    decks = {1: figures, 2: figures}. The residues move a little with the share, so both are solved again
    on each pass.
    """
    for _ in range(passes):
        for index in (1, 2):
            share = departure_share(params, index, decks[index])
            params = replace(params, **{f"departure_share{index}": share})
            for packet in ("state", "toggle"):
                delay = start_delay(params, index, packet, decks[index])
                params = replace(params, **{f"delay_{packet}{index}": delay})
    return params.check()


def path_sum(bits, first):
    """Sum of the eight bits (1 for +1) of slices 8m + first to 8m + first + 7 for each fs cycle m.

    A cycle whose slices are not all in the record holds -1.
    """
    bits = numpy.asarray(bits)
    if bits.ndim != 1 or len(bits) < PATHS:
        raise ValueError(f"bits must be one sequence of at least {PATHS} slices")
    if not numpy.isin(bits, (-1, 0, 1)).all():
        raise ValueError("bits must be +-1 or 0 and 1")
    ones = (bits > 0).astype(int)
    cycles = len(bits) // PATHS
    sums = numpy.full(cycles, -1, dtype=int)
    for m in range(cycles):
        start = PATHS * m + first
        if start >= 0 and start + PATHS <= len(bits):
            sums[m] = ones[start:start + PATHS].sum()
    return sums
