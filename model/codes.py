import math
import numbers

TRIM_CODES = 4


def trim_code(intervals_ui, target=0.25):
    """The delay_cell code whose interval lies nearest the target, the lower one on a tie.

    intervals_ui holds the interval at codes 0 to 3, in UI, and must rise with the code.
    """
    table = list(intervals_ui)
    if len(table) != TRIM_CODES:
        raise ValueError(f"trim table has {len(table)} entries, expected one for each of codes 0 to {TRIM_CODES - 1}")
    for code, value in enumerate(table):
        if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value) or value <= 0:
            raise ValueError(f"interval at code {code} is {value!r}, not a positive number")
    for code in range(1, TRIM_CODES):
        if table[code] <= table[code - 1]:
            raise ValueError(f"trim table is not monotonic: code {code} gives {table[code]:.4f} UI "
                             f"after {table[code - 1]:.4f} UI at code {code - 1}")
    return min(range(TRIM_CODES), key=lambda code: (abs(table[code] - target), code))
