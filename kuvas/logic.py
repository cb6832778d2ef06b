# ------------------------------------------------------------------------------
# logic.py    Liberty Boolean expressions and truth tables
# ------------------------------------------------------------------------------

import itertools
import re

from kuvas import KuvasError

TOKEN = re.compile(r"\s*(?:([A-Za-z_][\w\[\]]*)|([01])|(\S))")


def parse(text):
    """A function of a dict {pin: 0/1} for a Liberty expression (! ' * & + | ^, juxtaposition, parentheses)."""
    tokens = []
    for match in TOKEN.finditer(text):
        name, constant, symbol = match.groups()
        tokens.append(("name", name) if name else ("const", int(constant)) if constant else ("sym", symbol))
    position = 0

    def peek():
        return tokens[position] if position < len(tokens) else ("end", None)

    def take(symbol=None):
        nonlocal position
        token = peek()
        if symbol and token != ("sym", symbol):
            raise KuvasError(f"can't read expression {text!r}: expected {symbol!r}")
        position += 1
        return token

    # Precedence as OpenSTA reads Liberty: ! and ' first, then ^, then & and *, then | and +.
    def either():
        terms = [conjunction()]
        while peek() in (("sym", "+"), ("sym", "|")):
            take()
            terms.append(conjunction())
        return lambda values: int(any(term(values) for term in terms))

    def conjunction():
        terms = [exclusive()]
        while peek() in (("sym", "*"), ("sym", "&")) or peek()[0] in ("name", "const") or peek() in (("sym", "!"), ("sym", "(")):
            if peek()[0] == "sym" and peek()[1] in "*&":
                take()
            terms.append(exclusive())
        return lambda values: int(all(term(values) for term in terms))

    def exclusive():
        terms = [unary()]
        while peek() == ("sym", "^"):
            take()
            terms.append(unary())
        return lambda values: sum(term(values) for term in terms) % 2

    def unary():
        if peek() == ("sym", "!"):
            take()
            inner = unary()
            return lambda values: 1 - inner(values)
        kind, value = take()
        if kind == "name":
            result = lambda values, name=value: _pin(values, name, text)
        elif kind == "const":
            result = lambda values, constant=value: constant
        elif (kind, value) == ("sym", "("):
            result = either()
            take(")")
        else:
            raise KuvasError(f"can't read expression {text!r}: unexpected {value!r}")
        while peek() == ("sym", "'"):
            take()
            result = lambda values, inner=result: 1 - inner(values)
        return result

    expression = either()
    if position != len(tokens):
        raise KuvasError(f"can't read expression {text!r}: {peek()[1]!r} left over")
    return expression


def _pin(values, name, text):
    if name not in values:
        raise KuvasError(f"expression {text!r} names {name}, which is no input")
    return values[name]


def vectors(pins):
    """Every input vector as a dict, first pin most significant."""
    return [dict(zip(pins, bits)) for bits in itertools.product((0, 1), repeat=len(pins))]


def table(expression, pins, reader=None):
    """The expression's output over vectors(pins); reader is parse (Liberty) unless given."""
    function = (reader or parse)(expression)
    return tuple(function(vector) for vector in vectors(pins))


def sum_of_products(pins, outputs):
    """A minimal sum of products (Quine-McCluskey) for a truth table given in vectors(pins) order."""
    count = len(pins)
    ones = [index for index, bit in enumerate(outputs) if bit]
    if not ones:
        return "0"
    if len(ones) == len(outputs):
        return "1"
    implicants = {(index, 0) for index in ones}
    primes = set()
    while implicants:
        merged, used = set(), set()
        for (value, mask), (other, other_mask) in itertools.combinations(sorted(implicants), 2):
            difference = value ^ other
            if mask == other_mask and bin(difference).count("1") == 1 and not difference & mask:
                merged.add((value & ~difference, mask | difference))
                used |= {(value, mask), (other, other_mask)}
        primes |= implicants - used
        implicants = merged

    def covers(prime, index):
        value, mask = prime
        return (index & ~mask) == (value & ~mask)

    chosen, left = [], set(ones)
    while left:
        best = max(sorted(primes), key=lambda prime: (sum(covers(prime, index) for index in left), bin(prime[1]).count("1")))
        chosen.append(best)
        left -= {index for index in left if covers(best, index)}
    terms = []
    for value, mask in sorted(chosen, key=lambda prime: (-bin(prime[1]).count("1"), prime)):
        literals = [("" if value >> (count - 1 - bit) & 1 else "!") + pin
                    for bit, pin in enumerate(pins) if not mask >> (count - 1 - bit) & 1]
        terms.append(" & ".join(literals))
    return " | ".join(f"({term})" if len(terms) > 1 and " & " in term else term for term in terms)


def sense(pins, outputs, pin):
    """positive_unate, negative_unate or non_unate of an output in one input over all side
    states; None where the input never moves the output."""
    states = sensitising_states(pins, outputs, pin)
    return sense_of(states) if states else None


# ---- SDF conditions ----------------------------------------------------------

SDF_TOKEN = re.compile(r"\s*(?:(1'[bB][01]|1'[hH][01]|[01])|([A-Za-z_][\w\[\]]*)|(&&|\|\||==|!=|~\^|\^~|[~!&|^()]))")
SDF_BINARY = [("||",), ("&&",), ("|",), ("^", "~^", "^~"), ("&",), ("==", "!=")]   # loosest first, as in Verilog


def parse_sdf(text):
    """A function of {pin: 0/1} for an SDF COND expression (Verilog operators and precedence)."""
    tokens, position = [], 0
    text = str(text)
    while position < len(text):
        match = SDF_TOKEN.match(text, position)
        if not match or match.end() == position:
            if text[position:].strip():
                raise KuvasError(f"can't read SDF condition {text!r}: unexpected {text[position:].strip()[:10]!r}")
            break
        constant, name, symbol = match.groups()
        tokens.append(("const", int(constant[-1])) if constant else ("name", name) if name else ("sym", symbol))
        position = match.end()
    at = 0

    def peek():
        return tokens[at] if at < len(tokens) else ("end", None)

    def take():
        nonlocal at
        at += 1
        return tokens[at - 1]

    combine = {"||": lambda a, b: int(a or b), "&&": lambda a, b: int(a and b), "|": lambda a, b: a | b,
               "^": lambda a, b: a ^ b, "~^": lambda a, b: 1 - (a ^ b), "^~": lambda a, b: 1 - (a ^ b),
               "&": lambda a, b: a & b, "==": lambda a, b: int(a == b), "!=": lambda a, b: int(a != b)}

    def level(rank):
        if rank == len(SDF_BINARY):
            return unary()
        result = level(rank + 1)
        while peek()[0] == "sym" and peek()[1] in SDF_BINARY[rank]:
            operator = take()[1]
            right = level(rank + 1)
            result = lambda values, left=result, right=right, operator=operator: combine[operator](left(values), right(values))
        return result

    def unary():
        kind, value = take() if at < len(tokens) else ("end", None)
        if (kind, value) in (("sym", "!"), ("sym", "~")):
            inner = unary()
            return lambda values: 1 - inner(values)
        if kind == "name":
            return lambda values, name=value: _pin(values, name, text)
        if kind == "const":
            return lambda values, constant=value: constant
        if (kind, value) == ("sym", "("):
            inner = level(0)
            if peek() != ("sym", ")"):
                raise KuvasError(f"can't read SDF condition {text!r}: expected ')'")
            take()
            return inner
        raise KuvasError(f"can't read SDF condition {text!r}: " + ("it ends too early" if kind == "end" else f"unexpected {value!r}"))

    if not tokens:
        raise KuvasError(f"can't read SDF condition {text!r}: it is empty")
    expression = level(0)
    if at != len(tokens):
        raise KuvasError(f"can't read SDF condition {text!r}: {peek()[1]!r} left over")
    return expression


# ---- arcs from a truth table -------------------------------------------------

def sensitising_states(pins, outputs, related, condition=None):
    """[(side vector, output rises with the input)] where `related` moves the output, and
    `condition` (a function of the whole vector) holds with the input at either level."""
    others = [name for name in pins if name != related]
    order = [tuple(vector[pin] for pin in pins) for vector in vectors(pins)]
    states = []
    for side in vectors(others):
        low_vector, high_vector = side | {related: 0}, side | {related: 1}
        low = outputs[order.index(tuple(low_vector[pin] for pin in pins))]
        high = outputs[order.index(tuple(high_vector[pin] for pin in pins))]
        if low == high:
            continue
        if condition and not (condition(low_vector) and condition(high_vector)):
            continue
        states.append((side, high > low))
    return states


def sense_of(states):
    """timing_sense of an arc over its sensitising states."""
    rises = {rises for _, rises in states}
    if not rises:
        raise KuvasError("an arc without a sensitising state has no timing_sense")
    return "non_unate" if len(rises) == 2 else "positive_unate" if True in rises else "negative_unate"
