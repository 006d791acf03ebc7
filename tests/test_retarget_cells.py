"""The retargeted cells of uvt238 (uvt/retarget/library.py and rebuild.py, make retarget).

- the committed entries and schematics (library/uvt238/retarget/) are what the retargeter
  writes now from library_238.yaml's retarget list, every listed cell built or recorded failed;
- every device of a retargeted cell keeps its L and its total W (within the grid rounding of its
  fingers), read from the source GDS and the dense GDS by the reader and compared with the
  source schematic; every folded device is listed;
- an nfet too wide for one finger is written as two fingers of the narrowest nfet, listed; an
  nfet narrower than the narrowest nfet is refused naming the device and the limit, and the
  other cells of the run still complete; one grid step wider fits;
- LVS alone catches one finger of a retargeted cell one grid step past netgen's W tolerance on
  either side, and passes one grid step inside;
- the command line rebuilds a cell of one's own, and writes nothing for a bad one;
- the unmet list holds every cell not retargeted and every area past the aim;
- a retarget output or list removed or garbled stops the library reader.
"""
import re
import shutil
from pathlib import Path

import pytest
import yaml

import damage
from conftest import CELLS, ROOT
from uvt import unmet
from uvt.cells import CellError, DENSE_FILE, load_library, retarget_dir
from uvt.layout.fold import finger_owner
from uvt.layout.generator import generate
from uvt.retarget import library as rl
from uvt.retarget.__main__ import main
from uvt.retarget.reader import named, read_cell, schematic_of
from uvt.retarget.report import AREA_AIM
from uvt.tech import TECH_DIR, Tech, tech_for
from uvt.verify import lvs, magic
from uvt.verify.signoff import lvs_check

GRID = 0.005
TEMPLATE = TECH_DIR / "template_238.yaml"
WRITTEN = yaml.safe_load((retarget_dir("uvt238") / "cells.yaml").read_text())
BUILT = [e["name"] for e in WRITTEN["cells"]]
FAILED = {f["name"]: f for f in WRITTEN.get("failed") or []}
SOURCES = {s.name: s for s in rl.sources()}


@pytest.fixture(scope="module")
def source_gds(tmp_path_factory):
    """The source GDS of a listed cell (our generator's or the hand drawing's), once."""
    root, cache = tmp_path_factory.mktemp("sources"), {}

    def get(name):
        if name not in cache:
            cache[name] = rl.source_gds(SOURCES[name], root / name)
        return cache[name]
    return get


@pytest.mark.long(60)
@pytest.mark.check("retarget output = committed")
def test_committed_retarget_output_is_what_the_retargeter_writes(tmp_path):
    lines = []
    results = rl.retarget_all(DENSE_FILE, 2, tmp_path / "work", tmp_path / "out", lines.append)
    assert [r["name"] for r in results] == list(SOURCES)
    committed = retarget_dir("uvt238")
    assert sorted(p.name for p in (tmp_path / "out").iterdir()) == sorted(p.name for p in committed.iterdir())
    for p in (tmp_path / "out").iterdir():
        assert p.read_text() == (committed / p.name).read_text(), p.name
    assert len(lines) == 2 + len(SOURCES)       # a progress line per cell, a first and a last


def test_every_listed_cell_is_built_or_recorded_failed():
    assert [n for n in SOURCES if n not in FAILED] == BUILT
    built = [s.name for s in load_library(DENSE_FILE) if s.name in SOURCES]
    assert built == BUILT


@pytest.mark.check("retarget L, W from both GDS")
@pytest.mark.parametrize("cell", [f"uvt238__{n}" for n in BUILT])
def test_devices_keep_l_and_w_read_from_both_gds(cell, source_gds, generated):
    """Each source device, as the reader reads the source GDS, is its schematic's; its fingers
    in the dense GDS (read by the reader against the dense schematic) keep its L and together
    its W within half a grid step per finger, or are each the template's narrowest nfet."""
    name = cell.split("__")[1]
    src = SOURCES[name]
    schematic = schematic_of(src.spice, src.cell, src.text)
    source = read_cell(source_gds(name), src.spice, src.cell, Tech(), src.text)
    for dev, d in schematic.devices.items():
        got = source.devices[dev]
        assert (got["w"], got["l"]) == (d.w, d.l), dev
    spec, _, gds = generated(cell)
    read, names, _, _ = named(gds, spec.full_name, spec.schematic, spec.spice, tech_for(spec))
    fingers = {}
    for i, d in enumerate(read.devices):
        owner = finger_owner(names[i])
        fingers.setdefault(owner[0] if owner else names[i], []).append(d)
    assert sorted(fingers) == sorted(schematic.devices)
    folded = set()
    for dev, d in schematic.devices.items():
        parts = fingers[dev]
        assert {p.l for p in parts} == {d.l}, dev
        total, n = round(sum(p.w for p in parts), 4), len(parts)
        widened = d.kind == "n" and {p.w for p in parts} == {0.36} and d.w / n < 0.36
        assert abs(total - d.w) <= n * GRID / 2 + 1e-9 or widened, (dev, total, d.w)
        if n > 1:
            folded.add(dev)
    entry = next(e for e in WRITTEN["cells"] if e["name"] == name)
    assert {c.split()[0] for c in entry["retarget"]["changes"]} == folded


def inv_1_source(tmp_path, w, name):
    """uvt272 inv_1 with its nfet drawn w um wide (the model Magic extracts at that width) and
    its schematic saying so: a source our generator would not draw."""
    base = CELLS["inv_1"]
    gds = tmp_path / "inv_1.gds"
    generate(base, Tech()).write_gds(gds)
    drawn = damage.change_finger_w(gds, base.full_name, Tech(), base, "XMN", round(w - 0.65, 4),
                                   tmp_path / f"{name}.gds")
    model = "sky130_fd_pr__special_nfet_01v8" if w < 0.42 else "sky130_fd_pr__nfet_01v8"
    text = re.sub(r"^XMN (.*) sky130_fd_pr__nfet_01v8 w=0\.65", rf"XMN \1 {model} w={w:g}",
                  base.spice_text, flags=re.M)
    spice = tmp_path / f"{name}.spice"
    spice.write_text(text)
    return rl.Source(name, base.full_name, spice, text, base.function, base.kit, base.pins,
                     given=drawn)


def test_nfet_too_wide_for_one_finger_becomes_two_of_the_narrowest(tmp_path):
    """0.68 um: two fingers of 0.34 um would be below 0.36 um, so they are 0.36 um (the model
    Magic extracts at that width), the change listed, and the dense cell matches the schematic
    the retargeter wrote."""
    r = rl.retarget_one(inv_1_source(tmp_path, 0.68, "inv_1w"), "uvt238", TEMPLATE, tmp_path / "work")
    assert "error" not in r, r.get("error")
    assert r["entry"]["retarget"]["changes"][0] == (
        "XMN W 0.68 -> 2 x 0.36 = 0.72 um (fingers at the narrowest nfet), "
        "sky130_fd_pr__nfet_01v8 -> sky130_fd_pr__special_nfet_01v8")
    assert re.findall(r"^XMN_f\d .* (\S+) w=([\d.]+)", r["text"], re.M) == \
        [("sky130_fd_pr__special_nfet_01v8", "0.36")] * 2
    spice = tmp_path / "dense.spice"
    spice.write_text(r["text"])
    extracted = magic.extract_lvs(r["gds"], "uvt238__inv_1w", tmp_path / "x")
    result = lvs.lvs(extracted, spice, "uvt238__inv_1w", tmp_path / "lvs", CELLS["inv_1"].pins)
    assert result.match, result.reasons


@pytest.mark.damage("inv_1 nfet XMN drawn {w:g} um (narrowest dense nfet 0.36 um)",
                    caught_by="retargeter device limit")
@pytest.mark.parametrize("w, fits", [(0.355, False), (0.36, True)])
def test_nfet_below_the_narrowest_is_refused_naming_device_and_limit(w, fits, tmp_path):
    """One grid step under the template's narrowest nfet is refused with the device and the
    limit named; at it the cell is rebuilt."""
    r = rl.retarget_one(inv_1_source(tmp_path, w, "inv_1n"), "uvt238", TEMPLATE, tmp_path / "work")
    if fits:
        assert "error" not in r, r.get("error")
        return
    assert r["error"] == ("uvt272__inv_1: XMN nfet W 0.355 um is below the narrowest nfet of "
                          "template_238.yaml (0.36 um): it does not fit")


@pytest.mark.damage("a run with one cell that does not fit", caught_by="retargeter device limit")
def test_a_cell_that_does_not_fit_leaves_the_others_complete(tmp_path):
    narrow = inv_1_source(tmp_path, 0.355, "inv_1n")
    listing = tmp_path / "library_238.yaml"
    data = yaml.safe_load(DENSE_FILE.read_text())
    data["retarget"] = [{"name": "inv_1", "from": "uvt272__inv_1"},
                        {"name": narrow.name, "from": narrow.cell, "gds": str(narrow.given),
                         "schematic": str(narrow.spice), "function": narrow.function,
                         "kit": narrow.kit}]
    listing.write_text(yaml.safe_dump(data, sort_keys=False))
    lines = []
    results = rl.retarget_all(listing, 2, tmp_path / "work", tmp_path / "out", lines.append)
    assert ["entry" in r for r in results] == [True, False]
    assert "XMN nfet W 0.355 um is below the narrowest nfet" in lines[2]
    written = yaml.safe_load((tmp_path / "out" / "cells.yaml").read_text())
    assert [e["name"] for e in written["cells"]] == ["inv_1"]
    assert written["failed"][0]["name"] == narrow.name and "0.36 um" in written["failed"][0]["error"]
    assert (tmp_path / "out" / "inv_1.spice").exists()
    assert not (tmp_path / "out" / f"{narrow.name}.spice").exists()


FINGER = "XMPA1_f1"     # a pfet finger of the retargeted aoi21_1: 0.5 of XMPA1's 1.0 um


@pytest.mark.parametrize("dw, caught", [(0.015, True), (0.005, False), (-0.015, True), (-0.005, False)])
@pytest.mark.damage("retargeted aoi21_1 finger XMPA1_f1 W {dw:+g} um (netgen tolerance 1 % of 1.0 um)",
                    caught_by="netgen LVS property check")
def test_retargeted_finger_w_past_tolerance_caught_by_lvs(dw, caught, generated, tmp_path):
    spec, _, gds = generated("uvt238__aoi21_1")
    assert spec.schematic.devices[FINGER].w == 0.5
    bad = damage.change_finger_w(gds, spec.full_name, tech_for(spec), spec, FINGER, dw,
                                 tmp_path / "finger.gds")
    result = lvs_check(bad, spec, tmp_path)["lvs"]
    assert result[0] != caught, result[1]
    if caught:
        assert "property errors" in result[1], result[1]


def test_command_rebuilds_a_cell_of_ones_own(source_gds, tmp_path, capsys):
    src = SOURCES["hand_aoi21_1"]
    args = ["cell", str(source_gds("hand_aoi21_1")), str(src.spice), "--name", "mine",
            "--function", src.function, "--kit", src.kit, "-o", str(tmp_path / "out")]
    assert main(args) == 0
    assert sorted(p.name for p in (tmp_path / "out").iterdir() if p.is_file()) == \
        ["mine.yaml", "uvt238__mine.gds", "uvt238__mine.spice"]
    assert "3 devices folded" in capsys.readouterr().out


@pytest.mark.damage("the command given a schematic with a device the layout lacks",
                    caught_by="retargeter input check")
def test_command_writes_nothing_for_a_bad_cell(source_gds, tmp_path, capsys):
    src = SOURCES["hand_aoi21_1"]
    bad = tmp_path / "bad.spice"
    bad.write_text(src.text.replace(".ends", "XN9 Y B1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15\n.ends"))
    args = ["cell", str(source_gds("hand_aoi21_1")), str(bad), "--name", "mine",
            "--function", src.function, "--kit", src.kit, "-o", str(tmp_path / "out")]
    assert main(args) == 1
    assert "XN9" in capsys.readouterr().out
    assert not any(p.is_file() for p in (tmp_path / "out").glob("*"))


def unmet_id(name):
    return "retarget-" + name.replace("_", "-")


def area_ratios():
    """{dense cell: dense / source area} of the built cells, from the committed uvt238 LEF and
    the source's width (uvt272 LEF, or the hand drawing)."""
    dense = lef_sizes(ROOT / "library" / "uvt238" / "lef" / "uvt238.lef")
    source = lef_sizes(ROOT / "library" / "uvt272" / "lef" / "uvt272.lef")
    out = {}
    for name in BUILT:
        w, h = dense[f"uvt238__{name}"]
        sw, sh = source.get(SOURCES[name].cell) or (HAND_WIDTH, 2.72)
        out[name] = round(w * h * 1e6) / round(sw * sh * 1e6)
    return out


HAND_WIDTH = 1.84       # tests/cases/aoi21_hand.py WIDTH: 4 sites


def lef_sizes(path):
    sizes, macro = {}, None
    for line in Path(path).read_text().splitlines():
        m = re.match(r"\s*MACRO\s+(\S+)", line)
        macro = m.group(1) if m else macro
        m = re.match(r"\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", line)
        if m and macro:
            sizes[macro] = (float(m.group(1)), float(m.group(2)))
    return sizes


def retarget_problems(rows, ratios, failed):
    """Unmet rows missing or standing for a met figure: a row per cell not retargeted (id
    retarget-<name>) quoting its failure, none for a built one; the area row quotes every
    ratio past AREA_AIM ('name r') and no other."""
    have = {r["id"]: r for r in rows}
    problems = [f"{n}: not retargeted, no row {unmet_id(n)}" for n in failed if unmet_id(n) not in have]
    problems += [f"{n}: row {unmet_id(n)} does not quote 'does not fit'" for n in failed
                 if unmet_id(n) in have and "does not fit" not in have[unmet_id(n)]["measured"]]
    problems += [f"{n}: built, but row {unmet_id(n)} stands" for n in ratios if unmet_id(n) in have]
    area = have.get("retarget-area", {}).get("measured", "")
    past = {n: r for n, r in ratios.items() if r > AREA_AIM}
    problems += [f"{n}: area {r:.3f} not quoted" for n, r in past.items() if f"{n} {r:.3f}" not in area]
    problems += [f"{n}: area {r:.3f} met, but quoted" for n, r in ratios.items()
                 if n not in past and re.search(rf"\b{n} \d", area)]
    if past and "retarget-area" not in have:
        problems.append("no row retarget-area")
    return problems


def test_unmet_list_holds_every_retarget_result():
    assert retarget_problems(unmet.load(), area_ratios(), FAILED) == []


@pytest.mark.damage("an area ratio just past the aim left out, one at it quoted, a failed "
                    "cell without its row", caught_by="unmet list against the retarget results")
def test_retarget_rows_just_past_and_at_the_aim():
    rows = [{"id": "retarget-area", "measured": "a 0.876"}, {"id": "retarget-b", "measured": "does not fit"}]
    assert retarget_problems(rows, {"a": 0.876, "c": 0.875}, {"b": {}}) == []
    assert retarget_problems(rows, {"a": 0.876, "c": 0.875001}, {"b": {}}) == \
        ["c: area 0.875 not quoted"]
    assert retarget_problems(rows[:1], {"a": 0.876}, {"b": {}}) == \
        ["b: not retargeted, no row retarget-b"]
    met = [{"id": "retarget-area", "measured": "a 0.876, c 0.875"}]
    assert retarget_problems(met, {"a": 0.876, "c": 0.875}, {}) == ["c: area 0.875 met, but quoted"]


@pytest.mark.parametrize("how", ["cells.yaml removed", "an entry removed", "a name not listed",
                                 "retarget not a list"])
@pytest.mark.damage("retarget output: {how}", caught_by="library file reader")
def test_retarget_output_removed_or_garbled_stops_the_reader(how, tmp_path, monkeypatch):
    import uvt.cells as cells
    folder = tmp_path / "uvt238" / "retarget"
    shutil.copytree(retarget_dir("uvt238"), folder)
    monkeypatch.setattr(cells, "retarget_dir", lambda lib: tmp_path / lib / "retarget")
    listing = DENSE_FILE
    data = yaml.safe_load((folder / "cells.yaml").read_text())
    if how == "cells.yaml removed":
        (folder / "cells.yaml").unlink()
    elif how == "an entry removed":
        data["cells"] = data["cells"][1:]
        (folder / "cells.yaml").write_text(yaml.safe_dump(data))
    elif how == "a name not listed":
        data["cells"][0]["name"] = "inv_9"
        (folder / "cells.yaml").write_text(yaml.safe_dump(data))
    else:
        listing = tmp_path / "library_238.yaml"
        listing.write_text(DENSE_FILE.read_text().replace("retarget:\n", "retarget: inv_1\nunused:\n"))
    with pytest.raises(CellError, match="retarget"):
        cells.load_library(listing)


def test_report_names_every_cell_and_failure():
    text = (ROOT / "reports" / "retarget.md").read_text()
    for name in BUILT:
        assert re.search(rf"^\| {name} \| {SOURCES[name].cell} \|", text, re.M), name
    for name, f in FAILED.items():
        assert f"- {name} (from {f['from']}): {f['error']}" in text, name


@pytest.mark.parametrize("order", ["as found", "reversed"])
def test_failure_summary_names_the_net_that_failed_most_first(order):
    """Unequal counts in either order: the net with no path in more placements comes first."""
    from uvt.retarget.rebuild import failure_summary
    tried = [("a", "x: 3.22 um: net Y: no path; 3.68 um: net Y: no path"),
             ("b", "x: 3.22 um: net pa: no path"), ("c", "x: 3.22 um: net pa: no path"),
             ("d", "devices XMP_f0 XMP_f1 cannot share one diffusion; add 'break'")]
    if order == "reversed":
        tried = tried[::-1]
    assert failure_summary(tried) == ("no path for net pa in 2; no path for net Y in 1; 1 other "
                                      "failures (first: devices XMP_f0 XMP_f1 cannot share one "
                                      "diffusion; add 'break')")


@pytest.mark.damage("a retarget entry drawn elsewhere without its schematic", caught_by="library file reader")
def test_retarget_entry_drawn_elsewhere_needs_its_schematic(tmp_path):
    listing = tmp_path / "library_238.yaml"
    data = yaml.safe_load(DENSE_FILE.read_text())
    data["retarget"] = [dict(data["retarget"][-1])]
    del data["retarget"][0]["schematic"]
    listing.write_text(yaml.safe_dump(data, sort_keys=False))
    with pytest.raises(CellError, match=r"retarget\[0\] \(hand_aoi21_1\) drawn elsewhere needs \['schematic'\]"):
        rl.sources(listing)


@pytest.mark.parametrize("drop", [(), ("prBoundary",), ("prBoundary", "areaid.standardc")])
def test_source_width_is_read_from_the_cell_outline(drop, tmp_path):
    """The source width comes from the prBoundary, else (kit-style) the areaid.standardc, else
    the cell's bounding box: the hand-drawn AOI21 without them reads 1.84 um, then its extent."""
    import importlib.util
    src = SOURCES["hand_aoi21_1"]
    module_spec = importlib.util.spec_from_file_location("aoi21_hand", src.drawing)
    script = importlib.util.module_from_spec(module_spec)
    module_spec.loader.exec_module(script)
    shapes = [s for s in script.SHAPES if s[0] not in drop]
    gds = script.draw(tmp_path / "hand.gds", shapes=shapes)
    intent = read_cell(gds, src.spice, src.cell, Tech(), src.text, plan=False)
    extent = max(s[3] for s in shapes) - min(s[1] for s in shapes)
    assert intent.width == (round(extent, 4) if len(drop) == 2 else script.WIDTH)
