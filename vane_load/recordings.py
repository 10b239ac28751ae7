"""The rule that picks an internal gate net's waveform for a load from its loaded recordings.

The gate net Vd of an internal arc state is recorded with the output driving each of three lumped
loads. A pi load's model uses Vd interpolated in the log of the external load between the two
recordings that bracket the load's own C_delay, and the same load outside the recordings' range
uses the nearest recording. Because C_delay itself comes from the model, the load is found as a fixed
point: C = C_delay(Vd mixed at C), iterated until C_delay moves by less than a tolerance, within a
count.
"""

from dataclasses import dataclass

import numpy as np

from vane_load import VaneError

# C_delay has settled when an iteration moves it by less than this share
TOLERANCE = 0.01
ITERATIONS = 20


class MixError(VaneError):
    pass


@dataclass(frozen=True)
class Mix:
    """Recording `low` weighted 1 - weight and recording low + 1 weighted `weight`, standing for the
    external load `load`."""
    low: int
    weight: float
    load: float

    def shares(self):
        """(recording, share) of every recording the mix reads."""
        if self.weight == 0.0:
            return [(self.low, 1.0)]
        if self.weight == 1.0:
            return [(self.low + 1, 1.0)]
        return [(self.low, 1.0 - self.weight), (self.low + 1, self.weight)]

    def blend(self, values):
        """The mix of values[r] (numbers or equal-shaped arrays); values[r] may be a callable of r, and
        only the recordings the mix reads are asked for."""
        read = values if callable(values) else values.__getitem__
        total = None
        for recording, share in self.shares():
            term = share * np.asarray(read(recording), dtype=float)
            total = term if total is None else total + term
        return float(total) if np.ndim(total) == 0 else total

    def as_dict(self):
        return {"low": self.low, "weight": round(self.weight, 7), "load": round(self.load, 9)}


def check_loads(loads):
    loads = np.asarray(loads, dtype=float)
    if loads.ndim != 1 or len(loads) < 1 or not np.all(np.isfinite(loads)) or np.any(loads <= 0):
        raise MixError(f"recording loads {loads.tolist()} are not positive numbers")
    if np.any(np.diff(loads) <= 0):
        raise MixError(f"recording loads {loads.tolist()} are not in increasing order")
    return loads


def mix_at(loads, load):
    """The mix of the recordings into `loads` (increasing, positive) that stands for an external load:
    linear in log C between the two that bracket it, the nearest one outside their range."""
    loads = check_loads(loads)
    if not np.isfinite(load):
        raise MixError(f"load {load} is not a number")
    if len(loads) == 1 or load <= loads[0]:
        return Mix(0, 0.0, float(load))
    if load >= loads[-1]:
        return Mix(len(loads) - 2, 1.0, float(load))
    low = int(np.searchsorted(loads, load, side="right")) - 1
    weight = (np.log(load) - np.log(loads[low])) / (np.log(loads[low + 1]) - np.log(loads[low]))
    return Mix(low, float(weight), float(load))


class Iteration:
    """The fixed point C = C_delay(mix_at(C)) found one C_delay at a time, so that many loads can be
    solved together: ask mix() for the mix to solve with, and give its C_delay to feed().

    The iteration starts from the middle recording's own load, so that its first solve is that
    recording unmixed, and stops when C_delay moves by less than `tolerance` of itself; one that has
    not stopped within `iterations` raises MixError with its last iterates.
    """

    def __init__(self, loads, tolerance=TOLERANCE, iterations=ITERATIONS):
        self.loads = check_loads(loads)
        if iterations < 1:
            raise MixError(f"the iteration count {iterations} is not positive")
        self.tolerance = tolerance
        self.iterations = iterations
        self.load = float(self.loads[len(self.loads) // 2])
        self.iterates = [self.load]
        self.count = 0
        self.result = None

    def mix(self):
        return mix_at(self.loads, self.load)

    def feed(self, c_delay):
        c_delay = float(c_delay)
        if not np.isfinite(c_delay):
            raise MixError(f"C_delay {c_delay} is not a number")
        self.count += 1
        self.iterates.append(c_delay)
        if abs(c_delay - self.load) <= self.tolerance * abs(self.load):
            self.result = mix_at(self.loads, c_delay)
            return
        if self.count >= self.iterations:
            last = ", ".join(f"{value:.6g}" for value in self.iterates[-4:])
            raise MixError(f"C_delay did not settle within {self.iterations} iterations (last iterates {last})")
        self.load = c_delay

    @property
    def done(self):
        return self.result is not None


def settle(loads, c_delay_of, tolerance=TOLERANCE, iterations=ITERATIONS):
    """The mix at the fixed point and the number of solves it took; `c_delay_of(mix)` gives C_delay of
    the load solved with that mix (in the cheaper form the recordings' own C_delay blended, in the
    mixed-Vd form a solve with the blended waveform)."""
    iteration = Iteration(loads, tolerance, iterations)
    while not iteration.done:
        iteration.feed(c_delay_of(iteration.mix()))
    return iteration.result, iteration.count


def interpolate(recordings, load):
    """Samples of a gate net at an external load from (load, samples) recordings on one time axis, given
    in any order: linear in log C between the two that bracket it, the nearest outside their range."""
    ordered = sorted(recordings, key=lambda recording: recording[0])
    loads = [float(capacitance) for capacitance, _ in ordered]
    if len(set(loads)) != len(loads):
        raise MixError(f"two recordings of one load in {loads}")
    samples = [np.asarray(values, dtype=float) for _, values in ordered]
    if any(values.shape != samples[0].shape for values in samples):
        raise MixError("the recordings' samples are not on one time axis")
    return mix_at(loads, load).blend(samples)
