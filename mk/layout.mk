MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

.PHONY: layout

# CSA CORE
layout: build/layout/csa_core.gds

build/layout/csa_core.gds: layout/csa_core.tcl layout/extblock.py
	mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/csa_core.tcl < /dev/null > build/layout/magic.log 2>&1
	python3 layout/extblock.py $@
