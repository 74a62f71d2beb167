"""Writes doc/crossings.md from the last signoff run of signoff/crossings.toml."""
import csv
import datetime
import pathlib
import subprocess
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parents[1]
CONFIG = ROOT / "signoff" / "crossings.toml"
SPEC = ROOT / "build" / "signoff" / "crossings" / "spec"
DOC = ROOT / "doc" / "crossings.md"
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


def commit():
    # the generated table itself is left out, so that writing it again does not mark the tree dirty
    def git(*args):
        return subprocess.run(["git", *args], cwd=ROOT, capture_output=True, text=True, check=True).stdout.strip()
    head = git("rev-parse", "--short", "HEAD")
    return f"{head} with local changes" if git("status", "--porcelain", "--", ".", f":!{DOC.relative_to(ROOT)}") else head


def figures(path):
    """{(row, corner): [values]} from values.csv."""
    found = {}
    with open(path, newline="") as stream:
        for line in csv.DictReader(stream):
            try:
                found.setdefault((line["row"], line["where"]), []).append(float(line["value"]))
            except (KeyError, TypeError, ValueError):
                fail(f"{path}: unreadable line {line}")
    return found


def statuses(path):
    """{about text: status} from table.md, whose first column is each row's about."""
    found = {}
    for line in path.read_text().splitlines()[2:]:
        cells = [c.strip() for c in line.strip().strip("|").split("|")]
        if len(cells) < 2:
            fail(f"{path}: unreadable line {line!r}")
        found[cells[0]] = cells[-1]
    return found


def main():
    try:
        config = tomllib.loads(CONFIG.read_text())
        values = figures(SPEC / "values.csv")
        status = statuses(SPEC / "table.md")
    except OSError as error:
        fail(f"no tables of a run: {error}")
    corners, rows = config["corner"], config["spec"]
    finished = datetime.datetime.fromtimestamp((SPEC / "table.md").stat().st_mtime, datetime.timezone.utc)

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
        *[f"| {name} | {blocks} | {', '.join(r['name'] for r in rows if r['figure'].split('.')[0] == name)} |"
          for name, blocks in BLOCKS.items()],
        "",
        "The offset bench is a plain .dc sweep with no mismatch samples, so its figure is the",
        "systematic offset only.",
        "",
        "tia, pa_pair, pa_out, tia_ref and dcoc are simulated from their extracted layouts, and agc and",
        "bias from their schematics. signoff's status reads \"on the schematic\" while any simulated",
        "block has no layout.",
        "",
        "## Corners",
        "",
        "| Corner | Process | VDD (V) | Temperature (C) | Resistors | Capacitors | HBT |",
        "|---|---|---|---|---|---|---|",
        *[f"| {c['name']} | {c['process']} | {c['vdd']} | {c['temp']} | {c.get('res', 'typ')} | "
          f"{c.get('cap', 'typ')} | {c.get('hbt', 'typ')} |" for c in corners],
        "",
        "## Results",
        "",
        "| Row | Limit | Unit | " + " | ".join(c["name"] for c in corners) + " | Status |",
        "|---" * (len(corners) + 4) + "|",
    ]
    for row in rows:
        limit = " and ".join(f"{sign} {row[key]:g}" for key, sign in (("min", ">="), ("max", "<=")) if key in row)
        cells = [" ".join(f"{v:.4g}" for v in values.get((row["name"], c["name"]), [])) or "missing"
                 for c in corners]
        text.append(f"| {row['name']} | {limit} | {row.get('unit', '')} | " + " | ".join(cells)
                    + f" | {status.get(row['about'], 'missing')} |")
    text += ["", "Open rows stand in `signoff/pending`.", "", "## Origin", "",
             "Written by `tools/crossings_table.py` after `make crossings` (`signoff run signoff/crossings.toml`),",
             f"from signoff's `spec/values.csv` and `spec/table.md`. Commit {commit()}, run of",
             f"{finished:%Y-%m-%d %H:%M} UTC.", ""]
    DOC.write_text("\n".join(text))
    print(f"crossings_table: wrote {DOC.relative_to(ROOT)}")


if __name__ == "__main__":
    main()
