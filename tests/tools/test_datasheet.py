# datasheet.py

import shutil

import pytest

from harness import CASES, fails, run_tool

CASE = f"{CASES}/datasheet"
PLOTS = ("sds21.png", "phase.png", "s11.png", "burst.png", "wakeup.png")


# output reflection of each sparam run: |S22| in POL = 1 and POL = 0, flat over the frequencies
S22 = {"tt_temp_27": (0.5, 0.5), "slow_temp_85": (0.4, 0.6), "fast_temp_-40": (0.3, 0.2)}


def write_sparam(folder, magnitudes):
    folder.mkdir(parents=True)
    for state, magnitude in zip(("on", "off"), magnitudes):
        rows = ["frequency s11_re s11_im s21_re s21_im s12_re s12_im s22_re s22_im"]
        for frequency in (1e9, 3e9, 4e9, 6e9, 8e9, 10e9, 12e9):
            # the out-of-band points are larger, so a band mistake shows
            value = magnitude if 3.1e9 <= frequency <= 10.6e9 else 0.9
            rows.append(f"{frequency:g} 0.1 0 0.6 0 0.01 0 0 {value}")
        (folder / f"sparam_{state}.txt").write_text("\n".join(rows) + "\n")


FLOW_LOG = ("flow_figures: worst slack is hold at fast; routing DRC 0, KLayout DRC 0 (17 global density markers "
            "left to chip fill), antenna 0, slew, capacitance and fanout 0\n")


def prepare(tmp_path, s22=S22, flow_log=FLOW_LOG):
    # a copy of the case, with empty pictures where the plots and the layout picture go
    shutil.copytree(CASE, tmp_path / "case")
    for name, magnitudes in s22.items():
        write_sparam(tmp_path / "case" / "run" / "biphase" / "spec" / "sparam" / name, magnitudes)
    if flow_log is not None:
        folder = tmp_path / "case" / "run" / "biphase" / "spec" / "flow" / "tt"
        folder.mkdir(parents=True)
        (folder / "command.log").write_text(flow_log)
    doc = tmp_path / "doc"
    (doc / "datasheet").mkdir(parents=True)
    for name in PLOTS:
        (doc / "datasheet" / name).write_bytes(b"")
    (doc / "core_layout.png").write_bytes(b"")
    return tmp_path / "case", doc


def arguments(case, doc, **changes):
    options = {"--run": case / "run", "--run-label": "a test run", "--signoff": case / "configs",
               "--pol-window": case / "pol_window.md", "--crossings": case / "crossings_table.md",
               "--model-record": case / "model_record.md", "--pending": case / "pending", "--out": doc / "datasheet.md"}
    options.update(changes)
    return [word for pair in options.items() for word in pair]


def write(tmp_path, **changes):
    case, doc = prepare(tmp_path)
    result = run_tool("datasheet.py", *arguments(case, doc, **changes))
    assert result.returncode == 0, result.stderr
    return (doc / "datasheet.md").read_text()


def row(text, name):
    # cells of the table row that names the figure or row
    found = [line for line in text.splitlines() if line.startswith("|") and f"(`{name}`)" in line]
    assert len(found) == 1, name
    return [cell.strip() for cell in found[0].strip("|").split("|")]


def test_min_typ_max_over_the_corners(tmp_path):
    text = write(tmp_path)
    cells = row(text, "sds21_min")
    assert cells[1] == "tt, slow, fast at -40, 27, 85 °C"
    assert cells[2:6] == ["-4", "-3", "-2.5", "dB"]
    assert cells[7:] == ["met", "T"]
    assert row(text, "wake_up")[2:5] == ["1.5", "2", "3"]


def test_row_at_one_corner_has_no_typical(tmp_path):
    cells = row(write(tmp_path), "powerdown_current")
    assert cells[1] == "fast (2.625 V, 85 °C)"
    assert cells[2:5] == ["0.04", "–", "0.04"]


def test_rows_in_both_orders_give_the_same_figures(tmp_path):
    case, doc = prepare(tmp_path)
    values = case / "run" / "biphase" / "spec" / "values.csv"
    lines = values.read_text().splitlines()
    values.write_text("\n".join([lines[0]] + lines[1:][::-1]) + "\n")
    result = run_tool("datasheet.py", *arguments(case, doc))
    assert result.returncode == 0, result.stderr
    text = (doc / "datasheet.md").read_text()
    assert row(text, "sds21_min")[2:5] == ["-4", "-3", "-2.5"]
    assert row(text, "pol_delay")[2:5] == ["0.3", "–", "1.2"]


def test_missed_row_is_printed_as_missed(tmp_path):
    text = write(tmp_path)
    assert row(text, "pol_delay")[7] == "missed"
    assert "The run missed these rows: pol_delay." in text


def test_extracted_blocks_come_from_the_report(tmp_path):
    text = write(tmp_path)
    assert "with core from the extracted layout and converter from the schematic" in text
    assert "| core | yes | 1,234 | DRC pass, LVS pass |" in text
    assert "| converter | no, simulated from its schematic" in text
    assert row(text, "core_gain")[:6] == ["core", "gain of the core alone (`core_gain`)", "tt (2.5 V, 27 °C)", "-1.5", "-1.5", "dB"]


def test_controller_and_model_figures_absent_are_not_in_the_run(tmp_path):
    text = write(tmp_path)
    for name in ("logic.failures", "logic.unknown_outputs", "flow.worst_slack_ns", "flow.violations"):
        assert row(text, name)[1] == "not in this run"
    assert row(text, "model_agreement")[1] == "not in this run"
    assert "No model record is in this tree yet." in text


def test_controller_figures_present_are_printed(tmp_path):
    case, doc = prepare(tmp_path)
    values = case / "run" / "biphase" / "spec" / "values.csv"
    with values.open("a") as handle:
        handle.write("controller_bench,tt,0,,schematic\ncontroller_slack,tt,0.25,ns,schematic\n")
    result = run_tool("datasheet.py", *arguments(case, doc))
    assert result.returncode == 0, result.stderr
    text = (doc / "datasheet.md").read_text()
    assert row(text, "logic.failures")[1] == "0"
    assert row(text, "flow.worst_slack_ns")[1] == "0.25"
    assert row(text, "flow.violations")[1] == "not in this run"


def test_pol_window_worst_and_gap(tmp_path):
    text = write(tmp_path)
    assert "| worst | | 0.80 | 0.20 |" in text
    assert "between 0.20 ns and 4.20 ns after the centre" in text
    assert "If you place it at 2.20 ns, it keeps 2.00 ns to either end" in text


def test_crossings_least_greatest_and_misses(tmp_path):
    text = write(tmp_path)
    assert "| `sds21_min` | -6.3 | -1.7 | dB | ≥ -6 dB, specification | missed at passives_low temp=85 |" in text
    assert "These crossing runs gave no value: slow_hot_high wakeup." in text


def test_wake_up_names_its_tone(tmp_path):
    text = write(tmp_path)
    assert row(text, "wake_up")[1] == "tt, slow, fast, 6.5 GHz tone; lower frequencies of the band settle later"
    assert ("| `wake_up` (6.5 GHz tone; lower frequencies of the band settle later) | 2.1 | 2.1 | ns |"
            in text)
    assert row(text, "sds21_min")[1] == "tt, slow, fast at -40, 27, 85 °C"


@pytest.mark.parametrize("option, name", [
    ("--pol-window", "pol_window.md"),
    ("--crossings", "crossings_table.md"),
])
def test_missing_record_fails(tmp_path, option, name):
    case, doc = prepare(tmp_path)
    (case / name).unlink()
    fails("datasheet.py", *arguments(case, doc), message="cannot read")


def test_missing_values_fail(tmp_path):
    case, doc = prepare(tmp_path)
    (case / "run" / "core" / "spec" / "values.csv").unlink()
    fails("datasheet.py", *arguments(case, doc), message="cannot read")


def test_row_without_a_value_fails(tmp_path):
    case, doc = prepare(tmp_path)
    values = case / "run" / "biphase" / "spec" / "values.csv"
    lines = [line for line in values.read_text().splitlines() if not line.startswith("wake_up")]
    values.write_text("\n".join(lines) + "\n")
    fails("datasheet.py", *arguments(case, doc), message="row wake_up (wakeup.wake_ns) has no value")


def test_garbled_values_fail(tmp_path):
    case, doc = prepare(tmp_path)
    values = case / "run" / "biphase" / "spec" / "values.csv"
    values.write_text(values.read_text().replace("-3.5", "minus"))
    fails("datasheet.py", *arguments(case, doc), message="not a number")


def test_garbled_report_fails(tmp_path):
    case, doc = prepare(tmp_path)
    (case / "run" / "biphase" / "report.json").write_text("{\"verdict\": ")
    fails("datasheet.py", *arguments(case, doc), message="is not JSON")


def test_missing_plot_fails(tmp_path):
    case, doc = prepare(tmp_path)
    (doc / "datasheet" / "burst.png").unlink()
    fails("datasheet.py", *arguments(case, doc), message="burst.png is missing")


def test_model_record_table_is_copied(tmp_path):
    case, doc = prepare(tmp_path)
    (case / "model_record.md").write_text("# Model record\n\nText.\n\n| Figure | Value |\n|---|---|\n| Sign errors | 0 |\n\nMore.\n")
    result = run_tool("datasheet.py", *arguments(case, doc))
    assert result.returncode == 0, result.stderr
    text = (doc / "datasheet.md").read_text()
    assert "gives:\n\n| Figure | Value |\n|---|---|\n| Sign errors | 0 |\n\n" in text


def test_model_record_without_a_table_fails(tmp_path):
    case, doc = prepare(tmp_path)
    (case / "model_record.md").write_text("# Model record\n\nNo table here.\n")
    fails("datasheet.py", *arguments(case, doc), message="has no table")


def test_power_down_count_comes_from_the_rtl(tmp_path):
    rtl = tmp_path / "ctrl.sv"
    rtl.write_text("module c #(\n    parameter int POWER_DOWN_CYCLES = 13\n) ();\nendmodule\n")
    text = write(tmp_path, **{"--controller": rtl})
    assert "stays low for at least 13 clock cycles" in text


def test_rtl_without_the_power_down_count_fails(tmp_path):
    case, doc = prepare(tmp_path)
    rtl = tmp_path / "ctrl.sv"
    rtl.write_text("module c ();\nendmodule\n")
    fails("datasheet.py", *arguments(case, doc, **{"--controller": rtl}), message="sets no POWER_DOWN_CYCLES")


def test_model_figures_keep_their_sign_in_both_orders(tmp_path):
    # expect min and max of signed figures, whichever corner comes first
    case, doc = prepare(tmp_path)
    values = case / "run" / "biphase" / "spec" / "values.csv"
    with values.open("a") as handle:
        handle.write("model_agreement,slow,0.4,dB,schematic\nmodel_agreement,tt,-0.2,dB,schematic\n")
    result = run_tool("datasheet.py", *arguments(case, doc))
    assert result.returncode == 0, result.stderr
    cells = row((doc / "datasheet.md").read_text(), "model_agreement")
    assert cells[1:3] == ["-0.2", "0.4"]


def test_output_reflection_over_the_sparam_runs(tmp_path):
    text = write(tmp_path)
    found = [line for line in text.splitlines() if line.startswith("| Output reflection S22")]
    assert len(found) == 1
    cells = [cell.strip() for cell in found[0].strip("|").split("|")]
    assert cells[1] == "tt, slow, fast at -40, 27, 85 °C"
    # fast 0.3 against 0.2, tt 0.5, slow 0.6 against 0.4: the larger state counts, out of band never
    assert cells[2:6] == ["-10.46", "-6.021", "-4.437", "dB"]
    assert cells[6:] == ["none", "–", "T"]


def test_missing_sparam_runs_fail(tmp_path):
    case, doc = prepare(tmp_path, s22={})
    fails("datasheet.py", *arguments(case, doc), message="holds no sparam run")


def test_garbled_sparam_table_fails(tmp_path):
    case, doc = prepare(tmp_path)
    table = case / "run" / "biphase" / "spec" / "sparam" / "tt_temp_27" / "sparam_off.txt"
    table.write_text(table.read_text().replace("0.9", "x"))
    fails("datasheet.py", *arguments(case, doc), message="non-numeric")


def test_density_markers_beside_the_violations(tmp_path):
    text = write(tmp_path)
    assert "which left 17 markers in this run" in text


def test_missing_density_count_fails(tmp_path):
    case, doc = prepare(tmp_path, flow_log="flow_figures: worst slack is hold at fast\n")
    fails("datasheet.py", *arguments(case, doc), message="counts the global density markers")
    case, doc = prepare(tmp_path / "again", flow_log=None)
    fails("datasheet.py", *arguments(case, doc), message="holds no flow bench log")


def passives_row(text, name):
    found = [line for line in text.splitlines() if line.startswith(f"| `{name}` |") and "passives" not in line]
    rows = [line for line in found if line.count("|") == 6]
    assert len(rows) == 1, name
    return [cell.strip() for cell in rows[0].strip("|").split("|")]


def test_passives_crossings_worst_over_temperature(tmp_path):
    text = write(tmp_path)
    assert "Its verdict in a test run was PASS" in text
    assert passives_row(text, "sds21_min")[1:] == ["-5.6 dB", "-2.6 dB", "≥ -6 dB", "met"]
    assert passives_row(text, "s11")[1:] == ["-13.1 dB", "-14.2 dB", "≤ -8 dB", "met"]


def test_passives_crossing_without_values_fails(tmp_path):
    case, doc = prepare(tmp_path)
    values = case / "run" / "crossings" / "spec" / "values.csv"
    values.write_text("\n".join(line for line in values.read_text().splitlines() if "passives_high" not in line) + "\n")
    fails("datasheet.py", *arguments(case, doc), message="no value of row sds21_min at passives_high")


def test_open_row_is_marked_open(tmp_path):
    case, doc = prepare(tmp_path)
    result = run_tool("datasheet.py", *arguments(case, doc, **{"--pending": case / "pending_one"}))
    assert result.returncode == 0, result.stderr
    cells = row((doc / "datasheet.md").read_text(), "wake_up")
    assert cells[1] == "open in `signoff/pending`"
    assert cells[7] == "open"
