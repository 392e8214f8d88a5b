# Ten-cycle runs: no fb edge in the pre-roll's first segment at ss and ff

**Seen.** `signoff sim signoff/ridpll.toml cycles step --corner tt,ss,ff` on commit cf509db: tt ran,
while ss and ff stopped in the pre-roll with "no feedback edge in the pre-roll's first segment". At ss
the ring ran from 3 ns, fb rose at 112.0 and 152.5 ns, and the first segment's window closed at
111.2 ns.

**Cause.** The swallow counter has no reset and starts in any state: from a state near 31 it counts
down through every prescaler cycle before its first load of P, up to 62 ring cycles. The ring now also
runs for a few nanoseconds from reset's release (the start without a reference), which moves the
counter's state at the preset. The first segment was 14 dclk periods (56 ring cycles) long, made for
the runs before both changes.

**Fix.** The first segment is 24 dclk periods (96 ring cycles), so that at least one fb edge falls in
its window from any counter state (bench/cycles.py, FIRST_DCLK).
The presets later moved to 2.5 ns apart and the first segment to 20 dclk periods, which still ends
over 20 ns after the latest first fb edge (Ten-cycle runs: the loop deck's cost is its time points,
not its options).
