import math
from dataclasses import dataclass

import numpy as np

BITS = 5
TOP_CODE = 2**BITS - 1


@dataclass(frozen=True)
class Decision:
    code: int
    frequency: float                # Hz, applied by the tester
    lower: bool                     # fo at this code lies below the frequency


@dataclass(frozen=True)
class Search:
    code: int
    decisions: tuple


def search_code(lower, target, step):
    """Sign-only search of the trim code, MSB first, then the rounding decision.

    lower(code, frequency) answers whether the test-mode fo at code lies below
    frequency, and fo must rise with code. step is the nominal relative fo step.
    """
    if not target > 0:
        raise ValueError(f"target {target} Hz is not positive")
    if not 0 < step < 1:
        raise ValueError(f"relative step {step} is not between 0 and 1")
    decisions = []

    def ask(code, frequency):
        answer = lower(code, frequency)
        if not isinstance(answer, (bool, np.bool_)):
            raise TypeError(f"lower({code}, {frequency}) gave {answer!r}, not a bool")
        decisions.append(Decision(code, frequency, bool(answer)))
        return bool(answer)

    # five decisions
    code = 0
    for bit in reversed(range(BITS)):
        trial = code | 1 << bit
        if ask(trial, target):
            code = trial

    # Code c+1 is kept when its fo lies less than half a step above the
    # target, which is nearer than c whenever the local step is the nominal one.
    if code < TOP_CODE and ask(code + 1, target * (1 + step / 2)):
        code += 1

    return Search(code, tuple(decisions))


def fo_error_percent(fo, target):
    if not target > 0:
        raise ValueError(f"target {target} Hz is not positive")
    return 100.0 * (fo - target) / target


# PAIR B COMPRESSION
def compression_percent(small_positive, small_negative, step_positive, step_negative, small, step):
    """Loss of Gm at the full DAC step against small signal, in percent.

    Each current is read in one DAC state with the differential level small or
    step on pair B, and the two states are differenced so that offset drops out.
    """
    if not 0 < small < step:
        raise ValueError(f"levels {small} V and {step} V are not 0 < small < step")
    gm_small = (small_positive - small_negative) / (2 * small)
    gm_step = (step_positive - step_negative) / (2 * step)
    if gm_small == 0 or gm_step / gm_small <= 0:
        raise ValueError(f"Gm of {gm_small} at small signal and {gm_step} at the step differ in sign")
    return 100.0 * (1 - gm_step / gm_small)


def compression_fo_error_percent(compression, typical):
    """fo error in conversion from a compression other than the one the target assumes.

    The loop's k1 takes pair B's Gm at the full DAC step, and fo goes as
    sqrt(Gm1b Gm2a), so a part trimmed in test mode converts with fo scaled by
    sqrt((1 - compression) / (1 - typical)), both in percent.
    """
    for value in (compression, typical):
        if not -100 < value < 100:
            raise ValueError(f"compression {value}% is out of range")
    return 100.0 * (math.sqrt((1 - compression / 100) / (1 - typical / 100)) - 1)
