# wdosc: the ring did not start on a steady supply at ss

**Seen.** A sizing deck of the watchdog oscillator with its supply a steady source from time 0 gave no
wdclk edge in 2 us at ss (1.71 V, 125 C), while tt and ff oscillated from 77 and 58 ns on. The same deck with the supply
ramping from 0 to vdd in 50 ns started at every corner and crossing within 26..43 ns.

**Cause.** An odd ring of inverters has an operating point with every node at its inverter's threshold.
ngspice finds it exactly, and a transient from it leaves only on numerical noise, which at ss did not
grow within the run. On a ramp the buffer's gate, which loads one ring node more than the others,
makes the nodes move unequally and the ring starts at once; a real ring starts from device noise.

**Fix.** The bench ramps the oscillator's own supply, as at power-up, and reports the first edge
(`start_ns`). Decks that hold the supply steady (the loop deck, the settling deck) start the ring with
`.ic` on its node r0.
