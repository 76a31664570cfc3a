# ----------------------------------------------------------------------------
# rtl.mk   Controller image for d_cosim, logic bench, co-simulation check
# ----------------------------------------------------------------------------
.PHONY: rtl logic cosim

rtl: build/rtl/lact_ctrl.vvp

build/rtl/lact_ctrl.vvp: rtl/lact_ctrl.sv
	@mkdir -p build/rtl
	iverilog -g2012 -o $@ -s lact_ctrl $<

logic:
	python3 benches/logic.py

# Plain ngspice does not expand $ROOT, so the deck is copied with the path
# filled in. A missing image only warns in ngspice, so the figures are checked.
cosim: build/rtl/lact_ctrl.vvp
	sed 's|\$$ROOT|$(CURDIR)|g' benches/ctrl_cosim.sp > build/rtl/ctrl_cosim.sp
	ngspice -b build/rtl/ctrl_cosim.sp > build/rtl/ctrl_cosim.log 2>&1
	@grep -E '^(code|ready_us) ' build/rtl/ctrl_cosim.log
	@! grep -qiE 'failed|unable to open|error' build/rtl/ctrl_cosim.log
	@test $$(grep -cE '^(code|ready_us) ' build/rtl/ctrl_cosim.log) -eq 2
