"""Production offset trim: a binary search on the sign, then a neighbour walk.

The measured offset must rise with the code. The search measures at most
`budget` codes, each once.
"""

import dataclasses


class BudgetExceeded(RuntimeError):
    pass


@dataclasses.dataclass
class Result:
    code: int
    offset: float
    converged: bool
    measured: dict

    def neighbour(self, step):
        return self.measured.get(self.code + step)


def search(measure, bits=5, budget=8):
    """Return the code of least |offset| that is a measured local minimum.

    measure(code) gives the offset at a code. converged is False when the
    budget ran out before both neighbours of the final code were measured
    and found no better.
    """
    top = (1 << bits) - 1
    measured = {}

    def offset(code):
        if code not in measured:
            if len(measured) >= budget:
                raise BudgetExceeded(code)
            measured[code] = float(measure(code))
        return measured[code]

    code = 0
    for bit in reversed(range(bits)):
        trial = code | (1 << bit)
        if offset(trial) <= 0:
            code = trial

    try:
        while True:
            here = offset(code)
            neighbours = [other for other in (code - 1, code + 1) if 0 <= other <= top]
            better = [other for other in neighbours if abs(offset(other)) < abs(here)]
            if not better:
                return Result(code, here, True, measured)
            code = min(better, key=lambda other: abs(measured[other]))
    except BudgetExceeded:
        best = min(measured, key=lambda other: abs(measured[other]))
        return Result(best, measured[best], False, measured)
