rtl/ridpll_pkg.sv
rtl/lockdet.sv
rtl/integ.sv
rtl/sdm.sv
rtl/ridpll_ctrl.sv
