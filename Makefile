# aitrx: the receiver's commands. Figures come from `signoff sim` (one bench, one
# corner) and the whole sign-off from `signoff run`; both need the venv below for
# the measurement scripts (numpy, scipy) that the benches run after ngspice.
#
#   make rx CORNER=tt_27 RATE=1G [SPACING=50] [IBIAS=50]   PRBS-7 through the coil pair
#   make rx-mc                                  the whole PRBS-7 at ss_1v08_85 on the 16
#                                               mismatch samples of the rx_mc row (CI runs
#                                               that row's 33 bits), each die's k from its probe
#   make hyst CORNER=ss_1v08_m20                slow ramp: trip points, hysteresis
#   make pd CORNER=ss_1v08_85                   supply current and rxd with en low
#   make wake CORNER=ss_1v08_85                 32 bits 100 ns after en rises
#   make mc                                     fixed-seed mismatch of offset and hysteresis on the
#                                               schematics, the offset row's view (MC_CONFIG=
#                                               signoff/aitrx.toml: the core extracted)
#   make selftest                               the self-test controller's Icarus bench
#   make model CORNER=tt_27                     the Verilog-A model: fit, delay against the
#                                               transistors, 2^15-1 PRBS over 25 to 50 um
#   make flow                                   the controller through the stock OpenROAD flow:
#                                               violations, slack at slow and fast Liberty
#   make test                                   pytest, the Icarus bench, the drawn blocks' p/n
#                                               capacitance, then signoff run on each
#                                               configuration in signoff/, whole
#   make layout                                 every drawn block and the macro aitrx_rx to
#                                               build/gds, its LEF to build/lef (make netlist:
#                                               the macro's netlist for the benches; make pex:
#                                               each drawn configuration's sign-off; make
#                                               layout-png: pictures)
#   make plots                                  the datasheet's plots into doc/ (doc/plots.py)
#   make datasheet RUN="..."                    its results table and plots from the last
#                                               whole sign-off in build/signoff
#   make cost                                   each bench's CPU time in that sign-off
#
# Design-time configurations (design/) are run by hand with signoff sim, never by CI.

SHELL    := /bin/bash
CONFIG   := signoff/aitrx.toml
# every sign-off configuration; the locked *.limits.toml are included by them
CONFIGS  := $(sort $(filter-out %.limits.toml,$(wildcard signoff/*.toml)))
LOGS     := build/signoff-logs
CORNER   ?= tt_27
RATE     ?= 1G
SPACING  ?= 50
IBIAS    ?= 50
SAMPLES  ?= 50
JOBS     ?= 8
MC_CONFIG ?= signoff/aitrx_schematic.toml
VENV     := .venv
PYTHON   ?= python3

export PATH       := $(CURDIR)/$(VENV)/bin:$(PATH)
export PYTHONPATH := $(CURDIR)/python

rate_gbps = $(patsubst %G,%,$(RATE))

.PHONY: setup rx rx-mc hyst pd wake mc selftest test pytest signoff layout netlist pex flow model datasheet cost generated plots clean

setup: $(VENV)/.done
$(VENV)/.done: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --no-cache-dir -q -r requirements.txt
	touch $@

rx: setup netlist
	signoff sim $(CONFIG) rx --corner $(CORNER) --at rate_gbps=$(rate_gbps) --at spacing_um=$(SPACING) --at ibias_ua=$(IBIAS)

# the rx_mc row's samples and coupling (signoff/aitrx.toml) on the whole period
rx-mc: setup netlist
	signoff sim $(CONFIG) rx_mc --corner ss_1v08_85 --samples 16 --at rate_gbps=1 --at pattern=127 --at pulse_mv=60.6 --at pulse_floor_mv=60 -j $(JOBS) --out build/rx-mc

hyst: setup netlist
	signoff sim $(CONFIG) hyst --corner $(CORNER)

# power-down: supply and rxd with en low (pd), then 32 bits 100 ns after en rises (wake)
pd: setup netlist
	signoff sim $(CONFIG) pd --corner $(CORNER)
wake: setup netlist
	signoff sim $(CONFIG) wake --corner $(CORNER)

mc: setup netlist
	signoff sim $(MC_CONFIG) mc --corner tt_27 --samples $(SAMPLES)

# the bench exits 0 whatever it finds: its closing figure is the verdict
selftest:
	@mkdir -p build
	$(MAKE) -s -C tb | tee build/selftest.log; test $${PIPESTATUS[0]} -eq 0
	@grep -qx 'tb_failed = 0' build/selftest.log || { echo "make selftest: failed cases, or no tb_failed line" >&2; exit 1; }

pytest: setup
	$(VENV)/bin/python -m pytest -q tests

# each configuration whole, one log each; fails unless every verdict is PASS or OPEN
signoff: setup netlist
	@[ -n "$(CONFIGS)" ] || { echo "make signoff: no configuration in signoff/" >&2; exit 1; }
	@rm -rf $(LOGS); mkdir -p $(LOGS); bad=0; \
	for c in $(CONFIGS); do \
	  log=$(LOGS)/$$(basename $$c .toml).log; \
	  echo "---- signoff run $$c ----"; \
	  signoff run $$c 2>&1 | tee $$log; rc=$${PIPESTATUS[0]}; \
	  v=$$(grep -E '^SIGNOFF (PASS|OPEN|PARTIAL|FAIL|ERROR)\b' $$log | tail -n 1); \
	  echo "make signoff: $$c: $${v:-no verdict} (exit $$rc)"; \
	  case "$$v" in "SIGNOFF PASS"|"SIGNOFF PASS "*|"SIGNOFF OPEN"|"SIGNOFF OPEN "*) ;; *) bad=1 ;; esac; \
	  [ $$rc -eq 0 ] || bad=1; \
	done; \
	exit $$bad

test: pytest selftest pncap signoff

# one step at a time, in the order written
.NOTPARALLEL:

# generated bench includes, committed with their generators
generated: setup
	$(VENV)/bin/python -m aitrx.coil > benches/link.inc
	$(VENV)/bin/python -m aitrx.prbs > benches/prbs7.inc
	$(VENV)/bin/python -m aitrx.prbs short > benches/prbs7_short.inc
	$(VENV)/bin/python -m aitrx.prbs wake > benches/wake_bits.inc

# the drawn blocks from one klayout.db script (with each one's wires for the current-density
# bench), the macro from a second, then each drawn configuration's DRC, LVS, C-only
# extraction and row (signoff/aitrx_{block}.toml, signoff/aitrx_rx.toml)
BLOCKS   := aitrx_term aitrx_bias aitrx_pa1 aitrx_pa2 aitrx_comp aitrx_buf aitrx_inj
PEXFLAGS ?=
# each klayout gets its own TMPDIR: the kit's PCell library writes fixed-name files there,
# and signoff builds the planted faults' layouts at once
KLAYOUT  := TMPDIR=$$tmp KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz
KTMP     := tmp=$$(mktemp -d) && trap 'rm -rf "$$tmp"' EXIT
.PHONY: layout-png pncap netlist
layout:
	$(KTMP) && $(KLAYOUT) -r layout/aitrx_core.py && $(KLAYOUT) -r layout/aitrx_top.py
# the macro's netlist for the receiver's benches (signoff/aitrx.toml, extracted): Magic's
# extraction with the idle injector's parallel fingers merged, which signoff matches
# against the schematic again
netlist: layout
	signoff extract signoff/aitrx_rx.toml aitrx_rx >/dev/null
	$(PYTHON) layout/reduce.py build/extracted/aitrx_rx.spice build/extracted/aitrx_rx.reduced.spice
# the extracted p and n capacitance of every differential node, side by side; fails above 5%
pncap: layout
	for b in $(BLOCKS); do signoff extract signoff/$$b.toml $$b >/dev/null || exit 1; done
	$(PYTHON) layout/pncap.py --limit 5 $(BLOCKS)
pex: layout
	@status=0; for b in $(BLOCKS) aitrx_rx; do signoff run $(PEXFLAGS) signoff/$$b.toml || status=1; done; exit $$status
layout-png: layout
	$(KTMP) && for b in $(BLOCKS); do $(KLAYOUT) -rd gds=build/gds/$$b.gds -rd png=doc/layout_$$b.png -rd size=400 -r layout/png.py || exit 1; done
	$(KTMP) && $(KLAYOUT) -rd gds=build/gds/aitrx_rx.gds -rd png=doc/layout_aitrx_rx.png -rd size=600 -r layout/png.py
# the datasheet's plots: each bench's runs into its own folder under build/plots
# (emptied first by signoff sim), then doc/plots.py writes doc/*.png from them
PLOTS      := build/plots
PLOT_JOBS  ?= 2
plots: setup netlist
	signoff sim $(CONFIG) rx --corner tt_27,ss_1v08_85 --at rate_gbps=1 --at spacing_um=50 --at ibias_ua=50 -j $(PLOT_JOBS) --out $(PLOTS)/rx
	signoff sim $(CONFIG) hyst --corner tt_27,ss_1v08_85,ff_1v32_m20 -j $(PLOT_JOBS) --out $(PLOTS)/hyst
	signoff sim $(CONFIG) model --corner tt_27 -j $(PLOT_JOBS) --out $(PLOTS)/model
	$(VENV)/bin/python doc/plots.py --runs $(PLOTS) --out doc
# the controller through the stock ORFS flow (flow/run.sh; its output in build/signoff/aitrx.sim.flow)
flow:
	signoff sim $(CONFIG) flow
# the Verilog-A model: compiled here to catch its errors early; the model bench
# compiles its own copy in its run folder, fits it at the corner and judges it
build/model/aitrx_rx.osdi: model/aitrx_rx.va
	@mkdir -p build/model
	openvaf $< -o $@
model: setup netlist build/model/aitrx_rx.osdi
	signoff sim $(CONFIG) model --corner $(CORNER)
# the datasheet's results table (also the README's) and its plots, from the last whole
# sign-off in build/signoff (make test or make signoff); RUN names that run
datasheet: setup
	@[ -n "$(RUN)" ] || { echo 'make datasheet: set RUN, e.g. RUN="make signoff at commit 1234abc, 2026-12-21"' >&2; exit 1; }
	$(VENV)/bin/python doc/results.py --run "$(RUN)" doc/datasheet.md README.md
	$(VENV)/bin/python doc/plots.py --signoff build/signoff/aitrx --out doc

# each bench's CPU time at each corner, from the last whole sign-off's run folders
cost: setup
	$(VENV)/bin/python doc/cost.py --runs build/signoff

clean:
	rm -rf build
