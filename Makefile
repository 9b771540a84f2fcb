CONFIG := signoff/incus.toml
CORNER ?= tt
PYTHON ?= python3

.PHONY: test measure-test layout signoff sim plots lock clean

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

plots:
	signoff sim $(CONFIG) statespace --corner tt
	$(PYTHON) tools/plot_statespace.py build/signoff/incus.sim.statespace/spec/statespace/tt doc/statespace.png

lock:
	signoff lock

clean:
	rm -rf build/signoff
