# ----------------------------------------------------------------------------
# layout.mk   Drawn core cells and their pictures
# ----------------------------------------------------------------------------
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: layout pictures

layout: build/layout/lact_caps.gds build/layout/lact_reference.gds build/layout/lact_integrator.gds

build/layout/lact_caps.gds build/layout/lact_reference.gds build/layout/lact_integrator.gds &: layout/lact_core.tcl
	@mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/lact_core.tcl > build/layout/magic.log 2>&1 \
	  || { tail -20 build/layout/magic.log; exit 1; }
	@! grep -E 'Error parsing' build/layout/magic.log
	@test -s $@

pictures: layout
	$(PYTHON_EXE) layout/render.py lact_caps lact_reference lact_integrator
