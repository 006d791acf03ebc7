"""Sign-off of the merged block with the project's runners (uvt/verify): Magic drc(full) and
the kit KLayout deck on the whole block, and netgen LVS of Magic's extraction against the block
netlist written from the structural Verilog (our hand-written schematics and the kit's SPICE).
A runner that cannot run or read its report (ToolError) is a BlockError naming the step; the
KLayout verdict is the runner's `clean` (every rule of the deck ran, none fired)."""
from dataclasses import dataclass
from pathlib import Path


from . import BlockError
from ..verify import ToolError, magic, klayout_drc, lvs as netgen


@dataclass
class BlockSignoff:
    magic_drc: int
    magic_why: list
    klayout_drc: int
    klayout_rules: int
    klayout_violations: dict
    lvs_match: bool
    lvs_reasons: list
    klayout_clean: bool = False     # every rule of the deck ran and none fired

    @property
    def passed(self):
        return self.magic_drc == 0 and self.klayout_clean and self.lvs_match


def _tool(step, run, *args):
    """A runner's result; a tool that did not run or left no readable report (ToolError)
    becomes the block job's BlockError, naming the step."""
    try:
        return run(*args)
    except ToolError as e:
        raise BlockError(f"block {step}: {e}") from None


def drc(gds, top, work, threads=1):
    m = _tool("Magic DRC", magic.drc, gds, top, Path(work) / "magic")
    k = _tool("KLayout DRC", klayout_drc.drc, gds, top, Path(work) / "klayout", threads)
    return m, k


def lvs(gds, top, schematic, work):
    work = Path(work)
    layout_spice = _tool("Magic extraction", magic.extract_lvs, gds, top, work / "extract")
    return _tool("netgen LVS", netgen.lvs, layout_spice, schematic, top, work / "netgen")


def signoff(gds, top, schematic, work, threads=1):
    m, k = drc(gds, top, work, threads)
    result = lvs(gds, top, schematic, work)
    return BlockSignoff(m.count, m.why, k.count, k.rules_run, k.violations,
                        result.match, result.reasons, k.clean)
