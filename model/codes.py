import math
import numbers

TRIM_CODES = 4
VREF_CODES = 64
PHASE_CODES = 16
UI = 625e-12


def worse_edge(rising, falling, target=0.25):
    """Of a cell's rising and falling intervals, the one farther from target, as it is; the lower on a tie."""
    return min((rising, falling), key=lambda value: (-abs(value - target), value))


def trim_code(rising_ui, falling_ui, target=0.25):
    """The delay_cell code whose worse-edge interval lies nearest the target, the lower code on a tie.

    rising_ui and falling_ui hold the cell's rising and falling intervals at codes 0 to 3, in UI, and each
    must rise with the code.
    """
    tables = {"rising": list(rising_ui), "falling": list(falling_ui)}
    for name, table in tables.items():
        if len(table) != TRIM_CODES:
            raise ValueError(f"{name} table has {len(table)} entries, expected one for each of codes 0 to {TRIM_CODES - 1}")
        for code, value in enumerate(table):
            if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value) or value <= 0:
                raise ValueError(f"{name} interval at code {code} is {value!r}, not a positive number")
        if any(table[code] <= table[code - 1] for code in range(1, TRIM_CODES)):
            raise ValueError(f"{name} delays do not rise with the code: {', '.join(f'{value:.4f}' for value in table)} UI")
    worse = [worse_edge(rise, fall, target) for rise, fall in zip(tables["rising"], tables["falling"])]
    return min(range(TRIM_CODES), key=lambda code: (abs(worse[code] - target), code))


def vref_code(levels, target):
    """The Vref DAC code whose output lies nearest the target level, the lower one on a tie.

    levels holds the DAC output in volts at codes 0 to 63 and must rise with the code.
    """
    table = list(levels)
    if len(table) != VREF_CODES:
        raise ValueError(f"Vref table has {len(table)} entries, expected {VREF_CODES}")
    for code, value in enumerate(table):
        if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value):
            raise ValueError(f"Vref at code {code} is {value!r}, not a number")
    for code in range(1, VREF_CODES):
        if table[code] <= table[code - 1]:
            raise ValueError(f"Vref table is not monotonic at code {code}")
    if not isinstance(target, numbers.Real) or not math.isfinite(target):
        raise ValueError(f"Vref target {target!r} is not a level")
    return min(range(VREF_CODES), key=lambda code: (abs(table[code] - target), code))


def phase_code(centre, edge, ui=UI):
    """The phase code whose ck rising edge lands nearest the eye centre at the centre slicers.

    edge is a ck rising edge at code 0, and each code moves ck one step (1/16 of a ck period)
    later. The even bits are sampled on ck and the odd bits on ckb half a ck period later, so
    the distance counts modulo one UI, and of two equal codes the lower is taken.
    """
    for name, value in (("eye centre", centre), ("ck edge", edge)):
        if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value):
            raise ValueError(f"{name} {value!r} is not a time")
    step = 2 * ui / PHASE_CODES

    def distance(code):
        offset = (centre - edge - code * step) % ui
        return round(min(offset, ui - offset) / step, 9)

    return min(range(PHASE_CODES), key=lambda code: (distance(code), code))
