"""Transfer curves in both modes and the linearity of every code from the model, as PNGs for the datasheet."""

import argparse
import json
import sys
from pathlib import Path

import numpy as np
from matplotlib.figure import Figure

from dricap import model

SIZE = (6, 4)
DPI = 100
DIFF_COMMON_FF = 3200.0


def caption(parameters, temperature, supply):
    if not parameters.source.strip():
        raise ValueError("the model parameters name no run in their source field")
    return (f"Model at {parameters.corner}, {temperature:g} C, {supply:g} V, trim code {parameters.trim_code}, "
            f"from {parameters.source.strip()}")


def transfer(parameters, temperature, supply, path, text):
    unit = parameters.unit_ff
    sensor = np.linspace(0, (model.CODES + 0.5) * unit, 20001)
    codes = model.convert(parameters, sensor, temperature, supply)
    figure = Figure(figsize=SIZE, dpi=DPI)
    axes = figure.subplots()
    axes.step(sensor * 1e-3, codes, where="post", linewidth=1, label="model")
    axes.plot(sensor * 1e-3, np.clip(sensor / unit - 0.5, 0, model.CODES - 1), linewidth=0.6,
              linestyle="--", color="grey", label="ideal, Cs/Cu - 1/2")
    axes.set_xlabel("Sensor capacitance (pF)")
    axes.set_ylabel("Code")
    axes.set_xlim(0, sensor[-1] * 1e-3)
    axes.set_ylim(0, model.CODES)
    axes.grid(linewidth=0.3)
    axes.legend(loc="upper left", fontsize=8)
    axes.set_title(f"Transfer curve, Cu = {unit:.2f} fF", fontsize=10)
    save(figure, path, text)


def transfer_diff(parameters, temperature, supply, path, text):
    unit = parameters.unit_ff
    reach = (model.MIDSCALE + 0.5) * unit
    difference = np.linspace(-reach, reach, 20001)
    codes = model.convert_diff(parameters, DIFF_COMMON_FF + difference / 2, DIFF_COMMON_FF - difference / 2,
                               temperature, supply)
    figure = Figure(figsize=SIZE, dpi=DPI)
    axes = figure.subplots()
    axes.step(difference * 1e-3, codes, where="post", linewidth=1, label="model")
    axes.plot(difference * 1e-3, np.clip(model.MIDSCALE + difference / unit - 0.5, 0, model.CODES - 1), linewidth=0.6,
              linestyle="--", color="grey", label="ideal, 128 + (C1 - C2)/Cu - 1/2")
    axes.set_xlabel("C1 - C2 (pF)")
    axes.set_ylabel("Code")
    axes.set_xlim(-reach * 1e-3, reach * 1e-3)
    axes.set_ylim(0, model.CODES)
    axes.grid(linewidth=0.3)
    axes.legend(loc="upper left", fontsize=8)
    axes.set_title(f"DIFF transfer curve at C1 + C2 = {2 * DIFF_COMMON_FF * 1e-3:g} pF, Cu = {unit:.2f} fF",
                   fontsize=10)
    save(figure, path, text)


def read_envelope(path):
    try:
        envelope = json.loads(Path(path).read_text())
        arrays = {key: np.array(envelope[key], dtype=float) for key in ("dnl_min", "dnl_max", "inl_min", "inl_max")}
        seeds = int(envelope["seeds"])
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise ValueError(f"cannot read the mismatch samples {path}: {error}") from None
    if arrays["dnl_min"].shape != (model.CODES - 2,) or arrays["inl_min"].shape != (model.CODES - 1,):
        raise ValueError(f"{path} does not hold every code")
    return seeds, arrays


def linearity(parameters, temperature, supply, path, text, envelope):
    found = model.linearity(parameters, temperature, supply)
    seeds, spread = envelope
    figure = Figure(figsize=SIZE, dpi=DPI)
    upper, lower = figure.subplots(2, 1, sharex=True)
    dnl_codes, inl_codes = np.arange(1, model.CODES - 1), np.arange(1, model.CODES)
    upper.fill_between(dnl_codes, spread["dnl_min"], spread["dnl_max"], color="tab:orange", alpha=0.4, linewidth=0,
                       label=f"{seeds} mismatch samples of the array")
    upper.plot(dnl_codes, found["dnl"], linewidth=0.8, label="nominal")
    upper.set_ylabel("DNL (LSB)")
    upper.legend(loc="upper right", fontsize=7)
    lower.fill_between(inl_codes, spread["inl_min"], spread["inl_max"], color="tab:orange", alpha=0.4, linewidth=0)
    lower.plot(inl_codes, found["inl"], linewidth=0.8)
    lower.set_ylabel("INL (LSB)")
    lower.set_xlabel("Code")
    lower.set_xlim(0, model.CODES - 1)
    for axes in (upper, lower):
        axes.grid(linewidth=0.3)
    upper.set_title(f"DNL {np.min(spread['dnl_min']):+.3f} to {np.max(spread['dnl_max']):+.3f}, "
                    f"INL {np.min(spread['inl_min']):+.3f} to {np.max(spread['inl_max']):+.3f} LSB "
                    f"(endpoint line)", fontsize=9)
    save(figure, path, text)


def save(figure, path, text):
    figure.text(0.5, 0.01, text, ha="center", va="bottom", fontsize=7, wrap=True)
    figure.tight_layout(rect=(0, 0.05, 1, 1))
    figure.savefig(path, dpi=DPI)


def main():
    parser = argparse.ArgumentParser(prog="transfer")
    parser.add_argument("--model", default="build/model/tt_27_1p8.json")
    parser.add_argument("--samples", help="the envelope of the array's mismatch samples "
                        "(default: the model file's name with _samples)")
    parser.add_argument("--temp", type=float, default=27.0)
    parser.add_argument("--vdd", type=float, default=1.8)
    parser.add_argument("--out", default="doc")
    arguments = parser.parse_args()
    folder = Path(arguments.out)
    try:
        if not Path(arguments.model).exists():
            raise ValueError(f"no model parameters at {arguments.model}; make model writes them")
        parameters = model.Parameters.load(arguments.model)
        # both modes at the condition before any plot is drawn
        parameters.offset(arguments.temp, arguments.vdd)
        parameters.diff_offset(arguments.temp, arguments.vdd)
        text = caption(parameters, arguments.temp, arguments.vdd)
        if not folder.is_dir():
            raise ValueError(f"no folder {folder}")
        transfer(parameters, arguments.temp, arguments.vdd, folder / "transfer.png", text)
        samples = arguments.samples or str(Path(arguments.model).with_name(Path(arguments.model).stem + "_samples.json"))
        envelope = read_envelope(samples)
        linearity(parameters, arguments.temp, arguments.vdd, folder / "linearity.png", text, envelope)
        transfer_diff(parameters, arguments.temp, arguments.vdd, folder / "transfer_diff.png", text)
    except ValueError as error:
        sys.exit(f"transfer: {error}")
    print(f"transfer: wrote {folder / 'transfer.png'}, {folder / 'linearity.png'} and {folder / 'transfer_diff.png'}")


if __name__ == "__main__":
    main()
