# =============================================================================
# conftest.py  shared helpers of the measurement tests
# =============================================================================

import numpy as np
import pytest


def write_wrdata(path, scale, vectors):
    """Write vectors in the ngspice wrdata layout, complex ones as doubled columns."""
    names, columns = [scale[0]], [scale[1]]
    for name, values in vectors.items():
        values = np.asarray(values)
        if np.iscomplexobj(values):
            names += [name, name]
            columns += [values.real, values.imag]
        else:
            names.append(name)
            columns.append(values)
    with open(path, "w") as handle:
        handle.write(" ".join(f"{name:<17}" for name in names) + "\n")
        np.savetxt(handle, np.column_stack(columns), fmt="% .10e", delimiter=" ")


def garble(path, line, old, new):
    """Spoil one number of a written record in place, as a truncated write would."""
    lines = path.read_text().splitlines()
    lines[line] = lines[line].replace(old, new, 1)
    path.write_text("\n".join(lines) + "\n")


@pytest.fixture
def measure(capsys):
    """Run a module main in process and return (exit code, figures, stderr)."""
    from meas.cli import run

    def call(main, argv):
        code = run(main, argv)
        captured = capsys.readouterr()
        return code, printed_figures(captured.out), captured.err

    return call


def printed_figures(text):
    """The "name = number" lines that a command printed, as a dict."""
    figures = {}
    for line in text.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return figures
