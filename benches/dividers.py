# ============================================================================
# dividers.py  Dividers' bench at one corner, divide2 frequency sweep
# ============================================================================

import argparse
import concurrent.futures
import pathlib
import re
import resource
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from artoq import spice  # noqa: E402

DECK = ROOT / "benches" / "dividers.sp"
RUNS = pathlib.Path("/tmp/runs/dividers")
BLOCKS = [ROOT / "spice" / "divide2.spice", ROOT / "spice" / "divide16.spice"]

# Sweep steps away from the 2.8 to 3.6 GHz range, in GHz
UPWARD = [3.6, 4.4, 5.2, 6.0, 7.0, 8.0, 9.0, 10.0, 12.0, 14.0, 16.0]
DOWNWARD = [2.8, 2.0, 1.5, 1.0, 0.7, 0.5, 0.3]


def build(corner, fin=None, temp=None, vdd=None):
    """The bench deck with the corner's models, the kit cells and both blocks."""
    title, body = DECK.read_text().split("\n", 1)
    if fin is not None:
        body, found = re.subn(r"^\.param fin\s*=.*$", f".param fin    = {fin:g}", body, flags=re.M)
        if found != 1:
            raise ValueError("no .param fin line in the deck")
    # The transient's own CPU time, for the loop's budget
    body = body.replace("\n.endc", "\nrusage trantime\n.endc")
    includes = [spice.header(corner, temp=temp, vdd=vdd), f".include {spice.kit_cells()}"]
    includes += [f".include {block}" for block in BLOCKS]
    return "\n".join([title, *includes, body])


def figures(log):
    """Figures the deck prints as name = number."""
    found = {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)\s*$", log, re.M)}
    cpu = re.search(r"Transient analysis time\s*=\s*(\S+)", log)
    if cpu:
        found["transient_cpu_s"] = float(cpu.group(1))
    return found


def run(corner, folder, fin=None, temp=None, vdd=None):
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    log = spice.run(build(corner, fin, temp, vdd), folder)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    result = figures(log)
    result["run_cpu_s"] = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
    return result


def counts(result, name, cycles):
    """Whether a printed count of input cycles is exactly the division ratio."""
    return abs(result.get(name, 0) - cycles) < 1e-6


def divides(result, vdd):
    """divide2 divides when its output toggles rail to rail once every two input cycles."""
    return (counts(result, "count_half", 2)
            and result.get("half_low_v", vdd) < 0.1*vdd
            and result.get("half_high_v", 0) > 0.9*vdd)


def walk(corner, steps, folder, temp, vdd):
    """Steps away from the range until divide2 fails. Returns the last step at
    which divide2 divided, and the last one up to which the whole chain did."""
    last = chain = None
    intact = True
    for ghz in steps:
        result = run(corner, folder, ghz*1e9, temp, vdd)
        if not divides(result, vdd):
            break
        last = ghz
        intact = intact and counts(result, "count_fb", 32)
        if intact:
            chain = ghz
    return last, chain


def main():
    parser = argparse.ArgumentParser(description="Dividers' bench at one corner")
    parser.add_argument("corner", choices=sorted(spice.corners()))
    parser.add_argument("--sweep", action="store_true", help="also find divide2's frequency range")
    parser.add_argument("--temp", type=float, help="temperature in C, for crossings")
    parser.add_argument("--vdd", type=float, help="supply in V, for crossings")
    arguments = parser.parse_args()
    corner = arguments.corner
    temp = arguments.temp
    vdd = arguments.vdd if arguments.vdd is not None else spice.corners()[corner]["vdd"]
    folder = RUNS / corner
    if temp is not None or arguments.vdd is not None:
        folder = RUNS / f"{corner}_{temp}_{vdd}"

    result = run(corner, folder, None, temp, vdd)
    stop_ns = result["stop_ns"]
    setting = f"{corner}" + (f", {temp:g} C" if temp is not None else "") + f", {vdd:g} V"
    print(f"corner            {setting} (schematic, benches/dividers.sp, 3.2 GHz drive)")
    print(f"fout/2            {result['half_mhz']:9.2f} MHz  ({result['count_half']:g} input cycles a cycle)")
    print(f"tap               {result['tap_mhz']:9.2f} MHz  ({result['count_tap']:g})")
    print(f"fb                {result['fb_mhz']:9.2f} MHz  ({result['count_fb']:g})")
    print(f"fout/2 duty       {result['duty_half']:9.3f}")
    print(f"fout/2 levels     {result['half_low_v']:9.3f} to {result['half_high_v']:.3f} V")
    print(f"divide2 supply    {result['divide2_ma']:9.3f} mA  (ibias 0.050 mA apart)")
    print(f"divide16 supply   {result['divide16_ma']:9.3f} mA")
    print(f"input capacitance {result['input_ff']:9.1f} fF per side")
    if "transient_cpu_s" in result:
        print(f"transient CPU     {result['transient_cpu_s']/stop_ns:9.3f} s per ns ({stop_ns:.1f} ns)")
    print(f"whole run CPU     {result['run_cpu_s']:9.1f} s")
    good = (counts(result, "count_half", 2) and counts(result, "count_tap", 16)
            and counts(result, "count_fb", 32))
    print("division          " + ("by 2, 16 and 32" if good else "WRONG"))

    if arguments.sweep:
        # Two ngspice runs at once at most: one walks up, one walks down
        with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
            upward = pool.submit(walk, corner, UPWARD, folder / "upward", temp, vdd)
            downward = pool.submit(walk, corner, DOWNWARD, folder / "downward", temp, vdd)
            highest, chain_high = upward.result()
            lowest, chain_low = downward.result()
        print(f"divide2 divides   {lowest} to {highest} GHz input (steps {DOWNWARD[-1]} to {UPWARD[-1]})")
        print(f"whole chain       {chain_low} to {chain_high} GHz input")
    return 0 if good else 1


if __name__ == "__main__":
    sys.exit(main())
