# Ring decks run outside signoff read the kit without its compatibility mode

**Seen.** On 2026-12-25 a ring deck from `bench/dco_meas.py`, run from a script outside `signoff sim`,
gave K_vp at ff, band 3, fine-1 35, fine-2 1, 22.91 MHz/V. The loop bench in the clean-clone CI of
a2160ec gave 34.34 MHz/V from the same deck, byte for byte. The two ngspice logs differ at their first lines:
the CI's says "Compatibility modes selected: hs a" and "option SCALE: Scale is set to 1e-06", and the
script's says "No compatibility mode selected!". Its operating point's supply current differed by
1.6 %.

**Cause.** signoff starts every bench with SPICE_USERINIT_DIR pointing at a start-up file of its own
(`set ngbehavior=hsa`, `set ng_nomodcheck`, `set norefvalue`, the project's root on the source
path). A script started by hand inherits none of that, so ngspice reads the kit's models without
the compatibility mode that the kit needs, and the figures are wrong without any error.

**Fix.** Scratch runs of the benches' decks set SPICE_USERINIT_DIR to a copy of the start-up file that
signoff wrote (build/signoff/ridpll/spice/.spiceinit). With it, the same K_vp points gave 34.34 MHz/V
with low vp first and 33.81 with high vp first. The variants of the drawn fine stage measured this
way are marked as such in doc/failures/dco_fine_drawn_speed.md. The benches themselves always run
under signoff and were not affected.
