+incdir+rtl
rtl/ridpll_pkg.sv
rtl/lockdet.sv
rtl/integ.sv
rtl/sdm.sv
rtl/fcount.sv
rtl/watchdog.sv
rtl/regs.sv
rtl/pump_trim.sv
rtl/band_search.sv
rtl/acquire.sv
rtl/ridpll_ctrl.sv
