import os
import subprocess
from pathlib import Path


class BenchError(Exception):
    pass


KIT = "ihp-sg13g2"


def kit():
    root = os.environ.get("PDK_ROOT", "")
    if not root:
        raise BenchError(f"PDK_ROOT is not set, so the {KIT} kit cannot be found")
    path = Path(root) / KIT
    if not path.is_dir():
        raise BenchError(f"PDK_ROOT is {root}, which holds no {KIT} folder")
    return path


def kit_file(relative):
    path = kit() / relative
    if not path.is_file():
        raise BenchError(f"kit file not found under PDK_ROOT: {path}")
    return path


def models():
    try:
        return kit_file("libs.tech/ngspice/models/cornerMOSlv.lib")
    except BenchError as error:
        raise BenchError(f"model library not found: {error}") from error


def spiceinit():
    lines = []
    for name in ("psp103.osdi", "psp103_nqs.osdi"):
        try:
            path = kit_file(f"libs.tech/ngspice/osdi/{name}")
        except BenchError as error:
            raise BenchError(f"OSDI model not found: {error}") from error
        lines.append(f"osdi '{path}'")
    return "\n".join(lines) + "\n"


# Benches call this before anything else, so a wrong PDK_ROOT stops the run
# before a netlist is read or a run folder is made.
def check_kit():
    models()
    spiceinit()


def simulate(folder, deck, text):
    """Runs one deck in its own folder and returns the log; a failed run is an error."""
    place = folder / deck
    place.mkdir(parents=True, exist_ok=True)
    (place / ".spiceinit").write_text(spiceinit())
    (place / "deck.cir").write_text(text)
    try:
        done = subprocess.run(["ngspice", "-b", "deck.cir"], cwd=place,
                              stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    except OSError as error:
        raise BenchError(f"{deck}: ngspice did not start: {error}") from error
    (place / "ngspice.log").write_text(done.stdout)
    if done.returncode != 0:
        raise BenchError(f"{deck}: ngspice exited with {done.returncode}")
    return done.stdout
