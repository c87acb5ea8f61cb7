# ==================================================================================================
# seq.mk: sequencer compiled for d_cosim
# ==================================================================================================
# ngspice lowers the case of sim_args, so the output path is all lower case.

SEQ_VVP := build/seq/mentune_seq.vvp

.PHONY: seq
all: $(SEQ_VVP)
seq: $(SEQ_VVP)

$(SEQ_VVP): rtl/mentune_seq.sv
	@mkdir -p $(@D)
	iverilog -g2012 -Wall -s mentune_seq -o $@ $<
