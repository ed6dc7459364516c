#!/usr/bin/env python3
"""Leaves a pad out of build/models/ when any of its accuracy rows in the psij_all sign-off did not pass.

Run from the project root after signoff run signoff/psij_all.toml: python3 signoff/release_rule.py.
Each pad left out stands in signoff/pending as delaydroop:left_out:<pad> with its failing rows. The exit
status is 2 when the report or the pending list cannot be used, and 0 otherwise.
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
ROW_NAME = re.compile(r"([A-Za-z0-9_]+)\.([A-Za-z0-9_]+)")
KEY = re.compile(r"[A-Za-z0-9_*.+-]+:[A-Za-z0-9_*.+-]+(:[A-Za-z0-9_*.+/-]+)?")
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
        rows[item["name"]] = (match.group(1), match.group(2), status, measured(item, figures))
    return rows


# the figure as a number where the report has one, else the item's own text; the limits come from the text
def measured(item, figures):
    text = " ".join(str(item.get("text", "")).split())
    value = figures.get(f"spec.{item['name']}")
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        return text or "no value"
    limits = re.search(r"\([^()]*\)", text)
    return f"{value:g} {limits.group(0)}" if limits else f"{value:g}"


# the [[spec]] names of a configuration and of every file it includes, paths from the project root
def configured_rows(path, seen=None):
    seen = set() if seen is None else seen
    if path in seen:
        return set()
    seen.add(path)
    try:
        with open(path, "rb") as config:
            data = tomllib.load(config)
    except FileNotFoundError:
        raise Unusable(f"{path}: the configuration is missing")
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise Unusable(f"{path}: cannot read the configuration: {error}")
    includes = data.get("include", [])
    includes = [includes] if isinstance(includes, str) else includes
    specs = data.get("spec", [])
    if not isinstance(includes, list) or not isinstance(specs, list):
        raise Unusable(f"{path}: include or spec is not a list")
    names = set()
    for spec in specs:
        if not isinstance(spec, dict) or not isinstance(spec.get("name"), str):
            raise Unusable(f"{path}: a [[spec]] row has no name")
        names.add(spec["name"])
    for include in includes:
        names |= configured_rows(include, seen)
    return names


# every accuracy row that the configuration holds for the pads must have been judged
def check_complete(rows, configured, pads, path):
    missing = []
    for name in sorted(configured):
        match = ROW_NAME.fullmatch(name)
        if match and match.group(1) in pads and is_accuracy_row(match.group(2)) and name not in rows:
            missing.append(name)
    if missing:
        raise Unusable(f"{path}: {len(missing)} accuracy rows of the configuration are not in the report: {', '.join(missing)}")


def judge(rows, pads, path):
    failing = {pad: [] for pad in pads}
    checked = {pad: 0 for pad in pads}
    for name in sorted(rows):
        pad, figure, status, value = rows[name]
        if pad not in failing or not is_accuracy_row(figure):
            continue
        checked[pad] += 1
        if status != "pass":
            failing[pad].append(f"{figure} {status} {value}")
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

    rows = [f"{KEY_PREFIX + pad:<{KEY_WIDTH}} {'; '.join(failed)}\n" for pad, failed in failing.items() if failed]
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


def model_files(models, pad):
    names = dict.fromkeys([f"{pad.lower()}.ibs", f"{pad.lower()}.psij.csv", f"{pad}.psij.csv"])
    return [pathlib.Path(models) / name for name in names]


def arguments():
    parser = argparse.ArgumentParser(description="leave pads that miss an accuracy row out of the models")
    parser.add_argument("report", nargs="?", default="build/signoff/psij_all/report.json")
    parser.add_argument("--config", default="signoff/psij_all.toml", help="the configuration that made the report")
    parser.add_argument("--models", default="build/models")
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
            if not PAD_NAME.fullmatch(pad) or not KEY.fullmatch(KEY_PREFIX + pad):
                raise Unusable(f"--pads: '{pad}' does not make a pending key")
        rows = read_report(options.report)
        check_complete(rows, configured_rows(options.config), pads, options.report)
        failing = judge(rows, pads, options.report)
        old = read_pending(options.pending)
    except Unusable as error:
        print(f"release_rule: {error}", file=sys.stderr)
        return 2

    new = pending_text(old, failing)
    if not options.dry_run:
        try:
            # the pending row is written before the files go, so a pad is never missing without its row
            if new != old:
                write_atomic(options.pending, new)
            for pad, failed in failing.items():
                for path in model_files(options.models, pad) if failed else []:
                    if path.is_file():
                        path.unlink()
        except OSError as error:
            print(f"release_rule: {error}", file=sys.stderr)
            return 2

    for pad, failed in failing.items():
        if not failed:
            print(f"{pad} kept")
        else:
            verb = "would be left out" if options.dry_run else "left out"
            print(f"{pad} {verb}: {'; '.join(failed)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
