import json
from pathlib import Path


def build(subckt, pins, functions, truths, cccs, arcs):
    return {
        "cell": subckt.name,
        "file": subckt.file,
        "line": subckt.line,
        "ports": list(subckt.ports),
        "pg_pins": dict(pins.pg_pins),
        "related_bias_pin": dict(pins.related_bias_pin),
        "inputs": list(pins.inputs),
        "outputs": list(pins.outputs),
        "functions": dict(functions),
        "truth": {out: list(table) for out, table in truths.items()},   # bit order of boolean.levels
        "cccs": [list(c.transistors) for c in cccs],
        "arcs": arcs,
    }


def path_for(short_name, out_dir):
    return Path(out_dir) / f"{short_name}.json"


def write(view, short_name, out_dir):
    path = path_for(short_name, out_dir)
    path.parent.mkdir(parents=True, exist_ok=True)
    partial = path.with_suffix(".json.partial")
    partial.write_text(json.dumps(view, indent=2) + "\n")
    partial.replace(path)   # a reader never sees half a view
    return path


def remove(short_name, out_dir):
    """Remove a stale view, so that a failed discovery leaves nothing for that cell."""
    path_for(short_name, out_dir).unlink(missing_ok=True)


def read(path):
    return json.loads(Path(path).read_text())
