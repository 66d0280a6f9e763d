# taygeta-sense: the drawn sense core. Included by the top Makefile (paths are
# relative to the project root, where make runs).
#
#   make column-layout    draws the core, signs it off (signoff/core.toml: DRC,
#                         LVS, extraction and its row on the core alone), then
#                         re-runs the slice's read at tt, 1.8 V, 27 C on the
#                         extracted core
#   make layout-gds       build/layout/core.gds from layout/core.tcl (Magic)
#   make layout-signoff   signoff run signoff/core.toml
#   make layout-read      the slice's read at tt (make read; needs the top Makefile)
#   make layout-png       doc/core_layout.png from the GDS (KLayout, batch)
#
# layout-gds and layout-png also run with `make -f mk/layout.mk`.

LAYOUT_GDS  := build/layout/core.gds
LAYOUT_LOG  := build/layout/magic.log
MAGIC_RC    := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
KLAYOUT_LYP := $(PDK_ROOT)/sky130A/libs.tech/klayout/tech/sky130A.lyp
PYTHON_EXE  ?= python3

.PHONY: column-layout layout-gds layout-signoff layout-read layout-png

column-layout: layout-read

# magic reads no input here: a script that stops on an error leaves no new GDS
layout-gds:
	@mkdir -p build/layout
	@rm -f $(LAYOUT_GDS)
	magic -dnull -noconsole -rcfile $(MAGIC_RC) layout/core.tcl < /dev/null > $(LAYOUT_LOG) 2>&1
	@test -s $(LAYOUT_GDS) || { echo "make layout-gds: no GDS, see $(LAYOUT_LOG)" >&2; exit 1; }
	@echo "wrote $(LAYOUT_GDS)"

layout-signoff: layout-gds
	@signoff run signoff/core.toml | tee build/layout/signoff.log; \
	  tail -n 1 build/layout/signoff.log | grep -Eq '^SIGNOFF (PASS|OPEN)' || \
	  { echo "make layout-signoff: the core did not end SIGNOFF PASS or OPEN" >&2; exit 1; }

# the slice's read at tt on the extracted core (signoff/taygeta.toml gives core its layout): the
# top Makefile's read, which prints its figures and exits 0 when the read works
layout-read: layout-signoff
	@$(MAKE) -s read CORNER=tt

# the committed picture of the drawn core (the GDS itself is never committed)
layout-png: layout-gds
	$(PYTHON_EXE) -c 'import klayout.lay as lay; v = lay.LayoutView(); \
	  v.load_layout("$(LAYOUT_GDS)", True); v.load_layer_props("$(KLAYOUT_LYP)"); \
	  v.set_config("background-color", "#ffffff"); v.set_config("grid-visible", "false"); v.max_hier(); v.zoom_fit(); \
	  v.save_image("doc/core_layout.png", 520, 1000)'
	@ls -l doc/core_layout.png
