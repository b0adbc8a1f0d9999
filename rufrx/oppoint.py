# ==============================================================================
# oppoint.py  common mode and headroom at the lane's block interfaces
# ==============================================================================
#
# The level of the iref pin is printed beside them.
#
# Headroom at an interface is the least saturation margin (vds - vdsat, the
# PSP model's vsat) of the amplifying devices (instances named xm) of the two
# blocks that meet there.
#
# An extracted block is flat and renumbered, one device a finger. Its devices
# are placed on the schematic's by gate, bulk, drain and source nets (either
# way round), length and summed width, and any device that can't be placed
# fails the run.

import argparse
import collections
import re
import sys

TOP = ("xlane", "lane")
MOS = {"sg13_lv_nmos": "nsg13_lv_nmos", "sg13_lv_pmos": "nsg13_lv_pmos"}
KIT = {"rsil", "rppd", "rhigh", "cap_cmim", "cap_rfcmim", "diodevdd_2kv", "diodevss_2kv",
       "diodevdd_4kv", "diodevss_4kv", "ntap1", "ptap1", "dantenna", "dpantenna"}

# interface: nets, then the block instances on either side
INTERFACES = [
    ("tia_in",    ("xlane.xafe.tia_in", "xlane.xafe.tia_dummy"),       ("xlane.xafe.xtia",)),
    ("tia_out",   ("xlane.xafe.tia_outp", "xlane.xafe.tia_outn"),      ("xlane.xafe.xtia", "xlane.xafe.xctle")),
    ("ctle_out",  ("xlane.xafe.ctle_outp", "xlane.xafe.ctle_outn"),    ("xlane.xafe.xctle", "xlane.xafe.xla.xstage1")),
    ("la1_out",   ("xlane.xafe.xla.out1p", "xlane.xafe.xla.out1n"),    ("xlane.xafe.xla.xstage1", "xlane.xafe.xla.xtrim",
                                                                         "xlane.xafe.xla.xstage2")),
    ("la2_out",   ("xlane.xafe.xla.out2p", "xlane.xafe.xla.out2n"),    ("xlane.xafe.xla.xstage2", "xlane.xafe.xla.xstage3")),
    ("la_out",    ("xlane.slicer_inp", "xlane.slicer_inn"),            ("xlane.xafe.xla.xstage3",)),
]

# pin of the lane whose level is printed alone: the bias reference's input,
# whose level sets the room that the chip's reference must leave itself
PINS = [("iref_pin", "iref")]


class NetlistError(Exception):
    pass


Instance = collections.namedtuple("Instance", "name master nets params")


def number(text):
    """SPICE number with a scale suffix, as in 4u or 0.19p."""
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[fpnumkg])?[a-z]*", text.lower())
    if not match:
        raise NetlistError(f"not a number: {text}")
    return float(match.group(1)) * scale.get(match.group(2), 1.0)


def subcircuits(text):
    """Instance lines of every subcircuit: name -> [(instance, master)]."""
    lines = []
    for raw in text.splitlines():
        line = re.split(r"\s\$|;", raw, maxsplit=1)[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            lines.append(line.strip())
    result, current = {}, None
    for line in lines:
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            current = words[1].lower()
            result[current] = []
        elif keyword.startswith(".ends"):
            current = None
        elif current is not None and keyword.startswith("x"):
            plain = [word.lower() for word in words[1:] if "=" not in word]
            if not plain:
                raise NetlistError(f"instance without a master: {line}")
            params = dict(word.lower().split("=", 1) for word in words[1:] if "=" in word)
            result[current].append(Instance(keyword, plain[-1], plain[:-1], params))
    return result


def mos_key(instance):
    drain, gate, source, bulk = instance.nets
    return (instance.master, gate, bulk, frozenset((drain, source)), round(number(instance.params["l"]), 12))


def total_width(instance):
    return number(instance.params["w"]) * int(float(instance.params.get("m", "1")))


def place(schematic, extracted, name):
    """Schematic MOS name -> extracted instances, for one renumbered subcircuit."""
    wanted = collections.defaultdict(list)
    for instance in schematic:
        if instance.master in MOS:
            wanted[mos_key(instance)].append(instance)
    found = collections.defaultdict(list)
    for instance in extracted:
        if instance.master in MOS:
            key = mos_key(instance)
            if key not in wanted:
                raise NetlistError(f"{name}.{instance.name}: no schematic device with nets "
                                   f"{' '.join(instance.nets)} and l={instance.params['l']}")
            found[key].append(instance)
    placed = {}
    for key, devices in wanted.items():
        need = sum(total_width(device) for device in devices)
        have = sum(total_width(device) for device in found.get(key, []))
        if abs(have - need) > 0.01 * need:
            names = ", ".join(device.name for device in devices)
            raise NetlistError(f"{name}: {names} drawn {have * 1e6:.3g} um wide against "
                               f"{need * 1e6:.3g} um in the schematic")
        for device in devices:
            placed[device.name] = [instance.name for instance in found[key]]
    return placed


def placements(circuits, schematics):
    """Renumbered subcircuits of the netlist, each with its devices placed."""
    result = {}
    for name, schematic in schematics.items():
        if name not in circuits:
            continue
        extracted = circuits[name]
        if {instance.name for instance in extracted} >= {instance.name for instance in schematic}:
            continue
        result[name] = place(schematic, extracted, name)
    return result


def devices(circuits, master, path, placed=None):
    """(path, model, probed paths) of every kit MOS below an instance of master."""
    placed = placed or {}
    if master not in circuits:
        raise NetlistError(f"no subcircuit {master} in the netlist")
    if master in placed:
        models = {instance.name: instance.master for instance in circuits[master]}
        return [(f"{path}.{device}", models[fingers[0]], [f"{path}.{finger}" for finger in fingers])
                for device, fingers in placed[master].items()]
    found = []
    for instance in circuits[master]:
        if instance.master in MOS:
            found.append((f"{path}.{instance.name}", instance.master, [f"{path}.{instance.name}"]))
        elif instance.master in circuits:
            found.extend(devices(circuits, instance.master, f"{path}.{instance.name}", placed))
        elif instance.master not in KIT:
            raise NetlistError(f"{path}.{instance.name}: no subcircuit {instance.master} in the netlist")
    return found


def amplifying(circuits, placed=None):
    return [(path, model, probed) for path, model, probed in devices(circuits, TOP[1], TOP[0], placed)
            if path.rsplit(".", 1)[1].startswith("xm")]


def vector(path, model):
    return f"@n.{path}.{MOS[model]}[vsat]"


def probes(circuits, placed=None):
    lines = ["op"]
    for _, nets, _ in INTERFACES:
        lines.extend(f"print v({net})" for net in nets)
    lines.extend(f"print v({net})" for _, net in PINS)
    for _, model, probed in amplifying(circuits, placed):
        lines.extend(f"print {vector(path, model)}" for path in probed)
    return "\n".join(lines) + "\n"


def values_of(log):
    values = {}
    for line in log.splitlines():
        match = re.match(r"^(\S+)\s+=\s+(\S+)$", line.strip())
        if match:
            try:
                values[match.group(1).lower()] = float(match.group(2))
            except ValueError:
                pass
    return values


def printed(values, name):
    """The value that the log printed for name; none printed fails."""
    if name not in values:
        raise NetlistError(f"no value printed for {name}")
    return values[name]


def report(circuits, log, placed=None):
    values = values_of(log)
    margins = {}
    for path, model, probed in amplifying(circuits, placed):
        margins[path] = min(printed(values, vector(finger, model).lower()) for finger in probed)
    rows = []
    for key, nets, blocks in INTERFACES:
        levels = [printed(values, f"v({net})") for net in nets]
        inside = {path: margin for path, margin in margins.items()
                  if any(path.startswith(block + ".") for block in blocks)}
        if not inside:
            raise NetlistError(f"no amplifying device in {', '.join(blocks)}")
        worst = min(inside, key=inside.get)
        rows.append((key, levels, inside[worst], worst))
    pins = [(key, printed(values, f"v({net})")) for key, net in PINS]
    worst = min(margins, key=margins.get)
    return rows, pins, margins[worst], worst


def main(argv=None):
    parser = argparse.ArgumentParser(description="operating point of the lane's interfaces")
    parser.add_argument("step", choices=["probes", "report"])
    parser.add_argument("netlists", nargs="+")
    parser.add_argument("--schematic", nargs="*", default=[],
                        help="the blocks' schematics, on which extracted devices are placed")
    parser.add_argument("--log")
    parser.add_argument("--table")
    arguments = parser.parse_args(argv)
    try:
        text = ""
        for path in arguments.netlists:
            with open(path) as netlist:
                text += netlist.read() + "\n"
        circuits = subcircuits(text)
        schematics = {}
        for path in arguments.schematic:
            with open(path) as netlist:
                schematics.update(subcircuits(netlist.read()))
        placed = placements(circuits, schematics)
        if arguments.step == "probes":
            print(probes(circuits, placed), end="")
            return 0
        if not arguments.log:
            raise NetlistError("report needs --log")
        with open(arguments.log) as log:
            rows, pins, least, device = report(circuits, log.read(), placed)
    except (OSError, NetlistError) as error:
        print(f"oppoint: {error}", file=sys.stderr)
        return 1
    table = ["| interface | p (V) | n (V) | headroom (mV) | least margin at |",
             "|---|---|---|---|---|"]
    for key, levels, margin, where in rows:
        print(f"{key}_p_v = {levels[0]:.4f}")
        print(f"{key}_n_v = {levels[1]:.4f}")
        print(f"{key}_headroom_mv = {margin * 1e3:.1f}")
        table.append(f"| {key} | {levels[0]:.3f} | {levels[1]:.3f} | {margin * 1e3:.0f} | {where} |")
    for key, level in pins:
        print(f"{key}_v = {level:.4f}")
    print(f"least_headroom_mv = {least * 1e3:.1f}")
    table.append(f"\nLeast margin {least * 1e3:.0f} mV at {device}.")
    if arguments.table:
        with open(arguments.table, "w") as out:
            out.write("\n".join(table) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
