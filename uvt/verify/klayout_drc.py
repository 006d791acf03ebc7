"""The kit's KLayout DRC deck (sky130A_mr.drc) with feol, beol and offgrid on, one thread unless
asked for more (the deck's own default is four, too many when checks run side by side).

A run is judged on its exit status and its report together: the deck, when it aborts, exits
non-zero and can leave a well-formed .lyrdb that lists only the rules it reached, with no item
in them. So a run passes only when klayout exited 0, the report parses, its <categories> are
exactly the rules the deck outputs for the groups we switch on, and no item fired. The expected
rule list is read from the deck itself (`deck_rules`): every `.output("name", ...)` the deck
reaches with the options below, following its `if`/`else`/`end` blocks, so a new kit release
brings its own list. A condition the table below does not know, around an output, is an error:
the list could not be told, and a check that cannot tell what should run fails.
"""
import re
import subprocess
import xml.etree.ElementTree as ET
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

from . import HUNG_TOOL_S, KLAYOUT_DECK, ToolError

# The deck variables we pass (-rd name=value); thr is added per run. seal and floating_met stay
# off for cells and blocks (no seal ring; floating metal is not a cell rule).
DECK_OPTIONS = {"feol": "1", "beol": "1", "offgrid": "1"}
# The value of each `if` condition of the deck under DECK_OPTIONS: the three groups on, seal
# and floating-metal off (not passed), SRAM_EXCLUDE at the deck's default (true), and
# `backend_flow = AL`, a Ruby assignment of AL (true) that is always taken.
DECK_CONDITIONS = {"FEOL": True, "BEOL": True, "OFFGRID": True, "SEAL": False,
                   "FLOATING_MET": False, "SRAM_EXCLUDE": True, "backend_flow = AL": True}
# Ruby keywords that open a block closed by `end` (no rule output is decided by them)
BLOCK_OPENERS = re.compile(r"^(class|def|module|case|while|until|begin|for)\b|\bdo(\s*\|[^|]*\|)?\s*$")
OUTPUT = re.compile(r"""\.output\(\s*(["'])([^"']+)\1""")


@dataclass
class KlayoutResult:
    rules_run: int
    violations: dict        # rule -> count
    rules_expected: int = 0  # the deck's rule count for the groups switched on

    @property
    def count(self):
        return sum(self.violations.values())

    @property
    def clean(self):
        """Every expected rule ran and none fired (a run with no rule is a failure)."""
        return 0 < self.rules_run == self.rules_expected and self.count == 0


def _statement(line):
    """A deck line without its comment (a '#' outside quotes) and surrounding blanks."""
    out, quote = [], None
    for ch in line:
        if quote:
            quote = None if ch == quote else quote
        elif ch in "\"'":
            quote = ch
        elif ch == "#":
            break
        out.append(ch)
    return "".join(out).strip()


@lru_cache(maxsize=None)
def deck_rules(deck=KLAYOUT_DECK):
    """The set of rule names the deck outputs under DECK_OPTIONS (see the module docstring)."""
    deck = Path(deck)
    if not deck.exists():
        raise ToolError(f"klayout deck {deck} not found (PDK_ROOT)")
    frames, rules = [], set()       # frames: [condition text, value True/False/None]
    for n, line in enumerate(deck.read_text().splitlines(), 1):
        s = _statement(line)
        if re.match(r"^(if|unless)\b", s):
            cond = s.split(None, 1)[1].strip() if len(s.split(None, 1)) > 1 else ""
            value = DECK_CONDITIONS.get(cond)
            if value is not None and s.startswith("unless"):
                value = not value
            frames.append([cond, value])
        elif re.match(r"^elsif\b", s):
            frames[-1] = [s, None]
        elif s == "else":
            if not frames:
                raise ToolError(f"{deck}:{n}: 'else' outside any block")
            cond, value = frames[-1]
            frames[-1] = [f"not {cond}", None if value is None else not value]
        elif re.match(r"^end\b", s):
            if not frames:
                raise ToolError(f"{deck}:{n}: 'end' closes no block")
            frames.pop()
        elif BLOCK_OPENERS.search(s):
            frames.append(["block", True])
        for m in OUTPUT.finditer(s):
            if any(v is False for _, v in frames):
                continue
            unknown = [c for c, v in frames if v is None]
            if unknown:
                raise ToolError(f"{deck}:{n}: rule {m.group(2)} is output under '{unknown[0]}', "
                                f"a condition klayout_drc.DECK_CONDITIONS does not know: the "
                                f"deck's rule list cannot be told")
            rules.add(m.group(2))
    if frames:
        raise ToolError(f"{deck}: {len(frames)} block(s) never closed ('{frames[-1][0]}')")
    if not rules:
        raise ToolError(f"{deck}: no rule output found for {DECK_OPTIONS}")
    return frozenset(rules)


def parse_lyrdb(path):
    """(rule names listed in <categories>, {rule: items}) of a .lyrdb; ToolError when the file
    is missing or not well-formed, has no <categories>, or has an item without a listed rule."""
    path = Path(path)
    if not path.exists():
        raise ToolError(f"klayout: report {path} not found (the deck wrote none)")
    try:
        root = ET.parse(path).getroot()
    except ET.ParseError as e:
        raise ToolError(f"klayout: report {path} is not well-formed XML ({e}): truncated?") from None
    cats = root.find("categories")
    if cats is None:
        raise ToolError(f"klayout: report {path} has no <categories> (the rules that ran)")
    names = [c.findtext("name") for c in cats.findall("category")]
    if any(not n for n in names):
        raise ToolError(f"klayout: report {path} has a <category> without a name")
    items = root.find("items")
    if items is None:
        raise ToolError(f"klayout: report {path} has no <items> section")
    counts = {}
    for item in items.findall("item"):
        cat = (item.findtext("category") or "").strip("'\"")
        if cat not in names:
            raise ToolError(f"klayout: report {path} has an item of rule '{cat}', not listed in "
                            f"its <categories>")
        counts[cat] = counts.get(cat, 0) + 1
    return names, counts


def judge(report, returncode, log, deck=KLAYOUT_DECK):
    """KlayoutResult of one run from its exit status and its report; ToolError when klayout
    exited non-zero, or the report is missing, unreadable, or lists other rules than the deck
    outputs (fewer: the deck stopped early)."""
    if returncode != 0:
        raise ToolError(f"klayout deck exited {returncode} (report {report}), see {log}")
    names, counts = parse_lyrdb(report)
    expected = deck_rules(deck)
    missing, extra = sorted(expected - set(names)), sorted(set(names) - expected)
    if missing or extra:
        raise ToolError(f"klayout: report {report} lists {len(set(names))} rules, the deck "
                        f"{Path(deck).name} outputs {len(expected)}: missing {missing[:8]}"
                        f"{' ...' if len(missing) > 8 else ''}, not in the deck {extra[:8]}")
    return KlayoutResult(len(set(names)), counts, len(expected))


def drc(gds, top, workdir, threads=1):
    workdir = Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    report = workdir / "klayout.lyrdb"
    if report.exists():
        report.unlink()
    options = [a for k, v in {**DECK_OPTIONS, "thr": threads}.items() for a in ("-rd", f"{k}={v}")]
    cmd = ["klayout", "-b", "-r", str(KLAYOUT_DECK), "-rd", f"input={Path(gds).resolve()}",
           "-rd", f"top_cell={top}", "-rd", f"report={report}", *options]
    proc = subprocess.run(cmd, cwd=workdir, capture_output=True, text=True, timeout=HUNG_TOOL_S)
    log = workdir / "klayout.log"
    log.write_text(proc.stdout + proc.stderr)
    return judge(report, proc.returncode, log)
