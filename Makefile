# 16 Gb/s die-to-die lane

LEAVES := ser_mux2 ser_mux4 div2 sst_slice rx_term clk_rx sa_sampler des_demux2 zcal_comp
PYTHON ?= python3
CORNER ?= tt

NETLISTS := $(LEAVES:%=build/netlist/%.spice)

.PHONY: all netlists channels lane test signoff clean

all: netlists

netlists: $(NETLISTS)

build/netlist/%.spice: xschem/%.sch xschem/%.sym xschem/netlist.sh xschem/xschemrc
	xschem/netlist.sh $*

channels:
	$(PYTHON) channel/generate.py --out channel

lane: netlists
	signoff sim signoff/lane.toml lane --corner $(CORNER)
	cp build/signoff/lane.sim.lane/spec/lane/$(CORNER)/eye.png plots/eye_$(CORNER).png

# zcal_engine against the transistor replica at one corner
zcal-loop: netlists
	$(PYTHON) benches/zcal_loop.py --corner $(CORNER) --folder build/zcal_loop/$(CORNER)

.PHONY: zcal-loop

# the logic through the stock ASAP7 flow, and a picture of its routed layout
flow:
	flow/run.sh build/flow
	cp build/flow/layout.png plots/layout.png

.PHONY: flow

test: netlists
	$(PYTHON) -m pytest -q tests
	signoff run signoff/lane.toml

signoff: netlists
	signoff run signoff/lane.toml

clean:
	rm -rf build

# link budget and bathtub plots from the model bench's tt run, which is made first if missing
BUDGET_RUN ?= build/signoff/lane.sim.model/spec/model/tt
BUDGET_LABEL ?= the model bench's tt run

budget: $(BUDGET_RUN)/model.params
	$(PYTHON) budget/link_budget.py $(BUDGET_RUN)/model.params --run-log $(BUDGET_RUN)/model_run.log --plots plots \
		--run-label "$(BUDGET_LABEL)"

$(BUDGET_RUN)/model.params: | netlists
	signoff sim signoff/lane.toml model --corner tt

.PHONY: budget

# margin scans on the real-number model at one corner, then doc/margins.md and the plots from every stored run
WIRE_SCALE ?= 1
PARAMS_RUN ?= not recorded
MARGIN_LABEL = $(if $(filter 1,$(WIRE_SCALE)),$(CORNER),$(CORNER)_wire_scale_$(WIRE_SCALE))

margins:
	@test -n "$(PARAMS)" || { echo "make margins needs PARAMS=FILE (and PARAMS_RUN='the run that wrote it')"; exit 1; }
	$(PYTHON) benches/margins.py run --params $(PARAMS) --params-run "$(PARAMS_RUN)" --corner $(CORNER) \
		--wire-scale $(WIRE_SCALE) --label $(MARGIN_LABEL) --folder build/margins/$(MARGIN_LABEL)
	$(PYTHON) benches/margins.py report build/margins/*/margins.json

.PHONY: margins

# Doubled wire loads (wire_scale = 2) and lane_short at the outer corners
WIRES2_BLOCKS ?= sampler mismatch ser16 ser16_setup fwd_clock driver zcal zcal_loop clk_rx deser16 rx_idle r1 model
WIRES2_LANES ?= lane lane_short
WIRES2_CI ?=
WIRES2_CI_COMMIT ?=
JOBS ?= 4
WIRE_LOADS = $(PYTHON) benches/wire_loads.py
WIRES2_BLOCKS_SIM = signoff sim signoff/lane.toml $(WIRES2_BLOCKS) --corner tt,ss,ff --at wire_scale=2 -j $(JOBS) --out build/wires2/blocks
WIRES2_LANES_SIM = signoff sim signoff/lane.toml $(WIRES2_LANES) --corner tt,ss,ff --at wire_scale=2 -j $(JOBS) --out build/wires2/lanes
SHORT_CORNERS_SIM = signoff sim signoff/lane.toml lane_short --corner ss,ff --at wire_scale=1,2 -j $(JOBS) --out build/wires2/short

# Each run is recorded before it starts, and the document is written whatever the run's exit status.
define wires2_run
	$(WIRE_LOADS) start build/wires2/$(1) -- $($(2))
	$($(2)); status=$$?; \
	$(WIRE_LOADS) finish build/wires2/$(1) $$status && \
	$(WIRE_LOADS) write $(if $(WIRES2_CI),--ci $(WIRES2_CI)) $(if $(WIRES2_CI_COMMIT),--ci-commit $(WIRES2_CI_COMMIT)) && exit $$status
endef

.PHONY: wires2 wires2-blocks wires2-lanes short-corners

wires2: wires2-blocks wires2-lanes short-corners

wires2-blocks: netlists
	$(call wires2_run,blocks,WIRES2_BLOCKS_SIM)

wires2-lanes: netlists
	$(call wires2_run,lanes,WIRES2_LANES_SIM)

short-corners: netlists
	$(call wires2_run,short,SHORT_CORNERS_SIM)
