"""Corner settings and ngspice runs for the command benches."""

import dataclasses
import os
import pathlib
import re
import subprocess
import tempfile

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent

CPU_LINE = "ngspice_cpu_seconds"

FAILURE = re.compile(r"(?im)^.*(error|fatal|aborted|timestep too small|singular matrix|no convergence|"
                     r"could not find|unknown subckt|failed).*$")


class SimulationError(RuntimeError):
    pass


@dataclasses.dataclass
class Corner:
    name: str
    vdd: float
    vddq: float
    temp: float
    header: pathlib.Path
    netlist: pathlib.Path
    folder: pathlib.Path
    seed: str


def corner():
    """The corner that signoff hands to a command bench through its environment."""
    names = ["SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_VDDQ", "SIGNOFF_TEMP", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise SimulationError(f"{', '.join(missing)} not set: run this bench through signoff sim or signoff run")
    return Corner(os.environ["SIGNOFF_CORNER"], float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_VDDQ"]),
                  float(os.environ["SIGNOFF_TEMP"]), pathlib.Path(os.environ["SIGNOFF_HEADER"]),
                  pathlib.Path(os.environ["SIGNOFF_NETLIST"]), pathlib.Path(os.environ["SIGNOFF_DIR"]),
                  os.environ.get("SIGNOFF_SEED", ""))


def include(*parts):
    """.include lines for project files given relative to the root."""
    return "\n".join(f".include {ROOT / part}" for part in parts)


def run(where, name, body, netlist=None):
    """Run one ngspice deck in batch mode and return its log.

    body holds the circuit and a .control block. The corner's header and the leaf netlist come first,
    and the control block starts with one thread, so that runs stay repeatable.
    """
    if ".control" not in body:
        raise SimulationError(f"deck {name} has no .control block")
    body = body.replace(".control", ".control\nset num_threads=1", 1)
    deck = f"* {name}\n.include {where.header}\n.include {netlist or where.netlist}\n{body}\n.end\n"
    path = where.folder / f"{name}.sp"
    path.write_text(deck)
    log = where.folder / f"{name}.log"
    code, text, seconds = _ngspice(path, where.folder)
    text += f"{CPU_LINE} = {seconds:.3f}\n"
    log.write_text(text)
    bad = failures(text)
    if code != 0 or bad:
        first = bad[0] if bad else f"exit {code}"
        raise SimulationError(f"ngspice failed on {name} ({first.strip()}); see {log}")
    return text


def failures(text):
    """Whole lines of an ngspice log that report a failure, warnings and figure names left out."""
    return [match[0] for match in FAILURE.finditer(text) if not _harmless(match[0])]


def _ngspice(path, folder, command=("ngspice", "-b")):
    """Exit status, output and CPU seconds (user and system) of one ngspice run.

    The seconds come from the child's own rusage, because ngspice's analysis time is wall-clock time
    and a loaded machine inflates it.
    """
    with tempfile.TemporaryFile(mode="w+") as out, tempfile.TemporaryFile(mode="w+") as err:
        child = subprocess.Popen([*command, path.name], cwd=folder, stdout=out, stderr=err, text=True)
        _, status, usage = os.wait4(child.pid, 0)
        child.returncode = os.waitstatus_to_exitcode(status)
        out.seek(0)
        err.seek(0)
        return child.returncode, out.read() + err.read(), usage.ru_utime + usage.ru_stime


def _harmless(line):
    return bool(re.search(r"(?i)(reltol|warning|note:|error\s*=|_error|error_|errors_)", line))


def measures(text, names):
    """Values of .meas or print lines 'name = value' in a log; a missing or failed one raises."""
    found = {}
    for name in names:
        match = re.search(rf"(?im)^[ \t]*{re.escape(name)}[ \t]*=[ \t]*([-+0-9.eE]+)", text)
        if not match:
            raise SimulationError(f"measure {name} missing or failed")
        found[name] = float(match[1])
    return found


def wrdata(path, columns):
    """Read an ngspice wrdata file of `columns` vectors that share one time axis; returns time and a list of arrays."""
    path = pathlib.Path(path)
    if not path.exists():
        raise SimulationError(f"{path} was not written")
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 2 * columns or len(data) < 2:
        raise SimulationError(f"{path} has {data.shape[1]} columns, expected {2 * columns}")
    return data[:, 0], [data[:, 2 * index + 1] for index in range(columns)]
