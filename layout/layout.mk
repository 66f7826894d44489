# Drawn blocks' layout build

LAYOUT_GDS := build/gds/comparator.gds build/gds/line.gds
LAYOUT_PNG := doc/comparator_layout.png doc/line_layout.png

.PHONY: layout layout-png

layout: $(LAYOUT_GDS)

# Draw each block
build/gds/%.gds: layout/%.py
	$(PYTHON) $< $@

# Render the layout pictures for the documents
layout-png: $(LAYOUT_PNG)

doc/%_layout.png: build/gds/%.gds layout/render.py
	klayout -zz -rd gds=$< -rd png=$@ -r layout/render.py
