# Ten-cycle runs: the start is not in lock

**Seen.** `signoff sim bench/cycles.toml cycles --corner tt,ss,ff` (commit ebd7edf, schematic) counted
32 ring periods in every feedback period, but fb slipped early from the first edge: at tt from -150 to
-380 ps in four cycles, at ss to -690 ps, at ff to -440 ps. The spur at ss (-33.6 dBc) and ff
(-33.1 dBc) was over the -35 dBc limit. Over the last 150 ns vp sat 21, 34 and 71 mV below vrep. Taking
the fine steps from the precise ring fit, and keeping the pre-roll in BAND, did not remove the slip. The
same bench rerun at tt on commit e08435a gave -163, -197, -256 and -341 ps at the first four edges.

**Cause.** Three faults of the bench and one property of the pump, each traced at tt (schematic):

- The reference's edges were placed at fb's predicted time in the source, but ref reaches the PFD and
  the detector through the kit's clock buffer, about 120 ps later. fb started 120..160 ps early by
  construction. A run with the pre-roll's ring and the new placement predicted fb within 12 ps
  (100.812 against 100.800 ns) and still read -131 ps at the first edge.
- The logic's in-lock preset turned the pump on at the first edge of TRACK. Enabling the pump kicks
  vrep from 0.90 V to 1.20 V and down to 0.48 V over about 80 ns. The PFD, pump and bias alone with the
  loop's edges show it with up and dn silent, so it is the pump's enable and not the loop. vp follows
  vrep through R and Cr, vp - vrep swings from -240 to +460 mV, and the ring slips another 100..180 ps in
  the first three cycles. The tens of millivolts of vp below vrep at the end were the tail of this swing.
- The ring's loads move vp by up to 11 mV at the ring's start and at every code change (the MOS
  capacitor couples the ring into vp, and R and Cr take tens of nanoseconds to bring it back). The
  pre-roll read the ring 0.36 MHz (450 ppm) slow in its first window for this reason alone.
- The pre-roll ran with clk_out gated, as the logic keeps it outside TRACK. With clk_out running the
  ring is 200 ppm slower. The fine steps also came from the osc bench's deck at period/200: in the loop
  deck at period/50 the fine-2 step is 1.08 ps against 1.45 ps, and the fine-1 loads alternate between
  7.0 and 4.5 ps, which a mean step of 7.3 ps misses by up to an LSB when fine-1 moves two loads.

**Fix.** bench/cycles.py now finds the start in the main run's own deck, at its time step and with its
loads, and keeps the reference clear of the pump's enable:

- The pre-roll runs the ring in BAND through four segments (fine-1 k, fine-2 1.5 and 4.5, then fine-1
  k - 1 and k + 1), with clk_out running from the presets on, as in lock. Each segment's period is
  brought to vp = vrep with K_vp and the mean vp - vrep of its own window. K_vp comes from two precise
  DCO points at vrep -+ 50 mV.
- Fine-1 and fine-2's position (with its dithered fraction) come from the segments, preferring a
  fine-1 count that a segment measured. fb's edge in the main run is predicted from the pre-roll's
  ring edges, and the reference's source edge is placed ahead of it by the buffer's delay, measured on
  the presets' edges in the same pre-roll.
- bench/loop_top.sv turns the pump on four reference edges before TRACK (PUMP_LEAD), on edges already
  placed on fb's, so vrep's swing is over before the ten cycles. In the product the pump is enabled in
  ACQUIRE, long before lock.
- Each run prints start_error_ps (largest |fb - ref| over the first three edges of TRACK) and
  pump_on_error_ps (over the edges while the pump settles).

**Result.** `signoff sim signoff/ridpll.toml cycles step --corner tt` and `cycles --corner ss` on commit
6096313 (schematic): the first edge lands at -13.6 ps (tt) and +29.8 ps (ss), but four edges of pump
lead are not enough. The swing leaves -137 and +113 ps at tt before TRACK and 185 ps at TRACK's first
edge, pulled in to 37 ps by the tenth cycle. At ss the ring's start still holds vp about 60 mV low when
the reference begins (K_vp 91 MHz/V), fb lags 254 ps in the first cycle, and TRACK starts 490 ps off.
The spur is -64.5 dBc (tt) and -43.1 dBc (ss), and the step's model agreement 25.1 % at tt, since the
step comes while the loop still pulls its start in.

**Open.** The pump's enable swing is a property of cells/cp.sp (its vrep buffer). In the product the
pump turns on in ACQUIRE, long before lock, but it moves vp by hundreds of millivolts for 80 ns
whenever the pump turns on. A bench start that is in lock needs either a pump that enables quietly or
a lead of about ten reference cycles (about 40 % more main run), and at ss a longer wait after the
ring's start (review-L7).

The ff pre-roll (same commit) found no fine-2 position for 800 MHz at a measured fine-1 count. The
fine-1 loads alternate between 3.5 and 6.8 ps there, and fine-2's seven loads span 5.6 ps in the loop
deck, so 800 MHz fell between fine-1 42 at fine-2's top and 43 at its bottom. The start took 43 with
fine-2 at 0, 0.08 ps from the target. The osc bench's fine2_span (1.30 fine-1 steps at ff) uses the mean
step and does not see the larger load.
