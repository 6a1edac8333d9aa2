# Corner models of the kit, as sign-off includes them

import os
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
PARTS = ["models_global", "models_fet", "models_bjt", "models_diodes", "models_resistors", "models_capacitors"]
MONTE_CARLO_OFF = ["MC_MM_SWITCH=0", "MC_PR_SWITCH=0", "corner_factor=1", "process_mc_factor=1", "mismatch_factor=1"]
PASSIVE_NAMES = {"nom": "typical", "high": "high", "low": "low"}


def corner_row(name):
    """The locked corner table's row for one corner, with res and cap nom where it names none."""
    table = tomllib.loads((ROOT / "signoff/huespan.limits.toml").read_text())
    rows = [dict(row) for row in table.get("corner", []) if row.get("name") == name]
    if len(rows) != 1:
        raise SystemExit(f"kit: corner {name} is not in the specification's corner table")
    rows[0].setdefault("res", "nom")
    rows[0].setdefault("cap", "nom")
    return rows[0]


def model_header(process, temp, res="nom", cap="nom", vdd=None, seed=None, title=None):
    """The text that loads the kit's models at a process, temperature and passive corner, mismatch
    off; vdd and seed lines only when given."""
    kit = Path(os.environ.get("PDK_ROOT", "")) / "sky130A/libs.tech/combined"
    pair = f"res_{PASSIVE_NAMES[res]}__cap_{PASSIVE_NAMES[cap]}"
    files = [f"continuous/parameters_fet_{process}.spice", f"continuous/parameters_res_{res}.spice",
             f"continuous/parameters_cap_{cap}.spice"] + [f"continuous/{part}.spice" for part in PARTS]
    files += [f"corners/{process}.spice", f"corners/{process}/specialized_cells.spice",
              f"rescap/{pair}.spice", f"rescap/{pair}__lin.spice"]
    missing = [f for f in files if not (kit / f).is_file()]
    if missing:
        raise SystemExit(f"kit: no {', '.join(missing)} under {kit}")

    # assemble the header
    lines = [f"* {title}"] if title else []
    lines += [f".param {p}" for p in MONTE_CARLO_OFF] + [f".include {kit / f}" for f in files]
    if seed is not None:
        lines.append(f".option seed={seed}")
    lines.append(f".temp {temp:g}")
    if vdd is not None:
        lines.append(f".param vdd={vdd:g}")
    return "\n".join(lines) + "\n"
