#!/usr/bin/env python3
# Calibration window bench tests

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches" / "cal"))
import cal  # noqa: E402

FAILED = []


def check(name, condition):
    print(f"{'ok  ' if condition else 'FAIL'} {name}", flush=True)
    if not condition:
        FAILED.append(name)


def raises(function, *args):
    try:
        function(*args)
    except ValueError:
        return True
    return False


class Corner:
    name, vdd, temp, header_file, cells = "test", 1.89, 125.0, "header.spice", "* cells"

    def instance(self, name, cell, nets):
        return f"{name} {cell} " + " ".join(f"{k}={v}" for k, v in sorted(nets.items()))


# read the logic's values as they are written
logic = "  parameter logic [9:0]  DriftReset   = 10'd123,\n  parameter int          TrimProduct  = 3900,\n"
sequencer = "  localparam logic [12:0] MarginFloor = 13'd21;    // 0.5 % in units of 2^-12\n"
check("DriftReset reads 123 from 10'd123", cal.logic_value(logic, "DriftReset") == 123)
check("TrimProduct reads 3900", cal.logic_value(logic, "TrimProduct") == 3900)
check("MarginFloor reads 21 behind its comment", cal.logic_value(sequencer, "MarginFloor") == 21)
check("the shipped logic's DriftReset and MarginFloor read 123 and 21",
      (cal.logic_value(cal.LOGIC.read_text(), "DriftReset"), cal.logic_value(cal.SEQUENCER.read_text(), "MarginFloor"))
      == (123, 21))
check("a missing parameter fails", raises(cal.logic_value, logic, "DepthReset"))
check("a garbled value fails", raises(cal.logic_value, "  parameter logic [9:0] DriftReset = 10'd1x3,\n", "DriftReset"))
check("a value given twice fails", raises(cal.logic_value, logic + logic, "DriftReset"))

# margin: (DRIFT + floor) / 4096, 3.516 % at reset; a factor of 2 or a lost floor shows
check("margin at reset is 144 / 4096", abs(cal.window_margin(123, 21) - 0.03515625) < 1e-12)
check("margin without drift is the floor alone", abs(cal.window_margin(0, 21) - 21 / 4096) < 1e-12)
check("a negative DRIFT fails", raises(cal.window_margin, -1, 21))
check("no floor fails", raises(cal.window_margin, 123, 0))

# decks: each end on its own band and tap, the other taps off, the filter between tap and ring
corner = Corner()
low = cal.end_deck(corner, ".subckt lpf\n.ends", "low", "low.dat")
high = cal.end_deck(corner, ".subckt lpf\n.ends", "high", "high.dat")
check("the low end selects pre_lo alone", "vpre_lo pre_lo 0 1.89" in low and "vpre_hi pre_hi 0 0" in low
      and "vpre_mid pre_mid 0 0" in low)
check("the high end selects pre_hi alone", "vpre_hi pre_hi 0 1.89" in high and "vpre_lo pre_lo 0 0" in high)
check("the low end runs band 0", all(f"vband{k} band{k} 0 0" in low for k in range(4)))
check("the high end runs band 15", all(f"vband{k} band{k} 0 1.89" in high for k in range(4)))
check("vctrl comes from the filter, not a source", "xlpf vddc 0 vctrl " in low
      and not any(line.split()[:2] == ["vctl", "vctrl"] for line in low.splitlines() if line.split()))
check("both ends run long enough for their slowest case",
      all((cal.STOP[end] - cal.START) * f >= cal.EDGES for end, f in (("low", 150e6), ("high", 350e6))))

if FAILED:
    sys.exit(f"cal: {len(FAILED)} checks failed")
print("cal: every check passed")
