# Sums the extracted wiring capacitance on each net of a block, to ground and to other nets.
#   python3 layout/capacitance.py build/extracted/BLOCK.spice [NET ...] [NET:NET ...]
# NET:NET prints the coupling between the two nets alone.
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
    sys.exit(f"capacitance: no capacitor in {path}")
nets = [net for net in wanted if ":" not in net]
pairs = [tuple(pair.split(":")) for pair in wanted if ":" in pair]
missing = [net for net in nets + [n for pair in pairs for n in pair] if net not in total]
if missing:
    sys.exit(f"capacitance: no capacitor on {', '.join(missing)} in {path}")
if nets or not pairs:
    print(f"{'net':8} {'fF':>8}  largest part")
    for net in nets or [net for net, _ in total.most_common(20)]:
        other, part = coupled[net].most_common(1)[0]
        print(f"{net:8} {total[net] * 1e15:8.1f}  {part * 1e15:.1f} to {other}")
for a, b in pairs:
    print(f"{a} to {b}: {coupled[a][b] * 1e15:.2f} fF")
print(f"all wiring: {sum(total.values()) / 2 * 1e15:.0f} fF in {count} capacitors")
