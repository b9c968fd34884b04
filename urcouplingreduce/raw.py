"""Reader for ngspice binary raw files (`ngspice -b -r out.raw deck.sp`).

Layout (KIT_FACTS, ngspice 45): an ASCII header (`Title:`, `Date:`, `Command:`, `Plotname:`,
`Flags: real|complex`, `No. Variables:`, `No. Points:` padded with blanks so ngspice can rewrite
it at the end, `Variables:` then one line per vector), then `Binary:` and the values point-major
as little-endian float64; in a complex plot every value is a (re, im) pair, the scale too.
Several plots may follow each other in one file.  ngspice lower-cases the names.
"""
from pathlib import Path

import numpy as np


class RawError(RuntimeError):
    pass


class Plot(dict):
    """One plot: vector name -> NumPy array (float64, or complex128 in a complex plot).

    The scale (`time`, `frequency`) is always real.  Header fields are attributes."""

    def __init__(self, vectors, plotname, flags, title, path):
        super().__init__(vectors)
        self.plotname = plotname
        self.flags = flags
        self.title = title
        self.path = path
        self.scale = next(iter(vectors))

    def __repr__(self):
        return (f"Plot({self.plotname!r}, {len(next(iter(self.values())))} points, "
                f"vectors {list(self)})")


def _header(data, pos, path):
    """Parse one ASCII header from data[pos:]; return (fields, names, offset of the values)."""
    end = data.find(b"Binary:\n", pos)
    if end < 0:
        if data.find(b"Values:\n", pos) >= 0:
            raise RawError(f"{path}: ASCII raw file; write it binary (the ngspice default)")
        raise RawError(f"{path}: no 'Binary:' line after byte {pos} (truncated header)")
    lines = data[pos:end].decode("ascii", errors="replace").splitlines()
    fields, names = {}, []
    in_vars = False
    for line in lines:
        if in_vars and line[:1] in ("\t", " "):
            parts = line.split()
            if len(parts) < 3:
                raise RawError(f"{path}: bad variable line {line!r}")
            names.append(parts[1].lower())
            continue
        in_vars = False
        key, sep, value = line.partition(":")
        if not sep:
            raise RawError(f"{path}: bad header line {line!r}")
        key = key.strip()
        if key == "Variables":
            in_vars = True
        else:
            fields[key] = value.strip()
    for key in ("Plotname", "Flags", "No. Variables", "No. Points"):
        if key not in fields:
            raise RawError(f"{path}: header at byte {pos} has no '{key}:' line")
    nvars = int(fields["No. Variables"])
    if len(names) != nvars:
        raise RawError(f"{path}: header declares {nvars} variables, lists {len(names)}")
    return fields, names, end + len(b"Binary:\n")


def read(path):
    """All plots of a binary raw file, in file order, as a list of `Plot`."""
    path = Path(path)
    try:
        data = path.read_bytes()
    except FileNotFoundError:
        raise RawError(f"{path}: raw file missing") from None
    plots, pos = [], 0
    while pos < len(data):
        if not data.startswith(b"Title:", pos):
            raise RawError(f"{path}: expected 'Title:' at byte {pos} after "
                           f"{len(plots)} plot(s); found {data[pos:pos + 16]!r}")
        fields, names, start = _header(data, pos, path)
        flags = fields["Flags"].lower().split()
        if "real" in flags:
            width = 1
        elif "complex" in flags:
            width = 2
        else:
            raise RawError(f"{path}: plot {fields['Plotname']!r}: unknown Flags "
                           f"{fields['Flags']!r}")
        npoints = int(fields["No. Points"])
        nvars = len(names)
        row = nvars * width * 8
        nbytes = npoints * row
        available = len(data) - start
        if available < nbytes:
            raise RawError(
                f"{path}: plot {fields['Plotname']!r} truncated: expected {npoints} points "
                f"({nbytes} bytes), found {available // row} ({available} bytes)")
        values = np.frombuffer(data, dtype="<f8", count=npoints * nvars * width, offset=start)
        values = values.reshape(npoints, nvars, width)
        if width == 1:
            vectors = {n: values[:, i, 0].copy() for i, n in enumerate(names)}
        else:
            vectors = {n: values[:, i, 0] + 1j * values[:, i, 1] for i, n in enumerate(names)}
            # The scale is written complex too; its imaginary part is garbage.
            vectors[names[0]] = values[:, 0, 0].copy()
        plots.append(Plot(vectors, fields["Plotname"], fields["Flags"],
                          fields.get("Title", ""), path))
        pos = start + nbytes
    if not plots:
        raise RawError(f"{path}: empty raw file")
    return plots
