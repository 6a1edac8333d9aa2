#!/usr/bin/env python3
# Calibration window at the end bands

import re
import resource
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
LOGIC = ROOT / "rtl" / "huespan_logic.sv"
SEQUENCER = ROOT / "rtl" / "huespan_sequencer.sv"
sys.path.insert(0, str(ROOT / "benches" / "osc"))
import osc  # noqa: E402
import measure  # noqa: E402

# band 0 on the vlo tap bounds the lowest target the calibration takes, band 15 on vhi the highest
ENDS = {"low": (0, "pre_lo"), "high": (15, "pre_hi")}
START = osc.START
EDGES = osc.EDGES
# Run lengths hold EDGES edges from START down to 150 MHz for band 0 and 350 MHz for band 15,
# below the slowest either reads at any corner or crossing.
STOP = {"low": START + (EDGES + 1) / 150e6, "high": START + (EDGES + 1) / 350e6}


def say(text):
    print(f"cal: {text}", flush=True)


def fail(text):
    print(f"cal: {text}", file=sys.stderr, flush=True)
    sys.exit(1)


def logic_value(text, name):
    """A parameter's or localparam's default in the logic, as written: 123, 10'd123 or 13'd21."""
    found = re.findall(rf"\b{name}\s*=\s*(?:\d+'d)?(\d+)\s*[,;)]?\s*(?://.*)?$", text, re.M)
    if len(found) != 1:
        raise ValueError(f"{len(found)} values of {name} in the logic")
    return int(found[0])


def window_margin(drift, floor):
    """The sequencer's margin m = (DRIFT + 0.5 %) in units of 2^-12, as a share."""
    if drift < 0 or floor <= 0:
        raise ValueError(f"no margin from DRIFT {drift} and floor {floor}")
    return (drift + floor) / 4096


def end_deck(corner, lpf, end, data):
    """The ring loaded as in the osc bench, its vctrl on the filter, and the filter on one tap."""
    band, select = ENDS[end]
    vdd = corner.vdd
    supply = {"vdd": "vddc", "vss": "0"}
    levels = dict(zip(osc.LEVELS, [*osc.bits(band, 4), *osc.FIXED[4:]]))
    lines = [f"* huespan calibration window, band {band} on {select}", f".include {corner.header_file}",
             corner.cells, lpf, f"vddc vddc 0 {vdd}", "vpd pd 0 0", f"ven en 0 {vdd}", "vup up 0 0",
             f"vupb upb 0 {vdd}", "vdn dn 0 0", f"vdnb dnb 0 {vdd}"]
    lines += [f"v{name} {name} 0 {bit * vdd}" for name, bit in levels.items()]
    lines += [f"v{name} {name} 0 {vdd if name == select else 0}" for name in ("pre_mid", "pre_lo", "pre_hi")]
    lines.append(corner.instance("xbias", "bias", supply))
    lines.append(corner.instance("xcp", "cp", supply))
    lines.append("xlpf vddc 0 vctrl vmid vlo vhi pre_mid pre_lo pre_hi lpf")
    lines.append(corner.instance("xvco", "vco", {**supply, "ibn": "ibn_vco"}))
    lines.append(corner.instance("xdiv", "div", supply))
    lines.append(corner.instance("xobuf", "obuf", {**supply, "in": "ph0"}))
    lines += [corner.instance(f"xload{k}", "obuf", {**supply, "in": f"ph{k}", "en": "0", "clk_out": f"nc_load{k}"})
              for k in range(1, 8)]
    lines += ["cload clk_out 0 100f", ".option method=trap klu trtol=7",
              f".ic v(xvco.a1)=0 v(xvco.b1)={vdd:g}", ".control",
              f"tran 20p {STOP[end]:.4e} 0 {osc.TMAX:.3g}", f"wrdata {data} v(ph0) v(vctrl) v(vlo) v(vhi)",
              ".endc", ".end", ""]
    return "\n".join(lines)


def run_end(corner, lpf, end):
    """Band and tap of one end: the ring's frequency from START, and vctrl, vlo and vhi at the end."""
    name = f"{end}_band{ENDS[end][0]}"
    data = corner.dir / f"{name}.dat"
    data.unlink(missing_ok=True)
    began = time.time()
    osc.ngspice(corner, name, end_deck(corner, lpf, end, data.name))
    (t, *_), (ph0, vctrl, vlo, vhi) = osc.read_columns(data, 4)
    f = measure.frequency(t, ph0, corner.vdd / 2, START, least_edges=EDGES)
    say(f"run {name}: band {ENDS[end][0]} at vctrl {vctrl[-1]:.4f} V (vlo {vlo[-1]:.4f}, vhi {vhi[-1]:.4f} V): "
        f"{f / 1e6:.2f} MHz in {time.time() - began:.0f} s")
    tap = vlo[-1] if end == "low" else vhi[-1]
    if abs(vctrl[-1] - tap) > 2e-3:
        raise measure.MeasureError(f"run {name}: vctrl {vctrl[-1]:.4f} V is not on its tap {tap:.4f} V")
    return f


def main():
    began = time.time()
    corner = osc.Corner(osc.corner_arguments("/tmp/cal"))
    blocks = osc.split_subckts(Path(corner.netlist_file).read_text() if corner.netlist_file else
                               (ROOT / "build" / "lpf.spice").read_text())
    if "lpf" not in blocks:
        fail("no subcircuit lpf in the netlist")

    # take the margin from the logic, as the sequencer applies it at reset
    try:
        drift = logic_value(LOGIC.read_text(), "DriftReset")
        floor = logic_value(SEQUENCER.read_text(), "MarginFloor")
        margin = window_margin(drift, floor)
    except (OSError, ValueError) as error:
        fail(f"no window margin: {error}")
    say(f"{corner.name}: {corner.vdd:g} V, {corner.temp:g} C; margin (DRIFT {drift} + {floor}) / 4096 = "
        f"{100 * margin:.3f} %")

    # run both ends side by side
    with ThreadPoolExecutor(2) as pool:
        jobs = {end: pool.submit(run_end, corner, blocks["lpf"], end) for end in ENDS}
        f = {end: job.result() for end, job in jobs.items()}

    source = ("from the schematic (runs low_band0 and high_band15: bias, idle pump, filter on its preset tap, ring "
              "loaded by the buffer, its copies and the divider's first two stages)")
    print(f"cal: lowest target the calibration accepts, band 0 at vlo times 1 + m, {source}")
    print(f"low_mhz = {f['low'] * (1 + margin) / 1e6:.2f}")
    print(f"cal: highest target the calibration accepts, band 15 at vhi times 1 - m, {source}")
    print(f"high_mhz = {f['high'] * (1 - margin) / 1e6:.2f}")
    print(f"band0_vlo_mhz = {f['low'] / 1e6:.2f}")
    print(f"band15_vhi_mhz = {f['high'] / 1e6:.2f}")
    print(f"core_minutes = {osc.child_minutes(resource.getrusage(resource.RUSAGE_CHILDREN)):.2f}")
    print(f"bench_minutes = {(time.time() - began) / 60:.2f}", flush=True)


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasureError, osc.SimulationError) as error:
        fail(str(error))
