"""DELIBERATE TEST BUGS: damaged copies of a tool's report (Magic log, lyrdb, netgen output,
ngspice log and wrdata, sta output, OpenROAD log, Liberty, LEF), for the tests that prove a
check fails when its input is missing, cut short or unreadable. Each function works on a copy
that the test made in its temporary folder; nothing here touches a real run's output.
"""
import shutil
from pathlib import Path


def copy(src, dst):
    """A copy of a real report to damage (the original is never changed)."""
    shutil.copyfile(src, dst)
    return Path(dst)


def remove(path):
    """Deliberate test bug: the report is gone (the tool wrote nothing)."""
    Path(path).unlink()
    return Path(path)


def truncate_before(path, marker, last=False):
    """Deliberate test bug: the report ends just before `marker` (its first occurrence, or its
    last with last=True), as if the tool died before writing the section the verdict reads."""
    text = Path(path).read_text()
    at = text.rfind(marker) if last else text.find(marker)
    if at < 0:
        raise ValueError(f"{path}: no '{marker}' to cut before")
    Path(path).write_text(text[:at])
    return Path(path)


def replace_once(path, old, new, last=False):
    """Deliberate test bug: one value of the report garbled (`old` becomes `new`, first or last
    occurrence)."""
    text = Path(path).read_text()
    at = text.rfind(old) if last else text.find(old)
    if at < 0:
        raise ValueError(f"{path}: no '{old}' to garble")
    Path(path).write_text(text[:at] + new + text[at + len(old):])
    return Path(path)


def keep_first_rules(path, n):
    """Deliberate test bug: a lyrdb that lists only its first `n` rules in <categories>, still
    well-formed XML, as the kit deck leaves it when it aborts after `n` rules."""
    import xml.etree.ElementTree as ET
    tree = ET.parse(path)
    cats = tree.getroot().find("categories")
    for cat in cats.findall("category")[n:]:
        cats.remove(cat)
    tree.write(path, encoding="utf-8", xml_declaration=True)
    return Path(path)


def replace_after(path, anchor, old, new):
    """Deliberate test bug: the first `old` after the first `anchor` becomes `new` (one value
    of one cell or macro garbled)."""
    text = Path(path).read_text()
    start = text.find(anchor)
    at = text.find(old, start) if start >= 0 else -1
    if at < 0:
        raise ValueError(f"{path}: no '{old}' after '{anchor}' to garble")
    Path(path).write_text(text[:at] + new + text[at + len(old):])
    return Path(path)


def _lef_pin_block(text, macro, pin, path):
    """(start, end) of `  PIN pin ... END pin` inside MACRO `macro` of a LEF text."""
    m0 = text.find(f"MACRO {macro}\n")
    m1 = text.find(f"END {macro}\n", m0)
    start = text.find(f"  PIN {pin}\n", m0, m1)
    end = text.find(f"  END {pin}\n", start, m1)
    if min(m0, m1, start, end) < 0:
        raise ValueError(f"{path}: no PIN {pin} in MACRO {macro}")
    return start, end + len(f"  END {pin}\n")


def remove_lef_pin(path, macro, pin):
    """Deliberate test bug: PIN `pin` of MACRO `macro` deleted from a LEF (its whole block)."""
    text = Path(path).read_text()
    start, end = _lef_pin_block(text, macro, pin, path)
    Path(path).write_text(text[:start] + text[end:])
    return Path(path)


def add_lef_pin(path, macro, pin, like):
    """Deliberate test bug: a PIN `pin` that the cell's schematic lacks added to MACRO `macro`
    of a LEF, a copy of PIN `like`'s block under the new name."""
    text = Path(path).read_text()
    start, end = _lef_pin_block(text, macro, like, path)
    block = text[start:end].replace(f"PIN {like}\n", f"PIN {pin}\n").replace(f"END {like}\n", f"END {pin}\n")
    Path(path).write_text(text[:end] + block + text[end:])
    return Path(path)
