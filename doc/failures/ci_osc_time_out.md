# CI: the oscillator bench ran past its time-out

**Seen.** The clean-clone CI of commit f2c6988 failed after 5505 s. Every figure of the osc bench
(range_bottom, range_top, fine_span, fine2_span, kvp_positive) was an error: the bench had run past
its 90 minutes at one corner. The settling and model runs had finished.

**Cause.** Three ring benches measured the same oscillator near 800 MHz, each with its own precise
points: osc (17 points a corner, and at tt the three split rings after its sweep), model (eight), and
settle (eleven, 31 minutes of the settling run's wall at tt in an earlier CI). With det and buf's 180
mismatch samples beside them, 8 cores ran about 14 ngspice runs at once and the osc sweep at tt
took longer than its time-out.

**Fix.** One ring fit near 800 MHz for every bench (bench/ring_fit.py), with vrep from the same
operating point, and points shared within one signoff run by the hash of their deck
(bench/dco_meas.py, tests/measure/test_shared_points.py). The osc bench, which signoff starts first,
makes the fit's points; model and settle read them. At tt the split rings start as soon as the fit has
placed the band, beside the rest of the sweep. buf's deck uses KLU (the same figures, a tenth faster).

**Not taken.** Five osc ngspice runs a corner would end ff sooner (the CI of 10aa1de spent its last 20
minutes on osc at ff alone, on three cores), but a DCO run of ngspice holds about 770 MB, and fifteen beside
the settling runs' fits and the mismatch samples would pass the machine's 23 GB; osc keeps three.

**Fix replaced.** Sharing points between benches made one bench read what another had simulated,
which the sign-off rules forbid. The points are no longer kept anywhere: each bench measures the points
it uses in its own run folder, as staircases of levels in one transient (bench/dco_meas.py), and
bench/ring_fit.py runs the fit inside each bench that needs it. The cost of that is in the DCO
datasheet, 'Measurement cost'.
