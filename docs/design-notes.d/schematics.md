## Schematics

- The ten schematics in `xschem/` are laid out by `scripts/schematics/gen_<block>.py`, which share
  the placement code in `scripts/schematics/schgen.py`; each sheet has a line naming its script.
- The scripts own the device sizes and the size comments beside the devices. To change a block,
  edit its script, run `python3 scripts/schematics/gen_<block>.py` from the repository root and
  then `make build/<block>.spice`; an edit made in xschem is lost at the next run.
