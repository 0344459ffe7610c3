import argparse
import re
import sys

# Magic writes a multi-finger MOS as one device a finger. Parallel fingers of
# one size go back into devices of --fingers each, so the simulator sees the
# drawn groups (960 one-finger devices stall ngspice's operating point).

parser = argparse.ArgumentParser()
parser.add_argument("extracted")
parser.add_argument("merged")
parser.add_argument("--fingers", type=int, default=120)
parser.add_argument("--schematic", help="take the port order from this subcircuit")
args = parser.parse_args()

order = None
if args.schematic:
    for line in open(args.schematic):
        if line.lower().startswith(".subckt"):
            order = line.split()[2:]
            break

mos = re.compile(r"^X\S+ (\S+) (\S+) (\S+) (\S+) (sg13_\w+mos) .*\bw=([\d.]+)u l=([\d.]+)u")
groups = {}
kept = []
for line in open(args.extracted):
    if order and line.lower().startswith(".subckt"):
        name, ports = line.split()[1], line.split()[2:]
        if sorted(ports) != sorted(order):
            sys.exit(f"ports {ports} are not the schematic's {order}")
        line = " ".join([".subckt", name] + order) + "\n"
    match = mos.match(line)
    if not match:
        kept.append(line)
        continue
    drain, gate, source, bulk, model, width, length = match.groups()
    key = (tuple(sorted((drain, source))), gate, bulk, model, width, length)
    groups.setdefault(key, []).append(line)

devices = []
groups_written = 0
for (ends, gate, bulk, model, width, length), lines in sorted(groups.items()):
    count = len(lines)
    if count < args.fingers:
        devices.extend(lines)
        continue
    if count % args.fingers:
        sys.exit(f"{count} fingers of {model} on {ends} are no multiple of {args.fingers}")
    total = float(width) * args.fingers
    for index in range(count // args.fingers):
        devices.append(f"XM{groups_written} {ends[0]} {gate} {ends[1]} {bulk} {model} "
                       f"w={total:g}u l={length}u ng={args.fingers}\n")
        groups_written += 1

# a net that touches only wiring capacitance (a scrap of poly at a resistor end)
# leaves the matrix singular, so it gets a 1e15 ohm path to ground
ports = set(order or [])
terminals = set()
for line in kept + devices:
    fields = line.split()
    if line.lower().startswith(".subckt"):
        ports.update(fields[2:])
    elif line.startswith("X"):
        terminals.update(field for field in fields[1:] if "=" not in field)
wired = set()
for line in kept:
    if line.startswith("C"):
        wired.update(line.split()[1:3])
floating = sorted(wired - terminals - ports - {"0"})
leaks = [f"Rfloat{index} {net} 0 1e15\n" for index, net in enumerate(floating)]

end = next(i for i, line in enumerate(kept) if line.startswith(".ends"))
with open(args.merged, "w") as out:
    out.writelines(kept[:end] + devices + leaks + kept[end:])
