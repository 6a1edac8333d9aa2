## lpf

- **C1 0.75 % high.** 30 units of 30.24 um gave 55.4 pF (2.0 fF/um2 plus edge); units are now
  30.13 um square.
- **Open: the block has no vdd**, so the preset pfets' well is tied to vset. With set = 0 their
  drain junctions forward-bias when vctrl or the R-C1 node rises more than about 0.4 V above
  vset (vctrl above about 1.3 V with vset = vmid). A vdd port on lpf would remove this.
