"""Logic bench: the SAR in Icarus against a behavioural front end, and its reset test."""

import re
import subprocess
import sys
import tempfile
from pathlib import Path

from dricap.setup import ROOT

FIGURES = ("failures", "conversions", "unknown_outputs")


def main():
    with tempfile.TemporaryDirectory() as folder:
        image = Path(folder) / "sar_tb.vvp"
        try:
            subprocess.run(["iverilog", "-g2012", "-o", str(image), str(ROOT / "rtl" / "sar.sv"),
                            str(ROOT / "benches" / "sar_tb.sv")], check=True, timeout=120)
            result = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True,
                                    check=True, timeout=300)
        except (OSError, subprocess.SubprocessError) as error:
            sys.exit(f"sar bench: {error}")
    found = {}
    for line in result.stdout.splitlines():
        match = re.fullmatch(r"(\w+) = (\d+)", line.strip())
        if match and match.group(1) in FIGURES:
            found[match.group(1)] = int(match.group(2))
        elif line.strip():
            print(line.replace("=", ":"))
    missing = [name for name in FIGURES if name not in found]
    if missing:
        sys.exit(f"sar bench printed no {', '.join(missing)}")
    for name in FIGURES:
        print(f"{name} = {found[name]}")


if __name__ == "__main__":
    main()
