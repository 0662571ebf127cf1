import argparse
import sys
from pathlib import Path

import numpy as np

SAMPLES_PER_CYCLE = 256
SMALLEST_SOURCE = 0.01
SMALL_SIGNAL = 5e-6
LINEAR_ERROR = 0.01


class MeasureError(Exception):
    pass


def is_number(field):
    try:
        float(field)
    except ValueError:
        return False
    return True


def read_wrdata(path, columns=4):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")

    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != columns:
            raise MeasureError(f"{path}:{number}: {len(fields)} fields, expected {columns}")
        if number == 1 and not any(is_number(field) for field in fields):
            continue
        if not all(is_number(field) for field in fields):
            raise MeasureError(f"{path}:{number}: non-numeric field")
        rows.append([float(field) for field in fields])
    if len(rows) < 2:
        raise MeasureError(f"{path}: no data")

    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: non-finite value")
    for column in range(0, columns, 2):
        if np.any(np.diff(data[:, column]) < 0):
            raise MeasureError(f"{path}: time column {column + 1} is not increasing")
    return data


def component(time, signal, start, stop, freq):
    cycles = round((stop - start) * freq)
    grid = start + np.arange(cycles * SAMPLES_PER_CYCLE) / (SAMPLES_PER_CYCLE * freq)
    samples = np.interp(grid, time, signal)
    return 2 * np.mean(samples * np.exp(-2j * np.pi * freq * grid))


def burst_gain(data, start, stop, freq):
    if not stop > start:
        raise MeasureError("stop must be after start")
    cycles = (stop - start) * freq
    if round(cycles) < 1 or abs(cycles - round(cycles)) > 1e-3:
        raise MeasureError(f"window holds {cycles:.4g} cycles at {freq:g} Hz, not a whole number")
    first = max(data[0, 0], data[0, 2])
    last = min(data[-1, 0], data[-1, 2])
    if start < first or stop > last:
        raise MeasureError(f"window {start:g} to {stop:g} s is outside the data ({first:g} to {last:g} s)")

    load = component(data[:, 0], data[:, 1], start, stop, freq)
    source = component(data[:, 2], data[:, 3], start, stop, freq)
    peak = np.max(np.abs(data[:, 3]))
    if peak == 0 or abs(source) < SMALLEST_SOURCE * peak:
        raise MeasureError(f"source component {abs(source):.3g} A is below 1 % of the largest sample {peak:.3g} A")
    return load / source


def signed_gain(gain):
    """Magnitude of a complex gain with the sign of its in-phase part."""
    if gain.real == 0:
        raise MeasureError("the gain has no in-phase part, so its sign is undefined")
    return abs(gain) * np.sign(gain.real)


def step_overshoot(data, step_at, settle_from):
    """Overshoot of a step response beyond its settled value, in the direction of the step, in percent."""
    time, response = data[:, 0], data[:, 1]
    if not time[0] < step_at < settle_from < time[-1]:
        raise MeasureError(f"step at {step_at:g} s and settling from {settle_from:g} s are outside the data")
    before = np.mean(response[(time >= step_at / 4 * 3) & (time < step_at)])
    after = np.mean(response[time >= settle_from])
    step = after - before
    if step == 0 or abs(step) < 1e-3 * np.max(np.abs(response)):
        raise MeasureError("the response does not step")
    moving = response[time > step_at]
    extreme = moving.max() if step > 0 else moving.min()
    return 100 * (extreme - after) / step, step


def follower_slope(data):
    follower_in, follower_out = data[:, 1], data[:, 3]
    if np.any(data[:, 0] != data[:, 2]):
        raise MeasureError("the two sweep columns differ")
    spread = follower_in - follower_in.mean()
    if np.ptp(follower_in) < 1e-6:
        raise MeasureError("the follower input does not move")
    return np.sum(spread * (follower_out - follower_out.mean())) / np.sum(spread**2)


def linear_range(data):
    """Ends of the input current range whose large-signal gain stays within 1 % of the small-signal gain."""
    if np.any(data[:, 0] != data[:, 2]):
        raise MeasureError("the two time columns differ")
    source, conveyed = data[:, 1], data[:, 3]
    order = np.argsort(source, kind="stable")
    source, conveyed = source[order], conveyed[order]
    if not (source[0] < -SMALL_SIGNAL and source[-1] > SMALL_SIGNAL):
        raise MeasureError("the sweep does not cross zero by more than the small-signal span")

    small = np.abs(source) <= SMALL_SIGNAL
    if np.count_nonzero(small) < 3:
        raise MeasureError("too few points in the small-signal span")
    gain, offset = np.polyfit(source[small], conveyed[small], 1)
    if gain == 0:
        raise MeasureError("no conveyed current")

    error = np.abs(conveyed - offset - gain * source)
    outside = (error > LINEAR_ERROR * np.abs(gain * source)) & ~small
    below = np.flatnonzero(outside & (source < 0))
    above = np.flatnonzero(outside & (source > 0))
    if below.size == 0 or above.size == 0:
        raise MeasureError("the sweep ends inside the linear range")
    return source[below[-1] + 1], source[above[0] - 1], gain


def main(argv=None):
    parser = argparse.ArgumentParser(prog="ccii.measure")
    commands = parser.add_subparsers(dest="command", required=True)
    burst = commands.add_parser("burst", help="gain i_load / i_source at the burst frequency")
    burst.add_argument("file", type=Path)
    burst.add_argument("--start", type=float, required=True)
    burst.add_argument("--stop", type=float, required=True)
    burst.add_argument("--freq", type=float, default=5e6)
    slope = commands.add_parser("slope", help="least-squares gain of the follower, v_X against v_Y")
    slope.add_argument("file", type=Path)
    linear = commands.add_parser("linear", help="linear range of the conveyed current, from a slow ramp")
    linear.add_argument("file", type=Path)
    step = commands.add_parser("step", help="overshoot of a step response about its settled value")
    step.add_argument("file", type=Path)
    step.add_argument("--at", type=float, required=True, help="time of the step, s")
    step.add_argument("--settled", type=float, required=True, help="start of the settled window, s")
    args = parser.parse_args(argv)

    try:
        if args.command == "burst":
            gain = burst_gain(read_wrdata(args.file), args.start, args.stop, args.freq)
            signed = signed_gain(gain)
        elif args.command == "step":
            overshoot, step_size = step_overshoot(read_wrdata(args.file, columns=2), args.at, args.settled)
        elif args.command == "linear":
            low, high, small_gain = linear_range(read_wrdata(args.file))
        else:
            fitted = follower_slope(read_wrdata(args.file))
    except (MeasureError, OSError, UnicodeDecodeError) as error:
        sys.exit(f"ccii.measure: {error}")

    if args.command == "burst":
        print(f"gain = {signed:.6g}")
        print(f"gain_real = {gain.real:.6g}")
        print(f"gain_phase_deg = {np.degrees(np.angle(gain)):.4g}")
    elif args.command == "step":
        print(f"overshoot_pct = {overshoot:.4g}")
        print(f"step_ua = {1e6 * step_size:.4g}")
    elif args.command == "linear":
        print(f"low_ua = {1e6 * low:.4g}")
        print(f"high_ua = {1e6 * high:.4g}")
        print(f"small_signal_gain = {small_gain:.5g}")
    else:
        print(f"slope = {fitted:.6g}")
        print(f"gain_error_pct = {100 * abs(1 - fitted):.4g}")


if __name__ == "__main__":
    main()
