"""Kit Liberty: cell areas, and internal power as OpenSTA should read it"""

import re
import sys
from pathlib import Path

TOKEN = re.compile(r'"(?:[^"\\]|\\.)*"|/\*.*?\*/|(\w+)\s*\(([^()]*)\)\s*\{|(\})', re.S)
WHEN = re.compile(r'\bwhen\s*:\s*"([^"]*)"\s*;')


class LibertyError(Exception):
    pass


class Group:
    def __init__(self, name, args, start, body):
        self.name, self.args, self.start, self.body = name, args.strip().strip('"'), start, body
        self.end = None
        self.children = []

    def own_text(self, text):
        """The group's body without its child groups."""
        parts, position = [], self.body
        for child in self.children:
            parts.append(text[position:child.start])
            position = child.end
        parts.append(text[position:self.end - 1])
        return "".join(parts)

    def find(self, name):
        return [child for child in self.children if child.name == name]


def parse(text):
    """Every group of a Liberty file as a tree under one root."""
    root = Group("root", "", 0, 0)
    stack = [root]
    for match in TOKEN.finditer(text):
        if match[1]:
            group = Group(match[1], match[2], match.start(), match.end())
            stack[-1].children.append(group)
            stack.append(group)
        elif match[3]:
            if len(stack) == 1:
                raise LibertyError(f"unbalanced brace at character {match.start()}")
            stack.pop().end = match.end()
    if len(stack) != 1:
        raise LibertyError(f"group {stack[-1].name} ({stack[-1].args}) is not closed")
    root.end = len(text) + 1
    return root


def areas(text):
    """Area of every cell, in square microns."""
    found = {}
    for library in parse(text).find("library"):
        for cell in library.find("cell"):
            match = re.search(r"\barea\s*:\s*([-+0-9.eE]+)\s*;", cell.own_text(text))
            if not match:
                raise LibertyError(f"cell {cell.args} has no area")
            found[cell.args] = float(match[1])
    if not found:
        raise LibertyError("the library holds no cell")
    return found


def with_default_conditions(text):
    """The library with each input pin's unconditional internal power limited to the states no condition covers.

    Liberty takes a group without `when` as the default for the states that no conditional group of the pin names,
    but OpenSTA adds it in every state, so a flop's clock pin counted about 2.5 times its transistor power. Each such
    group gets the negation of its siblings' conditions, which OpenSTA then weighs by its duty like the others.
    Returns the new text and the number of groups changed.
    """
    insertions = []
    for library in parse(text).find("library"):
        for cell in library.find("cell"):
            for pin in cell.find("pin"):
                if not re.search(r"\bdirection\s*:\s*\"?input\b", pin.own_text(text)):
                    continue
                powers = pin.find("internal_power")
                conditions = [WHEN.search(power.own_text(text)) for power in powers]
                named = [match[1] for match in conditions if match]
                if not named:
                    continue
                default = "!(" + " + ".join(f"({condition})" for condition in named) + ")"
                insertions += [(power.body, f'\n        when : "{default}";') for power, match in zip(powers, conditions)
                               if not match]
    if not insertions:
        return text, 0
    pieces, position = [], 0
    for place, line in sorted(insertions):
        pieces += [text[position:place], line]
        position = place
    pieces.append(text[position:])
    return "".join(pieces), len(insertions)


def main():
    source, output = sys.argv[1:3]
    text, changed = with_default_conditions(Path(source).read_text())
    Path(output).write_text(text)
    print(f"wrote {output}: {changed} default internal power groups limited")


if __name__ == "__main__":
    try:
        main()
    except LibertyError as error:
        print(f"liberty: {error}", file=sys.stderr)
        sys.exit(1)
