# ============================================================================
# domains.py  Flops that cross from one clock port to another
# ============================================================================

import json
import pathlib
import shutil
import subprocess
import tempfile


class DomainError(RuntimeError):
    """Yosys could not read the logic, or its netlist was not understood."""


# Cells that hold state with no clock port, which the trace would take for logic
STATEFUL = ("$mem", "$mem_v2", "$memrd", "$memrd_v2", "$memwr", "$memwr_v2", "$dlatch", "$adlatch",
            "$sr", "$dlatchsr")


def netlist(sources, top):
    """The flattened netlist after proc, as Yosys's JSON."""
    if shutil.which("yosys") is None:
        raise DomainError("yosys is not on PATH")
    with tempfile.TemporaryDirectory(prefix="domains-") as folder:
        path = pathlib.Path(folder) / "netlist.json"
        files = " ".join(str(source) for source in sources)
        script = (f"read_slang {files} --top {top}; hierarchy -check -top {top}; proc; flatten; memory; "
                  f"opt_clean; write_json {path}")
        result = subprocess.run(["yosys", "-q", "-p", script], capture_output=True, text=True)
        if result.returncode != 0 or not path.exists():
            raise DomainError(f"yosys failed:\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
        with open(path) as handle:
            design = json.load(handle)
    if top not in design.get("modules", {}):
        raise DomainError(f"no module {top} in Yosys's netlist")
    return design["modules"][top]


def crossings(sources, top, launch, capture):
    """(signal, capture edge) for each flop clocked by port launch whose output
    reaches, through logic alone, the data or enable of a flop clocked by port
    capture; the edge is 'rising' or 'falling', and a signal is named as the
    simulator's hierarchy names it, dots between levels."""
    module = netlist(sources, top)
    ports = module["ports"]
    for name in (launch, capture):
        if name not in ports or len(ports[name]["bits"]) != 1:
            raise DomainError(f"{top} has no one-bit port {name}")
    clocks = {ports[launch]["bits"][0]: launch, ports[capture]["bits"][0]: capture}

    # Drivers of each bit; flops by their clock bit and polarity
    drivers = {}
    flops = {}
    for name, cell in module["cells"].items():
        kind = cell["type"]
        if kind in STATEFUL:
            raise DomainError(f"cell {name} of type {kind} is not handled")
        outputs = [port for port, direction in cell["port_directions"].items() if direction == "output"]
        for port in outputs:
            for bit in cell["connections"][port]:
                drivers[bit] = name
        if "CLK" in cell["connections"]:
            clock = cell["connections"]["CLK"][0]
            rising = int(str(cell["parameters"].get("CLK_POLARITY", "1")), 2) == 1
            flops[name] = (clocks.get(clock), rising)

    def sources_of(bits):
        """Launch-clocked flops behind some bits, through logic alone."""
        found, seen, stack = set(), set(), list(bits)
        while stack:
            bit = stack.pop()
            if bit in seen or bit not in drivers:
                continue
            seen.add(bit)
            cell = drivers[bit]
            if cell in flops:
                if flops[cell][0] == launch:
                    found.add(cell)
                continue
            connections = module["cells"][cell]["connections"]
            for port, direction in module["cells"][cell]["port_directions"].items():
                if direction == "input":
                    stack.extend(connections[port])
        return found

    # Flops that capture on the capture port, and what launch-clocked flops they read
    crossing = {}
    for name, (clock, rising) in flops.items():
        if clock != capture:
            continue
        connections = module["cells"][name]["connections"]
        data = connections.get("D", []) + connections.get("EN", [])
        for source in sources_of(data):
            crossing.setdefault(source, set()).add("rising" if rising else "falling")

    # Each source flop by the name of the signal its output drives
    names = {}
    for name, net in module["netnames"].items():
        if net.get("hide_name"):
            continue
        for bit in net["bits"]:
            names.setdefault(bit, name)
    result = []
    for source, edges in sorted(crossing.items()):
        bits = module["cells"][source]["connections"]["Q"]
        signal = names.get(bits[0])
        if signal is None:
            raise DomainError(f"flop {source} drives no named signal")
        for edge in sorted(edges):
            result.append((signal, edge))
    return sorted(set(result))
