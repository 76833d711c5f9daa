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

test: netlists
	$(PYTHON) -m pytest -q tests
	signoff run signoff/lane.toml

signoff: netlists
	signoff run signoff/lane.toml

clean:
	rm -rf build

# link budget and bathtub plots from the model bench's tt run, which is made first if missing
BUDGET_RUN ?= build/signoff/lane.sim.model/spec/model/tt

budget: $(BUDGET_RUN)/model.params
	$(PYTHON) budget/link_budget.py $(BUDGET_RUN)/model.params --run-log $(BUDGET_RUN)/model_run.log --plots plots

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
