"""Datasheet of the slice from one sign-off run: its report, its table of values and the benches' own logs."""

import argparse
import csv
import datetime
import json
import re
import subprocess
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("tt", "ss", "ff")
LANE_BENCHES = ("lane", "lane_lp", "lane_fast")
LANE_FIGURES = (("errors", "errors"), ("bits", "bits"), ("ctle_eye_mv", "CTLE eye (mVppd)"),
                ("energy_pj_per_bit", "energy (pJ/bit)"), ("model_error_pct", "model error (%)"),
                ("sampling_error_ps", "sampling error (ps)"), ("boost", "boost"), ("ctle_offset", "ctle_offset"),
                ("trim_even", "trim_even"), ("trim_odd", "trim_odd"), ("setting", "delay setting"),
                ("cal_fail", "cal_fail"), ("latency_bits", "latency (bits)"))

# CPU budget of one CI run of at most 60 minutes on 8 cores, in CPU minutes, rebuilt from the measured runs
BUDGET = (("lane", ("lane",), 45), ("lane_lp, lane_fast", ("lane_lp", "lane_fast"), 35), ("offset", ("offset",), 30),
          ("clock_lane", ("clock_lane",), 25), ("clock_delay", ("clock_delay",), 35), ("model", ("model",), 18),
          ("delay_change", ("delay_change",), 25), ("flow", ("flow",), 19))
BUDGET_REST = 18
BUDGET_TOTAL = 250

PLOTS = (("channel_loss.png", "Loss of the channel model"),
         ("ctle_eye_tt.png", "Transistor eye at the CTLE output, lane at tt"),
         ("statistical_eye_2g_tt.png", "Statistical eye of the model at 2 Gb/s, tt"),
         ("statistical_eye_1g_tt.png", "Statistical eye of the model at 1 Gb/s in lp_mode, tt"),
         ("training_trace.png", "Training trace of the logic on the model"),
         ("rx_ctle_layout.png", "Layout of the CTLE"),
         ("rx_sampler_layout.png", "Layout of the sampler"),
         ("rx_logic_layout.png", "Routed logic"))

# The bench's reading of a row's figure, written in place of the row's own words where the bench measures less
# than those words say. clock_delay measures its CELL_SETTINGS on clk and composes the other settings.
READINGS = {
    "delay_step": ("largest step of clk, composed from 12 of the 32 settings, which reads the steps that add a "
                   "stage's first pair low (design notes, Composition of the segmented line)"),
}

MARKERS = ("RUN", "REGISTERS", "FIGURES", "LANES", "CTLE", "FAULTS", "PENDING", "CPU", "PLOTS")


class DatasheetError(RuntimeError):
    pass


@dataclass
class Row:
    name: str
    figure: str
    about: str
    unit: str
    low: float | None
    high: float | None
    stretch: bool


def read_toml(path):
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise DatasheetError(f"cannot read {path}: {error}") from error


def configuration(path):
    """The configuration with its included limits, rows and benches merged."""
    data = read_toml(path)
    merged = configuration(ROOT / data["include"]) if "include" in data else {"spec": [], "bench": [], "cell": []}
    for key in merged:
        merged[key] += data.get(key, [])
    return merged


def rows_of(config):
    return [Row(spec["name"], spec["figure"], spec.get("about", ""), spec.get("unit", ""), spec.get("min"),
                spec.get("max"), bool(spec.get("stretch"))) for spec in config["spec"]]


def read_values(path):
    """Row name to a list of (where, value) from the run's values.csv."""
    values = {}
    try:
        with open(path, newline="") as handle:
            reader = csv.DictReader(handle)
            if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
                raise DatasheetError(f"{path} has no row, where and value columns")
            for record in reader:
                try:
                    value = float(record["value"])
                except (TypeError, ValueError) as error:
                    raise DatasheetError(f"{path}: value {record['value']!r} of {record['row']} is not a number") from error
                values.setdefault(record["row"], []).append((record["where"], value))
    except OSError as error:
        raise DatasheetError(f"cannot read {path}: {error}") from error
    return values


def margin(row, value):
    """Distance inside the limit; the least margin is the worst figure."""
    margins = []
    if row.low is not None:
        margins.append(value - row.low)
    if row.high is not None:
        margins.append(row.high - value)
    if not margins:
        raise DatasheetError(f"row {row.name} has no limit")
    return min(margins)


def worst(row, entries):
    """The (where, value) with the least margin."""
    if not entries:
        raise DatasheetError(f"row {row.name} has no values")
    return min(entries, key=lambda entry: margin(row, entry[1]))


def number(value):
    if value == int(value) and abs(value) < 1e6:
        return str(int(value))
    text = f"{value:.4g}"
    if "e" in text:
        text = f"{value:.3e}"
    return text


def condition(where):
    """The part of a place after its corner, written short: 'temp=-40 sample 2' becomes '-40 C, sample 2'."""
    words = where.split()[1:]
    parts = []
    for word in words:
        if word.startswith("temp="):
            parts.append(word[5:] + " C")
        elif word.startswith("vdd="):
            parts.append(word[4:] + " V")
        elif word.isdigit() and parts and parts[-1] == "sample":
            parts[-1] = f"sample {word}"
        else:
            parts.append(word)
    return ", ".join(parts)


def corner_cell(row, entries, corner):
    # a statistic row's place reads "tt, sigma of 30 samples"
    found = [entry for entry in entries if entry[0].split()[0].rstrip(",") == corner]
    if not found:
        return ""
    where, value = worst(row, found)
    detail = condition(where) if len(found) > 1 else ""
    return f"{number(value)} ({detail})" if detail else number(value)


def limit_text(row):
    if row.low is not None and row.high is not None:
        return f"{number(row.low)} to {number(row.high)}"
    if row.low is not None:
        return f"at least {number(row.low)}"
    return f"at most {number(row.high)}"


def bench_cells(config, bench_name):
    """Cells that a bench simulates: its cell list, or the subcircuits that its deck places."""
    for bench in config["bench"]:
        if bench["name"] != bench_name:
            continue
        if "cell" in bench:
            cells = bench["cell"]
            return set([cells] if isinstance(cells, str) else cells)
        deck = ROOT / bench["deck"]
        try:
            text = deck.read_text()
        except OSError as error:
            raise DatasheetError(f"cannot read the deck of {bench_name}: {error}") from error
        cards = re.sub(r"\n\+", " ", text).splitlines()
        return {card.split()[-1] for card in cards if card[:1].lower() == "x" and len(card.split()) > 1}
    return None


def kind(config, row):
    """model, RTL, routed logic, extracted or schematic, from the bench that prints the row's figure."""
    bench = row.figure.split(".")[0]
    if bench == "model":
        return "model"
    if bench == "logic":
        return "RTL"
    if bench == "flow":
        return "routed logic"
    cells = bench_cells(config, bench)
    if cells is None:
        return "no bench"
    drawn = {cell["name"] for cell in config["cell"] if "layout" in cell}
    found = "extracted" if cells & drawn else "schematic"
    if row.figure.endswith("model_error_pct"):
        return f"model and {found}"
    return found


def item_status(report):
    """Row name to (status, pending reason) from the spec check, stretch rows from its notes."""
    try:
        spec = report["checks"]["spec"]
    except KeyError as error:
        raise DatasheetError("the report has no spec check") from error
    found = {item["name"]: (item["status"], item.get("pending")) for item in spec["items"]}
    for note in spec.get("notes", []):
        match = re.match(r"stretch row (\w+), ([^:]+)", note)
        if match:
            found[match.group(1)] = ("stretch", match.group(2))
    return found


def status_text(row, status):
    if status is None:
        raise DatasheetError(f"row {row.name} is missing from the report")
    state, detail = status
    if state == "pass":
        return "met"
    if state == "stretch":
        return f"stretch, {detail.split(' on the ')[0]}"
    if state == "fail" and detail:
        return "**open**"
    if state == "fail":
        return "**missed**"
    return state


def figures_table(config, report, values):
    statuses = item_status(report)
    lines = ["| row | figure | unit | limit | kind | " + " | ".join(CORNERS) + " | status |",
             "|---|---|---|---|---|" + "---|" * len(CORNERS) + "---|"]
    for row in rows_of(config):
        entries = values.get(row.name, [])
        cells = [corner_cell(row, entries, corner) for corner in CORNERS]
        about = READINGS.get(row.name, row.about)
        lines.append(f"| {row.name} | {about} | {row.unit} | {limit_text(row)} | {kind(config, row)} | "
                     + " | ".join(cells) + f" | {status_text(row, statuses.get(row.name))} |")
    return "\n".join(lines)


def printed(path):
    """'name = number' lines of a log."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise DatasheetError(f"cannot read {path}: {error}") from error
    return {match.group(1): match.group(2) for match in re.finditer(r"^(\w+) = (\S+)\s*$", text, re.MULTILINE)}


def lane_run(folder):
    """Corner and temperature of a lane run's folder: 'ss' is ss at its own temperature, 'ss_temp_-40.0' ss at -40 C."""
    match = re.fullmatch(r"([a-z]+)(?:_temp_(-?\d+(?:\.\d+)?))?", folder)
    if not match or match[1] not in CORNERS:
        raise DatasheetError(f"lane run {folder} is not a corner with at most a temperature")
    return match[1], None if match[2] is None else float(match[2])


def lanes(config, run):
    benches = [bench["name"] for bench in config["bench"] if bench["name"] in LANE_BENCHES]
    if not benches:
        raise DatasheetError("the configuration has no lane bench")
    blocks = []
    for bench in LANE_BENCHES:
        if bench not in benches:
            blocks.append(f"The bench `{bench}` is not built, so it was not run.")
            continue
        command = next(item["command"] for item in config["bench"] if item["name"] == bench)
        logs = sorted((run / "spec" / bench).glob("*/command.log"))
        if not logs:
            raise DatasheetError(f"the run has no log of the bench {bench}")
        found = {lane_run(log.parent.name): printed(log) for log in logs}
        corners = sorted(found, key=lambda place: (CORNERS.index(place[0]), place[1] is not None, place[1] or 0.0))
        headings = [corner if temp is None else f"{corner}, {temp:g} C" for corner, temp in corners]
        lines = [f"`{bench}` (`{command}`):", "", "| figure | " + " | ".join(headings) + " |",
                 "|---|" + "---|" * len(corners)]
        for key, label in LANE_FIGURES:
            cells = [found[corner].get(key) for corner in corners]
            if any(cell is None for cell in cells):
                raise DatasheetError(f"{bench} printed no {key} at " + ", ".join(
                    heading for heading, cell in zip(headings, cells) if cell is None))
            lines.append(f"| {label} | " + " | ".join(cells) + " |")
        blocks.append("\n".join(lines))
    return "\n\n".join(blocks)


def check_items(report, check):
    try:
        return report["checks"][check]
    except KeyError as error:
        raise DatasheetError(f"the report has no {check} check") from error


def ctle(report):
    if report["verdict"] is None:
        raise DatasheetError("the CTLE report has no verdict")
    lines = [f"`signoff/ctle.toml` ended SIGNOFF {report['verdict']}.", "", "| check | item | status | result |",
             "|---|---|---|---|"]
    for check in ("drc", "lvs", "pex", "spec"):
        for item in check_items(report, check)["items"]:
            lines.append(f"| {check} | {item['name']} | {item['status']} | {item['text']} |")
    return "\n".join(lines)


def faults(reports):
    lines = ["| configuration | fault | status | result |", "|---|---|---|---|"]
    for name, report in reports:
        check = check_items(report, "faults")
        if not check["items"]:
            notes = "; ".join(check.get("notes", [])) or "no fault listed"
            lines.append(f"| {name} | none | {check['status']} | {notes} |")
        for item in check["items"]:
            lines.append(f"| {name} | {item['name']} | {item['status']} | {item['text']} |")
    return "\n".join(lines)


def pending(path):
    lines = ["| key | reason |", "|---|---|"]
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise DatasheetError(f"cannot read {path}: {error}") from error
    for line in text.splitlines():
        if not line.strip():
            continue
        parts = line.split(None, 1)
        if len(parts) < 2:
            raise DatasheetError(f"pending row without a reason: {line!r}")
        lines.append(f"| {parts[0]} | {parts[1]} |")
    return "\n".join(lines)


def cpu(run, report):
    """CPU seconds of the command benches from their logs, against the plan's budget."""
    spent, runs, largest = {}, {}, {}
    for log in sorted((run / "spec").glob("*/*/command.log")):
        bench = log.parent.parent.name
        value = printed(log).get("cpu_s")
        if value is None:
            raise DatasheetError(f"{log} printed no cpu_s")
        seconds = float(value)
        spent[bench] = spent.get(bench, 0.0) + seconds
        runs[bench] = runs.get(bench, 0) + 1
        largest[bench] = max(largest.get(bench, 0.0), seconds)
    lines = ["| benches | runs | CPU minutes | largest run (CPU s) | budget (CPU minutes) |", "|---|---|---|---|---|"]
    for label, benches, budget in BUDGET:
        present = [bench for bench in benches if bench in spent]
        if not present:
            lines.append(f"| {label} | 0 | not run | | {budget} |")
            continue
        total = sum(spent[bench] for bench in present)
        lines.append(f"| {label} | {sum(runs[bench] for bench in present)} | {total / 60:.0f} | "
                     f"{max(largest[bench] for bench in present):.0f} | {budget} |")
    counted = {bench for _, benches, _ in BUDGET for bench in benches}
    others = sorted(bench for bench in spent if bench not in counted)
    other_minutes = sum(spent[bench] for bench in others) / 60
    named = ", ".join(others) if others else "none"
    lines.append(f"| other command benches ({named}) and the deck benches | | {other_minutes:.0f}, decks print no CPU time "
                 f"| | {BUDGET_REST} |")
    lines.append(f"| total | {sum(runs.values())} | {sum(spent.values()) / 60:.0f} and the decks | | {BUDGET_TOTAL} |")
    seconds = {check: check_items(report, check).get("seconds") for check in ("spec", "faults")}
    wall = ", ".join(f"{check} {value / 60:.1f} minutes" for check, value in seconds.items() if value is not None)
    return "\n".join(lines) + f"\n\nWall time of the sign-off checks in this run: {wall or 'not recorded'}."


def registers(path):
    """The register list-table of the logic reference as a Markdown table."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise DatasheetError(f"cannot read {path}: {error}") from error
    match = re.search(r"^Registers\n-+\n(.*?)(?=^\S[^\n]*\n-+\n|\Z)", text, re.MULTILINE | re.DOTALL)
    if not match:
        raise DatasheetError(f"{path} has no Registers section")
    table = match.group(1).split(".. list-table::", 1)
    if len(table) < 2:
        raise DatasheetError(f"the Registers section of {path} has no list-table")
    records, current = [], None
    for line in table[1].splitlines():
        stripped = line.strip()
        if stripped and not line[0].isspace():
            break
        if stripped.startswith("* - "):
            current = [stripped[4:]]
            records.append(current)
        elif stripped.startswith("- ") and current is not None:
            current.append(stripped[2:])
        elif stripped and current is not None and not stripped.startswith(":"):
            current[-1] += " " + stripped
    if len(records) < 2 or any(len(record) != len(records[0]) for record in records):
        raise DatasheetError(f"the register table of {path} is not rectangular")
    lines = ["| " + " | ".join(records[0]) + " |", "|" + "---|" * len(records[0])]
    lines += ["| " + " | ".join(record) + " |" for record in records[1:]]
    return "\n".join(lines)


def plots(folder, link_prefix):
    lines = []
    for name, caption in PLOTS:
        if not (folder / name).is_file():
            lines.append(f"{caption}: `{name}` is not in this tree.")
            continue
        lines.append(f"![{caption}]({link_prefix}{name})\n\n{caption}.")
    return "\n\n".join(lines)


def run_name(run, given):
    if given:
        return given
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True,
                                check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                               capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError) as error:
        raise DatasheetError(f"cannot name the commit: {error}") from error
    day = datetime.datetime.fromtimestamp((run / "report.json").stat().st_mtime, datetime.timezone.utc)
    return f"the sign-off run of commit {commit}{' with local changes' if dirty else ''} on {day:%Y-%m-%d}"


def fill(template, parts):
    text = template
    for marker in MARKERS:
        if f"@{marker}@" not in text:
            raise DatasheetError(f"the template has no @{marker}@")
        text = text.replace(f"@{marker}@", parts[marker])
    left = re.findall(r"@[A-Z]+@", text)
    if left:
        raise DatasheetError("unknown markers left in the template: " + ", ".join(left))
    return text


def read_report(path):
    try:
        report = json.loads(Path(path).read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise DatasheetError(f"cannot read {path}: {error}") from error
    if "checks" not in report or "verdict" not in report:
        raise DatasheetError(f"{path} has no checks or verdict")
    return report


def build(run, ctle_run, config_path, output, name=None):
    run, ctle_run = Path(run), Path(ctle_run)
    config = configuration(config_path)
    report = read_report(run / "report.json")
    ctle_report = read_report(ctle_run / "report.json")
    values = read_values(run / "spec" / "values.csv")
    statuses = item_status(report)
    met = sum(1 for status, _ in statuses.values() if status == "pass")
    judged = sum(1 for status, _ in statuses.values() if status != "stretch")
    header = (f"<!-- generated by tools/datasheet.py (make datasheet) from {name or run_name(run, None)}; "
              "edit tools/datasheet.md.in, not this file -->\n")
    parts = {
        "RUN": (f"Every figure below comes from {run_name(run, name)}: `signoff/snapwakerx.toml` ended "
                f"SIGNOFF {report['verdict']} with {met} of {judged} rows met, and `signoff/ctle.toml` ended "
                f"SIGNOFF {ctle_report['verdict']}. Only SIGNOFF PASS is signed off."),
        "REGISTERS": registers(ROOT / "doc" / "logic.rst"),
        "FIGURES": figures_table(config, report, values),
        "LANES": lanes(config, run),
        "CTLE": ctle(ctle_report),
        "FAULTS": faults([("snapwakerx", report), ("ctle", ctle_report)]),
        "PENDING": pending(ROOT / "signoff" / "pending"),
        "CPU": cpu(run, report),
        "PLOTS": plots(ROOT / "doc" / "img", "img/"),
    }
    template = (ROOT / "tools" / "datasheet.md.in").read_text()
    Path(output).write_text(header + fill(template, parts))


def main(arguments=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--run", default=ROOT / "build" / "signoff" / "snapwakerx")
    parser.add_argument("--ctle-run", default=ROOT / "build" / "signoff" / "ctle")
    parser.add_argument("--config", default=ROOT / "signoff" / "snapwakerx.toml")
    parser.add_argument("--name", help="the run's name in the datasheet, by default its commit and date")
    parser.add_argument("--output", default=ROOT / "doc" / "datasheet.md")
    options = parser.parse_args(arguments)
    try:
        build(options.run, options.ctle_run, options.config, options.output, options.name)
    except DatasheetError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    print(f"datasheet written to {options.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
