#!/usr/bin/env python3
"""Leaves the model of a pad at a corner out of build/models/<corner>/ when an accuracy row of that pad in
the psij_all sign-off did not pass there.

Run from the project root after signoff run signoff/psij_all.toml: python3 signoff/release_rule.py.
signoff judges each row once over every corner, and the text of a row that misses names the corner of
its worst value (at ss). The pad is left out at each configured corner that the text names, or at every
configured corner when it names none. Each model left out stands in signoff/pending as
delaydroop:left_out:<pad>:<corner> with its failing rows. The exit status is 2 when the report, the
configuration or the pending list cannot be used, and 0 otherwise.
"""
import argparse
import json
import math
import os
import pathlib
import re
import sys
import tempfile
import tomllib

PADS = [
    "sg13g2_IOPadOut4mA", "sg13g2_IOPadOut16mA", "sg13g2_IOPadOut30mA",
    "sg13g2_IOPadTriOut4mA", "sg13g2_IOPadTriOut16mA", "sg13g2_IOPadTriOut30mA",
    "sg13g2_IOPadInOut4mA", "sg13g2_IOPadInOut16mA", "sg13g2_IOPadInOut30mA",
]

# the stems of is_accuracy_row in src/study/pending.cpp
ACCURACY_STEMS = ("solver_", "playback_", "unseen_", "slope_", "kit_median_", "ibis_pull", "k_end_")

PAD_NAME = re.compile(r"[A-Za-z0-9_]+")
CORNER_NAME = re.compile(r"[A-Za-z0-9_]+")
ROW_NAME = re.compile(r"([A-Za-z0-9_]+)\.([A-Za-z0-9_]+)")
KEY_PREFIX = "delaydroop:left_out:"
SECTION = "# pads left out of the models by signoff/release_rule.py"
KEY_WIDTH = 51


class Unusable(Exception):
    pass


def is_accuracy_row(figure):
    if figure.startswith("vss_"):
        figure = figure[4:]
    return figure.startswith(ACCURACY_STEMS)


def read_report(path):
    try:
        with open(path, encoding="utf-8") as report:
            data = json.load(report)
    except FileNotFoundError:
        raise Unusable(f"{path}: the report is missing")
    except (OSError, UnicodeDecodeError) as error:
        raise Unusable(f"{path}: cannot read the report: {error}")
    except json.JSONDecodeError as error:
        raise Unusable(f"{path}: not valid JSON, perhaps truncated: {error}")

    checks = data.get("checks") if isinstance(data, dict) else None
    spec = checks.get("spec") if isinstance(checks, dict) else None
    if not isinstance(spec, dict):
        raise Unusable(f"{path}: no checks.spec")
    items = spec.get("items")
    if not isinstance(items, list):
        raise Unusable(f"{path}: no list checks.spec.items")
    figures = data.get("figures", {})
    if not isinstance(figures, dict):
        raise Unusable(f"{path}: figures is not an object")

    rows = {}
    for number, item in enumerate(items, start=1):
        if not isinstance(item, dict) or not isinstance(item.get("name"), str) or not isinstance(item.get("status"), str):
            raise Unusable(f"{path}: spec item {number} has no name or no status")
        match = ROW_NAME.fullmatch(item["name"])
        if not match:
            raise Unusable(f"{path}: spec item {number} is named '{item['name']}', not <pad>.<figure>")
        if item["name"] in rows:
            raise Unusable(f"{path}: spec row {item['name']} is listed twice")
        status = " ".join(item["status"].split()) or "blank"
        text = " ".join(str(item.get("text", "")).split())
        rows[item["name"]] = (match.group(1), match.group(2), status, measured(item, figures), text)
    return rows


# the figure as a number where the report has one, else the item's own text; the limits come from the text
def measured(item, figures):
    text = " ".join(str(item.get("text", "")).split())
    value = figures.get(f"spec.{item['name']}")
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        return text or "no value"
    limits = re.search(r"\([^()]*\)", text)
    return f"{value:g} {limits.group(0)}" if limits else f"{value:g}"


# a configuration and every file it includes, paths from the project root
def configuration_files(path, seen=None):
    seen = set() if seen is None else seen
    if os.path.normpath(path) in seen:
        return []
    seen.add(os.path.normpath(path))
    try:
        with open(path, "rb") as config:
            data = tomllib.load(config)
    except FileNotFoundError:
        raise Unusable(f"{path}: the configuration is missing")
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise Unusable(f"{path}: cannot read the configuration: {error}")
    includes = data.get("include", [])
    includes = [includes] if isinstance(includes, str) else includes
    if not isinstance(includes, list) or not all(isinstance(include, str) for include in includes):
        raise Unusable(f"{path}: include is not a list of paths")
    files = [(path, data)]
    for include in includes:
        files += configuration_files(include, seen)
    return files


def configured_rows(files):
    names = set()
    for path, data in files:
        specs = data.get("spec", [])
        if not isinstance(specs, list):
            raise Unusable(f"{path}: spec is not a list")
        for spec in specs:
            if not isinstance(spec, dict) or not isinstance(spec.get("name"), str):
                raise Unusable(f"{path}: a [[spec]] row has no name")
            names.add(spec["name"])
    return names


def configured_corners(files):
    corners = []
    for path, data in files:
        tables = data.get("corner", [])
        if not isinstance(tables, list):
            raise Unusable(f"{path}: corner is not a list")
        for table in tables:
            if not isinstance(table, dict) or not isinstance(table.get("name"), str):
                raise Unusable(f"{path}: a [[corner]] table has no name")
            name = table["name"]
            if not CORNER_NAME.fullmatch(name):
                raise Unusable(f"{path}: corner '{name}' does not make a pending key")
            if name in corners:
                raise Unusable(f"{path}: corner {name} is configured twice")
            corners.append(name)
    if not corners:
        raise Unusable(f"{files[0][0]}: neither the configuration nor its includes name a corner")
    return corners


# the corners of a row's text, each as "at <corner>" between word boundaries
def named_corners(text, corners):
    return [corner for corner in corners
            if re.search(rf"(?<![A-Za-z0-9_-])at {re.escape(corner)}(?![A-Za-z0-9_-])", text)]


# every accuracy row that the configuration holds for the pads must have been judged
def check_complete(rows, configured, pads, path):
    missing = []
    for name in sorted(configured):
        match = ROW_NAME.fullmatch(name)
        if match and match.group(1) in pads and is_accuracy_row(match.group(2)) and name not in rows:
            missing.append(name)
    if missing:
        raise Unusable(f"{path}: {len(missing)} accuracy rows of the configuration are not in the report: {', '.join(missing)}")


def judge(rows, pads, corners, path):
    failing = {pad: {corner: [] for corner in corners} for pad in pads}
    checked = {pad: 0 for pad in pads}
    for name in sorted(rows):
        pad, figure, status, value, text = rows[name]
        if pad not in failing or not is_accuracy_row(figure):
            continue
        checked[pad] += 1
        if status == "pass":
            continue
        miss = f"{figure} {status} {value}"
        named = named_corners(text, corners)
        if not named:
            named = corners
            miss += " (names no corner, left out at every corner)"
        for corner in named:
            failing[pad][corner].append(miss)
    unchecked = [pad for pad in pads if checked[pad] == 0]
    if unchecked:
        raise Unusable(f"{path}: no accuracy row for {', '.join(unchecked)}")
    return failing


def read_pending(path):
    try:
        with open(path, encoding="utf-8", newline="") as pending:
            return pending.read()
    except FileNotFoundError:
        raise Unusable(f"{path}: the pending list is missing")
    except (OSError, UnicodeDecodeError) as error:
        raise Unusable(f"{path}: cannot read the pending list: {error}")


def row_key(line):
    content = line.strip()
    return "" if not content or content.startswith("#") else content.split()[0]


def pending_text(old, failing):
    lines = old.splitlines(keepends=True)
    kept = []
    for line in lines:
        if line.rstrip("\r\n") == SECTION:
            # the blank line before the section was written with it
            if kept and not kept[-1].strip():
                kept.pop()
            continue
        if row_key(line).startswith(KEY_PREFIX):
            continue
        kept.append(line)
    text = "".join(kept)

    rows = [f"{KEY_PREFIX + pad + ':' + corner:<{KEY_WIDTH}} {'; '.join(failed)}\n"
            for pad, by_corner in failing.items() for corner, failed in by_corner.items() if failed]
    if rows:
        if text and not text.endswith("\n"):
            text += "\n"
        text += "\n" + SECTION + "\n" + "".join(rows)
    return text


def write_atomic(path, text):
    folder = os.path.dirname(os.path.abspath(path))
    handle, temporary = tempfile.mkstemp(dir=folder, prefix=".release_rule_")
    try:
        with os.fdopen(handle, "w", encoding="utf-8", newline="") as output:
            output.write(text)
        if os.path.exists(path):
            os.chmod(temporary, os.stat(path).st_mode & 0o7777)
        os.replace(temporary, path)
    except BaseException:
        os.unlink(temporary)
        raise


def model_files(models, pad, corner):
    names = dict.fromkeys([f"{pad.lower()}.ibs", f"{pad.lower()}.psij.csv", f"{pad}.psij.csv"])
    return [pathlib.Path(models) / corner / name for name in names]


def arguments():
    parser = argparse.ArgumentParser(description="leave the model of a pad that misses an accuracy row at a corner out of that corner's models")
    parser.add_argument("report", nargs="?", default="build/signoff/psij_all/report.json")
    parser.add_argument("--config", default="signoff/psij_all.toml", help="the configuration that made the report")
    parser.add_argument("--models", default="build/models", help="the folder that holds a folder for each corner")
    parser.add_argument("--pending", default="signoff/pending")
    parser.add_argument("--pads", default=",".join(PADS), help="comma-separated pad names")
    parser.add_argument("--dry-run", action="store_true", help="write and remove nothing")
    return parser.parse_args()


def main():
    options = arguments()
    pads = list(dict.fromkeys(pad.strip() for pad in options.pads.split(",") if pad.strip()))
    try:
        if not pads:
            raise Unusable("--pads names no pad")
        for pad in pads:
            if not PAD_NAME.fullmatch(pad):
                raise Unusable(f"--pads: '{pad}' does not make a pending key")
        rows = read_report(options.report)
        files = configuration_files(options.config)
        corners = configured_corners(files)
        check_complete(rows, configured_rows(files), pads, options.report)
        failing = judge(rows, pads, corners, options.report)
        old = read_pending(options.pending)
    except Unusable as error:
        print(f"release_rule: {error}", file=sys.stderr)
        return 2

    new = pending_text(old, failing)
    if not options.dry_run:
        try:
            # the pending row is written before the files go, so a model is never missing without its row
            if new != old:
                write_atomic(options.pending, new)
            for pad, by_corner in failing.items():
                for corner, failed in by_corner.items():
                    for path in model_files(options.models, pad, corner) if failed else []:
                        if path.is_file():
                            path.unlink()
        except OSError as error:
            print(f"release_rule: {error}", file=sys.stderr)
            return 2

    verb = "would be left out" if options.dry_run else "left out"
    for pad, by_corner in failing.items():
        for corner, failed in by_corner.items():
            print(f"{pad} at {corner} {verb}: {'; '.join(failed)}" if failed else f"{pad} at {corner} kept")
    return 0


if __name__ == "__main__":
    sys.exit(main())
