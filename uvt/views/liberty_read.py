"""A small Liberty reader: groups, simple and complex attributes; enough to pull tables out of
our files and the kit's (one cell at a time, so a 12 MB kit file is not parsed whole).

It reads strictly: a character no token starts with, a word followed by neither ':' nor '(',
a file that ends inside a group (truncated), or a table value that is not a number is a
LibertyError naming the file, the group and the attribute. Nothing is skipped or guessed.
"""
import re
from dataclasses import dataclass, field
from pathlib import Path

TOKEN = re.compile(r'\s*(?:(/\*.*?\*/)|("(?:[^"\\]|\\.)*")|([{}();:,])|(\\\n)|([^\s{}();:,"]+))', re.S)
PUNCT = set("{}();:,")


class LibertyError(ValueError):
    """A Liberty file that does not read: the message names the file, group and attribute."""


@dataclass
class Group:
    kind: str
    args: list
    attrs: dict = field(default_factory=dict)      # name -> value or list of args
    groups: list = field(default_factory=list)
    source: str = ""                               # file and group path, for error messages

    def find(self, kind, arg=None):
        return [g for g in self.groups if g.kind == kind and (arg is None or (g.args and g.args[0] == arg))]

    def table(self, kind):
        """(index_1, index_2, rows) of a table subgroup, or None when the group has no such
        table; LibertyError when the table lacks an index or its values, a value is not a
        number, or the rows do not fit the indices."""
        tabs = self.find(kind)
        if not tabs:
            return None
        t = tabs[0]
        where = t.source
        for name in ("index_1", "index_2", "values"):
            if name not in t.attrs or not isinstance(t.attrs[name], list) or not t.attrs[name]:
                raise LibertyError(f"{where}: no {name} (table() reads tables of two indices)")
        i1 = _numbers(t.attrs["index_1"][0], where, "index_1")
        i2 = _numbers(t.attrs["index_2"][0], where, "index_2")
        rows = [_numbers(r, where, "values") for r in t.attrs["values"]]
        if len(rows) != len(i1) or any(len(r) != len(i2) for r in rows):
            raise LibertyError(f"{where}: values are {len(rows)} rows of "
                               f"{sorted({len(r) for r in rows})}, not {len(i1)} x {len(i2)}")
        return i1, i2, rows


def _numbers(text, where, attr):
    """The comma-separated numbers of one table string."""
    out = []
    for v in text.replace("\\", "").split(","):
        if not v.strip():
            continue
        try:
            out.append(float(v))
        except ValueError:
            raise LibertyError(f"{where}: {attr} value '{v.strip()}' is not a number") from None
    if not out:
        raise LibertyError(f"{where}: {attr} holds no number")
    return out


def _tokens(text, source):
    """The tokens of a Liberty text (strings unquoted, comments and line continuations left
    out); LibertyError at a character no token starts with (an unterminated string)."""
    pos, out = 0, []
    while pos < len(text):
        m = TOKEN.match(text, pos)
        if m is None or m.end() == pos:
            if not text[pos:].strip():
                break
            line = text.count("\n", 0, pos) + 1
            raise LibertyError(f"{source}: line {line}: cannot read from "
                               f"'{text[pos:pos + 20].strip()}'")
        comment, string, punct, cont, word = m.groups()
        if string is not None:
            out.append(string[1:-1])
        elif punct:
            out.append(punct)
        elif word:
            out.append(word)
        pos = m.end()
    return out


class _Parser:
    """Recursive reader of a token list; every step checks that the list has not ended."""

    def __init__(self, toks, source):
        self.toks, self.source, self.p = toks, source, 0

    def tok(self, where, k=0):
        if self.p + k >= len(self.toks):
            raise LibertyError(f"{where}: the file ends inside it (truncated?)")
        return self.toks[self.p + k]

    def expect(self, want, where):
        got = self.tok(where)
        if got != want:
            raise LibertyError(f"{where}: expected '{want}', found '{got}'")
        self.p += 1

    def args(self, where):
        """Arguments up to the closing ')' (which is consumed)."""
        out = []
        while self.tok(where) != ")":
            t = self.tok(where)
            if t in PUNCT - {","}:
                raise LibertyError(f"{where}: '{t}' inside an argument list")
            if t != ",":
                out.append(t)
            self.p += 1
        self.p += 1
        return out

    def group(self, parent):
        kind = self.tok(parent)
        self.p += 1
        self.expect("(", f"{parent} {kind}")
        args = self.args(f"{parent} {kind}(")
        where = f"{parent} > {kind}({', '.join(args)})"
        self.expect("{", where)
        g = Group(kind, args, source=where)
        while self.tok(where) != "}":
            self.member(g, where)
        self.p += 1
        return g

    def member(self, g, where):
        """One simple attribute, complex attribute or subgroup of `g`."""
        name, nxt = self.tok(where), self.tok(where, 1)
        if name in PUNCT:
            raise LibertyError(f"{where}: unexpected '{name}'")
        if nxt == ":":
            value = self.tok(f"{where}: attribute {name}", 2)
            if value in PUNCT:
                raise LibertyError(f"{where}: attribute {name} has no value (found '{value}')")
            g.attrs[name] = value
            self.p += 3
        elif nxt == "(":
            start = self.p
            self.p += 2
            args = self.args(f"{where}: {name}(")
            if self.p < len(self.toks) and self.toks[self.p] == "{":
                self.p = start
                g.groups.append(self.group(where))
                return
            g.attrs[name] = args
        else:
            raise LibertyError(f"{where}: cannot read '{name}' (followed by '{nxt}', not ':' or '(')")
        if self.p < len(self.toks) and self.toks[self.p] == ";":
            self.p += 1


def _parse_top(toks, source="<text>"):
    """Top-level groups of a token list (each: kind ( args ) { attributes and groups })."""
    parser, out = _Parser(toks, source), []
    while parser.p < len(toks):
        out.append(parser.group(source))
    if not out:
        raise LibertyError(f"{source}: no group")
    return out


def _text(path):
    path = Path(path)
    if not path.exists():
        raise LibertyError(f"{path}: Liberty file not found")
    return path.read_text()


def cell_block(path, cell):
    """The text of `cell ("name") { ... }` in a Liberty file, found without parsing the rest;
    LibertyError when the file has no such cell or ends before the cell's closing brace."""
    text = _text(path)
    m = re.search(rf'cell\s*\(\s*"?{re.escape(cell)}"?\s*\)\s*{{', text)
    if not m:
        raise LibertyError(f"{path}: no cell {cell}")
    depth = 0
    for i in range(m.end() - 1, len(text)):
        if text[i] == "{":
            depth += 1
        elif text[i] == "}":
            depth -= 1
            if depth == 0:
                return text[m.start():i + 1]
    raise LibertyError(f"{path}: cell {cell}: the file ends inside it (truncated?)")


def read_cell(path, cell):
    return _parse_top(_tokens(cell_block(path, cell), path), str(path))[0]


def read_library(path):
    return _parse_top(_tokens(_text(path), path), str(path))[0]
