#!/usr/bin/env python3
import argparse
import pathlib
import re
import sys

# layer table, from the top of the data flow down. A file may include a header of its own folder
# or of any lower row. Folders in one row are peers and may not include each other. The files in
# TOP_FILES sit at the top of src and may include any folder
LAYERS = [
    ["study"],
    ["playback"],
    ["bench"],
    ["ibis", "spice", "netlist", "measure"],
    ["common"],
]
TOP_FILES = {"main.cpp"}
SOURCE_SUFFIXES = {".h", ".cpp"}

ROW = {folder: row for row, folders in enumerate(LAYERS) for folder in folders}
DEFAULT_SOURCE = pathlib.Path(__file__).resolve().parents[2] / "src"

DIRECTIVE = re.compile(r"\s*#\s*include(?:_next)?\b(.*)")
QUOTED = re.compile(r'\s*"([^"]+)"\s*(?://.*|/\*.*)?')
ANGLED = re.compile(r"\s*<([^>]+)>\s*(?://.*|/\*.*)?")


class CannotRun(Exception):
    pass


def judge(folder, target):
    """None if the include is allowed, else the reason it is not"""
    parts = target.split("/")
    if "\\" in target or any(part in ("", ".", "..") for part in parts):
        return "which is not a plain folder/name path"
    if len(parts) < 2:
        return "which names no folder"
    wanted = parts[0]
    if wanted not in ROW:
        return f"whose folder {wanted} is not in the layer table"
    if folder is None or wanted == folder or ROW[wanted] > ROW[folder]:
        return None
    if ROW[wanted] == ROW[folder]:
        return f"which is a peer of {folder}"
    return f"which is above {folder}"


def read_lines(path):
    # latin-1 never fails to decode and leaves the ASCII of every include untouched. Split on
    # newline only, because splitlines() also breaks at form feeds and would shift line numbers
    text = path.read_bytes().decode("latin-1")
    return [line.rstrip("\r") for line in text.split("\n")]


def check_file(path, name, folder, findings):
    count = 0
    for number, line in enumerate(read_lines(path), start=1):
        directive = DIRECTIVE.fullmatch(line)
        if not directive:
            continue
        count += 1
        rest = directive.group(1)
        if ANGLED.fullmatch(rest):
            continue
        quoted = QUOTED.fullmatch(rest)
        if not quoted:
            findings.append(f"{name}:{number}: cannot read include line: {line.strip()}")
            continue
        target = quoted.group(1)
        reason = judge(folder, target)
        if reason:
            findings.append(f'{name}:{number}: includes "{target}", {reason}')
    return count


def source_files(folder):
    return sorted(path for path in folder.rglob("*") if path.suffix in SOURCE_SUFFIXES and path.is_file())


def check(source):
    if not source.is_dir():
        raise CannotRun(f"{source} is not a folder")
    if not source_files(source):
        raise CannotRun(f"no .h or .cpp files under {source}")

    # place every entry of src
    label = source.resolve().name
    findings = []
    placed = []
    for entry in sorted(source.iterdir()):
        name = f"{label}/{entry.name}"
        if entry.is_dir():
            if entry.name in ROW:
                placed += [(path, entry.name) for path in source_files(entry)]
            else:
                findings.append(f"{name}: folder is not in the layer table")
        elif entry.suffix in SOURCE_SUFFIXES:
            if entry.name in TOP_FILES:
                placed.append((entry, None))
            else:
                findings.append(f"{name}: file is outside every layer folder")

    # judge the includes
    includes = 0
    for path, folder in placed:
        name = f"{label}/{path.relative_to(source).as_posix()}"
        try:
            includes += check_file(path, name, folder, findings)
        except OSError as error:
            findings.append(f"{name}: cannot read: {error.strerror}")
    return findings, len(placed), includes


def main():
    parser = argparse.ArgumentParser(description="Check that includes in the source tree follow the layer order.")
    parser.add_argument("source", nargs="?", type=pathlib.Path, default=DEFAULT_SOURCE, metavar="SRC_DIR",
                        help=f"source folder to check (default {DEFAULT_SOURCE})")
    arguments = parser.parse_args()

    try:
        findings, files, includes = check(arguments.source)
    except CannotRun as error:
        print(f"check_layers: {error}", file=sys.stderr)
        sys.exit(2)
    for finding in findings:
        print(finding, file=sys.stderr)
    if findings:
        sys.exit(1)
    print(f"{arguments.source.resolve().name}: {files} files and {includes} includes read, layers clean")


if __name__ == "__main__":
    main()
