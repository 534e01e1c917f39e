LAYOUT_BUILD := build/layout

.PHONY: layout layout-png

build: layout

layout: $(LAYOUT_BUILD)/cds_amp.gds

$(LAYOUT_BUILD)/cds_amp.gds: layout/cds_amp.py spice/cds_amp.spice
	@mkdir -p $(@D)
	$(PYTHON) layout/cds_amp.py --spice spice/cds_amp.spice --out $@

# klayout's own Python renders the picture; the committed PNG is remade only on request
layout-png: $(LAYOUT_BUILD)/cds_amp.gds
	klayout -zz -r layout/render.py -rd gds=$< -rd png=doc/cds_amp_layout.png
