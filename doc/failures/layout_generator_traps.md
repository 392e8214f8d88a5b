# dco_fine layout: three traps of the kit's device generators

**Seen.** The first drafts of layout/dco_fine.tcl failed Magic's full DRC in three ways, each from the
generators (`magic::gencell_makecell sky130::sky130_fd_pr__*`) rather than from the drawn wiring.

- With `units microns` set before the generators ran, every device came out with an n-well of 0.37 um
  and the two fingers of the proportional load overlapped: the generators compute their finger pitch
  and well in Magic's default units.
- A device with a gate contact on one side only (`topc 1 botc 0`) is centred on its bounding box, not
  on its gate, so its gate landed 0.18 um off the drawn position and its diffusion ran into the
  neighbouring device (103 DRC errors in a row of four loads).
- A multi-finger device at L = 0.15 (`nf 4`, `nf 6`) ignores `topc 0 botc 0` and interleaves gate
  contacts on both sides; the drivers' bottom contacts landed in the vss rail's tap (93 errors).

**Fix.** The script calls the generators in Magic's default units and gives every size in um with
the `um` suffix to `box`. Every device is generated with `topc 0 botc 0`, so it is centred on its
gate, and the gates are contacted by hand (`polypad`). The drivers' fingers are single devices,
one a gate, that share their diffusion contacts; netgen merges them as parallel devices (D1 4 + 4,
D2 6 + 6 fingers). The proportional load at L = 1 keeps the generator's two fingers, which are drawn
without gate contacts at that length. Magic's full DRC and the kit's KLayout deck then found
nothing (`signoff run signoff/dco_fine.toml --only drc`).
