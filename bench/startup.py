"""Start-up (signoff: command bench `startup`, once a corner).

    python3 bench/startup.py        (signoff sets SIGNOFF_DIR, _HEADER and _NETLIST)

Runs bench/startup.sp once a supply case, side by side, each in a folder of its own: a 10 us
ramp, a 1 ms ramp, and a 10 us ramp with a dip to 2.4 V for 20 us at 300 us; the slow ramp runs
to 1.25 ms, the others to 0.6 ms. Each case is a
whole board on its own supply, as the three boards of one deck were. Their waveforms are put
in the run folder as ramp10u.txt, ramp1m.txt and dip.txt (and *_rest.txt), and the bench's
readers print the figures: rest_drift.py (VINT and X16 after the slow ramp) and settle.py
(settle_us, the slowest case). Any failed run or reader fails the bench."""

import os
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from ngrun import ROOT, RunError, assemble, environment, run_one  # noqa: E402

FLAT = "1.1m"      # a dip time past the slow ramp's end, with vdip = vdd: no dip (past 0.6 ms too)
CASES = {
    "ramp10u": {"ramp": "10u", "tdip": FLAT, "vdip": "{vdd}", "stop": "0.6m"},
    "ramp1m": {"ramp": "1m", "tdip": FLAT, "vdip": "{vdd}", "stop": "1.25m"},
    "dip": {"ramp": "10u", "tdip": "300u", "vdip": "2.4", "stop": "0.6m"},
}
READERS = (["bench/rest_drift.py", "ramp1m_rest.txt"],
           ["bench/settle.py", "ramp10u.txt", "ramp1m.txt", "dip.txt"])


def simulate(folder, header, netlist, minutes=30):
    """Each case's run in folder/CASE; its two waveforms are copied up as CASE.txt, CASE_rest.txt."""
    def one(name):
        place = folder / name
        place.mkdir(exist_ok=True)
        text = assemble(ROOT / "bench" / "startup.sp", header, netlist, CASES[name])
        run_one(text, place, name, (), minutes)
        for made, kept in (("supply.txt", f"{name}.txt"), ("rest.txt", f"{name}_rest.txt")):
            if not (place / made).is_file():
                raise RunError(f"{name}: the run wrote no {made}")
            shutil.copyfile(place / made, folder / kept)
    with ThreadPoolExecutor(max_workers=len(CASES)) as pool:
        for future in [pool.submit(one, name) for name in CASES]:
            future.result()


def read(folder):
    """Runs the readers on the run folder, their lines passed on; the worst exit code."""
    status = 0
    for reader in READERS:
        done = subprocess.run([sys.executable, *reader], cwd=ROOT, capture_output=True, text=True,
                              env={**os.environ, "SIGNOFF_DIR": str(folder)})
        sys.stdout.write(done.stdout)
        sys.stderr.write(done.stderr)
        status = max(status, done.returncode)
    return status


def main():
    folder, header, netlist = environment("startup")
    try:
        simulate(folder, header, netlist)
    except RunError as error:
        sys.exit(f"startup: {error}")
    sys.exit(read(folder))


if __name__ == "__main__":
    main()
