# Logic bench: R6's ss case assumed band 0's middle below 800 MHz

**Seen.** With the corner fits of the LVT proportional load (commit ee96b49) the logic bench missed one
case, `r6_ss`: on the ss fit as it stood, the band search placed band 0 and locked in 8.22 us, but it
never judged band 0 at fine-1 0, which the case required (logic bench, model, no corners).

**Cause.** The case was written when the ss fit put band 0's fine middle at 795 MHz, below N = 32's
800 MHz, where the search must probe band 0 at its fast end before it places it. The LVT load at W = 2.5
loads y less than the regular pfet at W = 10, and the ss fit now puts band 0's middle at 823.8 MHz, above
the target, where the end probe is not needed. The search was right and the case's premise had moved.

**Fix.** The case runs the ss fit as it stands (band 0 placed and lock, the end probe required only when
band 0's middle lies below the target) and the same fit moved to 795 MHz (the old ss fit) and to 740 MHz
(the review's case), both of which must judge band 0 at fine-1 0. All three pass: locks at 8.22, 9.42 and
9.86 us, and the bench's 24 cases pass (logic bench on the commit that made this change, model).
