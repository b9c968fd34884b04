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


# What a caller may expect of every plot in a file: its Flags and its scale's name.
EXPECT = {"time": ("real", "time"), "frequency": ("complex", "frequency")}
# Flags ngspice writes: 'real' or 'complex', and 'padded' (the default, every vector the
# scale's length).  'unpadded' vectors may be shorter: this reader does not lay them out.
_FLAGS = ({"real"}, {"complex"}, {"real", "padded"}, {"complex", "padded"})


def _count(fields, key, path, pos, least):
    """A header count (No. Variables, No. Points): a whole number >= least."""
    text = fields[key]
    if not text.isdigit() or int(text) < least:
        raise RawError(f"{path}: plot {fields.get('Plotname', '?')!r} at byte {pos}: "
                       f"'{key}: {text}' is not a whole number >= {least}")
    return int(text)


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
            if len(parts) < 3 or parts[0] != str(len(names)):
                raise RawError(f"{path}: bad variable line {line!r} (expected index "
                               f"{len(names)}, a name and a type)")
            if parts[1].lower() in names:
                raise RawError(f"{path}: vector {parts[1].lower()!r} listed twice")
            names.append(parts[1].lower())
            continue
        in_vars = False
        key, sep, value = line.partition(":")
        if not sep:
            raise RawError(f"{path}: bad header line {line!r}")
        key = key.strip()
        if key in fields:
            raise RawError(f"{path}: header at byte {pos} has '{key}:' twice")
        if key == "Variables":
            in_vars = True
        else:
            fields[key] = value.strip()
    for key in ("Plotname", "Flags", "No. Variables", "No. Points"):
        if key not in fields:
            raise RawError(f"{path}: header at byte {pos} has no '{key}:' line")
    nvars = _count(fields, "No. Variables", path, pos, 1)
    if len(names) != nvars:
        raise RawError(f"{path}: header declares {nvars} variables, lists {len(names)}")
    return fields, names, end + len(b"Binary:\n")


def read(path, expect=None):
    """All plots of a binary raw file, in file order, as a list of `Plot`.

    `expect`: 'time' (every plot real with a time scale, a transient) or 'frequency' (every
    plot complex with a frequency scale, an AC sweep); None takes any.  Anything else in
    the file than whole plots, a count that is not a whole number (points >= 1, variables
    >= 1), unknown Flags, or a NaN or infinite value raises RawError naming the file."""
    path = Path(path)
    if expect is not None and expect not in EXPECT:
        raise RawError(f"{path}: expect must be one of {sorted(EXPECT)} or None, "
                       f"not {expect!r}")
    try:
        data = path.read_bytes()
    except FileNotFoundError:
        raise RawError(f"{path}: raw file missing") from None
    except OSError as e:
        raise RawError(f"{path}: {e.strerror or e}") from None
    plots, pos = [], 0
    while pos < len(data):
        if not data.startswith(b"Title:", pos):
            raise RawError(f"{path}: expected 'Title:' at byte {pos} after "
                           f"{len(plots)} plot(s); found {data[pos:pos + 16]!r}")
        fields, names, start = _header(data, pos, path)
        name = fields["Plotname"]
        flags = set(fields["Flags"].lower().split())
        if flags not in _FLAGS:
            raise RawError(f"{path}: plot {name!r}: unknown Flags {fields['Flags']!r} "
                           f"(this reader takes 'real' or 'complex', padded)")
        width = 1 if "real" in flags else 2
        if expect is not None and (("real" if width == 1 else "complex"), names[0]) \
                != EXPECT[expect]:
            raise RawError(f"{path}: plot {name!r} is {'real' if width == 1 else 'complex'} "
                           f"over {names[0]!r}; expected a {EXPECT[expect][0]} plot over "
                           f"{EXPECT[expect][1]!r}")
        npoints = _count(fields, "No. Points", path, pos, 1)
        nvars = len(names)
        row = nvars * width * 8
        nbytes = npoints * row
        available = len(data) - start
        if available < nbytes:
            raise RawError(
                f"{path}: plot {name!r} truncated: expected {npoints} points "
                f"({nbytes} bytes), found {available // row} ({available} bytes)")
        values = np.frombuffer(data, dtype="<f8", count=npoints * nvars * width, offset=start)
        values = values.reshape(npoints, nvars, width)
        finite = np.isfinite(values)
        if width == 2:
            finite[:, 0, 1] = True      # the scale's imaginary part is garbage (see below)
        if not finite.all():
            k, i = (int(x[0]) for x in np.nonzero(~finite.all(axis=2)))
            v = values[k, i, 0] if width == 1 else complex(*values[k, i])
            raise RawError(f"{path}: plot {name!r}: {v} in vector "
                           f"{names[i]!r} at point {k} of {npoints} ({names[0]} = "
                           f"{values[k, 0, 0]:.6g})")
        if width == 1:
            vectors = {n: values[:, i, 0].copy() for i, n in enumerate(names)}
        else:
            vectors = {n: values[:, i, 0] + 1j * values[:, i, 1] for i, n in enumerate(names)}
            # The scale is written complex too; its imaginary part is garbage.
            vectors[names[0]] = values[:, 0, 0].copy()
        plots.append(Plot(vectors, name, fields["Flags"], fields.get("Title", ""), path))
        pos = start + nbytes
    if not plots:
        raise RawError(f"{path}: empty raw file")
    return plots
