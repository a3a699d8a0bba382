#!/usr/bin/env python3
# ==============================================================================
# draw_rx_th.py  -  writes the rx_th schematic
# ==============================================================================
"""Write xschem/rx_th.sch: the positive track switch on the left, the
equaliser in the middle and the negative track switch mirrored on the right,
each boost driver drawn between vdd and vss. A boost capacitor is charged
to vdd in hold and stacked on the vbt rail while its switch conducts, so the
switch gate stands at about 0.8 of vdd plus vbt."""

import sys

RAIL_TOP    = -700
RAIL_BOTTOM = 300
ORIGIN_P    = 0
ORIGIN_E    = 2000
ORIGIN_N    = 4800

JUNCTIONS = ('ad="\'int((nf+1)/2) * W/nf * 0.29\'" as="\'int((nf+2)/2) * W/nf * 0.29\'" '
             'pd="\'2*int((nf+1)/2) * (W/nf + 0.29)\'" ps="\'2*int((nf+2)/2) * (W/nf + 0.29)\'" '
             'nrd="\'0.29 / W\'" nrs="\'0.29 / W\'" sa=0 sb=0 sd=0')

PINS = {
    "nfet": dict(D=(20, -30), S=(20, 30), G=(-20, 0), B=(20, 0)),
    "pfet": dict(S=(20, -30), D=(20, 30), G=(-20, 0), B=(20, 0)),
    "cap":  dict(c0=(0, -30), c1=(0, 30)),
}


# ------------------------------------------------------------------------------
# sheet
# ------------------------------------------------------------------------------

class Sheet:
    def __init__(self):
        self.devices, self.wires, self.labels, self.texts = [], [], [], []

    def frame(self, origin, mirrored):
        self.origin, self.mirrored = origin, mirrored

    def at(self, x, y):
        return (self.origin - x if self.mirrored else self.origin + x), y

    def device(self, name, model, x, y, nets, width, fingers, reason):
        kind = "cap" if model == "cap" else model[:4]
        x, y = self.at(x, y)
        self.devices.append((name, model, x, y, self.mirrored, width, fingers))
        sign = -1 if self.mirrored else 1
        pins = {}
        for pin, net in nets.items():
            dx, dy = PINS[kind][pin]
            pins[pin] = (x + sign * dx, y + dy)
            if pin == "B":
                stub = (x + sign * (dx + 20), y + dy)
                self.wires.append((pins[pin], stub, net))
                if net in ("vdd", "vss"):
                    self.labels.append((stub, net, not self.mirrored))
            elif pin == "G" and net in ("trk", "trkb", "eq", "eqb", "vdd"):
                self.labels.append((pins[pin], net, self.mirrored))
        shift = (10 if kind == "cap" else 30) if not self.mirrored else (10 if kind == "cap" else -10)
        self.texts.append((reason, x + shift, y + (44 if kind == "cap" else 40)))
        return pins

    def wire(self, net, *points):
        points = [self.at(*p) for p in points]
        for a, b in zip(points, points[1:]):
            self.wires.append((a, b, net))

    def raw(self, net, *points):
        for a, b in zip(points, points[1:]):
            self.wires.append((a, b, net))


# ------------------------------------------------------------------------------
# circuit
# ------------------------------------------------------------------------------

def driver(sheet, side, clock, clock_bar, boost, off):
    """Boost capacitor and its driver for the switch gate g<side>."""
    g, t, b, p, x = ("g" + side, "t" + side, "b" + side, "p" + side, "x" + side)
    sheet.device("Mpu" + side, "pfet_01v8", 0, -500, dict(S="vdd", G=clock, D=p, B="vdd"), 1, 1,
                 "small, only holds Mgate off")
    sheet.device("Mp" + side, "nfet_01v8", 0, -360, dict(D=p, G=clock, S=b, B="vss"), 1, 1,
                 "small, only starts the boost")
    sheet.device("Mpg" + side, "nfet_01v8", 160, -360, dict(D=p, G=g, S=b, B="vss"), 1, 1,
                 "small, holds Mgate on once boosted")
    sheet.device("Mgate" + side, "pfet_01v8", 360, -420, dict(S=t, G=p, D=g, B=t), 8, 2,
                 "wide, so the gate follows the clock")
    sheet.device("Mtop" + side, "pfet_01v8", 560, -580, dict(S="vdd", G=g, D=t, B=t), 2, 1,
                 "small, a whole hold phase to recharge")
    sheet.device("Cb" + side, "cap", 580, -400, dict(c0=t, c1=b), boost[0], 1, boost[1])
    sheet.device("Mbot" + side, "nfet_01v8", 560, -100, dict(D=b, G=clock_bar, S="vss", B="vss"),
                 1, 1, "small, a whole hold phase to empty")
    sheet.device("Mcas" + side, "nfet_01v8", 360, -120, dict(D=g, G="vdd", S=x, B="vss"), off[0], off[1],
                 "keeps Moff within vdd when boosted")
    sheet.device("Moff" + side, "nfet_01v8", 360, 0, dict(D=x, G=clock_bar, S="vss", B="vss"),
                 off[0], off[1], off[2])

    # supplies
    sheet.wire("vdd", (20, -530), (20, RAIL_TOP))
    sheet.wire("vdd", (580, -610), (580, RAIL_TOP))
    sheet.wire("vss", (580, -70), (580, RAIL_BOTTOM))
    sheet.wire("vss", (380, 30), (380, RAIL_BOTTOM))

    # Mgate control
    sheet.wire(p, (20, -470), (20, -420), (20, -390))
    sheet.wire(p, (20, -420), (180, -420), (340, -420))
    sheet.wire(p, (180, -420), (180, -390))

    # bottom plate
    sheet.wire(b, (20, -330), (20, -300), (180, -300), (580, -300), (780, -300))
    sheet.wire(b, (180, -330), (180, -300))
    sheet.wire(b, (580, -370), (580, -300), (580, -130))

    # top plate
    sheet.wire(t, (380, -450), (380, -480), (400, -480), (580, -480))
    sheet.wire(t, (380, -420), (400, -420), (400, -480))
    sheet.wire(t, (580, -550), (580, -520), (580, -480), (580, -430))
    sheet.wire(t, (580, -580), (600, -580), (600, -520), (580, -520))

    # boosted gate
    sheet.wire(g, (380, -390), (380, -260), (380, -150))
    sheet.wire(g, (140, -360), (120, -360), (120, -260), (380, -260), (520, -260), (720, -260))
    sheet.wire(g, (540, -580), (520, -580), (520, -260))
    sheet.wire(x, (380, -90), (380, -30))


def plate_rail(sheet, side, x, width, reason):
    """Bottom plate to the boost rail while the switch conducts."""
    g, b = "g" + side, "b" + side
    sheet.device("Mbt" + side, "nfet_01v8", x, -60, dict(D=b, G=g, S="vbt", B="vss"), width, 1, reason)
    sheet.wire(b, (x + 20, -300), (x + 20, -90))
    sheet.wire(g, (x - 20, -60), (x - 40, -60), (x - 40, -260))
    sheet.wire("vbt", (x + 20, -30), (x + 20, 0))
    sheet.labels.append((sheet.at(x + 20, 0), "vbt", not sheet.mirrored))


def track_half(sheet, side, source, hold):
    driver(sheet, side, "trk", "trkb", (22, "0.97 pF, gate at 0.8 of vdd plus vbt"),
           (16, 4, "16 um, gate down fast: release within 20 ps over the swing"))
    plate_rail(sheet, side, 760, 8, "8 um, plate up to vbt in 30 ps")
    sheet.device("Msw" + side, "nfet_01v8_lvt", 960, -100,
                 dict(D=hold, G="g" + side, S=source, B="vss"), 32, 8, "32 um: tau 0.25 ns at ss and 1.35 V, a third less charge than 48")
    sheet.device("Mdup" + side, "pfet_01v8", 1280, 100,
                 dict(S=hold, G="trkb", D=hold, B="vdd"), 12, 4, "holes for the switch's electrons, held cm within 4 mV")
    sheet.wire(hold, (1300, 70), (1300, 40), (1500, 40))
    sheet.wire(hold, (1300, 130), (1300, 160), (1500, 160))
    sheet.device("Mdum" + side, "nfet_01v8_lvt", 1400, -100,
                 dict(D=hold, G="trkb", S=hold, B="vss"), 32, 8, "full size: the switch gate swings past vdd")
    sheet.device("Ch" + side, "cap", 1600, 0, dict(c0=hold, c1="vss"), 24, 1,
                 "1.17 pF, over 70 x comparator input")

    g = "g" + side
    sheet.wire(g, (720, -260), (920, -260), (920, -100), (940, -100))

    # input
    sheet.wire(source, (880, 0), (980, 0))
    sheet.wire(source, (980, -70), (980, 0))
    sheet.wire(source, (880, 0), (880, 60))

    # hold node
    sheet.wire(hold, (980, -130), (980, -180), (1140, -180), (1420, -180), (1500, -180),
               (1600, -180), (1700, -180))
    sheet.wire(hold, (1420, -130), (1420, -180))
    sheet.wire(hold, (1600, -30), (1600, -180))
    sheet.wire(hold, (1500, -180), (1500, -40), (1500, 160))
    sheet.wire(hold, (1420, -70), (1420, -40), (1500, -40))
    sheet.wire(hold, (1700, -180), (1700, -220))
    sheet.wire("vss", (1600, 30), (1600, RAIL_BOTTOM))
    return sheet.at(880, 60), sheet.at(1700, -220)


def equaliser(sheet):
    driver(sheet, "e", "eq", "eqb", (22, "as in the track switch"),
           (8, 2, "8 um, less load on eqb, so the gate rises early"))
    plate_rail(sheet, "e", 760, 8, "as in the track switch")
    sheet.device("Meq", "nfet_01v8_lvt", -160, -100, dict(D="outp", G="ge", S="outn", B="vss"),
                 48, 8, "as the track switch, shorts within the pulse")
    sheet.wire("ge", (-180, -100), (-200, -100), (-200, -260), (120, -260))
    sheet.wire("outp", (-140, -130), (-140, -180))
    sheet.wire("outn", (-140, -70), (-140, 240))


# ------------------------------------------------------------------------------
# schematic
# ------------------------------------------------------------------------------

def split(wires):
    """Break every segment at the wire ends and pins of its own net lying on it."""
    points = {}
    for a, b, net in wires:
        points.setdefault(net, set()).update([a, b])
    pieces = []
    for a, b, net in wires:
        if a == b:
            continue
        inner = [p for p in points[net] if p not in (a, b) and on_segment(p, a, b)]
        stops = sorted([a, b] + inner)
        pieces += [(s, e, net) for s, e in zip(stops, stops[1:])]
    for a, b, net in pieces:
        for other, ends in points.items():
            if other != net and any(p not in (a, b) and on_segment(p, a, b) for p in ends):
                sys.exit(f"draw_rx_th: {other} ends on a wire of {net}")
    return pieces


def on_segment(p, a, b):
    (x, y), (x1, y1), (x2, y2) = p, a, b
    if x1 == x2:
        return x == x1 and min(y1, y2) < y < max(y1, y2)
    return y == y1 and min(x1, x2) < x < max(x1, x2)


def main(path):
    sheet = Sheet()
    sheet.frame(ORIGIN_P, False)
    inp_at, outp_at = track_half(sheet, "p", "inp", "outp")
    sheet.frame(ORIGIN_E, False)
    equaliser(sheet)
    sheet.frame(ORIGIN_N, True)
    inn_at, outn_at = track_half(sheet, "n", "inn", "outn")

    # hold nodes into the equaliser
    sheet.raw("outp", (1700, -180), (ORIGIN_E - 140, -180))
    sheet.raw("outn", (ORIGIN_N - 1500, 160), (ORIGIN_N - 1500, 240), (ORIGIN_E - 140, 240))

    left, right = -200, ORIGIN_N + 200
    sheet.raw("vdd", (left, RAIL_TOP), (right, RAIL_TOP))
    sheet.raw("vss", (left, RAIL_BOTTOM), (right, RAIL_BOTTOM))

    lines = ["v {xschem version=3.4.7 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]

    # ports
    lines += [
        f"C {{ipin.sym}} {inp_at[0]} {inp_at[1]} 1 0 {{name=p_inp lab=inp}}",
        f"C {{ipin.sym}} {inn_at[0]} {inn_at[1]} 1 0 {{name=p_inn lab=inn}}",
        f"C {{opin.sym}} {outp_at[0]} {outp_at[1]} 3 0 {{name=p_outp lab=outp}}",
        f"C {{opin.sym}} {outn_at[0]} {outn_at[1]} 3 0 {{name=p_outn lab=outn}}",
        f"C {{iopin.sym}} {left} {RAIL_TOP} 0 1 {{name=p_vdd lab=vdd}}",
        f"C {{iopin.sym}} {left} {RAIL_BOTTOM} 0 1 {{name=p_vss lab=vss}}",
    ]
    for i, net in enumerate(["trk", "trkb", "eq", "eqb", "vbt"]):
        y = RAIL_TOP + 160 + 40 * i
        lines.append(f"C {{ipin.sym}} {left - 200} {y} 0 0 {{name=p_{net} lab={net}}}")
        lines.append(f"N {left - 200} {y} {left - 160} {y} {{lab={net}}}")
        lines.append(f"C {{lab_pin.sym}} {left - 160} {y} 0 1 {{name=l_{net} lab={net}}}")

    for name, model, x, y, mirrored, width, fingers in sheet.devices:
        if model == "cap":
            attributes = f"name={name} W={width} L={width} MF=1 model=cap_mim_m3_1 spiceprefix=X"
            symbol = "sky130_fd_pr/cap_mim_m3_1.sym"
        else:
            attributes = (f"name={name} L=0.15 W={width} nf={fingers} mult=1 {JUNCTIONS} "
                          f"model={model} spiceprefix=X")
            symbol = f"sky130_fd_pr/{model}.sym"
        lines.append(f"C {{{symbol}}} {x} {y} 0 {int(mirrored)} {{{attributes}}}")
    for text, x, y in sheet.texts:
        lines.append(f"T {{{text}}} {x} {y} 0 {0} 0.15 0.15 {{}}")
    for (x1, y1), (x2, y2), net in split(sheet.wires):
        lines.append(f"N {x1} {y1} {x2} {y2} {{lab={net}}}")
    for i, ((x, y), net, flip) in enumerate(sheet.labels):
        lines.append(f"C {{lab_pin.sym}} {x} {y} 0 {int(flip)} {{name=l{i} lab={net}}}")
    for net, x in (("gp", ORIGIN_P + 300), ("ge", ORIGIN_E + 300), ("gn", ORIGIN_N - 300)):
        lines.append(f"C {{lab_wire.sym}} {x} -260 0 0 {{name=w_{net} lab={net}}}")

    # titles
    lines += [
        f"T {{rx_th.sch  -  track-and-hold with boosted switch gates and equaliser}} {left} {RAIL_TOP - 200} 0 0 0.5 0.5 {{}}",
        f"T {{generated by scripts/draw_rx_th.py}} {left} {RAIL_TOP - 140} 0 0 0.25 0.25 {{}}",
        f"T {{track switch, positive side}} {ORIGIN_P} {RAIL_TOP - 70} 0 0 0.35 0.35 {{}}",
        f"T {{equaliser}} {ORIGIN_E} {RAIL_TOP - 70} 0 0 0.35 0.35 {{}}",
        f"T {{track switch, negative side}} {ORIGIN_N - 1600} {RAIL_TOP - 70} 0 0 0.35 0.35 {{}}",
    ]
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "xschem/rx_th.sch")
