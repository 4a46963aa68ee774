# drawn vco_pair core and its picture, for inclusion in the top Makefile (paths from the
# repository root)

MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

# Magic reports a failed command and carries on, so the rule checks that a fresh GDS came out.
build/layout/vco_pair.gds: layout/vco_pair.tcl
	mkdir -p build/layout
	rm -f $@
	$(MAGIC) layout/vco_pair.tcl < /dev/null > build/layout/vco_pair.log 2>&1
	test -s $@

.PHONY: layout layout-picture
layout: build/layout/vco_pair.gds

layout-picture: build/layout/vco_pair.gds
	$(PYTHON_EXE) layout/picture.py build/layout/vco_pair.gds doc/vco_pair_layout.png
