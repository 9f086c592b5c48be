# Magic layouts

PDK_ROOT ?= /opt/pdk
PDK ?= sky130A

# export the kit, because its magicrc reads PDK_ROOT from the environment and
# otherwise looks for the kit under HOME
export PDK_ROOT PDK

MAGIC ?= magic
MAGIC_RC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc
LAYOUT_CELLS := ohmic_pair

.PHONY: layout
layout: $(LAYOUT_CELLS:%=build/layout/%.gds)

# stop on a kit that is not installed, because magic carries on with its
# minimum technology and fails only at the first device
$(MAGIC_RC):
	@echo "magic: no rc file $@ for PDK=$(PDK) under PDK_ROOT=$(PDK_ROOT)"
	@exit 1

# draw each cell from its script, headless, in the repository root
build/layout/%.gds: layout/%.tcl layout/helpers.tcl layout/layout.mk | $(MAGIC_RC)
	@echo "magic: layout $*"
	@rm -f $@
	@mkdir -p $(@D)
	$(MAGIC) -dnull -noconsole -rcfile $(MAGIC_RC) $< < /dev/null > build/layout/$*.out 2>&1 || { tail -20 build/layout/$*.out; exit 1; }
	@test -s $@ || { echo "magic: no GDS for $*"; tail -20 build/layout/$*.out; exit 1; }
	@grep -E '^$*:|^  ((mirror|bias|stage) )?row' build/layout/$*.out || true
