#!/usr/bin/env python3
import os
import re
import shutil
import subprocess
import sys
import unittest

import klayout.db as kdb

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "layout", "rules.py")

# The script is imported for its tables, and no bytecode may land in the source tree.
sys.dont_write_bytecode = True
sys.path.insert(0, os.path.join(ROOT, "layout"))
import rules  # noqa: E402

# Each run has its own folder, because several runs of the suite may share a checkout.
WORK = os.path.join(ROOT, "build", "rules", "tests", f"run{os.getpid()}")


# DRAWING
class Drawing:
    def __init__(self, cell="top"):
        self.cell = cell
        self.shapes = []

    def box(self, layer, x1, y1, x2, y2):
        self.shapes.append((layer, (x1, y1, x2, y2)))
        return self

    def tie(self, x1, y1, x2, y2):
        self.box("Activ", x1, y1, x2, y2).box("pSD", x1 - 0.2, y1 - 0.2, x2 + 0.2, y2 + 0.2)
        return self.box("Cont", x1 + 0.2, y1 + 0.2, x1 + 0.36, y1 + 0.36)

    def nplus(self, x1, y1, x2, y2):
        return self.box("Activ", x1, y1, x2, y2)

    # An N+ strip from 0.5 um after the left tie to 0.5 um before the right one, whose
    # middle lies the given distance from both ties.
    def strip(self, distance, y=0.0):
        length = 2 * distance
        self.tie(-2, y - 1, 0, y + 2)
        self.tie(length, y - 1, length + 2, y + 2)
        return self.nplus(0.5, y, length - 0.5, y + 1)

    # A tie ring 2 um wide around a square hole, contacted once.
    def ring(self, size):
        for x1, y1, x2, y2 in ((0, 0, size, 2), (0, size - 2, size, size),
                               (0, 2, 2, size - 2), (size - 2, 2, size, size - 2)):
            self.box("Activ", x1, y1, x2, y2).box("pSD", x1 - 0.2, y1 - 0.2, x2 + 0.2, y2 + 0.2)
        return self.box("Cont", 0.5, 0.5, 0.66, 0.66)

    # An n-well with an N+ tap, far from everything, so that the well layer is present.
    def well(self, x=500.0):
        return self.box("NWell", x, 0, x + 30, 10).nplus(x + 5, 4, x + 25, 5)

    def label(self, layer, text, x, y):
        self.shapes.append((layer, (text, x, y)))
        return self

    def write(self, name):
        layout = kdb.Layout()
        layout.dbu = 0.001
        top = layout.create_cell(self.cell)
        for layer, shape in self.shapes:
            index = layout.layer(*rules.LAYERS[layer])
            if isinstance(shape[0], str):
                top.shapes(index).insert(kdb.DText(shape[0], kdb.DTrans(shape[1], shape[2])))
            else:
                top.shapes(index).insert(kdb.DBox(*shape))
        os.makedirs(WORK, exist_ok=True)
        path = os.path.join(WORK, f"{name}.gds")
        layout.write(path)
        return path


def measure(path, cell="top", only=None, netlist=None):
    command = [sys.executable, SCRIPT, path, cell]
    if only:
        command += ["--only", only]
    if netlist:
        command += ["--netlist", netlist]
    done = subprocess.run(command, capture_output=True, text=True, timeout=300)
    figures = {}
    for line in done.stdout.splitlines():
        found = re.fullmatch(r"(\w+) = (-?[0-9]+(?:\.[0-9]+)?)", line)
        if not found:
            raise AssertionError(f"unparsed line from rules.py: {line!r}")
        figures[found.group(1)] = float(found.group(2))
    return done.returncode, figures, done.stderr


class Rules(unittest.TestCase):
    def run_rules(self, drawing, name, only, cell="top"):
        status, figures, errors = measure(drawing.write(name), cell, only)
        self.assertEqual(status, 0, errors)
        return figures


# LU.B
class LatchUp(Rules):
    def lu_b(self, drawing, name):
        return self.run_rules(drawing, name, "lu_b")

    def test_inside(self):
        figures = self.lu_b(Drawing().strip(19.5).well(), "lu_b_inside")
        self.assertAlmostEqual(figures["lu_b_distance_um"], 19.5, delta=0.02)
        self.assertEqual(figures["lu_b_violations"], 0)
        self.assertEqual(figures["lu_b_nplus_areas"], 1)
        self.assertEqual(figures["lu_b_ties"], 2)

    def test_outside(self):
        figures = self.lu_b(Drawing().strip(20.5).well(), "lu_b_outside")
        self.assertAlmostEqual(figures["lu_b_distance_um"], 20.5, delta=0.02)
        self.assertEqual(figures["lu_b_violations"], 1)

    # A short strip's vertices all lie 0.5 um from a tie, and its middle 3 um.
    def test_middle_of_strip(self):
        figures = self.lu_b(Drawing().strip(3.0).well(), "lu_b_short")
        self.assertAlmostEqual(figures["lu_b_distance_um"], 3.0, delta=0.02)

    # The middle of a square inside a ring lies 28 um from it, and its corners 27 um.
    def test_ring(self):
        figures = self.lu_b(Drawing().ring(60).nplus(29, 29, 31, 31).well(), "lu_b_ring")
        self.assertAlmostEqual(figures["lu_b_distance_um"], 28.0, delta=0.02)
        self.assertEqual(figures["lu_b_ties"], 1)
        self.assertEqual(figures["lu_b_violations"], 1)

    def test_corner(self):
        drawing = Drawing().tie(0, 0, 2, 2).nplus(14, 17, 15, 18).well()
        figures = self.lu_b(drawing, "lu_b_corner")
        self.assertAlmostEqual(figures["lu_b_distance_um"], (13 ** 2 + 16 ** 2) ** 0.5, delta=0.02)

    def test_worst_in_both_orders(self):
        first = self.lu_b(Drawing().strip(20.5).strip(21.5, y=100).well(), "lu_b_order1")
        second = self.lu_b(Drawing().strip(21.5).strip(20.5, y=100).well(), "lu_b_order2")
        for figures in (first, second):
            self.assertAlmostEqual(figures["lu_b_distance_um"], 21.5, delta=0.02)
            self.assertEqual(figures["lu_b_violations"], 2)
            self.assertEqual(figures["lu_b_nplus_areas"], 2)

    # Near the strip's middle: P+ without a contact, and a contacted P+ in an n-well.
    # Far away: N+ in an n-well, N+ under PWell.block and Activ under nSD.block.
    def test_what_counts(self):
        drawing = Drawing().strip(19.5).well()
        drawing.box("Activ", 18.5, 3, 20.5, 4).box("pSD", 18.3, 2.8, 20.7, 4.2)
        drawing.box("NWell", 16.5, -7, 22.5, -2).box("Activ", 18.5, -5, 20.5, -3)
        drawing.box("pSD", 18.3, -5.2, 20.7, -2.8).box("Cont", 19, -4.5, 19.16, -4.34)
        drawing.box("PWell.block", 300, 0, 330, 10).nplus(305, 4, 325, 5)
        drawing.box("nSD.block", 400, 0, 430, 10).nplus(405, 4, 425, 5)
        figures = self.lu_b(drawing, "lu_b_counts")
        self.assertAlmostEqual(figures["lu_b_distance_um"], 19.5, delta=0.02)
        self.assertEqual(figures["lu_b_nplus_areas"], 1)
        self.assertEqual(figures["lu_b_ties"], 2)

    def test_no_tie(self):
        drawing = Drawing().nplus(0, 0, 10, 1).well().box("Cont", 0.2, 0.2, 0.36, 0.36)
        drawing.box("Activ", 0, 3, 2, 5).box("pSD", -0.2, 2.8, 2.2, 5.2)
        figures = self.lu_b(drawing, "lu_b_no_tie")
        self.assertNotIn("lu_b_distance_um", figures)
        self.assertEqual(figures["lu_b_ties"], 0)
        self.assertEqual(figures["lu_b_violations"], 1)

    def test_missing_layer(self):
        drawing = Drawing().nplus(0, 0, 10, 1).well().box("Cont", 0.2, 0.2, 0.36, 0.36)
        status, figures, errors = measure(drawing.write("lu_b_no_psd"), only="lu_b")
        self.assertNotEqual(status, 0)
        self.assertEqual(figures, {})
        self.assertIn("pSD", errors)


# WIDE METAL
class WideMetal(Rules):
    # A wide line and a narrow neighbour above it, both 5 um long unless told.
    def pair(self, layer, width, space, run=5.0, neighbour=0.2, drawing=None):
        drawing = drawing or Drawing()
        drawing.box(layer, 0, 0, 5, width)
        return drawing.box(layer, 5 - run, width + space, 5, width + space + neighbour)

    def check(self, rule, figures, space, violations, wide=1):
        self.assertEqual(figures[f"{rule}_wide_lines"], wide)
        self.assertEqual(figures[f"{rule}_violations"], violations)
        self.assertAlmostEqual(figures[f"{rule}_space_um"], space, delta=0.0005)

    def test_metal1(self):
        inside = self.run_rules(self.pair("Metal1", 0.5, 0.23), "m1_inside", "m1")
        outside = self.run_rules(self.pair("Metal1", 0.5, 0.21), "m1_outside", "m1")
        self.check("m1_e", inside, 0.23, 0)
        self.check("m1_e", outside, 0.21, 1)
        self.assertEqual(outside["m1_f_wide_lines"], 0)
        self.assertNotIn("m1_f_space_um", outside)

    def test_metal2(self):
        inside = self.run_rules(self.pair("Metal2", 0.5, 0.25), "m2_inside", "m2")
        outside = self.run_rules(self.pair("Metal2", 0.5, 0.23), "m2_outside", "m2")
        self.check("m2_e", inside, 0.25, 0)
        self.check("m2_e", outside, 0.23, 1)

    def test_metal3_to_metal5(self):
        for level in (3, 4, 5):
            layer = f"Metal{level}"
            rule = f"m{level}_e"
            inside = self.run_rules(self.pair(layer, 0.5, 0.25), f"{rule}_inside", f"m{level}")
            outside = self.run_rules(self.pair(layer, 0.5, 0.23), f"{rule}_outside", f"m{level}")
            self.check(rule, inside, 0.25, 0)
            self.check(rule, outside, 0.23, 1)

    def plate(self, layer, space):
        drawing = Drawing().box(layer, 0, 0, 20, 12)
        return drawing.box(layer, 5, 12 + space, 20, 12.3 + space)

    def test_ten_microns(self):
        for level in (1, 2, 3, 4, 5):
            layer = f"Metal{level}"
            rule = f"m{level}_f"
            inside = self.run_rules(self.plate(layer, 0.61), f"{rule}_inside", f"m{level}")
            outside = self.run_rules(self.plate(layer, 0.59), f"{rule}_outside", f"m{level}")
            self.check(rule, inside, 0.61, 0)
            self.check(rule, outside, 0.59, 1)
            self.check(f"m{level}_e", outside, 0.59, 0)

    # A 12 um plate with a neighbour over only 9 um is held to the narrow rule alone.
    def test_ten_microns_short_run(self):
        drawing = Drawing().box("Metal1", 0, 0, 20, 12).box("Metal1", 11, 12.3, 20, 12.5)
        figures = self.run_rules(drawing, "m1_f_short", "m1")
        self.assertEqual(figures["m1_f_violations"], 0)
        self.assertNotIn("m1_f_space_um", figures)
        self.check("m1_e", figures, 0.3, 0)

    def test_topmetal2(self):
        def drawing(space):
            return Drawing().box("TopMetal2", 0, 0, 60, 6).box("TopMetal2", 5, 6 + space, 60, 8 + space)
        inside = self.run_rules(drawing(5.1), "tm2_inside", "tm2")
        outside = self.run_rules(drawing(4.9), "tm2_outside", "tm2")
        self.check("tm2_br", inside, 5.1, 0)
        self.check("tm2_br", outside, 4.9, 1)

    def test_width_threshold(self):
        figures = self.run_rules(self.pair("Metal1", 0.3, 0.19), "m1_at_width", "m1")
        self.assertEqual(figures["m1_e_wide_lines"], 0)
        self.assertEqual(figures["m1_e_violations"], 0)
        self.assertNotIn("m1_e_space_um", figures)
        figures = self.run_rules(self.pair("Metal1", 0.31, 0.19), "m1_over_width", "m1")
        self.check("m1_e", figures, 0.19, 1)
        figures = self.run_rules(self.pair("Metal2", 0.39, 0.22), "m2_at_width", "m2")
        self.assertEqual(figures["m2_e_wide_lines"], 0)

    def test_run_threshold(self):
        short = self.run_rules(self.pair("Metal1", 0.5, 0.21, run=0.9), "m1_run_short", "m1")
        self.assertEqual(short["m1_e_violations"], 0)
        self.assertEqual(short["m1_e_neighbours"], 0)
        self.assertNotIn("m1_e_space_um", short)
        long = self.run_rules(self.pair("Metal1", 0.5, 0.21, run=1.1), "m1_run_long", "m1")
        self.check("m1_e", long, 0.21, 1)

    # Two wide lines 0.20 um apart are one violation, and a notch of one polygon counts.
    def test_two_wide_lines_and_notch(self):
        drawing = Drawing().box("Metal1", 0, 0, 5, 0.5).box("Metal1", 0, 0.7, 5, 1.2)
        self.check("m1_e", self.run_rules(drawing, "m1_two_wide", "m1"), 0.2, 1, wide=2)
        drawing = Drawing().box("Metal1", 0, 0, 0.5, 5).box("Metal1", 0.5, 0, 0.7, 0.5)
        drawing.box("Metal1", 0.7, 0, 1.2, 5)
        self.check("m1_e", self.run_rules(drawing, "m1_notch", "m1"), 0.2, 1)

    def test_worst_in_both_orders(self):
        def drawing(lower, upper):
            result = Drawing().box("Metal1", 0, 0, 5, 0.5)
            result.box("Metal1", 0, -lower - 0.2, 5, -lower)
            return result.box("Metal1", 0, 0.5 + upper, 5, 0.7 + upper)
        for name, figures in (
                ("first", self.run_rules(drawing(0.20, 0.21), "m1_order1", "m1")),
                ("second", self.run_rules(drawing(0.21, 0.20), "m1_order2", "m1"))):
            with self.subTest(name):
                self.check("m1_e", figures, 0.20, 2)
                self.assertEqual(figures["m1_e_neighbours"], 2)

    # A stub, a step and a corner of the wide line's own polygon are not spaces.
    def test_own_polygon(self):
        drawing = Drawing().box("Metal1", 0, 0, 5, 0.5).box("Metal1", 2.4, 0.5, 2.6, 3)
        drawing.box("Metal1", 5, 0, 10, 0.2).box("Metal1", -3, 0, 0, 0.2)
        figures = self.run_rules(drawing, "m1_own", "m1")
        self.assertEqual(figures["m1_e_wide_lines"], 1)
        self.assertEqual(figures["m1_e_neighbours"], 0)
        self.assertEqual(figures["m1_e_violations"], 0)

    def test_missing_layer(self):
        status, figures, errors = measure(self.pair("Metal1", 0.5, 0.3).write("no_metal5"), only="m1,m5")
        self.assertNotEqual(status, 0)
        self.assertEqual(figures, {})
        self.assertIn("Metal5", errors)


# INPUTS
class Inputs(Rules):
    def test_missing_file(self):
        status, figures, errors = measure(os.path.join(WORK, "nothing.gds"))
        self.assertNotEqual(status, 0)
        self.assertEqual(figures, {})

    def test_garbled_file(self):
        os.makedirs(WORK, exist_ok=True)
        path = os.path.join(WORK, "garbled.gds")
        with open(path, "wb") as handle:
            handle.write(b"\x00\x06\x00\x02\x02\x58" + b"not a layout" * 10)
        status, figures, errors = measure(path)
        self.assertNotEqual(status, 0)
        self.assertEqual(figures, {})

    def test_missing_cell(self):
        path = Drawing().strip(5).well().write("other_cell")
        status, figures, errors = measure(path, cell="orgel_core", only="lu_b")
        self.assertNotEqual(status, 0)
        self.assertEqual(figures, {})
        self.assertIn("orgel_core", errors)

    def test_unknown_group(self):
        status, figures, errors = measure(Drawing().strip(5).well().write("unknown_group"), only="m6")
        self.assertNotEqual(status, 0)
        self.assertEqual(figures, {})

    def test_every_layer_by_default(self):
        drawing = Drawing().strip(5).well()
        for layer in ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal2"):
            drawing.box(layer, 0, 20, 30, 30)
        figures = self.run_rules(drawing, "every_layer", None)
        self.assertIn("lu_b_distance_um", figures)
        for rule in rules.METAL_RULES:
            self.assertEqual(figures[f"{rule[0]}_violations"], 0)
        status, figures, errors = measure(Drawing().strip(5).well().write("no_metal"))
        self.assertNotEqual(status, 0)
        self.assertIn("Metal1", errors)

    def netlist(self, name, text):
        os.makedirs(WORK, exist_ok=True)
        path = os.path.join(WORK, f"{name}.spice")
        with open(path, "w") as handle:
            handle.write(text)
        return path

    def test_ports_labelled(self):
        drawing = Drawing().strip(5).well().label("Metal2", "A", 1, 1).label("Metal3", "B", 2, 2)
        path = self.netlist("ports", "* two ports\n.subckt top A\n+ B\nR1 A B 1k\n.ends\n")
        status, figures, errors = measure(drawing.write("ports"), only="lu_b", netlist=path)
        self.assertEqual(status, 0, errors)
        self.assertEqual(figures["ports_labelled"], 2)
        self.assertIn("lu_b_distance_um", figures)

    def test_port_without_label(self):
        drawing = Drawing().strip(5).well().label("Metal2", "A", 1, 1)
        path = self.netlist("port_missing", ".subckt top A B\nR1 A B 1k\n.ends\n")
        status, figures, errors = measure(drawing.write("port_missing"), only="lu_b", netlist=path)
        self.assertNotEqual(status, 0)
        self.assertEqual(figures, {})
        self.assertIn("B", errors)

    def test_netlist_without_cell(self):
        drawing = Drawing().strip(5).well().label("Metal2", "A", 1, 1)
        path = self.netlist("other_subckt", ".subckt other A\n.ends\n")
        status, figures, errors = measure(drawing.write("other_subckt"), only="lu_b", netlist=path)
        self.assertNotEqual(status, 0)
        self.assertIn("no subcircuit top", errors)
        status, figures, errors = measure(drawing.write("no_netlist"), only="lu_b",
                                          netlist=os.path.join(WORK, "nothing.spice"))
        self.assertNotEqual(status, 0)

    # The layer numbers are checked against the kit's own layer map.
    def test_kit_layer_map(self):
        pdk = os.environ.get("PDK_ROOT") or "/opt/pdk"
        path = os.path.join(pdk, "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")
        with open(path) as handle:
            text = handle.read()
        kit = {}
        for block in re.findall(r"<properties>(.*?)</properties>", text, re.S):
            name = re.search(r"<name>(.*?)</name>", block)
            source = re.search(r"<source>(\d+)/(\d+)", block)
            if name and source:
                kit[name.group(1)] = (int(source.group(1)), int(source.group(2)))
        for layer, numbers in rules.LAYERS.items():
            key = layer if "." in layer else f"{layer}.drawing"
            self.assertEqual(kit.get(key), numbers, layer)


def main():
    result = unittest.main(exit=False, verbosity=1).result
    failed = len(result.failures) + len(result.errors) + len(result.skipped)
    if result.wasSuccessful() and not result.skipped:
        shutil.rmtree(WORK, ignore_errors=True)
    if result.testsRun == 0:
        print("no test ran")
        failed += 1
    print(f"{result.testsRun - failed} passed, {failed} failed")
    return 1 if failed or not result.wasSuccessful() else 0


if __name__ == "__main__":
    sys.exit(main())
