import sys

from liberty.parser import parse_liberty

from kerrow import kit
from kerrow.discovery import discover
from kerrow.discovery.boolean import BooleanError, levels, truth_table, evaluate
from kerrow.liberty.reader import group_end

CELLS = ("a21oi_1", "o2bb2a_2", "mux2i_1", "xnor2_1", "maj3_4", "buf_8", "inv_1", "nand2_1")   # D5
LIBERTY_CORNER = "tt_025C_1v80"


class ProofError(RuntimeError):
    """The kit's Liberty cannot be read for the proof."""


def cut_cells(text, full_names):
    """The text of each named cell group, by brace matching (strings and comments skipped)."""
    found = []
    for name in full_names:
        start = text.find(f'cell ("{name}")')
        if start < 0:
            raise ProofError(f'no cell ("{name}") in the kit\'s Liberty')
        found.append(text[start:_group_end(text, text.index("{", start), name)])
    return found


def _group_end(text, brace, name):
    end = group_end(text, brace)
    if end is None:
        raise ProofError(f"cell {name}: its group never closes in the kit's Liberty")
    return end


def kit_cells(full_names, kit_name="sky130A"):
    """{full name: liberty Group} for the named cells of the kit's tt Liberty.

    Only these cells are cut out and parsed: the whole 12.8 MB file takes 17 s.
    """
    text = kit.liberty_file(LIBERTY_CORNER, kit_name).read_text()
    wrapped = 'library ("kerrow_proof") {\n' + "\n".join(cut_cells(text, full_names)) + "\n}\n"
    library = parse_liberty(wrapped)
    return {name: library.get_group("cell", name) for name in full_names}


def _text(value):
    """An attribute value as plain text (the parser returns quoted strings and bare words alike)."""
    value = getattr(value, "value", value)
    return str(value).strip().strip('"')


def compare(view, group):
    """Every mismatch between one cell view and the kit's cell group, as "CELL PIN ARC: what"."""
    cell = kit.short_name(view["cell"])
    found = []

    def say(pin, arc, what):
        found.append(f"{cell} {pin} {arc}: {what}")

    kit_pg = {_text(g.args[0]): g for g in group.get_groups("pg_pin")}
    for name in sorted(set(kit_pg) | set(view["pg_pins"])):
        kit_type = _text(kit_pg[name]["pg_type"]) if name in kit_pg else None
        ours = view["pg_pins"].get(name)
        if kit_type != ours:
            say(name, "-", f"pg_type {kit_type} in the kit, {ours} by discovery")
        kit_bias = kit_pg[name]["related_bias_pin"] if name in kit_pg else None
        kit_bias = _text(kit_bias) if kit_bias is not None else None
        if kit_bias != view["related_bias_pin"].get(name):
            say(name, "-", f"related_bias_pin {kit_bias} in the kit, {view['related_bias_pin'].get(name)} by discovery")

    kit_pins = {_text(g.args[0]): g for g in group.get_groups("pin")}
    ours = {**{p: "input" for p in view["inputs"]}, **{p: "output" for p in view["outputs"]}}
    for name in sorted(set(kit_pins) | set(ours)):
        kit_dir = _text(kit_pins[name]["direction"]) if name in kit_pins else None
        if kit_dir != ours.get(name):
            say(name, "-", f"direction {kit_dir} in the kit, {ours.get(name)} by discovery")

    for out in view["outputs"]:
        if out in kit_pins:
            found.extend(_compare_output(cell, view, out, kit_pins[out]))
    return found


def _compare_output(cell, view, out, pin_group):
    found = []
    inputs = view["inputs"]

    def say(arc, what):
        found.append(f"{cell} {out} {arc}: {what}")

    kit_function = pin_group["function"]
    if kit_function is None:
        say("-", "the kit gives no function")
    else:
        try:
            kit_table = truth_table(_text(kit_function), inputs)
            ours = truth_table(view["functions"][out], inputs)
        except BooleanError as error:
            say("-", f"function cannot be evaluated over {inputs}: {error}")
        else:
            if kit_table != ours or ours != view["truth"][out]:
                say("-", f"function {_text(kit_function)!r} in the kit, {view['functions'][out]!r} by discovery")

    kit_arcs, kit_whens = set(), {}
    for timing in pin_group.get_groups("timing"):
        timing_type = _text(timing["timing_type"]) if timing["timing_type"] is not None else "combinational"
        sense = _text(timing["timing_sense"]) if timing["timing_sense"] is not None else None
        for related in _text(timing["related_pin"]).split():
            arc = f"{related}->{out} {sense}"
            if timing_type != "combinational":
                say(arc, f"timing_type {timing_type} in the kit; discovery finds combinational arcs only")
            kit_arcs.add((related, sense))
            if timing["when"] is not None:
                kit_whens.setdefault((related, sense), set()).add(
                    _when_set(_text(timing["when"]), related, inputs, say, arc))
    our_arcs = {(a["related_pin"], a["timing_sense"]): a for a in view["arcs"] if a["pin"] == out}
    for key in sorted(kit_arcs | set(our_arcs), key=str):
        arc = f"{key[0]}->{out} {key[1]}"
        if key not in our_arcs:
            say(arc, "in the kit, not found by discovery")
        elif key not in kit_arcs:
            say(arc, "found by discovery, not in the kit")
        elif key in kit_whens:
            ours = {frozenset([tuple(s["side"][p] for p in inputs if p != key[0])]) for s in our_arcs[key]["states"]}
            if kit_whens[key] != ours:
                say(arc, f"when states differ: kit {_sets(kit_whens[key])}, discovery {_sets(ours)}")
    return found


def _when_set(when, related, inputs, say, arc):
    """The side-input states (levels in port order) in which a kit `when` holds.

    A `when` is compared by this set, not by its text.
    """
    side = [p for p in inputs if p != related]
    try:
        return frozenset(bits for bits in (levels(k, len(side)) for k in range(2 ** len(side)))
                         if evaluate(when, dict(zip(side, bits))))
    except BooleanError as error:
        say(arc, f"when {when!r} cannot be evaluated over side inputs {side}: {error}")
        return frozenset()


def _sets(sets):
    return sorted(sorted(s) for s in sets)


def kit_when_count(group):
    """(timing groups, of them with when) in the kit's cell: what the kit writes for when."""
    timings = [t for pin in group.get_groups("pin") for t in pin.get_groups("timing")]
    return len(timings), sum(1 for t in timings if t["when"] is not None)


def prove(cells=CELLS, kit_name="sky130A", out_dir="build/discovery"):
    """Discover each cell, compare it with the kit, print every mismatch; returns their count."""
    kit.kit_root(kit_name)   # an unknown kit fails here, by name
    groups = kit_cells([kit.full_name(c, kit_name) for c in cells], kit_name)
    mismatches = 0
    for cell in cells:
        group = groups[kit.full_name(cell, kit_name)]
        lines = compare(discover(cell, kit=kit_name, out_dir=out_dir), group)
        for line in lines:
            print(line)
        timings, conditional = kit_when_count(group)
        print(f"proof {cell}: {len(lines)} mismatches; the kit has {timings} timing groups, {conditional} with when")
        mismatches += len(lines)
    print(f"proof: {len(cells)} cells, {mismatches} mismatches")
    return mismatches


def main(cells=None, kit_name="sky130A", out_dir="build/discovery"):
    """Exit status: 0 when every cell matches the kit, 1 on any mismatch; a failed run raises."""
    return 1 if prove(tuple(cells or CELLS), kit_name, out_dir) else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
