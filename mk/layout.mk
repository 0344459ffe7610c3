MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

.PHONY: layout layout-png

layout-png: doc/csa_core_layout.png

# CSA CORE
layout: build/layout/csa_core.gds build/layout/csa_core.extracted.spice

build/layout/csa_core.gds: layout/csa_core.tcl layout/extblock.py
	mkdir -p build/layout
	$(MAGIC) layout/csa_core.tcl < /dev/null > build/layout/magic.log 2>&1
	python3 layout/extblock.py $@

# Magic writes each finger as a device; the simulations get the drawn groups back.
build/layout/csa_core.extracted.spice: build/layout/csa_core.gds layout/extract.tcl layout/merge_fingers.py
	$(MAGIC) layout/extract.tcl < /dev/null > build/layout/extract.log 2>&1
	python3 layout/merge_fingers.py build/layout/csa_core.magic.spice $@ --schematic spice/csa_core.spice

doc/csa_core_layout.png: build/layout/csa_core.gds layout/plot.py
	python3 layout/plot.py $< $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp $@
