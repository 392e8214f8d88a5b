# osc: the bench's CPU was not halved

**Seen.** We aimed at half of the osc bench's CPU at each corner against 4a20068 (26.7 CPU-minutes at
ff and 27.7 at tt on this machine, `OSC_WORKERS=1` at ff and `OSC_WORKERS=2` at tt). The cheapest
version that we ran, 5374c39, took 16.6 CPU-minutes at ff beside the old bench, 62 %, and read K_vp
8 to 15 % off (failure note 'osc: four periods a K_vp level read K_vp 8 to 15 % off at ff'). With 10
periods a level it took 17.1, 64 %, and still read the fine-2 span 15 % low.

**Cause.** The staircases that K_vp and the fine steps use (about 1,050 of 1,600 CPU-seconds at ff)
were the only large part with slack. At ff the simulated ring's periods beat with the 12.5 ps step, so
neither fewer periods nor a longer step for the fine levels held. The span staircase (about 400
CPU-seconds at ff, 340 at tt), the skeleton and the range ends were already at their longest steps and
shortest levels: at tt a span step of period/35 saved 40 % of the span staircase but read single bands
up to 5.7 % low against 2.0 % at period/50. The split rings at tt cost 2.6 CPU-minutes.

**Fix.** Not reached. The bench keeps 4a20068's points and steps. It prints each part's CPU and keeps
two sweep processes, which saves one process's model expansion (about a minute of CPU) at ss and ff on
8 cores, where it kept three. What remains to try is a K_vp level of 10 periods with the fine staircase
apart at period/200, compared at ff, and a span step between period/50 and period/35.
