# ridpll: hybrid clock-multiplying PLL on SKY130.
#   make            the settling run at the typical corner and its plot doc/plots/lock_tt.png (about 15 minutes)
#   make test       what CI runs: build from source, the measurement tests, then `signoff run` on every configuration
#   make lock-full  the whole transistor loop at the typical corner (over an hour), its figures recorded in the README
#   make osc-bands  K_vp at every band serving 400..800 MHz at every corner, outside CI (about three hours)
SHELL := /bin/bash

.PHONY: all settle build rtl rtl-test measure-test test lock-full osc-bands clean

all: settle

settle:
	signoff sim signoff/ridpll.toml settle --corner tt
	python3 bench/plot_lock.py build/signoff/ridpll.sim.settle/spec/settle/tt doc/plots/lock_tt.png

# ---- build from source: the logic compiles in Icarus and synthesises in Yosys, and its unit benches pass
build: rtl rtl-test measure-test

rtl:
	mkdir -p build/rtl
	iverilog -g2012 -o build/rtl/ridpll_ctrl.vvp -f rtl/files.f
	yosys -q -l build/rtl/synth.log -p "read_slang -f rtl/files.f; synth -top ridpll_ctrl; stat" >/dev/null

rtl-test:
	bash tests/rtl/run.sh
	python3 -m unittest discover -s tests/model -t .

# ---- the measurements that the benches print, on signals with known answers
measure-test:
	python3 -m unittest discover -s tests/measure -v

test: build
	python3 tests/signoff_all.py

# ---- the whole transistor loop at the typical corner, outside CI (over an hour); its figures are recorded
lock-full:
	signoff sim bench/lock_full.toml full --corner tt --out build/lock-full
	python3 bench/plot_lock.py build/lock-full/spec/full/tt doc/plots/lock_full_tt.png

# ---- K_vp at every band that serves 400..800 MHz, every corner (CI measures the bands nearest 400 and 800 MHz)
osc-bands:
	OSC_KVP_BANDS=all signoff sim signoff/ridpll.toml osc --corner tt,ss,ff --out build/osc-bands

clean:
	rm -rf build
