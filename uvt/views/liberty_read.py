"""A small Liberty reader: groups, simple and complex attributes; enough to pull tables out of
our files and the kit's (one cell at a time, so a 12 MB kit file is not parsed whole)."""
import re
from dataclasses import dataclass, field
from pathlib import Path

TOKEN = re.compile(r'\s*(?:(/\*.*?\*/)|("(?:[^"\\]|\\.)*")|([{}();:,])|(\\\n)|([^\s{}();:,"]+))', re.S)


@dataclass
class Group:
    kind: str
    args: list
    attrs: dict = field(default_factory=dict)      # name -> value or list of args
    groups: list = field(default_factory=list)

    def find(self, kind, arg=None):
        return [g for g in self.groups if g.kind == kind and (arg is None or (g.args and g.args[0] == arg))]

    def table(self, kind):
        """(index_1, index_2, rows) of a table subgroup, or None."""
        tabs = self.find(kind)
        if not tabs:
            return None
        t = tabs[0]
        nums = lambda s: [float(v) for v in s.replace("\\", "").split(",") if v.strip()]  # noqa: E731
        rows = [nums(r) for r in t.attrs["values"]]
        return nums(t.attrs["index_1"][0]), nums(t.attrs["index_2"][0]), rows


def _tokens(text):
    for m in TOKEN.finditer(text):
        comment, string, punct, cont, word = m.groups()
        if comment or cont:
            continue
        if string is not None:
            yield string[1:-1]
        elif punct:
            yield punct
        elif word:
            yield word


def _args(toks, p):
    """Arguments from toks[p] up to the closing ')': (args, index of the ')')."""
    args = []
    while toks[p] != ")":
        if toks[p] != ",":
            args.append(toks[p])
        p += 1
    return args, p


def _parse_top(toks):
    """Top-level groups of a token list (each: kind ( args ) { attributes and groups })."""
    text_groups = []
    pos = 0

    def parse_group(start):
        # toks[start] is kind, then '(' args ')' '{'
        kind = toks[start]
        args, p = _args(toks, start + 2)
        p += 2  # ')' '{'
        g = Group(kind, args)
        while toks[p] != "}":
            name = toks[p]
            if toks[p + 1] == ":":
                g.attrs[name] = toks[p + 2]
                p += 3
                if toks[p] == ";":
                    p += 1
            elif toks[p + 1] == "(":
                args2, q = _args(toks, p + 2)
                if q + 1 < len(toks) and toks[q + 1] == "{":
                    sub, p = parse_group(p)
                    g.groups.append(sub)
                else:
                    g.attrs[name] = args2
                    p = q + 1
                    if p < len(toks) and toks[p] == ";":
                        p += 1
            else:
                p += 1
        return g, p + 1

    while pos < len(toks):
        g, pos = parse_group(pos)
        text_groups.append(g)
    return text_groups


def cell_block(path, cell):
    """The text of `cell ("name") { ... }` in a Liberty file, found without parsing the rest."""
    text = Path(path).read_text()
    m = re.search(rf'cell\s*\(\s*"?{re.escape(cell)}"?\s*\)\s*{{', text)
    if not m:
        raise KeyError(f"{path}: no cell {cell}")
    depth, i = 0, m.end() - 1
    while True:
        if text[i] == "{":
            depth += 1
        elif text[i] == "}":
            depth -= 1
            if depth == 0:
                return text[m.start():i + 1]
        i += 1


def read_cell(path, cell):
    return _parse_top(list(_tokens(cell_block(path, cell))))[0]


def read_library(path):
    return _parse_top(list(_tokens(Path(path).read_text())))[0]
