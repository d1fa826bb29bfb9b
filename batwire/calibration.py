import numbers
from dataclasses import dataclass

# AS IN BW_TRAIN
TRIM_BITS = 5
TRIMS = 1 << TRIM_BITS
START_CODE = 16             # TRIM_MID
DECISIONS = 16              # CAL_COUNT words of four decisions for each SA
TRIM_RAISES_THRESHOLD = True


@dataclass(frozen=True)
class Step:
    trim_a: int
    trim_b: int
    ones_a: int
    ones_b: int


@dataclass(frozen=True)
class Result:
    trim_a: int
    trim_b: int
    failed_a: bool
    failed_b: bool
    steps: tuple

    @property
    def failed(self):
        return self.failed_a or self.failed_b


def wants_higher(ones, decisions=DECISIONS, raises=TRIM_RAISES_THRESHOLD):
    """The RTL's majority: strictly more ones than half the decisions. A tie counts as a majority of zeros."""
    return (2 * ones > decisions) == raises


def range_end_failure(trim, higher):
    return (trim == TRIMS - 1 and higher) or (trim == 0 and not higher)


def _counted(decide, trim_a, trim_b, decisions):
    answer = decide(trim_a, trim_b)
    if not isinstance(answer, (tuple, list)) or len(answer) != 2:
        raise ValueError(f"the decision source gave {answer!r} for trims {trim_a}, {trim_b}, not two counts of ones")
    counts = []
    for side, ones in zip("ab", answer):
        if isinstance(ones, bool) or not isinstance(ones, numbers.Integral) or not 0 <= ones <= decisions:
            raise ValueError(f"SA {side} counted {ones!r} ones at trims {trim_a}, {trim_b}, not a count from 0 to {decisions}")
        counts.append(int(ones))
    return counts


def search(decide, decisions=DECISIONS, raises=TRIM_RAISES_THRESHOLD):
    """Both trims of one bit as bw_train finds them, from decide(trim_a, trim_b) -> (ones_a, ones_b).

    Each step keeps or clears the bit under test by majority and sets the one below it, MSB
    first from the start code. A sixth measurement at the final codes gives the failure flags.
    """
    if not isinstance(decisions, numbers.Integral) or decisions < 1:
        raise ValueError(f"decisions is {decisions!r}, not a positive count")
    trims = [START_CODE, START_CODE]
    steps = []

    # SUCCESSIVE APPROXIMATION
    for index in range(TRIM_BITS, 0, -1):
        ones = _counted(decide, *trims, decisions)
        steps.append(Step(*trims, *ones))
        test = 1 << (index - 1)
        below = 1 << (index - 2) if index >= 2 else 0
        trims = [(trim & ~test) | (test if wants_higher(count, decisions, raises) else 0) | below
                 for trim, count in zip(trims, ones)]

    # CHECK AT THE FINAL CODES
    ones = _counted(decide, *trims, decisions)
    steps.append(Step(*trims, *ones))
    failed = [range_end_failure(trim, wants_higher(count, decisions, raises)) for trim, count in zip(trims, ones)]
    return Result(trims[0], trims[1], failed[0], failed[1], tuple(steps))


def threshold_source(thresholds_a, thresholds_b, offset_a=0.0, offset_b=0.0, level=0.0, decisions=DECISIONS):
    """Decisions of two noiseless SAs at one input level, as the link model makes them:
    a one when the level lies above the trim's threshold plus the SA's own offset."""
    def decide(trim_a, trim_b):
        one_a = level > thresholds_a[trim_a] + offset_a
        one_b = level > thresholds_b[trim_b] + offset_b
        return (decisions if one_a else 0, decisions if one_b else 0)
    return decide
