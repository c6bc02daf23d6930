import sys

from kit import Drawing, Fingers, wire

SINK = dict(kind="nmosHV", width=8, length=8, count=4)
PITCH = 36.82

drawing = Drawing("level_shift")


def via(x, y, bottom="Metal1", top="Metal2"):
    drawing.stack(bottom, top, x, y)


def riser(x, y1, y2, bottom="Metal1"):
    # metal2 from a rail up to a metal3 track
    via(x, y1, bottom, "Metal2")
    wire(drawing, "Metal2", [(x, y1), (x, y2)])
    via(x, y2, "Metal2", "Metal3")


# sinks m3 (lsp) and m4 (lsn) as a checkerboard of four rows, so that both share one centroid
rows = []
for index in range(4):
    left, right = ("m3", "m4") if index % 2 == 0 else ("m4", "m3")
    rows.append({left: Fingers(drawing, x=0, y=12 * index, contact="left", **SINK),
                 right: Fingers(drawing, x=PITCH, y=12 * index, contact="right", **SINK)})
top = 12 * len(rows)
drawing.rect("ThickGateOx", -1.0, -1.9, 71.9, top - 3.2)

# sources on one vss rail a row, ties below each rail
for row in rows:
    first = min(row.values(), key=lambda sink: sink.x)
    drawing.rect("Metal1", first.bottom_right - 0.1, first.bottom_y - 0.2, PITCH + 0.1, first.bottom_y + 0.2)
    for x in (4, 18, 30, 42, 55, 66):
        drawing.device("ptap1", {}, x, first.y - 1.5)
    via(35.32, first.bottom_y)
wire(drawing, "Metal2", [(35.32, rows[0]["m3"].bottom_y), (35.32, rows[-1]["m3"].bottom_y)])

# followers m1 (outp to lsp) and m2 (outn to lsn) outside the sinks, drains on vdd
m1 = Fingers(drawing, "nmos", 8, 1, 1, -5, 0, contact="left")
m2 = Fingers(drawing, "nmos", 8, 1, 1, 73, 0, contact="right")

# vbl on the gates, one metal2 line a column
bias, shifted, inverted, supply = top - 1, top, top + 1, top + 2
for sink in rows[0].values():
    wire(drawing, "Metal2", [sink.gate, (sink.gate_x, bias)])
    via(sink.gate_x, bias, "Metal2", "Metal3")
for row in rows:
    for sink in row.values():
        via(*sink.gate)
wire(drawing, "Metal3", [(rows[0]["m3"].gate_x, bias), (rows[0]["m4"].gate_x, bias)])

# lsp, lsn and vdd tracks above the sinks
for row in rows:
    riser(row["m3"].stripe(1), row["m3"].top_y, shifted)
    riser(row["m4"].stripe(2) - 0.1, row["m4"].top_y, inverted)
riser(m1.stripe(0), m1.bottom_y, shifted)
riser(m2.stripe(0), m2.bottom_y, inverted)
wire(drawing, "Metal3", [(m1.stripe(0), shifted), (PITCH + 8.53, shifted)])
wire(drawing, "Metal3", [(16.81, inverted), (m2.stripe(0), inverted)])
riser(m1.stripe(1), m1.top_y, supply)
riser(m2.stripe(1), m2.top_y, supply)
wire(drawing, "Metal3", [(m1.stripe(1), supply), (m2.stripe(1), supply)])

# ports
drawing.pin("Metal3", "VDD", m1.stripe(1), supply - 0.15, m2.stripe(1), supply + 0.15)
drawing.pin("Metal1", "VSS", 4, -0.9, 30, -0.5)
drawing.pin("Metal1", "OUTP", m1.gate_x - 0.21, m1.gate[1] - 0.21, m1.gate_x + 0.21, m1.gate[1] + 0.21)
drawing.pin("Metal1", "OUTN", m2.gate_x - 0.21, m2.gate[1] - 0.21, m2.gate_x + 0.21, m2.gate[1] + 0.21)
drawing.pin("Metal3", "LSP", m1.stripe(0), shifted - 0.15, PITCH + 8.53, shifted + 0.15)
drawing.pin("Metal3", "LSN", 16.81, inverted - 0.15, m2.stripe(0), inverted + 0.15)
drawing.pin("Metal3", "VBL", rows[0]["m3"].gate_x, bias - 0.15, rows[0]["m4"].gate_x, bias + 0.15)

drawing.write(sys.argv[1])
