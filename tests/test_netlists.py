"""Analog netlists hold kit devices only"""

import re
from pathlib import Path

import pytest

ANALOG = Path(__file__).resolve().parent.parent / "analog"
KIT = re.compile(r"sg13_hv_(nmos|pmos)|cap_cmim|cparasitic")


def elements(text):
    """(subcircuit, instance line) pairs, continuation lines joined."""
    inside, found = None, []
    for line in text.replace("\n+", " ").splitlines():
        words = re.sub(r"\s(;|\$\s).*", "", line).split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            inside = words[1]
        elif words[0].lower().startswith(".ends"):
            inside = None
        elif not words[0].startswith("."):
            found.append((inside, words))
    return found


def own_subcircuits():
    return {match for path in ANALOG.glob("*.spice") for match in re.findall(r"(?im)^\.subckt\s+(\S+)", path.read_text())}


def check(text, own):
    problems = []
    for inside, words in elements(text):
        if inside is None:
            problems.append(f"{words[0]} stands outside any subcircuit")
            continue
        if words[0][0].lower() != "x":
            problems.append(f"{inside}: {words[0]} is not a kit device or subcircuit")
            continue
        plain = [word for word in words[1:] if "=" not in word]
        model = plain[-1]
        if not KIT.fullmatch(model) and model not in own:
            problems.append(f"{inside}: {words[0]} uses {model}")
        if model in own and any(word.lower().startswith("m=") for word in words):
            problems.append(f"{inside}: {words[0]} puts m= on an own subcircuit")
        if KIT.fullmatch(model) and any(re.match(r"(?i)(as|ad|ps|pd)=", word) for word in words):
            problems.append(f"{inside}: {words[0]} sets junction areas by hand")
    return problems


def test_every_device_is_the_kits():
    own = own_subcircuits()
    for path in sorted(ANALOG.glob("*.spice")):
        print(f"checking {path.name}")
        assert check(path.read_text(), own) == [], path.name


@pytest.mark.parametrize("line", ["R1 a b 1k", "Cload a vss 1p", "Eamp a b c d 10", "Xs a b vss vss nfet_01v8 w=1u l=1u",
                                  "Xc a b comparator m=2", "Xm a b c d sg13_hv_nmos w=1u l=1u as=1p"])
def test_a_foreign_element_is_found(line):
    text = f".subckt comparator a b\n{line}\n.ends comparator\n"
    assert check(text, {"comparator"})
