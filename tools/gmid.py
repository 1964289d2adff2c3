#!/usr/bin/env python3
# ==============================================================================
# gmid.py                  gm/ID and FO4 sizing tables at each corner
# ==============================================================================
"""Write gm/ID tables of the kit transistors and the FO4 delay at each corner.

Every device is swept in VGS at |VDS| = 0.9 V with its source and body tied,
at a width of 5 um. Each corner is one ngspice run from the repository root
through build/corners/CORNER.spice.
"""

import argparse
import concurrent.futures
import math
import pathlib
import re
import subprocess
import sys

import numpy as np

CORNERS = ("typical", "slow", "slow_cold", "fast")
WORKERS = 2

# ==============================================================================
# Sweep settings
# ==============================================================================

DEVICES = {
    "nfet_01v8":     ("n", (0.15, 0.18, 0.3, 0.5, 1.0)),
    "pfet_01v8":     ("p", (0.15, 0.18, 0.3, 0.5, 1.0)),
    "nfet_01v8_lvt": ("n", (0.15, 0.18, 0.3, 0.5, 1.0)),
    "pfet_01v8_lvt": ("p", (0.35, 0.5, 1.0)),    # no model bin below 0.35 um
}
WIDTH = 5.0          # um
VDS = 0.9            # V, magnitude
VGS_STEP = 0.005     # V

# Minimum-length inverter of the FO4 tree
INVERTER_WN = 0.65
INVERTER_WP = 1.3
INVERTER_L = 0.15
FO4_STAGES = 4       # 1, 4, 16 and 64 inverters

TABLE_COLUMNS = ("l_um", "gm_id", "vgs", "id_w", "ft", "gm_gds", "cgg_w")
TABLE_UNITS = ("um", "1/V", "V", "uA/um", "GHz", "V/V", "fF/um")

ROOT = pathlib.Path(__file__).resolve().parent.parent


def diffusion(width):
    return (f"ad={0.29 * width:.4g} as={0.29 * width:.4g} "
            f"pd={2 * (width + 0.29):.4g} ps={2 * (width + 0.29):.4g}")


def instance(device, length):
    return f"x{device}_{int(round(length * 1000))}"


def model_path(device, length):
    return f"@m.{instance(device, length)}.msky130_fd_pr__{device}"


def supply_of(corner):
    text = (ROOT / "build" / "corners" / f"{corner}.spice").read_text()
    match = re.search(r"^\.param\s+vdd\s*=\s*([0-9.eE+-]+)", text, re.M)
    if not match:
        raise RuntimeError(f"no vdd in the {corner} header")
    return float(match.group(1))


# ==============================================================================
# Deck
# ==============================================================================

def deck(corner, folder):
    vdd = supply_of(corner)
    lines = [
        f"* gm/ID and FO4 sweep, {corner}",
        f".include build/corners/{corner}.spice",
        "",
        "* gm/ID devices",
        "vgs gn 0 0",
        f"vdn dn 0 {VDS}",
        f"vdp dp 0 {-VDS}",
        "egp gp 0 gn 0 -1",
    ]
    for device, (kind, lengths) in DEVICES.items():
        drain, gate = ("dn", "gn") if kind == "n" else ("dp", "gp")
        for length in lengths:
            lines.append(f"{instance(device, length)} {drain} {gate} 0 0 "
                         f"sky130_fd_pr__{device} w={WIDTH} l={length} "
                         f"{diffusion(WIDTH)}")

    lines += ["", "* FO4 inverter tree", f"vfo vfo 0 {vdd}",
              f"vin s0_0 0 pulse(0 {vdd} 100p 30p 30p 700p 1.6n)"]
    for stage in range(FO4_STAGES):
        for index in range(4 ** stage):
            source, target = f"s{stage}_{index // 4}", f"s{stage + 1}_{index}"
            lines += [
                f"xn{stage}_{index} {target} {source} 0 0 sky130_fd_pr__nfet_01v8 "
                f"w={INVERTER_WN} l={INVERTER_L} {diffusion(INVERTER_WN)}",
                f"xp{stage}_{index} {target} {source} vfo vfo sky130_fd_pr__pfet_01v8 "
                f"w={INVERTER_WP} l={INVERTER_L} {diffusion(INVERTER_WP)}",
            ]

    names = [(device, length) for device, (_, lengths) in DEVICES.items()
             for length in lengths]
    saves = " ".join(f"{model_path(d, l)}[{p}]" for d, l in names
                     for p in ("id", "gm", "gds", "cgg", "cgso", "cgdo", "cgbo"))
    control = [
        "", ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
        f"save all {saves}",
        f"dc vgs 0 1.8 {VGS_STEP}",
    ]
    for device, length in names:
        path = model_path(device, length)
        vectors = " ".join(f"{path}[{p}]"
                           for p in ("id", "gm", "gds", "cgg", "cgso", "cgdo", "cgbo"))
        control.append(f"wrdata {folder}/{instance(device, length)}.dat {vectors}")

    # The DUT is the first stage-1 inverter (s1_0 to s2_0), driven and loaded
    # by fanout-4 stages.
    half = vdd / 2
    control += [
        "tran 1p 3.2n",
        f"meas tran tpd_fall trig v(s1_0) val={half} rise=1 targ v(s2_0) val={half} fall=1",
        f"meas tran tpd_rise trig v(s1_0) val={half} fall=1 targ v(s2_0) val={half} rise=1",
        f"echo \"$&tpd_rise $&tpd_fall\" > {folder}/fo4.dat",
        ".endc", ".end", "",
    ]
    return "\n".join(lines + control)


# ==============================================================================
# Tables
# ==============================================================================

def table(folder, device, lengths):
    rows = []
    for length in lengths:
        data = np.loadtxt(folder / f"{instance(device, length)}.dat", skiprows=1)
        vgs = data[:, 0]
        drain_current, gm, gds, cgg, cgso, cgdo, cgbo = np.abs(data[:, 1:8]).T
        gate_capacitance = cgg + cgso + cgdo + cgbo

        gm_id = gm / drain_current
        id_w = drain_current / WIDTH * 1e6
        ft = gm / (2 * math.pi * gate_capacitance) / 1e9
        gm_gds = gm / gds
        cgg_w = gate_capacitance / WIDTH * 1e15

        # keep the strong-inversion side of the gm/ID peak, where gm/ID is monotonic
        start = int(np.argmax(gm_id))
        for k in range(len(vgs) - 1, start - 1, -1):
            rows.append((length, gm_id[k], vgs[k], id_w[k], ft[k], gm_gds[k], cgg_w[k]))
    return rows


def write_table(path, device, corner, rows):
    header = [
        "# generated by tools/gmid.py, do not edit",
        f"# sky130_fd_pr__{device} at {corner}, W = {WIDTH} um, |VDS| = {VDS} V, "
        "VSB = 0, Cgg includes overlap",
        "# units: " + " ".join(f"{c}[{u}]" for c, u in zip(TABLE_COLUMNS, TABLE_UNITS)),
        ",".join(TABLE_COLUMNS),
    ]
    body = [",".join(f"{value:.5g}" for value in row) for row in rows]
    path.write_text("\n".join(header + body) + "\n")


def run_corner(corner, out, runs):
    folder = runs / corner
    folder.mkdir(parents=True, exist_ok=True)
    for old in folder.glob("*.dat"):
        old.unlink()
    deck_path = folder / "gmid.sp"
    deck_path.write_text(deck(corner, folder))
    result = subprocess.run(["ngspice", "-b", str(deck_path)],
                            cwd=ROOT, capture_output=True, text=True)
    (folder / "gmid.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise RuntimeError(f"{corner}: ngspice returned {result.returncode}")

    for device, (_, lengths) in DEVICES.items():
        rows = table(folder, device, lengths)
        if not rows or not np.all(np.isfinite(np.array(rows))):
            raise RuntimeError(f"{corner}: {device} table is empty or has NaN")
        write_table(out / f"gmid_{device}_{corner}.csv", device, corner, rows)

    rise, fall = (float(value) * 1e12 for value in (folder / "fo4.dat").read_text().split())
    delays = (rise, fall, (rise + fall) / 2)
    if not all(math.isfinite(d) and d > 0 for d in delays):
        raise RuntimeError(f"{corner}: FO4 delay is not valid")
    (out / f"fo4_{corner}.csv").write_text(
        "# generated by tools/gmid.py, do not edit\n"
        f"# sky130_fd_pr inverter Wn = {INVERTER_WN} um, Wp = {INVERTER_WP} um, "
        f"L = {INVERTER_L} um, fanout 4, vdd = {supply_of(corner)} V\n"
        "corner,rise_ps,fall_ps,average_ps\n"
        f"{corner}," + ",".join(f"{d:.2f}" for d in delays) + "\n")
    return corner, delays


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--out", default="tables", help="folder for the CSV tables")
    parser.add_argument("--runs", default="build/work/bias/gmid",
                        help="folder for the decks, logs and raw sweeps")
    parser.add_argument("--corner", action="append", choices=CORNERS,
                        help="run only this corner (repeatable)")
    arguments = parser.parse_args()

    out = pathlib.Path(arguments.out).resolve()
    runs = (ROOT / arguments.runs).resolve()
    out.mkdir(parents=True, exist_ok=True)
    failed = False
    with concurrent.futures.ThreadPoolExecutor(max_workers=WORKERS) as pool:
        jobs = [pool.submit(run_corner, c, out, runs) for c in arguments.corner or CORNERS]
        for job in jobs:
            try:
                corner, (rise, fall, average) = job.result()
                print(f"{corner:10s} FO4 rise {rise:6.1f} ps  fall {fall:6.1f} ps  "
                      f"average {average:6.1f} ps")
            except (RuntimeError, OSError, ValueError) as error:
                print(f"gmid.py: {error}", file=sys.stderr)
                failed = True
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
