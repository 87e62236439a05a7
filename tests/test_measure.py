import math

import pytest

from hakus import bursts, pce, threshold

SINE = ["--load", "v(out)", "--rload", "200", "--source", "v(src_p):i(vsp)",
        "--pin-dbm", f"{10 * math.log10(2.5):.6f}", "--freq", "100e6", "--periods", "5"]


def figures(capsys):
    found = {}
    for line in capsys.readouterr().out.splitlines():
        name, _, value = line.partition(" = ")
        found[name] = float(value)
    return found


def test_pce_of_sine_into_resistor(simulate, capsys):
    raw = simulate("sine_resistor.sp")
    assert pce.main([str(raw)] + SINE) == 0
    result = figures(capsys)
    assert result["pce_pct"] == pytest.approx(64.0, abs=0.3)
    assert result["pin_uw"] == pytest.approx(2000, rel=0.01)


def test_pce_swapped_input_and_output_fails(simulate, capsys):
    raw = simulate("sine_resistor.sp")
    swapped = ["--load", "v(src_p)", "--rload", "200", "--source", "v(out):i(vsp)"] + SINE[6:]
    assert pce.main([str(raw)] + swapped) != 0
    assert "pce_pct" not in capsys.readouterr().out


@pytest.mark.parametrize("sources, culprit", [
    (["--source", "v(out):i(vload)"], "v(out):i(vload)"),
    (["--source", "v(src_p):i(vload)"], "v(src_p):i(vload)"),
    (["--source", "v(src_p):i(vsp)", "--source", "v(out):i(vload)"], "v(out):i(vload)"),
])
def test_pce_reversed_source_fails(simulate, capsys, sources, culprit):
    # the load sensed as a source absorbs its 1.6 mW, and i(vload) is the source's current with its sign swapped
    raw = simulate("sine_load_sensed.sp")
    assert pce.main([str(raw)] + SINE[:4] + sources + SINE[6:]) != 0
    captured = capsys.readouterr()
    assert "pce_pct" not in captured.out
    assert f"pce: error: source {culprit} delivers -" in captured.err
    assert "reversed" in captured.err


def test_pce_of_sine_with_load_sensed(simulate, capsys):
    raw = simulate("sine_load_sensed.sp")
    assert pce.main([str(raw)] + SINE) == 0
    assert figures(capsys)["pce_pct"] == pytest.approx(64.0, abs=0.3)


def test_pce_window_longer_than_run_fails(simulate, capsys):
    raw = simulate("sine_resistor.sp")
    assert pce.main([str(raw)] + SINE[:-1] + ["11"]) != 0
    assert pce.main([str(raw)] + SINE[:-1] + ["0"]) != 0


def test_pce_missing_trace_fails(simulate, capsys):
    raw = simulate("sine_resistor.sp")
    assert pce.main([str(raw)] + ["--load", "v(vstore)"] + SINE[2:]) != 0


@pytest.mark.parametrize("case, rise, fall", [
    ("ramp_rise_first.sp", 1.000, 0.840),
    ("ramp_fall_first.sp", 1.180, 0.920),
])
def test_threshold_of_known_ramp(simulate, capsys, case, rise, fall):
    raw = simulate(case)
    assert threshold.main([str(raw)]) == 0
    result = figures(capsys)
    assert result["vth_rise_v"] == pytest.approx(rise, abs=2e-3)
    assert result["vth_fall_v"] == pytest.approx(fall, abs=2e-3)
    assert result["hyst_v"] == pytest.approx(rise - fall, abs=3e-3)


@pytest.mark.parametrize("windows", [
    ["--rise-window", "0.90", "0.99", "--fall-window", "0.74", "0.96"],
    ["--rise-window", "0.90", "1.10", "--fall-window", "0.85", "0.96"],
])
def test_threshold_outside_slow_window_fails(simulate, capsys, windows):
    raw = simulate("ramp_rise_first.sp")
    assert threshold.main([str(raw)] + windows) != 0
    assert "vth_rise_v" not in capsys.readouterr().out


def test_threshold_inside_slow_window(simulate, capsys):
    raw = simulate("ramp_rise_first.sp")
    assert threshold.main([str(raw), "--rise-window", "0.90", "1.10", "--fall-window", "0.74", "0.96"]) == 0
    assert figures(capsys)["vth_rise_v"] == pytest.approx(1.000, abs=2e-3)


def test_threshold_with_repeated_crossings_fails(simulate, capsys):
    raw = simulate("sine_resistor.sp")
    assert threshold.main([str(raw), "--supply", "v(src_p)", "--enable", "v(out)"]) != 0
    assert "expected once each" in capsys.readouterr().err


@pytest.mark.parametrize("script, arguments", [
    (threshold, []),
    (bursts, []),
    (bursts, ["--tap", "v(tap)", "--reference", "v(vref)"]),
])
@pytest.mark.parametrize("enable, side", [("v(en_low)", "below"), ("v(en_high)", "above")])
def test_enable_without_crossing_fails(simulate, capsys, script, arguments, enable, side):
    raw = simulate("ramp_enable_stuck.sp")
    assert script.main([str(raw), "--enable", enable] + arguments) != 0
    captured = capsys.readouterr()
    assert "=" not in captured.out
    assert f"{enable} never crosses half of v(vstore): it stays {side}" in captured.err


@pytest.mark.parametrize("case", ["bursts_sag_first.sp", "bursts_sag_last.sp"])
def test_bursts_count_and_worst_delays(simulate, capsys, case):
    raw = simulate(case)
    assert bursts.main([str(raw), "--tap", "v(tap)", "--reference", "v(vref)"]) == 0
    result = figures(capsys)
    assert result["bursts"] == 1
    assert result["edges"] == 4
    assert result["vstore_min_v"] == pytest.approx(0.55, abs=1e-3)
    assert result["delay_rise_us"] == pytest.approx(0.5, abs=0.02)
    assert result["delay_fall_us"] == pytest.approx(0.2, abs=0.02)


@pytest.mark.parametrize("script, arguments", [
    (pce, SINE),
    (threshold, []),
    (bursts, []),
])
def test_truncated_raw_fails(simulate, capsys, tmp_path, script, arguments):
    raw = simulate("ramp_rise_first.sp" if script is not pce else "sine_resistor.sp")
    data = raw.read_bytes()
    cut = tmp_path / "cut.raw"
    cut.write_bytes(data[: len(data) * 2 // 3])
    assert script.main([str(cut)] + arguments) != 0
    assert "=" not in capsys.readouterr().out


def test_missing_raw_fails(tmp_path, capsys):
    assert threshold.main([str(tmp_path / "none.raw")]) != 0


RC = ["--load", "v(out)", "--rload", "200", "--source", "v(src_p):i(vsp)", "--pin-dbm", "10",
      "--freq", "100e6", "--periods", "2", "--cstore", "1e-9", "--drift-pct", "100"]


def test_pce_rising_node_is_a_lower_bound(simulate, capsys):
    raw = simulate("rc_rising.sp")
    assert pce.main([str(raw)] + RC) != 0
    assert pce.main([str(raw)] + RC + ["--rising-ok"]) == 0
    result = figures(capsys)
    assert result["icap_pct"] == pytest.approx(9.2, abs=1.0)
    assert result["vout_v"] < 0.4


def test_pce_falling_node_fails(simulate, capsys):
    raw = simulate("rc_falling.sp")
    assert pce.main([str(raw)] + RC + ["--rising-ok"]) != 0
    assert "pce_pct" not in capsys.readouterr().out
