"""Run the block benches at the crossed corners and write doc/crossed_corners.rst."""

import argparse
import datetime
import json
import os
import re
import shutil
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = Path("sweeps/crossed.toml")
RUNS = Path("build/crossed")
DOCUMENT = Path("doc/crossed_corners.rst")
BENCHES = ["term", "pad", "lp_detect", "bias", "ctle_ac", "op", "wake", "sampler", "demux", "clock_delay"]
# runs left out, with the entry that stands in the table: the demux holds no resistor or
# capacitor, so a passives crossing repeats the run of its device corner at that supply and temperature
LEFT_OUT = {
    ("demux", "ss_bcs"): "as locked ss",
    ("demux", "ff_wcs"): "as locked ff",
    ("demux", "ss_bcs_cold"): "as ss_cold",
    ("demux", "ff_wcs_hot"): "as ff_hot",
}
# a run at an `at` point names it after the corner, as "wake ss_cold offset_code=0: ..."
FIGURES = re.compile(r"^(\w+) (\w+)((?: \w+=[-+\w.]+)*): (.*)$")
PRINTED = re.compile(r"^(\w+) = ([-+0-9.eE]+|nan|inf)\s*$")
ROW = re.compile(r"^row (\w+), (\w[\w ]*?)(?: on the \w+)?: ")


def corner_config(config, corner):
    """A copy of the sweep for one corner, so that corners run side by side in folders of their own."""
    copy = ROOT / RUNS / "config" / f"{config.stem}_{corner}.toml"
    copy.parent.mkdir(parents=True, exist_ok=True)
    copy.write_text((ROOT / config).read_text())
    return copy.relative_to(ROOT)


def run_one(own, bench, corner):
    """One bench at one corner through that corner's copy of the sweep."""
    folder = ROOT / RUNS / bench / corner
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    output = folder / "signoff.out"
    with output.open("w") as stream:
        process = subprocess.Popen(["signoff", "sim", str(own), bench, "--corner", corner],
                                   cwd=ROOT, stdout=stream, stderr=subprocess.STDOUT)
        # wait4 gives this run's own CPU, which the children's total cannot when corners run together
        _, status, usage = os.wait4(process.pid, 0)
    returncode = os.waitstatus_to_exitcode(status)
    cpu = usage.ru_utime + usage.ru_stime
    source = ROOT / "build" / "signoff" / f"{own.stem}.sim.{bench}" / "spec" / bench / corner
    if source.is_dir():
        for path in source.iterdir():
            if path.is_file() and path.suffix in (".log", ".sp", ".cmd", ".txt", ".csv"):
                shutil.copy(path, folder / path.name)
    record = {
        "returncode": returncode,
        "cpu_seconds": round(cpu, 1),
        "date": datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC"),
    }
    (folder / "run.json").write_text(json.dumps(record) + "\n")
    return record


def run_pairs(config, benches, corners, jobs):
    """Every bench at every corner, the longest benches first, up to jobs runs at once."""
    copies = {corner: corner_config(config, corner) for corner in corners}
    pairs = [(bench, corner) for bench in reversed(benches) for corner in corners
             if (bench, corner) not in LEFT_OUT]

    def run(pair):
        bench, corner = pair
        record = run_one(copies[corner], bench, corner)
        print(f"{bench} {corner}: exit {record['returncode']}, {record['cpu_seconds']} s", flush=True)

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        for result in [pool.submit(run, pair) for pair in pairs]:
            result.result()


def read_run(folder):
    """Figures and row verdicts that signoff printed for one bench at one corner."""
    record = json.loads((folder / "run.json").read_text())
    figures = {}
    verdicts = {}
    for line in (folder / "signoff.out").read_text().splitlines():
        match = FIGURES.match(line)
        if match and match.group(2) == folder.name:
            point = match.group(3).strip()
            for item in match.group(4).split(","):
                name, _, value = item.strip().partition("=")
                if point:
                    name = f"{name} ({point})"
                figures[name] = value.split(" and ")[0]
        match = ROW.match(line)
        if match:
            verdicts[match.group(1)] = match.group(2)

    # a long list is cut short on the terminal, the rest is read from the bench's own log
    for log in ("run.log", "command.log"):
        if figures and (folder / log).is_file():
            for line in (folder / log).read_text(errors="replace").splitlines():
                match = PRINTED.match(line.strip())
                if match and match.group(1) not in figures:
                    figures[match.group(1)] = match.group(2)
    record["figures"] = figures
    record["verdicts"] = verdicts
    return record


def limit_text(row):
    unit = row.get("unit", "")
    if "min" in row and "max" in row:
        text = f"{row['min']} to {row['max']} {unit}"
    elif "min" in row:
        text = f"at least {row['min']} {unit}"
    else:
        text = f"at most {row['max']} {unit}"
    if row.get("stretch"):
        text += " (tt only, not judged)"
    return text.strip()


def write_document(config, benches, saved=ROOT / RUNS, document=ROOT / DOCUMENT):
    settings = tomllib.loads(Path(config).read_text())
    corners = settings["corner"]
    names = [corner["name"] for corner in corners]
    rows = {row["figure"]: row for row in settings.get("spec", [])}

    lines = []
    failures = []
    dates = []
    cpu = {}
    for bench in benches:
        runs = {}
        for name in names:
            folder = saved / bench / name
            if (folder / "run.json").is_file():
                runs[name] = read_run(folder)
                dates.append(runs[name]["date"])
                cpu[(bench, name)] = runs[name]["cpu_seconds"]
        if not runs:
            continue

        figures = []
        for run in runs.values():
            for figure in run["figures"]:
                if figure not in figures:
                    figures.append(figure)
        # signoff sim also exits non-zero on a missed row, which is reported by its row
        for name in names:
            run = runs.get(name)
            if run is None and (bench, name) in LEFT_OUT:
                continue
            if run is None or not run["figures"]:
                failures.append(f"{bench} at {name} did not run to the end")
                continue
            unmeasured = [row for row, verdict in run["verdicts"].items() if verdict == "not measured"]
            for row in unmeasured:
                failures.append(f"row {row} not measured by {bench} at {name}")
            if run["returncode"] != 0 and not unmeasured and "missed" not in run["verdicts"].values():
                failures.append(f"{bench} at {name} exited with {run['returncode']} and no row missed")

        if not figures:
            figures = ["(none)"]
        for figure in figures:
            key = f"{bench}.{figure.split(' (')[0]}"
            row = rows.get(key)
            entries = []
            for name in names:
                run = runs.get(name)
                if run is None:
                    entries.append(LEFT_OUT.get((bench, name), "**NOT RUN**"))
                    continue
                value = run["figures"].get(figure)
                if value is None:
                    entries.append("**no figure**")
                    continue
                verdict = run["verdicts"].get(row["name"]) if row else None
                if row and verdict is None:
                    entries.append(f"**{value} unjudged**")
                    failures.append(f"{bench}.{figure} at {name} has no verdict")
                elif row and verdict != "met" and not row.get("stretch"):
                    entries.append(f"**{value} {verdict.upper()}**")
                    failures.append(f"{bench}.{figure} at {name}: {value} against {limit_text(row)}")
                else:
                    entries.append(value)
            lines.append([bench, figure] + entries + [limit_text(row) if row else ""])

    text = []
    text.append(".. generated by tools/crossed_corners.py from the runs of make crossed, not to be edited")
    text.append("")
    text.append("Crossed corners")
    text.append("===============")
    text.append("")
    text.append(
        f"The block benches of the sign-off configuration are run once at {len(corners)} corners that "
        "lie inside the supply (1.2 V +-5 %) and temperature (-40 to 125 C) ranges but off the three "
        "locked corners. The configuration is ``sweeps/crossed.toml``, which is outside signoff/ and is "
        "not run in CI. Every figure below comes from one ``signoff sim`` run at that corner, on the "
        "blocks as that configuration gives them, with the drawn CTLE's merged extraction.")
    text.append("")
    text.append(".. list-table::")
    text.append("   :header-rows: 1")
    text.append("")
    text.append("   * - corner")
    text.append("     - devices")
    text.append("     - resistors, capacitors, HBT")
    text.append("     - vdd (V)")
    text.append("     - temperature (C)")
    for corner in corners:
        text.append(f"   * - {corner['name']}")
        text.append(f"     - {corner['process']}")
        text.append(f"     - {corner.get('res', '')}")
        text.append(f"     - {corner['vdd']}")
        text.append(f"     - {corner['temp']}")
    text.append("")
    text.append(
        "ss_cold and ff_hot cross temperature and supply with the device corner, and their passives "
        "follow the devices as at the locked ss and ff corners. The other four cross the passives "
        "against the devices, at the supply and temperature of the locked device corner (ss_bcs, "
        "ff_wcs) and at the other temperature end (ss_bcs_cold, ff_wcs_hot at 1.14 V).")
    text.append("")
    text.append(
        "A figure that misses its row, or a bench that did not run to the end, is printed in bold. "
        "The verdicts are those of ``signoff sim`` on the rows copied into the sweep. Figures "
        "without a limit are printed for reference only. The demux bench holds no resistor or "
        "capacitor, so at a passives crossing it would repeat the run of its device corner at that "
        "supply and temperature, and it is not run there.")
    text.append("")
    if dates:
        text.append(f"Made by ``make crossed`` between {min(dates)} and {max(dates)}.")
        text.append("")

    text.append("Results")
    text.append("-------")
    text.append("")
    text.append(".. list-table::")
    text.append("   :header-rows: 1")
    text.append("")
    header = ["bench", "figure"] + names + ["limit"]
    for index, entry in enumerate(header):
        text.append(("   * - " if index == 0 else "     - ") + entry)
    for line in lines:
        for index, entry in enumerate(line):
            text.append(("   * - " if index == 0 else "     - ") + entry)
    text.append("")

    text.append("Misses")
    text.append("------")
    text.append("")
    if failures:
        for failure in failures:
            text.append(f"- {failure}")
    else:
        text.append("Every row was met at every crossed corner.")
    text.append("")

    text.append("CPU time")
    text.append("--------")
    text.append("")
    text.append(".. list-table::")
    text.append("   :header-rows: 1")
    text.append("")
    text.append("   * - bench")
    for name in names:
        text.append(f"     - {name} (s)")
    for bench in benches:
        if not any((bench, name) in cpu for name in names):
            continue
        text.append(f"   * - {bench}")
        for name in names:
            value = cpu.get((bench, name))
            text.append(f"     - {value if value is not None else 'not run'}")
    text.append("")

    document.write_text("\n".join(text))
    return failures


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("benches", nargs="*", help="benches to run, default every block bench")
    parser.add_argument("--table", action="store_true", help="only rewrite the document from saved runs")
    parser.add_argument("--corner", action="append", help="run only this crossed corner, may be repeated")
    parser.add_argument("--jobs", type=int, default=1, help="runs side by side, one ngspice thread each")
    options = parser.parse_args()

    if not os.environ.get("PDK_ROOT"):
        sys.exit("PDK_ROOT is not set")
    if options.jobs < 1:
        sys.exit("--jobs must be at least 1")
    settings = tomllib.loads((ROOT / CONFIG).read_text())
    corners = [corner["name"] for corner in settings["corner"]]
    if options.corner:
        unknown = set(options.corner) - set(corners)
        if unknown:
            sys.exit("no such corner in " + str(CONFIG) + ": " + ", ".join(sorted(unknown)))
        corners = [name for name in corners if name in options.corner]

    benches = options.benches or list(BENCHES)
    unknown = set(benches) - set(BENCHES)
    if unknown:
        sys.exit("no such bench: " + ", ".join(sorted(unknown)))
    if not options.table:
        run_pairs(CONFIG, benches, corners, options.jobs)

    failures = write_document(ROOT / CONFIG, list(BENCHES))
    for failure in failures:
        print("miss:", failure)


if __name__ == "__main__":
    main()
