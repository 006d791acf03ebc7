"""Timing arcs of a static cell from its function: for every input/output pair, the side-input
values that make the output follow the input, and whether it follows positively or negatively."""
import itertools
from dataclasses import dataclass

from .logic import evaluate


@dataclass(frozen=True)
class Arc:
    pin: str            # switching input
    out: str
    side: tuple         # ((input, value), ...) for the other inputs
    sense: str          # 'positive_unate' or 'negative_unate' for this sensitization

    @property
    def key(self):
        return f"{self.pin}->{self.out}|" + ",".join(f"{k}={v}" for k, v in self.side)


def arcs(spec):
    """One arc per (input, output, sense): the first sensitizing side assignment."""
    out = []
    for o, expr in spec.outputs.items():
        for pin in spec.inputs:
            others = [i for i in spec.inputs if i != pin]
            seen = set()
            for bits in itertools.product((0, 1), repeat=len(others)):
                side = dict(zip(others, bits))
                lo = evaluate(expr, {**side, pin: 0})
                hi = evaluate(expr, {**side, pin: 1})
                if lo == hi:
                    continue
                sense = "positive_unate" if hi else "negative_unate"
                if sense not in seen:
                    seen.add(sense)
                    out.append(Arc(pin, o, tuple(sorted(side.items())), sense))
    return out


def timing_sense(arc_list, pin, out):
    senses = {a.sense for a in arc_list if a.pin == pin and a.out == out}
    return senses.pop() if len(senses) == 1 else "non_unate"
