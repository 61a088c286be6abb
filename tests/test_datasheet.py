# ==========================================================================
# test_datasheet.py  datasheet from a sign-off run
# ==========================================================================

import json
import re

import pytest

from flucap import datasheet
from flucap.datasheet import DatasheetError, Limit

HEADER = "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n|---|---|---|---|---|---|---|---|\n"


def spec(name, figure, about, unit="", **keys):
    lines = ["[[spec]]", f'name = "{name}"', f'figure = "{figure}"', f'about = "{about}"']
    if unit:
        lines.append(f'unit = "{unit}"')
    for key, value in keys.items():
        lines.append(f"{key} = {json.dumps(value)}")
    return "\n".join(lines) + "\n"


def write_config(root, name, specs):
    folder = root / "signoff"
    folder.mkdir(exist_ok=True)
    (folder / f"{name}.limits.toml").write_text("".join(specs))
    (folder / f"{name}.toml").write_text(f'include = "signoff/{name}.limits.toml"\n')
    return folder


def write_run(root, name, table_lines, values, verdict="PASS", figures=None):
    run = root / "build" / "signoff" / name
    (run / "spec").mkdir(parents=True, exist_ok=True)
    (run / "spec" / "table.md").write_text(HEADER + "".join(line + "\n" for line in table_lines))
    (run / "spec" / "values.csv").write_text(
        "row,where,value,unit,netlist\n" + "".join(f"{line}\n" for line in values))
    (run / "report.json").write_text(json.dumps({"verdict": verdict, "figures": figures or {}}))
    return run.parent


def capmult(root, values=("capacitance,tt,167.064,pF,layout",
                          "capacitance,ss,186.255,pF,layout",
                          "capacitance,ff,148.83,pF,layout"), worst="186.25"):
    config = write_config(root, "capmult", [
        spec("capacitance", "capmult.c_eff_pf", "effective capacitance", "pF", min=128, max=192)])
    signoff = write_run(root, "capmult", [
        f"| effective capacitance | at least 128, at most 192 | {worst} | pF | ss | 148.83 | 186.25 | met |"],
        values, figures={"capmult.area_um2": 40225.8})
    return signoff, config


def offset(root, values, worst):
    config = write_config(root, "flucap", [
        spec("static_phase_error", "offset.phase_error_ps", "static phase error", "ps", max=100, samples=2)])
    signoff = write_run(root, "flucap", [
        f"| static phase error | at most 100 | {worst} | ps | tt sample 2 | 0 | 0 | met on the schematic |"],
        [f"static_phase_error,tt sample {index},{value},ps,schematic" for index, value in enumerate(values, 1)],
        verdict="OPEN")
    return signoff, config


def duty(root, values, worst):
    config = write_config(root, "flucap", [
        spec("duty_cycle", "buffer.duty_pct", "duty cycle", "%", min=48, max=52, samples=2, corners=["tt"])])
    signoff = write_run(root, "flucap", [
        f"| duty cycle | at least 48, at most 52 | {worst} | % | tt sample 1 | 0 | 0 | met on the schematic |"],
        [f"duty_cycle,tt sample {index},{value},%,schematic" for index, value in enumerate(values, 1)],
        verdict="OPEN")
    return signoff, config


def flow_rows(root, setup=None):
    config = write_config(root, "flucap", [
        spec("logic_setup", "flow.setup_slack_ns", "worst setup slack", "ns", min=0, corners=["tt"])])
    if setup is None:
        line = "| worst setup slack | at least 0 |  | ns |  |  |  | not measured |"
        values = []
    else:
        line = f"| worst setup slack | at least 0 | {setup} | ns | tt | {setup} | {setup} | met |"
        values = [f"logic_setup,tt,{setup},ns,configured"]
    return write_run(root, "flucap", [line], values, verdict="OPEN"), config


# --------------------------------------------------------------------------
# Rows and corners
# --------------------------------------------------------------------------

def test_known_figure_in_its_corner_column(tmp_path):
    signoff, config = capmult(tmp_path)
    row = datasheet.load_rows(signoff, config, "capmult")["capacitance"]
    assert [datasheet.cell(row, corner) for corner in ("tt", "ss", "ff")] == ["167.1 pF", "186.3 pF", "148.8 pF"]
    assert row.source == datasheet.LAYOUT
    assert datasheet.limit_text(row) == "128 to 192 pF"


def test_corner_columns_follow_the_where_field(tmp_path):
    signoff, config = capmult(tmp_path, values=("capacitance,ff,167.064,pF,layout",
                                                "capacitance,tt,186.255,pF,layout",
                                                "capacitance,ss,148.83,pF,layout"))
    row = datasheet.load_rows(signoff, config, "capmult")["capacitance"]
    assert datasheet.cell(row, "tt") == "186.3 pF"
    assert datasheet.cell(row, "ff") == "167.1 pF"


def test_half_up_rounding():
    assert datasheet._number(12.25, 1) == "12.3"
    assert datasheet._number(-0.04, 1) == "0.0"


@pytest.mark.parametrize("values", [(12.0, 35.7), (35.7, 12.0)])
def test_worst_seed_of_an_upper_limit(tmp_path, values):
    signoff, config = offset(tmp_path, values, "35.7")
    row = datasheet.load_rows(signoff, config, "flucap")["static_phase_error"]
    assert datasheet.cell(row, "tt") == "35.7 ps worst, 12.0 to 35.7 ps over 2 seeds"


@pytest.mark.parametrize("values", [(49.4, 50.3), (50.3, 49.4)])
def test_worst_seed_of_a_window(tmp_path, values):
    signoff, config = duty(tmp_path, values, "49.4")
    row = datasheet.load_rows(signoff, config, "flucap")["duty_cycle"]
    assert datasheet.cell(row, "tt").startswith("49.40 % worst, 49.40 to 50.30 %")


@pytest.mark.parametrize("values", [(3.0, 7.0), (7.0, 3.0)])
def test_worst_by_limit_in_both_orders(values):
    assert datasheet.worst(list(values), Limit(None, 10.0)) == 7.0
    assert datasheet.worst(list(values), Limit(1.0, None)) == 3.0
    # 7 is 1 from the top of 2 to 8, 3 is 1.5 from the bottom
    assert datasheet.worst(list(values), Limit(1.5, 8.0)) == 7.0


def test_printed_worst_must_agree(tmp_path):
    signoff, config = offset(tmp_path, (12.0, 35.7), "12.0")
    with pytest.raises(DatasheetError, match="worst"):
        datasheet.load_rows(signoff, config, "flucap")


def test_not_measured_row(tmp_path):
    signoff, config = flow_rows(tmp_path)
    row = datasheet.load_rows(signoff, config, "flucap")["logic_setup"]
    assert datasheet.cell(row, "tt") == "not measured"
    assert datasheet.cell(row, "ss") == ""
    assert row.status == "not measured"


def test_flow_row_with_its_figure(tmp_path):
    signoff, config = flow_rows(tmp_path, setup="0.512")
    row = datasheet.load_rows(signoff, config, "flucap")["logic_setup"]
    assert datasheet.cell(row, "tt") == "0.512 ns"
    assert row.source == datasheet.ROUTED


def test_status_names_no_netlist(tmp_path):
    signoff, config = offset(tmp_path, (12.0, 35.7), "35.7")
    assert datasheet.load_rows(signoff, config, "flucap")["static_phase_error"].status == "met"


# --------------------------------------------------------------------------
# Failures
# --------------------------------------------------------------------------

def test_row_without_a_source_fails(tmp_path):
    config = write_config(tmp_path, "capmult", [spec("mystery", "capmult.c_eff_pf", "a new row", "pF", max=1)])
    signoff = write_run(tmp_path, "capmult", ["| a new row | at most 1 | 0.5 | pF | tt | 0.5 | 0.5 | met |"],
                        ["mystery,tt,0.5,pF,layout"])
    with pytest.raises(DatasheetError, match="no source"):
        datasheet.load_rows(signoff, config, "capmult")
    assert datasheet.main(["--signoff", str(signoff), "--config", str(config), "--readme-table"]) != 0


def test_row_from_another_bench_fails(tmp_path):
    config = write_config(tmp_path, "capmult", [
        spec("capacitance", "pump.c_eff_pf", "effective capacitance", "pF", min=128, max=192)])
    signoff = write_run(tmp_path, "capmult", [
        "| effective capacitance | at least 128, at most 192 | 167 | pF | tt | 167 | 167 | met |"],
        ["capacitance,tt,167,pF,layout", "capacitance,ss,167,pF,layout", "capacitance,ff,167,pF,layout"])
    with pytest.raises(DatasheetError, match="bench"):
        datasheet.load_rows(signoff, config, "capmult")


def test_missing_values_fail(tmp_path):
    signoff, config = capmult(tmp_path)
    (signoff / "capmult" / "spec" / "values.csv").unlink()
    with pytest.raises(DatasheetError, match="missing"):
        datasheet.load_rows(signoff, config, "capmult")


@pytest.mark.parametrize("line", [
    "capacitance,tt,abc,pF,layout",
    "capacitance,tt,167.1,pF",
    "capacitance,corner,167.1,pF,layout",
    "capacitance,tt,nan,pF,layout",
])
def test_garbled_value_fails(tmp_path, line):
    signoff, config = capmult(tmp_path, values=(line, "capacitance,ss,186.255,pF,layout",
                                                "capacitance,ff,148.83,pF,layout"))
    with pytest.raises(DatasheetError):
        datasheet.load_rows(signoff, config, "capmult")


def test_missing_corner_fails(tmp_path):
    signoff, config = capmult(tmp_path, values=("capacitance,tt,167.064,pF,layout",
                                                "capacitance,ss,186.255,pF,layout"))
    with pytest.raises(DatasheetError, match="no value at ff"):
        datasheet.load_rows(signoff, config, "capmult")


def test_garbled_table_fails(tmp_path):
    signoff, config = capmult(tmp_path)
    path = signoff / "capmult" / "spec" / "table.md"
    path.write_text(path.read_text().replace("at least 128, at most 192", "between 128 and 192"))
    with pytest.raises(DatasheetError, match="limit"):
        datasheet.load_rows(signoff, config, "capmult")


def test_measured_row_without_values_fails(tmp_path):
    signoff, config = capmult(tmp_path, values=())
    with pytest.raises(DatasheetError, match="no value"):
        datasheet.load_rows(signoff, config, "capmult")


def test_garbled_log_fails(tmp_path):
    path = tmp_path / "command.log"
    path.write_text("c_eff_pf = 167.1\ncp1_pf = about two\n")
    with pytest.raises(DatasheetError, match="cp1_pf"):
        datasheet.read_log(path)


def test_log_without_a_figure_fails(tmp_path):
    path = tmp_path / "command.log"
    path.write_text("c_eff_pf = 167.1\n")
    with pytest.raises(DatasheetError, match="wc3_mhz"):
        datasheet.single(datasheet.read_log(path), "wc3_mhz", path)


# --------------------------------------------------------------------------
# Logic flow and open items
# --------------------------------------------------------------------------

def test_flow_not_run_reads_nothing(tmp_path):
    assert datasheet.logic_area(tmp_path / "flow") == {"count": None, "area": None}


def test_flow_metadata(tmp_path):
    folder = tmp_path / "flow" / "reports" / "sky130hd" / "flucap_ctrl" / "base"
    folder.mkdir(parents=True)
    (folder / "metadata.json").write_text(json.dumps({
        "finish__design__instance__count__stdcell": 1234,
        "finish__design__instance__area__stdcell": 5678.9}))
    found = datasheet.logic_area(tmp_path / "flow")
    assert found["count"][0] == 1234
    assert found["area"][0] == 5678.9


def test_flow_zero_area_fails(tmp_path):
    folder = tmp_path / "flow"
    folder.mkdir()
    (folder / "metadata.json").write_text(json.dumps({"finish__design__instance__area": 0}))
    with pytest.raises(DatasheetError):
        datasheet.logic_area(folder)


def test_pending_line_without_reason_fails(tmp_path):
    path = tmp_path / "pending"
    path.write_text("# open items\nflucap:spec:logic_setup   flow not built\nlonely_key\n")
    with pytest.raises(DatasheetError, match="lonely_key"):
        datasheet.read_pending(path)


# --------------------------------------------------------------------------
# Whole datasheet
# --------------------------------------------------------------------------

def whole_run(root):
    """Three configurations with one row each and the bench logs that the
    sections read."""
    capmult(root)
    config = write_config(root, "chargepump", [spec("match", "pump.match_pct", "up and down match", "%", max=2)])
    write_run(root, "chargepump", ["| up and down match | at most 2 | 0.33 | % | ss | 0.15 | 0.33 | met |"],
              ["match,tt,0.21,%,layout", "match,ss,0.33,%,layout", "match,ff,0.15,%,layout"],
              figures={"chargepump.area_um2": {"value": 23392.2}})
    names = ("bandwidth", "phase_margin", "jitter", "settle_peak", "lock_transistors",
             "lock_transistors_peak", "ref_spur", "ref_spur_stretch", "cold_start", "duty_cycle", "power",
             "logic_bench", "logic_reset", "logic_setup", "logic_hold", "logic_route")
    specs = {
        "bandwidth":             ("fit.bw_mhz", "MHz", {"min": 0.8, "max": 1.2}),
        "phase_margin":          ("fit.pm_deg", "deg", {"min": 50}),
        "jitter":                ("model.jitter_ps", "ps", {"max": 2.0, "corners": ["ss"]}),
        "settle_peak":           ("model.settle_peak_ps", "ps", {"max": 1600}),
        "lock_transistors":      ("loop.phase_error_ps", "ps", {"max": 100, "corners": ["tt"]}),
        "lock_transistors_peak": ("loop.peak_error_ps", "ps", {"max": 1600, "corners": ["tt"]}),
        "ref_spur":              ("spur.spur_dbc", "dBc", {"max": -40}),
        "ref_spur_stretch":      ("spur.spur_dbc", "dBc", {"max": -45, "stretch": True}),
        "cold_start":            ("model.lock_us", "us", {"max": 20}),
        "duty_cycle":            ("buffer.duty_pct", "%", {"min": 48, "max": 52, "samples": 1, "corners": ["tt"]}),
        "power":                 ("loop.power_mw", "mW", {"max": 50, "corners": ["tt"]}),
        "logic_bench":           ("logic.failures", "", {"max": 0, "corners": ["tt"]}),
        "logic_reset":           ("logic.reset_unknowns", "", {"max": 0, "corners": ["tt"]}),
        "logic_setup":           ("flow.setup_slack_ns", "ns", {"min": 0, "corners": ["tt"]}),
        "logic_hold":            ("flow.hold_slack_ns", "ns", {"min": 0, "corners": ["tt"]}),
        "logic_route":           ("flow.violations", "", {"max": 0, "corners": ["tt"]}),
    }
    values = {
        "bandwidth": {"tt": [1.03, 1.08, 1.05], "ss": [1.07, 1.14, 1.10], "ff": [1.03, 1.11, 1.04]},
        "phase_margin": {"tt": [58.3], "ss": [60.0], "ff": [54.8]},
        "jitter": {"ss": [1.45]},
        "settle_peak": {"tt": [254.0], "ss": [234.0], "ff": [286.0]},
        "lock_transistors": {"tt": [12.25]},
        "lock_transistors_peak": {"tt": [203.2]},
        "ref_spur": {"tt": [-94.4], "ss": [-97.1], "ff": [-92.4]},
        "ref_spur_stretch": {"tt": [-94.4], "ss": [-97.1], "ff": [-92.4]},
        "cold_start": {"tt": [14.2], "ss": [14.5], "ff": [13.6]},
        "duty_cycle": {"tt": [49.6]},
        "power": {"tt": [26.2]},
        "logic_bench": {"tt": [0.0]},
        "logic_reset": {"tt": [0.0]},
    }
    table_lines, csv_lines, spec_lines = [], [], []
    for name in names:
        figure, unit, keys = specs[name]
        spec_lines.append(spec(name, figure, f"about {name}", unit, **keys))
        limit = ", ".join(part for part in (f"at least {keys['min']}" if "min" in keys else "",
                                            f"at most {keys['max']}" if "max" in keys else "") if part)
        found = values.get(name)
        if found is None:
            table_lines.append(f"| about {name} | {limit} |  | {unit} |  |  |  | not measured |")
            continue
        every = [value for corner_values in found.values() for value in corner_values]
        worst = datasheet.worst(every, datasheet.parse_limit(limit))
        table_lines.append(f"| about {name} | {limit} | {worst} | {unit} | tt | 0 | 0 | met on the schematic |")
        for corner, corner_values in found.items():
            for value in corner_values:
                where = f"{corner} sample 1" if name == "duty_cycle" else corner
                csv_lines.append(f"{name},{where},{value},{unit},schematic")
    config = write_config(root, "flucap", spec_lines)
    signoff = write_run(root, "flucap", table_lines, csv_lines, verdict="OPEN")

    for corner, bandwidths in values["bandwidth"].items():
        folder = signoff / "flucap" / "spec" / "fit" / corner
        folder.mkdir(parents=True)
        text = "".join(f"trim_{frequency}ghz = 7\nunity_{frequency}ghz_mhz = 0.66\npeaking_{frequency}ghz_db = 2.1\n"
                       f"bw_mhz = {bandwidth}\npm_deg = {values['phase_margin'][corner][0]}\n"
                       for frequency, bandwidth in zip(("3p90", "4p00", "4p10"), bandwidths))
        (folder / "command.log").write_text(text)
        folder = signoff / "flucap" / "spec" / "model" / corner
        folder.mkdir(parents=True)
        text = ("settle_early_signed_ps = 19.1\nsettle_late_signed_ps = -31.2\n"
                "lock_3p90ghz_us = 14.2\nlock_4p10ghz_us = 14.1\n")
        if corner == "ss":
            text += "random jitter estimate\njitter_ps = 1.45\njitter_vco_ps = 1.0\njitter_capmult_ps = 1.05\n"
        (folder / "command.log").write_text(text)
        folder = signoff / "capmult" / "spec" / "capmult" / corner
        folder.mkdir(parents=True)
        capacitance = {"tt": 167.064, "ss": 186.255, "ff": 148.83}[corner]
        text = "".join(f"{name} = {capacitance if name == 'c_eff_pf' else 1.5}\n"
                       for name in datasheet.CAPMULT_FIGURES)
        (folder / "command.log").write_text(text)

    (config / "pending").write_text("flucap:spec:logic_setup   the flow is not built\n")
    doc = root / "doc"
    doc.mkdir()
    for name in datasheet.PLOTS:
        (doc / name).write_bytes(b"")
    return signoff, config, doc


def test_whole_datasheet(tmp_path, capsys):
    signoff, config, doc = whole_run(tmp_path)
    out = doc / "datasheet.md"
    assert datasheet.main(["--signoff", str(signoff), "--config", str(config), "--out", str(out)]) == 0
    text = out.read_text()
    assert "make datasheet" in text.splitlines()[3] + text.splitlines()[4]
    assert "| flucap        | SIGNOFF OPEN |" in text
    assert "| logic_setup" in text and "not measured" in text
    assert re.search(r"\| lock_transistors +\| 12\.3 ps", text)
    assert "| flucap:spec:logic_setup | the flow is not built |" in text
    assert "![Capacitance multiplier layout](layout_capmult.png)" in text
    assert "| flucap_ctrl | not read" in text
    for number in range(1, 13):
        assert f"\n## {number} " in text

    assert datasheet.main(["--signoff", str(signoff), "--config", str(config), "--readme-table"]) == 0
    printed = capsys.readouterr().out
    assert "| capacitance" in printed and "186.3 pF" in printed


def test_missing_plot_fails(tmp_path):
    signoff, config, doc = whole_run(tmp_path)
    (doc / "phase_noise.png").unlink()
    out = doc / "datasheet.md"
    assert datasheet.main(["--signoff", str(signoff), "--config", str(config), "--out", str(out)]) != 0
    assert not out.exists()


def test_capmult_log_must_match_its_row(tmp_path):
    signoff, config, doc = whole_run(tmp_path)
    path = signoff / "capmult" / "spec" / "capmult" / "ss" / "command.log"
    path.write_text(path.read_text().replace("186.255", "180.0"))
    out = doc / "datasheet.md"
    assert datasheet.main(["--signoff", str(signoff), "--config", str(config), "--out", str(out)]) != 0
