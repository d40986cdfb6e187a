#!/usr/bin/env python3
"""Source and drain junction areas of every transistor, from the kit's geometry.

A diffusion is the fins' width (nfin x 27 nm fin pitch) by 34 nm, the contacted gate
pitch of 54 nm less the 20 nm gate. Its perimeter leaves out the gate edge. A diffusion
between two devices of a stack, which no other device's diffusion or gate and no instance
touches, is counted once: each device carries half of the wider one's.
"""
import argparse
import pathlib
import re
import sys

FIN_PITCH = 27e-9
DIFFUSION = 34e-9
KEYS = ("asej", "adej", "psej", "pdej")
SUPPLIES = {"vdd", "vdd_a", "vdd_d", "vss", "0"}


def area(fins):
    return fins * FIN_PITCH * DIFFUSION


def perimeter(fins):
    return fins * FIN_PITCH + 2 * DIFFUSION


def statements(text):
    joined = re.sub(r"\n\+", " ", text)
    for line in joined.splitlines():
        line = re.split(r"\s;|\s\$", line)[0].strip()
        if line and not line.startswith("*"):
            yield line


def nodes(line):
    return [word for word in line.split() if "=" not in word and word != "params:"]


def fins_of(line):
    found = re.search(r"\bnfin=(\d+)\b", line, re.I)
    if not found:
        raise ValueError(f"no nfin on {line.split()[0]}")
    return int(found.group(1))


def expected(text):
    """Rule values of asej, adej, psej and pdej for each transistor of one subcircuit."""
    body = list(statements(text))
    heads = [line for line in body if line.lower().startswith(".subckt")]
    ports = set(nodes(heads[0])[2:]) if heads else set()
    devices = [line for line in body if line[0] in "nN"]
    gates, diffusions = set(), {}
    for line in devices:
        name, drain, gate, source, _ = nodes(line)[:5]
        gates.add(gate)
        for node in (drain, source):
            diffusions.setdefault(node, []).append(name)
    shared = {}
    fins = {nodes(line)[0]: fins_of(line) for line in devices}
    for node, names in diffusions.items():
        if (len(names) == 2 and names[0] != names[1] and node not in ports | SUPPLIES
                and node not in gates and not any(
                    line[0] in "xX" and node in nodes(line)[1:-1] for line in body)):
            shared[node] = max(fins[names[0]], fins[names[1]])
    values = {}
    for line in devices:
        name, drain, _, source, _ = nodes(line)[:5]
        sides = []
        for node in (source, drain):
            if node in shared:
                sides.append((area(shared[node]) / 2, perimeter(shared[node]) / 2))
            else:
                sides.append((area(fins[name]), perimeter(fins[name])))
        values[name] = {"asej": sides[0][0], "adej": sides[1][0],
                        "psej": sides[0][1], "pdej": sides[1][1]}
    return values


def written(line):
    return {key: float(value) for key, value in
            re.findall(r"\b(asej|adej|psej|pdej)=([0-9.eE+-]+)", line, re.I)}


def check(path):
    """Devices whose four junction values are missing or off the rule by more than 0.5%."""
    text = pathlib.Path(path).read_text()
    rule = expected(text)
    faults = []
    for line in statements(text):
        if line[0] not in "nN":
            continue
        name = nodes(line)[0]
        have = written(line)
        missing = [key for key in KEYS if key not in have]
        if missing:
            faults.append(f"{name}: no {' '.join(missing)}")
            continue
        for key in KEYS:
            if abs(have[key] - rule[name][key]) > 0.005 * rule[name][key]:
                faults.append(f"{name}: {key}={have[key]:.4g}, rule {rule[name][key]:.4g}")
    return faults


def annotate(path):
    """Writes the rule values onto every device line of a netlist, after nfin."""
    text = pathlib.Path(path).read_text()
    rule = expected(text)
    out = []
    for line in text.splitlines():
        if line[:1] in ("n", "N") and line.split()[0] in rule:
            values = rule[line.split()[0]]
            code, sep, comment = line.partition(" ;")
            code = re.sub(r"\s+(asej|adej|psej|pdej)=\S+", "", code, flags=re.I)
            words = " ".join(f"{key}={values[key]:.4g}" for key in KEYS)
            code = re.sub(r"(\bnfin=\d+)", rf"\1 {words}", code, count=1)
            line = code + sep + comment
        out.append(line)
    pathlib.Path(path).write_text("\n".join(out) + "\n")


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("netlists", nargs="+")
    parser.add_argument("--write", action="store_true", help="write the rule values in place")
    args = parser.parse_args()
    bad = 0
    for path in args.netlists:
        if args.write:
            annotate(path)
        for fault in check(path):
            print(f"{path}: {fault}")
            bad += 1
    sys.exit(1 if bad else 0)


if __name__ == "__main__":
    main()
