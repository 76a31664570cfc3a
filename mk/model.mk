# ----------------------------------------------------------------------------
# model.mk   Verilog-A model of LACT and its THD sweep
# ----------------------------------------------------------------------------
.PHONY: model model-thd

model: build/model/lact.osdi

build/model/lact.osdi: model/lact.va
	@mkdir -p build/model
	openvaf $< -o $@

# THD against frequency from the model at tt, outside CI. The table lands in
# build/model_thd/thd.md.
model-thd: build
	signoff sim sweeps/model_thd.toml model_thd --corner tt --samples 0 --out build/model_thd
	cp build/model_thd/spec/model_thd/tt/thd.md build/model_thd/thd.md
	cat build/model_thd/thd.md

# Calibrated cutoff of the model at every corner with each parameter group
# at its tt value, outside CI. The tt run goes first, because every other
# corner reads its parameters. The tables land in build/model_swap*/spec.
SWAP_CORNERS := ss_cold,ss_hot,ff_cold,ff_hot

.PHONY: model-swap

model-swap: build
	signoff sim sweeps/model_swap.toml model_swap --corner tt --samples 0 --out build/model_swap_tt
	signoff sim sweeps/model_swap.toml model_swap --corner $(SWAP_CORNERS) --samples 0 -j 3 \
	  --out build/model_swap
	cat build/model_swap/spec/model_swap/*/swap.md
