"""Batch ngspice runs and the transients of the benches."""

import os
import re
import subprocess
from pathlib import Path

from rerow.spice.waves import MeasureError, read_wrdata

SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"
FAILURE = re.compile(r"\berror\b|singular matrix|timestep too small|no convergence", re.I)


class SimulationError(RuntimeError):
    pass


def ngspice(folder, deck, log, minutes):
    """One batch run in its own folder, on one thread; a missing tool, a time-out or a failed exit fails."""
    (Path(folder) / ".spiceinit").write_text(SPICEINIT)
    environment = {**os.environ, "OMP_NUM_THREADS": "1"}
    try:
        result = subprocess.run(
            ["ngspice", "-b", deck, "-o", log],
            cwd=folder, capture_output=True, text=True, timeout=60 * minutes, env=environment,
        )
    except FileNotFoundError:
        raise SimulationError("ngspice is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise SimulationError(f"ngspice ran past {minutes} minutes on {Path(folder) / deck}") from None
    if result.returncode != 0:
        raise SimulationError(f"ngspice exited {result.returncode} on {Path(folder) / deck}, see {Path(folder) / log}")


def read_log(path):
    """The text of a run's log; an error line in it fails."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise SimulationError(f"{path}: {error.strerror}") from None
    for line in text.splitlines():
        if FAILURE.search(line):
            raise SimulationError(f"{path}: ngspice says: {line.strip()}")
    return text


def tran_line(step, stop):
    """The tran command with its times in full, so the run reaches the stop time checked below."""
    return f"tran {step!r} {stop!r} 0 {step!r}"


def transient(folder, name, title, body, stop, step, probes, minutes=10):
    """Run one transient and return its waveforms; any sign of a failed run raises."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    waves = f"{name}.waves"
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    (folder / waves).unlink(missing_ok=True)
    vectors = " ".join(f"v({probe})" for probe in probes)
    deck.write_text(
        f"* {title}\n{body}\n"
        ".control\n"
        "set wr_singlescale\nset wr_vecnames\noption numdgt=9\n"
        f"{tran_line(step, stop)}\n"
        f"wrdata {waves} {vectors}\n"
        "quit\n.endc\n.end\n"
    )

    ngspice(folder, deck.name, log.name, minutes)
    read_log(log)
    try:
        data = read_wrdata(folder / waves, [f"v({probe})" for probe in probes])
    except MeasureError as error:
        raise SimulationError(str(error)) from None
    if data["time"][-1] < stop * (1 - 1e-6):
        raise SimulationError(f"{deck}: the transient stopped at {data['time'][-1]:.4g} s of {stop:.4g} s")
    return data
