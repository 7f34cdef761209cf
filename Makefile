# ----------------------------------------------------------------------------
# Makefile  Build, test and sign-off targets for cerd2d
# ----------------------------------------------------------------------------

CELLS   := txmux8 cmlsel2 cml2cmos sstdrv rxterm cmllatch cmlmaster demux8 \
           clkrx ckbuf ckdeskew dskdec biasgen
UNITS   := $(filter-out $(CELLS:%=cells/%.sch) $(CELLS:%=cells/%.sym),\
             $(wildcard cells/*.sch cells/*.sym))
BUILD   := build
PYTHON  ?= python3
# xschem reads and writes ~/.xschem and stops without a netlist where there
# is none, so it gets a home of its own in the build, with HOME unset too
XHOME   := $(abspath $(BUILD))/xschem-home
XSCHEM  := HOME=$(XHOME) xschem -n -s -q -x --rcfile xschemrc --tcl 'set undo_type memory'
KITCDL  := $(PDK_ROOT)/asap7/netlist/asap7sc7p5t_28_R.cdl
KITSP   := $(PDK_ROOT)/asap7/netlist/asap7sc7p5t_28_R.sp
KITCELLS := INVx1_ASAP7_75t_R INVx2_ASAP7_75t_R INVx4_ASAP7_75t_R \
            INVx8_ASAP7_75t_R TIEHIx1_ASAP7_75t_R TIELOx1_ASAP7_75t_R
RTL     := rtl/cerd2d_pkg.sv $(filter-out rtl/cerd2d_pkg.sv,$(sort $(wildcard rtl/*.sv)))
LINKSRC := model/cerd2d_model_pkg.sv model/cerd2d_eye_pkg.sv model/cerd2d_margin_pkg.sv \
           model/lane_channel.sv \
           $(RTL) benches/logic/link_bench.sv

# ---- leaf cells
.PHONY: all cells kit linkbench logic-cells flow flow-images test signoff lane clean
all: cells kit linkbench logic-cells flow

cells: $(CELLS:%=$(BUILD)/cells/%.spice)

# a cell drawn from repeated units takes them from cells/ as its subcircuits
$(BUILD)/cells/%.spice: cells/%.sch cells/%.sym $(UNITS) tools/wirecap.py
	@mkdir -p $(BUILD)/cells/raw $(XHOME)/.xschem
	$(XSCHEM) -o $(BUILD)/cells/raw -N $*.spice $<
	$(PYTHON) tools/wirecap.py $(BUILD)/cells/raw/$*.spice $@

# ---- kit standard cells for bench drivers and loads
kit: $(BUILD)/kit/stdcells.sp

$(BUILD)/kit/stdcells.sp: tools/kitcells.py
	@mkdir -p $(BUILD)/kit
	$(PYTHON) tools/kitcells.py $(KITCDL) $(KITSP) $@ $(KITCELLS)

# ---- link bench in Verilator for every training run
# The digest holds the sources by content, so a run in a copied tree can
# trust the binary without mtimes. A touched source with the same content
# keeps the binary and renews only the digest's mtime.
linkbench: $(BUILD)/logic/link_bench.digest

$(BUILD)/logic/link_bench.digest: $(LINKSRC) benches/training.py
	$(PYTHON) benches/training.py --build $(BUILD)/logic

# ---- drawn latch for the documents
# xschem prints the sheet's area with the light colour scheme, and magick
# trims it and cuts it to 16 colours.
doc/cmllatch.png: cells/cmllatch.sch cells/sym/nfet.sym cells/sym/res.sym cells/sym/cap.sym
	@mkdir -p $(BUILD)/png $(XHOME)/.xschem
	printf 'xschem print svg %s 1500 820 -700 -500 1000 260\nexit\n' \
	  $(abspath $(BUILD))/png/cmllatch.svg > $(BUILD)/png/cmllatch.tcl
	HOME=$(XHOME) xschem -q -x --rcfile xschemrc --tcl 'set dark_colorscheme 0' \
	  --script $(abspath $(BUILD))/png/cmllatch.tcl $<
	magick -font DejaVu-Sans -density 96 $(BUILD)/png/cmllatch.svg -background white \
	  -flatten -trim -bordercolor white -border 10 -resize 1100x -colors 16 $@

# ---- tests and sign-off
test: all
	$(PYTHON) -m pytest -q tests

signoff: all
	signoff run signoff/cerd2d.toml

# one configuration: aggressors on the crossings, wires as drawn
lane: all
	signoff sim signoff/cerd2d.toml lane --corner tt --at aggressor_ui=0 --at wire_scale=1

clean:
	rm -rf $(BUILD)

# ---- logic: asap7 cell count of both die tops
# The report is written only when both tops were mapped and parsed.
export FLOW_HOME ?= /opt/orfs/flow

logic-cells: $(BUILD)/logic/cells.txt
	@cat $<

$(BUILD)/logic/cells.txt: $(RTL) flow/cells.tcl tools/cellcount.py
	$(PYTHON) tools/cellcount.py --build $(BUILD) --report $@ --top cerd2d_rx --top cerd2d_tx $(RTL)

# ---- logic: lint and synthesis read of both die tops
.PHONY: rtl-lint
rtl-lint:
	for top in cerd2d_rx cerd2d_tx; do \
	  verilator --lint-only -Wall --top-module $$top $(RTL) || exit 1; \
	  yosys -q -p "read_slang $(RTL); hierarchy -check -top $$top; synth -top $$top" || exit 1; \
	done

# ---- logic: both dies through the stock ORFS flow
# Both dies run at once with the threads split between them, the receive die
# taking two thirds. Each die's run is skipped while the digest of its
# sources matches the one it was routed from.
FLOW_THREADS ?= $(shell nproc)
PYTHON_EXE   ?= /opt/eda/bin/python3
RX_THREADS   := $(shell echo $$(( ($(FLOW_THREADS) * 2 + 2) / 3 )))
TX_THREADS   := $(shell echo $$(( $(FLOW_THREADS) - $(RX_THREADS) > 0 ? $(FLOW_THREADS) - $(RX_THREADS) : 1 )))
FLOWSRC      := $(RTL) flow/run.sh flow/runtime.mk flow/fastroute.tcl \
                $(wildcard flow/cerd2d_rx/*) $(wildcard flow/cerd2d_tx/*)

flow: $(BUILD)/flow/routed.txt

$(BUILD)/flow/routed.txt: $(FLOWSRC)
	@mkdir -p $(BUILD)/flow
	flow/run.sh cerd2d_rx $(RX_THREADS) & receive=$$!; \
	flow/run.sh cerd2d_tx $(TX_THREADS); transmit=$$?; \
	wait $$receive && [ $$transmit -eq 0 ]
	cat $(BUILD)/flow/cerd2d_rx/walltime.txt $(BUILD)/flow/cerd2d_tx/walltime.txt > $@

# ---- pictures of the routed dies
# KLayout draws M2 to M7 and magick cuts the picture to 32 colours.
flow-images: doc/flow_rx.png doc/flow_tx.png

doc/flow_%.png: $(BUILD)/flow/routed.txt tools/flowimage.py
	@mkdir -p $(BUILD)/png
	$(PYTHON_EXE) tools/flowimage.py $(BUILD)/flow/cerd2d_$*/results/asap7/cerd2d_$*/base/6_final.gds \
	  $(BUILD)/png/flow_$*.png
	magick $(BUILD)/png/flow_$*.png -colors 32 $@
