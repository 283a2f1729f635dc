"""ngspice binary raw files"""

import numpy as np

from model.measure import MeasurementError


def read_raw(path):
    """Read the first real plot of an ngspice binary raw file into a dict of arrays by lower-case name."""
    try:
        with open(path, "rb") as handle:
            data = handle.read()
    except OSError as error:
        raise MeasurementError(f"cannot read raw file {path}: {error}") from error
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise MeasurementError(f"raw file {path} has no binary section")
    header = data[:marker].decode("ascii", "replace").splitlines()
    fields = {}
    names = []
    reading_variables = False
    for line in header:
        if reading_variables:
            parts = line.split()
            if len(parts) >= 3 and parts[0].isdigit():
                names.append(parts[1].lower())
                continue
            reading_variables = False
        if line.startswith("Variables:"):
            reading_variables = True
        elif ":" in line:
            key, value = line.split(":", 1)
            fields[key.strip().lower()] = value.strip()
    if "complex" in fields.get("flags", ""):
        raise MeasurementError(f"raw file {path} is complex; a transient plot is expected")
    try:
        variables = int(fields["no. variables"])
        points = int(fields["no. points"])
    except (KeyError, ValueError) as error:
        raise MeasurementError(f"raw file {path} has a garbled header") from error
    if variables != len(names) or variables < 2:
        raise MeasurementError(f"raw file {path} lists {len(names)} variables, header says {variables}")
    body = data[marker + len(b"Binary:\n"):]
    needed = variables * points * 8
    if len(body) < needed or points < 2:
        raise MeasurementError(f"raw file {path} is cut short ({len(body)} of {needed} bytes)")
    values = np.frombuffer(body[:needed], dtype="<f8").reshape(points, variables)
    return {name: values[:, index].copy() for index, name in enumerate(names)}
