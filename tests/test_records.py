import copy
import json
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).parents[1]
CASES = Path(__file__).parent / "cases"
sys.path.insert(0, str(ROOT / "tools"))

import datasheet  # noqa: E402
import results_table as table_tool  # noqa: E402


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
    # the report fails storage although its figures meet the limit, and the table follows the report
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


def reports(runs=ROOT / "runs"):
    # reports that signoff could have written for the recorded runs, every row met
    made = {}
    for config, limits in datasheet.CONFIGS.items():
        path = runs / f"signoff_{config}.csv"
        comments, records = datasheet.read_record(path, ["value"], ["value"])
        rows = datasheet.load_rows([ROOT / limit for limit in limits])
        first = {}
        for record in records:
            first.setdefault(record["row"], record["value"])
        made[config] = {
            "name": config,
            "verdict": datasheet.run_named(path, comments)[2],
            "figures": {f"spec.{name}": value for name, value in first.items()},
            "checks": {"spec": {
                "items": [{"name": row["name"], "status": "pass", "text": ""} for row in rows if not row.get("stretch")],
                "notes": [f"stretch row {row['name']}, met: " for row in rows if row.get("stretch")],
            }},
        }
    return made


def characteristics(tmp_path, made, runs=ROOT / "runs"):
    for config, report in made.items():
        (tmp_path / config).mkdir()
        (tmp_path / config / "report.json").write_text(json.dumps(report))
    return datasheet.characteristics(runs, tmp_path, "build/signoff", "python3 tools/datasheet.py")


def verdicts_of(table):
    lines = table.splitlines()
    starts = [index for index, line in enumerate(lines) if line.startswith("   * - ")]
    return {lines[start].removeprefix("   * - ").strip("`"): lines[start + 6].removeprefix("     - ")
            for start in starts[1:]}


def test_datasheet_prints_the_report_verdicts(tmp_path):
    made = reports()
    made["hakus"]["checks"]["spec"]["items"][0]["status"] = "fail"
    failed = made["hakus"]["checks"]["spec"]["items"][0]["name"]
    verdicts = verdicts_of(characteristics(tmp_path, made))
    assert verdicts[failed] == "not met"
    assert set(verdicts.values()) == {"met", "not met", "met, stretch"}
    assert list(verdicts.values()).count("not met") == 1


def test_datasheet_leaves_the_judgement_to_the_report(tmp_path):
    # a quiescent current over its 350 nA limit that the report calls met is printed as met
    runs = tmp_path / "runs"
    runs.mkdir()
    for config in datasheet.CONFIGS:
        shutil.copy(ROOT / "runs" / f"signoff_{config}.csv", runs)
    record = runs / "signoff_hakus.csv"
    lines = record.read_text().splitlines()
    index = next(index for index, line in enumerate(lines) if line.startswith("quiescent_current,tt,"))
    fields = lines[index].split(",")
    lines[index] = ",".join(fields[:2] + ["400"] + fields[3:])
    record.write_text("\n".join(lines) + "\n")
    build = tmp_path / "build"
    build.mkdir()
    table = characteristics(build, reports(runs), runs)
    assert verdicts_of(table)["quiescent_current"] == "met"
    assert "not met" not in table
    assert "     - 400, extracted blocks" in table


def test_datasheet_row_missing_from_the_report_fails(tmp_path):
    made = reports()
    missing = made["hakus_rect"]["checks"]["spec"]["items"].pop()["name"]
    with pytest.raises(datasheet.InputError, match=f"row {missing} has no verdict in the report"):
        characteristics(tmp_path, made)


def test_datasheet_report_of_another_run_fails(tmp_path):
    made = reports()
    figures = made["hakus"]["figures"]
    name = next(iter(figures))
    figures[name] *= 1.01
    with pytest.raises(datasheet.InputError, match="from another run"):
        characteristics(tmp_path, made)


def test_datasheet_report_of_another_configuration_fails(tmp_path):
    made = reports()
    made["hakus"], made["hakus_rect"] = copy.deepcopy(made["hakus_rect"]), copy.deepcopy(made["hakus"])
    with pytest.raises(datasheet.InputError, match="not the recorded run of hakus"):
        characteristics(tmp_path, made)


def test_datasheet_without_a_report_fails(tmp_path):
    with pytest.raises(datasheet.InputError, match="no report of the run"):
        datasheet.characteristics(ROOT / "runs", tmp_path, "build/signoff", "python3 tools/datasheet.py")


@pytest.mark.parametrize("command", [
    ["tools/datasheet.py", "--out", "/tmp/datasheet"],
    ["tools/datasheet.py", "--build", "/tmp/build/signoff"],
    ["tools/record_run.py", "--commit", "abc1234", "--build", "/tmp/build/signoff"],
    ["tools/pce_sweep.py", "--out", "/tmp/pce_sweep_tt.csv"],
    ["tools/pce_sweep.py", "--extracted", "/tmp/extracted"],
])
def test_generator_refuses_a_folder_outside_the_project(tmp_path, command):
    result = subprocess.run([sys.executable, str(ROOT / command[0])] + command[1:], cwd=tmp_path,
                            capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert f"{command[-2]} {command[-1]} lies outside the project" in result.stderr


def test_records_name_no_machine_path():
    paths = (sorted((ROOT / "runs").glob("*.csv")) + sorted((ROOT / "doc" / "datasheet").glob("*.rst"))
             + sorted((ROOT / "doc").glob("*.rst")) + [ROOT / "README.md"])
    found = []
    for path in paths:
        match = datasheet.MACHINE_PATH.search(path.read_text())
        if match:
            found.append(f"{path.relative_to(ROOT)}: {match[0]}")
    assert found == []


def test_results_table_marks_each_bench_by_its_blocks(monkeypatch):
    monkeypatch.chdir(ROOT)
    blocks = table_tool.bench_blocks(CASES / "blocks_config.toml")
    assert blocks["threshold"] == (["hakus_reg"], ["hakus_rect", "hakus_div", "hakus_det", "hakus_sw", "hakus_bias"])
    assert blocks["arming"] == (["hakus_reg"], ["hakus_div", "hakus_bias"])
    assert blocks["model"] == ([], ["hakus_rect", "hakus_bias"])
