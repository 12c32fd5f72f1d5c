#!/usr/bin/env python3
# Links of the guide
#
# Usage: tests/docs/check_links.py [ROOT], where ROOT is the repository unless given

import re
import subprocess
import sys
from pathlib import Path

LINK = re.compile(r"\[[^\]]*\]\(([^)\s]*)\)")
CODE_SPAN = re.compile(r"`([^`]+)`")
FENCE = re.compile(r"^\s*(```|~~~)")
RULE = re.compile(r"^([^\s#:=$%][^:=]*?)\s*&?::?(?!=)")
TARGET_NAME = re.compile(r"^[A-Za-z0-9_.-]+$")
PLACEHOLDER = re.compile(r"[A-Z][A-Z_]+")
EXTERNAL = ("http://", "https://", "mailto:")

# Folders that the build writes, which a clean clone lacks
GENERATED = {"build", "target"}


class Broken(Exception):
    pass


def report(message):
    print(f"check_links: {message}", flush=True)


# Read the targets from make's own database
def make_targets(root):
    if not (root / "Makefile").is_file():
        raise Broken(f"{root / 'Makefile'} does not exist")
    try:
        database = subprocess.run(
            ["make", "--no-print-directory", "-C", str(root), "-pRrq", ":"],
            capture_output=True,
            text=True,
            timeout=60,
        )
    except FileNotFoundError:
        raise Broken("make is not installed")
    except subprocess.TimeoutExpired:
        raise Broken("make did not print its database within 60 s")

    targets = set()
    not_a_target = False
    for line in database.stdout.splitlines():
        if line.startswith("# Not a target"):
            not_a_target = True
            continue
        rule = RULE.match(line)
        if rule and not not_a_target:
            targets.update(rule.group(1).split())
        not_a_target = False
    if not targets:
        raise Broken(f"make printed no targets: {database.stderr.strip()}")
    return targets


# Anchors of a page's headings, as GitHub writes them, leaving out comment lines of code blocks
def anchors(page):
    found = set()
    fenced = False
    for line in page.read_text(encoding="utf-8").splitlines():
        if FENCE.match(line):
            fenced = not fenced
            continue
        heading = re.match(r"^#{1,6}\s+(.*?)\s*$", line)
        if heading and not fenced:
            text = re.sub(r"[^\w\- ]", "", heading.group(1).lower())
            found.add(text.replace(" ", "-"))
    return found


def check_link(page, target):
    path, _, anchor = target.partition("#")
    linked = page.parent / path if path else page
    if not linked.exists():
        raise Broken(f"link {target} does not exist")
    if anchor:
        if linked.suffix != ".md":
            raise Broken(f"link {target} has an anchor but is not a Markdown page")
        if anchor not in anchors(linked):
            raise Broken(f"link {target} names no heading of {linked.name}")


# Check the targets after make, up to its first word that is not one
def check_make(words, targets):
    checked = 0
    for word in words[1:]:
        if word.startswith("-") or "=" in word:
            continue
        if not TARGET_NAME.match(word):
            break
        if word not in targets:
            raise Broken(f"make {word}: no such target in the Makefile")
        checked += 1
    return checked


# Check a path under a committed folder, where a word in capitals such as CELL stands for any name
def check_path(root, span, folders):
    if "/" not in span or span.split("/")[0] not in folders:
        return 0
    if (root / span).exists():
        return 1
    if not any(root.glob(PLACEHOLDER.sub("*", span.rstrip("/")))):
        raise Broken(f"path {span} does not exist")
    return 1


def check_page(root, page, targets, folders):
    counts = {"links": 0, "make targets": 0, "paths": 0}
    fenced = False
    lines = page.read_text(encoding="utf-8").splitlines()
    for number, line in enumerate(lines, start=1):
        try:
            if FENCE.match(line):
                fenced = not fenced
                continue

            if fenced:
                words = line.split()
                if words[:1] == ["make"]:
                    counts["make targets"] += check_make(words, targets)
                continue

            for target in LINK.findall(line):
                if target.startswith(EXTERNAL):
                    continue
                if not target:
                    raise Broken("link with no target")
                check_link(page, target)
                counts["links"] += 1

            for span in CODE_SPAN.findall(line):
                words = span.split()
                if words[:1] == ["make"]:
                    counts["make targets"] += check_make(words, targets)
                elif len(words) == 1:
                    counts["paths"] += check_path(root, span, folders)
        except Broken as broken:
            raise Broken(f"{page.relative_to(root)}:{number}: {broken}")

    if fenced:
        raise Broken(f"{page.relative_to(root)}: a code block is never closed")
    return counts


def main():
    root = Path(sys.argv[1] if len(sys.argv) > 1 else Path(__file__).resolve().parents[2]).resolve()
    try:
        readme = root / "README.md"
        if not readme.is_file():
            raise Broken(f"{readme} does not exist")
        pages = [readme] + sorted((root / "doc").glob("*.md"))
        targets = make_targets(root)
        folders = {entry.name for entry in root.iterdir() if entry.name not in GENERATED}
        report(f"{len(pages)} pages and {len(targets)} make targets in {root}")

        for page in pages:
            try:
                counts = check_page(root, page, targets, folders)
            except UnicodeDecodeError as error:
                raise Broken(f"{page.relative_to(root)} is not UTF-8 text: {error}")
            summary = ", ".join(f"{count} {kind if count != 1 else kind[:-1]}" for kind, count in counts.items())
            report(f"{page.relative_to(root)}: {summary}")
    except Broken as broken:
        report(f"FAIL {broken}")
        return 1

    report("every link, make target and path exists")
    return 0


if __name__ == "__main__":
    sys.exit(main())
