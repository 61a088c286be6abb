# ==========================================================================
# datasheet.py  datasheet from the last sign-off run
# ==========================================================================

import argparse
import csv
import datetime
import decimal
import json
import math
import re
import sys
import textwrap
import tomllib
from dataclasses import dataclass, field
from pathlib import Path


class DatasheetError(ValueError):
    pass


CONFIGURATIONS = ("flucap", "chargepump", "capmult")
CORNERS = ("tt", "ss", "ff")

# --------------------------------------------------------------------------
# Source of every row
# --------------------------------------------------------------------------

SCHEMATIC = "schematic"
MODEL = "model fitted at the corner (pump and multiplier fitted on their extraction)"
EXTRACTED = "extracted pump and multiplier, other blocks schematic"
RTL = "RTL"
ROUTED = "routed logic"
LAYOUT = "extracted layout"
NETLIST = "top netlist"

# A row that is not listed here stops the datasheet, so that no figure is
# printed without the netlists that made it.
ROWS = {
    # name                        configuration  bench      source      decimals
    "power":                      ("flucap",     "loop",    EXTRACTED,  1),
    "lock_transistors":           ("flucap",     "loop",    EXTRACTED,  1),
    "lock_transistors_peak":      ("flucap",     "loop",    EXTRACTED,  0),
    "cycles_count":               ("flucap",     "agree",   EXTRACTED,  0),
    "cycles_sign":                ("flucap",     "agree",   EXTRACTED,  0),
    "bandwidth":                  ("flucap",     "fit",     MODEL,      3),
    "phase_margin":               ("flucap",     "fit",     MODEL,      1),
    "jitter":                     ("flucap",     "model",   MODEL,      2),
    "cold_start":                 ("flucap",     "model",   MODEL,      2),
    "settle_error":               ("flucap",     "model",   MODEL,      1),
    "settle_peak":                ("flucap",     "model",   MODEL,      0),
    "model_vctrl":                ("flucap",     "agree",   EXTRACTED,  2),
    "model_phase":                ("flucap",     "agree",   EXTRACTED,  2),
    "range_low":                  ("flucap",     "vco",     SCHEMATIC,  3),
    "range_high":                 ("flucap",     "vco",     SCHEMATIC,  3),
    "band_overlap":               ("flucap",     "vco",     SCHEMATIC,  1),
    "band_reach":                 ("flucap",     "vco",     SCHEMATIC,  1),
    "ref_spur":                   ("flucap",     "spur",    EXTRACTED,  1),
    "ref_spur_stretch":           ("flucap",     "spur",    EXTRACTED,  1),
    "static_phase_error":         ("flucap",     "offset",  EXTRACTED,  1),
    "static_phase_error_corners": ("flucap",     "offset",  EXTRACTED,  1),
    "duty_cycle":                 ("flucap",     "buffer",  SCHEMATIC,  2),
    "logic_bench":                ("flucap",     "logic",   RTL,        0),
    "logic_reset":                ("flucap",     "logic",   RTL,        0),
    "logic_setup":                ("flucap",     "flow",    ROUTED,     3),
    "logic_hold":                 ("flucap",     "flow",    ROUTED,     3),
    "logic_route":                ("flucap",     "flow",    ROUTED,     0),
    "drift_fixed_band":           ("flucap",     "drift",   SCHEMATIC,  1),
    "top_controller_pins":        ("flucap",     "top",     NETLIST,    0),
    "match":                      ("chargepump", "pump",    LAYOUT,     2),
    "capacitance":                ("capmult",    "capmult", LAYOUT,     1),
}

PLOTS = (
    "tuning_curves.png", "lock_transient.png", "phase_noise.png",
    "layout_chargepump.png", "layout_capmult.png",
)

JITTER_SOURCES = {
    "vco":     "oscillator",
    "capmult": "capacitance multiplier",
    "pump":    "charge pump",
    "bias":    "bias cell",
    "r":       "R1 and R3",
    "ref":     "reference",
    "mash":    "MASH quantization",
}

CAPMULT_FIGURES = (
    "c_eff_pf", "c_eff_schematic_pf", "cp1_pf", "cp1_schematic_pf",
    "wc3_mhz", "wc3_schematic_mhz", "gm1_us", "mirror_pole_mhz",
    "real_ohm_0p7mhz", "r1_ohm", "goa_ns", "leak_na", "settle_ns", "recover_ns",
)

FREQUENCIES = ("3p90", "4p00", "4p10")

SECTION_ROWS = (
    "bandwidth", "settle_peak", "lock_transistors", "lock_transistors_peak", "cold_start", "jitter",
    "ref_spur", "ref_spur_stretch", "capacitance", "duty_cycle", "power",
    "logic_bench", "logic_reset", "logic_setup", "logic_hold", "logic_route",
)


# --------------------------------------------------------------------------
# Rows of a run
# --------------------------------------------------------------------------

@dataclass
class Limit:
    low: float | None
    high: float | None

    def text(self, unit):
        suffix = f" {unit}" if unit else ""
        if self.low is not None and self.high is not None:
            return f"{_number(self.low)} to {_number(self.high)}{suffix}"
        if self.high is not None:
            return f"at most {_number(self.high)}{suffix}"
        return f"at least {_number(self.low)}{suffix}"


@dataclass
class Row:
    configuration: str
    name: str
    about: str
    limit: Limit
    unit: str
    status: str
    stretch: bool
    corners: tuple
    samples: int
    bench: str
    source: str
    decimals: int
    worst_printed: float | None
    values: dict = field(default_factory=dict)

    def measured(self):
        return any(self.values.values())


def parse_limit(text):
    low = high = None
    for part in text.split(","):
        match = re.fullmatch(r"\s*at (least|most) (-?[0-9.]+(?:[eE][-+]?\d+)?)\s*", part)
        if not match:
            raise DatasheetError(f"limit '{text}' does not read as 'at least X' or 'at most Y'")
        value = float(match.group(2))
        if match.group(1) == "least":
            if low is not None:
                raise DatasheetError(f"limit '{text}' gives two lower bounds")
            low = value
        else:
            if high is not None:
                raise DatasheetError(f"limit '{text}' gives two upper bounds")
            high = value
    return Limit(low, high)


def worst(values, limit):
    """The value nearest its limit, or beyond it by most."""
    if not values:
        raise DatasheetError("no value to judge")
    if limit.low is not None and limit.high is not None:
        return min(values, key=lambda value: min(value - limit.low, limit.high - value))
    if limit.high is not None:
        return max(values)
    if limit.low is not None:
        return min(values)
    raise DatasheetError("a row without a limit has no worst value")


def read_table(path):
    """Rows of signoff's table.md as dictionaries keyed by its header."""
    if not path.is_file():
        raise DatasheetError(f"{path} is missing")
    lines = [line.strip() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise DatasheetError(f"{path} holds no table")
    header = _cells(lines[0], path)
    if header[:8] != ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]:
        raise DatasheetError(f"{path}: unexpected header {header}")
    if not re.fullmatch(r"\|(\s*-+\s*\|)+", lines[1]):
        raise DatasheetError(f"{path}: second line is not a table rule")
    rows = []
    for line in lines[2:]:
        cells = _cells(line, path)
        if len(cells) != len(header):
            raise DatasheetError(f"{path}: line '{line}' has {len(cells)} cells, not {len(header)}")
        rows.append(dict(zip(header, cells)))
    return rows


def _cells(line, path):
    if not (line.startswith("|") and line.endswith("|")):
        raise DatasheetError(f"{path}: line '{line}' is not a table line")
    return [cell.strip() for cell in line[1:-1].split("|")]


def read_values(path):
    """values.csv as (row, corner, sample, value, unit) tuples."""
    if not path.is_file():
        raise DatasheetError(f"{path} is missing")
    with path.open(newline="") as handle:
        lines = list(csv.reader(handle))
    if not lines or lines[0] != ["row", "where", "value", "unit", "netlist"]:
        raise DatasheetError(f"{path}: unexpected header {lines[0] if lines else 'none'}")
    values = []
    for number, line in enumerate(lines[1:], start=2):
        if len(line) != 5:
            raise DatasheetError(f"{path} line {number}: {len(line)} fields, not 5")
        name, where, value, unit, _ = line
        match = re.fullmatch(r"(tt|ss|ff)(?: sample (\d+))?", where)
        if not name or not match:
            raise DatasheetError(f"{path} line {number}: row '{name}' at '{where}' does not read")
        try:
            number_value = float(value)
        except ValueError:
            raise DatasheetError(f"{path} line {number}: value '{value}' is not a number") from None
        if not math.isfinite(number_value):
            raise DatasheetError(f"{path} line {number}: value '{value}' is not finite")
        sample = int(match.group(2)) if match.group(2) else None
        values.append((name, match.group(1), sample, number_value, unit))
    return values


def read_report(path):
    if not path.is_file():
        raise DatasheetError(f"{path} is missing")
    try:
        report = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise DatasheetError(f"{path} does not parse: {error}") from None
    if report.get("verdict") not in ("PASS", "OPEN", "FAIL", "PARTIAL", "ERROR"):
        raise DatasheetError(f"{path} carries no verdict")
    return report


def read_configuration(directory, name):
    """The [[spec]] entries of signoff/NAME.toml and what it includes."""
    root = directory.parent
    specs = []
    pending = [directory / f"{name}.toml"]
    seen = set()
    while pending:
        path = pending.pop(0)
        if path in seen:
            continue
        seen.add(path)
        if not path.is_file():
            raise DatasheetError(f"{path} is missing")
        try:
            data = tomllib.loads(path.read_text())
        except tomllib.TOMLDecodeError as error:
            raise DatasheetError(f"{path} does not parse: {error}") from None
        includes = data.get("include", [])
        for include in [includes] if isinstance(includes, str) else includes:
            pending.append(root / include)
        specs.extend(data.get("spec", []))
    return specs


def load_rows(signoff, configuration_dir, name):
    """Every row of one configuration's run, joined with its source."""
    run = signoff / name
    table = read_table(run / "spec" / "table.md")
    values = read_values(run / "spec" / "values.csv")
    specs = read_configuration(configuration_dir, name)

    by_about = {}
    for spec in specs:
        for key in (spec.get("about"), spec["name"]):
            if key:
                by_about.setdefault(key, []).append(spec)

    rows = {}
    for line in table:
        matches = by_about.get(line["Row"], [])
        if len(matches) != 1:
            raise DatasheetError(
                f"{name}: table row '{line['Row'][:60]}' matches {len(matches)} rows of the configuration")
        spec = matches[0]
        row_name = spec["name"]
        if row_name in rows:
            raise DatasheetError(f"{name}: row '{row_name}' stands twice in table.md")
        if row_name not in ROWS:
            raise DatasheetError(f"{name}: row '{row_name}' has no source in the datasheet's row table")
        configuration, bench, source, decimals = ROWS[row_name]
        if configuration != name:
            raise DatasheetError(f"row '{row_name}' is in {name}, the row table puts it in {configuration}")
        figure_bench = spec.get("figure", "").split(".")[0]
        if figure_bench != bench:
            raise DatasheetError(f"row '{row_name}' reads bench '{figure_bench}', the row table says '{bench}'")
        samples = int(spec.get("samples", 0))
        corners = tuple(spec.get("corners") or (("tt",) if samples else CORNERS))
        status = re.sub(r" on the \w+", "", line["Status"]).strip()
        if not status:
            raise DatasheetError(f"row '{row_name}' has no status")
        worst_printed = None
        if line["Worst"]:
            try:
                worst_printed = float(line["Worst"])
            except ValueError:
                raise DatasheetError(f"row '{row_name}': worst '{line['Worst']}' is not a number") from None
        rows[row_name] = Row(
            configuration=name, name=row_name, about=line["Row"], limit=parse_limit(line["Limit"]),
            unit=line["Unit"], status=status, stretch=bool(spec.get("stretch")), corners=corners,
            samples=samples, bench=bench, source=source, decimals=decimals,
            worst_printed=worst_printed, values={corner: [] for corner in CORNERS})

    missing = [spec["name"] for spec in specs if spec["name"] not in rows]
    if missing:
        raise DatasheetError(f"{name}: rows {', '.join(missing)} are not in the run's table.md")

    for row_name, corner, sample, value, unit in values:
        if row_name not in rows:
            raise DatasheetError(f"{name}: values.csv row '{row_name}' is not in table.md")
        row = rows[row_name]
        if unit != row.unit:
            raise DatasheetError(f"row '{row_name}': unit '{unit}' in values.csv, '{row.unit}' in table.md")
        row.values[corner].append((sample, value))

    for row in rows.values():
        _check_row(row)
    return rows


def _check_row(row):
    if row.status == "not measured":
        if row.measured():
            raise DatasheetError(f"row '{row.name}' reads not measured but has values")
        return
    if not row.measured():
        raise DatasheetError(f"row '{row.name}' reads '{row.status}' but has no value")
    for corner in row.corners:
        if not row.values[corner]:
            raise DatasheetError(f"row '{row.name}' has no value at {corner}")
    every = [value for pairs in row.values.values() for _, value in pairs]
    found = worst(every, row.limit)
    if row.worst_printed is None or not math.isclose(found, row.worst_printed, rel_tol=1e-3, abs_tol=1e-9):
        raise DatasheetError(
            f"row '{row.name}': worst of values.csv is {found}, table.md prints {row.worst_printed}")


# --------------------------------------------------------------------------
# Figures
# --------------------------------------------------------------------------

def _number(value, decimals=None):
    if decimals is None:
        text = f"{value:g}"
    else:
        # Half up on the printed digits, so 12.25 reads 12.3 as in the logs
        step = decimal.Decimal(1).scaleb(-decimals)
        text = str(decimal.Decimal(repr(value)).quantize(step, rounding=decimal.ROUND_HALF_UP))
    if re.fullmatch(r"-0(\.0*)?", text):
        text = text[1:]
    return text


def _grouped(value):
    return f"{round(value):,}".replace(",", " ")


def figure(row, value):
    text = _number(value, row.decimals)
    return f"{text} {row.unit}" if row.unit else text


def cell(row, corner):
    """One corner's figure: the value, the worst of several, or the worst
    and range of the seeds."""
    if corner not in row.corners and not row.values[corner]:
        return ""
    if not row.measured():
        return "not measured"
    pairs = row.values[corner]
    if not pairs:
        raise DatasheetError(f"row '{row.name}' has no value at {corner}")
    values = [value for _, value in pairs]
    if len(values) == 1:
        return figure(row, values[0])
    seeds = all(sample is not None for sample, _ in pairs)
    least, greatest = min(values), max(values)
    if seeds:
        return (f"{figure(row, worst(values, row.limit))} worst, "
                f"{_number(least, row.decimals)} to {figure(row, greatest)} over {len(values)} seeds")
    if row.limit.low is not None and row.limit.high is not None:
        return f"{_number(least, row.decimals)} to {figure(row, greatest)}"
    return figure(row, worst(values, row.limit))


def limit_text(row):
    text = row.limit.text(row.unit)
    return f"{text} (stretch)" if row.stretch else text


def source_text(row):
    return f"{row.bench} bench, {row.source}"


# --------------------------------------------------------------------------
# Bench logs
# --------------------------------------------------------------------------

def read_log(path):
    """name = number lines of a bench's printed output, in order."""
    if not path.is_file():
        raise DatasheetError(f"{path} is missing")
    pairs = []
    for line in path.read_text().splitlines():
        match = re.fullmatch(r"([A-Za-z_]\w*)\s*=\s*(.*?)\s*", line)
        if not match:
            continue
        try:
            value = float(match.group(2))
        except ValueError:
            raise DatasheetError(f"{path}: '{line}' does not read as a figure") from None
        pairs.append((match.group(1), value))
    return pairs


def single(pairs, name, path):
    found = {value for key, value in pairs if key == name}
    if not found:
        raise DatasheetError(f"{path} prints no {name}")
    if len(found) > 1:
        raise DatasheetError(f"{path} prints {name} with {len(found)} values")
    return found.pop()


def capmult_figures(signoff, rows):
    figures = {}
    for corner in CORNERS:
        path = signoff / "capmult" / "spec" / "capmult" / corner / "command.log"
        pairs = read_log(path)
        figures[corner] = {name: single(pairs, name, path) for name in CAPMULT_FIGURES}
        judged = [value for _, value in rows["capacitance"].values[corner]]
        if len(judged) != 1 or not math.isclose(judged[0], figures[corner]["c_eff_pf"], rel_tol=1e-4):
            raise DatasheetError(f"{path}: c_eff_pf differs from the capacitance row at {corner}")
    return figures


def fit_figures(signoff, rows):
    """Trim, unity gain, peaking, bandwidth and phase margin at each
    frequency and corner, as the fit bench prints them."""
    figures = {}
    for corner in CORNERS:
        path = signoff / "flucap" / "spec" / "fit" / corner / "command.log"
        found = {}
        current = None
        for key, value in read_log(path):
            match = re.fullmatch(r"trim_(\dp\d\d)ghz", key)
            if match:
                current = match.group(1)
                found[current] = {"trim": value}
            elif current and key in (f"unity_{current}ghz_mhz", f"peaking_{current}ghz_db", "bw_mhz", "pm_deg"):
                found[current][key.split("_")[0]] = value
        for frequency in FREQUENCIES:
            if set(found.get(frequency, {})) != {"trim", "unity", "peaking", "bw", "pm"}:
                raise DatasheetError(f"{path}: the loop at {frequency} GHz is not printed whole")
        judged = sorted(round(value, 4) for _, value in rows["bandwidth"].values[corner])
        printed = sorted({round(found[frequency]["bw"], 4) for frequency in FREQUENCIES})
        if sorted(set(judged)) != printed:
            raise DatasheetError(f"{path}: bandwidths differ from the bandwidth row at {corner}")
        figures[corner] = found
    return figures


def model_figures(signoff):
    figures = {}
    for corner in CORNERS:
        path = signoff / "flucap" / "spec" / "model" / corner / "command.log"
        pairs = read_log(path)
        figures[corner] = {
            name: single(pairs, name, path)
            for name in ("lock_3p90ghz_us", "lock_4p10ghz_us", "settle_early_signed_ps", "settle_late_signed_ps")}
    return figures


def jitter_figures(signoff, rows):
    """Jitter by source from the model bench at ss, or None where the run
    folder does not hold that log."""
    path = signoff / "flucap" / "spec" / "model" / "ss" / "command.log"
    if not path.is_file():
        return None
    pairs = read_log(path)
    total = single(pairs, "jitter_ps", path)
    judged = [value for _, value in rows["jitter"].values["ss"]]
    if len(judged) != 1 or not math.isclose(judged[0], total, rel_tol=1e-4):
        raise DatasheetError(f"{path}: jitter_ps differs from the jitter row")
    sources = {}
    for key, _ in pairs:
        match = re.fullmatch(r"jitter_(\w+)_ps", key)
        if match:
            sources[match.group(1)] = single(pairs, key, path)
    if not sources:
        raise DatasheetError(f"{path} prints no jitter by source")
    return total, sources


# --------------------------------------------------------------------------
# Logic flow
# --------------------------------------------------------------------------

COUNT_KEYS = ("finish__design__instance__count__stdcell", "finish__design__instance__count")
AREA_KEYS = ("finish__design__instance__area__stdcell", "finish__design__instance__area")


def logic_area(flow):
    """Cell count and cell area of the routed controller with the file each
    came from; a figure the flow's reports do not hold stays None."""
    found = {"count": None, "area": None}
    if not flow.is_dir():
        return found
    reports = sorted(flow.rglob("metadata*.json")) + sorted(flow.rglob("6_report.json"))
    for path in reports:
        try:
            data = _flatten(json.loads(path.read_text()))
        except json.JSONDecodeError as error:
            raise DatasheetError(f"{path} does not parse: {error}") from None
        for name, keys in (("count", COUNT_KEYS), ("area", AREA_KEYS)):
            if found[name] is None:
                for key in keys:
                    if key in data:
                        found[name] = (_positive(data[key], path, key), path)
                        break
    for path in sorted(flow.rglob("6_finish.rpt")):
        if found["area"] is None:
            match = re.search(r"^Design area\s+([0-9.]+)\s+u\^2", path.read_text(), re.MULTILINE)
            if match:
                found["area"] = (_positive(match.group(1), path, "design area"), path)
    return found


def _flatten(data):
    flat = {}
    if isinstance(data, dict):
        for key, value in data.items():
            if isinstance(value, dict):
                flat.update(_flatten(value))
            else:
                flat[key] = value
    return flat


def _positive(value, path, key):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise DatasheetError(f"{path}: {key} '{value}' is not a number") from None
    if not number > 0:
        raise DatasheetError(f"{path}: {key} is {value}")
    return number


# --------------------------------------------------------------------------
# Open items and the run
# --------------------------------------------------------------------------

def read_pending(path):
    if not path.is_file():
        raise DatasheetError(f"{path} is missing")
    items = []
    for line in path.read_text().splitlines():
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        parts = line.split(None, 1)
        if len(parts) != 2:
            raise DatasheetError(f"{path}: '{line}' gives no reason")
        items.append((parts[0], parts[1].strip()))
    return items


def run_name(path, report):
    """The commit of a run where its report or folder carries one, else the
    date of its report.json."""
    for key in ("commit", "git_commit", "revision"):
        if isinstance(report.get(key), str) and report[key]:
            return f"commit {report[key][:7]}"
    for name in ("commit", "COMMIT"):
        marker = path.parent / name
        if marker.is_file() and marker.read_text().strip():
            return f"commit {marker.read_text().split()[0][:7]}"
    stamp = datetime.datetime.fromtimestamp(path.stat().st_mtime, datetime.timezone.utc)
    return f"report.json of {stamp:%Y-%m-%d %H:%M} UTC"


@dataclass
class Run:
    signoff: Path
    rows: dict
    reports: dict
    names: dict


def load_run(signoff, configuration_dir):
    rows, reports, names = {}, {}, {}
    for name in CONFIGURATIONS:
        path = signoff / name / "report.json"
        reports[name] = read_report(path)
        names[name] = run_name(path, reports[name])
        rows.update(load_rows(signoff, configuration_dir, name))
    return Run(signoff, rows, reports, names)


def area(report, key):
    value = report.get("figures", {}).get(key)
    if isinstance(value, dict):
        value = value.get("value")
    if not isinstance(value, (int, float)) or not value > 0:
        raise DatasheetError(f"report.json carries no {key}")
    return float(value)


# --------------------------------------------------------------------------
# Markdown
# --------------------------------------------------------------------------

def wrap(text):
    return textwrap.fill(" ".join(text.split()), 76, break_long_words=False, break_on_hyphens=False)


def table(header, lines):
    """A Markdown table with its columns aligned, the last one left ragged."""
    widths = [max(len(str(item)) for item in column) for column in zip(header, *lines)]
    widths[-1] = len(header[-1])

    def line(items):
        return ("| " + " | ".join(str(item).ljust(width) for item, width in zip(items, widths))).rstrip() + " |"

    rule = "|" + "|".join("-" * (width + 2) for width in widths) + "|"
    return "\n".join([line(header), rule, *(line(items) for items in lines)])


def spec_lines(rows):
    return [[row.name, *(cell(row, corner) for corner in CORNERS), limit_text(row), row.status,
             source_text(row)] for row in rows.values()]


def readme_table(run):
    lines = [[row.name if row.status in ("met", "not measured") else f"{row.name} ({row.status})",
              *(cell(row, corner) for corner in CORNERS), limit_text(row), source_text(row)]
             for row in run.rows.values()]
    return table(["row", "tt", "ss", "ff", "limit", "run, source"], lines)


# --------------------------------------------------------------------------
# Sections
# --------------------------------------------------------------------------

HEADER = """\
<!-- ========================================================================
     datasheet.md  flucap datasheet from the last signoff run
     ========================================================================
     Generated by `make datasheet` (flucap/datasheet.py) from the last
     `signoff run` of each configuration. Do not edit by hand. -->"""

DIAGRAM = """\
```
          ▲ up, down through kit buffers to the top's pins and flucap_ctrl
 ref ─►┌──┴──┐ up/down ┌────────────┐ pump ┌─────────────────────┐ ctrl ┌──────────┐  ┌────────┐
       │ pfd ├────────►│ chargepump ├─────►│ filter R1 C2 R3     ├─────►│ vco+coil ├─►│ cmlbuf ├─► out_p/n
  fb ─►└─────┘         └────────────┘      │ zero ─► capmult     │      └────┬─────┘  └────────┘
   ▲                      ▲ trim, hold     └─────────────────────┘           │ tank_p/n
   │   ┌────────┐ p[3:0] ┌──────────────────────────────────────────────┐    │
   └───┤ retime │◄───────┤ divider: div23cml, cml2cmos, 3 x div23tspc   │◄───┘
       └───┬────┘clk_fast└──────────────────────────────────────────────┘
           │ clk_mod = fb/2, ratio_a/ratio_b
       ┌───┴───────────────────────────────────────────────┐
       │ flucap_ctrl: modulator, sequencer, band search,   │── band[4:0], trim[3:0], hold
       │ trim, lock detector, registers                    │── locked, cal_fail
       └───────────────────────────────────────────────────┘
```"""


def section_description():
    return f"""\
## 1 Description

flucap is a fractional-N charge-pump PLL on SKY130 at 1.8 V. It generates
the 3.90 to 4.10 GHz transmit clock of an 8 Gb/s half-rate serial link from
a 156.25 MHz reference, over -40 to 125 °C. The ratio N = 24.96 to 26.24 is
set by a MASH 1-1-1 modulator on an integer base of 24, 25 or 26, so the
instantaneous ratio runs from 21 to 30. A chain of four 2/3 cells, the first
in CML and the other three in TSPC, divides by 16 + p, and a retiming flop
with a 2:1 select delivers one ratio a reference cycle.

The loop filter takes its 160 pF zero capacitor from a current-mode
capacitance multiplier, in which a 10 pF MIM capacitor is scaled by a
cascode mirror of gain 15. The oscillator is a complementary cross-coupled
LC core with a 5-bit MIM bank and PMOS varactors, and its 1.0 nH coil is a
pi model with a Q of 10, placed outside every drawn block. The charge pump
and the multiplier are drawn, and every loop bench simulates them from
their extraction.

The controller (SystemVerilog, flucap_ctrl) runs on the reference and holds
the modulator, the start-up sequencer, the band search, the pump trim, the
lock detector and the register block. A window comparator (ctrlmon) watches
the control voltage against vmid ± 0.42 V, and its outputs reach the
controller through kit flops clocked by the reference. The block diagram is
shown below.

{DIAGRAM}

The third pole's capacitor C3 is the oscillator's control port alone, which
already exceeds the 1.0 pF planned for it, so no capacitor is added and R3
is 3.9 kΩ to hold the pole near 30 MHz."""


TOP_PINS = (
    ("ref", "in", "156.25 MHz reference"),
    ("enable", "in", "bias enable, from the controller"),
    ("hold", "in", "opens the pump outputs and ties C2 and the multiplier input to vmid"),
    ("trim0 to trim3", "in", "pump current code, planned as Icp = 100 + 12.5·trim µA"),
    ("band0 to band4", "in", "oscillator bank code, band 0 the fastest"),
    ("ratio_a0 to ratio_a3", "in", "earlier modulator word (p = ratio - 16), selected while clk_mod is low"),
    ("ratio_b0 to ratio_b3", "in", "later modulator word, selected while clk_mod is high"),
    ("clk_mod", "out", "fb/2, the modulator clock"),
    ("ctrl_high", "out", "ctrl above vmid + 0.42 V, sampled on ref"),
    ("ctrl_low", "out", "ctrl below vmid - 0.42 V, sampled on ref"),
    ("up, down", "out", "PFD outputs through kit buffers, for the lock detector's phase window"),
    ("out_p, out_n", "out", "CML clock output, planned for 0.6 V differential into 150 fF a side"),
    ("vdd, vss", "supply", "1.8 V ± 5 % and ground"),
)

CONTROLLER_PORTS = (
    ("clk_ref", "in", "1", "reference clock of the controller"),
    ("clk_ref_late", "in", "1", "reference delayed about 1.5 ns by kit buffers, samples up and down"),
    ("clk_mod", "in", "1", "modulator clock, fb/2"),
    ("rst_n", "in", "1", "asynchronous reset, active low"),
    ("up, down", "in", "1 each", "PFD outputs for the phase window of the lock detector"),
    ("ctrl_high, ctrl_low", "in", "1 each", "window comparator flags from their kit flops"),
    ("address", "in", "4", "register address"),
    ("write_data", "in", "32", "register write word"),
    ("write", "in", "1", "register write strobe on clk_ref"),
    ("read_data", "out", "32", "register read word, one cycle after the address"),
    ("band", "out", "5", "oscillator bank code"),
    ("trim", "out", "4", "pump current code"),
    ("hold", "out", "1", "pump and filter held at vmid"),
    ("enable", "out", "1", "bias enable"),
    ("ratio_a, ratio_b", "out", "4 each", "modulator words p = ratio - 16"),
    ("locked", "out", "1", "lock flag"),
    ("cal_fail", "out", "1", "calibration failed, cause in STATUS"),
)

REGISTERS = (
    ("0x0", "CONTROL", "[0] enable, [1] restart", "0",
     "restart starts a new calibration from the band search"),
    ("0x1", "RATIO", "[24:20] integer N, [19:0] fraction", "N = 25.6",
     "applied whole and restarts calibration; a word outside 24.96 to 26.24 is refused and the previous N kept"),
    ("0x2", "OVERRIDE", "[4:0] band, [8] band override, [19:16] trim, [24] trim override",
     "overrides off (band 16, trim 8)", "replace the search or the trim table from the next calibration"),
    ("0x3", "STATUS", "[2:0] state, [8:4] band, [15:12] trim, [16] hold, [17] locked, [18] cal_fail, "
     "[20:19] cause, [21] refused, [23:22] failed attempts, [24] near_rail", "0",
     "read only; near_rail is set while locked with ctrl outside its window"),
)


def section_pins():
    pins = table(["pin", "direction", "function"], TOP_PINS)
    ports = table(["port", "direction", "bits", "function"], CONTROLLER_PORTS)
    registers = table(["address", "name", "bits", "reset", "function"], REGISTERS)
    return f"""\
## 2 Pins and registers

The analog top level (subcircuit flucap) has the pins listed below.

{pins}

The controller flucap_ctrl has the ports listed below. Its outputs reach the
transistor blocks through kit sky130_fd_sc_hd buffers.

{ports}

The registers are written on clk_ref, and a read returns its word one cycle
after the address. The map is given below.

{registers}

The state codes are 0 off, 1 bias settle, 2 band search, 3 loop close,
4 acquisition, 5 locked, 6 fail and 7 recentre. The cause codes are
1 target outside the bank, 2 dead divided clock and 3 no lock in three
attempts."""


def section_conditions():
    conditions = table(["parameter", "value"], (
        ("supply vdd", "1.8 V ± 5 % (1.71 to 1.89 V)"),
        ("temperature", "-40 to 125 °C"),
        ("reference", "156.25 MHz"),
        ("output", "3.90 to 4.10 GHz (N = 24.96 to 26.24)"),
        ("modulator clock", "78.125 MHz in lock (fb/2)"),
        ("frequency step", "149 Hz (20-bit fraction)"),
    ))
    corners = table(["corner", "process", "supply", "temperature", "resistors and capacitors"], (
        ("tt", "typical", "1.80 V", "27 °C", "typical"),
        ("ss", "slow", "1.71 V", "125 °C", "high"),
        ("ff", "fast", "1.89 V", "-40 °C", "low"),
    ))
    return f"""\
## 3 Operating conditions

The PLL is specified over the conditions below.

{conditions}

Every bench runs at the three corners below, each a process corner of the
kit with its supply, temperature and passive corner.

{corners}"""


def section_spec(run):
    rows = table(["row", "tt", "ss", "ff", "limit", "status", "bench, source"], spec_lines(run.rows))
    about = table(["row", "definition"], [[row.name, row.about] for row in run.rows.values()])
    return f"""\
## 4 Specification

The table below gives every row of the specification from the run, with its
figure at each corner. Where a bench gives several figures at a corner, the
worst is printed, or their range where the limit has two sides. Mismatch
rows give the worst seed and the range over the seeds. A blank cell is a
corner that the row does not name. The last column names the bench and the
netlists it simulates: the schematic, the model (the behavioural loop of
blocks fitted at that corner), the RTL, the routed logic or the extracted
layout of the drawn pump and multiplier.

{rows}

Each row is defined as follows.

{about}"""


def section_loop(run, fits, models):
    per_frequency = []
    for corner in CORNERS:
        for frequency in FREQUENCIES:
            found = fits[corner][frequency]
            per_frequency.append([
                corner, f"{frequency.replace('p', '.')} GHz", _number(found["trim"], 0),
                f"{_number(found['unity'], 3)} MHz", f"{_number(found['peaking'], 2)} dB",
                f"{_number(found['bw'], 3)} MHz", f"{_number(found['pm'], 1)} deg"])
    frequencies = table(["corner", "output", "trim", "unity gain", "peaking", "bandwidth", "phase margin"],
                        per_frequency)

    settling = table(
        ["corner", "cold start, 3.90 / 4.10 GHz", "settling mean, fb early / late", "settling peak, worst"],
        [[corner,
          f"{_number(models[corner]['lock_3p90ghz_us'], 2)} / {_number(models[corner]['lock_4p10ghz_us'], 2)} us",
          f"{_number(models[corner]['settle_early_signed_ps'], 1)} / "
          f"{_number(models[corner]['settle_late_signed_ps'], 1)} ps",
          cell(run.rows["settle_peak"], corner)] for corner in CORNERS])

    cold_start = wrap(f"""
        Settling and cold start are run on the model bench at each corner. The
        settling runs start in the 4.00 GHz band with fb 1 ns early and 1 ns
        late, and give the mean phase error over the final 64 reference cycles
        and the largest over the final 256, the modulator's quantization
        removed. The cold start runs the controller's RTL from reset, band
        search included, around the blocks fitted at the corner, against a
        limit of {limit_text(run.rows["cold_start"])}. The figures are listed below.""")
    transistors = wrap(f"""
        The whole transistor loop (loop bench at tt, extracted pump and
        multiplier, other blocks schematic) starts from its preset codes with
        about 1 ns of phase error and settles to a mean phase error of
        {cell(run.rows["lock_transistors"], "tt")} over the final 64 reference cycles, with a peak
        of {cell(run.rows["lock_transistors_peak"], "tt")} over the final 256. A lock transient of the
        same loop is shown below, with ctrl as its mean over each reference
        cycle. It is drawn by doc/plots.py from a `signoff sim` of the loop
        bench at tt on the extracted pump and multiplier, not from the run
        above.""")
    return f"""\
## 5 Loop dynamics

The loop is set for Icp·Kvco of about 200 µA × 133 MHz/V, trimmed by the
controller's table so that the loop gain holds across the bands that serve
3.90 to 4.10 GHz. The fit bench fits the blocks at each corner and computes
the linear loop at each output frequency with the trim that the table
gives. Its figures come from the model, with the pump and multiplier
fitted on their extraction, and are listed below.

{frequencies}

{cold_start}

{settling}

{transistors}

![Lock transient of the transistor loop](lock_transient.png)

The oscillator's tuning curves at tt (vco bench, schematic) are shown below.

![Tuning curves](tuning_curves.png)"""


def section_noise(run, jitter):
    row = run.rows["jitter"]
    spur = run.rows["ref_spur"]
    stretch = run.rows["ref_spur_stretch"]
    if jitter is None:
        by_source = wrap("""
            The run folder holds no log of the model bench at ss, so the jitter
            by source was not read, and only the row is given.""")
    else:
        total, sources = jitter
        lines = [[JITTER_SOURCES.get(name, name), f"{_number(value, 3)} ps"] for name, value in sources.items()]
        lines.append(["total", f"{_number(total, 3)} ps"])
        summed = math.sqrt(sum(value**2 for value in sources.values()))
        added = " The total is the root sum of squares of the sources." if math.isclose(
            summed, total, rel_tol=0.01) else ""
        by_source = (wrap(f"The model bench at ss prints the estimate by source, listed below.{added}")
                     + "\n\n" + table(["source", "random jitter estimate at ss"], lines))
    spurs = table(["corner", "reference spur", "limit"],
                  [[corner, cell(spur, corner), limit_text(spur)] for corner in CORNERS])
    jitter_text = wrap(f"""
        The random jitter from 10 kHz to 20 MHz at N = 25.6 is {cell(row, "ss")} at
        ss against a limit of {limit_text(row)}. It is an estimate from simulated
        sensitivities and device noise, because ngspice has no periodic noise
        analysis and its devices are silent in transient. The noise spectra
        that .noise gives for the pump, the multiplier, the bias cell and the
        loop resistors, and the oscillator's impulse sensitivity from small
        charge kicks, are each shaped by the loop fitted at ss.""")
    spur_text = wrap(f"""
        The reference spur is taken from the ripple of the locked pump, filter
        and multiplier with the oscillator's gain (spur bench, extracted pump
        and multiplier, other blocks schematic). Its stretch limit is
        {stretch.limit.text(stretch.unit)}.""")
    return f"""\
## 6 Noise

{jitter_text}

{by_source}

{spur_text}

{spurs}

The output phase noise by source is shown below. It was drawn from the
budget bench at ss on the schematic blocks before the layout, and is an
estimate from simulated sensitivities and device noise.

![Phase noise estimate by source](phase_noise.png)"""


def section_capmult(run, figures):
    def line(label, key, unit, decimals, schematic=None):
        out = [label]
        for corner in CORNERS:
            text = _number(figures[corner][key], decimals)
            if schematic:
                text = f"{_number(figures[corner][schematic], decimals)} / {text}"
            out.append(f"{text} {unit}")
        return out

    parasitic = table(["figure", *CORNERS], [
        line("effective capacitance, schematic / extracted", "c_eff_pf", "pF", 1, "c_eff_schematic_pf"),
        line("bottom-plate parasitic Cp1, schematic / extracted", "cp1_pf", "pF", 3, "cp1_schematic_pf"),
        line("upper corner ωc3, schematic / extracted", "wc3_mhz", "MHz", 1, "wc3_schematic_mhz"),
    ])
    others = table(["figure", *CORNERS], [
        line("real part at 0.7 MHz", "real_ohm_0p7mhz", "Ω", 0),
        line("R1 for 4.0 kΩ of zero resistance", "r1_ohm", "Ω", 0),
        line("gm1", "gm1_us", "µS", 1),
        line("mirror pole", "mirror_pole_mhz", "MHz", 2),
        line("goA", "goa_ns", "nS", 1),
        line("leakage over vmid ± 0.4 V", "leak_na", "nA", 1),
        line("settling after enable", "settle_ns", "ns", 0),
        line("recovery from clipping", "recover_ns", "ns", 0),
    ])
    return f"""\
## 7 Capacitance multiplier

Between ωc1 = goA/Ci and its mirror pole, the multiplier's input admittance
is (1+M)·Ci in series with a real part. Its bottom-plate parasitic Cp1 sets
the upper corner frequency ωc3 = (M+1)·gm1/Cp1, which is planned to stay
above 50 MHz. The capmult bench of the multiplier's own configuration runs
its small-signal deck on the extraction and on the schematic. The drawn
plates and wires add to Cp1 and lower ωc3, as the table below shows
(capmult bench, extracted layout against schematic).

{parasitic}

The other figures of the same runs, on the extraction, are listed below.

{others}"""


def section_duty(run):
    row = run.rows["duty_cycle"]
    lines = []
    for corner in CORNERS:
        values = [value for _, value in row.values[corner]]
        if not values:
            lines.append([corner, "not measured", "", "", ""])
            continue
        lines.append([corner, str(len(values)), figure(row, min(values)), figure(row, max(values)),
                      figure(row, worst(values, row.limit))])
    text = wrap(f"""
        The link sees the duty cycle of out_p and out_n at their differential
        crossing. The buffer bench runs the oscillator in its 4.00 GHz band into
        the CML buffer and its load, under fixed-seed mismatch, on the
        schematic. The figures over the seeds are listed below against the
        limit of {limit_text(row)}.""")
    return f"""\
## 8 Output duty cycle

{text}

{table(["corner", "seeds", "least", "greatest", "worst"], lines)}"""


def section_power(run):
    row = run.rows["power"]
    power = table(["figure", "tt", "limit", "bench, source"],
                  [["supply power in lock", cell(row, "tt"), f"{limit_text(row)} at tt", source_text(row)]])
    return f"""\
## 9 Power

Power is the mean supply power of the whole transistor loop over its final
256 reference cycles in lock, the kit cells of the bench included. It is
given at tt, the corner the specification names.

{power}"""


def section_area(run, flow):
    chargepump = area(run.reports["chargepump"], "chargepump.area_um2")
    capmult = area(run.reports["capmult"], "capmult.area_um2")
    count, logic = flow["count"], flow["area"]
    lines = [
        ["chargepump", f"{_grouped(chargepump)} µm²", "drawn, chargepump configuration"],
        ["capmult", f"{_grouped(capmult)} µm²", "drawn, capmult configuration"],
    ]
    if logic:
        cells = f", {count[0]:.0f} cells" if count else ", cell count not read"
        lines.append(["flucap_ctrl", f"{_grouped(logic[0])} µm²{cells}", f"routed logic, {logic[1].name}"])
        note = "The controller's cell count and area are read from the OpenROAD flow's reports."
    else:
        lines.append(["flucap_ctrl", "not read", "routed logic"])
        note = "The OpenROAD flow's reports were not found, so the controller's cell count and area were not read."
    text = wrap(f"""
        The area of each drawn block is the bounding box of its cell, as the
        run of the block's own configuration reports it. Area gates nothing.
        {note}""")
    return f"""\
## 10 Area

{text}

{table(["block", "area", "source"], lines)}

The drawn blocks are shown below, from their GDS.

![Charge pump layout](layout_chargepump.png)

![Capacitance multiplier layout](layout_capmult.png)"""


def section_calibration(run):
    sequence = table(["state", "reference cycles", "hold", "modulator", "next"], (
        ("bias settle", "160", "high", "held", "band search"),
        ("band search", "6 × (16 + 256)", "high", "ratio 24", "loop close, or fail"),
        ("loop close", "16", "low", "running", "acquisition"),
        ("acquisition", "at most 1024", "low", "running", "locked, or a retry in the next band, or fail"),
        ("locked", "", "low", "running", "a new search on loss of lock"),
        ("fail", "", "high", "held", "restart, a new ratio, or enable low"),
    ))
    causes = table(["cause", "code", "set when"], (
        ("target outside the bank", "1", "the target lies beyond the bank at mid control"),
        ("dead divided clock", "2", "a count reads under half the target"),
        ("no lock", "3", "acquisition times out three times, a loss of lock within 1024 cycles counting as one"),
    ))
    logic = table(["row", "figure", "limit", "bench, source"],
                  [[run.rows[name].name, cell(run.rows[name], "tt"), limit_text(run.rows[name]),
                    source_text(run.rows[name])]
                   for name in ("logic_bench", "logic_reset", "logic_setup", "logic_hold", "logic_route")])
    return f"""\
## 11 Calibration

After enable the sequencer holds the pump and filter at vmid while the bias
and the multiplier settle, then searches the band, loads the trim and
closes the loop. The states are listed below.

{sequence}

The band search counts both edges of clk_mod over 256 reference cycles with
the chain at 24, so one count is 14.65 MHz at the oscillator and the target
is 32N/3. The counts are differences of snapshots of free-running Gray
counters in the divided domain, so a stopped divided clock reads zero. Five
successive-approximation steps are followed by a count of the unvisited
neighbour, and the band with the smallest count error over the six counts
is kept. The trim code comes from a table indexed by the requested ratio,
generated from the oscillator's gain at tt, which holds Icp·Kvco/N at its
planned value.

Lock is declared when the edge difference has stayed within one, neither up
nor down was wide at the delayed reference edge, and ctrl stayed inside its
window, for 256 consecutive cycles. An acquisition that ends with ctrl
railed retries with the band stepped toward the railed side. In lock, ctrl
outside its window sets near_rail, and lock drops when the phase window
also fails for 64 cycles in a row. A slip of two edges restarts the search.

Calibration fails, and cal_fail is asserted with one of the causes below.

{causes}

The controller runs in a self-checking Verilator testbench of named checks
closed around a behavioural loop (listed in README section 4), calibration
failure cases included, and in a reset test in Icarus. Its timing and
routing come from the OpenROAD flow. Its rows are listed below.

{logic}"""


def verdict_table(run):
    return table(["configuration", "verdict", "run"],
                 [[name, f"SIGNOFF {run.reports[name]['verdict']}", run.names[name]] for name in CONFIGURATIONS])


def section_open(run, pending):
    verdicts = verdict_table(run)
    items = table(["item", "reason"], pending) if pending else "No item is open."
    return f"""\
## 12 Open items

Each configuration's run ended with the verdict below.

{verdicts}

Every row that is not met, every part not yet built and the project's own
open items stand in the pending list with their reason, which is listed
below as it stood when this datasheet was generated.

{items}"""


def render(run, pending, flow, out_dir):
    missing = [name for name in PLOTS if not (out_dir / name).is_file()]
    if missing:
        raise DatasheetError(f"plots missing beside the datasheet: {', '.join(missing)}")
    missing = [name for name in SECTION_ROWS if name not in run.rows]
    if missing:
        raise DatasheetError(f"the run has no rows {', '.join(missing)}")
    signoff = run.signoff
    fits = fit_figures(signoff, run.rows)
    models = model_figures(signoff)
    jitter = jitter_figures(signoff, run.rows)
    capmult = capmult_figures(signoff, run.rows)

    intro = f"""\
# flucap

3.90 to 4.10 GHz fractional-N PLL with a capacitance-multiplier loop filter,
SKY130, 1.8 V.

Every figure in this datasheet is from the last `signoff run` of the three
configurations listed below. A run is named by its commit, or by the date
of its report.json where its run folder carries no commit. Each table names
the bench behind its figures and whether they come from the model, the
schematic or an extracted layout.

{verdict_table(run)}"""

    sections = [
        HEADER, intro, section_description(), section_pins(), section_conditions(),
        section_spec(run), section_loop(run, fits, models), section_noise(run, jitter),
        section_capmult(run, capmult), section_duty(run), section_power(run),
        section_area(run, flow), section_calibration(run), section_open(run, pending),
    ]
    return "\n\n".join(sections) + "\n"


# --------------------------------------------------------------------------
# Command line
# --------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="flucap datasheet from the last signoff run")
    parser.add_argument("--signoff", type=Path, default=Path("build/signoff"))
    parser.add_argument("--out", type=Path, default=Path("doc/datasheet.md"))
    parser.add_argument("--config", type=Path, default=Path("signoff"),
                        help="folder of the configurations and the pending list")
    parser.add_argument("--flow", type=Path, help="OpenROAD flow results (default: beside --signoff)")
    parser.add_argument("--readme-table", action="store_true",
                        help="print the results table of the README and write nothing")
    args = parser.parse_args(argv)

    try:
        run = load_run(args.signoff, args.config)
        if args.readme_table:
            print(readme_table(run))
            return 0
        pending = read_pending(args.config / "pending")
        flow = logic_area(args.flow or args.signoff.parent / "flow")
        text = render(run, pending, flow, args.out.parent)
    except DatasheetError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1

    args.out.write_text(text)
    print(f"datasheet: wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
