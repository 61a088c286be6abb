# ==========================================================================
# test_crossings.py  crossing runs, configuration and figures
# ==========================================================================

import sys
import tomllib
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import crossings  # noqa: E402


def test_figures_come_from_the_run_logs(tmp_path):
    run = tmp_path / "spec" / "chain" / "ss_temp=-40_vdd=1.71"
    run.mkdir(parents=True)
    (run / "command.log").write_text("cycle   0  ratio 24  count 24\ncount_errors = 0\nsetup_margin_ps = 238.8\n"
                                     "p0_read_min_ps = -6.1e+02\nnot a figure = x\n")
    assert crossings.figures_of(tmp_path) == {"count_errors": "0", "setup_margin_ps": "238.8",
                                              "p0_read_min_ps": "-6.1e+02"}


def test_a_run_without_logs_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        crossings.figures_of(tmp_path)


def test_config_gains_the_passive_corners(tmp_path):
    config = tmp_path / "base.toml"
    config.write_text('include = "signoff/flucap.limits.toml"\n\n[spice]\noptions = "method=trap"\n')
    written = tomllib.loads(crossings.crossing_config(config, tmp_path).read_text())
    corners = {corner["name"]: corner for corner in written["corner"]}
    assert corners["tt_passives_high"]["res"] == "high" and corners["tt_passives_high"]["cap"] == "high"
    assert corners["tt_passives_low"]["res"] == "low" and corners["tt_passives_low"]["cap"] == "low"
    assert written["spice"]["options"] == "method=trap"


def test_config_with_the_corners_already_is_refused(tmp_path):
    config = tmp_path / "base.toml"
    config.write_text(crossings.PASSIVE_CORNERS)
    with pytest.raises(SystemExit):
        crossings.crossing_config(config, tmp_path)


def test_every_crossing_is_named_once():
    names = [crossing.name for crossing in crossings.CROSSINGS]
    assert len(set(names)) == len(names) == 4
    cold = next(crossing for crossing in crossings.CROSSINGS if crossing.name == "ss_cold")
    hot = next(crossing for crossing in crossings.CROSSINGS if crossing.name == "ff_hot_low")
    assert (cold.corner, cold.at) == ("ss", {"temp": -40, "vdd": 1.71})
    assert (hot.corner, hot.at) == ("ff", {"temp": 125, "vdd": 1.71})


def test_summary_lists_every_kept_run(tmp_path):
    (tmp_path / "chain").mkdir()
    (tmp_path / "chain" / "ss_cold.figures").write_text("result = ran\nminutes = 11.0\ncount_errors = 0\n")
    (tmp_path / "chain" / "tt_passives_low.figures").write_text("result = failed\nminutes = 0.5\n")
    crossings.write_summary(tmp_path)
    rows = (tmp_path / "summary.md").read_text().splitlines()[2:]
    assert rows == ["| chain | ss_cold | ss, -40 C, 1.71 V, res and cap high | ran | 11.0 |",
                    "| chain | tt_passives_low | tt, 27 C, 1.80 V, res and cap low | failed | 0.5 |"]


def test_sample_logs_give_each_figure_as_its_range(tmp_path):
    for sample, duty, swing in ((1, "50.21", "0.70"), (2, "49.64", "0.70"), (10, "49.90", "0.70")):
        run = tmp_path / "spec" / "buffer" / f"ss_sample_{sample}"
        run.mkdir(parents=True)
        (run / "run.log").write_text(f"duty_pct = {duty}\nswing_v = {swing}\n")
    assert crossings.figures_of(tmp_path) == {"duty_pct": "49.64 to 50.21", "swing_v": "0.70"}


def test_the_range_does_not_depend_on_the_log_order(tmp_path):
    for sample, duty in ((1, "48.5"), (2, "51.25")):
        run = tmp_path / "spec" / "buffer" / f"ss_sample_{sample}"
        run.mkdir(parents=True)
        (run / "run.log").write_text(f"duty_pct = {duty}\n")
    assert crossings.figures_of(tmp_path)["duty_pct"] == "48.5 to 51.25"


def test_buffer_keeps_its_seeds_and_the_rest_run_once():
    assert set(crossings.BENCHES) >= {"vco", "ctrlmon", "chain", "capmult", "pump", "offset", "buffer"}
    assert crossings.SAMPLES == {"buffer": 10}
