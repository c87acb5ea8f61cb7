# ==================================================================================================
# model.mk: Verilog-A model compiled by OpenVAF
# ==================================================================================================

MODEL_OSDI := build/model/mentune.osdi

.PHONY: model
all: $(MODEL_OSDI)
model: $(MODEL_OSDI)

$(MODEL_OSDI): model/mentune.va
	@mkdir -p $(@D)
	openvaf $< -o $@ > $@.log 2>&1 || { cat $@.log; exit 1; }
