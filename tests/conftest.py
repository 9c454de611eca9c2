import sys
from pathlib import Path

import numpy
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
sys.path.insert(0, str(ROOT))


def ascii_raw(path, vectors, title="synthetic"):
    names = ["time"] + [name for name in vectors if name != "time"]
    table = numpy.column_stack([numpy.asarray(vectors[name], dtype=float) for name in names])
    lines = ["Title: %s" % title, "Date: none", "Plotname: Transient Analysis", "Flags: real",
             "No. Variables: %d" % len(names), "No. Points: %d" % len(table), "Variables:"]
    for index, name in enumerate(names):
        kind = "time" if name == "time" else "current" if name.startswith("i(") else "voltage"
        lines.append("\t%d\t%s\t%s" % (index, name, kind))
    lines.append("Values:")
    for point, row in enumerate(table):
        lines.append(" %d\t%.15e" % (point, row[0]))
        lines += ["\t%.15e" % value for value in row[1:]]
        lines.append("")
    Path(path).write_text("\n".join(lines) + "\n")


@pytest.fixture
def write_raw():
    return ascii_raw
