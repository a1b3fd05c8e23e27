"""Reader for ngspice raw files, binary and ASCII."""

from dataclasses import dataclass, field
from pathlib import Path

import numpy as np


class RawFileError(Exception):
    """A raw file that is missing, truncated or not in the expected format."""

    def __init__(self, path, reason):
        super().__init__(f"{path}: {reason}")
        self.path = str(path)
        self.reason = reason


@dataclass
class Variable:
    name: str
    kind: str
    data: np.ndarray


@dataclass
class Plot:
    title: str
    date: str
    name: str
    flags: tuple
    variables: list = field(default_factory=list)

    @property
    def is_complex(self):
        return "complex" in self.flags

    @property
    def names(self):
        return [variable.name for variable in self.variables]

    @property
    def scale(self):
        """The first vector (time or frequency), as real numbers."""
        return np.real(self.variables[0].data)

    def find(self, name):
        """Return the variable called name, or None.

        Matching ignores case, and a bare node name also matches its v(...)
        vector because ngspice writes `write f.raw out` as v(out).
        """
        wanted = name.strip().lower()
        candidates = [wanted]
        if not wanted.startswith(("v(", "i(")):
            candidates.append(f"v({wanted})")
        elif wanted.startswith("v(") and wanted.endswith(")"):
            candidates.append(wanted[2:-1])
        for candidate in candidates:
            for variable in self.variables:
                if variable.name.lower() == candidate:
                    return variable
        return None

    def vector(self, name):
        variable = self.find(name)
        if variable is None:
            raise KeyError(f"no vector {name} in plot '{self.name}' (has {', '.join(self.names)})")
        return variable.data


# Header keys of ngspice 45. Command and Option lines may repeat and are not kept.
HEADER_KEYS = {
    "title", "date", "command", "option", "plotname", "flags",
    "no. variables", "no. points", "dimensions", "variables",
}
REQUIRED_KEYS = ("plotname", "flags", "no. variables", "no. points")
KNOWN_FLAGS = {"real", "complex", "padded"}


def write_real(path, name, values, plot_name="calmeas"):
    """One real vector as an ASCII raw file, which ngspice's load command reads."""
    lines = ["Title: calmeas", "Date: none", f"Plotname: {plot_name}", "Flags: real",
             "No. Variables: 1", f"No. Points: {len(values)}", "Variables:", f"\t0\t{name}\tnotype",
             "Values:"]
    lines += [f" {index}\t{value:.15g}" for index, value in enumerate(values)]
    Path(path).write_text("\n".join(lines) + "\n")


def read_raw(path):
    """Read every plot of an ngspice raw file and return them as a list."""
    path = Path(path)
    try:
        content = path.read_bytes()
    except OSError as error:
        raise RawFileError(path, f"cannot read the file ({error.strerror or error})") from None

    reader = _Reader(path, content)
    plots = []
    while reader.skip_blank():
        plots.append(reader.plot(len(plots) + 1))
    if not plots:
        raise RawFileError(path, "empty file, no plot found")
    return plots


class _Reader:
    def __init__(self, path, content):
        self.path = path
        self.content = content
        self.position = 0
        self.line_number = 0

    def fail(self, reason):
        raise RawFileError(self.path, reason)

    def skip_blank(self):
        """Move past blank lines and report whether anything is left."""
        while self.position < len(self.content):
            end = self.content.find(b"\n", self.position)
            end = len(self.content) if end < 0 else end
            if self.content[self.position:end].strip():
                return True
            self.position = end + 1
            self.line_number += 1
        return False

    def line(self, what):
        if self.position >= len(self.content):
            self.fail(f"file ends before {what}")
        end = self.content.find(b"\n", self.position)
        if end < 0:
            # ngspice ends every line, so a bare last line is a cut file
            # whose last number may have lost digits.
            self.fail(f"truncated, line {self.line_number + 1} has no end where {what} was expected")
        raw = self.content[self.position:end]
        self.position = end + 1
        self.line_number += 1
        try:
            return raw.decode("ascii").rstrip("\r")
        except UnicodeDecodeError:
            pass
        self.fail(f"garbled, line {self.line_number} is not text where {what} was expected")

    # Header

    def plot(self, number):
        header = {}
        while True:
            text = self.line(f"the header of plot {number}")
            key, colon, value = text.partition(":")
            key = key.strip().lower()
            if not colon:
                self.fail(f"bad header, line {self.line_number} has no key: {text[:60]!r}")
            if key in ("binary", "values"):
                break
            if key not in HEADER_KEYS:
                self.fail(f"bad header, unknown key {key!r} on line {self.line_number}")
            if key == "variables":
                header["variables"] = self.variables(header)
            elif key not in ("command", "option"):
                header[key] = value.strip()

        for required in REQUIRED_KEYS + ("variables",):
            if required not in header:
                self.fail(f"bad header, plot {number} has no '{required}' line")

        flags = tuple(header["flags"].lower().split())
        unknown = [flag for flag in flags if flag not in KNOWN_FLAGS]
        if unknown or ("real" in flags) == ("complex" in flags):
            self.fail(f"unknown flags {header['flags']!r} in plot {number}")

        points = self.count(header, "no. points", minimum=0)
        plot = Plot(
            title=header.get("title", ""),
            date=header.get("date", ""),
            name=header["plotname"],
            flags=flags,
        )
        if key == "binary":
            columns = self.binary(points, len(header["variables"]), plot.is_complex, number)
        else:
            columns = self.ascii(points, len(header["variables"]), plot.is_complex, number)
        for (name, kind), data in zip(header["variables"], columns):
            plot.variables.append(Variable(name, kind, data))
        return plot

    def count(self, header, key, minimum):
        try:
            value = int(header[key])
        except ValueError:
            value = None
        if value is None:
            self.fail(f"bad header, '{key}' is not an integer: {header[key]!r}")
        if value < minimum:
            self.fail(f"bad header, '{key}' is {value}")
        return value

    def variables(self, header):
        if "no. variables" not in header:
            self.fail("bad header, 'Variables:' comes before 'No. Variables:'")
        expected = self.count(header, "no. variables", minimum=1)
        found = []
        for index in range(expected):
            fields = self.line(f"variable {index}").split()
            if len(fields) < 3 or fields[0] != str(index):
                self.fail(f"bad header, variable line {self.line_number} should start with index {index}")
            found.append((fields[1], fields[2]))
        return found

    # Data

    def binary(self, points, variables, is_complex, number):
        width = 2 if is_complex else 1
        size = points * variables * width * 8
        block = self.content[self.position:self.position + size]
        if len(block) < size:
            complete = len(block) // (variables * width * 8)
            self.fail(f"truncated, plot {number} has fewer points than its header says "
                      f"({complete} of {points} complete)")
        self.position += size

        values = np.frombuffer(block, dtype="<f8").reshape(points, variables, width)
        if is_complex:
            values = values[:, :, 0] + 1j * values[:, :, 1]
        else:
            values = values[:, :, 0]
        return [values[:, column].copy() for column in range(variables)]

    def ascii(self, points, variables, is_complex, number):
        values = np.zeros((points, variables), dtype=complex if is_complex else float)
        for point in range(points):
            tokens = []
            while len(tokens) < variables + 1:
                if not self.skip_blank():
                    self.fail(f"truncated, plot {number} has fewer points than its header says "
                              f"({point} of {points} complete)")
                tokens += self.line("a value").split()
            if len(tokens) != variables + 1 or tokens[0] != str(point):
                self.fail(f"garbled data, line {self.line_number} does not hold point {point} "
                          f"with {variables} values")
            for column, token in enumerate(tokens[1:]):
                values[point, column] = self.number(token, is_complex)
        return [values[:, column].copy() for column in range(variables)]

    def number(self, token, is_complex):
        try:
            if not is_complex:
                return float(token)
            real, comma, imaginary = token.partition(",")
            if comma:
                return complex(float(real), float(imaginary))
        except ValueError:
            pass
        self.fail(f"garbled data, {token!r} on line {self.line_number} is not a number")
