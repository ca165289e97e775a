"""Models, corner and cells for the whole-macro benches, from signoff or from the command line."""

import os
import re
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CELLS = ("bias", "phases", "integrator", "array", "comparator_core")
EXTRACTED_CORE = ROOT / "build" / "extracted" / "comparator_core.spice"
CORNERS = {
    "tt": ("tt", "typical", "typical"),
    "ss": ("ss", "high", "high"),
    "ff": ("ff", "low", "low"),
    "sf": ("sf", "typical", "typical"),
    "fs": ("fs", "typical", "typical"),
}
TEMPERATURE_RANGE = (-40.0, 125.0)
SUPPLY_RANGE = (1.62, 1.98)


@dataclass
class Setup:
    header: str
    netlist: str
    folder: Path
    temperature: float
    supply: float
    name: str


def _strip_conditions(header):
    """Header without its .temp and vdd lines, which every deck sets for itself."""
    kept, found = [], set()
    for line in header.splitlines():
        text = line.strip().lower()
        if text.startswith(".temp"):
            found.add("temp")
        elif re.match(r"\.param\s+vdd\s*=", text):
            found.add("vdd")
        else:
            kept.append(line)
    if found != {"temp", "vdd"}:
        raise ValueError("the model header gives no .temp or no vdd")
    if not any(line.strip().lower().startswith((".include", ".lib")) for line in kept):
        raise ValueError("the model header includes no models")
    return "\n".join(kept) + "\n"


def from_signoff(cells=CELLS):
    """The corner and sample that signoff runs this command bench at, with the cells it needs."""
    try:
        header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
        netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
        folder = Path(os.environ["SIGNOFF_DIR"])
        temperature = float(os.environ["SIGNOFF_TEMP"])
        supply = float(os.environ["SIGNOFF_VDD"])
    except KeyError as missing:
        raise ValueError(f"signoff did not set {missing}") from None
    except OSError as error:
        raise ValueError(f"cannot read a signoff file: {error}") from None
    if not cells:
        raise ValueError("the bench names no cells")
    for cell in cells:
        if not re.search(rf"^\.subckt\s+{cell}\s", netlist, re.MULTILINE | re.IGNORECASE):
            raise ValueError(f"the netlist has no {cell}")
    name = os.environ.get("SIGNOFF_CORNER", "corner")
    return Setup(_strip_conditions(header), netlist, folder, temperature, supply, name)


def from_arguments(corner, temperature, supply, folder):
    """A corner named on the command line, with the schematic cells."""
    if corner not in CORNERS:
        raise ValueError(f"corner {corner!r} is not one of {', '.join(CORNERS)}")
    if not TEMPERATURE_RANGE[0] <= temperature <= TEMPERATURE_RANGE[1]:
        raise ValueError(f"temperature {temperature:g} C lies outside -40 to 125 C")
    if not SUPPLY_RANGE[0] <= supply <= SUPPLY_RANGE[1]:
        raise ValueError(f"supply {supply:g} V lies outside 1.62 to 1.98 V")
    pdk = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / os.environ.get("PDK", "sky130A")
    combined = pdk / "libs.tech" / "combined"
    if not combined.is_dir():
        raise ValueError(f"no sky130 models under {combined}")
    process, resistor, capacitor = CORNERS[corner]
    lines = [
        f"* {corner}",
        ".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
        ".param process_mc_factor=1", ".param mismatch_factor=1",
        f".include {combined}/continuous/parameters_fet_{process}.spice",
        f".include {combined}/continuous/parameters_res_{'nom' if resistor == 'typical' else resistor}.spice",
        f".include {combined}/continuous/parameters_cap_{'nom' if capacitor == 'typical' else capacitor}.spice",
    ]
    for part in ("global", "fet", "bjt", "diodes", "resistors", "capacitors"):
        lines.append(f".include {combined}/continuous/models_{part}.spice")
    lines += [
        f".include {combined}/corners/{process}.spice",
        f".include {combined}/corners/{process}/specialized_cells.spice",
        f".include {combined}/rescap/res_{resistor}__cap_{capacitor}.spice",
        f".include {combined}/rescap/res_{resistor}__cap_{capacitor}__lin.spice",
        ".option seed=1",
    ]
    # the drawn core once make core has extracted it, else its schematic
    files = [EXTRACTED_CORE if cell == "comparator_core" and EXTRACTED_CORE.exists()
             else ROOT / "spice" / f"{cell}.spice" for cell in CELLS]
    netlist = "".join(path.read_text() + "\n" for path in files)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    return Setup("\n".join(lines) + "\n", netlist, folder, temperature, supply, corner)


def deck_text(path, root=ROOT):
    """A bench deck's text with each '.include benches/...' line replaced by that file's text,
    as signoff inlines a deck's own includes; the kit's and the cells' includes stay as they are."""
    lines = []
    for line in Path(path).read_text().splitlines():
        found = re.match(r"\s*\.include\s+(\S+)\s*$", line, re.IGNORECASE)
        name = found.group(1).strip("\"'") if found else ""
        if name.startswith("benches/"):
            included = root / name
            if not included.is_file():
                raise ValueError(f"{path} includes {included}, which does not exist")
            lines.extend(included.read_text().splitlines())
        else:
            lines.append(line)
    return "\n".join(lines) + "\n"
