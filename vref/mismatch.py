"""Mismatch in one group of devices at a time: netlists whose other devices draw no mismatch.

The kit scales every mismatch draw by the parameter mismatch_factor, which ngspice resolves in the
calling subcircuit's scope. A device outside the group is therefore sent through a wrapper
subcircuit that sets mismatch_factor = 0 and passes its sizes on.
"""
import re

KIT_PREFIX = "sky130_fd_pr__"
WRAP_PREFIX = "nomm_"

# (subcircuit, instance name) -> in the group; names are lower case, instance names without the x
GROUPS = {
    "legs": lambda cell, name: cell == "vref_mirror" and re.fullmatch(r"m[pc][abo]\w*|rd[abo]_\d+", name) is not None,
    "taps": lambda cell, name: cell == "vref_res" and name.startswith("r2"),
    "pair": lambda cell, name: cell == "vref_pair",
    "amp": lambda cell, name: cell == "vref_amp",
    "curv": lambda cell, name: cell == "vref_curv",
}


# parts of 'rest', to find which of its devices tilt the curve
REST_PARTS = {
    "rest_bjt": lambda cell, name: cell == "vref_bjt",
    "rest_r1r3": lambda cell, name: cell == "vref_res" and not name.startswith("r2"),
    "rest_trim": lambda cell, name: cell in ("vref_trim", "vref_otrim"),
    "rest_mirror": lambda cell, name: cell == "vref_mirror" and not GROUPS["legs"](cell, name),
}


def in_group(group, cell, name):
    """True if the device belongs to the group; 'rest' is every device of no other group, rest_* a part of it."""
    if group == "rest":
        return not any(test(cell, name) for test in GROUPS.values())
    if group in REST_PARTS:
        return REST_PARTS[group](cell, name)
    if group not in GROUPS:
        raise ValueError(f"unknown group {group!r}: {', '.join(list(GROUPS) + ['rest'] + list(REST_PARTS))}")
    return GROUPS[group](cell, name)


def _params(words):
    return [w for w in words if "=" in w]


def restrict(text, group):
    """The SPICE text with mismatch left only on the group's kit devices; returns (text, devices kept)."""
    out, wrappers, cell, kept = [], {}, None, 0
    for line in text.splitlines():
        words = line.split()
        head = words[0].lower() if words else ""
        if head == ".subckt":
            cell = words[1].lower()
        elif head == ".ends":
            cell = None
        elif cell and head.startswith("x") and not line.lstrip().startswith("*"):
            body = line.split(";", 1)[0].split()
            plain = [w for w in body[1:] if "=" not in w]
            model = plain[-1] if plain else ""
            if model.lower().startswith(KIT_PREFIX):
                if in_group(group, cell, body[0][1:].lower()):
                    kept += 1
                else:
                    names = tuple(sorted(p.split("=", 1)[0].lower() for p in _params(body[1:])))
                    # one name for one model and set of sizes, so that files may repeat a wrapper
                    wrapper = WRAP_PREFIX + model[len(KIT_PREFIX):].lower() + "".join(f"_{n}" for n in names)
                    wrappers.setdefault((model, names), (wrapper, len(plain) - 1))
                    nodes = " ".join(plain[:-1])
                    line = f"{body[0]} {nodes} {wrapper} {' '.join(_params(body[1:]))}".rstrip()
        out.append(line)
    for (model, names), (wrapper, count) in wrappers.items():
        ports = " ".join(f"n{i}" for i in range(count))
        defaults = " ".join(f"{n}=1" for n in names)
        passed = " ".join(f"{n}={{{n}}}" for n in names)
        out += [f".subckt {wrapper} {ports} {defaults} mismatch_factor=0".replace("  ", " "),
                f"x1 {ports} {model} {passed}".rstrip(), f".ends {wrapper}"]
    return "\n".join(out) + "\n", kept
