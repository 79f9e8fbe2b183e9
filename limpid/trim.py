"""Comparator offset trim"""

import numbers

import numpy as np

MAGNITUDE_BITS = 4
LARGEST_MAGNITUDE = (1 << MAGNITUDE_BITS) - 1
SIGN = 1 << MAGNITUDE_BITS
CODES = 2 * SIGN


class TrimError(ValueError):
    """A trim code, pin setting or decision that cannot be used."""


def compose(xp_side, magnitude):
    """Trim code that steps xp up (xp_side true) or xn up by magnitude units."""
    if not isinstance(xp_side, (bool, np.bool_)):
        raise TrimError(f"the side must be a bool, not {xp_side!r}")
    if not _is_integer(magnitude) or not 0 <= magnitude <= LARGEST_MAGNITUDE:
        raise TrimError(f"magnitude {magnitude!r} is not an integer from 0 to {LARGEST_MAGNITUDE}")
    return int(magnitude) | (SIGN if xp_side else 0)


def pins(code):
    """Levels of trim4 to trim0, each 0 or 1, for a code from 0 to 31."""
    _check_code(code)
    return tuple((int(code) >> bit) & 1 for bit in range(MAGNITUDE_BITS, -1, -1))


def from_pins(levels):
    """Code from the levels of trim4 to trim0."""
    levels = tuple(levels)
    if len(levels) != MAGNITUDE_BITS + 1:
        raise TrimError(f"expected {MAGNITUDE_BITS + 1} pin levels, got {len(levels)}")
    code = 0
    for level in levels:
        if not _is_integer(level) or level not in (0, 1):
            raise TrimError(f"pin level {level!r} is neither 0 nor 1")
        code = 2 * code + int(level)
    return code


def search(decide):
    """Find the trim code of one part from decisions at zero differential input.

    decide(code) returns True when the comparator, with that code applied,
    decides xp > xn. The untrimmed decision gives the sign: a part that
    decides xp < xn needs xp stepped up, so its capacitors on xp act. The
    magnitude is then found by successive approximation, most significant
    bit first, and a bit is kept while the decision does not turn over.

    The result is the largest magnitude that does not overcorrect, so the
    offset left over is smaller than one step and keeps its sign. An offset
    beyond the range gives the end code (15 or 31). The search takes five
    decisions.
    """
    if not callable(decide):
        raise TrimError("decide must be callable")
    untrimmed = _decision(decide, 0)
    xp_side = not untrimmed
    magnitude = 0
    for bit in range(MAGNITUDE_BITS - 1, -1, -1):
        trial = magnitude | (1 << bit)
        if _decision(decide, compose(xp_side, trial)) == untrimmed:
            magnitude = trial
    return compose(xp_side, magnitude)


def find_threshold(decide, center, half_width, resolution, limit, stride=None):
    """Input at which decide(x) turns from False (below) to True (above).

    The search bisects center +/- half_width until the bracket is no wider
    than resolution and returns its middle. An end of the bracket that no
    decision has confirmed is tried at the end. Where the threshold lies
    outside, the search steps out from that end by the stride (2 * half_width
    unless given), doubled at each further step, until a decision turns, and
    bisects that last step. A bracket no wider than resolution makes the
    search a check of a predicted threshold, which costs two decisions when
    it holds. A threshold further than limit from center raises TrimError.
    """
    if not callable(decide):
        raise TrimError("decide must be callable")
    stride = 2 * half_width if stride is None else stride
    for name, value in (("center", center), ("half_width", half_width), ("resolution", resolution), ("limit", limit), ("stride", stride)):
        if isinstance(value, bool) or not isinstance(value, numbers.Real) or not np.isfinite(value):
            raise TrimError(f"{name} must be a finite number, not {value!r}")
    if resolution <= 0 or half_width <= 0 or stride < resolution or limit < max(half_width, stride):
        raise TrimError("need 0 < resolution <= stride <= limit and 0 < half_width <= limit")

    low, high = center - half_width, center + half_width
    low_seen = high_seen = False
    while True:
        while high - low > resolution * (1 + 1e-9):
            middle = 0.5 * (low + high)
            if _decision(decide, middle):
                high, high_seen = middle, True
            else:
                low, low_seen = middle, True

        # confirm the ends, stepping out by a doubling stride
        # Each new end is tried before the bracket is bisected, so a threshold
        # far outside costs a few decisions and not a bisection a stride.
        if not low_seen:
            step = stride
            while _decision(decide, low):
                if low <= center - limit:
                    raise TrimError(f"no turn found within {limit} below {center}")
                high, high_seen = low, True
                low, step = max(low - step, center - limit), 2 * step
            low_seen = True
            continue
        if not high_seen:
            step = stride
            while not _decision(decide, high):
                if high >= center + limit:
                    raise TrimError(f"no turn found within {limit} above {center}")
                low, low_seen = high, True
                high, step = min(high + step, center + limit), 2 * step
            high_seen = True
            continue
        return 0.5 * (low + high)


def read_decision(outp, outn, supply):
    """True for xp > xn from the latch's two output levels, which must differ by most of the supply."""
    for name, value in (("outp", outp), ("outn", outn), ("supply", supply)):
        if isinstance(value, bool) or not isinstance(value, numbers.Real) or not np.isfinite(value):
            raise TrimError(f"{name} must be a finite number, not {value!r}")
    if supply <= 0:
        raise TrimError("the supply must be positive")
    if abs(outp - outn) < 0.8 * supply:
        raise TrimError(f"no decision: outp {outp:.3f} V and outn {outn:.3f} V on a {supply:.3f} V supply")
    return bool(outp > outn)


def _decision(decide, argument):
    answer = decide(argument)
    if not isinstance(answer, (bool, np.bool_)):
        raise TrimError(f"a decision must be a bool, got {answer!r}")
    return bool(answer)


def _check_code(code):
    if not _is_integer(code) or not 0 <= code < CODES:
        raise TrimError(f"trim code {code!r} is not an integer from 0 to {CODES - 1}")


def _is_integer(value):
    return isinstance(value, numbers.Integral) and not isinstance(value, (bool, np.bool_))
