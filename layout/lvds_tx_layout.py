#!/usr/bin/env python3

import argparse
import math
import os
import subprocess
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

GRID = 0.005
TOP = "lvds_tx"
GUARD_CELL = "lvds_tx_guard"
MOS_MODELS = {
    "sky130_fd_pr__nfet_g5v0d10v5": "nmos",
    "sky130_fd_pr__pfet_g5v0d10v5": "pmos",
}
RES_PREFIX = "sky130_fd_pr__res_high_po_"
BODY_NET = {"nmos": "VSS", "pmos": "VDD"}
TAP_LAYERS = {
    "nmos": ("mvpsubdiff", "mvpsubdiffcont"),
    "pmos": ("mvnsubdiff", "mvnsubdiffcont"),
}
RING_KIND = {"p": "nmos", "n": "pmos"}

# contacted diffusion the 5 V generators draw between gates and at both ends
FINGER_CONTACT = 0.29
END_CONTACTS = 0.6
PLAIN_LAYERS = ["nwell", "mvpsubdiff", "mvnsubdiff", "locali", "metal1", "metal2",
                "metal3", "metal4", "metal5"]
CONTACT_LAYERS = ["mvpsubdiffcont", "mvnsubdiffcont", "viali", "via1", "via2", "via3",
                  "via4"]


def units(value):
    return int(round(value / GRID))


def um(value):
    return f"{value * GRID:.3f}um"


def grow(rect, dx, dy=None):
    dy = dx if dy is None else dy
    return (rect[0] - dx, rect[1] - dy, rect[2] + dx, rect[3] + dy)


def shift(rect, x, y):
    return (rect[0] + x, rect[1] + y, rect[2] + x, rect[3] + y)


def union(a, b):
    if a is None:
        return b
    return (min(a[0], b[0]), min(a[1], b[1]), max(a[2], b[2]), max(a[3], b[3]))


def touching(a, b):
    return a[0] <= b[2] and a[2] >= b[0] and a[1] <= b[3] and a[3] >= b[1]


# netlist

@dataclass
class Instance:
    name: str
    nodes: list
    model: str
    params: dict


def read_netlist(path, cell):
    lines = []
    for raw in Path(path).read_text().splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)

    ports, instances, inside = None, {}, False
    for line in lines:
        tokens = line.split()
        key = tokens[0].lower()
        if key == ".subckt" and tokens[1] == cell:
            inside, ports = True, tokens[2:]
        elif key == ".ends" and inside:
            break
        elif inside and key.startswith("x"):
            params, rest = {}, []
            for token in tokens[1:]:
                if "=" in token:
                    name, value = token.split("=", 1)
                    try:
                        params[name.lower()] = float(value)
                    except ValueError:
                        sys.exit(f"{tokens[0]}: {token} is not a plain number")
                else:
                    rest.append(token)
            instances[tokens[0]] = Instance(tokens[0], rest[:-1], rest[-1], params)
    if ports is None:
        sys.exit(f"no subcircuit {cell} in {path}")
    return ports, instances


# device geometry, read back from the cells that the generators write

def read_mag(path):
    layers, uses, layer, last_use = {}, {}, None, None
    for line in Path(path).read_text().splitlines():
        if line.startswith("<< "):
            layer = line[3:-3]
        elif line.startswith("rect ") and layer:
            layers.setdefault(layer, []).append(tuple(int(v) for v in line.split()[1:5]))
        elif line.startswith("use "):
            last_use = line.split()[2]
        elif line.startswith("box ") and last_use:
            uses[last_use] = tuple(int(v) for v in line.split()[1:5])
    return layers, uses


def clusters(rects):
    groups = []
    for rect in rects:
        box = rect
        for group in [g for g in groups if touching(g, box)]:
            box = union(box, group)
            groups.remove(group)
        groups.append(box)
    merged = True
    while merged:
        merged = False
        for i, a in enumerate(groups):
            for b in groups[i + 1:]:
                if touching(a, b):
                    groups.remove(a)
                    groups.remove(b)
                    groups.append(union(a, b))
                    merged = True
                    break
            if merged:
                break
    return groups


@dataclass
class Variant:
    model: str
    args: str
    cell: str = ""
    box: tuple = None
    layers: dict = None


def probe_variants(variants, folder, pdk_root):
    folder.mkdir(parents=True, exist_ok=True)
    for old in folder.glob("*.mag"):
        old.unlink()
    lines = ["box values 0 0 0 0", "load probe"]
    for index, variant in enumerate(variants):
        lines.append(f"box values {index * 400}um 0 {index * 400}um 0")
        lines.append(f"magic::gencell sky130::{variant.model} probe_{index} {variant.args}")
    lines.append("set listing [open cells.txt w]")
    for index in range(len(variants)):
        lines.append(f"puts $listing \"probe_{index} [instance list celldef probe_{index}]\"")
    lines += ["close $listing", "writeall force", "quit -noprompt"]
    (folder / "probe.tcl").write_text("\n".join(lines) + "\n")

    rcfile = Path(pdk_root) / "sky130A/libs.tech/magic/sky130A.magicrc"
    result = subprocess.run(
        ["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile), "probe.tcl"],
        cwd=folder, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    (folder / "probe.log").write_text(result.stdout + result.stderr)
    listing = folder / "cells.txt"
    cells = {}
    if listing.exists():
        cells = dict(line.split() for line in listing.read_text().splitlines()
                     if len(line.split()) == 2)
    _, uses = read_mag(folder / "probe.mag") if (folder / "probe.mag").exists() else ({}, {})
    for index, variant in enumerate(variants):
        instance = f"probe_{index}"
        if instance not in cells or instance not in uses:
            sys.exit(f"the device generator failed on {variant.model} {variant.args}; "
                     f"see {folder / 'probe.log'}")
        variant.cell = cells[instance]
        variant.box = uses[instance]
        variant.layers, _ = read_mag(folder / f"{variant.cell}.mag")


# elements of a row

@dataclass
class Pin:
    net: str
    kind: str                 # strap, bar or pad
    y0: int
    y1: int
    x0: int
    x1: int
    side: str                 # up or down, where the pin sits in its element
    strips: list = field(default_factory=list)
    wide: bool = False
    count: int = 1
    channel: int = 0
    stubs: list = field(default_factory=list)


@dataclass
class Element:
    name: str
    kind: str
    block: str
    variant: Variant = None
    outline: tuple = None
    pins: list = field(default_factory=list)
    shapes: list = field(default_factory=list)
    x: int = 0
    y: int = 0

    @property
    def width(self):
        return self.outline[2] - self.outline[0]

    def fits(self, slot):
        return self.kind == slot.kind and all(counterpart(pin, index, slot) is not None
                                              for index, pin in enumerate(self.pins))


def counterpart(pin, index, slot):
    # a pin whose net differs from the slot's pin in its place takes the stubs of the
    # slot's pin on its own net, so that a diode can stand in a slot of its mirror
    if index < len(slot.pins) and slot.pins[index].net == pin.net:
        return slot.pins[index]
    return next((model for model in slot.pins if model.net == pin.net), None)


def mos_element(name, kind, block, variant, nets, wiring):
    layers = variant.layers
    diffusion = None
    for layer in ("mvndiff", "mvpdiff", "mvndiffc", "mvpdiffc", "mvnmos", "mvpmos"):
        for rect in layers.get(layer, []):
            diffusion = union(diffusion, rect)
    metal = clusters(layers.get("metal1", []) + layers.get("viali", []))
    height = diffusion[3] - diffusion[1]
    strips = sorted((m for m in metal if m[3] - m[1] > height // 2), key=lambda m: m[0])
    pads = [m for m in metal if m[1] >= diffusion[3]]
    if len(strips) < 2 or not pads:
        sys.exit(f"unexpected geometry in {variant.cell}")

    bottom = min(s[1] for s in strips)
    top = max(s[3] for s in strips)
    middle = (bottom + top) // 2
    gap, edge = units(0.2), units(0.05)
    bar_y0 = min(p[1] for p in pads)
    bar = (min(p[0] for p in pads), bar_y0, max(p[2] for p in pads),
           bar_y0 + units(wiring["gate_bar"]))
    left, right = variant.box[0], variant.box[2]

    drain, gate, source, _ = nets
    element = Element(name, kind, block, variant)
    element.pins = [
        Pin(gate, "bar", bar[1], bar[3], bar[0], bar[2], "up"),
        Pin(drain, "strap", middle + gap, top - edge, left, right, "up",
            strips=strips[1::2]),
        Pin(source, "strap", bottom + edge, middle - gap, left, right, "down",
            strips=strips[0::2]),
    ]
    element.shapes.append(("metal1", bar))
    element.outline = union(variant.box, bar)
    return element


def resistor_element(name, block, variant, nets):
    metal = sorted(clusters(variant.layers.get("metal1", []) + variant.layers.get("viali", [])),
                   key=lambda m: m[1])
    if len(metal) != 2:
        sys.exit(f"unexpected geometry in {variant.cell}")
    element = Element(name, "res", block, variant)
    inset = units(0.1)
    for pad, net, side in ((metal[1], nets[0], "up"), (metal[0], nets[1], "down")):
        element.pins.append(Pin(net, "pad", pad[1] + inset, pad[3] - inset, pad[0], pad[2],
                                side))
    element.outline = variant.box
    return element


def tap_element(name, kind, plan):
    half = units(plan["taps"]["height"]) // 2
    diffusion, contact = TAP_LAYERS[kind]
    element = Element(name, "tap", "taps")
    element.shapes = [
        (diffusion, (-units(0.3), -half, units(0.3), half)),
        (contact, (-units(0.085), -half + units(0.2), units(0.085), half - units(0.2))),
        ("locali", (-units(0.085), -half + units(0.1), units(0.085), half - units(0.1))),
        ("viali", (-units(0.085), -half + units(0.3), units(0.085), half - units(0.3))),
        ("metal1", (-units(0.2), -half + units(0.25), units(0.2), half - units(0.25))),
    ]
    element.pins = [Pin(BODY_NET[kind], "pad", -units(0.4), units(0.4), -units(0.2),
                        units(0.2), "up")]
    element.outline = (-units(0.3), -half, units(0.3), half)
    return element


# floorplan

@dataclass
class Row:
    name: str
    kind: str
    subrows: list
    region: str = ""
    overhang: int = 0
    left: int = 0
    bottom: int = 0
    pitch: int = 0
    height: int = 0

    @property
    def template(self):
        return self.subrows[0]

    def elements(self):
        return [e for subrow in self.subrows for e in subrow if e is not None]


def spread(total, count):
    return [total // count + (1 if i < total % count else 0) for i in range(count)]


def build_items(instances, plan):
    splits = plan.get("split", {})
    blocks = {name: block for block, names in plan["blocks"].items() for name in names}
    run = plan["taps"]["run"]
    variants = {}

    def variant_for(model, args):
        return variants.setdefault((model, args), Variant(model, args))

    rows, placed = [], set()
    for row in plan["row"]:
        items = []
        for item in row["items"]:
            dummy = item.startswith("dummy:")
            name, _, piece = item.removeprefix("dummy:").partition("/")
            if name not in instances:
                sys.exit(f"the floorplan names {name}, which is not in the netlist")
            instance = instances[name]
            block = blocks.get(name, "misc")
            if instance.model in MOS_MODELS:
                nf = int(round(instance.params.get("nf", 1)))
                finger = instance.params["w"] / nf
                length = instance.params["l"]
                groups = spread(nf, min(nf, splits.get(name, 1)))
                chosen = [int(piece) - 1] if piece else range(len(groups))

                # pieces wider than a tap run are cut further
                most = max(1, int((run - END_CONTACTS) // (length + FINGER_CONTACT)))
                for group in chosen:
                    parts = spread(groups[group], math.ceil(groups[group] / most))
                    for part, fingers in enumerate(parts):
                        label = name + (f"_{group + 1}" if len(groups) > 1 else "")
                        label += f"_{part + 1}" if len(parts) > 1 else ""
                        args = f"w {finger:g} l {length:g} nf {fingers} guard 0 topc 1 botc 0"
                        items.append(("mos", label, block, instance,
                                      variant_for(instance.model, args)))
                    placed.add((name, group))
            elif instance.model.startswith(RES_PREFIX):
                args = f"l {instance.params['l']:g} guard 0"
                label = f"{name}_dummy_{row['name']}_{len(items)}" if dummy else name
                items.append(("dummy" if dummy else "res", label, block, instance,
                              variant_for(instance.model, args)))
                if not dummy:
                    placed.add((name, 0))
            else:
                sys.exit(f"{name}: {instance.model} is not allowed in the block")
        rows.append(items)

    for instance in instances.values():
        groups = 1
        if instance.model in MOS_MODELS:
            groups = min(int(round(instance.params.get("nf", 1))),
                         splits.get(instance.name, 1))
        for group in range(groups):
            if (instance.name, group) not in placed:
                sys.exit(f"{instance.name} is not placed by the floorplan")
    return rows, list(variants.values())


def slot_width(element, wiring):
    stub = {False: units(wiring["stub_width"]), True: units(wiring["wide_width"])}
    space = units(wiring["stub_space"])
    needed = sum((stub[pin.wide] + space) * pin.count for pin in element.pins) - space
    return max(element.width, needed)


def with_taps(elements, kind, row, plan):
    # a tap closes every run of devices, so no diffusion is farther than half a
    # run from a tap (latch-up rule LU.2 and LU.3)
    wiring = plan["wiring"]
    run = units(plan["taps"]["run"])
    gap = units(wiring["element_gap"])
    result, length = [], None

    def tap():
        result.append(tap_element(f"tap_{row}_{len(result)}", kind, plan))

    for element in elements:
        if element.kind in MOS_MODELS.values():
            width = slot_width(element, wiring)
            if length is None or length + gap + width > run:
                tap()
                length = width
            else:
                length += gap + width
        elif length is not None:
            tap()
            length = None
        result.append(element)
    if length is not None:
        tap()
    return result


def make_rows(items_of_rows, plan):
    wiring = plan["wiring"]
    wide_nets = set(wiring["wide_nets"])
    wide_blocks = set(wiring["wide_blocks"])
    every = units(wiring["wide_stub_every"])
    target = units(plan["layout"]["width"])
    gap = units(wiring["element_gap"])
    devices_of = []
    for row_plan, items in zip(plan["row"], items_of_rows):
        kind = row_plan["kind"]
        devices, previous = [], {"up": set(), "down": set()}
        for what, label, block, instance, variant in items:
            if what == "mos":
                device = MOS_MODELS[instance.model]
                if kind != device:
                    sys.exit(f"{instance.name} is a {device} in {kind} row {row_plan['name']}")
                if instance.nodes[3] != BODY_NET[device]:
                    sys.exit(f"{instance.name}: body on {instance.nodes[3]}")
                devices.append(mos_element(label, device, block, variant, instance.nodes,
                                           wiring))
                continue
            if instance.nodes[2] != "VSS":
                sys.exit(f"{instance.name}: resistor body on {instance.nodes[2]}")
            first, second = instance.nodes[0], instance.nodes[1]
            if what == "dummy":
                first = second = "VSS"
            elif first in previous["down"] or second in previous["up"]:
                first, second = second, first
            previous = {"up": {first}, "down": {second}}
            devices.append(resistor_element(label, block, variant, (first, second)))
        devices_of.append(devices)

    # a row paired with another takes the wider of each two devices in order, so
    # that the stubs of both rows reach the channel between them in line
    names = [row_plan["name"] for row_plan in plan["row"]]
    for row_plan, devices in zip(plan["row"], devices_of):
        if "pair" in row_plan:
            if row_plan["pair"] not in names:
                sys.exit(f"row {row_plan['name']}: no row {row_plan['pair']} to pair with")
            for element, other in zip(devices, devices_of[names.index(row_plan["pair"])]):
                right = max(element.width, other.width)
                for each in (element, other):
                    each.outline = (each.outline[0], each.outline[1],
                                    each.outline[0] + right, each.outline[3])

    rows = []
    for row_plan, devices in zip(plan["row"], devices_of):
        kind = row_plan["kind"]
        for element in devices:
            for pin in element.pins:
                pin.wide = pin.net in wide_nets and element.block in wide_blocks
                if pin.wide and pin.kind == "strap":
                    pin.count = max(1, round(element.width / every))

        # sub-rows share their stubs, so every slot holds devices on the same nets
        natural = {element.name: element.outline for element in devices}

        def arrange(count):
            for element in devices:
                element.outline = natural[element.name]
            size = math.ceil(len(devices) / count)
            chunks = [devices[i:i + size] for i in range(0, len(devices), size)]
            template = chunks[0]

            # the devices of a slot share its origin, so the slot spans all of them
            for index, slot in enumerate(template):
                for chunk in chunks[1:]:
                    if index < len(chunk):
                        other = chunk[index].outline
                        slot.outline = (min(slot.outline[0], other[0]), slot.outline[1],
                                        max(slot.outline[2], other[2]), slot.outline[3])

            if kind in TAP_LAYERS:
                template = with_taps(template, kind, f"{row_plan['name']}_0", plan)
            subrows = [template]
            for index, chunk in enumerate(chunks[1:], start=1):
                queue, subrow = list(chunk), []
                for slot in template:
                    if slot.kind == "tap":
                        subrow.append(tap_element(f"tap_{row_plan['name']}_{index}_"
                                                  f"{len(subrow)}", kind, plan))
                    elif queue:
                        element = queue.pop(0)
                        if not element.fits(slot):
                            sys.exit(f"row {row_plan['name']}: {element.name} does not fit the "
                                     f"slot of {slot.name}")
                        subrow.append(element)
                    else:
                        subrow.append(None)
                subrows.append(subrow)
            return subrows

        stack = row_plan.get("stack", 1)
        if stack == "auto":
            stack = 1
            while stack < len(devices):
                template = arrange(stack)[0]
                width = sum(slot_width(e, wiring) + gap for e in template) - gap
                if width <= target:
                    break
                stack += 1
        row = Row(row_plan["name"], kind, arrange(stack))
        row.overhang = row_plan.get("overhang", 0)
        if row.overhang and (stack != 1 or not devices or devices[0].kind != "res"):
            sys.exit(f"row {row.name}: only a single row that starts with resistors "
                     "may reach up past the rows above it")
        rows.append(row)
    return rows


def tall_elements(row):
    if not row.overhang:
        return []
    result = []
    for element in row.template:
        if element.kind != "res":
            break
        result.append(element)
    return result


# routing

def choose_channels(rows):
    presence = {}
    for index, row in enumerate(rows):
        for element in row.template:
            for pin in element.pins:
                presence.setdefault(pin.net, {}).setdefault(index, []).append(pin)

    last = len(rows)
    channels_of = {}
    for net, by_row in presence.items():
        chosen, covered = set(), set()
        for index in sorted(by_row):
            if index in covered:
                continue
            if index + 1 in by_row:
                chosen.add(index + 1)
                covered.update({index, index + 1})
                continue
            # a lone row takes the side its pins sit on, but never an outer channel
            votes = sum(1 if pin.side == "up" else -1 for pin in by_row[index])
            channel = index if index - 1 in by_row or votes > 0 else index + 1
            if channel == 0 and last > 1:
                channel = 1
            elif channel == last and last > 1:
                channel = last - 1
            chosen.add(channel)
            covered.add(index)
        for index, pins in by_row.items():
            for pin in pins:
                options = [c for c in (index, index + 1) if c in chosen]
                if len(options) == 2:
                    pin.channel = index if pin.side == "up" else index + 1
                else:
                    pin.channel = options[0]
        channels_of[net] = chosen

    for row in rows:
        for subrow in row.subrows[1:]:
            for slot, element in zip(row.template, subrow):
                if element is not None and element.kind != "tap":
                    for index, pin in enumerate(element.pins):
                        pin.channel = counterpart(pin, index, slot).channel
                elif element is not None:
                    element.pins[0].channel = slot.pins[0].channel
    return presence, channels_of


def reaches(below, start, goal):
    seen, stack = set(), [start]
    while stack:
        net = stack.pop()
        if net == goal:
            return True
        if net not in seen:
            seen.add(net)
            stack.extend(below.get(net, ()))
    return False


def place_row(row, index, left, incoming, below, wiring):
    # stubs going up share their channel with the stubs coming down from the row
    # above; a crossing of two nets fixes their track order there, and a stub moves
    # right only where that order would close a loop
    gap = units(wiring["element_gap"])
    space = units(wiring["stub_space"])
    narrow, wide = units(wiring["stub_width"]), units(wiring["wide_width"])

    def conflict(x, width, net):
        for x0, x1, other in incoming:
            if other != net and x < x1 + space and x + width > x0 - space:
                if reaches(below, net, other):
                    return x1 + space
        return None

    cursor, outgoing = left, []
    for element in row.template:
        width = element.width
        element.x = cursor - element.outline[0]
        queue, remaining = [], [[pin, pin.count] for pin in element.pins]
        while any(count for _, count in remaining):
            for entry in remaining:
                if entry[1]:
                    queue.append(entry[0])
                    entry[1] -= 1
        last = cursor - space
        for position, pin in enumerate(queue):
            stub = wide if pin.wide else narrow
            target = cursor + (2 * position + 1) * width // (2 * len(queue)) - stub // 2
            x = max(target, last + space, cursor)
            if pin.channel == index:
                while (moved := conflict(x, stub, pin.net)) is not None:
                    x = moved
                for x0, x1, other in incoming:
                    if other != pin.net and x < x1 + space and x + stub > x0 - space:
                        below.setdefault(other, set()).add(pin.net)
            pin.stubs.append((x, x + stub))
            last = x + stub
            if pin.channel == index + 1:
                outgoing.append((x, x + stub, pin.net))
        cursor = max(cursor + width, last) + gap

    for subrow in row.subrows[1:]:
        for slot, element in zip(row.template, subrow):
            if element is not None:
                element.x = slot.x
                for index, pin in enumerate(element.pins):
                    pin.stubs = list(counterpart(pin, index, slot).stubs)
    return cursor - gap, outgoing


def assign_tracks(nets, below, wiring):
    # constrained left edge, top track first
    space = units(wiring["track_space"])
    above = {net: set() for net in nets}
    for upper, lowers in below.items():
        for lower in lowers:
            if upper in nets and lower in nets:
                above[lower].add(upper)
    placed, tracks = set(), []
    while len(placed) < len(nets):
        ready = sorted((net for net in nets if net not in placed and above[net] <= placed),
                       key=lambda net: (nets[net][0], net))
        if not ready:
            sys.exit("the track order in a channel has a loop")
        height = nets[ready[0]][2]
        track, right = {"height": height, "nets": []}, None
        for net in ready:
            x0, x1, net_height = nets[net]
            if net_height == height and (right is None or right + space <= x0):
                track["nets"].append(net)
                right = x1
        placed.update(track["nets"])
        tracks.append(track)
    return tracks


# drawing

class Drawing:
    def __init__(self):
        self.cells = {}
        self.labels = []
        self.landings = {}

    def paint(self, cell, layer, rect):
        if rect[2] <= rect[0] or rect[3] <= rect[1]:
            raise ValueError(f"empty {layer} rectangle in {cell}: {rect}")
        self.cells.setdefault(cell, []).append((layer, rect))

    def via(self, cell, layer, rect, below, above):
        self.paint(cell, below, grow(rect, units(0.05)))
        self.paint(cell, above, grow(rect, units(0.05)))
        self.paint(cell, layer, rect)

    def tcl(self, cell):
        lines = []
        shapes = self.cells.get(cell, [])
        for layer in PLAIN_LAYERS + CONTACT_LAYERS:
            for kind, rect in shapes:
                if kind == layer:
                    lines.append(f"box values {um(rect[0])} {um(rect[1])} "
                                 f"{um(rect[2])} {um(rect[3])}")
                    lines.append(f"paint {layer}")
        return lines


def draw_pin(drawing, cell, element, pin, track):
    x, y = element.x, element.y
    y0, y1 = pin.y0 + y, pin.y1 + y
    edge = units(0.05)
    low = min(s[0] for s in pin.stubs)
    high = max(s[1] for s in pin.stubs)

    if pin.kind == "strap":
        drawing.paint(cell, "metal2", (min(low, pin.x0 + x), y0, max(high, pin.x1 + x), y1))
        for strip in pin.strips:
            middle = (strip[0] + strip[2]) // 2 + x
            drawing.via(cell, "via1", (middle - units(0.13), y0 + edge, middle + units(0.13),
                                       y1 - edge), "metal1", "metal2")
    elif pin.kind == "bar":
        drawing.paint(cell, "metal1", (min(low, pin.x0 + x), y0, max(high, pin.x1 + x), y1))
        for stub in pin.stubs:
            drawing.via(cell, "via1", (stub[0] + edge, y0 + edge, stub[1] - edge, y1 - edge),
                        "metal1", "metal2")
    else:
        middle = (pin.x0 + pin.x1) // 2 + x
        via = (middle - units(0.13), y0, middle + units(0.13), y1)
        drawing.via(cell, "via1", via, "metal1", "metal2")
        drawing.paint(cell, "metal2", (min(low, via[0] - edge), y0 - edge,
                                       max(high, via[2] + edge), y1 + edge))
        y0, y1 = y0 - edge, y1 + edge

    for stub in pin.stubs:
        drawing.via(cell, "via2", (stub[0] + edge, y0 + edge, stub[1] - edge, y1 - edge),
                    "metal2", "metal3")
        drawing.paint(cell, "metal3", (stub[0], min(y0, track[0]), stub[1], max(y1, track[1])))
        drawing.landings.setdefault((track, pin.net), []).append(stub)


def draw_landings(drawing, space):
    # stubs of one net that meet its track from both sides may overlap or nearly
    # touch, so each such group gets one filled span and one via
    edge = units(0.05)
    for (track, _), stubs in drawing.landings.items():
        groups = []
        for low, high in sorted(set(stubs)):
            if groups and low < groups[-1][1] + space:
                groups[-1][1] = max(groups[-1][1], high)
            else:
                groups.append([low, high])
        for low, high in groups:
            drawing.paint(TOP, "metal3", (low, track[0], high, track[1]))
            drawing.via(TOP, "via3", (low + edge, track[0] + edge, high - edge, track[1] - edge),
                        "metal3", "metal4")


def draw_guard_rings(drawing, regions, tracks_of, wiring):
    half = units(0.3)
    edge = units(0.05)
    for region in regions:
        if not region.get("ring"):
            continue
        diffusion, contact = TAP_LAYERS[RING_KIND[region["ring"]]]
        x0, y0, x1, y1 = grow(region["box"], units(wiring["ring_margin"]))
        for (a, b, c, d), horizontal in (((x0, y0, x1, y0), True), ((x0, y1, x1, y1), True),
                                         ((x0, y0, x0, y1), False), ((x1, y0, x1, y1), False)):
            def band(across, along):
                if horizontal:
                    return (a - along, b - across, c + along, d + across)
                return (a - across, b - along, c + across, d + along)
            drawing.paint(GUARD_CELL, diffusion, band(half, half))
            drawing.paint(GUARD_CELL, "locali", band(units(0.085), units(0.2)))
            drawing.paint(GUARD_CELL, "metal1", band(units(0.2), units(0.2)))
            drawing.paint(GUARD_CELL, contact, band(units(0.085), -units(0.35)))
            drawing.paint(GUARD_CELL, "viali", band(units(0.085), -units(0.35)))

        # tie the ring to each track of its net that crosses its left side
        crossing = [t for t in tracks_of.get(region["net"], []) if y0 + half < t[0]
                    and t[1] < y1 - half]
        if not crossing:
            print(f"warning: no {region['net']} track crosses the ring of {region['name']}",
                  file=sys.stderr)
        for level in crossing:
            spot = (x0 - units(0.25), level[0], x0 + units(0.25), level[1])
            drawing.via(GUARD_CELL, "via1", grow(spot, -edge), "metal1", "metal2")
            drawing.via(GUARD_CELL, "via2", grow(spot, -edge), "metal2", "metal3")
            drawing.via(GUARD_CELL, "via3", grow(spot, -edge), "metal3", "metal4")


def layout(netlist, plan, pdk_root, probe_folder):
    ports, instances = read_netlist(netlist, TOP)
    items, variants = build_items(instances, plan)
    probe_variants(variants, probe_folder, pdk_root)
    rows = make_rows(items, plan)
    wiring = plan["wiring"]
    wide_nets = set(wiring["wide_nets"])

    regions = plan.get("region", [])
    for region in regions:
        for name in region["rows"]:
            for row in rows:
                if row.name == name:
                    row.region = region["name"]
    sub_gap = units(wiring["subrow_gap"])
    for row in rows:
        tall = tall_elements(row)
        height = max(e.outline[3] - e.outline[1] for e in row.elements() if e not in tall)
        row.pitch = height + sub_gap
        row.height = len(row.subrows) * row.pitch - sub_gap

    presence, channels_of = choose_channels(rows)
    ring_nets = {region["net"] for region in regions if region.get("ring")}
    trunks = [net for net in presence
              if len(channels_of[net]) > 1 or net in ports or net in ring_nets]

    # narrow trunks on metal3 in a spine left of the rows, wide ones on metal5 over them
    ring_extension = units(wiring["ring_margin"]) + units(0.3)
    well_extension = ring_extension + units(wiring["well_margin"])
    columns, x = {}, 0
    for net in [n for n in trunks if n not in wide_nets]:
        columns[net] = (x, x + units(wiring["trunk_width"]), "metal3")
        x += units(wiring["trunk_width"]) + units(wiring["trunk_space"])
    rows_left = x + units(wiring["spine_gap"]) + well_extension
    x = rows_left + units(wiring["thick_space"])
    for net in [n for n in trunks if n in wide_nets]:
        columns[net] = (x, x + units(wiring["wide_width"]), "metal5")
        x += units(wiring["wide_width"]) + units(wiring["thick_space"])
    ring_corridor = rows_left - ring_extension - units(0.5)

    # rows, top to bottom; rows above tall resistors start right of them
    for row in rows:
        row.left = rows_left
    for index, row in enumerate(rows):
        tall = tall_elements(row)
        if tall:
            trial = Row(row.name, row.kind, [tall])
            right, _ = place_row(trial, index, rows_left, [], {}, wiring)
            for element in tall:
                for pin in element.pins:
                    pin.stubs = []
            for upper in rows[max(0, index - row.overhang):index]:
                upper.left = right + units(wiring["overhang_gap"])
    incoming, orders = [], [dict() for _ in range(len(rows) + 1)]
    for index, row in enumerate(rows):
        _, incoming = place_row(row, index, row.left, incoming, orders[index], wiring)

    # channels; a wide net is drawn wide where it serves a wide pin, else just wide
    # enough for the vias to its metal5 trunk
    heights = {"narrow": units(wiring["track_width"]), "medium": units(wiring["medium_width"]),
               "wide": units(wiring["wide_width"])}
    channel_nets = [dict() for _ in range(len(rows) + 1)]
    for row in rows:
        for element in row.template:
            for pin in element.pins:
                nets = channel_nets[pin.channel]
                for low, high in pin.stubs:
                    height = heights["narrow"]
                    if pin.wide:
                        height = heights["wide"]
                    elif pin.net in wide_nets:
                        height = heights["medium"]
                    if pin.net in nets:
                        low, high = min(low, nets[pin.net][0]), max(high, nets[pin.net][1])
                        height = max(height, nets[pin.net][2])
                    nets[pin.net] = (low, high, height)
    for nets in channel_nets:
        for net, (low, high, height) in nets.items():
            if net in columns:
                low, high = min(low, columns[net][0]), max(high, columns[net][1])
            if net in ring_nets:
                low = min(low, ring_corridor)
            nets[net] = (low, high, height)
    channel_tracks = [assign_tracks(nets, order, wiring)
                      for nets, order in zip(channel_nets, orders)]

    # vertical stack, bottom up
    margin = units(wiring["channel_margin"])
    track_space = units(wiring["track_space"])
    region_plan = {region["name"]: region for region in regions}

    def extension(row, toward):
        if not row.region:
            return 0
        members = [r.name for r in rows if r.region == row.region]
        if row.name != (members[0] if toward == "up" else members[-1]):
            return 0
        return well_extension if region_plan[row.region].get("well") else ring_extension

    def stack_height(tracks):
        if not tracks:
            return 0
        return 2 * margin + sum(t["height"] for t in tracks) + track_space * (len(tracks) - 1)

    y = 0
    for channel in range(len(rows), -1, -1):
        above = rows[channel - 1] if channel > 0 else None
        below = rows[channel] if channel < len(rows) else None
        tracks = channel_tracks[channel]
        need = stack_height(tracks)
        if above and below:
            if above.region and above.region == below.region:
                boundary = units(wiring["row_gap"])
            else:
                boundary = (extension(above, "down") + extension(below, "up")
                            + units(wiring["region_gap"]))
            need = max(need, boundary, units(wiring["row_gap"]))
        elif above:
            need = max(need, extension(above, "down"))
        elif below:
            need = max(need, extension(below, "up"))
        top = y + need - (need - stack_height(tracks)) // 2 - margin
        for track in tracks:
            track["y"] = (top - track["height"], top)
            top -= track["height"] + track_space
        y += need
        if above:
            for lower in rows[channel:]:
                tall = tall_elements(lower)
                if tall and rows.index(lower) - lower.overhang == channel - 1:
                    top = lower.bottom + max(e.outline[3] - e.outline[1] for e in tall)
                    y = max(y, top - above.height)
            above.bottom = y
            y += above.height

    for row in rows:
        for level, subrow in enumerate(row.subrows):
            bottom = row.bottom + (len(row.subrows) - 1 - level) * row.pitch
            for element in subrow:
                if element is not None:
                    element.y = bottom - element.outline[1]

    drawing = Drawing()
    track_of, tracks_of = {}, {}
    for channel, tracks in enumerate(channel_tracks):
        for track in tracks:
            for net in track["nets"]:
                track_of[(channel, net)] = track["y"]
                tracks_of.setdefault(net, []).append(track["y"])
                low, high, _ = channel_nets[channel][net]
                drawing.paint(TOP, "metal4", (low, track["y"][0], high, track["y"][1]))

    for row in rows:
        for element in row.elements():
            cell = f"lvds_tx_{element.block}"
            for layer, rect in element.shapes:
                drawing.paint(cell, layer, shift(rect, element.x, element.y))
            for pin in element.pins:
                draw_pin(drawing, cell, element, pin, track_of[(pin.channel, pin.net)])
    draw_landings(drawing, units(wiring["stub_space"]))

    # trunks
    for net, (x0, x1, layer) in columns.items():
        levels = [track_of[(c, net)] for c in channels_of[net]]
        drawing.paint(TOP, layer, (x0, min(l[0] for l in levels), x1, max(l[1] for l in levels)))
        for level in levels:
            if layer == "metal3":
                drawing.via(TOP, "via3", (x0 + units(0.05), level[0] + units(0.05),
                                          x1 - units(0.05), level[1] - units(0.05)),
                            "metal3", "metal4")
            else:
                via = (x0 + units(0.12), level[0], x1 - units(0.12), level[1])
                drawing.paint(TOP, "metal5", grow(via, units(0.12)))
                drawing.paint(TOP, "via4", via)

    # wells and guard rings
    for region in regions:
        box = None
        for row in rows:
            if row.region == region["name"]:
                for element in row.elements():
                    box = union(box, shift(element.outline, element.x, element.y))
        region["box"] = box
        if region.get("well"):
            drawing.paint(TOP, "nwell", grow(region["box"], well_extension))
    draw_guard_rings(drawing, regions, tracks_of, wiring)

    # labels, ports on their trunks
    for net in sorted(presence):
        channel = min(channels_of[net])
        level = track_of[(channel, net)]
        if net in columns:
            x0, x1, layer = columns[net]
            drawing.labels.append((net, layer, (x0, level[0], x1, level[1]), net in ports))
        else:
            low, high, _ = channel_nets[channel][net]
            drawing.labels.append((net, "metal4", (low, level[0], high, level[1]), False))
    missing = [port for port in ports if port not in presence]
    if missing:
        sys.exit(f"ports without a connection: {' '.join(missing)}")
    return rows, drawing, ports


def write_tcl(rows, drawing, ports, tcl_path, gds_path, netlist):
    lines = [f"# generated by layout/lvds_tx_layout.py from {netlist}",
             "drc off", "box values 0 0 0 0"]
    blocks = sorted({e.block for row in rows for e in row.elements()})
    for block in blocks:
        cell = f"lvds_tx_{block}"
        lines.append(f"load {cell}")
        for row in rows:
            for element in row.elements():
                if element.block == block and element.variant is not None:
                    box = element.variant.box
                    x, y = element.x + box[0], element.y + box[1]
                    lines.append(f"box values {um(x)} {um(y)} {um(x)} {um(y)}")
                    lines.append(f"magic::gencell sky130::{element.variant.model} "
                                 f"{element.name} {element.variant.args}")
        lines += drawing.tcl(cell)
    lines.append(f"load {GUARD_CELL}")
    lines += drawing.tcl(GUARD_CELL)

    lines.append(f"load {TOP}")
    for cell in [f"lvds_tx_{b}" for b in blocks] + [GUARD_CELL]:
        lines += ["box values 0 0 0 0", f"getcell {cell} child 0 0 parent 0 0"]
    lines += drawing.tcl(TOP)
    order = {name: index + 1 for index, name in enumerate(ports)}
    for net, layer, rect, is_port in drawing.labels:
        lines.append(f"box values {um(rect[0])} {um(rect[1])} {um(rect[2])} {um(rect[3])}")
        lines.append(f"label {net} c {layer}")
        if is_port:
            lines.append(f"port make {order[net]}")

    # the GDS goes out ahead of the full DRC, whose rules switch the CIF output style
    gds = Path(gds_path).resolve()
    lines += [
        f"file mkdir {gds.parent}",
        f"gds write {gds}",
        "select top cell",
        "drc style drc(full)",
        "drc on",
        "drc check",
        "drc catchup",
        "set errors 0",
        "foreach {why boxes} [drc listall why] {",
        "    incr errors [llength $boxes]",
        "    puts \"drc: $why: [llength $boxes], first at [lindex $boxes 0]\"",
        "}",
        "puts \"drc count: $errors\"",
        "quit -noprompt",
    ]
    Path(tcl_path).parent.mkdir(parents=True, exist_ok=True)
    Path(tcl_path).write_text("\n".join(lines) + "\n")


def main():
    parser = argparse.ArgumentParser(description="write the Magic Tcl of the lvds_tx layout")
    parser.add_argument("--netlist", required=True)
    parser.add_argument("--floorplan", required=True)
    parser.add_argument("--tcl", required=True)
    parser.add_argument("--gds", required=True)
    args = parser.parse_args()

    with open(args.floorplan, "rb") as handle:
        plan = tomllib.load(handle)
    pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
    rows, drawing, ports = layout(args.netlist, plan, pdk_root, Path(args.tcl).parent / "probe")
    write_tcl(rows, drawing, ports, args.tcl, args.gds, args.netlist)


if __name__ == "__main__":
    main()
