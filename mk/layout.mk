# Pixel column layout

MAGIC_RC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

.PHONY: layout layout-png

layout: build/layout/pixel_column.gds

build/layout/pixel_column.gds: layout/pixel_column.tcl
	magic -dnull -noconsole -rcfile $(MAGIC_RC) layout/pixel_column.tcl </dev/null

# Draw the layout picture for the documents
layout-png: doc/pixel_column.png

doc/pixel_column.png: build/layout/pixel_column.gds scripts/layout_png.py
	$(PYTHON_EXE) scripts/layout_png.py build/layout/pixel_column.gds $@
