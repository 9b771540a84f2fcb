CONFIG := signoff/incus.toml
CORNER ?= tt
PYTHON ?= python3
PLOTS := build/plots

.PHONY: test measure-test layout signoff sim plots model-records lock clean

test: measure-test signoff

measure-test:
	$(PYTHON) -m pytest -q tests

layout:
	$(PYTHON) layout/bpf_core.py

signoff: layout
	signoff run signoff/bpf_core.toml
	signoff run $(CONFIG)
	@echo "open items (signoff/pending):"
	@cat signoff/pending

sim: layout
	@for bench in bpf_ac chan power; do signoff sim $(CONFIG) $$bench --corner $(CORNER) --samples 0 || exit 1; done

# a missed row exits 1 as a broken run does, so the noise and start-up runs go on past it: their
# plot scripts reject a run whose data are missing, garbled or cut short
plots: layout
	signoff sim $(CONFIG) statespace --corner tt
	$(PYTHON) tools/plot_statespace.py build/signoff/incus.sim.statespace/spec/statespace/tt doc/statespace.png
	signoff sim $(CONFIG) bpf_ac --corner tt,ss_cold,ff_hot --samples 0 -j 2 --out $(PLOTS)/bpf_ac
	$(PYTHON) tools/plot_bpf_response.py $(PLOTS)/bpf_ac/spec/bpf_ac doc/bpf_response.png
	-signoff sim $(CONFIG) noise --corner tt --samples 0 --out $(PLOTS)/noise
	$(PYTHON) tools/plot_noise_density.py $(PLOTS)/noise/spec/noise/tt doc/noise_density.png
	-signoff sim $(CONFIG) startup --corner tt --samples 0 --out $(PLOTS)/startup
	$(PYTHON) tools/plot_startup.py $(PLOTS)/startup/spec/startup/tt doc/startup.png

# records too long for CI, from the model fitted at each corner
model-records: layout
	signoff sim $(CONFIG) model --corner tt,ss_cold,ff_hot -j 3 --out build/model
	$(PYTHON) tools/model_records.py build/model/spec/model doc/envelope.png doc/model_records.md

lock:
	signoff lock

clean:
	rm -rf build/signoff
