#!/usr/bin/env python3
# ==============================================================================
# corners.py               model headers of the locked corners for own decks
# ==============================================================================
"""Write build/corners/CORNER.spice for each corner of the limits file.

Block testbenches and the sizing tables include these headers. Sign-off runs
use the header that signoff writes, not these.
"""

import argparse
import os
import pathlib
import sys
import tomllib

LIMITS = "signoff/winbidi.limits.toml"
LEVEL = {"typical": "nom", "typ": "nom", "high": "high", "low": "low", None: "nom"}
RESCAP = {"nom": "typical", "high": "high", "low": "low"}


def corners(limits=LIMITS):
    with open(limits, "rb") as handle:
        return {entry["name"]: entry for entry in tomllib.load(handle)["corner"]}


def header(corner, pdk_root=None):
    pdk_root = pdk_root or os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise SystemExit("corners.py: PDK_ROOT is not set")
    base = pathlib.Path(pdk_root) / "sky130A/libs.tech/combined"
    if not base.is_dir():
        raise SystemExit(f"corners.py: no sky130A models under {base}")

    process = corner["process"]
    res = LEVEL[corner.get("res")]
    cap = LEVEL[corner.get("cap")]
    rescap = f"res_{RESCAP[res]}__cap_{RESCAP[cap]}"
    lines = [
        f"* {corner['name']}",
        ".param MC_MM_SWITCH=0",
        ".param MC_PR_SWITCH=0",
        ".param corner_factor=1",
        ".param process_mc_factor=1",
        ".param mismatch_factor=1",
    ]
    files = [
        f"continuous/parameters_fet_{process}.spice",
        f"continuous/parameters_res_{res}.spice",
        f"continuous/parameters_cap_{cap}.spice",
        "continuous/models_global.spice",
        "continuous/models_fet.spice",
        "continuous/models_bjt.spice",
        "continuous/models_diodes.spice",
        "continuous/models_resistors.spice",
        "continuous/models_capacitors.spice",
        f"corners/{process}.spice",
        f"corners/{process}/specialized_cells.spice",
        f"rescap/{rescap}.spice",
        f"rescap/{rescap}__lin.spice",
    ]
    for name in files:
        path = base / name
        if not path.is_file():
            raise SystemExit(f"corners.py: missing model file {path}")
        lines.append(f".include {path}")
    lines += [f".temp {corner['temp']}", f".param vdd={corner['vdd']}", ""]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/corners")
    args = parser.parse_args(argv)
    out = pathlib.Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    for name, corner in corners().items():
        (out / f"{name}.spice").write_text(header(corner))
        print(out / f"{name}.spice")
    return 0


if __name__ == "__main__":
    sys.exit(main())
