# ----------------------------------------------------------------------------
# transition.py: transition search, the input at which a decision or a code changes
# ----------------------------------------------------------------------------
"""Transition search: the input at which a decision or a code changes."""


class SearchFailed(Exception):
    """The decision did not change across the interval, or the search did not converge in its count."""


def bisect(decide, low, high, tolerance, steps=40):
    """The input between low and high where decide() changes from False to True, within tolerance.

    decide(v) -> bool must be False at low and True at high (a comparator's 'input above'); the
    search takes at most `steps` evaluations, bounded by count, and fails rather than guess.
    """
    if decide(low) or not decide(high):
        raise SearchFailed(f"no transition between {low} and {high}")
    for _ in range(steps):
        if high - low <= tolerance:
            return 0.5 * (low + high)
        middle = 0.5 * (low + high)
        if decide(middle):
            high = middle
        else:
            low = middle
    raise SearchFailed(f"not within {tolerance} after {steps} steps")


def from_ramp(inputs, decisions):
    """The input where a slowly ramped input's decisions change: the mean of the last 0 and first 1.

    With noise the decisions toggle near the transition; the 50 % point is taken as the input at
    which as many 1s lie below as 0s above (a median-crossing estimate).
    """
    if len(inputs) != len(decisions) or len(inputs) < 2:
        raise ValueError("inputs and decisions must be equal lists of two or more")
    pairs = sorted(zip(inputs, decisions))
    if all(d for _, d in pairs) or not any(d for _, d in pairs):
        raise SearchFailed("the ramp never crosses the transition")
    best, best_cost = None, None
    for index in range(len(pairs) + 1):
        cost = sum(1 for _, d in pairs[:index] if d) + sum(1 for _, d in pairs[index:] if not d)
        if best_cost is None or cost < best_cost:
            best, best_cost = index, cost
    if best == 0 or best == len(pairs):
        raise SearchFailed("the transition lies at the end of the ramp")
    return 0.5 * (pairs[best - 1][0] + pairs[best][0])


def code_transitions(inputs, codes):
    """{k: input} where the code steps from below k to k or above, for a monotonic sweep."""
    found = {}
    for (v0, c0), (v1, c1) in zip(zip(inputs, codes), zip(inputs[1:], codes[1:])):
        for k in range(min(c0, c1) + 1, max(c0, c1) + 1):
            found.setdefault(k, 0.5 * (v0 + v1))
    return found
