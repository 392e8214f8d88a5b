# Trim table refit: the fits' inputs and the trim unit bench left on the old load

**Seen.** After the corner fits and the pump trim table were refitted to the LVT proportional load
(commit ee96b49), `make build` on the merged tree (096e71b) failed four checks. In tests/model,
`test_committed_table_from_its_inputs` failed because model/corner_fits.csv had been written from run
folders (`fit_table.py --run`), so it no longer came from the committed tests/cases/corner_figures_*.log.
In tests/rtl, tb_pump_trim failed three checks, because it holds the codes where each corner lands
and the clamp cases of the old table (for example 14 at N = 16, band 5, against 19 now).

**Cause.** The refit changed the generated files, but their committed inputs and the unit bench that
pins the generated codes were not changed with them. Neither is run by `signoff sim`, which was the only
check run on the branch.

**Fix.** The osc and model figures that the fits came from (osc at tt on 66dc9d4, ss and ff on 300ce63,
model on 300ce63, schematic) are now the test cases, and `fit_table.py --figures` rebuilds the committed
table from them exactly. tb_pump_trim takes the new landings (19, 36, 54 at N = 16; 12, 24, 36 at 24;
9, 17, 27 at 32; 26 between landings; 27 beyond them) and clamp cases that still reach both clamps.
`make build` runs both checks after every refit.
