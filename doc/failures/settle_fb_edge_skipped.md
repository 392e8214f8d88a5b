# Settling run: a time step jumped an fb edge

**Seen.** The settling run at tt with the MOS-capacitor load locked, but every ten to fifteen cycles
fb came 200 to 500 ps early for one cycle (fb - ref -325, -198, -507, -184 ps at 8.86, 9.26, 9.46 and
10.10 us), the pump answered with a dn pulse that pulled vp 157 mV below vrep, and the error's trend
over the last 10 cycles read 13 ps a cycle, so the bench asked for the 20 us run.

**Cause.** The ring model makes fb from a B-source, a function of its phase and of time, which gives
ngspice no breakpoint. The waveform shows a step of 770 ps (9459.18 to 9459.95 ns) that ended on a
corner of the reference's PWL source with fb's edge inside it: fb was 0 at one point and 1.6 V at the
next, and the PFD, which sees only time points, took fb's edge as early as the step began. The ring's
phase itself was right (it moved 12 ps over that cycle).

**Fix.** A 0 V PWL source whose corners lie every 100 ps within 0.8 ns of each reference edge
(bench/settle.sp, bench/loop.py comb_pwl): the step there is held to 100 ps and restarts small at each
corner, so fb's 30 ps edge always falls between close points. The time step elsewhere stays at TMAX =
1 ns.
