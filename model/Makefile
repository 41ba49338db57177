# The loop model: real-number block models (pllm.sv) and the loop (gsc_model.sv) around the
# real logic of ../rtl, built with Verilator. benches/model.py builds it in its run folder:
#   make -C model OUT=<folder>          build <folder>/gsc_model
#   <folder>/gsc_model +params=params.txt +scenario=<file> +trace=<file>
OUT    ?= ../build/model/obj
RTL    := $(filter-out %/gsc_cosim.sv,$(wildcard ../rtl/gsc_*.sv))
SRC    := pllm.sv gsc_model.sv
# the logic gains its pump-gain output in the port list fixed for it; until it has it, the
# model ties pgain to the middle code
DEFS   := $(shell grep -qE 'output[^;]*pgain' ../rtl/gsc_ctrl.sv && echo +define+GSC_CTRL_HAS_PGAIN)

.PHONY: all clean
all: $(OUT)/gsc_model

$(OUT)/gsc_model: $(SRC) $(RTL)
	mkdir -p $(OUT)
	verilator --binary --timing -O2 -Wno-fatal -Wno-lint -Wno-style -Wno-ZERODLY $(DEFS) \
	    --top-module gsc_model -Mdir $(abspath $(OUT))/obj_dir -o $(abspath $(OUT))/gsc_model \
	    $(SRC) $(RTL)

clean:
	rm -rf $(OUT)
