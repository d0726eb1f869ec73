# Drawn blocks and their extractions

MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
DRAWN := pixel_column calgen colload sample_hold miller_amp

.PHONY: layout layout-png latchup
.SECONDARY: $(foreach cell,$(DRAWN),build/layout/$(cell)_magic.spice)

layout: $(foreach cell,$(DRAWN),build/layout/$(cell).gds build/layout/$(cell).spice)

build/layout/%.gds: layout/%.tcl layout/paint.tcl
	$(MAGIC) $< </dev/null

# Extract with Magic, then merge each device's fingers, which Magic lists one by one
build/layout/%_magic.spice: build/layout/%.gds layout/extract.tcl
	CELL=$* $(MAGIC) layout/extract.tcl </dev/null >build/layout/$*_extract.log

build/layout/%.spice: build/layout/%_magic.spice cells/%.sp mullion_bench/extraction.py
	$(PYTHON) -m mullion_bench.extraction $* $< cells/$*.sp $@

# LU.b of the kit's layout rules: every part of N+Activ in the p-well within 20 um of a substrate
# tie. The kit's KLayout deck flags a shape only when no part of it is that close, so a long gate
# between two ties passes it; this check measures each part, and fails the build on a miss.
latchup: build/layout/latchup.txt

build/layout/latchup.txt: $(foreach cell,$(DRAWN),build/layout/$(cell).gds) mullion_bench/latchup.py
	$(PYTHON) -m mullion_bench.latchup --report $@.part $(filter %.gds,$^)
	mv $@.part $@

# Draw the layout picture for the documents
layout-png: $(foreach cell,$(DRAWN),doc/$(cell).png)

doc/%.png: build/layout/%.gds scripts/layout_png.py
	$(PYTHON_EXE) scripts/layout_png.py $< $@
