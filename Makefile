PYTHON ?= python3
CONFIG := signoff/yermod.toml
CORNER ?= tt
CROSSINGS := loop_int1 loop_int2 noise assist_sweep quantizer bias bias_track bias_loop trim_search vg_swing dc_transfer overload

MODEL_CORNERS := tt ss_cold ff_hot

.PHONY: main test layout extracted layout-plot loop overload tone-spread tone bench signoff crossings clean \
	model-params model-sweep model-plots sinc3 rc-search flow datasheet-spectrum decimated cost trim-table model-trim-step

# model spectrum at typical, in seconds
main:
	$(PYTHON) -m model.run tone --params model/params/tt.txt --plot build/model_spectrum_tt.png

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

# start-to-start spread of the transistor tone bench's records, on the ideal loop
tone-spread:
	$(PYTHON) -m model.loop --tone-spread > model/tone_spread_result.md

# whole modulator at one corner, with its spectrum
tone: extracted
	signoff sim $(CONFIG) tone --corner $(CORNER)
	$(PYTHON) -m scripts.plot_spectrum build/signoff/yermod.sim.tone/spec/tone/$(CORNER) doc/tone_spectrum_$(CORNER).png \
		--title "Transistors at $(CORNER),"

# each corner's model parameters from the model bench, committed in model/params
model-params: extracted
	for corner in $(MODEL_CORNERS); do \
		signoff sim $(CONFIG) model --corner $$corner --out build/model-params/$$corner || exit 1; \
		$(PYTHON) -m model.run params build/model-params/$$corner/spec/model/$$corner/params.txt \
			model/params/$$corner.txt --note "made by make model-params, the model bench at $$corner" \
			|| exit 1; \
	done

# SNDR against level and the -6 dBFS figures at each corner, recorded in model/sweep_result.md
model-sweep:
	$(PYTHON) -m model.sweep

# trim code stepped by one during a tone at each corner, recorded in model/trim_step_result.md
model-trim-step:
	$(PYTHON) -m model.trim_step

# SNDR at -6 dBFS against DAC edge jitter at tt, recorded in model/jitter_result.md
.PHONY: model-jitter model-idle
model-jitter:
	$(PYTHON) -m model.jitter

# spurs at zero and small DC inputs at each corner, recorded in model/idle_result.md
model-idle:
	$(PYTHON) -m model.idle_tones

# datasheet curves from the model
model-plots:
	$(PYTHON) -m model.plots

# the main job's spectrum, for the datasheet
datasheet-spectrum:
	$(PYTHON) -m model.run tone --params model/params/tt.txt --plot doc/model_spectrum_tt.png

# decimator testbenches and flow, outside the sign-off
sinc3:
	$(PYTHON) -m scripts.sinc3_bench --dir build/sinc3

# trim search testbenches, outside the sign-off
rc-search:
	$(PYTHON) -m scripts.rc_search_bench --dir build/rc_search

flow:
	$(PYTHON) -m scripts.flow --dir build/flow

# SNDR of the model's -6 dBFS bitstream at tt before and after the sinc3 RTL, recorded in
# model/decimated_result.md
decimated:
	$(PYTHON) -m scripts.decimated --dir build/decimated

# the benches' trim sources from the table of codes in scripts/trim.py
trim-table:
	$(PYTHON) -m scripts.trim

bench: extracted
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

signoff: extracted
	signoff run $(CONFIG)
	signoff run signoff/first_integrator.toml
	signoff run signoff/trim_crossings.toml

# CPU time of every run of the last sign-off of each configuration, as each run printed it
cost:
	$(PYTHON) -m scripts.cost

# the trim search with RSTN high while the references ramp from zero, outside CI
.PHONY: ready-ramp
ready-ramp:
	signoff sim signoff/crossings/yermod.toml ready_check --corner tt,ss_cold,ff_hot --samples 0 -j 3 --out build/ready-ramp

# each block's shortest bench at the crossings that the ranges allow, outside CI; slow and cold
# is the ss_cold corner itself
crossings: extracted
	signoff sim $(CONFIG) $(CROSSINGS) --corner ff_hot --at vdd=1.62 --samples 0 -j 3 --out build/crossings/fast_hot_low
	signoff sim signoff/crossings/yermod.toml $(CROSSINGS) --corner ff_rc_high,ss_rc_low --samples 0 -j 3 --out build/crossings/passives

clean:
	rm -rf build
