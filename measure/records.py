"""Committed records of sign-off runs, which the datasheet and the README read.

A record is a CSV file with a short header of comment lines (the command, the
date, the commit and the verdict of the run) and one line for each row of the
run's table, each value of each row, each figure and each check. It is written
only when every tracked input of the run is unchanged from the commit it names.
"""

import csv
import datetime
import hashlib
import io
import json
import os
import re
import subprocess
import sys
import tomllib

from measure.signals import ReadoutError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
RECORDS = os.path.join(ROOT, "doc", "records")
FIELDS = ("section", "name", "about", "limit", "unit", "where", "value", "status")
HEADER = ("command", "date", "commit", "verdict")


def _git(*args):
    return subprocess.run(["git", *args], cwd=ROOT, capture_output=True, check=True).stdout


def _run_commit(inputs):
    """The commit whose tracked files the run read, which must be HEAD's exactly."""
    tracked = set(_git("ls-files").decode().split("\n"))
    for path, digest in inputs.items():
        if path not in tracked:
            continue
        committed = hashlib.sha256(_git("show", f"HEAD:{path}")).hexdigest()
        if committed != digest:
            raise ReadoutError(f"the run read a {path} that differs from commit HEAD's")
    return clean_head()


def clean_head():
    """HEAD, for a generator of doc/: uncommitted changes to any file outside
    the documents, which a run could have read, fail. The documents are left
    out because the generators rewrite them."""
    if _git("status", "--porcelain", "--untracked-files=no", "--", ".", ":!doc", ":!README.md").strip():
        raise ReadoutError("the work tree has uncommitted changes outside doc/")
    return _git("rev-parse", "--short", "HEAD").decode().strip()


def _stamp_path(folder):
    """Stamps sit apart from the run folders, which a run may empty first."""
    name = os.path.relpath(os.path.abspath(folder), ROOT).replace(os.sep, "_")
    return os.path.join(ROOT, "build", "stamps", name)


def stamp(folder):
    """Before a run that a document is made from: the commit it runs on."""
    commit = clean_head()
    path = _stamp_path(folder)
    os.makedirs(os.path.dirname(path), exist_ok=True)
    with open(path, "w") as handle:
        handle.write(f"commit: {commit}\n")
    return commit


def stamped(folder):
    """After the run in folder: its commit, which must still be the clean HEAD."""
    path = _stamp_path(folder)
    if not os.path.isfile(path):
        raise ReadoutError(f"{folder}: no stamp, so the run names no commit")
    with open(path) as handle:
        match = re.fullmatch(r"commit: (\w+)\n", handle.read())
    if not match:
        raise ReadoutError(f"{path}: garbled")
    head = clean_head()
    if match.group(1) != head:
        raise ReadoutError(f"the run in {folder} was made on commit {match.group(1)}, the tree is at {head}")
    return head


def check_run(folder, config):
    """A sign-off run in folder against the committed record of config: its
    inputs are HEAD's, the tree is clean and the record was written from it."""
    report_path = os.path.join(folder, "report.json")
    if not os.path.isfile(report_path):
        raise ReadoutError(f"missing {report_path}")
    with open(report_path) as handle:
        report = json.load(handle)
    commit = _run_commit(report["inputs"])
    header, _ = read(os.path.join(RECORDS, f"{config}.csv"))
    date = datetime.datetime.fromtimestamp(os.path.getmtime(report_path), datetime.timezone.utc)
    if header["date"] != date.strftime("%Y-%m-%d %H:%M UTC"):
        raise ReadoutError(f"the record of {config} is not of the run in {folder}")
    return commit


def document_from_run(argv, usage, default_output, make_text, errors=()):
    """Command line of a generator that writes one document from the sign-off
    run of signoff/tia.toml: RUN_FOLDER RUN_NAME [OUTPUT]."""
    if len(argv) not in (3, 4):
        print(usage, file=sys.stderr)
        return 2
    folder, run_name = argv[1], argv[2]
    output = argv[3] if len(argv) == 4 else default_output
    try:
        check_run(folder, "tia")
        text = make_text(folder, run_name)
    except (ReadoutError, OSError, ValueError, *errors) as error:
        print(f"{os.path.basename(output)}: {error}", file=sys.stderr)
        return 1
    with open(output, "w") as handle:
        handle.write(text)
    print(output)
    return 0


def _table_rows(path):
    rows = []
    with open(path) as handle:
        for line in handle:
            cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
            if len(cells) != 8:
                raise ReadoutError(f"{path}: cannot read '{line.strip()}'")
            if cells[0] in ("Row", "---"):
                continue
            rows.append(cells)
    return rows


def write(config, folder, command, output=None):
    """Write the record of the `signoff run` in folder (build/signoff/NAME) for configuration config."""
    report_path = os.path.join(folder, "report.json")
    if not os.path.isfile(report_path):
        raise ReadoutError(f"missing {report_path}")
    with open(report_path) as handle:
        report = json.load(handle)
    if report.get("not_run"):
        raise ReadoutError(f"{report_path}: not a whole run, left out {report['not_run']}")
    commit = _run_commit(report["inputs"])
    date = datetime.datetime.fromtimestamp(os.path.getmtime(report_path), datetime.timezone.utc)
    specs = {}
    for name in config:
        with open(os.path.join(ROOT, name), "rb") as handle:
            for spec in tomllib.load(handle).get("spec", []):
                specs[spec["about"]] = spec["name"]
    lines = []
    for about, limit, worst, unit, where, _, _, status in _table_rows(os.path.join(folder, "spec", "table.md")):
        if about not in specs:
            raise ReadoutError(f"row '{about}' is in no configuration")
        lines.append(("row", specs[about], about, limit, unit, where, worst, status))
    with open(os.path.join(folder, "spec", "values.csv")) as handle:
        for record in csv.DictReader(handle):
            lines.append(("value", record["row"], "", "", record["unit"], record["where"], record["value"],
                          record["netlist"]))
    for name, value in sorted(report["figures"].items()):
        lines.append(("figure", name, "", "", "", "", f"{value:.6g}", ""))
    for check, result in report["checks"].items():
        lines.append(("check", check, "", "", "", "", "", result["status"]))
        for item in result["items"]:
            lines.append(("item", f"{check}:{item['name']}", item["text"], "", "", "", "", item["status"]))
    header = dict(command=command, date=date.strftime("%Y-%m-%d %H:%M UTC"), commit=commit,
                  verdict=f"SIGNOFF {report['verdict']}")
    output = output or os.path.join(RECORDS, f"{report['name']}.csv")
    os.makedirs(os.path.dirname(output), exist_ok=True)
    with open(output, "w", newline="") as handle:
        handle.write(f"# generated by measure/records.py from {os.path.relpath(folder, ROOT)}\n")
        for key in HEADER:
            handle.write(f"# {key}: {header[key]}\n")
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(FIELDS)
        writer.writerows(lines)
    return output


def read(path):
    """Header and lines of a record; a record with a missing header line or a garbled line fails."""
    if not os.path.isfile(path):
        raise ReadoutError(f"missing record {path}")
    with open(path) as handle:
        text = handle.read()
    header = dict(re.findall(r"^# (\w+): (.+)$", text, re.M))
    for key in HEADER:
        if key not in header:
            raise ReadoutError(f"{path}: no '# {key}:' line")
    body = [line for line in text.splitlines() if not line.startswith("#")]
    reader = csv.DictReader(io.StringIO("\n".join(body)))
    if tuple(reader.fieldnames or ()) != FIELDS:
        raise ReadoutError(f"{path}: columns {reader.fieldnames}")
    lines = list(reader)
    for number, line in enumerate(lines, start=2):
        if None in line or any(value is None for value in line.values()):
            raise ReadoutError(f"{path}: line {number} has the wrong number of fields")
        if line["section"] not in ("row", "value", "figure", "check", "item"):
            raise ReadoutError(f"{path}: line {number} has no known section")
    return header, lines


def source(header):
    """How a figure names its record in the documents."""
    return f"`{header['command']}` of {header['date'][:10]} on commit {header['commit']} ({header['verdict']})"


def write_ci(log, output=None):
    """The record of a CI run from the lines that .ci/run prints: commit, date, cores and time."""
    if not os.path.isfile(log):
        raise ReadoutError(f"missing CI log {log}")
    with open(log) as handle:
        text = handle.read()
    found = {}
    for key, pattern in (("commit", r"^ci commit: (\w+)$"), ("date", r"^ci date: ([\d-]+)$"),
                         ("cores", r"^ci cores: (\d+)$"), ("seconds", r"^ci time: (\d+) s$")):
        match = re.findall(pattern, text, re.M)
        if len(match) != 1:
            raise ReadoutError(f"{log}: {len(match)} '{key}' lines")
        found[key] = match[0]
    output = output or os.path.join(RECORDS, "ci.csv")
    os.makedirs(os.path.dirname(output), exist_ok=True)
    with open(output, "w") as handle:
        handle.write("# generated by measure/records.py from the output of .ci/run on a clean clone\n")
        handle.write("commit,date,cores,seconds\n")
        handle.write(f"{found['commit']},{found['date']},{found['cores']},{found['seconds']}\n")
    return output


def read_ci(path=None):
    path = path or os.path.join(RECORDS, "ci.csv")
    if not os.path.isfile(path):
        raise ReadoutError(f"missing record {path}")
    with open(path) as handle:
        rows = list(csv.DictReader(line for line in handle if not line.startswith("#")))
    if len(rows) != 1 or set(rows[0]) != {"commit", "date", "cores", "seconds"}:
        raise ReadoutError(f"{path}: not one CI run")
    row = rows[0]
    return {"commit": row["commit"], "date": row["date"], "cores": int(row["cores"]), "seconds": int(row["seconds"])}


if __name__ == "__main__":
    # python3 -m measure.records source CONFIG: the run that a committed record names
    # python3 -m measure.records stamp FOLDER: the commit of a run about to start there
    # python3 -m measure.records ci LOG: the record of a CI run from its output
    try:
        if len(sys.argv) == 3 and sys.argv[1] == "source":
            print(source(read(os.path.join(RECORDS, f"{sys.argv[2]}.csv"))[0]))
        elif len(sys.argv) == 3 and sys.argv[1] == "stamp":
            print(stamp(sys.argv[2]))
        elif len(sys.argv) == 3 and sys.argv[1] == "ci":
            print(write_ci(sys.argv[2]))
        else:
            print("usage: python3 -m measure.records source CONFIG | stamp FOLDER | ci LOG", file=sys.stderr)
            sys.exit(2)
    except ReadoutError as error:
        print(f"records: {error}", file=sys.stderr)
        sys.exit(1)
