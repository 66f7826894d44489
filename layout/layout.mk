# Comparator layout build

LAYOUT_GDS := build/gds/comparator.gds
LAYOUT_PNG := doc/comparator_layout.png

.PHONY: layout layout-png

layout: $(LAYOUT_GDS)

# Draw the comparator
$(LAYOUT_GDS): layout/comparator.py
	$(PYTHON) layout/comparator.py $@

# Render the layout picture for the documents
layout-png: $(LAYOUT_PNG)

$(LAYOUT_PNG): $(LAYOUT_GDS) layout/render.py
	klayout -zz -rd gds=$< -rd png=$@ -r layout/render.py
