import csv
import json
import os
import subprocess
from pathlib import Path

ROOT = Path(__file__).parent.parent


def signoff_run(config, out):
    """The report and the spec table {(row, where): value} of a whole signoff run into out; no report fails."""
    subprocess.run(["signoff", "run", config, "--out", str(out)], cwd=ROOT, capture_output=True, text=True,
                   timeout=1800, env=os.environ | {"TMPDIR": str(out)})
    path = out / "report.json"
    assert path.exists(), f"signoff wrote no report in {out}"
    values = {}
    table = out / "spec" / "values.csv"
    if table.exists():
        with open(table) as rows:
            values = {(row["row"], row["where"]): float(row["value"]) for row in csv.DictReader(rows)}
    return json.loads(path.read_text()), values


def items(report):
    return {item["name"]: item["status"] for item in report["checks"]["spec"]["items"]}
