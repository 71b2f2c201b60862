# ------------------------------------------------------------------------------
# layout.mk  Drawn core: GDS, extraction and views
# ------------------------------------------------------------------------------

DRAWN     := tia agcdet s2d
LAYOUT_PY ?= $(if $(PYTHON_EXE),$(PYTHON_EXE),python3)

.PHONY: layout pex layout-png

layout: $(DRAWN:%=build/gds/%.gds)

pex: $(DRAWN:%=build/pex/%.spice)

build/gds/%.gds: layout/core.py
	$(LAYOUT_PY) layout/core.py $*

# Magic's extraction through signoff, fingers merged into one device each
build/pex/%.spice: build/gds/%.gds spice/%.spice scripts/merge_fingers.py
	mkdir -p build/pex
	signoff extract signoff/$*.toml $* -D pex=
	$(PYTHON) scripts/merge_fingers.py build/extracted/$*.spice $@

# the committed views in doc/, made from the GDS
layout-png: layout
	for cell in $(DRAWN); do \
	    $(LAYOUT_PY) scripts/layout_png.py build/gds/$$cell.gds doc/layout_$$cell.png; \
	done
