# Cost ledger merged ngspice's stderr into its stdout

Seen: the model and loop benches at tt on 9fe2814 (`signoff sim signoff/ridpll.toml model loop --corner
tt`) both stopped in the pump's deck with `could not convert string to float: '0.0001302Note:'`. With the
beta multiplier's start-up branch the pump's operating points need dynamic gmin stepping, and ngspice
says so on stderr.

Cause: the first form of `cost.run`, which books each ngspice run's CPU time by part, sent stderr into
the same file as stdout. ngspice's notes then landed in the middle of an `echo` line that the deck's
parser reads. `subprocess.run(capture_output=True)`, which it replaced, kept the two streams apart.

Fix: `cost.run` writes stdout and stderr to separate files and returns them apart, as before
(commit 17b8bc4). The reruns of both benches at tt read every figure.
