#!/usr/bin/env python3
import re
import sys


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+") and lines:
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return lines


def strip_control(lines):
    out, inside = [], False
    for line in lines:
        low = line.lower()
        if low.startswith(".control"):
            inside = True
        elif low.startswith(".endc"):
            inside = False
        elif not inside:
            out.append(line)
    return out


def instances(lines, leaves):
    """{instance name: (cell, [nets])} for X lines whose cell is one of the leaves."""
    found = {}
    for line in lines:
        words = [w for w in line.split() if "=" not in w]
        if not words or words[0][0].lower() != "x" or len(words) < 3:
            continue
        cell = words[-1].lower()
        if cell in leaves:
            found[words[0].lower()] = (cell, [w.lower() for w in words[1:-1]])
    return found


def top_subckt(lines, name):
    body, ports, inside = [], None, False
    for line in lines:
        words = line.split()
        if words[0].lower() == ".subckt" and words[1].lower() == name:
            ports, inside = [w.lower() for w in words[2:]], True
        elif inside and words[0].lower() == ".ends":
            return ports, body
        elif inside:
            body.append(line)
    raise SystemExit(f"FAIL: no .subckt {name} in the top file")


def main(argv):
    if len(argv) < 4:
        print(__doc__)
        return 2
    top_path, deck_path, rest = argv[1], argv[2], argv[3:]
    splits, binding = [], []
    while rest:
        word = rest.pop(0)
        if word == "--split" and rest:
            net, _, pair = rest.pop(0).partition("=")
            names = [name.lower() for name in pair.split(",")]
            if len(names) != 2 or not net:
                print(f"FAIL: bad --split {net}={pair}")
                return 1
            splits.append((net.lower(), names))
        else:
            binding.append(word)
    try:
        top_lines = strip_control(logical_lines(open(top_path).read()))
        deck_lines = strip_control(logical_lines(open(deck_path).read()))
    except OSError as error:
        print(f"FAIL: {error}")
        return 1
    ports, body = top_subckt(top_lines, "bhima_buffer")
    leaves = {"bhima_mode", "bhima_bias", "bhima_core", "bhima_divider"}
    want = instances(body, leaves)
    have = instances(deck_lines, leaves)
    if not want:
        print("FAIL: bhima_buffer instantiates no leaf")
        return 1
    if not have:
        print(f"FAIL: {deck_path} instantiates no leaf")
        return 1
    bound = {}
    for item in binding:
        port, _, net = item.partition("=")
        if port.lower() not in ports or not net:
            print(f"FAIL: bad port binding {item!r} (ports: {' '.join(ports)})")
            return 1
        bound[port.lower()] = net.lower()
    if set(bound) != set(ports):
        print(f"FAIL: bind every port of bhima_buffer: {' '.join(ports)}")
        return 1
    # nets that the deck's zero-volt probes join
    parent = {}

    def find(net):
        while parent.get(net, net) != net:
            net = parent[net]
        return net

    for line in deck_lines:
        words = line.split()
        if re.match(r"(?i)v(probe|meter)", words[0]):
            rest = " ".join(words[3:]).lower()
            if re.match(r"(dc\s+)?0(\s|$)", rest):
                parent[find(words[1].lower())] = find(words[2].lower())
    fails = []
    rename = dict(bound)
    for name, (cell, nets) in sorted(want.items()):
        if name not in have:
            fails.append(f"{name} ({cell}) is missing from the deck")
            continue
        dcell, dnets = have[name]
        if dcell != cell or len(dnets) != len(nets):
            fails.append(f"{name} is {dcell} with {len(dnets)} nets in the deck, {cell} with {len(nets)} in bhima_buffer")
            continue
        for position, (net, dnet) in enumerate(zip(nets, dnets)):
            mapped = rename.setdefault(net, dnet)
            if find(mapped) != find(dnet):
                fails.append(f"{name} terminal {position + 1}: bhima_buffer has {net} (= deck {mapped}), the deck has {dnet}")
    for net, names in splits:
        raw = []
        for name in names:
            if name not in want or name not in have:
                fails.append(f"--split names {name}, which is not a leaf instance of both")
                continue
            cell, nets = want[name]
            if net not in nets:
                fails.append(f"--split: {name} has no terminal on {net} in bhima_buffer")
                continue
            raw.append(have[name][1][nets.index(net)])
        if len(raw) == 2 and raw[0] == raw[1]:
            fails.append(f"no probe breaks {net} between {names[0]} and {names[1]}: both sit on {raw[0]}")
    targets = {}
    for net, dnet in rename.items():
        other = targets.setdefault(find(dnet), net)
        if other != net:
            fails.append(f"the deck joins {other} and {net} of bhima_buffer on {dnet}")
    for name in sorted(set(have) - set(want)):
        fails.append(f"the deck has an extra leaf instance {name}")
    if fails:
        for fail in fails:
            print(f"FAIL: {deck_path}: {fail}")
        return 1
    print(f"ok: {deck_path} wires {len(want)} leaves as bhima_buffer does")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
