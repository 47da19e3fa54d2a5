"""Tuning-code pick"""

CENTRE = 40e6


class TrimError(ValueError):
    """A sweep that cannot give a code."""


def pick_code(peaks, target=CENTRE):
    """The code whose peak frequency lies nearest the target; the lower code wins a tie.

    peaks maps each code to its peak frequency in hertz.
    """
    if not peaks:
        raise TrimError("the sweep holds no code")
    for code, frequency in peaks.items():
        if not isinstance(code, int) or code < 0:
            raise TrimError(f"code {code!r} is not a non-negative integer")
        if not frequency > 0:
            raise TrimError(f"code {code} has no peak frequency ({frequency!r})")
    return min(sorted(peaks), key=lambda code: abs(peaks[code] - target))


def centre_error_pct(frequency, target=CENTRE):
    return 100 * (frequency / target - 1)


def largest_step_pct(peaks, code):
    """The larger relative frequency step from code to its neighbours in the sweep, in percent."""
    if code not in peaks:
        raise TrimError(f"code {code} is not in the sweep")
    steps = [abs(peaks[other] / peaks[code] - 1) * 100 for other in (code - 1, code + 1) if other in peaks]
    if not steps:
        raise TrimError(f"code {code} has no neighbour in the sweep")
    return max(steps)
