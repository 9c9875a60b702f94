# ==============================================================================
# search.py - bracketed search of Vctrl for a target frequency
# ==============================================================================

from dataclasses import dataclass, field


@dataclass
class SearchResult:
    vctrl: float
    bracketed: bool
    points: list = field(default_factory=list)


def bracketed_search(measure, target, low=0.3, high=0.8, tolerance=0.002, max_steps=8):
    """Find the Vctrl at which measure(vctrl) equals target.

    Both ends are evaluated first. Where they do not bracket the target, the
    straight line through them is extrapolated and returned unbracketed, so the
    answer lies outside [low, high] and fails its row instead of stepping off the
    rails. Otherwise regula falsi narrows the bracket (Illinois variant, which
    keeps a flat plateau at one end from stalling it).
    """
    f_low = measure(low)
    f_high = measure(high)
    points = [(low, f_low), (high, f_high)]
    if f_high == f_low:
        return SearchResult(high if target > f_high else low, False, points)
    if not (min(f_low, f_high) <= target <= max(f_low, f_high)):
        slope = (f_high - f_low) / (high - low)
        return SearchResult(low + (target - f_low) / slope, False, points)

    side = 0
    guess = high
    for _ in range(max_steps):
        weight_low = f_low - target
        weight_high = f_high - target
        guess = (low * weight_high - high * weight_low) / (weight_high - weight_low)
        f_guess = measure(guess)
        points.append((guess, f_guess))
        if abs(f_guess - target) <= abs(target) * 1e-3 or high - low <= tolerance:
            break
        if (f_guess - target) * weight_low > 0:
            low, f_low = guess, f_guess
            if side == -1:
                f_high = target + (f_high - target) / 2
            side = -1
        else:
            high, f_high = guess, f_guess
            if side == 1:
                f_low = target + (f_low - target) / 2
            side = 1
    return SearchResult(guess, True, points)
