# ridpll: hybrid clock-multiplying PLL on SKY130.
#   make            the settling run at the typical corner and its plot doc/plots/lock_tt.png (about 15 minutes on an idle machine)
#   make test       what CI runs: build from source, the measurement tests, then `signoff run` on every configuration
#   make lock-full  the whole transistor loop at the typical corner (two to three hours), its figures recorded in the README
#   make osc-bands  K_vp at every band serving 400..800 MHz at every corner, outside CI (about three hours)
#   make crossings  each block's shortest bench at the crossings of the corners, outside CI (about 30 minutes)
#   make crossings-main  the same benches at the main corners, to compare with
#   make layout     the drawn block dco_fine from its Magic script, into build/layout (part of make build)
#   make plot-layout  its picture doc/plots/dco_fine_layout.png
SHELL := /bin/bash

.PHONY: all settle build rtl rtl-test measure-test layout plot-layout test lock-full osc-bands crossings crossings-main clean

all: settle

# the bench's log is printed as it grows, so a run of half an hour is never silent
settle:
	@echo "settling run at tt: pump, dividers and ring fit, then 10 us of loop (about 15 minutes)"
	@signoff sim bench/settle.toml settle --corner tt --out build/settle & run=$$!; \
	  log=build/settle/spec/settle/tt/command.log; shown=0; \
	  while kill -0 $$run 2>/dev/null; do \
	    sleep 20; \
	    if [ -f $$log ]; then lines=$$(wc -l < $$log); \
	      if [ $$lines -gt $$shown ]; then tail -n +$$((shown + 1)) $$log | head -n $$((lines - shown)); shown=$$lines; \
	      else echo "  $$(date +%T) still running ($$lines log lines)"; fi; fi; \
	  done; wait $$run
	python3 bench/plot_lock.py build/settle/spec/settle/tt doc/plots/lock_tt.png

# ---- build from source: the logic compiles in Icarus and synthesises in Yosys, its unit benches pass,
# and the drawn block's layout is written
build: rtl rtl-test measure-test layout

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

# ---- the drawn block: Magic in batch writes build/layout/dco_fine.gds; a script that stops early leaves none
MAGIC_RC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON_EXE ?= python3

layout:
	rm -f build/layout/dco_fine.gds
	magic -dnull -noconsole -rcfile $(MAGIC_RC) layout/dco_fine.tcl </dev/null >/dev/null
	test -s build/layout/dco_fine.gds

plot-layout: layout
	$(PYTHON_EXE) layout/plot.py build/layout/dco_fine.gds doc/plots/dco_fine_layout.png

test: build
	python3 tests/signoff_all.py

# ---- the whole transistor loop at the typical corner, outside CI (two to three hours); its figures are recorded.
# A run stopped early keeps its waveform, so the plot is drawn whenever the run left its edges.
FULL_RUN := build/lock-full/spec/full/tt

lock-full:
	@echo "whole transistor loop at tt: its start from its own deck, then 4 us of TRACK (two to three hours)"
	@signoff sim bench/lock_full.toml full --corner tt --out build/lock-full & run=$$!; \
	  log=$(FULL_RUN)/command.log; shown=0; \
	  while kill -0 $$run 2>/dev/null; do \
	    sleep 20; \
	    if [ -f $$log ]; then lines=$$(wc -l < $$log); \
	      if [ $$lines -gt $$shown ]; then tail -n +$$((shown + 1)) $$log | head -n $$((lines - shown)); shown=$$lines; fi; fi; \
	  done; wait $$run; status=$$?; \
	  if [ -f $$log ]; then tail -n +$$((shown + 1)) $$log; fi; \
	  if [ -f $(FULL_RUN)/loop_gaps.txt ]; then python3 bench/plot_lock.py $(FULL_RUN) doc/plots/lock_full_tt.png; fi; \
	  exit $$status

# ---- K_vp at every band that serves 400..800 MHz, every corner (CI measures the bands nearest 400 and 800 MHz)
osc-bands:
	OSC_KVP_BANDS=all signoff sim signoff/ridpll.toml osc --corner tt,ss,ff --out build/osc-bands

# ---- each block's shortest bench at the crossings of the corners, outside CI, two simulations at once
CROSSING_BENCHES := det buf cp bias pfd dco wdosc
CROSSING_CORNERS := ss_cold,ff_hot,ss_rc_low,ff_rc_high

crossings:
	signoff sim bench/crossings.toml $(CROSSING_BENCHES) --corner $(CROSSING_CORNERS) -j 2 --out build/crossings

# the same benches at the main corners; det, buf, dco and wdosc hold no res or cap, so at ss and ff they
# repeat ss_rc_low and ff_rc_high
crossings-main:
	signoff sim bench/crossings.toml $(CROSSING_BENCHES) --corner tt -j 2 --out build/crossings-tt
	signoff sim bench/crossings.toml cp bias pfd --corner ss,ff -j 2 --out build/crossings-main

clean:
	rm -rf build
