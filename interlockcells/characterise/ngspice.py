import os
import re
import shutil
import subprocess
from pathlib import Path

# sky130 model cards need the HSPICE compatibility mode, as in signoff's own runs
SPICE_INIT = ("set num_threads=1", "set ngbehavior=hsa", "set ng_nomodcheck")

ERROR = re.compile(
    r"^\s*(error|fatal)\b|\berror:|failed!|interrupted|aborted|timestep too small|singular matrix"
    r"|no such (vector|variable)|checkvalid|unable to open|cannot open|could not find a valid"
    r"|is not a valid .* line|undefined parameter",
    re.I,
)


class SpiceError(RuntimeError):
    """An ngspice run that did not finish cleanly."""


def error_line(text: str) -> tuple[int, str] | None:
    """First line that reports an error, with its number."""
    for number, line in enumerate(text.splitlines(), start=1):
        if ERROR.search(line):
            return number, line.strip()
    return None


def run(deck: Path) -> tuple[str, str]:
    """Run ngspice in batch mode in the deck's folder; return its output and error text."""
    if shutil.which("ngspice") is None:
        raise SpiceError("ngspice is not on PATH")
    folder = deck.parent
    (folder / ".spiceinit").write_text("\n".join(SPICE_INIT) + "\n")
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder))
    log, errors = folder / "run.log", folder / "run.err"
    with log.open("w") as output, errors.open("w") as error_output:
        done = subprocess.run(
            ["ngspice", "-b", deck.name],
            cwd=folder,
            env=environment,
            stdout=output,
            stderr=error_output,
            stdin=subprocess.DEVNULL,
        )
    if done.returncode != 0:
        raise SpiceError(f"{deck}: ngspice exited with {done.returncode}; see {log}")
    return log.read_text(errors="replace"), errors.read_text(errors="replace")
