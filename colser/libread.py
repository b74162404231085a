"""Liberty reader"""

import re
from pathlib import Path

TOKEN = re.compile(r'\s*(?:(/\*.*?\*/)|("(?:[^"\\]|\\.)*")|(\\\n)|([{}();:,])|([^\s{}();:,"]+))', re.S)


class LibertyReadError(Exception):
    pass


class Group:
    def __init__(self, kind, names):
        self.kind, self.names = kind, names
        self.attributes = {}
        self.complex = {}
        self.groups = []

    @property
    def name(self):
        return self.names[0] if self.names else ""

    def children(self, kind, name=None):
        return [group for group in self.groups if group.kind == kind and (name is None or group.name == name)]

    def child(self, kind, name=None):
        found = self.children(kind, name)
        if len(found) != 1:
            raise LibertyReadError(f"{self.kind} {self.name}: {len(found)} {kind} groups named {name}")
        return found[0]

    def floats(self, key):
        if key not in self.complex:
            raise LibertyReadError(f"{self.kind} {self.name} has no {key}")
        values = []
        for text in self.complex[key]:
            values += [float(word) for word in text.split(",") if word.strip()]
        return values


def tokens(text):
    position = 0
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match or match.end() == position:
            if text[position:].strip() == "":
                return
            raise LibertyReadError(f"cannot read Liberty at character {position}")
        position = match.end()
        comment, string, _, mark, word = match.groups()
        if comment or (string is None and mark is None and word is None):
            continue
        if string is not None:
            yield ("string", string[1:-1])
        elif mark is not None:
            yield ("mark", mark)
        else:
            yield ("word", word)


def parse(text):
    items = list(tokens(text))
    position = 0

    def expect(mark):
        nonlocal position
        if position >= len(items) or items[position] != ("mark", mark):
            found = items[position][1] if position < len(items) else "the end"
            raise LibertyReadError(f"expected '{mark}', found '{found}'")
        position += 1

    def arguments():
        nonlocal position
        expect("(")
        values = []
        while position < len(items) and items[position] != ("mark", ")"):
            kind, value = items[position]
            if kind != "mark":
                values.append(value)
            elif value != ",":
                raise LibertyReadError(f"unexpected '{value}' in a list")
            position += 1
        expect(")")
        return values

    def group_body(group):
        nonlocal position
        while True:
            if position >= len(items):
                raise LibertyReadError(f"group {group.kind} {group.name} is not closed")
            if items[position] == ("mark", "}"):
                position += 1
                return group
            kind, key = items[position]
            if kind == "mark":
                raise LibertyReadError(f"unexpected '{key}' in {group.kind} {group.name}")
            position += 1
            if position < len(items) and items[position] == ("mark", ":"):
                position += 1
                if position >= len(items) or items[position][0] == "mark":
                    raise LibertyReadError(f"{key} has no value")
                group.attributes[key] = items[position][1]
                position += 1
                expect(";")
                continue
            values = arguments()
            if position < len(items) and items[position] == ("mark", "{"):
                position += 1
                group.groups.append(group_body(Group(key, values)))
            else:
                group.complex[key] = values
                if position < len(items) and items[position] == ("mark", ";"):
                    position += 1

    if not items or items[0][0] == "mark":
        raise LibertyReadError("no library group")
    kind = items[0][1]
    position = 1
    names = arguments()
    expect("{")
    library = group_body(Group(kind, names))
    if kind != "library":
        raise LibertyReadError(f"the file holds a {kind} group, not a library")
    if position != len(items):
        raise LibertyReadError("text after the library group")
    return library


def read(path):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise LibertyReadError(f"cannot read {path}: {error.strerror}")
    except UnicodeDecodeError:
        raise LibertyReadError(f"{path} is not a text file")
    try:
        return parse(text)
    except LibertyReadError as error:
        raise LibertyReadError(f"{path}: {error}")


def table_value(table, slew, load=None):
    """Bilinear interpolation of a one- or two-axis table."""
    import numpy
    first = table.floats("index_1")
    values = numpy.array(table.floats("values"))
    if "index_2" not in table.complex:
        if len(values) != len(first):
            raise LibertyReadError(f"{table.kind}: {len(values)} values for {len(first)} points")
        return float(numpy.interp(slew, first, values))
    second = table.floats("index_2")
    if len(values) != len(first) * len(second):
        raise LibertyReadError(f"{table.kind}: {len(values)} values for {len(first)} x {len(second)} points")
    grid = values.reshape(len(first), len(second))
    across = [numpy.interp(load, second, line) for line in grid]
    return float(numpy.interp(slew, first, across))
