"""ngspice runs for command benches, on the models and cells that signoff hands over."""

import os
import re
import subprocess
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
ERROR = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|no such vector|"
                   r"unable to open|undefined parameter|could not find a valid modelname", re.I | re.M)


class SimulationError(Exception):
    pass


def environment_file(name):
    value = os.environ.get(name)
    if not value or not Path(value).is_file():
        raise SimulationError(f"${name} is not set to a file: run this through signoff")
    return Path(value)


def work_folder():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "scratch")
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def header(temp=None, vdd=None):
    """signoff's model header, with the temperature and supply moved where a bench asks."""
    text = environment_file("SIGNOFF_HEADER").read_text()
    if temp is not None:
        text, count = re.subn(r"(?m)^\.temp .*$", f".temp {temp}", text)
        if count != 1:
            raise SimulationError("the model header has no single .temp line to move")
    if vdd is not None:
        text, count = re.subn(r"(?m)^\.param vdd=.*$", f".param vdd={vdd}", text)
        if count != 1:
            raise SimulationError("the model header has no single vdd parameter to move")
    return text


def subcircuits(text):
    return {name.lower() for name in re.findall(r"(?im)^\s*\.subckt\s+(\S+)", text)}


def deck(title, body, parents=(), temp=None, vdd=None):
    """A parent whose subcircuits signoff already hands over, such as a drawn and extracted block, is left out."""
    netlist = environment_file("SIGNOFF_NETLIST")
    supplied = subcircuits(netlist.read_text())
    lines = [f"* {title}", header(temp, vdd), f'.include "{netlist}"']
    for parent in parents:
        text = (ROOT / parent).read_text()
        names = subcircuits(text)
        if names and names <= supplied:
            continue
        lines.append(re.sub(r"\$ROOT\b", str(ROOT), text))
    return "\n".join(lines + [body, ".end", ""])


def _local_models(text, folder):
    """ngspice lowers the case of sim_args, so each co-simulation file is linked into the run folder."""

    def link(match):
        target = Path(match[2])
        if not target.is_file():
            raise SimulationError(f"{target} is not built: run make first")
        place = folder / target.name
        place.unlink(missing_ok=True)
        place.symlink_to(target)
        return f"{match[1]}./{target.name}"

    return re.sub(r'(?im)^(\.model\b.*\bsim_args\s*=\s*\[\s*")([^"]+)', link, text)


def run(name, text):
    """Run one deck in its own folder and return the log. Any ngspice error raises.

    No time limit is set here: a run's wall time depends on the machine's load, and the bench's own
    time-out in the signoff configuration ends a run that hangs.
    """
    folder = work_folder() / name
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.sp"
    path.write_text(_local_models(text, folder))
    log_path = folder / f"{name}.log"
    with open(log_path, "w") as stream:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, stdout=stream, stderr=subprocess.STDOUT)
    log = log_path.read_text(errors="replace")
    found = ERROR.search(log)
    if done.returncode or found:
        reason = found.group(0).strip() if found else f"exit code {done.returncode}"
        raise SimulationError(f"{name}: ngspice failed ({reason}); see {log_path}")
    return log


def side_by_side():
    """How many ngspice runs a bench starts side by side: IMPCDC_JOBS, or 1."""
    try:
        return max(1, int(os.environ.get("IMPCDC_JOBS", "1")))
    except ValueError:
        raise SimulationError(f"IMPCDC_JOBS must be a whole number, not {os.environ['IMPCDC_JOBS']!r}") from None


def other_runs():
    """ngspice processes running on the machine that this bench did not start."""
    count = 0
    for entry in os.listdir("/proc"):
        if entry.isdigit():
            try:
                with open(f"/proc/{entry}/stat") as stream:
                    stat = stream.read()
            except OSError:
                continue
            name, rest = stat[stat.find("(") + 1:stat.rfind(")")], stat[stat.rfind(")") + 2:].split()
            count += name == "ngspice" and int(rest[1]) != os.getpid()
    return count


def run_all(jobs, workers=None):
    """Run (name, text) decks, one at a time unless workers or IMPCDC_JOBS allow more side by side.

    signoff hands each command bench one core and runs as many benches as it has cores. A bench
    always has one run going, and starts another beside it only while fewer ngspice runs than cores
    are running on the machine, so that the machine is not loaded past its cores (a CI run with more
    runs than cores took more CPU time, design notes). Runs by hand outside signoff can set
    IMPCDC_JOBS.
    """
    workers = max(1, workers or side_by_side())
    if workers == 1:
        return [run(*job) for job in jobs]
    cores = os.cpu_count() or 1
    lock = threading.Lock()
    going = [0]

    def start(job):
        # A run beside the first waits a few seconds before it looks, so that the runs of benches
        # that signoff started at the same moment are already counted.
        looked = False
        while True:
            with lock:
                if going[0] == 0 or looked and other_runs() + going[0] < cores:
                    going[0] += 1
                    break
            time.sleep(1 if looked else 5)
            looked = True
        try:
            return run(*job)
        finally:
            with lock:
                going[0] -= 1

    with ThreadPoolExecutor(workers) as pool:
        return list(pool.map(start, jobs))


def values(log):
    """'name = number' lines of a log, last value of each name."""
    found = {}
    for name, number in re.findall(r"(?m)^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$", log):
        found[name.lower()] = float(number)
    return found
