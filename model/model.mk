# anser-rx model: builds the real-number model with the logic into one Verilator binary,
# build/model/Vtb_rx (the training harness tb/train/tb_rx.sv, the model model/*.sv, the logic rtl/*.sv).
# One build serves every corner: the parameters are read at run time (+params=FILE).
#   make -f model/model.mk            (the top Makefile's `make model`)
#   make -f model/model.mk RTL_DIR=D OUT=O   another copy of the logic into another folder (run it with
#                                            MODEL_BINARY=O/Vtb_rx python3 model/run_model.py ...)
# No flag that tunes the code to the building machine: the C++ is compiled with the flags below only.
VERILATOR ?= verilator
OUT       ?= build/model
MODEL_SV  := model/mdl_pkg.sv model/mdl_source.sv model/mdl_frontend.sv model/mdl_la.sv \
             model/mdl_sampler.sv model/mdl_pi.sv model/mdl_clock.sv model/mdl_demux.sv model/rx_model.sv
RTL_DIR   ?= rtl
RTL_SV    := $(sort $(wildcard $(RTL_DIR)/*.sv))
TB_SV     := tb/train/tb_rx.sv
VFLAGS    := --binary --timing -O3 --x-assign fast --x-initial fast --timescale 1ps/1fs \
             -Wall -Wno-fatal -CFLAGS -O2 --top-module tb_rx

$(OUT)/Vtb_rx: $(MODEL_SV) $(RTL_SV) $(TB_SV) model/model.mk
	@test -n "$(RTL_SV)" || { echo "model.mk: no $(RTL_DIR)/*.sv: the logic is needed" >&2; exit 1; }
	@rm -rf $(OUT)/obj && mkdir -p $(OUT)
	@echo "verilator: $(OUT)/Vtb_rx (log $(OUT)/build.log)"
	@start=$$(date +%s); \
	$(VERILATOR) $(VFLAGS) -Mdir $(OUT)/obj -o ../Vtb_rx $(MODEL_SV) $(RTL_SV) $(TB_SV) \
	  > $(OUT)/build.log 2>&1 || { tail -30 $(OUT)/build.log >&2; exit 1; }; \
	echo "model_build_s = $$(( $$(date +%s) - start ))"
