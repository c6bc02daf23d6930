import math
import pathlib

HERE = pathlib.Path(__file__).resolve().parent
HEADER = "# typed out by tests/cases/words_cases.py\n"


def tone(gain_db, count=30, start_ns=141105.45, settling=0):
    amplitude = 2e-3 * 10 ** (gain_db / 20) / 1.2
    lines = []
    for index in range(count):
        time_ns = start_ns + 20000 * index
        density = 0.5 + 0.004 + amplitude * math.sin(2 * math.pi * 2.5e3 * time_ns * 1e-9 + 0.7)
        if index < settling:
            density = 0.9
        lines.append("%.3f %d\n" % (time_ns, round(density * 2 ** 18)))
    return lines


cases = {
    "words_40db.txt": tone(40),
    "words_46db.txt": tone(40 + 20 * math.log10(2)),
    "words_settling.txt": tone(40, count=36, settling=6),
    "words_few.txt": tone(40, count=5),
    "words_bad_line.txt": tone(40)[:12] + ["161105.450 65x536\n"] + tone(40)[13:],
    "words_empty.txt": [],
}

for name, lines in cases.items():
    (HERE / name).write_text(HEADER + "".join(lines))
