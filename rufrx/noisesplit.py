# ==============================================================================
# noisesplit.py  integrated noise terms summed by device group
# ==============================================================================
#
# ngspice names a device's integrated term onoise_total_<device> and each of
# its sources onoise_total_<device>_<source>. A name is taken as a source when
# the name cut at one of its underscores is another term, so a device is
# counted once. The device terms must add in power to onoise_total, which
# catches a device read as a source.
#
# The integrated-noise plot's inoise vectors are not used, because their
# values in an ASCII raw file do not line up with their names.

import argparse
import math
import sys

PREFIX = "onoise_total"
TOLERANCE = 1e-3                # device terms against onoise_total, in rms
CTLE = "ctle_"                  # groups of the CTLE's own devices


class SplitError(Exception):
    pass


def read_raw(path):
    """Vectors of a one-point ASCII raw file: name -> value."""
    with open(path) as source:
        lines = source.read().split("\n")
    header = {}
    index = 0
    while index < len(lines) and lines[index] != "Variables:":
        key, _, value = lines[index].partition(":")
        header[key.strip()] = value.strip()
        index += 1
    try:
        count = int(header["No. Variables"])
        points = int(header["No. Points"])
    except (KeyError, ValueError):
        raise SplitError(f"{path} has no variable or point count")
    if header.get("Plotname") != "Integrated Noise":
        raise SplitError(f"{path} holds '{header.get('Plotname')}', not an integrated noise plot")
    if points != 1:
        raise SplitError(f"{path} holds {points} points, not one")

    names = []
    for line in lines[index + 1:index + 1 + count]:
        fields = line.split("\t")
        if len(fields) < 4 or fields[1].strip() != str(len(names)):
            raise SplitError(f"{path}: variable line '{line}' is garbled")
        names.append(fields[2])
    index += 1 + count
    if index >= len(lines) or lines[index] != "Values:":
        raise SplitError(f"{path} has no values after its {count} variables")
    words = " ".join(lines[index + 1:]).split()
    if len(words) != count + 1 or words[0] != "0":
        raise SplitError(f"{path} holds {len(words) - 1} values for {count} variables")
    try:
        values = [float(word) for word in words[1:]]
    except ValueError as error:
        raise SplitError(f"{path}: {error}")
    return dict(zip(names, values))


def device_terms(vectors):
    """Total and the integrated output noise of each device, in Vrms."""
    terms = {}
    for name, value in vectors.items():
        if name.startswith("v(" + PREFIX) and name.endswith(")"):
            terms[name[2:-1]] = value
    if PREFIX not in terms:
        raise SplitError(f"no {PREFIX} among the vectors")
    total = terms.pop(PREFIX)
    names = {name[len(PREFIX) + 1:] for name in terms}
    devices = {}
    for name in names:
        cuts = [position for position, char in enumerate(name) if char == "_"]
        if any(name[:position] in names for position in cuts):
            continue
        value = terms[f"{PREFIX}_{name}"]
        if not math.isfinite(value):
            raise SplitError(f"device {name} has a term of {value}")
        devices[path(name)] = value
    if not math.isfinite(total) or total <= 0:
        raise SplitError(f"{PREFIX} is {total}")
    summed = math.sqrt(sum(value ** 2 for value in devices.values()))
    if abs(summed / total - 1) > TOLERANCE:
        raise SplitError(f"device terms add to {summed:.6g} V against {PREFIX} {total:.6g} V")
    return total, devices


def path(name):
    """Instance path of a term, n.xafe.xctle.xmpairp.nsg13_lv_nmos -> xafe.xctle.xmpairp.nsg13_lv_nmos."""
    parts = name.split(".")
    return ".".join(parts[1:]) if len(parts) > 1 else name


def read_groups(path_name):
    """Groups in order, one line each: name, then instance paths."""
    groups = []
    with open(path_name) as source:
        for line in source:
            fields = line.split("#", 1)[0].split()
            if not fields:
                continue
            if len(fields) < 2:
                raise SplitError(f"group {fields[0]} lists no device")
            if fields[0] in dict(groups):
                raise SplitError(f"group {fields[0]} is listed twice")
            groups.append((fields[0], fields[1:]))
    if not groups:
        raise SplitError(f"{path_name} lists no group")
    return groups


def split(devices, groups):
    """Noise power of each group. Every device falls in exactly one group."""
    owner = {}
    power = {name: 0.0 for name, _ in groups}
    used = set()
    for device, value in devices.items():
        for name, entries in groups:
            for entry in entries:
                if device == entry or device.startswith(entry + "."):
                    if device in owner and owner[device] != name:
                        raise SplitError(f"{device} falls in {owner[device]} and {name}")
                    owner[device] = name
                    used.add(entry)
        if device in owner:
            power[owner[device]] += value ** 2
    missing = sorted(set(devices) - set(owner))
    if missing:
        raise SplitError(f"{len(missing)} devices fall in no group: {' '.join(missing[:20])}")
    unused = [entry for _, entries in groups for entry in entries if entry not in used]
    if unused:
        raise SplitError(f"no noise term for {' '.join(unused)}")
    return power


def figures(total, power, transimpedance):
    """Input-referred figures in nArms, and each CTLE group's share of the CTLE's power."""
    scale = 1e9 / transimpedance
    lines = []
    for name, value in power.items():
        lines.append((f"noise_{name}_na", math.sqrt(value) * scale))
    ctle = sum(value for name, value in power.items() if name.startswith(CTLE))
    lines.append(("noise_ctle_na", math.sqrt(ctle) * scale))
    lines.append(("noise_split_na", math.sqrt(sum(power.values())) * scale))
    lines.append(("noise_ngspice_na", total * scale))
    if ctle > 0:
        for name, value in power.items():
            if name.startswith(CTLE):
                lines.append((f"share_{name}_pct", 100 * value / ctle))
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description="integrated noise terms summed by device group")
    parser.add_argument("raw")
    parser.add_argument("groups")
    parser.add_argument("--transimpedance-kohm", type=float, required=True)
    arguments = parser.parse_args(argv)
    try:
        if not arguments.transimpedance_kohm > 0:
            raise SplitError(f"transimpedance of {arguments.transimpedance_kohm} kOhm")
        total, devices = device_terms(read_raw(arguments.raw))
        power = split(devices, read_groups(arguments.groups))
        for name, value in figures(total, power, arguments.transimpedance_kohm * 1e3):
            print(f"{name} = {value:.2f}")
    except (OSError, SplitError) as error:
        print(f"noisesplit: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
