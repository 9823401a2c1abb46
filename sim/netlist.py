"""The slice's transistors by the full net names of a deck that places rx_slice as xslice."""
import re

from sim.corner import ROOT


def devices():
    """(block instance, device, drain, gate, source, kind, fins) of every transistor in rx_slice, by full net name."""
    slice_text = (ROOT / "rx/rx_slice.sp").read_text()
    # slice ports keep their names
    top = set(re.search(r"(?m)^\.subckt rx_slice (.*)$", slice_text)[1].split())
    found = []
    for line in slice_text.splitlines():
        words = line.split()
        if not words or not words[0].startswith("x"):
            continue
        instance, cell = words[0], next(word for word in words if word.startswith("rx_"))
        nets = words[1:words.index(cell)]
        text = (ROOT / f"rx/{cell}.sp").read_text()
        ports = re.search(rf"(?m)^\.subckt {cell} (.*?) params:", text)[1].split()
        outside = dict(zip(ports, nets))

        def net(name):
            inner = outside.get(name)
            if inner is None:
                return f"xslice.{instance}.{name}"
            if inner in top:
                return "0" if inner == "vss" else inner
            return f"xslice.{inner}"

        for words in (line.split() for line in text.splitlines()):
            if words and words[0].startswith("N"):
                fins = re.search(r"nfin=\{?([^ }]+)", " ".join(words))[1]
                found.append((instance, words[0], net(words[1]), net(words[2]), net(words[3]), words[5], fins))
    return found
