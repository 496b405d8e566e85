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
