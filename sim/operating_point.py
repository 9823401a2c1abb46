"""Operating points of the slice by continuation in the shunt, and transients started from them."""
import re

from sim import decks
from sim import spice
from sim.spice import SimulationError

MAX_STEP = "2p"
# TSPC nodes float at DC, so we give every node a path to ground with ngspice's rshunt option, which is
# no circuit element, in the operating-point runs only. 10 Mohm leaks 70 nA a node at 0.7 V, far more
# than the kit's devices.
SHUNT = 1e7
# We follow the shunt up from 10 kohm, each step seeded with the last, because from 10 Mohm alone the
# search takes source stepping (20 s to a minute) and fails at ff with some codes. Between 50 and
# 100 kohm a bistable node folds over, and that step passes it by source stepping.
SHUNTS = (1e4, 2e4, 5e4, 1e5, 1e6, SHUNT)
# The model's runs skip gmin stepping, which fails at the fold and costs 40 s before source stepping
# takes over. The short ladder took 16-19 s at tt and ff, with the analog nodes of the long one.
QUICK_SHUNTS = (1e4, 1e6, SHUNT)
QUICK_CONTINUATIONS = ("gminsteps=0", "")
# We start from 3 kohm for the back end (every code at zero) and the slice at cal = 1 with sigvt 34 mV,
# whose ladder from 10 kohm falls into ngspice's transient operating point for minutes at ff. One signoff
# run took 590 s there, and 17 s from 3 kohm, with the node voltages at tt unchanged.
FIRM_SHUNTS = (3e3, 1e6, SHUNT)
AFTER = "@@after_operating_point"


def search(setup, circuit, name, seed=None, shunt=SHUNT, continuations=spice.CONTINUATIONS, control=()):
    """The operating point of a circuit (every line but the analysis), with the clock at rest and the
    pattern at zero. seed, node voltages by name, goes in as .nodeset; control lines run after the
    operating point is printed, and what they print is kept as setup.after_op.

    Returns every node's voltage by lower-case name, and keeps them in setup.start under name as the
    .ic that the circuit's transients start from."""
    lines = [circuit, node_lines(".nodeset", seed or {}), ".control", "op", "print all", f"echo {AFTER}", *control,
             ".endc"]
    text = spice.run(setup, name, "\n".join(lines), shunt, continuations)
    listing, setup.after_op = text.split(AFTER, 1) if AFTER in text else (text, "")
    volts = {node.lower(): float(value) for node, value in re.findall(r"(?m)^([\w.#]+) = ([-+0-9.eE]+)$", listing)}
    if len([node for node in nodes(volts) if node.startswith("xslice.")]) < 100:
        raise SimulationError(f"the operating point printed {len(nodes(volts))} nodes, too few for the slice")
    setup.start[name] = node_lines(".ic", nodes(volts))
    return volts


def nodes(volts):
    """The node voltages of an operating point's printout, without the branch currents."""
    return {node: value for node, value in volts.items() if "#" not in node}


def node_lines(directive, voltages):
    """.nodeset or .ic lines setting each node's voltage, eight nodes a line."""
    items = sorted(voltages.items())
    return "\n".join(f"{directive} " + " ".join(f"v({node})={value:.6g}" for node, value in items[k:k + 8])
                     for k in range(0, len(items), 8))


def slice_point(setup, codes, cal=0, shunts=SHUNTS, continuations=spice.CONTINUATIONS[:2], control=()):
    """The node voltages of the slice's operating point with its pads open, by continuation in the shunt.

    A step that fails runs again with the next continuation. If the ladder fails, the search at SHUNT
    alone tries spice.CONTINUATIONS in turn. control lines run in the last step."""
    circuit = decks.pads_open(setup, codes, cal=cal)
    name = "op_cal" if cal else "op_open"
    seed = None
    try:
        for shunt in shunts:
            seed = nodes(search(setup, circuit, name, seed, shunt, continuations, control if shunt == shunts[-1] else ()))
    except SimulationError as error:
        print(f"# {name}: the continuation in the shunt stopped ({error}); searching at {SHUNT:g} alone")
        seed = nodes(search(setup, circuit, name, control=control))
    setup.points[name] = seed
    return seed


def front_point(setup, codes, build, shunts=SHUNTS, continuations=spice.CONTINUATIONS[:2]):
    """The operating point of a circuit with a driver (and a backplane) on the pads, seeded with the slice's own.

    build() makes the circuit once setup.pads holds the pads' voltages, the T line's state for a start
    with uic. The AC coupling and the line's shunt branches carry no DC current, so every node from the
    coupling capacitors to the slice sits at its pad's voltage. Seeded so, the whole solves in about a
    second, where from the slice's inner nodes alone it took a minute or more and failed at ff."""
    seed = slice_point(setup, codes, shunts=shunts, continuations=continuations)
    setup.pads = (seed["inp"], seed["inn"])
    circuit = build()
    if re.search(r"(?m)^X\w+ tp tn ", circuit):
        seed |= {"tp": seed["inp"], "tn": seed["inn"]}
    return search(setup, circuit, "op_front", seed)


def transient(setup, name, circuit, stop, control, start="op_front"):
    """A transient of the circuit from an operating point found before, then the control lines.

    It starts from the .ic of every node with uic and no shunt, so a dynamic node keeps its charge as
    the devices let it. The codes may differ from the operating point's, since a DAC settles within
    0.1 ns, long before anything is counted."""
    if start not in setup.start:
        raise SimulationError(f"{name}: no operating point {start} to start from")
    body = "\n".join([circuit, setup.start[start], f".tran 1p {stop:.4e} 0 {MAX_STEP} uic", ".control", "run",
                      *control, ".endc"])
    return spice.run(setup, name, body)
