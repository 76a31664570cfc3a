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
