"""Reading ngspice wrdata files, and the command line shared by the bench scripts."""

import math
import os
import sys
from pathlib import Path


class MeasureError(Exception):
    pass


def read_rows(path, width, ordered=True):
    """Rows of floats from wrdata output, each exactly width numbers, the first column not decreasing."""
    rows = []
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        if not line.strip():
            continue
        try:
            words = [float(word) for word in line.split()]
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a row of numbers") from None
        if len(words) != width:
            raise MeasureError(f"{path}:{number}: {len(words)} columns, expected {width}")
        if any(math.isnan(word) for word in words):
            raise MeasureError(f"{path}:{number}: nan")
        if ordered and rows and words[0] < rows[-1][0]:
            raise MeasureError(f"{path}:{number}: the first column runs backwards")
        rows.append(words)
    if len(rows) < 2:
        raise MeasureError(f"{path}: fewer than two rows")
    return rows


def window_average(samples, start, stop):
    """Time average of (time, value) samples between start and stop, by the trapezoid rule."""
    inside = [(time, value) for time, value in samples if start <= time <= stop]
    if len(inside) < 2:
        raise MeasureError(f"no samples between {start:g} and {stop:g} s")
    area = sum((t1 - t0) * (v0 + v1) / 2 for (t0, v0), (t1, v1) in zip(inside, inside[1:]))
    return area / (inside[-1][0] - inside[0][0])


def command(main):
    """Run main on the run folder (first argument, else SIGNOFF_DIR) and turn a failure into an Error line."""
    try:
        main(sys.argv[1] if len(sys.argv) > 1 else os.environ.get("SIGNOFF_DIR", "."))
    except (MeasureError, OSError, KeyError) as error:
        print(f"Error: {error}")
        sys.exit(1)
