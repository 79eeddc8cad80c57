PYTHON ?= python3
CONFIG := signoff/yermod.toml
CORNER ?= tt

.PHONY: setup test loop tone bench signoff clean

setup:
	apt-get update -qq
	apt-get install -y -qq make
	$(PYTHON) -m pip install -q -r requirements.txt

test:
	$(PYTHON) -m pytest -q tests

# ideal-loop SQNR table; the result is committed beside the script
loop:
	$(PYTHON) -m model.loop > model/loop_result.md

# whole modulator at one corner, with its spectrum
tone:
	signoff sim $(CONFIG) tone --corner $(CORNER)
	$(PYTHON) -m scripts.plot_spectrum build/signoff/yermod.sim.tone/spec/tone/$(CORNER) doc/tone_spectrum_$(CORNER).png

bench:
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

signoff:
	signoff run $(CONFIG)

clean:
	rm -rf build
