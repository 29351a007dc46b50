import bisect
import math

BIN_PS = 97.66
LATENCY = 10
START_PS = 150.0          # t_int at which the crossing is zero
PERIOD_PS = 6250.0
DENSITY_LOW_PS = 6550.0
DENSITY_HITS = 16384
END_POSITIONS = {"cal_a": 84.25, "cal_b": 127.75}


class Quantizer:
    """Codes of a channel whose transition into code k lies at START_PS + (k - LATENCY + error[k]) bins.

    A position is a time counted in codes. Hits spread evenly over one bin around a position p have
    a mean code of p - 0.5 where the errors are zero. The end positions sit a quarter of a code off
    the centre, so that eight hits give that mean exactly and not within 1/16 of a code."""

    def __init__(self, bin_ps=BIN_PS, error=None, falling=False):
        self.bin_ps = bin_ps
        self.error = error or {}
        self.falling = falling
        self.transitions = [self.transition(code) for code in range(1, 256)]

    def transition(self, code):
        return START_PS + (code - LATENCY + self.error.get(code, 0.0)) * self.bin_ps

    def time(self, position):
        return START_PS + (position - LATENCY) * self.bin_ps

    def code(self, t_int):
        code = bisect.bisect_right(self.transitions, t_int)
        return 255 - code if self.falling else code

    def hit(self, name, t_int):
        return (name, t_int, (t_int - START_PS) / self.bin_ps, self.code(t_int), 0)

    def end_set(self, name, hits=8):
        centre = END_POSITIONS[name]
        return [self.hit(name, self.time(centre - 0.5 + (k + 0.5) / hits)) for k in range(hits)]

    def phase_set(self, positions):
        return [self.hit("phase", self.time(position)) for position in positions]

    def density_set(self, hits=DENSITY_HITS, low_ps=DENSITY_LOW_PS, span_ps=PERIOD_PS):
        return [self.hit("density", low_ps + (k + 0.5) * span_ps / hits) for k in range(hits)]

    def calibration_sets(self):
        return self.end_set("cal_a") + self.end_set("cal_b")


def bump(first, last, height):
    """Half sine of INL from code first to code last."""
    return {code: height * math.sin(math.pi * (code - first) / (last - first)) for code in range(first, last + 1)}


def step(code, size):
    """Code wider by size LSB, the two codes above it each narrower by half of that."""
    return {code + 1: size, code + 2: size / 2}


def write_hits(path, hits):
    lines = ["set,t_int_ps,crossing,code,overflow"]
    lines += [f"{name},{t_int!r},{crossing!r},{code},{overflow}" for name, t_int, crossing, code, overflow in hits]
    path.write_text("\n".join(lines) + "\n")
    return path


def printed(text):
    """The 'name = value' lines of a script's output."""
    figures = {}
    for line in text.splitlines():
        name, _, value = line.partition(" = ")
        figures[name] = float(value)
    return figures
