# Magic layouts

MAGIC ?= magic
MAGIC_RC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUT_CELLS := ohmic_pair

.PHONY: layout
layout: $(LAYOUT_CELLS:%=build/layout/%.gds)

# draw each cell from its script, headless, in the repository root
build/layout/%.gds: layout/%.tcl layout/layout.mk
	@echo "magic: layout $*"
	@rm -f $@
	@mkdir -p $(@D)
	$(MAGIC) -dnull -noconsole -rcfile $(MAGIC_RC) $< < /dev/null > build/layout/$*.out 2>&1 || { tail -20 build/layout/$*.out; exit 1; }
	@test -s $@ || { echo "magic: no GDS for $*"; tail -20 build/layout/$*.out; exit 1; }
	@grep -E '^$*:|^  row' build/layout/$*.out || true
