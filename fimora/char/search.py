"""Delay-tolerance binary search for constraints (setup, hold, recovery, removal, pulse width).

A probe at offset t (data edge before the clock for setup, after it for hold; pulse width for
min_pulse_width) passes when the output takes the expected value and the clock-to-output delay
stays within `(1 + pushout)` times the reference delay measured with the data far from the clock
(the seed's delay-tolerance criterion: "as soon as the CK-Q delay is more than the delay tolerance
the simulation is considered a fail"). The constraint is the smallest passing offset.
"""
from __future__ import annotations

import math
from dataclasses import dataclass

from ..errors import FimoraError

PUSHOUT = 0.10          # 10 % clock-to-output push-out
GLITCH = 0.10           # removal / no-change checks: output may move at most 10 % of VDD
RESOLUTION = 1e-12      # s: the search stops when the bracket is this narrow


def passes(delay, expected_ok: bool, ref: float, pushout: float = PUSHOUT) -> bool:
    """The delay-tolerance check: correct value, and delay within (1+pushout) of the reference."""
    if not expected_ok:
        return False
    if delay is None or (isinstance(delay, float) and math.isnan(delay)):
        return False
    return delay <= ref * (1.0 + pushout)


@dataclass
class SearchResult:
    value: float          # smallest passing offset (within resolution)
    probes: int
    lo: float             # last failing offset
    hi: float             # last passing offset


def bisect(probe, lo: float, hi: float, resolution: float = RESOLUTION, expand: float = None,
           max_expand: int = 6) -> SearchResult:
    """Smallest t in [lo, hi] with probe(t) True, assuming probe is monotone (fails below,
    passes above). Brackets are widened (by `expand`, default hi-lo) when they do not hold:
    up to max_expand times, then a FimoraError."""
    n = 0
    step = expand if expand is not None else (hi - lo)
    for _ in range(max_expand + 1):
        n += 1
        if probe(hi):
            break
        lo, hi = hi, hi + step
        step *= 2
    else:
        raise FimoraError(f"constraint search: no passing offset up to {hi:.4g} s")
    for _ in range(max_expand + 1):
        n += 1
        if not probe(lo):
            break
        hi, lo = lo, lo - step
        step *= 2
    else:
        raise FimoraError(f"constraint search: still passing at {lo:.4g} s")
    while hi - lo > resolution:
        mid = 0.5 * (lo + hi)
        n += 1
        if probe(mid):
            hi = mid
        else:
            lo = mid
    return SearchResult(hi, n, lo, hi)
