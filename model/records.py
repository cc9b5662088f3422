"""Records of block simulations for the model"""

import math
from dataclasses import dataclass
from pathlib import Path

RECORDS = Path(__file__).resolve().parent / "records"
SA_CORNERS_FILE = RECORDS / "sa_corners.csv"

SA_CORNERS = ("tt", "ss_cold", "ff_hot", "sf_hot", "fs_cold")
SA_FIELDS = ("corner", "process", "vdd", "temp_c", "samples", "offset_mean_mv", "offset_sigma_mv", "noise_uv")
PROCESSES = ("tt", "ss", "ff", "sf", "fs")


class RecordError(ValueError):
    pass


@dataclass(frozen=True)
class SenseCorner:
    """The sense amplifier at one corner: offset over fixed-seed samples and the noise estimate."""
    corner: str
    process: str
    vdd: float
    temp_c: float
    samples: int
    offset_mean_mv: float
    offset_sigma_mv: float
    noise_uv: float

    @property
    def noise_mv(self):
        return self.noise_uv / 1000


def number(text, where, name):
    try:
        value = float(text)
    except ValueError:
        raise RecordError(f"{where}: {name} '{text}' is not a number") from None
    if not math.isfinite(value):
        raise RecordError(f"{where}: {name} is {text}")
    return value


def parse_row(fields, where):
    corner, process, vdd, temp, samples, mean, sigma, noise = fields
    if corner not in SA_CORNERS:
        raise RecordError(f"{where}: unknown corner '{corner}'")
    if process not in PROCESSES:
        raise RecordError(f"{where}: unknown process '{process}'")
    if not samples.isdigit() or int(samples) < 2:
        raise RecordError(f"{where}: samples '{samples}' is not a count of two or more")
    row = SenseCorner(corner=corner, process=process, vdd=number(vdd, where, "vdd"),
                      temp_c=number(temp, where, "temp_c"), samples=int(samples),
                      offset_mean_mv=number(mean, where, "offset_mean_mv"),
                      offset_sigma_mv=number(sigma, where, "offset_sigma_mv"),
                      noise_uv=number(noise, where, "noise_uv"))
    if not 0.5 < row.vdd < 2:
        raise RecordError(f"{where}: vdd {vdd} V is out of range")
    if row.offset_sigma_mv <= 0 or row.noise_uv <= 0:
        raise RecordError(f"{where}: the offset sigma and the noise must be positive")
    return row


def load_sa_corners(path=SA_CORNERS_FILE):
    """The sense amplifier record by corner; a missing corner or an unreadable line fails."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise RecordError(f"{path}: cannot read: {error.strerror}") from None

    # check the column line below the comments
    body = [(line_number, line) for line_number, line in enumerate(lines, 1) if not line.startswith("#")]
    if not body or body[0][1] != ",".join(SA_FIELDS):
        raise RecordError(f"{path}: the column line must read '{','.join(SA_FIELDS)}'")

    # read one row a corner
    rows = {}
    for line_number, line in body[1:]:
        where = f"{path}:{line_number}"
        fields = line.split(",")
        if len(fields) != len(SA_FIELDS):
            raise RecordError(f"{where}: {len(fields)} fields, expected {len(SA_FIELDS)}")
        row = parse_row(fields, where)
        if row.corner in rows:
            raise RecordError(f"{where}: corner {row.corner} appears twice")
        rows[row.corner] = row

    missing = [corner for corner in SA_CORNERS if corner not in rows]
    if missing:
        raise RecordError(f"{path}: no row for {', '.join(missing)}")
    return rows
