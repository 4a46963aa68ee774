# hoist-octave-bandpass

SIGNOFF ?= signoff
CONFIG := signoff/bandpass.toml
# Each whole-channel ngspice run holds about 2.7 GB, so seven at once stay inside 24 GB.
JOBS ?= 7
export TMPDIR ?= /tmp

LOGIC := build/logic/counter_logic.spice

include logic/logic.mk

.PHONY: all logic benches test check lock ringdown tones ringdown-fast-neighbours tones-fast clean

all: logic benches

logic: $(LOGIC)

# short typical benches, figures printed
benches: $(LOGIC)
	$(SIGNOFF) sim $(CONFIG) vco --corner tt
	$(SIGNOFF) sim $(CONFIG) startup --corner tt
	$(SIGNOFF) sim $(CONFIG) power --corner tt

test: $(LOGIC) logic-test
	tclsh tests/all.tcl

check: test
	@for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  echo "== $(SIGNOFF) run $$config"; \
	  $(SIGNOFF) run -j $(JOBS) $$config || exit 1; \
	done

lock:
	rsync -rl --exclude pending ../shared/lock/ .

# long runs, one corner each; results go to doc/design_notes.rst by hand
ringdown:
	$(SIGNOFF) sim $(CONFIG) ringdown --corner tt

tones:
	$(SIGNOFF) sim $(CONFIG) tones --corner tt

tones-fast:
	$(SIGNOFF) sim $(CONFIG) tones --corner fast

clean:
	rm -rf build spec
