"""The characterization grid: input slew (20-80 %, ns) by output load (pF), and bilinear
interpolation in a table."""
from bisect import bisect_right

SLEWS_NS = (0.01, 0.05, 0.15, 0.5, 1.5)          # within the kit's 0.01 .. 1.5 ns index
LOADS_PF_X1 = (0.0005, 0.002, 0.008, 0.03, 0.1)   # drive 1; scaled by the drive strength
SLEW_LOW, SLEW_HIGH = 0.2, 0.8                    # slew thresholds (fraction of VDD)
DELAY_THRESHOLD = 0.5


def loads(drive):
    return tuple(round(c * drive, 6) for c in LOADS_PF_X1)


def drive_of(spec):
    """Drive strength from the cell name suffix (_1, _2 ...)."""
    tail = spec.name.rsplit("_", 1)[-1]
    return int(tail) if tail.isdigit() else 1


def interpolate(index1, index2, table, x, y):
    """Bilinear interpolation (extrapolating linearly at the edges) in table[i][j]."""
    def bracket(index, v):
        k = min(max(bisect_right(index, v) - 1, 0), len(index) - 2)
        return k, (v - index[k]) / (index[k + 1] - index[k])
    i, fx = bracket(index1, x)
    j, fy = bracket(index2, y)
    a = table[i][j] + (table[i + 1][j] - table[i][j]) * fx
    b = table[i][j + 1] + (table[i + 1][j + 1] - table[i][j + 1]) * fx
    return a + (b - a) * fy
