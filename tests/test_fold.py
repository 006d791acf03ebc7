"""Folding on the 2.38 um template (uvt/layout/fold.py): widths at, just under and just over each
fold boundary of both kinds; every width on the grid up to 6 um folds into the least finger count
that fits, with fingers on the grid and their total within one grid step per finger of W (and
so within netgen's 1 % tolerance); nfets never below 0.36 um; the placement intent repeats a
folded slot once per finger, the fingers sharing one diffusion island in adjacent columns, their
gates joined by a poly strap under one gate contact at the contacted pitch; the 2.72 um library
folds nothing and keeps its pitch. And LVS alone catches one finger of inv_4 changed by one grid
step past netgen's W tolerance on either side, while one grid step inside passes."""
from dataclasses import replace
from decimal import Decimal, ROUND_HALF_UP

import klayout.db as db
import pytest

import damage
from conftest import CELLS, DENSE
from uvt.layout.fold import FoldError, Fold, device_limits, fold, fold_devices, fold_slots
from uvt.layout.plan import PlanError, make_plan
from uvt.tech import tech_for
from uvt.verify import lvs, magic

DENSE_TECH = tech_for(DENSE["uvt238__inv_1"])
GRID = 0.005
NFET, NARROW = "sky130_fd_pr__nfet_01v8", "sky130_fd_pr__special_nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8_hvt"
NETGEN_W_TOLERANCE = 0.01          # the kit's netgen setup: tolerance {w 0.01}


def test_template_limits_are_the_fold_boundaries():
    assert device_limits(DENSE_TECH) == {"n": 0.65, "p": 0.665}


# (W, kind, fingers, finger W, model): at a boundary (the widest W of a finger count: W / n
# rounds to the largest device, ties up), one grid step under it and one over it
@pytest.mark.parametrize("w, kind, count, finger, model", [
    (0.66, "p", 1, 0.66, PFET), (0.665, "p", 1, 0.665, PFET), (0.67, "p", 2, 0.335, PFET),
    (1.325, "p", 2, 0.665, PFET), (1.33, "p", 2, 0.665, PFET), (1.335, "p", 3, 0.445, PFET),
    (1.995, "p", 3, 0.665, PFET), (2.0, "p", 3, 0.665, PFET), (2.005, "p", 4, 0.5, PFET),
    (4.0, "p", 6, 0.665, PFET), (4.005, "p", 7, 0.57, PFET),
    (0.645, "n", 1, 0.645, NFET), (0.65, "n", 1, 0.65, NFET),
    (0.715, "n", 2, 0.36, NARROW), (0.72, "n", 2, 0.36, NARROW),
    (0.83, "n", 2, 0.415, NARROW), (0.835, "n", 2, 0.42, NFET),
    (1.295, "n", 2, 0.65, NFET), (1.3, "n", 2, 0.65, NFET), (1.305, "n", 3, 0.435, NFET),
    (2.6, "n", 4, 0.65, NFET), (2.605, "n", 4, 0.65, NFET), (2.61, "n", 5, 0.52, NFET)])
def test_fold_at_and_beside_each_boundary(w, kind, count, finger, model):
    assert fold(w, kind, DENSE_TECH) == Fold(count, finger, model)


@pytest.mark.parametrize("w", [0.655, 0.71])
def test_nfet_fingers_never_below_the_narrowest_nfet(w):
    """Just over the largest nfet, two fingers would be 0.33 .. 0.355 um: below 0.36 um."""
    with pytest.raises(FoldError, match="below the narrowest nfet"):
        fold(w, "n", DENSE_TECH)


@pytest.mark.parametrize("kind", ["n", "p"])
def test_every_width_folds_into_the_least_count_within_a_grid_step_per_finger(kind):
    limit = device_limits(DENSE_TECH)[kind]
    for units in range(60, 1201):
        w = round(units * GRID, 4)
        try:
            f = fold(w, kind, DENSE_TECH)
        except FoldError:
            assert kind == "n" and (w < 0.36 or limit < w < 0.715), w
            continue
        assert f.w <= limit + 1e-9 and abs(f.w / GRID - round(f.w / GRID)) < 1e-6, (w, f)
        assert abs(f.total - w) <= f.count * GRID / 2 + 1e-9, (w, f)
        assert abs(f.total - w) / w < NETGEN_W_TOLERANCE, (w, f)
        if f.count > 1:      # one finger fewer would not fit: the count is the least
            assert _on_grid(w, f.count - 1) > limit + 1e-9, (w, f)
        assert _on_grid(w, f.count) == f.w, (w, f)


def _on_grid(w, count):
    """w / count rounded to the grid, ties up, in decimal arithmetic (not fold's integers)."""
    q = (Decimal(repr(w)) / count / Decimal(repr(GRID))).quantize(Decimal(1), rounding=ROUND_HALF_UP)
    return float(q * Decimal(repr(GRID)))


def test_a_finger_of_another_model_than_the_schematic_says_is_refused():
    """An nfet of 0.75 um folds into fingers of 0.375 um, which Magic extracts as the narrow
    nfet: the schematic's nfet_01v8 would not match, so the generator refuses."""
    spec = DENSE["uvt238__inv_2"]
    dev = replace(spec.schematic.devices["XMN"], w=0.75)
    bad = replace(spec, schematic=replace(spec.schematic,
                                          devices=dict(spec.schematic.devices, XMN=dev)))
    with pytest.raises(FoldError, match="special_nfet_01v8, not"):
        fold_devices(bad, DENSE_TECH)
    with pytest.raises(PlanError, match="write the fingers into the schematic"):
        make_plan(bad, DENSE_TECH)


def test_folded_slot_repeats_once_per_finger():
    spec = DENSE["uvt238__buf_4"]
    slots, devices, joined = fold_slots(spec, DENSE_TECH)
    assert slots == [["XMN1", "XMP1_f0"], ["-", "XMP1_f1"], "break"] + \
        [[f"XMN2_f{k}" if k < 4 else "-", f"XMP2_f{k}"] for k in range(6)]
    assert joined == {1, 4, 5, 6, 7, 8}        # each finger slot after a group's first
    assert {n: (d.w, d.model) for n, d in devices.items() if n.startswith("XMP1")} == \
        {"XMP1_f0": (0.5, PFET), "XMP1_f1": (0.5, PFET)}


@pytest.mark.parametrize("name, row, fingers", [("uvt238__inv_4", "n", 4), ("uvt238__inv_4", "p", 6),
                                                ("uvt238__inv_2", "p", 3)])
def test_fingers_share_one_island_in_adjacent_columns(name, row, fingers):
    plan = make_plan(DENSE[name], DENSE_TECH)
    islands = [i for i in plan.islands if i.row == row]
    assert len(islands) == 1 and len(islands[0].gates) == fingers
    cols = [c for c, _ in islands[0].gates]
    assert cols == list(range(cols[0], cols[0] + 2 * fingers, 2))     # gate, contact, gate ...


def test_source_library_folds_nothing():
    """Every uvt272 device fits its template: its layouts are the same as before folding (no
    strap, a gate contact on every gate, the 0.5 um gate pitch)."""
    for spec in CELLS.values():
        assert fold_devices(spec, tech_for(spec)) == {}, spec.name
        plan = make_plan(spec, tech_for(spec))
        assert plan.straps == [] and plan.no_pad == set(), spec.name


@pytest.mark.parametrize("name, straps, contacts", [("uvt238__inv_1", 1, 1), ("uvt238__inv_2", 1, 1),
                                                    ("uvt238__inv_4", 1, 1), ("uvt238__buf_4", 2, 2)])
def test_strapped_fingers_at_the_contacted_pitch_with_one_gate_contact(name, straps, contacts,
                                                                      generated):
    """A folded device's fingers are joined by poly along the gate row: one gate contact for
    the group (on its first gate), the gates 0.43 um apart (licon.11 both sides of each gate,
    no pad beside each); the layout has one poly licon per strap or unstrapped gate."""
    from uvt.layout.generator import Geometry
    from uvt.pcells.mos import contact_pitch
    spec, _, gds = generated(name)
    plan = make_plan(spec, DENSE_TECH)
    assert len(plan.straps) == straps
    pitch = contact_pitch(DENSE_TECH, 0.15)
    for group in plan.straps:
        assert set(group[1:]) <= plan.no_pad and group[0] not in plan.no_pad
        assert all(abs(plan.x(b) - plan.x(a) - pitch) < 1e-6 for a, b in zip(group, group[1:]))
    layout = db.Layout()
    layout.read(str(gds))
    licon = layout.layer(*DENSE_TECH.layers["licon1"])
    gate_y = round(Geometry(DENSE_TECH).gate_y * 1000)
    on_gate_row = [s for s in layout.cell(spec.full_name).shapes(licon).each()
                   if s.bbox().center().y == gate_y]
    assert len(on_gate_row) == contacts


FINGER = "XMP_f2"      # a middle pfet finger of inv_4 (6 fingers of 0.665 um: 3.99 um drawn, 4.0 um in the schematic)


def _finger_steps():
    """dW of one finger so that the drawn total is one grid step past, or inside, netgen's 1 %
    of the schematic's W, on each side: (dW, caught)."""
    drawn, want = 6 * 0.665, 4.0
    out = []
    for side in (1, -1):
        edge = want * (1 + side * NETGEN_W_TOLERANCE)
        for steps, caught in ((1, True), (-1, False)):
            out.append((round(edge + side * steps * GRID - drawn, 4), caught))
    return out


@pytest.fixture(scope="module")
def inv_4(generated, tmp_path_factory):
    spec, _, gds = generated("uvt238__inv_4")
    work = tmp_path_factory.mktemp("finger")
    return spec, gds, spec.write_spice(work / f"{spec.full_name}.schematic.spice")


@pytest.mark.parametrize("dw, caught", _finger_steps())
@pytest.mark.damage("inv_4 pfet finger XMP_f2 W {dw:+g} um (netgen tolerance 1 % of the total)",
                    caught_by="netgen LVS property check")
def test_one_finger_w_past_tolerance_caught_by_lvs(inv_4, dw, caught, tmp_path):
    spec, gds, schematic = inv_4
    assert _finger_steps() == [(0.055, True), (0.045, False), (-0.035, True), (-0.025, False)]
    bad = damage.change_finger_w(gds, spec.full_name, DENSE_TECH, spec, FINGER, dw,
                                 tmp_path / "finger.gds")
    layout = magic.extract_lvs(bad, spec.full_name, tmp_path / "extract")
    widths = sorted(float(line.split(" w=")[1].split()[0]) for line in layout.read_text().splitlines()
                    if "pfet" in line)
    assert widths == sorted([0.665] * 5 + [round(0.665 + dw, 4)]), widths    # only that finger
    result = lvs.lvs(layout, schematic, spec.full_name, tmp_path / "lvs", spec.ports)
    assert result.match != caught, result.reasons
    if caught:
        assert "property errors" in result.reasons, result.reasons


@pytest.mark.parametrize("dw", [GRID, -GRID])
@pytest.mark.damage("inv_4 pfet finger XMP_f2 W {dw:+g} um, read back", caught_by="reader size check")
def test_reader_names_a_finger_one_grid_step_off(inv_4, dw, tmp_path):
    """The reader matches a folded layout finger by finger: one finger one grid step off is
    named with both widths (the name is the last finger's: fingers on the same nets take the
    schematic's order left to right, each first to a device of its own size)."""
    from uvt.retarget import RetargetError
    from uvt.retarget.reader import read_cell
    spec, gds, _ = inv_4
    bad = damage.change_finger_w(gds, spec.full_name, DENSE_TECH, spec, FINGER, dw,
                                 tmp_path / "finger.gds")
    with pytest.raises(RetargetError, match=rf"XMP_f5 W {0.665 + dw:g} um in the layout, 0.665 um"):
        read_cell(bad, spec.spice, spec.full_name, DENSE_TECH, spec.spice_text)


def test_a_row_runs_on_under_equals_and_ends_at_a_dash():
    """The retargeted aoi21_1 keeps its nfets in one island, running on under the pfet fingers
    beside them ('='); with '-' there the nfets would be islands closer than difftap.3."""
    spec = DENSE["uvt238__aoi21_1"]
    islands = [i for i in make_plan(spec, DENSE_TECH).islands if i.row == "n"]
    assert [[d.name for _, d in i.gates] for i in islands] == [["XMNA2", "XMNA1", "XMNB1"]]
    dashed = replace(spec, slots=[["-" if x == "=" else x for x in s] for s in spec.slots])
    with pytest.raises(PlanError, match="difftap.3"):
        make_plan(dashed, DENSE_TECH)


@pytest.mark.parametrize("name", ["uvt238__oai21_1", "uvt238__hand_aoi21_1", "uvt238__aoi21_1",
                                  "uvt238__inv_4"])
def test_gate_contacts_moved_clear_keep_their_pitch_and_poly_spacing(name):
    """'clear' puts each gate group's contact on its own gates, the contact columns between them
    or beside them where no other gate is beside: two column steps apart (li.3 between pads),
    and never beside another group's gate (poly.2)."""
    from uvt.layout.generator import gate_pads
    from uvt.layout.plan import column_step
    spec = DENSE[name]
    plan = make_plan(spec, DENSE_TECH)
    pads, at = gate_pads(plan, DENSE_TECH, "clear")
    xs = sorted(plan.x(c) for c in pads)
    assert all(b - a >= 2 * column_step(DENSE_TECH, 0.15) - 1e-9 for a, b in zip(xs, xs[1:]))
    for group, col in at.items():
        assert group[0] - 1 <= col <= group[-1] + 1
        others = set(plan.gate_cols) - set(group)
        assert not {col - 1, col, col + 1} & others, (group, col)


def test_padded_straps_keep_the_gate_contact_pitch():
    """route `straps: padded` (the retargeted oai21_1): strapped gates two column steps apart,
    so every contact has a wide li1 cover."""
    from uvt.layout.plan import column_step
    spec = DENSE["uvt238__oai21_1"]
    assert spec.route["straps"] == "padded"
    plan = make_plan(spec, DENSE_TECH)
    assert plan.straps
    for group in plan.straps:
        assert all(abs(plan.x(b) - plan.x(a) - 2 * column_step(DENSE_TECH, 0.15)) < 1e-6
                   for a, b in zip(group, group[1:]))
