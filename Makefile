CONFIG := signoff/goshift.toml
CORNER ?= typical
LOOP_RUN := build/signoff/goshift.sim.loop/spec/loop/$(CORNER)

.PHONY: loop blocks pump swap unit-tests test

# transistor loop at one corner and its lock-transient plot
loop:
	signoff sim $(CONFIG) loop --corner $(CORNER)
	python3 -m model.plots lock $(LOOP_RUN)/loop doc/lock_transient.png

blocks:
	signoff sim $(CONFIG) blocks --corner $(CORNER)

pump:
	signoff sim $(CONFIG) pump --corner $(CORNER) --samples 10

# loop with the named blocks on transistors and the rest behavioural
swap:
	tclsh benches/swap.tcl $(CORNER) $(BLOCKS)

unit-tests:
	tclsh tests/all.tcl
	python3 -m pytest -q tests

test: unit-tests
	signoff run $(CONFIG)
