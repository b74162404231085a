"""SG13G2 DRC deck reader."""

import json
import os
import re
import sys
from pathlib import Path

from colser.layout.rules import RULES

TOLERANCE = 1e-6
MAIN_DECK = "ihp-sg13g2.drc"
MAXIMAL_DECK = "rule_decks/sg13g2_maximal.drc"
RULE_JSON = "rule_decks/sg13g2_tech_default.json"

INCLUDE = re.compile(r"^#\s*%include\s+(\S+)\s*$", re.MULTILINE)
RULE_READ = re.compile(r"drc_rules\[\s*(['\"])(.*?)\1\s*\]")
VALUE_LINE = re.compile(r"^\s*(\w+_value)\s*=.*drc_rules")
VALUE_READ = re.compile(r"^\s*(\w+_value)\s*=\s*drc_rules\[\s*(['\"])(.*?)\2\s*\]\.to_([fi])\s*$")
OUTPUT_CALL = re.compile(r"\.output\(")
TEMPLATE_FIELD = re.compile(r"#\{(\w+)\}")
LOOP_HEADER = re.compile(
    r"^\s*(?P<receiver>\S.*?)\.(?P<method>each_with_index|each)\s+do\s*\|(?P<params>[^|]*)\|\s*$")
METHOD_HEADER = re.compile(r"^\s*def\s")
LAMBDA_START = re.compile(r"^\s*->\s*(\([^)]*\))?\s*do\s*$")
LAMBDA_END = re.compile(r"^\s*end\.\(\)")
DESCRIPTION_VALUE = re.compile(r"=\s*(\d+(?:\.\d+)?)\s*$")
UNIT = re.compile(r"\.um2?\b")
NUMBER = re.compile(r"(?<![\w.])\d+(?:\.\d+)?(?![\w])")
DUP_NAME = re.compile(r"\b(\w+)\.dup\b")
IDENTIFIER = re.compile(r"\b[A-Za-z_]\w*\b")
CLOSERS = ("]", "}")


class DeckError(Exception):
    pass


class GarbledRule(DeckError):
    """A maximal deck rule whose description and code disagree."""

    def __init__(self, rule, message):
        super().__init__(message)
        self.rule = rule


class DeckValues(dict):
    """Rule values by name, with garbled rules left out and listed in garbled."""

    def __init__(self):
        super().__init__()
        self.garbled = {}


class Name:
    """A bare Ruby identifier inside a literal."""

    def __init__(self, text):
        self.text = text


def default_folder():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise DeckError("PDK_ROOT is not set, so the kit's DRC deck cannot be found")
    return Path(root) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "drc"


def read_text(path):
    if not path.is_file():
        raise DeckError(f"deck file not found: {path}")
    try:
        return path.read_text(encoding="utf-8")
    except (OSError, UnicodeDecodeError) as error:
        raise DeckError(f"cannot read {path}: {error}") from error


def line_of(text, offset):
    return text.count("\n", 0, offset) + 1


def blank_comments(text):
    """Blank out whole-line comments, keeping offsets and line numbers."""
    lines = []
    for line in text.split("\n"):
        stripped = line.lstrip()
        if stripped.startswith("#") and not stripped.startswith("#{"):
            line = " " * len(line)
        lines.append(line)
    return "\n".join(lines)


def format_values(values):
    return ", ".join(f"{value:g}" for value in sorted(values))


# Ruby call arguments

def skip_string(text, position):
    quote = text[position]
    position += 1
    while position < len(text):
        if text[position] == "\\":
            position += 2
            continue
        if text[position] == quote:
            return position + 1
        position += 1
    raise ValueError("unterminated string")


def call_end(text, open_paren):
    """Offset just past the parenthesis that closes the one at open_paren."""
    depth = 0
    position = open_paren
    while position < len(text):
        char = text[position]
        if char in "'\"":
            position = skip_string(text, position)
            continue
        if char in "([{":
            depth += 1
        elif char in ")]}":
            depth -= 1
            if depth == 0:
                return position + 1
        position += 1
    raise ValueError("unbalanced parentheses")


def split_arguments(inner):
    parts = []
    depth = 0
    start = 0
    position = 0
    while position < len(inner):
        char = inner[position]
        if char in "'\"":
            position = skip_string(inner, position)
            continue
        if char in "([{":
            depth += 1
        elif char in ")]}":
            depth -= 1
        elif char == "," and depth == 0:
            parts.append(inner[start:position].strip())
            start = position + 1
        position += 1
    parts.append(inner[start:].strip())
    return [part for part in parts if part]


def string_literal(argument):
    if len(argument) >= 2 and argument[0] in "'\"" and argument[-1] == argument[0]:
        return argument[1:-1]
    return None


def output_calls(text, where):
    """Yield (start, end, name, description) for every .output( call."""
    for match in OUTPUT_CALL.finditer(text):
        open_paren = match.end() - 1
        line = line_of(text, match.start())
        try:
            end = call_end(text, open_paren)
        except ValueError as error:
            raise DeckError(f"{where}:{line}: cannot parse .output call ({error})") from error
        arguments = split_arguments(text[open_paren + 1:end - 1])
        name = string_literal(arguments[0]) if arguments else None
        if name is None:
            raise DeckError(f"{where}:{line}: .output call without a literal rule name")
        description = string_literal(arguments[1]) if len(arguments) > 1 else None
        yield match.start(), end, name, description


# Ruby literals for loop ranges

def literal_tokens(text):
    pattern = re.compile(
        r"\s+|#[^{][^\n]*|%w\[[^\]]*\]|'(?:[^'\\]|\\.)*'|\"(?:[^\"\\]|\\.)*\"|=>|[\[\]{},]"
        r"|-?\d+(?:\.\d+)?|[A-Za-z_][\w.]*|.")
    for match in pattern.finditer(text):
        token = match.group(0)
        if token.isspace() or (token.startswith("#") and len(token) > 1):
            continue
        yield token


def parse_literal(tokens, position=0):
    """Parse one Ruby literal from tokens, returning (value, next position)."""
    token = tokens[position]
    position += 1
    if token.startswith("%w["):
        return token[3:-1].split(), position
    if token[0] in "'\"":
        return token[1:-1], position
    if re.fullmatch(r"-?\d+", token):
        return int(token), position
    if re.fullmatch(r"-?\d+\.\d+", token):
        return float(token), position
    if re.fullmatch(r"[A-Za-z_][\w.]*", token):
        return Name(token), position
    if token not in ("[", "{"):
        raise ValueError(f"unexpected {token!r}")
    closer = CLOSERS[token == "{"]
    items = []
    pairs = {}
    while tokens[position] != closer:
        item, position = parse_literal(tokens, position)
        if token == "{":
            if tokens[position] != "=>":
                raise ValueError("hash without =>")
            pairs[item], position = parse_literal(tokens, position + 1)
        else:
            items.append(item)
        if tokens[position] == ",":
            position += 1
        elif tokens[position] != closer:
            raise ValueError(f"unexpected {tokens[position]!r} in literal")
    return (pairs if token == "{" else items), position + 1


def assigned_literal(variable, lines, before, where):
    """The literal last assigned to variable above line index before."""
    pattern = re.compile(rf"^\s*{re.escape(variable)}\s*=\s*(.*)$")
    for index in range(before - 1, -1, -1):
        match = pattern.match(lines[index])
        if not match:
            continue
        text = "\n".join([match.group(1)] + lines[index + 1:index + 200])
        try:
            return parse_literal(list(literal_tokens(text)))[0]
        except (ValueError, IndexError) as error:
            raise DeckError(f"{where}:{index + 1}: cannot read {variable} ({error})") from error
    raise DeckError(f"{where}:{before + 1}: no assignment of {variable} found")


def split_params(text):
    params = []
    depth = 0
    current = ""
    for char in text:
        if char == "(":
            depth += 1
        elif char == ")":
            depth -= 1
        if char == "," and depth == 0:
            params.append(current.strip())
            current = ""
        else:
            current += char
    params.append(current.strip())
    return params


def enclosing_loop(lines, index):
    """Line index and match of the loop around line index, or None."""
    threshold = len(lines[index]) - len(lines[index].lstrip())
    for row in range(index - 1, -1, -1):
        line = lines[row]
        if not line.strip():
            continue
        indent = len(line) - len(line.lstrip())
        if indent >= threshold:
            continue
        threshold = indent
        if METHOD_HEADER.match(line):
            return None
        match = LOOP_HEADER.match(line)
        if match:
            return row, match
    return None


def loop_elements(receiver, lines, row, where):
    zipped = re.fullmatch(r"(\w+)\.zip\((.*)\)", receiver)
    if zipped:
        columns = [zipped.group(1)] + [name.strip() for name in zipped.group(2).split(",")]
        lists = [assigned_literal(name, lines, row, where) for name in columns]
        if not all(isinstance(column, list) for column in lists):
            raise DeckError(f"{where}:{row + 1}: zip over something that is not a list")
        return [tuple(column[i] if i < len(column) else None for column in lists)
                for i in range(len(lists[0]))]
    if not re.fullmatch(r"\w+", receiver):
        raise DeckError(f"{where}:{row + 1}: cannot follow loop over {receiver}")
    value = assigned_literal(receiver, lines, row, where)
    if isinstance(value, dict):
        return list(value.items())
    if isinstance(value, list):
        return value
    raise DeckError(f"{where}:{row + 1}: loop over {receiver}, which is not a list or hash")


def loop_field_values(field, lines, output_row, where):
    """Per-iteration values of a #{field} in an output name, or None."""
    found = enclosing_loop(lines, output_row)
    if found is None:
        return None
    row, header = found
    elements = loop_elements(header["receiver"].strip(), lines, row, where)
    params = split_params(header["params"])
    index_name = params.pop() if header["method"] == "each_with_index" else None
    if len(params) == 1 and params[0].startswith("("):
        params = split_params(params[0][1:-1])
    count = len(elements)

    # Bind block parameters
    if field == index_name:
        return list(range(count))
    if field in params:
        position = params.index(field)
        if len(params) == 1:
            return list(elements)
        return [element[position] for element in elements]

    # Follow an assignment in the loop body
    pattern = re.compile(rf"^\s*{re.escape(field)}\s*=\s*(.+?)\s*$")
    for body_row in range(row + 1, output_row):
        match = pattern.match(lines[body_row])
        if not match or index_name is None:
            continue
        expression = match.group(1)
        offset = re.fullmatch(rf"{index_name}\s*\+\s*(\w+)|(\w+)\s*\+\s*{index_name}", expression)
        if offset:
            start = offset.group(1) or offset.group(2)
            if not start.isdigit():
                start = assigned_literal(start, lines, row, where)
            if not isinstance(start, int):
                raise DeckError(f"{where}:{body_row + 1}: loop start {start!r} is not an integer")
            return [int(start) + i for i in range(count)]
        lookup = re.fullmatch(rf"(\w+)\[{index_name}\]", expression)
        if lookup:
            items = assigned_literal(lookup.group(1), lines, row, where)
            if not isinstance(items, list) or len(items) < count:
                raise DeckError(f"{where}:{body_row + 1}: {lookup.group(1)} is shorter than the loop")
            return items[:count]
        raise DeckError(f"{where}:{body_row + 1}: cannot evaluate {field} = {expression}")
    return None


def expand_name(template, text, offset, where):
    """Expand #{...} fields in an output name, or None when they cannot be."""
    fields = sorted(set(TEMPLATE_FIELD.findall(template)))
    if not fields:
        return [template]
    lines = text.split("\n")
    output_row = line_of(text, offset) - 1
    columns = {}
    for field in fields:
        values = loop_field_values(field, lines, output_row, where)
        if values is None:
            return None
        if not all(isinstance(value, (str, int)) for value in values):
            raise DeckError(f"{where}:{output_row + 1}: {field} in {template} is not a name or number")
        columns[field] = values
    count = min(len(values) for values in columns.values())
    return [TEMPLATE_FIELD.sub(lambda match: str(columns[match.group(1)][i]), template)
            for i in range(count)]


# Rule value JSON

def read_rule_json(folder):
    path = folder / RULE_JSON
    try:
        data = json.loads(read_text(path))
    except json.JSONDecodeError as error:
        raise DeckError(f"{path} is not valid JSON: {error}") from error
    rules = data.get("drc_rules") if isinstance(data, dict) else None
    if not isinstance(rules, dict) or not rules:
        raise DeckError(f"{path} has no drc_rules table")
    return rules


def json_number(rules, key, conversion, where):
    raw = rules[key]
    if isinstance(raw, bool) or not isinstance(raw, (int, float)):
        raise DeckError(f"{where}: drc_rules['{key}'] is {raw!r}, not a number")
    return float(int(raw)) if conversion == "i" else float(raw)


# Main deck

def included_files(folder):
    main = folder / MAIN_DECK
    text = read_text(main)
    names = INCLUDE.findall(text)
    if not names:
        raise DeckError(f"{main} includes no rule files")
    return [folder / name for name in names]


def check_reads(text, start, end, rules, where, rule):
    for match in RULE_READ.finditer(text, start, end):
        key = match.group(2)
        if key not in rules:
            subject = f"rule {rule} reads" if rule else "reads"
            raise DeckError(f"{where}:{line_of(text, match.start())}: {subject} "
                            f"drc_rules['{key}'], which is not in {RULE_JSON}")


def block_value(text, start, end, rules, where, name, description):
    """Value of the *_value read nearest above the output, None if the block reads none."""
    reads = []
    for row, line in enumerate(text[start:end].split("\n")):
        if not VALUE_LINE.match(line):
            continue
        match = VALUE_READ.match(line)
        line_number = line_of(text, start) + row
        if not match:
            raise DeckError(f"{where}:{line_number}: rule {name} has a value line that cannot be parsed")
        reads.append((match.group(1), match.group(3), match.group(4), line_number))
    # Take the last *_value read, since widths and run lengths go to *_width and *_length.
    # A description that prints a *_value must print that same one.
    used = set(re.findall(r"#\{(\w+_value)\}", description or ""))
    if not reads:
        if used or RULE_READ.search(text, start, end):
            raise DeckError(f"{where}:{line_of(text, end)}: rule {name} uses a rule value "
                            "that is not read into a *_value variable in its block")
        return None
    variable, key, conversion, line_number = reads[-1]
    if used and variable not in used:
        raise DeckError(f"{where}:{line_number}: rule {name} checks {variable} "
                        f"but reports {', '.join(sorted(used))}")
    return json_number(rules, key, conversion, f"{where}:{line_number} rule {name}")


def main_values(folder, rules):
    """Rule values of the main deck and the files it includes."""
    values = {}
    for path in included_files(folder):
        where = str(path.relative_to(folder))
        text = blank_comments(read_text(path))
        previous_end = 0
        for start, end, template, description in output_calls(text, where):
            names = expand_name(template, text, start, where)
            check_reads(text, previous_end, start, rules, where, template)
            value = block_value(text, previous_end, start, rules, where, template, description)
            if names is None:
                # Keep a name built from a method argument as written, since only the caller supplies it.
                if value is not None:
                    raise DeckError(f"{where}:{line_of(text, start)}: cannot expand rule name {template}")
                names = [template]
            for name in names:
                values.setdefault(name, set())
                if value is not None:
                    values[name].add(round(value, 9))
            previous_end = end
        check_reads(text, previous_end, len(text), rules, where, None)
    if not values:
        raise DeckError(f"no rule found in {folder / MAIN_DECK} or its includes")
    return values


# Maximal deck

def code_numbers(code):
    """Numbers that carry a unit in code with its strings blanked."""
    numbers = []
    for match in UNIT.finditer(code):
        before = code[:match.start()]
        literal = re.search(r"(?<![\w.])(\d+(?:\.\d+)?)$", before)
        if literal:
            numbers.append(float(literal.group(1)))
        elif before.endswith(")"):
            depth = 0
            for position in range(len(before) - 1, -1, -1):
                if before[position] == ")":
                    depth += 1
                elif before[position] == "(":
                    depth -= 1
                    if depth == 0:
                        numbers.extend(float(number) for number in NUMBER.findall(before[position:]))
                        break
    return numbers


def blank_strings(text):
    result = []
    position = 0
    while position < len(text):
        if text[position] in "'\"":
            end = skip_string(text, position)
            result.append(" " * (end - position))
            position = end
        else:
            result.append(text[position])
            position += 1
    return "".join(result)


def definitions(lines, before):
    """Top-level NAME = expression lines above line index before."""
    found = {}
    for row in range(before):
        match = re.match(r"^(\w+)\s*=\s*(.+)$", lines[row])
        if match:
            found[match.group(1)] = match.group(2)
    return found


def lambda_code(body, lines, start_row):
    """Code whose literals set the rule, following NAME.dup back to where NAME is made."""
    code = blank_strings(body)
    if code_numbers(code):
        return code
    known = definitions(lines, start_row)
    roots = DUP_NAME.findall(code)
    names = list(roots)
    seen = set()

    # Follow NAME_tmp layers until a literal appears
    for _ in range(12):
        layer = [known[name] for name in dict.fromkeys(names) if name in known and name not in seen]
        seen.update(names)
        if not layer:
            break
        code += "\n" + "\n".join(blank_strings(line) for line in layer)
        if code_numbers(code):
            break
        names = [name for line in layer for name in IDENTIFIER.findall(line)
                 if any(name == root or name.startswith(root + "_") for root in roots)]
    return code


def lambda_blocks(text, where):
    """Yield (first row, last row, body, tail) for each -> do ... end.() block."""
    lines = text.split("\n")
    row = 0
    while row < len(lines):
        if not LAMBDA_START.match(lines[row]):
            row += 1
            continue
        for last in range(row + 1, len(lines)):
            if LAMBDA_END.match(lines[last]):
                break
        else:
            raise DeckError(f"{where}:{row + 1}: rule block without end.()")
        yield row, last, "\n".join(lines[row + 1:last]), lines[last]
        row = last + 1


def maximal_rule_value(name, description, code, where):
    if description is None:
        raise DeckError(f"{where}: rule {name} has no description")
    stated = DESCRIPTION_VALUE.search(description)
    if not stated:
        return None
    value = float(stated.group(1))
    numbers = code_numbers(code)
    if any(abs(number - value) <= TOLERANCE for number in numbers):
        return value

    # Accept a zero with no literal, since a zero rule such as M1.c is a plain boolean check
    if value == 0 and not numbers:
        return value
    uses = format_values(set(numbers)) if numbers else "no literal"
    raise GarbledRule(name, f"{where}: rule {name} is garbled, its description says = {stated.group(1)} "
                    f"but its code uses {uses}")


def maximal_values(folder):
    """Rule values written as literals in the maximal deck."""
    path = folder / MAXIMAL_DECK
    where = MAXIMAL_DECK
    text = blank_comments(read_text(path))
    lines = text.split("\n")
    values = DeckValues()
    covered = set()
    for first, last, body, tail in lambda_blocks(text, where):
        covered.update(range(first, last + 1))
        block = body + "\n" + tail
        code = lambda_code(body, lines, first)
        calls = list(output_calls(block, f"{where}:{first + 1}"))
        if not calls:
            raise DeckError(f"{where}:{first + 1}: rule block without an output")
        for _, _, name, description in calls:
            try:
                value = maximal_rule_value(name, description, code, f"{where}:{first + 1}")
            except GarbledRule as error:
                values.garbled.setdefault(error.rule, str(error))
                continue
            values.setdefault(name, set())
            if value is not None:
                values[name].add(round(value, 9))

    # Refuse outputs outside the blocks
    for start, _, name, _ in output_calls(text, where):
        row = line_of(text, start) - 1
        if row not in covered:
            raise DeckError(f"{where}:{row + 1}: output of {name} outside a -> do ... end.() block")
    if not values and not values.garbled:
        raise DeckError(f"no rule found in {path}")
    return values


# Public entry points

def deck_values(folder=None, rules=None):
    """Every rule the deck outputs, with the set of values it checks (empty if none).

    A garbled rule raises DeckError. With rules given, only garbled rules among
    them raise, and the others are left out of the result and listed in its
    garbled attribute.
    """
    folder = Path(folder) if folder is not None else default_folder()
    if not folder.is_dir():
        raise DeckError(f"deck folder not found: {folder}")
    rule_json = read_rule_json(folder)
    values = DeckValues()
    values.update(main_values(folder, rule_json))
    maximal = maximal_values(folder)
    for name, found in maximal.items():
        values.setdefault(name, set()).update(found)

    # Raise for garbled rules asked for
    wanted = None if rules is None else set(rules)
    fatal = [message for name, message in maximal.garbled.items() if wanted is None or name in wanted]
    if fatal:
        raise DeckError("\n".join(fatal))

    # Set the other garbled rules aside
    for name, message in maximal.garbled.items():
        values.pop(name, None)
        values.garbled[name] = message
    return values


def check(table, values):
    """Rows of (rule, table value, deck values or None, status)."""
    rows = []
    for rule, expected in table.items():
        found = values.get(rule)
        if not found:
            status = "MISSING"
        elif all(abs(value - expected) <= TOLERANCE for value in found):
            status = "ok"
        else:
            status = "MISMATCH"
        rows.append((rule, expected, found, status))
    return rows


def problem_line(rule, expected, found):
    if found is None:
        return f"{rule}: table {expected:g}, rule missing from the deck"
    if not found:
        return f"{rule}: table {expected:g}, the deck checks it without a value"
    return f"{rule}: table {expected:g}, deck {format_values(found)}"


def compare(table, folder=None):
    values = deck_values(folder, table)
    return [problem_line(rule, expected, found)
            for rule, expected, found, status in check(table, values) if status != "ok"]


def main(arguments=None):
    arguments = sys.argv[1:] if arguments is None else arguments
    try:
        folder = Path(arguments[0]) if arguments else default_folder()
        print(f"reading deck under {folder}")
        values = deck_values(folder, RULES)
    except DeckError as error:
        print(f"deck error: {error}")
        return 1
    print(f"deck outputs {len(values)} rules with a readable value or none")
    for message in values.garbled.values():
        print(f"note, outside the table: {message}")

    # Print one line per table rule
    rows = check(RULES, values)
    for rule, expected, found, status in rows:
        if found is None:
            shown = "-"
        elif not found:
            shown = "no value"
        else:
            shown = format_values(found)
        print(f"{rule:<8} {expected:>8g} {shown:>10}  {status}")

    # Summarize
    counts = {status: sum(1 for row in rows if row[3] == status) for status in ("ok", "MISMATCH", "MISSING")}
    print(f"{len(rows)} table rules: {counts['ok']} ok, {counts['MISMATCH']} MISMATCH, "
          f"{counts['MISSING']} MISSING")
    return 0 if counts["ok"] == len(rows) else 1


if __name__ == "__main__":
    sys.exit(main())
