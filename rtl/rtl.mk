# rtl/rtl.mk: the logic's targets, included by the top Makefile (paths from the project's root).
#   make logic        the Verilator bench (benches/logic.sh): failures = N, checks = M
#   make lint         Verilator -Wall lint and a Yosys (slang) elaboration of rtl/
#   make rtl-synth    Yosys generic synthesis of alom_logic: cell count (build/rtl/yosys.log)
#   make cosim-smoke  the d_cosim smoke deck (tb/cosim_smoke.sp) in build/cosim
RTL_SV := $(sort $(wildcard rtl/*.sv))

.PHONY: logic lint rtl-synth cosim-smoke

logic:
	bash benches/logic.sh

lint:
	verilator --lint-only -Wall --top-module alom_logic $(RTL_SV)
	TMPDIR=/tmp yosys -q -p 'read_slang $(RTL_SV); hierarchy -check -top alom_logic'

rtl-synth:
	mkdir -p build/rtl
	TMPDIR=/tmp yosys -p 'read_slang $(RTL_SV); synth -top alom_logic; stat' > build/rtl/yosys.log
	grep -E '^ +[0-9]+ +cells$$' build/rtl/yosys.log | tail -n 1

cosim-smoke:
	python3 tb/cosim.py --smoke build/cosim BAND=5 CODE_INT=20 CODE_FRAC=1000 NSEL=2 LOCK_W_LOG2=4 LOCK_L=2
