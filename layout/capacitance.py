# Sums the extracted wiring capacitance on each net of the core, to ground and to other nets.
#   python3 layout/capacitance.py build/extracted/ota_core.spice [NET ...]
import collections
import sys

path, wanted = sys.argv[1], sys.argv[2:]
total, coupled = collections.Counter(), collections.defaultdict(collections.Counter)
count = 0
for line in open(path):
    if not line[:1].upper() == "C":
        continue
    name, a, b, value = line.split()[:4]
    farads = float(value)
    total[a] += farads
    total[b] += farads
    coupled[a][b] += farads
    coupled[b][a] += farads
    count += 1
if not count:
    sys.exit(f"wiring: no capacitor in {path}")
missing = [net for net in wanted if net not in total]
if missing:
    sys.exit(f"wiring: no capacitor on {', '.join(missing)} in {path}")
print(f"{'net':8} {'fF':>8}  largest part")
for net in wanted or [net for net, _ in total.most_common(20)]:
    other, part = coupled[net].most_common(1)[0]
    print(f"{net:8} {total[net] * 1e15:8.1f}  {part * 1e15:.1f} to {other}")
print(f"all wiring: {sum(total.values()) / 2 * 1e15:.0f} fF in {count} capacitors")
