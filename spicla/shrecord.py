"""Held samples out of a transient record of the whole sample-and-hold."""

import dataclasses

import numpy as np

from spicla.measure import _vector, read_wrdata

GUARD_S = 100e-9  # read the held output this long before p2 falls, clear of its edge
LEAD_S = 20e-9  # read the input this long before p1a falls, before the edge kicks the source


@dataclasses.dataclass(frozen=True)
class Sample:
    t_sample: float  # p1a falls: the input is sampled
    vin: float  # differential input LEAD_S before t_sample
    t_hold: float  # p2 rises: the hold phase starts
    t_end: float  # p2 falls: the hold phase ends
    held: float  # differential output GUARD_S before t_end


def crossings(t, v, level, rising):
    """Interpolated times where v crosses level upward (rising) or downward."""
    t = _vector(t, "t", 2)
    v = _vector(v, "v", 2)
    if t.size != v.size:
        raise ValueError(f"t has {t.size} points, v {v.size}")
    above = v > level
    if rising:
        index = np.flatnonzero(~above[:-1] & above[1:])
    else:
        index = np.flatnonzero(above[:-1] & ~above[1:])
    t1, t2, v1, v2 = t[index], t[index + 1], v[index], v[index + 1]
    return t1 + (level - v1) * (t2 - t1) / (v2 - v1)


def samples(t, vin, vout, p1a, p2, vdd):
    """Every complete sample: p1a falls, then p2 rises and falls, in that order."""
    t = _vector(t, "t", 2)
    vin = _vector(vin, "vin", 2)
    vout = _vector(vout, "vout", 2)
    if not (t.size == vin.size == vout.size):
        raise ValueError("t, vin and vout differ in length")
    if np.any(np.diff(t) <= 0):
        raise ValueError("t is not increasing")
    if not vdd > 0:
        raise ValueError(f"vdd must be positive, got {vdd}")
    level = vdd / 2
    sampled = crossings(t, p1a, level, rising=False)
    starts = crossings(t, p2, level, rising=True)
    ends = crossings(t, p2, level, rising=False)
    out = []
    for t_sample in sampled:
        start = starts[starts > t_sample]
        if start.size == 0:
            break
        end = ends[ends > start[0]]
        if end.size == 0:
            break
        following = sampled[sampled > t_sample]
        if following.size and following[0] < end[0]:
            raise ValueError(f"p1a fell twice before p2 ended, at {t_sample:.4g} s")
        t_read = end[0] - GUARD_S
        out.append(Sample(float(t_sample), float(np.interp(t_sample - LEAD_S, t, vin)), float(start[0]),
                          float(end[0]), float(np.interp(t_read, t, vout))))
    if not out:
        raise ValueError("no complete sample in the record")
    return out


def hold_record(t, vout, sample):
    """Time and output over one hold phase, up to the guard before p2 falls."""
    t = _vector(t, "t", 2)
    vout = _vector(vout, "vout", 2)
    keep = (t >= sample.t_hold) & (t <= sample.t_end - GUARD_S)
    if np.count_nonzero(keep) < 2:
        raise ValueError(f"hold phase at {sample.t_hold:.4g} s has under two points")
    return t[keep], vout[keep]


def values_at(t, v, times):
    """v at each of times, linear between record points; a time outside the record fails."""
    t = _vector(t, "t", 2)
    v = _vector(v, "v", 2)
    times = _vector(times, "times")
    if t.size != v.size:
        raise ValueError(f"t has {t.size} points, v {v.size}")
    if np.any(np.diff(t) <= 0):
        raise ValueError("t is not increasing")
    outside = times[(times < t[0]) | (times > t[-1])]
    if outside.size:
        raise ValueError(f"{outside[0]:.6g} s outside the record [{t[0]:.6g}, {t[-1]:.6g}] s")
    return np.interp(times, t, v)


def read(path, vdd):
    """A bench's wrdata record (t; vin, vout, p1a, p2 first) and its complete samples."""
    wave = read_wrdata(path, singlescale=True)
    if wave.values.shape[1] < 4:
        raise ValueError(f"{path}: {wave.values.shape[1]} vectors, at least vin, vout, p1a, p2 needed")
    return wave, samples(wave.scale, *(wave.values[:, column] for column in range(4)), vdd)
