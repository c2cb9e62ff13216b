"""The converter as its equations, one sample per array element.

Residue cycle k = 1..9 amplifies on set A when k is odd and on set B when k is even. Each side of
that set takes its share x of the previous residue (+r/2 on p, -r/2 on n) and settles towards

    beta    = Cf / (Cs + Cf + Cp)
    out_inf = ((1 + Cs/Cf) x - dac[d_k] Cs/Cf + q + v_os / beta) / (1 + 1 / (A(r_k) beta))
    out     = out_inf - eps (out_inf - out_start)
    r_k     = out_p - out_n

with the side's own Cs, Cf, Cp, q, dac, eps and start, and v_os = +V_os/2 on p and -V_os/2 on n.
dac[d] is the level that the DAC switches deliver to the side's Cs bottom plate for the decision d,
relative to V_CM, so unequal reference levels and a mid level away from the common mode appear as
they are (the ideal p side is -0.4, 0, +0.4 V and the ideal n side +0.4, 0, -0.4 V). The OTA offset
enters through the feedback factor, because the flip-around does not cancel it. A is the OTA's
open-loop differential gain, interpolated over the differential output level and held at the end
values outside the table. The equation is implicit in r_k, and a few fixed-point steps solve it
because A moves slowly with r_k.

Settling leaves the fraction eps of the step that the side's output makes in that cycle. out_start
is the side's reset level (Side.start) when the OTA is reset in every idle half, and otherwise the
side's output of the cycle before; the first cycle always starts from the reset level. With a
start level of zero the fraction scales the whole output, so it is a gain error of every cycle and
does not cancel between the sides.

The decision d_k is +1 above threshold_high, -1 below threshold_low and 0 between, taken on the
differential residue r_(k-1). d1 is taken on the input with the first-decision thresholds, because
the sub-ADC reaches the input through its own select.

The sample-and-hold is a first-order RC. Each side tracks its half of the input through the source
resistance and the sampling switch into Cs + Cf of set A for the track time, starting from the reset
level (the common mode). The switch resistance is taken from a table at the side's level at the
sampling instant, and the input is taken as linear over the track time, so the held value is

    x - tau x' - (x - (T + tau) x') exp(-T / tau)

for a side level x with slope x', tau = (R_source + R_switch) (Cs + Cf) and track time T. Both
simplifications hold while tau is far shorter than T and the input period, and the level dependence
of tau turns the input slope into distortion that changes with the input frequency.

The OTA's first stage is not reset in the idle half, so each residue from the second on carries
the share memory of the residue that the OTA held in the amplify half before it:

    r_k = out_p - out_n + memory r_(k-1),  k >= 2

The first residue follows reset periods (P10 to P0) and carries none in the model.

Noise is an input-referred estimate (kT/C of the sampling and the OTA), added to r_0 as seeded
Gaussian samples.
"""

from dataclasses import dataclass, field

import numpy as np

BITS = 10
DECISIONS = 10
SAMPLE_RATE = 250e3
RECORD_LENGTH = 16384
CLOCK = 3e6


@dataclass
class Side:
    Cs: float = 500e-15
    Cf: float = 500e-15
    Cp: float = 0.0
    q: float = 0.0
    dac: tuple = (-0.4, 0.0, 0.4)
    eps: float = 0.0
    start: float = 0.0

    @property
    def beta(self):
        return self.Cf / (self.Cs + self.Cf + self.Cp)

    def level(self, d):
        return np.asarray(self.dac, dtype=float)[np.asarray(d) + 1]


def ideal_pair():
    return (Side(), Side(dac=(0.4, 0.0, -0.4)))


@dataclass
class Parameters:
    V_CM: float = 0.9
    full_scale: float = 0.8
    set_A: tuple = field(default_factory=ideal_pair)
    set_B: tuple = field(default_factory=ideal_pair)

    # open-loop gain over the differential output level
    gain_levels: tuple = (-1.6, 1.6)
    gain_values: tuple = (1e12, 1e12)
    V_os: float = 0.0

    # sub-ADC trip points, offsets included
    threshold_high: float = 0.2
    threshold_low: float = -0.2
    threshold_high_first: float = 0.2
    threshold_low_first: float = -0.2

    ota_reset_each_cycle: bool = True

    # share of the previous amplify half's residue that the next one carries
    memory: float = 0.0

    # sample-and-hold
    R_source: float = 1e3
    switch_levels: tuple = (0.5, 1.3)
    switch_resistance: tuple = (0.0, 0.0)
    track_time: float = 0.5 / CLOCK

    # input-referred noise estimate
    noise_v_rms: float = 0.0

    fixed_point_steps: int = 4

    def sets(self, k):
        return self.set_A if k % 2 == 1 else self.set_B

    def A(self, r):
        return np.interp(r, self.gain_levels, self.gain_values)

    def R_switch(self, level):
        return np.interp(level, self.switch_levels, self.switch_resistance)


def decide(r, high, low):
    d = np.zeros(np.shape(r), dtype=np.int64)
    d[r > high] = 1
    d[r < low] = -1
    return d


def side_output(side, x, d, v_os, A, start):
    beta = side.beta
    ratio = side.Cs / side.Cf
    settled = ((1 + ratio) * x - side.level(d) * ratio + side.q + v_os / beta) / (1 + 1 / (A * beta))
    return settled - side.eps * (settled - start)


def amplify(parameters, k, r, d, starts):
    """Side outputs (p, n) of residue cycle k from the previous residue r and decision d."""
    positive, negative = parameters.sets(k)
    start_p, start_n = starts
    v_os = parameters.V_os / 2

    def outputs(A):
        return (side_output(positive, r / 2, d, v_os, A, start_p),
                side_output(negative, -r / 2, d, -v_os, A, start_n))

    out_p, out_n = outputs(np.inf)
    for _ in range(parameters.fixed_point_steps):
        out_p, out_n = outputs(parameters.A(out_p - out_n))
    return out_p, out_n


def reset_levels(parameters, k):
    positive, negative = parameters.sets(k)
    return positive.start, negative.start


def first_residue(parameters, r_0, d1):
    """Differential first residue (set A) for held inputs r_0 and forced decisions d1."""
    r_0 = np.asarray(r_0, dtype=float)
    d1 = np.broadcast_to(np.asarray(d1, dtype=np.int64), r_0.shape)
    out_p, out_n = amplify(parameters, 1, r_0, d1, reset_levels(parameters, 1))
    return out_p - out_n


def convert(parameters, r_0):
    """Decisions d1..d10 (samples x 10) and residues r_0..r_9 for held inputs r_0."""
    r = np.asarray(r_0, dtype=float)
    d = np.zeros((r.size, DECISIONS), dtype=np.int64)
    residues = np.zeros((r.size, DECISIONS))
    outputs = None
    for k in range(1, DECISIONS + 1):
        residues[:, k - 1] = r
        if k == 1:
            d[:, 0] = decide(r, parameters.threshold_high_first, parameters.threshold_low_first)
        else:
            d[:, k - 1] = decide(r, parameters.threshold_high, parameters.threshold_low)
        if k < DECISIONS:
            if parameters.ota_reset_each_cycle or outputs is None:
                starts = reset_levels(parameters, k)
            else:
                starts = outputs
            outputs = amplify(parameters, k, r, d[:, k - 1], starts)
            previous = r
            r = outputs[0] - outputs[1]
            if k > 1:
                r = r + parameters.memory * previous
    return d, residues


def redundant_sum(d):
    weights = 2 ** (BITS - np.arange(1, DECISIONS + 1))
    return np.asarray(d, dtype=np.int64) @ weights


def held_side(parameters, side, x, slope):
    tau = (parameters.R_source + parameters.R_switch(parameters.V_CM + x)) * (side.Cs + side.Cf)
    T = parameters.track_time
    with np.errstate(divide="ignore", under="ignore"):
        decay = np.where(tau > 0, np.exp(-T / np.maximum(tau, 1e-30)), 0.0)
    return x - tau * slope - (x - (T + tau) * slope) * decay


def sample_and_hold(parameters, x, slope):
    positive, negative = parameters.set_A
    return held_side(parameters, positive, x / 2, slope / 2) - held_side(parameters, negative, -x / 2, -slope / 2)


def sine_input(parameters, bin, level_dbfs, samples=RECORD_LENGTH, rate=SAMPLE_RATE, phase=0.3):
    amplitude = parameters.full_scale * 10 ** (level_dbfs / 20)
    omega = 2 * np.pi * bin * rate / samples
    t = np.arange(samples) / rate
    x = amplitude * np.sin(omega * t + phase)
    slope = amplitude * omega * np.cos(omega * t + phase)
    return x, slope


def sine_record(parameters, bin, level_dbfs, seed, samples=RECORD_LENGTH, rate=SAMPLE_RATE):
    """Decisions for a coherent sine at the given bin, level and noise seed."""
    x, slope = sine_input(parameters, bin, level_dbfs, samples, rate)
    r_0 = sample_and_hold(parameters, x, slope)
    rng = np.random.default_rng(seed)
    r_0 = r_0 + parameters.noise_v_rms * rng.standard_normal(samples)
    d, _ = convert(parameters, r_0)
    return d
