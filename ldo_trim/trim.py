"""Choose the trim code from one reading of VOUT at mid-code and the divider's step table."""

import dataclasses
import math
import re
from pathlib import Path

import numpy as np

TARGET_V = 1.800
CODES = 32
MID_CODE = 16

# A reading outside this window is no trim case: the part is broken or the reading is wrong.
READING_WINDOW_V = (1.60, 2.00)

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class TrimError(ValueError):
    pass


@dataclasses.dataclass(frozen=True)
class TrimResult:
    code: int
    reading_v: float
    predicted_v: float
    in_reach: bool

    @property
    def bits(self):
        """TRIM4 first."""
        return [(self.code >> bit) & 1 for bit in range(4, -1, -1)]


class StepTable:
    """VOUT at each code as a ratio to VOUT at mid-code."""

    def __init__(self, ratios):
        ratios = np.asarray(ratios, dtype=float)
        if ratios.shape != (CODES,):
            raise TrimError(f"a step table has {CODES} codes, not {ratios.size}")
        if not np.all(np.isfinite(ratios)) or np.any(ratios <= 0):
            raise TrimError("a step table holds only positive, finite ratios")
        if not math.isclose(ratios[MID_CODE], 1.0, rel_tol=1e-9):
            raise TrimError(f"the ratio at code {MID_CODE} must be 1, not {ratios[MID_CODE]}")
        steps = np.diff(ratios)
        if not (np.all(steps > 0) or np.all(steps < 0)):
            raise TrimError("a step table must be monotonic in the code")
        self.ratios = ratios

    @classmethod
    def read(cls, path):
        rows = []
        for line in Path(path).read_text().splitlines():
            if not line.strip() or line.startswith("#") or line.startswith("code,"):
                continue
            fields = line.split(",")
            try:
                rows.append((int(fields[0]), float(fields[-1])))
            except (ValueError, IndexError) as error:
                raise TrimError(f"{path}: unreadable line '{line}'") from error
        codes = [code for code, _ in rows]
        if codes != list(range(CODES)):
            raise TrimError(f"{path}: the codes must run 0 to {CODES - 1} in order")
        return cls([ratio for _, ratio in rows])


def parse_reading(text):
    """The one VOUT reading, from a number or an instrument line such as 'v(vout) = 1.7932e+00'."""
    if text is None:
        raise TrimError("no VOUT reading")
    if isinstance(text, (int, float)) and not isinstance(text, bool):
        value = float(text)
    else:
        line = str(text).strip()
        match = re.fullmatch(rf"(?:[\w().]+\s*=\s*)?({NUMBER})\s*V?", line)
        if not match:
            raise TrimError(f"garbled VOUT reading '{line}'")
        value = float(match[1])
    if not math.isfinite(value):
        raise TrimError(f"VOUT reading {value} is not a number")
    low, high = READING_WINDOW_V
    if not low <= value <= high:
        raise TrimError(f"VOUT reading {value} V lies outside {low} to {high} V")
    return value


def choose_code(reading, table, target=TARGET_V):
    """The code whose predicted VOUT is closest to the target. A target beyond the table's reach by more
    than half an end step gets the end code and in_reach False."""
    reading = parse_reading(reading)
    predicted = reading * table.ratios
    code = int(np.argmin(np.abs(predicted - target)))
    low_end, high_end = (0, -1) if predicted[-1] > predicted[0] else (-1, 0)
    low_step = abs(predicted[1] - predicted[0]) if low_end == 0 else abs(predicted[-1] - predicted[-2])
    high_step = abs(predicted[-1] - predicted[-2]) if high_end == -1 else abs(predicted[1] - predicted[0])
    in_reach = predicted[low_end] - low_step / 2 <= target <= predicted[high_end] + high_step / 2
    return TrimResult(code, reading, float(predicted[code]), bool(in_reach))
