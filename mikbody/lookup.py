# ==============================================================================
# lookup.py    Batch lookup of the gm/ID tables and batch roots
# ==============================================================================

import hashlib
import json
import os
import zipfile
from pathlib import Path

import numpy as np

from mikbody import tables

# What the batch model reads of a table; vth and cgs stay in the npz files
QUANTITIES = ("id", "gm", "gmbs", "gds", "cgg", "cgd", "cgb", "cbb", "cdd", "capbd", "capbs", "ibs", "ibd")
LOGARITHMIC = tables.EXPONENTIAL | tables.CURRENTS
STACK_VERSION = 1
EDGE = 1e-9

# What a balance gives past a cliff, where its logarithm has no value; the
# root bisects over a cliff instead of interpolating
CLIFF = 50.0


class LookupError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Stacked tables
# ------------------------------------------------------------------------------

def planes(grid, spans):
    """Indices of the vsb planes that hold every span (low, high) of vsb, with a plane to spare."""
    axis = np.asarray(grid.vsb)
    kept = set()
    for low, high in spans:
        if low > high or low < axis[0] or high > axis[-1]:
            raise LookupError(f"vsb from {low:.4g} to {high:.4g} V lies outside the tables, "
                              f"{axis[0]:g} to {axis[-1]:g} V")
        first = max(int(np.searchsorted(axis, low, side="right")) - 2, 0)
        last = min(int(np.searchsorted(axis, high, side="left")) + 1, len(axis) - 1)
        kept.update(range(first, last + 1))
    return tuple(sorted(kept))


def sources(folder, kit_path, corners, device, grid):
    """The table files of the corners, each once, and each corner's place among them.

    Corners that differ only in supply or passives share one transistor table,
    and so one slice of the stack.
    """
    paths, places = [], []
    for corner in corners:
        path = tables.table_path(folder, kit_path, corner, device, grid)
        if path not in paths:
            paths.append(path)
        places.append(paths.index(path))
    return paths, places


def stack_path(folder, kit_path, corners, device, grid, kept):
    paths, _ = sources(folder, kit_path, corners, device, grid)
    text = json.dumps({"version": STACK_VERSION, "sources": [path.name for path in paths],
                       "quantities": QUANTITIES, "planes": list(kept)}, sort_keys=True)
    return Path(folder) / f"stack_{device}_{hashlib.sha256(text.encode()).hexdigest()[:16]}.npy"


def log_path(path):
    return Path(path).with_name(Path(path).stem + "_log_id.npy")


def build_stack(folder, kit_path, corners, device, grid, kept):
    """One float32 array of every table corner: corner, quantity, width, length, vsb, vds, vgs.

    Only the vsb planes in `kept` are held, and vsb sits outside vds and vgs,
    so a device at one vsb reads one small block of each slice. A second
    float64 array holds the logarithm of the drain current, which the roots
    read most.
    """
    path = stack_path(folder, kit_path, corners, device, grid, kept)
    if path.is_file() and log_path(path).is_file():
        return path
    paths, _ = sources(folder, kit_path, corners, device, grid)
    shape = (len(paths), len(QUANTITIES), len(grid.widths), len(grid.lengths),
             len(kept), len(grid.vds), len(grid.vgs))
    for source in paths:
        if not source.is_file():
            raise LookupError(f"table {source} is missing, run mikbody tables first")
    # partial names of this process, so that two runs never write one file
    mark = f".{os.getpid()}.partial.npy"
    partial, log_partial = path.with_suffix(mark), log_path(path).with_suffix(mark)
    try:
        fill_stack(paths, device, grid, kept, partial, log_partial, shape)
    except BaseException:
        partial.unlink(missing_ok=True)
        log_partial.unlink(missing_ok=True)
        raise
    log_partial.replace(log_path(path))
    partial.replace(path)
    return path


def fill_stack(paths, device, grid, kept, partial, log_partial, shape):
    # the two arrays of build_stack, written under their partial names
    stack = np.lib.format.open_memmap(partial, mode="w+", dtype=np.float32, shape=shape)
    for index, source in enumerate(paths):
        try:
            with np.load(source) as data:
                meta = json.loads(str(data["meta"]))
                if meta["grid"] != grid.key():
                    raise LookupError(f"table {source} was swept on another grid")
                for position, quantity in enumerate(QUANTITIES):
                    # stored as width, length, vds, vsb, vgs
                    array = data[quantity]
                    if array.shape != (shape[2], shape[3], shape[5], len(grid.vsb), shape[6]) \
                            or not np.all(np.isfinite(array)):
                        raise LookupError(f"table {source}: {quantity} has shape {array.shape} "
                                          "or values that are not finite")
                    stack[index, position] = np.swapaxes(array[:, :, :, list(kept)], 2, 3)
        except (OSError, ValueError, KeyError, EOFError, zipfile.BadZipFile) as error:
            raise LookupError(f"table {source} cannot be read: {error}") from None
    stack.flush()

    logarithm = np.lib.format.open_memmap(log_partial, mode="w+",
                                          dtype=np.float64, shape=shape[:1] + shape[2:])
    for index in range(len(paths)):
        current = np.asarray(stack[index, QUANTITIES.index("id")], dtype=np.float64)
        if np.any(current <= 0):
            raise LookupError(f"table {paths[index].name}: a drain current is not positive")
        logarithm[index] = np.log(current)
    logarithm.flush()
    del stack, logarithm


class Stack:
    """Memory-mapped tables of one device kind at every corner, read only."""

    def __init__(self, folder, kit_path, corners, device, spans, grid=None):
        self.device = device
        self.grid = grid or tables.GRIDS[device]
        self.kept = planes(self.grid, spans)
        paths, self.places = sources(folder, kit_path, corners, device, self.grid)
        path = build_stack(folder, kit_path, corners, device, self.grid, self.kept)
        try:
            self.array = np.load(path, mmap_mode="r")
            self.log_id = np.load(log_path(path), mmap_mode="r").reshape(-1)
        except (OSError, ValueError) as error:
            raise LookupError(f"stacked table {path} cannot be read: {error}") from None
        expected = (len(paths), len(QUANTITIES), len(self.grid.widths), len(self.grid.lengths),
                    len(self.kept), len(self.grid.vds), len(self.grid.vgs))
        if self.array.shape != expected or self.log_id.size * len(QUANTITIES) != self.array.size:
            raise LookupError(f"stacked table {path} has shape {self.array.shape}, not {expected}")
        self.flat = self.array.reshape(-1)
        self.strides = np.array(expected[1:] + (1,))[::-1].cumprod()[::-1]
        self.axes = {"vgs": np.asarray(self.grid.vgs), "vds": np.asarray(self.grid.vds),
                     "vsb": np.asarray(self.grid.vsb)[list(self.kept)]}
        # a plane pair that is not next to each other in the tables spans a gap
        self.gap = np.diff(np.asarray(self.kept)) != 1
        g, d = expected[6], expected[5]
        # neighbours in the order of tables.Table.at: vds, then vsb, then vgs
        self.offsets = np.array([a * g + b * d * g + c for a in (0, 1) for b in (0, 1) for c in (0, 1)],
                                dtype=np.int64)

    def width_index(self, widths):
        return exact_index(self.grid.widths, widths)

    def length_index(self, lengths):
        return exact_index(self.grid.lengths, lengths)


def exact_index(axis, values):
    # index of each value on the grid, -1 where it lies off it
    axis = np.asarray(axis, dtype=float)
    values = np.asarray(values, dtype=float)
    position = np.clip(np.searchsorted(axis, values), 0, len(axis) - 1)
    below = np.clip(position - 1, 0, len(axis) - 1)
    close = lambda at: np.abs(axis[at] - values) <= 1e-6 * np.maximum(1.0, np.abs(values))
    return np.where(close(position), position, np.where(close(below), below, -1))


# ------------------------------------------------------------------------------
# Lookup
# ------------------------------------------------------------------------------

def bracket(axis, values):
    # lower index and fraction as tables.bracket gives them; NaN where outside
    inside = (values >= axis[0] - EDGE) & (values <= axis[-1] + EDGE)
    upper = np.clip(np.searchsorted(axis, values, side="left"), 1, len(axis) - 1)
    lower = upper - 1
    fraction = (values - axis[lower]) / (axis[upper] - axis[lower])
    return lower, np.where(inside, np.clip(fraction, 0.0, 1.0), np.nan)


class Place:
    """Where a batch of devices sits in a stack, and the brackets of its bias."""

    def __init__(self, stack, corner, width, length, vgs, vds, vsb):
        self.stack = stack
        i, fi = bracket(stack.axes["vds"], np.maximum(vds, 0.005))
        j, fj = bracket(stack.axes["vsb"], np.asarray(vsb, dtype=float))
        k, fk = bracket(stack.axes["vgs"], np.asarray(vgs, dtype=float))
        strides = stack.strides
        # offset within one quantity, and the log-id array's offset, which has no quantity axis
        inner = j * strides[4] + i * strides[5] + k + width * strides[2] + length * strides[3]
        self.shape = np.broadcast_shapes(np.shape(inner), np.shape(corner), np.shape(fi), np.shape(fj),
                                         np.shape(fk))
        invalid = np.isnan(fi) | np.isnan(fj) | np.isnan(fk) | (np.asarray(width) < 0) | (np.asarray(length) < 0)
        invalid = invalid | stack.gap[j]
        self.invalid = np.broadcast_to(invalid, self.shape)
        inner = np.where(self.invalid, 0, np.broadcast_to(inner, self.shape))
        corner = np.broadcast_to(corner, self.shape)
        self.base = inner + corner * strides[0]
        self.log_base = inner + corner * (strides[0] // len(QUANTITIES))
        self.fi, self.fj, self.fk = (np.broadcast_to(value, self.shape) for value in (fi, fj, fk))

    def interpolate(self, values):
        fi, fj, fk = self.fi, self.fj, self.fk
        v00 = values[0] * (1 - fi) + values[4] * fi
        v01 = values[1] * (1 - fi) + values[5] * fi
        v10 = values[2] * (1 - fi) + values[6] * fi
        v11 = values[3] * (1 - fi) + values[7] * fi
        v0 = v00 * (1 - fj) + v10 * fj
        v1 = v01 * (1 - fj) + v11 * fj
        return v0 * (1 - fk) + v1 * fk

    def value(self, quantity):
        stack = self.stack
        offsets = stack.offsets.reshape((8,) + (1,) * len(self.shape))
        if quantity == "id":
            result = np.exp(self.interpolate(stack.log_id[self.log_base[None] + offsets]))
            return np.where(self.invalid, np.nan, result)
        position = QUANTITIES.index(quantity)
        values = stack.flat[self.base[None] + (position * stack.strides[1]) + offsets].astype(np.float64)
        if quantity in LOGARITHMIC:
            positive = np.all(values > 0, axis=0)
            values = np.where(positive, np.log(np.where(positive, values, 1.0)), values)
        result = self.interpolate(values)
        if quantity in LOGARITHMIC:
            result = np.where(positive, np.exp(result), result)
        return np.where(self.invalid, np.nan, result)


# ------------------------------------------------------------------------------
# Roots
# ------------------------------------------------------------------------------

def root(function, low, high, tolerance=1e-6, residual=1e-6, iterations=60):
    """Root of a batch of functions within [low, high], NaN where no sign change.

    Illinois steps: the end that stays twice in a row has its value halved.
    An element stops once its bracket is within the tolerance or its value
    within the residual, so its root does not depend on the rest of the batch.
    The functions converge fastest where they are near linear, as the
    logarithm of a subthreshold current is in its gate voltage.
    """
    low, high = np.broadcast_arrays(np.asarray(low, dtype=float), np.asarray(high, dtype=float))
    f_low, f_high = function(low), function(high)
    shape = np.broadcast_shapes(low.shape, np.shape(f_low), np.shape(f_high))
    low, high = np.broadcast_to(low, shape).copy(), np.broadcast_to(high, shape).copy()
    f_low, f_high = np.broadcast_to(f_low, shape).copy(), np.broadcast_to(f_high, shape).copy()

    result = np.where(f_low == 0, low, np.where(f_high == 0, high, np.nan))
    valid = np.isfinite(f_low) & np.isfinite(f_high) & ((f_low > 0) != (f_high > 0))
    active = valid & np.isnan(result)
    side = np.zeros(shape, dtype=np.int8)
    for _ in range(iterations):
        if not active.any():
            break
        with np.errstate(divide="ignore", invalid="ignore"):
            secant = low - f_low * (high - low) / (f_high - f_low)
        smooth = (np.abs(f_low) < CLIFF) & (np.abs(f_high) < CLIFF)
        trial = np.where(smooth & np.isfinite(secant) & (secant > low) & (secant < high), secant,
                         0.5 * (low + high))
        f_trial = function(trial)
        bad = ~np.isfinite(f_trial)
        to_low = (f_trial > 0) == (f_low > 0)
        update = active & ~bad
        low = np.where(update & to_low, trial, low)
        high = np.where(update & ~to_low, trial, high)
        f_low = np.where(update, np.where(to_low, f_trial, np.where(side == -1, 0.5 * f_low, f_low)), f_low)
        f_high = np.where(update, np.where(to_low, np.where(side == 1, 0.5 * f_high, f_high), f_trial), f_high)
        side = np.where(update, np.where(to_low, 1, -1), side).astype(np.int8)
        close = update & (np.abs(f_trial) <= residual)
        narrow = update & ~close & (high - low < tolerance)
        result = np.where(close, trial, np.where(narrow, 0.5 * (low + high), result))
        active = update & ~close & ~narrow
    return result


def signed_log_ratio(numerator, denominator, floor=-CLIFF):
    # log(numerator/denominator) with the sign of numerator - denominator kept
    # where the numerator is not positive
    positive = (numerator > 0) & (denominator > 0)
    with np.errstate(divide="ignore", invalid="ignore"):
        ratio = np.log(np.where(positive, numerator, 1.0)) - np.log(np.where(positive, denominator, 1.0))
    return np.where(positive, ratio, np.where(denominator > 0, floor,
                                              np.where(numerator > 0, -floor, np.nan)))


def scanned_root(function, low, high, points=6, **options):
    """root() within the first step of a scan of `points` voltages that changes sign.

    The scan runs on a leading axis, so the function must broadcast over it.
    An element without a sign change in the scan keeps the whole span.
    """
    low, high = np.asarray(low, dtype=float), np.asarray(high, dtype=float)
    fractions = np.linspace(0.0, 1.0, points).reshape((points,) + (1,) * max(low.ndim, high.ndim))
    voltages = low + fractions * (high - low)
    values = function(voltages)
    shape = values.shape[1:]
    voltages = np.broadcast_to(voltages, values.shape)
    change = (values[:-1] > 0) != (values[1:] > 0)
    change &= np.isfinite(values[:-1]) & np.isfinite(values[1:])
    found = change.any(axis=0)
    first = np.argmax(change, axis=0)[None]
    step_low = np.take_along_axis(voltages, first, axis=0)[0]
    step_high = np.take_along_axis(voltages, first + 1, axis=0)[0]
    return root(function, np.where(found, step_low, np.broadcast_to(low, shape)),
                np.where(found, step_high, np.broadcast_to(high, shape)), **options)


def near_root(function, guess, span, low, high, **options):
    """root() within guess +- span where that brackets it, else within [low, high]."""
    near_low, near_high = np.maximum(guess - span, low), np.minimum(guess + span, high)
    f_low, f_high = function(near_low), function(near_high)
    inside = np.isfinite(f_low) & np.isfinite(f_high) & ((f_low > 0) != (f_high > 0))
    inside |= (f_low == 0) | (f_high == 0)
    shape = np.shape(inside)
    return root(function, np.where(inside, near_low, np.broadcast_to(low, shape)),
                np.where(inside, near_high, np.broadcast_to(high, shape)), **options)
