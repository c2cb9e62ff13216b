"""The converter as its equations, one sample per array element.

Each residue cycle k = 1..9 computes, on each side of the set s that amplifies,

    r_k = ((1 + Cs/Cf) r_(k-1) - d_k V_R Cs/Cf + q) / (1 + 1/(A(r_k) beta)) + e
    beta = Cf / (Cs + Cf + Cp)

with the side's own Cs, Cf, Cp, q and e. Each side carries half of the differential signal and half
of the DAC step, and the differential residue is the positive side's output less the negative
side's, so q and e reach it only through their difference between sides. Set A amplifies odd cycles
and set B even ones. A is the OTA's open-loop gain, interpolated from a table over the differential
output level and held at the end values outside it. The equation is implicit in r_k, and a few
fixed-point steps solve it because A moves slowly with r_k.

The sample-and-hold is a first-order RC. Each side tracks its half of the input through the source
resistance and the sampling switch into Cs + Cf of set A for the track time, starting from the reset
level (the common mode). The switch resistance is taken from a table at the side's level at the
sampling instant, and the input is taken as linear over the track time, so the held value is

    x - tau x' - (x - (T + tau) x') exp(-T / tau)

for a side level x with slope x', tau = (R_source + R_switch) (Cs + Cf) and track time T. Both
simplifications hold while tau is far shorter than T and the input period, and the level dependence
of tau turns the input slope into distortion that changes with the input frequency.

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
    e: float = 0.0


def ideal_pair():
    return (Side(), Side())


@dataclass
class Parameters:
    V_R: float = 0.8
    V_CM: float = 0.9
    set_A: tuple = field(default_factory=ideal_pair)
    set_B: tuple = field(default_factory=ideal_pair)

    # open-loop gain over the differential output level
    gain_levels: tuple = (-1.6, 1.6)
    gain_values: tuple = (1e12, 1e12)

    # comparator offsets at the upper and lower threshold
    offset_high: float = 0.0
    offset_low: float = 0.0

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


def decide(r, V_R, offset_high, offset_low):
    d = np.zeros(r.shape, dtype=np.int64)
    d[r > V_R / 4 + offset_high] = 1
    d[r < -V_R / 4 + offset_low] = -1
    return d


def side_residue(side, x, d, V_R, A):
    beta = side.Cf / (side.Cs + side.Cf + side.Cp)
    ratio = side.Cs / side.Cf
    return ((1 + ratio) * x - d * V_R * ratio + side.q) / (1 + 1 / (A * beta)) + side.e


def residue(parameters, k, r, d):
    positive, negative = parameters.sets(k)
    V_R = parameters.V_R

    def outputs(A):
        return (side_residue(positive, r / 2, d, V_R / 2, A)
                - side_residue(negative, -r / 2, -d, V_R / 2, A))

    r_k = outputs(parameters.A(2 * r - d * V_R))
    for _ in range(parameters.fixed_point_steps):
        r_k = outputs(parameters.A(r_k))
    return r_k


def convert(parameters, r_0):
    """Decisions d1..d10 (samples x 10) and residues r_0..r_9 for held inputs r_0."""
    r = np.asarray(r_0, dtype=float)
    d = np.zeros((r.size, DECISIONS), dtype=np.int64)
    residues = np.zeros((r.size, DECISIONS))
    for k in range(1, DECISIONS + 1):
        residues[:, k - 1] = r
        d[:, k - 1] = decide(r, parameters.V_R, parameters.offset_high, parameters.offset_low)
        if k < DECISIONS:
            r = residue(parameters, k, r, d[:, k - 1])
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
    amplitude = parameters.V_R * 10 ** (level_dbfs / 20)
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
