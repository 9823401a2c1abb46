"""The slice's supply current by block: a copy of rx_slice whose instances each draw vdd through a 0 V source."""
import re

# group names by subcircuit
GROUPS = {
    "rx_bias": "bias",
    "rx_tia": "tia",
    "rx_rcal": "termination_replica",
    "rx_ctle": "ctle",
    "rx_dfe_ff": "flip_flops",
    "rx_idac": "dacs",
    "rx_clkbuf": "clock_buffer",
    "rx_div2": "cml_divider",
    "rx_demux2": "demux",
    "rx_c2c": "converters",
    "rx_clkdiv": "tspc_divider",
    "rx_deser8": "deserialisers",
    "rx_retime": "retimer",
}
SUM_TOLERANCE = 0.005
METER_NOTE = ("* supply meters: each instance draws vdd through its own 0 V source, a measuring instrument and nothing"
              " else; every other line is that of rx/rx_slice.sp")


class PowerError(RuntimeError):
    pass


def subcircuit_ports(text):
    """The port names of every subcircuit defined in a netlist, by lower-case subcircuit name.

    Parameters after the ports are written either after `params:` or as name=value."""
    ports = {}
    for line in text.splitlines():
        words = line.lower().split()
        if words[:1] != [".subckt"] or len(words) < 2:
            continue
        names = []
        for word in words[2:]:
            if word == "params:" or "=" in word:
                break
            names.append(word)
        ports[words[1]] = names
    return ports


def supply_net(instance):
    return f"vdd_{instance}"


def meter_source(instance):
    return f"vsupply_{instance}"


def meter_vector(instance, parent="xslice"):
    """The ngspice vector of an instance's supply current, positive into the block."""
    return f"i(v.{parent}.{meter_source(instance)})"


def _slice_span(lines, name):
    starts = [k for k, line in enumerate(lines) if line.lower().split()[:2] == [".subckt", name]]
    if len(starts) != 1:
        raise PowerError(f"expected one .subckt {name}, found {len(starts)}")
    ends = [k for k in range(starts[0] + 1, len(lines)) if lines[k].lower().split()[:1] == [".ends"]]
    if not ends:
        raise PowerError(f"no .ends after .subckt {name}")
    if any(line.lstrip().startswith("+") for line in lines[starts[0]:ends[0]]):
        raise PowerError(f"{name} has continuation lines, which the meters do not handle")
    return starts[0], ends[0]


def _instance(words, ports):
    """An instance line's subcircuit, its port tokens and the index of its supply pin."""
    names = [word for word in words[1:] if "=" not in word]
    if not names:
        raise PowerError(f"instance {words[0]} names no subcircuit")
    cell = names[-1].lower()
    if cell not in ports:
        raise PowerError(f"instance {words[0]} is of {cell}, whose ports are not known")
    if "vdd" not in ports[cell]:
        raise PowerError(f"subcircuit {cell} has no vdd port")
    pins = names[:-1]
    if len(pins) != len(ports[cell]):
        raise PowerError(f"instance {words[0]} has {len(pins)} pins where {cell} has {len(ports[cell])} ports")
    return cell, pins, 1 + ports[cell].index("vdd")


def metered_slice(text, ports, name="rx_slice"):
    """The slice's netlist with each instance's vdd pin on its own net, fed from vdd through a 0 V source.

    Returns the new text and each instance's subcircuit, by lower-case instance name. An instance of an
    unknown subcircuit, or whose supply pin is not on vdd, fails: it would be left unmetered."""
    lines = text.splitlines()
    start, end = _slice_span(lines, name)
    taken = {word.lower() for line in lines for word in re.split(r"[\s()=,]+", line) if word}

    # rewire each supply pin
    meters = {}
    for k in range(start + 1, end):
        words = lines[k].split()
        if not words or not words[0].lower().startswith("x"):
            continue
        cell, _, pin = _instance(words, ports)
        instance = words[0].lower()
        if words[pin].lower() != "vdd":
            raise PowerError(f"instance {instance}'s supply pin is on {words[pin]}, not vdd")
        if supply_net(instance) in taken or meter_source(instance) in taken:
            raise PowerError(f"{supply_net(instance)} or {meter_source(instance)} is already a name in {name}")
        words[pin] = supply_net(instance)
        lines[k] = " ".join(words)
        meters[instance] = cell
    if not meters:
        raise PowerError(f"{name} has no instance to meter")

    # meters before .ends
    block = [METER_NOTE] + [f"{meter_source(instance)} vdd {supply_net(instance)} 0" for instance in meters]
    metered = "\n".join(lines[:end] + block + lines[end:]) + "\n"
    check_metered(text, metered, ports, meters, name)
    return metered, meters


def check_metered(original, metered, ports, meters, name="rx_slice"):
    """The metered text differs from the original only in each instance's supply pin and the meters' lines."""
    before, after = original.splitlines(), metered.splitlines()
    start, end = _slice_span(before, name)
    block = [METER_NOTE] + [f"{meter_source(instance)} vdd {supply_net(instance)} 0" for instance in meters]
    if after[end:end + len(block)] != block:
        raise PowerError(f"the meters' lines are not where {name} ends")
    after = after[:end] + after[end + len(block):]
    if len(after) != len(before):
        raise PowerError(f"the metered {name} has {len(after)} lines besides its meters, the original {len(before)}")
    rewired = set()
    for k, (old, new) in enumerate(zip(before, after)):
        old_words, new_words = old.split(), new.split()
        is_instance = start < k < end and old_words[:1] and old_words[0].lower().startswith("x")
        if not is_instance:
            if old != new:
                raise PowerError(f"line {k + 1} of {name} differs from the original: {new[:60]!r}")
            continue
        instance = old_words[0].lower()
        _, _, pin = _instance(old_words, ports)
        changed = [j for j in range(max(len(old_words), len(new_words)))
                   if j >= len(old_words) or j >= len(new_words) or old_words[j] != new_words[j]]
        if changed != [pin] or old_words[pin].lower() != "vdd" or new_words[pin] != supply_net(instance):
            raise PowerError(f"instance {instance} is not rewired on its supply pin alone")
        rewired.add(instance)
    if rewired != set(meters):
        raise PowerError(f"instances rewired {sorted(rewired)} differ from those metered {sorted(meters)}")


def groups_of(meters):
    """Each group's instances; an instance of a subcircuit that belongs to no group fails."""
    groups = {}
    for instance, cell in meters.items():
        if cell not in GROUPS:
            raise PowerError(f"instance {instance} is of {cell}, which belongs to no group")
        groups.setdefault(GROUPS[cell], []).append(instance)
    return groups


def group_powers(powers, meters):
    """Each group's power, summed over its instances, in the order of GROUPS."""
    missing = sorted(set(meters) - set(powers))
    if missing:
        raise PowerError(f"no supply current for {', '.join(missing)}")
    groups = groups_of(meters)
    return {group: sum(powers[instance] for instance in groups[group]) for group in GROUPS.values() if group in groups}


def check_sum(groups, total, tolerance=SUM_TOLERANCE):
    """The groups' powers add up to the slice's, within tolerance of it."""
    added = sum(groups.values())
    if not total > 0 or abs(added - total) > tolerance * total:
        raise PowerError(f"the blocks draw {added * 1e3:.4f} mW in all, the slice's supply {total * 1e3:.4f} mW")
    return added
