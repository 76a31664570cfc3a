# ----------------------------------------------------------------------------
# sweeps.mk   crossings beyond the sign-off corners, outside CI
# ----------------------------------------------------------------------------
CROSSINGS := ss_cold_hv,ff_hot_lv,ss_rc_low,ff_rc_high,tt_cold_lv

.PHONY: crossings

# Mismatch rows are left out except for the comparator's, which runs five
# samples a crossing. The tables land in build/crossings*/spec/table.md.
crossings: build
	-signoff sim sweeps/crossings.toml rgc wake cal --corner $(CROSSINGS) --samples 0 -j 3 \
	  --out build/crossings
	-signoff sim sweeps/crossings.toml offset --corner $(CROSSINGS) --samples 5 -j 3 \
	  --out build/crossings_offset

# Charging-gate coupling against the neutraliser's gate capacitance at idle
# and at both THD peaks, at every corner. Figures land in
# build/neutraliser/spec/table.md.
.PHONY: neutraliser

neutraliser: build
	signoff sim sweeps/neutraliser.toml neutraliser --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --samples 0 \
	  -j 2 --out build/neutraliser
