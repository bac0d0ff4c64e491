#!/usr/bin/env python3
"""Fit the sizer's MOS model to the table of benches/mos_char.sp, one kind at a time.

ID = KP W/L (Vov - V/2) V / (1 + theta Vov), V = min(VDS, Vov),
Vth = vth0 + gamma (sqrt(phi + VSB) - sqrt(phi)), all in magnitudes.
"""

import re
import sys

import numpy as np

PHI = 0.8
SMALLEST_DENSITY = 0.5e-6
PARAMETERS = ("vth0", "kp", "theta", "gamma")
SCALE = np.array([1.0, 1e-6, 1.0, 1.0])


def fail(message):
    sys.exit(f"fit_mos: {message}")


def read_deck(path):
    """Kind, W and L of every current column in the deck's wrdata line, in order."""
    with open(path) as handle:
        lines = [line.strip() for line in handle]
    drains = {}
    devices = {}
    columns = None
    for line in lines:
        words = line.split()
        if not words:
            continue
        name = words[0].lower()
        if name.startswith("v") and len(words) >= 4:
            drains[name] = words[2].lower()
        elif name.startswith("x") and len(words) >= 6:
            match = re.search(r"(nfet|pfet)\S*\s+w=(\S+)\s+l=(\S+)", line)
            if match:
                devices[words[1].lower()] = (match.group(1), float(match.group(2)), float(match.group(3)))
        elif name == "wrdata":
            columns = words[2:]
    if columns is None:
        fail(f"{path} has no wrdata line")
    if columns[:2] != ["v(dn)", "v(bn)"]:
        fail(f"{path}: wrdata must start with v(dn) v(bn), not {' '.join(columns[:2])}")
    result = []
    for column in columns[2:]:
        match = re.fullmatch(r"i\((\w+)\)", column.lower())
        if not match or match.group(1) not in drains or drains[match.group(1)] not in devices:
            fail(f"{path}: no device behind column {column}")
        result.append(devices[drains[match.group(1)]])
    return result


def read_table(path, columns):
    try:
        table = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        fail(f"cannot read {path}: {error}")
    if table.shape[0] == 0 or table.shape[1] != 1 + 2 + len(columns):
        fail(f"{path}: {table.shape[1]} columns, expected {3 + len(columns)}")
    if not np.all(np.isfinite(table)):
        fail(f"{path} holds a value that is not a number")
    return table


def current(p, vgs, vds, vsb, w, l):
    vth0, kp, theta, gamma = p
    vth = vth0 + gamma * (np.sqrt(PHI + vsb) - np.sqrt(PHI))
    vov = np.maximum(vgs - vth, 1e-3)
    v = np.minimum(vds, vov)
    return kp * w / l * (vov - v / 2) * v / (1 + theta * vov)


def fit(points):
    """Levenberg-Marquardt on the log of the current, over a fixed count of steps."""
    vgs, vds, vsb, w, l, measured = points.T

    # a step that drives the model to zero or below is refused, not logged
    def residual(scaled):
        model = current(scaled * SCALE, vgs, vds, vsb, w, l)
        if not np.all(model > 0):
            return np.full(len(measured), np.inf)
        return np.log(model) - np.log(measured)

    x = np.array([0.8, 50.0, 0.05, 0.5])
    damping = 1e-3
    error = residual(x)
    for _ in range(200):
        jacobian = np.empty((len(error), len(x)))
        for k in range(len(x)):
            step = np.zeros(len(x))
            step[k] = 1e-6 * max(1.0, abs(x[k]))
            jacobian[:, k] = (residual(x + step) - error) / step[k]
        normal = jacobian.T @ jacobian
        gradient = jacobian.T @ error
        trial = x - np.linalg.solve(normal + damping * np.diag(np.diag(normal)), gradient)
        trial_error = residual(trial)
        if np.all(np.isfinite(trial_error)) and np.sum(trial_error ** 2) < np.sum(error ** 2):
            x, error = trial, trial_error
            damping = max(damping / 3, 1e-9)
        else:
            damping *= 5
    return x * SCALE, error


def main(argv):
    if len(argv) != 3:
        fail("usage: fit_mos.py DECK TABLE")
    columns = read_deck(argv[1])
    table = read_table(argv[2], columns)
    vgs = np.abs(table[:, 0])
    vds = np.abs(table[:, 1])
    vsb = np.abs(table[:, 2])

    lines = [f"phi {PHI}"]
    for kind in ("nfet", "pfet"):
        rows = []
        for index, (column_kind, w, l) in enumerate(columns):
            if column_kind != kind:
                continue
            measured = np.abs(table[:, 3 + index])
            keep = measured > SMALLEST_DENSITY * w / l
            rows.append(np.column_stack([vgs, vds, vsb, np.full(len(vgs), w), np.full(len(vgs), l), measured])[keep])
        if not rows:
            fail(f"no {kind} in the deck")
        points = np.vstack(rows)
        if len(points) < 50:
            fail(f"only {len(points)} {kind} points above {SMALLEST_DENSITY:g} A a square")
        parameters, error = fit(points)
        values = " ".join(f"{name} {value:.5g}" for name, value in zip(PARAMETERS, parameters))
        rms = 100 * np.sqrt(np.mean(error ** 2))
        worst = 100 * np.max(np.abs(error))
        lines.append(f"{kind} {{{values} rms_pct {rms:.3g} max_pct {worst:.3g} points {len(points)}}}")
    print("\n".join(lines))


if __name__ == "__main__":
    main(sys.argv)
