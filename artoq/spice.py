# ============================================================================
# spice.py  Corner headers and ngspice runs for own benches
# ============================================================================

import os
import pathlib
import subprocess
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
PDK_ROOT = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
COMBINED = PDK_ROOT / "sky130A" / "libs.tech" / "combined"
LIMITS = ROOT / "signoff" / "pll.limits.toml"

RESCAP = {"typ": "typical", "high": "high", "low": "low"}


def corners():
    """Corners of the locked limits, by name."""
    with open(LIMITS, "rb") as handle:
        table = tomllib.load(handle)
    return {corner["name"]: corner for corner in table["corner"]}


def header(corner, temp=None, vdd=None, process=None, res=None, cap=None):
    """Model includes for one corner, in the continuous form (no 12 s .lib call).
    Any of temp, vdd, process, res and cap overrides the corner's own, for a crossing."""
    spec = corners()[corner]
    process = spec["process"] if process is None else process
    res = spec.get("res", "typ") if res is None else res
    cap = spec.get("cap", "typ") if cap is None else cap
    temp = spec["temp"] if temp is None else temp
    vdd = spec["vdd"] if vdd is None else vdd
    nominal = {"typ": "nom"}
    lines = [f"* {corner}"]
    for name in ("MC_MM_SWITCH", "MC_PR_SWITCH"):
        lines.append(f".param {name}=0")
    for name in ("corner_factor", "process_mc_factor", "mismatch_factor"):
        lines.append(f".param {name}=1")
    continuous = COMBINED / "continuous"
    lines += [
        f".include {continuous}/parameters_fet_{process}.spice",
        f".include {continuous}/parameters_res_{nominal.get(res, res)}.spice",
        f".include {continuous}/parameters_cap_{nominal.get(cap, cap)}.spice",
    ]
    for part in ("global", "fet", "bjt", "diodes", "resistors", "capacitors"):
        lines.append(f".include {continuous}/models_{part}.spice")
    rescap = f"res_{RESCAP[res]}__cap_{RESCAP[cap]}"
    lines += [
        f".include {COMBINED}/corners/{process}.spice",
        f".include {COMBINED}/corners/{process}/specialized_cells.spice",
        f".include {COMBINED}/rescap/{rescap}.spice",
        f".include {COMBINED}/rescap/{rescap}__lin.spice",
        f".temp {temp}",
        f".param vdd={vdd}",
    ]
    return "\n".join(lines) + "\n"


def kit_cells():
    """The kit's standard-cell netlist, for decks that use its flip-flops."""
    return PDK_ROOT / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "spice" / "sky130_fd_sc_hd.spice"


def cell_includes(netlist, marker="sky130_fd_sc_hd__dfrtp_1"):
    """Includes for a cell netlist, with the kit's standard cells ahead where it lacks them."""
    lines = [f".include {netlist}"]
    text = pathlib.Path(netlist).read_text().lower()
    if f".subckt {marker}" not in text and str(kit_cells()).lower() not in text:
        lines.insert(0, f".include {kit_cells()}")
    return lines


SPICEINIT = "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\nset norefvalue\n"


def prepare(folder):
    """A run folder with its own .spiceinit: one thread, HSPICE-style parsing."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    return folder


def run(deck, folder, timeout=None):
    """Run one deck in batch mode in its own folder; fail on any ngspice error."""
    folder = prepare(folder)
    path = folder / "run.sp"
    path.write_text(deck)
    result = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, capture_output=True,
                            text=True, timeout=timeout)
    log = result.stdout + result.stderr
    (folder / "run.log").write_text(log)
    failed = [line for line in log.splitlines() if line.lower().startswith("error")]
    if result.returncode != 0 or failed:
        raise RuntimeError(f"ngspice failed in {folder}; see run.log")
    return log
