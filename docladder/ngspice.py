import os
import re
import shutil
import subprocess
from pathlib import Path

from docladder.errors import DesignError

TIMEOUT_S = 1800
# a control command that ngspice refuses goes on with the run, so its line counts as an error
REFUSED = re.compile(r"^\s*\w+: too many args")


def models():
    """The kit's combined model library, which loads several times faster than the ngspice one."""
    path = Path(os.environ.get("PDK_ROOT", "/nonexistent"), "sky130A/libs.tech/combined/sky130.lib.spice")
    if not path.is_file():
        raise DesignError(f"no model library at {path}; set PDK_ROOT")
    return path


def check():
    """ngspice and the kit's models, before anything is written."""
    if shutil.which("ngspice") is None:
        raise DesignError("ngspice is not on PATH")
    return models()


def run(folder, deck, digits=10, timeout=TIMEOUT_S, strict=False):
    """ngspice in batch on one deck of its own folder, one thread; the log goes beside the deck.

    Returns standard output. A missing ngspice, a time-out, a non-zero exit, a control command
    that ngspice refused and, when strict, any line that starts with 'error' each raise one
    DesignError line.
    """
    if shutil.which("ngspice") is None:
        raise DesignError("ngspice is not on PATH")
    folder = Path(folder)
    (folder / ".spiceinit").write_text(f"set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\nset numdgt={digits}\n")
    log = folder / (Path(deck).stem + ".out")
    try:
        result = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True,
                                stdin=subprocess.DEVNULL, timeout=timeout,
                                env=dict(os.environ, SPICE_USERINIT_DIR=str(folder.resolve()), OMP_NUM_THREADS="1"))
    except subprocess.TimeoutExpired:
        raise DesignError(f"ngspice took over {timeout} s on {folder / deck}") from None
    except OSError as error:
        raise DesignError(f"ngspice could not be started ({error.strerror})") from None
    log.write_text(result.stdout + result.stderr)
    lines = (result.stdout + result.stderr).splitlines()
    refused = [line for line in lines if REFUSED.match(line)]
    errors = refused + [line for line in lines if line.lower().startswith("error")]
    if result.returncode != 0 or refused or (strict and errors):
        first = errors[0] if errors else f"exit status {result.returncode}"
        raise DesignError(f"ngspice failed on {folder / deck} ({first}); see {log}")
    return result.stdout
