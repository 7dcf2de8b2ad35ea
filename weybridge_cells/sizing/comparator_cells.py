# ------------------------------------------------------------------------------
# comparator_cells.py   Device table of eoc_comparator
# ------------------------------------------------------------------------------

from .devices import Mos

N, P = "nmos", "pmos"

# ---- gain stage --------------------------------------------------------------
# Folded cascode with an NMOS input pair. The tail and the bias branch are
# stacks of the diode unit on NBIAS, so every current follows the core's. The
# load mirror is not cascoded: its output resistance sets the stage gain near
# 57 dB, which keeps the lag of the output node at a 106 V/s ramp within the
# delay line of the set-point budget.
# The output stage has its own supply pin VDDO, so that a testbench can read
# the two budget lines apart. The controller joins it to VDDA.
PORTS = ["VDDA", "VDDO", "GND", "NBIAS", "VSET", "VCELL", "OUT", "OUTB", "AOUT"]
GAIN_STAGE = (
    Mos("MT",   N, 0.5, 1.0,  "tail", "NBIAS", "GND",  "GND",  series=3),
    Mos("MBP",  N, 0.5, 1.0,  "VCP",  "NBIAS", "GND",  "GND",  series=14),
    Mos("MI1",  N, 7.0, 6.0,  "f1",   "VCELL", "tail", "GND",  units=6),
    Mos("MI2",  N, 7.0, 6.0,  "f2",   "VSET",  "tail", "GND",  units=6),
    Mos("MPB",  P, 1.2, 6.0,  "VBP",  "VBP",   "VDDA", "VDDA", units=2),
    Mos("MCP",  P, 2.0, 1.0,  "VCP",  "VCP",   "VBP",  "VDDA"),
    Mos("MF1",  P, 1.2, 6.0,  "f1",   "VBP",   "VDDA", "VDDA", units=6),
    Mos("MF2",  P, 1.2, 6.0,  "f2",   "VBP",   "VDDA", "VDDA", units=6),
    Mos("MC1",  P, 2.0, 1.0,  "o1",   "VCP",   "f1",   "VDDA"),
    Mos("MC2",  P, 2.0, 1.0,  "AOUT", "VCP",   "f2",   "VDDA"),
    Mos("MN1",  N, 4.0, 2.0,  "o1",   "o1",    "GND",  "GND",  units=6),
    Mos("MN2",  N, 4.0, 2.0,  "AOUT", "o1",    "GND",  "GND",  units=6),

    # MH and MS add current into f2 once OUT is low, which moves the falling
    # trip point down by the hysteresis and leaves the rising one alone.
    Mos("MH",   P, 1.2, 6.0,  "h",    "VBP",   "VDDA", "VDDA", series=2),
    Mos("MS",   P, 2.0, 0.4,  "f2",   "OUT",   "h",    "VDDA"),
)

# ---- output stage ------------------------------------------------------------
# MN5 turns the gain stage output into a full swing against MP5, and two
# inverters drive the switch gate demand.
OUTPUT_STAGE = (
    Mos("MN5",  N, 1.0, 0.45, "s2",   "AOUT",  "GND",  "GND"),
    Mos("MP5",  P, 1.2, 6.0,  "s2",   "VBP",   "VDDO", "VDDO"),
    Mos("MAN",  N, 1.0, 0.45, "OUTB", "s2",    "GND",  "GND"),
    Mos("MAP",  P, 2.0, 0.4,  "OUTB", "s2",    "VDDO", "VDDO"),
    Mos("MBN",  N, 1.0, 0.45, "OUT",  "OUTB",  "GND",  "GND"),
    Mos("MBQ",  P, 2.0, 0.4,  "OUT",  "OUTB",  "VDDO", "VDDO"),
)
DEVICES = GAIN_STAGE + OUTPUT_STAGE
CELLS = {"eoc_comparator": (PORTS, DEVICES, ())}


def subckt(devices=None):
    """A plain .subckt of eoc_comparator, for the sizing decks."""
    devices = DEVICES if devices is None else devices
    lines = [".subckt eoc_comparator " + " ".join(PORTS)]
    for device in devices:
        lines += device.spice()
    return lines + [".ends"]
