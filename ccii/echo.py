import argparse
import sys
from pathlib import Path

import numpy as np

from ccii import model
from ccii.model import ModelError

SAMPLE_HZ = 250e6
RECORD_S = 200e-6
SEED = 5

# echo train
ECHO_HZ = 5e6
ECHOES = 20
FIRST_ECHO_S = 5e-6
ECHO_SPACING_S = 10e-6
ECHO_WIDTH_S = 0.3e-6
LARGEST_A = 10e-6
SPAN_DB = 40
BAND_HZ = (2.5e6, 7.5e6)
PLOT_BIN = 64


def falling_amplitudes(count=ECHOES, largest=LARGEST_A, span_db=SPAN_DB):
    return largest * 10 ** (-span_db / 20 * np.arange(count) / (count - 1))


def echo_train(time, amplitudes):
    centres = FIRST_ECHO_S + ECHO_SPACING_S * np.arange(len(amplitudes))
    if centres[-1] + 4 * ECHO_WIDTH_S > time[-1]:
        raise ModelError(f"{len(amplitudes)} echoes do not fit in {time[-1] * 1e6:.4g} us")
    source = np.zeros_like(time)
    for amplitude, centre in zip(amplitudes, centres):
        delay = time - centre
        source += amplitude * np.exp(-0.5 * (delay / ECHO_WIDTH_S) ** 2) * np.cos(2 * np.pi * ECHO_HZ * delay)
    return source, centres


def frequencies(count):
    return np.fft.rfftfreq(count, 1 / SAMPLE_HZ)


def input_noise(count, p, rng):
    """Input-referred current noise, white with its 1/f corner, shaped in frequency."""
    white = rng.standard_normal(count) * p["noise_white_a"] * np.sqrt(SAMPLE_HZ / 2)
    freq = frequencies(count)
    shape = np.zeros_like(freq)
    shape[1:] = np.sqrt(1 + p["noise_corner_hz"] / freq[1:])
    return np.fft.irfft(np.fft.rfft(white) * shape, count)


def conveyed(current, p):
    """i_Z for a transducer current, through the port's share, the conveyor's pole and the Z node."""
    count = len(current)
    return np.fft.irfft(np.fft.rfft(current) * model.system_transfer(frequencies(count), p), count)


def in_band(signal):
    freq = frequencies(len(signal))
    spectrum = np.fft.rfft(signal)
    spectrum[(freq < BAND_HZ[0]) | (freq > BAND_HZ[1])] = 0
    return np.fft.irfft(spectrum, len(signal))


def rms(signal):
    return float(np.sqrt(np.mean(signal**2)))


def record(p, amplitudes=None, seed=SEED):
    if amplitudes is None:
        amplitudes = falling_amplitudes()
    time = np.arange(round(RECORD_S * SAMPLE_HZ)) / SAMPLE_HZ
    source, centres = echo_train(time, np.asarray(amplitudes, dtype=float))
    noise = conveyed(input_noise(len(time), p, np.random.default_rng(seed)), p)
    echoes = conveyed(source, p)
    offset = model.offset_after(p["offset_before_a"], p)
    return {
        "time": time,
        "source": source,
        "centres": centres,
        "echoes": echoes,
        "noise": noise,
        "offset": offset,
        "output": echoes + noise + offset,
    }


def figures(result):
    time = result["time"]
    peaks = []
    for centre in result["centres"]:
        window = np.abs(time - centre) < 4 * ECHO_WIDTH_S
        peaks.append(np.max(np.abs(result["echoes"][window])))
    noise = rms(in_band(result["noise"]))
    source = rms(result["source"])
    return {
        "largest_echo_ua": 1e6 * max(peaks),
        "smallest_echo_na": 1e9 * min(peaks),
        "noise_rms_na": 1e9 * noise,
        "dynamic_range_db": 20 * np.log10(max(peaks) / noise),
        "smallest_echo_snr_db": 20 * np.log10(min(peaks) / noise),
        "offset_after_ua": 1e6 * result["offset"],
        "transfer_error_db": 20 * np.log10(rms(result["echoes"] - result["source"]) / source),
        "error_rms_na": 1e9 * rms(result["output"] - result["source"]),
        "error_db": 20 * np.log10(rms(result["output"] - result["source"]) / source),
    }


def plot(result, path):
    import matplotlib

    matplotlib.use("Agg")
    from matplotlib import pyplot
    from PIL import Image

    time_us = result["time"] * 1e6
    last = result["centres"][-1] * 1e6
    window = np.abs(time_us - last) < 1.5

    # the whole record as its envelope in bins of 0.25 us, which keeps the picture small
    bins = result["output"][: len(time_us) // PLOT_BIN * PLOT_BIN].reshape(-1, PLOT_BIN) * 1e6
    starts = time_us[: len(bins) * PLOT_BIN : PLOT_BIN]

    figure, (whole, smallest) = pyplot.subplots(2, 1, figsize=(6.4, 4.4), dpi=80)
    whole.fill_between(starts, bins.min(axis=1), bins.max(axis=1), color="tab:blue", linewidth=0)
    whole.set_xlabel("time (us)")
    whole.set_ylabel("model i_Z (uA)")
    whole.set_title("echo train through the model, tt")

    smallest.plot(time_us[window], result["source"][window] * 1e9, linewidth=1.0, color="black", label="source")
    smallest.plot(time_us[window], (result["output"][window] - result["offset"]) * 1e9, linewidth=0.6,
                  color="tab:blue", label="model i_Z less the offset after trim")
    smallest.set_xlabel("time (us)")
    smallest.set_ylabel("last echo (nA)")
    smallest.legend(loc="upper right", fontsize="small")

    figure.tight_layout()
    figure.canvas.draw()
    picture = Image.fromarray(np.asarray(figure.canvas.buffer_rgba())).convert("RGB")
    pyplot.close(figure)

    # 32 colours hold the line art, at a third of the size of a full-colour file
    picture.quantize(colors=32).save(path, optimize=True)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="ccii.echo")
    parser.add_argument("parameters", type=Path)
    parser.add_argument("--plot", type=Path)
    parser.add_argument("--seed", type=int, default=SEED)
    args = parser.parse_args(argv)

    try:
        parameters = model.load(args.parameters)
        result = record(parameters, seed=args.seed)
        results = figures(result)
    except ModelError as error:
        sys.exit(f"ccii.echo: {error}")

    for name, value in results.items():
        if not np.isfinite(value):
            sys.exit(f"ccii.echo: {name} is {value}")
        print(f"{name} = {value:.6g}")
    if args.plot:
        plot(result, args.plot)


if __name__ == "__main__":
    main()
