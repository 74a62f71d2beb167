"""Writes doc/crossings.md from the last `signoff run signoff/crossings.toml`.

Figures come from spec/values.csv and each row's verdict from report.json, both as signoff left
them in build/signoff/crossings. Nothing is judged here. A missing or unreadable report fails.
"""
import csv
import datetime
import json
import pathlib
import subprocess
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parents[1]
CONFIG = ROOT / "signoff" / "crossings.toml"
RUN = ROOT / "build" / "signoff" / "crossings"
DOC = ROOT / "doc" / "crossings.md"
COMMAND = "make crossings"
STATES = {"pass": "passed", "fail": "failed", "error": "failed to run", "open": "open", "n/a": "not applicable"}
BLOCKS = {
    "ac": "tia, pa_pair, pa_out at full gain",
    "ac_min": "agc at its ceiling",
    "noise": "the whole front end at full gain",
    "offset": "dcoc, tia_ref",
    "startup": "bias",
    "vce": "every HBT",
}


def fail(text):
    print(f"crossings_table: {text}", file=sys.stderr)
    sys.exit(1)


def git(*args):
    return subprocess.run(["git", *args], cwd=ROOT, capture_output=True, text=True, check=True).stdout.strip()


def commit():
    # the generated table itself is left out, so that writing it again does not mark the tree dirty
    head = git("rev-parse", "--short", "HEAD")
    dirty = git("status", "--porcelain", "--", ".", f":!{DOC.relative_to(ROOT)}")
    return f"{head} with local changes" if dirty else head


def limit(row):
    return " and ".join(f"{sign} {row[key]:g}" for key, sign in (("min", ">="), ("max", "<=")) if key in row)


def figures(path):
    """{(row, corner): [values]} from values.csv; an absent file gives no figures."""
    found = {}
    if not path.is_file():
        return found
    with open(path, newline="") as stream:
        for line in csv.DictReader(stream):
            try:
                value = float(line["value"])
            except (KeyError, TypeError, ValueError):
                fail(f"{path}: unreadable line {line}")
            found.setdefault((line["row"], line["where"]), []).append(value)
    return found


def verdicts(report):
    spec = report.get("checks", {}).get("spec")
    if not spec:
        return {}, "the spec check did not run"
    return {item["name"]: item for item in spec.get("items", [])}, ""


def status(item):
    if item is None:
        return "missing", "no verdict in the report"
    word = {"pass": "met", "fail": "failed", "error": "failed to run"}.get(item["status"], item["status"])
    if "pending" in item:
        word += " (pending)"
    return word, item.get("text", "")


def main():
    try:
        report = json.loads((RUN / "report.json").read_text())
        config = tomllib.loads(CONFIG.read_text())
    except (OSError, ValueError) as error:
        fail(f"no readable report: {error}")
    if not isinstance(report, dict) or "verdict" not in report:
        fail("report.json holds no verdict")
    corners, rows = config["corner"], config["spec"]
    values = figures(RUN / "spec" / "values.csv")
    items, absent = verdicts(report)
    finished = datetime.datetime.fromtimestamp((RUN / "report.json").stat().st_mtime, datetime.timezone.utc)

    text = [
        "# Crossings",
        "",
        "autia13 is run at four crossings of its process, supply, temperature and passive ranges,",
        "beyond the three corners of the specification. Each block gets its shortest bench there, and",
        "every row below holds the limit of the matching row of the specification. The configuration",
        "is `signoff/crossings.toml`, and CI runs it with the others.",
        "",
        "| Bench | Blocks it exercises | Rows |",
        "|---|---|---|",
        *[f"| {name} | {blocks} | {', '.join(r['name'] for r in config['spec'] if r['figure'].split('.')[0] == name)} |"
          for name, blocks in BLOCKS.items()],
        "",
        "The offset bench is a plain .dc sweep with no mismatch samples, so its figure is the",
        "systematic offset only.",
        "",
        "## Corners",
        "",
        "| Corner | Process | VDD (V) | Temperature (C) | Resistors | Capacitors | HBT |",
        "|---|---|---|---|---|---|---|",
    ]
    text += [f"| {c['name']} | {c['process']} | {c['vdd']} | {c['temp']} | {c.get('res', 'typ')} | "
             f"{c.get('cap', 'typ')} | {c.get('hbt', 'typ')} |" for c in corners]

    text += ["", "## Results", "",
             "| Row | Limit | Unit | " + " | ".join(c["name"] for c in corners) + " | Status |",
             "|---" * (len(corners) + 4) + "|"]
    notes = []
    for row in rows:
        cells = []
        for corner in corners:
            found = values.get((row["name"], corner["name"]))
            cells.append(" ".join(f"{v:.4g}" for v in found) if found else "missing")
        word, why = status(items.get(row["name"]))
        text.append(f"| {row['name']} | {limit(row)} | {row.get('unit', '')} | " + " | ".join(cells) + f" | {word} |")
        if word != "met":
            notes.append(f"- {row['name']}: {why or absent}")

    grouped = {}
    for name, check in report.get("checks", {}).items():
        grouped.setdefault(check.get("status", "unknown"), []).append(name)
    text += ["", f"The verdict of the run was SIGNOFF {report['verdict']}. "
             + " ".join(f"{STATES.get(state, state).capitalize()}: {', '.join(names)}." for state, names in grouped.items())]
    if notes:
        text += ["", "Rows that are not met, with the text of the verdict:", "", *notes]
    text += ["", "## Origin", "",
             f"Written by `tools/crossings_table.py` after `{COMMAND}` (`signoff run signoff/crossings.toml`),",
             f"from `build/signoff/crossings/report.json` and `spec/values.csv`. Commit {commit()}, run of",
             f"{finished:%Y-%m-%d %H:%M} UTC.", ""]
    DOC.write_text("\n".join(text))
    print(f"crossings_table: wrote {DOC.relative_to(ROOT)}")


if __name__ == "__main__":
    main()
