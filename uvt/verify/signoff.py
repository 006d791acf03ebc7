"""Sign-off of one generated cell: Magic drc(full) and the kit KLayout deck on its tap row and
abutment array, and Magic extraction + netgen LVS against the hand-written schematic."""
import time
from dataclasses import dataclass, field
from pathlib import Path

from . import magic, klayout_drc, lvs, rows


@dataclass
class Signoff:
    cell: str
    checks: dict = field(default_factory=dict)   # check name -> (passed, detail)
    seconds: float = 0.0

    @property
    def passed(self):
        return bool(self.checks) and all(ok for ok, _ in self.checks.values())

    def status(self, prefix):
        items = [ok for name, (ok, _) in self.checks.items() if name.startswith(prefix)]
        if not items:
            return "not run"
        return "clean" if all(items) else "FAIL"


def drc_checks(gds, name, workdir, dense=None):
    """DRC of the tap row and the abutment array in both decks: {check: (ok, detail)}; a dense
    cell (dense = rows.DenseRows) in our tap row and the dense array."""
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    out = {}
    array = (rows.abutment_array(gds, name, workdir / "array.gds") if dense is None else
             rows.dense_array(gds, name, workdir / "array.gds", dense))
    layouts = {"taprow": rows.tap_row(gds, name, workdir / "taprow.gds", dense), "array": array}
    for kind, top in layouts.items():
        m = magic.drc(workdir / f"{kind}.gds", top, workdir / f"magic_{kind}")
        out[f"drc.magic.{kind}"] = (m.clean, f"{m.count} errors" + (f": {m.why[:3]}" if m.why else ""))
        k = klayout_drc.drc(workdir / f"{kind}.gds", top, workdir / f"klayout_{kind}")
        detail = f"{k.count} errors in {k.rules_run} rules" + (f": {k.violations}" if k.violations else "")
        out[f"drc.klayout.{kind}"] = (k.clean, detail)
    return out


def lvs_check(gds, spec, workdir, schematic=None):
    """LVS of the layout against the cell's hand-written schematic (sizes filled in; or the
    SPICE file `schematic`), the cell instantiated in its interface order (lvs.lvs)."""
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    if schematic is None:
        schematic = spec.write_spice(workdir / f"{spec.full_name}.schematic.spice")
    extracted = magic.extract_lvs(gds, spec.full_name, workdir / "extract")
    result = lvs.lvs(extracted, schematic, spec.full_name, workdir / "lvs", spec.ports)
    return {"lvs": (result.match, "unique match" if result.match else "; ".join(result.reasons))}


def signoff(gds, spec, workdir, dense=None):
    start = time.monotonic()
    result = Signoff(spec.full_name)
    result.checks.update(drc_checks(gds, spec.full_name, workdir, dense))
    result.checks.update(lvs_check(gds, spec, workdir))
    result.seconds = time.monotonic() - start
    return result
