#!/usr/bin/env python3
# VCO schematic

from schgen import Sheet

# set the sizes (um); doc/vco.md gives the reasons and the sweeps that chose them
Lb   = 0.5     # bias/starving length
Wnd, Lnd = 8, 4  # ibn diode and each unit of its mirror
Mni  = 6       # Imin mirror units (x 6 of ibn)
Lrs  = 55      # unit degeneration res_high_po_1p41 length
Lrf, Nrf = 46, 3   # low-pass res_high_po_0p35 segments
Cf, Mcf = 25, 8    # low-pass MIM side and units
Wvi  = 12      # V-to-I nmos unit
Mvi  = 4       # V-to-I units
Lvi  = 1
Wr, Lr = 0.5, 46  # degeneration res_generic_nd
Wpd  = 4       # pmos diode unit
Wpm  = 4       # pmos to nmos diode unit
Wnd2 = 2       # nmos diode unit for vbn
Mdi  = 4       # units of the pmos diode
Mdn  = 8       # units of the copy and the nmos diode
Wph  = 32      # header
Wnf  = 16      # footer
Wp, Wn, Li = 5, 2.5, 0.15        # ring inverter
Wlp, Wln, Wlh, Wlf = 3.75, 1.875, 24, 12  # latch inverter and its header and footer
Cu   = 1.35    # unit MIM side
Wsw  = [0.42, 0.5, 1, 2]  # switch W, x1 x2 x4 x8
Wpu, Lpu = 0.42, 0.15      # off-plate pull-up
Wpg = 0.42                 # pull-up gate, on only while its switch is off
Wb1n, Wb1p, Wb2n, Wb2p = 0.5, 1.0, 1.0, 2.0  # phase buffers
Cdec = 10      # bias bypass MIM side
cw_ring, cw_ph, cw_bias = "3f", "2f", "10f"

# print the sizes into the sheet as Python prints them (W=1.0 stays 1.0)
s = Sheet(num=str)


# place an nfet
def nfet(n, x, y, d, gt, src, b, W, L, m="nfet_01v8", mult=1):
    s.mos_at(m, n, x, y, d, gt, src, b, W, L, mult=mult)


# place a pfet; a standard pfet of L 0.3 or more becomes lvt
def pfet(n, x, y, d, gt, src, b, W, L, m="pfet_01v8", mult=1):
    if L >= 0.3 and m == "pfet_01v8":
        m = "pfet_01v8_lvt"
    s.mos_at(m, n, x, y, d, gt, src, b, W, L, mult=mult)


# list the ports
ports = [("iopin", "vdd"), ("iopin", "vss"), ("ipin", "vctrl"), ("ipin", "ibn"),
         ("ipin", "band3"), ("ipin", "band2"), ("ipin", "band1"), ("ipin", "band0")] + \
        [("opin", "ph%d" % k) for k in range(8)]
for i, (t, n) in enumerate(ports):
    s.port_at(t, -400, -600 + 20 * i, i + 1, n)

# place the bias: x 0..1200, y -300
y = -300
s.note(-400, -760, "vco: 4-stage pseudo-differential current-starved ring, latches, 4-bit MIM band bank, 8 matched phase buffers")
s.note(-400, -730, "ibn (23 uA from bias, mixed so that f at vmid moves little over -40..125 C) sets the floor through a low-pass; vctrl adds current through degenerated NMOS V-to-I units")
nfet("MNB", 0, y, "ibn", "ibn", "sb", "vss", Wnd, Lnd)
s.note(40, y - 60, f"ibn diode {Wnd}/{Lnd}: 16x the old gate area for flicker")
s.res_at("res_high_po_1p41", "RSB", 0, y + 150, "sb", "vss", "vss", Lrs)
s.note(40, y + 190, "about 13 kOhm: gm*Rs near 2 at 23 uA, so the mirrors' flicker current falls by about 9")
for k in range(Nrf):
    top = "ibn" if k == 0 else f"rf{k}"
    bottom = "gf" if k == Nrf - 1 else f"rf{k + 1}"
    s.res_at("res_high_po_0p35", f"RF{k}", 100 + 60 * k, y - 150, top, bottom, "vss", Lrf)
s.note(100, y - 230, f"low-pass on the mirror gate: {Nrf} x 0.35/{Lrf} um (about 150 kOhm) and {Mcf} MIM {Cf} um (about 10 pF), tau about 1.5 us;")
s.note(100, y - 205, "8 tau at ss_hot stays inside the 1024-cycle bias wait, and 100 kHz lies far below the loop's 1.5 MHz")
s.mim_at("CF", 400, y - 150, "gf", "vss", Cf, Cf, Mcf)
nfet("MNI", 200, y, "vbp", "gf", "si", "vss", Wnd, Lnd, mult=Mni)
s.note(240, y - 90, f"Imin = {Mni} x ibn, about 140 uA: ring runs at any vctrl")
for k in range(Mni):
    s.res_at("res_high_po_1p41", f"RSI{k}", 200 + 40 * k, y + 150, "si", "vss", "vss", Lrs)
s.note(240, y + 190, f"{Mni} units of RSB in parallel, one for each mirror unit")
nfet("MVI", 400, y, "vbp", "vctrl", "vdeg", "vss", Wvi, Lvi, mult=Mvi)
s.note(440, y - 60, f"V-to-I: {Mvi} units of 12/1, L 1 for flicker, wide for a small Vgs share")
for k in range(Mvi):
    s.res_at("res_generic_nd", f"RDEG{k}", 600 + 40 * k, y, "vdeg", "vss", "vss", Lr, w=Wr)
s.note(620, y - 90, "~11 kOhm a unit: Iv ~68 uA at 0.9 V; Kvco ~ 0.5 f/V at tt, above 0.3 f/V at every corner")
s.note(620, y - 65, "n-diffusion (+0.14 %/C): Iv at a fixed vctrl rose 33 % from -40 to 125 C at ss on res_high_po (+0.05 %/C),")
s.note(620, y - 40, "because the units' Vgs falls; with the steeper resistor it rises about 19 %")
pfet("MPD", 800, y, "vbp", "vbp", "vdd", "vdd", Wpd, Lb, mult=Mdi)
s.note(840, y - 60, f"pmos diode, Imin + Iv (~200 uA), half the header: {Mdi} units of the former diode at its current density, so vbp is unchanged and its flicker power 1/{Mdi}; lvt: the standard pfet at L 0.5 has |Vth| ~ 1 V")
pfet("MPM", 1000, y, "vbn", "vbp", "vdd", "vdd", Wpm, Lb, mult=Mdn)
s.note(1040, y - 90, f"{Mdn // Mdi}:1 copy to the nmos diode")
nfet("MND", 1200, y, "vbn", "vbn", "vss", "vss", Wnd2, Lb, mult=Mdn)
s.note(1240, y - 60, f"nmos diode for the footers, as wide as a footer: {Mdn} units of the former diode at its current density, since its flicker set most of the ring's bias noise;")
s.note(1240, y - 35, "a longer diode than the footers moved vbn by -12 to +14 mV from -40 to 125 C and doubled the drift")
s.mim_at("CDP", 1400, y, "vdd", "vbp", Cdec, Cdec)
s.note(1420, y - 90, "vbp bypass ~0.18 pF: filters ring kickback, pole far above the loop")
s.mim_at("CDN", 1600, y, "vbn", "vss", Cdec, Cdec)
s.note(1620, y - 60, "vbn bypass")
s.cap_at("cw_vbp", 1800, y, "vbp", "vss", cw_bias)
s.note(1820, y - 60, "cw: bias lines along 8 cells, ~100 um")
s.cap_at("cw_vbn", 1900, y, "vbn", "vss", cw_bias)

# place the band inverters (switch on = band bit low = slower)
for i in range(4):
    x = 2100 + 200 * i
    pfet(f"MPB{i}", x, y - 60, f"bandb{i}", f"band{i}", "vdd", "vdd", 0.84, 0.15)
    nfet(f"MNB{i}", x, y + 60, f"bandb{i}", f"band{i}", "vss", "vss", 0.42, 0.15)
s.note(2140, y - 160, "band inverters: switches on (caps in) when the band bit is 0, band 15 fastest")

# close the ring: a_k = INV(a_{k-1}), b_k = INV(b_{k-1}), a1 = INV(b4), b1 = INV(a4)
drive = {"a1": "b4", "b1": "a4"}
for k in range(2, 5):
    drive[f"a{k}"] = f"a{k-1}"
    drive[f"b{k}"] = f"b{k-1}"
nodes = ["a1", "b1", "a2", "b2", "a3", "b3", "a4", "b4"]

# place a cell a ring node: starved inverter, latch inverter, band bank
for j, nd in enumerate(nodes):
    x = 400 * j
    y0 = 0
    pfet(f"MPH_{nd}", x, y0, f"ph_{nd}", "vbp", "vdd", "vdd", Wph, Lb)
    pfet(f"MP_{nd}", x, y0 + 100, nd, drive[nd], f"ph_{nd}", "vdd", Wp, Li)
    nfet(f"MN_{nd}", x, y0 + 220, nd, drive[nd], f"nf_{nd}", "vss", Wn, Li)
    nfet(f"MNF_{nd}", x, y0 + 320, f"nf_{nd}", "vbn", "vss", "vss", Wnf, Lb)
    s.cap_at(f"cw_{nd}", x + 100, y0 + 460, nd, "vss", cw_ring)
    # drive nd from its complement through the latch inverter
    other = ("b" if nd[0] == "a" else "a") + nd[1]
    pfet(f"MLH_{nd}", x + 200, y0, f"lh_{nd}", "vbp", "vdd", "vdd", Wlh, Lb)
    pfet(f"MLP_{nd}", x + 200, y0 + 100, nd, other, f"lh_{nd}", "vdd", Wlp, Li)
    nfet(f"MLN_{nd}", x + 200, y0 + 220, nd, other, f"lf_{nd}", "vss", Wln, Li)
    nfet(f"MLF_{nd}", x + 200, y0 + 320, f"lf_{nd}", "vbn", "vss", "vss", Wlf, Lb)
    # add the band bank
    for i in range(4):
        yy = y0 + 700 + 200 * i
        s.mim_at(f"CB{i}_{nd}", x, yy, nd, f"cb{i}_{nd}", Cu, Cu, 2 ** i)
        nfet(f"MS{i}_{nd}", x + 200, yy, f"cb{i}_{nd}", f"bandb{i}", "vss", "vss", Wsw[i], 0.15)
        pfet(f"MG{i}_{nd}", x + 300, yy - 60, f"pu{i}_{nd}", f"bandb{i}", "vdd", "vdd", Wpg, 0.15)
        pfet(f"MU{i}_{nd}", x + 300, yy + 60, f"cb{i}_{nd}", "vbp", f"pu{i}_{nd}", "vdd", Wpu, Lpu)

# write the size comments of the ring cells
s.note(-700, 0, f"header: {Wph/(Wpd*Mdi):g}x the pmos diode, L={Lb}: light starving, low flicker")
s.note(-700, 100, "inverter: min L for speed, Wp = 2 Wn; 5/2.5 rather than 4/2, so that band 15 slows less when hot")
s.note(-700, 320, f"footer: the nmos diode's current, L={Lb}")
s.note(-700, 460, "cw: ~25 um of m1/m2 a ring node")
s.note(-700, 200, "latch (right of each cell): 3/4 of the main inverter and its starving pair;")
s.note(-700, 225, "at 1/2 the state with every a equal to its b held still; at 3/4 it does not")
s.note(-700, 700, f"band unit: MIM {Cu}x{Cu} um ~{1.778*Cu*Cu+0.12*Cu:.1f} fF; x1 x2 x4 x8;")
s.note(-700, 725, "switch W 0.42, 0.5, 1, 2 um: R_on C under 20 ps; narrow for a small off-capacitance")
s.note(-700, 750, "pull-up: pfet 0.42/0.15 on vbp lifts an off plate from 0 V to its level within 35 ns of a")
s.note(-700, 775, "band change; a 0.42/1 took microseconds and the ring sped up by 0.1 % meanwhile. A longer")
s.note(-700, 800, "gate loads the plate (lvt 0.42/1 slowed band 13 by 0.6 %, 0.42/2 by 4 %) and a stronger one")
s.note(-700, 825, "lifts the plate's peak further above vdd; MG cuts the pull-up off while its switch is on")

# place the phase buffers
phase_src = ["a1", "b2", "a3", "b4", "b1", "a2", "b3", "a4"]
for k, nd in enumerate(phase_src):
    x = 400 * k
    y0 = 1700
    pfet(f"MBP1_{k}", x, y0, f"pi{k}", nd, "vdd", "vdd", Wb1p, 0.15)
    nfet(f"MBN1_{k}", x, y0 + 100, f"pi{k}", nd, "vss", "vss", Wb1n, 0.15)
    pfet(f"MBP2_{k}", x + 200, y0, f"ph{k}", f"pi{k}", "vdd", "vdd", Wb2p, 0.15)
    nfet(f"MBN2_{k}", x + 200, y0 + 100, f"ph{k}", f"pi{k}", "vss", "vss", Wb2n, 0.15)
    s.cap_at(f"cw_ph{k}", x + 300, y0 + 240, f"ph{k}", "vss", cw_ph)
s.note(-700, 1700, "phase buffers: 8 identical chains;")
s.note(-700, 1725, "first small to load the ring lightly,")
s.note(-700, 1750, "second drives the 1 um/2 um divider input + wire")
s.note(-700, 1940, "cw: ~20 um to the block edge")

# write the schematic
s.write("vco")
