* wdosc: frequency and power of the watchdog oscillator from power-up (signoff bench wdosc)
*
* The oscillator has its own supply source, which ramps from 0 to vdd in 50 ns as at power-up (no
* .ic: the ramp starts the ring). wdclk drives what it drives in the IP: the clock pin of the
* logic's synchroniser flop (a kit dfxtp_1 on the steady supply) and the route to the logic.
* Figures: freq_mhz (wdclk over 20 periods after 8), power_uw (the oscillator's own supply over the
* same whole periods), duty_pct (wdclk's high time over its period, same periods), start_ns (wdclk's
* first rising edge after the ramp's start).

* ---- supplies: the oscillator alone on vwd, to read its power
Vdd vdd 0 {vdd}
Vwd vwd 0 PWL(0 0 50n {vdd})

* ---- device under test
Xdut vwd 0 wdclk wdosc

* ---- its load: the logic's synchroniser flop and the route to it (about 50 um)
Xff wdclk vdd 0 0 vdd vdd qsync sky130_fd_sc_hd__dfxtp_1
Cw_wdclk wdclk 0 5f

.options method=trap
.control
set num_threads=1
tran 20p 1.6u 0 100p
meas tran vs find v(vdd) at=1n
let vh = 0.5 * vs
meas tran t_first when v(wdclk)=$&vh rise=1
meas tran t_a when v(wdclk)=$&vh rise=8
meas tran t_b when v(wdclk)=$&vh rise=28
meas tran high_time integ v(wdclk) from=$&t_a to=$&t_b
meas tran i_avg avg i(Vwd) from=$&t_a to=$&t_b
let freq_mhz = 20 / (t_b - t_a) / 1e6
let power_uw = -i_avg * vs * 1e6
let duty_pct = 100 * high_time / (vs * (t_b - t_a))
let start_ns = t_first * 1e9
print freq_mhz
print power_uw
print duty_pct
print start_ns
.endc
.end
