# Deck seams tests
#
# Runs crates/icsieve/deck_seams.py on a tiny library built in a temporary folder at test time.
# Two cells are one site high and carry npc near their right edge, and a third is two sites high.
# The npc gaps across their seams are set from npc.2 and the npc grid as read from the kit's
# KLayout deck. Two cases run the kit's deck, three deck runs in all. Two more run fake decks
# written here in KLayout, the timed cases run a fake KLayout, and the input faults must stop
# before the deck they are given is called.

import math
import os
import re
import subprocess
import sys
import tempfile
import time
import unittest

import klayout.db as db

SCRIPT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "deck_seams.py")
sys.path.insert(0, os.path.dirname(SCRIPT))
import deck_seams  # noqa: E402

SITE = "unithd"
SITE_WIDTH = 460
SITE_HEIGHT = 2720
CELL_WIDTH = 3 * SITE_WIDTH
NPC_BOTTOM = 500
NPC_TOP = 1000
NEAR = "npc_near"
CLEAR = "npc_clear"
DOUBLE = "double_row"
SUMMARY_RATE = re.compile(r"^time per seam after start-up (\S+) ms wall, (\S+) ms processor$",
                          re.MULTILINE)
PLAIN_RATE = re.compile(r"^plain time per seam (\S+) ms wall$", re.MULTILINE)

# Fake KLayout that burns processor time and sleeps by run, the one-seam run or the sample run.
# The real KLayout takes seconds to start, with about half a second of spread, which would hide
# the set delays.
FAKE_KLAYOUT = """#!{python}
# Fake KLayout with a set delay in each run
import os
import sys
import time

arguments = sys.argv[1:]
values = dict(arguments[position + 1].split("=", 1)
              for position, word in enumerate(arguments) if word == "-rd")
one_seam = os.path.basename(values["input"]) == "first_seam.gds"
burn, pause = ({one_burn}, {one_sleep}) if one_seam else ({sample_burn}, {sample_sleep})
finish = time.process_time() + burn
while time.process_time() < finish:
    pass
time.sleep(pause)
with open(values["report"], "w", encoding="utf-8") as handle:
    handle.write({report!r})
"""
FAKE_REPORT = ("<?xml version=\"1.0\" encoding=\"utf-8\"?>\n<report-database>\n"
               "<categories><category><name>fake.1</name></category></categories>\n"
               "<cells/>\n<items/>\n</report-database>\n")

library = {}


def progress(message):
    print(f"test_deck_seams: {message}", flush=True)


def micrometres(nanometres):
    return f"{nanometres / 1000:.3f}"


def kit_deck():
    kit_root = os.environ.get("PDK_ROOT")
    kit = os.environ.get("PDK")
    if not kit_root or not kit:
        raise RuntimeError("PDK_ROOT and PDK must name the process kit")
    return os.path.join(kit_root, kit, "libs.tech", "klayout", "drc", "sky130A_mr.drc")


def deck_nanometres(text, pattern, what):
    found = re.search(pattern, text)
    if found is None:
        raise RuntimeError(f"the kit's deck has no {what}")
    return round(float(found.group(1)) * 1000)


# Library

def write_gds(path, npc_offsets):
    layout = db.Layout()
    layout.dbu = 0.001
    areaid = layout.layer(*deck_seams.AREAID_STANDARD_CELL)
    npc = layout.layer(95, 20)
    for name, offset in npc_offsets.items():
        cell = layout.create_cell(name)
        cell.shapes(areaid).insert(db.Box(0, 0, CELL_WIDTH, SITE_HEIGHT))
        cell.shapes(npc).insert(db.Box(library["clear_offset"], NPC_BOTTOM, CELL_WIDTH - offset,
                                       NPC_TOP))
    double = layout.create_cell(DOUBLE)
    double.shapes(areaid).insert(db.Box(0, 0, SITE_WIDTH, 2 * SITE_HEIGHT))
    layout.write(path)


def macro(name, width, height):
    return (f"MACRO {name}\n  CLASS CORE ;\n  ORIGIN 0 0 ;\n"
            f"  SIZE {micrometres(width)} BY {micrometres(height)} ;\n"
            f"  SITE {SITE} ;\nEND {name}\n\n")


def read_file(path):
    with open(path, encoding="utf-8") as handle:
        return handle.read()


def write_file(path, text):
    with open(path, "w", encoding="utf-8") as handle:
        handle.write(text)
    return path


def setUpModule():
    start = time.monotonic()
    folder = tempfile.TemporaryDirectory(prefix="test_deck_seams_")
    root = folder.name
    library["folder"] = folder
    library["root"] = root

    # Rule values from the kit's deck
    deck_text = read_file(kit_deck())
    required = deck_nanometres(deck_text, r"npc\.space\(([0-9.]+)[^)]*\)\.output\(\"npc\.2\"",
                               "npc.2 spacing")
    grid = deck_nanometres(deck_text, r"npc\.ongrid\(([0-9.]+)\)", "npc grid")
    clear_offset = math.ceil(required / 2 / grid) * grid
    library.update(required=required, clear_offset=clear_offset,
                   near_offset=clear_offset - grid)
    progress(f"npc.2 {micrometres(required)} um and npc grid {micrometres(grid)} um from the "
             f"kit's deck, npc {micrometres(clear_offset - grid)} um and "
             f"{micrometres(clear_offset)} um inside the right edges")

    # Cells and their LEF
    gds = os.path.join(root, "library.gds")
    write_gds(gds, {NEAR: library["near_offset"], CLEAR: clear_offset})
    cells = (macro(NEAR, CELL_WIDTH, SITE_HEIGHT) + macro(CLEAR, CELL_WIDTH, SITE_HEIGHT)
             + macro(DOUBLE, SITE_WIDTH, 2 * SITE_HEIGHT))
    library["gds"] = gds
    library["lef"] = write_file(os.path.join(root, "library.lef"),
                                f"VERSION 5.7 ;\n\n{cells}END LIBRARY\n")
    library["tech_lef"] = write_file(
        os.path.join(root, "tech.lef"),
        f"VERSION 5.7 ;\n\nSITE {SITE}\n  SYMMETRY Y ;\n  CLASS CORE ;\n"
        f"  SIZE {micrometres(SITE_WIDTH)} BY {micrometres(SITE_HEIGHT)} ;\nEND {SITE}\n\n"
        f"END LIBRARY\n")

    # Deck that marks any call to it
    library["called"] = os.path.join(root, "deck_called")
    library["sentinel"] = write_file(
        os.path.join(root, "sentinel.drc"),
        f"# Fake deck that marks its call\nFile.write(\"{library['called']}\", \"called\\n\")\n"
        f"raise \"the deck was called\"\n")
    progress(f"built the library in {root} in {time.monotonic() - start:.2f} s")


def tearDownModule():
    library["folder"].cleanup()


# Finding lines

def gap_line(left, right, orientations, x=None, measured=None):
    # Both cells keep their npc one clear offset inside the left edge
    left_offset = right_edge_offset(left)
    right_orientation = orientations.split("|")[1]
    if right_orientation == "FN":
        right_offset, right_edge = right_edge_offset(right), "right"
    else:
        right_offset, right_edge = library["clear_offset"], "left"
    gap = left_offset + right_offset

    # Place as icsieve abut gives it, the middle of the gap at the bottom of the facing edges
    if x is None:
        x = CELL_WIDTH - left_offset + gap // 2
    if measured is None:
        measured = gap
    return (f"{left}|{right} {orientations} ({micrometres(x)}, {micrometres(NPC_BOTTOM)}): "
            f"npc.2: npc gap {micrometres(measured)} um across the seam, "
            f"needs {micrometres(library['required'])} um; {right} npc stops "
            f"{micrometres(right_offset)} um inside its {right_edge} edge")


def right_edge_offset(name):
    return library["near_offset"] if name == NEAR else library["clear_offset"]


def near_gap():
    return 2 * library["near_offset"]


def mixed_gap():
    return library["near_offset"] + library["clear_offset"]


def clear_gap():
    return 2 * library["clear_offset"]


def near_line(**changes):
    return gap_line(NEAR, NEAR, "N|FN", **changes)


def stacked_line():
    return (f"{NEAR}/{CLEAR} N/FS 0.000 (0.500, 2.720): npc.2: npc gap 0.100 um across "
            f"the bottom rail, needs {micrometres(library['required'])} um; made-up stacked line")


# Runs

def run_script(name, arguments, lines=None, deck=None, environment=None):
    output = os.path.join(library["root"], name)
    command = [sys.executable, SCRIPT, library["gds"], library["lef"], output,
               "--tech-lef", library["tech_lef"], "--site", SITE] + arguments
    if lines is not None:
        seams = write_file(os.path.join(library["root"], f"{name}_seams.txt"),
                           "\n".join(lines) + "\n")
        command += ["--seams", seams]
    if deck is not None:
        command += ["--deck", deck]
    return run_command(name, command, output, environment)


def run_command(name, command, output, environment=None):
    progress(f"{name}: running deck_seams.py")
    start = time.monotonic()
    completed = subprocess.run(command, capture_output=True, text=True, env=environment)
    message = completed.stderr.strip().splitlines()[-1:] or ["no message"]
    progress(f"{name}: exit {completed.returncode} after {time.monotonic() - start:.1f} s, "
             f"{message[0]}")
    completed.output = output
    return completed


def read_output(completed, name):
    return read_file(os.path.join(completed.output, name))


def fake_deck(name, text):
    return write_file(os.path.join(library["root"], name), text)


class RateChecks:
    def assert_positive_rates(self, completed):
        summary = os.path.join(completed.output, "deck_seams.txt")
        if not os.path.exists(summary):
            return None
        text = read_output(completed, "deck_seams.txt")
        rates = SUMMARY_RATE.search(text)
        plain = PLAIN_RATE.search(text)
        self.assertIsNotNone(rates, text)
        self.assertIsNotNone(plain, text)
        wall, processor = float(rates.group(1)), float(rates.group(2))
        self.assertGreater(wall, 0.0, text)
        self.assertGreater(processor, 0.0, text)
        self.assertGreater(float(plain.group(1)), 0.0, text)
        return wall, processor


# Kit deck on listed seams

class ListedSeamsTest(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        # Four seams listed, three taken by the count
        cls.lines = [
            near_line(),
            stacked_line(),
            near_line(measured=near_gap() - 10),
            near_line(measured=near_gap() + 1),
            near_line(x=CELL_WIDTH - library["near_offset"] - 1),
            gap_line(NEAR, CLEAR, "N|FN"),
            gap_line(CLEAR, CLEAR, "N|FN"),
            gap_line(NEAR, NEAR, "N|N"),
        ]
        cls.completed = run_script("listed", ["--count", "3"], lines=cls.lines)
        if cls.completed.returncode == 0:
            cls.matches = read_output(cls.completed, "deck_matches.txt").splitlines()
            cls.others = read_output(cls.completed, "deck_others.txt").splitlines()
            cls.summary = read_output(cls.completed, "deck_seams.txt").splitlines()

    def setUp(self):
        self.assertEqual(self.completed.returncode, 0, self.completed.stderr)
        self.assertTrue(self.matches[0].startswith("# Generated by crates/icsieve/deck_seams.py"))

    def match(self, number):
        # Match lines follow the run lines in order, after the header
        return self.matches[number]

    def test_gap_below_rule_is_confirmed(self):
        line = self.match(1)
        progress(f"gap {micrometres(near_gap())} um: {line}")
        self.assertTrue(line.startswith(f"{NEAR}|{NEAR} N|FN npc.2 in seam_00000: "
                                        f"icsieve {micrometres(near_gap())} um"), line)
        self.assertIn(f"deck edge pair {micrometres(near_gap())} um", line)
        self.assertTrue(line.endswith("matched, same distance, on the icsieve place"), line)

    def test_changed_distance_is_not_confirmed(self):
        line = self.match(2)
        progress(f"distance changed to {micrometres(near_gap() - 10)} um: {line}")
        self.assertIn(f"icsieve {micrometres(near_gap() - 10)} um", line)
        self.assertIn(f"deck edge pair {micrometres(near_gap())} um", line)
        self.assertIn("matched, distance differs", line)

    def test_distance_one_nanometre_off_is_not_confirmed(self):
        line = self.match(3)
        progress(f"distance changed to {micrometres(near_gap() + 1)} um: {line}")
        self.assertIn(f"icsieve {micrometres(near_gap() + 1)} um", line)
        self.assertIn("matched, distance differs", line)

    def test_place_one_nanometre_off_the_marker(self):
        line = self.match(4)
        progress(f"place 1 nm outside the marker: {line}")
        self.assertIn("0.001 um from the icsieve place", line)
        self.assertTrue(line.endswith("matched, same distance, off the icsieve place"), line)

    def test_gap_one_grid_step_below_rule_is_confirmed(self):
        line = self.match(5)
        progress(f"gap {micrometres(mixed_gap())} um: {line}")
        self.assertTrue(line.startswith(f"{NEAR}|{CLEAR} N|FN npc.2 in seam_00001: "), line)
        self.assertIn(f"deck edge pair {micrometres(mixed_gap())} um", line)
        self.assertTrue(line.endswith("matched, same distance, on the icsieve place"), line)

    def test_gap_at_rule_has_no_marker(self):
        line = self.match(6)
        progress(f"gap {micrometres(clear_gap())} um: {line}")
        self.assertTrue(line.startswith(f"{CLEAR}|{CLEAR} N|FN npc.2 in seam_00002: "), line)
        self.assertTrue(line.endswith("deck none, unmatched"), line)
        self.assertEqual([other for other in self.others if other.startswith("seam_00002 ")], [])

    def test_seam_past_count_and_stacked_line_are_not_run(self):
        progress("lines of a fourth seam and of a stacked pair")
        self.assertEqual(len(self.matches), 7, self.matches)
        self.assertIn("icsieve lines run 6", self.summary)
        self.assertIn("icsieve lines not run 2, 1 of stacked pairs and 1 of seams past the count",
                      self.summary)

    def test_summary_counts(self):
        progress("summary of the listed run")
        self.assertIn("  npc.2 2", self.summary)
        self.assertIn("icsieve lines matched by a deck marker of their rule in their seam 5",
                      self.summary)
        self.assertIn("  of these at the same distance to 1 nm, with the icsieve place on the "
                      "marker 2", self.summary)
        self.assertIn("icsieve lines unmatched 1", self.summary)
        categories = [line for line in self.summary if line.startswith("rule categories")]
        self.assertEqual(len(categories), 1, self.summary)
        self.assertGreater(int(categories[0].split()[-1]), 0)


# Kit deck on a sample

class SampleTest(unittest.TestCase, RateChecks):
    def test_sample_rate_is_positive_or_refused(self):
        completed = run_script("sample", ["--count", "16"])
        self.assertIn("2 of 3 LEF cells are one unithd site (2.72 um) high", completed.stdout)
        if completed.returncode == 0:
            wall, processor = self.assert_positive_rates(completed)
            progress(f"sample: {wall} ms wall and {processor} ms processor per seam")
        else:
            self.assertEqual(completed.returncode, 2, completed.stderr)
            self.assertIn("was not slower than the one-seam run", completed.stderr)
            self.assertFalse(os.path.exists(os.path.join(completed.output, "deck_seams.txt")))
            progress("sample: the sample run was not slower, no rate written")


# Faults found before any deck run

class InputFaultTest(unittest.TestCase):
    def setUp(self):
        if os.path.exists(library["called"]):
            os.remove(library["called"])

    def assert_refused(self, completed, message):
        assert_refused(self, completed, message)
        self.assertFalse(os.path.exists(library["called"]), "the deck was called")

    def listed(self, name, lines, arguments=()):
        return run_script(name, list(arguments), lines=lines, deck=library["sentinel"])

    def test_garbled_finding_line(self):
        line = near_line().replace(": npc.2:", " npc.2")
        self.assert_refused(self.listed("garbled_line", [near_line(), line]),
                            "line 2 is not a side-by-side finding")

    def test_garbled_line_with_slash_in_first_word(self):
        self.assert_refused(self.listed("garbled_stacked", [near_line(), f"{NEAR}/{CLEAR} npc"]),
                            "line 2 is not a stacked finding")

    def test_unknown_orientation(self):
        line = near_line().replace("N|FN", "N|S", 1)
        self.assert_refused(self.listed("orientation", [line]), "has orientation S")

    def test_seam_file_without_findings(self):
        self.assert_refused(self.listed("no_findings", [""]), "holds no side-by-side finding")

    def test_seam_file_of_stacked_lines_only(self):
        self.assert_refused(self.listed("stacked_only", [stacked_line()]),
                            "holds no side-by-side finding")

    def test_missing_seam_file(self):
        output = os.path.join(library["root"], "missing_seams")
        command = [sys.executable, SCRIPT, library["gds"], library["lef"], output, "--tech-lef",
                   library["tech_lef"], "--site", SITE, "--seams",
                   os.path.join(library["root"], "absent_seams.txt"), "--deck",
                   library["sentinel"]]
        self.assert_refused(run_command("missing_seams", command, output),
                            "cannot read seam list")

    def test_cell_not_in_library(self):
        line = near_line().replace(f"|{NEAR} ", "|npc_absent ", 1)
        self.assert_refused(self.listed("absent_cell", [line]),
                            "names npc_absent, which is not a single-row cell")

    def test_double_row_cell_in_finding(self):
        line = near_line().replace(f"|{NEAR} ", f"|{DOUBLE} ", 1)
        self.assert_refused(self.listed("double_cell", [line]),
                            f"names {DOUBLE}, which is not a single-row cell")

    def test_lef_cell_not_in_gds(self):
        lef = write_file(os.path.join(library["root"], "extra.lef"),
                         read_file(library["lef"])
                         + macro("npc_absent", CELL_WIDTH, SITE_HEIGHT))
        output = os.path.join(library["root"], "lef_extra")
        command = [sys.executable, SCRIPT, library["gds"], lef, output, "--tech-lef",
                   library["tech_lef"], "--site", SITE, "--count", "4", "--deck",
                   library["sentinel"]]
        self.assert_refused(run_command("lef_extra", command, output),
                            "LEF cell npc_absent is not in the GDS")

    def test_lef_without_macro(self):
        lef = write_file(os.path.join(library["root"], "empty.lef"), "VERSION 5.7 ;\n")
        output = os.path.join(library["root"], "lef_empty")
        command = [sys.executable, SCRIPT, library["gds"], lef, output, "--tech-lef",
                   library["tech_lef"], "--site", SITE, "--deck", library["sentinel"]]
        self.assert_refused(run_command("lef_empty", command, output), "holds no MACRO")

    def test_missing_gds(self):
        output = os.path.join(library["root"], "missing_gds")
        command = [sys.executable, SCRIPT, os.path.join(library["root"], "absent.gds"),
                   library["lef"], output, "--tech-lef", library["tech_lef"], "--site", SITE,
                   "--deck", library["sentinel"]]
        self.assert_refused(run_command("missing_gds", command, output), "cannot read GDS")

    def test_garbled_gds(self):
        gds = write_file(os.path.join(library["root"], "garbled.gds"), "not a GDS file\n")
        output = os.path.join(library["root"], "garbled_gds")
        command = [sys.executable, SCRIPT, gds, library["lef"], output, "--tech-lef",
                   library["tech_lef"], "--site", SITE, "--deck", library["sentinel"]]
        self.assert_refused(run_command("garbled_gds", command, output), "cannot read GDS")

    def test_site_not_in_tech_lef(self):
        self.assert_refused(run_script("absent_site", ["--site", "nosite", "--deck",
                                                       library["sentinel"]]),
                            "has no SITE nosite")

    def test_missing_tech_lef(self):
        output = os.path.join(library["root"], "missing_tech")
        command = [sys.executable, SCRIPT, library["gds"], library["lef"], output, "--tech-lef",
                   os.path.join(library["root"], "absent.lef"), "--site", SITE, "--deck",
                   library["sentinel"]]
        self.assert_refused(run_command("missing_tech", command, output), "cannot read tech LEF")

    def test_listed_count_zero(self):
        self.assert_refused(self.listed("listed_count_zero", [near_line()], ["--count", "0"]),
                            "seam count 0 must be at least 1")

    def test_sample_count_zero(self):
        self.assert_refused(run_script("sample_count_zero", ["--count", "0"],
                                       deck=library["sentinel"]),
                            "sample count 0 must lie between 2 and the 16 seams")

    def test_sample_count_one_below_least(self):
        self.assert_refused(run_script("sample_count_one", ["--count", "1"],
                                       deck=library["sentinel"]),
                            "sample count 1 must lie between 2 and the 16 seams")

    def test_sample_count_one_past_all_seams(self):
        self.assert_refused(run_script("sample_count_seventeen", ["--count", "17"],
                                       deck=library["sentinel"]),
                            "sample count 17 must lie between 2 and the 16 seams")

    def test_count_not_a_number(self):
        self.assert_refused(run_script("count_text", ["--count", "three"],
                                       deck=library["sentinel"]),
                            "invalid int value")

    def test_missing_deck(self):
        self.assert_refused(run_script("missing_deck", [], deck=os.path.join(library["root"],
                                                                             "absent.drc")),
                            "absent.drc not found")

    def test_unknown_kit(self):
        environment = dict(os.environ, PDK="nokit")
        self.assert_refused(run_script("unknown_kit", [], environment=environment),
                            "nokit/libs.tech/klayout/drc/sky130A_mr.drc not found")


# Fake decks run by KLayout

class FakeDeckTest(unittest.TestCase):
    def test_deck_that_raises(self):
        deck = fake_deck("raising.drc", "# Fake deck that fails\nraise \"fake deck failure\"\n")
        assert_refused(self, run_script("raising_deck", [], lines=[near_line()], deck=deck),
                       "exited with status 1")

    def test_deck_with_empty_report(self):
        deck = fake_deck("empty_report.drc",
                         "# Fake deck with an empty report\nFile.open($report, \"w\") { }\n")
        assert_refused(self, run_script("empty_report", [], lines=[near_line()], deck=deck),
                       "is missing or empty")


# Fake KLayout

class FakeKlayoutTest(unittest.TestCase, RateChecks):
    def run_fake(self, name, arguments, lines=None, report=FAKE_REPORT, one_burn=0.0,
                 sample_burn=0.0, one_sleep=0.0, sample_sleep=0.0):
        folder = os.path.join(library["root"], f"{name}_klayout")
        os.makedirs(folder)
        program = write_file(os.path.join(folder, "klayout"), FAKE_KLAYOUT.format(
            python=sys.executable, one_burn=one_burn, sample_burn=sample_burn,
            one_sleep=one_sleep, sample_sleep=sample_sleep, report=report))
        os.chmod(program, 0o755)
        deck = fake_deck(f"{name}.drc", "# Deck for the fake KLayout, which does not read it\n")
        environment = dict(os.environ, PATH=folder + os.pathsep + os.environ["PATH"])
        return run_script(name, arguments, lines=lines, deck=deck, environment=environment)

    def test_report_without_categories(self):
        report = "<report-database><categories/><items/></report-database>\n"
        assert_refused(self, self.run_fake("no_categories", [], lines=[near_line()],
                                           report=report),
                       "has no rule categories")

    def test_report_not_xml(self):
        assert_refused(self, self.run_fake("garbled_report", [], lines=[near_line()],
                                           report="fake.1 0 markers\n"),
                       "cannot parse deck report")

    def test_sample_slower_gives_rate_per_seam(self):
        completed = self.run_fake("sample_slower", ["--count", "3"], sample_burn=0.6)
        self.assertEqual(completed.returncode, 0, completed.stderr)
        self.assertEqual(len(read_output(completed, "seams.txt").splitlines()), 3)
        wall, processor = self.assert_positive_rates(completed)
        progress(f"sample_slower: {wall} ms wall and {processor} ms processor per seam, the "
                 f"sample run of 3 seams burnt 600 ms more")
        self.assertGreater(processor, 250.0)
        self.assertLess(processor, 400.0)

    def test_sample_not_slower_in_wall_time(self):
        completed = self.run_fake("one_seam_slower", ["--count", "2"], one_sleep=0.4)
        self.assert_positive_rates(completed)
        assert_refused(self, completed, "was not slower than the one-seam run")

    def test_sample_not_slower_in_processor_time(self):
        completed = self.run_fake("one_seam_busier", ["--count", "2"], one_burn=0.4,
                                  sample_sleep=0.8)
        self.assert_positive_rates(completed)
        assert_refused(self, completed, "was not slower than the one-seam run")


def assert_refused(case, completed, message):
    case.assertEqual(completed.returncode, 2, completed.stderr)
    case.assertIn(message, completed.stderr)
    for name in ("deck_seams.txt", "deck_matches.txt"):
        case.assertFalse(os.path.exists(os.path.join(completed.output, name)), name)


# Nearest marker

class NearestMarkerTest(unittest.TestCase):
    @staticmethod
    def marker(distance, bottom):
        shape = db.DEdgePair(db.DEdge(1.25, bottom, 1.25, bottom + 0.5),
                             db.DEdge(1.25 + distance, bottom + 0.5, 1.25 + distance, bottom))
        return deck_seams.Marker("npc.2", "seam_00000", "edge pair", distance, shape.bbox(), shape)

    def nearest(self, markers, value):
        finding = deck_seams.Finding("line", 0, 1.38, 0.5, "npc.2", value)
        rows, others = deck_seams.match_findings([finding], {"seam_00000": markers})
        self.assertEqual(len(others), len(markers) - 1)
        return rows[0][2]

    def test_nearest_place_in_both_orders(self):
        progress("nearest marker by place, both report orders")
        on_place = self.marker(0.26, 0.5)
        above = self.marker(0.26, 1.5)
        self.assertIs(self.nearest([on_place, above], 0.26), on_place)
        self.assertIs(self.nearest([above, on_place], 0.26), on_place)

    def test_nearest_distance_in_both_orders(self):
        progress("nearest marker by distance at one place, both report orders")
        same = self.marker(0.26, 0.5)
        shorter = self.marker(0.25, 0.5)
        self.assertIs(self.nearest([same, shorter], 0.26), same)
        self.assertIs(self.nearest([shorter, same], 0.26), same)
        self.assertIs(self.nearest([same, shorter], 0.25), shorter)
        self.assertIs(self.nearest([shorter, same], 0.25), shorter)


if __name__ == "__main__":
    started = time.monotonic()
    program = unittest.main(verbosity=2, exit=False)
    progress(f"finished in {time.monotonic() - started:.1f} s")
    sys.exit(0 if program.result.wasSuccessful() else 1)
