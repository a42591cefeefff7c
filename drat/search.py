"""Bisection of pass and fail"""

import dataclasses
import math

# The search stops at this bracket width or after STEPS, whichever comes first
RESOLUTION_NS = 0.001
STEPS = 12


class SearchError(Exception):
    pass


@dataclasses.dataclass
class Bracket:
    """A time at which the probe fails and one at which it passes."""

    failing: float
    passing: float

    @property
    def width(self):
        return abs(self.passing - self.failing)

    @property
    def middle(self):
        return (self.failing + self.passing) / 2

    def narrow(self, time, passed):
        if passed:
            self.passing = time
        else:
            self.failing = time


def searched_value(value, resolution=RESOLUTION_NS):
    """A searched time as the tables hold it: every bracket end lies on a lattice of the resolution, so a value
    within half of it of zero is zero, and what remains is the sum's rounding."""
    if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value):
        raise SearchError(f"searched value {value!r} is not a number")
    return 0.0 if abs(value) < resolution / 2 else float(value)


def steps_for(width, resolution=RESOLUTION_NS):
    """Halvings that take a bracket of this width to the resolution."""
    if width <= 0 or resolution <= 0:
        raise SearchError(f"a bracket of {width} ns at a resolution of {resolution} ns can't be searched")
    return max(0, math.ceil(math.log2(width / resolution)))


def outcome(results, key, where):
    """The pass or fail of one probe from a round's results; anything else is an error."""
    if key not in results:
        raise SearchError(f"{where}: no result for {key}")
    value = results[key]
    if not isinstance(value, bool):
        raise SearchError(f"{where}: result {value!r} for {key} is not a pass or a fail")
    return value


def bisect(evaluate, brackets, steps=STEPS, resolution=RESOLUTION_NS):
    """Search every probe at once.

    evaluate takes a list of rounds, each {key: time} with every key, and returns a list of {key: passed},
    one a round. brackets is {key: (failing time, passing time)}. A probe that both passed and failed at
    some time inside its bracket shows that the bracket holds a pass and a fail. For any other probe the
    unseen end is run after the last step, and a wrong outcome there is an error.
    Returns ({key: Bracket}, number of evaluate calls).
    """
    if not brackets:
        raise SearchError("nothing to search")
    found = {key: Bracket(*ends) for key, ends in brackets.items()}
    for key, bracket in found.items():
        if bracket.failing == bracket.passing:
            raise SearchError(f"{key}: the bracket has no width")
    if any(steps_for(bracket.width, resolution) > steps for bracket in found.values()):
        raise SearchError(f"{steps} steps do not take every bracket to {resolution} ns")
    seen = {key: set() for key in found}
    calls = 0

    # Halve every open bracket a step; a closed one is run at its middle too, and its outcome is not used
    for step in range(steps):
        open_keys = {key for key, bracket in found.items() if bracket.width > resolution * (1 + 1e-9)}
        if not open_keys:
            break
        times = {key: bracket.middle for key, bracket in found.items()}
        results = evaluate([times])
        calls += 1
        if len(results) != 1:
            raise SearchError(f"step {step + 1} returned {len(results)} rounds, not 1")
        for key in found:
            passed = outcome(results[0], key, f"step {step + 1}")
            if key in open_keys:
                found[key].narrow(times[key], passed)
                seen[key].add(passed)
    if wide := [key for key, bracket in found.items() if bracket.width > resolution * (1 + 1e-9)]:
        raise SearchError(f"{len(wide)} brackets are wider than {resolution} ns after {steps} steps, first {wide[0]}")

    # Run the ends that no step confirmed
    ends = {key: bracket for key, bracket in brackets.items() if len(seen[key]) < 2}
    if ends:
        rounds = [{key: ends[key][0] if key in ends and False not in seen[key] else found[key].passing
                   for key in found},
                  {key: ends[key][1] if key in ends and True not in seen[key] else found[key].passing
                   for key in found}]
        results = evaluate(rounds)
        calls += 1
        if len(results) != 2:
            raise SearchError(f"the bracket check returned {len(results)} rounds, not 2")
        for key, (failing, passing) in ends.items():
            if False not in seen[key] and outcome(results[0], key, "bracket check"):
                raise SearchError(f"{key}: the probe passes at the failing end {failing:g} ns")
            if True not in seen[key] and not outcome(results[1], key, "bracket check"):
                raise SearchError(f"{key}: the probe fails at the passing end {passing:g} ns")
    return found, calls
