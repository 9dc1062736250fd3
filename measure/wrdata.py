# ---------------------------------------------------------------------------
# wrdata.py    Reader for ngspice wrdata result files
# ---------------------------------------------------------------------------

import math
import os
import sys
from pathlib import Path

import numpy as np

FINEST_STEPS_PER_DECADE = 10


class DataError(Exception):
    """A result file, or a run folder, that cannot give a figure."""

    def __init__(self, path, cause):
        super().__init__(f"{path}: {cause}")
        self.path = path
        self.cause = cause


# ---------------------------------------------------------------------------
# Reading
# ---------------------------------------------------------------------------

def _number(token):
    try:
        return float(token)
    except ValueError:
        return None


def read_text(path):
    """Return the text of a result file, or raise DataError naming it."""
    try:
        return path.read_text()
    except FileNotFoundError:
        raise DataError(path, "file not found") from None
    except UnicodeDecodeError:
        raise DataError(path, "not a text file") from None
    except OSError as error:
        raise DataError(path, error.strerror or str(error)) from None


def read(path, vectors=1, complex_values=False, minimum_rows=2):
    """Return the scale and one array per vector from a wrdata file.

    Every vector repeats the scale column, so a row holds
    (scale, value) or (scale, real, imag) once per vector. A first line
    of names, as written under `set wr_vecnames`, is skipped.
    """
    path = Path(path)
    width = 3 if complex_values else 2
    columns = vectors * width

    text = read_text(path)

    rows = []
    line_numbers = []
    header_allowed = True
    for number, line in enumerate(text.splitlines(), start=1):
        tokens = line.split()
        if not tokens:
            continue
        values = [_number(token) for token in tokens]

        if header_allowed and len(tokens) == columns and all(v is None for v in values):
            header_allowed = False
            continue
        header_allowed = False

        if len(tokens) != columns:
            raise DataError(path, f"line {number}: {len(tokens)} columns, expected {columns}")
        for token, value in zip(tokens, values):
            if value is None:
                raise DataError(path, f"line {number}: '{token}' is not a number")
            if not math.isfinite(value):
                raise DataError(path, f"line {number}: '{token}' is not a finite number")
        rows.append(values)
        line_numbers.append(number)

    if len(rows) < minimum_rows:
        raise DataError(path, f"{len(rows)} data rows, at least {minimum_rows} needed")

    table = np.array(rows)
    scale = table[:, 0]
    for k in range(1, vectors):
        differs = np.nonzero(table[:, k * width] != scale)[0]
        if differs.size:
            raise DataError(path, f"line {line_numbers[differs[0]]}: scale columns differ")

    stalls = np.nonzero(np.diff(scale) <= 0)[0]
    if stalls.size:
        raise DataError(path, f"line {line_numbers[stalls[0] + 1]}: scale does not increase")

    vectors_read = []
    for k in range(vectors):
        first = k * width + 1
        if complex_values:
            vectors_read.append(table[:, first] + 1j * table[:, first + 1])
        else:
            vectors_read.append(table[:, first].copy())
    return scale, vectors_read


# ---------------------------------------------------------------------------
# Frequency responses
# ---------------------------------------------------------------------------

def wrap_deg(angle):
    """Wrap into (-180, 180]."""
    wrapped = (angle + 180.0) % 360.0 - 180.0
    return 180.0 if wrapped == -180.0 else wrapped


class Response:
    """One complex vector over log-spaced frequency, such as H(f) or L(f)."""

    def __init__(self, path):
        self.path = Path(path)
        self.frequency, (self.value,) = read(path, vectors=1, complex_values=True)

        if self.frequency[0] <= 0:
            raise DataError(self.path, "frequency column is not positive")
        zeros = np.nonzero(self.value == 0)[0]
        if zeros.size:
            raise DataError(self.path, f"zero response at {self.frequency[zeros[0]]:.6g} Hz")

        # Interpolation in log frequency is trusted only on a dense sweep.
        ratio = self.frequency[1:] / self.frequency[:-1]
        coarse = np.nonzero(ratio > 10 ** (1 / FINEST_STEPS_PER_DECADE) * (1 + 1e-6))[0]
        if coarse.size:
            i = coarse[0]
            raise DataError(
                self.path,
                f"step from {self.frequency[i]:.6g} to {self.frequency[i + 1]:.6g} Hz is "
                f"coarser than {FINEST_STEPS_PER_DECADE} points a decade")

        self.log_frequency = np.log10(self.frequency)
        self.level_db = 20 * np.log10(np.abs(self.value))
        self.phase = np.unwrap(np.angle(self.value))

    def check_inside(self, frequency):
        if not self.frequency[0] <= frequency <= self.frequency[-1]:
            raise DataError(
                self.path,
                f"{frequency:.6g} Hz is outside the data "
                f"({self.frequency[0]:.6g} to {self.frequency[-1]:.6g} Hz)")

    def at(self, frequency):
        """Interpolate level and unwrapped phase linearly in log frequency."""
        self.check_inside(frequency)
        x = math.log10(frequency)
        level_db = np.interp(x, self.log_frequency, self.level_db)
        phase = np.interp(x, self.log_frequency, self.phase)
        return 10 ** (level_db / 20) * np.exp(1j * phase)


# ---------------------------------------------------------------------------
# Run folder and figure output
# ---------------------------------------------------------------------------

def run_folder(given=None):
    """The run folder named on the command line, else $SIGNOFF_DIR."""
    if given is not None:
        if not os.path.isdir(given):
            raise DataError(given, "run folder is not a directory")
        return Path(given)

    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise DataError("run folder", "no DIR given and SIGNOFF_DIR is not set")
    if not os.path.isdir(folder):
        raise DataError(folder, "SIGNOFF_DIR is not a directory")
    return Path(folder)


def split_folder(items):
    """Take a leading directory from positional arguments, if there is one."""
    if items and os.path.isdir(items[0]):
        return Path(items[0]), list(items[1:])
    return run_folder(), list(items)


def run(program, compute):
    """Print the figures from compute(), or one error line and exit 1.

    Nothing is printed until every figure is computed and finite.
    """
    try:
        figures = compute()
        for name, value in figures:
            if not math.isfinite(value):
                raise DataError(name, "figure is not finite")
    except DataError as error:
        print(f"{program}: {error}", file=sys.stderr)
        sys.exit(1)

    for name, value in figures:
        print(f"{name} = {value:.6g}")
