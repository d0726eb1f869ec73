# Drawn blocks and their extractions

MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
DRAWN := pixel_column calgen colload sample_hold miller_amp

.PHONY: layout layout-png
.SECONDARY: $(foreach cell,$(DRAWN),build/layout/$(cell)_magic.spice)

layout: $(foreach cell,$(DRAWN),build/layout/$(cell).gds build/layout/$(cell).spice)

build/layout/%.gds: layout/%.tcl layout/paint.tcl
	$(MAGIC) $< </dev/null

# Extract with Magic, then merge each device's fingers, which Magic lists one by one
build/layout/%_magic.spice: build/layout/%.gds layout/extract.tcl
	CELL=$* $(MAGIC) layout/extract.tcl </dev/null >build/layout/$*_extract.log

build/layout/%.spice: build/layout/%_magic.spice cells/%.sp mullion_bench/extraction.py
	$(PYTHON) -m mullion_bench.extraction $* $< cells/$*.sp $@

# Draw the layout picture for the documents
layout-png: $(foreach cell,$(DRAWN),doc/$(cell).png)

doc/%.png: build/layout/%.gds scripts/layout_png.py
	$(PYTHON_EXE) scripts/layout_png.py $< $@
