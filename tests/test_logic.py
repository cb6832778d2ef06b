# ------------------------------------------------------------------------------
# test_logic.py    Liberty expressions, truth tables and unateness
# ------------------------------------------------------------------------------

import itertools
import re

import pytest

from kuvas import KuvasError, logic

# Truth tables written out as literals, first pin most significant.
CELLS = {
    "INVx1":     (["A"],                    (1, 0)),
    "INVx8":     (["A"],                    (1, 0)),
    "NAND2xp33": (["A", "B"],               (1, 1, 1, 0)),
    "NOR2xp33":  (["A", "B"],               (1, 0, 0, 0)),
    "XNOR2xp5":  (["A", "B"],               (1, 0, 0, 1)),
    "NAND3xp33": (["A", "B", "C"],          (1, 1, 1, 1, 1, 1, 1, 0)),
    "OAI21xp5":  (["A1", "A2", "B"],        (1, 1, 1, 0, 1, 0, 1, 0)),
    "MAJIxp5":   (["A", "B", "C"],          (1, 1, 1, 0, 1, 0, 0, 0)),
    "AOI22xp33": (["A1", "A2", "B1", "B2"], (1, 1, 1, 0, 1, 1, 1, 0, 1, 1, 1, 0, 0, 0, 0, 0)),
}

# Several spellings of each function: the plan's, the kit's and others.
SPELLINGS = {
    "INVx1":     ["!A", "A'", "(!A)", "!(!(!A))"],
    "INVx8":     ["!A"],
    "NAND2xp33": ["!(A & B)", "(!A) + (!B)", "A' + B'", "(A B)'", "!(A*B)", "!A | !B"],
    "NOR2xp33":  ["!(A | B)", "(!A * !B)", "A'B'", "(A + B)'", "!A !B"],
    "XNOR2xp5":  ["!(A ^ B)", "(A * B) + (!A * !B)", "(A ^ B)'", "A B + A'B'"],
    "NAND3xp33": ["!(A & B & C)", "(!A) + (!B) + (!C)", "(A B C)'"],
    "OAI21xp5":  ["!((A1 | A2) & B)", "(!A1 * !A2) + (!B)", "((A1 + A2) B)'"],
    "MAJIxp5":   ["!((A * B) + (A * C) + (B * C))", "(!A * !B) + (!A * !C) + (!B * !C)"],
    "AOI22xp33": ["!((A1 * A2) + (B1 * B2))", "!((A1 & A2) | (B1 & B2))",
                  "(!A1 * !B1) + (!A1 * !B2) + (!A2 * !B1) + (!A2 * !B2)"],
}


# ---- parsing ---------------------------------------------------------------------

@pytest.mark.parametrize("cell, text", [(cell, text) for cell, texts in SPELLINGS.items() for text in texts])
def test_spelling(cell, text):
    pins, expected = CELLS[cell]
    assert logic.table(text, pins) == expected


@pytest.mark.parametrize("text, expected", [
    ("A'B",                           (0, 1, 0, 0)),
    ("A B'",                          (0, 0, 1, 0)),
    ("A ^ B",                         (0, 1, 1, 0)),
    ("A + B * 0",                     (0, 0, 1, 1)),
    ("A * 1",                         (0, 0, 1, 1)),
    ("!A + B",                        (1, 1, 0, 1)),
    ("!(A + B)'",                     (0, 1, 1, 1)),
    ("(A)(B)",                        (0, 0, 0, 1)),
])
def test_two_input_expressions(text, expected):
    assert logic.table(text, ["A", "B"]) == expected


def test_and_binds_tighter_than_or():
    # A + B * C is A | (B & C): 1 at A=1 and at B=C=1
    assert logic.table("A + B * C", ["A", "B", "C"]) == (0, 0, 0, 1, 1, 1, 1, 1)
    assert logic.table("A | B & C", ["A", "B", "C"]) == (0, 0, 0, 1, 1, 1, 1, 1)
    assert logic.table("A + B C", ["A", "B", "C"]) == (0, 0, 0, 1, 1, 1, 1, 1)


def test_xor_binds_tighter_than_and():
    # OpenSTA's Liberty expression grammar ranks ^ above * and &, so A * B ^ C is
    # A & (B ^ C), not (A & B) ^ C.
    assert logic.table("A * B ^ C", ["A", "B", "C"]) == (0, 0, 0, 0, 0, 1, 1, 0)
    assert logic.table("A ^ B * C", ["A", "B", "C"]) == (0, 0, 0, 1, 0, 1, 0, 0)


def test_xor_binds_looser_than_inversion_and_tighter_than_or():
    assert logic.table("!A ^ B", ["A", "B"]) == (1, 0, 0, 1)
    assert logic.table("A + B ^ C", ["A", "B", "C"]) == (0, 1, 1, 0, 1, 1, 1, 1)


def test_bus_style_pin_names():
    assert logic.table("D[0] * !D[1]", ["D[0]", "D[1]"]) == (0, 0, 1, 0)


def test_unknown_pin():
    with pytest.raises(KuvasError, match="Q"):
        logic.table("A * Q", ["A", "B"])


@pytest.mark.parametrize("text", ["A & & B", "(A + B", "A + B)", "A +", "", "!", "A $ B", "()", "A ''' +"])
def test_garbled_expression(text):
    with pytest.raises(KuvasError, match="can't read expression"):
        logic.table(text, ["A", "B"])


# ---- sum of products -----------------------------------------------------------

@pytest.mark.parametrize("cell", CELLS)
def test_sum_of_products_round_trip(cell):
    pins, outputs = CELLS[cell]
    text = logic.sum_of_products(pins, outputs)
    assert logic.table(text, pins) == outputs


def test_sum_of_products_of_inverter_and_nand():
    assert logic.sum_of_products(["A"], (1, 0)) == "!A"
    assert logic.sum_of_products(["A", "B"], (1, 1, 1, 0)) == "!A | !B"


@pytest.mark.parametrize("count", [1, 2, 3])
@pytest.mark.parametrize("bit", [0, 1])
def test_constant_tables(count, bit):
    pins = ["A", "B", "C"][:count]
    outputs = (bit,) * 2 ** count
    text = logic.sum_of_products(pins, outputs)
    assert text == str(bit)
    assert logic.table(text, pins) == outputs


@pytest.mark.parametrize("count", [1, 2, 3])
def test_every_function_round_trips(count):
    pins = ["A", "B", "C"][:count]
    for outputs in itertools.product((0, 1), repeat=2 ** count):
        assert logic.table(logic.sum_of_products(pins, outputs), pins) == outputs


def test_vectors_order():
    assert logic.vectors(["A", "B"]) == [{"A": 0, "B": 0}, {"A": 0, "B": 1}, {"A": 1, "B": 0}, {"A": 1, "B": 1}]


# ---- unateness -------------------------------------------------------------------

@pytest.mark.parametrize("cell, pin, expected", [
    ("INVx1",     "A",  "negative_unate"),
    ("NAND2xp33", "A",  "negative_unate"),
    ("NAND2xp33", "B",  "negative_unate"),
    ("NOR2xp33",  "B",  "negative_unate"),
    ("NAND3xp33", "C",  "negative_unate"),
    ("OAI21xp5",  "A2", "negative_unate"),
    ("OAI21xp5",  "B",  "negative_unate"),
    ("MAJIxp5",   "B",  "negative_unate"),
    ("AOI22xp33", "B1", "negative_unate"),
    ("XNOR2xp5",  "A",  "non_unate"),
    ("XNOR2xp5",  "B",  "non_unate"),
])
def test_sense_of_cells(cell, pin, expected):
    pins, outputs = CELLS[cell]
    assert logic.sense(pins, outputs, pin) == expected


@pytest.mark.parametrize("text, pin, expected", [
    ("A * B",     "A", "positive_unate"),
    ("A + !B",    "A", "positive_unate"),
    ("A + !B",    "B", "negative_unate"),
    ("A ^ B",     "B", "non_unate"),
    ("A * B + !A * C", "A", "non_unate"),
    ("A * B + !A * C", "C", "positive_unate"),
    ("A",         "B", None),
    ("!A * (B + !B)", "B", None),
])
def test_sense_of_expressions(text, pin, expected):
    pins = ["A", "B", "C"] if "C" in text else ["A", "B"]
    assert logic.sense(pins, logic.table(text, pins), pin) == expected


def test_sense_of_constant():
    assert logic.sense(["A"], (1, 1), "A") is None


# ---- SDF conditions ----------------------------------------------------------------

@pytest.mark.parametrize("text, expected", [
    ("A & ~B",               (0, 0, 1, 0)),
    ("~A & B",               (0, 1, 0, 0)),
    ("A && B",               (0, 0, 0, 1)),
    ("A || B",               (0, 1, 1, 1)),
    ("!A",                   (1, 1, 0, 0)),
    ("A == 1'b1",            (0, 0, 1, 1)),
    ("B == 1'B0",            (1, 0, 1, 0)),
    ("A != B",               (0, 1, 1, 0)),
    ("A ~^ B",               (1, 0, 0, 1)),
    ("(A | B) & ~(A & B)",   (0, 1, 1, 0)),
    ("1",                    (1, 1, 1, 1)),
])
def test_sdf_condition(text, expected):
    function = logic.parse_sdf(text)
    assert tuple(function(vector) for vector in logic.vectors(["A", "B"])) == expected


def test_sdf_precedence_is_verilog():
    # Verilog ranks & above ^ above |, and == above &; OpenSTA's Liberty grammar ranks ^ above &.
    pins = ["A", "B", "C"]
    sdf = logic.parse_sdf("A ^ B & C")
    assert tuple(sdf(vector) for vector in logic.vectors(pins)) == logic.table("A ^ (B * C)", pins)
    assert logic.table("A ^ B * C", pins) == logic.table("(A ^ B) * C", pins)
    sdf = logic.parse_sdf("A | B ^ C")
    assert tuple(sdf(vector) for vector in logic.vectors(pins)) == logic.table("A + (B ^ C)", pins)
    sdf = logic.parse_sdf("A & B == C")
    assert tuple(sdf(vector) for vector in logic.vectors(pins)) == logic.table("A * !(B ^ C)", pins)


@pytest.mark.parametrize("text, words", [
    ("",          "it is empty"),
    ("A &",       "it ends too early"),
    ("(A | B",    "expected ')'"),
    ("A B",       "'B' left over"),
    ("A # B",     "unexpected '# B'"),
    ("A == 2'b1", "unexpected"),
])
def test_garbled_sdf_condition(text, words):
    with pytest.raises(KuvasError, match=re.escape(words)):
        logic.parse_sdf(text)(dict(A=0, B=0))


def test_sdf_condition_naming_no_input():
    with pytest.raises(KuvasError, match="names C, which is no input"):
        logic.parse_sdf("A & C")(dict(A=1, B=0))


# ---- sensitising states and sense -------------------------------------------------

XOR = (0, 1, 1, 0)


def test_exclusive_or_over_both_states_is_non_unate():
    states = logic.sensitising_states(["A", "B"], XOR, "A")
    assert states == [({"B": 0}, True), ({"B": 1}, False)]
    assert logic.sense_of(states) == "non_unate"


@pytest.mark.parametrize("when, side, sense", [("B", {"B": 1}, "negative_unate"),
                                               ("!B", {"B": 0}, "positive_unate")])
def test_exclusive_or_over_one_state_is_unate(when, side, sense):
    states = logic.sensitising_states(["A", "B"], XOR, "A", logic.parse(when))
    assert states == [(side, sense == "positive_unate")]
    assert logic.sense_of(states) == sense


@pytest.mark.parametrize("order", [("A", "B"), ("B", "A")])
def test_states_follow_pin_order(order):
    # NAND2 in either pin order: the related pin moves Y only with the other at 1.
    outputs = logic.table("!(A * B)", list(order))
    assert logic.sensitising_states(list(order), outputs, "A") == [({"B": 1}, False)]


def test_condition_must_hold_at_both_input_levels():
    # a condition that names the related pin holds at one end of the edge only
    states = logic.sensitising_states(["A", "B"], XOR, "A", logic.parse("A * B"))
    assert states == []


def test_pin_that_never_moves_the_output():
    outputs = logic.table("B", ["A", "B"])
    assert logic.sensitising_states(["A", "B"], outputs, "A") == []
    with pytest.raises(KuvasError, match="without a sensitising state has no timing_sense"):
        logic.sense_of([])
