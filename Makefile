PYTHON ?= python3
CONFIG := signoff/yermod.toml
CORNER ?= tt
CROSSINGS := loop_int1 loop_int2 noise assist_sweep quantizer bias vg_swing dc_transfer overload

.PHONY: setup test layout extracted layout-plot loop overload tone bench signoff crossings clean

setup:
	apt-get update -qq
	apt-get install -y -qq make
	$(PYTHON) -m pip install -q -r requirements.txt

test:
	$(PYTHON) -m pytest -q tests

# first integrator drawing
layout:
	$(PYTHON) layout/first_integrator.py

# Magic's netlist of the drawn block, with its parallel fingers merged for the long transients
extracted: layout
	signoff extract signoff/first_integrator.toml first_integrator
	$(PYTHON) -m scripts.fingers build/extracted/first_integrator.spice build/first_integrator_merged.spice

# its picture for the datasheet
layout-plot: layout
	$(PYTHON) layout/plot.py

# ideal-loop SQNR table; the result is committed beside the script
loop:
	$(PYTHON) -m model.loop > model/loop_result.md

# clipped loop with windup, with and without the overload detector
overload:
	$(PYTHON) -m model.loop --overload > model/overload_result.md

# whole modulator at one corner, with its spectrum
tone: extracted
	signoff sim $(CONFIG) tone --corner $(CORNER)
	$(PYTHON) -m scripts.plot_spectrum build/signoff/yermod.sim.tone/spec/tone/$(CORNER) doc/tone_spectrum_$(CORNER).png

bench: extracted
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

signoff: extracted
	signoff run $(CONFIG)
	signoff run signoff/first_integrator.toml

# each block's shortest bench at the crossings that the ranges allow, outside CI; slow and cold
# is the ss_cold corner itself
crossings: extracted
	signoff sim $(CONFIG) $(CROSSINGS) --corner ff_hot --at vdd=1.62 --samples 0 -j 3 --out build/crossings/fast_hot_low
	signoff sim signoff/crossings/yermod.toml $(CROSSINGS) --corner ff_rc_high,ss_rc_low --samples 0 -j 3 --out build/crossings/passives

clean:
	rm -rf build
