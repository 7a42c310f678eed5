# Integral path bench and its d_cosim smoke deck

PYTHON ?= python3
INTEGRAL_BUILD := build/rtl_integral
INTEGRAL_SOURCES := rtl/txpll_integral.sv tb/txpll_integral_tb.sv

.PHONY: integral-tb cosim-smoke

integral-tb:
	@mkdir -p $(INTEGRAL_BUILD)
	iverilog -g2012 -Wall -s txpll_integral_tb -o $(INTEGRAL_BUILD)/txpll_integral_tb.vvp $(INTEGRAL_SOURCES)
	vvp -n $(INTEGRAL_BUILD)/txpll_integral_tb.vvp | tee $(INTEGRAL_BUILD)/txpll_integral_tb.out
	@grep -Eq '^[0-9]+ passed, 0 failed$$' $(INTEGRAL_BUILD)/txpll_integral_tb.out

# Preset 40.0 and a step of 1/8 code, which the deck's own preset and step parameters expect.
# ngspice exits 0 even when d_cosim cannot open the .vvp, so the PASS line decides.
cosim-smoke:
	$(PYTHON) benches/build_cosim.py $(INTEGRAL_BUILD)/cosim_smoke --preset 0x28000 --track 1 --track-shift 3 --bench-files tt
	cd $(INTEGRAL_BUILD)/cosim_smoke && ngspice -b $(CURDIR)/benches/cosim_smoke.sp > cosim_smoke.log 2>&1 || true
	@grep '^cosim_smoke:' $(INTEGRAL_BUILD)/cosim_smoke/cosim_smoke.log
	@grep -qx 'cosim_smoke: PASS' $(INTEGRAL_BUILD)/cosim_smoke/cosim_smoke.log
