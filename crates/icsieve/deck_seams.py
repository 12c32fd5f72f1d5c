# Deck time per seam
#
# Runs the kit's KLayout DRC deck on abutted cell pairs from a library, for comparison with
# icsieve abut. By default the seams are enumerated as left cell, right cell and orientation pair
# over the single-row cells of the library LEF, and every k-th seam is taken. The deck then runs
# once on all sampled seams and once on the first seam alone, so that its start-up time can be
# subtracted. With --seams the seams come from the side-by-side findings that icsieve abut
# printed, the deck runs once on them with no start-up run and no timing, and each finding is
# set beside the nearest deck marker of its rule in the same seam. Exits with status 2 when an
# input is missing or cannot be parsed, the deck fails or its report is empty or cannot be parsed.

import argparse
import os
import re
import resource
import subprocess
import sys
import time
import xml.etree.ElementTree as ElementTree
from collections import Counter, namedtuple

import klayout.db as db
import klayout.rdb as rdb

AREAID_STANDARD_CELL = (81, 4)
SEAM_GAP_UM = 20.0
ORIENTATIONS = (("N", "N"), ("N", "FN"), ("FN", "N"), ("FN", "FN"))
ORIENTATION_TRANSFORMS = {"N": db.Trans.R0, "FN": db.Trans.M90}

# One side-by-side line of icsieve abut: subject, place, rule, measured, required and cause
FINDING_LINE = re.compile(r"^(?P<left>[^\s|/]+)\|(?P<right>[^\s|/]+) "
                          r"(?P<left_orientation>\S+)\|(?P<right_orientation>\S+) "
                          r"\((?P<x>-?[0-9]+\.[0-9]+), (?P<y>-?[0-9]+\.[0-9]+)\): "
                          r"(?P<rule>[^:]+): (?P<measured>.+?), needs (?P<required>[^;]+); "
                          r"(?P<cause>.+)$")
# One stacked line of icsieve abut: subject with the offset, then the same fields
STACKED_LINE = re.compile(r"^[^\s|/]+/[^\s|/]+ \S+/\S+ -?[0-9]+\.[0-9]+ "
                          r"\(-?[0-9]+\.[0-9]+, -?[0-9]+\.[0-9]+\): "
                          r"[^:]+: .+?, needs [^;]+; .+$")
MEASURED_LENGTH = re.compile(r"(-?[0-9]+\.[0-9]+) um")

Finding = namedtuple("Finding", "text seam x y rule value")
Frame = namedtuple("Frame", "placement box placements")
Marker = namedtuple("Marker", "rule cell kind distance box shape")


class RunError(Exception):
    pass


def progress(message):
    print(f"deck_seams: {message}", flush=True)


def read_text(path, what):
    try:
        with open(path, encoding="utf-8") as handle:
            return handle.read()
    except OSError as error:
        raise RunError(f"cannot read {what} {path}: {error.strerror}")


# Library inputs

def read_macro_names(lef_path):
    names = re.findall(r"^\s*MACRO\s+(\S+)", read_text(lef_path, "LEF"), re.MULTILINE)
    if not names:
        raise RunError(f"{lef_path} holds no MACRO")
    return names


def read_site_height(tech_lef_path, site):
    text = read_text(tech_lef_path, "tech LEF")
    block = re.search(rf"^\s*SITE\s+{re.escape(site)}\s*$(.*?)^\s*END\s+{re.escape(site)}\b",
                      text, re.MULTILINE | re.DOTALL)
    if block is None:
        raise RunError(f"{tech_lef_path} has no SITE {site}")
    size = re.search(r"^\s*SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;", block.group(1), re.MULTILINE)
    if size is None:
        raise RunError(f"SITE {site} in {tech_lef_path} has no SIZE line")
    return float(size.group(2))


def read_library(gds_path):
    if not os.path.isfile(gds_path):
        raise RunError(f"cannot read GDS {gds_path}: no such file")
    layout = db.Layout()
    try:
        layout.read(gds_path)
    except RuntimeError as error:
        raise RunError(f"cannot read GDS {gds_path}: {error}")
    return layout


def standard_cell_box(layout, cell):
    layer = layout.find_layer(*AREAID_STANDARD_CELL)
    if layer is None:
        return None
    region = db.Region(cell.begin_shapes_rec(layer))
    if region.is_empty():
        return None
    return region.bbox()


def single_row_cells(layout, macro_names, site_height):
    height = round(site_height / layout.dbu)
    cells = []
    for name in macro_names:
        cell = layout.cell(name)
        if cell is None:
            raise RunError(f"LEF cell {name} is not in the GDS")
        box = standard_cell_box(layout, cell)
        if box is not None and box.height() == height:
            cells.append((name, box))
    return cells


# Seam sample

def seam_at(cells, index):
    pairs_per_left = len(cells) * len(ORIENTATIONS)
    left = index // pairs_per_left
    right = (index % pairs_per_left) // len(ORIENTATIONS)
    left_orientation, right_orientation = ORIENTATIONS[index % len(ORIENTATIONS)]
    return cells[left], left_orientation, cells[right], right_orientation


def sample_seams(cells, count):
    total = len(cells) * len(cells) * len(ORIENTATIONS)
    if count < 2 or count > total:
        raise RunError(f"sample count {count} must lie between 2 and the {total} seams")
    step = total // count
    return total, step, [seam_at(cells, step * position) for position in range(count)]


def write_seam_list(seams, path):
    with open(path, "w", encoding="utf-8") as handle:
        for (left_name, _), left_orientation, (right_name, _), right_orientation in seams:
            handle.write(f"{left_name} {left_orientation} {right_name} {right_orientation}\n")


# Seams from icsieve findings

def measured_value(measured):
    if "corners touch" in measured:
        return 0.0
    length = MEASURED_LENGTH.search(measured)
    return float(length.group(1)) if length else None


def read_findings(path, cells, count):
    if count < 1:
        raise RunError(f"seam count {count} must be at least 1")
    boxes = dict(cells)
    seams = {}
    findings = []
    stacked = 0
    beyond_count = 0

    for line_number, line in enumerate(read_text(path, "seam list").splitlines(), start=1):
        if not line.strip():
            continue

        # Stacked pairs name their cells as FIRST/SECOND
        if "/" in line.split(maxsplit=1)[0]:
            if STACKED_LINE.match(line) is None:
                raise RunError(f"{path} line {line_number} is not a stacked finding: {line}")
            stacked += 1
            continue

        found = FINDING_LINE.match(line)
        if found is None:
            raise RunError(f"{path} line {line_number} is not a side-by-side finding: {line}")
        key = (found["left"], found["left_orientation"], found["right"],
               found["right_orientation"])
        for name in (found["left"], found["right"]):
            if name not in boxes:
                raise RunError(f"{path} line {line_number} names {name}, "
                               f"which is not a single-row cell of the library")
        for orientation in (found["left_orientation"], found["right_orientation"]):
            if orientation not in ORIENTATION_TRANSFORMS:
                raise RunError(f"{path} line {line_number} has orientation {orientation}, "
                               f"not one of {' '.join(ORIENTATION_TRANSFORMS)}")

        # Seams past the count are not run
        if key not in seams:
            if len(seams) == count:
                beyond_count += 1
                continue
            seams[key] = len(seams)
        findings.append(Finding(line, seams[key], float(found["x"]),
                                float(found["y"]), found["rule"].strip(),
                                measured_value(found["measured"])))

    if not findings:
        raise RunError(f"{path} holds no side-by-side finding")
    seam_list = [((left, boxes[left]), left_orientation, (right, boxes[right]), right_orientation)
                 for left, left_orientation, right, right_orientation in seams]
    return seam_list, findings, stacked, beyond_count


# Seam layout

def pair_name(number):
    return f"seam_{number:05d}"


def placed(box, orientation, left_edge):
    transform = ORIENTATION_TRANSFORMS[orientation]
    moved = box.transformed(transform)
    return db.Trans(transform, left_edge - moved.left, -moved.bottom)


def build_seam_layout(gds_path, seams, path):
    layout = read_library(gds_path)
    library_tops = list(layout.each_top_cell())

    # Pair cells
    pairs = []
    for number, ((left_name, left_box), left_orientation, (right_name, right_box),
                 right_orientation) in enumerate(seams):
        pair = layout.create_cell(pair_name(number))
        left = layout.cell(left_name)
        right = layout.cell(right_name)
        pair.insert(db.CellInstArray(left.cell_index(), placed(left_box, left_orientation, 0)))
        pair.insert(db.CellInstArray(right.cell_index(),
                                     placed(right_box, right_orientation, left_box.width())))
        pairs.append(pair)

    # Grid of pairs
    gap = round(SEAM_GAP_UM / layout.dbu)
    pitch_x = max(pair.bbox().width() for pair in pairs) + gap
    pitch_y = max(pair.bbox().height() for pair in pairs) + gap
    columns = 1
    while columns * columns < len(pairs):
        columns += 1
    top = layout.create_cell("seams")
    for number, pair in enumerate(pairs):
        row, column = divmod(number, columns)
        origin = db.Vector(column * pitch_x - pair.bbox().left, row * pitch_y - pair.bbox().bottom)
        top.insert(db.CellInstArray(pair.cell_index(), db.Trans(origin)))

    # Keep only the cells the pairs use
    for index in library_tops:
        if not layout.cell(index).is_top():
            continue
        layout.prune_cell(index, -1)
    layout.write(path)
    return top.name


# Deck run

def run_deck(deck, gds_path, top_name, report_path, log_path):
    for stale in (report_path, log_path):
        if os.path.exists(stale):
            os.remove(stale)
    command = ["klayout", "-b", "-r", deck,
               "-rd", f"input={gds_path}", "-rd", f"report={report_path}",
               "-rd", f"top_cell={top_name}",
               "-rd", "feol=1", "-rd", "beol=1", "-rd", "thr=1"]
    progress(" ".join(command))
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    start = time.monotonic()
    try:
        with open(log_path, "w", encoding="utf-8") as log:
            status = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT).returncode
    except FileNotFoundError as error:
        raise RunError(f"cannot start the deck: {error.filename} not found")
    wall = time.monotonic() - start
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    processor = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    if status != 0:
        raise RunError(f"deck run on {gds_path} exited with status {status}, see {log_path}")
    progress(f"deck run on {os.path.basename(gds_path)} took {wall:.2f} s wall, "
             f"{processor:.2f} s processor")
    return wall, processor


def read_markers(report_path):
    if not os.path.isfile(report_path) or os.path.getsize(report_path) == 0:
        raise RunError(f"deck report {report_path} is missing or empty")
    try:
        root = ElementTree.parse(report_path).getroot()
    except ElementTree.ParseError as error:
        raise RunError(f"cannot parse deck report {report_path}: {error}")
    categories = root.find("categories")
    items = root.find("items")
    if root.tag != "report-database" or categories is None or items is None:
        raise RunError(f"deck report {report_path} lacks its categories or items section")
    names = [category.findtext("name") for category in categories.iter("category")]
    if not names:
        raise RunError(f"deck report {report_path} has no rule categories")

    counts = Counter()
    for item in items.iter("item"):
        category = item.findtext("category")
        if category is None:
            raise RunError(f"deck report {report_path} has an item with no category")
        counts[category.strip("'")] += 1
    return len(names), counts


# Markers in pair frames

def pair_frames(gds_path, top_name):
    layout = read_library(gds_path)
    top = layout.cell(top_name)
    if top is None:
        raise RunError(f"{gds_path} has no cell {top_name}")
    frames = {}
    for instance in top.each_inst():
        pair = instance.cell
        placements = {pair.name: [db.DCplxTrans()]}
        below = pair.begin_instances_rec()
        while not below.at_end():
            placements.setdefault(below.inst_cell().name, []).append(
                below.dtrans() * below.inst_dtrans())
            below.next()
        frames[pair.name] = Frame(instance.dcplx_trans, pair.dbbox(), placements)
    return frames


def orientation(transform):
    return round(transform.angle) % 360, transform.is_mirror()


def marker_shape(value, report_path):
    for test, read in ((value.is_edge_pair, value.edge_pair), (value.is_polygon, value.polygon),
                       (value.is_box, value.box), (value.is_edge, value.edge),
                       (value.is_path, value.path)):
        if test():
            return read()
    raise RunError(f"deck report {report_path} has a marker with no shape: {value.to_s()}")


def shape_words(shape):
    def point(x, y):
        return f"({x:.3f}, {y:.3f})"

    if isinstance(shape, db.DEdgePair):
        return " and ".join(f"edge {point(edge.x1, edge.y1)}-{point(edge.x2, edge.y2)}"
                            for edge in (shape.first, shape.second))
    box = shape.bbox()
    return f"box {point(box.left, box.bottom)}-{point(box.right, box.top)}"


def new_marker(rule, cell, shape, transform):
    moved = shape.transformed(transform)
    if isinstance(moved, db.DEdgePair):
        return Marker(rule, cell, "edge pair", moved.distance(), moved.bbox(), moved)
    kind = type(moved).__name__[1:].lower()
    return Marker(rule, cell, kind, None, moved.bbox(), moved)


def read_pair_markers(report_path, frames, top_name):
    database = rdb.ReportDatabase("deck")
    try:
        database.load(report_path)
    except RuntimeError as error:
        raise RunError(f"cannot load deck report {report_path}: {error}")
    markers = {name: [] for name in frames}
    margin = SEAM_GAP_UM / 2

    for item_number, item in enumerate(database.each_item()):
        cell = database.cell_by_id(item.cell_id())
        category = database.category_by_id(item.category_id())
        if cell is None or category is None:
            raise RunError(f"deck report {report_path} item {item_number} has no cell or rule")
        recorded = cell.layout_name() or cell.name()
        shapes = [marker_shape(value, report_path) for value in item.each_value()]
        if not shapes:
            raise RunError(f"deck report {report_path} item {item_number} has no marker shape")
        placed_count = 0

        # Markers of the top cell belong to the pair around them
        if recorded == top_name:
            for shape in shapes:
                for name, frame in frames.items():
                    inverse = frame.placement.inverted()
                    if frame.box.enlarged(margin, margin).contains(inverse * shape.bbox().center()):
                        markers[name].append(new_marker(category.name(), recorded, shape,
                                                        inverse))
                        placed_count += 1

        # A marker inside a cell stands in every placement of that cell. A variant stands only
        # in placements of its own orientation, which the report gives through its references.
        else:
            orientations = None
            if cell.variant():
                orientations = {orientation(reference.trans)
                                for reference in cell.each_reference()}
            for name, frame in frames.items():
                for transform in frame.placements.get(recorded, []):
                    if orientations is not None and orientation(transform) not in orientations:
                        continue
                    for shape in shapes:
                        markers[name].append(new_marker(category.name(), recorded, shape,
                                                        transform))
                        placed_count += 1

        if placed_count == 0:
            raise RunError(f"deck report {report_path} item {item_number} ({category.name()} "
                           f"in {cell.qname()}) lies in no seam")
    return markers


# Matches

def box_gap(box, x, y):
    across = max(box.left - x, 0.0, x - box.right)
    along = max(box.bottom - y, 0.0, y - box.top)
    return (across * across + along * along) ** 0.5


def same_length(first, second):
    return round(first * 1000) == round(second * 1000)


def match_findings(findings, markers):
    # Nearest by place, then by measured value, then by report order
    rows = []
    taken = set()
    for finding in findings:
        pair = pair_name(finding.seam)
        candidates = [(position, marker) for position, marker in enumerate(markers[pair])
                      if marker.rule == finding.rule]

        def closeness(candidate):
            position, marker = candidate
            if marker.distance is None or finding.value is None:
                difference = float("inf")
            else:
                difference = abs(marker.distance - finding.value)
            return box_gap(marker.box, finding.x, finding.y), difference, position

        nearest = min(candidates, key=closeness, default=None)
        if nearest is not None:
            taken.add((pair, nearest[0]))
        rows.append((finding, pair, nearest[1] if nearest else None))

    # The deck may record one violation twice, once in the pair and once in a placed cell
    taken_keys = {(pair, marker_key(markers[pair][position])) for pair, position in taken}
    others = []
    seen = Counter()
    for pair in sorted({pair_name(finding.seam) for finding in findings}):
        for position, marker in enumerate(markers[pair]):
            if (pair, position) in taken:
                continue
            key = (pair, marker_key(marker))
            if key in taken_keys:
                note = "same shape as a matched marker"
            elif seen[key]:
                note = "same shape as an earlier unmatched marker"
            else:
                note = None
            seen[key] += 1
            others.append((pair, marker, note))
    return rows, others


def marker_key(marker):
    def nanometres(x, y):
        return round(x * 1000), round(y * 1000)

    if isinstance(marker.shape, db.DEdgePair):
        edges = frozenset(
            tuple(sorted((nanometres(edge.x1, edge.y1), nanometres(edge.x2, edge.y2))))
            for edge in (marker.shape.first, marker.shape.second))
        return marker.rule, edges
    box = marker.box
    return marker.rule, nanometres(box.left, box.bottom), nanometres(box.right, box.top)


def length_words(value):
    return "no value" if value is None else f"{value:.3f} um"


def confirms(finding, marker):
    return (marker is not None and marker.distance is not None and finding.value is not None
            and same_length(marker.distance, finding.value) and at_place(finding, marker))


def at_place(finding, marker):
    return same_length(box_gap(marker.box, finding.x, finding.y), 0.0)


def match_line(finding, pair, marker):
    subject = finding.text.split(" (", 1)[0]
    icsieve = (f"{subject} {finding.rule} in {pair}: icsieve {length_words(finding.value)} "
               f"at ({finding.x:.3f}, {finding.y:.3f})")
    if marker is None:
        return f"{icsieve}, deck none, unmatched"
    centre = marker.box.center()
    deck = (f"deck {marker.kind} {length_words(marker.distance)} at "
            f"({centre.x:.3f}, {centre.y:.3f}), {box_gap(marker.box, finding.x, finding.y):.3f} "
            f"um from the icsieve place, {shape_words(marker.shape)}, recorded in {marker.cell}")
    if marker.distance is None or finding.value is None:
        distance = "no distance to compare"
    elif same_length(marker.distance, finding.value):
        distance = "same distance"
    else:
        distance = "distance differs"
    place = "on the icsieve place" if at_place(finding, marker) else "off the icsieve place"
    return f"{icsieve}, {deck}, matched, {distance}, {place}"


def other_line(pair, marker, note):
    centre = marker.box.center()
    line = (f"{pair} {marker.rule}: deck {marker.kind} {length_words(marker.distance)} at "
            f"({centre.x:.3f}, {centre.y:.3f}), {shape_words(marker.shape)}, "
            f"recorded in {marker.cell}")
    return line if note is None else f"{line}, {note}"


# Summary

def write_summary(path, arguments, total, step, cells, count, one_seam, sample, rules, counts):
    per_seam = (sample[0] - one_seam[0]) / (count - 1)
    per_seam_processor = (sample[1] - one_seam[1]) / (count - 1)
    lines = [
        f"# Generated by crates/icsieve/deck_seams.py: kit DRC deck on {count} sampled seams",
        f"library GDS {arguments.gds}",
        f"cells {len(cells)} single-row cells of {arguments.lef} (site {arguments.site})",
        f"deck {arguments.deck} with feol=1 beol=1 thr=1",
        f"seams {count} of {total}, every {step}th from the first",
        f"one-seam run {one_seam[0]:.3f} s wall, {one_seam[1]:.3f} s processor",
        f"sample run {sample[0]:.3f} s wall, {sample[1]:.3f} s processor",
        f"time per seam after start-up {per_seam * 1000:.4g} ms wall, "
        f"{per_seam_processor * 1000:.4g} ms processor",
        f"plain time per seam {sample[0] / count * 1000:.4g} ms wall",
        f"rule categories in report {rules}",
        f"markers {sum(counts.values())}",
    ]
    lines += [f"  {rule} {number}" for rule, number in sorted(counts.items())]
    write_lines(path, lines)
    return lines


def write_listed_summary(path, arguments, cells, seams, findings, stacked, beyond_count, run,
                         rules, counts, rows, others):
    matched = [row for row in rows if row[2] is not None]
    same = [row for row in matched if confirms(row[0], row[2])]
    other_counts = Counter(marker.rule for _, marker, note in others if note is None)
    repeats = sum(1 for _, _, note in others if note is not None)
    lines = [
        f"# Generated by crates/icsieve/deck_seams.py: kit DRC deck on {len(seams)} seams "
        f"listed by icsieve abut",
        f"library GDS {arguments.gds}",
        f"cells {len(cells)} single-row cells of {arguments.lef} (site {arguments.site})",
        f"deck {arguments.deck} with feol=1 beol=1 thr=1",
        f"seam list {arguments.seams}",
        f"seams {len(seams)}, the first distinct side-by-side seams of the list, "
        f"at most {arguments.count}",
        f"icsieve lines run {len(findings)}",
        f"icsieve lines not run {stacked + beyond_count}, {stacked} of stacked pairs "
        f"and {beyond_count} of seams past the count",
        f"deck run {run[0]:.3f} s wall, {run[1]:.3f} s processor",
        "no start-up run and no time per seam, which only the sample mode measures",
        f"rule categories in report {rules}",
        f"markers {sum(counts.values())}",
    ]
    lines += [f"  {rule} {number}" for rule, number in sorted(counts.items())]
    lines += [
        f"icsieve lines matched by a deck marker of their rule in their seam {len(matched)}",
        f"  of these at the same distance to 1 nm, with the icsieve place on the marker "
        f"{len(same)}",
        f"icsieve lines unmatched {len(rows) - len(matched)}",
        f"deck markers in these seams that no icsieve line matched {len(others)}",
        f"  repeating the shape of another marker {repeats}",
        f"  with a shape of their own {len(others) - repeats}",
    ]
    lines += [f"    {rule} {number}" for rule, number in sorted(other_counts.items())]
    write_lines(path, lines)
    return lines


def write_lines(path, lines):
    with open(path, "w", encoding="utf-8") as handle:
        handle.write("\n".join(lines) + "\n")


def run_sample(arguments, cells):
    # Sample
    total, step, seams = sample_seams(cells, arguments.count)
    seam_list = os.path.join(arguments.output, "seams.txt")
    write_seam_list(seams, seam_list)
    progress(f"took {len(seams)} of {total} seams, every {step}th, listed in {seam_list}")

    # Layouts
    sample_gds = os.path.join(arguments.output, "seams.gds")
    one_seam_gds = os.path.join(arguments.output, "first_seam.gds")
    sample_top = build_seam_layout(arguments.gds, seams, sample_gds)
    one_seam_top = build_seam_layout(arguments.gds, seams[:1], one_seam_gds)
    progress(f"wrote {sample_gds} and {one_seam_gds}")

    # Deck runs
    one_seam_report = os.path.join(arguments.output, "first_seam.lyrdb")
    sample_report = os.path.join(arguments.output, "seams.lyrdb")
    one_seam = run_deck(arguments.deck, one_seam_gds, one_seam_top, one_seam_report,
                        os.path.join(arguments.output, "first_seam.log"))
    read_markers(one_seam_report)
    sample = run_deck(arguments.deck, sample_gds, sample_top, sample_report,
                      os.path.join(arguments.output, "seams.log"))
    rules, counts = read_markers(sample_report)

    # Rates
    if sample[0] <= one_seam[0] or sample[1] <= one_seam[1]:
        raise RunError(f"the sample run ({sample[0]:.3f} s wall, {sample[1]:.3f} s processor) was "
                       f"not slower than the one-seam run ({one_seam[0]:.3f} s wall, "
                       f"{one_seam[1]:.3f} s processor), so no time per seam can be measured")
    summary = os.path.join(arguments.output, "deck_seams.txt")
    for line in write_summary(summary, arguments, total, step, cells, len(seams), one_seam, sample,
                              rules, counts):
        progress(line)
    progress(f"wrote {summary}")


def run_listed(arguments, cells):
    # Seams
    seams, findings, stacked, beyond_count = read_findings(arguments.seams, cells,
                                                           arguments.count)
    seam_list = os.path.join(arguments.output, "seams.txt")
    write_seam_list(seams, seam_list)
    progress(f"took {len(seams)} seams with {len(findings)} icsieve lines from {arguments.seams}, "
             f"listed in {seam_list}, skipped {stacked} lines of stacked pairs and "
             f"{beyond_count} lines of seams past the count")

    # Layout and deck run
    seams_gds = os.path.join(arguments.output, "seams.gds")
    top = build_seam_layout(arguments.gds, seams, seams_gds)
    progress(f"wrote {seams_gds}")
    report = os.path.join(arguments.output, "seams.lyrdb")
    run = run_deck(arguments.deck, seams_gds, top, report,
                   os.path.join(arguments.output, "seams.log"))
    rules, counts = read_markers(report)

    # Matches
    markers = read_pair_markers(report, pair_frames(seams_gds, top), top)
    rows, others = match_findings(findings, markers)
    matches = os.path.join(arguments.output, "deck_matches.txt")
    write_lines(matches, ["# Generated by crates/icsieve/deck_seams.py: nearest kit DRC deck "
                          "marker of each icsieve line's rule in its seam, in the pair's frame"]
                + [match_line(*row) for row in rows])
    others_path = os.path.join(arguments.output, "deck_others.txt")
    write_lines(others_path, [f"# Generated by crates/icsieve/deck_seams.py: kit DRC deck markers "
                              f"in the seams of {arguments.seams} that no icsieve line matched"]
                + [other_line(*other) for other in others])
    matched = sum(1 for row in rows if row[2] is not None)
    progress(f"icsieve lines matched {matched}, unmatched {len(rows) - matched}, "
             f"written to {matches}")
    progress(f"deck markers no icsieve line matched {len(others)}, written to {others_path}")

    # Summary
    summary = os.path.join(arguments.output, "deck_seams.txt")
    for line in write_listed_summary(summary, arguments, cells, seams, findings, stacked,
                                     beyond_count, run, rules, counts, rows, others):
        progress(line)
    progress(f"wrote {summary}")


def main():
    parser = argparse.ArgumentParser(description="Run the kit's KLayout DRC deck on cell seams.")
    parser.add_argument("gds", help="library GDS")
    parser.add_argument("lef", help="library LEF whose MACRO names list the cells")
    parser.add_argument("output", help="output folder")
    parser.add_argument("--tech-lef", required=True, help="tech LEF that defines the row site")
    parser.add_argument("--site", required=True, help="row site, one site high is one row")
    parser.add_argument("--count", type=int, default=300,
                        help="seams to sample, or with --seams the most seams to take")
    parser.add_argument("--seams", help="side-by-side findings of icsieve abut to run instead "
                                        "of the sample")
    parser.add_argument("--deck", help="KLayout deck, the kit's sky130A_mr.drc unless given")
    arguments = parser.parse_args()

    if arguments.deck is None:
        kit_root = os.environ.get("PDK_ROOT")
        kit = os.environ.get("PDK")
        if not kit_root or not kit:
            raise RunError("PDK_ROOT and PDK must name the process kit, or --deck the deck")
        arguments.deck = os.path.join(kit_root, kit, "libs.tech", "klayout", "drc",
                                      "sky130A_mr.drc")
    if not os.path.isfile(arguments.deck):
        raise RunError(f"deck {arguments.deck} not found")
    os.makedirs(arguments.output, exist_ok=True)

    # Cell list
    site_height = read_site_height(arguments.tech_lef, arguments.site)
    macro_names = read_macro_names(arguments.lef)
    library = read_library(arguments.gds)
    cells = single_row_cells(library, macro_names, site_height)
    progress(f"{len(cells)} of {len(macro_names)} LEF cells are one {arguments.site} site "
             f"({site_height} um) high")
    if not cells:
        raise RunError("no single-row cell to place")

    if arguments.seams is None:
        run_sample(arguments, cells)
    else:
        run_listed(arguments, cells)


if __name__ == "__main__":
    try:
        main()
    except RunError as error:
        print(f"deck_seams: {error}", file=sys.stderr)
        sys.exit(2)
