"""Merge the parallel fingers of a Magic extraction into single devices."""

import argparse
import pathlib
import re
import sys

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
            "p": 1e-12, "f": 1e-15, "a": 1e-18}
SUMMED = ("w", "ad", "as", "pd", "ps")
# Terminals of the kit's passives as Magic writes them: a MIM's plates, a resistor's ends and bulk
PASSIVES = {"cap_cmim": 2, "rppd": 3}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?$", re.IGNORECASE)


class ExtractionError(ValueError):
    pass


def value(text):
    """Read a SPICE number with its scale suffix."""
    match = NUMBER.match(text.strip())
    if not match:
        raise ExtractionError(f"not a number: {text!r}")
    scale = SUFFIXES[match.group(2).lower()] if match.group(2) else 1.0
    return float(match.group(1)) * scale


def logical_lines(text):
    """Join continuation lines and drop comments, inline notes and blank lines."""
    lines = []
    for raw in text.splitlines():
        line = raw.split("$", 1)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise ExtractionError("continuation line with nothing before it")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def subckt_ports(text, cell):
    """Ports of CELL's .subckt line, in order."""
    for line in logical_lines(text):
        words = line.split()
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1] == cell:
            return words[2:]
    raise ExtractionError(f"no .subckt {cell}")


def parse(text):
    """Read a flat extraction: its ports, MOS devices and capacitors."""
    ports = None
    devices = []
    capacitors = []
    ended = False
    for line in logical_lines(text):
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            if ports is not None:
                raise ExtractionError("more than one .subckt in a flat extraction")
            ports = words[2:]
        elif head == ".ends":
            ended = True
        elif head.startswith("x"):
            nets = [w for w in words[1:] if "=" not in w]
            params = dict(w.split("=", 1) for w in words[1:] if "=" in w)
            if not nets:
                raise ExtractionError(f"device without nets: {line}")
            model = nets.pop()
            numbers = {k.lower(): value(v) for k, v in params.items()}
            for key in ("w", "l"):
                if key not in numbers:
                    raise ExtractionError(f"device without {key}: {line}")
            if model in PASSIVES:
                if len(nets) != PASSIVES[model]:
                    raise ExtractionError(f"{model} without {PASSIVES[model]} terminals: {line}")
                devices.append({"model": model, "nets": nets, "params": numbers})
                continue
            if len(nets) != 4:
                raise ExtractionError(f"device without four terminals and a model: {line}")
            d, g, s, b = nets
            devices.append({"model": model, "d": d, "g": g, "s": s, "b": b, "params": numbers})
        elif head.startswith("c"):
            if len(words) != 4:
                raise ExtractionError(f"capacitor without two nets and a value: {line}")
            capacitors.append((words[1], words[2], value(words[3])))
        else:
            raise ExtractionError(f"unexpected line: {line}")
    if ports is None or not ended:
        raise ExtractionError("no complete .subckt")
    return ports, devices, capacitors


def merge_devices(devices):
    """Merge devices with the same model, length, gate, bulk and channel nets.

    Source and drain may be exchanged between fingers, so each finger is turned to the first
    finger's orientation with its junctions, before widths, junctions and fingers add up.
    """
    merged = {}
    for device in devices:
        if "nets" in device:
            continue
        # A dummy with drain, gate and source on one net carries nothing, and LVS drops it too
        if device["d"] == device["g"] == device["s"]:
            continue
        params = device["params"]
        other = {k: v for k, v in params.items() if k not in SUMMED + ("ng", "l")}
        # The kit's MOS adds estimated overlap and fringe capacitance unless told it is laid out
        other.setdefault("pre_layout", 0.0)
        key = (device["model"], device["g"], device["b"], frozenset((device["d"], device["s"])),
               params["l"], tuple(sorted(other.items())))
        if key not in merged:
            merged[key] = {"model": device["model"], "d": device["d"], "g": device["g"],
                           "s": device["s"], "b": device["b"], "l": params["l"],
                           "other": other, "ng": 0, **{k: 0.0 for k in SUMMED}}
        target = merged[key]
        flip = device["d"] != target["d"]
        for name in SUMMED:
            source = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}.get(name, name) if flip else name
            target[name] += params.get(source, 0.0)
        target["ng"] += int(round(params.get("ng", 1)))
    return list(merged.values())


def passives(devices):
    """The MIM capacitors and resistors, each kept as drawn."""
    return [device for device in devices if "nets" in device]


def fold_resistor_bodies(devices, capacitors, ports):
    """Share each resistor body's capacitance between the resistor's two ends.

    Magic gives the body of an rppd, under its salicide block, a net of its own that touches
    only parasitic capacitors. A net like that would float in a DC solution, so each of its
    capacitors is split equally between the ends of the resistor that it lies under.
    """
    wired = set(ports)
    for device in devices:
        wired.update(device["nets"] if "nets" in device else (device["d"], device["g"], device["s"], device["b"]))
    coupled = {}
    for a, b, farads in capacitors:
        for net, other in ((a, b), (b, a)):
            coupled.setdefault(net, set()).add(other)
    ends = [device["nets"][:2] for device in devices if device["model"] == "rppd"]
    body_of = {}
    for net in coupled:
        if net in wired:
            continue
        under = [pair for pair in ends if set(pair) <= coupled[net]]
        if len(under) != 1:
            raise ExtractionError(f"net {net} touches only capacitors and lies under no one resistor")
        body_of[net] = under[0]
    folded = []
    for a, b, farads in capacitors:
        shares = [([a], 1.0)]
        if a in body_of:
            shares = [([end], 0.5) for end in body_of[a]]
        for (first,), share in shares:
            if b in body_of:
                for end in body_of[b]:
                    folded.append((first, end, farads * share * 0.5))
            else:
                folded.append((first, b, farads * share))
    return folded


def merge_capacitors(capacitors):
    """Add up the capacitance between each pair of nets, dropping zeros and self-loops."""
    total = {}
    for a, b, farads in capacitors:
        if a == b or farads == 0:
            continue
        pair = tuple(sorted((a, b)))
        total[pair] = total.get(pair, 0.0) + farads
    return total


def write(cell, ports, devices, capacitors, source, passives=()):
    lines = [f"* {cell}, extracted by Magic with parallel fingers merged",
             f"* written by mullion_bench.extraction from {source}",
             ".subckt " + cell + " " + " ".join(ports)]
    for index, device in enumerate(devices):
        params = " ".join(f"{name}={device[name]:.6g}" for name in SUMMED)
        other = " ".join(f"{name}={number:.6g}" for name, number in device["other"].items())
        lines.append(f"X{index} {device['d']} {device['g']} {device['s']} {device['b']} "
                     f"{device['model']} l={device['l']:.6g} ng={device['ng']} {params} {other}".rstrip())
    for index, device in enumerate(passives, start=len(devices)):
        sizes = " ".join(f"{name}={number:.6g}" for name, number in sorted(device["params"].items()))
        lines.append(f"X{index} {' '.join(device['nets'])} {device['model']} {sizes}")
    for index, ((a, b), farads) in enumerate(sorted(capacitors.items())):
        lines.append(f"C{index} {a} {b} {farads:.6g}")
    lines.append(".ends " + cell)
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("cell")
    parser.add_argument("extraction", type=pathlib.Path, help="Magic's flat ext2spice output")
    parser.add_argument("schematic", type=pathlib.Path, help="the cell's schematic, for the port order")
    parser.add_argument("output", type=pathlib.Path)
    args = parser.parse_args(argv)

    try:
        ports, devices, capacitors = parse(args.extraction.read_text())
        order = subckt_ports(args.schematic.read_text(), args.cell)
        if sorted(ports) != sorted(order):
            raise ExtractionError(f"layout ports {sorted(set(ports) ^ set(order))} differ from the schematic's")
        merged = merge_devices(devices)
        kept = passives(devices)
        coupled = merge_capacitors(fold_resistor_bodies(devices, capacitors, ports))
    except (OSError, ExtractionError) as error:
        print(f"extraction: {error}", file=sys.stderr)
        return 1

    args.output.write_text(write(args.cell, order, merged, coupled, args.extraction.name, kept))
    print(f"extraction: {args.cell}: {len(devices) - len(kept)} transistors merged into {len(merged)}, "
          f"{len(kept)} passives, {len(coupled)} capacitors")
    return 0


if __name__ == "__main__":
    sys.exit(main())
