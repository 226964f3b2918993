RTL_SV := $(sort $(wildcard rtl/*.sv))

.PHONY: logic lint rtl-synth cosim-smoke reset-test

logic:
	bash benches/logic.sh

lint:
	verilator --lint-only -Wall --top-module alom_logic $(RTL_SV)
	TMPDIR=/tmp yosys -q -p 'read_slang $(RTL_SV); hierarchy -check -top alom_logic'

rtl-synth:
	mkdir -p build/rtl
	TMPDIR=/tmp yosys -p 'read_slang $(RTL_SV); synth -top alom_logic; stat' > build/rtl/yosys.log
	grep -E '^ +[0-9]+ +cells$$' build/rtl/yosys.log | tail -n 1
	! grep -E '\$$_DLATCH' build/rtl/yosys.log

reset-test:
	mkdir -p build/rtl
	iverilog -g2012 -s alom_reset_tb -o build/rtl/reset.vvp tb/alom_reset_tb.sv $(RTL_SV)
	vvp -n build/rtl/reset.vvp | grep -E '^(FAIL|failures|checks)'

cosim-smoke:
	python3 tb/cosim.py --smoke build/cosim BAND=5 CODE_INT=20 CODE_FRAC=1000 NSEL=2 LOCK_W_LOG2=4 LOCK_L=2
