# ----------------------------------------------------------------------------
# flow.mk   OpenROAD flow bench of the controller
# ----------------------------------------------------------------------------
.PHONY: flow

flow:
	python3 benches/flow.py
