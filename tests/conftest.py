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
    lines = [" ".join(f"{name:<17}" for name in names)]
    for row in np.column_stack(columns):
        lines.append(" ".join(f"{value: .10e}" for value in row))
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
