# ridpll: hybrid clock-multiplying PLL on SKY130.
#   make        the closed loop on transistors at the typical corner, and its plot docs/plots/lock_tt.png
#   make test   what CI runs: build from source, then `signoff run` on every configuration in signoff/
SHELL := /bin/bash
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all lock build rtl rtl-test test lock-all clean

all: lock

lock:
	signoff sim signoff/ridpll.toml loop --corner tt
	python3 bench/plot_lock.py build/signoff/ridpll.sim.loop/spec/loop/tt docs/plots/lock_tt.png

# ---- build from source: the logic compiles in Icarus and synthesises in Yosys, and its unit benches pass
build: rtl rtl-test

rtl:
	mkdir -p build/rtl
	iverilog -g2012 -o build/rtl/ridpll_ctrl.vvp -f rtl/files.f
	yosys -q -l build/rtl/synth.log -p "read_slang -f rtl/files.f; synth -top ridpll_ctrl; stat" >/dev/null

rtl-test:
	bash tests/rtl/run.sh
	python3 -m unittest discover -s tests/model -t .

test: build
	python3 tests/signoff_all.py

# ---- longer runs, recorded by hand: the transistor loop at every corner (over an hour each), side by side
lock-all:
	LOOP_EVERY_CORNER=1 signoff sim signoff/ridpll.toml loop --corner tt,ss,ff --out build/lock-all

clean:
	rm -rf build
