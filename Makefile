PYTHON ?= python3
CORNER ?= tt
RUN ?= build/lane_$(CORNER)
LABEL ?= lane bench at $(CORNER), $(RUN)

.PHONY: setup lane check test signoff eye channel-plot clean

setup:
	$(PYTHON) -m pip install --quiet -r requirements.txt

lane: setup
	$(PYTHON) scripts/rxbench.py lane --corner $(CORNER) --out $(RUN)

test: setup
	$(PYTHON) -m pytest -q tests

signoff: setup
	signoff run signoff/rx.toml

check: test signoff
	@echo "pending items (signoff/pending):"
	@cat signoff/pending

eye:
	$(PYTHON) scripts/plot_eye.py $(RUN) --label "$(LABEL)"

channel-plot:
	$(PYTHON) scripts/plot_channel.py --out doc/img/channel_loss.png

clean:
	rm -rf build
