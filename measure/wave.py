import math
import os

import numpy as np


class MeasureError(RuntimeError):
    pass


def load(path, names):
    """Columns of a wrdata file as {name: (x, y)}, in the order the deck wrote them."""
    if not os.path.exists(path):
        raise MeasureError(f"{path}: missing, the simulation wrote no data")
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            try:
                values = [float(field) for field in fields]
            except ValueError:
                raise MeasureError(f"{path}:{number}: not a number in '{line.strip()[:60]}'")
            if rows and len(values) != len(rows[0]):
                raise MeasureError(f"{path}:{number}: {len(values)} columns, expected {len(rows[0])}")
            rows.append(values)
    if len(rows) < 2:
        raise MeasureError(f"{path}: fewer than two rows of data")
    data = np.array(rows)
    if data.shape[1] != 2 * len(names):
        raise MeasureError(f"{path}: {data.shape[1]} columns for {len(names)} signals")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: values that are not finite")
    return {name: (data[:, 2 * k], data[:, 2 * k + 1]) for k, name in enumerate(names)}


def load_complex(path, names):
    """Complex columns of an AC wrdata file as {name: (frequency, value)}."""
    if not os.path.exists(path):
        raise MeasureError(f"{path}: missing, the simulation wrote no data")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise MeasureError(f"{path}: {error}")
    if data.shape[0] < 2 or data.shape[1] != 3 * len(names):
        raise MeasureError(f"{path}: {data.shape[1]} columns for {len(names)} complex signals")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: values that are not finite")
    return {name: (data[:, 3 * k], data[:, 3 * k + 1] + 1j * data[:, 3 * k + 2])
            for k, name in enumerate(names)}


def emit(name, value):
    """One figure line as signoff reads it; a missing value is a failure, never a zero."""
    if value is None or not math.isfinite(value):
        raise MeasureError(f"{name}: no value")
    print(f"{name} = {value:.6g}")
