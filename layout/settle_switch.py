import sys

from kit import Drawing

drawing = Drawing("settle_switch")

# switch, a at the left and b at the right diffusion
drawing.device("nmos", {"w": "0.5u", "l": "0.5u", "ng": "1"}, 0, 0)

# gate contact above the channel
drawing.rect("GatPoly", 0.34, 0.68, 0.84, 1.1)
drawing.rect("Cont", 0.51, 0.8, 0.67, 0.96)
drawing.rect("Metal1", 0.42, 0.73, 0.76, 1.05)

# source and drain straps, long enough for the metal1 area rule
drawing.rect("Metal1", 0.07, -0.4, 0.23, 0.5)
drawing.rect("Metal1", 0.95, -0.4, 1.11, 0.5)

# body tie
drawing.device("ptap1", {}, 1.6, 0)

# ports
drawing.pin("Metal1", "A", 0.07, -0.4, 0.23, 0.5)
drawing.pin("Metal1", "B", 0.95, -0.4, 1.11, 0.5)
drawing.pin("Metal1", "SETTLE", 0.42, 0.73, 0.76, 1.05)
drawing.pin("Metal1", "VSS", 1.74, 0.14, 2.24, 0.64)

drawing.write(sys.argv[1])
