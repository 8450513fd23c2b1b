# ---------------------------------------------------------------------------
# libread.py -- a small reader of Liberty timing libraries
# ---------------------------------------------------------------------------
from __future__ import annotations

import itertools
import math
import re
from dataclasses import dataclass, field
from pathlib import Path

SPACE = r'(?:[ \t\r\n\f\v]+|\\[ \t]*\r?\n|/\*.*?\*/)*'
WORD = r'[^ \t\r\n\f\v{}():;,"\\/]'
TOKEN = re.compile(
    SPACE
    + r'("[^"\\\n]*(?:\\.[^"\\\n]*)*"'
    + r'|[{}():;,]'
    + rf'|(?:{WORD}|/(?!\*)){WORD}*(?:/(?!\*){WORD}*)*'
    + r'|/\*|.|\Z)',
    re.S,
)
BAD_TOKENS = {'"': "unterminated string", "/*": "unterminated comment", "\\": "stray backslash"}
PUNCTUATION = frozenset('{}():;,')
CONTINUATION = re.compile(r'\\[ \t]*\r?\n')
UNIT = re.compile(r'^\s*([-+0-9.eE]*)\s*([kmunpf]?)(s|v|w|a|f|ohm)\s*$', re.I)
PREFIXES = {"": 1.0, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


class LibertyError(RuntimeError):
    pass


@dataclass(slots=True)
class Table:
    kind: str
    template: str
    indices: tuple[tuple[float, ...], ...]
    flat: tuple[float, ...]

    @property
    def index_1(self) -> tuple[float, ...]:
        return self.indices[0] if self.indices else ()

    @property
    def index_2(self) -> tuple[float, ...]:
        return self.indices[1] if len(self.indices) > 1 else ()

    @property
    def shape(self) -> tuple[int, ...]:
        return tuple(len(index) for index in self.indices)

    @property
    def middle(self) -> tuple[int, ...]:
        """Position of the middle entry, the lower one of an even index."""
        return tuple((len(index) - 1) // 2 for index in self.indices)

    @property
    def values(self) -> list[list[float]]:
        """Rows along index_1 for a 2-D table; one row otherwise."""
        width = len(self.indices[-1]) if len(self.indices) > 1 else len(self.flat)
        return [list(self.flat[k:k + width]) for k in range(0, len(self.flat), width)]

    def at(self, *position: int) -> float:
        if len(position) != len(self.indices):
            raise IndexError(f"{self.kind}: {len(position)} positions for {len(self.indices)} indices")
        offset = 0
        for where, index in zip(position, self.indices):
            if not 0 <= where < len(index):
                raise IndexError(f"{self.kind}: position {where} outside 0..{len(index) - 1}")
            offset = offset * len(index) + where
        return self.flat[offset] if self.indices else self.flat[0]


@dataclass(slots=True, eq=False)
class Group:
    kind: str
    names: tuple[str, ...]
    source: Source
    index: int
    attributes: dict[str, str] = field(default_factory=dict)
    complex: dict[str, list[tuple[str, ...]]] = field(default_factory=dict)
    groups: list[Group] = field(default_factory=list)
    table: Table | None = None

    @property
    def name(self) -> str:
        return self.names[0] if self.names else ""

    @property
    def line(self) -> int:
        return self.source.line(self.index)

    @property
    def where(self) -> str:
        return f"{self.source.path}:{self.line}"

    def children(self, kind: str) -> list[Group]:
        return [group for group in self.groups if group.kind == kind]

    def child(self, kind: str, name: str | None = None) -> Group | None:
        for group in self.groups:
            if group.kind == kind and (name is None or group.name == name):
                return group
        return None

    def get(self, attribute: str, default: str | None = None) -> str | None:
        return self.attributes.get(attribute, default)

    def number(self, attribute: str, default: float | None = None) -> float:
        text = self.attributes.get(attribute)
        if text is None:
            if default is None:
                raise LibertyError(f"{self.where}: {self.kind} {self.name} has no {attribute}")
            return default
        try:
            return float(text)
        except ValueError:
            raise LibertyError(f"{self.where}: {attribute} {text!r} is not a number") from None

    def lookup(self, kind: str) -> Table | None:
        group = self.child(kind)
        return group.table if group else None


@dataclass(eq=False)
class Library:
    path: Path
    root: Group
    cells: dict[str, Group] = field(init=False)

    def __post_init__(self):
        self.cells = {group.name: group for group in self.root.children("cell")}

    @property
    def name(self) -> str:
        return self.root.name

    def cell(self, name: str) -> Group:
        try:
            return self.cells[name]
        except KeyError:
            raise LibertyError(f"{self.path}: no cell {name}") from None

    def unit(self, attribute: str, default: str | None = None) -> float:
        """Size of a unit in seconds, volts, watts or amperes."""
        text = self.root.get(attribute, default)
        if text is None:
            raise LibertyError(f"{self.path}: no {attribute}")
        return scale(text, self.root, attribute)

    @property
    def time_unit(self) -> float:
        return self.unit("time_unit", "1ns")

    @property
    def voltage_unit(self) -> float:
        return self.unit("voltage_unit", "1V")

    @property
    def leakage_unit(self) -> float:
        return self.unit("leakage_power_unit")

    @property
    def capacitance_unit(self) -> float:
        entries = self.root.complex.get("capacitive_load_unit")
        if not entries or len(entries[0]) != 2:
            raise LibertyError(f"{self.path}: no capacitive_load_unit (value, unit)")
        value, unit = entries[0]
        return scale(f"{value}{unit}", self.root, "capacitive_load_unit")

    @property
    def energy_unit(self) -> float:
        """Internal power tables hold energy in capacitance times voltage squared."""
        return self.capacitance_unit * self.voltage_unit ** 2


def scale(text: str, group: Group, attribute: str) -> float:
    match = UNIT.match(text)
    try:
        size = float(match.group(1) or 1) if match else None
    except ValueError:
        size = None
    if size is None:
        raise LibertyError(f"{group.where}: {attribute} {text!r} is not a unit")
    return size * PREFIXES[match.group(2).lower()]


# Tokens and parsing

def unquote(text: str) -> str:
    if text.startswith('"'):
        return CONTINUATION.sub("", text[1:-1])
    return text


@dataclass(eq=False)
class Source:
    """A Liberty file's text, for the line of a token.

    Token offsets are found only when a line is first asked for: on the
    kit's library they take as long as the whole parse.
    """

    path: Path
    text: str
    offsets: list[int] | None = None

    def line(self, index: int) -> int:
        if self.offsets is None:
            self.offsets = [match.start(1) for match in TOKEN.finditer(self.text)]
        offset = self.offsets[min(index, len(self.offsets) - 1)]
        return self.text.count("\n", 0, offset) + 1


def parse(text: str, path: Path) -> Group:
    tokens = TOKEN.findall(text)
    while tokens and not tokens[-1]:
        tokens.pop()
    source = Source(path, text)
    tokens += ["", "", ""]

    def fail(message: str, index: int):
        raise LibertyError(f"{path}:{source.line(index)}: {message}")

    def shown(index: int) -> str:
        return repr(tokens[index]) if tokens[index] else "the end of the file"

    bad = BAD_TOKENS.keys() & set(tokens)
    if bad:
        index = min(tokens.index(token) for token in bad)
        fail(BAD_TOKENS[tokens[index]], index)

    last = len(tokens) - 3
    stack: list[Group] = []
    root = None
    closed = 0
    i = 0
    while i < last:
        name = tokens[i]
        if not stack and root is not None:
            fail(f"unbalanced braces: the library group ends here, before {shown(i)} "
                 f"on line {source.line(i)}", closed)
        if name == "}":
            if not stack:
                fail("unbalanced braces: '}' closes no group", i)
            stack.pop()
            closed = i
            i += 1
            continue
        if name in PUNCTUATION:
            fail(f"expected a name, found {shown(i)}", i)
        separator = tokens[i + 1]

        # simple attribute
        if separator == ":":
            j = i + 2
            if not tokens[j] or tokens[j] in PUNCTUATION:
                fail(f"no value for {name!r}", i)
            parts = [unquote(tokens[j])]
            j += 1
            while tokens[j] and tokens[j] not in PUNCTUATION and tokens[j + 1] not in (":", "("):
                parts.append(unquote(tokens[j]))
                j += 1
            if tokens[j] == ";":
                j += 1
            if not stack:
                fail("the file does not start with a library group", i)
            stack[-1].attributes[name] = parts[0] if len(parts) == 1 else " ".join(parts)
            i = j
            continue

        if separator != "(":
            fail(f"expected ':' or '(' after {name!r}, found {shown(i + 1)}", i + 1)
        arguments = []
        j = i + 2
        while tokens[j] != ")":
            token = tokens[j]
            if token == ",":
                j += 1
                continue
            if not token or token in PUNCTUATION:
                fail(f"unclosed argument list of {name!r}", i)
            arguments.append(unquote(token))
            j += 1
        j += 1

        # group
        if tokens[j] == "{":
            group = Group(name, tuple(arguments), source, i)
            if stack:
                stack[-1].groups.append(group)
            elif name == "library":
                root = group
            else:
                fail("the file does not start with a library group", i)
            stack.append(group)
            i = j + 1
            continue

        # complex attribute
        if tokens[j] == ";":
            j += 1
        if not stack:
            fail("the file does not start with a library group", i)
        stack[-1].complex.setdefault(name, []).append(tuple(arguments))
        i = j

    if stack:
        group = stack[-1]
        raise LibertyError(f"{group.where}: unbalanced braces: group {group.kind} "
                           f"({', '.join(group.names)}) is not closed by the end of the file")
    if root is None:
        fail("no library group", i)
    return root


# Tables

def numbers(text: str, group: Group, label: str) -> tuple[float, ...]:
    try:
        return tuple(map(float, text.replace(",", " ").split()))
    except ValueError:
        raise LibertyError(f"{group.where}: {label} {text!r} holds a value "
                           "that is not a number") from None


def build_tables(root: Group) -> None:
    templates = {group.name: group for group in root.groups if group.kind.endswith("_template")}
    stack = [root]
    while stack:
        group = stack.pop()
        stack.extend(group.groups)
        if "values" in group.complex:
            group.table = make_table(group, templates)


def make_table(group: Group, templates: dict[str, Group]) -> Table:
    template = templates.get(group.name)
    indices = []
    for n in range(1, 4):
        key = f"index_{n}"
        entries = group.complex.get(key) or (template.complex.get(key) if template else None)
        if not entries:
            break
        index = numbers(",".join(entries[-1]), group, f"{group.kind} {key}")
        if not index:
            raise LibertyError(f"{group.where}: {group.kind} has an empty {key}")
        indices.append(index)

    rows = [numbers(text, group, f"{group.kind} values") for text in group.complex["values"][-1]]
    flat = tuple(itertools.chain.from_iterable(rows))
    sizes = [len(index) for index in indices]
    fits = len(flat) == math.prod(sizes) and (
        len(rows) == 1
        or (len(sizes) > 1 and len(rows) == math.prod(sizes[:-1])
            and all(len(row) == sizes[-1] for row in rows)))
    if not fits:
        shape = " x ".join(str(size) for size in sizes) or "1 (scalar)"
        counts = ", ".join(str(len(row)) for row in rows)
        raise LibertyError(f"{group.where}: {group.kind} has {len(flat)} values in rows of "
                           f"{counts}; its indices need {shape}")
    return Table(group.kind, group.name, tuple(indices), flat)


def read(path: str | Path) -> Library:
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise LibertyError(f"{path}: no such Liberty file") from None
    except (OSError, UnicodeDecodeError) as error:
        raise LibertyError(f"{path}: cannot read: {error}") from None

    root = parse(text, path)
    build_tables(root)
    return Library(path, root)
