"""Pull-up and pull-down leg resistance against code at the corner's supply."""

import math
import pathlib
import re
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from bench import spice

CODES = 128
BITS = 7
TARGET_OHM = 240.0

ROW = re.compile(r"(?m)^code_ohm\s+(\S+)\s+(\S+)\s*$")


def _deck(where, leg):
    level = where.vddq
    if leg == "drv_leg_pd":
        ohm = "v(pad) / (-i(vpad))"
    else:
        ohm = "(v(vddq) - v(pad)) / i(vpad)"
    codes = "\n".join(f"vc{bit} src{bit} vss 0\nrc{bit} src{bit} c{bit} 1k" for bit in range(BITS))
    steps = "\n".join(
        f"  let level = ({level} * (floor(code / {2 ** bit}) - 2 * floor(code / {2 ** (bit + 1)})))\n"
        f"  alter vc{bit} dc = $&level"
        for bit in range(BITS))
    return f"""
xleg pad on c0 c1 c2 c3 c4 c5 c6 vddq vss {leg}
vvss vss 0 0
vvddq vddq vss {{vddq}}
vpad pad vss {{vddq / 2}}
von srcon vss {{vddq}}
ron srcon on 1k
{codes}
.control
let code = 0
while code < {CODES}
{steps}
  op
  let ohm = {ohm}
  echo "code_ohm $&code $&ohm"
  let code = code + 1
end
.endc
"""


def _table(where, leg):
    log = spice.run(where, f"legs_{leg}", _deck(where, leg))
    try:
        return parse_log(log)
    except ValueError as error:
        raise spice.SimulationError(f"{leg}: {error}; see its log in {where.folder}") from None


def parse_log(text, codes=CODES):
    """The table from the 'code_ohm CODE OHM' rows of an ngspice log, which must hold codes 0 to codes - 1."""
    table = {}
    for code, ohm in ROW.findall(text):
        table[int(float(code))] = float(ohm)
    if sorted(table) != list(range(codes)):
        raise ValueError(f"{len(table)} of {codes} codes reported")
    check(table)
    return table


def pullup_table(where):
    """Pull-up leg resistance in ohm at pad = 0.5 VDDQ for codes 0 to 127."""
    return _table(where, "drv_leg_pu")


def pulldown_table(where):
    """Pull-down leg resistance in ohm at pad = 0.5 VDDQ for codes 0 to 127."""
    return _table(where, "drv_leg_pd")


def check(table):
    """Raise ValueError unless table maps every code from 0 up to its last to a positive resistance that moves one way."""
    if not table:
        raise ValueError("leg table is empty")
    codes = sorted(table)
    missing = sorted(set(range(codes[-1] + 1)) - set(codes))
    if codes[0] < 0 or missing:
        raise ValueError(f"leg table has missing or negative codes: {missing[:8] or codes[:1]}")
    values = [table[code] for code in codes]
    bad = [code for code in codes if not (math.isfinite(table[code]) and table[code] > 0)]
    if bad:
        raise ValueError(f"leg table has a resistance that is not positive and finite at code {bad[0]}")
    steps = [later - earlier for earlier, later in zip(values, values[1:])]
    if len(steps) and not (all(step < 0 for step in steps) or all(step > 0 for step in steps)):
        turn = next(index for index, step in enumerate(steps) if step * steps[0] <= 0)
        raise ValueError(f"leg table is not monotonic between codes {turn} and {turn + 1}")


def code_for(table, target_ohm):
    """The code whose resistance is nearest target_ohm; a tie goes to the lower code."""
    if not isinstance(table, dict):
        table = dict(enumerate(table))
    check(table)
    return min(sorted(table), key=lambda code: abs(table[code] - target_ohm))


def read_table(path):
    """A leg table from a text file of 'code ohm' lines; '#' starts a comment."""
    path = pathlib.Path(path)
    if not path.exists():
        raise ValueError(f"{path} does not exist")
    table = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split("#", 1)[0].split()
        if not words:
            continue
        try:
            if len(words) != 2:
                raise ValueError
            code, ohm = int(words[0]), float(words[1])
        except ValueError:
            raise ValueError(f"{path}:{number}: expected 'code ohm', got {line.strip()!r}") from None
        if code in table:
            raise ValueError(f"{path}:{number}: code {code} given twice")
        table[code] = ohm
    return table


def step_pct(table, code):
    """The larger resistance step from code to either neighbour, in percent of the resistance at code."""
    steps = [abs(table[code] - table[other]) for other in (code - 1, code + 1) if other in table]
    if not steps:
        raise ValueError(f"code {code} has no neighbour in the leg table")
    return 100 * max(steps) / table[code]


def main():
    where = spice.corner()
    for name, measure in (("pu", pullup_table), ("pd", pulldown_table)):
        table = measure(where)
        code = code_for(table, TARGET_OHM)
        print(f"{name}_codes = {len(table)}")
        print(f"{name}_code = {code}")
        print(f"{name}_ohm = {table[code]:.2f}")
        print(f"{name}_lsb_pct = {step_pct(table, code):.3f}")
        print(f"{name}_code_position_pct = {100 * code / (CODES - 1):.1f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError) as error:
        print(f"legs: {error}", file=sys.stderr)
        sys.exit(1)
