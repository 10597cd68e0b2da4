"""Wiring capacitance of each port net in an extracted netlist, as signoff extract writes it.

    python3 layout/netcap.py build/extracted/bvd_core.spice

Prints, for each net, its capacitance to GND and to the other nets, then the largest couplings.
"""

import re
import sys
from collections import Counter


def main(path):
    to_ground, total, pairs = Counter(), Counter(), Counter()
    for line in open(path):
        match = re.match(r"^C\S*\s+(\S+)\s+(\S+)\s+(\S+)", line)
        if not match:
            continue
        a, b, value = match[1], match[2], float(match[3]) * 1e15
        total[a] += value
        total[b] += value
        if "GND" in (a, b):
            to_ground[b if a == "GND" else a] += value
        else:
            pairs[tuple(sorted((a, b)))] += value
    print(f"{'net':10} {'to GND':>8} {'to nets':>8} {'total':>8}  (fF)")
    for net in sorted(total):
        if net != "GND" and not net.startswith("net_"):
            print(f"{net:10} {to_ground[net]:8.2f} {total[net] - to_ground[net]:8.2f} {total[net]:8.2f}")
    print(f"all capacitors: {sum(total.values()) / 2:.1f} fF")
    print("largest couplings:")
    for (a, b), value in pairs.most_common(8):
        print(f"  {a} - {b}: {value:.2f} fF")


if __name__ == "__main__":
    main(sys.argv[1])
