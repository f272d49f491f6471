# ----------------------------------------------------------------------------
# output.py    figures printed by the block decks
# ----------------------------------------------------------------------------

import math
import re

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?|[-+]?nan|[-+]?inf"
PAIR = re.compile(r"([A-Za-z_]\w*(?:\([^()\s]*\))?)\s*=\s*(" + NUMBER + r")(?![\w.])", re.IGNORECASE)

# ngspice prints a measure as the name in 20 columns, two spaces and %e;
# such lines get the context "measure", apart from the deck's own echoes.
MEASURE = re.compile(r"^[A-Za-z_]\w*\s*=  [-+]?\d\.\d{6}e[-+]\d{2,3}(\s|$)")
MEASURE_EXTRAS = frozenset(("at", "trig", "targ", "from", "to"))

# Measures that miss are expected in sweeps and are judged by the block, so
# only a failure of the run itself is fatal here.
FATAL = re.compile(r"unknown subckt|unknown model|could not find|no such file|"
                   r"timestep too small|singular matrix|simulation interrupted|"
                   r"no simulations run|incomplete or empty netlist|fatal|aborted|"
                   r"error on line|unable to find definition", re.IGNORECASE)


class OutputError(Exception):
    """A deck's output that can't be judged."""


class Figures:
    """Records (context, name, value) in the order the deck printed them."""

    def __init__(self, records):
        self.records = list(records)

    def all(self, name, context=None):
        return [value for where, key, value in self.records
                if key == name and (context is None or where == context)]

    def one(self, name, context=None):
        """The single value printed under `name` (and `context`), finite."""
        values = self.all(name, context)
        where = f" in context {context!r}" if context is not None else ""
        if not values:
            raise OutputError(f"no figure {name}{where}")
        if len(values) > 1:
            raise OutputError(f"figure {name}{where} printed {len(values)} times")
        if not math.isfinite(values[0]):
            raise OutputError(f"figure {name}{where} is {values[0]}")
        return values[0]

    def contexts(self, name):
        return [where for where, key, _ in self.records if key == name]


def parse(text):
    """Figures of every `name = number` on a line, with the words before them as context."""
    records = []
    for line in text.splitlines():
        pairs = list(PAIR.finditer(line))
        if not pairs:
            continue
        context = "measure" if MEASURE.match(line) else " ".join(line[:pairs[0].start()].split())
        for pair in pairs:
            name = pair.group(1).lower()
            if name in MEASURE_EXTRAS:
                continue
            records.append((context, name, float(pair.group(2))))
    return Figures(records)


def fatal_lines(text):
    return [line.strip() for line in text.splitlines() if FATAL.search(line)]
