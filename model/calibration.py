"""Band search, Kvco count and pump trim, step for step as the logic does them."""
from dataclasses import dataclass, field
from fractions import Fraction

LEVELS = ("vlo", "vmid", "vhi")
BANDS = 16
WINDOW = 4096
COUNT_LIMIT = 0xFFFF
DCOUNT_FLOOR = 25
TRIM_DEFAULT = 16
TRIM_MIN, TRIM_MAX = 1, 31

# A = 21.76 = 16 * 0.4 * 85e6 * (4096 / 32 / 100e6) / 32, kept as a ratio of integers
A = Fraction(2176, 100)


@dataclass
class Count:
    band: int
    level: str
    count: int


@dataclass
class Result:
    band: int
    count_band: int
    count_vlo: int
    count_vhi: int
    dcount: int
    trim: int
    cal_fail: bool
    steps: list = field(default_factory=list)


def frequency_word(nint, frac):
    """Pack Nint (4 bits) and F (20 bits) the way the FREQ register holds them."""
    if not (isinstance(nint, int) and isinstance(frac, int)):
        raise TypeError("nint and frac must be integers")
    if not (0 <= nint < 16 and 0 <= frac < 1 << 20):
        raise ValueError(f"word out of range: nint={nint} frac={frac}")
    return (nint << 20) | frac


def target_count(nint, frac):
    """Monitor count over 4,096 reference cycles at the target, 512*(Nint + F)."""
    return Fraction(frequency_word(nint, frac), 2048)


def ideal_count(frequency, fref=100e6, window=WINDOW):
    """Whole monitor edges (f_osc/32) in a window of reference cycles."""
    return int(frequency / 32 * window / fref)


def trim_code(word, dcount):
    """round(A*N/dcount) with halves rounded up, clamped to 1..31."""
    if dcount <= 0:
        raise ValueError(f"dcount must be positive, got {dcount}")
    ratio = A * 4 * Fraction(word, 1 << 20) / dcount
    code = (2 * ratio.numerator + ratio.denominator) // (2 * ratio.denominator)
    return min(max(code, TRIM_MIN), TRIM_MAX)


def table_counts(table):
    """Check a table {band: {level: count}} and return it as a counts(band, level) callable.

    Counts must not rise with the band code (more bank capacitance) and must
    not fall from vlo to vmid to vhi.
    """
    for band in range(BANDS):
        if band not in table:
            raise ValueError(f"band {band} is missing")
        for level in LEVELS:
            if level not in table[band]:
                raise ValueError(f"band {band} has no count at {level}")
            checked_count(table[band][level], band, level)
        row = [table[band][level] for level in LEVELS]
        if row != sorted(row):
            raise ValueError(f"band {band} counts fall with the tuning voltage: {row}")
    for band in range(1, BANDS):
        for level in LEVELS:
            if table[band][level] > table[band - 1][level]:
                raise ValueError(f"count at {level} rises from band {band - 1} to band {band}")
    return lambda band, level: table[band][level]


def checked_count(value, band, level):
    if isinstance(value, bool) or not isinstance(value, int):
        raise TypeError(f"count of band {band} at {level} is not an integer: {value!r}")
    if not 0 <= value <= COUNT_LIMIT:
        raise ValueError(f"count of band {band} at {level} is out of range: {value}")
    return value


def calibrate(counts, nint, frac, floor=DCOUNT_FLOOR):
    """Run the calibration on counts(band, level), the monitor's 4,096-cycle counts."""
    word = frequency_word(nint, frac)
    steps = []

    def measure(band, level):
        value = checked_count(counts(band, level), band, level)
        steps.append(Count(band, level, value))
        return value

    # Search the band code from its top bit
    # A trial that still counts at or above the target keeps its bit, because a
    # higher code means a lower frequency. The last trial below the target is
    # the code just above the one found.
    code, count_next = 0, None
    for bit in (3, 2, 1, 0):
        trial = code | 1 << bit
        count = measure(trial, "vmid")
        if count * 2048 >= word:
            code = trial
        else:
            count_next = count

    # Count the found band again and take the next code if it lies nearer
    band = code
    count_band = measure(band, "vmid")
    if count_next is not None and abs(count_next * 2048 - word) < abs(count_band * 2048 - word):
        band, count_band = band + 1, count_next

    # Count at vlo and vhi in the chosen band
    count_vlo = measure(band, "vlo")
    count_vhi = measure(band, "vhi")
    dcount = count_vhi - count_vlo

    # Fail on a target outside the band or a Kvco count under the floor
    cal_fail = dcount < floor or word < count_vlo * 2048 or word > count_vhi * 2048
    trim = TRIM_DEFAULT if cal_fail else trim_code(word, dcount)
    return Result(band, count_band, count_vlo, count_vhi, dcount, trim, cal_fail, steps)
