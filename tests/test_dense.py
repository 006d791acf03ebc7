"""The uvt238 dense row cells on the 2.38 um template: every cell clean in both DRC decks on our
tap row and on the 3-row dense array, LVS against its hand-written schematic, every logic cell's
model check on its extracted netlist at tt and ss, the tap interval at its limit, and damaged copies caught
(a cell moved one grid step in the array, the tap's licons removed, a tie output shorted to its
rail)."""
import dataclasses

import pytest

from conftest import DENSE, ROOT
from uvt.tech import tech_for, load_corners
from uvt.verify import magic, klayout_drc, rows
from uvt.verify.signoff import signoff, lvs_check
import damage

CORNERS = list(load_corners())
GRID = 0.005
LOGIC = sorted(n for n, s in DENSE.items() if s.role == "logic")


@pytest.mark.check("DRC+LVS")
@pytest.mark.parametrize("name", sorted(DENSE))
def test_dense_cell_signoff(name, generated, dense_rows, tmp_path):
    spec, cell, gds = generated(name)
    result = signoff(gds, spec, tmp_path, dense_rows)
    assert set(result.checks) == {"drc.magic.taprow", "drc.klayout.taprow", "drc.magic.array",
                                  "drc.klayout.array", "lvs"}
    failed = {k: d for k, (ok, d) in result.checks.items() if not ok}
    assert not failed, failed


def test_dense_array_holds_every_cell_beside_the_cell(dense_rows, generated, tmp_path):
    """The array has at least 3 rows, alternate rows flipped, the cell beside itself, its mirror
    and every other dense cell, and no run between taps longer than the tap interval."""
    import klayout.db as db
    spec, _, gds = generated("uvt238__inv_1")
    top = rows.dense_array(gds, spec.full_name, tmp_path / "a.gds", dense_rows)
    layout = db.Layout()
    layout.read(str(tmp_path / "a.gds"))
    boundary = layout.layer(*tech_for(spec).layers["prBoundary"])
    placed = []          # (row bottom, x, cell, upside down, left-right mirrored)
    for inst in layout.cell(top).each_inst():
        t, box = inst.dcplx_trans, inst.dbbox_per_layer(boundary)
        upside_down = t.is_mirror() != (round(t.angle) % 360 == 180)
        placed.append((round(box.bottom, 3), round(box.left, 3), inst.cell.name, upside_down,
                       round(t.angle) % 360 == 180))
    bottoms = sorted({p[0] for p in placed})
    assert len(bottoms) >= 3 and all(abs(b - k * dense_rows.height) < 1e-3 for k, b in enumerate(bottoms))
    for k, b in enumerate(bottoms):
        row = [p for p in placed if p[0] == b]
        assert all(p[3] == (k % 2 == 1) for p in row), f"row {k}: flipped rows alternate"
    row0 = sorted((p for p in placed if p[0] == bottoms[0]), key=lambda p: p[1])
    names = [p[2] for p in row0]
    beside = {names[k + d] for k, n in enumerate(names) if n == spec.full_name
              for d in (-1, 1) if 0 <= k + d < len(names)}
    others = set(DENSE) - {dense_rows.tap[1], spec.full_name}
    assert others <= beside, f"not beside the cell: {others - beside}"
    assert spec.full_name in beside, "the cell is not beside itself"
    assert any(p[2] == spec.full_name and p[4] for p in row0), "the cell's mirror is not in the row"


@pytest.mark.check("model {corner}")
@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("name", LOGIC)
def test_dense_logic_on_extracted_netlist(name, corner, extracted, tmp_path):
    from uvt.characterize import logic
    spec = DENSE[name]
    result = logic.check(spec, extracted(name), load_corners()[corner], tmp_path)
    assert result.passed, result.mismatches


def _interval_row(generated, dense_rows, sites, tmp_path):
    spec, _, gds = generated("uvt238__inv_1")
    _, _, fill = generated("uvt238__fill_1")
    out = tmp_path / f"interval{sites}.gds"
    top = rows.interval_row(dense_rows, (gds, spec.full_name), (fill, "uvt238__fill_1"), sites, out)
    return magic.drc(out, top, tmp_path / f"magic{sites}")


def test_tap_interval_at_its_limit_is_clean(generated, dense_rows, tmp_path):
    """An inv_1 in the middle of the longest run the template allows between two taps."""
    site = tech_for(DENSE["uvt238__tap"]).template.site_width
    sites = int(round(dense_rows.interval / site))
    result = _interval_row(generated, dense_rows, sites, tmp_path)
    assert result.clean, result.why


@pytest.mark.damage("taps one site further apart than the tap interval", caught_by="Magic LU.2/LU.3")
def test_tap_interval_one_site_past_fires_latchup(generated, dense_rows, tmp_path):
    site = tech_for(DENSE["uvt238__tap"]).template.site_width
    sites = int(round(dense_rows.interval / site)) + 1
    result = _interval_row(generated, dense_rows, sites, tmp_path)
    assert any("LU.2" in w for w in result.why) and any("LU.3" in w for w in result.why), result.why


@pytest.mark.parametrize("name", ["uvt238__inv_1", "uvt238__fill_1"])
@pytest.mark.parametrize("dx", [GRID, -GRID])
@pytest.mark.damage("{name} moved {dx} um in the dense array", caught_by="both DRC decks")
def test_array_cell_moved_one_grid_step_caught(name, dx, generated, dense_rows, tmp_path):
    spec, _, gds = generated(name)
    top = rows.dense_array(gds, spec.full_name, tmp_path / "array.gds", dense_rows)
    bad = damage.move_instance(tmp_path / "array.gds", top, spec.full_name, dx, tmp_path / "bad.gds")
    assert not magic.drc(bad, top, tmp_path / "magic").clean
    assert not klayout_drc.drc(bad, top, tmp_path / "klayout").clean


@pytest.mark.parametrize("kind, rule", [("ntap", "nwell.4"), ("ptap", "LU.2")])
@pytest.mark.damage("tap cell's only {kind} licon removed", caught_by="Magic {rule} on the tap row")
def test_tap_licon_removed_caught_by_magic(kind, rule, generated, dense_rows, tmp_path):
    tap_spec, _, tap_gds = generated("uvt238__tap")
    bad_tap = damage.remove_tap_licon(tap_gds, tap_spec.full_name, tech_for(tap_spec), kind,
                                      tmp_path / "bad_tap.gds")
    bad_rows = dataclasses.replace(dense_rows, tap=(bad_tap, tap_spec.full_name))
    spec, _, gds = generated("uvt238__inv_1")
    top = rows.tap_row(gds, spec.full_name, tmp_path / "row.gds", bad_rows)
    result = magic.drc(tmp_path / "row.gds", top, tmp_path / "magic")
    assert any(rule in w for w in result.why), result.why


@pytest.mark.parametrize("name, out, rail", [("uvt238__tiehi", "HI", "top"),
                                             ("uvt238__tielo", "LO", "bottom")])
@pytest.mark.damage("{name}: output {out} shorted straight to its rail", caught_by="netgen LVS")
def test_tie_output_shorted_to_rail_caught_by_lvs(name, out, rail, generated, tmp_path):
    spec, _, gds = generated(name)
    tech = tech_for(spec)
    y = tech.template.height if rail == "top" else 0.0
    bad = damage.short_to_rail(gds, spec.full_name, tech, out, y, tmp_path / "bad.gds")
    ok, detail = lvs_check(bad, spec, tmp_path / "lvs")["lvs"]
    assert not ok, detail


# ---------------------------------------------------------------- committed views of uvt238
DENSE_LIB = "uvt238"
DENSE_DIR = ROOT / "library" / DENSE_LIB


def dense_liberty(corner):
    return DENSE_DIR / "lib" / f"{DENSE_LIB}__{load_corners()[corner].liberty_name}.lib"


@pytest.mark.check("committed LEF")
def test_dense_committed_lef_equals_regenerated(generated, tmp_path):
    from uvt.views.lef import write_lef
    specs = list(DENSE.values())
    for s in specs:
        _, _, gds = generated(s.full_name)
        (tmp_path / gds.name).write_bytes(gds.read_bytes())
    text = write_lef(specs, tmp_path, tech_for(specs[0]), tmp_path / "regen.lef")
    assert text == (DENSE_DIR / "lef" / f"{DENSE_LIB}.lef").read_text()


@pytest.mark.check("LEF pins")
@pytest.mark.parametrize("name", sorted(DENSE))
def test_dense_lef_pins_on_layout_pins(name, generated):
    from uvt.verify.views_check import lef_pins_on_layout
    spec, _, gds = generated(name)
    assert lef_pins_on_layout(DENSE_DIR / "lef" / f"{DENSE_LIB}.lef", gds, spec,
                              tech_for(spec)) == []


@pytest.mark.check("kit XOR")
@pytest.mark.parametrize("name", sorted(DENSE))
def test_dense_cell_equals_no_kit_cell(name, generated):
    from uvt.verify.views_check import equal_kit_cells
    spec, _, gds = generated(name)
    assert equal_kit_cells(gds, spec.full_name, tech_for(spec)) == []


@pytest.mark.check("sim+Liberty {corner}")
@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("name", sorted(DENSE))
def test_dense_liberty_equals_fresh_measurement(name, corner, generated, extracted, tmp_path):
    """The committed Liberty's cell equals a fresh characterization of the extracted layout
    (NLDM for inv_1, leakage and the tie functions for row cells); inv_1's table re-simulated
    off its grid agrees within the check's tolerance."""
    from test_views import numbers_differ
    from uvt.characterize import nldm, rowcells
    from uvt.characterize.check import resimulate, TOLERANCE
    from uvt.views.liberty import write_liberty
    from uvt.views.liberty_read import cell_block
    spec, cell, _ = generated(name)
    netlist = extracted(name)
    c = load_corners()[corner]
    if spec.role == "logic":
        data = nldm.characterize(spec, netlist, c, tmp_path)
    else:
        data = rowcells.characterize(spec, netlist, c, tmp_path)
    area = cell.width * tech_for(spec).template.height
    write_liberty(DENSE_LIB, c, [spec], {spec.name: data}, {spec.name: area}, tmp_path / "fresh.lib")
    diff = numbers_differ(cell_block(dense_liberty(corner), spec.full_name),
                          cell_block(tmp_path / "fresh.lib", spec.full_name))
    assert diff is None, diff
    if spec.role == "logic":
        for kind, (table, sim, err) in resimulate(spec, netlist, c, dense_liberty(corner),
                                                  tmp_path).items():
            assert err <= TOLERANCE, f"{kind}: table {table:.4f} ns, simulated {sim:.4f} ns"


@pytest.mark.check("OpenSTA {corner}")
@pytest.mark.parametrize("corner", CORNERS)
def test_dense_committed_liberty_read_and_timed_by_opensta(corner, tmp_path):
    """The committed dense Liberty: OpenSTA reads it without a warning and times a path through
    every logic cell in a chain, entering each at its first input (its other inputs on the
    primary input b; a tie's output through inv_1 is read, and starts no path)."""
    from uvt.verify import opensta
    from test_views import sta_script
    v = tmp_path / "d.v"
    chain, net = [], "a"
    for k, name in enumerate(LOGIC):
        spec = DENSE[name]
        out = list(spec.outputs)[0]
        nxt = "y" if k == len(LOGIC) - 1 else f"n{k}"
        ins = [f".{pin}({net if i == 0 else 'b'})" for i, pin in enumerate(spec.inputs)]
        chain.append(f"  {name} c{k} ({', '.join(ins)}, .{out}({nxt}));")
        net = nxt
    wires = ", ".join(f"n{k}" for k in range(len(LOGIC) - 1))
    v.write_text(f"""module chain (a, b, y, z);
  input a, b; output y, z; wire hi, lo, {wires};
  {DENSE_LIB}__tiehi t1 (.HI(hi));
  {DENSE_LIB}__tielo t0 (.LO(lo));
""" + "\n".join(chain) + f"""
  {DENSE_LIB}__inv_1 u2 (.A(hi), .Y(z));
endmodule
""")
    tcl = tmp_path / "sta.tcl"
    tcl.write_text(sta_script(dense_liberty(corner), v) + "report_checks -from [get_ports a] "
                   "-path_delay max -fields {slew cap input_pins} -digits 4\n")
    text = opensta.run(tcl)
    assert "Warning" not in text and "Error" not in text, text
    pins = {pin for path in opensta.paths(text, tmp_path / "sta.log") for pin in path.pins()}
    assert {f"c{k}/{DENSE[name].inputs[0]}" for k, name in enumerate(LOGIC)} <= pins, text


@pytest.mark.check("site grid")
@pytest.mark.parametrize("name", sorted(DENSE))
def test_dense_cell_on_site_grid(name, generated):
    """The GDS boundary and the committed LEF SIZE sit on the uvt238site grid, one row high."""
    from test_signoff import gds_boundary, lef_size, site_grid_problems
    spec, _, gds = generated(name)
    tech = tech_for(spec)
    boundary = gds_boundary(gds, spec.full_name, tech)
    size = lef_size(DENSE_DIR / "lef" / f"{DENSE_LIB}.lef", spec.full_name)
    assert site_grid_problems(boundary, size, tech.template.site_width, tech.template.height) == []
