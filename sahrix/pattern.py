#-------------------------------------------------------------------------------
# pattern.py  Cycle patterns and input stimulus of the slice benches
#-------------------------------------------------------------------------------

from dataclasses import dataclass
from pathlib import Path

#-------------------------------------------------------------------------------
# Timing
#-------------------------------------------------------------------------------

PERIOD_NS          = 5.0     # 200 MHz
FIRST_EDGE_NS      = 5.0     # CLK rises through mid-rail at FIRST_EDGE_NS + k * PERIOD_NS
INPUT_ADVANCE      = 0.75    # D inputs change this fraction of a period before their edge
INPUT_EDGE_NS      = 0.05
RESET_CYCLES       = 2
CALIBRATION_CYCLES = 8

# The bench flip-flops sample on the falling CLK edge half a period before the
# slice's rising edge, so a D change at 0.75 T ahead leaves them 0.25 T of setup
# and 0.75 T of hold.

#-------------------------------------------------------------------------------
# Cycles
#-------------------------------------------------------------------------------

PORTS      = ("RST_N", "CE", "WE", "DIN", "A5", "A4", "A3", "A2", "A1", "A0")
OPERATIONS = ("reset", "idle", "write", "read")
ROWS       = 16
COLUMNS    = 4


class PatternError(ValueError):
    pass


def address(row, column):
    return COLUMNS * row + column


@dataclass(frozen=True)
class Cycle:
    op:      str
    rst_n:   int
    ce:      int
    we:      int
    din:     int
    address: int
    expect:  int | None = None
    timed:   bool = False

    def level(self, port):
        if port.startswith("A") and port[1:].isdigit():
            return (self.address >> int(port[1:])) & 1
        return getattr(self, port.lower())


def reset_cycle():
    return Cycle("reset", 0, 0, 0, 0, 0)


def idle_cycle():
    return Cycle("idle", 1, 0, 0, 0, 0)


def write_cycle(where, bit):
    return Cycle("write", 1, 1, 1, bit, where)


def read_cycle(where, bit, timed):
    return Cycle("read", 1, 1, 0, 0, where, bit, timed)


def check_cycle(index, cycle):
    fields = (cycle.rst_n, cycle.ce, cycle.we, cycle.din)
    if cycle.op not in OPERATIONS:
        raise PatternError(f"cycle {index}: unknown operation {cycle.op!r}")
    if any(bit not in (0, 1) for bit in fields):
        raise PatternError(f"cycle {index}: control bits must be 0 or 1")
    if not 0 <= cycle.address < ROWS * COLUMNS:
        raise PatternError(f"cycle {index}: address {cycle.address} out of range")

    expected = {
        "reset": (0, 0, 0),
        "idle":  (1, 0, 0),
        "write": (1, 1, 1),
        "read":  (1, 1, 0),
    }[cycle.op]
    if fields[:3] != expected:
        raise PatternError(f"cycle {index}: RST_N, CE, WE do not match a {cycle.op}")
    if (cycle.op == "read") != (cycle.expect is not None):
        raise PatternError(f"cycle {index}: only a read carries an expected bit")
    if cycle.op == "read" and cycle.expect not in (0, 1):
        raise PatternError(f"cycle {index}: expected bit must be 0 or 1")


#-------------------------------------------------------------------------------
# Pattern
#-------------------------------------------------------------------------------

@dataclass(frozen=True)
class Pattern:
    name:      str
    period_ns: float
    first_ns:  float
    cycles:    tuple
    window_ns: tuple

    def __post_init__(self):
        if self.period_ns <= 0 or self.first_ns <= 0:
            raise PatternError("period and first edge must be positive")
        if not self.cycles:
            raise PatternError("pattern has no cycles")
        if self.cycles[0].op != "reset":
            raise PatternError("cycle 0 must be a reset")
        for index, cycle in enumerate(self.cycles):
            check_cycle(index, cycle)

        # Every read but the first must move DOUT, so that each one has an edge
        # to time. The first follows calibration, which leaves DOUT unknown.
        previous = None
        for index, cycle in self.reads():
            if cycle.timed != (previous is not None):
                raise PatternError(f"cycle {index}: only reads after the first are timed")
            if previous is not None and cycle.expect == previous:
                raise PatternError(f"cycle {index}: read does not change DOUT")
            previous = cycle.expect

        start, stop = self.window_ns
        if not self.first_ns <= start < stop <= self.stop_ns:
            raise PatternError("window lies outside the pattern")

    @property
    def period(self):
        return self.period_ns * 1e-9

    @property
    def stop_ns(self):
        return self.first_ns + len(self.cycles) * self.period_ns

    @property
    def stop(self):
        return self.stop_ns * 1e-9

    @property
    def window(self):
        return (self.window_ns[0] * 1e-9, self.window_ns[1] * 1e-9)

    def edge(self, index):
        return (self.first_ns + index * self.period_ns) * 1e-9

    def reads(self):
        return [(index, cycle) for index, cycle in enumerate(self.cycles)
                if cycle.op == "read"]


#-------------------------------------------------------------------------------
# Builders
#-------------------------------------------------------------------------------

class Memory:
    """Expected contents of the array, as written by the pattern."""

    def __init__(self):
        self.bits = {}
        self.cycles = []

    def write(self, where, bit):
        self.bits[where] = bit
        self.cycles.append(write_cycle(where, bit))

    def read(self, where):
        if where not in self.bits:
            raise PatternError(f"read of address {where}, which was never written")
        timed = any(cycle.op == "read" for cycle in self.cycles)
        self.cycles.append(read_cycle(where, self.bits[where], timed))


def power_up():
    return ([reset_cycle()] * RESET_CYCLES
            + [idle_cycle()] * CALIBRATION_CYCLES)


def march_pattern():
    memory = Memory()
    memory.cycles = power_up()
    start = len(memory.cycles)

    # checkerboard fill in address order
    for row in range(ROWS):
        for column in range(COLUMNS):
            memory.write(address(row, column), (row + column) % 2)

    # priming read of a 1, ahead of (0, 0) which holds 0
    memory.read(address(0, 1))

    # all 64 cells, snaking so that DOUT changes on every read
    for row in range(ROWS):
        order = range(COLUMNS) if row % 2 == 0 else reversed(range(COLUMNS))
        for column in order:
            memory.read(address(row, column))

    # inverse of row 3, each column written then read
    inverse_row = 3
    for column in range(COLUMNS):
        where = address(inverse_row, column)
        memory.write(where, 1 - memory.bits[where])
        memory.read(where)

    # write, then read another row and column holding the opposite bit
    memory.write(address(0, 0), 1)
    memory.read(address(1, 1))
    memory.read(address(0, 0))

    cycles = tuple(memory.cycles)
    window = (FIRST_EDGE_NS + start * PERIOD_NS,
              FIRST_EDGE_NS + len(cycles) * PERIOD_NS)
    return Pattern("march", PERIOD_NS, FIRST_EDGE_NS, cycles, window)


def power_pattern():
    memory = Memory()
    memory.cycles = power_up()
    start = len(memory.cycles)

    # one cell per row, columns in turn, data alternating from 1
    for row in range(ROWS):
        where = address(row, row % COLUMNS)
        memory.write(where, (row + 1) % 2)
        memory.read(where)

    cycles = tuple(memory.cycles)
    window = (FIRST_EDGE_NS + start * PERIOD_NS,
              FIRST_EDGE_NS + len(cycles) * PERIOD_NS)
    return Pattern("power", PERIOD_NS, FIRST_EDGE_NS, cycles, window)


# One write-weak cell a column, each on another low and high predecode line. The slice
# starts from the inverse checkerboard, which holds 1 in all four.
WEAK_CELLS = ((0, 0), (5, 1), (10, 2), (15, 3))


def write_weak_pattern():
    memory = Memory()
    memory.cycles = power_up()
    start = len(memory.cycles)

    # every weak cell flipped from its start state, then written back
    for flipped in (True, False):
        for row, column in WEAK_CELLS:
            held = 1 - (row + column) % 2
            memory.write(address(row, column), 1 - held if flipped else held)

    cycles = tuple(memory.cycles)
    window = (FIRST_EDGE_NS + start * PERIOD_NS,
              FIRST_EDGE_NS + len(cycles) * PERIOD_NS)
    return Pattern("write_weak", PERIOD_NS, FIRST_EDGE_NS, cycles, window)


PATTERNS = {"march": march_pattern, "power": power_pattern, "write_weak": write_weak_pattern}


#-------------------------------------------------------------------------------
# Pattern file
#-------------------------------------------------------------------------------

GENERATOR = "benches/patterns.py"
HEADER    = "# cycle  op     rst_n ce we din  addr expect timed"


def number(value):
    return f"{value:.6f}".rstrip("0").rstrip(".")


def format_pattern(pattern):
    lines = [
        "#-------------------------------------------------------------------------------",
        f"# {pattern.name}.pattern  Bench cycles, generated by {GENERATOR}",
        "#-------------------------------------------------------------------------------",
        f"bench      {pattern.name}",
        f"period_ns  {number(pattern.period_ns)}",
        f"first_ns   {number(pattern.first_ns)}",
        f"cycles     {len(pattern.cycles)}",
        f"stop_ns    {number(pattern.stop_ns)}",
        f"window_ns  {number(pattern.window_ns[0])} {number(pattern.window_ns[1])}",
        HEADER,
    ]
    for index, cycle in enumerate(pattern.cycles):
        expect = "-" if cycle.expect is None else str(cycle.expect)
        lines.append(f"{index:7d}  {cycle.op:6s} {cycle.rst_n:5d} {cycle.ce:2d} "
                     f"{cycle.we:2d} {cycle.din:3d} {cycle.address:5d} "
                     f"{expect:>6s} {int(cycle.timed):5d}")
    return "\n".join(lines) + "\n"


def parse_pattern(text):
    keys = {}
    rows = []
    for line_number, line in enumerate(text.splitlines(), start=1):
        fields = line.split()
        if not fields or fields[0].startswith("#"):
            continue
        if fields[0][0].isdigit():
            rows.append((line_number, fields))
            continue
        if rows:
            raise PatternError(f"line {line_number}: header key after the cycles")
        if fields[0] in keys:
            raise PatternError(f"line {line_number}: {fields[0]} given twice")
        keys[fields[0]] = fields[1:]

    try:
        name, = keys["bench"]
        period_ns, = (float(value) for value in keys["period_ns"])
        first_ns, = (float(value) for value in keys["first_ns"])
        count, = (int(value) for value in keys["cycles"])
        stop_ns, = (float(value) for value in keys["stop_ns"])
        window_ns = tuple(float(value) for value in keys["window_ns"])
    except KeyError as error:
        raise PatternError(f"pattern header lacks {error.args[0]}") from None
    except ValueError:
        raise PatternError("pattern header holds a malformed value") from None
    if len(window_ns) != 2:
        raise PatternError("window_ns needs a start and a stop")
    unknown = set(keys) - {"bench", "period_ns", "first_ns", "cycles", "stop_ns", "window_ns"}
    if unknown:
        raise PatternError(f"unknown header keys {sorted(unknown)}")

    cycles = []
    for line_number, fields in rows:
        if len(fields) != 9:
            raise PatternError(f"line {line_number}: expected 9 fields, found {len(fields)}")
        try:
            index, rst_n, ce, we, din, where, timed = (
                int(fields[position]) for position in (0, 2, 3, 4, 5, 6, 8))
            expect = None if fields[7] == "-" else int(fields[7])
        except ValueError:
            raise PatternError(f"line {line_number}: malformed field") from None
        if index != len(cycles):
            raise PatternError(f"line {line_number}: cycle {index} out of sequence")
        if timed not in (0, 1):
            raise PatternError(f"line {line_number}: timed must be 0 or 1")
        cycles.append(Cycle(fields[1], rst_n, ce, we, din, where, expect, bool(timed)))

    if len(cycles) != count:
        raise PatternError(f"header gives {count} cycles, file holds {len(cycles)}")
    pattern = Pattern(name, period_ns, first_ns, tuple(cycles), window_ns)
    if abs(pattern.stop_ns - stop_ns) > 1e-6:
        raise PatternError("stop_ns does not match the cycle count")
    return pattern


def load_pattern(path):
    return parse_pattern(Path(path).read_text())


#-------------------------------------------------------------------------------
# Stimulus include
#-------------------------------------------------------------------------------

POINTS_PER_LINE = 4


def input_points(pattern, port):
    """PWL points (time in ns, bit) of one bench flip-flop D input."""
    advance = INPUT_ADVANCE * pattern.period_ns
    levels = [cycle.level(port) for cycle in pattern.cycles]
    points = [(0.0, levels[0])]
    for index in range(1, len(levels)):
        if levels[index] != levels[index - 1]:
            change = pattern.first_ns + index * pattern.period_ns - advance
            points.append((change, levels[index - 1]))
            points.append((change + INPUT_EDGE_NS, levels[index]))
    return points


def format_stimulus(pattern):
    name = f"{pattern.name}_stim.inc"
    lines = [
        "*-------------------------------------------------------------------------------",
        f"* {name}  Bench inputs, generated by {GENERATOR}",
        "*-------------------------------------------------------------------------------",
        "",
        f".param tstop={number(pattern.stop_ns)}n "
        f"clk_period={number(pattern.period_ns)}n clk_first={number(pattern.first_ns)}n",
        ".csparam tstop={tstop}",
    ]
    for port in PORTS:
        pairs = [f"{number(time)}n {'{vdd}' if bit else '0'}"
                 for time, bit in input_points(pattern, port)]
        lines.append("")
        lines.append(f"VD_{port} d_{port.lower()} 0 PWL(")
        for start in range(0, len(pairs), POINTS_PER_LINE):
            lines.append("+ " + "  ".join(pairs[start:start + POINTS_PER_LINE]))
        lines.append("+ )")
    return "\n".join(lines) + "\n"


def generated_files(root):
    """Every generated bench file under root, mapped to its text."""
    files = {}
    for name, build in PATTERNS.items():
        pattern = build()
        files[Path(root) / "benches" / f"{name}.pattern"] = format_pattern(pattern)
        files[Path(root) / "benches" / f"{name}_stim.inc"] = format_stimulus(pattern)
    return files
