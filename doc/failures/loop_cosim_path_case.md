# Closed-loop decks: the logic's image not found in a capitalised folder

**Seen.** In a clean-clone CI run in /tmp/ci_GE8b, the settling runs at ss and ff failed with "no
reference or no feedback edge" and the run at tt hung; the ngspice log said
`/tmp/ci_ge8b/.../loop_top.vvp: Unable to open input file`. Runs in lowercase folders had passed.

**Cause.** ngspice lowercases the string parameters of a model card, so d_cosim's `sim_args` path lost
its capitals, and without the logic the loop never started.

**Fix.** The decks name the image by its file name alone (bench/loop.py, bench/settle.sp); ngspice runs
in the bench's run folder, where the image is written. Checked by `signoff sim signoff/ridpll.toml
settle --corner tt,ss,ff` from a clone in /tmp/VerifyA: every corner locked.
