"""Types out ip/vref_bjt.spice, the core's PNP array, from its unit counts.

Run: python3 scripts/vref_bjt_netlist.py > ip/vref_bjt.spice
"""
MODEL = "sky130_fd_pr__pnp_05v5_W3p40L3p40"

# Q1 of nine units and Q2 of 72 keep the 1:8 area ratio (ln 8 of VT in the PTAT term) and put Q1 and
# Q2 into a 9x9 core: each unit draws its own mismatch (is, bf, and xti through is), and ΔVBE's
# sigma falls as sqrt(1/9 + 1/72), a third of one unit against eight. The PNPs' slope error
# (7.1 uV/K sigma with one Q1 unit) has no value at 27 degC that a trim could read.
Q1_UNITS = 9
Q2_UNITS = 72
SIDE = 11  # the core and a ring of one: the test-pin replica and dummies
RING = SIDE * SIDE - Q1_UNITS - Q2_UNITS - 1


def units(group, node, count):
    return [f"x{group}_{i} VSS VSS {node} {MODEL}" for i in range(1, count + 1)]


def main():
    print("* vref_bjt: Q1 of nine units spread through a 9x9 core of Q2's 72, the test-pin replica and "
          f"{RING} dummies in the ring around it; typed out by scripts/vref_bjt_netlist.py")
    print(".subckt vref_bjt EA EB ER VSS")
    sections = [
        ("node A, Q1: nine units spread through the core, their centroid at its centre", units("q1", "EA", Q1_UNITS)),
        ("node B, Q2: the core's other 72 units", units("q2", "EB", Q2_UNITS)),
        ("test-pin replica, one position of the ring: one unit on a leg's current, nine times Q1's "
         "density, so its VBE sits about 57 mV over node A's", [f"xqr VSS VSS ER {MODEL}"]),
        ("the rest of the ring: dummies with every terminal on VSS", units("qd", "VSS", RING)),
    ]
    for title, lines in sections:
        print(f"\n* {title}")
        print("\n".join(lines))
    print(".ends vref_bjt")


if __name__ == "__main__":
    main()
