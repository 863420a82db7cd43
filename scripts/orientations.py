# Orientation array under the kit's DRC
import argparse
import os
import re
import shutil
import signal
import subprocess
import sys
import time
import xml.etree.ElementTree as ElementTree
from pathlib import Path

import klayout.db as db

DBU = 0.001
SITE = 480
ROW = 3780
DOUBLE = 2 * ROW
BOUNDARY = (189, 4)
KIT_CELLS = ["sg13g2_fill_1", "sg13g2_inv_1", "sg13g2_dfrbpq_1"]
FILL = "sg13g2_fill_1"
TOP = "orientations"

# KLayout rotation and x-axis mirror of each placement orientation
ORIENTS = {"N": (0, False), "FN": (2, True), "S": (2, False), "FS": (0, True)}
SDL_ORIENTS = ["N", "FN", "S", "FS"]

# Kit rows alternate so that rails match, and an even row has VSS at its bottom
ROW_ORIENTS = {0: ["N", "FN"], 1: ["FS", "S"]}

# Kit cells of the filler rows, repeated from a different start in every row
KIT_PATTERN = [
    ("sg13g2_dfrbpq_1", 0), ("sg13g2_inv_1", 0), ("sg13g2_fill_1", 0), ("sg13g2_inv_1", 1),
    ("sg13g2_fill_1", 1), ("sg13g2_dfrbpq_1", 1), ("sg13g2_inv_1", 0), ("sg13g2_fill_1", 0),
]


class Failure(Exception):
    pass


def say(message):
    print(f"orientations: {message}", flush=True)


def um(value):
    return f"{value * DBU:.3f}".rstrip("0").rstrip(".")


# Take the kit from PDK_ROOT/ihp-sg13g2 whatever PDK holds, because the kit cells and decks are that kit's
def kit_root():
    if not os.environ.get("PDK_ROOT"):
        raise Failure("PDK_ROOT is not set")
    return Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2"


def read_layout(path, what):
    if not os.path.isfile(path):
        raise Failure(f"missing {what}: {path}")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise Failure(f"unreadable {what} {path}: {str(error).splitlines()[0]}")
    if abs(layout.dbu - DBU) > 1e-12:
        raise Failure(f"{what} {path} has a database unit of {layout.dbu} um, not {DBU} um")
    return layout


# Copy one cell flat into the array layout so that subcell names never clash
def import_cell(target, source, cell, height, origin):
    boundary_layer = source.find_layer(*BOUNDARY)
    if boundary_layer is None:
        raise Failure(f"{cell.name} in {origin} has no prBoundary ({BOUNDARY[0]}/{BOUNDARY[1]})")
    boundary = db.Region(cell.begin_shapes_rec(boundary_layer))
    boundary.merge()
    if boundary.count() != 1 or not boundary.is_box():
        raise Failure(f"{cell.name} in {origin}: the prBoundary is not one rectangle")
    box = boundary.bbox()
    if box.height() != height:
        raise Failure(f"{cell.name} in {origin} is {um(box.height())} um tall, not {um(height)} um")
    if box.width() <= 0 or box.width() % SITE:
        raise Failure(f"{cell.name} in {origin} is {um(box.width())} um wide, not a whole number of {um(SITE)} um sites")

    flat = target.create_cell(cell.name)
    for index in source.layer_indexes():
        info = source.get_info(index)
        flat.shapes(target.layer(info.layer, info.datatype)).insert(cell.begin_shapes_rec(index))
    return {"name": cell.name, "index": flat.cell_index(), "box": box}


def load_sdl(target, paths):
    cells = {}
    for path in paths:
        layout = read_layout(path, "cell GDS")
        tops = layout.top_cells()
        if len(tops) != 1:
            raise Failure(f"{path} has {len(tops)} top cells, not one")
        name = tops[0].name
        if name in cells or name in KIT_CELLS or name == TOP:
            raise Failure(f"{name} in {path} is given twice or clashes with a kit or array cell name")
        cells[name] = import_cell(target, layout, tops[0], DOUBLE, path)
        say(f"read {name} ({um(cells[name]['box'].width())} x {um(DOUBLE)} um) from {path}")
    return cells


def load_kit(target, path):
    layout = read_layout(path, "kit GDS")
    cells = {}
    for name in KIT_CELLS:
        cell = layout.cell(name)
        if cell is None:
            raise Failure(f"kit GDS {path} has no cell {name}")
        cells[name] = import_cell(target, layout, cell, ROW, path)
    say(f"read {', '.join(KIT_CELLS)} from {path}")
    return cells


# Build the array and record every placement for the report
class Array:
    def __init__(self, layout):
        self.layout = layout
        self.top = layout.create_cell(TOP)
        self.placements = []

    def place(self, cell, orient, x, y):
        rotation, mirror = ORIENTS[orient]
        turn = db.Trans(rotation, mirror, 0, 0)
        box = cell["box"].transformed(turn)
        trans = db.Trans(x - box.left, y - box.bottom) * turn
        self.top.insert(db.CellInstArray(cell["index"], trans))
        self.placements.append((cell["name"], orient, db.Box(x, y, x + box.width(), y + box.height())))
        return box.width()

    # Fill one kit row from x to width with the kit pattern, then with fill cells
    def kit_row(self, kit, row, y, x, width, start):
        step = start
        while True:
            name, flip = KIT_PATTERN[step % len(KIT_PATTERN)]
            if x + kit[name]["box"].width() > width:
                break
            x += self.place(kit[name], ROW_ORIENTS[row][flip], x, y)
            step += 1
        while x < width:
            x += self.place(kit[FILL], ROW_ORIENTS[row][0], x, y)

    def kit_band(self, kit, y, width, start):
        self.kit_row(kit, 0, y, 0, width, start)
        self.kit_row(kit, 1, y + ROW, 0, width, start + 3)

    # Place one double row of SDL cells and two-high kit stacks, padded to width
    def sdl_band(self, kit, items, y, width):
        x = 0
        for kind, cell, orient in items:
            if kind == "sdl":
                x += self.place(cell, orient, x, y)
            else:
                self.place(cell, ROW_ORIENTS[0][orient], x, y)
                x += self.place(cell, ROW_ORIENTS[1][orient], x, y + ROW)
        self.kit_row(kit, 0, y, x, width, 0)
        self.kit_row(kit, 1, y + ROW, x, width, 0)


def item_width(item):
    return item[1]["box"].width()


# Chain every ordered pair of variants once, loops included (an Eulerian circuit)
def pair_chain(variants):
    unused = {v: list(range(len(variants) - 1, -1, -1)) for v in range(len(variants))}
    stack, chain = [0], []
    while stack:
        here = stack[-1]
        if unused[here]:
            stack.append(unused[here].pop())
        else:
            chain.append(stack.pop())
    return [variants[v] for v in reversed(chain)]


# Cut the chain into bands no wider than width, each repeating the last cell of the band before
def wrap(chain, width):
    bands, band, used = [], [], 0
    for item in chain:
        if band and used + item_width(item) > width and len(band) > 1:
            bands.append(band)
            band, used = [band[-1]], item_width(band[-1])
        band.append(item)
        used += item_width(item)
    bands.append(band)
    return bands


def build(sdl, kit, path):
    layout = db.Layout()
    layout.dbu = DBU
    sdl = load_sdl(layout, sdl)
    kit = load_kit(layout, kit)
    array = Array(layout)

    # Put every variant between two-high stacks of each kit cell in both flips
    variants = [("sdl", sdl[name], orient) for name in sorted(sdl) for orient in SDL_ORIENTS]
    beside = []
    for variant in variants:
        items = []
        for name in KIT_CELLS:
            for flip in (0, 1):
                stack = ("kit", kit[name], flip)
                items += [stack, variant, stack]
        beside.append(items)
    width = max(sum(item_width(item) for item in items) for items in beside)

    # Chain all ordered SDL pairs, band on band
    chain = wrap(pair_chain(variants), width)
    width = max(width, max(sum(item_width(item) for item in band) for band in chain))

    # Stack the bands, with kit rows under and over the chain and every beside band
    y, start = 0, 0
    array.kit_band(kit, y, width, start)
    for band in chain:
        y += DOUBLE
        array.sdl_band(kit, band, y, width)
    for items in beside:
        y += DOUBLE
        start += 1
        array.kit_band(kit, y, width, start)
        y += DOUBLE
        array.sdl_band(kit, items, y, width)
    y += DOUBLE
    start += 1
    array.kit_band(kit, y, width, start)

    array.top.flatten(True)
    layout.write(str(path))
    say(f"array of {len(array.placements)} cells, {um(width)} x {um(y + DOUBLE)} um, "
        f"{len(variants) ** 2} SDL pairs, written to {path}")
    return array.placements


def write_placements(placements, path):
    with open(path, "w") as out:
        out.write("# Generated by scripts/orientations.py: cell, orientation and prBoundary (um) of every placement\n")
        for name, orient, box in placements:
            out.write(f"{name} {orient} {um(box.left)} {um(box.bottom)} {um(box.right)} {um(box.top)}\n")


def tables(kit_drc, group):
    decks = sorted((kit_drc / "rule_decks" / group).glob("*.drc"))
    if not decks:
        raise Failure(f"no {group} tables under {kit_drc / 'rule_decks' / group}")
    return [f"--table={'_'.join(deck.stem.split('_')[2:])}" for deck in decks]


# Split signoff's front, back and extra runs into passes, longest first
def passes(kit_drc):
    # Keep --mp at 1 because the parallel mode of run_drc.py drops the report of a table that crashes.
    # Give --density_thr always, because it sets the KLayout threads and defaults to every core.
    common = ["--mp=1", "--density_thr=1", "--no_density", f"--topcell={TOP}"]

    # run_drc.py has no switch for the pin and forbidden tables, so front and back name their tables
    # one by one, which leaves those two to the main deck of the extra pass
    extra = ["--run_mode=flat", "--no_feol", "--no_beol", "--no_offgrid", "--no_angle"]
    front = ["--run_mode=deep", "--disable_extra_rules"] + tables(kit_drc, "feol")
    back = ["--run_mode=flat", "--disable_extra_rules"] + tables(kit_drc, "beol") + tables(kit_drc, "geometry")
    return [("extra", extra + common, 2), ("front", front + common, 1), ("back", back + common, 1)]


# Run up to threads passes at once, each KLayout on one thread
def run_passes(array_path, out, threads):
    kit_drc = kit_root() / "libs.tech" / "klayout" / "tech" / "drc"
    runner = kit_drc / "run_drc.py"
    if not runner.is_file():
        raise Failure(f"missing kit DRC runner: {runner}")
    if shutil.which("klayout") is None:
        raise Failure("klayout is not on PATH; run_drc.py needs it")

    waiting, running, results = passes(kit_drc), [], []
    while waiting or running:
        while waiting and len(running) < threads:
            name, switches, decks = waiting.pop(0)
            folder = out / name
            shutil.rmtree(folder, ignore_errors=True)
            folder.mkdir(parents=True)
            command = [sys.executable, str(runner), f"--path={array_path}", f"--run_dir={folder}"] + switches
            (out / f"{name}.cmd").write_text(" ".join(command) + "\n")
            log = open(out / f"{name}.log", "w")
            process = subprocess.Popen(command, stdout=log, stderr=subprocess.STDOUT, cwd=folder,
                                       start_new_session=True)
            running.append((name, decks, folder, log, process, time.time()))
            say(f"{name} pass started ({' '.join(switches[:2])})")
        time.sleep(0.2)
        for job in list(running):
            name, decks, folder, log, process, started = job
            if process.poll() is None:
                continue
            running.remove(job)
            log.close()
            try:
                results.append(check_pass(name, folder, out / f"{name}.log", process.returncode, decks,
                                          time.time() - started))
            except Failure:
                # Stop the other passes with their KLayout children
                for other in running:
                    os.killpg(other[4].pid, signal.SIGKILL)
                    other[4].wait()
                    other[3].close()
                raise
    return results


# Accept a pass only with exactly one report, merged into *_full.lyrdb where it ran two decks
def check_pass(name, folder, log, code, decks, seconds):
    reports = sorted(folder.glob("*.lyrdb"))
    text = log.read_text(errors="replace")
    if "Traceback" in text:
        raise Failure(f"{name} pass crashed (exit {code}); see {log}")
    if len(reports) != 1:
        raise Failure(f"{name} pass left {len(reports)} reports, not one (exit {code}); see {log}")
    if decks > 1 and not reports[0].name.endswith("_full.lyrdb"):
        raise Failure(f"{name} pass wrote no merged report, so a deck did not finish (exit {code}); see {log}")
    markers, rules = read_report(reports[0])
    if (code != 0) != bool(markers):
        raise Failure(f"{name} pass exited {code} with {len(markers)} markers in {reports[0]}; see {log}")
    say(f"{name} pass: {rules} rules, {len(markers)} markers, {seconds:.1f} s")
    return name, markers


NUMBER = r"-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?"
POINT = rf"{NUMBER},{NUMBER}"
CONTOUR = rf"{POINT}(?:;{POINT})*"
SHAPES = {
    "polygon": re.compile(rf"^\({CONTOUR}(?:/{CONTOUR})*\)$"),
    "box": re.compile(rf"^\({POINT};{POINT}\)$"),
    "edge": re.compile(rf"^\({POINT};{POINT}\)$"),
    "edge-pair": re.compile(rf"^\({POINT};{POINT}\)[|/]\({POINT};{POINT}\)$"),
    "path": re.compile(rf"^\(({CONTOUR})\) w={NUMBER} bx={NUMBER} ex={NUMBER} r=(?:true|false)$"),
    "label": re.compile(rf"^\('(?:[^'\\]|\\.)*',(?:r0|r90|r180|r270|m0|m45|m90|m135) ({POINT})\)$"),
}
REMARKS = {"float", "text"}


# Locate one marker value, such as "edge-pair: (0,1;0,2)|(0.1,2;0.1,1)", as a box in um, or None for a remark
def marker_box(text):
    kind, _, body = (text or "").strip().partition(":")
    kind, body = kind.strip(), body.strip()
    if kind in REMARKS:
        return None
    pattern = SHAPES.get(kind)
    match = pattern.match(body) if pattern else None
    if match is None:
        raise Failure(f"unparsed marker value: {text!r}")
    if match.groups():
        body = match.group(1)
    numbers = [float(value) for value in re.findall(NUMBER, body)]
    xs, ys = numbers[0::2], numbers[1::2]
    return db.DBox(min(xs), min(ys), max(xs), max(ys))


def category_names(element, prefix=""):
    names = set()
    for category in element.findall("category"):
        name = (category.findtext("name") or "").strip()
        if not name:
            raise Failure("a category without a name")
        names.add(prefix + name)
        nested = category.find("categories")
        if nested is not None:
            names |= category_names(nested, prefix + name + ".")
    return names


# Read the markers of one report as (rule, box in um), failing on anything unexpected
def read_report(path):
    try:
        root = ElementTree.parse(path).getroot()
    except (ElementTree.ParseError, OSError) as error:
        raise Failure(f"unreadable report {path}: {error}")
    categories, items = root.find("categories"), root.find("items")
    if root.tag != "report-database" or categories is None or items is None:
        raise Failure(f"{path} is not a KLayout report database")
    try:
        rules = category_names(categories)
        if not rules:
            raise Failure("declares no rules")
        markers = []
        for item in items.findall("item"):
            rule = (item.findtext("category") or "").strip().strip("'")
            if rule not in rules:
                raise Failure(f"a marker of an undeclared rule {rule!r}")
            boxes = [marker_box(value.text) for value in item.findall("values/value")]
            boxes = [box for box in boxes if box is not None]
            if not boxes:
                raise Failure(f"{rule} marker without a location")
            box = db.DBox()
            for part in boxes:
                box += part
            markers.append((rule, box))
    except Failure as error:
        raise Failure(f"{path}: {error}")
    return markers, len(rules)


# Name the placements that touch a marker, as "cell ORIENT" from left to right
def neighbours(placements, box):
    near = box.enlarged(0.005, 0.005)
    found = []
    for name, orient, cell_box in placements:
        cell_box = cell_box.to_dtype(DBU)
        if cell_box.overlaps(near) or cell_box.touches(near):
            found.append((cell_box.left, cell_box.bottom, f"{name} {orient}"))
    return ", ".join(label for _, _, label in sorted(found))


def where(box):
    return f"({box.left:.3f},{box.bottom:.3f};{box.right:.3f},{box.top:.3f})"


# Print each rule with its count and locations, and list every marker when a listing file is given
def summarise(results, placements, shown, listing=None):
    found = {}
    for name, markers in results:
        for rule, box in markers:
            found.setdefault((name, rule), []).append(box)

    if listing is not None:
        with open(listing, "w") as out:
            out.write("# Generated by scripts/orientations.py: every DRC marker of the orientation array\n")
            for (name, rule), boxes in sorted(found.items()):
                for box in boxes:
                    out.write(f"{name} {rule} {where(box)} {neighbours(placements, box)}\n")

    for (name, rule), boxes in sorted(found.items()):
        say(f"{name} {rule}: {len(boxes)} markers")
        for box in boxes[:shown]:
            say(f"    at {where(box)} {neighbours(placements, box)}".rstrip())
        if len(boxes) > shown:
            say(f"    and {len(boxes) - shown} more" + (f" in {listing}" if listing else ""))
    return sum(len(boxes) for boxes in found.values())


# Read existing reports only, for a second look without running DRC again
def check_reports(paths):
    results = []
    for path in paths:
        markers, rules = read_report(path)
        say(f"{path}: {rules} rules, {len(markers)} markers")
        results.append((Path(path).name, markers))
    return results


def main():
    parser = argparse.ArgumentParser(
        description="Place SDL cells in N, FN, S and FS beside and between kit cells and run the kit's DRC",
        usage="%(prog)s [--threads N] [--shown N] OUT CELL.gds [CELL.gds ...]\n       %(prog)s --reports REPORT.lyrdb [...]")
    parser.add_argument("--threads", type=int, default=1, help="DRC passes run at once, each KLayout on one thread (default 1)")
    parser.add_argument("--shown", type=int, default=20, help="locations printed per rule (default 20)")
    parser.add_argument("--reports", action="store_true", help="only read the .lyrdb files given")
    parser.add_argument("paths", nargs="+", help="output folder, then SDL cell GDS files; or .lyrdb files with --reports")
    args = parser.parse_args()
    if args.threads < 1:
        parser.error(f"--threads must be at least 1, not {args.threads}")
    if not args.reports and len(args.paths) < 2:
        parser.error("give an output folder and at least one cell GDS")

    try:
        if args.reports:
            total = summarise(check_reports(args.paths), [], args.shown)
        else:
            out = Path(args.paths[0]).resolve()
            out.mkdir(parents=True, exist_ok=True)
            started = time.time()
            array_path = out / f"{TOP}.gds"
            for stale in (array_path, out / "placements.txt", out / "violations.txt"):
                stale.unlink(missing_ok=True)
            kit = kit_root() / "libs.ref" / "sg13g2_stdcell" / "gds" / "sg13g2_stdcell.gds"
            placements = build(args.paths[1:], str(kit), array_path)
            write_placements(placements, out / "placements.txt")
            results = run_passes(array_path, out, args.threads)
            total = summarise(results, placements, args.shown, out / "violations.txt")
            say(f"finished in {time.time() - started:.1f} s with {args.threads} thread(s)")
    except Failure as error:
        say(f"FAIL: {error}")
        return 1

    if total:
        say(f"FAIL: {total} DRC markers")
        return 1
    say("PASS: no DRC markers")
    return 0


if __name__ == "__main__":
    sys.exit(main())
