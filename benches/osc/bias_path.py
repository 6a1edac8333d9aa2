#!/usr/bin/env python3
# Ring bias path: supply sweep and start-up

import argparse
import os
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
import kit  # noqa: E402
import osc  # noqa: E402
from measure import MeasureError  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
PD_AT = 1e-6
EDGE = 100e-12
STOP = 40e-6
STEP = 20e-9
TAIL = 4e-6                     # the final value is the mean of the record's last 4 us
SHARES = (0.002, 0.001)


def startup(corner):
    """pd falls at PD_AT with the supply up; the copies' fixed current until STOP, its final value,
    the time constant of its tail and the times it takes to come within each of SHARES."""
    data = corner.dir / "startup.dat"
    vdd = corner.vdd
    pd = (f"vpd pd_in 0 pwl(0 {vdd} {PD_AT:.4e} {vdd} {PD_AT + EDGE:.4e} 0)\n"
          "* pd through a logic cell's drive\nrpd pd_in pd 2k")
    deck = f"""* huespan ring bias start-up
.include {corner.header_file}
vddc vddc 0 {vdd}
{osc.path_netlist(corner, "vddc", vdd / 2, pd)}
.option method=trap
.control
tran 2n {STOP:.4e} 0 {STEP:.3e}
wrdata {data} i(v.xvco.vfloor) v(xvco.gf)
.endc
.end
"""
    began = time.time()
    osc.ngspice(corner, "startup", deck)
    times, columns = osc.read_columns(data, 2)
    t = times[0]
    floor = [abs(x) for x in columns[0]]
    final = measure.final_value(t, floor, TAIL)
    found = {"final_ua": final * 1e6, "seconds": time.time() - began}
    found["tau_us"] = measure.tail_time_constant(t, floor, final) * 1e6
    for share in SHARES:
        found[f"settle_{share * 100:g}_us"] = measure.settling_time(t, floor, PD_AT, final, share) * 1e6
    return found


def corner_header(name, folder):
    """The corner's models as signoff includes them, from the locked corner table."""
    row = kit.corner_row(name)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "header.spice"
    path.write_text(kit.model_header(row["process"], row["temp"], row["res"], row["cap"], vdd=row["vdd"], seed=1,
                                     title=name))
    return str(path), row


def main():
    parser = argparse.ArgumentParser(description="the ring's bias path at one corner: its supply sweep or its "
                                                 "start-up from pd falling (schematic)")
    parser.add_argument("run", choices=("supply", "startup"))
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--header", help="signoff's corner header; by default one is written from the corner table")
    parser.add_argument("--workdir", default="build/bias_path")
    args = parser.parse_args()
    os.nice(19)
    folder = Path(args.workdir).resolve() / args.corner
    header, row = corner_header(args.corner, folder)
    corner = osc.Corner(argparse.Namespace(corner=args.corner, vdd=row["vdd"], temp=row["temp"],
                                           header=args.header or header, workdir=str(folder)))
    print(f"bias_path: {args.corner}, {corner.vdd:g} V, {corner.temp:g} C, header {corner.header_file}", flush=True)
    began = time.time()
    if args.run == "supply":
        slopes, levels, vctrl = osc.supply_sweep(corner)
        print(f"bias_path: DC sweep of vdd {osc.SWEEP[0]} to {osc.SWEEP[1]} V, vctrl {vctrl:.3f} V; bias block, the vco's "
              "current-setting path and an idle pump, schematic")
        for name, slope in slopes.items():
            print(f"bias_path: {name} {levels[name] * 1e6:.2f} uA at {corner.vdd:g} V")
            print(f"{name}_supply_pct_per_v = {slope * 100:.2f}")
    else:
        found = startup(corner)
        print(f"bias_path: pd falls at {PD_AT * 1e6:g} us; the copies' fixed current settles to "
              f"{found['final_ua']:.2f} uA (mean of the last {TAIL * 1e6:g} us of {STOP * 1e6:g}), schematic")
        for key in ("tau_us", "settle_0.2_us", "settle_0.1_us"):
            print(f"startup_{key} = {found[key]:.2f}")
    print(f"bias_path: done in {(time.time() - began) / 60:.2f} min")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, osc.SimulationError) as error:
        sys.exit(f"bias_path: {error}")
