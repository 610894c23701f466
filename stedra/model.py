"""Ideal continuous-time loop of the modulator, advanced exactly from clock to clock."""

import argparse
import itertools
import sys
from dataclasses import dataclass

import numpy as np
from scipy.linalg import expm

from stedra import measure, spectrum


class ModelError(ValueError):
    pass


# CLOCK AND FULL SCALE
CLOCK = 10e6
PERIOD = 1 / CLOCK
FULL_SCALE = 0.6  # V differential, equal to one DAC level

# COMPONENTS AT TT
R1 = 200e3  # R1 and Rd1
C1 = 6.3e-12
R2 = 300e3
C2 = 1.34e-12  # twice the swing's need, against OTA2's input load

# CHOSEN COEFFICIENTS
RATIO = 1.7  # r = b2 / (a1 a2)
TAU_Z = 0.35  # Rz C2 / T
CZ = 0.2e-12
RESONATOR = 2.8e-3  # g = T / (Rg C1), on integrator 2's swing

# CASES
# Each case holds the RC product against tt, the DAC delay after CLK (strobe, flip-flop and
# drivers), and from the transfer bench each integrator's gain in place against the ideal
# integrator and integrator 2's delay. Integrator 2's OTA loop crosses unity at 7 to 11 MHz, so its
# output lags the ideal one by 14 to 21 ns; the comparator then sees what the ideal loop held that
# much earlier, which is the same loop with the DAC that much later. Integrator 1's own phase
# (a small lead from its nulling resistor) is not carried.
# Remeasure the delays whenever the strobe, the DAC drivers or the integrators change.
CASES = {
    # name: (RC product, DAC delay, integrator 2 delay, integrator 1 gain, integrator 2 gain)
    "tt": (1.000, 12.0e-9, 14.5e-9, 0.926, 0.826),
    "ss": (1.216, 26.0e-9, 20.9e-9, 0.910, 0.812),
    "ff": (0.801, 7.25e-9, 13.9e-9, 0.909, 0.805),
    "ss_low_rc": (0.722, 26.0e-9, 16.6e-9, 0.892, 0.788),
    "ff_high_rc": (1.350, 7.25e-9, 16.2e-9, 0.935, 0.831),
    "ff_1v045": (0.801, 9.4e-9, 14.1e-9, 0.908, 0.804),
}
GRID_SCALES = (0.722, 0.801, 1.0, 1.216, 1.350)
GRID_DELAYS = (20e-9, 25e-9, 30e-9, 35e-9, 40e-9, 48e-9)  # DAC and integrator 2 together
GRID_GAINS = (0.92, 0.81)  # integrators 1 and 2 in place, as at the corners

# First cut's DAC1 at ss, mid-scale crossings after CLK: P rise, P fall, N rise, N fall
ASYMMETRIC_EDGES = (36.3e-9, 39.6e-9, 33.8e-9, 40.4e-9)

# SPECTRUM RUN
POINTS = 2 ** 16
SETTLE = 500
AMPLITUDE = 0.5  # -6 dBFS
TONE = 31.25e3  # 0.4 of the band, moved to a prime bin
# A tone under a third of the band puts HD3 in band. A loop with too much direct
# path at ff_high_rc loses up to 12 dB there, which the main tone does not show,
# so the sweep judges every design at both tones.
LOW_TONE = 25e3
TARGET_DB = 70.0
CORNERS = ("tt", "ss", "ff")

# SWEEP
SWEEP_RATIOS = tuple(np.round(np.arange(1.5, 2.25, 0.1), 2))
SWEEP_TAU_Z = tuple(np.round(np.arange(0.25, 0.46, 0.05), 2))
SWEEP_RESONATORS = (2.0e-3, 2.8e-3, 3.6e-3)


# LOOP

@dataclass(frozen=True)
class Loop:
    """Coefficients in units of the clock period, with signals in FS.

    State: x1, x2 (C2), z (across Rz and Cz), and the input sine as an
    oscillator pair (sine, cosine), so that u = sine.
    """
    a1: float
    a2: float
    b2: float
    g: float = 0.0
    tau_z: float = 0.0
    tau_c: float = 0.0
    gain1: float = np.inf  # OTA DC gains
    gain2: float = np.inf

    STATES = ("x1", "x2", "z", "sine", "cosine")

    def __post_init__(self):
        values = (self.a1, self.a2, self.b2, self.g, self.tau_z, self.tau_c)
        if not all(np.isfinite(value) for value in values):
            raise ModelError(f"non-finite loop coefficient in {self}")
        if self.a1 <= 0 or self.a2 <= 0 or self.b2 <= 0:
            raise ModelError("a1, a2 and b2 must be above zero")
        if self.g < 0 or self.tau_z < 0 or self.tau_c < 0:
            raise ModelError("g, tau_z and tau_c cannot be negative")
        if self.tau_z > 0 and self.tau_c == 0:
            raise ModelError("Rz needs Cz across it (tau_c above zero)")
        if not (self.gain1 > 0 and self.gain2 > 0):
            raise ModelError("OTA gains must be above zero")

    @property
    def size(self):
        return len(self.STATES)

    def y2_row(self):
        """y2 = x2 + z, the node that the comparator samples."""
        return np.array([0.0, 1.0, 1.0, 0.0, 0.0])

    def x1_row(self):
        return np.array([1.0, 0.0, 0.0, 0.0, 0.0])

    def system(self, omega):
        """A and b of dX/dt = A X + b v, time in clock periods, omega in rad per period."""
        a1, a2, b2, g = self.a1, self.a2, self.b2, self.g
        # Finite gain leaves each summing node at -out/A, which every resistor into it sees.
        leak1 = (2 * a1 + g) / self.gain1
        leak2 = (a2 + b2) / self.gain2

        matrix = np.zeros((self.size, self.size))
        drive = np.zeros(self.size)

        # integrator 1
        matrix[0] = [-leak1, -g, -g, a1, 0.0]
        drive[0] = -a1

        # current into the C2 branch
        current = np.array([a2, -leak2, -leak2, 0.0, 0.0])
        matrix[1] = current
        drive[1] = -b2

        # Rz with Cz across it
        if self.tau_z > 0:
            matrix[2] = self.tau_z / self.tau_c * current
            matrix[2, 2] -= 1 / self.tau_c
            drive[2] = -self.tau_z / self.tau_c * b2

        # input oscillator
        matrix[3, 4] = omega
        matrix[4, 3] = -omega
        return matrix, drive

    def initial(self, amplitude, phase):
        state = np.zeros(self.size)
        state[3] = amplitude * np.sin(phase)
        state[4] = amplitude * np.cos(phase)
        return state


@dataclass(frozen=True)
class Design:
    """Loop coefficients at tt, in the form the circuit sets them."""
    ratio: float = RATIO
    tau_z: float = TAU_Z
    cz: float = CZ
    resonator: float = RESONATOR
    gain: float = np.inf

    def __post_init__(self):
        if not np.isfinite(self.ratio) or self.ratio <= 0:
            raise ModelError(f"r must be above zero, not {self.ratio}")
        if not np.isfinite(self.tau_z) or self.tau_z < 0:
            raise ModelError(f"tau_z cannot be negative, not {self.tau_z}")
        if not np.isfinite(self.cz) or self.cz <= 0:
            raise ModelError(f"Cz must be above zero, not {self.cz}")
        if not np.isfinite(self.resonator) or self.resonator < 0:
            raise ModelError(f"g cannot be negative, not {self.resonator}")

    def loop(self, scale=1.0, gain1=1.0, gain2=1.0):
        """Coefficients with every RC product multiplied by scale, and each integrator's
        transfer by its gain in place."""
        if not np.isfinite(scale) or scale <= 0:
            raise ModelError(f"RC scale must be above zero, not {scale}")
        if not (np.isfinite(gain1) and np.isfinite(gain2) and 0 < gain1 <= 1.5 and 0 < gain2 <= 1.5):
            raise ModelError(f"integrator gains must lie in (0, 1.5], not {gain1} and {gain2}")
        a1 = PERIOD / (R1 * C1)
        a2 = PERIOD / (R2 * C2)
        return Loop(
            a1=a1 * gain1 / scale,
            a2=a2 * gain2 / scale,
            b2=self.ratio * a1 * a2 * gain2 / scale,
            g=self.resonator / scale,
            tau_z=self.tau_z * scale,
            tau_c=self.tau_z * self.cz / C2 * scale,
            gain1=self.gain,
            gain2=self.gain,
        )

    def components(self):
        """Rd2, Rz, Cz and Rg at tt; Rg is infinite without the resonator."""
        a1 = PERIOD / (R1 * C1)
        a2 = PERIOD / (R2 * C2)
        rg = PERIOD / (self.resonator * C1) if self.resonator > 0 else np.inf
        return {
            "Rd2": PERIOD / (self.ratio * a1 * a2 * C2),
            "Rz": self.tau_z * PERIOD / C2,
            "Cz": self.cz,
            "Rg": rg,
        }


# DAC EDGES

@dataclass(frozen=True)
class DacEdges:
    """Times after CLK at which each DAC half reaches its new level, in seconds.

    The differential DAC is (vP - vN) / 2 with each half at +-1, and a decision
    d puts vP = d and vN = -d.
    """
    p_rise: float
    p_fall: float
    n_rise: float
    n_fall: float

    def __post_init__(self):
        for name in ("p_rise", "p_fall", "n_rise", "n_fall"):
            value = getattr(self, name)
            if not np.isfinite(value) or not 0 <= value < PERIOD:
                raise ModelError(f"DAC edge {name} = {value} s must lie in [0, T)")

    @classmethod
    def single(cls, delay):
        return cls(delay, delay, delay, delay)

    @property
    def mean(self):
        return (self.p_rise + self.p_fall + self.n_rise + self.n_fall) / 4

    def segments(self, previous, decision):
        """[(start, level)] over one clock, start in periods, from the old decision to the new."""
        if previous == decision:
            return [(0.0, float(decision))]
        if decision > 0:
            events = [(self.p_rise / PERIOD, "p"), (self.n_fall / PERIOD, "n")]
        else:
            events = [(self.p_fall / PERIOD, "p"), (self.n_rise / PERIOD, "n")]
        halves = {"p": float(previous), "n": -float(previous)}
        segments = [(0.0, float(previous))]
        for time, half in sorted(events):
            halves[half] = -halves[half]
            level = (halves["p"] - halves["n"]) / 2
            if time == segments[-1][0]:
                segments[-1] = (time, level)
            else:
                segments.append((time, level))
        return segments


# EXACT STEPPING

class Propagator:
    """exp(A h) and the response to a unit DAC level over h, cached by h."""

    def __init__(self, matrix, drive):
        self.matrix = matrix
        self.drive = drive
        self.cache = {}

    def __call__(self, length):
        if length not in self.cache:
            size = self.matrix.shape[0]
            augmented = np.zeros((size + 1, size + 1))
            augmented[:size, :size] = self.matrix
            augmented[:size, size] = self.drive
            exponential = expm(augmented * length)
            self.cache[length] = (exponential[:size, :size], exponential[:size, size])
        return self.cache[length]


def segment_maps(propagate, segments):
    """Affine maps X(0) -> X(t) for each segment end, as (transition, offset) pairs."""
    size = propagate.drive.size
    transition = np.eye(size)
    offset = np.zeros(size)
    ends = [start for start, _ in segments[1:]] + [1.0]
    maps = []
    for (start, level), end in zip(segments, ends):
        phi, gamma = propagate(end - start)
        transition = phi @ transition
        offset = phi @ offset + gamma * level
        maps.append((transition, offset))
    return maps


def respond(loop, levels, delay=0.0, previous=0.0, edges=None, omega=0.0, state=None):
    """Open-loop states at every clock edge for forced DAC levels, one per clock.

    With edges the levels are decisions (+-1) and each half switches at its own
    time; otherwise any level switches at delay after the edge.
    """
    levels = np.asarray(levels, dtype=float)
    if not np.all(np.isfinite(levels)):
        raise ModelError("non-finite DAC level")
    if not np.isfinite(delay) or not 0 <= delay < PERIOD:
        raise ModelError(f"delay {delay} s must lie in [0, T)")
    if edges is not None and not np.all(np.abs(levels) == 1):
        raise ModelError("per-half edges need decisions of +-1")
    propagate = Propagator(*loop.system(omega))
    state = np.zeros(loop.size) if state is None else np.asarray(state, dtype=float)
    states = [state]
    for level in levels:
        if edges is not None:
            segments = edges.segments(previous, level)
        elif delay > 0:
            segments = [(0.0, previous), (delay / PERIOD, level)]
        else:
            segments = [(0.0, level)]
        transition, offset = segment_maps(propagate, segments)[-1]
        state = transition @ state + offset
        states.append(state)
        previous = level
    return np.array(states)


# CLOSED LOOP

@dataclass(frozen=True)
class Job:
    loop: Loop
    edges: DacEdges
    amplitude: float = AMPLITUDE
    frequency: float = TONE  # Hz; zero with phase pi/2 holds a DC input
    phase: float = 0.0

    def __post_init__(self):
        if not np.isfinite(self.amplitude) or not np.isfinite(self.frequency) or not np.isfinite(self.phase):
            raise ModelError("input amplitude, frequency and phase must be finite")
        if abs(self.amplitude) >= 1:
            raise ModelError(f"input amplitude {self.amplitude} FS overloads a 1-bit loop")


# Decision pairs (previous, new), indexed 2 * (previous > 0) + (new > 0)
TRANSITIONS = ((-1, -1), (-1, 1), (1, -1), (1, 1))


class Stepper:
    """Clock-to-clock maps of a batch of jobs with equal state size."""

    SLOTS = 3  # segment ends in one clock: up to two DAC switching instants and the next edge

    def __init__(self, jobs):
        sizes = {job.loop.size for job in jobs}
        if len(sizes) != 1:
            raise ModelError("a batch needs one state size")
        size = sizes.pop()
        count = len(jobs)
        self.y2_rows = np.array([job.loop.y2_row() for job in jobs])
        self.initial = np.array([job.loop.initial(job.amplitude, job.phase) for job in jobs])
        self.transition = np.zeros((count, size, size))
        self.offset = np.zeros((count, 4, size))

        # x1 and y2 at every segment end, for the peak swings
        self.watch = np.zeros((count, 4, self.SLOTS, 2, size))
        self.watch_offset = np.zeros((count, 4, self.SLOTS, 2))

        for index, job in enumerate(jobs):
            omega = 2 * np.pi * job.frequency * PERIOD
            propagate = Propagator(*job.loop.system(omega))
            rows = np.array([job.loop.x1_row(), job.loop.y2_row()])
            for kind, (previous, decision) in enumerate(TRANSITIONS):
                maps = segment_maps(propagate, job.edges.segments(previous, decision))
                self.offset[index, kind] = maps[-1][1]
                if kind == 0:
                    self.transition[index] = maps[-1][0]
                maps += [maps[-1]] * (self.SLOTS - len(maps))
                for slot, (transition, offset) in enumerate(maps):
                    self.watch[index, kind, slot] = rows @ transition
                    self.watch_offset[index, kind, slot] = rows @ offset

    def run(self, clocks, settle=0, peaks=True):
        """Decisions (+-1) of every clock, and peak |x1| and |y2| in FS after settle clocks."""
        count = self.transition.shape[0]
        rows = np.arange(count)
        state = self.initial.copy()
        decisions = np.empty((count, clocks), dtype=np.int8)
        previous = np.ones(count, dtype=np.int64)
        peak = np.zeros((count, 2))
        for clock in range(clocks):
            sample = np.einsum("bj,bj->b", self.y2_rows, state)
            decision = np.where(sample >= 0, 1, -1)
            kind = 2 * (previous > 0) + (decision > 0)
            if peaks and clock >= settle:
                watched = np.einsum("bsrj,bj->bsr", self.watch[rows, kind], state) + self.watch_offset[rows, kind]
                peak = np.maximum(peak, np.max(np.abs(watched), axis=1))
            state = np.einsum("bij,bj->bi", self.transition, state) + self.offset[rows, kind]
            decisions[:, clock] = decision
            previous = decision
        return decisions, peak[:, 0], peak[:, 1]


# CASES AND RESULTS

@dataclass(frozen=True)
class Case:
    """edges are the DAC's after the instant whose y2 the comparator takes, so they carry
    integrator 2's delay as well as the DAC's own."""
    name: str
    scale: float
    edges: DacEdges
    gain1: float = 1.0
    gain2: float = 1.0

    @property
    def delay_label(self):
        edges = (self.edges.p_rise, self.edges.p_fall, self.edges.n_rise, self.edges.n_fall)
        if len(set(edges)) == 1:
            return f"{edges[0] * 1e9:g}"
        return "/".join(f"{edge * 1e9:g}" for edge in edges)


@dataclass(frozen=True)
class Result:
    case: Case
    bits: np.ndarray
    sqnr_db: float
    harmonics_dbc: dict
    x1_peak: float  # V a side
    y2_peak: float


def case(name):
    if name not in CASES:
        raise ModelError(f"unknown case {name!r}; cases are {', '.join(CASES)}")
    scale, dac_delay, lag, gain1, gain2 = CASES[name]
    return Case(name, scale, DacEdges.single(dac_delay + lag), gain1, gain2)


def grid_cases():
    return [Case(f"grid_k{scale:.3f}_td{delay * 1e9:g}", scale, DacEdges.single(delay), *GRID_GAINS)
            for scale, delay in itertools.product(GRID_SCALES, GRID_DELAYS)]


def all_cases():
    return [case(name) for name in CASES] + grid_cases()


def asymmetry_cases():
    """The first cut's DAC edges against their mean delay on every edge, at tt and ss."""
    edges = DacEdges(*ASYMMETRIC_EDGES)
    cases = []
    for name in ("tt", "ss"):
        scale = CASES[name][0]
        cases.append(Case(f"{name}_asymmetric", scale, edges))
        cases.append(Case(f"{name}_mean", scale, DacEdges.single(edges.mean)))
    return cases


def signal_bin(points=POINTS, tone=TONE):
    return spectrum.coherent_bin(points, tone, CLOCK)


def simulate(designs, cases, tone=TONE, points=POINTS, settle=SETTLE, amplitude=AMPLITUDE,
             peaks=True, batch=400):
    """Results of every design at every case, a list of cases per design."""
    if points < 1024 or settle < 0:
        raise ModelError(f"need at least 1024 points and no negative settling, not {points} and {settle}")
    tone_bin = signal_bin(points, tone)
    frequency = spectrum.bin_frequency(points, tone_bin, CLOCK)
    pairs = [(design, item) for design in designs for item in cases]
    jobs = [Job(design.loop(item.scale, item.gain1, item.gain2), item.edges, amplitude, frequency)
            for design, item in pairs]

    results = []
    side = FULL_SCALE / 2
    for start in range(0, len(jobs), batch):
        decisions, first, output = Stepper(jobs[start:start + batch]).run(settle + points, settle, peaks)
        for row, (design, item) in enumerate(pairs[start:start + batch]):
            bits = decisions[row, settle:]
            figures = spectrum.analyze(bits.astype(float), tone_bin, clock=CLOCK)
            results.append(Result(item, bits if peaks else None, figures.sndr_db, figures.harmonics_dbc,
                                  first[row] * side if peaks else np.nan,
                                  output[row] * side if peaks else np.nan))
    return [results[index:index + len(cases)] for index in range(0, len(results), len(cases))]


# SWEEP

def worst_by_case(runs):
    """Lowest SQNR of each case over several runs (one a tone) of one design."""
    worst = {}
    for results in runs:
        for result in results:
            name = result.case.name
            worst[name] = min(worst.get(name, np.inf), result.sqnr_db)
    return worst


def score(worst, named=tuple(CASES), corners=CORNERS, target=TARGET_DB):
    """Rank key of one design from its worst SQNR per case; the largest key wins.

    Every named case holding comes first, then the grid points that hold. Where no
    design holds every named case, designs whose corners hold come first, then the
    best worst named case.
    """
    missing = [name for name in named if name not in worst]
    if missing or not set(corners) <= set(named):
        raise ModelError(f"cases missing from the results: {', '.join(missing) or ', '.join(corners)}")
    if any(not np.isfinite(value) for value in worst.values()):
        raise ModelError("non-finite SQNR")
    holds = all(worst[name] >= target for name in named)
    grid = sum(value >= target for name, value in worst.items() if name not in named)
    corners_hold = all(worst[name] >= target for name in corners)
    lowest = min(worst[name] for name in named)
    return (holds, grid if holds else 0, corners_hold, lowest, grid)


def choose(designs, worsts, named=tuple(CASES), corners=CORNERS, target=TARGET_DB):
    if not designs or len(designs) != len(worsts):
        raise ModelError("need one set of results per design")
    keys = [score(worst, named, corners, target) for worst in worsts]
    best = max(range(len(designs)), key=lambda index: keys[index])
    return designs[best], keys[best]


def sweep_designs(cz=CZ):
    return [Design(ratio=ratio, tau_z=tau_z, cz=cz, resonator=resonator)
            for ratio, tau_z, resonator in itertools.product(SWEEP_RATIOS, SWEEP_TAU_Z, SWEEP_RESONATORS)]


# LOOP MODEL
# The loop as built. Every parameter comes from a block bench at one corner and mismatch sample,
# and any finite set of them gives an SNDR: a loop that rails reads low, with a note, so that a
# planted fault fails its row instead of stopping the bench.

STATE_NAMES = ("x1", "x2", "z", "sine", "cosine", "unit")
NOISE_SEED = 1


@dataclass(frozen=True)
class Half:
    """One DAC output node: its two levels in V and its mid-scale crossings after the sampling instant."""
    high: float
    low: float
    rise: float
    fall: float


@dataclass(frozen=True)
class Dac:
    """A differential DAC. DOUT = 1 puts the P node low and the N node high."""
    p: Half
    n: Half

    def level(self, p_high, n_high):
        """Differential feedback in FS, (N - P) / full scale, +1 for DOUT = 1 at the ideal levels."""
        return ((self.n.high if n_high else self.n.low) - (self.p.high if p_high else self.p.low)) / FULL_SCALE


@dataclass(frozen=True)
class Parameters:
    rc_scale: float  # RC product against tt
    int1_gain: float  # integrator transfers in place against the ideal ones
    int2_gain: float  # DAC2 into integrator 2
    int2_x1_gain: float  # x1 into integrator 2
    resonator_gain: float
    int2_lag: float  # s, integrator 2's delay in place
    ota1_gain: float  # V/V in place
    ota2_gain: float
    ota_range: float  # V a side at which the OTA's gain has halved
    ota1_offset: float  # V differential, input-referred, which each summing node holds
    ota2_offset: float
    comparator_trip: float  # V differential at the comparator input
    dac1: Dac
    dac2: Dac
    noise_density: float = 0.0  # V per root Hz differential, input-referred; zero for none

    FIGURES = ("rc_scale", "int1_gain", "int2_gain", "int2_x1_gain", "resonator_gain", "int2_lag_ns",
               "ota1_gain", "ota2_gain", "ota_range_v", "ota1_offset_mv", "ota2_offset_mv",
               "comparator_trip_mv", "noise_nv_rthz")
    HALVES = tuple(f"dac{k}_{side}_{what}" for k in (1, 2) for side in "pn"
                   for what in ("high_v", "low_v", "rise_ns", "fall_ns"))

    @classmethod
    def from_figures(cls, figures):
        """Parameters from bench figures by name; a missing or non-numeric one is an error."""
        values = {}
        for name in cls.FIGURES + cls.HALVES:
            if name not in figures:
                raise ModelError(f"parameter {name} is missing")
            try:
                value = float(figures[name])
            except (TypeError, ValueError):
                raise ModelError(f"parameter {name} = {figures[name]!r} is not a number") from None
            if not np.isfinite(value):
                raise ModelError(f"parameter {name} = {value} is not finite")
            values[name] = value

        def dac(k):
            def half(side):
                key = f"dac{k}_{side}_"
                return Half(values[key + "high_v"], values[key + "low_v"],
                            values[key + "rise_ns"] * 1e-9, values[key + "fall_ns"] * 1e-9)
            return Dac(half("p"), half("n"))

        return cls(values["rc_scale"], values["int1_gain"], values["int2_gain"], values["int2_x1_gain"],
                   values["resonator_gain"], values["int2_lag_ns"] * 1e-9, values["ota1_gain"],
                   values["ota2_gain"], values["ota_range_v"], values["ota1_offset_mv"] * 1e-3,
                   values["ota2_offset_mv"] * 1e-3, values["comparator_trip_mv"] * 1e-3, dac(1), dac(2),
                   values["noise_nv_rthz"] * 1e-9)

    def figures(self):
        """The parameters by the names that from_figures reads."""
        out = {"rc_scale": self.rc_scale, "int1_gain": self.int1_gain, "int2_gain": self.int2_gain,
               "int2_x1_gain": self.int2_x1_gain, "resonator_gain": self.resonator_gain,
               "int2_lag_ns": self.int2_lag * 1e9, "ota1_gain": self.ota1_gain, "ota2_gain": self.ota2_gain,
               "ota_range_v": self.ota_range, "ota1_offset_mv": self.ota1_offset * 1e3,
               "ota2_offset_mv": self.ota2_offset * 1e3, "comparator_trip_mv": self.comparator_trip * 1e3,
               "noise_nv_rthz": self.noise_density * 1e9}
        for k, dac in ((1, self.dac1), (2, self.dac2)):
            for side, half in (("p", dac.p), ("n", dac.n)):
                out[f"dac{k}_{side}_high_v"] = half.high
                out[f"dac{k}_{side}_low_v"] = half.low
                out[f"dac{k}_{side}_rise_ns"] = half.rise * 1e9
                out[f"dac{k}_{side}_fall_ns"] = half.fall * 1e9
        return out


def ota_offset(summing, output, gain):
    """An OTA's input-referred offset from its summing node and output held in reset (V)."""
    return summing - output / gain


def ideal_parameters(delay=0.0, scale=1.0, noise_density=0.0):
    """The ideal loop of the design as a parameter set: unit gains, one delay, exact levels."""
    half = Half(FULL_SCALE / 2, -FULL_SCALE / 2, delay, delay)
    dac = Dac(half, half)
    return Parameters(scale, 1.0, 1.0, 1.0, 1.0, 0.0, np.inf, np.inf, np.inf, 0.0, 0.0, 0.0, dac, dac,
                      noise_density)


class BuiltLoop:
    """State-space loop of the parameters, time in clock periods and signals in FS.

    Inputs are DAC1, DAC2 and the input-referred noise; the unit state carries every constant
    (offsets). x1 and x2 hold the capacitor voltages. Each summing node sits at its OTA's offset,
    so each integrator's output is its state less that offset, and y = x2 + z is integrator 2's.
    """

    def __init__(self, parameters, design=None, omega=0.0):
        design = design or Design()
        par = parameters
        self.parameters = par
        self.notes = []
        a1 = PERIOD / (R1 * C1) * par.int1_gain / par.rc_scale
        a2 = PERIOD / (R2 * C2) * par.int2_x1_gain / par.rc_scale
        b2 = design.ratio * PERIOD / (R1 * C1) * PERIOD / (R2 * C2) * par.int2_gain / par.rc_scale
        g = design.resonator * par.resonator_gain / par.rc_scale
        tau_z = design.tau_z * par.rc_scale
        tau_c = design.tau_z * design.cz / C2 * par.rc_scale
        self.coefficients = {"a1": a1, "a2": a2, "b2": b2, "g": g, "tau_z": tau_z, "tau_c": tau_c}
        for name, value in self.coefficients.items():
            if value <= 0 and name not in ("tau_z", "tau_c"):
                self.notes.append(f"{name} of {value:.3g} is not above zero, so the loop cannot hold")
        for name in ("ota1_gain", "ota2_gain"):
            if not getattr(par, name) > 1:
                self.notes.append(f"{name} of {getattr(par, name):.3g} leaves no integrator")

        self.e1 = -par.ota1_offset / FULL_SCALE  # output offsets in FS; each summing node sits at -e
        self.e2 = -par.ota2_offset / FULL_SCALE
        self.threshold = (par.comparator_trip + par.ota2_offset) / FULL_SCALE
        self.range = 2 * par.ota_range / FULL_SCALE if par.ota_range > 0 else 0.0

        leak1 = (2 * a1 + g) / par.ota1_gain if par.ota1_gain != 0 else 0.0
        leak2 = (a2 + b2) / par.ota2_gain if par.ota2_gain != 0 else 0.0
        size = len(STATE_NAMES)
        matrix = np.zeros((size, size))
        drive = np.zeros((size, 3))

        # integrator 1: input, DAC1, resonator from y, and every conductance into S1 against its offset
        matrix[0] = [-leak1, -g, -g, a1, 0.0, (2 * a1 + g) * self.e1 - leak1 * self.e1 - g * self.e2]
        drive[0] = [-a1, 0.0, a1]

        # current into the C2 branch
        current = np.array([a2, -leak2, -leak2, 0.0, 0.0,
                            a2 * self.e1 + (a2 + b2) * self.e2 - leak2 * self.e2])
        current_drive = np.array([0.0, -b2, 0.0])
        matrix[1] = current
        drive[1] = current_drive

        # Rz with Cz across it
        if tau_z > 0 and tau_c > 0:
            matrix[2] = tau_z / tau_c * current
            matrix[2, 2] -= 1 / tau_c
            drive[2] = tau_z / tau_c * current_drive

        # input oscillator
        matrix[3, 4] = omega
        matrix[4, 3] = -omega
        self.matrix = matrix
        self.drive = drive

    def edges(self, previous, decision):
        """[(start, (dac1, dac2))] over one clock, start in periods, from one decision to the next."""
        par = self.parameters
        states = []
        for dac in (par.dac1, par.dac2):
            states.append({"p": previous < 0, "n": previous > 0})
        events = []
        if previous != decision:
            for index, dac in enumerate((par.dac1, par.dac2)):
                if decision > 0:
                    events += [(dac.p.fall + par.int2_lag, index, "p", False),
                               (dac.n.rise + par.int2_lag, index, "n", True)]
                else:
                    events += [(dac.p.rise + par.int2_lag, index, "p", True),
                               (dac.n.fall + par.int2_lag, index, "n", False)]

        def levels():
            return tuple(dac.level(state["p"], state["n"]) for dac, state in zip((par.dac1, par.dac2), states))

        segments = [(0.0, levels())]
        for time, index, half, high in sorted(events):
            start = min(max(time / PERIOD, 0.0), 1.0)
            states[index][half] = high
            if start == segments[-1][0]:
                segments[-1] = (start, levels())
            elif start < 1.0:
                segments.append((start, levels()))
        return segments


def _clock_maps(loop, segments, noise_column):
    """Affine maps of one clock: (transition, offset) at each segment end, and the noise vector."""
    size = loop.matrix.shape[0]
    augmented_size = size + 3
    ends = [start for start, _ in segments[1:]] + [1.0]
    transition = np.eye(size)
    offset = np.zeros(size)
    noise = np.zeros(size)
    maps = []
    for (start, levels), end in zip(segments, ends):
        augmented = np.zeros((augmented_size, augmented_size))
        augmented[:size, :size] = loop.matrix
        augmented[:size, size:] = loop.drive
        exponential = expm(augmented * (end - start))
        phi, gamma = exponential[:size, :size], exponential[:size, size:]
        transition = phi @ transition
        offset = phi @ offset + gamma[:, :2] @ np.asarray(levels)
        noise = phi @ noise + gamma[:, noise_column]
        maps.append((transition, offset))
    return maps, noise


def _robust_sndr(bits, tone_bin, points):
    """SNDR in dB of a +-1 sequence, and a note where the record is not a clean tone."""
    powers = spectrum.bin_powers(np.asarray(bits, dtype=float))
    edge = spectrum.band_bin(points, spectrum.BAND, CLOCK)
    in_band = powers[spectrum.DC_BINS:edge + 1]
    span = slice(tone_bin - 1, tone_bin + 2)
    signal = float(np.sum(powers[span]))
    noise = float(np.sum(in_band)) - signal
    note = None
    if spectrum.DC_BINS + int(np.argmax(in_band)) != tone_bin:
        note = "the largest in-band bin is not the signal's"
    floor = 1e-30
    value = 10 * np.log10(max(signal, floor) / max(noise, floor))
    return float(np.clip(value, -200.0, 200.0)), note


def noise_sequence(density, clocks, seed=NOISE_SEED):
    """Input-referred noise in FS, one value held over each clock, for a density in V per root Hz.

    Held for a clock, a sequence of variance s**2 has a one-sided density 2 s**2 T near DC."""
    if not density > 0:
        return np.zeros(clocks)
    sigma = density / np.sqrt(2 * PERIOD) / FULL_SCALE
    return np.random.default_rng(seed).standard_normal(clocks) * sigma


def forced_response(parameters, levels, design=None):
    """Integrator 2's output y at each clock edge, both DACs forced to levels (FS) from CLK."""
    loop = BuiltLoop(parameters, design)
    state = np.zeros(loop.matrix.shape[0])
    state[5] = 1.0
    outputs = []
    for level in levels:
        outputs.append(state[1] + state[2])
        transition, offset = _clock_maps(loop, [(0.0, (level, level))], 2)[0][-1]
        state = transition @ state + offset
    return np.array(outputs)


@dataclass
class LoopResult:
    bits: np.ndarray  # +-1
    sndr_db: float
    x1_peak: float  # V a side, integrator outputs at the clock edges and DAC switching instants
    y2_peak: float
    clipped: int  # clocks at which an integrator stood at the OTA's range
    notes: list


def run_loop(parameters, clocks, amplitude=AMPLITUDE, frequency=0.0, phase=0.0, noise=True,
             seed=NOISE_SEED, design=None, settle=0):
    """Decisions of the built loop over clocks, from the integrators' reset."""
    omega = 2 * np.pi * frequency * PERIOD
    loop = BuiltLoop(parameters, design, omega)
    notes = list(loop.notes)
    size = loop.matrix.shape[0]
    kinds = {}
    noise_vector = None
    for kind, (previous, decision) in enumerate(TRANSITIONS):
        maps, noise_vector = _clock_maps(loop, loop.edges(previous, decision), 2)
        kinds[kind] = maps

    state = np.zeros(size)
    state[3] = amplitude * np.sin(phase)
    state[4] = amplitude * np.cos(phase)
    state[5] = 1.0
    draws = noise_sequence(parameters.noise_density if noise else 0.0, clocks, seed)

    limit = loop.range if loop.range > 0 else np.inf
    bits = np.empty(clocks, dtype=np.int8)
    peaks = np.zeros(2)
    clipped = 0
    previous = None
    for clock in range(clocks):
        output = state[1] + state[2] + loop.e2
        decision = 1 if output - loop.e2 >= loop.threshold else -1
        if previous is None:
            previous = decision
        kind = 2 * (previous > 0) + (decision > 0)
        if clock >= settle:
            for transition, offset in kinds[kind]:
                end = transition @ state + offset
                peaks = np.maximum(peaks, np.abs([end[0] + loop.e1, end[1] + end[2] + loop.e2]))
        state = kinds[kind][-1][0] @ state + kinds[kind][-1][1] + draws[clock] * noise_vector
        if not np.all(np.isfinite(state)):
            notes.append(f"the loop state left the finite range at clock {clock}")
            bits[clock:] = decision
            break
        first = state[0] + loop.e1
        second = state[1] + state[2] + loop.e2
        if abs(first) > limit or abs(second) > limit:
            clipped += 1
            state[0] = np.clip(first, -limit, limit) - loop.e1
            state[1] = np.clip(second, -limit, limit) - loop.e2 - state[2]
        bits[clock] = decision
        previous = decision
    if clipped:
        notes.append(f"an integrator stood at the OTA's output range in {clipped} of {clocks} clocks")
    side = FULL_SCALE / 2
    return LoopResult(bits, np.nan, peaks[0] * side, peaks[1] * side, clipped, notes)


def loop_sndr(parameters, points=POINTS, settle=SETTLE, tone=TONE, amplitude=AMPLITUDE, noise=True,
              seed=NOISE_SEED, design=None):
    """SNDR of the built loop for a sine at the coherent prime bin nearest tone."""
    tone_bin = signal_bin(points, tone)
    frequency = spectrum.bin_frequency(points, tone_bin, CLOCK)
    result = run_loop(parameters, settle + points, amplitude, frequency, 0.0, noise, seed, design, settle)
    result.bits = result.bits[settle:]
    result.sndr_db, note = _robust_sndr(result.bits, tone_bin, points)
    if note:
        result.notes.append(note)
    return result


def record_sndr(parameters, clocks, tone_bin, settle, start, noise=False, design=None):
    """SNDR of one record as the spectrum bench takes it: the sine runs from time zero, the loop
    leaves reset at start (on a clock edge), and the record drops the decision of that edge and
    settle more before clocks decisions in a Hann window."""
    frequency = spectrum.bin_frequency(clocks, tone_bin, CLOCK)
    phase = 2 * np.pi * frequency * start
    result = run_loop(parameters, 1 + settle + clocks, AMPLITUDE, frequency, phase, noise, design=design)
    result.bits = result.bits[1 + settle:]
    result.sndr_db, note = _robust_sndr(result.bits, tone_bin, clocks)
    if note:
        result.notes.append(note)
    return result


def dc_reading(parameters, value, settle=20, window=180, skip=1, design=None):
    """Sinc2 reading in FS of a DC input of value FS from the integrators' reset.

    The loop's first decision, on the edge that releases the integrators, is dropped by skip,
    as the transistor bench reads from the edge after INT_RUN."""
    result = run_loop(parameters, skip + settle + window, value, 0.0, np.pi / 2, noise=False, design=design)
    bits = (result.bits[skip:] > 0).astype(int)
    return measure.sinc2_estimate(bits, settle, window), result


# COMMAND LINE

def _design_line(design):
    parts = design.components()
    rg = f"{parts['Rg'] / 1e6:.2f} Mohm" if np.isfinite(parts["Rg"]) else "none"
    return (f"r {design.ratio:g}, tau_z {design.tau_z:g}, Cz {design.cz * 1e12:g} pF, g {design.resonator:g}: "
            f"Rd2 {parts['Rd2'] / 1e6:.3f} Mohm, Rz {parts['Rz'] / 1e3:.1f} kohm, Rg {rg}, "
            f"Rz Cz {parts['Rz'] * parts['Cz'] * 1e9:.1f} ns")


def _tone_label(tone, points):
    tone_bin = signal_bin(points, tone)
    return f"bin {tone_bin}, {spectrum.bin_frequency(points, tone_bin, CLOCK) / 1e3:.2f} kHz"


def _cases(design, cases, points, out):
    main = simulate([design], cases, TONE, points)[0]
    low = simulate([design], cases, LOW_TONE, points, peaks=False)[0]
    print(_design_line(design), file=out)
    print(f"SQNR at {AMPLITUDE:g} FS, {points} points: main tone {_tone_label(TONE, points)}, "
          f"low tone {_tone_label(LOW_TONE, points)}; peaks are V a side at the main tone", file=out)
    print("k is the RC product against tt, td the DAC delay with integrator 2's, g1 and g2 the integrators' "
          "gains in place", file=out)
    print(f"{'case':<22} {'k':>6} {'td ns':>20} {'g1':>6} {'g2':>6} {'SQNR dB':>8} {'low dB':>7} {'x1 V':>7} "
          f"{'y2 V':>7}", file=out)
    for result, other in zip(main, low):
        item = result.case
        print(f"{item.name:<22} {item.scale:6.3f} {item.delay_label:>20} {item.gain1:6.3f} {item.gain2:6.3f} "
              f"{result.sqnr_db:8.2f} {other.sqnr_db:7.2f} {result.x1_peak:7.4f} {result.y2_peak:7.4f}", file=out)


def _asymmetry(design, points, out):
    results = simulate([design], asymmetry_cases(), TONE, points)[0]
    print(_design_line(design), file=out)
    print(f"edges P rise/P fall/N rise/N fall, {_tone_label(TONE, points)}", file=out)
    print(f"{'case':<22} {'k':>6} {'td ns':>20} {'SQNR dB':>8} {'HD2 dBc':>8}", file=out)
    for result in results:
        item = result.case
        second = result.harmonics_dbc.get(2, float("nan"))
        print(f"{item.name:<22} {item.scale:6.3f} {item.delay_label:>20} {result.sqnr_db:8.2f} {second:8.1f}",
              file=out)


def _sweep(cz, points, out):
    designs = sweep_designs(cz)
    cases = all_cases()
    runs = [simulate(designs, cases, tone, points, peaks=False) for tone in (TONE, LOW_TONE)]
    worsts = [worst_by_case([run[index] for run in runs]) for index in range(len(designs))]
    named = tuple(CASES)
    print(f"lowest SQNR over the main and low tones, {points} points; grid counts points at {TARGET_DB:g} dB "
          f"or more of {len(cases) - len(named)}", file=out)
    print(f"{'r':>5} {'tau_z':>6} {'g':>8} {'grid':>5}  " + " ".join(f"{name:>10}" for name in named), file=out)
    for design, worst in zip(designs, worsts):
        print(f"{design.ratio:5.2f} {design.tau_z:6.2f} {design.resonator:8.1e} {score(worst)[4]:5d}  "
              + " ".join(f"{worst[name]:10.2f}" for name in named), file=out)
    best, key = choose(designs, worsts)
    verdict = "every named case holds" if key[0] else (
        f"not every named case holds, corners {'hold' if key[2] else 'fail'}, lowest named {key[3]:.2f} dB")
    print(f"best: {_design_line(best)}; {verdict}; {key[4]} grid points hold", file=out)


def main(argv=None, out=sys.stdout):
    parser = argparse.ArgumentParser(prog="python3 -m stedra.model",
                                     description="SQNR of the ideal CT loop for a -6 dBFS sine")
    parser.add_argument("command", nargs="?", default="cases", choices=("cases", "sweep", "asymmetry"))
    parser.add_argument("--case", action="append", help="run only this case (repeatable)")
    parser.add_argument("--ratio", type=float, default=RATIO)
    parser.add_argument("--tau-z", type=float, default=TAU_Z)
    parser.add_argument("--cz", type=float, default=CZ * 1e12, help="pF")
    parser.add_argument("--resonator", type=float, default=RESONATOR)
    parser.add_argument("--points", type=int, default=POINTS)
    args = parser.parse_args(argv)
    design = Design(args.ratio, args.tau_z, args.cz * 1e-12, args.resonator)

    if args.command == "cases":
        cases = [case(name) for name in args.case] if args.case else all_cases()
        _cases(design, cases, args.points, out)
    elif args.command == "asymmetry":
        _asymmetry(design, args.points, out)
    else:
        _sweep(args.cz * 1e-12, args.points, out)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except ModelError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
