# Finger merge of an extracted block

import argparse
import re
import sys
from collections import defaultdict

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


class NetlistError(Exception):
    pass


def value(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[fpnumkg])?", text.strip().lower())
    if not match:
        raise NetlistError(f"not a number: {text!r}")
    return float(match.group(1)) * SCALE.get(match.group(2) or "", 1.0)


def logical_lines(path):
    try:
        raw = open(path).read().splitlines()
    except OSError as error:
        raise NetlistError(f"{path}: {error.strerror}") from error
    lines = []
    for number, line in enumerate(raw, 1):
        line = line.split(";")[0].rstrip()
        if line.startswith("+"):
            if not lines:
                raise NetlistError(f"{path}:{number}: continuation without a line")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:])
        elif line.strip() and not line.lstrip().startswith("*"):
            lines.append((number, line.strip()))
    return lines


def parse_mos(path, number, line):
    words = line.split()
    params = {}
    nodes = []
    for word in words[1:]:
        if "=" in word:
            key, text = word.split("=", 1)
            params[key.lower()] = text
        else:
            nodes.append(word)
    if len(nodes) != 5 or nodes[4] not in MOS_MODELS:
        return None
    try:
        width = value(params["w"])
        length = value(params["l"])
    except KeyError as error:
        raise NetlistError(f"{path}:{number}: device without {error.args[0]}") from error
    fingers = int(round(value(params.get("ng", "1"))))
    drain, gate, source, bulk, model = nodes
    return {
        "name": words[0], "drain": drain, "gate": gate, "source": source, "bulk": bulk,
        "model": model, "width": width, "length": length, "fingers": fingers,
    }


def key(device):
    finger_width = round(device["width"] / device["fingers"] * 1e9)
    terminals = tuple(sorted((device["drain"], device["source"])))
    return (device["model"], round(device["length"] * 1e9), finger_width, device["gate"], device["bulk"], terminals)


def read_schematic(path, cell):
    devices = []
    inside = False
    for number, line in logical_lines(path):
        head = line.split()[0].lower()
        if head == ".subckt":
            inside = line.split()[1] == cell
        elif head == ".ends":
            inside = False
        elif inside and head.startswith("x"):
            device = parse_mos(path, number, line)
            if device:
                devices.append(device)
    if not devices:
        raise NetlistError(f"{path}: no MOS device in subcircuit {cell}")
    return devices


def reduce(extracted_path, schematic_path, output_path):
    lines = logical_lines(extracted_path)
    header = [line for _, line in lines if line.lower().startswith(".subckt")]
    if len(header) != 1:
        raise NetlistError(f"{extracted_path}: expected one .subckt, found {len(header)}")
    cell = header[0].split()[1]

    # sort the extracted fingers by their nets
    groups = defaultdict(list)
    others = []
    for number, line in lines:
        head = line.split()[0].lower()
        if head in (".subckt", ".ends"):
            continue
        device = parse_mos(extracted_path, number, line) if head.startswith("x") else None
        if device:
            groups[key(device)].append(device)
        else:
            others.append(line)

    # give every schematic device its drawn fingers
    devices = []
    for device in read_schematic(schematic_path, cell):
        group = groups.get(key(device), [])
        fingers = sum(finger["fingers"] for finger in group)
        if fingers < device["fingers"]:
            raise NetlistError(
                f"{extracted_path}: {device['name']} ({device['model']}, ng={device['fingers']}) "
                f"finds {fingers} drawn fingers on its nets")
        taken = 0
        while taken < device["fingers"]:
            taken += group.pop()["fingers"]
        if taken != device["fingers"]:
            raise NetlistError(f"{extracted_path}: {device['name']} takes {taken} fingers, not {device['fingers']}")
        devices.append(device)

    # keep leftover fingers, the dummies, as one device a net pattern
    dummies = []
    for pattern, group in groups.items():
        if group:
            fingers = sum(finger["fingers"] for finger in group)
            first = group[0]
            dummies.append(dict(first, name=f"Xdummy{len(dummies)}", fingers=fingers,
                                width=first["width"] / first["fingers"] * fingers))

    # write the merged netlist with every extracted capacitance
    with open(output_path, "w") as output:
        output.write(f"* {cell}, extracted by Magic, drawn fingers merged into devices by layout/reduce.py\n")
        output.write(header[0] + "\n")
        for device in devices + dummies:
            output.write(
                f"{device['name']} {device['drain']} {device['gate']} {device['source']} {device['bulk']} "
                f"{device['model']} w={device['width'] * 1e6:.6g}u l={device['length'] * 1e6:.6g}u "
                f"ng={device['fingers']} pre_layout=0\n")
        for line in others:
            output.write(line + "\n")
        output.write(".ends\n")
    return len(devices), len(dummies), len(others)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Merge the fingers of an extracted block into the schematic's devices")
    parser.add_argument("extracted")
    parser.add_argument("schematic")
    parser.add_argument("output")
    args = parser.parse_args(argv)
    try:
        devices, dummies, others = reduce(args.extracted, args.schematic, args.output)
    except NetlistError as error:
        print(f"reduce: {error}", file=sys.stderr)
        return 1
    print(f"reduce: {args.output}: {devices} devices, {dummies} dummy groups, {others} other elements")
    return 0


if __name__ == "__main__":
    sys.exit(main())
