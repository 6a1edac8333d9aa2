#!/usr/bin/env python3
# Huespan model bench

import argparse
import importlib.util
import math
import os
import re
import resource
import subprocess
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "budget"))
import loop as budget_loop  # noqa: E402
import noise  # noqa: E402
import spectrum  # noqa: E402


def load_bench(name, path):
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


loop_bench = load_bench("loop_bench", ROOT / "benches/loop/loop.py")
osc_bench = load_bench("osc_bench", ROOT / "benches/osc/osc.py")
interp_bench = load_bench("interp_bench", ROOT / "benches/interp/interp.py")

F_REF = 50e6
TRIM_SWEEP = 11                   # trim of the pump sweep; Icp scales as 10 + trim
RATIOS = list(range(8 * 256, 16 * 256 + 1, 32))   # 8 to 16 in eighths
RATIO_EMI = 16 * 256              # 800 MHz
DEPTH_CODE, HALF_PERIOD = 327, 794
RUNS_AT_ONCE = 3                  # ngspice runs at once for the blocks and the lock points
PATH_COUNT = 8                    # divider count of the path run
PATH_CODE = 16                    # code of the path run: index 0, 16 slices on ao
PATH_BAND = 13
PATH_STOP = 46e-9
PATH_FROM = 14e-9
PUSH_STEP = 0.05                  # vdd moved this far each way for the pushing
EDGE_TABLE = 3                    # the edge table's own sessions, beside the blocks from the start
TAU_PRESET = 5.2e-6               # lpf bench, tt, schematic: taps settle to 1 mV in about 36 us
TB_BENCH = ROOT / "build/model/tb_bench/tb_bench"
JITTER_CORNERS = ("tt",)


def say(message):
    print(f"model: {message}", flush=True)


# taps of the bias block at the corner
def bias_taps(corner):
    vdd = corner.vdd
    cells = loop_bench.cells_text(corner, [])
    deck = f"""* huespan bias taps
{corner.header()}{cells}
vddc vddc 0 {vdd}
vpd pd 0 0
xbias vddc 0 pd ibn_vco ibn_ota icp_ref vmid vlo vhi bias
xring_in ibn_vco ibn_vco 0 0 sky130_fd_pr__nfet_01v8 l=1 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
.control
op
print v(vmid) v(vlo) v(vhi)
.endc
.end
"""
    text = loop_bench.ngspice(deck, corner.dir, "taps")
    return parse_taps(text)


def parse_taps(text):
    """vmid, vlo and vhi from ngspice's printed operating point."""
    found = {}
    for name in ("vmid", "vlo", "vhi"):
        hit = re.findall(rf"(?m)^\s*v\({name}\)\s*=\s*([-+0-9.eE]+)\s*$", text)
        if len(hit) != 1:
            sys.exit(f"model: the tap run printed {len(hit)} values of v({name})")
        found[name] = float(hit[0])
    if not 0 < found["vlo"] < found["vmid"] < found["vhi"]:
        sys.exit(f"model: taps out of order: {found}")
    return found["vmid"], found["vlo"], found["vhi"]


def quadratic(v, f, v_ref):
    """f0, kv and k2 of f = f0 + kv x + k2 x^2, x = v - v_ref, through three points."""
    v, f = np.asarray(v, float), np.asarray(f, float)
    if len(v) != 3 or len(set(v.tolist())) != 3 or not np.all(np.isfinite(f)) or np.any(f <= 0):
        raise ValueError("model: a band's line needs three distinct points of positive frequency")
    x = v - v_ref
    k2, kv, f0 = np.linalg.solve(np.vstack([x ** 2, x, np.ones(3)]).T, f)
    return float(f0), float(kv), float(k2)


def ring_points(corner, taps):
    """Every band at vlo, vmid and vhi, and the 800 MHz band at vmid with vdd moved both ways."""
    points = [{"band": b, "vctrl": v, "use": "line"} for b in range(16) for v in taps]
    points += [{"band": PATH_BAND, "vctrl": taps[1], "vdd": corner.vdd + s * PUSH_STEP, "use": "push"} for s in (-1, 1)]
    return points


def ring_pool(corner, points):
    """The osc bench's ring sessions, the ring loaded as in the core, with the points queued fastest
    band first; the caller opens the sessions."""
    osc_corner = osc_bench.Corner(argparse.Namespace(corner=corner.name, vdd=corner.vdd, temp=corner.temp,
                                                     header=corner.header_file, workdir=str(corner.dir)))
    pool = osc_bench.Pool(osc_corner, "ring")
    pool.add(sorted(points, key=lambda p: -p["band"]), 1)
    return pool


def ring_table(points):
    """Each band's frequencies at vlo, vmid and vhi, and the pushing from the two vdd points."""
    if any("f" not in p for p in points):
        sys.exit("model: a ring point has no frequency")
    push = sorted((p["vdd"], p["f"]) for p in points if p["use"] == "push")
    if len(push) != 2 or push[0][0] == push[1][0]:
        sys.exit("model: the pushing needs two ring points at different vdd")
    table = {b: [p["f"] for p in points if p["band"] == b and p["use"] == "line"] for b in range(16)}
    if any(len(f) != 3 for f in table.values()):
        sys.exit("model: every band needs three ring points")
    return table, (push[1][1] - push[0][1]) / (push[1][0] - push[0][0])


# The path deck skips gmin stepping at ff_cold: both methods failed there before source stepping solved
# the operating point, 56 s against 9 s, with every fb, q and ph0 edge unchanged. At tt, where gmin
# stepping is quick, source stepping started the counter elsewhere (fb 0.68 ns later, the delay
# 0.07 ps apart), so the other corners keep it.
PATH_OP = ".option gminsteps=0\n"
PATH_OP_CORNERS = ("ff_cold",)


# fb's delay behind the ring, the core open with fixed codes
def path_run(corner, vmid):
    vdd = corner.vdd
    cells = loop_bench.cells_text(corner, [])
    core = (ROOT / "spice/huespan_core.sp").read_text()
    sel, tsel, slices = 0b00000011, 0, PATH_CODE
    code_bits = loop_bench.bits(sel, 8) + [tsel] + loop_bench.bits((1 << slices) - 1, 32)
    levels = {f"c_in{40 - k}": bit for k, bit in enumerate(code_bits)}
    levels.update(zip(loop_bench.bus("m", 4).split() + ["ms"], loop_bench.bits(PATH_COUNT, 5) + [0]))
    levels.update(zip(loop_bench.bus("band", 3).split(), loop_bench.bits(PATH_BAND, 4)))
    levels.update(zip(loop_bench.bus("trim", 4).split(), loop_bench.bits(TRIM_SWEEP, 5)))
    levels.update({"pfd_en": 0, "pre_mid": 0, "pre_lo": 0, "pre_hi": 0, "obuf_en": 1, "bias_pd": 0, "ref": 0})
    sources = "\n".join(f"v_{name} l_{name} 0 {bit * vdd}\nr_{name} l_{name} {name} 2k" for name, bit in levels.items())
    codes = " ".join(f"v(xcore.{name})" for name in loop_bench.CODE_NODES)
    data = corner.dir / "path.dat"
    deck = f"""* huespan divider path delay
{corner.header()}{cells}
vddc vddc 0 {vdd}
* logic levels through the standard cells' drive
{sources}
vhold vctrl 0 {vmid:.5f}
xcore vddc 0 ref clk_out vctrl {loop_bench.bus('m', 4)} ms {loop_bench.bus('c_in', 40)} {loop_bench.bus('band', 3)}
+ {loop_bench.bus('trim', 4)} pfd_en pre_mid pre_lo pre_hi obuf_en bias_pd huespan_core
cload clk_out 0 100f
{core}
{PATH_OP if corner.name in PATH_OP_CORNERS else ''}{loop_bench.solver_options()}.save v(xcore.fb) v(xcore.q) v(xcore.ph0) {codes}
.tran 20p {PATH_STOP:.4e} 0 {loop_bench.MAX_STEP}
.control
run
wrdata {data} v(xcore.fb) v(xcore.q) v(xcore.ph0) {codes}
.endc
.end
"""
    loop_bench.ngspice(deck, corner.dir, "path")
    t, v = loop_bench.read_wrdata(data, ["fb", "q", "ph0"] + loop_bench.CODE_NODES)
    return loop_bench.path_delay(t, v, vdd, PATH_FROM)


def write_edge_table(errors, out):
    """The model's table: a code and its error in steps a line, all 256 codes."""
    if len(errors) != 256 or not all(math.isfinite(e) for e in errors):
        sys.exit(f"model: an edge table needs 256 finite errors, got {len(errors)}")
    out.write_text("".join(f"{code} {error:.6f}\n" for code, error in enumerate(errors)))


def edge_table(corner, out):
    """Every code's edge error at 800 MHz, simulated at the corner without mismatch: div's register
    driven by the ring's phases, its output stage, psel and pi, as the model's code and error lines."""
    if corner.netlist_file:
        text = Path(corner.netlist_file).read_text()
    else:
        text = "\n".join((ROOT / "build" / f"{cell}.spice").read_text() for cell in interp_bench.CELLS)
    try:
        errors, inl, spacing, digests = interp_bench.model_edge_table(
            corner.header_file, text, corner.vdd, corner.dir / "edge_table", f"{corner.name}, no mismatch",
            sessions=EDGE_TABLE)
    except interp_bench.MeasureError as error:
        sys.exit(f"model: edge table: {error}")
    write_edge_table(errors, out)
    step = 1.25e-9 / 256
    say("divided phase spacing errors at 800 MHz: " + ", ".join(f"{e / step:+.3f}" for e in spacing) + " steps")
    for cell in interp_bench.CELLS:
        say(f"edge table netlist {cell}: sha256 {digests[cell]}")
    peak, code = interp_bench.worst(errors)
    print(f"edge_table_inl_steps = {abs(peak):.4f}")
    print(f"edge_table_worst_code = {code}")
    return dict(enumerate(errors))


def parse_figures(text, names):
    """name = value lines; every name asked for must appear exactly once."""
    found = {}
    for name in names:
        hit = re.findall(rf"(?m)^{name} = (\S+)\s*$", text)
        if len(hit) != 1:
            raise ValueError(f"model: {name} printed {len(hit)} times")
        try:
            found[name] = float(hit[0])
        except ValueError:
            raise ValueError(f"model: {name} = {hit[0]} is not a number") from None
    return found


def tb_run(corner, params, table, tag, extra):
    if not TB_BENCH.exists():
        sys.exit(f"model: {TB_BENCH.relative_to(ROOT)} is missing: run make first")
    done = subprocess.run([str(TB_BENCH), f"+params={params}", f"+table={table}", "+verilator+quiet", *extra],
                          stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True, timeout=900)
    (corner.dir / f"tb_{tag}.log").write_text(done.stdout + done.stderr)
    return done


def lock_point(corner, params, table, code):
    done = tb_run(corner, params, table, f"lock_{code}", ["+mode=lock", f"+ratio={code}"])
    names = ["ratio_code", "band", "trim", "locked", "cal_err", "vctrl_v", "failures"]
    try:
        found = parse_figures(done.stdout, names)
    except ValueError as error:
        sys.exit(f"{error} in the lock run at ratio {code} (exit {done.returncode}); see tb_lock_{code}.log")
    if done.returncode != 0 and found["failures"] == 0:
        sys.exit(f"model: the lock run at ratio {code} stopped (exit {done.returncode}); see tb_lock_{code}.log")
    if int(found["ratio_code"]) != code:
        sys.exit(f"model: the lock run at ratio {code} reports ratio {found['ratio_code']:.0f}")
    return found


def lock_loop(point, fit):
    """The loop at one lock point: the band's local gain at its vctrl, the trim's pump gain."""
    band, trim = int(point["band"]), int(point["trim"])
    _, kv, k2 = fit["bands"][band]
    kvco = kv + 2 * k2 * (point["vctrl_v"] - fit["vmid"])
    icp = fit["icp_unit"] * (10 + trim)
    return budget_loop.Loop(icp=icp, r=fit["r"], c1=fit["c1"], c2=fit["c2"], kvco=kvco, n=point["ratio_code"] / 256,
                            delay=fit["path_delay"], pump_gain=icp / (2 * math.pi))


def write_params(path, corner, fit):
    values = {
        "f_ref": F_REF, "vdd": corner.vdd, "vdd_nominal": corner.vdd, "temp": corner.temp,
        "tap_mid": fit["vmid"] / corner.vdd, "tap_lo": fit["vlo"] / corner.vdd, "tap_hi": fit["vhi"] / corner.vdd,
        "t_reset": fit["t_reset"], "icp_unit": fit["icp_unit"], "mismatch": fit["mismatch"], "i_leak": 0.0,
        "r": fit["r"], "c1": fit["c1"], "c2": fit["c2"], "tau_preset": TAU_PRESET,
        "vco_vref": fit["vmid"], "vco_tc": 0.0, "vco_push": fit["pushing"], "path_delay": fit["path_delay"],
    }
    lines = [f"# fitted by the model bench at {corner.name} ({corner.vdd:g} V, {corner.temp:g} C), schematic\n"]
    lines += [f"{key} = {value:.9g}\n" for key, value in values.items()]
    for band, (f0, kv, k2) in fit["bands"].items():
        lines += [f"vco_f0_{band} = {f0:.9g}\n", f"vco_kv_{band} = {kv:.9g}\n", f"vco_k2_{band} = {k2:.9g}\n"]
    path.write_text("".join(lines))


def emi(corner, params, table):
    """Spread on against off at 800 MHz, four modulation periods, through budget/spectrum.py."""
    edges = {}
    for state in (1, 0):
        path = corner.dir / f"edges_{'on' if state else 'off'}.txt"
        path.unlink(missing_ok=True)
        done = tb_run(corner, params, table, f"spread_{state}",
                      ["+mode=spread", f"+ratio={RATIO_EMI}", f"+spread={state}", f"+edges={path}", "+periods=4"])
        try:
            found = parse_figures(done.stdout, ["edges", "failures"])
        except ValueError as error:
            sys.exit(f"{error} in the spread run (spread {state}, exit {done.returncode})")
        if done.returncode != 0 or found["failures"] != 0:
            sys.exit(f"model: the spread run (spread {state}) failed {found['failures']:.0f} checks; "
                     f"see tb_spread_{state}.log")
        edges[state] = spectrum.read_edges(path)
        say(f"spread {'on' if state else 'off'}: {len(edges[state])} output edges")
    period = 2 * HALF_PERIOD / F_REF
    return spectrum.emi_reduction_db(edges[1], edges[0], period=period)


def measure_blocks(corner, taps):
    """The rings, the pump, the filter and the divider path on RUNS_AT_ONCE ngspice runs. One
    run takes the path deck, then the pump and the filter, and then becomes a ring session like
    the others. Returns the ring table and pushing, the pump, the filter and the path delay."""
    vmid = taps[1]
    points = ring_points(corner, taps)
    rings = ring_pool(corner, points)
    opening = threading.Lock()

    def join_rings():
        with opening:
            if rings.pending():
                rings.open(1)

    def blocks():
        delay = path_run(corner, vmid)
        found = (loop_bench.pump_sweep(corner, TRIM_SWEEP, vmid), loop_bench.filter_fit(corner, vmid), delay)
        join_rings()
        return found

    try:
        with ThreadPoolExecutor(RUNS_AT_ONCE) as threads:
            jobs = [threads.submit(blocks)] + [threads.submit(join_rings) for _ in range(RUNS_AT_ONCE - 1)]
            found = jobs[0].result()
            for job in jobs[1:]:
                job.result()
        rings.wait(points)
        rings.close()
    except BaseException:
        rings.stop()
        raise
    return ring_table(points), found


def jitter(corner, loop, pushing, point, decks):
    """The jitter budget at this corner (estimates from .noise and charge kicks), from the noise
    decks this run made at the 800 MHz lock point, shaped by the loop there, with this bench's
    pushing."""
    work = corner.dir / "noise"
    gains = decks.result()
    print(f"ring_gain_vbp_mhz_per_v = {gains['vbp'] / 1e6:.1f}")
    print(f"ring_gain_vbn_mhz_per_v = {gains['vbn'] / 1e6:.1f}")
    noise.netlists_used(work)
    grid, found = noise.budget(work, loop, pushing, point)
    total = 0.0
    for name, psd in found.items():
        part = noise.jitter_seconds(grid, psd)
        total += part ** 2
        print(f"jitter_ps_{re.sub(r'[^a-z]+', '_', name.lower()).strip('_')} = {part * 1e12:.2f}")
    return math.sqrt(total)


def main():
    parser = argparse.ArgumentParser(description="every block measured at the corner, the model fitted and run")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--process", default="tt")
    parser.add_argument("--vdd", default="1.8")
    parser.add_argument("--temp", default="27")
    parser.add_argument("--workdir", default="build/model_bench")
    args = parser.parse_args()
    # yield the cores to the loop bench, whose serial chain sets sign-off's wall time
    os.nice(19)
    corner = loop_bench.Corner(args)
    if not corner.header_file:
        sys.exit("model: run under signoff (signoff sim signoff/huespan.toml model --corner tt)")
    began = time.time()
    table_file = corner.dir / "edge_table.txt"
    with ThreadPoolExecutor(1) as background:
        # start the edge table beside the blocks, since it needs nothing from them
        table_job = background.submit(edge_table, corner, table_file)

        # measure: taps, then the divider path, pump, filter and rings
        vmid, vlo, vhi = bias_taps(corner)
        say(f"{corner.name}: taps {vlo:.4f}, {vmid:.4f}, {vhi:.4f} V")
        (table, pushing), ((gain, charge0, reset_width), (r, c1, c2), delay) = measure_blocks(corner, (vlo, vmid, vhi))
        say(f"{corner.name}: blocks measured in {(time.time() - began) / 60:.1f} min")
        errors = table_job.result()
    say(f"{corner.name}: edge table and blocks done in {(time.time() - began) / 60:.1f} min")

    fit = {"vmid": vmid, "vlo": vlo, "vhi": vhi, "icp_unit": gain / (10 + TRIM_SWEEP), "t_reset": reset_width,
           "mismatch": charge0 / (gain * reset_width), "r": r, "c1": c1, "c2": c2, "path_delay": delay, "pushing": pushing, "bands": {}}
    for band in range(16):
        fit["bands"][band] = quadratic((vlo, vmid, vhi), table[band], vmid)
        f_lo, f_mid, f_hi = table[band]
        say(f"band {band:2d}: {f_lo / 1e6:7.1f} {f_mid / 1e6:7.1f} {f_hi / 1e6:7.1f} MHz at vlo, vmid, vhi")
    params = corner.dir / "model.params"
    fit["path_delay"] = delay - errors[PATH_CODE] * (1 / table[PATH_BAND][1]) / 256
    write_params(params, corner, fit)

    print(f"pump_gain_ua = {gain * 1e6:.2f}")
    print(f"icp_unit_ua = {fit['icp_unit'] * 1e6:.3f}")
    print(f"reset_pulse_ps = {reset_width * 1e12:.0f}")
    print(f"pump_balance_ps = {-charge0 / gain * 1e12:.1f}")
    print(f"r_kohm = {r / 1e3:.3f}")
    print(f"c1_pf = {c1 * 1e12:.2f}")
    print(f"c2_pf = {c2 * 1e12:.3f}")
    print(f"path_delay_ps = {fit['path_delay'] * 1e12:.1f}")
    print(f"vmid_v = {vmid:.4f}")
    print(f"pushing_mhz_per_v = {pushing / 1e6:.0f}")
    say(f"pump gain from a phase-offset sweep at trim {TRIM_SWEEP}; filter from its impedance; path delay "
        f"from the core open at count {PATH_COUNT}, code {PATH_CODE}, band {PATH_BAND}, less that code's "
        f"table error; rings from the osc bench's decks; every block a schematic at {corner.name}")

    # lock at 800 MHz first where jitter is judged: the noise decks run at that point beside the rest
    first, decks, noise_pool = None, None, ThreadPoolExecutor(1)
    if corner.name in JITTER_CORNERS:
        first = lock_point(corner, params, table_file, RATIO_EMI)
        if first["locked"] != 1 or first["cal_err"] != 0 or first["failures"] != 0:
            sys.exit("model: no lock at 800 MHz for the jitter budget")
        point = noise.LockPoint(int(first["band"]), int(first["trim"]), first["vctrl_v"], reset_width, -charge0 / gain)
        say(f"noise decks at band {point.band}, trim {point.trim}, vctrl {point.vctrl:.3f} V, reset pulse "
            f"{reset_width * 1e12:.0f} ps, static phase error {point.static_error * 1e12:.1f} ps")
        decks = noise_pool.submit(noise.run_all, corner.dir / "noise", point, workers=RUNS_AT_ONCE)

    # lock at every eighth of the ratio range, around the logic
    with ThreadPoolExecutor(RUNS_AT_ONCE) as pool:
        points = list(pool.map(lambda code: first if first and code == RATIO_EMI
                               else lock_point(corner, params, table_file, code), RATIOS))
    locked = [p for p in points if p["locked"] == 1 and p["cal_err"] == 0 and p["failures"] == 0]
    for p in points:
        say(f"ratio {p['ratio_code'] / 256:.3f}: band {p['band']:.0f}, trim {p['trim']:.0f}, vctrl "
            f"{p['vctrl_v']:.3f} V, locked {p['locked']:.0f}, cal_err {p['cal_err']:.0f}, "
            f"{p['failures']:.0f} failed checks")
    refused = [p["ratio_code"] / 256 for p in points if p["cal_err"] == 1]
    if refused:
        say(f"{corner.name}: calibration refused (cal_err) at ratio " + ", ".join(f"{r:.3f}" for r in refused))
    print(f"lock_points = {len(locked)}")
    print(f"lock_points_missed = {len(points) - len(locked)}")
    print(f"cal_err_ratios = {len(refused)}")
    print(f"bands_used = {len(set(int(p['band']) for p in locked))}")
    if not locked:
        sys.exit("model: no ratio locked")

    loops = [lock_loop(p, fit) for p in locked]
    worst = budget_loop.worst(loops)
    for key, label in (("bw_min", "least bandwidth"), ("bw_max", "greatest bandwidth"),
                       ("peaking_max", "greatest peaking")):
        p = locked[worst[f"{key}_at"]]
        say(f"{label} at ratio {p['ratio_code'] / 256:.3f}, band {p['band']:.0f}, trim {p['trim']:.0f}")
    print(f"bw_min_mhz = {worst['bw_min_hz'] / 1e6:.3f}")
    print(f"bw_max_mhz = {worst['bw_max_hz'] / 1e6:.3f}")
    print(f"peaking_max_db = {worst['peaking_max_db']:.3f}")

    # spread at 800 MHz with the interpolator's edge table
    reduction = emi(corner, params, table_file)
    say(f"edge table simulated in this run at {corner.name}, 800 MHz, schematic, no mismatch: div's register "
        "and output stage, psel and pi")
    print(f"ideal_triangle_db = {spectrum.ideal_triangle_db():.2f}")
    print(f"emi_reduction_db = {reduction:.2f}")

    # jitter at 800 MHz (estimate)
    if corner.name in JITTER_CORNERS:
        at_800 = [p for p in locked if p["ratio_code"] == RATIO_EMI]
        if not at_800:
            sys.exit("model: no lock at 800 MHz for the jitter budget")
        loop = lock_loop(at_800[0], fit)
        seconds = jitter(corner, loop, pushing, point, decks)
        say("jitter: estimate from .noise of the pump, bias and ring and charge kicks on the ring, shaped by "
            "the loop at the 800 MHz lock point")
        print(f"jitter_ps = {seconds * 1e12:.2f}")
    else:
        say(f"jitter: the row names the typical corner; not run at {corner.name}")
    noise_pool.shutdown()
    print(f"core_minutes = {osc_bench.child_minutes(resource.getrusage(resource.RUSAGE_CHILDREN)):.2f}")
    print(f"bench_minutes = {(time.time() - began) / 60:.2f}")


if __name__ == "__main__":
    main()
