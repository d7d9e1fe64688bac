# ------------------------------------------------------------------------------
# conftest.py    shared helpers for the extraction tests
# ------------------------------------------------------------------------------

import numpy as np
import pytest


def wrdata_text(scale, vectors, names, scale_name):
    """Text in the layout of ngspice wrdata with wr_singlescale and wr_vecnames."""
    header = [scale_name]
    columns = [np.asarray(scale, dtype=float)]
    for name, vector in zip(names, vectors):
        vector = np.asarray(vector)
        if np.iscomplexobj(vector):
            header += [name, name]
            columns += [vector.real, vector.imag]
        else:
            header += [name]
            columns += [vector]
    lines = ["".join(f" {name:<15}" for name in header)]
    for row in np.column_stack(columns):
        lines.append("".join(f" {value: .8e}" for value in row))
    return "\n".join(lines) + "\n"


@pytest.fixture
def write_wrdata(tmp_path):
    def write(name, scale, vectors, names=None, scale_name=None):
        if scale_name is None:
            scale_name = "frequency" if np.iscomplexobj(vectors[0]) else "time"
        if names is None:
            names = [f"v(n{k})" for k in range(len(vectors))]
        path = tmp_path / name
        path.write_text(wrdata_text(scale, vectors, names, scale_name))
        return path
    return write
