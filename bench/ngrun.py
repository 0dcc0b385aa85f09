"""Plain decks run by a command bench: the deck with its includes, on the sign-off's models and cells.

A command bench gets the corner's models ($SIGNOFF_HEADER) and the listed cells ($SIGNOFF_NETLIST,
the drawn core as extracted). assemble() puts a plain deck of bench/ on them as a sign-off run
does: an include whose subcircuits the netlist already holds (a listed cell's schematic) is left
out, every other include is taken in, $ROOT becomes the project's folder, and the given
parameters come first. run() runs decks side by side, one ngspice process a deck, and returns
each one's printed figures; any ngspice error, or a figure not printed, is an error."""

import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
FAILED = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b|error:)|simulation\(s\) aborted|interrupted due to error|"
                    r"Timestep too small|no such command|Unable to open input file|singular matrix|"
                    r"measure .* failed|no such vector", re.M | re.I)
SUBCKT = re.compile(r"^\s*\.subckt\s+(\S+)", re.M | re.I)
INCLUDE = re.compile(r"^\s*\.include\s+(\S+)\s*$", re.I)
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)", re.M)


class RunError(Exception):
    pass


def environment(bench):
    """(run folder, the corner's models, the cells) from signoff's environment; without them the
    command was not started by signoff, and it stops."""
    try:
        return Path(os.environ["SIGNOFF_DIR"]), os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    except KeyError as error:
        sys.exit(f"{bench}: {error.args[0]} is not set (run it through signoff)")


def subcircuits(path):
    try:
        return set(name.lower() for name in SUBCKT.findall(Path(path).read_text(errors="replace")))
    except OSError:
        raise RunError(f"{path}: can't be read") from None


def inline(path, listed, seen=()):
    path = Path(path)
    if path in seen:
        raise RunError(f"{path}: includes itself")
    try:
        lines = path.read_text(errors="replace").splitlines()
    except OSError:
        raise RunError(f"{path}: no such deck or include") from None
    out = []
    for line in lines:
        found = INCLUDE.match(line.replace("$ROOT", str(ROOT)))
        if not found:
            out.append(line.replace("$ROOT", str(ROOT)))
            continue
        target = Path(found.group(1))
        target = target if target.is_absolute() else path.parent / target
        own = subcircuits(target)
        if own and own <= listed:
            out.append(f"* {found.group(1)}: its cells come with the sign-off netlist")
            continue
        out += inline(target, listed, seen + (path,))
    return out


def assemble(deck, header, netlist, parameters=None):
    """The deck's text for one run: its title, the models, the cells, the parameters, its body."""
    body = inline(deck, subcircuits(netlist))
    if not body:
        raise RunError(f"{deck}: empty")
    values = [f".param {name}={value}" for name, value in (parameters or {}).items()]
    return "\n".join([body[0], f".include {header}", f".include {netlist}", *values, *body[1:]]) + "\n"


def figures(log, names, where):
    found = dict(FIGURE.findall(log))
    missing = [name for name in names if name not in found]
    if missing:
        raise RunError(f"{where}: printed no {', '.join(missing)}")
    try:
        return {name: float(found[name]) for name in names}
    except ValueError as error:
        raise RunError(f"{where}: a figure is not a number ({error})") from None


def ngspice(path, minutes):
    """Runs the deck at path in its folder and returns the log, kept beside it as NAME.log; any
    error in the log, a non-zero exit or a time-out is a RunError."""
    path = Path(path)
    try:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=path.parent, capture_output=True, text=True,
                              timeout=minutes * 60)
    except FileNotFoundError:
        raise RunError("ngspice is not on the PATH") from None
    except subprocess.TimeoutExpired:
        raise RunError(f"{path.stem}: ngspice ran past {minutes} minutes") from None
    log = done.stdout + done.stderr
    path.with_suffix(".log").write_text(log)
    failed = FAILED.search(log)
    if done.returncode != 0 or failed:
        reason = failed.group(0).strip() if failed else f"exit code {done.returncode}"
        raise RunError(f"{path.stem}: ngspice failed ({reason}); see {path.with_suffix('.log')}")
    return log


def run_one(text, folder, name, names, minutes):
    path = Path(folder) / f"{name}.sp"
    # ngspice lowers the case of a path in a model's string: the project's folder is reached
    # through a link of a lower-case name in the run folder
    link = Path(folder) / "project"
    try:
        link.symlink_to(ROOT)
    except FileExistsError:     # a deck beside it made it first
        pass
    path.write_text(text.replace(f'"{ROOT}/', '"project/'))
    return figures(ngspice(path, minutes), names, path.with_suffix(".log"))


def run(runs, folder, names, minutes=30):
    """{name: deck text} run side by side in the folder; {name: {figure: value}} of the named figures."""
    with ThreadPoolExecutor(max_workers=len(runs)) as pool:
        futures = {name: pool.submit(run_one, text, folder, name, names, minutes) for name, text in runs.items()}
        return {name: future.result() for name, future in futures.items()}
