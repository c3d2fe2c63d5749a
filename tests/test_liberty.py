"""Kit Liberty reading"""

import pytest

from scripts import liberty
from scripts.liberty import LibertyError

LIBRARY = """library (tiny_typ_1p20V_25C) {
  comment : "braces } in a string";
  time_unit : "1ns";
  /* and { in a comment */
  cell (tiny_dfrbpq_1) {
    area : 48.9888;
    leakage_power () {
      value : 444.566;
      when : "!CLK&!D&!RESET_B&!Q";
    }
    pin (Q) {
      direction : "output";
      function : "IQ";
      internal_power () {
        related_pin : "CLK";
        rise_power (scalar) {
          values ("0.0120");
        }
      }
      internal_power () {
        related_pin : "RESET_B";
        when : "!CLK";
        fall_power (scalar) {
          values ("0.0060");
        }
      }
    }
    pin (CLK) {
      clock : true;
      direction : "input";
      rise_capacitance_range (0.0027217, 0.00316911);
      internal_power () {
        when : "(D * RESET_B * Q)";
        rise_power (scalar) {
          values ("0.0030");
        }
      }
      internal_power () {
        when : "(!D * RESET_B * !Q)";
        rise_power (scalar) {
          values ("0.0040");
        }
      }
      internal_power () {
        rise_power (scalar) {
          values ("0.0100");
        }
      }
    }
    pin (RESET_B) {
      direction : "input";
      internal_power () {
        rise_power (scalar) {
          values ("0.0010");
        }
      }
      internal_power () {
        when : "!CLK";
        rise_power (scalar) {
          values ("0.0020");
        }
      }
    }
    pin (D) {
      direction : "input";
      internal_power () {
        rise_power (scalar) {
          values ("0.0005");
        }
      }
    }
  }
  cell ("tiny_inv_1") {
    area : 5.4432;
    pin (A) {
      direction : "input";
      capacitance : 0.003;
    }
    pin (Y) {
      direction : "output";
      function : "!A";
    }
  }
}
"""


def conditions(text, cell, pin):
    """The `when` of each internal_power group of one pin, None where it has none."""
    library = liberty.parse(text).find("library")[0]
    found = next(group for group in library.find("cell") if group.args == cell)
    groups = next(group for group in found.find("pin") if group.args == pin).find("internal_power")
    return [match[1] if (match := liberty.WHEN.search(group.own_text(text))) else None for group in groups]


def test_groups_form_a_tree():
    library, = liberty.parse(LIBRARY).find("library")
    assert library.args == "tiny_typ_1p20V_25C"
    flop, inverter = library.find("cell")
    assert (flop.args, inverter.args) == ("tiny_dfrbpq_1", "tiny_inv_1")
    assert [pin.args for pin in flop.find("pin")] == ["Q", "CLK", "RESET_B", "D"]
    assert len(flop.find("pin")[1].find("internal_power")) == 3
    assert "area : 48.9888;" in flop.own_text(LIBRARY)
    assert "direction" not in flop.own_text(LIBRARY)


def test_areas_are_read():
    assert liberty.areas(LIBRARY) == {"tiny_dfrbpq_1": 48.9888, "tiny_inv_1": 5.4432}


@pytest.mark.parametrize("text", [
    LIBRARY.rstrip()[:-1],
    LIBRARY + "}\n",
    LIBRARY.replace("    }\n    pin (D)", "    pin (D)"),
])
def test_unbalanced_braces_fail(text):
    with pytest.raises(LibertyError):
        liberty.parse(text)


@pytest.mark.parametrize("text", [LIBRARY.replace("    area : 5.4432;\n", ""),
                                  "library (tiny_typ_1p20V_25C) {\n  time_unit : \"1ns\";\n}\n"])
def test_cell_without_area_or_library_without_cell_fails(text):
    with pytest.raises(LibertyError):
        liberty.areas(text)


def test_default_power_is_limited_to_the_uncovered_states():
    text, changed = liberty.with_default_conditions(LIBRARY)
    assert changed == 2

    # Each default takes the negation of its own pin's conditions only, wherever it stands
    assert conditions(text, "tiny_dfrbpq_1", "CLK") == [
        "(D * RESET_B * Q)", "(!D * RESET_B * !Q)", "!(((D * RESET_B * Q)) + ((!D * RESET_B * !Q)))"]
    assert conditions(text, "tiny_dfrbpq_1", "RESET_B") == ["!((!CLK))", "!CLK"]

    # An output pin and an input pin without conditions keep their unconditional groups
    assert conditions(text, "tiny_dfrbpq_1", "Q") == [None, "!CLK"]
    assert conditions(text, "tiny_dfrbpq_1", "D") == [None]

    # Nothing but the two new lines is added
    added = [line for line in text.splitlines() if line not in LIBRARY.splitlines()]
    assert added == ['        when : "!(((D * RESET_B * Q)) + ((!D * RESET_B * !Q)))";', '        when : "!((!CLK))";']
    assert len(text.splitlines()) == len(LIBRARY.splitlines()) + 2
    assert liberty.areas(text) == liberty.areas(LIBRARY)


def test_limited_library_is_left_alone():
    text, _ = liberty.with_default_conditions(LIBRARY)
    assert liberty.with_default_conditions(text) == (text, 0)
    plain = LIBRARY.replace('        when : "(D * RESET_B * Q)";\n', "").replace(
        '        when : "(!D * RESET_B * !Q)";\n', "").replace('        when : "!CLK";\n', "")
    assert liberty.with_default_conditions(plain) == (plain, 0)


def test_unbalanced_library_is_not_rewritten():
    with pytest.raises(LibertyError):
        liberty.with_default_conditions(LIBRARY + "}\n")
