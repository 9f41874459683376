"""Kit rules that the sign-off's DRC does not run, checked on every drawn cell.

signoff's drc check runs Magic's rules and the kit's KLayout manufacturing deck (sky130A_mr.drc).
Neither has licon.15, the 0.1 um enclosure of a poly contact by npc: Magic writes npc itself and
does not check drawn npc against it, and the manufacturing deck leaves the rule out. The kit's full
KLayout deck (sky130A.lydrc) has it, in its front-end section, which that deck switches off. This
test takes the rule's line and the three layers that it reads from the full deck, as the kit writes
them, and runs them with KLayout on one thread on each GDS that make layout draws.
"""
import functools
import os
import re
import shutil
import subprocess
import sys
import xml.etree.ElementTree as ElementTree

import gdstk
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
GDS = os.path.join(ROOT, "build", "gds")
sys.path.insert(0, os.path.join(ROOT, "tools"))
from draw_layout import BLOCKS  # noqa: E402

RULES = ("licon.15",)
LAYERS = ("poly", "licon", "npc")


def full_deck():
    return os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "klayout", "drc", "sky130A.lydrc")


@functools.lru_cache(maxsize=None)
def rule_script(rules=RULES):
    """KLayout DRC script of the full deck's lines for the layers and the rules, in the deck's words; read once."""
    layer_lines, rule_lines = {}, {}
    with open(full_deck()) as handle:
        for line in handle:
            layer = re.match(r"\s*(\w+)\s*=\s*polygons\(\s*\d+\s*,\s*\d+\s*\)\s*$", line)
            if layer and layer[1] in LAYERS:
                layer_lines.setdefault(layer[1], line.strip())
            rule = re.search(r'\.output\(\s*"([^"]+)"', line)
            if rule and rule[1] in rules:
                rule_lines.setdefault(rule[1], line.strip())
    missing = [name for name in LAYERS if name not in layer_lines] + [name for name in rules if name not in rule_lines]
    assert not missing, f"the kit's full deck has no line for {missing}"
    return "\n".join(["source($input)", 'report("kit rules", $report)', "threads(1)", "deep",
                      *(layer_lines[name] for name in LAYERS), *(rule_lines[name] for name in rules)]) + "\n"


def markers(gds, folder):
    """Items of the report, by rule, from KLayout run on one GDS."""
    klayout = shutil.which("klayout")
    assert klayout, "klayout is not on PATH"
    script = os.path.join(folder, "rules.drc")
    with open(script, "w") as handle:
        handle.write(rule_script())
    report = os.path.join(folder, os.path.basename(gds) + ".lyrdb")
    run = subprocess.run([klayout, "-b", "-r", script, "-rd", f"input={gds}", "-rd", f"report={report}"],
                         capture_output=True, text=True, timeout=600)
    assert run.returncode == 0, f"klayout failed on {gds}:\n{run.stdout[-2000:]}\n{run.stderr[-2000:]}"
    assert os.path.isfile(report), f"klayout wrote no report for {gds}"
    tree = ElementTree.parse(report).getroot()
    categories = {element.findtext("name") for element in tree.iter("category")}
    assert set(RULES) <= categories, f"the report of {gds} lacks {set(RULES) - categories}"
    found = {}
    for item in tree.iter("item"):
        name = item.findtext("category").strip("'")
        found[name] = found.get(name, 0) + 1
    return found


@pytest.mark.parametrize("cell", sorted(BLOCKS))
def test_drawn_cell_meets_licon_15(cell, tmp_path):
    gds = os.path.join(GDS, f"{cell}.gds")
    assert os.path.isfile(gds), f"{gds} is missing: run make layout"
    assert markers(gds, str(tmp_path)) == {}


def test_rule_finds_a_short_enclosure(tmp_path):
    """A poly contact with npc 0.095 um short of it on one side gives one licon.15 marker."""
    from layout import primitives as p

    library = gdstk.Library(unit=1e-6, precision=1e-9)
    cell = library.new_cell("short_npc")
    p.rect(cell, "poly", 0, 0, 0.37, 0.37)
    p.rect(cell, "licon", 0.1, 0.1, 0.27, 0.27)
    p.rect(cell, "npc", 0.005, 0.0, 0.37, 0.37)
    gds = str(tmp_path / "short_npc.gds")
    library.write_gds(gds)
    assert markers(gds, str(tmp_path)) == {"licon.15": 1}
