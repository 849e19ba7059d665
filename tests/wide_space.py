# The kit's wide-line space rules M1.e, M1.f and Mn.e, Mn.f (n = 2 to 5) on one drawn block, run
# by `klayout -zz -rd gds=FILE -rd cell=NAME -r tests/wide_space.py`: the space beside a part of a
# line wider than the rule's width, over a parallel run longer than the rule's length, between two
# lines or across a notch of one. The sign-off's DRC does not report every such space (README,
# "Commands"). Prints one line per violation and a count, and exits 1 if there is any; exits 2 where it
# finds no such cell or meets an edge that is not upright or level; any error exits non-zero.
import json
import os
import sys

import pya

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "layout"))
from kit import LAYERS  # noqa: E402

RULES = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json")
METALS = {"Metal1": "M1", "Metal2": "Mn", "Metal3": "Mn", "Metal4": "Mn", "Metal5": "Mn"}   # the rules' keys


def main():
    rules = json.load(open(RULES))["drc_rules"]
    layout = pya.Layout()
    layout.read(gds)            # noqa: F821 (set by -rd)
    top = layout.cell(cell)     # noqa: F821 (set by -rd)
    if top is None:
        print(f"no cell {cell} in {gds}")   # noqa: F821
        return 2
    dbu = layout.dbu
    found, checked = 0, 0
    for metal, key in METALS.items():
        shapes = pya.Region(top.begin_shapes_rec(layout.layer(*LAYERS[metal]))).merged()
        name = metal.replace("Metal", "M")
        for rule in ("e", "f"):
            space = round(rules[f"{key}_{rule}"] / dbu)
            width = round(rules[f"{key}_{rule}_w"] / dbu)
            run = round(rules[f"{key}_{rule}_cr"] / dbu)
            wide = shapes.sized(-(width // 2)).sized(width // 2)
            pairs = shapes.space_check(space, False, pya.Region.Projection, None, run + 1, None)
            checked += 1
            for pair in pairs.each():
                runs = []
                for edge in (pair.first, pair.second):
                    if edge.dx() != 0 and edge.dy() != 0:
                        print(f"{cell}: {name}.{rule}: an edge at 45 degrees or other, not judged: {edge}")   # noqa: F821
                        return 2
                    # the part of this edge that bounds a wide part of the line
                    touch = pya.Edges([edge]).extended(0, 0, 2, 2, False) & wide
                    box = touch.bbox()
                    runs.append(0 if touch.is_empty() else box.width() if edge.dy() == 0 else box.height())
                if max(runs) > run:
                    found += 1
                    centre = pair.bbox().center()
                    print(f"{cell}: {name}.{rule}: space {pair.distance() * dbu:.3f} um, under "   # noqa: F821
                          f"{space * dbu:.2f} um beside a line wider than {width * dbu:.2f} um over "
                          f"{max(runs) * dbu:.2f} um, at ({centre.x * dbu:.3f}, {centre.y * dbu:.3f})")
    print(f"{cell}: {checked} wide-line space rules checked, {found} violations")   # noqa: F821
    return 1 if found else 0


sys.exit(main())
