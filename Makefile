RTL_DIR   := rtl
COSIM_DIR := build/cosim

COSIM_FILES   := wef_calctrl_cosim.sv wef_calctrl.sv sg13g2_lgcp_1.sv
COSIM_SOURCES := $(RTL_DIR)/wef_calctrl_cosim.sv $(RTL_DIR)/wef_calctrl.sv $(RTL_DIR)/sim/sg13g2_lgcp_1.sv
COSIM_LIB     := $(COSIM_DIR)/wef_calctrl.so

.PHONY: all cosim layout extracted layout-rules layout-image deps test channel crossings clean model model-records

PDK_ROOT   ?= /opt/pdk
LAYOUT_DIR := build/layout
KLAYOUT    := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz

# the kit's PCell library writes its preprocessed modules under one fixed name in the temporary
# folder, so two layout builds at once (the faults' copies) each get a folder of their own
define klayout_run
tmp=$$(mktemp -d) && TMPDIR=$$tmp $(KLAYOUT) -r $(1); status=$$?; rm -rf $$tmp; exit $$status
endef
CORE_SPICE := spice/wef_trackhold.spice spice/wef_comparator.spice spice/wef_bank.spice spice/wef_core.spice

all: deps cosim layout extracted

cosim: $(COSIM_LIB)

# vlnggen names the library after the first source ending in .v, so a .v stub
# that includes the SystemVerilog sources is compiled in their place.
$(COSIM_LIB): $(COSIM_SOURCES)
	rm -rf $(COSIM_DIR)
	mkdir -p $(COSIM_DIR)
	for file in $(COSIM_FILES); do echo "\`include \"$$file\""; done > $(COSIM_DIR)/wef_calctrl.v
	cd $(COSIM_DIR) && ngspice -b vlnggen -- --top-module wef_calctrl_cosim -Wall \
		+incdir+$(CURDIR)/$(RTL_DIR) +incdir+$(CURDIR)/$(RTL_DIR)/sim wef_calctrl.v > vlnggen.log 2>&1
	test -f $@ || { cat $(COSIM_DIR)/vlnggen.log; exit 1; }

layout: $(LAYOUT_DIR)/wef_core.gds $(LAYOUT_DIR)/wef_core_schematic.spice

$(LAYOUT_DIR)/wef_core.gds: layout/wef_core.py
	mkdir -p $(LAYOUT_DIR)
	$(call klayout_run,layout/wef_core.py)

# the drawn core has no estimated wire loads, so the layout is compared with the blocks without them
$(LAYOUT_DIR)/wef_core_schematic.spice: $(CORE_SPICE)
	mkdir -p $(LAYOUT_DIR)
	sed '/^cw_/d' $(CORE_SPICE) > $@

# dummies and the separate fingers of one device each cost a device evaluation at every
# timepoint, so the benches take the extraction without dummies and with fingers merged
$(LAYOUT_DIR)/wef_core_extracted.spice: $(LAYOUT_DIR)/wef_core.gds $(LAYOUT_DIR)/wef_core_schematic.spice layout/merge_parallel.py layout/extract.toml
	signoff extract layout/extract.toml wef_core
	python3 layout/merge_parallel.py build/extracted/wef_core.spice $@

extracted: $(LAYOUT_DIR)/wef_core_extracted.spice

layout-rules: layout deps
	python3 layout/rules.py $(LAYOUT_DIR)/wef_core.gds

layout-image: layout
	$(call klayout_run,layout/render.py)

# the kit image carries newer iverilog and verilator ahead of Debian's on PATH, which these only back up
APT_PACKAGES := make g++ perl patch iverilog verilator
PIP_PACKAGES := pytest numpy klayout

deps:
	dpkg -s $(APT_PACKAGES) >/dev/null 2>&1 || { apt-get update -qq && \
		DEBIAN_FRONTEND=noninteractive apt-get install -y -qq --no-install-recommends $(APT_PACKAGES) >/dev/null; }
	python3 -c "import pytest, numpy, klayout.db" 2>/dev/null || python3 -m pip install -q --root-user-action=ignore $(PIP_PACKAGES)

test: all
	python3 -m pytest -q tests

channel: all
	signoff sim signoff/frontend.toml wake --corner tt --at istray=0 --out build/channel

clean:
	rm -rf $(COSIM_DIR)

.PHONY: logic logic-flow

# the logic benches in Icarus and the logic through the stock OpenROAD flow, with their folders under build/
logic:
	SIGNOFF_DIR=$(CURDIR)/build/logic python3 -m measure.logic

logic-flow:
	SIGNOFF_DIR=$(CURDIR)/build/logic_flow python3 -m measure.logic_flow

# each block's shortest bench at the corners between the sign-off ones, outside CI
crossings: all
	python3 crossings/run.py

# the model bench at one corner; its run folder keeps the model's parameter file
MODEL_CORNER ?= tt
MODEL_CORNERS := tt ss_cold ff_hot

model: all
	signoff sim signoff/frontend.toml model --corner $(MODEL_CORNER) --out build/model/$(MODEL_CORNER)

# edge-position error over encoder periods and calibrations under noise, from each corner's own
# model bench run, which is made first where its parameter file is missing
model-records: all
	for corner in $(MODEL_CORNERS); do \
		test -f build/model/$$corner/spec/model/$$corner/model_params.txt || \
		signoff sim signoff/frontend.toml model --corner $$corner --out build/model/$$corner || exit 1; \
	done
	python3 -c "import matplotlib" 2>/dev/null || python3 -m pip install -q --root-user-action=ignore matplotlib
	python3 -m measure.model_records build/model doc/model_records.csv
	python3 -m measure.plot_model_edges build/model doc/model_edges.png
