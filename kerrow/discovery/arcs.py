from dataclasses import dataclass

from kerrow.discovery.boolean import BooleanError, levels, vector_index

SENSES = ("negative_unate", "positive_unate")   # group order within one related_pin


@dataclass(frozen=True)
class State:
    related_pin: str
    side: tuple    # ((side input, level), ...) in port order
    timing_sense: str

    @property
    def when(self):
        """The state's side inputs in Liberty syntax ("A2&!B1"); empty when there are none."""
        return "&".join(pin if level else "!" + pin for pin, level in self.side)


def sensitising_states(inputs, truth, pin):
    """Every side-input state that sensitises input `pin`, in vector order (bit order of boolean.py)."""
    if len(truth) != 2 ** len(inputs):
        raise BooleanError(f"truth table of {len(truth)} entries for inputs {', '.join(inputs)}")
    x = inputs.index(pin)
    side_pins = [p for p in inputs if p != pin]
    found = []
    for k in range(2 ** len(side_pins)):
        side = levels(k, len(side_pins))
        low, high = (truth[vector_index(side[:x] + (v,) + side[x:])] for v in (0, 1))
        if low != high:
            sense = "positive_unate" if high == 1 else "negative_unate"
            found.append(State(pin, tuple(zip(side_pins, side)), sense))
    return found


def group(states, inputs, output):
    """Timing groups of one output from states in any order: by (related_pin in port order, sense).

    A pin with both senses gets two groups, as the kit writes xnor2_1 and mux2i_1's S.
    """
    groups = {}
    for state in states:
        groups.setdefault((state.related_pin, state.timing_sense), []).append(state)
    arcs = []
    for (pin, sense) in sorted(groups, key=lambda key: (inputs.index(key[0]), SENSES.index(key[1]))):
        members = sorted(groups[(pin, sense)], key=lambda s: tuple(level for _, level in s.side))
        arcs.append({"pin": output, "related_pin": pin, "timing_sense": sense,
                     "states": [{"when": s.when, "side": dict(s.side)} for s in members]})
    return arcs


def arcs(inputs, outputs, truths):
    """Every timing group of every output; truths maps each output to its truth table."""
    found = []
    for output in outputs:
        states = [s for pin in inputs for s in sensitising_states(inputs, truths[output], pin)]
        found.extend(group(states, inputs, output))
    return found
