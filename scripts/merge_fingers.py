#!/usr/bin/env python3
"""Merge the fingers of each extracted MOS into one multi-finger device.

Magic extracts every finger of a drawn multi-finger MOS as a device of its own, which more than
doubles the PSP instances that ngspice evaluates. Fingers with the same model, gate, bulk, length
and finger width between the same two nets become one device with ng fingers, the summed width and
the summed junction areas and perimeters of each net. Every other line is kept as it is.
"""
import argparse
import sys
from pathlib import Path

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
JUNCTION = {"drain": ("ad", "pd"), "source": ("as", "ps")}
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


class NetlistError(Exception):
    pass


def number(text):
    text = text.strip().lower()
    if text and text[-1] in SCALE:
        return float(text[:-1]) * SCALE[text[-1]]
    return float(text)


def parse_mos(line, line_number):
    words = line.split()
    if len(words) < 6:
        raise NetlistError(f"line {line_number}: a MOS needs four nets and a model: {line}")
    name, drain, gate, source, bulk, model = words[:6]
    params = {}
    for word in words[6:]:
        key, equals, value = word.partition("=")
        if not equals or not value:
            raise NetlistError(f"line {line_number}: not a parameter: {word}")
        params[key.lower()] = value
    for key in ("w", "l", "ad", "as", "pd", "ps"):
        if key not in params:
            raise NetlistError(f"line {line_number}: {name} has no {key}")
    try:
        values = {key: number(value) for key, value in params.items() if key != "pre_layout"}
    except ValueError as error:
        raise NetlistError(f"line {line_number}: {error}") from None
    fingers = int(round(values.get("ng", 1)))
    return {"name": name, "drain": drain, "gate": gate, "source": source, "bulk": bulk,
            "model": model, "values": values, "fingers": fingers,
            "pre_layout": params.get("pre_layout")}


def group_key(device):
    values = device["values"]
    finger_width = round(values["w"] / device["fingers"] * 1e9)
    return (device["model"], device["gate"], device["bulk"],
            frozenset((device["drain"], device["source"])), round(values["l"] * 1e9), finger_width)


def merge(devices):
    """One device for a group of fingers, its drain and source taken from the first."""
    first = devices[0]
    total = {"w": 0.0, "ad": 0.0, "as": 0.0, "pd": 0.0, "ps": 0.0}
    fingers = 0
    for device in devices:
        values = device["values"]
        swapped = device["drain"] != first["drain"]
        drain_side, source_side = ("source", "drain") if swapped else ("drain", "source")
        for side, net_side in (("drain", drain_side), ("source", source_side)):
            area, perimeter = JUNCTION[net_side]
            total[JUNCTION[side][0]] += values[area]
            total[JUNCTION[side][1]] += values[perimeter]
        total["w"] += values["w"]
        fingers += device["fingers"]
    merged = dict(first)
    merged["values"] = dict(first["values"], **total)
    merged["fingers"] = fingers
    return merged


def mos_line(device):
    values = device["values"]
    text = (f"{device['name']} {device['drain']} {device['gate']} {device['source']} "
            f"{device['bulk']} {device['model']} w={values['w']:.6g} l={values['l']:.6g} "
            f"ng={device['fingers']} ad={values['ad']:.6g} as={values['as']:.6g} "
            f"pd={values['pd']:.6g} ps={values['ps']:.6g}")
    if device["pre_layout"] is not None:
        text += f" pre_layout={device['pre_layout']}"
    return text


def merge_netlist(text):
    lines = text.splitlines()
    output = []
    groups = {}
    order = []
    inside = False
    for number_of_line, line in enumerate(lines, 1):
        words = line.split()
        head = words[0].lower() if words else ""
        if head.startswith("+"):
            raise NetlistError(f"line {number_of_line}: continuation lines are not read")
        if head == ".subckt":
            inside = True
            groups, order = {}, []
            output.append(line)
            continue
        if head == ".ends":
            if not inside:
                raise NetlistError(f"line {number_of_line}: .ends without .subckt")
            output.extend(mos_line(merge(groups[key])) for key in order)
            inside = False
            output.append(line)
            continue
        if head.startswith("x") and len(words) > 5 and words[5] in MOS_MODELS:
            if not inside:
                raise NetlistError(f"line {number_of_line}: MOS outside a subcircuit")
            device = parse_mos(line, number_of_line)
            key = group_key(device)
            if key not in groups:
                groups[key] = []
                order.append(key)
            groups[key].append(device)
            continue
        output.append(line)
    if inside:
        raise NetlistError("the netlist ends inside a subcircuit")
    return "\n".join(output) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("netlist", type=Path)
    parser.add_argument("-o", "--output", type=Path, required=True)
    args = parser.parse_args()
    try:
        merged = merge_netlist(args.netlist.read_text())
    except (OSError, NetlistError) as error:
        sys.exit(f"merge_fingers: {error}")
    args.output.parent.mkdir(parents=True, exist_ok=True)
    args.output.write_text(merged)


if __name__ == "__main__":
    main()
