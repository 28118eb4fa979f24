"""Run ngspice decks for the command benches and read what they print."""

import os
import re
import resource
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
OSDI = ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]


# Matrix solver of the lane, clock_lane and delay_change decks, thousands of equations. KLU took 9 to
# 13 % less CPU than ngspice's default Sparse 1.3 on 30 ns of the lane at tt, for the same time points
# (2026-12-21). The clock_delay decks keep Sparse 1.3, because with KLU the operating point of the
# clock_delay cell run failed at ss and -40 C.
LARGE_DECK_SOLVER = "klu"


class SimulationError(RuntimeError):
    pass


_cpu_seconds = 0.0


def cpu_seconds():
    """CPU time of every ngspice run made so far by this process."""
    return _cpu_seconds


def process_cpu_seconds():
    """CPU time of this process and of every child it waited for, ngspice and Icarus included."""
    return sum(usage.ru_utime + usage.ru_stime for usage in
               (resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)))


def environment():
    """Corner and file names that signoff hands a command bench."""
    names = {
        "header": "SIGNOFF_HEADER",
        "netlist": "SIGNOFF_NETLIST",
        "folder": "SIGNOFF_DIR",
        "corner": "SIGNOFF_CORNER",
        "vdd": "SIGNOFF_VDD",
        "temp": "SIGNOFF_TEMP",
    }
    missing = [key for key in names.values() if not os.environ.get(key)]
    if missing:
        raise SimulationError("not run under signoff: " + ", ".join(missing) + " unset")
    found = {name: os.environ[key] for name, key in names.items()}
    for name in ("header", "netlist"):
        path = Path(found[name])
        if not path.is_file() or path.stat().st_size == 0:
            raise SimulationError(f"{name} file {path} is missing or empty")
    found["vdd"] = float(found["vdd"])
    found["temp"] = float(found["temp"])
    return found


def kit_root():
    """The folder that holds ihp-sg13g2; an unset PDK_ROOT fails."""
    if not os.environ.get("PDK_ROOT"):
        raise SimulationError("PDK_ROOT is not set")
    return Path(os.environ["PDK_ROOT"])


def spiceinit(folder):
    kit = kit_root() / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"]
    lines += [f"osdi {kit / name}" for name in OSDI]
    (Path(folder) / ".spiceinit").write_text("\n".join(lines) + "\n")


def run(deck_text, folder, name="run", timeout_s=3600):
    """Write and run one deck in folder with one thread; return the log text.

    A non-zero exit, an ngspice error line or a missing log fails.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    spiceinit(folder)
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(deck_text)
    env = dict(os.environ, OMP_NUM_THREADS="1")
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=env,
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, timeout=timeout_s)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    global _cpu_seconds
    _cpu_seconds += (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    log.write_text(result.stdout)
    errors = [line for line in result.stdout.splitlines()
              if re.match(r"\s*(error|fatal)\b", line, re.I) or "simulation(s) aborted" in line
              or "doAnalyses: TRAN:  Timestep too small" in line]
    if result.returncode != 0 or errors:
        detail = "; ".join(errors[:3]) or f"exit {result.returncode}"
        raise SimulationError(f"ngspice failed on {deck}: {detail}")
    return result.stdout


def values(log_text, names):
    """Read 'name = number' lines for every wanted name; a missing or garbled one fails."""
    found = {}
    for line in log_text.splitlines():
        match = re.match(r"\s*(\w+)\s*=\s*(\S+)", line)
        if match and match[1].lower() in names:
            try:
                found[match[1].lower()] = float(match[2])
            except ValueError as error:
                raise SimulationError(f"garbled value for {match[1]}: {match[2]}") from error
    missing = [name for name in names if name not in found]
    if missing:
        raise SimulationError("no value printed for " + ", ".join(missing))
    return found


def check_netlist(path, ports):
    """Each named cell defined with exactly its ports; returns whether stdcells are used but not defined."""
    text = Path(path).read_text(errors="replace").replace("\n+", " ")
    found = {}
    for name, words in re.findall(r"(?im)^\s*\.subckt\s+(\S+)\s+([^\n]*)", text):
        words = " ".join(word for word in words.split() if "=" not in word and word.lower() != "params:")
        found.setdefault(name.lower(), words.lower())
    for cell, wanted in ports.items():
        if cell not in found:
            raise SimulationError(f"{path} defines no {cell}")
        if found[cell] != wanted:
            raise SimulationError(f"{path} defines {cell} with ports '{found[cell]}', not '{wanted}'")
    uses_stdcells = re.search(r"(?im)^\s*x\S*\s.*\bsg13g2_\w+\s*$", text)
    has_stdcells = "sg13g2_stdcell.spice" in text or re.search(r"(?im)^\s*\.subckt\s+sg13g2_", text)
    return bool(uses_stdcells and not has_stdcells)
