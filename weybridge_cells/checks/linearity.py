# ------------------------------------------------------------------------------
# linearity.py      DNL and INL of VSET over the trim codes
# ------------------------------------------------------------------------------
"""Step errors of VSET over the 64 trim codes, read from a ladder bench log.

The bench prints one line per code, ``code N vset V``. The LSB is the mean
step of the run, (VSET(63) - VSET(0)) / 63, so a corner is judged against its
own step. DNL is the largest departure of a step from that LSB, INL the
largest departure of VSET from the line through both end points, both in LSB.
VSET must rise with the code. Run as a post script of the ladder bench:
python3 -m weybridge_cells.checks.linearity [LOG], where LOG defaults to
$SIGNOFF_DIR/run.log. Only the standard library is used, because signoff
runs it with the system's Python.
"""

import math
import os
import re
import sys
from pathlib import Path

CODES = 64
LINE  = re.compile(r"^code\s+(\S+)\s+vset\s+(\S+)\s*$")


class LinearityError(ValueError):
    pass


def parse(text, codes=CODES):
    """VSET by code from the bench's `code N vset V` lines, every code once, in order."""
    values = []
    for line in text.splitlines():
        if not line.startswith("code "):
            continue
        match = LINE.match(line.strip())
        if not match:
            raise LinearityError(f"unreadable code line: {line.strip()!r}")
        try:
            code = int(match.group(1))
            value = float(match.group(2))
        except ValueError:
            raise LinearityError(f"unreadable code line: {line.strip()!r}") from None
        if code != len(values):
            raise LinearityError(f"code {code} where code {len(values)} was due")
        if not math.isfinite(value):
            raise LinearityError(f"VSET at code {code} is {value}")
        values.append(value)
    if len(values) != codes:
        raise LinearityError(f"{len(values)} codes in the log, {codes} expected")
    return values


def lsb(values):
    step = (values[-1] - values[0]) / (len(values) - 1)
    if not step > 0.0:
        raise LinearityError(f"VSET does not rise with the code (mean step {step:g} V)")
    return step


def dnl(values):
    """(largest step error in LSB, code at the top of that step)."""
    if len(values) < 3:
        raise LinearityError("DNL needs at least three codes")
    step = lsb(values)
    errors = [abs((values[k] - values[k - 1]) / step - 1.0) for k in range(1, len(values))]
    worst = max(range(len(errors)), key=errors.__getitem__)
    return errors[worst], worst + 1


def inl(values):
    """(largest departure from the end-point line in LSB, its code)."""
    if len(values) < 3:
        raise LinearityError("INL needs at least three codes")
    step = lsb(values)
    errors = [abs((value - values[0]) / step - code) for code, value in enumerate(values)]
    worst = max(range(len(errors)), key=errors.__getitem__)
    return errors[worst], worst


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv:
        path = Path(argv[0])
    else:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            print("linearity: no log given and SIGNOFF_DIR is not set", file=sys.stderr)
            return 2
        path = Path(folder) / "run.log"
    try:
        values = parse(path.read_text())
        step_error, step_code = dnl(values)
        line_error, line_code = inl(values)
    except (OSError, LinearityError) as error:
        print(f"linearity: {path}: {error}", file=sys.stderr)
        return 1
    print(f"lsb_mv = {1000.0 * lsb(values):.6g}")
    print(f"dnl_lsb = {step_error:.6g}")
    print(f"dnl_code = {step_code}")
    print(f"inl_lsb = {line_error:.6g}")
    print(f"inl_code = {line_code}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
