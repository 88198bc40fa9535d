"""Read schedule of the macro benches: each row in turn, 2 us low and then 20 us high."""

ROWS = 8
COLUMNS = 8
FIRST_ENABLE_US = 2.0
SLOT_US = 22.0
HIGH_US = 20.0
EDGE_NS = 10.0
# the last row's 2 us gap is read too
READ_STOP_US = FIRST_ENABLE_US + SLOT_US * ROWS + 0.5

# Maximum time step of the macro's reads, which run Gear. Near the edges the solver's own step control sets
# the points, and the step bench compares the word with a trapezoidal run at 50 ns.
READ_STEP_NS = 500.0
REFERENCE_STEP_NS = 50.0

# Wait from stable supplies, IREF and TRIM to the first ROW_EN. It covers the PMOS bias loop's start-up,
# the worse of VBP starting at 0 V and at VDDH (bias_startup, at most 150 us).
POWERUP_WAIT_US = 200.0


def enable_us(row):
    return FIRST_ENABLE_US + SLOT_US * row


def _number(value):
    return f"{value:.6g}"


def enable_points(row, level):
    """PWL points of one row's enable in the read, as (time in us, level) with level a number or text."""
    start = enable_us(row)
    edge = EDGE_NS * 1e-3
    return [(0.0, 0), (start, 0), (start + edge, level), (start + HIGH_US, level),
            (start + HIGH_US + edge, 0)]


def pwl(points):
    """Points as ngspice PWL text, times in microseconds."""
    words = []
    for time, level in points:
        words += [f"{_number(time)}u" if time else "0", level if isinstance(level, str) else _number(level)]
    return " ".join(words)
