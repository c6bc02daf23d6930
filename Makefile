XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
BUILD := build

cells := $(basename $(notdir $(wildcard cells/*.sch)))
netlists := $(cells:%=$(BUILD)/xschem/%.spice)

.PHONY: all netlists cosim layout clean
all: netlists cosim layout extracted

# netlists of the leaf cells
netlists: $(netlists)

cells/lna_caps.sch: cells/lna_caps.py
	python3 cells/lna_caps.py > $@

# xschem exits 1 without a netlist when HOME has no .xschem folder
$(BUILD)/xschem/%.spice: cells/%.sch
	@mkdir -p $(BUILD)/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' -o $(abspath $(BUILD)/xschem) $<
	@test -s $@

# layouts of the drawn leaf cells, from the kit's pcells
PYTHON_EXE ?= /opt/eda/bin/python
layouts := $(patsubst layout/%.py,$(BUILD)/gds/%.gds,$(filter-out layout/kit.py layout/plot.py,$(wildcard layout/*.py)))

layout: $(layouts)

$(BUILD)/gds/lna_caps.gds: cells/lna_caps.py

$(BUILD)/gds/%.gds: layout/%.py layout/kit.py
	@mkdir -p $(BUILD)/gds $(BUILD)/pycache
	PYTHONPYCACHEPREFIX=$(abspath $(BUILD)/pycache) $(PYTHON_EXE) $< $@

# extracted leaves for the channel, whose hundreds of parallel fingers slow every transient,
# so each set of them is merged into one device with the summed junctions
MERGED := pseudo_res hp_bias lna_ota level_shift
.PHONY: extracted
extracted: $(MERGED:%=$(BUILD)/extracted/%_merged.spice)

$(BUILD)/extracted/%_merged.spice: $(BUILD)/gds/%.gds $(BUILD)/xschem/%.spice scripts/merge_fingers.py
	signoff extract signoff/$*.toml $*
	python3 scripts/merge_fingers.py $(BUILD)/extracted/$*.spice > $@

# pictures of the drawn leaves, committed with the notes
.PHONY: plots
plots: doc/layout_lna_caps.png doc/layout_settle_switch.png doc/layout_pseudo_res.png doc/layout_hp_bias.png \
  doc/layout_lna_ota.png doc/layout_level_shift.png

doc/layout_%.png: $(BUILD)/gds/%.gds layout/plot.py
	$(PYTHON_EXE) layout/plot.py $< $@ 600

# decimator for ngspice's d_cosim, run through ivlng
cosim: $(BUILD)/cosim/decimator.vvp

$(BUILD)/cosim/decimator.vvp: rtl/decimator_cosim.sv rtl/decimator.sv
	@mkdir -p $(BUILD)/cosim
	iverilog -g2012 -Wall -s decimator_cosim -o $@ $^

clean:
	rm -rf $(BUILD)

# python packages of the benches, the model and the tests
VENV := $(BUILD)/venv
export PATH := $(abspath $(VENV))/bin:$(PATH)

.PHONY: venv test check demo
venv: $(VENV)/.done
$(VENV)/.done:
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q numpy pytest matplotlib
	touch $@

test: venv all
	python -m pytest -q tests

# the project's own rules on every drawn leaf
DRAWN := $(notdir $(basename $(layouts)))

.PHONY: rules
rules:
ifeq ($(strip $(DRAWN)),)
	@echo "rules: no leaf is drawn yet"
else
	@status=0; for leaf in $(DRAWN); do \
	  $(PYTHON_EXE) scripts/rule_checks.py $(BUILD)/gds/$$leaf.gds || status=1; \
	done; exit $$status
endif

# every configuration in signoff/, then the open rows
check: test rules
	@status=0; for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  signoff run $$config || status=1; \
	done; exit $$status

# whole channel at the typical corner, words and their plot
# The bench's progress line of each run is followed from its log, because the run takes about a quarter of an hour.
DEMO_RUN := $(BUILD)/signoff/channel.sim.channel/spec/channel/typ
demo: venv all
	@rm -f $(DEMO_RUN)/command.log
	@signoff sim signoff/channel.toml channel --corner typ & sim=$$!; \
	  tail --pid=$$sim -F -s 5 $(DEMO_RUN)/command.log 2>/dev/null & \
	  wait $$sim
	@mkdir -p $(BUILD)/demo
	cp $(DEMO_RUN)/words.txt $(BUILD)/demo/words.txt
	python scripts/plot_words.py $(BUILD)/demo/words.txt $(BUILD)/demo/words.png

# start-up with a three-sigma ota offset, too long for ci
.PHONY: startup-offset
startup-offset: venv all
	signoff sim signoff/channel.toml startup_offset --corner slow

# each block's shortest bench at the crossings of the supply, temperature and process ranges, outside ci
CROSSINGS := slow fast_low_vdd slow_mos_fast_rc fast_mos_slow_rc
CROSSING_BENCHES := lna trim stability cmrr bias_gen clock_gen comparator pseudo_res_r caps_ratio settle_leak
crossing_logs := $(foreach corner,$(CROSSINGS),$(CROSSING_BENCHES:%=$(BUILD)/crossings/$(corner)/%.log))

# the hp_corner row sweeps supply and temperature, so the trim check is held to the crossing's own
trim_at_slow := --at vdd=1.08 --at temp=20
trim_at_fast_low_vdd := --at vdd=1.08 --at temp=50
trim_at_slow_mos_fast_rc := --at vdd=1.2 --at temp=37
trim_at_fast_mos_slow_rc := --at vdd=1.2 --at temp=37

.PHONY: crossings crossing-logs
crossings: venv netlists layout
	rm -rf $(BUILD)/crossings
	$(MAKE) --no-print-directory -j2 crossing-logs
	@failed=$$(for log in $(crossing_logs); do grep -qx 'exit status 0' $$log 2>/dev/null || echo $$log; done); \
	if [ -n "$$failed" ]; then echo "runs that failed:"; echo "$$failed"; exit 1; fi

crossing-logs: $(crossing_logs)

# one run a log, two at a time
# A failed run still leaves its log, with its exit status on the last line.
crossing = $(firstword $(subst /, ,$*))

$(crossing_logs): $(BUILD)/crossings/%.log:
	@mkdir -p $(dir $@)
	@echo "crossing $(crossing): $(notdir $*)"
	@OMP_NUM_THREADS=1 signoff sim crossings/crossings.toml $(notdir $*) --corner $(crossing) \
	  $(if $(filter trim,$(notdir $*)),$(trim_at_$(crossing))) -j 1 --out $(BUILD)/crossings/$* > $@ 2>&1; \
	echo "exit status $$?" >> $@
