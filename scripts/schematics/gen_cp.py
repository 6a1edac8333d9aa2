#!/usr/bin/env python3
# Charge pump schematic

from schgen import GridSheet

WU, LU = 2, 4        # current unit (um): 2 uA
WSW = 1              # trim switch width a unit (um)
WP, LP, MP = 6, 2, 8 # UP mirror pmos (um) and its multiplier
WNS, WPS = 3, 3      # steering switch widths (um)
PS = "pfet_01v8_lvt" # UP steering pfets
LPS = 0.35           # steering switch length (um), the lvt minimum

s = GridSheet(cols=8)

# write the title and list the ports
s.title("cp: current-steering charge pump with dummy branch, Icp = 2 uA x (10 + trim), 42 uA at trim = 11\n"
        "icp_ref (20 uA, V/R from bias) sets 2 uA units; array A feeds the pmos diode that copies Icp to the UP source,\n"
        "array B is the DN source; UP/DN steer to vctrl or to vd, which the unity-gain OTA (ibn_ota) holds at vctrl")
s.ports([("iopin", "vdd"), ("iopin", "vss"), ("ipin", "up"), ("ipin", "upb"), ("ipin", "dn"), ("ipin", "dnb"),
         ("ipin", "trim4"), ("ipin", "trim3"), ("ipin", "trim2"), ("ipin", "trim1"), ("ipin", "trim0"),
         ("ipin", "icp_ref"), ("ipin", "ibn_ota"), ("iopin", "vctrl")])
unit = "unit %g/%g: 2 uA at about 0.2 V overdrive, long for output resistance and matching" % (WU, LU)

# terminate icp_ref and build the two trimmed current arrays
s.fet("MNR", "nfet_01v8", "icp_ref", "icp_ref", "vss", "vss", WU, LU, m=10,
      c="icp_ref termination: 10 units = 20 uA diode; " + unit)
for arr, node in (("A", "vbp"), ("B", "nd")):
    s.fet("MN%s0" % arr, "nfet_01v8", "%s_f" % arr.lower(), "icp_ref", "vss", "vss", WU, LU, m=10,
          c=("array A (to the UP mirror)" if arr == "A" else "array B (DN source)") + ": fixed 10 units = 20 uA")
    s.fet("MS%s0" % arr, "nfet_01v8", node, "vdd", "%s_f" % arr.lower(), "vss", WSW, 0.15, m=10,
          c="always-on switch: same drop as the trim switches")
    for k in range(5):
        s.fet("MN%s%d" % (arr, k + 1), "nfet_01v8", "%s_t%d" % (arr.lower(), k), "icp_ref", "vss", "vss", WU, LU, m=2 ** k,
              c="trim%d: %d units = %d uA" % (k, 2 ** k, 2 ** (k + 1)) if k == 0 else "")
        s.fet("MS%s%d" % (arr, k + 1), "nfet_01v8", node, "trim%d" % k, "%s_t%d" % (arr.lower(), k), "vss", WSW, 0.15, m=2 ** k,
              c="trim switch, %g/0.15 a unit: under 10 mV drop" % WSW if k == 0 else "")

# mirror array A to the UP source and add the steering switches
s.fet("MPD", "pfet_01v8", "vbp", "vbp", "vdd", "vdd", WP, LP, m=MP,
      c="UP mirror diode: %d x %g/%g, long for output resistance; carries Icp from array A" % (MP, WP, LP))
s.fet("MPU", "pfet_01v8", "pu", "vbp", "vdd", "vdd", WP, LP, m=MP,
      c="UP source, copy of MPD: Vsd near MPD Vsg at vctrl = vmid")
s.fet("MPSU", PS, "vctrl", "upb", "pu", "vdd", WPS, LPS,
      c="UP steering to vctrl, lvt %g/%g: a standard pfet turns on only with the gate near 0 V, which leaves a long both-off gap" % (WPS, LPS))
s.fet("MPSD", PS, "vd", "up", "pu", "vdd", WPS, LPS, c="UP steering to the dummy node")
s.fet("MNSU", "nfet_01v8", "vctrl", "dn", "nd", "vss", WNS, LPS,
      c="DN steering to vctrl, %g/%g: same gate area as the UP switches, so up/upb and dn/dnb see equal loads" % (WNS, LPS))
s.fet("MNSD", "nfet_01v8", "vd", "dnb", "nd", "vss", WNS, LPS, c="DN steering to the dummy node")

# build the unity-gain OTA: nmos lvt pair so the input works down to 0.6 V
s.fet("MOB", "nfet_01v8", "ibn_ota", "ibn_ota", "vss", "vss", 2, 1, c="ibn_ota termination: 10 uA diode, 2/1")
s.fet("MOT", "nfet_01v8", "ot", "ibn_ota", "vss", "vss", 2, 1, m=2, c="OTA tail: 2 x 2/1 = 20 uA, so vd can take 20 uA either way")
s.fet("MO1", "nfet_01v8_lvt", "o1", "vctrl", "ot", "vss", 8, 0.5,
      c="OTA + input (vctrl): lvt 8/0.5 near weak inversion, for a low input range")
s.fet("MO2", "nfet_01v8_lvt", "vd", "vd", "ot", "vss", 8, 0.5, c="OTA - input tied to its output vd (unity gain)")
s.fet("MPO1", "pfet_01v8", "o1", "o1", "vdd", "vdd", 4, 0.5, c="OTA mirror load 4/0.5")
s.fet("MPO2", "pfet_01v8", "vd", "o1", "vdd", "vdd", 4, 0.5)
s.mim("C1", "vd", "vss", 23.41, 23.41, 2,
      c="dummy node reservoir 2.2 pF: 42 uA for 0.2 ns moves vd by 4 mV; sets the OTA dominant pole")

# add the wire loads
s.cw("vctrl", "10f", "pump output to lpf, about 100 um of metal")
s.cw("pu", "3f", "UP source to its two switches")
s.cw("nd", "3f", "DN array to its two switches")
s.cw("vbp", "5f", "MPD to MPU gate run")

# write the schematic
s.write("cp")
