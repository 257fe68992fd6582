# Compiled model

OPENVAF ?= openvaf

.PHONY: model
model: build/model/elbal.osdi

build/model/elbal.osdi: model/elbal.va
	@echo "model elbal"
	@mkdir -p $(@D)
	@$(OPENVAF) $< -o $@ > build/model/openvaf.log 2>&1 || { cat build/model/openvaf.log; exit 1; }
