"""Offset after trim against temperature at the low and high supply, as a PNG for the datasheet."""

import argparse
import sys
from pathlib import Path

from matplotlib.figure import Figure

from dricap import offset_curve

SIZE = (6, 4)
DPI = 100
STYLES = {1.62: dict(marker="o", linestyle="-"), 1.98: dict(marker="s", linestyle="--", markerfacecolor="none")}


def plot(content, path):
    failed = [f"{entry['supply']:g} V ({entry['error']})" for entry in content["supplies"] if entry["error"]]
    if failed:
        raise ValueError(f"the run failed at {', '.join(failed)}")
    figure = Figure(figsize=SIZE, dpi=DPI)
    axes = figure.subplots()
    measured = []
    for supply, points in sorted(offset_curve.curves(content).items()):
        known = [(temperature, value) for temperature, value in points if value is not None]
        measured += [value for _, value in known]
        if known:
            temperatures, values = zip(*known)
            axes.plot(temperatures, values, linewidth=1, markersize=5, label=f"{supply:g} V",
                      **STYLES.get(supply, {}))
    if not measured:
        raise ValueError("the result holds no measured offset")
    for limit in (-offset_curve.LIMIT_FF, offset_curve.LIMIT_FF):
        axes.axhline(limit, color="red", linewidth=0.8, linestyle="--")
    axes.text(-40, offset_curve.LIMIT_FF + 0.5, f"limit \u00b1{offset_curve.LIMIT_FF:g} fF", color="red", fontsize=7)
    axes.set_xlabel("Temperature (C)")
    axes.set_ylabel("Offset after trim (fF)")
    axes.set_xticks(offset_curve.TEMPERATURES)
    span = max(15.0, max(abs(value) for value in measured) + 2.0)
    axes.set_ylim(-span, span)
    axes.grid(linewidth=0.3)
    axes.legend(loc="lower right", fontsize=8)
    codes = sorted({entry["trim_code"] for entry in content["supplies"]})
    axes.set_title(f"Offset after trim at 27 C and 1.8 V, trim code {', '.join(map(str, codes))}", fontsize=10)
    text = f"Transistors, {offset_curve.run_text(content)}, {content['date']}, transitions bisected to 0.5 fF"
    missing = offset_curve.unmeasured(content)
    if missing:
        text += "; not measured: " + ", ".join(f"{temperature:g} C at {supply:g} V"
                                               for supply, temperature, _ in missing)
    figure.text(0.5, 0.01, text, ha="center", va="bottom", fontsize=7, wrap=True)
    figure.tight_layout(rect=(0, 0.05, 1, 1))
    figure.savefig(path, dpi=DPI)


def main():
    parser = argparse.ArgumentParser(prog="offset_curve")
    parser.add_argument("--input", default=str(offset_curve.RESULT))
    parser.add_argument("--output", default="doc/offset_vs_temperature.png")
    arguments = parser.parse_args()
    try:
        if not Path(arguments.input).exists():
            raise ValueError(f"no result at {arguments.input}; make offset-curve writes it")
        content = offset_curve.load(arguments.input)
        if not Path(arguments.output).parent.is_dir():
            raise ValueError(f"no folder {Path(arguments.output).parent}")
        plot(content, arguments.output)
    except ValueError as error:
        sys.exit(f"offset_curve: {error}")
    print(f"offset_curve: wrote {arguments.output}")


if __name__ == "__main__":
    main()
