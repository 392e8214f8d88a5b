# Logic: unit bench expected a truncated count's answer at a near tie

**Seen.** `bash tests/rtl/run.sh` after the band search's short first counts: tb_sequence's case
"N = 16, tt ring" (T0 813.7 ps, T_D1 157.3 ps) placed band 10 where the bench wanted band 9, and the
N = 32 case counted band 2 a second time before placing it. tb_top's steering check saw fine-1 move
7 loads in three cycles where it wanted 3.

**Cause.** The bench took the nearer bracket from counts truncated to whole numbers: bands 9 and 10
count 132.1 and 124.1 against 128, truncated 132 and 124, a tie that goes to band 9. The ring's own
figures put band 10 nearer by 0.16 counts, and fcount reads either whole number beside the true one,
so both bands are right (model/trim_table.py's rule for the trim table). The former search happened
to read 132. The second count of band 2 is the full count that the placed band now always gets.
In tb_top the preset entered ACQUIRE's steering with `late` still changing, so its first decision
read as a reversal and took the new kick.

**Fix.** The bench accepts either bracket when their distances lie within two counts of each other
and the other bracket otherwise, and checks the probes' shape (five of the search, at most two full
counts of the brackets, then the placed band, all at fine-1's middle) where it had wanted six probes.
tb_top settles `late` a cycle before the preset and clears `armed_q`, as S_WAIT does.
