"""Deck pieces shared by the lane and the model."""
from sim.corner import ROOT

UI = 50e-12
PREAMBLE_UI = 16
ERR_INDEX = 12
RESET_RELEASE = 0.3e-9

# probes inside rx_slice
LATCH_IN = ("xslice.dp", "xslice.dn")
MASTER = ("xslice.xdfe_d.sump", "xslice.xdfe_d.sumn")
CLOCK = ("xslice.ck20p", "xslice.ck20n")
DATA_Q = ("xslice.qdp", "xslice.qdn")
ERROR_Q = ("xslice.qep", "xslice.qen")

BUSES = (("ctle", 4), ("tap", 6), ("thr", 6), ("trimd", 6), ("trime", 6), ("rterm", 4), ("gain", 1), ("chop", 1), ("rcal_en", 1))


def bits(bus, width):
    """A bus's net names, most significant first; a one-bit bus is its own name."""
    return [f"{bus}{bit}" for bit in range(width - 1, -1, -1)] if width > 1 else [bus]


def sources(setup, codes, cal=0, delay=0.0):
    """Supplies, reference, clock, reset and the static code bits around one rx_slice."""
    lines = [
        "Vslice vdd 0 {vdd}",
        "Vbench vddb 0 {vdd}",
        "Iref vddb iref 50u",
        # calibration current with rcal_en only
        f"Ircal vddb ircal {50e-6 if codes['rcal_en'] else 0:g}",
        f"Xclk ckp ckn 0 clock_source delay={delay:.4e} vcm={{vdd-0.15}}",
        f"Vrstn rstn 0 pwl(0 0 {RESET_RELEASE:.3e} 0 {RESET_RELEASE + 20e-12:.3e} {{vdd}})",
        f"Vcal cal 0 {{{'vdd' if cal else 0}}}",
    ]
    for bus, width in BUSES:
        for bit, net in zip(range(width - 1, -1, -1), bits(bus, width)):
            level = "vdd" if (codes[bus] >> bit) & 1 else "0"
            lines.append(f"V{net} {net} 0 {{{level}}}")
    return "\n".join(lines)


def alter_code(setup, bus, code):
    """ngspice commands that set a code bus's bit sources during a run."""
    width = dict(BUSES)[bus]
    return [f"alter v{net} = {setup.vdd if (code >> bit) & 1 else 0}"
            for bit, net in zip(range(width - 1, -1, -1), bits(bus, width))]


def slice_line():
    buses = " ".join(net for bus, width in BUSES for net in bits(bus, width))
    return f"Xslice inp inn ckp ckn iref ircal rstn cal {buses} {' '.join(bits('rxd', 16))} err ck625 rcal_hi vdd 0 rx_slice"


def front(setup, pattern):
    """Driver, backplane with each side's DC voltage (for a start from .ic), pads and slice."""
    vp, vn = setup.pads
    return "\n".join([
        f".include {ROOT}/rx/rx_slice.sp",
        f".include {ROOT}/bench/backplane.sp",
        f".include {ROOT}/bench/sources.sp",
        f".include {pattern}",
        "Xdrv tp tn 0 tx_driver",
        "Xpadt tp tn 0 pad_esd",
        f"Xline tp tn inp inn 0 backplane vp={vp:.6g} vn={vn:.6g}",
        "Xpadr inp inn 0 pad_esd",
        slice_line(),
    ])


def pads_open(setup, codes, cal=0, delay=0.0):
    """The slice alone, its pads held by 1 Mohm: the circuit of the trim search and the headroom table."""
    return "\n".join([f".include {ROOT}/rx/rx_slice.sp", f".include {ROOT}/bench/sources.sp",
                      "Rinp inp 0 1meg", "Rinn inn 0 1meg", slice_line(), sources(setup, codes, cal=cal, delay=delay)])


def quiet_front(setup, codes):
    """Driver, backplane and slice with the pattern at rest: the operating point of every pattern deck,
    since each pattern stays at zero for its first 4 UI."""
    return "\n".join([front(setup, rest_pattern(setup)), sources(setup, codes)])


def rest_pattern(setup):
    """A driver pattern that stays at zero."""
    pattern = setup.folder / "rest_pattern.sp"
    pattern.write_text(".subckt tx_pattern sym gnd\nVsym sym gnd 0\n.ends tx_pattern\n")
    return pattern


def signed(code):
    """Sign-magnitude code of the DACs: bit 5 is the sign."""
    return (32 if code < 0 else 0) | min(abs(code), 31)
