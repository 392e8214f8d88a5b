# Divider: the swallow counter had no restart, so ACQUIRE started from any feedback phase

**Seen.** The loop model from reset (model/tb_start.sv around the logic, `python3 model/run_start.py
--corner ss --phases --free`, model) with the swallow counter counting as the cell did, free from its
power-up state, and its count started 0, 2, .. 30 ring cycles into its period at reset's release:
16 of 272 runs ended in cal_fail at ss (N 32 at 9 of 16 phases, N 26 at 4), 7 at tt and 5 at ff.
The model bench at ss on its own transistor fits (`signoff sim signoff/ridpll.toml model --corner
ss` on 9d75af1) gave lock_phase_misses = 24 and lock_time_us = 40 (no lock at N 16, 18, 20, 23, 26,
27 and 30 for some phases).

**Cause.** The logic restarts the swallow counter through div_en at ACQUIRE's start, so that fb's
first edge follows a reference edge and the pump turns on against a small phase error (design review
S3). The cell had no restart input and ridpll_analog no div_en port, so the counter ran on through
BAND's probes, and at ACQUIRE's start fb lay anywhere in the reference period. The pump then met up
to a whole period of error, fine-1 swung to an end, and where 800 MHz sits near the top of the
fastest band the pins and band moves ended in cal_fail. The benches passed because the model's
divider took div_en (a pin the cell lacked) and its count started at the same phase in every run.

**Fix.** The swallow counter restarts on transistors (cells/swc.sp, run pin through a kit buffer in
cells/ridpll_analog.sp): with run low it loads P at every edge of p with fb low, and the first edge
of p after run rises sets fb and starts the count, so fb's first period is N. The loop model's
divider follows the cell cycle by cycle (model/div_model.sv), the model bench judges the restart on
transistors before it runs the lock from reset with it, and the lock from reset runs over 16 phases
of the count at every N and corner (lock_phase_misses, a row of its own, and lock_time).
