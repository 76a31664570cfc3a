#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# draw_dac.py   draws the lact_dac schematic and symbol arrays
# ----------------------------------------------------------------------------
"""Writes cells/lact_dac.sch and cells/lact_dac.sym.

The DAC is thirteen copies of one switched-unit output, too repetitive to
place by hand. Edit the sizes here and rerun; the schematic says it was drawn
by this script.
"""
from pathlib import Path

HERE = Path(__file__).resolve().parent

# ----------------------------------------------------------------------------
# Sizes
# ----------------------------------------------------------------------------
IX0             = 0.84     # uA, full-scale reference of every output
REFERENCE_W     = 4 * IX0  # nbias mirrors 1 uA per 4 um at L = 4
LINE_GAIN       = 8        # each line diode runs at this multiple of IX0
FINGER_W        = 0.5      # every DAC device is fingers of 0.5/4, one model bin
UNIT_L          = 4
MAIN_FINGERS    = 6        # a main unit, IX0/64, is six fingers
REPLICA_FINGERS = 5        # a replica unit is five fingers, so the copy ratio is 5/6
CASCODE_L       = 1
SWITCH_W        = 0.42
SWITCH_L        = 0.15
WEIGHTS         = [1, 2, 4, 8, 16, 32]

# The replica keeps the unit finger. A longer or stacked replica finger was
# tried and its copy ratio moved by 3 to 13% between ss_cold and ff_hot.

MAIN = ["o1fp", "o1gp", "o1fn", "o1gn", "o1x", "o1b",
        "o2fp", "o2gp", "o2fn", "o2gn", "o2x", "o2b"]

PORTS = (["vdd", "vss", "en", "nbias", "boost"] + ["d%d" % i for i in range(6)]
         + ["b%db" % i for i in range(6)] + MAIN + ["rep"])

MOS_AREAS = ('ad="\'int((nf+1)/2) * W/nf * 0.29\'" pd="\'2*int((nf+1)/2) * (W/nf + 0.29)\'" '
             'as="\'int((nf+2)/2) * W/nf * 0.29\'" ps="\'2*int((nf+2)/2) * (W/nf + 0.29)\'" '
             'nrd="\'0.29 / W\'" nrs="\'0.29 / W\'" sa=0 sb=0 sd=0')


class Sheet:
    def __init__(self):
        self.lines = ["v {xschem version=3.4.5 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}\n"]
        self.count = 0
        self.slot = 0

    def text(self, words, x, y, size=0.2):
        self.lines.append("T {%s} %d %d 0 0 %s %s {}\n" % (words, x, y, size, size))

    def label(self, x, y, net):
        self.count += 1
        self.lines.append("C {lab_pin.sym} %d %d 0 0 {name=l%d lab=%s}\n" % (x, y, self.count, net))

    def next_place(self, row_length=8):
        x, y = 260 * (self.slot % row_length), 200 * (self.slot // row_length)
        self.slot += 1
        return x, y

    def mos(self, kind, name, drain, gate, source, bulk, width, length, reason=None, fingers=1):
        x, y = self.next_place()
        self.lines.append("C {sky130_fd_pr/%s.sym} %d %d 0 0 {name=%s L=%s W=%s nf=%d mult=1 model=%s spiceprefix=X\n%s}\n"
                          % (kind, x, y, name, length, width, fingers, kind, MOS_AREAS))
        top, bottom = (drain, source) if kind.startswith("nfet") else (source, drain)
        self.label(x + 20, y - 30, top)
        self.label(x + 20, y + 30, bottom)
        self.label(x - 20, y, gate)
        self.label(x + 20, y, bulk)
        if reason:
            self.text(reason, x - 60, y + 45, 0.15)

    def wire(self, net, value):
        x, y = self.next_place()
        self.lines.append("C {capa.sym} %d %d 0 0 {name=Cw_%s m=1 value=%s footprint=1206 device=\"wire estimate\"}\n"
                          % (x, y, net, value))
        self.label(x, y - 30, net)
        self.label(x, y + 30, "vss")


def group(sheet, prefix, fingers, output, bit, first, series=1):
    width = round(FINGER_W * fingers, 4)
    top = "vdd"
    for level in range(series):
        node = "%s_s%d" % (prefix, level) if level < series - 1 else "%s_c" % prefix
        sheet.mos("pfet_01v8", "M%s_%d" % (prefix, level), node, "vdp", top, "vdd", width, UNIT_L,
                  "%d fingers on the fixed line" % fingers if first else None, fingers=fingers)
        top = node
    source = top
    drain = output if bit is None else "%s_k" % prefix
    sheet.mos("pfet_01v8", "M%s_k" % prefix, drain, "vdc", source, "vdd", width, CASCODE_L,
              "cascode, same fingers" if first else None, fingers=fingers)
    if bit is not None:
        sheet.mos("pfet_01v8", "M%s_o" % prefix, output, "b%db" % bit, drain, "vdd", SWITCH_W, SWITCH_L,
                  "minimum switch to the output" if first else None)
        sheet.mos("pfet_01v8", "M%s_d" % prefix, "dump", "d%d" % bit, drain, "vdd", SWITCH_W, SWITCH_L,
                  "to the dump while searching, open once held" if first else None)


def output(sheet, name, replica=False):
    per_unit = REPLICA_FINGERS if replica else MAIN_FINGERS
    first = name in ("o1fp", "rep")
    group(sheet, name + "f", 32 * per_unit, name, None, first)
    # Three fingers, each two in series, add about half a unit, so the search
    # rounds instead of truncating.
    if replica:
        group(sheet, name + "h", REPLICA_FINGERS, name, None, True, series=2)
    for bit, weight in enumerate(WEIGHTS):
        group(sheet, "%s%d" % (name, bit), weight * per_unit, name, bit, first and bit == 0)
    sheet.wire(name, "10f")


def draw():
    sheet = Sheet()
    sheet.text("lact_dac  six-bit offset-binary switched-unit current DAC", 0, -500, 0.5)
    sheet.text("Drawn by cells/draw_dac.py, do not edit by hand. I(code) = IX0 (32 + code)/64, IX0 = %g uA "
               "set by MNR. Cw_* are wiring estimates." % IX0, 0, -440, 0.25)
    sheet.text("d0 to d5 are high for a bit that is on or once the code is held, so the units of a bit "
               "that is off stop instead of feeding the dump.", 0, -410, 0.25)
    for index, port in enumerate(PORTS):
        kind = "iopin" if port in ("vdd", "vss") else ("opin" if port in MAIN + ["rep"] else "ipin")
        sheet.lines.append("C {%s.sym} -400 %d 0 0 {name=p%d lab=%s}\n" % (kind, -400 + 20 * index, index, port))

    # fixed bias lines
    # The units of the bits that are off stop when the code is held, which
    # kicks both lines. Four times the diode current brings the lines back
    # within the six settling cycles before ready.
    sheet.mos("nfet_01v8", "MNR", "vdp", "nbias", "vss", "vss", LINE_GAIN * REFERENCE_W, 4,
              "%g uA, %d x IX0 from iref" % (LINE_GAIN * IX0, LINE_GAIN))
    sheet.mos("pfet_01v8", "MPR", "vdp", "vdp", "vdd", "vdd", FINGER_W * 64 * MAIN_FINGERS * LINE_GAIN, UNIT_L,
              "%d x 64 units, sets the unit density" % LINE_GAIN, fingers=64 * MAIN_FINGERS * LINE_GAIN)
    sheet.mos("nfet_01v8", "MNC", "vdc", "nbias", "vss", "vss", 2 * LINE_GAIN, 4,
              "%g uA for the cascode line" % (0.5 * LINE_GAIN))
    sheet.mos("pfet_01v8", "MPC", "vdc", "vdc", "vdd", "vdd", 8 * LINE_GAIN, 8,
              "W/L = 1 per 0.5 uA keeps the replica cascodes 50 mV from triode at ss_cold, code 63")
    # Boost: during the bias wait a second diode joins each line with its own
    # sink at the same density, so the line slews fast and keeps its voltage
    # when the boost ends.
    sheet.mos("pfet_01v8", "MPRB", "vdp_boost", "vdp", "vdd", "vdd", FINGER_W * 256 * MAIN_FINGERS, UNIT_L,
              "256 units, same density", fingers=256 * MAIN_FINGERS)
    sheet.mos("nfet_01v8", "MNRJ", "vdp", "boost", "vdp_boost", "vss", 2, 0.15,
              "joins the boost diode to the line; 2 um keeps the drop at 4.8 uA under 1 mV")
    sheet.mos("nfet_01v8", "MNRS", "vdp_boost", "boost", "vdp_sink", "vss", 2, 0.15, "opens the boost sink")
    sheet.mos("nfet_01v8", "MNRB", "vdp_sink", "nbias", "vss", "vss", 4 * REFERENCE_W, 4,
              "%g uA while boost is high" % (4 * IX0))
    sheet.mos("pfet_01v8", "MPCB", "vdc_boost", "vdc", "vdd", "vdd", 32, 8, "same density as MPC")
    sheet.mos("nfet_01v8", "MNCJ", "vdc", "boost", "vdc_boost", "vss", 2, 0.15, "as MNRJ for the cascode line")
    sheet.mos("nfet_01v8", "MNCS", "vdc_boost", "boost", "vdc_sink", "vss", 2, 0.15, "as MNRS")
    sheet.mos("nfet_01v8", "MNCB", "vdc_sink", "nbias", "vss", "vss", 8, 4, "2 uA while boost is high")
    sheet.mos("nfet_01v8", "MND", "dump", "dump", "vss", "vss", 4, 1, "dump diode near the outputs' level")
    # power-down: every line and boost node to a rail
    sheet.mos("pfet_01v8", "MPI", "enb", "en", "vdd", "vdd", 0.84, 0.15, "en inverter")
    sheet.mos("nfet_01v8", "MNI", "enb", "en", "vss", "vss", 0.42, 0.15)
    sheet.mos("pfet_01v8", "MPRO", "vdp", "en", "vdd", "vdd", 2, 0.5,
              "pulls the 50 pF line to vdd in 0.1 us; L = 0.5 keeps its leakage off the line")
    sheet.mos("pfet_01v8", "MPCO", "vdc", "en", "vdd", "vdd", 2, 0.5, "as MPRO for the cascode line")
    sheet.mos("pfet_01v8", "MPRP", "vdp_boost", "boost", "vdd", "vdd", 0.42, 0.5,
              "boost diode shorted while boost is low, so it carries nothing")
    sheet.mos("pfet_01v8", "MPCP", "vdc_boost", "boost", "vdd", "vdd", 0.42, 0.5, "as MPRP")
    sheet.mos("nfet_01v8", "MNRO", "vdp_sink", "enb", "vss", "vss", 0.42, 0.5, "sink nodes to vss in power-down")
    sheet.mos("nfet_01v8", "MNCO", "vdc_sink", "enb", "vss", "vss", 0.42, 0.5)
    sheet.mos("nfet_01v8", "MNDO", "dump", "enb", "vss", "vss", 0.42, 0.5, "dump to vss in power-down")
    # The integrators' diodes on the outputs hold their gates for tens of us
    # after a sleep, and their loops then draw 1/t current through the
    # capacitor discharge switches. The outputs are therefore pulled to vss.
    for index, name in enumerate(MAIN):
        sheet.mos("nfet_01v8", "MNO%d" % index, name, "enb", "vss", "vss", 0.42, 0.5,
                  "output to vss in power-down, L = 0.5 for low off leakage" if index == 0 else None)
    # Without a pull-up the replica output floats in power-down and is kicked
    # above vdd when vdc rises.
    sheet.mos("pfet_01v8", "MPREPO", "rep", "en", "vdd", "vdd", 0.42, 0.5, "replica output to vdd in power-down")
    for net, value in (("vdp", "50f"), ("vdc", "50f"), ("dump", "30f"), ("enb", "5f")):
        sheet.wire(net, value)

    for name in MAIN:
        output(sheet, name)
    output(sheet, "rep", replica=True)

    (HERE / "lact_dac.sch").write_text("".join(sheet.lines))

    height = 20 * len(PORTS)
    symbol = ["v {xschem version=3.4.5 file_version=1.2}\nG {}\nK {type=subcircuit\nformat=\"@name @pinlist @symname\"\n"
              "template=\"name=x1\"\n}\nV {}\nS {}\nE {}\n",
              "L 4 -80 -20 80 -20 {}\nL 4 80 -20 80 %d {}\nL 4 80 %d -80 %d {}\nL 4 -80 %d -80 -20 {}\n"
              % (height, height, height, height)]
    for index, port in enumerate(PORTS):
        y = 20 * index
        direction = "inout" if port in ("vdd", "vss") else ("out" if port in MAIN + ["rep"] else "in")
        symbol.append("B 5 -102.5 %.1f -97.5 %.1f {name=%s dir=%s}\nL 4 -100 %d -80 %d {}\nT {%s} -75 %d 0 0 0.15 0.15 {}\n"
                      % (y - 2.5, y + 2.5, port, direction, y, y, port, y - 5))
    symbol.append("T {@symname} -60 -45 0 0 0.3 0.3 {}\nT {@name} 85 -35 0 0 0.2 0.2 {}\n")
    (HERE / "lact_dac.sym").write_text("".join(symbol))


if __name__ == "__main__":
    draw()
