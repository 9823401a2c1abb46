"""Operating points of the slice by continuation in the shunt, and transients started from them (.ic, uic)."""
import re

import decks
import spice
from spice import SimulationError

MAX_STEP = "2p"
# TSPC nodes float at DC, so the slice's operating point needs a path to ground on every node. ngspice's
# rshunt puts one there; it is a simulator option, not a circuit element, and only the operating-point
# runs carry it. 10 Mohm leaks 70 nA a node at 0.7 V, far more than the kit's devices.
SHUNT = 1e7
# Searched at 10 Mohm from nothing, the slice's operating point takes source stepping (20 s to a minute)
# and at ff with some codes fails. From 10 kohm, where every dynamic node is held firmly, it converges in
# seconds, so the search follows the shunt up to 10 Mohm, each step seeded with the last; between 50 and
# 100 kohm a bistable node folds over, which that step passes by source stepping.
SHUNTS = (1e4, 2e4, 5e4, 1e5, 1e6, SHUNT)
# A shorter ladder for the model's runs. Gmin stepping fails at the fold and costs 40 s before source
# stepping takes over, so its steps go straight to source stepping: 16-19 s in all at tt and ff, the
# analog nodes equal to those of the long ladder.
QUICK_SHUNTS = (1e4, 1e6, SHUNT)
QUICK_CONTINUATIONS = ("gminsteps=0", "")
# The same from 3 kohm, for the runs whose ladder from 10 kohm falls into ngspice's transient operating
# point for minutes at ff: the back end's (every code at zero) and the slice at cal = 1 with sigvt 34 mV
# (590 s in CI on commit 6430e03; 17 s from 3 kohm, and at tt the same node voltages as from 10 kohm).
FIRM_SHUNTS = (3e3, 1e6, SHUNT)
AFTER = "@@after_operating_point"
# A step that fails is run again with gmin stepping off; if the whole continuation fails, the search
# at 10 Mohm alone is tried with spice.CONTINUATIONS in turn.
# The transients start from an operating point (.ic of every node, uic) with no shunt, so a dynamic
# node keeps its charge as the kit's devices let it; the search is done once for each set of codes.


def search(setup, circuit, name, seed=None, shunt=SHUNT, continuations=spice.CONTINUATIONS, control=()):
    """The operating point of a circuit (every line but the analysis), with the clock at rest and the
    pattern at zero. seed, node voltages by name, goes in as .nodeset; control lines run after the
    operating point is printed, and what they print is kept as setup.after_op.

    Returns every node's voltage by lower-case name, and keeps them as the .ic that the circuit's
    transients start from, under the operating point's name."""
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

    control lines run in the last step, after the operating point is printed."""
    circuit = decks.pads_open(setup, codes, cal=cal)
    name = "op_cal" if cal else "op_open"
    seed = None
    try:
        for shunt in shunts:
            seed = nodes(search(setup, circuit, name, seed, shunt, continuations, control if shunt == shunts[-1] else ()))
    except SimulationError as error:
        print(f"# {name}: the continuation in the shunt stopped ({error}); searching at {SHUNT:g} alone")
        seed = nodes(search(setup, circuit, name, control=control))
    return seed


def front_point(setup, codes, build, shunts=SHUNTS, continuations=spice.CONTINUATIONS[:2]):
    """The operating point of a circuit with a driver (and a backplane) on the pads, from the slice's own.

    The AC coupling and the line's shunt branches carry no DC current, so every node between the coupling
    capacitors and the slice sits at its pad's voltage. Seeded with every node of the slice's operating
    point and so, the whole is found in about a second, where a search from the slice's inner nodes alone
    took a minute or more, and at ff failed. build() makes the circuit once the pads' voltages are known
    (the T line's state for a start with uic)."""
    seed = slice_point(setup, codes, shunts=shunts, continuations=continuations)
    setup.pads = (seed["inp"], seed["inn"])
    circuit = build()
    if re.search(r"(?m)^X\w+ tp tn ", circuit):
        seed |= {"tp": seed["inp"], "tn": seed["inn"]}
    return search(setup, circuit, "op_front", seed)


def transient(setup, name, circuit, stop, control, start="op_front"):
    """A transient of the circuit from an operating point found before (uic), then the control lines.

    The codes may differ from those of the operating point: a DAC settles within 0.1 ns
    (doc/failures.md), long before anything is counted."""
    if start not in setup.start:
        raise SimulationError(f"{name}: no operating point {start} to start from")
    body = "\n".join([circuit, setup.start[start], f".tran 1p {stop:.4e} 0 {MAX_STEP} uic", ".control", "run",
                      *control, ".endc"])
    return spice.run(setup, name, body)
