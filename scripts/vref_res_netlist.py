"""Types out ip/vref_res.spice, the core's matched resistor array, from its unit counts.

Run: python3 scripts/vref_res_netlist.py > ip/vref_res.spice
"""
WIDTH = 5.73  # the kit's widest standard xhigh_po, so that every unit is the same device
MODEL = "sky130_fd_pr__res_xhigh_po"

# R2 of each node: two strings in parallel, each four R2A units over the tap and twelve R2B
# units under it, so the tap sits at 12/16 and the array has four times one string's area
R2_UNIT = 206.3  # with Q1 of nine units VBE sits 57 mV lower and falls about 10% faster: R2 is 12%
# longer than with one unit, which puts the least box TC of the circuit without mismatch at PTAT code 16
R2_STRINGS = 2
R2A_UNITS = 4
R2B_UNITS = 12

R1_UNITS, R1_UNIT = 4, 25.59  # R1's fixed part, node B to the trim chain
R3_UNITS, R3_UNIT = 6, 159.81  # R3's fixed part, 0.581 of R2; with the output trim's segments at their mid code
# (about 24 kohm) VREF sits 0.2% over target at tt, PTAT code 16, the mean of the locked mismatch seeds
# having sat 0.2% under the circuit without mismatch
DUMMIES = 2


def chain(group, first, last, units, length, inner):
    lines, nodes = [], [first] + [f"{inner}{i}" for i in range(1, units)] + [last]
    for i in range(units):
        lines.append(f"x{group}_{len(lines) + 1} {nodes[i]} {nodes[i + 1]} VSS {MODEL} w={WIDTH:g} l={length:g}")
    return lines


def numbered(group, lines):
    """Renumber a group's units 1..n across its strings."""
    out = []
    for index, line in enumerate(lines, 1):
        out.append(f"x{group}_{index} " + line.split(" ", 1)[1])
    return out


def r2(node, tap, suffix):
    upper, lower = [], []
    for string in range(R2_STRINGS):
        upper += chain(f"r2a{suffix}", node, tap, R2A_UNITS, R2_UNIT, f"n2a{suffix}{string}_")
        lower += chain(f"r2b{suffix}", tap, "VSS", R2B_UNITS, R2_UNIT, f"n2b{suffix}{string}_")
    return numbered(f"r2a{suffix}", upper), numbered(f"r2b{suffix}", lower)


def main():
    upper_a, lower_a = r2("VA", "TA", "a")
    upper_b, lower_b = r2("VB", "TB", "b")
    print("* vref_res: R1's fixed part, R2A and R2B of both nodes (two parallel strings each) and R3, "
          f"all {WIDTH:g} um xhigh_po units interdigitated about one centre, dummies at the row ends; "
          "typed out by scripts/vref_res_netlist.py")
    print(".subckt vref_res VA TA VB TB R1E VREF R3E VSS")
    sections = [
        ("R1 fixed part, node B to the trim chain", chain("r1", "VB", "R1E", R1_UNITS, R1_UNIT, "n1_")),
        ("R2 of node A over its tap, two strings", upper_a),
        ("R2 of node A under its tap", lower_a),
        ("R2 of node B over its tap", upper_b),
        ("R2 of node B under its tap", lower_b),
        ("R3, VREF to the output trim's segments at its VSS end", chain("r3", "VREF", "R3E", R3_UNITS, R3_UNIT, "n3_")),
        ("dummies at the row ends", [f"xrdum_{i} VSS VSS VSS {MODEL} w={WIDTH:g} l={R2_UNIT:g}"
                                     for i in range(1, DUMMIES + 1)]),
    ]
    for title, lines in sections:
        print(f"\n* {title}")
        print("\n".join(lines))
    print(".ends vref_res")


if __name__ == "__main__":
    main()
