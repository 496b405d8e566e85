KIT := $(PDK_ROOT)/$(PDK)
KIT_MODELS := $(KIT)/libs.tech/combined/sky130.lib.spice
KIT_CELLS := $(KIT)/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

# KIT INCLUDES
# Decks include these files for the kit's models or cells, so that the kit's place is
# written only by the build. They are rewritten on every make, since PDK_ROOT may change.
.PHONY: kit
kit:
	@for file in $(KIT_MODELS) $(KIT_CELLS); do \
	  test -f $$file || { echo "no $$file: PDK_ROOT and PDK do not name an installed kit"; exit 1; }; done
	@mkdir -p build/kit
	echo ".lib $(KIT_MODELS) tt" > build/kit/models_tt.spice
	echo ".include $(KIT_CELLS)" > build/kit/cells.spice
