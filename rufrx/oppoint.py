# ==============================================================================
# oppoint.py  common mode and headroom at the lane's block interfaces
# ==============================================================================
#
# Headroom at an interface is the least saturation margin (vds - vdsat, the
# PSP model's vsat) of the amplifying devices (instances named xm) of the two
# blocks that meet there.

import argparse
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


class NetlistError(Exception):
    pass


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
            plain = [word for word in words[1:] if "=" not in word]
            if not plain:
                raise NetlistError(f"instance without a master: {line}")
            result[current].append((keyword, plain[-1].lower()))
    return result


def devices(circuits, master, path):
    """(path, model) of every kit MOS below an instance of master."""
    if master not in circuits:
        raise NetlistError(f"no subcircuit {master} in the netlist")
    found = []
    for instance, child in circuits[master]:
        if child in MOS:
            found.append((f"{path}.{instance}", child))
        elif child in circuits:
            found.extend(devices(circuits, child, f"{path}.{instance}"))
        elif child not in KIT:
            raise NetlistError(f"{path}.{instance}: no subcircuit {child} in the netlist")
    return found


def amplifying(circuits):
    return [(path, model) for path, model in devices(circuits, TOP[1], TOP[0])
            if path.rsplit(".", 1)[1].startswith("xm")]


def vector(path, model):
    return f"@n.{path}.{MOS[model]}[vsat]"


def probes(circuits):
    lines = ["op"]
    for _, nets, _ in INTERFACES:
        lines.extend(f"print v({net})" for net in nets)
    lines.extend(f"print {vector(path, model)}" for path, model in amplifying(circuits))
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


def report(circuits, log):
    values = values_of(log)
    margins = {}
    for path, model in amplifying(circuits):
        name = vector(path, model).lower()
        if name not in values:
            raise NetlistError(f"no value printed for {name}")
        margins[path] = values[name]
    rows = []
    for key, nets, blocks in INTERFACES:
        levels = []
        for net in nets:
            name = f"v({net})"
            if name not in values:
                raise NetlistError(f"no value printed for {name}")
            levels.append(values[name])
        inside = {path: margin for path, margin in margins.items()
                  if any(path.startswith(block + ".") for block in blocks)}
        if not inside:
            raise NetlistError(f"no amplifying device in {', '.join(blocks)}")
        worst = min(inside, key=inside.get)
        rows.append((key, levels, inside[worst], worst))
    worst = min(margins, key=margins.get)
    return rows, margins[worst], worst


def main(argv=None):
    parser = argparse.ArgumentParser(description="operating point of the lane's interfaces")
    parser.add_argument("step", choices=["probes", "report"])
    parser.add_argument("netlists", nargs="+")
    parser.add_argument("--log")
    parser.add_argument("--table")
    arguments = parser.parse_args(argv)
    try:
        text = ""
        for path in arguments.netlists:
            with open(path) as netlist:
                text += netlist.read() + "\n"
        circuits = subcircuits(text)
        if arguments.step == "probes":
            print(probes(circuits), end="")
            return 0
        if not arguments.log:
            raise NetlistError("report needs --log")
        with open(arguments.log) as log:
            rows, least, device = report(circuits, log.read())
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
    print(f"least_headroom_mv = {least * 1e3:.1f}")
    table.append(f"\nLeast margin {least * 1e3:.0f} mV at {device}.")
    if arguments.table:
        with open(arguments.table, "w") as out:
            out.write("\n".join(table) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
