import re
from itertools import product

MAX_INPUTS = 6   # D3: all 2^n vectors are solved, for n up to 6
TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_]*)|([01])|([!'&*|+^()]))")


class BooleanError(ValueError):
    """A truth table or Liberty function that cannot be read."""


def levels(k, n):
    """Levels of the n inputs in vector k, the first input most significant (for A, B: AB = 00, 01, 10, 11).

    Every truth table in discovery is in this order.
    """
    return tuple((k >> (n - 1 - i)) & 1 for i in range(n))


def vector_index(bits):
    k = 0
    for bit in bits:
        k = (k << 1) | bit
    return k


# minimal sums by Quine-McCluskey

def minimal_sop(truth, names):
    """The minimal sum of products of a truth table, as Liberty writes it: "(!A1&!B1) | (!A2&!B1)".

    Fewest terms, then fewest literals; among equal covers the first in term order wins, so the
    result is the same on every run. Constants are "0" and "1".
    """
    n = len(names)
    if n > MAX_INPUTS:
        raise BooleanError(f"{n} inputs ({', '.join(names)}): more than the {MAX_INPUTS} that D3 solves")
    if len(truth) != 2 ** n or any(v not in (0, 1) for v in truth):
        raise BooleanError(f"truth table of {len(truth)} entries for {n} inputs is not 2^{n} values of 0 or 1")
    ones = [k for k, v in enumerate(truth) if v]
    if not ones:
        return "0"
    if len(ones) == 2 ** n:
        return "1"
    cover = _minimal_cover(_prime_implicants(ones), ones, n)
    return " | ".join(_format_term(term, names) for term in sorted(cover, key=lambda t: _term_key(t, n)))


def _prime_implicants(ones):
    """Implicants as (value, dash_mask); the ones never merged further are prime."""
    current = {(m, 0) for m in ones}
    primes = set()
    while current:
        merged, used = set(), set()
        for a, b in product(sorted(current), repeat=2):
            diff = a[0] ^ b[0]
            if a < b and a[1] == b[1] and diff and diff & (diff - 1) == 0:
                merged.add((a[0] & ~diff, a[1] | diff))
                used.update((a, b))
        primes |= current - used
        current = merged
    return sorted(primes)


def _covers(term, minterm):
    value, mask = term
    return (minterm & ~mask) == (value & ~mask)


def _literal_count(term, n):
    return n - bin(term[1]).count("1")


def _minimal_cover(primes, ones, n):
    """Exact cover by branch and bound: branch on the minterm with the fewest covering primes."""
    covering = {m: sorted((p for p in primes if _covers(p, m)), key=lambda t: _term_key(t, n)) for m in ones}
    best = [None]

    def cost(chosen):
        return (len(chosen), sum(_literal_count(t, n) for t in chosen), sorted(_term_key(t, n) for t in chosen))

    def search(chosen, remaining):
        if best[0] is not None and len(chosen) + (1 if remaining else 0) > len(best[0]):
            return
        if not remaining:
            if best[0] is None or cost(chosen) < cost(best[0]):
                best[0] = list(chosen)
            return
        minterm = min(remaining, key=lambda m: (len(covering[m]), m))
        for term in covering[minterm]:
            search(chosen + [term], {m for m in remaining if not _covers(term, m)})

    search([], set(ones))
    return best[0]


def _literals(term, n):
    """(input index, polarity) of each literal of a term, input order."""
    value, mask = term
    return [(i, (value >> (n - 1 - i)) & 1) for i in range(n) if not (mask >> (n - 1 - i)) & 1]


def _term_key(term, n):
    # The kit's order: terms sorted by their inputs read from the last, complemented literals first
    # (o2bb2a_2: "(!A1_N&B1) | (!A2_N&B1) | (!A1_N&B2) | (!A2_N&B2)").
    lits = _literals(term, n)
    return (tuple(i for i, _ in reversed(lits)), tuple(p for _, p in reversed(lits)))


def _format_term(term, names):
    lits = _literals(term, len(names))
    return "(" + "&".join(names[i] if p else "!" + names[i] for i, p in lits) + ")"


# reading Liberty functions

def tokens(text):
    found, pos = [], 0
    text = text.rstrip()
    while pos < len(text):
        match = TOKEN.match(text, pos)
        if not match or match.end() == pos:
            raise BooleanError(f"function {text!r}: cannot read from position {pos}: {text[pos:]!r}")
        name, const, op = match.groups()
        found.append(("name", name) if name else ("const", int(const)) if const else ("op", op))
        pos = match.end()
    if not found:
        raise BooleanError(f"function {text!r} is empty")
    return found


class _Parser:
    """Recursive descent; precedence from the Liberty reference: inversion, then XOR, then AND, then OR.

    Operators are ! and a trailing ' (not), ^ (xor), & * or a space (and), | + (or); constants 0 and 1.
    """

    def __init__(self, text):
        self.text, self.items, self.pos = text, tokens(text), 0

    def peek(self):
        return self.items[self.pos] if self.pos < len(self.items) else (None, None)

    def take(self, op=None):
        item = self.peek()
        if item[0] is None or (op is not None and item != ("op", op)):
            raise BooleanError(f"function {self.text!r}: expected {op or 'an operand'} at token {self.pos + 1}")
        self.pos += 1
        return item

    def parse(self):
        tree = self.or_expr()
        if self.pos != len(self.items):
            raise BooleanError(f"function {self.text!r}: unexpected {self.peek()[1]!r} at token {self.pos + 1}")
        return tree

    def or_expr(self):
        terms = [self.and_expr()]
        while self.peek() in (("op", "|"), ("op", "+")):
            self.take()
            terms.append(self.and_expr())
        return ("or", terms) if len(terms) > 1 else terms[0]

    def and_expr(self):
        factors = [self.xor_expr()]
        while True:
            item = self.peek()
            if item in (("op", "&"), ("op", "*")):
                self.take()
            elif not (item[0] in ("name", "const") or item in (("op", "("), ("op", "!"))):
                break   # juxtaposition (a space) is AND only when an operand follows
            factors.append(self.xor_expr())
        return ("and", factors) if len(factors) > 1 else factors[0]

    def xor_expr(self):
        parts = [self.unary()]
        while self.peek() == ("op", "^"):
            self.take()
            parts.append(self.unary())
        return ("xor", parts) if len(parts) > 1 else parts[0]

    def unary(self):
        if self.peek() == ("op", "!"):
            self.take()
            return ("not", self.unary())
        node = self.primary()
        while self.peek() == ("op", "'"):
            self.take()
            node = ("not", node)
        return node

    def primary(self):
        kind, value = self.take()
        if kind in ("name", "const"):
            return (kind, value)
        if value == "(":
            node = self.or_expr()
            self.take(")")
            return node
        raise BooleanError(f"function {self.text!r}: unexpected {value!r} at token {self.pos}")


def parse(text):
    """The syntax tree of a Liberty function; garbled text raises BooleanError."""
    if not isinstance(text, str):
        raise BooleanError(f"function {text!r} is not text")
    return _Parser(text).parse()


def names_in(text):
    """The input names a Liberty function reads."""
    return {value for kind, value in tokens(text) if kind == "name"}


def evaluate(text, assignment):
    """0 or 1: the Liberty function under an assignment {name: 0/1}; an unassigned name raises."""
    return _value(parse(text), assignment, text)


def _value(node, assignment, text):
    kind, body = node
    if kind == "const":
        return body
    if kind == "name":
        if body not in assignment or assignment[body] not in (0, 1):
            raise BooleanError(f"function {text!r}: {body} has no 0/1 value in {assignment}")
        return assignment[body]
    if kind == "not":
        return 1 - _value(body, assignment, text)
    values = [_value(child, assignment, text) for child in body]
    if kind == "and":
        return int(all(values))
    if kind == "or":
        return int(any(values))
    return sum(values) % 2   # xor


def truth_table(text, names):
    """The function's truth table over names, in the bit order of this module."""
    return [evaluate(text, dict(zip(names, levels(k, len(names))))) for k in range(2 ** len(names))]
