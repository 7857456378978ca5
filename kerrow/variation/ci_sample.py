from kerrow import kit
from kerrow.characterise import cell as cellchar
from kerrow.variation.montecarlo import MonteCarloError, arc_key

# CI's fixed sample: the states that the bundled-data stage times (its head and tail inverters, its
# carry through maj3_4's C with A high and B low, its sum through xnor2_1's B with A low)
CI_SAMPLE = {"inv_1": None,
             "maj3_4": [("C", "X", "positive_unate", "A&!B")],
             "xnor2_1": [("B", "Y", "negative_unate", "!A")]}


def in_ci(view, arc, state):
    short = kit.short_name(view["cell"])
    if short not in CI_SAMPLE:
        return False
    chosen = CI_SAMPLE[short]
    return chosen is None or (arc_key(arc) + (state["when"],)) in chosen


def ci_states(view):
    """The arc states of a cell in CI's fixed sample; a named state the cell lacks raises."""
    states = [(arc, state) for arc, state in cellchar.arc_states(view) if in_ci(view, arc, state)]
    chosen = CI_SAMPLE.get(kit.short_name(view["cell"]))
    if chosen is not None and len(states) != len(chosen):
        raise MonteCarloError(f"{view['cell']}: CI's sample names {len(chosen)} states, the cell has {len(states)} of them")
    return states

