# osc: four periods a K_vp level read K_vp 8 to 15 % off at ff

**Seen.** The osc bench of 5374c39, with four measured periods a K_vp level and the fine levels at
K_vp's 12.5 ps step, ran at ff beside the bench of 4a20068 (20 periods a level, the fine staircase at
period/200), both with `OSC_WORKERS=1 signoff sim signoff/ridpll.toml osc --corner ff`, schematic.

| figure | 4a20068 | 5374c39 |
|---|---|---|
| K_vp near 400 MHz (band 13), MHz/V | 8.85 | 8.15 |
| K_vp at the 800 MHz point, MHz/V | 30.71 | 35.39 |
| fine2_span, fine-1 steps | 1.264 | 1.207 |
| supply pushing at 800 MHz, MHz/V | 508 | 538 |

At tt the same K_vp staircase near 400 MHz had read 11.04 MHz/V with four periods against 11.06 with
20 (a scratch driver on bench/dco_meas.py's Resident, the tt run's header and cells).

**Cause.** At a fixed step the simulated ring's single periods beat with the step. In the ff K_vp
staircase near 400 MHz at 12.5 ps they repeat in patterns of 2 to 5 periods with up to 2 ps from end to
end, while the five vp levels move the period by about 11 ps in all. Four periods leave a share of a
pattern in each level's mean. Cubic interpolation of the crossings gives the same patterns, so the
beat is in the ring's simulated timing, not in the reading. At tt the edges are slower and the
patterns smaller.

**Fix.** Not reached. With 10 periods a K_vp and fine level (03a94a4, ff) K_vp near 400 MHz read 8.58
MHz/V, 3 % low, and K_vp at 800 MHz 32.67 MHz/V, 6 % high, while fine2_span fell to 1.075 (1.264 at
period/200): the fine levels need their own period/200 at ff. The bench keeps 20 periods a K_vp level
and its fine staircase at period/200. The runs are in the DCO datasheet, 'Measurement cost'.
