import json
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).parents[1]
CASES = Path(__file__).parent / "cases"


def results_table(tmp_path, report):
    run = tmp_path / "hakus"
    (run / "spec").mkdir(parents=True)
    shutil.copy(CASES / "results_values.csv", run / "spec" / "values.csv")
    if report is not None:
        (run / "report.json").write_text(json.dumps(report))
    return subprocess.run([sys.executable, str(ROOT / "tools" / "results_table.py"), str(run / "spec" / "values.csv"),
                           "--limits", str(CASES / "results_limits.toml")], capture_output=True, text=True)


def case_report():
    return json.loads((CASES / "results_report.json").read_text())


def test_results_table_prints_the_report_verdicts(tmp_path):
    # the report fails storage although its figures meet the limit: the table must say so all the same
    result = results_table(tmp_path, case_report())
    assert result.returncode == 0, result.stderr
    verdicts = {line.split(" | ")[0].strip("| "): line.split(" | ")[-1].strip(" |")
                for line in result.stdout.splitlines()[2:]}
    assert verdicts == {"storage": "not met", "clamp": "met", "storage_stretch": "not met, stretch"}
    assert "| 1.25 layout | 1.19 layout |" in result.stdout


@pytest.mark.parametrize("tamper, message", [
    (lambda report: report["checks"]["spec"]["items"].pop(1), "row clamp has no verdict in the report"),
    (lambda report: report["checks"]["spec"]["notes"].clear(), "row storage_stretch has no verdict in the report"),
    (lambda report: report["checks"]["spec"]["items"][0].update(status="unsure"), "unknown status 'unsure'"),
    (lambda report: report["checks"].pop("spec"), "the report holds no spec check"),
])
def test_results_table_without_a_verdict_fails(tmp_path, tamper, message):
    report = case_report()
    tamper(report)
    result = results_table(tmp_path, report)
    assert result.returncode != 0
    assert result.stdout == ""
    assert message in result.stderr


def test_results_table_without_a_report_fails(tmp_path):
    result = results_table(tmp_path, None)
    assert result.returncode != 0
    assert "no report of the run" in result.stderr
