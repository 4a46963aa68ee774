# hoist-octave-bandpass

SIGNOFF ?= signoff
CONFIG := signoff/bandpass.toml
# A whole-channel run with the logic co-simulated holds about 330 MB, so every core can take one.
JOBS ?= $(shell nproc)
export TMPDIR ?= /tmp

ifndef PDK_ROOT
$(error PDK_ROOT is not set)
endif

include logic/logic.mk
include logic/flow.mk
include layout/layout.mk

LOGIC := $(COSIM_FILES) build/logic/counter_core.vvp

.PHONY: all logic benches test check lock model ringdown tones tones-fast burst ringdown-tight long crossings \
    pair-lock power-split plots clean

all: logic benches

logic: $(LOGIC)

# short typical benches, figures printed
benches: $(LOGIC) layout
	$(SIGNOFF) sim $(CONFIG) vco --corner tt
	$(SIGNOFF) sim $(CONFIG) startup --corner tt
	$(SIGNOFF) sim $(CONFIG) power --corner tt

test: $(LOGIC) logic-test
	tclsh tests/all.tcl

check: test layout
	@for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  echo "== $(SIGNOFF) run $$config"; \
	  $(SIGNOFF) run -j $(JOBS) $$config || exit 1; \
	done

lock:
	rsync -rl --exclude pending ../shared/lock/ .

# long runs, one corner each; results go to doc/design_notes.rst by hand
model:
	$(SIGNOFF) sim $(CONFIG) model --corner tt

ringdown:
	$(SIGNOFF) sim $(CONFIG) ringdown --corner tt

tones:
	$(SIGNOFF) sim $(CONFIG) tones --corner tt

tones-fast:
	$(SIGNOFF) sim $(CONFIG) tones --corner fast

# the 10x burst on transistors at tt against the model (long/long.toml), about 15 minutes
burst: $(LOGIC) layout
	$(SIGNOFF) sim long/long.toml burst --corner tt --out build/signoff/long-burst

# the idle channel's vdda current by block at tt, 1.8 V, code 15, with each ring and restorer of
# the schematic pairs apart (long/long.toml), about 3 minutes
power-split: $(LOGIC)
	$(SIGNOFF) sim long/long.toml power_split --corner tt_1v8 --out build/signoff/long-power-split

# the slow ring-down with its model tables at reltol 1e-4 (long/tight.toml), over an hour
ringdown-tight: $(LOGIC) layout
	$(SIGNOFF) sim long/tight.toml ringdown_tight --corner slow --out build/signoff/long-tight

# counter_core's gate netlist on the kit's transistors against its power estimate, on 10 us of a
# co-simulated channel run at 1.8 V (long/gates.toml), about 10 minutes on one core
.PHONY: logic-transistors
logic-transistors: $(LOGIC) layout
	$(SIGNOFF) sim long/gates.toml core_power --corner tt_025c_1v80 --out build/signoff/long-gates

# runs too long for CI (long/long.toml): the lock run of pair A at tt, slow and fast, about 30
# minutes on three cores, and the crossings of the corners with each block's shortest bench
long: pair-lock crossings

pair-lock: $(LOGIC) layout
	$(SIGNOFF) sim -j $(JOBS) long/long.toml lock --corner tt,slow,fast --out build/signoff/long-lock

crossings: $(LOGIC) layout
	$(SIGNOFF) sim -j $(JOBS) long/long.toml vco startup model \
	  --corner ss_1v4_hot,ss_1v8_cold,ff_1v4_hot,ss_passives_low,ff_passives_high --out build/signoff/long-crossings

# datasheet plots (doc/response.png, doc/ringdown.png) from the last sign-off run's model and
# ring-down at tt; needs gnuplot
plots:
	tclsh doc/plots.tcl build/signoff/bandpass/spec

clean:
	rm -rf build spec
