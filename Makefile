# BONIQ: netlists, the loop bench and the tests.
#   make netlists   xschem leaves -> build/netlists/NAME.spice (.subckt NAME ...)
#   make loop       the whole transistor loop at tt, through signoff sim
#   make sampler    the sampler bench (bbpd on div8's fb and fbb), at tt without mismatch, through signoff sim
#   make retime     retime's reference watchdog, retiming and thin oxide, at tt, through signoff sim
#   make divchain   the divider chain (div2, cml2cmos, div8) swept over the DCO range, at tt, through signoff sim
#   make detector   the duty and I-Q detectors with their comparators on ideal phases, at tt, through signoff sim
#   make logic      boniq_ctrl's RTL bench (lint, synthesis, Icarus cases), through signoff sim
#   make model      the fitted phase-domain loop model at tt, through signoff sim
#   make osc        the oscillator over its bank states at tt without mismatch, through signoff sim
#   make varpair    the tib steps (varactor-pair capacitance times the oscillator's df/dC) at tt, through signoff sim
#   make step_minus the whole transistor loop at tt with a -10 ps reference step in place of CI's +10 ps
#   make unit       the measurement tests (tests/: known answers, both orders of a worst, garbled and
#                   missing inputs), the judge's verdict printed on its cases, and the planted
#                   measurement bugs (tests/planted/), each of which the tests must catch
#   make test       the measurement tests, the behavioural loop, then signoff run (what .ci/run calls)
SHELL     := /bin/bash
PDK_ROOT  ?= /opt/pdk
XSCHEMRC  := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
LEAVES    := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS  := $(LEAVES:%=build/netlists/%.spice)

.PHONY: netlists loop step_minus unit sampler retime divchain detector logic model osc varpair behavioural test clean
netlists: $(NETLISTS)

# xschem comments out the top cell's .subckt line (with its '*+' continuation lines, as it
# wraps lines past 130 characters) and its .ends; they are restored so that benches and the
# SPICE above the leaves can .include a leaf as it is.
build/netlists/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o $(@D) -N $*.raw.spice $<
	awk '/^\*\*\.subckt /{sub(/^\*\*/,""); head=1; print; next} head && /^\*\+/{sub(/^\*/,""); print; next} \
	     {head=0} /^\*\*\.ends/{sub(/^\*\*/,"")} {print}' $(@D)/$*.raw.spice > $@
	rm -f $(@D)/$*.raw.spice
	@grep -q '^\.subckt $* ' $@ || { echo "$@: no .subckt $*"; exit 1; }

# The whole transistor loop at the typical corner, with its figures (the main job).
loop: netlists
	signoff sim signoff/boniq.toml loop --corner tt

# The same with a -10 ps reference step (an earlier reference): its results are recorded in docs/ci-time.md.
step_minus: netlists
	BONIQ_LOOP_STEP_PS=-10 signoff sim signoff/boniq.toml loop --corner tt --out build/signoff/step_minus

# The measurement tests: known answers, both orders, garbled inputs (python3 -m unittest); then the loop
# judge's verdict on each of its cases, printed (a free-running fb and an fb that stops print 0); then
# each planted measurement bug of tests/planted/ on a copy of the project, which the tests must fail.
unit:
	python3 -m unittest discover -s tests -v
	python3 benches/loopjudge.py tests/cases/loop_locked.csv tests/cases/loop_free_running.csv \
	        tests/cases/loop_fb_stops.csv tests/cases/loop_miscount.csv
	python3 tests/planted.py

# The sampler bench at the typical corner, one run without mismatch on one core (its rows take
# 8 samples a corner: signoff sim signoff/boniq.toml sampler --corner C --samples 8 -j 3).
sampler: netlists
	signoff sim signoff/boniq.toml sampler --corner tt --samples 0 -j 1

# retime alone: ref (through the reference driver, 150 ps edges) stopped for 1 us and restarted
# (watchdog), the retimed pairs, thin oxide; at tt.
retime: netlists
	signoff sim signoff/boniq.toml retime --corner tt

# The divider chain from ideal CML phases swept from 6.8 to 9.8 GHz of DCO: fb = DCO/32, the count as
# the logic reads it, fbb, thin oxide; at tt without mismatch (its ss_hot rows take 8 samples:
# signoff sim signoff/boniq.toml divchain --corner ss_hot --samples 8 -j 2).
divchain: netlists
	signoff sim signoff/boniq.toml divchain --corner tt --samples 0

# The duty detectors and the I-Q detector with their comparators from ideal 4 GHz CML phases: each chop
# state's trip point, the chopped trip point, each comparator's offset; at tt without mismatch (its rows
# take 8 samples a corner: signoff sim signoff/boniq.toml detector --corner C --samples 8 -j 1).
detector: netlists
	signoff sim signoff/boniq.toml detector --corner tt --samples 0

# boniq_ctrl: verilator lint, yosys synthesis, and the Icarus cases of benches/logic.py.
logic:
	signoff sim signoff/boniq.toml logic

# The phase-domain model, fitted to the transistors at the typical corner (jitter, spurs).
model: netlists
	signoff sim signoff/boniq.toml model --corner tt

# The oscillator over its bank states: range, acq band overlap, tib span in acq steps, tank Q, thin
# oxide and HBT stress; at tt without mismatch (its rows take 4 samples a corner:
# signoff sim signoff/boniq.toml osc --corner C --samples 4 -j 2).
osc: netlists
	signoff sim signoff/boniq.toml osc --corner tt --samples 0

# The integer tracking steps: the tib bank's capacitance at each code 0..64 from an ideal tank of the
# oscillator's swing, times the oscillator's df/dC from two tib codes; tt without mismatch (its rows take
# 8 samples a corner: signoff sim signoff/boniq.toml varpair --corner C --samples 8 -j 2).
varpair: netlists
	signoff sim signoff/boniq.toml varpair --corner tt --samples 0

# The behavioural loop: the real pi_filter and mash111 in an ideal PLL (d_cosim).
behavioural:
	python3 benches/loop_behavioural.py --out build/behavioural

# What .ci/run calls: the open items, the measurement tests, the behavioural loop, then the whole sign-off run.
test: netlists unit behavioural
	@echo "== open items (signoff/pending) =="; grep -v '^#' signoff/pending | grep -v '^$$' || echo "(none)"
	signoff run signoff/boniq.toml

clean:
	rm -rf build
