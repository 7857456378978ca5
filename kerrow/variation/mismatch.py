import ast
import math
import re
from functools import lru_cache
from pathlib import Path

from kerrow import kit

ASSIGNMENT = re.compile(r"([A-Za-z_]\w*)\s*=(?!=)")
FUNCTIONS = {"sqrt": math.sqrt, "exp": math.exp, "log": math.log, "abs": abs, "max": max, "min": min}
RANDOM = ("agauss", "gauss", "aunif", "unif")


class MismatchError(ValueError):
    """A device whose drawn-shift sigma cannot be read from the kit's model text."""


def statements(text):
    """The lines of a SPICE file with continuation lines joined and comments dropped."""
    joined = []
    for line in text.split("\n"):
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        stripped = stripped.split(";", 1)[0].split("$ ", 1)[0].rstrip()
        if stripped.startswith("+") and joined:
            joined[-1] += " " + stripped[1:].strip()
        else:
            joined.append(stripped)
    return joined


def assignments(text):
    """{name: expression} of 'a = 1 b = {2*a}' (names in lower case, braces and quotes dropped)."""
    found = {}
    marks = list(ASSIGNMENT.finditer(text))
    for k, mark in enumerate(marks):
        end = marks[k + 1].start() if k + 1 < len(marks) else len(text)
        value = text[mark.end():end].strip().replace("{", "").replace("}", "").replace("'", "")
        found[mark.group(1).lower()] = value
    return found


@lru_cache(maxsize=None)
def _section(process):
    """Global parameters of a model section, and the text of its FET model file."""
    params, fet_text = {}, None
    for kind, value in kit.model_section(process):
        if kind == ".param":
            params.update(assignments(value))
            continue
        path = Path(value)
        if path.name.startswith("parameters_") or path.name == "models_global.spice":
            for line in statements(path.read_text()):
                if line.lower().startswith(".param"):
                    for name, expression in assignments(line[len(".param"):]).items():
                        params.setdefault(name, expression)
        elif path.name == "models_fet.spice":
            fet_text = path.read_text()
    if fet_text is None:
        raise MismatchError(f"section {process} includes no models_fet.spice")
    # the section's own .param lines set its switches and win over the files' values
    for kind, value in kit.model_section(process):
        if kind == ".param":
            params.update(assignments(value))
    return params, fet_text


@lru_cache(maxsize=None)
def _subckt(process, model):
    """(subcircuit parameters with their defaults, the delvto expression of its device line)."""
    _, fet_text = _section(process)
    lines = statements(fet_text)
    start = next((k for k, line in enumerate(lines)
                  if line.lower().split()[:2] == [".subckt", model.lower()]), None)
    if start is None:
        raise MismatchError(f"the {process} models hold no subcircuit {model}")
    defaults = assignments(" ".join(w for w in lines[start].split()[2:] if "=" in w))
    delvto = None
    for line in lines[start + 1:]:
        head = line.lower()
        if head.startswith(".ends"):
            break
        if head.startswith(".param"):
            defaults.update(assignments(line[len(".param"):]))
        elif head.startswith("m"):
            found = assignments(line).get("delvto")
            if found is not None:
                delvto = found
    if delvto is None:
        raise MismatchError(f"{model}: the device line sets no delvto")
    return defaults, delvto


class _Evaluator:
    """Evaluates SPICE parameter expressions; each random function call returns `draw`."""

    def __init__(self, scopes, draw):
        self.scopes, self.draw, self.calls, self.busy = scopes, draw, 0, set()

    def name(self, name):
        for scope in self.scopes:
            if name in scope:
                if name in self.busy:
                    raise MismatchError(f"parameter {name} refers to itself")
                self.busy.add(name)
                try:
                    value = scope[name]
                    return value if isinstance(value, (int, float)) else self.expression(value)
                finally:
                    self.busy.discard(name)
        raise MismatchError(f"parameter {name} is not defined")

    def expression(self, text):
        try:
            tree = ast.parse(text.lower().replace("^", "**"), mode="eval")
        except SyntaxError as error:
            raise MismatchError(f"{text!r} is not an expression read here") from error
        return self.node(tree.body)

    def node(self, node):
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return float(node.value)
        if isinstance(node, ast.Name):
            return self.name(node.id)
        if isinstance(node, ast.UnaryOp) and isinstance(node.op, (ast.USub, ast.UAdd)):
            value = self.node(node.operand)
            return -value if isinstance(node.op, ast.USub) else value
        if isinstance(node, ast.BinOp):
            a, b = self.node(node.left), self.node(node.right)
            operations = {ast.Add: lambda: a + b, ast.Sub: lambda: a - b, ast.Mult: lambda: a * b,
                          ast.Div: lambda: a / b, ast.Pow: lambda: a ** b}
            if type(node.op) in operations:
                return operations[type(node.op)]()
        if isinstance(node, ast.Call) and isinstance(node.func, ast.Name):
            function = node.func.id
            if function in RANDOM:
                self.calls += 1
                return self.draw
            if function in FUNCTIONS:
                return FUNCTIONS[function](*[self.node(a) for a in node.args])
        raise MismatchError(f"{ast.dump(node)} is not an expression read here")


def delvto_v(model, w_um, l_um, mult=1, process="tt_mm", draw=0.0):
    """A device's delvto (V) with its normal draw set to `draw`, and the count of draws the
    expression makes."""
    params, _ = _section(process)
    defaults, expression = _subckt(process, model)
    instance = {"w": float(w_um), "l": float(l_um), "mult": float(mult)}
    evaluator = _Evaluator([instance, defaults, params], draw)
    value = evaluator.expression(expression)
    return value, evaluator.calls


def delvto_sigma_v(model, w_um, l_um, mult=1, process="tt_mm"):
    """The standard deviation of a device's drawn delvto: the model expression's change for a draw
    of one sigma. The expression must be linear in one draw."""
    base, calls = delvto_v(model, w_um, l_um, mult, process, 0.0)
    if calls != 1:
        raise MismatchError(f"{model}: delvto takes {calls} random draws in section {process}; one is read here")
    one, _ = delvto_v(model, w_um, l_um, mult, process, 1.0)
    two, _ = delvto_v(model, w_um, l_um, mult, process, 2.0)
    if not math.isclose(two - one, one - base, rel_tol=1e-9, abs_tol=1e-15):
        raise MismatchError(f"{model}: delvto is not linear in its draw")
    sigma = abs(one - base)
    if sigma <= 0:
        raise MismatchError(f"{model}: delvto does not vary in section {process} (is MC_MM_SWITCH 0?)")
    return sigma
