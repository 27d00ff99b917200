import os
import re
import subprocess
from pathlib import Path

LIBRARY = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

# The start-up file keeps every run on one thread and lets the kit's models
# parse as the sign-off runs do.
START_UP = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset ngbehavior=hsa\n"


class RunFolderError(Exception):
    pass


def prepare(names, cells):
    """The run folder of a command bench, with the ngspice start-up file and the named kit cells.

    names are the environment variables that the bench needs besides
    SIGNOFF_DIR and PDK_ROOT.
    """
    missing = [name for name in ["SIGNOFF_DIR", "PDK_ROOT"] + names if not os.environ.get(name)]
    if missing:
        raise RunFolderError(f"environment has no {', '.join(missing)}")
    folder = Path(os.environ["SIGNOFF_DIR"])
    folder.mkdir(parents=True, exist_ok=True)

    library = Path(os.environ["PDK_ROOT"]) / LIBRARY
    text = library.read_text()
    subcircuits = []
    for cell in cells:
        match = re.search(rf"^\.subckt {cell} .*?^\.ends", text, re.M | re.S)
        if not match:
            raise RunFolderError(f"{library} has no {cell}")
        subcircuits.append(match.group(0))
    (folder / ".spiceinit").write_text(START_UP)
    (folder / "kit_cells.spice").write_text("\n\n".join(subcircuits) + "\n")
    return folder


def simulate(folder, name, deck):
    """Run one deck in the folder; its standard output, or an error on a failed run."""
    (folder / f"{name}.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder,
                            capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    if result.returncode != 0:
        raise RunFolderError(f"{name}: ngspice exited with {result.returncode}; see {folder / name}.log")

    # A failed measure is left to the figures that rest on it.
    for line in log.splitlines():
        if re.search(r"\berror\b", line, re.I) and "measure" not in line.lower():
            raise RunFolderError(f"{name}: {line.strip()}; see {folder / name}.log")
    return result.stdout
