LAYOUT_BUILD := build/layout

.PHONY: layout layout-png

build: layout

layout: $(LAYOUT_BUILD)/cds_amp.gds $(LAYOUT_BUILD)/cds_amp.ext.spice

$(LAYOUT_BUILD)/cds_amp.gds: layout/cds_amp.py spice/cds_amp.spice build/python.stamp
	@mkdir -p $(@D)
	$(PYTHON) layout/cds_amp.py --spice spice/cds_amp.spice --out $@

# capacitance only, fingers merged, for the column benches
$(LAYOUT_BUILD)/cds_amp.ext.spice: $(LAYOUT_BUILD)/cds_amp.gds layout/extract.tcl layout/netlist.py
	cd $(LAYOUT_BUILD) && LAYOUT_GDS=cds_amp.gds LAYOUT_NETLIST=cds_amp.magic.spice \
		magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc \
		$(CURDIR)/layout/extract.tcl > extract.log 2>&1
	test -s $(LAYOUT_BUILD)/cds_amp.magic.spice || { tail -n 20 $(LAYOUT_BUILD)/extract.log; exit 1; }
	$(PYTHON) layout/netlist.py --extracted $(LAYOUT_BUILD)/cds_amp.magic.spice --schematic spice/cds_amp.spice --out $@

# klayout's own Python renders the picture; the committed PNG is remade only on request
layout-png: $(LAYOUT_BUILD)/cds_amp.gds
	klayout -zz -r layout/render.py -rd gds=$< -rd png=doc/cds_amp_layout.png
