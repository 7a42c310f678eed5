# Logic benches and the d_cosim smoke deck

PYTHON ?= python3
INTEGRAL_BUILD := build/rtl_integral
INTEGRAL_SOURCES := rtl/txpll_integral.sv tb/txpll_integral_tb.sv

.PHONY: integral-tb cosim-smoke logic-reset logic-bench

integral-tb:
	@mkdir -p $(INTEGRAL_BUILD)
	iverilog -g2012 -Wall -s txpll_integral_tb -o $(INTEGRAL_BUILD)/txpll_integral_tb.vvp $(INTEGRAL_SOURCES)
	vvp -n $(INTEGRAL_BUILD)/txpll_integral_tb.vvp | tee $(INTEGRAL_BUILD)/txpll_integral_tb.out
	@grep -Eq '^[0-9]+ passed, 0 failed$$' $(INTEGRAL_BUILD)/txpll_integral_tb.out

# Tracking entry at range 1, coarse 12, fine 40.0, N = 12 and a step of 1/8 code, which the deck's own
# parameters expect. ngspice exits 0 even when d_cosim cannot open the .vvp, so the PASS line decides
# after the shared runner has read the log for errors. The deck expects bias_fast to fall with the pump
# enable, so the bias timer is set to two cycles here: the entry's restart and its change of range reload
# it, and it runs out on the falling edge that enables the pump. The logic bench checks the timer itself.
SMOKE_BUILD := build/rtl_ctrl/cosim_smoke

cosim-smoke:
	$(PYTHON) benches/build_cosim.py $(SMOKE_BUILD) --top ctrl --band-range 1 --band-coarse 12 --fine 40 --div 12 --icp 6 --track-shift 3 --bias-wait 2 --bench-files tt
	$(PYTHON) -c 'import sys; sys.path.insert(0, "benches"); import spice; spice.run(open("benches/cosim_smoke.sp").read(), sys.argv[1], "cosim_smoke")' $(SMOKE_BUILD)
	@grep '^cosim_smoke:' $(SMOKE_BUILD)/cosim_smoke.log
	@grep -qx 'cosim_smoke: PASS' $(SMOKE_BUILD)/cosim_smoke.log

# Reset test of the whole logic and the cocotb cases around the loop model, as the logic bench runs them
logic-reset:
	$(PYTHON) -c 'import sys; sys.path.insert(0, "tb"); import logic, pathlib; count, _ = logic.reset_test(pathlib.Path("build/logic/reset").resolve()); print(f"reset_unknowns = {count}"); sys.exit(count != 0)'

logic-bench:
	$(PYTHON) tb/logic.py --out build/logic
