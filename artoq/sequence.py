# ============================================================================
# sequence.py  Modulus stream of the RTL modulator run in Icarus
# ============================================================================

import pathlib
import shutil
import subprocess

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
SOURCES = (ROOT / "rtl" / "modulator.sv", ROOT / "rtl" / "channel_setup.sv",
           ROOT / "rtl" / "synchroniser.sv", ROOT / "benches" / "model" / "modulator_bench.sv")


class SequenceError(RuntimeError):
    """The modulator could not be built or run, or left a short stream."""


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise SequenceError(f"{name} is not on PATH")
    return path


def modulus_stream(folder, w0, mode, cycles):
    """Modulus after each rising feedback edge from the first one running.

    The modulator and its bench are built and run in folder; element k is
    the value after the k-th edge, as artoq.modulator.stream gives it.
    """
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for source in SOURCES:
        if not source.exists():
            raise SequenceError(f"{source} is missing")
    if not 0 <= int(w0) < 1 << 30 or not 0 <= int(mode) < 16 or int(cycles) < 1:
        raise SequenceError(f"word {w0}, mode {mode} or cycles {cycles} out of range")

    image = folder / "modulator.vvp"
    build = subprocess.run([tool("iverilog"), "-g2012", "-s", "modulator_bench", "-o", str(image),
                            *map(str, SOURCES)], cwd=folder, capture_output=True, text=True)
    if build.returncode != 0:
        raise SequenceError(f"iverilog failed:\n{build.stdout}{build.stderr}")

    output = folder / "modulus.txt"
    output.unlink(missing_ok=True)
    run = subprocess.run([tool("vvp"), "-n", str(image), f"+word={int(w0)}", f"+mode={int(mode)}",
                          f"+cycles={int(cycles)}"], cwd=folder, capture_output=True, text=True)
    (folder / "modulator.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise SequenceError(f"vvp failed ({run.returncode}):\n{run.stdout[-2000:]}{run.stderr[-2000:]}")
    if not output.exists():
        raise SequenceError(f"the bench wrote no {output.name}; see {folder / 'modulator.log'}")

    try:
        values = np.loadtxt(output, dtype=np.int64, ndmin=1)
    except ValueError as error:
        raise SequenceError(f"unreadable {output}: {error}") from error
    if values.shape != (int(cycles),):
        raise SequenceError(f"{output} holds {values.size} values, not {cycles}")
    return values
