# A test input for tests/wide_space.py, drawn by `klayout -zz -rd output=FILE -r` this script:
# two spaces that break the kit's wide-line rules and two that keep them, in one cell "case".
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "..", "layout"))
from kit import Drawing  # noqa: E402

case = Drawing("case")
# M1.e broken across a notch: one line bent back on itself, arms 0.6 and 0.5 um wide, 0.2 um apart over 5.8 um
case.box("Metal1", 0, 0, 13, 0.6)
case.box("Metal1", 0, 0.6, 0.5, 0.8)
case.box("Metal1", 0, 0.8, 6.3, 1.3)
# M2.e broken between two lines 1.85 and 3.45 um wide, 0.225 um apart over 1.9 um
case.box("Metal2", 0, 0, 1.85, 4.0)
case.box("Metal2", 2.075, 1.0, 5.525, 2.9)
# kept: Metal1 lines 0.3 um wide (not wider than 0.3 um) 0.18 um apart; Metal2 lines 0.24 um apart
case.box("Metal1", 20, 0, 30, 0.3)
case.box("Metal1", 20, 0.48, 30, 0.78)
case.box("Metal2", 20, 5, 30, 6)
case.box("Metal2", 20, 6.24, 30, 7.24)
case.write(output)    # noqa: F821 (set by -rd)
